"""Fidrail's specification values compared, value by value, with the kit's files other than its
process specification -- its model files, its IO library's Liberty PVTs, its LEF, its layer and rule
files -- and with the HBM tester network (the readers are in tests/kit_sources.py). `python3 -m pytest
-m spec` selects them, with tests/test_spec_process.py (the process specification). A difference names
both values and where each comes from; a source that cannot be read (no kit file, a section or key not
in it, a number that does not parse) fails, never passes. Nothing here runs ngspice: the bench decks
are rendered into pytest's tmp folder and read.

| value (ours) | source | test |
|---|---|---|
| vdd_nom (lv 1.2 V, hv 3.3 V) | voltage_map vdd / iovdd of the kit IO library's typical PVT | test_vdd_nom_is_the_kits_typical |
| noise.v_to = 1.5 x vdd_nom | figures.NOISE_FRACTION (Riviere, thesis, ch. II.2.4) | tests/test_figures.py::test_noise_step_is_the_definitions |
| i_stress (1.33 A both classes) | v_charge / R of hbm_network.yaml (2 kV / 1.5 kOhm), JS-001 peak window | test_stress_current_is_the_hbm_peak |
| benches.CORNERS model sections | `.LIB` sections of cornerMOSlv/MOShv/RES/CAP.lib (rendered decks); cornerDIO.lib not loaded (cells.py) | test_decks_load_existing_kit_sections |
| benches.CORNERS R / C pairing | cornerRES.lib rsh_* and cornerCAP.lib cap_* per section: wcs highest, bcs lowest | test_corner_pairing_is_the_kits |
| benches.CORNERS / liberty.CORNERS temperatures | nom_temperature / operating_conditions of the kit IO Liberty files (1.2 V family) | test_corner_temperatures_are_the_kits |
| Liberty views' PVT (voltage_map, nom_voltage, nom_temperature), generated and committed | the kit IO Liberty of the same corner | test_liberty_pvt_is_the_kits |
| frame template fidrail/frame/sg13g2_io_frame.yaml | the kit's sg13g2_io LEF, re-measured | test_frame_template_is_the_kits_lef, test_frame_measure_writes_the_committed_template |
| padring.IO_LENGTH 180 um | the kit LEF's sg13g2_Corner SIZE; the frame's cell height | test_ring_io_length_is_the_kits_lef |
| layout.layers GDS numbers; toolkit.GRID, DBU | the kit's sg13g2.lyp / sg13g2.map; sg13g2_tech_default.json grid; sg13g2.lyt dbu | test_layer_numbers_are_the_kits, test_grid_and_dbu_are_the_kits |
| devices l_min_um (lv 0.13, hv 0.45) | kit DRC rule values Gat_a1..a4 (SG13G2 Layout Rules Rev. 0.4, sect. 5.8) | test_gate_length_is_the_kits_rule |
| the comparers themselves: a Liberty rail off, a key path, a kit library file without sections | -- | test_comparers_of_the_kits_files_at_their_edge |

Failing today, each a row of unmet.yaml pinning its terms: test_liberty_pvt_is_the_kits[ss] and [ff], the
views stating the nominal rails (1.2 V / 3.3 V) at every corner where the kit's slow and fast PVTs are
1.08 V / 3.0 V and 1.32 V / 3.6 V. A Liberty view's nom_voltage is compared with the kit's voltage of
the class's rail (vdd for lv, iovdd for hv): the kit's own nom_voltage is its core vdd, the lv rail.
"""
from __future__ import annotations

import re
import subprocess
import sys
from pathlib import Path
from xml.etree import ElementTree

import pytest
import yaml

from fidrail import kit
from fidrail.cells import registry
from fidrail.frame import measure as frame_measure
from fidrail.frame.lef_reader import read_lef
from fidrail.frame.template import TEMPLATE
from fidrail.layout import layers, rules, toolkit
from fidrail.simulation import benches, cells, network
from fidrail.verification import padring
from fidrail.views import liberty
from fidrail.unmet import Failure
from kit_sources import KIT_IO_LIB, differences, kit_pvt, lib_sections, models_dir, params, pvt_differences, pvt_problems
from spec_sources import SourceError, check_table

pytestmark = pytest.mark.spec


# ---------------------------------------------------------------- fixtures

@pytest.fixture(scope="module")
def classes() -> dict:
    return cells.load_classes()


@pytest.fixture(scope="module")
def decks(tmp_path_factory) -> dict:
    """(cell, corner) -> the rendered decks of every check, for an lv and an hv cell at every corner of
    benches.CORNERS; written under pytest's tmp folder (kit.BUILD pointed there), ngspice not run."""
    out = {}
    with pytest.MonkeyPatch.context() as mp:
        mp.setattr(kit, "BUILD", tmp_path_factory.mktemp("decks"))
        for cell in ("fidrail_clamp_rc_lv", "fidrail_clamp_rc_hv"):
            spec = cells.spec(cell, None, "schematic")
            for corner in benches.CORNERS:
                out[cell, corner] = [j.deck for j in benches.prepare(spec, [corner], list(benches.CHECKS))]
    return out


# ---------------------------------------------------------------- voltage classes against the kit

@pytest.mark.parametrize("klass", ["lv", "hv"])
def test_vdd_nom_is_the_kits_typical(classes, klass):
    """vdd_nom is the kit IO library's typical voltage of the class's rail (lv vdd 1.2 V, hv iovdd 3.3 V)."""
    kc, pvt = classes[klass], kit_pvt("tt")
    assert kc["vdd_nom"] == pvt["voltage_map"][kc["rail"]], \
        f"{klass} vdd_nom {kc['vdd_nom']} V, kit {Path(pvt['file']).name} voltage_map {kc['rail']} " \
        f"{pvt['voltage_map'][kc['rail']]:g} V"


# ---------------------------------------------------------------- the stress current

@pytest.mark.parametrize("klass", ["lv", "hv"])
def test_stress_current_is_the_hbm_peak(classes, klass):
    """i_stress is the 2 kV HBM peak v_charge / R of hbm_network.yaml (2000 V / 1500 Ohm = 1.333 A),
    written to 3 significant digits (|i_stress - V/R| <= 0.005 A accepted), and lies inside the JS-001
    peak window of hbm_network.yaml (js001_short_2kV.peak, ends included)."""
    net = network.load()
    i_stress = classes[klass]["i_stress"]
    v, r = net["js001_short_2kV"]["v_charge"], net["R"]
    assert abs(i_stress - v / r) <= 0.005, \
        f"{klass} i_stress {i_stress} A (voltage_classes.yaml), v_charge / R = {v:g} / {r:g} = {v / r:.4f} A " \
        f"(hbm_network.yaml)"
    lo, hi = net["js001_short_2kV"]["peak"]
    assert lo <= i_stress <= hi, f"{klass} i_stress {i_stress} A outside the JS-001 peak window [{lo}, {hi}] A"


# ---------------------------------------------------------------- the corners against the kit's files

CORNER_FILES = {"mos": ("cornerMOSlv.lib", "cornerMOShv.lib"), "res": ("cornerRES.lib",), "cap": ("cornerCAP.lib",)}


def test_decks_load_existing_kit_sections(decks):
    """Every `.lib` line of every rendered deck (every check, every corner of benches.CORNERS with mc,
    an lv and an hv cell) names a kit model file that exists and a section it defines (case-insensitive),
    one section each of cornerMOSlv, cornerMOShv, cornerRES and cornerCAP, the ones benches.CORNERS
    names; `.temp` is the corner's temperature. No deck loads a cornerDIO.lib section that does not
    exist -- and, as fidrail/simulation/cells.py states, no deck loads cornerDIO.lib at all (the diode
    stand-ins)."""
    kit_sections = {}
    problems, dio = [], []
    for (cell, corner), paths in decks.items():
        assert paths, f"{cell} {corner}: no deck rendered"
        want = benches.CORNERS[corner]
        for deck in paths:
            text = deck.read_text()
            loaded = re.findall(r"^\s*\.lib\s+(\S+)\s+(\S+)\s*$", text, re.M | re.I)
            files = {}
            for f, section in loaded:
                p = Path(f)
                if p.name not in kit_sections:
                    kit_sections[p.name] = set(lib_sections(p)) if p.is_file() else None
                if kit_sections[p.name] is None:
                    problems.append(f"{deck.name} ({cell}, {corner}): loads {f}, which does not exist")
                elif section.lower() not in kit_sections[p.name]:
                    problems.append(f"{deck.name} ({cell}, {corner}): section {section} not in kit file {f}")
                if p.name == "cornerDIO.lib":
                    dio.append((deck, section))
                files.setdefault(p.name, []).append(section)
            for key, names in CORNER_FILES.items():
                for name in names:
                    if files.get(name) != [want[key]]:
                        problems.append(f"{deck.name} ({cell}, {corner}): {name} sections {files.get(name)}, "
                                        f"benches.CORNERS {key} {want[key]}")
            temps = re.findall(r"^\s*\.temp\s+(\S+)\s*$", text, re.M | re.I)
            if [float(t) for t in temps] != [float(want["temp"])]:
                problems.append(f"{deck.name} ({cell}, {corner}): .temp {temps}, benches.CORNERS {want['temp']}")
    assert problems == [], "\n".join(problems)
    assert set(c for _, c in decks) == set(benches.CORNERS)
    dio_sections = set(lib_sections(models_dir() / "cornerDIO.lib"))
    assert [f"{d.name}: {s}" for d, s in dio if s.lower() not in dio_sections] == []
    if re.search(r"cornerDIO\.lib is not loaded", cells.DIODE_STUBS, re.I):
        assert dio == [], f"cells.DIODE_STUBS says cornerDIO.lib is not loaded, decks load {dio}"


def _roles(path: Path, bases: tuple[str, ...]) -> dict[str, str]:
    """Section -> 'slow' (every parameter the highest R / C), 'fast' (every one the lowest) or 'typ' (in
    between) among the corner sections `bases` of a kit file, from their .param values; a '_mismatch'
    section takes the role of the section whose values it repeats."""
    secs = lib_sections(path)
    vals = {b: params(secs[b]) for b in bases}
    keys = sorted(set.intersection(*(set(v) for v in vals.values())))
    if not keys:
        raise SourceError(f"{path}: no parameter common to sections {bases}")
    roles = {}
    for b in bases:
        if all(vals[b][k] == max(vals[o][k] for o in bases) for k in keys) and \
                any(vals[b][k] > min(vals[o][k] for o in bases) for k in keys):
            roles[b] = "slow"
        elif all(vals[b][k] == min(vals[o][k] for o in bases) for k in keys) and \
                any(vals[b][k] < max(vals[o][k] for o in bases) for k in keys):
            roles[b] = "fast"
        else:
            roles[b] = "typ"
    for name, body in secs.items():
        if name.endswith("_mismatch"):
            p = params(body)
            roles[name] = next((roles[b] for b in bases if vals[b] == p), "?")
    return roles


# Which R / C corner each bench corner takes (benches.CORNERS's comment: ss with the high (wcs) R and C,
# ff with the low (bcs) ones; the study's single R / C bounds; the rest typical).
CORNER_ROLES = {"tt": ("typ", "typ"), "ss": ("slow", "slow"), "ff": ("fast", "fast"), "ff_hot": ("fast", "fast"),
                "sf": ("typ", "typ"), "fs": ("typ", "typ"), "r_wcs": ("slow", "typ"), "r_bcs": ("fast", "typ"),
                "c_wcs": ("typ", "slow"), "c_bcs": ("typ", "fast"), "mc": ("typ", "typ")}
MOS_OF = {"ss": "mos_ss", "ff": "mos_ff", "ff_hot": "mos_ff", "sf": "mos_sf", "fs": "mos_fs", "mc": "mos_tt_mismatch"}


def test_corner_pairing_is_the_kits():
    """The slow MOS corner carries the kit's slowest (largest) R and C, the fast ones the fastest: read
    from cornerRES.lib (rsh_rppd res_wcs 286 > res_typ 260 > res_bcs 234, and every other rsh_* the same
    way) and cornerCAP.lib (cap_carea, cap_cpara 1.1x / 0.9x); 'wcs' is the high and 'bcs' the low one
    there. Monte Carlo takes the mismatch sections that repeat the typical values."""
    res = _roles(models_dir() / "cornerRES.lib", ("res_typ", "res_bcs", "res_wcs"))
    cap = _roles(models_dir() / "cornerCAP.lib", ("cap_typ", "cap_bcs", "cap_wcs"))
    assert (res["res_wcs"], res["res_typ"], res["res_bcs"]) == ("slow", "typ", "fast"), res
    assert (cap["cap_wcs"], cap["cap_typ"], cap["cap_bcs"]) == ("slow", "typ", "fast"), cap
    res_lib = lib_sections(models_dir() / "cornerRES.lib")
    rppd = {s: params(res_lib[s])["rsh_rppd"] for s in ("res_wcs", "res_typ", "res_bcs")}
    assert rppd == {"res_wcs": 286.0, "res_typ": 260.0, "res_bcs": 234.0}, rppd
    assert set(benches.CORNERS) == set(CORNER_ROLES), "a corner of benches.CORNERS without its stated role here"
    problems = []
    for corner, (r_role, c_role) in CORNER_ROLES.items():
        c = benches.CORNERS[corner]
        if res.get(c["res"]) != r_role:
            problems.append(f"{corner}: res {c['res']} is the kit's {res.get(c['res'])} R corner, expected {r_role}")
        if cap.get(c["cap"]) != c_role:
            problems.append(f"{corner}: cap {c['cap']} is the kit's {cap.get(c['cap'])} C corner, expected {c_role}")
        if c["mos"] != MOS_OF.get(corner, "mos_tt"):
            problems.append(f"{corner}: mos {c['mos']}, expected {MOS_OF.get(corner, 'mos_tt')}")
        if (corner == "mc") != c["res"].endswith("_mismatch") or (corner == "mc") != c["cap"].endswith("_mismatch"):
            problems.append(f"{corner}: res {c['res']} / cap {c['cap']}: mismatch sections in mc only")
    assert problems == [], "\n".join(problems)


def test_corner_temperatures_are_the_kits():
    """tt 25 C, ss 125 C, ff -40 C are the kit IO library's PVT temperatures (read from the files of the
    1.2 V family); ff_hot runs at the slow corner's 125 C, the study's other corners at tt's 25 C
    (benches.CORNERS's comment); liberty.CORNERS states the same temperatures and the process of
    each corner's MOS section."""
    kit_t = {c: kit_pvt(c)["nom_temperature"] for c in KIT_IO_LIB}
    want = {c: kit_t["tt"] for c in benches.CORNERS}
    want.update({"ss": kit_t["ss"], "ff": kit_t["ff"], "ff_hot": kit_t["ss"]})
    ours = {c: float(v["temp"]) for c, v in benches.CORNERS.items()}
    assert ours == want, f"benches.CORNERS temperatures {ours}, from the kit IO Liberty files {want}"
    process = {"mos_tt": "typical", "mos_ss": "slow", "mos_ff": "fast"}
    for corner, (_, proc, temp) in liberty.CORNERS.items():
        assert temp == kit_t[corner] == ours[corner], \
            f"liberty.CORNERS {corner} {temp} C, kit {KIT_IO_LIB[corner]} {kit_t[corner]} C, benches {ours[corner]} C"
        assert proc == process[benches.CORNERS[corner]["mos"]], \
            f"liberty.CORNERS {corner} process {proc}, benches.CORNERS mos {benches.CORNERS[corner]['mos']}"


# ---------------------------------------------------------------- the Liberty views' PVT against the kit's

@pytest.mark.parametrize("corner", sorted(liberty.CORNERS), ids=sorted(liberty.CORNERS))
def test_liberty_pvt_is_the_kits(corner, unmet_pin):
    """Our Liberty views of `corner` -- liberty_text for an lv and an hv cell, and every committed
    library/<cell>/ file of the corner (8 cells) -- state the kit IO library's PVT of that corner:
    voltage_map VDD / IOVDD / VSS / IOVSS, nom_temperature, and nom_voltage the kit's voltage of the
    class's rail. Read from the kit file's contents (voltage_map, nom_*, operating_conditions). Each
    difference is a failure as unmet.yaml pins it: the file (or liberty_text(cell, corner)), the term,
    FAIL, our value; a text that cannot be read, or a committed file missing, an ERROR."""
    kpvt = kit_pvt(corner)
    found = []
    for cell in ("fidrail_clamp_rc_lv", "fidrail_clamp_rc_hv"):
        vclass = registry.cell(cell).vclass
        text = liberty.liberty_text(cell, vclass, 1.0, 0.0, "a test", corner=corner)
        found += pvt_differences(text, f"liberty_text({cell}, {corner})", vclass, kpvt)
    files = 0
    for name in sorted(registry.CELLS):
        path = liberty.LIBRARY / name / liberty.file_name(name, corner)
        if not path.is_file():
            found.append((kit.display_path(path), "missing", None, None))
            continue
        files += 1
        found += pvt_differences(path.read_text(), kit.display_path(path), registry.cell(name).vclass, kpvt)
    assert files == len(registry.CELLS) == 8, f"{files} committed {corner} Liberty files, {len(registry.CELLS)} cells"
    failures = [Failure(w, term, "FAIL", float(o)) if isinstance(o, (int, float)) else Failure(w, term, "ERROR")
                for w, term, o, _k in found]
    unmet_pin(failures, f"{len(found)} differences from the kit's {Path(kpvt['file']).name}:\n"
              + "\n".join(f"{w}: {t} ours {o}, kit {k}" for w, t, o, k in found))


# ---------------------------------------------------------------- the frame template against the kit's LEF

def test_frame_template_is_the_kits_lef():
    """fidrail/frame/sg13g2_io_frame.yaml is what fidrail.frame.measure reads from the kit's sg13g2_io
    LEF today (whole structure, key by key)."""
    fresh = frame_measure.measure(kit.io_lef())
    committed = yaml.safe_load(TEMPLATE.read_text())
    diff = differences(committed, fresh)
    assert diff == [], "frame template (committed, re-measured from the kit LEF):\n" + \
        "\n".join(f"{p}: {a!r}, {b!r}" for p, a, b in diff)


def test_frame_measure_writes_the_committed_template(tmp_path):
    """`python3 -m fidrail.frame.measure --out <tmp>` writes the committed template byte for byte."""
    out = tmp_path / "frame.yaml"
    proc = subprocess.run([sys.executable, "-m", "fidrail.frame.measure", "--out", str(out)], cwd=kit.REPO,
                          capture_output=True, text=True, timeout=300)
    assert proc.returncode == 0, proc.stderr.strip()
    new, old = out.read_bytes(), TEMPLATE.read_bytes()
    if new != old:
        n = next((i for i, (a, b) in enumerate(zip(new, old)) if a != b), min(len(new), len(old)))
        line = new[:n].count(b"\n") + 1
        pytest.fail(f"re-measured template differs from {kit.display_path(TEMPLATE)} from line {line} "
                    f"(byte {n}; {len(new)} bytes written, {len(old)} committed)")


def test_ring_io_length_is_the_kits_lef():
    """The pad ring's IO_LENGTH (180 um, "pad cell height = corner size", verification/padring.py) is
    the kit LEF's sg13g2_Corner size (both sides) and the frame template's cell height."""
    corner = read_lef(kit.io_lef()).macros.get("sg13g2_Corner")
    assert corner is not None, "no MACRO sg13g2_Corner in the kit's sg13g2_io LEF"
    frame = yaml.safe_load(TEMPLATE.read_text())
    assert padring.IO_LENGTH == corner.size[0] == corner.size[1] == frame["cell_height"], \
        f"padring.IO_LENGTH {padring.IO_LENGTH}, kit LEF sg13g2_Corner SIZE {corner.size[0]:g} BY " \
        f"{corner.size[1]:g}, frame template cell_height {frame['cell_height']}"


# ---------------------------------------------------------------- hard-coded kit numbers

def test_layer_numbers_are_the_kits():
    """fidrail.layout.layers' GDS layer / datatype per kit layer name is the kit's: every drawing layer
    in the KLayout layer properties sg13g2.lyp (a layer named <name>.<purpose> on that number), the
    metals and vias, their pin (datatype 2) and pin-text (25) layers also in the stream map sg13g2.map
    that layers.py names."""
    tech = kit.kit_path("libs.tech", "klayout", "tech")
    named = {}
    for props in ElementTree.parse(tech / "sg13g2.lyp").getroot().iter("properties"):
        name, src = props.findtext("name"), props.findtext("source") or ""
        m = re.match(r"\s*(\d+)/(\d+)", src)
        if name and m:
            named.setdefault((int(m.group(1)), int(m.group(2))), set()).add(name.strip())
    assert named, "no layer <properties> with <name> and <source> in sg13g2.lyp"
    problems = []

    def has(layer: str, num: tuple[int, int], what: str):
        if not any(n.split(".")[0] == layer for n in named.get(num, ())):
            problems.append(f"layers.{what} {layer} {num}: sg13g2.lyp has "
                            f"{sorted(named.get(num, ())) or 'nothing'} there")
    for layer, num in layers.DRAWING.items():
        has(layer, num, "DRAWING")
    for metal in layers.METALS:
        has(metal, layers.pin(metal), "pin")
        has(metal, layers.text(metal), "text")
    rows = re.findall(r"^(\w+)\s+(\S+)\s+(\d+)\s+(\d+)\s*$", (tech / "sg13g2.map").read_text(), re.M)
    stream = {(a, b): (int(c), int(d)) for a, b, c, d in rows}
    for metal in layers.METALS:
        for purpose, ours in (("NET,SPNET,PIN,LEFPIN,VIA", layers.DRAWING[metal]), ("PIN,LEFPIN", layers.pin(metal))):
            if stream.get((metal, purpose)) != ours:
                problems.append(f"layers {metal} {purpose}: ours {ours}, sg13g2.map {stream.get((metal, purpose))}")
        if stream.get(("NAME", f"{metal}/PIN")) != layers.text(metal):
            problems.append(f"layers.text {metal}: ours {layers.text(metal)}, "
                            f"sg13g2.map {stream.get(('NAME', f'{metal}/PIN'))}")
    for via in layers.VIAS:
        if stream.get((via, "VIA")) != layers.DRAWING[via]:
            problems.append(f"layers {via}: ours {layers.DRAWING[via]}, sg13g2.map {stream.get((via, 'VIA'))}")
    assert problems == [], "\n".join(problems)


def test_grid_and_dbu_are_the_kits():
    """toolkit.GRID (0.005 um) is the kit DRC's rule "grid" (sg13g2_tech_default.json); toolkit.DBU
    (0.001 um) the <dbu> of the kit's KLayout technology sg13g2.lyt."""
    assert toolkit.GRID == rules.rule("grid"), f"toolkit.GRID {toolkit.GRID}, kit rule grid {rules.rule('grid')}"
    dbu = ElementTree.parse(kit.kit_path("libs.tech", "klayout", "tech", "sg13g2.lyt")).getroot().findtext("dbu")
    assert dbu, "no technology-level <dbu> in sg13g2.lyt"
    assert toolkit.DBU == float(dbu), f"toolkit.DBU {toolkit.DBU}, sg13g2.lyt dbu {dbu}"


def test_gate_length_is_the_kits_rule(classes):
    """devices.l_min_um of each class is the kit's minimum gate length of its NFET (DRC rule values Gat_a1
    1.2 V, Gat_a3 3.3 V; SG13G2 Layout Rules Rev. 0.4, sect. 5.8), and no shorter than its PFET's
    (Gat_a2, Gat_a4): the length both the clamp NMOS and the inverter PMOS are drawn at."""
    for klass, (n_rule, p_rule) in {"lv": ("Gat_a1", "Gat_a2"), "hv": ("Gat_a3", "Gat_a4")}.items():
        l_min = classes[klass]["devices"]["l_min_um"]
        assert l_min == rules.rule(n_rule), f"{klass} l_min_um {l_min}, kit rule {n_rule} {rules.rule(n_rule)}"
        assert l_min >= rules.rule(p_rule), f"{klass} l_min_um {l_min} < kit rule {p_rule} {rules.rule(p_rule)}"


# ---------------------------------------------------------------- the comparers at their edge

def test_comparers_of_the_kits_files_at_their_edge(tmp_path):
    """The Liberty PVT comparer names a rail 0.01 V off and a missing nom_temperature; the frame differ
    names a key path; a kit library file without sections is an error."""
    kpvt = kit_pvt("tt")
    good = liberty.liberty_text("fidrail_clamp_rc_lv", "lv", 1.0, 0.0, "a test", corner="tt")
    assert pvt_problems(good, "x", "lv", kpvt) == []
    off = good.replace("voltage_map (IOVDD, 3.30)", "voltage_map (IOVDD, 3.31)")
    assert pvt_problems(off, "x", "lv", kpvt) == ["x: voltage_map IOVDD 3.31, kit sg13g2_io_typ_1p2V_3p3V_25C.lib 3.3"]
    gone = re.sub(r"^\s*nom_temperature.*$", "", good, flags=re.M)
    assert any("cannot compare" in p and "nom_temperature" in p for p in pvt_problems(gone, "x", "lv", kpvt))
    assert differences({"a": {"b": [1, 2]}}, {"a": {"b": [1, 3]}}) == [("a.b[1]", 2, 3)]
    assert differences({"a": 1.0}, {"a": 1}) == [("a", 1.0, 1)]
    empty = tmp_path / "empty.lib"
    empty.write_text("* nothing\n")
    with pytest.raises(SourceError, match="no .LIB sections"):
        lib_sections(empty)


def test_table_names_existing_tests():
    """Every test the module docstring's table names exists (here, or in the file it names)."""
    check_table(sys.modules[__name__], 15)


def test_liberty_row_catches_a_temperature_planted():
    """The Liberty rows pin the voltages only: a copy of a committed ss view whose nom_temperature
    is 25 (the writer printing the typical temperature) adds a term the row does not pin."""
    from fidrail import unmet
    row = next(r for r in unmet.load() if r.id == "liberty-pvt-ss")
    kpvt = kit_pvt("ss")
    name = "fidrail_clamp_rc_lv"
    path = liberty.LIBRARY / name / liberty.file_name(name, "ss")
    text = path.read_text()
    good = [Failure(w, t, "FAIL", float(o)) for w, t, o, _k in
            pvt_differences(text, kit.display_path(path), "lv", kpvt)]
    assert good and not [p for p in unmet.pin_problems(row.fails, good) if not p.startswith("pinned but not found")]
    planted, n = re.subn(r"(nom_temperature\s*:\s*)125(\.0*)?\s*;", r"\g<1>25 ;", text)
    assert n == 1
    bad = [Failure(w, t, "FAIL", float(o)) for w, t, o, _k in
           pvt_differences(planted, kit.display_path(path), "lv", kpvt)]
    problems = unmet.pin_problems(row.fails, bad)
    assert any(p.startswith("not pinned:") and "nom_temperature" in p for p in problems), problems

"""The damage list (tests/damage/list.yaml) on every cell: the layout and LVS entries.

- gds (a KLayout script on a copy of the built cell): the copies are in the session's one kit DRC
  batch (conftest.drc_batch); each must give markers of its rule.
- generator (a patch applied to a copy of the fidrail package, the cell built from that copy): the
  kit LVS of each damaged cell, kit.cores() at a time, must fail.
- cdl with check lvs (an edit of a copy of the CDL): the kit LVS in its netlist-against-netlist mode
  reuses the good cell's extraction (conftest.lvs_good); the LVS step (kit and port order) must
  fail, and the same layout's DRC stays clean (alone). A copy with the clamp's W and L, the
  trigger resistor's L and the ptap ring's A moved by 0.9 times the tolerance must still match:
  the size damages sit just past the tolerance, not far beyond it.
The bench entries are tests/test_benches.py's, the view entries tests/test_views.py's and
tests/test_gates.py's. Every copy is written to pytest's tmp folder under its damaged name.
"""
from __future__ import annotations

import re
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

import damaged
from fidrail import kit
from fidrail.cells import registry
from fidrail.verification.lvs import port_order_difference, run_lvs

CELLS = list(registry.CELLS)
GDS = damaged.of(view="gds", check="drc")
GENERATOR = damaged.of(view="generator")
CDL_LVS = damaged.of(view="cdl", check="lvs")
# (view, check) -> the test that applies such an entry to every cell: an entry of another kind
# would be run by none, so the list may hold no other
RUN_BY = {("gds", "drc"): "test_damage.py::test_gds_damage_fails_drc",
          ("generator", "lvs"): "test_damage.py::test_generator_damage_fails_lvs",
          ("cdl", "lvs"): "test_damage.py::test_cdl_damage_fails_lvs_alone",
          ("cdl", "pulse"): "test_benches.py::test_damage_fails_its_bench",
          ("cdl", "leakage"): "test_benches.py::test_damage_fails_its_bench",
          ("lef", "lef_pins"): "test_views.py::test_lef_check_catches_damaged_copy",
          ("lef", "lef_obs"): "test_views.py::test_lef_check_catches_damaged_copy",
          ("lef", "kit_pins"): "test_views.py::test_lef_check_catches_damaged_copy",
          ("gds", "ring_bands"): "test_padring.py::test_damaged_band_end_raises_the_count",
          ("liberty", "views"): "test_gates.py::test_damaged_liberty_is_caught",
          ("deck", "runs"): "test_benches.py::test_deck_damage_is_an_error"}
ALONE = {"drc"}                 # the "alone" checks test_cdl_damage_fails_lvs_alone judges
INSIDE = "inside_tolerance"     # the control copy: no damage, parameters moved by 0.9 times the tolerance
INSIDE_MOVES = (("MNC", "w", 1), ("MNC", "l", -1), ("RT", "l", 1), ("RP", "A", -1))
PARALLEL_TAPS = {"RP"}          # a ptap1 the comparer may combine with a guard band's (tap_area_down)


def _ids(ds):
    return [d.id for d in ds]


# ---------------------------------------------------------------- the list itself

def test_every_damage_file_is_listed_and_begins_with_the_words():
    listed = {d.path for d in damaged.load()}
    files = {p for p in damaged.DAMAGE.iterdir() if p.suffix in (".py", ".patch")}
    assert files == listed, f"not listed: {sorted(files - listed)}; missing: {sorted(listed - files)}"
    for p in files:
        first = p.read_text().splitlines()[0]
        assert re.sub(r"^#\s*", "", first).startswith(damaged.HEADER), f"{p.name} begins {first!r}"
    assert len({d.id for d in damaged.load()}) == len(damaged.load()), "an id listed twice"


@pytest.mark.parametrize("garble", ["context", "missing"])
def test_a_patch_that_no_longer_applies_fails(garble, tmp_path, monkeypatch):
    """A patch whose context the source no longer has (or a patch file gone) fails: the copy is
    never built undamaged."""
    d = GENERATOR[0]
    text = d.path.read_text()
    monkeypatch.setattr(damaged, "DAMAGE", tmp_path / "damage")
    damaged.DAMAGE.mkdir()
    if garble == "context":
        line = next(ln for ln in text.splitlines() if ln.startswith(" ") and ln.strip())
        d.path.write_text(text.replace(line + "\n", line + "  # no longer in the source\n", 1))
    with pytest.raises(AssertionError, match="no longer applies"):
        damaged.patched_package(d, tmp_path / "copy")


def test_an_edit_that_finds_nothing_fails():
    cdl = registry.cell(CELLS[0]).cdl.read_text()
    with pytest.raises(AssertionError, match="cards MNX"):
        damaged.scale_param(cdl, "MNX", "w", 1.5)
    with pytest.raises(AssertionError, match="matches 0 lines"):
        damaged.regex_edit(cdl, r"^RNONE\s.*$", "", 1)
    # a clamp of zero width stays zero whatever the factor: the copy would be the original
    with pytest.raises(AssertionError, match="changed nothing"):
        damaged.apply_text(next(d for d in damaged.load() if d.id == "mos_w_up"),
                           ".SUBCKT x a b\nMNC a b a b m w=0 l=1u\n.ENDS\n")


def test_every_entry_names_a_check_that_runs():
    for d in damaged.load():
        assert (d.view, d.check) in RUN_BY, f"{d.id}: no test runs a {d.view} damage against {d.check}"
        assert set(d.alone) <= ALONE and (not d.alone or (d.view, d.check) == ("cdl", "lvs")), d
        assert (d.rule is not None) == (d.check == "drc"), d
    for where in set(RUN_BY.values()):
        module, test = where.split("::")
        assert f"def {test}(" in (Path(__file__).parent / module).read_text(), where


def test_no_damage_switch_in_the_product():
    """The product draws only good cells: no fault switch, fault table or damage code in fidrail/
    (each as a word: `default=` and CLEAN_DEFAULTS are none)."""
    import subprocess
    proc = subprocess.run(["git", "grep", "-nE", r"(^|[^A-Za-z_])(fault *=|FAULTS|open_bridges|cut_spine)|Deliberate test bug",
                           "--", "fidrail"], cwd=kit.REPO, capture_output=True, text=True)
    assert proc.returncode == 1 and not proc.stdout, proc.stdout or proc.stderr


# ---------------------------------------------------------------- gds -> kit DRC

@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("d", GDS, ids=_ids(GDS))
def test_gds_damage_fails_drc(d, cell, drc_batch):
    res = drc_batch[damaged.name(d, cell)]
    assert res.by_rule.get(d.rule, 0) > 0, f"{damaged.name(d, cell)}: no {d.rule} marker ({res.by_rule})"


# ---------------------------------------------------------------- generator -> kit LVS

@pytest.fixture(scope="module")
def generator_lvs(library, tmp_path_factory) -> dict:
    """(damage id, cell) -> the LVS step of the cell built from the patched package, or the
    AssertionError text of a patch that no longer applies or a build that fails."""
    tmp = tmp_path_factory.mktemp("generator_damage")
    roots, out = {}, {}
    for d in GENERATOR:
        try:
            roots[d.id] = damaged.patched_package(d, tmp / d.id)
        except AssertionError as exc:
            out.update({(d.id, c): str(exc) for c in CELLS})

    def one(job):
        d, cell = job
        spec = registry.cell(cell)
        try:
            copy = damaged.generator_copy(d, roots[d.id], cell, tmp / d.id, kit.BUILD / "devices")
        except AssertionError as exc:
            return (d.id, cell), str(exc)
        new = damaged.name(d, cell)
        cdl = tmp / d.id / f"{new}.cdl"
        cdl.write_text(damaged.rename_subckt(spec.cdl.read_text(), cell, new))
        return (d.id, cell), run_lvs(copy, cdl, new, tmp / d.id / "lvs" / cell, lef=spec.lef, lef_macro=cell)
    jobs = [(d, c) for d in GENERATOR if d.id in roots for c in CELLS]
    with ThreadPoolExecutor(max_workers=kit.cores()) as pool:
        out.update(pool.map(one, jobs))
    return out


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("d", GENERATOR, ids=_ids(GENERATOR))
def test_generator_damage_fails_lvs(d, cell, generator_lvs):
    res = generator_lvs[(d.id, cell)]
    assert not isinstance(res, str), res
    assert not res.kit_match, f"the kit LVS matched {res.top} ({d.path.name}): {res.summary}"


# ---------------------------------------------------------------- cdl -> LVS on the good extraction

def _netlist_lvs(cell: str, good, cdl: Path, new: str, run_dir: Path):
    """The LVS step of `cdl` (its .SUBCKT named `new`) against the good cell's extracted netlist,
    copied under the same name."""
    run_dir.parent.mkdir(parents=True, exist_ok=True)    # run_lvs empties run_dir first
    layout = run_dir.parent / f"{new}_layout.cir"
    layout.write_text(damaged.rename_subckt(good.extracted.read_text(), cell, new))
    return run_lvs(layout, cdl, new, run_dir, lef=registry.cell(cell).lef, layout_netlist=True, lef_macro=cell)


@pytest.fixture(scope="module")
def cdl_lvs(lvs_good, tmp_path_factory) -> dict:
    """(damage id or INSIDE, cell) -> the LVS step of the CDL copy against the good extraction."""
    tmp = tmp_path_factory.mktemp("cdl_damage")

    def one(job):
        d, cell = job
        spec = registry.cell(cell)
        if d is None:   # the control: every parameter the damages move, by 0.9 times the tolerance
            new = f"{INSIDE}__{cell}"
            text = spec.cdl.read_text()
            for card, param, sign in INSIDE_MOVES:
                if card in PARALLEL_TAPS:   # the comparer sees the sum over the parallel taps
                    text = damaged.scale_parallel(text, card, param, sign * 0.9 * damaged.LVS_REL_TOL)
                else:
                    text = damaged.scale_param(text, card, param, 1 + sign * 0.9 * damaged.LVS_REL_TOL)
            cdl = tmp / f"{new}.cdl"
            cdl.write_text(damaged.rename_subckt(text, cell, new))
        else:
            new = damaged.name(d, cell)
            cdl = damaged.cdl_copy(d, cell, spec.cdl, tmp)
        return (d.id if d else INSIDE, cell), _netlist_lvs(cell, lvs_good[cell], cdl, new, tmp / "lvs" / new)
    jobs = [(d, c) for d in [*CDL_LVS, None] for c in CELLS]
    with ThreadPoolExecutor(max_workers=kit.cores()) as pool:
        return dict(pool.map(one, jobs))


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("d", CDL_LVS, ids=_ids(CDL_LVS))
def test_cdl_damage_fails_lvs_alone(d, cell, cdl_lvs, lvs_good, drc_batch):
    assert lvs_good[cell].match, f"the good {cell} does not match: nothing to compare against"
    res = cdl_lvs[(d.id, cell)]
    assert not res.match, f"the LVS step matched {res.top} ({d.path.name}): {res.summary}"
    # the layout is the good cell's: its DRC (a check the list may name as "alone") stays clean
    alone = {"drc": lambda: drc_batch[cell].markers == 0}
    for check in d.alone:
        assert alone[check](), f"{cell}: {check} fails too ({drc_batch[cell].by_rule})"


@pytest.mark.parametrize("cell", CELLS)
def test_nine_tenths_of_the_tolerance_off_still_matches(cell, cdl_lvs):
    res = cdl_lvs[(INSIDE, cell)]
    assert res.match, res.summary


@pytest.mark.parametrize("cell", CELLS)
def test_kit_lvs_alone_passes_swapped_ports(cell, cdl_lvs):
    """Why the LVS step compares the port order: the kit matches pins by name."""
    res = cdl_lvs[("ports_swapped", cell)]
    assert res.kit_match and res.ports and not res.match, res.summary


def test_kit_deck_sets_no_tolerance_for_mos_rppd_or_taps():
    """The kit's LVS deck sets parameter tolerances for the inductor and diode classes only, so
    MOS, rppd and the taps are compared with KLayout's default: relative LVS_REL_TOL, measured
    here on KLayout's netlist comparer (W and L of one MOS)."""
    import klayout.db as db
    deck = kit.lvs_script().parent
    setters = {}
    for f in sorted(deck.rglob("*.lvs")):
        text = f.read_text()
        for m in re.finditer(r"^class (\w+)|equal_parameters\s*=|\btolerance\s*\(", text, re.M):
            if m.group(1):
                cls = m.group(1)
            else:
                setters.setdefault(f.name, set()).add(cls if m.group(0).startswith("equal") else "tolerance()")
    assert setters == {"custom_devices.lvs": {"DeviceCustomInd", "EnDiode"}}, setters

    def netlist(w, l):
        with tempfile.NamedTemporaryFile("w", suffix=".cir", delete=False) as f:
            f.write(f".SUBCKT t a b c d\nM1 a b c d sg13_lv_nmos W={w!r}U L={l!r}U\n.ENDS\n")
        nl = db.Netlist()
        nl.read(f.name, db.NetlistSpiceReader())
        Path(f.name).unlink()
        return nl
    tol = damaged.LVS_REL_TOL
    for w, l in ((10.0, 0.13), (1800.0, 5.0)):
        for k in (0.9, -0.9):
            assert db.NetlistComparer().compare(netlist(w, l), netlist(w * (1 + k * tol), l))
            assert db.NetlistComparer().compare(netlist(w, l), netlist(w, l * (1 + k * tol)))
        for k in (1.1, -1.1):
            assert not db.NetlistComparer().compare(netlist(w, l), netlist(w * (1 + k * tol), l))
            assert not db.NetlistComparer().compare(netlist(w, l), netlist(w, l * (1 + k * tol)))


def test_port_order_check_at_its_edges(tmp_path):
    """The LVS step's port-order check: the same order passes, one pair the other way round fails
    naming both orders, a port missing fails, and a CDL or LEF without the cell is a one-line error."""
    lef = tmp_path / "c.lef"
    lef.write_text("VERSION 5.7 ;\nMACRO c\n  PIN iovdd\n  END iovdd\n  PIN iovss\n  END iovss\n"
                   "  PIN vdd\n  END vdd\n  PIN vss\n  END vss\nEND c\nEND LIBRARY\n")
    cdl = tmp_path / "c.cdl"
    for head, ok in ((".SUBCKT c iovdd iovss\n+ vdd vss", True), (".SUBCKT c iovdd iovss vss vdd", False),
                     (".SUBCKT c iovss iovdd vdd vss", False), (".SUBCKT c iovdd iovss vdd", False)):
        cdl.write_text(f"* c\n{head}\nR1 vdd vss 1k\n.ENDS\n")
        diff = port_order_difference(cdl, "c", lef)
        assert (diff == "") == ok, (head, diff)
        if not ok:
            assert head.split(None, 2)[2] in diff and "iovdd iovss vdd vss" in diff, diff
    with pytest.raises(kit.FidrailError, match="no '.SUBCKT other'") as err:
        port_order_difference(cdl, "other", lef, "c")
    assert "\n" not in str(err.value)
    with pytest.raises(kit.FidrailError, match="no MACRO other"):
        port_order_difference(cdl, "c", lef, "other")


# ---------------------------------------------------------------- where the copies went

def test_no_damaged_copy_under_build_cells_or_library(generator_lvs, cdl_lvs, drc_batch):
    """After the damaged copies were made: none under build/cells or library/, by file name or by
    GDS top cell."""
    import klayout.db as db
    found = []
    for root in (kit.BUILD / "cells", kit.REPO / "library"):
        for p in root.rglob("*") if root.is_dir() else ():
            if "damaged" in p.name:
                found.append(str(p))
            elif p.suffix == ".gds":
                ly = db.Layout()
                ly.read(str(p))
                found += [f"{p}:{c.name}" for c in ly.each_cell() if c.name.startswith("damaged")]
    assert not found, found

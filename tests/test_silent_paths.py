"""Paths that used to go quiet, each now an error naming what is missing or a count stated as a count
("not measured", never 0), one test per path with its input removed or garbled (marked boundary), and
the input whole beside it where the path has a right answer:

1. the pad ring's DRC reader (padring.drc_findings): a marker without geometry, one in a cell the
   ring does not hold, one in a cell placed nowhere under the ring's top;
2. a bench run whose ngspice exits non-zero (benches.run_job): ERROR, whatever its results say;
3. an R or C value that cannot be read (pex.netlist_stats, pex._finish, the probe's resistor graph in
   extracted.find_probes) and clamp-finger gates the R network does not reach from the driver;
4. an extraction record without its counts or time (datasheet.extraction_counts): "not measured";
5. a Fidrail cell or a kit pad / filler / corner of another height than the pad row's in a ring
   (ring_nets.measure): refused; other instances off the rows passed over and counted;
6. the commit a report row names (kit.report_commit, flow verify): outside a git checkout, an error;
7. a file of library/<cell>/ that no writer makes (views_check.compare_views): listed;
8. an extraction code file missing from the cache key (extracted.cache_key): an error.

Synthetic inputs throughout, in pytest's tmp folder; one short ngspice operating point (path 2).
"""
from __future__ import annotations

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from fidrail import flow, kit
from fidrail.kit import FidrailError
from fidrail.report import datasheet
from fidrail.simulation import benches, cells, extracted
from fidrail.verification import padring, pex, ring_nets, views_check
from fidrail.views import liberty

pytestmark = pytest.mark.boundary

CELL = "fidrail_clamp_rc_lv"


# ---------------------------------------------------------------- 1. the pad ring's DRC reader

def _ring_gds(path: Path, orphan: bool = False) -> Path:
    """A ring of one instance: fidrail_padring holding cell `pad` (a 10 x 10 um Metal1 box) at
    (400, 400) um; with `orphan`, a cell `stray` in the file that the top does not place."""
    import klayout.db as db
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(padring.TOP)
    pad = ly.create_cell("pad")
    pad.shapes(ly.layer(8, 0)).insert(db.DBox(0, 0, 10, 10))
    top.insert(db.DCellInstArray(pad.cell_index(), db.DTrans(400.0, 400.0)))
    if orphan:
        ly.create_cell("stray").shapes(ly.layer(8, 0)).insert(db.DBox(0, 0, 1, 1))
    ly.write(str(path))
    return path


def _report(path: Path, markers: list[tuple[str, object]], top: str = padring.TOP) -> Path:
    """A lyrdb with one M1.b marker per (cell name, geometry or None: a marker carrying only a text)."""
    import klayout.rdb as rdb
    rep = rdb.ReportDatabase("fidrail silent-path test")
    rep.top_cell_name = top
    cat = rep.create_category("M1.b")
    made = {}
    for name, geom in markers:
        if name not in made:
            made[name] = rep.create_cell(name)
        item = rep.create_item(made[name].rdb_id(), cat.rdb_id())
        item.add_value(geom if geom is not None else "no geometry here")
    rep.save(str(path))
    return path


def _edge_pair():
    import klayout.db as db
    return db.DEdgePair(db.DEdge(1, 1, 1, 5), db.DEdge(1.1, 5, 1.1, 1))


def test_drc_findings_whole_report_is_placed(tmp_path):
    """The report whole: a marker in the ring's cell, in a context variant of it (`pad$1`) and on the
    batch's renamed top (top_alias) each placed in the ring, the cell's marker on its instance."""
    import klayout.db as db
    gds = _ring_gds(tmp_path / "ring.gds")
    rep = _report(tmp_path / "r.lyrdb", [("pad", _edge_pair()), ("pad$1", _edge_pair()),
                                         ("fidrail_batch0_fidrail_padring", db.DBox(0, 0, 2, 2))])
    found = padring.drc_findings(gds, rep, "fidrail_batch0_fidrail_padring")
    assert len(found) == 3
    assert found[0].owners == frozenset({"pad"}) and found[0].box == (401.0, 401.0, 401.1, 405.0)
    assert found[0].space and abs(found[0].severity - 0.1) < 1e-9
    assert found[2].owners == frozenset() and found[2].box == (0.0, 0.0, 2.0, 2.0)


@pytest.mark.parametrize("garble, words", [
    ("no_geometry", "carries no geometry"),
    ("cell_not_in_ring", "cell other_layout, which the ring"),
    ("variant_of_no_cell", "cell other_layout$2, which the ring"),
    ("batch_top", "cell fidrail_drc_batch, which the ring"),
    ("cell_placed_nowhere", "cell stray, which is placed nowhere under"),
])
def test_drc_marker_the_ring_cannot_place_is_an_error(tmp_path, garble, words):
    """A marker that used to be left out of the findings without a word: one carrying no geometry (an
    empty box), one in a cell that neither its name nor its variant's base name finds in the ring (a
    cell of another layout, the batch's top), one in a cell the ring's GDS holds but places nowhere:
    each an error of one line naming the report and the cell."""
    gds = _ring_gds(tmp_path / "ring.gds", orphan=garble == "cell_placed_nowhere")
    cell = {"no_geometry": "pad", "cell_not_in_ring": "other_layout", "variant_of_no_cell": "other_layout$2",
            "batch_top": "fidrail_drc_batch", "cell_placed_nowhere": "stray"}[garble]
    rep = _report(tmp_path / "r.lyrdb", [("pad", _edge_pair()),
                                         (cell, None if garble == "no_geometry" else _edge_pair())])
    with pytest.raises(FidrailError) as err:
        padring.drc_findings(gds, rep, "fidrail_batch0_fidrail_padring" if garble == "batch_top" else None)
    msg = str(err.value)
    assert words in msg and str(rep) in msg and "M1.b" in msg and "\n" not in msg, msg


# ---------------------------------------------------------------- 2. ngspice's exit code

def _leakage_run(monkeypatch, tmp_path, exit_code: int | None) -> benches.Result:
    """The leakage bench of CELL's schematic at tt, run by ngspice; with `exit_code`, ngspice's
    exit is read as that (its output as it printed it, whole)."""
    monkeypatch.setattr(kit, "BUILD", tmp_path / "build")
    real = kit.run

    def run(cmd, *args, **kwargs):
        proc = real(cmd, *args, **kwargs)
        if exit_code is not None:
            proc = subprocess.CompletedProcess(proc.args, exit_code, proc.stdout, proc.stderr)
        return proc
    monkeypatch.setattr(kit, "run", run)
    spec = cells.spec(CELL, None, "schematic")
    (job,) = benches.prepare_with_leakage(spec, ["tt"], ["leakage"], [])
    classes = cells.load_classes()
    from fidrail.simulation import network
    return benches.run_job(job, classes[spec.klass], network.load())


def test_ngspice_exit_zero_is_judged(monkeypatch, tmp_path):
    r = _leakage_run(monkeypatch, tmp_path, None)
    assert r.verdict in ("PASS", "FAIL") and r.figures.get("i_leak") is not None, r.reasons


@pytest.mark.parametrize("code", [1, -11])
def test_ngspice_nonzero_exit_is_an_error_whatever_the_results(monkeypatch, tmp_path, code):
    """ngspice printed every result of the deck and exited non-zero: the run is an ERROR with the exit
    code among its reasons (before, only a run already in ERROR was given that reason)."""
    r = _leakage_run(monkeypatch, tmp_path, code)
    assert r.verdict == "ERROR", (r.verdict, r.reasons)
    assert any(f"ngspice exit code {code}" in why for why in r.reasons), r.reasons
    assert benches.cached_result(benches.prepare_with_leakage(cells.spec(CELL, None, "schematic"), ["tt"],
                                                              ["leakage"], [])[0]) is None


# ---------------------------------------------------------------- 3. R and C values, the probe's graph

TOP = "fidrail_tiny"
NETLIST = f"""* netlist of {TOP}
.subckt {TOP} iovdd iovss vdd vss
X$1 iovdd g iovss iovss sg13_lv_nmos w=1e-06 l=1.3e-07
R1 vdd g 10
R2 g vss 2.5k
C1 iovdd iovss 1f
C2 vdd vss 2e-15
C3 vdd iovss 500a
.ends {TOP}
"""


def test_stats_whole_netlist_totals(tmp_path):
    path = tmp_path / "n.spice"
    path.write_text(NETLIST)
    st = pex.netlist_stats(path, TOP)
    assert (st["n_r"], st["n_c"]) == (2, 3)               # (500a: atto, as ngspice reads it)
    assert abs(st["r_total_ohm"] - 2510.0) < 1e-9 and abs(st["c_total_f"] - 3.5e-15) < 1e-27


GARBLED_VALUES = {
    "r_value_garbled": ("R2 g vss 2.5k", "R2 g vss 2.5kk!"),
    "r_value_a_parameter": ("R2 g vss 2.5k", "R2 g vss {rgate}"),
    "r_value_missing": ("R2 g vss 2.5k", "R2 g vss"),
    "c_value_garbled": ("C2 vdd vss 2e-15", "C2 vdd vss 2e-1.5"),
    "c_value_missing": ("C2 vdd vss 2e-15", "C2 vdd vss"),
}


@pytest.mark.parametrize("case", GARBLED_VALUES)
def test_unparsed_value_is_an_error_naming_the_line(tmp_path, case):
    """An R or C whose value cannot be read was counted without it (or, without a value, not at all):
    the totals the sheets print came out short. Now an error naming the netlist and the line, in
    netlist_stats and in the extractor's check (pex._finish), which writes nothing."""
    old, new = GARBLED_VALUES[case]
    path = tmp_path / "n.spice"
    path.write_text(NETLIST.replace(old, new))
    with pytest.raises(FidrailError) as err:
        pex.netlist_stats(path, TOP)
    msg = str(err.value)
    assert str(path) in msg and repr(new)[1:-1] in msg and "\n" not in msg, msg
    dst = tmp_path / "out.spice"
    with pytest.raises(FidrailError) as err:
        pex._finish(path, dst, TOP, "klayout-pex", [], need_r=True, log=tmp_path / "kpex.log")
    assert msg.split(": ", 1)[1] in str(err.value) and "klayout-pex" in str(err.value), err.value
    assert not dst.exists()


# three clamp fingers on g, the inverter driving g.t0, the gate's R network (shared with
# tests/test_extracted.py)
PROBE_LINES = "\n".join(ln for ln in (Path(__file__).parent / "cases" / "probe_network.spice").read_text().splitlines()
                        if not ln.startswith("*"))


def test_probe_whole_network_reaches_every_finger():
    p = extracted.find_probes(PROBE_LINES.splitlines(), cells.load_classes()["lv"])
    assert p["gate_node"] == "g.t2" and p["gate_nodes"] == p["gate_nodes_reached"] == 3


def test_probe_resistor_with_an_unparsed_value_is_an_error():
    """A resistor of the gate network whose value cannot be read was dropped from the probe's graph
    (the probe then moved to another finger, here g.t3 at 25 Ohm): an error naming the line."""
    lines = PROBE_LINES.replace("R2 g.t1 g.t2 20", "R2 g.t1 g.t2 20x!").splitlines()
    with pytest.raises(FidrailError, match=re.escape("'R2 g.t1 g.t2 20x!'")):
        extracted.find_probes(lines, cells.load_classes()["lv"])


@pytest.mark.parametrize("cut", ["R2 g.t1 g.t2 20", "R3 g.t0 g.t3 25"])
def test_probe_finger_gate_not_reached_is_an_error(cut):
    """A finger gate the R network does not reach from the inverter output was left out of the probe
    without a word: an error naming the node and the count."""
    lines = [ln for ln in PROBE_LINES.splitlines() if ln != cut]
    gone = cut.split()[2]
    with pytest.raises(FidrailError) as err:
        extracted.find_probes(lines, cells.load_classes()["lv"])
    msg = str(err.value)
    assert "1 of the 3 clamp-finger gate node(s) of net g" in msg and gone in msg, msg


def test_probe_c_only_netlist_is_one_node():
    """Just inside: no R at all, the gate net one node shared by the driver and every finger."""
    lines = [re.sub(r"\bg\.t\d\b", "g", ln) for ln in PROBE_LINES.splitlines() if not ln.startswith("R")]
    p = extracted.find_probes(lines, cells.load_classes()["lv"])
    assert p["gate_node"] == "g" and p["gate_nodes"] == p["gate_nodes_reached"] == 1


def test_cached_extraction_with_unreached_gates_is_not_reused(tmp_path, monkeypatch):
    """A record the lenient probe wrote (a finger gate left out) is no cached answer: extracted anew."""
    import json
    monkeypatch.setattr(kit, "BUILD", tmp_path / "build")
    out = extracted.pex_dir(CELL, "magic")
    out.mkdir(parents=True)
    for n in ("n.spice", "n.bench.spice"):
        (out / n).write_text("*\n")
    rec = extracted.Extraction(cell=CELL, kind="magic", sim_kind="magic", netlist=str(out / "n.spice"),
                               bench_netlist=str(out / "n.bench.spice"), key="k", seconds=1.0,
                               probe={"gate_node": "g", "gate_nodes": 3, "gate_nodes_reached": 3})
    (out / "extraction.json").write_text(json.dumps(rec.__dict__))
    assert extracted._load_cache(CELL, "magic", "k") is not None
    rec.probe["gate_nodes_reached"] = 2
    (out / "extraction.json").write_text(json.dumps(rec.__dict__))
    assert extracted._load_cache(CELL, "magic", "k") is None


# ---------------------------------------------------------------- 4. the sheet's extraction counts

def test_sheet_counts_as_measured():
    ex = {"stats": {"n_r": 1200, "n_c": 3400, "c_total_f": 1.418e-12}, "seconds": 163.4}
    assert datasheet.extraction_counts(ex) == "1200 R, 3400 C, 1418 fF total; 163 s"


@pytest.mark.parametrize("gone", ["n_r", "n_c", "c_total_f", "seconds", "stats"])
def test_sheet_count_not_in_the_record_is_not_measured(gone):
    """A count or time the extraction record lacks printed as 0 (`.get(..., 0)`): "not measured"."""
    ex = {"stats": {"n_r": 1200, "n_c": 3400, "c_total_f": 1.418e-12}, "seconds": 163.4}
    if gone == "seconds":
        del ex["seconds"]
    elif gone == "stats":
        del ex["stats"]
    else:
        del ex["stats"][gone]
    text = datasheet.extraction_counts(ex)
    want = {"n_r": ["R count not measured"], "n_c": ["C count not measured"],
            "c_total_f": ["total C not measured"], "seconds": ["time not measured"],
            "stats": ["R count not measured", "C count not measured", "total C not measured"]}[gone]
    assert all(w in text for w in want) and text.count("not measured") == len(want), text
    assert not re.search(r"(?<![\d.])0 (R|C|fF|s)\b", text), text


def test_sheet_of_an_extraction_without_counts(tmp_path, monkeypatch):
    """Through the report's command line: an extraction record without counts (a stand-in) gives a
    Netlists line of "not measured", not "0 R, 0 C, 0 fF"."""
    from fidrail.report import __main__ as report
    from fidrail.simulation import run as runner
    monkeypatch.setattr(extracted, "cell_inputs", lambda c, build=False: (tmp_path / "x.gds", Path("x.cdl"), "lv"))
    monkeypatch.setattr(report, "pr_boundary", lambda gds, top: {"w": 80, "h": 180, "source": "faked"})

    def fake(kind, ch, c):
        return benches.Result(cell=CELL, kind=kind, klass="lv", netlist="x.cdl", corner=c,
                              temp=benches.CORNERS[c]["temp"], check=ch, variant=None, verdict="PASS",
                              figures={"i_leak": 1e-7})

    def run(name, netlist, kind, corners, checks=None, **_):
        return [fake(kind, ch, c) for c in corners for ch in checks]
    ex = extracted.Extraction(cell=CELL, kind="magic", sim_kind="magic", netlist="x.spice",
                              bench_netlist="x.bench.spice", key="", seconds=None,
                              probe={"gate_node": "g", "gate_nodes": 1, "clamp_fingers": 4, "rc_node": "rc"})
    monkeypatch.setattr(runner, "run", run)
    monkeypatch.setattr(report.runner, "run", run)
    monkeypatch.setattr(pex, "kpex_exe", lambda: tmp_path / "kpex")
    monkeypatch.setattr(extracted, "run", lambda c, kinds, corners, checks, **_: (
        {"magic": ex}, {"magic": run(c, None, "magic", corners, checks)}))
    assert report.main(["--cells", CELL, "--corners", "tt", "--kinds", "magic", "--out", str(tmp_path)]) == 0
    sheet = (tmp_path / CELL / "datasheet.md").read_text()
    line = next(ln for ln in sheet.splitlines() if ln.startswith("- **Magic R+C**"))
    assert ("(R count not measured, C count not measured, total C not measured; time not measured)"
            in line), line


# ---------------------------------------------------------------- 5. ring cells off the row height

def _ring_with(tmp_path, extra: list[tuple[str, float, float]]):
    """The hand-made ring piece of test_ring_edges (two cells carrying and tying every band around a
    kit filler) with `extra` instances (master, w, h) drawn here, each a Metal1 box, placed above the
    row at y 300 um; returns (gds, sizes)."""
    import klayout.db as db
    from test_ring_edges import _hand_ring
    gds, sizes = _hand_ring(tmp_path)
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell("ring_piece")
    x = 0.0
    for master, w, h in extra:
        cell = ly.cell(master) or ly.create_cell(master)
        if cell.is_empty():
            cell.shapes(ly.layer(8, 0)).insert(db.DBox(0, 0, w, h))
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, 300.0)))
        sizes[master] = (w, h)
        x += w + 5
    ly.write(str(gds))
    return gds, sizes


def test_ring_instances_off_the_rows_are_counted(tmp_path):
    """Just inside: bond pads and a kit standard cell (sg13g2_, no pad row's role) off the row height
    are passed over, and the summary says how many of what."""
    gds, sizes = _ring_with(tmp_path, [("bondpad_70x70", 70.0, 70.0), ("bondpad_70x70", 70.0, 70.0),
                                       ("sg13g2_inv_1", 1.44, 3.78)])
    nets = ring_nets.measure(gds, sizes, top="ring_piece")
    assert nets.count == 0 and nets.passed == {"bondpad_70x70": 2, "sg13g2_inv_1": 1}, nets.passed
    assert ("3 top-level instance(s) of 2 cell(s) off the pad rows passed over (bondpad_70x70 2, "
            "sg13g2_inv_1 1)") in nets.summary(), nets.summary()


@pytest.mark.parametrize("master, w, h", [("fidrail_clamp_rc_lv", 80.0, 170.0),
                                          ("fidrail_clamp_rc_hv", 100.0, 180.5),
                                          ("sg13g2_Filler2000", 10.0, 175.0),
                                          ("sg13g2_IOPadVdd", 80.0, 90.0),
                                          ("sg13g2_Corner", 170.0, 170.0)])
def test_row_cell_off_the_row_height_is_refused(tmp_path, master, w, h):
    """A Fidrail cell, or a kit pad, filler or corner, of another height than the pad row's (a cell
    drawn short, a garbled LEF size) was passed over as "anything else off the rows", its bands
    never read: an error naming it and both heights."""
    gds, sizes = _ring_with(tmp_path, [(master, w, h)])     # (the piece's own kit filler too, its size garbled)
    with pytest.raises(FidrailError) as err:
        ring_nets.measure(gds, sizes, top="ring_piece")
    msg = str(err.value)
    assert f"{master} is {h:g} um high, not the pad row's 180 um" in msg and "\n" not in msg, msg


def test_row_roles_are_the_kit_io_cells():
    """The kit's cells of a pad row (ring_nets.KIT_ROW_ROLES) are the macros of the kit's IO LEF, all
    CLASS PAD ...; none of the kit's standard cells is one."""
    from fidrail.frame.lef_reader import read_lef
    io = read_lef(kit.io_lef()).macros
    assert io and all(ring_nets.is_row_cell(n) for n in io), sorted(n for n in io if not ring_nets.is_row_cell(n))
    assert all(m.cls.upper().startswith("PAD") for m in io.values())
    std = read_lef(kit.kit_path("libs.ref", "sg13g2_stdcell", "lef", "sg13g2_stdcell.lef")).macros
    assert std and not [n for n in std if ring_nets.is_row_cell(n)]


# ---------------------------------------------------------------- 6. the commit a report names

def test_report_commit_names_a_commit_of_the_checkout():
    name = kit.report_commit()
    head = subprocess.run(["git", "-C", str(kit.REPO), "rev-parse", "HEAD"], capture_output=True, text=True)
    got = subprocess.run(["git", "-C", str(kit.REPO), "rev-parse", name.removesuffix("-dirty") + "^{commit}"],
                         capture_output=True, text=True)
    assert got.returncode == 0 and got.stdout.strip() == head.stdout.strip(), (name, got.stderr)


@pytest.mark.parametrize("how", ["not_a_checkout", "no_git", "names_no_commit"])
def test_report_commit_outside_git_is_an_error(tmp_path, monkeypatch, how):
    """No commit to name (the sources outside a git checkout, no git, an answer naming no commit): the
    report writers' commit is an error (every report writer asks kit.report_commit())."""
    if how == "not_a_checkout":
        monkeypatch.setattr(kit, "REPO", tmp_path)
    elif how == "no_git":
        monkeypatch.setenv("PATH", str(tmp_path))
    else:
        real = kit._git
        monkeypatch.setattr(kit, "_git", lambda *a: (subprocess.CompletedProcess(a, 0, "0123abcd9\n", "")
                                                     if a[0] == "describe" else real(*a)))
    with pytest.raises(FidrailError) as err:
        kit.report_commit()
    assert str(err.value).startswith("no commit of the sources") and "\n" not in str(err.value), err.value


def test_flow_verify_outside_git_runs_nothing(tmp_path, monkeypatch, capsys):
    """flow verify outside a git checkout: one line, exit 2, before any kit run; no report row of
    "unknown" written."""
    calls = []
    monkeypatch.setattr(flow, "run_drc", lambda *a, **k: calls.append("drc"))
    monkeypatch.setattr(flow, "run_lvs", lambda *a, **k: calls.append("lvs"))
    monkeypatch.setattr(flow, "REPORTS", tmp_path / "reports")
    monkeypatch.setattr(kit, "kit_python", lambda: "python3")
    monkeypatch.setattr(kit, "REPO", tmp_path / "not_a_checkout")
    assert flow.main(["verify", "--cells", CELL]) == 2
    err = capsys.readouterr().err
    assert err.startswith("error: no commit of the sources") and err.count("\n") == 1, err
    assert calls == [] and not (tmp_path / "reports").exists()
    with pytest.raises(FidrailError, match="no commit of the sources"):
        flow.verify([CELL])
    assert calls == []


# ---------------------------------------------------------------- 7. files no writer makes

def _views(folder: Path, name: str = CELL) -> list[Path]:
    folder.mkdir(parents=True, exist_ok=True)
    names = [f"{name}.lef", *(liberty.file_name(name, c) for c in liberty.CORNERS), "sizing.md"]
    return [Path(shutil.copy(kit.REPO / "library" / name / n, folder / n)) for n in names]


def _committed(tmp_path: Path) -> tuple[list[Path], Path]:
    """Fresh views and a committed folder as library/<cell>/ holds it: the views, the datasheet, its
    leakage record and the plots it links."""
    fresh = _views(tmp_path / "fresh")
    committed = tmp_path / "committed"
    shutil.copytree(kit.REPO / "library" / CELL, committed)
    return fresh, committed


def test_committed_folder_whole_has_no_stale_file(tmp_path):
    fresh, committed = _committed(tmp_path)
    assert list((committed / "plots").glob("*.png"))
    assert views_check.compare_views(fresh, committed) == []


@pytest.mark.parametrize("stale", [f"{CELL}_tt_m40C.lib", "notes.txt", "plots/hbm_ff.png", "plots/old/x.png",
                                   ".hidden"])
def test_file_no_writer_makes_is_listed(tmp_path, stale):
    """A file of library/<cell>/ that no writer makes (a view of a corner no longer written, a plot
    the sheet does not link, anything else) was never flagged: listed, alone, by name."""
    fresh, committed = _committed(tmp_path)
    f = committed / stale
    f.parent.mkdir(parents=True, exist_ok=True)
    f.write_text("old\n")
    problems = views_check.compare_views(fresh, committed)
    assert len(problems) == 1 and problems[0].startswith(f"{f}: a file no writer makes"), problems


def test_plots_without_their_sheet_are_listed(tmp_path):
    """The sheet gone: the plots it linked are made by no writer any more, each listed."""
    fresh, committed = _committed(tmp_path)
    (committed / "datasheet.md").unlink()
    pngs = sorted((committed / "plots").glob("*.png"))
    problems = views_check.compare_views(fresh, committed)
    assert problems == [f"{p}: a file no writer makes (not a view, nor the datasheet, its leakage record or a "
                        "plot it links): stale, remove it" for p in pngs], problems


# ---------------------------------------------------------------- 8. the extraction cache key

def _code(tmp_path: Path) -> list[Path]:
    code = []
    for name in ("pex.py", "magic_pex.tcl", "kpex_driver.py"):
        p = tmp_path / "code" / name
        p.parent.mkdir(exist_ok=True)
        p.write_text(f"# {name}\n")
        code.append(p)
    return code


def test_cache_key_of_every_input(tmp_path, monkeypatch):
    """Every code file and (kpex) the CDL are in the key: each changed changes it."""
    code = _code(tmp_path)
    monkeypatch.setattr(extracted, "PEX_CODE", code)
    gds, cdl = tmp_path / "c.gds", tmp_path / "c.cdl"
    gds.write_bytes(b"\x00\x06\x00\x02\x02\x58")
    cdl.write_text(".SUBCKT c a b\n.ENDS\n")
    keys = {k: extracted.cache_key(k, gds, cdl) for k in ("magic", "kpex_RC")}
    for p in code:
        p.write_text(p.read_text() + "#\n")
        assert extracted.cache_key("magic", gds, cdl) != keys["magic"], p.name
        keys["magic"] = extracted.cache_key("magic", gds, cdl)
    keys["kpex_RC"] = extracted.cache_key("kpex_RC", gds, cdl)
    cdl.write_text(".SUBCKT c b a\n.ENDS\n")
    assert extracted.cache_key("kpex_RC", gds, cdl) != keys["kpex_RC"]
    assert extracted.cache_key("magic", gds, cdl) == keys["magic"]


@pytest.mark.parametrize("gone", ["pex.py", "magic_pex.tcl", "kpex_driver.py", "c.gds", "c.cdl"])
def test_cache_key_with_an_input_missing_is_an_error(tmp_path, monkeypatch, gone):
    """A code file missing was left out of the key (a key without it, matching a netlist of other
    code): an error naming it; so is the GDS or (kpex) the CDL."""
    code = _code(tmp_path)
    monkeypatch.setattr(extracted, "PEX_CODE", code)
    gds, cdl = tmp_path / "c.gds", tmp_path / "c.cdl"
    gds.write_bytes(b"\x00\x06\x00\x02\x02\x58")
    cdl.write_text(".SUBCKT c a b\n.ENDS\n")
    missing = next(p for p in [*code, gds, cdl] if p.name == gone)
    missing.unlink()
    with pytest.raises(FidrailError) as err:
        extracted.cache_key("kpex_RC", gds, cdl)
    assert gone in str(err.value) and "cache key" in str(err.value), err.value
    if gone != "c.cdl":
        with pytest.raises(FidrailError, match=re.escape(gone)):
            extracted.cache_key("magic", gds, cdl)
    else:
        assert extracted.cache_key("magic", gds, cdl)


@pytest.mark.boundary
@pytest.mark.parametrize("commit, kept", [("c1063b9", True), ("c1063b9-dirty", True), ("unknown", False),
                                          ("", False)])
def test_report_row_without_a_commit_is_not_kept(tmp_path, commit, kept):
    """A run on some cells keeps the other cells' rows of reports/verification.md only where each
    names the commit that made it: a row of "unknown" (or none) is an error, nothing run."""
    from fidrail.verification import summary
    cells = [c.strip() for c in summary.COLUMNS]
    line = f"| fidrail_clamp_rc_hv | 100 x 180 | 0 | 111 s | match | as the LEF | 15 s | {commit} | 1 |"
    path = tmp_path / "verification.md"
    path.write_text("\n".join([summary.TITLE, "", summary.INTRO, "", *summary.HEAD, line]) + "\n")
    assert len(cells) == 9
    if kept:
        assert summary.rows(path, every=False) == {"fidrail_clamp_rc_hv": line}
    else:
        with pytest.raises(FidrailError, match="names no commit"):
            summary.rows(path, every=False)




def _exit_one(real_stdout: str):
    """kit.run as it would answer an ngspice that printed `real_stdout` and exited 1."""
    def run(cmd, cwd=None, log=None, env=None, timeout=0):
        if log is not None:
            Path(log).write_text(real_stdout)
        return subprocess.CompletedProcess(cmd, 1, real_stdout, "")
    return run


@pytest.mark.boundary
def test_sizing_run_exit_code_is_an_error(tmp_path, monkeypatch):
    """A sizing run whose ngspice exited non-zero is an error naming the exit code, whatever it
    printed, and nothing of it is kept for reuse."""
    from fidrail.sizing import model
    monkeypatch.setattr(kit, "BUILD", tmp_path / "build")
    monkeypatch.setattr(kit, "run", _exit_one("v = 1.0\n"))
    with pytest.raises(FidrailError, match="ngspice exit code 1 in the sizing run probe"):
        model._ngspice("lv", "probe", "* deck\n.end\n", lambda text, where: text)
    # the kept runs are probe-<key>/ (model._ngspice); a failed run stays under its temporary name
    assert not [d for d in (tmp_path / "build" / "sizing" / "lv").glob("probe-*") if "." not in d.name]


@pytest.mark.boundary
def test_hbm_short_run_exit_code_is_an_error(tmp_path, monkeypatch):
    """The HBM network's short-circuit run with ngspice exited non-zero: an error naming the exit
    code, even with every result line printed."""
    from fidrail.simulation import network
    whole = "".join(f"FIDRAIL {k} = 1e-9\n" for k in ("ipk", "ipk_at", "t10", "t90", "t37"))
    monkeypatch.setattr(kit, "run", _exit_one(whole))
    name = network.pulse_variants(network.load())[0]
    with pytest.raises(FidrailError, match="ngspice exit code 1"):
        network.simulate_short(name, workdir=tmp_path / "short")

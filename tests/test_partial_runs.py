"""A run on part of the library changes only that part's committed files.

Each writer of a committed file runs on one cell (and, where it takes corners, one corner) against a
copy of the committed `reports/` and `library/` folders; every byte that run does not own must come
out as it went in:
- `python3 -m fidrail.flow verify --cells ONE`: that cell's row of reports/verification.md only (the
  kit DRC and LVS are stood in for: what is tested is the report's writing, the runs have their own tests);
- `python3 -m fidrail.report --cells ONE --corners tt`: a part of a sheet, written under
  build/report-partial/, library/ untouched (the benches stood in for);
- `python3 -m fidrail.flow views --cells ONE`: that cell's LEF and Liberty views, nothing else (the
  real writer on the session's layout);
- the comparison (fidrail.report.comparison) from part of the study: tests/test_partial_comparison.py.
"""
from __future__ import annotations

import shutil
from pathlib import Path

import pytest

from fidrail import flow, kit
from fidrail.cells import registry
from fidrail.report import __main__ as report
from fidrail.simulation import benches, extracted
from fidrail.verification import pex, summary
from fidrail.verification.drc import DrcResult
from fidrail.verification.lvs import LvsResult

pytestmark = pytest.mark.boundary

CELL = "fidrail_clamp_rc_lv"


def _copy(tmp: Path, *folders: str) -> dict[str, bytes]:
    """Copies of the committed folders under `tmp`; every file's bytes by its path under `tmp`."""
    for f in folders:
        shutil.copytree(kit.REPO / f, tmp / f)
    return _bytes(tmp, *folders)


def _bytes(tmp: Path, *folders: str) -> dict[str, bytes]:
    return {str(p.relative_to(tmp)): p.read_bytes() for f in folders for p in sorted((tmp / f).rglob("*"))
            if p.is_file()}


def _changed(before: dict[str, bytes], after: dict[str, bytes]) -> list[str]:
    return sorted(k for k in before.keys() | after.keys() if before.get(k) != after.get(k))


# --- reports/verification.md --------------------------------------------------------------------------

@pytest.fixture
def fake_kit_runs(tmp_path, monkeypatch):
    """flow verify with the kit DRC and LVS stood in for (each call recorded), the layouts present as
    empty files in a build folder of the test's own, reports/ a copy of the committed one."""
    calls = []

    def drc(gds, top, run_dir, cores=None, **_):
        calls.append(("drc", top))
        return DrcResult(top=top, markers=3, by_rule={"M1.b": 3}, seconds=7.0, report=Path(run_dir) / "x.lyrdb")

    def lvs(gds, cdl, top, run_dir, lef=None, **_):
        calls.append(("lvs", top))
        return LvsResult(top=top, match=True, seconds=2.0, log=Path(run_dir) / "x.log", summary="", kit_match=True)

    monkeypatch.setattr(kit, "BUILD", tmp_path / "build")
    for name in registry.CELLS:
        registry.cell(name).gds().parent.mkdir(parents=True, exist_ok=True)
        registry.cell(name).gds().write_bytes(b"")
    monkeypatch.setattr(flow, "run_drc", drc)
    monkeypatch.setattr(flow, "run_lvs", lvs)
    monkeypatch.setattr(flow, "cell_box", lambda gds, top: (80.0, 180.0))
    monkeypatch.setattr(flow, "REPORTS", tmp_path / "reports")
    monkeypatch.setattr(kit, "kit_python", lambda: "python3")
    return calls


def test_verify_one_cell_replaces_its_row_only(tmp_path, fake_kit_runs):
    before = _copy(tmp_path, "reports", "library")
    assert flow.main(["verify", "--cells", CELL]) == 1          # the stand-in DRC found 3 markers
    assert fake_kit_runs == [("drc", CELL), ("lvs", CELL)]
    after = _bytes(tmp_path, "reports", "library")
    assert _changed(before, after) == ["reports/verification.md"]
    old, new = (b["reports/verification.md"].decode().splitlines() for b in (before, after))
    assert len(old) == len(new)
    diff = [(a, b) for a, b in zip(old, new) if a != b]
    assert len(diff) == 1 and diff[0][0].startswith(f"| {CELL} |") and diff[0][1].startswith(f"| {CELL} |")
    assert "| 3 | 7 s |" in diff[0][1], diff


def test_verify_every_cell_writes_the_report_anew(tmp_path, fake_kit_runs):
    _copy(tmp_path, "reports")
    report_md = tmp_path / "reports" / "verification.md"
    report_md.write_text("# another report\n")
    assert flow.main(["verify", "--cells", ",".join(registry.CELLS)]) == 1
    rows = summary.rows(report_md, every=False)
    assert list(rows) == list(registry.CELLS)


@pytest.mark.parametrize("damage", ["heading", "row", "removed"])
def test_verify_one_cell_on_a_report_it_cannot_keep(damage, tmp_path, fake_kit_runs, capsys):
    """A report whose rows cannot be kept as they are stops a run on some cells before any kit run;
    a report that is not there is written with the one row."""
    _copy(tmp_path, "reports")
    report_md = tmp_path / "reports" / "verification.md"
    text = report_md.read_text()
    if damage == "removed":
        report_md.unlink()
        assert flow.main(["verify", "--cells", CELL]) == 1
        assert list(summary.rows(report_md, every=False)) == [CELL]
        return
    report_md.write_text(text.replace("| cell |", "| cell name |", 1) if damage == "heading"
                         else text.replace(f"| {CELL} |", f"| {CELL} | 80 x 180 |", 1))
    garbled = report_md.read_bytes()
    assert flow.main(["verify", "--cells", CELL]) == 2
    err = capsys.readouterr().err
    assert err.startswith("error: ") and err.count("\n") == 1 and "nothing was run" in err, err
    assert fake_kit_runs == [] and report_md.read_bytes() == garbled


# --- datasheets, their plots and leakage.json -----------------------------------------------------------

def _fake_result(kind: str, check: str, corner: str) -> benches.Result:
    return benches.Result(cell=CELL, kind=kind, klass="lv", netlist="x.cdl", corner=corner,
                          temp=benches.CORNERS[corner]["temp"], check=check, variant=None, verdict="PASS",
                          figures={"i_leak": 1e-7, "i_clamp_leak": 1e-8})


@pytest.fixture
def fake_benches(tmp_path, monkeypatch):
    """The report with its benches stood in for, library/ a copy of the committed one."""
    monkeypatch.setattr(extracted, "cell_inputs", lambda c, build=False: (tmp_path / "x.gds", Path("x.cdl"), "lv"))
    monkeypatch.setattr(report, "pr_boundary", lambda gds, top: {"w": 80, "h": 180, "source": "faked"})
    monkeypatch.setattr(report.runner, "run", lambda name, netlist, kind, corners, checks=None, **_: [
        _fake_result(kind, ch, c) for c in corners for ch in checks])
    monkeypatch.setattr(report, "LIBRARY", tmp_path / "library")
    monkeypatch.setattr(report, "PARTIAL", tmp_path / "build" / "report-partial")
    return _copy(tmp_path, "library")


@pytest.mark.parametrize("args, why", [
    (["--corners", "tt"], "without the corner(s) ss, ff"),
    (["--corners", "tt,ss"], "without the corner(s) ff"),
    (["--corners", "tt,ss,ff", "--kinds", "magic"], "without the extraction(s) kpex"),
])
def test_report_on_part_of_a_sheet_leaves_library_whole(args, why, tmp_path, fake_benches, monkeypatch, capsys):
    if "magic" in args:
        monkeypatch.setattr(extracted, "run", lambda c, kinds, corners, checks, **_: (
            {"magic": extracted.Extraction(cell=c, kind="magic", sim_kind="magic", netlist="x.spice",
                                           bench_netlist="x.bench.spice", key="", seconds=1.0,
                                           probe={"gate_node": "g", "gate_nodes": 1, "clamp_fingers": 4,
                                                  "rc_node": "rc"})},
            {"magic": [_fake_result("magic", ch, cn) for cn in corners for ch in checks]}))
        monkeypatch.setattr(kit, "tool", lambda name: name)
        monkeypatch.setattr(pex, "kpex_exe", lambda: tmp_path / "kpex")
    assert report.main(["--cells", CELL, *args] + ([] if "--kinds" in args else ["--kinds", ""])) == 0
    out = capsys.readouterr().out
    assert f"a part of the sheets ({why}): written under" in out and "library/ left as it is" in out, out
    assert _changed(fake_benches, _bytes(tmp_path, "library")) == []
    part = tmp_path / "build" / "report-partial" / CELL
    assert (part / "datasheet.md").is_file() and (part / "leakage.json").is_file()


def test_report_on_a_whole_sheet_writes_library(tmp_path, fake_benches, capsys):
    """The other side: the sheet's corners with no extraction (the carried rows kept) is a whole
    sheet: library/<cell>/ is written, its sheet and leakage record only, no other cell's files."""
    assert report.main(["--cells", CELL, "--corners", "tt,ss,ff", "--kinds", ""]) == 0
    assert "a part of the sheets" not in capsys.readouterr().out
    changed = _changed(fake_benches, _bytes(tmp_path, "library"))
    assert changed and all(c.startswith(f"library/{CELL}/") for c in changed), changed
    assert not (tmp_path / "build" / "report-partial").exists()


# --- LEF and Liberty views ------------------------------------------------------------------------------

def test_views_of_one_cell_write_its_views_only(tmp_path, library, monkeypatch):
    """The run writes the cell's views (each equal, byte for byte, to a fresh render of the same
    layout into a folder of its own) and nothing else.  The copy's views of the cell are removed
    before the run: a run that writes nothing leaves them missing, not equal to what was committed."""
    from fidrail.views.write import write_views
    before = _copy(tmp_path, "library", "reports")
    monkeypatch.setattr(kit, "BUILD", tmp_path / "build")
    gds = registry.cell(CELL).gds()
    gds.parent.mkdir(parents=True)
    gds.symlink_to(library[CELL])
    fresh = tmp_path / "fresh"
    fresh.mkdir()
    rendered = {p.name: p.read_bytes() for p in write_views(CELL, fresh, gds=library[CELL])}
    assert f"{CELL}.lef" in rendered and "sizing.md" in rendered and len(rendered) >= 5, sorted(rendered)
    views = tmp_path / "library" / CELL
    for name in rendered:
        (views / name).unlink()
    monkeypatch.setattr(flow, "LIBRARY", tmp_path / "library")
    assert flow.main(["views", "--cells", CELL]) == 0
    for name, data in rendered.items():
        assert (views / name).is_file(), f"{name} not written by the run"
        assert (views / name).read_bytes() == data, f"{name} differs from a fresh render"
    changed = _changed(before, _bytes(tmp_path, "library", "reports"))
    # the views are regenerated from the same layout and leakage record: nothing may differ at all
    # (tests/test_views.py compares them one by one); whatever does is this cell's view files only
    assert all(c.startswith(f"library/{CELL}/{CELL}") or c == f"library/{CELL}/sizing.md" for c in changed), changed


# --- the writer under all of them -----------------------------------------------------------------------

def test_write_atomic_leaves_nothing_when_the_rename_fails(tmp_path):
    """A path that names a folder: the write fails and no temporary file is left beside it."""
    from fidrail.frame.template import write_atomic
    (tmp_path / "view.lef").mkdir()
    with pytest.raises(OSError):
        write_atomic(tmp_path / "view.lef", "MACRO x\n")
    assert [p.name for p in tmp_path.iterdir()] == ["view.lef"] and not any((tmp_path / "view.lef").iterdir())
    write_atomic(tmp_path / "new.lef", "MACRO x\n")
    assert (tmp_path / "new.lef").stat().st_mode & 0o777 == 0o644

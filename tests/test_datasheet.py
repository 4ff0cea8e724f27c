"""The datasheets: the committed sheets are what the generator writes, the extracted rows of a sheet
written before the figure definitions of fidrail/simulation/figures.py are carried over verbatim when no
extraction runs, and bad CLI input is one line.

The regeneration test simulates the schematic CDL and the kit clamp of one cell per class (bench
results are reused from the build folder when current) and writes into pytest's tmp folder.
"""
from __future__ import annotations

import json
import re
from pathlib import Path

import pytest

from fidrail import kit
from fidrail.report import __main__ as report
from fidrail.report import datasheet, legacy
from fidrail.simulation import benches, cells, extracted
from fidrail.verification import pex

CASES = Path(__file__).parent / "cases"
LABELS = datasheet.EXTRACTED_LABELS


def _ours_and_kit(text: str) -> list[str]:
    """The rows of a sheet that the regeneration at tt states of the schematic CDL and the kit clamp:
    the tt rows of the Results and ramp-cost tables and the DC-leakage rows (every leakage corner runs
    whatever the corners asked for), outside the carried-over section. (The glance table takes the
    worst over tt and ss, so it is not among them.)"""
    text = text.split(f"## {legacy.TITLE}")[0]
    return [ln for ln in text.splitlines()
            if re.match(r"\| tt \(25 °C\) \| (schematic CDL|kit clamp)\b", ln)
            or re.match(r"\| (schematic CDL|kit clamp) \|", ln)]


# Regenerated at tt only: the kit clamp's benches are most of the cost (about 220 s of ngspice per
# kit clamp and corner; CI has 2 cores), and every other corner's rows come from the same code.
@pytest.mark.parametrize("cell", ["fidrail_clamp_rc_lv", "fidrail_clamp_tso_hv"])
def test_committed_sheet_is_regenerated(cell, tmp_path):
    committed = report.LIBRARY / cell
    assert report.main(["--cells", cell, "--corners", "tt", "--kinds", "", "--out", str(tmp_path)]) == 0
    new = (tmp_path / cell / "datasheet.md").read_text()
    old = (committed / "datasheet.md").read_text()
    rows = _ours_and_kit(new)
    assert sum("| schematic CDL |" in r for r in rows) >= 3 and sum("| kit clamp" in r for r in rows) >= 3, rows
    assert rows == _ours_and_kit(old)
    # the carried-over extracted rows are the committed ones, unchanged
    assert legacy.rows(new, LABELS) == legacy.rows(old, LABELS)
    assert legacy.rows(new, LABELS).tables, "the committed sheet lost its extracted rows"
    new_leak, old_leak = (json.loads((d / cell / "leakage.json").read_text())
                          for d in (tmp_path, report.LIBRARY))
    for key in ("schematic", "kit_reference", *legacy.LEAKAGE_KEYS):
        assert new_leak[key] == old_leak[key], key
    assert set(new_leak["schematic"]) >= {"tt", "ss", "ff", "ff_hot"}


def test_legacy_rows_carried_over_verbatim(tmp_path):
    text = (CASES / "legacy_sheet.md").read_text()
    got = legacy.rows(text, LABELS)
    assert [h for h, _ in got.tables] == ["Results", "DC leakage"]
    results, leak = (t for _, t in got.tables)
    assert results[:2] == ["| corner | netlist | V_peak | verdicts 1/2/3/4 |", "|---|---|---|---|"]
    assert [r.split("|")[1:3] for r in results[2:]] == [
        [" tt (25 °C) ", " Magic R+C "], [" tt (25 °C) ", " klayout-pex CC "], [" ss (125 °C) ", " Magic R+C "]]
    assert [r.split("|")[1].strip() for r in leak[2:]] == ["Magic R+C", "klayout-pex CC"]
    assert all(r in text.splitlines() for _, t in got.tables for r in t)
    assert got.bullets == [
        "- **Magic R+C**: `x.magic.spice` from the layout (10 R, 2 C). Clamp gate probed at `g`.",
        "- **klayout-pex CC**: `x.kpex.spice` from the layout (0 R, 3 C).",
        "  - **kpex mode CC.** RC not obtained.",
        "  - second sub-bullet of the kpex netlist."]
    # a sheet written with the section carries the same rows again
    again = legacy.rows("# cell\n\n" + "\n".join(legacy.section(got)), LABELS)
    assert again == got
    # leakage.json: the extracted entries, marked; the folder's sheet read the same way
    (tmp_path / "datasheet.md").write_text(text)
    (tmp_path / "leakage.json").write_text(json.dumps({"schematic": {"tt": {"i_leak": 1e-7}},
                                                       "magic": {"tt": {"i_leak": 2e-7}}}))
    read = legacy.read(tmp_path, LABELS)
    assert read.tables == got.tables and read.bullets == got.bullets
    assert set(read.leakage) == {"magic"} and read.leakage["magic"]["tt"] == {"i_leak": 2e-7}
    assert read.leakage["magic"]["predates"] == ("measured before the figure definitions of "
                                                 f"fidrail/simulation/figures.py ({legacy.TITLE})")
    assert not legacy.read(tmp_path / "none", LABELS)


def _fake(kind: str, check: str, corner: str, **fig) -> benches.Result:
    return benches.Result(cell="fidrail_clamp_rc_lv", kind=kind, klass="lv", netlist="x.cdl", corner=corner,
                          temp=benches.CORNERS[corner]["temp"], check=check, variant=None, verdict="PASS",
                          figures=fig)


def test_extracted_results_replace_the_carried_rows(tmp_path, monkeypatch):
    """With extractions the sheet has their rows and no carried-over section; without, it has."""
    cell = "fidrail_clamp_rc_lv"
    monkeypatch.setattr(extracted, "cell_inputs", lambda c, build=False: (tmp_path / "x.gds", Path("x.cdl"), "lv"))
    monkeypatch.setattr(report, "pr_boundary", lambda gds, top: {"w": 80, "h": 180, "source": "faked"})

    def run(name, netlist, kind, corners, checks=None, **_):
        return [_fake(kind, ch, c, i_leak=1e-7) for c in corners for ch in checks]

    ex = extracted.Extraction(cell=cell, kind="magic", sim_kind="magic", netlist="x.spice",
                              bench_netlist="x.bench.spice", key="", seconds=1.0,
                              probe={"gate_node": "g", "gate_nodes": 1, "clamp_fingers": 4, "rc_node": "rc"})
    monkeypatch.setattr(report.runner, "run", run)
    # the extraction is stood in for: klayout-pex need not be installed for it
    monkeypatch.setattr(pex, "kpex_exe", lambda: tmp_path / "kpex")
    monkeypatch.setattr(extracted, "run", lambda c, kinds, corners, checks, **_: (
        {"magic": ex}, {"magic": run(c, None, "magic", corners, checks)}))
    assert report.main(["--cells", cell, "--corners", "tt", "--kinds", "magic", "--out", str(tmp_path)]) == 0
    sheet = (tmp_path / cell / "datasheet.md").read_text()
    assert legacy.TITLE not in sheet and "| tt (25 °C) | Magic R+C |" in sheet
    assert "predates" not in (tmp_path / cell / "leakage.json").read_text()
    assert report.main(["--cells", cell, "--corners", "tt", "--kinds", "", "--out", str(tmp_path)]) == 0
    sheet = (tmp_path / cell / "datasheet.md").read_text()
    assert sheet.index("predate") < sheet.index("## At a glance") < sheet.index(f"## {legacy.TITLE}")
    assert sheet.split(f"## {legacy.TITLE}")[1].count("| Magic R+C |") >= 1


@pytest.mark.parametrize("args, message", [
    (["--corners", "tt,xx"], "error: unknown corner 'xx' (have: "),
    (["--corners", ","], "error: no corner given (--corners)"),
    (["--kinds", "magic,spef"], "error: unknown extraction kind 'spef' (have: magic, kpex)"),
    (["--jobs", "0"], "error: --jobs 0: give at least 1"),
])
def test_bad_input_is_one_line(args, message, capsys, tmp_path):
    assert report.main(args + ["--out", str(tmp_path)]) == 2
    err = capsys.readouterr().err
    assert err.startswith(message) and err.count("\n") == 1, err
    assert not any(tmp_path.iterdir())


def test_plots_stay_small():
    for png in report.LIBRARY.glob("*/plots/*.png"):
        assert png.stat().st_size < 100_000, png.relative_to(kit.REPO)


def test_preflight_stops_the_report_before_its_benches(tmp_path, monkeypatch, capsys):
    """A netlist the benches cannot read fails the report in seconds: the preflight's short bench on
    it ends in ERROR (here the schematic's inverter NMOS names a model that does not exist, which
    ngspice reports as an error), and no sheet's bench starts."""
    cell = "fidrail_clamp_rc_lv"
    bad = tmp_path / f"{cell}.cdl"
    text = (cells.SCHEMATICS / f"{cell}.cdl").read_text()
    inverter = "MNI gate rc vss sub! sg13_lv_nmos "
    assert text.count(inverter) == 1
    bad.write_text(text.replace(inverter, "MNI gate rc vss sub! sg13_lv_nmos_undefined "))
    monkeypatch.setattr(extracted, "cell_inputs", lambda c, build=False: (tmp_path / "x.gds", bad, "lv"))
    monkeypatch.setattr(kit, "BUILD", tmp_path / "build")      # the damaged runs stay out of build/
    sheets = []
    monkeypatch.setattr(report, "sheet", lambda *a, **k: sheets.append(a))
    assert report.main(["--cells", cell, "--corners", "tt", "--kinds", "", "--out", str(tmp_path)]) == 2
    err = capsys.readouterr().err
    assert err.startswith(f"error: preflight on {cell}: 1 bench run(s) ended in ERROR; first: schematic tt "
                          "leakage:") and err.count("\n") == 1, err
    assert "ngspice error in the log" in err and not sheets
    # the same with the cell's own schematic: the preflight passes and the sheets follow
    monkeypatch.setattr(extracted, "cell_inputs", lambda c, build=False: (
        tmp_path / "x.gds", cells.SCHEMATICS / f"{cell}.cdl", "lv"))
    assert report.main(["--cells", cell, "--corners", "tt", "--kinds", "", "--out", str(tmp_path)]) == 0
    assert len(sheets) == 1

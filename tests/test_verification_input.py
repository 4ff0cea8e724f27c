"""A check that cannot run fails: the kit DRC, the kit LVS and the extractions read their run's
whole output, and a run that gives no result is a one-line error, never "0 markers", "match" or a
netlist.

- DRC (fidrail.verification.drc.read_run): run folders made here (a .lyrdb written with
  klayout.rdb, a log in the kit runner's words, an exit code) at the gate's edge (no marker passes,
  one marker fails "DRC zero markers") and garbled; then cheap kit runs on tiny layouts: the whole
  deck with one worker (one marker), one rule table on two workers (clean), and a copy of the kit's
  DRC folder whose metal1 table deck raises, on two workers (the kit then says "passed") and on one.
- LVS (fidrail.verification.lvs.read_run): the kit's LVS of the kit's sg13g2_inv_1 (a match), its
  extraction against the CDL with one device left out (a mismatch), and copies of the matching
  run folder with the report, the log or the extracted netlist cut short or gone.
- Extraction (fidrail.verification.pex): the extractor's netlist missing, empty, garbled, without
  the cell's .SUBCKT or cut before its .ENDS; one device is a netlist, none is not.
Everything is written to pytest's tmp folder.
"""
from __future__ import annotations

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from fidrail import kit
from fidrail.verification import drc, lvs, pex

# ---------------------------------------------------------------- DRC: crafted run folders

DATE = "17-Dec-2026 20:47:21"
RUBY = "2026-12-17 20:47:21 +0000: Memory Usage (400000K) :"
RULE = "M1.a"


def _lines(level: str, *msgs: str) -> str:
    return "".join(f"{DATE} | {level:<7} | {m}\n" for m in msgs)


HEAD = (_lines("INFO", "KLayout version detected: 0.30.8",
               "Running IHP-SG13G2 metal1 checks on design /tmp/tiny.gds, topcell: tiny")
        + f"{RUBY} Executing rule {RULE}\n{RUBY} Rule {RULE}: 0 error(s)\n")
PASSED = _lines("INFO", "=" * 85, f"✅ --- {drc.PASSED}: No DRC violations detected in the layout. --- ✅", "=" * 85)
FAILED = _lines("ERROR", "=" * 82, f"❌ --- {drc.FAILED}: Violations were detected in the layout. --- ❌", "=" * 82,
                f"Violated rules are : {{'{RULE}'}}") + "\n"
RUN_TIME = _lines("INFO", f"{drc.RUN_TIME}: 3.28 seconds (including execution, analysis, and reporting)")
# what the kit's runner logs when a rule table's klayout run fails in its parallel mode
EXCEPTION = (_lines("ERROR", "metal1 generated an exception: Command 'klayout -b -r ihp-sg13g2.drc' returned "
                             "non-zero exit status 1.")
             + "Traceback (most recent call last):\n  File \"run_drc.py\", line 653, in run_parallel_run\n"
             + "subprocess.CalledProcessError: Command 'klayout -b -r ihp-sg13g2.drc' returned non-zero "
             + "exit status 1.\n")


def _lyrdb(path: Path, markers: int, rule: str = RULE) -> Path:
    """A report as the kit writes it: the rule's category, and `markers` items (edge pairs) in cell tiny."""
    import klayout.db as db
    import klayout.rdb as rdb
    rep = rdb.ReportDatabase("fidrail test report")
    rep.top_cell_name = "tiny"
    cat = rep.create_category(rule)
    cell = rep.create_cell("tiny")
    for i in range(markers):
        item = rep.create_item(cell.rdb_id(), cat.rdb_id())
        item.add_value(db.DEdgePair(db.DEdge(i, 0, i, 2), db.DEdge(i + 0.1, 0, i + 0.1, 2)))
    rep.save(str(path))
    return path


def _drc_folder(tmp: Path, markers: int | None, log: str) -> tuple[Path, str]:
    """A finished run's folder: the report (None: no report) and drc.log."""
    run_dir = tmp / "run"
    run_dir.mkdir(parents=True, exist_ok=True)
    if markers is not None:
        _lyrdb(run_dir / "tiny_tiny_full.lyrdb", markers)
    (run_dir / "drc.log").write_text(log)
    return run_dir, log


def _drc_error(run_dir: Path, returncode: int, log_text: str, match: str) -> str:
    with pytest.raises(kit.FidrailError, match=match) as err:
        drc.read_run(run_dir, returncode, log_text, top="tiny")
    msg = str(err.value)
    assert "\n" not in msg and str(run_dir / "drc.log") in msg, msg
    return msg


@pytest.mark.boundary
def test_drc_reader_strings_are_the_kits():
    """The summary lines the reader looks for are the kit's runner's own words."""
    src = kit.drc_script().read_text()
    for s in (drc.PASSED, drc.FAILED, drc.RUN_TIME, "generated an exception", "Violated rules are :"):
        assert s in src, s


@pytest.mark.boundary
def test_drc_clean_run_passes(tmp_path):
    run_dir, log = _drc_folder(tmp_path, 0, HEAD + PASSED + RUN_TIME)
    assert drc.read_run(run_dir, 0, log) == (0, {})


@pytest.mark.boundary
def test_drc_one_marker_is_counted(tmp_path):
    """Just past the gate "DRC zero markers": one item in the report is one marker, a failed DRC."""
    run_dir, log = _drc_folder(tmp_path, 1, HEAD + FAILED + RUN_TIME)
    markers, by_rule = drc.read_run(run_dir, 1, log)
    assert (markers, by_rule) == (1, {RULE: 1})
    res = drc.DrcResult("tiny", markers, by_rule, 0.0, drc.report_of(run_dir))
    assert not res.clean


GARBLED_DRC = {
    # id: (exit code, report markers or None, log, what the error says)
    "exit_3": (3, 0, HEAD + PASSED + RUN_TIME, "exited 3"),
    "exit_1_with_passed": (1, 0, HEAD + PASSED + RUN_TIME, "says passed but exited 1"),
    "exit_0_with_failed": (0, 1, HEAD + FAILED + RUN_TIME, "says failed but exited 0"),
    "passed_with_a_marker": (0, 1, HEAD + PASSED + RUN_TIME, r"says passed but its report .* holds 1 marker"),
    "failed_without_marker": (1, 0, HEAD + FAILED + RUN_TIME, "says failed but its report .* holds no marker"),
    "no_summary_line": (0, 0, HEAD, "no summary line"),
    "no_run_time_line": (0, 0, HEAD + PASSED, "does not end with"),
    "two_summaries": (0, 0, HEAD + PASSED + PASSED + RUN_TIME, "more than one summary"),
    # a table crashed in parallel mode: the kit merges the rest and says passed
    "table_exception_clean_report": (0, 0, HEAD + EXCEPTION + PASSED + RUN_TIME, "generated an exception"),
    # one worker: the crash ends the runner with a traceback, exit 1, no summary
    "traceback_exit_1": (1, 0, HEAD + "Traceback (most recent call last):\n  File \"run_drc.py\"\n"
                         "subprocess.CalledProcessError: Command 'klayout' returned non-zero exit status 1.\n",
                         "Traceback"),
    "klayout_crash_signal": (0, 0, HEAD + "ERROR: Signal number: 11\n" + PASSED + RUN_TIME, r"klayout crashed \(signal 11\)"),
    # as KLayout 0.30.8 left the sg13g2_maximal deck: its crash line glued to the deck's last output
    "klayout_crash_after_the_deck": (0, 0, HEAD + "Number of DRC errors for maximum rule set: 0ERROR: Signal number: 11\n"
                                     + PASSED + RUN_TIME, r"klayout crashed \(signal 11\)"),
    "merge_skipped_a_report": (0, 0, HEAD + _lines("ERROR", "Error parsing 'x.lyrdb': no element found. Skipping.")
                               + PASSED + RUN_TIME, "Error parsing"),
    "missing_report": (0, None, HEAD + PASSED + RUN_TIME, "no .lyrdb report"),
}


@pytest.mark.boundary
@pytest.mark.parametrize("case", GARBLED_DRC)
def test_drc_run_that_is_no_result_is_an_error(case, tmp_path):
    returncode, markers, log, match = GARBLED_DRC[case]
    run_dir, log = _drc_folder(tmp_path, markers, log)
    _drc_error(run_dir, returncode, log, match)


@pytest.mark.boundary
def test_drc_empty_report_is_an_error(tmp_path):
    run_dir, log = _drc_folder(tmp_path, None, HEAD + PASSED + RUN_TIME)
    (run_dir / "tiny_tiny_full.lyrdb").write_text("")
    _drc_error(run_dir, 0, log, "is empty")


@pytest.mark.parametrize("keep", [0.5, 0.95])
@pytest.mark.boundary
def test_drc_truncated_report_is_an_error(keep, tmp_path):
    """A report cut short (half, or all but its closing lines) is unreadable, not 0 markers."""
    run_dir, log = _drc_folder(tmp_path, 1, HEAD + FAILED + RUN_TIME)
    rep = run_dir / "tiny_tiny_full.lyrdb"
    text = rep.read_text()
    rep.write_text(text[:int(len(text) * keep)])
    _drc_error(run_dir, 1, log, "is unreadable")


@pytest.mark.boundary
def test_drc_two_reports_is_an_error(tmp_path):
    """The kit merges its tables' reports into one and removes the rest: a second one is a table's
    report left out of the merge."""
    run_dir, log = _drc_folder(tmp_path, 0, HEAD + PASSED + RUN_TIME)
    _lyrdb(run_dir / "tiny_tiny_metal1.lyrdb", 0)
    _drc_error(run_dir, 0, log, "2 .lyrdb reports")


@pytest.mark.boundary
def test_drc_report_only_in_a_subfolder_is_an_error(tmp_path):
    """The kit's runner puts its reports in a time-stamped subfolder when it is given no --run_dir:
    a report there is not this run's."""
    run_dir, log = _drc_folder(tmp_path, None, HEAD + PASSED + RUN_TIME)
    (run_dir / "drc_run_2026_12_17_20_47_17").mkdir()
    _lyrdb(run_dir / "drc_run_2026_12_17_20_47_17" / "tiny_tiny_full.lyrdb", 0)
    _drc_error(run_dir, 0, log, "one in a subfolder")


# ---------------------------------------------------------------- DRC: cheap kit runs

def _tiny_gds(path: Path, top: str, narrow: bool) -> Path:
    """Two Metal1 boxes, 2 um apart; with `narrow`, one of them 0.10 um wide (M1.a: 0.16 um min)."""
    import klayout.db as db
    ly = db.Layout()
    ly.dbu = 0.001
    cell = ly.create_cell(top)
    m1 = ly.layer(8, 0)
    cell.shapes(m1).insert(db.DBox(0, 0, 0.10 if narrow else 1.0, 2.0))
    cell.shapes(m1).insert(db.DBox(3.0, 0, 4.0, 2.0))
    path.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(path))
    return path


def _tables_only(monkeypatch, tables: list[str], script: Path | None = None) -> None:
    """run_drc on these rule tables only (the kit's --table), through `script` (a copy of the
    kit's run_drc.py) if given: a few seconds instead of the whole deck."""
    whole = kit.drc_cmd

    def cmd(gds, top, run_dir, cores=1):
        out = whole(gds, top, run_dir, cores)
        if script is not None:
            i = out.index(str(kit.drc_script()))
            out[i] = str(script)
        return out + [f"--table={t}" for t in tables]
    monkeypatch.setattr(kit, "drc_cmd", cmd)


@pytest.mark.boundary
def test_kit_drc_one_marker_on_one_worker_fails_the_gate(tmp_path):
    """The whole deck with one worker (--mp=1: the runner's mode on a one-core machine) on a tiny
    layout with one Metal1 box too narrow: its report is found in the run folder, one marker, the
    gate "DRC zero markers" fails."""
    gds = _tiny_gds(tmp_path / "tiny.gds", "tiny", narrow=True)
    assert "--mp=1" in kit.drc_cmd(gds, "tiny", tmp_path, 1)
    res = drc.run_drc(gds, "tiny", tmp_path / "run", cores=1)
    assert (res.markers, res.by_rule) == (1, {RULE: 1}), res
    assert not res.clean and res.report.parent == tmp_path / "run"


@pytest.mark.boundary
def test_kit_drc_clean_table_on_two_workers_passes(tmp_path, monkeypatch):
    gds = _tiny_gds(tmp_path / "clean.gds", "clean", narrow=False)
    _tables_only(monkeypatch, ["metal1"])
    res = drc.run_drc(gds, "clean", tmp_path / "run", cores=2)
    assert res.markers == 0 and res.clean, res


def _kit_drc_copy(root: Path, at_metal1: str) -> Path:
    """A copy of the kit's DRC folder under root/klayout whose metal1 table deck runs the Ruby lines
    `at_metal1` as it starts; the kit's python folder beside it (the runner finds its rule values
    there). Returns the copy's run_drc.py."""
    drc_dir = root / "klayout" / "tech" / "drc"
    shutil.copytree(kit.drc_script().parent, drc_dir)
    (root / "klayout" / "python").symlink_to(kit.kit_path("libs.tech", "klayout", "python"), target_is_directory=True)
    (deck,) = drc_dir.glob("rule_decks/*/*_metal1.drc")
    text, n = re.subn(r"^(if TABLES\.include\?\('metal1'\).*)$", lambda m: m.group(1) + "\n" + at_metal1,
                      deck.read_text(), flags=re.M)
    assert n == 1, f"{deck}: the metal1 table's start not found"
    deck.write_text(text)
    return drc_dir / "run_drc.py"


@pytest.fixture(scope="module")
def broken_kit_drc(tmp_path_factory) -> Path:
    """The kit's DRC whose metal1 table deck raises as it starts (_kit_drc_copy)."""
    return _kit_drc_copy(tmp_path_factory.mktemp("broken_kit"), "  raise 'metal1 table deck broken'")


@pytest.mark.boundary
@pytest.mark.parametrize("cores", [2, 1])
def test_kit_drc_crashed_table_is_an_error(cores, broken_kit_drc, tmp_path, monkeypatch):
    """A rule table whose klayout run fails: on two workers the kit's runner logs the exception,
    judges the other table's report and says passed (exit 0); on one it stops with a traceback
    (exit 1, no summary). Either is an error naming the log, not 0 markers."""
    gds = _tiny_gds(tmp_path / "clean.gds", "clean", narrow=False)
    _tables_only(monkeypatch, ["metal1", "metaln"] if cores > 1 else ["metal1"], broken_kit_drc)
    with pytest.raises(kit.FidrailError, match="generated an exception" if cores > 1 else "Traceback|ERROR") as err:
        drc.run_drc(gds, "clean", tmp_path / "run", cores=cores)
    assert "\n" not in str(err.value) and str(tmp_path / "run" / "drc.log") in str(err.value)
    if cores > 1:   # what the kit itself made of it
        assert drc.PASSED in (tmp_path / "run" / "drc.log").read_text()


def _segv_kit_drc(root: Path, times: int) -> Path:
    """The kit's DRC (_kit_drc_copy) whose metal1 table deck stops klayout with signal 11 in its
    first `times` runs (klayout's own handler then prints "ERROR: Signal number: 11" and exits 11,
    as in the crash of KLayout 0.30.8 on leaving the sg13g2_maximal deck); returns its run_drc.py."""
    count = root / "crashes"
    return _kit_drc_copy(root, f"  n = File.exist?('{count}') ? File.read('{count}').to_i : 0\n"
                               f"  if n < {times} then File.write('{count}', (n + 1).to_s); "
                               "Process.kill('SEGV', Process.pid); sleep 5 end")


@pytest.mark.boundary
@pytest.mark.parametrize("cores", [2, 1])
def test_kit_drc_klayout_crash_once_runs_anew(cores, tmp_path, monkeypatch):
    """klayout crashes in the first run (at most CRASH_RERUNS): that run is not read, its log is
    kept, the kit's DRC runs anew and the new run's verdict stands (one marker, as the narrow box)."""
    assert drc.CRASH_RERUNS == 1
    script = _segv_kit_drc(tmp_path / "kit", times=1)
    gds = _tiny_gds(tmp_path / "tiny.gds", "tiny", narrow=True)
    _tables_only(monkeypatch, ["metal1", "metaln"] if cores > 1 else ["metal1"], script)
    said = []
    res = drc.run_drc(gds, "tiny", tmp_path / "run", cores=cores, say=said.append)
    assert (res.markers, res.by_rule, res.crashes) == (1, {RULE: 1}, 1), res
    assert (tmp_path / "kit" / "crashes").read_text() == "1"
    kept = tmp_path / "run" / "drc.crash1.log"
    assert drc.CRASH.search(kept.read_text()) and not drc.CRASH.search((tmp_path / "run" / "drc.log").read_text())
    assert len(said) == 1 and "crashed (signal 11" in said[0] and str(kept) in said[0], said


@pytest.mark.boundary
@pytest.mark.parametrize("cores", [2, 1])
def test_kit_drc_klayout_crash_in_every_run_is_an_error(cores, tmp_path, monkeypatch):
    """klayout crashes in the first run and in the one run after it: an error naming the signal and
    the log, never a count; on two workers the kit's runner itself judged the other table and said
    passed."""
    script = _segv_kit_drc(tmp_path / "kit", times=2)
    gds = _tiny_gds(tmp_path / "clean.gds", "clean", narrow=False)
    _tables_only(monkeypatch, ["metal1", "metaln"] if cores > 1 else ["metal1"], script)
    with pytest.raises(kit.FidrailError, match=r"klayout crashed \(signal 11\) in each of the 2 runs") as err:
        drc.run_drc(gds, "clean", tmp_path / "run", cores=cores, say=lambda msg: None)
    assert "\n" not in str(err.value) and str(tmp_path / "run" / "drc.log") in str(err.value)
    assert (tmp_path / "kit" / "crashes").read_text() == "2"
    if cores > 1:
        assert drc.PASSED in (tmp_path / "run" / "drc.log").read_text()


# ---------------------------------------------------------------- LVS

INV = "sg13g2_inv_1"


@pytest.fixture(scope="module")
def inv_lvs(tmp_path_factory) -> dict:
    """The kit's LVS of the kit's sg13g2_inv_1 (GDS file named inv.gds, as the kit's IO GDS is not
    named after its cells) against its CDL: a match; and of that extraction against the CDL with
    the PMOS left out: a mismatch by one device."""
    import klayout.db as db
    tmp = tmp_path_factory.mktemp("inv_lvs")
    ly = db.Layout()
    ly.read(str(kit.stdcell_gds()))
    opt = db.SaveLayoutOptions()
    opt.select_cell(ly.cell(INV).cell_index())
    gds = tmp / "inv.gds"
    ly.write(str(gds), opt)
    text = kit.kit_path("libs.ref", "sg13g2_stdcell", "cdl", "sg13g2_stdcell.cdl").read_text()
    (sub,) = re.findall(rf"(?ims)^\.SUBCKT {INV}\s.*?^\.ENDS\b.*?$", text)
    cdl = tmp / "inv.cdl"
    cdl.write_text(sub + "\n")
    good = lvs.run_lvs(gds, cdl, INV, tmp / "match")
    one_off = tmp / "inv_no_pmos.cdl"
    cut, n = re.subn(r"(?im)^MP0\s.*\n", "", sub + "\n")
    assert n == 1
    one_off.write_text(cut)
    layout = tmp / "inv_extracted_copy.cir"
    shutil.copy(good.extracted, layout)
    bad = lvs.run_lvs(layout, one_off, INV, tmp / "one_device_off", layout_netlist=True)
    return {"good": good, "bad": bad, "match_dir": tmp / "match", "mismatch_dir": tmp / "one_device_off"}


@pytest.mark.boundary
def test_lvs_reader_strings_are_the_kits():
    deck = (kit.lvs_script().parent / "sg13g2.lvs").read_text()
    assert lvs.MATCH in deck and lvs.MISMATCH in deck
    assert '("Outcome", outcome)' in kit.lvs_script().read_text()


@pytest.mark.boundary
def test_kit_lvs_match_and_one_device_off(inv_lvs):
    """Just inside: the kit's inverter matches its CDL; just past: the same extraction against the
    CDL with one device left out is a mismatch (a verdict, not an error)."""
    good, bad = inv_lvs["good"], inv_lvs["bad"]
    assert good.match and good.kit_match and "PASS" in good.summary, good
    assert good.extracted is not None and good.extracted.name == "inv_extracted.cir"
    assert not bad.match and not bad.kit_match and "FAIL" in bad.summary, bad


def _lvs_copy(inv_lvs, tmp: Path) -> tuple[Path, str]:
    run_dir = tmp / "run"
    shutil.copytree(inv_lvs["match_dir"], run_dir)
    return run_dir, (run_dir / "lvs.log").read_text()


def _no_verdict(run_dir: Path, log_text: str, match: str, returncode: int = 0, layout_netlist: bool = False):
    with pytest.raises(lvs.NoVerdict, match=match) as err:
        lvs.read_run(run_dir, INV, returncode, log_text, layout_netlist=layout_netlist)
    msg = str(err.value)
    assert "\n" not in msg and str(run_dir / "lvs.log") in msg, msg


@pytest.mark.boundary
def test_lvs_copy_of_the_match_reads_as_match(inv_lvs, tmp_path):
    """The control of the garbled copies below: the copy unchanged is read as the kit's match."""
    run_dir, log = _lvs_copy(inv_lvs, tmp_path)
    run = lvs.read_run(run_dir, INV, 0, log)
    assert run.kit_match and run.xref == {INV: "Match"} and run.extracted.name == "inv_extracted.cir"


def _cut(path: Path, keep: float) -> None:
    text = path.read_text()
    path.write_text(text[:int(len(text) * keep)])


GARBLED_LVS = {
    # id: (how the copy is damaged: f(run_dir, log) -> (log, exit code), what the error says)
    "exit_1": (lambda d, log: (log, 1), "exited 1"),
    "no_verdict_line": (lambda d, log: ("".join(ln for ln in log.splitlines(True) if lvs.MATCH not in ln), 0),
                        "no verdict"),
    "log_cut_before_summary": (lambda d, log: (log[:log.index("Important Summary")], 0), "no Outcome row"),
    "outcome_disagrees": (lambda d, log: (log.replace("PASS (netlists match)", "FAIL (netlists do not match)"), 0),
                          "disagrees"),
    "lvsdb_missing": (lambda d, log: ((d / "inv.lvsdb").unlink(), log, 0)[1:], "0 .lvsdb"),
    "lvsdb_empty": (lambda d, log: ((d / "inv.lvsdb").write_text(""), log, 0)[1:], "is empty"),
    "lvsdb_half": (lambda d, log: (_cut(d / "inv.lvsdb", 0.5), log, 0)[1:], "unreadable"),
    "lvsdb_cut_at_the_end": (lambda d, log: (_cut(d / "inv.lvsdb", 0.99), log, 0)[1:], "unreadable"),
    "lvsdb_without_xref": (lambda d, log: ((d / "inv.lvsdb").write_text("#%lvsdb-klayout\n"), log, 0)[1:],
                           "no cross-reference"),
    "extracted_missing": (lambda d, log: ((d / "inv_extracted.cir").unlink(), log, 0)[1:], "0 extracted netlists"),
    "extracted_empty": (lambda d, log: ((d / "inv_extracted.cir").write_text(""), log, 0)[1:], "no '.SUBCKT"),
    "extracted_other_cell": (lambda d, log: ((d / "inv_extracted.cir").write_text(
        (d / "inv_extracted.cir").read_text().replace(INV, "other_cell")), log, 0)[1:], "no '.SUBCKT"),
    "extracted_cut_before_ends": (lambda d, log: ((d / "inv_extracted.cir").write_text(
        re.sub(r"(?im)^\.ENDS.*$", "", (d / "inv_extracted.cir").read_text())), log, 0)[1:], "no .ENDS"),
}


@pytest.mark.boundary
@pytest.mark.parametrize("case", GARBLED_LVS)
def test_lvs_run_without_verdict_is_an_error(case, inv_lvs, tmp_path):
    run_dir, log = _lvs_copy(inv_lvs, tmp_path)
    damage, match = GARBLED_LVS[case]
    log, returncode = damage(run_dir, log)
    _no_verdict(run_dir, log, match, returncode)


@pytest.mark.boundary
def test_lvs_match_in_the_log_with_a_mismatch_in_the_report_is_an_error(inv_lvs, tmp_path):
    """The log says match, the .lvsdb (the one-device-off run's) says the inverter does not match."""
    run_dir, log = _lvs_copy(inv_lvs, tmp_path)
    (run_dir / "inv.lvsdb").unlink()
    (other,) = inv_lvs["mismatch_dir"].glob("*.lvsdb")
    shutil.copy(other, run_dir / other.name)
    _no_verdict(run_dir, log, f"the log says match, the report {other.name} says {INV}: NoMatch")


# ---------------------------------------------------------------- extraction

TOP = "fidrail_tiny"
ONE_DEVICE = f"""* raw netlist of {TOP}
.SUBCKT {TOP} iovdd iovss vdd vss
X$1 iovdd g iovss iovss sg13_lv_nmos w=1e-06 l=1.3e-07
R1 vdd g 10
C1 iovdd iovss 1f
C2 vdd vss 2f
.ENDS {TOP}
"""


def _raw(tmp: Path, text: str | bytes | None) -> Path:
    raw = tmp / "raw.spice"
    if isinstance(text, bytes):
        raw.write_bytes(text)
    elif text is not None:
        raw.write_text(text)
    return raw


@pytest.mark.boundary
def test_extraction_with_one_device_is_a_netlist(tmp_path):
    """Just inside: one kit device (and its R and C) in the cell's .SUBCKT is a netlist."""
    out = pex._finish(_raw(tmp_path, ONE_DEVICE), tmp_path / "out.spice", TOP, "klayout-pex", [], need_r=True,
                      log=tmp_path / "kpex.log")
    st = pex.netlist_stats(out, TOP)
    assert st["devices"] == {"sg13_lv_nmos": 1} and st["ports"] == list(pex.RAILS)


GARBLED_PEX = {
    # id: (the extractor's netlist, what the error says)
    "no_netlist": (None, "no netlist"),
    "empty": ("", "empty netlist"),
    "blank_lines": ("\n\n   \n", "empty netlist"),
    "garbled_bytes": (bytes(range(256)) * 4, rf"no '.subckt {TOP}'"),
    "other_cell": (ONE_DEVICE.replace(TOP, "other_cell"), rf"no '.subckt {TOP}'"),
    "cut_before_ends": (ONE_DEVICE[:ONE_DEVICE.index(".ENDS")], rf"no '.subckt {TOP}' … '.ends'"),
    "no_device": (re.sub(r"(?m)^X\$1 .*\n", "", ONE_DEVICE), "no devices"),      # just past: none
}


@pytest.mark.boundary
@pytest.mark.parametrize("case", GARBLED_PEX)
def test_extraction_without_the_cells_netlist_is_an_error(case, tmp_path):
    text, match = GARBLED_PEX[case]
    log = tmp_path / "kpex.log"
    dst = tmp_path / "out.spice"
    with pytest.raises(kit.FidrailError, match=match) as err:
        pex._finish(_raw(tmp_path, text), dst, TOP, "klayout-pex", [], need_r=True, log=log)
    assert "\n" not in str(err.value)
    if case != "no_device":
        assert str(log) in str(err.value), err.value
    assert not dst.exists()


@pytest.mark.boundary
def test_extractor_that_wrote_no_netlist_is_an_error(tmp_path, monkeypatch):
    """Magic said it was done and klayout-pex exited 0, and neither wrote a netlist: an error naming
    the extractor's log (the runs themselves stand in: nothing is extracted)."""
    gds = _tiny_gds(tmp_path / f"{TOP}.gds", TOP, narrow=False)
    done = subprocess.CompletedProcess([], 0, "FIDRAIL_PEX_DONE\n", None)
    monkeypatch.setattr(pex, "_run_magic", lambda work, flat, top, do_res, log: (log.write_text(done.stdout), done)[1])
    monkeypatch.setattr(kit, "tool", lambda name: name)
    with pytest.raises(kit.FidrailError, match="magic: no netlist") as err:
        pex.extract_magic(gds, TOP, tmp_path / "magic")
    assert "magic_pex.log" in str(err.value) and "\n" not in str(err.value)

    cdl = tmp_path / f"{TOP}.cdl"
    cdl.write_text(f".SUBCKT {TOP} iovdd iovss vdd vss\n.ENDS\n")
    monkeypatch.setattr(pex, "kpex_exe", lambda: tmp_path / "venv" / "bin" / "kpex")
    monkeypatch.setattr(kit, "run", lambda cmd, cwd=None, log=None, env=None, timeout=0: (
        log.write_text("kpex: done\n"), subprocess.CompletedProcess(cmd, 0, "kpex: done\n", None))[1])
    with pytest.raises(kit.FidrailError, match="exit 0 but no netlist") as err:
        pex.extract_kpex(gds, TOP, cdl, tmp_path / "kpex", "CC")
    assert "kpex_cc.log" in str(err.value) and "\n" not in str(err.value)

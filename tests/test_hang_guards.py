"""A run that does not finish fails the run. A hang guard (the wall-clock limit on a tool run, there
only to stop a hung tool) that fires, or a bench run that ends in ERROR, is a one-line error and
exit code 2 at the entry points: never another verdict, another netlist or a shorter result.
(The kpex guard: test_pex.test_kpex_timeout_kills_the_run; RC failing: test_extracted.)

Tools are faked here (a `sleep`, monkeypatched runs): nothing is built or simulated.
"""
from __future__ import annotations

import pytest

from fidrail import kit
from fidrail.report import __main__ as report
from fidrail.simulation import benches, extracted
from fidrail.verification import lvs, padring

CELL = "fidrail_clamp_rc_lv"
HUNG = "ngspice timed out after 10800 s (ngspice -b deck.cir …)"


def test_kit_run_hang_guard_is_a_one_line_error(tmp_path):
    with pytest.raises(kit.FidrailError, match=r"^sleep timed out after 1 s") as err:
        kit.run(["sleep", "5"], cwd=tmp_path, timeout=1)
    assert "\n" not in str(err.value)


def test_stop_running_stops_the_runs_of_one_thread(tmp_path):
    """kit.stop_running (the test session's end, while its DRC runs still go on in threads): the
    tools of that thread, each with its whole group, are killed and its run returns with the signal
    as its exit code; the run of another thread runs on until its own thread is named."""
    import threading
    import time
    done, idents = {}, {}

    def run(key, secs):
        idents[key] = threading.get_ident()
        # a shell with a child of its own: the child, too, must go (the kit's runners start klayout)
        done[key] = kit.run(["sh", "-c", f"sleep {secs}; true"], cwd=tmp_path)
    stopped = threading.Thread(target=run, args=("stopped", 60))
    other = threading.Thread(target=run, args=("other", 60))
    stopped.start()
    other.start()
    for _ in range(200):
        if len([t for t in kit._RUNNING.values() if t in idents.values()]) == 2:
            break
        time.sleep(0.05)
    assert kit.stop_running(idents["stopped"]) == 1
    stopped.join(10)
    assert not stopped.is_alive(), "the stopped run did not return"
    time.sleep(1)
    assert other.is_alive(), "a run of another thread was stopped too"
    assert kit.stop_running(idents["other"]) == 1
    other.join(10)
    assert done["stopped"].returncode < 0 and done["other"].returncode < 0
    assert kit.stop_running(idents["stopped"]) == 0 and kit.stop_running(idents["other"]) == 0


def _result(verdict: str) -> benches.Result:
    return benches.Result(cell=CELL, kind="schematic", klass="lv", netlist="x.cdl", corner="tt", temp=25.0,
                          check="pulse", variant="typical", verdict=verdict,
                          reasons=[HUNG] if verdict == "ERROR" else [])


def test_report_bench_error_fails_and_writes_no_sheet(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(extracted, "cell_inputs", lambda cell, build=False: (tmp_path / "x.gds", None, "lv"))
    monkeypatch.setattr(report, "pr_boundary", lambda gds, top: {"w": 80, "h": 180, "source": "faked"})
    # the preflight's short bench passes (its calls carry no leakage corners); the sheet's runs do not
    monkeypatch.setattr(report.runner, "run", lambda *a, **k: (
        [_result("PASS"), _result("ERROR")] if k.get("leakage_corners") else [_result("PASS")]))
    monkeypatch.setattr(extracted, "run", lambda *a, **k: ({}, {}))
    assert report.main(["--cells", CELL, "--corners", "tt", "--kinds", "", "--out", str(tmp_path)]) == 2
    err = capsys.readouterr().err.strip()
    # one ERROR per faked runner call: the schematic's and the kit clamp's
    assert err.startswith(f"error: {CELL}: 2 bench run(s) ended in ERROR") and HUNG in err and "\n" not in err
    assert not (tmp_path / CELL).exists()


def test_extracted_cli_bench_error_exits_2(monkeypatch, capsys):
    ex = extracted.Extraction(cell=CELL, kind="magic", sim_kind="magic", netlist="x.spice",
                              bench_netlist="x.bench.spice", key="", seconds=0.0)
    monkeypatch.setattr(extracted, "run", lambda *a, **k: ({"magic": ex}, {"magic": [_result("ERROR")]}))
    assert extracted.main(["--cell", CELL, "--kinds", "magic", "--corners", "tt"]) == 2
    assert capsys.readouterr().err.strip() == "error: 1 bench run(s) ended in ERROR (see above)"


def test_padring_kit_evidence_hung_lvs_is_an_error(tmp_path, monkeypatch):
    """The kit's CDL as shipped gives no verdict (evidence, recorded); a hung LVS is no evidence."""
    def fake_lvs(gds, cdl, top, run_dir):
        if run_dir.name == "as_shipped":
            raise lvs.NoVerdict(f"LVS of {top} gave no verdict (unreadable); see lvs.log")
        raise kit.FidrailError("python3 timed out after 3000 s (python3 run_lvs.py …)")

    said = []
    monkeypatch.setattr(padring, "run_lvs", fake_lvs)
    with pytest.raises(kit.FidrailError, match="timed out"):
        padring.kit_evidence(tmp_path, say=said.append)
    assert said == ["kit CDL as shipped: unreadable: LVS of sg13g2_IOPadVdd gave no verdict (unreadable); "
                    "see lvs.log"]


def test_unfinished_names_the_first_error():
    """benches.unfinished: what report and study raise on; PASS and FAIL are finished runs."""
    assert benches.unfinished([_result("PASS"), _result("FAIL")]) is None
    why = benches.unfinished([_result("PASS"), _result("ERROR"), _result("ERROR")])
    assert why == f"2 bench run(s) ended in ERROR; first: schematic tt pulse/typical: {HUNG}"

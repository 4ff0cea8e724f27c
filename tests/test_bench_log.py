"""The clamp-finger probes on every netlist kind, and a bench whose log holds an ngspice error is an ERROR.

klayout-pex names its devices X$36; ngspice's control language expands `$36` as a variable, so
`save @n.xdut.x$36.nsg13_lv_nmos[ide]` saved nothing, and the noise-limit bisection (which judged the
gate alone when the clamp current was missing) and the leakage bench (which left out the clamp share)
passed. The adapter now makes every element name a plain word (netlist.PlainNames), the benches refuse
a finger name they cannot save (one line), and every verdict reads the run's log (judge.log_errors).
Real ngspice runs on the rc_lv schematic: a few seconds.

The log rule at its edge (marked boundary): a whole run's output without an error line keeps its
verdict; one error line of each kind, anywhere in it, makes it an ERROR; a `meas` miss is exempt only
under its own preset; the title line only as the title; an output removed, cut or garbled is an ERROR.
"""
from __future__ import annotations

import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from fidrail import kit
from fidrail.simulation import benches, cells, judge, netlist, network

CELL = "fidrail_clamp_rc_lv"
KLASS = "lv"


def _spec():
    return cells.spec(CELL, None, "schematic")


def _run(spec, checks, variants=None):
    jobs = benches.prepare(spec, ["tt"], checks, variants=variants)
    return benches.run_all(jobs, workers=len(jobs)), jobs


# A kpex-style netlist of the rc_lv circuit: the extractor's instance names (X$<n>), one of which, made
# plain, meets a name already there (X_5); its nodes as kpex writes them.
KPEX_STYLE = r""".subckt fidrail_clamp_rc_lv iovdd iovss vdd vss
X$1 vdd \$4 ntap1
X$2 vss.P0.pSD sub! ptap1
X$3 vdd rc sub! rppd w=1u l=768u
X$4 vss rc vss sub! sg13_lv_nmos w=80u l=5u ng=4
X_5 gate rc vdd \$4 sg13_lv_pmos w=92u l=0.13u ng=8
X$5 gate rc vss sub! sg13_lv_nmos w=23u l=0.13u ng=2
X$6 vdd gate vss.P0.pSD sub! sg13_lv_nmos w=1800u l=0.13u ng=360
R$7 vss.P0.pSD vss 0.01
.ends fidrail_clamp_rc_lv
"""


def test_adapter_makes_extractor_names_plain(tmp_path):
    src = tmp_path / "rc_lv.kpex_rc.spice"
    src.write_text(KPEX_STYLE)
    ad = netlist.adapt(src, CELL, "vss")
    names = [ln.split()[0] for ln in ad.text.splitlines() if ln and ln[0] in "XRxr"]
    assert all(netlist.PLAIN.fullmatch(n) for n in names), names
    assert len({n.lower() for n in names}) == len(names), names
    # X$5 meets the X_5 already there: numbered, never merged with it
    assert "X_5 gate rc vdd" in ad.text and "X_5_1 gate rc vss" in ad.text
    assert ad.converted["renamed"] == 7          # X$1..X$6 and R$7; the taps' ties are named from them (Rtie_X_1)
    fingers = netlist.clamp_fingers(ad.text, CELL, "vdd", "vss")
    assert fingers == [("x_6", "sg13_lv_nmos")]
    # a netlist already in plain words is left as it was
    plain = netlist.adapt(cells.SCHEMATICS / f"{CELL}.cdl", CELL, "vss")
    assert "renamed" not in plain.converted and "PlainNames" not in plain.text


def test_extractor_names_measure_as_the_schematic(tmp_path):
    """The kpex-style netlist through the leakage and noise-limit benches: every figure there, the
    clamp share of the leakage among them, equal to the schematic's (the same circuit)."""
    src = tmp_path / "rc_lv.kpex_rc.spice"
    src.write_text(KPEX_STYLE)
    ext = cells.spec(CELL, src, "kpex_style")
    got, _ = _run(ext, ["leakage", "noiselimit"])
    ref, _ = _run(_spec(), ["leakage", "noiselimit"])
    for g, r in zip(got, ref):
        assert g.verdict == r.verdict == "PASS", (g.reasons, r.reasons)
    (gl, gn), (rl, rn) = got, ref
    assert gl.figures["i_clamp_leak"] > 0
    for key in ("i_leak", "i_clamp_leak"):
        assert gl.figures[key] == pytest.approx(rl.figures[key], rel=0.02), key
    assert gn.figures["never_fired"] == rn.figures["never_fired"]


def test_finger_name_ngspice_cannot_save_is_a_one_line_error():
    spec = _spec()
    spec.clamp = [("x$36", "sg13_lv_nmos")]
    with pytest.raises(kit.FidrailError, match=r"cannot be saved .*'x\$36' is not a plain word") as err:
        benches.prepare(spec, ["tt"], ["leakage"])
    assert "\n" not in str(err.value)
    spec.clamp = []
    with pytest.raises(kit.FidrailError, match="no clamp NMOS known"):
        benches.prepare(spec, ["tt"], ["leakage"])


@pytest.mark.parametrize("check", ["noiselimit", "leakage"])
def test_clamp_current_that_cannot_be_saved_is_an_error(check, monkeypatch):
    """The failure as it was: the deck saves @n.xdut.x$36... (the name check let through here), ngspice
    expands $36 and sums no clamp current. The run ends in ERROR on its log; the noise-limit results
    alone would have passed it."""
    spec = _spec()
    spec.clamp = [("x$36", "sg13_lv_nmos")]
    monkeypatch.setattr(netlist, "PLAIN", re.compile(r"\S+"))
    (r,), (job,) = _run(spec, [check])
    assert r.verdict == "ERROR", (r.verdict, r.reasons)
    assert any("ngspice error in the log" in w and "no such variable" in w for w in r.reasons), r.reasons
    log = job.deck.with_suffix(".log").read_text()
    if check == "noiselimit":
        assert judge.judge(job, network.parse_results(log), cells.load_classes()[KLASS], {})[0] == "PASS"


@pytest.mark.boundary
def test_meas_miss_of_a_preset_vector_is_no_error():
    """The pulse deck presets its crossings to -1 (`let fidrail_r = -1`): a crossing that never comes
    is the figure's 'did not happen', which ngspice reports as an Error line. That line is no error of
    the run; the same line without the preset in the deck is."""
    (r,), (job,) = _run(_spec(), ["pulse"], variants=["typical"])
    log, deck = job.deck.with_suffix(".log").read_text(), job.deck.read_text()
    assert r.verdict == "PASS", r.reasons
    assert re.search(r"^Error: measure\s+fidrail_r\s+when\(WHEN\) : out of interval$", log, re.M), \
        "the run no longer shows a meas miss: the case tests nothing"
    assert judge.log_errors(log, deck) == []
    bad = judge.log_errors(log, deck.replace("let fidrail_r = -1\n", ""))
    assert bad and all("fidrail_r" in b for b in bad), bad


@pytest.mark.boundary
@pytest.mark.parametrize("line", [
    "Error: &icl: no such variable.",
    "Error: 36.nsg13_lv_nmos[ide]: no such variable",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-08, timestep = 1.25e-22: trouble with node \"rail\"",
    "tran simulation(s) aborted",
    "Error: measure  dresp0  find(AT) : out of interval",
    " meas tran imax max icl failed!",
])
def test_log_errors_flags_each_kind(line):
    deck = "let ton = -1\nlet toff = -1\n"
    log = f"Circuit: * Fidrail bench: error case\nFIDRAIL vpk = 1.2\n{line}\n"
    assert judge.log_errors(log, deck) == [line.strip()]
    why: list = []
    assert judge.log_verdict("PASS", why, log, deck) == "ERROR" and line.strip() in why[0]
    assert judge.log_verdict("FAIL", [], log, deck) == "ERROR"
    assert judge.log_verdict("PASS", [], "FIDRAIL vpk = 1.2\n", deck) == "PASS"


@pytest.mark.boundary
def test_a_way_to_the_operating_point_that_failed_is_no_error():
    """ngspice warns when gmin stepping fails and goes on to source stepping: the run is only in error
    when no way is left (an Error / aborted line)."""
    ok = "Warning: Dynamic gmin stepping failed\nNote: Starting source stepping\nNote: Source stepping completed\n"
    assert judge.log_errors(ok, "") == []
    gave_up = ok.replace("Note: Source stepping completed", "Warning: source stepping failed\n"
                         "Error: Iteration limit reached\nop simulation(s) aborted")
    assert judge.log_errors(gave_up, "") == ["Error: Iteration limit reached", "op simulation(s) aborted"]


@pytest.mark.boundary
def test_monte_carlo_log_is_read_per_sample():
    """A Monte Carlo deck's output is split per sample: an error in one sample's part is that sample's
    alone; one before the first sample (the netlist read in) is every sample's."""
    text = ("Circuit: * Fidrail bench\n"
            "FIDRAIL sample = 3\nFIDRAIL ileak = 1e-7\nFIDRAIL icl = 5e-8\n"
            "FIDRAIL sample = 4\nError: &icl: no such variable.\nFIDRAIL ileak = 1e-7\n"
            "FIDRAIL sample = 5\nFIDRAIL ileak = 2e-7\nFIDRAIL icl = 6e-8\n")
    logs = benches.sample_logs(text)
    assert sorted(logs) == [3, 4, 5]
    assert [bool(judge.log_errors(logs[k], "")) for k in (3, 4, 5)] == [False, True, False]
    assert benches.parse_samples(text)[5] == {"ileak": 2e-7, "icl": 6e-8}
    broken = benches.sample_logs("Error: unknown subckt: x1 sg13_lv_nmos_undefined\n" + text)
    assert all(judge.log_errors(part, "") for part in broken.values())


# ---------------------------------------------------------------- the ngspice-log rule at its edge
# The limit: no line of the run's output says the deck did not run as written (judge.log_errors).
# Just inside: a whole run's output without such a line keeps its verdict; just past: one such line,
# of any kind, among every other line of that output makes the run an ERROR. The outputs are the
# benches' own (tests/cases/bench_outputs: fidrail_clamp_rc_lv, schematic, tt, all PASS), in ngspice's
# own frame (NGSPICE_HEAD / NGSPICE_TAIL, as a run prints them); no ngspice runs here.

OUTPUTS = Path(__file__).parent / "cases" / "bench_outputs"
NGSPICE_HEAD = ("Note: No compatibility mode selected!\n\n\nCircuit: * Fidrail bench: {check} -- cell {cell}, "
                "schematic netlist\n\nDoing analysis at TEMP = 25.000000 and TNOM = 27.000000\n\n"
                "Using SPARSE 1.3 as Direct Linear Solver\n\nNo. of Data Rows : 1008\n")
NGSPICE_TAIL = "Note: Simulation executed from .control section \n"
# check -> (output file, HBM variant)
WHOLE_RUNS = {"pulse": ("pulse_typical.out", "typical"), "turnoff": ("turnoff.out", None),
              "staysoff": ("staysoff.out", None), "leakage": ("leakage.out", None)}
# one line of each kind the rule names (_NGSPICE_FAILURE), as ngspice prints it
ERROR_LINES = {
    "error": "Error: &icl: no such variable.",
    "error_upper_case": "ERROR: unknown subckt: x1 sg13_lv_nmos_undefined",
    "no_such_vector": "tdet: no such vector.",
    "timestep": "doAnalyses: TRAN:  Timestep too small; time = 1.2e-08, timestep = 1.25e-22: trouble with node \"rail\"",
    "aborted": "tran simulation(s) aborted",
    "meas_failed": " meas tran imax max icl failed!",
    "meas_miss_not_preset": "Error: measure  dresp0  find(AT) : out of interval",
}
# the presets of the pulse deck (let <name> = -1): a `meas` miss of one of them is no error
PULSE_PRESETS = "let tdet = -1\nlet tresp = -1\nlet ton = -1\nlet toff = -1\nlet vroff = -1\n"


def _whole_run(check: str) -> str:
    name, _ = WHOLE_RUNS[check]
    return NGSPICE_HEAD.format(check=check, cell=CELL) + (OUTPUTS / name).read_text() + NGSPICE_TAIL


def _judged(check: str, text: str, deck: str = PULSE_PRESETS):
    job = SimpleNamespace(check=check, variant=WHOLE_RUNS[check][1], deck=None)
    return judge.judge_output(job, text, deck, cells.load_classes()[KLASS], network.load())


def _insert(text: str, line: str, where: int) -> str:
    lines = text.splitlines(keepends=True)
    lines.insert(where if where >= 0 else len(lines) + 1 + where, line + "\n")
    return "".join(lines)


@pytest.mark.boundary
@pytest.mark.parametrize("check", sorted(WHOLE_RUNS))
def test_log_without_an_error_line_keeps_its_verdict(check):
    """Just inside: a whole run's output with no error line (its notes, its `Circuit:` title, its
    results) is judged on its results alone: PASS."""
    text = _whole_run(check)
    assert judge.log_errors(text, PULSE_PRESETS) == []
    v, _, why = _judged(check, text)
    assert v == "PASS" and why == [], why


@pytest.mark.boundary
@pytest.mark.parametrize("kind", sorted(ERROR_LINES))
@pytest.mark.parametrize("check", sorted(WHOLE_RUNS))
def test_one_error_line_makes_a_passing_run_an_error(check, kind):
    """Just past: the same output with one error line of each kind, whatever its results say: ERROR,
    the reason naming that line; a FAIL verdict is an ERROR too."""
    line = ERROR_LINES[kind]
    text = _insert(_whole_run(check), line, -1)
    assert judge.log_errors(text, PULSE_PRESETS) == [line.strip()]
    v, _, why = _judged(check, text)
    assert v == "ERROR" and why[-1] == (f"ngspice error in the log (1 line(s)); first: {line.strip()}"), why
    assert judge.log_verdict("FAIL", [], text, PULSE_PRESETS) == "ERROR"


@pytest.mark.boundary
@pytest.mark.parametrize("where", [0, 3, 12, -1])
def test_one_error_line_alone_anywhere_in_the_log(where):
    """One error line among every other line of a whole pulse run (at its start, in its header, among
    its results, at its end): that line alone is returned, and the run is an ERROR."""
    line = ERROR_LINES["timestep"]
    text = _insert(_whole_run("pulse"), line, where)
    assert judge.log_errors(text, PULSE_PRESETS) == [line]
    assert _judged("pulse", text)[0] == "ERROR"


MISS = ("Error: measure  tresp  when(WHEN) : out of interval", "meas tran tresp when dafter = 0 rise=1 failed!")


@pytest.mark.boundary
@pytest.mark.parametrize("miss", MISS, ids=["error_line", "failed_line"])
@pytest.mark.parametrize("deck, exempt", [
    ("let tresp = -1\n", True),                   # the deck's own preset: "did not happen"
    ("let tres = -1\n", False),                   # a preset of another name, one letter short
    ("let tresp2 = -1\n", False),                 # ... one letter long
    ("let tresp = -2\n", False),                  # not the preset -1
    ("* let tresp = -1\n", False),                # a comment, no preset
    ("", False),                                  # the deck removed: nothing is exempt
], ids=["preset", "name_short", "name_long", "other_value", "commented", "no_deck"])
def test_meas_miss_exempt_only_under_its_preset(miss, deck, exempt):
    """Each of ngspice's two lines of a `meas` that found no crossing is no error only when the deck
    presets that very vector to -1; a name one letter off, another value, a commented line or no deck
    leave it an error (the rule never gets less strict when its input is missing)."""
    text = _insert(_whole_run("pulse"), miss, -1)
    assert judge.log_errors(text, deck) == ([] if exempt else [miss])


@pytest.mark.boundary
def test_one_miss_of_two_without_its_preset_is_the_error():
    """Two `meas` misses in one run, one of a preset vector and one not: the other alone is the error."""
    other = "Error: measure  dresp0  find(AT) : out of interval"
    text = _insert(_insert(_whole_run("pulse"), MISS[0], -1), other, -1)
    assert judge.log_errors(text, PULSE_PRESETS) == [other]


@pytest.mark.boundary
def test_title_line_exempt_only_as_the_title():
    """The deck's title echoed (`Circuit: ...`, which may hold any word) is no error; the same words on
    any other line are."""
    title = "Circuit: * Fidrail bench: error case -- aborted"
    assert judge.log_errors(_insert(_whole_run("leakage"), title, 0), "") == []
    assert judge.log_errors(_insert(_whole_run("leakage"), "* Fidrail bench: error case -- aborted", 0), "") \
        == ["* Fidrail bench: error case -- aborted"]


@pytest.mark.boundary
@pytest.mark.parametrize("garble", ["empty", "cut_before_the_results", "cut_in_a_result_line", "binary"])
@pytest.mark.parametrize("check", sorted(WHOLE_RUNS))
def test_output_removed_or_garbled_is_an_error(check, garble):
    """The run's output removed, cut short or garbled: an ERROR, never a PASS (no error line left to
    read does not make a result)."""
    text = _whole_run(check)
    cut = text.index("FIDRAIL")
    bad = {"empty": "", "cut_before_the_results": text[:cut],
           "cut_in_a_result_line": text[:text.index("=", cut) + 1],
           "binary": bytes(range(256)).decode("latin-1") * 4}[garble]
    v, _, why = _judged(check, bad)
    assert v == "ERROR" and why, why

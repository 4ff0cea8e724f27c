"""Undecided is its own outcome (fidrail.simulation.judge): every result the judge reads is one its
deck prints in every run, so a result line missing from a run's output is an ERROR that names it,
never a default read in its place; a line that is there with the -1 the deck preset it to still says
"did not happen"; present results that contradict what the deck makes certain leave the figure
undecided, an ERROR as well.

The outputs (tests/cases/bench_outputs/) are ngspice's own, verbatim: the lines the result parser reads (the decks' `FIDRAIL
name = value` echoes and the `name = value at= time` lines of their `meas ... max`) from the benches
of fidrail_clamp_rc_lv (schematic netlist, corner tt, typical HBM tester), and the noise limit of
fidrail_clamp_mrc_hv (tt) for a first step that fired. No ngspice runs here; the decks rendered for
the last two tests are only read.

RESULTS names, per bench, the results the judge reads, written here and not taken from the judge:
each is needed (removed alone, the run is an ERROR naming it) and nothing else is read (a result set
of only these is judged, and the judge asks for no other key, by any way of asking).
"""
from __future__ import annotations

import dataclasses
import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from fidrail import kit
from fidrail.simulation import benches, cells, figures, judge, network

pytestmark = pytest.mark.boundary

OUTPUTS = Path(__file__).parent / "cases" / "bench_outputs"


def _output(name: str) -> str:
    return (OUTPUTS / name).read_text()


CLASSES = cells.load_classes()
NET = network.load()

RESULTS = {
    "pulse": ("runs", "vpk", "vpk_at", "ipk", "iclpk", "gpk", "vto", "gend", "tabove", "t50", "tdet", "tresp",
              "ton", "toff", "vroff"),
    "turnoff": ("runs", "ipk", "iclpk", "gpk", "vto", "toff", "iend", "ipend", "ton", "tabove", "gend"),
    "staysoff": ("runs", "iramp", "pramp", "gramp", "ipre", "inoise", "pnoise", "gnoise", "iend"),
    "leakage": ("ileak", "icl", "vg", "vrc"),
    "ramplimit": ("runs", "tlo", "thi", "icl_safe", "pin_safe"),
    "rampcost": ("runs", "iclpk0", "q0", "iclpk1", "q1", "iclpk2", "q2", "iclpk3", "q3"),
    "noiselimit": ("runs", "vlo", "vhi", "fired"),
}

# The results a deck presets to -1 before the `meas` (or bisection step) that may not find them: -1
# printed is "did not happen" (the crossing, the safe rise). t50 is no such result: a tester that does
# not reach it fails its `meas`, an ERROR of the log.
PRESET = {
    "pulse": ("tdet", "tresp", "ton", "toff", "vroff"),
    "turnoff": ("toff", "ton"),
    "ramplimit": ("icl_safe", "pin_safe"),
}

PULSE_TYPICAL = _output("pulse_typical.out")
PULSE_2KV = _output("pulse_2kv.out")
TURNOFF = _output("turnoff.out")
STAYSOFF = _output("staysoff.out")
LEAKAGE = _output("leakage.out")
RAMPLIMIT = _output("ramplimit.out")
RAMPCOST = _output("rampcost.out")
NOISELIMIT_WITHSTOOD = _output("noiselimit_withstood.out")
NOISELIMIT_FIRED = _output("noiselimit_fired.out")

# case -> (check, HBM variant, voltage class, (bracket low, high, bisection steps) of its deck, output)
CASES = {
    "pulse": ("pulse", "typical", "lv", None, PULSE_TYPICAL),
    "pulse_2kv": ("pulse", figures.HBM_2KV, "lv", None, PULSE_2KV),
    "turnoff": ("turnoff", None, "lv", None, TURNOFF),
    "staysoff": ("staysoff", None, "lv", None, STAYSOFF),
    "leakage": ("leakage", None, "lv", None, LEAKAGE),
    "ramplimit": ("ramplimit", None, "lv", (1e-09, 0.001, 11), RAMPLIMIT),
    "rampcost": ("rampcost", None, "lv", None, RAMPCOST),
    "noiselimit": ("noiselimit", None, "lv", (1.2, 2.0, 8), NOISELIMIT_WITHSTOOD),
    "noiselimit_fired": ("noiselimit", None, "hv", (3.3, 5.3, 8), NOISELIMIT_FIRED),
}


class Asked(dict):
    """A result dict that notes every key it is asked for, whichever way: item, get(), `in`, or a
    walk over all of them (which asks for every key)."""

    def __init__(self, *args, **kw):
        super().__init__(*args, **kw)
        self.asked: set = set()

    def __getitem__(self, key):
        self.asked.add(key)
        return super().__getitem__(key)

    def get(self, key, default=None):
        self.asked.add(key)
        return super().get(key, default)

    def __contains__(self, key):
        self.asked.add(key)
        return super().__contains__(key)

    def __iter__(self):
        self.asked.update(super().keys())
        return super().__iter__()

    def keys(self):
        self.asked.update(super().keys())
        return super().keys()

    def items(self):
        self.asked.update(super().keys())
        return super().items()

    def values(self):
        self.asked.update(super().keys())
        return super().values()


def case_job(case: str, tmp_path):
    """The job of a case: its check, variant and a deck file with the lines the judge reads back (the
    bisection's bracket and step count)."""
    check, variant, _klass, bisection, _out = CASES[case]
    deck = tmp_path / f"{case}.cir"
    text = f"* {check}\n.control\n"
    if bisection:
        lo, hi, steps = bisection
        text += f"set fidrail_lo = {lo}\nset fidrail_hi = {hi}\nrepeat {steps}\nend\n"
    deck.write_text(text + ".endc\n.end\n")
    return SimpleNamespace(check=check, variant=variant, deck=deck)


def judged(case: str, tmp_path, output: str | None = None):
    """Verdict, figures, reasons of a case's output (or `output` in its place), through judge_output as
    the benches judge; then once more from the parsed results, checking that the judge asked for none
    but the bench's RESULTS."""
    check, _variant, klass, _bisection, out = CASES[case]
    job = case_job(case, tmp_path)
    text = out if output is None else output
    got = judge.judge_output(job, text, job.deck.read_text(), CLASSES[klass], NET)
    res = Asked(network.parse_results(text))
    again = judge.judge(job, res, CLASSES[klass], NET)
    assert res.asked <= set(RESULTS[check]), f"{check}: the judge read {sorted(res.asked - set(RESULTS[check]))}"
    assert again == got
    return got


def with_values(output: str, **values) -> str:
    """The output with these `FIDRAIL name = value` lines' values replaced."""
    for key, value in values.items():
        output, n = re.subn(rf"^FIDRAIL {key} = \S+$", f"FIDRAIL {key} = {value}", output, flags=re.M)
        assert n == 1, key
    return output


def without(output: str, key: str) -> str:
    """The output without the line that gives result `key`: its echo, or for `<name>_at` the line
    of ngspice's `meas ... max` (its echo `FIDRAIL <name>` stays)."""
    if key.endswith("_at"):
        pattern = rf"^{key[:-3]}\s+=\s+\S+\s+at=.*\n"
    else:
        pattern = rf"^FIDRAIL {key} = .*\n"
    out, n = re.subn(pattern, "", output, flags=re.M)
    assert n == 1, key
    return out


# ---------------------------------------------------------------- each result, and only those

@pytest.mark.parametrize("case", CASES)
def test_real_output_passes(case, tmp_path):
    """The control: each output as ngspice printed it passes (every case below takes one line away
    or changes one value)."""
    check = CASES[case][0]
    assert set(network.parse_results(CASES[case][4])) >= set(RESULTS[check])
    v, _, why = judged(case, tmp_path)
    assert (v, why) == ("PASS", [])


@pytest.mark.parametrize("case, key", [(c, k) for c, spec in CASES.items() for k in RESULTS[spec[0]]])
def test_missing_result_is_an_error(case, key, tmp_path):
    """One result line missing from the output (every other there): ERROR, and the reason names it,
    whatever the others say (a missing crossing is no 'did not happen', a missing run count no
    finished run, a missing `fired` no first step that withstood)."""
    out = without(CASES[case][4], key)
    res = network.parse_results(out)
    assert key not in res and set(res) | {key} == set(network.parse_results(CASES[case][4]))
    v, fig, why = judged(case, tmp_path, out)
    assert v == "ERROR", (v, fig, why)
    assert why[0].startswith(f"no result for {key} ("), why


@pytest.mark.parametrize("case", CASES)
def test_listed_results_are_all_the_judge_reads(case, tmp_path):
    """Results holding only the bench's RESULTS are judged as the whole output is, and the judge asks
    for every one of them and for no other: the list is exact."""
    check, _variant, klass, _bisection, out = CASES[case]
    full = network.parse_results(out)
    res = Asked({k: full[k] for k in RESULTS[check]})
    job = case_job(case, tmp_path)
    assert judge.judge(job, res, CLASSES[klass], NET) == judge.judge(job, full, CLASSES[klass], NET)
    assert res.asked == set(RESULTS[check])


# ---------------------------------------------------------------- -1: did not happen

def test_pulse_gate_that_never_crossed_has_no_on_time(tmp_path):
    """ton, toff and vroff printed as their preset -1 (the gate never rose through vto; the deck's
    on-time loop then leaves tabove at 0) and the gate below vto at the end: an on-time of 0, decided."""
    out = with_values(PULSE_TYPICAL, ton=-1, toff=-1, vroff=-1, tabove=0)
    v, fig, why = judged("pulse", tmp_path, out)
    assert (v, why) == ("PASS", [])
    assert fig["on_time_hbm"] == 0.0 and fig["on_time_end"] is None


@pytest.mark.parametrize("values", [dict(tresp=-1), dict(tdet=-1, tresp=-1)])
def test_pulse_response_that_never_came_fails(values, tmp_path):
    """tresp (and tdet) printed as -1: the clamp current never reached its share of the pin current,
    a FAIL of check 1 with its reason, not an ERROR."""
    v, fig, why = judged("pulse", tmp_path, with_values(PULSE_TYPICAL, **values))
    assert v == "FAIL" and fig["t_response"] is None
    assert len(why) == 1 and "never reached" in why[0], why


@pytest.mark.parametrize("tresp, expect", [("1.75122E-09", "PASS"), ("1.74122E-09", "PASS"),
                                            ("1.72122E-09", "ERROR"), ("1.00000E-09", "ERROR")],
                         ids=["at_detection", "10ps_before", "30ps_before", "750ps_before"])
def test_pulse_response_before_detection(tresp, expect, tmp_path):
    """The real output detects the pin current at 1.75122 ns, inside the breakpoint window of the
    relay's closure (a time point every 20 ps, figures.STEPS["pulse"]["brk_step"]): the deck's tresp is
    tdet or inside the step that holds it. 10 ps before tdet is such a step (a delay of 0); 30 ps or
    750 ps before it contradicts the deck: the response delay undecided, an ERROR, never a delay of 0
    (max(0, tresp - tdet) once read it as one)."""
    assert figures.STEPS["pulse"]["brk_step"] == 20e-12
    v, fig, why = judged("pulse", tmp_path, with_values(PULSE_TYPICAL, tresp=tresp))
    assert v == expect, (v, why)
    if expect == "PASS":
        assert why == [] and fig["t_response"] == 0.0
    else:
        assert fig.get("t_response") is None and len(why) == 1
        assert why[0].startswith("response delay undecided: tdet = 1.75122e-09, tresp = "), why


def test_pulse_gate_still_on_at_the_end_is_no_error(tmp_path):
    """ton found, the gate above vto at the bench's end (toff of a bounce, or -1): no on-time within
    the bench, said so; the verdict is the peak voltage's."""
    for toff in (7.29874e-07, -1):
        out = with_values(PULSE_TYPICAL, gend=0.9, toff=toff, vroff=1.24594 if toff > 0 else -1)
        v, fig, why = judged("pulse", tmp_path, out)
        assert v == "PASS" and fig["on_time_hbm"] is None and fig["on_time_end"] == "bench"
        assert len(why) == 1 and "still above its threshold" in why[0], why


@pytest.mark.parametrize("values, what", [
    (dict(toff=-1, vroff=-1), "on-time under HBM"),              # rose, never fell, yet ends below vto
    (dict(ton=-1), "on-time under HBM"),                          # fell without having risen
    (dict(ton=-1, toff=-1, vroff=-1, gend=0.9), "on-time under HBM"),   # ends above vto, never rose
    (dict(toff=1e-09), "on-time under HBM"),                      # first fall before the first rise
    (dict(vroff=-1), "rail voltage at the gate's fall"),           # the rail not read at a toff inside the run
])
def test_pulse_contradicting_crossings_are_undecided(values, what, tmp_path):
    """The gate starts at 0 V, below vto: crossings that contradict it leave the on-time undecided,
    an ERROR that says so (it used to be an on-time of 0)."""
    v, fig, why = judged("pulse", tmp_path, with_values(PULSE_TYPICAL, **values))
    assert v == "ERROR", (v, fig, why)
    assert any(w.startswith(f"{what} undecided") for w in why), why
    assert fig.get("on_time_hbm") is None


def test_pulse_2kv_reads_no_on_time(tmp_path):
    """The true 2 kV run states its peaks only: crossings that would be undecided under stress do
    not make it an ERROR (every line must still be there: test_missing_result_is_an_error)."""
    v, fig, why = judged("pulse_2kv", tmp_path, with_values(PULSE_2KV, ton=-1))
    assert (v, why) == ("PASS", []) and "on_time_hbm" not in fig


def test_turnoff_clamp_that_never_conducted(tmp_path):
    """toff printed as -1 (the clamp current never fell through i_off, and it ends below it: it
    never rose past it) and ton as -1 (tabove then 0): a turn-off time of 0 and an on-time of 0,
    a PASS."""
    out = with_values(TURNOFF, toff=-1, ton=-1, tabove=0, iclpk=2e-9, gpk=0.2)
    v, fig, why = judged("turnoff", tmp_path, out)
    assert (v, why) == ("PASS", [])
    assert fig["t_off"] == 0.0 and fig["on_time_powered"] == 0.0


def test_turnoff_gate_above_vto_without_a_rise_is_undecided(tmp_path):
    v, fig, why = judged("turnoff", tmp_path, with_values(TURNOFF, ton=-1, gend=0.9))
    assert v == "ERROR" and any(w.startswith("powered on-time undecided") for w in why), why


def test_ramplimit_no_safe_rise(tmp_path):
    """icl_safe and pin_safe printed as their preset -1 (every rise tried fired; thi stayed the
    bracket's upper end): no such figures, a PASS of the figure bench."""
    out = with_values(RAMPLIMIT, thi=0.001, tlo=0.000999, icl_safe=-1, pin_safe=-1)
    v, fig, why = judged("ramplimit", tmp_path, out)
    assert (v, why) == ("PASS", [])
    assert fig["i_clamp_safe"] is None and fig["i_pin_safe"] is None and fig["above_bracket"]


# ---------------------------------------------------------------- what the decks print

def _depth0(deck: str) -> list[str]:
    """The lines of a deck's .control section outside every if / while / repeat / dowhile / foreach
    block: the ones it runs whatever its results."""
    lines, depth, inside = [], 0, False
    for raw in deck.splitlines():
        line = raw.strip()
        if line.lower() == ".control":
            inside = True
            continue
        if line.lower() == ".endc":
            break
        if not inside or not line or line.startswith("*"):
            continue
        word = line.split()[0].lower()
        if word == "end":
            depth -= 1
            continue
        if depth == 0:
            lines.append(line)
        if word in ("if", "while", "repeat", "dowhile", "foreach"):
            depth += 1
    return lines


@pytest.fixture(scope="module")
def decks(tmp_path_factory) -> dict:
    """(cell kind, check, variant) -> a deck as the benches render it, for the rc_lv schematic and,
    for the leakage bench, the kit's clamp (its gate and RC nodes named inside the kit's pad), in
    pytest's tmp folder."""
    build = tmp_path_factory.mktemp("build")
    saved, kit.BUILD = kit.BUILD, build
    try:
        rc = cells.spec("fidrail_clamp_rc_lv", None, "schematic")
        ref = dataclasses.replace(cells.spec("sg13g2_IOPadVdd", None, "kit"), kind="kit_undecided")
        jobs = benches.prepare(rc, ["tt"], list(RESULTS), variants=["typical", figures.HBM_2KV])
        jobs += benches.prepare(ref, ["tt"], ["leakage"])
        return {(j.cell.kind, j.check, j.variant): j.deck.read_text() for j in jobs}
    finally:
        kit.BUILD = saved


def test_every_listed_result_is_printed_in_every_run(decks):
    """Each result of RESULTS is printed by its deck outside any conditional block: an echo
    `FIDRAIL name`, or for `<name>_at` ngspice's own line of `meas tran <name> max`."""
    for (kind, check, variant), deck in decks.items():
        top = _depth0(deck)
        for key in RESULTS[check]:
            if key.endswith("_at"):
                ok = any(re.match(rf"meas tran {key[:-3]} max ", ln) for ln in top)
            else:
                ok = any(re.match(rf'echo "FIDRAIL {key} = ', ln) for ln in top)
            assert ok, f"{kind} {check} {variant}: {key} not printed in every run"


def test_minus_one_results_are_the_decks_presets(decks):
    """A -1 read as 'did not happen' is a value the deck itself sets before looking (never a default
    of the judge's)."""
    for (kind, check, variant), deck in decks.items():
        top = _depth0(deck)
        for key in PRESET.get(check, ()):
            assert f"let {key} = -1" in top or f"set fidrail_{key} = -1" in top, \
                f"{kind} {check} {variant}: {key} not preset to -1"

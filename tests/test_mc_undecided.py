"""The Monte Carlo's samples that have no value, and what the comparison makes of them.

A fastest safe power-up rise whose bisection ended at an end of its bracket (below_bracket: no rise
tried fired; above_bracket: every rise tried fired) is not decided: it has no value, the summary
counts it, and a cell with one such sample is not eligible, the reason naming how many. A figure some
samples lack is counted beside n ('missing'), shown in the comparison's Monte Carlo table and notes,
and a class limit whose Monte Carlo point comes from fewer samples than were run is not checked in
full: not eligible, naming the count. A Monte Carlo of fewer seeds than its mismatch check needs is
an error naming that check, in the Monte Carlo and in the study before any corner runs. The mismatch
check at its edges: one figure alone one ulp apart between two seeds is a spread; equal to the last bit
in every figure, a figure's values over one sample, or samples removed or NaN are none (MismatchOff).

Every input is synthetic (a few lines of ngspice output, small summary dicts): nothing here runs
ngspice or builds a cell.
"""
from __future__ import annotations

import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from fidrail import kit
from fidrail.report import comparison
from fidrail.simulation import benches, figures, network
from fidrail.simulation import cells as simcells
from fidrail.study import corners, montecarlo

pytestmark = pytest.mark.boundary

CLASSES = simcells.load_classes()
CELL = "fidrail_clamp_rc_lv"
T_TT = 1.6e-6                     # the tt fastest safe rise the bracket is centred on
LO, HI = T_TT / 1.5, T_TT * 1.5   # the bracket as montecarlo states it (RAMP_SPAN)
STEP = 2.25 ** (1 / 256)          # the bisection's last bracket ratio (RAMP_STEPS halvings of 2.25)


def _one_line(msg: str) -> None:
    assert msg and "\n" not in msg and "Traceback" not in msg, msg


# ------------------------------------------------------------------ the samples outside the bracket

def _ramp_job(folder: Path, seeds: range) -> benches.Job:
    """A ramplimit Monte Carlo job: its deck holds the bracket and the step count as benches.prepare
    writes them (judge reads both back)."""
    deck = folder / f"ramplimit_s{seeds.start}-{seeds.stop - 1}.cir"
    deck.parent.mkdir(parents=True, exist_ok=True)
    deck.write_text(f"* ramplimit\nset fidrail_lo = {LO:.6g}\nset fidrail_hi = {HI:.6g}\n"
                    f"repeat {montecarlo.RAMP_STEPS}\n")
    return benches.Job(cell=SimpleNamespace(klass="lv"), corner="mc", check="ramplimit", variant=None,
                       deck=deck, waves=None)


def _ramp_output(ends: dict[int, tuple[float, float]]) -> str:
    """What a ramplimit Monte Carlo deck prints: per seed its bisection's last (tlo, thi)."""
    out = ["Circuit: * ramplimit", "Doing analysis at TEMP = 25.000000"]
    for k, (tlo, thi) in ends.items():
        out += [f"FIDRAIL sample = {k}", f"FIDRAIL tlo = {tlo:.6g}", f"FIDRAIL thi = {thi:.6g}",
                "FIDRAIL icl_safe = 2e-4", "FIDRAIL pin_safe = 3e-4", f"FIDRAIL runs = {montecarlo.RAMP_STEPS}"]
    return "\n".join(out) + "\n"


# seed -> (tlo, thi): decided inside the bracket, nothing fired (the bisection stayed at the lower
# end), everything fired (it stayed at the upper end)
INSIDE = {1: (1.50e-6, 1.50e-6 * STEP), 2: (1.60e-6, 1.60e-6 * STEP), 4: (1.7e-6, 1.7e-6 * STEP)}
BELOW = (LO, LO * STEP)
ABOVE = (HI / STEP, HI)


def _ramp_result(tmp_path, ends: dict[int, tuple[float, float]]) -> montecarlo.McResult:
    seeds = range(min(ends), max(ends) + 1)
    assert sorted(ends) == list(seeds)
    job = _ramp_job(tmp_path, seeds)
    res = montecarlo.McResult(cell=CELL, corner="mc", seeds=list(seeds))
    montecarlo.judge_deck(res, job, _ramp_output(ends), job.deck.read_text(), CLASSES["lv"], network.load())
    assert not res.errors, res.errors
    return res


@pytest.mark.parametrize("side", ["below", "above"])
def test_mc_sample_outside_the_bracket_is_not_decided(tmp_path, side):
    """The sample at an end of its bracket has no fastest safe rise (its end kept as a bound), is
    left out of the statistics and counted: undecided and missing, per side."""
    end = BELOW if side == "below" else ABOVE
    res = _ramp_result(tmp_path, {1: INSIDE[1], 2: INSIDE[2], 3: end, 4: INSIDE[4]})
    f = res.samples["ramplimit"][3]
    assert f[f"{side}_bracket"] and f["t_safe_rise"] is None, f
    assert f["t_safe_rise_bound"] == pytest.approx(end[1], rel=1e-5), f
    for seed in (1, 2, 4):
        assert res.samples["ramplimit"][seed]["t_safe_rise"] == pytest.approx(INSIDE[seed][1], rel=1e-5)
    assert sorted(res.values("t_safe_rise")) == pytest.approx(sorted(INSIDE[s][1] for s in (1, 2, 4)), rel=1e-5)
    assert res.missing("t_safe_rise") == 1 and res.undecided() == 1
    s = montecarlo.summary(res)
    st = s["figures"]["t_safe_rise"]
    assert (st["n"], st["missing"]) == (3, 1), st
    # the statistics are those of the decided samples: the end is no value among them
    assert st["max"] == pytest.approx(INSIDE[4][1], rel=1e-5) and st["min"] == pytest.approx(INSIDE[1][1], rel=1e-5)
    assert s["undecided"] == {"t_safe_rise": 1}
    assert s["ramp_censored"] == {"below": int(side == "below"), "above": int(side == "above")}
    assert s["n_samples"]["ramplimit"] == 4


def test_mc_samples_inside_the_bracket_are_all_decided(tmp_path):
    res = _ramp_result(tmp_path, {1: INSIDE[1], 2: INSIDE[2]})
    s = montecarlo.summary(res)
    assert s["undecided"] == {"t_safe_rise": 0} and s["figures"]["t_safe_rise"]["missing"] == 0
    assert s["figures"]["t_safe_rise"]["n"] == 2
    assert all("t_safe_rise_bound" not in f for f in res.samples["ramplimit"].values())


def _summary(mc_figures: dict | None = None, **mc) -> dict:
    """A summary as the comparison reads it, every Monte Carlo figure at half its class limit (1.0
    without one) from 20 samples, none missing, unless told."""
    klass = CLASSES["lv"]
    st = {}
    for key in montecarlo.FIGURES:
        v = comparison.MC_LIMITS[key](klass) / 2 if key in comparison.MC_LIMITS else 1.0
        st[key] = {"n": 20, "min": v, "p1": v, "median": v, "p99": v, "max": v, "missing": 0}
    for key, change in (mc_figures or {}).items():
        st[key] = dict(st[key], **change)
    return {"cell": CELL, "klass": "lv", "area_um2": 1e4, "netlist": "schematic CDL",
            "corners": {k: {c: 1.0 for c in corners.CORNERS} for k in corners.FIGURES},
            "not_passing": {}, "mc": dict({"figures": st, "n_seeds": 20, "seeds": [1, 20],
                                           "samples_per_s": {}}, **mc)}


def test_comparison_whole_summary_is_eligible():
    assert comparison.problems(_summary(), CLASSES["lv"]) == []


@pytest.mark.parametrize("side", ["below", "above"])
@pytest.mark.parametrize("k", [1, 3])
def test_comparison_undecided_sample_is_not_eligible(side, k):
    """k samples outside the bracket, the other samples' 99 % point well inside t_ramp: not eligible,
    the reason naming how many."""
    s = _summary({"t_safe_rise": {"n": 20 - k, "missing": k}}, undecided={"t_safe_rise": k},
                 ramp_censored={"below": k if side == "below" else 0, "above": k if side == "above" else 0})
    why = comparison.problems(s, CLASSES["lv"])
    label = figures.BY_KEY["t_safe_rise"].label
    assert why == [f"MC {label}: {k} sample(s) outside the bisection bracket, not decided"], why
    (row,) = comparison.rank([s], CLASSES["lv"])
    assert not row["eligible"]


@pytest.mark.parametrize("side", ["below", "above"])
def test_comparison_undecided_in_a_summary_without_the_count(side):
    """A summary written before the count was kept (its t_safe_rise counted at the bracket's end):
    its bracket-end count decides, the same samples."""
    s = _summary(ramp_censored={"below": 2 if side == "below" else 0, "above": 2 if side == "above" else 0})
    assert "undecided" not in s["mc"]
    why = comparison.problems(s, CLASSES["lv"])
    assert why == [f"MC {figures.BY_KEY['t_safe_rise'].label}: 2 sample(s) outside the bisection bracket, "
                   "not decided"], why


@pytest.mark.parametrize("key", list(comparison.MC_LIMITS))
def test_comparison_limit_from_fewer_samples_than_run_is_not_eligible(key):
    """One sample of 20 without the figure, the others' point well inside the limit: the limit is not
    checked in full, the reason naming the count."""
    s = _summary({key: {"n": 19, "missing": 1}})
    why = comparison.problems(s, CLASSES["lv"])
    f = figures.BY_KEY[key]
    assert why == [f"MC 99 % {f.label}: 1 sample(s) without a value, the point from 19 of 20 samples run"], why
    (row,) = comparison.rank([s], CLASSES["lv"])
    assert not row["eligible"]


def test_comparison_missing_figure_without_a_limit_is_shown_not_gated():
    """An on-time under HBM longer than the Monte Carlo's transient (no value) has no class limit:
    eligibility stands, the table and the notes state the count."""
    s = _summary({"on_time_hbm": {"n": 18, "missing": 2}}, n_samples={"leakage": 20, "pulse": 20, "ramplimit": 20})
    assert comparison.problems(s, CLASSES["lv"]) == []
    (row,) = comparison.rank([s], CLASSES["lv"])
    lines = comparison.mc_table([row])
    head = [h.strip() for h in lines[0].strip("|").split("|")]
    col = head.index("no value")
    assert head[col - 1] == "n", head
    per = {ln.split("|")[2].strip(): [c.strip() for c in ln.strip("|").split("|")] for ln in lines[2:]}
    label = figures.BY_KEY["on_time_hbm"].label
    (on,) = [v for k, v in per.items() if k.startswith(label + " (")]
    assert (on[col - 1], on[col]) == ("18", "2"), on
    assert all(v[col] == "0" for k, v in per.items() if not k.startswith(label + " (")), per
    (note,) = comparison.mc_notes([row])
    assert f"samples without a value (left out of the statistics): {label} 2" in note, note
    assert "pulse and fastest safe rise 20 seeds" in note, note


def test_comparison_notes_state_undecided_samples():
    s = _summary({"t_safe_rise": {"n": 17, "missing": 3}}, undecided={"t_safe_rise": 3},
                 ramp_censored={"below": 1, "above": 2})
    (row,) = comparison.rank([s], CLASSES["lv"])
    (note,) = comparison.mc_notes([row])
    assert "fastest safe rise outside the bracket (not decided, no value): 1 below, 2 above" in note, note
    assert f"{figures.BY_KEY['t_safe_rise'].label} 3" in note, note


# ------------------------------------------------------------------ too few seeds for the mismatch check

def _leak_job(folder: Path, seeds: range) -> benches.Job:
    deck = folder / f"leakage_s{seeds.start}-{seeds.stop - 1}.cir"
    deck.parent.mkdir(parents=True, exist_ok=True)
    deck.write_text("* leakage\n")
    return benches.Job(cell=SimpleNamespace(klass="lv"), corner="mc", check="leakage", variant=None,
                       deck=deck, waves=None)


def _leak_output(seeds) -> str:
    out = ["Circuit: * leakage"]
    for k in seeds:
        out += [f"FIDRAIL sample = {k}", f"FIDRAIL ileak = {1e-7 * (1 + 0.01 * k):.6e}",
                f"FIDRAIL icl = {5e-8 * (1 + 0.01 * k):.6e}", "FIDRAIL vg = 0.0", "FIDRAIL vrc = 1.2"]
    return "\n".join(out) + "\n"


def test_mc_of_one_seed_fails_the_mismatch_check(tmp_path, monkeypatch):
    """A one-seed Monte Carlo cannot show that the mismatch was on: montecarlo.run fails, one line
    naming the check; two seeds that spread pass."""
    job = _leak_job(tmp_path, range(1, 2))
    monkeypatch.setattr(montecarlo, "_run_deck", lambda j: (_leak_output(range(1, 2)), 0.1, 0))
    with pytest.raises(montecarlo.TooFewSeeds) as exc:
        montecarlo.run({CELL: [job]}, workers=1)
    msg = str(exc.value)
    _one_line(msg)
    assert msg == (f"{CELL}: Monte Carlo on corner 'mc': the mismatch check needs at least 2 seeds; "
                   "this Monte Carlo has 1"), msg
    assert isinstance(exc.value, kit.FidrailError)
    two = _leak_job(tmp_path / "two", range(1, 3))
    monkeypatch.setattr(montecarlo, "_run_deck", lambda j: (_leak_output(range(1, 3)), 0.1, 0))
    assert sorted(montecarlo.run({CELL: [two]}, workers=1)[CELL].samples["leakage"]) == [1, 2]


def test_check_spread_of_one_seed_is_an_error():
    res = montecarlo.McResult(cell=CELL, corner="mc", seeds=[7])
    res.samples["leakage"] = {7: {"i_leak": 1e-7, "verdict": "PASS"}}
    with pytest.raises(montecarlo.TooFewSeeds, match="the mismatch check needs at least 2 seeds; this Monte "
                                                     "Carlo has 1"):
        montecarlo.check_spread(res)
    assert montecarlo.MIN_SEEDS == 2


def test_study_of_one_seed_fails_before_the_corners(tmp_path, monkeypatch):
    """`fidrail.study --samples 1`: refused, naming the check, before any corner runs."""
    from fidrail.study import __main__ as study
    monkeypatch.setattr(kit, "BUILD", tmp_path / "build")
    monkeypatch.setattr(study, "OUT", tmp_path / "study")
    monkeypatch.setattr(benches, "run_all", lambda *a, **kw: pytest.fail("corners ran for a one-seed study"))
    with pytest.raises(montecarlo.TooFewSeeds) as exc:
        study.run([CELL], samples=1, prefer="schematic", workers=1, quiet=True)
    _one_line(str(exc.value))
    assert "the mismatch check needs at least 2 seeds; this Monte Carlo has 1" in str(exc.value)
    assert not (tmp_path / "study").exists()


def test_stats_state_the_missing_count():
    st = montecarlo.stats(np.array([1.0, 2.0, 3.0]), missing=2)
    assert (st["n"], st["missing"]) == (3, 2)
    assert montecarlo.stats(np.array([]), missing=4) == {"n": 0, "missing": 4}
    assert montecarlo.stats(np.array([1.0]))["missing"] == 0


# ------------------------------------------------------------------ the mismatch check at its edges
# montecarlo.check_spread: at least MIN_SEEDS seeds (too few: TooFewSeeds), and at least one figure of
# montecarlo.FIGURES with two values or more that are not all equal (none: MismatchOff). Just inside: two
# values one ulp apart (either one the larger); just past: equal to the last bit. Each figure alone
# spreading passes; a figure's spread over fewer than two values is none; samples removed or garbled
# (NaN) show no spread and fail.

def _spread_result(values: dict[str, list], seeds: list[int] | None = None) -> montecarlo.McResult:
    """A Monte Carlo result whose samples hold, per figure, the values given (one per seed; None: the
    sample has no value of it); every other figure of montecarlo.FIGURES equal in every sample."""
    n = len(next(iter(values.values()))) if values else 2
    seeds = seeds or list(range(1, n + 1))
    res = montecarlo.McResult(cell=CELL, corner="mc", seeds=seeds)
    for i, seed in enumerate(seeds):
        for key in montecarlo.FIGURES:
            check = figures.BY_KEY[key].check
            v = values[key][i] if key in values else 1e-6
            res.samples.setdefault(check, {}).setdefault(seed, {"verdict": "PASS"})[key] = v
    return res


@pytest.mark.parametrize("order", ["larger_second", "larger_first"])
@pytest.mark.parametrize("key", montecarlo.FIGURES)
def test_spread_of_one_ulp_in_one_figure_alone_passes(key, order):
    """Just inside: two seeds, one figure alone differing by one ulp between them (the others equal to
    the last bit): the mismatch shows."""
    a = 1.25e-6
    pair = [a, math.nextafter(a, math.inf)]
    montecarlo.check_spread(_spread_result({key: pair if order == "larger_second" else pair[::-1]}))


@pytest.mark.parametrize("n", [montecarlo.MIN_SEEDS, 5])
def test_no_spread_in_any_figure_is_mismatch_off(n):
    """Just past: every figure equal to the last bit in every sample: MismatchOff, one line."""
    with pytest.raises(montecarlo.MismatchOff) as exc:
        montecarlo.check_spread(_spread_result({k: [1.25e-6] * n for k in montecarlo.FIGURES}))
    _one_line(str(exc.value))
    assert f"gave identical figures for all {n} seeds" in str(exc.value)


@pytest.mark.parametrize("seeds, ok", [(montecarlo.MIN_SEEDS - 1, False), (montecarlo.MIN_SEEDS, True)])
def test_seed_count_edge_with_a_spread(seeds, ok):
    """MIN_SEEDS seeds whose samples spread pass; one seed fewer is TooFewSeeds, whatever its samples."""
    res = _spread_result({"i_leak": [1e-7 * (1 + i) for i in range(max(seeds, 2))]}, list(range(1, seeds + 1)))
    if ok:
        montecarlo.check_spread(res)
    else:
        with pytest.raises(montecarlo.TooFewSeeds):
            montecarlo.check_spread(res)


@pytest.mark.parametrize("key", montecarlo.FIGURES)
def test_spread_over_one_value_is_no_spread(key):
    """A figure that differs between samples but that one sample of two lacks (None) has one value:
    no spread, MismatchOff; with the value there, it passes."""
    with pytest.raises(montecarlo.MismatchOff):
        montecarlo.check_spread(_spread_result({key: [1e-6, None]}))
    montecarlo.check_spread(_spread_result({key: [1e-6, 2e-6]}))


@pytest.mark.parametrize("garble", ["no_samples", "one_check_only_equal", "nan", "nan_in_one"])
def test_samples_removed_or_garbled_show_no_spread(garble):
    """Samples removed (none at all; one check's samples only, equal) or garbled (NaN in every sample
    or in one of two): no spread is shown, MismatchOff, never a pass."""
    if garble == "no_samples":
        res = montecarlo.McResult(cell=CELL, corner="mc", seeds=[1, 2])
    elif garble == "one_check_only_equal":
        res = _spread_result({})
        res.samples = {"leakage": res.samples["leakage"]}
    else:
        vals = [math.nan, math.nan] if garble == "nan" else [math.nan, 1e-6]
        res = _spread_result({k: vals for k in montecarlo.FIGURES})
    with pytest.raises(montecarlo.MismatchOff):
        montecarlo.check_spread(res)


def test_mc_run_of_two_equal_seeds_fails_the_mismatch_check(tmp_path, monkeypatch):
    """Through montecarlo.run: two seeds whose leakage decks printed the same figures (a deck without
    the mismatch sections) fail; one ulp of leakage apart, they pass."""
    def out(ileak2):
        return "\n".join(["Circuit: * leakage"] + [
            line for k, ileak in ((1, 1e-7), (2, ileak2)) for line in
            (f"FIDRAIL sample = {k}", f"FIDRAIL ileak = {ileak!r}", "FIDRAIL icl = 5e-08", "FIDRAIL vg = 0.0",
             "FIDRAIL vrc = 1.2")]) + "\n"
    job = _leak_job(tmp_path, range(1, 3))
    monkeypatch.setattr(montecarlo, "_run_deck", lambda j: (out(1e-7), 0.1, 0))
    with pytest.raises(montecarlo.MismatchOff) as exc:
        montecarlo.run({CELL: [job]}, workers=1)
    _one_line(str(exc.value))
    monkeypatch.setattr(montecarlo, "_run_deck", lambda j: (out(math.nextafter(1e-7, 1.0)), 0.1, 0))
    res = montecarlo.run({CELL: [job]}, workers=1)[CELL]
    assert np.ptp(res.values("i_leak")) > 0

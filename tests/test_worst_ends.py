"""Every worst, least and greatest value at its own end, on unequal inputs given in both orders.

Each value that is judged, reported or written to a view as a worst, least or greatest is fed two (or
more) unequal inputs, once in each order, and must come out at the end the specification states: a
min put in place of a max (or the reverse), an element read from the wrong end of a list, a ranking
turned over or a term left out fails here whatever the order of the inputs. The ends are stated in
this file (WORST_END), apart from the product's figure table, so that an end swapped there fails too.

| value | where | test |
|---|---|---|
| each figure's worst over runs | figures.worst | test_figure_worst_in_both_orders |
| a corner's value over the HBM variants | study.corners.figure | test_corner_value_over_variants_in_both_orders |
| the study's worst corner | study.corners.worst | test_study_worst_corner_in_both_orders |
| the worst gating corner of the comparison | report.comparison._worst | test_comparison_worst_corner_in_both_orders |
| the longest tt on-time (Monte Carlo transient length) | study.__main__.nominal_on_time | test_nominal_on_time_is_the_longest |
| Monte Carlo min, 1 %, median, 99 %, max | study.montecarlo.stats, summary | test_mc_stats_in_both_orders, test_mc_summary_in_both_orders |
| the Monte Carlo point at a figure's worst end | report.comparison._mc_worst | test_mc_worst_point_in_both_orders |
| eligibility, each Monte Carlo limit and each check | report.comparison.problems, rank | test_eligibility_each_mc_limit_in_both_orders, test_eligibility_each_check_in_both_orders, test_study_verdicts_each_check_alone |
| the ranking on each criterion, ties | report.comparison.rank, criterion_ranks | test_rank_each_criterion_in_both_orders, test_rank_ties_by_the_stated_rule, test_criterion_ranks_share_ties, test_rank_one_ulp_better_on_one_criterion_alone, test_rank_equal_to_the_last_bit_is_a_tie, test_criterion_ranks_one_ulp_and_shared, test_equal_sums_go_to_the_area_one_ulp_smaller, test_eligibility_before_every_criterion, test_rank_of_a_summary_removed_or_garbled_is_an_error |
| a figure never reached at its worst end (no response, never off, still on): the worst, said so, ranked last; a None at the best end keeps its meaning | figures.worst, study.corners.worst, worst_entry, report.comparison._worst, _wc, rank | test_figure_worst_never_reached_in_both_orders, test_figure_none_at_the_best_end_keeps_its_meaning, test_figure_none_of_a_run_in_error_is_no_finding, test_study_worst_corner_never_reached_in_both_orders, test_study_worst_corner_none_at_the_best_end_keeps_its_meaning, test_comparison_worst_never_reached_in_both_orders, test_comparison_worst_none_at_the_best_end_keeps_its_meaning, test_rank_delay_never_reached_is_last_in_both_orders, test_rank_noise_never_fired_at_one_corner_keeps_its_meaning |
| the recommended cell | report.comparison.verdict | test_verdict_names_the_first_ranked, test_verdict_without_eligible_cell_names_fewest_failures |
| the datasheet's "at a glance" worst | report.datasheet.worst_text, glance | test_datasheet_worst_in_both_orders, test_glance_worst_over_netlists_in_both_orders |
| the Liberty leakage per corner | views.liberty.simulated_leakage | test_liberty_leakage_per_corner_in_both_orders, test_liberty_leakage_netlist_precedence_in_both_orders |
| the extracted clamp-gate probe (farthest finger) | simulation.extracted.find_probes | test_probe_is_the_farthest_finger_in_both_orders |
| the HBM current's peak of the central clamp's sizing | sizing.central_clamp.hbm_current | test_hbm_peak_is_the_closed_form_maximum |

Every input is synthetic: nothing here runs ngspice or builds a cell.
"""
from __future__ import annotations

import dataclasses
import json
import math

import numpy as np
import pytest

from fidrail import kit
from fidrail.report import comparison, datasheet
from fidrail.simulation import benches, extracted, figures, network
from fidrail.simulation import cells as simcells
from fidrail.sizing import central_clamp
from fidrail.study import __main__ as study_main
from fidrail.study import corners, montecarlo
from fidrail.views import liberty

CLASSES = simcells.load_classes()
ORDERS = ["low_first", "high_first"]

# The worst end of every figure (the definitions of fidrail/simulation/figures.py): the higher value
# is the worse one but for the on-time under HBM (a clamp that lets go early leaves the rest of the
# stress to the circuit) and the smallest firing noise step (a clamp that fires on a smaller step is
# the less immune). A longer powered on-time shorts the supply for longer; a larger fastest safe rise
# forbids more power-up ramps.
WORST_END = {
    "i_leak": max, "v_peak": max, "v_peak_2kv": max, "t_response": max, "t_tester_rise": max,
    "on_time_hbm": min, "on_time_powered": max, "t_off": max, "t_safe_rise": max,
    "v_fire_noise": min, "i_clamp_ramp": max, "i_clamp_noise": max,
}
# The checks a cell must pass at every gating corner to be eligible (the study runs these) and the
# Monte Carlo limits of eligibility: figure -> its class limit (report.comparison's module doc).
ELIGIBILITY_CHECKS = ("pulse", "turnoff", "staysoff", "leakage", "ramplimit", "rampcost", "noiselimit")
MC_LIMIT_OF = {"i_leak": lambda k: k["i_leak_max"], "v_peak": lambda k: k["v_max"],
               "t_safe_rise": lambda k: k["ramp"]["t_ramp"]}


def _ordered(pair, order):
    return list(pair) if order == "low_first" else list(reversed(pair))


def _run(key: str, value, corner: str = "tt", variant: str | None = None, kind: str = "schematic",
         **extra) -> benches.Result:
    """A finished run of figure `key`'s bench holding `value` (its first HBM variant unless told)."""
    f = figures.BY_KEY[key]
    if variant is None and f.variants:
        variant = f.variants[0]
    return benches.Result(cell="c", kind=kind, klass="lv", netlist="n", corner=corner,
                          temp=benches.CORNERS[corner]["temp"], check=f.check, variant=variant,
                          verdict="PASS", figures={key: value, **extra})


def _expected(key: str, lo, hi):
    return hi if WORST_END[key] is max else lo


# ------------------------------------------------------------------ the figures' own ends

def test_every_figure_has_a_stated_end():
    assert set(WORST_END) == set(figures.BY_KEY), set(WORST_END) ^ set(figures.BY_KEY)
    wrong = {k: f.worst.__name__ for k, f in figures.BY_KEY.items() if f.worst is not WORST_END[k]}
    assert not wrong, f"figures with the other worst end than the definitions state: {wrong}"


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("key", list(WORST_END))
def test_figure_worst_in_both_orders(key, order):
    """Two runs of a figure at two corners: figures.worst gives the value and the run of its end."""
    lo, hi = _run(key, 1.0, "tt"), _run(key, 2.0, "ss")
    got_run, got = figures.worst(_ordered((lo, hi), order), key)
    want = _expected(key, lo, hi)
    assert got == want.figures[key] and got_run is want, (key, got, got_run.corner)


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("key", [f.key for f in figures.FIGURES if f.variants and len(f.variants) > 1])
def test_corner_value_over_variants_in_both_orders(key, order):
    """A corner's value of a pulse figure is its worst over the tester variants (study.corners.figure);
    a run at another corner does not enter it."""
    variants = figures.BY_KEY[key].variants
    other = _run(key, 99.0 if WORST_END[key] is max else -99.0, "ss")
    runs = [_run(key, 1.0 + i, "tt", v) for i, v in enumerate(variants)] + [other]
    runs = runs if order == "low_first" else list(reversed(runs))
    want = float(len(variants)) if WORST_END[key] is max else 1.0
    assert corners.figure(runs, "tt", key) == want


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("key", corners.FIGURES)
def test_study_worst_corner_in_both_orders(key, order):
    """The study's worst corner of each of its figures: the corner of the figure's worst end, with
    its value, over three corners of unequal values given in both orders."""
    runs = [_run(key, v, c) for v, c in ((1.0, "tt"), (3.0, "ss"), (2.0, "ff"))]
    runs = runs if order == "low_first" else list(reversed(runs))
    want = ("ss", 3.0) if WORST_END[key] is max else ("tt", 1.0)
    assert corners.worst(runs, key) == want
    # only the corners asked for
    assert corners.worst(runs, key, ("tt", "ff")) == (("ff", 2.0) if WORST_END[key] is max else ("tt", 1.0))


def _summary(cell: str = "fidrail_clamp_a_lv", klass_name: str = "lv", area: float = 10000.0,
             corner_values: dict | None = None, mc: dict | None = None, not_passing: dict | None = None) -> dict:
    """A study summary as the comparison reads it: every corner figure 1.0 at every study corner and
    every Monte Carlo figure at half its class limit (1.0 without one), unless told."""
    klass = CLASSES[klass_name]
    st = {}
    for key in montecarlo.FIGURES:
        v = MC_LIMIT_OF[key](klass) / 2 if key in MC_LIMIT_OF else 1.0
        st[key] = {"n": 20, "min": v, "p1": v, "median": v, "p99": v, "max": v}
    st.update(mc or {})
    cs = {k: {c: 1.0 for c in corners.CORNERS} for k in corners.FIGURES}
    for key, per in (corner_values or {}).items():
        cs[key].update(per)
    return {"cell": cell, "klass": klass_name, "area_um2": area, "corners": cs,
            "not_passing": not_passing or {}, "mc": {"figures": st}}


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("key", corners.FIGURES)
def test_comparison_worst_corner_in_both_orders(key, order):
    """The comparison's worst gating corner (its tables, its ranking and its verdict read it); the
    informative corner ff_hot never enters, however bad."""
    per = dict(_ordered([("tt", 1.0), ("ss", 3.0)], order))
    per.update({c: 2.0 for c in corners.CORNERS if c not in ("tt", "ss")})
    per["ff_hot"] = 100.0 if WORST_END[key] is max else -100.0
    s = _summary(corner_values={key: per})
    # the corners' order in the summary is the order they were given in
    s["corners"][key] = dict(_ordered(list(per.items()), order))
    want = ("ss", 3.0) if WORST_END[key] is max else ("tt", 1.0)
    assert comparison._worst(s, key) == want


@pytest.mark.parametrize("order", ORDERS)
def test_nominal_on_time_is_the_longest(order):
    """The Monte Carlo's HBM transient is sized on the longest tt on-time over the tester variants
    (study.__main__.nominal_on_time); a variant still on at the end (None) makes it unknown."""
    variants = figures.BY_KEY["on_time_hbm"].variants
    runs = [_run("on_time_hbm", (i + 1) * 1e-7, "tt", v) for i, v in enumerate(variants)]
    runs.append(_run("on_time_hbm", 9e-6, "ss"))
    runs = runs if order == "low_first" else list(reversed(runs))
    assert study_main.nominal_on_time(runs) == len(variants) * 1e-7
    runs[0] = _run("on_time_hbm", None, "tt", runs[0].variant)
    assert study_main.nominal_on_time(runs) is None


# ------------------------------------------------------------------ Monte Carlo statistics

def _percentile(sorted_v: list[float], q: float) -> float:
    """The q-th percentile by linear interpolation between closest ranks, written apart from numpy."""
    h = (len(sorted_v) - 1) * q / 100
    i = math.floor(h)
    return sorted_v[i] if i + 1 >= len(sorted_v) else sorted_v[i] + (h - i) * (sorted_v[i + 1] - sorted_v[i])


@pytest.mark.parametrize("order", ORDERS + ["shuffled"])
def test_mc_stats_in_both_orders(order):
    values = [1.0 + k * k * 0.01 for k in range(200)]        # unequal steps: p1, median, p99 all apart
    v = {"low_first": values, "high_first": values[::-1],
         "shuffled": list(np.random.default_rng(7).permutation(values))}[order]
    st = montecarlo.stats(np.array(v))
    ref = sorted(values)
    assert st["n"] == 200
    assert st["min"] == ref[0] and st["max"] == ref[-1], st
    for name, q in (("p1", 1), ("median", 50), ("p99", 99)):
        assert st[name] == pytest.approx(_percentile(ref, q), rel=1e-12), (name, st[name])
    assert st["min"] < st["p1"] < st["median"] < st["p99"] < st["max"], st


def _mc_result(order: str) -> montecarlo.McResult:
    """A Monte Carlo result whose samples of every figure are 1..10 (x the figure's scale), given in
    the order asked for."""
    seeds = list(range(1, 11))
    values = seeds if order == "low_first" else seeds[::-1]
    res = montecarlo.McResult(cell="fidrail_clamp_a_lv", corner="mc", seeds=seeds)
    for seed, v in zip(seeds, values):
        for key in montecarlo.FIGURES:
            check = figures.BY_KEY[key].check
            res.samples.setdefault(check, {}).setdefault(seed, {"verdict": "PASS", "below_bracket": False,
                                                                "above_bracket": False})[key] = float(v)
    return res


@pytest.mark.parametrize("order", ORDERS)
def test_mc_summary_in_both_orders(order):
    s = montecarlo.summary(_mc_result(order))
    for key in montecarlo.FIGURES:
        st = s["figures"][key]
        assert (st["min"], st["max"], st["n"], st["missing"]) == (1.0, 10.0, 10, 0), (key, st)
        assert st["p1"] == pytest.approx(1.09) and st["p99"] == pytest.approx(9.91), (key, st)


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("key", montecarlo.FIGURES)
def test_mc_worst_point_in_both_orders(key, order):
    """The Monte Carlo point the comparison reads at a figure's worst end: the 99 % point of a figure
    whose worst is its highest value, the 1 % point of one whose worst is its lowest."""
    s = {"mc": montecarlo.summary(_mc_result(order))}
    want = pytest.approx(9.91) if WORST_END[key] is max else pytest.approx(1.09)
    assert comparison._mc_worst(s, key) == want


# ------------------------------------------------------------------ eligibility, each of its terms

def test_eligibility_terms_are_the_stated_ones():
    """The study runs every check eligibility gates on, and the Monte Carlo limits are the stated ones."""
    assert tuple(corners.CHECKS) == ELIGIBILITY_CHECKS
    assert set(comparison.MC_LIMITS) == set(MC_LIMIT_OF)
    for name, k in CLASSES.items():
        for key, lim in MC_LIMIT_OF.items():
            assert comparison.MC_LIMITS[key](k) == lim(k), (name, key)


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("klass_name", list(CLASSES))
@pytest.mark.parametrize("key", list(MC_LIMIT_OF))
def test_eligibility_each_mc_limit_in_both_orders(key, klass_name, order):
    """Two cells, one with this figure's Monte Carlo worst point 10 % past the class limit (its other
    end well inside, the other limits met): it alone is not eligible and ranks last, in both orders."""
    klass = CLASSES[klass_name]
    lim = MC_LIMIT_OF[key](klass)
    past = lim * 1.1 if WORST_END[key] is max else lim * 0.9
    inside = lim * 0.1 if WORST_END[key] is max else lim * 10
    lo_hi = (inside, past) if WORST_END[key] is max else (past, inside)
    bad = _summary("fidrail_clamp_a_" + klass_name, klass_name, area=1.0,
                   mc={key: {"n": 20, "min": lo_hi[0], "p1": lo_hi[0], "median": lim / 2, "p99": lo_hi[1],
                             "max": lo_hi[1]}})
    good = _summary("fidrail_clamp_b_" + klass_name, klass_name, area=2.0)
    rows = comparison.rank(_ordered((bad, good), order), klass)
    assert [r["cell"] for r in rows] == [good["cell"], bad["cell"]]
    assert rows[0]["eligible"] and not rows[1]["eligible"]
    assert len(rows[1]["why"]) == 1 and figures.BY_KEY[key].label in rows[1]["why"][0], rows[1]["why"]


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("check", ELIGIBILITY_CHECKS)
def test_eligibility_each_check_in_both_orders(check, order):
    """Two cells, one failing this check alone at one gating corner: it alone is not eligible, in both
    orders, though it is the smaller."""
    bad = _summary("fidrail_clamp_a_lv", area=1.0, not_passing={check: ["ss FAIL"]})
    good = _summary("fidrail_clamp_b_lv", area=2.0)
    rows = comparison.rank(_ordered((bad, good), order), CLASSES["lv"])
    assert [(r["cell"], r["eligible"]) for r in rows] == [(good["cell"], True), (bad["cell"], False)]
    assert rows[1]["why"] == [f"{check}: ss FAIL"]


@pytest.mark.parametrize("verdict", ["FAIL", "ERROR"])
@pytest.mark.parametrize("check", ELIGIBILITY_CHECKS)
def test_study_verdicts_each_check_alone(check, verdict):
    """The study's not-passing list (study.corners.verdicts, what eligibility reads): one check not
    passing at one corner while every other check passes at every corner is listed, alone."""
    runs = [benches.Result(cell="c", kind="schematic", klass="lv", netlist="n", corner=c, temp=25, check=k,
                           variant=None, verdict=verdict if (k, c) == (check, "ss") else "PASS")
            for k in ELIGIBILITY_CHECKS for c in ("tt", "ss", "ff")]
    assert corners.verdicts(runs) == {check: [f"ss {verdict}"]}
    assert corners.verdicts(list(reversed(runs))) == {check: [f"ss {verdict}"]}


# ------------------------------------------------------------------ the ranking

# criterion of the ranking -> (figure key or None for the area, where it is read)
CRITERIA = {"area": None, "leak99": "i_leak", "v_peak": "v_peak", "delay": "t_response",
            "ramp": "t_safe_rise", "noise": "v_fire_noise"}


def _better_and_worse(criterion: str) -> tuple[dict, dict]:
    """Two eligible cells equal in every criterion but `criterion`, on which `better` is better.
    The better one is given the larger name, so that neither the name nor the area decides alone."""
    better, worse = "fidrail_clamp_z_lv", "fidrail_clamp_a_lv"
    if criterion == "area":
        return _summary(better, area=100.0), _summary(worse, area=200.0)
    key = CRITERIA[criterion]
    if criterion == "leak99":
        lim = CLASSES["lv"]["i_leak_max"]
        st = lambda v: {"n": 20, "min": v / 2, "p1": v / 2, "median": v, "p99": v, "max": v}  # noqa: E731
        return _summary(better, mc={key: st(lim / 4)}), _summary(worse, mc={key: st(lim / 2)})
    good, bad = (1.0, 2.0) if WORST_END[key] is max else (2.0, 1.0)
    if key == "t_safe_rise":            # within the class's t_ramp, as eligibility needs
        good, bad = good * 1e-6, bad * 1e-6
    # both good at every corner but one gating corner of the worse cell
    return (_summary(better, corner_values={key: {c: good for c in corners.CORNERS}}),
            _summary(worse, corner_values={key: {c: bad if c == "ss" else good for c in corners.CORNERS}}))


@pytest.mark.boundary
def test_ranking_criteria_are_the_stated_ones():
    assert set(comparison.criteria(_summary())) == set(CRITERIA)


@pytest.mark.boundary
@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("criterion", list(CRITERIA))
def test_rank_each_criterion_in_both_orders(criterion, order):
    better, worse = _better_and_worse(criterion)
    rows = comparison.rank(_ordered((worse, better), order), CLASSES["lv"])
    assert all(r["eligible"] for r in rows), [r["why"] for r in rows]
    assert [r["cell"] for r in rows] == [better["cell"], worse["cell"]], [(r["cell"], r["score"]) for r in rows]


@pytest.mark.boundary
@pytest.mark.parametrize("order", ORDERS)
def test_rank_noise_never_fired_is_best(order):
    """A cell that no step up to v_max fires (None at every corner) ranks before one that fires."""
    fires = _summary("fidrail_clamp_a_lv", corner_values={"v_fire_noise": {"ss": 1.7}})
    never = _summary("fidrail_clamp_z_lv", corner_values={"v_fire_noise": {c: None for c in corners.CORNERS}})
    rows = comparison.rank(_ordered((fires, never), order), CLASSES["lv"])
    assert [r["cell"] for r in rows] == ["fidrail_clamp_z_lv", "fidrail_clamp_a_lv"]


@pytest.mark.boundary
def test_criterion_ranks_share_ties():
    assert comparison.criterion_ranks({"a": 1.0, "b": 1.0, "c": 2.0}) == {"a": 1, "b": 1, "c": 3}
    assert comparison.criterion_ranks({"c": 2.0, "b": 1.0, "a": 1.0}) == {"a": 1, "b": 1, "c": 3}
    assert comparison.criterion_ranks({"a": math.inf, "b": math.inf}) == {"a": 1, "b": 1}


@pytest.mark.boundary
@pytest.mark.parametrize("order", ORDERS + ["middle_first"])
def test_rank_ties_by_the_stated_rule(order):
    """Equal sums of ranks go to the smaller area, equal areas to the cell name (alphabetical),
    never to the order the summaries were read in."""
    a, b, c = (_summary(f"fidrail_clamp_{n}_lv") for n in "abc")
    given = {"low_first": [a, b, c], "high_first": [c, b, a], "middle_first": [b, c, a]}[order]
    assert [r["cell"] for r in comparison.rank(given, CLASSES["lv"])] == [s["cell"] for s in (a, b, c)]
    # the smaller area first, whatever the name
    small = _summary("fidrail_clamp_z_lv", area=9000.0)
    rows = comparison.rank(_ordered((a, small), "low_first" if order == "low_first" else "high_first"),
                           CLASSES["lv"])
    assert [r["cell"] for r in rows] == ["fidrail_clamp_z_lv", "fidrail_clamp_a_lv"]


# ------------------------------------------------------------------ the ranking at its edges
# Each criterion ranks by value alone, no tolerance: one ulp better is a better rank, equal to the last
# bit a shared one (1, 2, 2, 4); equal sums go to the smaller area (one ulp smaller is smaller), equal
# areas to the name; eligibility comes before all of them. A summary without what a criterion reads, or
# no summary at all, is an error.

def _one_ulp(criterion: str, better: bool) -> dict:
    """A summary of cell "fidrail_clamp_<a|z>_lv" whose `criterion` is one ulp better (better) or at
    the common value (not better) at every corner, or at its Monte Carlo point; every other criterion
    the same. The better one has the later name."""
    cell = "fidrail_clamp_z_lv" if better else "fidrail_clamp_a_lv"
    if criterion == "area":
        return _summary(cell, area=math.nextafter(5000.0, 0.0) if better else 5000.0)
    key = CRITERIA[criterion]
    if criterion == "leak99":
        v = CLASSES["lv"]["i_leak_max"] / 2
        v = math.nextafter(v, 0.0) if better else v
        return _summary(cell, mc={key: {"n": 20, "min": v, "p1": v, "median": v, "p99": v, "max": v}})
    base = 1e-6 if key == "t_safe_rise" else 1.5
    # a better figure is a smaller one, but for the smallest firing noise step (worst = min)
    toward = math.inf if WORST_END[key] is min else 0.0
    v = math.nextafter(base, toward) if better else base
    return _summary(cell, corner_values={key: {c: v for c in corners.CORNERS}})


@pytest.mark.boundary
@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("criterion", list(CRITERIA))
def test_rank_one_ulp_better_on_one_criterion_alone(criterion, order):
    """Two eligible cells equal on every criterion but one, on which one is one ulp better: it ranks
    first (its name the later, its area not smaller), in both orders; its criterion rank 1, the
    other's 2."""
    better, worse = _one_ulp(criterion, True), _one_ulp(criterion, False)
    rows = comparison.rank(_ordered((worse, better), order), CLASSES["lv"])
    assert all(r["eligible"] for r in rows), [r["why"] for r in rows]
    assert [r["cell"] for r in rows] == [better["cell"], worse["cell"]], [(r["cell"], r["score"]) for r in rows]
    assert rows[1]["score"] - rows[0]["score"] == 1
    crit = {s["cell"]: comparison.criteria(s)[criterion] for s in (better, worse)}
    assert comparison.criterion_ranks(crit) == {better["cell"]: 1, worse["cell"]: 2}


@pytest.mark.boundary
@pytest.mark.parametrize("criterion", list(CRITERIA))
def test_rank_equal_to_the_last_bit_is_a_tie(criterion):
    """The same two cells equal on that criterion too: equal scores, the name decides (a before z)."""
    a = _one_ulp(criterion, False)
    z = dict(_one_ulp(criterion, False), cell="fidrail_clamp_z_lv")
    for given in ([a, z], [z, a]):
        rows = comparison.rank(given, CLASSES["lv"])
        assert [r["cell"] for r in rows] == [a["cell"], z["cell"]] and rows[0]["score"] == rows[1]["score"]


@pytest.mark.boundary
def test_criterion_ranks_one_ulp_and_shared():
    """1 + the number strictly better: 1, 2, 2, 4 with a tie one ulp above the first."""
    x = 1.0
    up = math.nextafter(x, math.inf)
    assert comparison.criterion_ranks({"a": x, "b": up, "c": up, "d": math.nextafter(up, math.inf)}) == \
        {"a": 1, "b": 2, "c": 2, "d": 4}
    assert comparison.criterion_ranks({"a": x, "b": x}) == {"a": 1, "b": 1}


def _equal_sums(area_a: float, area_z: float) -> tuple[dict, dict]:
    """Cells a and z with equal sums of ranks: z better on the peak voltage, a on the area when its
    area is smaller (equal areas: a tie there, and z's peak makes its sum smaller)."""
    a = _summary("fidrail_clamp_a_lv", area=area_a)
    z = _summary("fidrail_clamp_z_lv", area=area_z, corner_values={"v_peak": {c: 0.5 for c in corners.CORNERS}})
    return a, z


@pytest.mark.boundary
@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("smaller", ["a", "z"])
def test_equal_sums_go_to_the_area_one_ulp_smaller(order, smaller):
    """Equal sums of ranks: the cell whose area is one ulp smaller ranks first, whichever its name and
    the order given. (Here z is better on the peak voltage and a one ulp smaller: equal sums.)"""
    area = 5000.0
    if smaller == "a":
        a, z = _equal_sums(math.nextafter(area, 0.0), area)
        rows = comparison.rank(_ordered((a, z), order), CLASSES["lv"])
        assert rows[0]["score"] == rows[1]["score"]
        assert [r["cell"] for r in rows] == [a["cell"], z["cell"]]
    else:
        # z smaller and better on the peak: its sum is the smaller, it ranks first on the sum itself
        a, z = _equal_sums(area, math.nextafter(area, 0.0))
        rows = comparison.rank(_ordered((a, z), order), CLASSES["lv"])
        assert rows[0]["score"] < rows[1]["score"] and [r["cell"] for r in rows] == [z["cell"], a["cell"]]


@pytest.mark.boundary
@pytest.mark.parametrize("order", ORDERS)
def test_eligibility_before_every_criterion(order):
    """A cell better on every criterion but failing one check at one gating corner ranks after an
    eligible cell worse on every criterion; the same failure at the informative corner (ff_hot) does not
    count."""
    best = {c: 0.5 for c in corners.CORNERS}
    strong = _summary("fidrail_clamp_a_lv", area=1.0, not_passing={"pulse": ["ss FAIL"]},
                      corner_values={"v_peak": best, "t_response": best,
                                     "t_safe_rise": {c: 1e-7 for c in corners.CORNERS},
                                     "v_fire_noise": {c: 1.9 for c in corners.CORNERS}})
    weak = _summary("fidrail_clamp_z_lv", area=9e9)
    rows = comparison.rank(_ordered((strong, weak), order), CLASSES["lv"])
    assert [(r["cell"], r["eligible"]) for r in rows] == [(weak["cell"], True), (strong["cell"], False)]
    assert rows[1]["score"] < rows[0]["score"]
    informative = dict(strong, not_passing={"pulse": ["ff_hot FAIL"]})
    rows = comparison.rank(_ordered((informative, weak), order), CLASSES["lv"])
    assert [r["cell"] for r in rows] == [strong["cell"], weak["cell"]] and rows[0]["eligible"]


@pytest.mark.boundary
@pytest.mark.parametrize("garble", ["no_summary", "no_area", "no_corner_figure", "no_mc_figures"])
def test_rank_of_a_summary_removed_or_garbled_is_an_error(garble):
    """No summary, or a summary without what a criterion reads: an error, never a ranking."""
    good = _summary("fidrail_clamp_b_lv")
    bad = _summary("fidrail_clamp_a_lv")
    if garble == "no_summary":
        given = []
    else:
        if garble == "no_area":
            del bad["area_um2"]
        elif garble == "no_corner_figure":
            del bad["corners"]["t_response"]
        else:
            del bad["mc"]["figures"]
        given = [good, bad]
    with pytest.raises((KeyError, StopIteration)):
        comparison.rank(given, CLASSES["lv"])


@pytest.mark.parametrize("order", ORDERS)
def test_verdict_names_the_first_ranked(order):
    """The recommended cell is the best ranked eligible one; the others are named after it."""
    better, worse = _better_and_worse("v_peak")
    rows = comparison.rank(_ordered((worse, better), order), CLASSES["lv"])
    text = comparison.verdict(rows, "lv")
    assert text.startswith(f"Use **{better['cell']}**"), text
    assert f"{worse['cell']} is also eligible" in text, text


@pytest.mark.parametrize("order", ORDERS)
def test_verdict_without_eligible_cell_names_fewest_failures(order):
    """No cell eligible: the best placed is the one with the fewest failing items, in both orders."""
    one = _summary("fidrail_clamp_z_lv", area=9e9, not_passing={"pulse": ["ss FAIL"]})
    two = _summary("fidrail_clamp_a_lv", area=1.0, not_passing={"pulse": ["ss FAIL"], "turnoff": ["tt FAIL"]})
    rows = comparison.rank(_ordered((two, one), order), CLASSES["lv"])
    text = comparison.verdict(rows, "lv")
    assert f"Best placed: **{one['cell']}**" in text, text


# ------------------------------------------------------------------ the datasheet's worst

@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("key", list(WORST_END))
def test_datasheet_worst_in_both_orders(key, order):
    """The sheet's worst (worst_text: what the "at a glance" column writes and the run it names)."""
    extra = {"vdd_nom": 1.2, "v_max": 2.0}
    lo, hi = _run(key, 1.3, "tt", **extra), _run(key, 1.6, "ss", **extra)
    text, r = datasheet.worst_text(_ordered((lo, hi), order), figures.BY_KEY[key], ["tt", "ss"])
    want = _expected(key, lo, hi)
    assert r is want and text == datasheet._value(figures.BY_KEY[key], want, want.figures[key]), (text, r.corner)


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("key", list(WORST_END))
def test_glance_worst_over_netlists_in_both_orders(key, order):
    """The glance table's row of each figure: its worst over our netlists (schematic, Magic R+C) at
    the sign-off corners, naming the netlist and corner it comes from; leakage per corner, each row
    its own corner's worst: every leakage corner is given its own value (increasing over the corners,
    then decreasing), so a row that took the worst over all corners, or another corner's, fails."""
    extra = {"vdd_nom": 1.2, "v_max": 2.0}
    f = figures.BY_KEY[key]
    lo_k, hi_k = _ordered(("schematic", "magic"), order)
    area = {"w": 80, "h": 180, "source": "x"}
    if f.check != "leakage":
        lo, hi = _run(key, 1.3, "tt", kind=lo_k, **extra), _run(key, 1.6, "tt", kind=hi_k, **extra)
        runs = {r.kind: [r] for r in (lo, hi)}
        md = datasheet.glance(runs, ["schematic", "magic"], ["tt", "ss"], area, None, None)
        (row,) = [ln for ln in md if ln.startswith(f"| {datasheet._name(f)}")]
        want = _expected(key, lo, hi)
        cells = [c.strip() for c in row.strip("|").split("|")]
        assert cells[2] == datasheet._value(f, want, want.figures[key]), row
        assert cells[3].startswith(f"{datasheet.netlist_label(want.kind)}, tt"), row
        return
    corners_ = list(figures.LEAKAGE_CORNERS)
    assert len(corners_) >= 3, corners_
    base = dict(zip(corners_, _ordered([1.3 * (i + 1) for i in range(len(corners_))], order)))
    pairs = {c: (_run(key, base[c], c, kind=lo_k, **extra), _run(key, base[c] * 1.1, c, kind=hi_k, **extra))
             for c in corners_}
    runs = {k: _ordered([p[j] for p in pairs.values()], order) for j, k in enumerate((lo_k, hi_k))}
    md = datasheet.glance(runs, ["schematic", "magic"], ["tt", "ss"], area, None, None)
    shown = set()
    for corner, (lo, hi) in pairs.items():
        (row,) = [ln for ln in md if ln.startswith(f"| {datasheet._name(f)}, {corner} (")]
        want = _expected(key, lo, hi)
        cells = [c.strip() for c in row.strip("|").split("|")]
        assert cells[2] == datasheet._value(f, want, want.figures[key]), (corner, row)
        assert cells[3].startswith(f"{datasheet.netlist_label(want.kind)}, {corner}"), (corner, row)
        shown.add(cells[2])
    assert len(shown) == len(corners_), shown        # every row its own value


# ------------------------------------------------------------------ the Liberty leakage per corner

CELL = "fidrail_clamp_rc_lv"


def _record(tmp_path, monkeypatch, per_kind: dict) -> None:
    lib = tmp_path / "library"
    (lib / CELL).mkdir(parents=True)
    data = {"cell": CELL, **{k: {c: {"i_leak": v} for c, v in per.items()} for k, per in per_kind.items()}}
    (lib / CELL / "leakage.json").write_text(json.dumps(data))
    monkeypatch.setattr(liberty, "LIBRARY", lib)


@pytest.mark.parametrize("order", ORDERS)
def test_liberty_leakage_per_corner_in_both_orders(tmp_path, monkeypatch, order):
    """Each Liberty corner states its own corner's leakage, never another corner's larger or smaller
    one: three unequal corners, increasing and decreasing."""
    vals = dict(zip(liberty.CORNERS, _ordered((1e-9, 2e-9, 3e-9), order)))
    _record(tmp_path, monkeypatch, {"magic": vals})
    vdd = CLASSES["lv"]["vdd_nom"]
    for corner, i in vals.items():
        w, src = liberty.simulated_leakage(CELL, "lv", corner)
        assert w == pytest.approx(i * vdd, rel=1e-12) and f"magic netlist, {corner}" in src, (corner, w)


@pytest.mark.parametrize("order", ORDERS)
def test_liberty_leakage_netlist_precedence_in_both_orders(tmp_path, monkeypatch, order):
    """Over the netlists the view states the first of LEAKAGE_KINDS that has the corner (the layout
    as extracted before the schematic), neither the larger nor the smaller: the same netlist whether
    its figure is above or below the others'."""
    lo, hi = _ordered((1e-9, 5e-9), order)
    assert liberty.LEAKAGE_KINDS[0] == "magic" and liberty.LEAKAGE_KINDS[-1] == "schematic"
    _record(tmp_path, monkeypatch, {"magic": {"tt": lo}, "schematic": {"tt": hi}})
    w, src = liberty.simulated_leakage(CELL, "lv", "tt")
    assert w == pytest.approx(lo * CLASSES["lv"]["vdd_nom"], rel=1e-12) and "magic netlist" in src


# ------------------------------------------------------------------ extraction probe, sizing peak

@pytest.mark.parametrize("far", ["t1", "t2", "t3"])
def test_probe_is_the_farthest_finger_in_both_orders(far):
    """The clamp-gate probe of an extracted netlist is the finger gate with the most resistance from
    the inverter's output (the last to turn on): each finger in turn the farthest."""
    klass = CLASSES["lv"]
    r = {"t1": 10.0, "t2": 10.0, "t3": 10.0}
    r[far] = 40.0
    lines = f"""X1 vdd.t1 g.t1 vss.t1 vss.t2 sg13_lv_nmos w=1u l=0.13u
X2 vss.t3 g.t2 vdd.t2 vss.t2 sg13_lv_nmos w=1u l=0.13u
X3 vdd.t3 g.t3 vss.t4 vss.t2 sg13_lv_nmos w=1u l=0.13u
X4 g.t0 a.t1 vdd.t4 vdd.t5 sg13_lv_pmos w=5u l=0.13u
X5 g.t0 a.t1 vss.t5 vss.t2 sg13_lv_nmos w=5u l=0.13u
R1 g.t0 g.t1 {r['t1']}
R2 g.t0 g.t2 {r['t2']}
R3 g.t0 g.t3 {r['t3']}""".splitlines()
    p = extracted.find_probes(lines, klass)
    assert p["gate_node"] == f"g.{far}" and p["gate_r_from_driver_ohm"] == 40.0, p


@pytest.mark.parametrize("variant", list(network.load()["variants"]))
def test_hbm_peak_is_the_closed_form_maximum(variant):
    """The central clamp's sizing reads the peak of the HBM current (eq. II.2C-D): the waveform's
    maximum equals the closed form's, I(t) = A exp(-a t) sinh(s t) peaking at t = atanh(s / a) / s."""
    net = network.load()
    v = network.variant(net, variant)
    a = net["R"] / (2 * v["L"])
    w0 = 1 / math.sqrt(v["L"] * net["C"])
    s = math.sqrt(a * a - w0 * w0)
    t_pk = math.atanh(s / a) / s
    i_pk = central_clamp.V_ESD * net["C"] * w0 * w0 / s * math.exp(-a * t_pk) * math.sinh(s * t_pk)
    t, i = central_clamp.hbm_current(variant)
    assert float(i.max()) == pytest.approx(i_pk, rel=1e-4) and float(i.min()) < 0.01 * i_pk


# ------------------------------------------------------------------ the comparison's tables

@pytest.mark.parametrize("order", ORDERS)
def test_comparison_tables_put_each_point_in_its_column(order):
    """The ranked table shows, per Monte Carlo figure, the point at its worst end under a header that
    names that point; the spread table shows min-side and max-side points in their own columns."""
    s = dict(_summary(), netlist="schematic CDL", mc=dict(montecarlo.summary(_mc_result(order)), samples_per_s={}))
    (row,) = comparison.rank([s], CLASSES["lv"])
    head, _, line = comparison.table([row], CLASSES["lv"])
    heads = [h.strip() for h in head.strip("|").split("|")]
    cells = [c.strip() for c in line.strip("|").split("|")]
    for key in montecarlo.FIGURES:
        if key not in corners.FIGURES:
            continue
        f = figures.BY_KEY[key]
        point = "MC 99 %" if WORST_END[key] is max else "MC 1 %"
        (i,) = [n for n, h in enumerate(heads) if h.startswith(f.label + " tt /")]
        assert point in heads[i], heads[i]
        want = comparison._u(9.91 if WORST_END[key] is max else 1.09, f.scale)
        assert cells[i].split(" / ")[1] == want, (key, cells[i])
    mc_rows = comparison.mc_table([row])
    assert mc_rows[0].split("|")[3:7] == [" median ", " 1 % ", " 99 % ", " max "], mc_rows[0]
    for key, line in zip(montecarlo.FIGURES, mc_rows[2:]):
        sc = figures.BY_KEY[key].scale
        got = [c.strip() for c in line.split("|")[4:7]]
        assert got == [comparison._u(v, sc, 4) for v in (1.09, 9.91, 10.0)], (key, line)


@pytest.mark.boundary
def test_rank_of_a_criterion_not_a_number_is_an_error():
    """A criterion value that is NaN cannot be ranked (it would compare false both ways and tie with
    the best): an error naming the cell, never a ranking."""
    with pytest.raises(kit.FidrailError, match="fidrail_clamp_a_lv"):
        comparison.criterion_ranks({"fidrail_clamp_a_lv": float("nan"), "fidrail_clamp_b_lv": 1.0})
    assert comparison.criterion_ranks({"fidrail_clamp_a_lv": 2.0, "fidrail_clamp_b_lv": 1.0}) == \
        {"fidrail_clamp_a_lv": 2, "fidrail_clamp_b_lv": 1}


# ------------------------------------------------------------------ a figure never reached at its worst end
# A finished run that never came to a figure holds it as None. For the response delay (no response),
# the powered on-time (still on at the bench's end) and the turn-off time (never off) that is the worst
# there is, beyond every value: the worst over runs, the study's worst corner, the comparison's worst
# column and its ranking all take it, written as what it is with the bench's length. For the on-time
# under HBM (still on: longer than the bench) and the smallest firing noise step (never fired up to
# v_max) a None lies at the figure's best end and is no worst. Stated here apart from the product's
# figure table (figures.Figure.never), so that a figure moved in or out of it there fails.
NEVER_IS_WORST = ("t_response", "on_time_powered", "t_off")
NONE_AT_THE_BEST_END = ("on_time_hbm", "v_fire_noise")
POSITIONS = ["none_first", "none_last"]


def _placed(finite: list, never, position: str) -> list:
    """The never-reached item first or last among the finite ones."""
    return [never, *finite] if position == "none_first" else [*finite, never]


def _judged(key: str, value, corner: str, verdict: str) -> benches.Result:
    """A run of figure `key` (as _run) with this verdict."""
    return dataclasses.replace(_run(key, value, corner), verdict=verdict)


def _bench_length(key: str, klass: dict, pulse_tstop: float) -> str:
    """The length of the figure's bench as a report writes it: the turn-off bench runs to the class's
    turn_off.t_stop, the HBM pulse to the transient length the study was given."""
    t = klass["turn_off"]["t_stop"] if figures.BY_KEY[key].check == "turnoff" else pulse_tstop
    return f"{t * 1e9:g} ns" if t < 1e-6 else f"{t * 1e6:g} µs"


@pytest.mark.boundary
def test_the_figures_a_none_makes_worst_are_the_stated_ones():
    stated = {f.key for f in figures.FIGURES if f.never is not None}
    assert stated == set(NEVER_IS_WORST), stated ^ set(NEVER_IS_WORST)
    # each of them at its highest end: never reached is beyond the highest value
    assert all(WORST_END[k] is max for k in NEVER_IS_WORST)


@pytest.mark.boundary
@pytest.mark.parametrize("position", POSITIONS)
@pytest.mark.parametrize("key", NEVER_IS_WORST)
def test_figure_worst_never_reached_in_both_orders(key, position):
    """figures.worst: a run that never came to the figure, first or last among runs with values (the
    higher of them far above the lower), is the worst: that run, value None."""
    never = _judged(key, None, "ff", "FAIL")
    runs = _placed([_run(key, 1.0, "tt"), _run(key, 9.0, "ss")], never, position)
    got_run, got = figures.worst(runs, key)
    assert got_run is never and got is None, (got_run.corner, got)
    assert figures.never_reached(key, never)
    # only the corners asked for: without the never-reached one, the highest value
    assert figures.worst(runs, key, ("tt", "ss"))[1] == 9.0


@pytest.mark.boundary
@pytest.mark.parametrize("position", POSITIONS)
@pytest.mark.parametrize("key", NONE_AT_THE_BEST_END)
def test_figure_none_at_the_best_end_keeps_its_meaning(key, position):
    """The on-time under HBM still on at the bench's end and the noise step that never fired are no
    worst: the worst is the least value, in both orders; no run with a value, no worst at all."""
    never = _run(key, None, "ff")
    runs = _placed([_run(key, 1.0, "tt"), _run(key, 2.0, "ss")], never, position)
    got_run, got = figures.worst(runs, key)
    assert (got_run.corner, got) == ("tt", 1.0)
    assert not figures.never_reached(key, never)
    assert figures.worst([never], key) is None


@pytest.mark.boundary
@pytest.mark.parametrize("position", POSITIONS)
@pytest.mark.parametrize("key", NEVER_IS_WORST)
def test_figure_none_of_a_run_in_error_is_no_finding(key, position):
    """A run in ERROR holds a figure it could not decide as None: that is no 'never reached' and no
    worst (the study refuses such a run: benches.unfinished); the worst is the others' highest."""
    undecided = _judged(key, None, "ff", "ERROR")
    runs = _placed([_run(key, 1.0, "tt"), _run(key, 2.0, "ss")], undecided, position)
    assert not figures.never_reached(key, undecided)
    assert figures.worst(runs, key)[1] == 2.0


@pytest.mark.boundary
@pytest.mark.parametrize("position", POSITIONS)
@pytest.mark.parametrize("key", NEVER_IS_WORST)
def test_study_worst_corner_never_reached_in_both_orders(key, position):
    """The study's worst corner (study.corners.worst, and the summary's worst entry): the corner where
    the figure was never reached, value None, the entry saying what was found with the bench's length;
    that corner's own value is None (study.corners.figure)."""
    klass = CLASSES["lv"]
    never = _judged(key, None, "ff", "FAIL")
    runs = _placed([_run(key, 1.0, "tt"), _run(key, 3.0, "ss")], never, position)
    assert corners.worst(runs, key) == ("ff", None)
    assert corners.figure(runs, "ff", key) is None and corners.figure(runs, "ss", key) == 3.0
    entry = corners.worst_entry(runs, key, corners.CORNERS, klass, 3e-6)
    assert entry["corner"] == "ff" and entry["value"] is None, entry
    assert entry["never"].endswith(f"the {_bench_length(key, klass, 3e-6)} bench"), entry
    # the corners asked for without it: the highest value, nothing never reached
    assert corners.worst_entry(runs, key, ("tt", "ss"), klass) == {"corner": "ss", "value": 3.0}


@pytest.mark.boundary
@pytest.mark.parametrize("position", POSITIONS)
@pytest.mark.parametrize("key", NONE_AT_THE_BEST_END)
def test_study_worst_corner_none_at_the_best_end_keeps_its_meaning(key, position):
    runs = _placed([_run(key, 1.0, "tt"), _run(key, 3.0, "ss")], _run(key, None, "ff"), position)
    assert corners.worst(runs, key) == ("tt", 1.0)
    assert corners.worst_entry(runs, key, corners.CORNERS, CLASSES["lv"]) == {"corner": "tt", "value": 1.0}


def _summary_never(key: str, position: str, cell: str = "fidrail_clamp_a_lv", where: str = "ss",
                   others: float = 1.0, worst_value: float = 9.0) -> dict:
    """A summary whose figure `key` is None at corner `where`, `worst_value` at tt and `others` at the
    rest, the None corner first or last in the summary's corner order (every figure's order the same)."""
    per = {c: others for c in corners.CORNERS}
    per["tt"] = worst_value
    per[where] = None
    s = _summary(cell, corner_values={key: per})
    order = [c for c in corners.CORNERS if c != where]
    order = [where, *order] if position == "none_first" else [*order, where]
    s["corners"] = {k: {c: v[c] for c in order} for k, v in s["corners"].items()}
    return s


@pytest.mark.boundary
@pytest.mark.parametrize("position", POSITIONS)
@pytest.mark.parametrize("key", NEVER_IS_WORST)
def test_comparison_worst_never_reached_in_both_orders(key, position):
    """The comparison's worst gating corner and its worst column: the gating corner where the figure
    was never reached, first or last in the summary's order, written as what was found, with the
    bench's length and the corner; at the informative corner (ff_hot) it does not count."""
    klass = CLASSES["lv"]
    s = dict(_summary_never(key, position), corner_pulse_tstop_s=4e-6)
    assert comparison._worst(s, key) == ("ss", None)
    text = comparison._wc(s, key, klass)
    bench = f"the {_bench_length(key, klass, 4e-6)} bench"
    assert text == figures.BY_KEY[key].never.format(bench=bench) + " (ss)", text
    # in the table, in the figure's column
    (row,) = comparison.rank([dict(s, netlist="schematic CDL")], klass)
    head, _, line = comparison.table([row], klass)
    heads = [h.strip() for h in head.strip("|").split("|")]
    cells = [c.strip() for c in line.strip("|").split("|")]
    (i,) = [n for n, h in enumerate(heads) if h.startswith(figures.BY_KEY[key].label + " ")]
    assert cells[i].endswith(text), cells[i]
    informative = _summary_never(key, position, where="ff_hot")
    assert comparison._worst(informative, key) == ("tt", 9.0)


@pytest.mark.boundary
@pytest.mark.parametrize("position", POSITIONS)
@pytest.mark.parametrize("key", NONE_AT_THE_BEST_END)
def test_comparison_worst_none_at_the_best_end_keeps_its_meaning(key, position):
    """A None at a gating corner of the on-time under HBM or of the smallest firing noise step is no
    worst: the least value is, in both orders."""
    s = _summary_never(key, position, others=2.0, worst_value=0.5)
    assert comparison._worst(s, key) == ("tt", 0.5)
    assert comparison._wc(s, key, CLASSES["lv"]).endswith("(tt)")


@pytest.mark.boundary
@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("position", POSITIONS)
def test_rank_delay_never_reached_is_last_in_both_orders(position, order):
    """A cell that did not respond within the bench at one gating corner ranks last on the response
    delay, behind cells with the slowest finite delays, however fast it is elsewhere; with every
    other criterion equal it ranks last, whatever the order given and the None's place."""
    fast = _summary("fidrail_clamp_a_lv", corner_values={"t_response": {c: 2.0 for c in corners.CORNERS}})
    slow = _summary("fidrail_clamp_b_lv", corner_values={"t_response": {c: 5.0 for c in corners.CORNERS}})
    never = _summary_never("t_response", position, cell="fidrail_clamp_z_lv", others=0.1, worst_value=0.1)
    assert comparison.criteria(never)["delay"] == np.inf
    crit = {s["cell"]: comparison.criteria(s)["delay"] for s in (fast, slow, never)}
    assert comparison.criterion_ranks(crit) == {fast["cell"]: 1, slow["cell"]: 2, never["cell"]: 3}
    given = [fast, slow, never] if order == "low_first" else [never, slow, fast]
    rows = comparison.rank(given, CLASSES["lv"])
    assert [r["cell"] for r in rows] == [fast["cell"], slow["cell"], never["cell"]], \
        [(r["cell"], r["score"]) for r in rows]


@pytest.mark.boundary
@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("position", POSITIONS)
def test_rank_noise_never_fired_at_one_corner_keeps_its_meaning(position, order):
    """The noise step that never fired at one gating corner is no worst: the cell ranks on its least
    firing step at the other corners, before a cell that fires lower and behind one that fires higher."""
    low = _summary("fidrail_clamp_a_lv", corner_values={"v_fire_noise": {c: 1.4 for c in corners.CORNERS}})
    high = _summary("fidrail_clamp_b_lv", corner_values={"v_fire_noise": {c: 1.9 for c in corners.CORNERS}})
    mid = _summary_never("v_fire_noise", position, cell="fidrail_clamp_z_lv", others=1.8, worst_value=1.6)
    assert comparison.criteria(mid)["noise"] == -1.6
    given = [low, high, mid] if order == "low_first" else [mid, high, low]
    assert [r["cell"] for r in comparison.rank(given, CLASSES["lv"])] == [high["cell"], mid["cell"], low["cell"]]

"""The bench verdicts at their edges (fidrail.simulation.judge): checks 1-4 with each limit just
inside, exactly on it and just past, on each side it has, once per term of a verdict and once per
voltage class; one item (an HBM tester variant, a corner) past its limit while every other passes;
a deck output with one result removed or garbled, and a deck whose runs did not all finish. Plus
the JS-001 window of the tester network and the convergence tolerance of the figures.

No ngspice: the decks' output is written here, line by line as the decks echo it (`FIDRAIL name =
value`). The limits are read from where the product reads them (voltage_classes.yaml through
simulation.cells.load_classes, figures.py, hbm_network.yaml); none is copied here.
"""
from __future__ import annotations

import math
from types import SimpleNamespace

import pytest

from fidrail.simulation import benches, figures, judge, network
from fidrail.simulation.cells import load_classes
from fidrail.study import corners

pytestmark = pytest.mark.boundary

CLASSES = load_classes()
NET = network.load()
IN, PAST = 1 - 1e-3, 1 + 1e-3           # just inside / just past a limit, relative


def job(check: str, variant: str | None = None, deck=None):
    return SimpleNamespace(check=check, variant=variant, deck=deck)


def good(check: str, klass: dict) -> dict:
    """The deck results of a run that passes with room on every term: each test moves one of them."""
    if check == "pulse":
        return dict(vpk=0.5 * klass["v_max"], vpk_at=1.5e-8, ipk=klass["i_stress"], iclpk=0.9 * klass["i_stress"],
                    gpk=1.0, vto=0.4, gend=0.0, tabove=1e-6, t50=4e-9, tdet=1.1e-9, tresp=1.2e-9, ton=1.05e-9,
                    toff=2.05e-6, vroff=0.3, runs=1)
    if check == "turnoff":
        return dict(ipk=1.0, iclpk=0.5, gpk=1.0, vto=0.4, gend=0.0, tabove=1e-6, ton=figures.TURNOFF_T0 + 1e-9,
                    toff=figures.TURNOFF_T0 + 0.5 * klass["turn_off"]["t_off_max"],
                    iend=0.01 * klass["turn_off"]["i_off"], ipend=1e-9, runs=1)
    if check == "staysoff":
        return dict(iramp=0.01 * figures.I_FIRE, pramp=1e-4, gramp=0.05, ipre=1e-9, gnoise=0.5 * klass["v_th"],
                    inoise=0.01 * figures.I_FIRE, pnoise=1e-3, iend=1e-9, runs=1)
    if check == "leakage":
        return dict(ileak=0.01 * klass["i_leak_max"], icl=0.005 * klass["i_leak_max"], vg=0.0, vrc=klass["vdd_nom"])
    raise AssertionError(check)


def verdict(check, res, klass, variant=None, deck=None):
    return judge.judge(job(check, variant, deck), res, klass, NET)


def output(res: dict) -> str:
    """What a deck prints for these results (the lines judge_output parses)."""
    return "".join(f"FIDRAIL {k} = {v!r}\n" for k, v in res.items())


def exactly(x0: float, target: float) -> float:
    """The float t nearest x0 + target for which (t - x0) == target exactly (the judge subtracts x0)."""
    t = x0 + target
    for _ in range(8):
        d = t - x0
        if d == target:
            return t
        t = math.nextafter(t, math.inf if d < target else -math.inf)
    raise AssertionError("no exact float")


# ---------------------------------------------------------------- check 1: peak rail voltage

@pytest.mark.parametrize("vclass", sorted(CLASSES))
@pytest.mark.parametrize("variant", [*figures.STRESS_VARIANTS, figures.HBM_2KV])
@pytest.mark.parametrize("factor, expect", [(IN, "PASS"), (1.0, "PASS"), (PAST, "FAIL")])
def test_check1_v_max_edge(vclass, variant, factor, expect):
    """The peak rail voltage may reach v_max and not pass it, for every tester variant (the 2 kV
    run too)."""
    k = CLASSES[vclass]
    res = dict(good("pulse", k), vpk=factor * k["v_max"])
    v, fig, why = verdict("pulse", res, k, variant)
    assert v == expect, why
    if expect == "FAIL":
        assert why == [f"peak rail voltage {res['vpk']:.3f} V > v_max {k['v_max']} V"]


def test_check1_no_response_is_a_term():
    """The clamp current that never reaches half the pin current fails check 1 on its own."""
    k = CLASSES["lv"]
    v, fig, why = verdict("pulse", dict(good("pulse", k), tresp=-1), k, "typical")
    assert v == "FAIL" and fig["t_response"] is None and len(why) == 1 and "never reached" in why[0]


def largest_step_at(t: float) -> float:
    """The largest time step of the pulse bench at time `t` (the product's settings, figures.STEPS, at
    full scale): inside the breakpoint window from the relay's closure the breakpoint spacing, else
    the bench's tmax."""
    t0 = NET["relay"]["t_close"]
    inside = t0 <= t <= t0 + figures.STEPS["pulse"]["brk_window"]
    return figures.STEPS["pulse"]["brk_step" if inside else "tmax"]


@pytest.mark.parametrize("where, tdet", [("breakpoint_window", 1.1e-9), ("after_it", 20e-9)])
@pytest.mark.parametrize("before, expect", [(0.0, "PASS"), (IN, "PASS"), (PAST, "ERROR"), (2.0, "ERROR")],
                         ids=["at_detection", "inside_its_step", "one_step_past", "two_steps"])
def test_check1_response_before_detection(where, tdet, before, expect):
    """The deck's response search starts at the detection: tresp is tdet itself, or interpolated
    within the time step that holds tdet (a response within the detection's step: a delay of 0), never
    a whole step before it. A tresp that far before tdet contradicts the deck: the response delay is
    undecided, an ERROR, never a delay of 0. Here tresp = tdet - `before` x the bench's largest step at
    tdet (the breakpoint spacing near the relay's closure, tmax later)."""
    k = CLASSES["lv"]
    res = dict(good("pulse", k), tdet=tdet, tresp=tdet - before * largest_step_at(tdet))
    v, fig, why = verdict("pulse", res, k, "typical")
    assert v == expect, (v, why)
    if expect == "PASS":
        assert why == [] and fig["t_response"] == 0.0, (fig, why)
    else:
        assert "t_response" not in fig and len(why) == 1 and why[0].startswith("response delay undecided"), why
        assert f"tdet = {tdet:g}" in why[0], why


# ---------------------------------------------------------------- check 2: turn-off

@pytest.mark.parametrize("vclass", sorted(CLASSES))
@pytest.mark.parametrize("factor, expect", [(IN, "PASS"), (1.0, "FAIL"), (PAST, "FAIL")])
def test_check2_still_on_edge(vclass, factor, expect):
    """Term 'still on at the end': the clamp current at the bench's end must be below i_off (at
    i_off it is still on)."""
    k = CLASSES[vclass]
    res = dict(good("turnoff", k), iend=factor * k["turn_off"]["i_off"])
    v, fig, why = verdict("turnoff", res, k)
    assert v == expect, why
    if expect == "FAIL":
        assert fig["t_off"] is None and len(why) == 1 and "still >=" in why[0]


@pytest.mark.parametrize("vclass", sorted(CLASSES))
@pytest.mark.parametrize("factor, expect", [(IN, "PASS"), (1.0, "PASS"), (PAST, "FAIL")])
def test_check2_too_slow_edge(vclass, factor, expect):
    """Term 'too slow': the turn-off time may reach t_off_max and not pass it."""
    k = CLASSES[vclass]
    lim = k["turn_off"]["t_off_max"]
    res = dict(good("turnoff", k), toff=exactly(figures.TURNOFF_T0, factor * lim))
    v, fig, why = verdict("turnoff", res, k)
    assert fig["t_off"] == factor * lim
    assert v == expect, why
    if expect == "FAIL":
        assert len(why) == 1 and "turn-off time" in why[0]


# ---------------------------------------------------------------- check 3: stays off

STAYSOFF_TERMS = {
    # term: (result key, limit of a class, the limit itself passes?, words of its reason)
    "ramp current": ("iramp", lambda k: figures.I_FIRE, True, "power-up ramp"),
    "noise gate": ("gnoise", lambda k: k["v_th"], False, "clamp gate reached"),
    "noise current": ("inoise", lambda k: figures.I_FIRE, True, "on the noise step"),
}


@pytest.mark.parametrize("vclass", sorted(CLASSES))
@pytest.mark.parametrize("term", STAYSOFF_TERMS)
@pytest.mark.parametrize("where", ["inside", "at", "past"])
def test_check3_term_alone(vclass, term, where):
    """Each of the three terms of check 3 just inside, on and just past its limit while the other two
    pass with room: the verdict follows that term alone and the reason names it."""
    k = CLASSES[vclass]
    key, limit, at_passes, words = STAYSOFF_TERMS[term]
    factor = {"inside": IN, "at": 1.0, "past": PAST}[where]
    res = dict(good("staysoff", k), **{key: factor * limit(k)})
    v, _, why = verdict("staysoff", res, k)
    expect = "PASS" if where == "inside" or (where == "at" and at_passes) else "FAIL"
    assert v == expect, why
    assert (len(why) == 1 and words in why[0]) if expect == "FAIL" else why == []


# ---------------------------------------------------------------- check 4: leakage, both sides

@pytest.mark.parametrize("vclass", sorted(CLASSES))
@pytest.mark.parametrize("sign, words", [(1, "uA >"), (-1, "out of the rail")])
@pytest.mark.parametrize("factor, expect", [(IN, "PASS"), (1.0, "PASS"), (PAST, "FAIL")])
def test_check4_leakage_edge(vclass, sign, words, factor, expect):
    """The DC current into the rail stays within ±i_leak_max: sinking more fails, and so does
    sourcing more out of the rail (a cell that drives its rail is no standby load)."""
    k = CLASSES[vclass]
    res = dict(good("leakage", k), ileak=sign * factor * k["i_leak_max"])
    v, _, why = verdict("leakage", res, k)
    assert v == expect, why
    assert (len(why) == 1 and words in why[0]) if expect == "FAIL" else why == []


# ---------------------------------------------------------------- one item past, every other passing

def result(corner, check, variant, v) -> benches.Result:
    return benches.Result(cell="fidrail_t_lv", kind="case", klass="lv", netlist="", corner=corner, temp=25.0,
                          check=check, variant=variant, verdict=v)


@pytest.mark.parametrize("bad_corner", ["tt", "ss", "ff"])
@pytest.mark.parametrize("bad_variant", figures.STRESS_VARIANTS)
def test_check1_one_variant_at_one_corner_fails_alone(bad_corner, bad_variant):
    """Three tester variants at three corners, judged from their deck results: one variant at one
    corner just past v_max, every other just inside. Only that corner's check 1 fails, and the
    failing run is that variant's."""
    k = CLASSES["lv"]
    rs = []
    for c in ("tt", "ss", "ff"):
        for var in figures.STRESS_VARIANTS:
            f = PAST if (c, var) == (bad_corner, bad_variant) else IN
            v, _, why = verdict("pulse", dict(good("pulse", k), vpk=f * k["v_max"]), k, var)
            rs.append(result(c, "pulse", var, v))
    assert corners.verdicts(rs) == {"pulse": [f"{bad_corner} FAIL"]}
    assert [(r.corner, r.variant) for r in rs if r.verdict != "PASS"] == [(bad_corner, bad_variant)]


@pytest.mark.parametrize("check", ["turnoff", "staysoff", "leakage"])
@pytest.mark.parametrize("bad_corner", ["tt", "ss", "ff", "ff_hot"])
def test_one_corner_fails_alone(check, bad_corner):
    """Checks 2-4 over the four corners: one corner just past (still on at the end; ramp current;
    leakage), the others just inside: only that corner is named."""
    k = CLASSES["hv"]
    key, lim = {"turnoff": ("iend", k["turn_off"]["i_off"]), "staysoff": ("iramp", figures.I_FIRE),
                "leakage": ("ileak", k["i_leak_max"])}[check]
    rs = []
    for c in ("tt", "ss", "ff", "ff_hot"):
        v, _, _ = verdict(check, dict(good(check, k), **{key: (PAST if c == bad_corner else IN) * lim}), k)
        rs.append(result(c, check, None, v))
    assert corners.verdicts(rs) == {check: [f"{bad_corner} FAIL"]}


def test_error_outranks_fail_in_a_corner():
    """Within one corner an ERROR run is not hidden by a FAIL one, in either order."""
    for order in (["FAIL", "ERROR"], ["ERROR", "FAIL"]):
        rs = [result("tt", "pulse", var, v) for var, v in zip(("typical", "slow"), order)]
        assert benches.check_verdicts(rs) == {("tt", "pulse"): "ERROR"}


# ---------------------------------------------------------------- a result removed or garbled

# some results of each bench; all of them, and only those, with the decks' own output: tests/test_undecided.py
NEEDED = {"pulse": ("vpk", "ipk", "iclpk", "gpk", "vto", "gend", "tabove", "runs"),
          "turnoff": ("ipk", "iclpk", "iend", "vto", "gend", "tabove", "runs"),
          "staysoff": ("iramp", "pramp", "gramp", "gnoise", "inoise", "pnoise", "ipre", "iend", "runs"),
          "leakage": ("ileak", "icl")}


@pytest.mark.parametrize("check, key", [(c, k) for c, ks in NEEDED.items() for k in ks])
def test_result_removed_is_an_error(check, key):
    k = CLASSES["lv"]
    res = good(check, k)
    assert judge.judge_output(job(check, "typical"), output(res), "", k, NET)[0] == "PASS"
    del res[key]
    v, _, why = judge.judge_output(job(check, "typical"), output(res), "", k, NET)
    assert v == "ERROR" and key in why[0], why


@pytest.mark.parametrize("check", sorted(NEEDED))
@pytest.mark.parametrize("garble", ["1.2.3", "nan", "", "$&vpk", "1e400"])
def test_result_garbled_is_an_error(check, garble):
    """One result line that holds no finite number: the run is an ERROR, never judged on the rest."""
    k = CLASSES["lv"]
    text = output(good(check, k))
    first = text.splitlines()[0]
    bad = text.replace(first, first.split("=")[0] + "= " + garble, 1)
    v, _, why = judge.judge_output(job(check, "typical"), bad, "", k, NET)
    assert v == "ERROR" and any("hold no number" in w for w in why), why


# ---------------------------------------------------------------- runs that did not all finish

def bisection_deck(tmp_path, check: str, steps: int):
    deck = tmp_path / f"{check}.cir"
    deck.write_text(f"* {check}\n.control\nset fidrail_lo = 1e-09\nset fidrail_hi = 0.001\n"
                    f"repeat {steps}\nend\n.endc\n.end\n")
    return deck


@pytest.mark.parametrize("check, fired", [("ramplimit", None), ("noiselimit", 1), ("noiselimit", 0),
                                          ("rampcost", None), ("pulse", None), ("turnoff", None),
                                          ("staysoff", None)])
@pytest.mark.parametrize("missing", [0, 1, -1])
def test_runs_must_all_finish(tmp_path, check, fired, missing):
    """Every transient bench wants all its planned runs finished: one short (a run stopped early) or
    one more than planned is an ERROR."""
    k = CLASSES["lv"]
    deck = bisection_deck(tmp_path, check, 7)
    res = good(check, k) if check in NEEDED else {}
    if check == "ramplimit":
        res.update(tlo=1e-8, thi=2e-8, icl_safe=1e-4, pin_safe=2e-3)
    elif check == "noiselimit":
        res.update(vlo=1.5, vhi=1.6, fired=fired)
    elif check == "rampcost":
        for i in range(len(figures.RAMP_COST_RISES)):
            res.update({f"iclpk{i}": 1e-4, f"q{i}": 1e-12})
    planned = {"ramplimit": 7, "noiselimit": 1 + 7 * bool(fired), "rampcost": len(figures.RAMP_COST_RISES)}
    res["runs"] = planned.get(check, 1) - missing
    v, _, why = verdict(check, res, k, "typical", deck)
    if missing == 0:
        assert v == "PASS", why
    else:
        assert v == "ERROR" and "did not reach their stop time" in why[0], why


# ---------------------------------------------------------------- the JS-001 window of the tester

WINDOW = NET["js001_short_2kV"]


def inside_window() -> dict:
    return {k: (WINDOW[k][0] + WINDOW[k][1]) / 2 for k in ("rise", "decay", "peak")}


@pytest.mark.parametrize("key", ["rise", "decay", "peak"])
@pytest.mark.parametrize("end, factor, ok", [(0, 1.0, True), (0, IN, False), (0, PAST, True),
                                             (1, 1.0, True), (1, PAST, False), (1, IN, True)])
def test_js001_window_edges(key, end, factor, ok):
    """Each of rise, decay and peak at each end of its window (the ends belong to it), just outside
    and just inside, while the two others sit in the middle: only that one is named."""
    fig = dict(inside_window(), **{key: WINDOW[key][end] * factor})
    bad = network.js001_violations(fig, NET)
    assert bad == [] if ok else (len(bad) == 1 and bad[0].startswith(key)), bad


def test_js001_window_without_a_term_cannot_pass():
    fig = inside_window()
    del fig["decay"]
    with pytest.raises(KeyError):
        network.js001_violations(fig, NET)


# ---------------------------------------------------------------- convergence tolerance

TOL = figures.CONVERGENCE_TOL


@pytest.mark.parametrize("order", ["full first", "half first"])
@pytest.mark.parametrize("change, ok", [(TOL * IN, True), (TOL, False), (TOL * PAST, False)])
def test_convergence_tolerance_edge(order, change, ok):
    """A figure that moves by just under CONVERGENCE_TOL of the larger value has converged; by the
    tolerance or more it has not, whichever of the two runs is the larger."""
    a, b = 1.0, 1.0 - change
    pair = (a, b) if order == "full first" else (b, a)
    assert math.isclose(figures.step_change("v_peak", *pair), change, rel_tol=1e-12)
    assert figures.converged("v_peak", [pair]) is ok


@pytest.mark.parametrize("bad", range(3))
def test_convergence_one_pair_alone(bad):
    """Three corners converged, one of them moves just past: not converged."""
    pairs = [(1.0, 1.0 - TOL * (PAST if i == bad else IN)) for i in range(3)]
    assert not figures.converged("v_peak", pairs)
    assert figures.converged("v_peak", [(1.0, 1.0 - TOL * IN)] * 3)


@pytest.mark.parametrize("moved, ok", [(IN, True), (1.0, False), (PAST, False)])
def test_convergence_floor_edge(moved, ok):
    """t_response: a move of its floor counts as the tolerance (not converged), just under it as
    converged, however small the figure."""
    floor = figures.CONVERGENCE_FLOOR["t_response"]
    assert figures.converged("t_response", [(1e-13, 1e-13 + moved * floor)]) is ok


def test_convergence_figure_lost_on_one_side():
    assert not figures.converged("v_fire_noise", [(1.5, None)])
    assert not figures.converged("v_fire_noise", [(None, 1.5)])
    assert figures.converged("v_fire_noise", [(None, None)])

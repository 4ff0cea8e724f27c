"""What the clamp figures measure (fidrail.simulation.figures): their accuracy, that they measure the
clamp and not the tester on the schematic netlists, and the figure module's own rules.

- Convergence: every transient figure of the hardest cell of each class moves by less than
  figures.CONVERGENCE_TOL (or its stated floor) when every time-step setting of figures.STEPS is
  halved, at tt and ss. Hardest = whose figures moved most before the step settings were fixed (the
  eight cells at tt and ss): fidrail_clamp_mrc_lv and _mrc_hv (peak clamp current of the 100 ns
  power-up off by up to 3x, overshoot on the noise step). fidrail_clamp_central_lv adds its HBM pulse:
  its gate grazes the threshold on the tester's ringing, which made the on-time jump with the step.
- The clamp, not the tester: the response delay is the clamp's (< 1 ns) while the tester's rise is
  several ns; the timed-shutoff cell's powered on-time is not its HBM on-time; the fastest safe rise
  is judged on the clamp current, not on the pin current.
Runs ngspice (schematic netlists, decks in build/sim/<cell>/schematic/, shared with test_benches):
about 100 s on 2 cores when nothing is cached.
"""
from __future__ import annotations

import re

import pytest

from fidrail.cells import registry
from fidrail.unmet import Failure
from fidrail.simulation import benches, cells, figures

# The pin-current bound of a safe power-up under the definitions before fidrail/simulation/figures.py:
# the pin current of a clamp that does not fire is its capacitances' C dV/dt and exceeds it on any fast
# ramp (voltage_classes.yaml, ramp).
OLD_PIN_BOUND = 10e-6
TRANSIENT = [c for c in benches.CHECKS + benches.STUDY_CHECKS if c != "leakage"]
SCALES = (1.0, 0.5)
CONV_CORNERS = ["tt", "ss"]
CONV = {"fidrail_clamp_mrc_lv": TRANSIENT, "fidrail_clamp_mrc_hv": TRANSIENT,
        "fidrail_clamp_central_lv": ["pulse"]}
TSO = {"lv": "fidrail_clamp_tso_lv", "hv": "fidrail_clamp_tso_hv"}
CLASSES = ("lv", "hv")
COST_KEYS = [k for tr in figures.RAMP_COST_RISES for k in figures.cost_keys(tr)]


def figure_keys(checks) -> list[str]:
    """The reported transient figures of these checks: the figure table's and the rampcost's."""
    keys = [f.key for f in figures.FIGURES if f.check in checks]
    return keys + (COST_KEYS if "rampcost" in checks else [])


def class_cells(klass: str) -> list[str]:
    return [n for n, c in registry.CELLS.items() if c.vclass == klass]


@pytest.fixture(scope="module")
def runs() -> list[tuple[str, float, benches.Result]]:
    """(cell, step scale, result) of every run this module reads, in one pool: the convergence runs,
    the HBM pulse of every cell at tt and the turn-off of the timed-shutoff cells at tt."""
    plan = []
    for cell, checks in CONV.items():
        spec = cells.spec(cell, None, "schematic")
        plan += [(cell, sc, j) for sc in SCALES
                 for j in benches.prepare(spec, CONV_CORNERS, checks, step_scale=sc)]
    for cell in registry.CELLS:
        spec = cells.spec(cell, None, "schematic")
        stress = list(figures.STRESS_VARIANTS)
        plan += [(cell, 1.0, j) for j in benches.prepare(spec, ["tt"], ["pulse"], variants=stress)]
    for cell in TSO.values():
        plan += [(cell, 1.0, j) for j in benches.prepare(cells.spec(cell, None, "schematic"), ["tt"], ["turnoff"])]
    unique = {str(j.deck): (cell, sc, j) for cell, sc, j in plan}
    results = benches.run_all([j for _, _, j in unique.values()])
    # a run that did not finish fails the tests that read it (finished), not the whole module
    return [(cell, sc, r) for (cell, sc, _), r in zip(unique.values(), results)]


def pick(runs, cell: str, scale: float = 1.0, corner: str | None = None, check: str | None = None):
    return [r for c, sc, r in runs if c == cell and sc == scale
            and (corner is None or r.corner == corner) and (check is None or r.check == check)]


def finished(*rs: benches.Result) -> None:
    """Every run a test reads finished: one in ERROR (ngspice failed, or printed an error) has no
    figures to judge, whatever it echoed before it stopped."""
    for r in rs:
        assert r.verdict != "ERROR", f"{r.cell} {r.corner} {r.label} did not finish: {'; '.join(r.reasons)}"


def reporting(rs: list[benches.Result], key: str) -> list[benches.Result]:
    """The runs that report figure `key`: its bench's, with its HBM variants (figures.taken_over); the
    ramp-cost figures, the rampcost bench's."""
    if key in figures.BY_KEY:
        return figures.taken_over(rs, key)
    return [r for r in rs if r.check == "rampcost"]


# ---------------------------------------------------------------- convergence (ngspice)

@pytest.mark.parametrize("cell, key", [(c, k) for c, checks in CONV.items() for k in figure_keys(checks)])
def test_converges(runs, cell, key, unmet_pin):
    """Every run reporting `key` moves by less than the tolerance at half the time step. Its failures
    as unmet.yaml pins them: a run that did not finish, at either step, as term "error" (ERROR:
    nothing to judge); a move at or past the tolerance as term `key` with the move (FAIL)."""
    half = {(r.corner, r.check, r.variant): r for r in pick(runs, cell, 0.5)}
    pairs = [(r, half[(r.corner, r.check, r.variant)]) for r in reporting(pick(runs, cell), key)]
    assert pairs, f"no run of {cell} reports {key}"
    lines, found, moves = [], [], []
    for full, halved in pairs:
        run = f"{full.corner} {full.label}"
        if full.verdict == "ERROR" or halved.verdict == "ERROR":
            found.append(Failure(run, "error", "ERROR"))
            lines.append(f"{run}: did not finish: {'; '.join(full.reasons + halved.reasons)}")
            continue
        a, b = full.figures[key], halved.figures.get(key)
        change = figures.step_change(key, a, b)
        moves.append((a, b))
        lines.append(f"{run}: {a!r} -> {b!r} ({change:.2%})")
        if change >= figures.CONVERGENCE_TOL:
            found.append(Failure(run, key, "FAIL", change))
    # the product's verdict over the finished pairs agrees with the moves found here
    assert figures.converged(key, moves) == (not [f for f in found if f.kind == "FAIL"]), lines
    unmet_pin(found, f"{cell} {key} at half the time step (tolerance {figures.CONVERGENCE_TOL:.0%}):\n"
              + "\n".join(lines))


# ------------------------------------------- the figures measure the clamp, not the tester (ngspice)

@pytest.mark.parametrize("klass", CLASSES)
def test_response_delay_is_the_clamps(runs, klass):
    """The response delay no longer equals the tester's rise: below 1 ns on every cell of the class,
    where the tester takes several ns to reach half the stress current."""
    for cell in class_cells(klass):
        rs = [r for r in pick(runs, cell, corner="tt", check="pulse") if r.variant in figures.STRESS_VARIANTS]
        assert len(rs) == len(figures.STRESS_VARIANTS), cell
        finished(*rs)
        for r in rs:
            f = r.figures
            assert f["t_response"] is not None and f["t_response"] < 1e-9, f"{cell} {r.label}: {f['t_response']}"
            assert f["t_tester_rise"] > 3e-9, f"{cell} {r.label}: tester's rise {f['t_tester_rise']}"


@pytest.mark.parametrize("klass", CLASSES)
def test_tso_powered_on_time_is_not_the_hbm_one(runs, klass):
    """The timed-shutoff cell holds its gate for its timer when powered; under HBM the rail decays
    first. The two on-times differ by more than 10 %."""
    cell = TSO[klass]
    (off,) = pick(runs, cell, corner="tt", check="turnoff")
    pulses = [r for r in pick(runs, cell, corner="tt", check="pulse") if r.variant in figures.STRESS_VARIANTS]
    finished(off, *pulses)
    powered = off.figures["on_time_powered"]
    hbm = [r.figures["on_time_hbm"] for r in pulses]
    assert powered and len(hbm) == len(figures.STRESS_VARIANTS) and all(hbm), (powered, hbm)
    for h in hbm:
        assert abs(powered - h) > 0.1 * max(powered, h), f"{cell}: powered {powered:.3g} s, HBM {h:.3g} s"


@pytest.mark.parametrize("klass", CLASSES)
def test_safe_rise_judged_on_clamp_current(runs, klass):
    """At the fastest safe rise the pin current (mostly C dV/dt) is far above the old 10 uA pin
    bound, and the rise is still safe: the clamp current stays at or below I_FIRE."""
    cell = next(c for c in CONV if registry.CELLS[c].vclass == klass and "ramplimit" in CONV[c])
    (r,) = pick(runs, cell, corner="tt", check="ramplimit")
    finished(r)
    f = r.figures
    assert not f["below_bracket"] and not f["above_bracket"], f
    assert f["i_pin_safe"] > OLD_PIN_BOUND, f
    assert 0 <= f["i_clamp_safe"] <= figures.I_FIRE, f


def test_ramplimit_fires_on_clamp_current_only():
    """The ramp-limit deck's one firing test reads imax, the peak of icl, which sums the clamp
    fingers' PSP drain currents and nothing else (rendered deck, no ngspice)."""
    spec = cells.spec("fidrail_clamp_tso_lv", None, "schematic")
    (job,) = benches.prepare(spec, ["tt"], ["ramplimit"])
    text = job.deck.read_text()
    # the other `if` counts the runs that reached their stop time (templates/_runs.cir.j2)
    assert re.findall(r"^if (.+)$", text, re.M) == ["fidrail_tend >= $fidrail_ts * 0.999999",
                                                   f"imax > {figures.I_FIRE}"]
    assert re.findall(r"^meas tran imax (.+)$", text, re.M) == ["max icl"]
    clamp = set(benches.clamp_vectors(spec, figures.CLAMP_CURRENT_VAR))
    terms = [t for rhs in re.findall(r"^let icl = (.+)$", text, re.M) for t in rhs.split(" + ")]
    assert terms and set(terms) - {"icl"} == clamp, terms


# ---------------------------------------------------------------- the figure module (fast)

def _result(check, value, key, corner="tt", variant=None):
    return benches.Result(cell="c", kind="schematic", klass="lv", netlist="n", corner=corner, temp=25,
                          check=check, variant=variant, verdict="PASS", figures={key: value})


def test_worst_takes_each_figures_own_end():
    peaks = [_result("pulse", v, "v_peak", variant=var)
             for v, var in ((1.5, "typical"), (1.7, "slow"), (1.6, "fast"))]
    assert figures.worst(peaks, "v_peak")[1] == 1.7
    ons = [_result("pulse", v, "on_time_hbm", variant="typical") for v in (3e-7, 2e-7, None)]
    assert figures.worst(ons, "on_time_hbm")[1] == 2e-7            # min, and None is no value
    assert figures.BY_KEY["on_time_hbm"].worst is min and figures.BY_KEY["v_peak"].worst is max
    hot = [_result("pulse", 1.9, "v_peak", corner="ss", variant="typical")] + peaks
    assert figures.worst(hot, "v_peak", corners=["tt"])[1] == 1.7
    assert figures.worst(peaks, "t_off") is None


def test_worst_keeps_the_2kv_run_apart():
    """A true 2 kV run never enters a stress-current figure, nor a stress run the 2 kV one."""
    rs = [_result("pulse", 1.5, "v_peak", variant="typical"),
          _result("pulse", 9.9, "v_peak", variant=figures.HBM_2KV),
          _result("pulse", 1.4, "v_peak_2kv", variant=figures.HBM_2KV),
          _result("pulse", 9.9, "v_peak_2kv", variant="slow")]
    assert figures.worst(rs, "v_peak")[1] == 1.5
    assert figures.worst(rs, "v_peak_2kv")[1] == 1.4
    assert figures.HBM_2KV not in figures.STRESS_VARIANTS
    assert [f.key for f in figures.FIGURES if f.variants and figures.HBM_2KV in f.variants] == ["v_peak_2kv"]


def test_worst_reads_only_its_check():
    rs = [_result("turnoff", 5e-6, "on_time_hbm"), _result("pulse", 1e-6, "on_time_hbm", variant="typical")]
    assert figures.worst(rs, "on_time_hbm")[1] == 1e-6


def test_rail_ended_boundary():
    vto = 0.45
    assert figures.rail_ended(figures.RAIL_ENDED_RATIO * vto, vto)
    assert not figures.rail_ended(figures.RAIL_ENDED_RATIO * vto * (1 + 1e-9), vto)


def test_noise_step_is_the_definitions():
    """Check 3's step in voltage_classes.yaml is the definition's +NOISE_FRACTION of vdd_nom."""
    for name, klass in cells.load_classes().items():
        assert klass["noise"]["v_to"] == pytest.approx((1 + figures.NOISE_FRACTION) * klass["vdd_nom"]), name


def test_cost_keys():
    assert figures.cost_keys(1e-9) == ("i_clamp_peak_1ns", "charge_1ns")
    assert figures.cost_keys(1e-6) == ("i_clamp_peak_1000ns", "charge_1000ns")
    assert len(set(COST_KEYS)) == 2 * len(figures.RAMP_COST_RISES)
    assert not set(COST_KEYS) & set(figures.BY_KEY)


def test_steps_cover_every_transient_check():
    assert set(figures.STEPS) == set(TRANSIENT)
    assert figures.STEPS["pulse"]["brk_step"] <= 20e-12
    assert set(figures.CONVERGENCE_FLOOR) <= set(figures.BY_KEY)


def test_step_change():
    tol, floor = figures.CONVERGENCE_TOL, figures.CONVERGENCE_FLOOR["t_response"]
    assert figures.step_change("v_peak", 1.0, 1.0) == 0
    assert figures.step_change("v_peak", 1.0, 1.03) > tol
    assert figures.step_change("t_response", 0.0, 0.9 * floor) < tol     # a few ps on a ps grid
    assert figures.step_change("t_response", 0.0, 1.1 * floor) > tol
    assert figures.step_change("v_fire_noise", None, None) == 0          # never fired at either step
    assert figures.step_change("v_fire_noise", None, 1.8) > tol


def _deck_steps(text: str) -> dict:
    """The time-step settings a rendered deck runs with, read back from its cards."""
    out = {}
    tmax = {float(m) for m in re.findall(r"^tran \S+ \S+ 0 ([-+.\de]+)", text, re.M)}
    if tmax:
        (out["tmax"],) = tmax
    pwl = re.search(r"^Vfidrail_brk fidrail_brk 0 pwl\((.+)\)$", text, re.M)
    if pwl:
        t = [float(x) for x in pwl.group(1).split()[::2]]
        (out["brk_step"],) = {round(b - a, 18) for a, b in zip(t, t[1:])}
        out["brk_window"] = t[-1] - t[0]
    trains = re.findall(r"^alter @vfidrail_brk\[pulse\] = \[ (.+) \]$", text, re.M)
    ramps = [float(x) for x in re.findall(r"^alter @vsup\[pwl\] = \[ 0 0 ([-+.\de]+) ", text, re.M)]
    if trains:
        # per rise: corners every `step` (rise, width, fall), count x 3 steps from the ramp's start
        per = {(tr, float(p.split()[3]), int(p.split()[7])) for p, tr in zip(trains, ramps)}
        (out["brk_per_rise"],) = {round(step / tr, 12) for tr, step, _ in per}
        out["brk_rises"] = min(3 * n * step / tr for tr, step, n in per)
    per_rise = re.findall(r"^let fidrail_tm = \$fidrail_mid \* (\S+)$", text, re.M)
    if per_rise:
        (out["per_rise"],) = {float(x) for x in per_rise}
    return out


@pytest.mark.parametrize("check", TRANSIENT)
def test_step_settings_reach_the_deck(check):
    """Each deck runs with the settings of STEPS, and the convergence scale halves every maximum step
    and breakpoint spacing, never a window (rendered decks, no ngspice)."""
    spec = cells.spec("fidrail_clamp_rc_lv", None, "schematic")
    for sc in SCALES:
        for job in benches.prepare(spec, ["tt"], [check], step_scale=sc):
            got = _deck_steps(job.deck.read_text())
            assert set(got) == set(figures.STEPS[check]), (job.deck, got)
            for key, value in figures.STEPS[check].items():
                want = value if key in ("brk_window", "brk_rises") else value * sc
                low = key == "brk_rises"          # the pulse train may run one period past its window
                assert (got[key] >= want * (1 - 1e-6)) if low else got[key] == pytest.approx(want, rel=1e-3), \
                    f"{job.deck.name}: {key} {got[key]:g}, STEPS says {want:g}"

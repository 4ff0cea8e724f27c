"""What every reported figure of a clamp measures: the one place that states it.

The benches (fidrail.simulation.benches and its deck templates), the datasheets
(fidrail.report.datasheet), the run summary (fidrail.simulation.run) and the study
(fidrail.study.corners, fidrail.study.montecarlo, fidrail.report.comparison) read the thresholds, the
stimuli, the time-step settings and the figure table below; none of them states a figure otherwise.

Definitions (each measures the clamp, never the tester or the time step):
- Clamp current: the clamp NMOS's own drain current, the PSP operating-point output `ide` of every
  clamp finger, summed over the fingers. PSP states it in its own orientation (the drain is the
  terminal at the higher potential): a finger drawn with its source on the rail, as every other finger
  of the kit's clamp and of an extracted one is, reports the same `ide` (measured on
  sg13g2_IOPadVdd: ide +0.148 mA on both orientations, ise -0.148 mA). Avalanche is in it; the
  displacement current of the cell's capacitances is not. The
  current into the cell's rail port is the pin current, a column of its own, always named so.
- Clamp threshold: the PSP operating-point output `vto` of the clamp fingers at the corner (mean over
  the fingers: under Monte Carlo each finger has its own).
- Response delay (HBM): from the pin current first exceeding I_DETECT to the clamp current reaching
  RESPONSE_FRACTION of the pin current. The tester's rise (relay closure to the pin current at 50 %
  of the stress current) is kept only as `t_tester_rise`, labelled as the tester's.
- On-time: the time the clamp gate spends above the clamp threshold, summed over its crossings: for
  a gate that crosses once, first rise to last fall. After the clamp lets go of an HBM pulse the rail
  bounces (the tester's inductance still drives current in), and a gate that follows the rail
  (fidrail_clamp_central_lv) grazes the threshold on a few crests ~30 ns apart: they add their ns,
  not the gaps between them (first rise to last fall took in up to 200 ns of gaps and jumped 3 %
  with the time step, on whether a late crest reached the threshold). Reported twice: under HBM
  (`on_time_hbm`, with `on_time_end`: 'rail' when the rail had decayed to at most RAIL_ENDED_RATIO x
  the threshold when the gate first fell, i.e. the gate followed the rail down, else 'timer'; a rail
  that bounces later may lift the gate over the threshold again, but the first fall ended the
  conduction), and
  powered (`on_time_powered`): the turn-off bench's supply step 0 -> vdd_nom in turn_off.step_rise_s
  through turn_off.r_source (voltage_classes.yaml), so each timer's own hold time shows.
- Turn-off: the time after the supply step's start from which the clamp current stays below the class's
  turn_off.i_off.
- Never reached: a run that finished without a response, without turning off, or with the gate still
  above the threshold at the bench's end (powered) holds that figure as None, and that is the figure's
  worst, beyond every value of its other runs (Figure.never, the one place that says so; worst()). It
  is written as what it is, with the bench's length (never_text), and ranked last on its criterion.
  A None at the other end is no worst: an on-time under HBM longer than the bench, a noise step that
  never fired up to v_max.
- False trigger on power-up: clamp current above I_FIRE during a 0 -> vdd_nom ramp. Reported as the
  fastest safe rise time (bisection by count, RAMP_BRACKET / RAMP_STEPS, log scale; the run at that
  rise also gives its peak clamp and pin currents, `i_clamp_safe`, `i_pin_safe`) and, at each rise
  of RAMP_COST_RISES, the peak clamp current and the charge the cell draws from the supply (integral
  of the pin current from the ramp's start to RAMP_COST_WINDOW after its end).
- Supply-noise step: from the settled vdd_nom, a step with the class's noise edge (1 ns). Fires when
  the clamp gate reaches the class's v_th or the clamp current exceeds I_FIRE. Check 3 applies the
  class's step (noise.v_to = (1 + NOISE_FRACTION) x vdd_nom); the figure is the smallest level that
  fires (bisection up to v_max, NOISE_STEPS steps).
- Leakage: DC current into the rail port at vdd_nom (at DC the pin current is the cell's), at
  LEAKAGE_CORNERS; the clamp device's own share is reported beside it.
- Rail voltage: the peak rail voltage at the stress current (precharge scaled so that the tester's
  short-circuit peak equals i_stress) and at a true 2 kV precharge (variant HBM_2KV).
- Accuracy: every transient figure converges: halving every time-step setting of STEPS (maximum
  steps and breakpoint spacings) changes it by less than CONVERGENCE_TOL, or by less than its
  CONVERGENCE_FLOOR (step_change; tests/test_figures.py, one cell per class). A bisection result moves
  by its resolution at most: the fastest safe rise 0.7 % (RAMP_STEPS), the firing noise step
  (v_max - vdd_nom) / 2^NOISE_STEPS, 0.2 % of it.
"""
from __future__ import annotations

from dataclasses import dataclass
from typing import Callable

# --------------------------------------------------------------------------- measured quantities
CLAMP_CURRENT_VAR = "ide"
THRESHOLD_VAR = "vto"

# --------------------------------------------------------------------------- thresholds
I_DETECT = 10e-3            # A, pin current that starts the response delay
RESPONSE_FRACTION = 0.5     # clamp current / pin current that ends it
I_FIRE = 1e-3               # A, clamp current above which the clamp has fired (power-up, noise)
RAIL_ENDED_RATIO = 1.5      # rail / threshold at the gate's fall at or below which the rail ended the on-time
TESTER_FRACTION = 0.5       # tester's rise: pin current at this fraction of i_stress

# --------------------------------------------------------------------------- stimuli
HBM_2KV = "typical_2kv"     # pulse variant: the typical tester at a true 2 kV precharge
RAMP_BRACKET = (1e-9, 1e-3)  # s, fastest-safe-rise bisection bracket (log scale)
RAMP_STEPS = 11             # 11 halvings of 6 decades: 0.7 % resolution
RAMP_SETTLE = 100e-9        # s, a bisection run watches 2 x rise + this (the gate may lag a fast edge)
RAMP_COST_RISES = (1e-9, 10e-9, 100e-9, 1e-6)   # s
RAMP_COST_WINDOW = 50e-6    # s after the ramp's end: the charge is integrated until then
NOISE_FRACTION = 0.5        # check 3's step: +50 % of vdd_nom (Rivière, thesis, ch. II.2.4)
NOISE_STEPS = 8             # bisection steps of the firing noise step over vdd_nom .. v_max
NOISE_T0 = 100e-9           # s, settled time before the noise step of the bisection
NOISE_HOLD = 2e-6           # s, a level is held this long (twice the slowest detector time constant)
TURNOFF_T0 = 1e-9           # s, the turn-off bench's supply step starts here (t_off counts from it)
STAYSOFF_SETTLE = 2.0       # check 3: the noise step comes at (1 + this) x t_ramp
PULSE_TSTOP = 10e-6         # s, long enough for every timer to release the gate after the HBM pulse
LEAKAGE_CORNERS = ("tt", "ss", "ff", "ff_hot")

# --------------------------------------------------------------------------- time steps
# Largest time step per transient check (s), and breakpoint grids where a run switches faster than
# its largest step can follow (ngspice puts a time point on every breakpoint and restarts with a short
# step after it). The convergence test halves all of them (scale 0.5) and requires every figure within
# CONVERGENCE_TOL. Measured on the eight schematic cells at tt and ss.
STEPS = {
    # the rail of a cell may spike in the first ns after the relay closes: breakpoints every brk_step
    # over brk_window from the closure, whatever the truncation-error control thinks. tmax only sets
    # the step on the microsecond tail: at 5 ns every pulse figure of the eight cells (tt, ss) moved
    # < 0.8 % against 2.5 ns (the same < 0.9 % at 2 ns against 1 ns), and an extracted lv clamp (360
    # fingers) pays every tail step
    "pulse": {"tmax": 5e-9, "brk_step": 20e-12, "brk_window": 5e-9},
    # at 20 ns the turn-off time of mrc_lv moved 1.7 % against 10 ns (at 50 ns: 4.5 %): 10 ns
    "turnoff": {"tmax": 10e-9},
    # a clamp that fires on the 1 ns noise step switches its gate to the rail in ~1 ns: with 10 ns steps
    # the trapezoidal rule overshot it (mrc_lv: peak clamp current 1.93 A, 2.01 A at half the step,
    # 1.92 A settled); breakpoints every brk_step over brk_window from the step (+17 % time points).
    # With them a 20 ns tmax on the 50 us run moves every stays-off figure < 1 % against 10 ns (50 ns:
    # the ramp's clamp current 3 %)
    "staysoff": {"tmax": 20e-9, "brk_step": 100e-12, "brk_window": 20e-9},
    "noiselimit": {"tmax": 10e-9},
    # a clamp that does not fire may still draw a peak of a few ns while its trigger switches during
    # the ramp (mrc, tso): with 10 ns steps its peak clamp current at the 100 ns rise was 3x low (mrc_lv
    # 7.6 uA against 23.7 uA); per rise, breakpoints every brk_per_rise x the rise over brk_rises x
    # the rise from its start (+16 % time points)
    "rampcost": {"tmax": 10e-9, "brk_per_rise": 1 / 100, "brk_rises": 2},
    # the ramp-limit bisection scales its step with the rise time under test
    "ramplimit": {"per_rise": 1 / 50},
}
CONVERGENCE_TOL = 0.02
# Absolute floors (the figure's SI unit): a change smaller than its floor counts as converged whatever
# its relative size (step_change). t_response: a delay of a few ps (a clamp whose gate is already up when the pin
# current passes I_DETECT) is two crossings interpolated inside steps of the 20 ps breakpoint grid;
# they move by up to 0.4 ps when the grid halves (measured), and 1 ps is 0.1 % of the 1 ns the
# delay is held to.
CONVERGENCE_FLOOR = {"t_response": 1e-12}


def step(check: str, key: str, scale: float = 1.0) -> float:
    """A time-step setting of `check`, scaled (the convergence test uses 0.5)."""
    return STEPS[check][key] * scale


def step_change(key: str, a: float | None, b: float | None) -> float:
    """How much figure `key` moved between two time-step settings, relative to the larger of the two;
    converged when below CONVERGENCE_TOL (a change of CONVERGENCE_FLOOR[key] counts as that
    tolerance at most). None (not found, e.g. never fired) on both sides is no change, on one side
    an infinite one."""
    if a is None or b is None:
        return 0.0 if a is b else float("inf")
    ref = max(abs(a), abs(b), CONVERGENCE_FLOOR.get(key, 0.0) / CONVERGENCE_TOL)
    return abs(a - b) / ref if ref > 0 else 0.0


def converged(key: str, pairs) -> bool:
    """Whether figure `key` converged: every (full step, half step) pair of its runs moved by less
    than CONVERGENCE_TOL (step_change)."""
    return all(step_change(key, a, b) < CONVERGENCE_TOL for a, b in pairs)


# --------------------------------------------------------------------------- the figure table
@dataclass(frozen=True)
class Figure:
    key: str                 # key in a bench Result's figures
    check: str               # the bench that measures it
    label: str               # datasheet / report label
    definition: str          # one line
    unit: str
    scale: float             # SI value x scale = value in `unit`
    worst: Callable          # max or min: which end of a corner / variant set is the worst
    variants: tuple | None = None   # pulse only: the HBM variants it is taken over (None: all)
    # What a finished run that holds the figure as None found, where that is the figure's worst: its
    # bench never came to it (no response, never off, still on at the bench's end), which lies beyond
    # every value at the worst end. Written with `{bench}`, the bench and its length (never_text).
    # None: a None is no value and is left out of the worst (the on-time under HBM still on at the
    # bench's end and the noise step that never fired are at the figure's best end, not its worst).
    # The one place that says which figures a None makes worst: worst(), the study, the comparison.
    never: str | None = None


STRESS_VARIANTS = ("typical", "slow", "fast")

FIGURES = (
    Figure("i_leak", "leakage", "standby leakage", "DC current into the rail at vdd_nom (check 4)",
           "µA", 1e6, max),
    Figure("v_peak", "pulse", "rail voltage at the stress current",
           "peak rail voltage, HBM scaled to i_stress, every tester variant (check 1)", "V", 1, max,
           STRESS_VARIANTS),
    Figure("v_peak_2kv", "pulse", "rail voltage at 2 kV",
           "peak rail voltage, typical tester at a true 2 kV precharge", "V", 1, max, (HBM_2KV,)),
    Figure("t_response", "pulse", "response delay",
           f"pin current > {I_DETECT * 1e3:g} mA -> clamp current ≥ {RESPONSE_FRACTION:.0%} of the pin current",
           "ns", 1e9, max, STRESS_VARIANTS, never="no response within {bench}"),
    Figure("t_tester_rise", "pulse", "tester's rise (not a clamp figure)",
           f"relay closure -> pin current at {TESTER_FRACTION:.0%} of i_stress", "ns", 1e9, max, STRESS_VARIANTS),
    Figure("on_time_hbm", "pulse", "on-time under HBM",
           "clamp gate above the clamp threshold (PSP vto) after the HBM pulse", "µs", 1e6, min, STRESS_VARIANTS),
    Figure("on_time_powered", "turnoff", "on-time powered",
           "clamp gate above the clamp threshold after a 10 ns supply step 0 -> vdd_nom", "µs", 1e6, max,
           never="still on at the end of {bench}"),
    Figure("t_off", "turnoff", "turn-off time",
           "after the supply step, the clamp current stays below i_off from then on (check 2)", "µs", 1e6, max,
           never="never off within {bench}"),
    Figure("t_safe_rise", "ramplimit", "fastest safe power-up rise",
           f"fastest 0 -> vdd_nom rise with the clamp current ≤ {I_FIRE * 1e3:g} mA (bisection)", "µs", 1e6, max),
    Figure("v_fire_noise", "noiselimit", "smallest supply step that fires",
           f"step from vdd_nom (1 ns edge) that brings the gate to v_th or the clamp current > {I_FIRE * 1e3:g} mA "
           "(bisection up to v_max)", "V", 1, min),
    Figure("i_clamp_ramp", "staysoff", "clamp current on the 10 µs power-up", "peak clamp current (check 3)",
           "mA", 1e3, max),
    Figure("i_clamp_noise", "staysoff", "clamp current on the +50 % step", "peak clamp current (check 3)",
           "mA", 1e3, max),
)
BY_KEY = {f.key: f for f in FIGURES}


def cost_keys(t_rise: float) -> tuple[str, str]:
    """Figure keys of the rampcost bench at one rise time: (peak clamp current, charge)."""
    tag = f"{t_rise * 1e9:g}ns"
    return f"i_clamp_peak_{tag}", f"charge_{tag}"


def rail_ended(v_rail_at_fall: float, threshold: float) -> bool:
    """Whether the rail, not the timer, ended an HBM on-time (see the module doc)."""
    return v_rail_at_fall <= RAIL_ENDED_RATIO * threshold


def taken_over(results, key: str, corners=None) -> list:
    """The runs figure `key` is taken over: its bench's, at these corners (None: all), its HBM variants."""
    f = BY_KEY[key]
    return [r for r in results if r.check == f.check and (corners is None or r.corner in corners)
            and (f.variants is None or r.variant in f.variants)]


def never_reached(key: str, r) -> bool:
    """Whether run `r` found that its bench never came to figure `key` where that is the figure's
    worst (Figure.never): it holds the figure as None and finished (PASS or FAIL). An ERROR run's
    None is no finding (the judge could not decide the figure: its results contradict each other),
    and a run without the key never measured it."""
    return (BY_KEY[key].never is not None and key in r.figures and r.figures[key] is None
            and r.verdict != "ERROR")


def bench_length(check: str, klass: dict, pulse_tstop: float | None = PULSE_TSTOP) -> float | None:
    """The length of bench `check`'s transient, as benches.prepare gives its deck: the turn-off bench
    runs to the class's turn_off.t_stop, the HBM pulse to `pulse_tstop` (PULSE_TSTOP unless the run
    was given another; None: not known)."""
    if check == "turnoff":
        return klass["turn_off"]["t_stop"]
    if check == "pulse":
        return pulse_tstop
    raise ValueError(f"no stated length of the {check} bench")


def duration(t: float) -> str:
    """A time as a report writes it: ns below 1 µs, else µs."""
    return f"{t * 1e9:g} ns" if t < 1e-6 else f"{t * 1e6:g} µs"


def never_text(key: str, length: float | None) -> str:
    """What a run that never came to figure `key` (never_reached) found, with its bench's `length`
    (None: not known): e.g. 'never off within the 50 µs bench'."""
    return BY_KEY[key].never.format(bench=f"the {duration(length)} bench" if length else "the bench")


def worst(results, key: str, corners=None):
    """(result, value) of the worst run for figure `key` over `results` (optionally only these
    corners), by the figure's own worst end; None when no run has it. A run whose bench never came
    to a figure whose None is its worst (never_reached) is that worst, beyond every value: (that
    run, None), the first such run in the order given."""
    runs = taken_over(results, key, corners)
    never = next((r for r in runs if never_reached(key, r)), None)
    if never is not None:
        return never, None
    cand = [(r, r.figures[key]) for r in runs if r.figures.get(key) is not None]
    return BY_KEY[key].worst(cand, key=lambda rv: rv[1]) if cand else None

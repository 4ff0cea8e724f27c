"""The verdict and the figures of one finished bench run, from the results its deck echoed.

What each figure measures is fidrail/simulation/figures.py's; the limits are the voltage class's
(fidrail/sizing/voltage_classes.yaml); the decks are fidrail/simulation/templates/.
"""
from __future__ import annotations

import re
from pathlib import Path
from typing import TYPE_CHECKING

from fidrail.simulation import figures, network

if TYPE_CHECKING:
    from fidrail.simulation.benches import Job


# What ngspice prints when a deck did not do what it asked: an error of any kind (a vector that cannot be
# saved or read, a device or parameter it does not know, a failed `meas`: "... failed!"), an analysis
# that gave up. Not a warning that one way to the operating point failed ("Warning: Dynamic gmin
# stepping failed"): ngspice then tries the next, and says "Error" / "aborted" when none is left.
_NGSPICE_FAILURE = re.compile(r"\berror\b|\baborted\b|timestep too small|no such (?:vector|variable|device)"
                              r"|\bfailed!$", re.I)
# ... but a `meas` that found no crossing of a vector the deck preset to -1 is the deck's own "did not
# happen" (e.g. `let ton = -1` then `meas tran ton when vg = vto rise=1`): ngspice reports it in two lines.
_MEAS_MISS = (re.compile(r"^Error: measure\s+(\w+)\s+\w+\(\w+\)\s*:\s*out of interval$"),
              re.compile(r"^meas \w+ (\w+) .* failed!$"))
_PRESET = re.compile(r"^let (\w+) = -1$", re.M)


def log_errors(log: str, deck: str) -> list[str]:
    """The lines of an ngspice run's output that say the deck did not run as written (_NGSPICE_FAILURE),
    without the `meas` misses of vectors the deck preset to -1 (_MEAS_MISS). A bench whose log holds one
    is an ERROR whatever its results say: the noise-limit bisection once judged the gate alone when
    every clamp-current vector failed to save, and passed."""
    preset = set(_PRESET.findall(deck))
    bad = []
    for raw in log.splitlines():
        line = raw.strip()
        if line.startswith("Circuit:") or not _NGSPICE_FAILURE.search(line):   # the deck's title echoed
            continue
        miss = next((m for m in (rx.match(line) for rx in _MEAS_MISS) if m), None)
        if miss and miss.group(1) in preset:
            continue
        bad.append(line)
    return bad


def log_verdict(verdict: str, why: list, log: str, deck: str) -> str:
    """`verdict`, or ERROR when the run's log holds an ngspice error (log_errors); the reason is added
    to `why`: the first such line and how many there were."""
    bad = log_errors(log, deck)
    if not bad:
        return verdict
    why.append(f"ngspice error in the log ({len(bad)} line(s)); first: {bad[0]}")
    return "ERROR"


def judge_output(job: Job, output: str, deck: str, klass: dict, net: dict) -> tuple[str, dict, list]:
    """Verdict, figures and reasons of one run (of one Monte Carlo sample) from what ngspice printed:
    the results it echoed (judge) and the errors in it (log_verdict). Every run is judged here, so no
    caller can judge the results without the log."""
    verdict, fig, why = judge(job, network.parse_results(output), klass, net)
    garbled = network.garbled_results(output)
    if garbled:
        why.append(f"{len(garbled)} result line(s) of the deck hold no number; first: {garbled[0]}")
        verdict = "ERROR"
    return log_verdict(verdict, why, output, deck), fig, why


# The transient benches: their decks count the transients that reached their stop time (templates/_runs.cir.j2).
TRANSIENT_CHECKS = ("pulse", "turnoff", "staysoff", "ramplimit", "rampcost", "noiselimit")


def planned_runs(job: Job, res: dict) -> int:
    """How many transients the deck of `job` runs (per Monte Carlo sample): one for the stress
    benches; one per rise of the ramp cost; the bisection steps of the ramp limit; the first step
    of the noise limit, plus its bisection steps when that step fired."""
    if job.check == "rampcost":
        return len(figures.RAMP_COST_RISES)
    if job.check in ("ramplimit", "noiselimit"):
        steps = int(re.search(r"^repeat (\d+)$", Path(job.deck).read_text(), re.M).group(1))
        return steps if job.check == "ramplimit" else 1 + (steps if res["fired"] else 0)
    return 1


def judge(job: Job, res: dict, klass: dict, net: dict) -> tuple[str, dict, list]:
    """Verdict, figures and reasons from the parsed results of one run (figure definitions:
    fidrail.simulation.figures).

    Every result the judge reads is one its deck prints in every run (the lines each bench needs
    below): a line missing from the output is an ERROR naming it, never read as a default. A result
    the deck preset to -1 (`let ton = -1`, then a `meas` that may find no crossing) prints -1 when the
    crossing did not happen; a missing line says the deck did not run as written. Where the present
    results contradict what the deck makes certain (a gate that falls through the threshold without
    having risen through it), the figure is undecided: ERROR too, never a figure of 0."""
    fig: dict = {}
    why: list = []

    def need(*keys):
        miss = [k for k in keys if k not in res]
        if miss:
            why.append(f"no result for {', '.join(miss)} (see the .log beside the deck)")
        return not miss

    def found(key):
        """A result the deck preset to -1 and that is >= 0 when found (a crossing time, a current of the
        safe rise), read after need(): None when it did not happen."""
        v = res[key]
        return None if v < 0 else v

    def undecided(what, *keys):
        """ERROR: the results `keys` are there but contradict each other, so `what` is not known."""
        why.append(f"{what} undecided: {', '.join(f'{k} = {res[k]:g}' for k in keys)} (see the .log beside "
                   f"the deck)")
        return "ERROR", fig, why

    if job.check in TRANSIENT_CHECKS:
        # a run that stopped short has no figures, whatever its `meas` lines read from the partial plot;
        # the noise limit's count of planned runs depends on whether its first step fired
        if not need("runs", *(("fired",) if job.check == "noiselimit" else ())):
            return "ERROR", fig, why
        planned = planned_runs(job, res)
        if res["runs"] != planned:
            why.append(f"{planned - res['runs']:g} of the deck's {planned} transient run(s) did not reach "
                       f"their stop time (see the .log beside the deck)")
            return "ERROR", fig, why

    if job.check == "pulse":
        t_close = net["relay"]["t_close"]
        # The deck prints every one of these lines in every variant, the true 2 kV run too (which
        # states only its peaks): a missing one means its run did not go as written, whatever the
        # variant. vpk_at is the time of the peak, printed by ngspice's own `meas tran vpk max vr` line.
        if not need("vpk", "vpk_at", "ipk", "iclpk", "gpk", "vto", "gend", "tabove", "t50", "tdet", "tresp",
                    "ton", "toff", "vroff"):
            return "ERROR", fig, why
        vc, _tester, stress = network.charge_of(net, job.variant, klass)
        if stress:
            fig.update(v_peak=res["vpk"], i_pin_peak=res["ipk"], i_clamp_peak=res["iclpk"])
        else:      # the true 2 kV run: its own keys, never mixed with the stress-current figures
            fig.update(v_peak_2kv=res["vpk"], i_pin_peak_2kv=res["ipk"], i_clamp_peak_2kv=res["iclpk"])
        fig.update(gate_peak=res["gpk"], vto=res["vto"], t_v_peak=res["vpk_at"], v_charge=vc)
        ok = res["vpk"] <= klass["v_max"]
        if not ok:
            why.append(f"peak rail voltage {res['vpk']:.3f} V > v_max {klass['v_max']} V")
        if not stress:
            return ("PASS" if ok else "FAIL"), fig, why
        # t50 is no preset crossing: a tester that never reaches it fails its `meas` (an ERROR of the log)
        fig["t_tester_rise"] = res["t50"] - t_close
        tdet, tresp = found("tdet"), found("tresp")
        # What the deck makes certain of tresp (templates/pulse.cir.j2, its response block): when the
        # clamp already carries its share at tdet, tresp is tdet itself; else tresp is the first rise
        # through 0 of dafter, which holds dresp's (negative) value at tdet on every time point before
        # tdet and follows dresp from tdet on. ngspice interpolates that crossing between two time
        # points, and only the step that holds tdet joins a held point to a free one: tresp may land
        # before tdet inside that step (the clamp reached its share within the time step of the
        # detection, a delay of 0), but never a whole step before it, where every point holds the
        # negative value. A tresp a step or more before tdet (the largest step the bench takes at
        # tdet, _pulse_step_at, plus what the printed digits may round) contradicts the deck: the
        # response delay is undecided, never a delay of 0.
        if tdet is not None and tresp is not None and \
                tdet - tresp >= _pulse_step_at(tdet, net) + ECHO_ROUNDING * (tdet + tresp):
            return undecided("response delay", "tdet", "tresp")
        fig["t_response"] = max(0.0, tresp - tdet) if tdet is not None and tresp is not None else None
        if fig["t_response"] is None:
            ok = False
            why.append(f"the pin current never reached {figures.I_DETECT * 1e3:g} mA" if tdet is None else
                       f"the clamp current never reached {figures.RESPONSE_FRACTION:.0%} of the pin current")
        # The gate starts at 0 V, below vto (`uic`: every node but the tester's capacitor at 0 V), so it
        # can only be above vto after a rise through it (ton), and only below it again after a fall
        # (toff, the first fall, after ton).
        ton, toff = found("ton"), found("toff")
        ends_on = res["gend"] > res["vto"]
        if ton is None and toff is None and not ends_on:
            # decided: the gate never rose through vto (ton printed as its preset -1): no on-time
            fig["on_time_hbm"], fig["on_time_end"] = 0.0, None
        elif ton is not None and ends_on:
            fig["on_time_hbm"], fig["on_time_end"] = None, "bench"
            why.append("clamp gate still above its threshold at the end of the bench (on-time > bench length)")
        elif ton is not None and toff is not None and toff > ton:
            # the deck reads the rail at toff, a time inside the run: its preset -1 left means that
            # `meas` missed (a rail voltage may be below 0 V: only the preset itself says so)
            if res["vroff"] == -1:
                return undecided("rail voltage at the gate's fall", "toff", "vroff")
            fig["on_time_hbm"] = res["tabove"]
            fig["on_time_end"] = "rail" if figures.rail_ended(res["vroff"], res["vto"]) else "timer"
            fig["v_rail_at_gate_fall"] = res["vroff"]
        else:
            # a gate above vto without a rise (toff or gend without ton), or below it at the end after a
            # rise without a later fall: the crossings contradict the start at 0 V
            fig["on_time_hbm"], fig["on_time_end"] = None, None
            return undecided("on-time under HBM", "ton", "toff", "gend", "vto")
        return ("PASS" if ok else "FAIL"), fig, why

    if job.check == "turnoff":
        lim = klass["turn_off"]
        # every line the deck prints, in every run
        if not need("ipk", "iclpk", "gpk", "iend", "ipend", "vto", "gend", "tabove", "ton", "toff"):
            return "ERROR", fig, why
        fig.update(i_pin_peak=res["ipk"], i_clamp_peak=res["iclpk"], gate_peak=res["gpk"],
                   i_clamp_end=res["iend"], i_pin_end=res["ipend"], vto=res["vto"])
        ton = found("ton")
        if ton is not None and res["gend"] > res["vto"]:
            fig["on_time_powered"] = None
            why.append("clamp gate still above its threshold at the end of the bench")
        elif ton is None and res["gend"] > res["vto"]:
            # the supply is at 0 V at the start (the gate at 0 V, below vto): above vto at the end
            # without a rise through it contradicts that
            fig["on_time_powered"] = None
            return undecided("powered on-time", "ton", "gend", "vto")
        else:
            # ton present and -1: the gate never rose through vto and the deck's tabove is its 0
            fig["on_time_powered"] = res["tabove"]
        if res["iend"] >= lim["i_off"]:
            fig["t_off"] = None
            why.append(f"clamp current {res['iend']:.3g} A still >= {lim['i_off']:g} A at "
                       f"{lim['t_stop']:g} s")
            return "FAIL", fig, why
        # toff present and -1: the clamp current never fell through i_off (fall=last). It starts below
        # it (no supply before TURNOFF_T0) and ends below it (iend, above), so it never rose past it
        # either: nothing to turn off, a turn-off time of 0.
        toff = found("toff")
        fig["t_off"] = toff - figures.TURNOFF_T0 if toff is not None else 0.0
        if fig["t_off"] > lim["t_off_max"]:
            why.append(f"turn-off time {fig['t_off'] * 1e6:.2f} us > {lim['t_off_max'] * 1e6:g} us")
            return "FAIL", fig, why
        return "PASS", fig, why

    if job.check == "staysoff":
        if not need("iramp", "pramp", "gramp", "gnoise", "inoise", "pnoise", "ipre", "iend"):
            return "ERROR", fig, why
        fig.update(i_clamp_ramp=res["iramp"], i_pin_ramp=res["pramp"], gate_ramp_peak=res["gramp"],
                   i_pin_before_noise=res["ipre"], i_clamp_noise=res["inoise"], i_pin_noise=res["pnoise"],
                   gate_noise_peak=res["gnoise"], i_clamp_end=res["iend"])
        ok = True
        if res["iramp"] > figures.I_FIRE:
            ok = False
            why.append(f"clamp current {res['iramp'] * 1e3:.3g} mA > {figures.I_FIRE * 1e3:g} mA on the "
                       f"{klass['ramp']['t_ramp'] * 1e6:g} us power-up ramp (fired)")
        if res["gnoise"] >= klass["v_th"]:
            ok = False
            why.append(f"clamp gate reached {res['gnoise']:.3f} V >= v_th on the noise step "
                       f"to {klass['noise']['v_to']} V")
        if res["inoise"] > figures.I_FIRE:
            ok = False
            why.append(f"clamp current {res['inoise'] * 1e3:.3g} mA > {figures.I_FIRE * 1e3:g} mA on the "
                       f"noise step to {klass['noise']['v_to']} V (fired)")
        return ("PASS" if ok else "FAIL"), fig, why

    if job.check == "ramplimit":
        # icl_safe / pin_safe: printed in every run, -1 (the deck's preset) when no rise tried was safe
        if not need("tlo", "thi", "icl_safe", "pin_safe"):
            return "ERROR", fig, why
        # tlo: slowest rise seen to fire; when it is still the bracket's lower end nothing fired
        lo_end, hi_end = _ramp_bracket(job.deck)
        fig.update(t_fire=res["tlo"], t_safe_rise=res["thi"],
                   below_bracket=res["tlo"] <= lo_end * (1 + 1e-9),
                   above_bracket=res["thi"] >= hi_end * (1 - 1e-9))
        # the run at t_safe_rise: its peak clamp current (what was judged) and pin current (what was not)
        fig.update(i_clamp_safe=found("icl_safe"), i_pin_safe=found("pin_safe"))
        return "PASS", fig, why

    if job.check == "rampcost":
        keys = [k for i in range(len(figures.RAMP_COST_RISES)) for k in (f"iclpk{i}", f"q{i}")]
        if not need(*keys):
            return "ERROR", fig, why
        for i, tr in enumerate(figures.RAMP_COST_RISES):
            ki, kq = figures.cost_keys(tr)
            fig[ki], fig[kq] = res[f"iclpk{i}"], res[f"q{i}"]
        return "PASS", fig, why

    if job.check == "noiselimit":
        if not need("vlo", "vhi"):     # `fired`: needed above, before the count of runs
            return "ERROR", fig, why
        # v_fire_noise: the lowest level seen to fire; never_fired: withstood every level up to v_max
        fig.update(v_safe=res["vlo"], v_fire_noise=res["vhi"] if res["fired"] else None,
                   never_fired=not res["fired"], v_max=klass["v_max"], vdd_nom=klass["vdd_nom"])
        return "PASS", fig, why

    if job.check == "leakage":
        # the clamp's own share is a figure of the sheet: a deck that could not sum it did not run as written.
        # vg and vrc are printed for every cell: its gate and RC node always have a name (cells.spec: the
        # Fidrail cells' gate / rc, the kit clamps' xpad.ngate / xpad.res_cap, an extracted netlist's
        # probes), and a deck without them would fail on v(xdut.<node>).
        if not need("ileak", "icl", "vg", "vrc"):
            return "ERROR", fig, why
        fig.update(i_leak=res["ileak"], i_clamp_leak=res["icl"], gate=res["vg"], rc=res["vrc"])
        if res["ileak"] > klass["i_leak_max"]:
            why.append(f"leakage {res['ileak'] * 1e6:.3g} uA > {klass['i_leak_max'] * 1e6:g} uA")
            return "FAIL", fig, why
        # the other side: a cell that sources more than i_leak_max out of its rail at DC is no standby load
        if res["ileak"] < -klass["i_leak_max"]:
            why.append(f"leakage {res['ileak'] * 1e6:.3g} uA < -{klass['i_leak_max'] * 1e6:g} uA: current out of "
                       f"the rail")
            return "FAIL", fig, why
        return "PASS", fig, why
    raise AssertionError(job.check)


# A deck's `echo "FIDRAIL name = $&name"` prints six significant digits (1.75122E-09): each value may be
# off by half a unit of its sixth digit, 5e-6 of itself.
ECHO_ROUNDING = 5e-6


def _pulse_step_at(t: float, net: dict) -> float:
    """The largest time step the pulse bench takes around time `t` (figures.STEPS["pulse"] at full
    scale; the convergence test only halves them): brk_step inside the breakpoint window from the
    relay's closure (benches.prepare puts a breakpoint every brk_step there, and ngspice a time point
    on each), tmax elsewhere."""
    t0, brk = net["relay"]["t_close"], figures.step("pulse", "brk_step")
    last = t0 + round(figures.STEPS["pulse"]["brk_window"] / brk) * brk     # as benches._breakpoints
    return brk if t0 <= t <= last else figures.step("pulse", "tmax")


def _ramp_bracket(deck: Path) -> tuple[float, float]:
    """The bisection bracket written into a ramplimit deck (set fidrail_lo / fidrail_hi)."""
    text = Path(deck).read_text()
    lo = float(re.search(r"^set fidrail_lo = (\S+)$", text, re.M).group(1))
    hi = float(re.search(r"^set fidrail_hi = (\S+)$", text, re.M).group(1))
    return lo, hi

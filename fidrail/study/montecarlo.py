"""Monte Carlo of a clamp cell under the kit's mismatch models, at tt / 25 C.

Mismatch: the 'mc' bench corner loads the kit's mos_tt_mismatch (lv and hv MOS: delvto, factuo, dw,
dl per device, sigma / sqrt(m w l)), res_typ_mismatch (rppd / rsil / rhigh: sheet resistance, w, l)
and cap_typ_mismatch (cmim) sections; the diode stand-ins, which have no kit statistics, get
Fidrail's stated area spread (benches.DIODE_SIGMA_MC). One deck per (check, chunk of seeds), each in
a run folder of its own (benches.prepare: <check>_s<first>-<last>/), loops over its seeds inside
ngspice (setseed k, reset, analysis): the netlist is read once per process, and the same seed gives
the same draw, so every number here is reproducible from its seed.

Figures per sample (fidrail.simulation.figures states each): standby leakage (op at vdd_nom), the HBM
pulse (typical tester variant: peak rail voltage at the stress current, response delay, on-time under
HBM) and the fastest safe power-up rise (bisection on the rise time within RAMP_SPAN of the cell's tt
value; a sample whose bisection ended at an end of that bracket is not decided: its fastest safe
rise lies beyond the end by an unknown amount, so it has no value (None, the end kept apart as a
bound) and the summary counts it). A figure some samples lack is counted per figure ('missing'
beside 'n'): statistics over fewer samples than were run are stated as such, never as the whole.
A Monte Carlo whose figures show no spread at all means the mismatch was not switched on: that is an
error (MismatchOff), never a result; one of fewer than MIN_SEEDS seeds cannot show a spread, so it
cannot be checked and is an error too (TooFewSeeds); so is a sample that ended in ERROR or printed
nothing (SamplesUnfinished): statistics over the samples that did run would not be those of the
seeds stated.
"""
from __future__ import annotations

import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

import numpy as np

from fidrail import kit
from fidrail.simulation import benches, figures, judge, network
from fidrail.simulation.cells import CellSpec, load_classes
from fidrail.study.corners import VARIANT   # the same HBM tester as the corners

CHECKS = ("leakage", "pulse", "ramplimit")
RAMP_SPAN = 1.5          # per-sample bisection bracket: the tt fastest safe rise / 1.5 ... x 1.5
RAMP_STEPS = 8           # 8 halvings of the bracket's span 2.25 in log scale: 2.25^(1/256), 0.32 % resolution
# the mismatch check (check_spread) needs two draws at least: one sample has no spread to show
MIN_SEEDS = 2
# the figures summarised per cell (keys of figures.FIGURES, each measured by one of CHECKS)
FIGURES = ("i_leak", "v_peak", "t_response", "on_time_hbm", "t_safe_rise")


# What the kit's mismatch sections cover (read from $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models and
# checked by tests/test_study.py: each device's figure spreads under 'mc' and not under 'tt').
MISMATCH_NOTE = (
    "Kit mismatch (sections mos_tt_mismatch, res_typ_mismatch, cap_typ_mismatch; agauss draws per device "
    "instance, switched by the subckt parameter mm_ok=1): sg13_lv_nmos / sg13_lv_pmos and sg13_hv_nmos / "
    "sg13_hv_pmos (V_T shift delvto, mobility factuo, each sigma / sqrt(m w l); plus w, l), "
    "rppd / rsil / rhigh (sheet resistance, w, l through the r3_cmc model's nsmm_* parameters), cap_cmim "
    "(area capacitance). In the kit's resistor cards the number of sigmas is gauss(1, 1, 1), i.e. "
    "centred on +1 sigma (a 0.16 % shift on a 20 um rppd bar), taken as the kit gives it. "
    "No statistics: the diodes (cornerDIO.lib has no mismatch section), the tap cards ptap1 / ntap1 "
    "(LVS-only; ties in the benches) and the svaricaps (not used).")
DIODE_NOTE = (
    "Stated spread for the devices without kit statistics: the dantenna / dpantenna stand-ins of the benches "
    "(the kit clamps' gate diode; extracted netlists may carry more) get their area (I_S and C_j together) "
    f"scaled by agauss(1, sigma = {benches.DIODE_SIGMA_MC:.0%}, 1) per device -- a Fidrail assumption, not kit data.")


class MismatchOff(kit.FidrailError):
    """Every sample gave the same figures: the mismatch models were not in the deck."""


class SamplesUnfinished(kit.FidrailError):
    """A Monte Carlo sample ended in ERROR or printed nothing: no statistics are made without it."""


class TooFewSeeds(kit.FidrailError):
    """A Monte Carlo of fewer than MIN_SEEDS seeds: the mismatch check cannot be made on it."""


@dataclass
class McResult:
    cell: str
    corner: str
    seeds: list[int]
    samples: dict = field(default_factory=dict)      # check -> {seed: figures}
    errors: dict = field(default_factory=dict)       # check -> {seed: reasons}
    seconds: dict = field(default_factory=dict)      # check -> ngspice process seconds, summed
    wall: float = 0.0

    def values(self, key: str) -> np.ndarray:
        """The samples' values of figure `key` (None: the sample has no value, left out; missing()
        counts them)."""
        return np.array([f[key] for f in self.samples.get(figures.BY_KEY[key].check, {}).values()
                         if f.get(key) is not None], dtype=float)

    def missing(self, key: str) -> int:
        """How many judged samples of figure `key`'s check have no value of it (values() leaves
        them out): a bisection not decided, an on-time longer than the transient, ..."""
        return sum(f.get(key) is None for f in self.samples.get(figures.BY_KEY[key].check, {}).values())

    def undecided(self) -> int:
        """How many fastest-safe-rise samples ended at an end of their bisection bracket (judge_deck
        leaves their t_safe_rise without a value)."""
        return sum(bool(f.get("below_bracket") or f.get("above_bracket"))
                   for f in self.samples.get("ramplimit", {}).values())

    def rate(self, check: str) -> float:
        """Samples per second of one ngspice process."""
        s = self.seconds.get(check, 0.0)
        return len(self.samples.get(check, {})) / s if s else 0.0


def chunks(seeds: range, n: int) -> list[range]:
    n = max(1, min(n, len(seeds)))
    size = -(-len(seeds) // n)
    return [range(a, min(a + size, seeds.stop)) for a in range(seeds.start, seeds.stop, size)]


def pulse_tstop(on_time_nominal: float | None) -> float:
    """HBM transient length of the Monte Carlo: three nominal on-times under HBM plus 1 us (the time
    steps over the bench's full 10 us are most of a sample's cost), never longer than the bench's."""
    if on_time_nominal is None:
        return figures.PULSE_TSTOP
    return min(figures.PULSE_TSTOP, 3 * on_time_nominal + 1e-6)


def prepare(spec: CellSpec, seeds: range, t_safe_nominal: float, parts: int,
            corner: str = "mc", on_time_nominal: float | None = None,
            transient_seeds: range | None = None) -> list[benches.Job]:
    """The decks of one cell's Monte Carlo, `parts` chunks of seeds per check. `t_safe_nominal`: the
    tt fastest safe rise, centre of the per-sample bisection bracket; `on_time_nominal`: the tt
    on-time under HBM (pulse_tstop). `transient_seeds`: the seeds of the transient checks (pulse,
    ramplimit) when fewer than the leakage's `seeds` (an empty range: leakage only)."""
    ramp = (t_safe_nominal / RAMP_SPAN, t_safe_nominal * RAMP_SPAN, RAMP_STEPS)
    jobs: list[benches.Job] = []
    for check in CHECKS:
        mine = seeds if check == "leakage" or transient_seeds is None else transient_seeds
        for part in chunks(mine, parts) if len(mine) else []:
            jobs += benches.prepare(spec, [corner], [check], samples=part, variants=[VARIANT], ramp=ramp,
                                    pulse_tstop=pulse_tstop(on_time_nominal))
    return jobs


def _run_deck(job: benches.Job) -> tuple[str, float, int]:
    t = time.monotonic()
    proc = kit.run(kit.ngspice_cmd(job.deck), cwd=job.deck.parent, log=job.deck.with_suffix(".log"),
                   env=kit.spice_env(), timeout=6 * 3600)
    return proc.stdout, time.monotonic() - t, proc.returncode


def run(jobs_by_cell: dict[str, list[benches.Job]], workers: int | None = None,
        progress=None) -> dict[str, McResult]:
    """Run every cell's Monte Carlo decks in one pool (benches.parallel_jobs() at once unless told);
    judge every sample."""
    classes = load_classes()
    net = network.load()
    workers = workers or benches.parallel_jobs()
    flat = [(c, j) for c, js in jobs_by_cell.items() for j in js]
    out: dict[str, McResult] = {}
    for cell, js in jobs_by_cell.items():
        seeds = sorted({s for j in js for s in _seeds_of(j)})
        out[cell] = McResult(cell=cell, corner=js[0].corner, seeds=seeds)
    t0 = time.monotonic()
    # the slow decks first (pulse, then ramplimit) so that the pool ends together
    slow_first = {"pulse": 0, "ramplimit": 1, "leakage": 2}
    order = sorted(range(len(flat)), key=lambda i: slow_first[flat[i][1].check])
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futs = {i: pool.submit(_run_deck, flat[i][1]) for i in order}
        for i in order:
            cell, job = flat[i]
            text, secs, code = futs[i].result()
            res = out[cell]
            judge_deck(res, job, text, job.deck.read_text(), classes[job.cell.klass], net, exit_code=code)
            res.seconds[job.check] = res.seconds.get(job.check, 0.0) + secs
            res.wall = time.monotonic() - t0
            if progress:
                progress(cell, job, secs)
    for res in out.values():
        # before the spread: a study whose samples did not run has no spread to judge
        if why := unfinished(res):
            raise SamplesUnfinished(why)
        check_spread(res)
    return out


def judge_deck(res: McResult, job: benches.Job, text: str, deck: str, klass: dict, net: dict,
               exit_code: int = 0) -> None:
    """Judge every seed of one Monte Carlo deck from what ngspice printed (`text`) into `res`: a
    sample's figures, or its reasons when it ended in ERROR or printed nothing. An ngspice that
    exited non-zero leaves every seed of the deck in ERROR, whatever it printed (as a bench run's)."""
    logs = benches.sample_logs(text)
    if exit_code != 0:
        for seed in _seeds_of(job):
            res.errors.setdefault(job.check, {})[seed] = [
                f"ngspice exit code {exit_code} (see {job.deck.with_suffix('.log')})"]
        return
    for seed in _seeds_of(job):
        if seed not in logs:
            res.errors.setdefault(job.check, {})[seed] = [f"no output (see {job.deck.with_suffix('.log')})"]
            continue
        verdict, fig, why = judge.judge_output(job, logs[seed], deck, klass, net)
        if verdict == "ERROR":
            res.errors.setdefault(job.check, {})[seed] = why or ["ERROR without a reason"]
            continue
        if job.check == "ramplimit" and (fig.get("below_bracket") or fig.get("above_bracket")):
            # The bisection ended at an end of its bracket (judge sets below_bracket: no rise tried
            # fired; above_bracket: every rise tried fired): the sample's fastest safe rise lies
            # beyond that end by an unknown amount. Counted at the end it would enter the 99 % point
            # as a value it is not, so it has none; thi is kept as a bound (below: the fastest safe
            # rise is at most it; above: at least the bracket's upper end).
            fig = dict(fig, t_safe_rise=None, t_safe_rise_bound=fig["t_safe_rise"])
        res.samples.setdefault(job.check, {})[seed] = dict(fig, verdict=verdict, reasons=why)


def unfinished(res: McResult) -> str | None:
    """What to say when a sample ended in ERROR or printed nothing (None when every one was
    judged): such a sample has no figures, and statistics over the samples that did run would
    describe another draw of the mismatch than the seeds stated, so the study fails instead."""
    bad = {check: sorted(seeds) for check, seeds in res.errors.items() if seeds}
    if not bad:
        return None
    check = next(c for c in (*CHECKS, *sorted(bad)) if c in bad)
    first = bad[check][0]
    reason = " ".join("; ".join(map(str, res.errors[check][first])).split())
    per = ", ".join(f"{c} seed(s) {_seed_list(s)}" for c, s in sorted(bad.items()))
    return (f"{res.cell}: Monte Carlo on corner '{res.corner}': {sum(map(len, bad.values()))} sample(s) "
            f"ended in ERROR ({per}); first: {check} seed {first}: {reason}")


def _seed_list(seeds: list[int]) -> str:
    """Seeds as ranges: 1-3, 7."""
    out, start = [], None
    for i, s in enumerate(seeds):
        if start is None:
            start = s
        if i + 1 == len(seeds) or seeds[i + 1] != s + 1:
            out.append(str(start) if start == s else f"{start}-{s}")
            start = None
    return ", ".join(out)


def _seeds_of(job: benches.Job) -> range:
    a, b = job.deck.stem.rsplit("_s", 1)[1].split("-")
    return range(int(a), int(b) + 1)


def need_seeds(n: int, who: str = "") -> None:
    """Raise TooFewSeeds when a Monte Carlo of `n` seeds is too small for the mismatch check."""
    if n < MIN_SEEDS:
        raise TooFewSeeds(f"{who}the mismatch check needs at least {MIN_SEEDS} seeds; this Monte Carlo has {n}")


def check_spread(res: McResult) -> None:
    """Raise MismatchOff when no figure varies across the samples (a mis-set mismatch switch), and
    TooFewSeeds when there are too few samples to tell: a one-seed Monte Carlo would otherwise pass
    without the check that the mismatch models were on."""
    need_seeds(len(res.seeds), f"{res.cell}: Monte Carlo on corner '{res.corner}': ")
    for key in FIGURES:
        v = res.values(key)
        if len(v) >= 2 and np.ptp(v) > 0:
            return
    raise MismatchOff(f"{res.cell}: Monte Carlo on corner '{res.corner}' gave identical figures for all "
                      f"{len(res.seeds)} seeds: mismatch models not active (expected the kit's *_mismatch "
                      f"sections, corner 'mc')")


def stats(v: np.ndarray, missing: int = 0) -> dict:
    """Statistics of the values `v`; `missing`: the samples run without a value (left out of `v`),
    stated beside n so that a point over fewer samples than were run is never read as the whole."""
    if len(v) == 0:
        return {"n": 0, "missing": int(missing)}
    p = np.percentile(v, [1, 50, 99])
    return {"n": int(len(v)), "min": float(v.min()), "p1": float(p[0]), "median": float(p[1]),
            "p99": float(p[2]), "max": float(v.max()), "mean": float(v.mean()), "std": float(v.std()),
            "missing": int(missing)}


def summary(res: McResult) -> dict:
    out = {"cell": res.cell, "corner": res.corner, "n_seeds": len(res.seeds),
           "seeds": [res.seeds[0], res.seeds[-1]], "wall_s": round(res.wall, 1),
           "samples_per_s": {c: round(res.rate(c), 3) for c in CHECKS},
           # samples judged per check (the transient checks may run fewer seeds than the leakage)
           "n_samples": {c: len(res.samples.get(c, {})) for c in CHECKS},
           "figures": {}}
    for key in FIGURES:
        out["figures"][key] = stats(res.values(key), res.missing(key))
    rl = res.samples.get("ramplimit", {}).values()
    out["ramp_censored"] = {"below": sum(bool(f["below_bracket"]) for f in rl),
                            "above": sum(bool(f["above_bracket"]) for f in rl)}
    # per figure, the samples without a value because nothing decided it (part of its 'missing')
    out["undecided"] = {"t_safe_rise": res.undecided()}
    out["fails"] = {c: sum(f["verdict"] == "FAIL" for f in s.values()) for c, s in res.samples.items()}
    return out

"""Stress benches: render one deck per (corner, check[, HBM variant]), run ngspice, judge.

What each figure measures -- clamp current, response delay, on-times, turn-off, false trigger, noise
step, the thresholds and time steps -- is stated in fidrail/simulation/figures.py; this module renders
the decks on it and judges their results. Limits: fidrail/sizing/voltage_classes.yaml; tester:
hbm_network.yaml.
  pulse     1  HBM into the rail: peak rail voltage <= v_max (variants typical, slow, fast at the
               stress current, and typical at a true 2 kV); figures: response delay, on-time under
               HBM and what ended it, the tester's rise (labelled so)
  turnoff   2  supply step 0 -> vdd_nom (10 ns, source resistance r_source): the clamp current below
               i_off from t_off <= t_off_max on; figure: the powered on-time
  staysoff  3  10 us power-up ramp (clamp current <= I_FIRE), then a step to +50 % of vdd_nom (gate <
               v_th, clamp current <= I_FIRE)
  leakage   4  DC current at vdd_nom <= i_leak_max
  ramplimit    (figure) the fastest safe power-up rise, by bisection
  rampcost     (figure) peak clamp current and charge drawn at fixed fast rises
  noiselimit   (figure) the smallest supply step that fires, by bisection up to v_max
With `samples`, prepare() renders each deck as a Monte Carlo loop (one mismatch draw per seed,
setseed + reset per sample, results echoed after `FIDRAIL sample = k`; parse_samples splits them).
Every figure comes from ngspice .meas results echoed as `FIDRAIL name = value`; nothing is read
off a plot.
"""
from __future__ import annotations

import hashlib
import json
import math
import re
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import asdict, dataclass, field
from pathlib import Path
from typing import Callable

import jinja2

from fidrail import kit
from fidrail.simulation import figures, judge, netlist, network
from fidrail.simulation.cells import CellSpec, load_classes

TEMPLATES = Path(__file__).resolve().parent / "templates"
CHECKS = ("pulse", "turnoff", "staysoff", "leakage")
STUDY_CHECKS = ("ramplimit", "rampcost", "noiselimit")

# Corner bundles: MOS corner, resistor / capacitor corner, temperature. ss pairs with the high
# (wcs) R and C values, ff with the low (bcs) ones. ff_hot is the leakage worst case (with the kit's
# models the worst leakage corner is ff at 125 C, not ss); it is not in the default set.
CORNERS = {
    "tt": {"mos": "mos_tt", "res": "res_typ", "cap": "cap_typ", "temp": 25},
    "ss": {"mos": "mos_ss", "res": "res_wcs", "cap": "cap_wcs", "temp": 125},
    "ff": {"mos": "mos_ff", "res": "res_bcs", "cap": "cap_bcs", "temp": -40},
    "ff_hot": {"mos": "mos_ff", "res": "res_bcs", "cap": "cap_bcs", "temp": 125},
    # the comparative study's corners (Rivière, thesis, ch. III.1.2.1: the MOS cross corners and the R / C
    # bounds one at a time, at 25 C)
    "sf": {"mos": "mos_sf", "res": "res_typ", "cap": "cap_typ", "temp": 25},
    "fs": {"mos": "mos_fs", "res": "res_typ", "cap": "cap_typ", "temp": 25},
    "r_wcs": {"mos": "mos_tt", "res": "res_wcs", "cap": "cap_typ", "temp": 25},
    "r_bcs": {"mos": "mos_tt", "res": "res_bcs", "cap": "cap_typ", "temp": 25},
    "c_wcs": {"mos": "mos_tt", "res": "res_typ", "cap": "cap_wcs", "temp": 25},
    "c_bcs": {"mos": "mos_tt", "res": "res_typ", "cap": "cap_bcs", "temp": 25},
    # Monte Carlo: the kit's mismatch sections at tt, 25 C (MOS lv/hv, rppd/rsil/rhigh, cmim), plus
    # Fidrail's stated spread on the diode stand-ins, which have no kit statistics (cells.DIODE_STUBS)
    "mc": {"mos": "mos_tt_mismatch", "res": "res_typ_mismatch", "cap": "cap_typ_mismatch", "temp": 25,
           "dio_sigma": 0.10},
}
DIODE_SIGMA_MC = CORNERS["mc"]["dio_sigma"]


@dataclass
class Job:
    cell: CellSpec
    corner: str
    check: str
    variant: str | None
    deck: Path
    waves: Path | None


@dataclass
class Result:
    cell: str
    kind: str
    klass: str
    netlist: str
    corner: str
    temp: float
    check: str
    variant: str | None
    verdict: str                  # PASS | FAIL | ERROR
    figures: dict = field(default_factory=dict)
    reasons: list = field(default_factory=list)
    deck: str = ""
    waves: str | None = None
    seconds: float = 0.0

    @property
    def label(self) -> str:
        return self.check + (f"/{self.variant}" if self.variant else "")


def parallel_jobs() -> int:
    """One ngspice run per core: each run is single-threaded (kit.write_spiceinit)."""
    return kit.cores()


def _env() -> jinja2.Environment:
    return jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)),
                              undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


def sim_dir(cell: CellSpec) -> Path:
    return kit.BUILD / "sim" / cell.name / cell.kind


def _dut_nodes(cell: CellSpec, klass: dict) -> str:
    return " ".join("rail" if p.lower() == klass["rail"] else "0" for p in cell.ports)


def clamp_vectors(cell: CellSpec, var: str) -> list[str]:
    """ngspice vectors of one PSP operating-point output (figures.CLAMP_CURRENT_VAR, THRESHOLD_VAR) of
    every clamp finger; the kit's models name the device inside each MOS subcircuit N<model>."""
    if not cell.clamp:
        raise kit.FidrailError(f"{cell.name}: no clamp NMOS known in {cell.netlist}")
    for path, model in cell.clamp:
        bad = [p for p in (*path.split("."), model) if not netlist.PLAIN.fullmatch(p)]
        if bad:
            raise kit.FidrailError(f"{cell.name}: clamp finger '{path}' of {cell.netlist} cannot be saved in ngspice's "
                                   f"control language ('{bad[0]}' is not a plain word; netlist.adapt makes it one)")
    return [f"@n.xdut.{path}.n{model}[{var}]" for path, model in cell.clamp]


def _breakpoints(t0: float, window: float, step: float) -> str:
    """PWL points of a 0 V source with a corner every `step` over [t0, t0 + window]: ngspice puts a
    breakpoint on every corner, so the time step there is at most `step`. Twelve digits: corners 50 ps
    apart 30 us into a run need seven, and rounded ones would repeat."""
    n = int(round(window / step))
    return " ".join(f"{t0 + i * step:.12g} 0" for i in range(n + 1))


def _breakpoint_train(window: float, step: float) -> str:
    """PULSE parameters of a 0 V source with a corner every `step` from 0 over `window` (rise, width
    and fall each one `step`): as _breakpoints, in eight numbers, so that a control-section `alter`
    can move it (ngspice's alter refuses a PWL of some hundred corners: 'too many args')."""
    return f"0 0 0 {step:.6g} {step:.6g} {step:.6g} {3 * step:.6g} {max(1, math.ceil(window / (3 * step)))}"


def known(names, have, what: str) -> list[str]:
    """`names` (a list, or a comma list as the command lines take it), each one of `have`; a one-line
    FidrailError names the first unknown `what` (corner, check, extraction kind ...)."""
    names = [n for n in names.split(",") if n] if isinstance(names, str) else list(names)
    for n in names:
        if n not in have:
            raise kit.FidrailError(f"unknown {what} '{n}' (have: {', '.join(have)})")
    return names


def prepare(cell: CellSpec, corners: list[str], checks: list[str] = list(CHECKS),
            samples: range | None = None, variants: list[str] | None = None,
            ramp: tuple[float, float, int] | None = None, pulse_tstop: float = figures.PULSE_TSTOP,
            step_scale: float = 1.0) -> list[Job]:
    """Write the adapted netlist, and per run its own folder <corner>/<run>/ with its deck and
    .spiceinit (<run>: check[_variant][_s<first seed>-<last seed>][_dt<scale>]); return the runs to do.
    `samples`: seeds of a Monte Carlo loop inside each deck (use with the 'mc' corner);
    `variants`: the HBM variants of the pulse check (default: network.pulse_variants);
    `ramp`: (t_lo, t_hi, steps) of the ramplimit bisection (default figures.RAMP_BRACKET, RAMP_STEPS);
    `pulse_tstop`: length of the HBM pulse transient (a Monte Carlo may cut it to a few on-times);
    `step_scale`: every time-step setting of figures.STEPS times this (the convergence test: 0.5)."""
    known(corners, CORNERS, "corner")
    known(checks, CHECKS + STUDY_CHECKS, "check")
    if not 0 < step_scale <= 1:
        raise kit.FidrailError(f"step scale {step_scale} outside (0, 1]")
    t_lo, t_hi, steps = ramp or (*figures.RAMP_BRACKET, figures.RAMP_STEPS)
    loop = {"start": samples.start, "stop": samples.stop} if samples is not None else None
    classes = load_classes()
    klass = classes[cell.klass]
    net = network.load()
    base = sim_dir(cell)
    base.mkdir(parents=True, exist_ok=True)
    include = base / f"{cell.subckt}.sp"
    include.write_text(cell.include_text)
    models = kit.ngspice_dir() / "models"
    env = _env()
    clamp_i, clamp_vto = clamp_vectors(cell, figures.CLAMP_CURRENT_VAR), clamp_vectors(cell, figures.THRESHOLD_VAR)
    sc = step_scale
    jobs: list[Job] = []
    for cname in corners:
        corner = dict(CORNERS[cname], name=cname)
        for check in checks:
            vars_ = [None]
            if check == "pulse":
                vars_ = list(variants or network.pulse_variants(net))
            for var in vars_:
                stem = check if var is None else f"{check}_{var}"
                if loop:
                    stem += f"_s{loop['start']}-{loop['stop'] - 1}"
                if sc != 1:
                    stem += f"_dt{sc:g}"
                # a folder per run: runs in parallel never share ngspice's working folder
                run_dir = base / cname / stem
                kit.write_spiceinit(run_dir)
                waves = (None if check in ("leakage",) + STUDY_CHECKS or loop
                         else run_dir / f"{stem}.waves.txt")
                ctx = dict(check=check, variant=var, cell=cell, klass=klass, klass_name=cell.klass,
                           corner=corner, models=models, include=include, template=f"{check}.cir.j2",
                           dut_nodes=_dut_nodes(cell, klass), waves=waves.name if waves else None,
                           samples=loop, clamp_i=clamp_i, clamp_vto=clamp_vto, i_fire=figures.I_FIRE)
                if check == "pulse":
                    vc, tester, stress = network.charge_of(net, var, klass)
                    t_close = net["relay"]["t_close"]
                    brk = figures.step("pulse", "brk_step", sc)
                    window = figures.STEPS["pulse"]["brk_window"]
                    ctx.update(v_charge=vc, stress=stress, hbm_cards=network.cards(net, tester, vc, "pin"),
                               tstep="0.1n", tstop=pulse_tstop, tmax=f"{figures.step('pulse', 'tmax', sc):.6g}",
                               brk_step=f"{brk:.3g}", brk_window=f"{window:.3g}",
                               brk_points=_breakpoints(t_close, window, brk),
                               tester_fraction=figures.TESTER_FRACTION, i_detect=figures.I_DETECT,
                               response_fraction=figures.RESPONSE_FRACTION)
                elif check == "turnoff":
                    ctx.update(t0=figures.TURNOFF_T0, tstep="1n", tstop=klass["turn_off"]["t_stop"],
                               tmax=f"{figures.step('turnoff', 'tmax', sc):.6g}")
                elif check == "staysoff":
                    t_noise = (1 + figures.STAYSOFF_SETTLE) * klass["ramp"]["t_ramp"]
                    brk, window = figures.step("staysoff", "brk_step", sc), figures.STEPS["staysoff"]["brk_window"]
                    ctx.update(t_noise=t_noise, tstep="1n", tstop=t_noise + klass["noise"]["t_hold"],
                               tmax=f"{figures.step('staysoff', 'tmax', sc):.6g}",
                               brk_step=f"{brk:.3g}", brk_window=f"{window:.3g}",
                               brk_points=_breakpoints(t_noise, window, brk))
                elif check == "ramplimit":
                    ctx.update(t_lo=f"{t_lo:.6g}", t_hi=f"{t_hi:.6g}", steps=steps, settle=figures.RAMP_SETTLE,
                               per_rise=f"{figures.step('ramplimit', 'per_rise', sc):.6g}")
                elif check == "rampcost":
                    per, span = figures.step("rampcost", "brk_per_rise", sc), figures.STEPS["rampcost"]["brk_rises"]
                    ctx.update(rises=list(figures.RAMP_COST_RISES), window=figures.RAMP_COST_WINDOW, tstep="1n",
                               tmax=f"{figures.step('rampcost', 'tmax', sc):.6g}",
                               brk_per_rise=f"{per:.3g}", brk_rises=f"{span:g}",
                               brk_trains=[_breakpoint_train(span * tr, per * tr) for tr in figures.RAMP_COST_RISES])
                elif check == "noiselimit":
                    t0 = figures.NOISE_T0
                    ctx.update(t0=t0, t_hold=figures.NOISE_HOLD, steps=figures.NOISE_STEPS, tstep="1n",
                               tstop=t0 + klass["noise"]["rise_s"] + figures.NOISE_HOLD,
                               tmax=f"{figures.step('noiselimit', 'tmax', sc):.6g}")
                deck = run_dir / f"{stem}.cir"
                deck.write_text(env.get_template(f"{check}.cir.j2").render(**ctx))
                jobs.append(Job(cell, cname, check, var, deck, waves))
    return jobs


def prepare_with_leakage(cell: CellSpec, corners: list[str], checks: list[str],
                         leakage_corners: list[str] = (), **kw) -> list[Job]:
    """prepare(), plus the leakage check at the `leakage_corners` that `corners` lacks (the datasheets
    state leakage at figures.LEAKAGE_CORNERS, the transients at fewer corners)."""
    jobs = prepare(cell, corners, checks, **kw)
    extra = [c for c in leakage_corners if c not in corners]
    if extra and "leakage" in checks:
        jobs += prepare(cell, extra, ["leakage"], **kw)
    return jobs


def sample_logs(text: str) -> dict[int, str]:
    """Per seed, the part of a Monte Carlo deck's output that is that sample's: what ngspice printed
    before the first sample (the netlist read in, shared by all), then what followed its `FIDRAIL
    sample = k` line."""
    parts = re.split(r"^FIDRAIL sample = (\d+)\s*$", text, flags=re.M)
    return {int(parts[i]): parts[0] + parts[i + 1] for i in range(1, len(parts) - 1, 2)}


def parse_samples(text: str) -> dict[int, dict]:
    """Per seed, the results a Monte Carlo deck echoed after its `FIDRAIL sample = k` line."""
    return {k: network.parse_results(part) for k, part in sample_logs(text).items()}


# Hang guard per ngspice run, not a limit: a run still going after it is stopped and fails (verdict
# ERROR, never remembered), so it can never change a result.  The decks bound the work by steps and
# iteration counts only.  The longest run measured is the ramp-cost bench of rc_lv's klayout-pex RC
# netlist with Sparse 1.3: 3242 s with six runs at once on six cores, and an hour's guard stopped the
# same deck at 3600 s in a run with more load; the guard is three hours, as the extractions'
# (pex.MAGIC_TIMEOUT).
RUN_TIMEOUT = 3 * 3600


def _done_file(job: Job) -> Path:
    return job.deck.with_suffix(".result.json")


def _job_key(job: Job, klass: dict | None, net: dict | None) -> str:
    return deck_key([job], None if klass is None else {job.cell.klass: klass}, net)


def cached_result(job: Job, klass: dict | None = None, net: dict | None = None) -> Result | None:
    """The judged result of this very run (same deck_key: deck, netlist, models, bench code and
    the limits of its verdict; `klass` / `net` default to the files), if a previous run left one
    that is not an ERROR and whose waveforms are still there."""
    try:
        data = json.loads(_done_file(job).read_text())
        r = Result(**data["result"])
    except (OSError, ValueError, TypeError, KeyError):
        return None
    if (data.get("key") != _job_key(job, klass, net) or r.verdict == "ERROR"
            or (r.waves and not Path(r.waves).is_file())):
        return None
    return r


def remember(job: Job, r: Result, klass: dict | None = None, net: dict | None = None) -> Result:
    _done_file(job).write_text(json.dumps({"key": _job_key(job, klass, net), "result": asdict(r)}, indent=1))
    return r


def run_job(job: Job, klass: dict, net: dict) -> Result:
    cached = cached_result(job, klass, net)
    if cached is not None:
        return cached
    t = time.monotonic()
    log = job.deck.with_suffix(".log")
    cell = job.cell
    base = dict(cell=cell.name, kind=cell.kind, klass=cell.klass, netlist=kit.display_path(cell.netlist),
                corner=job.corner, temp=CORNERS[job.corner]["temp"], check=job.check,
                variant=job.variant, deck=str(job.deck),
                waves=str(job.waves) if job.waves else None)
    try:
        proc = kit.run(kit.ngspice_cmd(job.deck), cwd=job.deck.parent, log=log,
                       env=kit.spice_env(), timeout=RUN_TIMEOUT)
    except kit.FidrailError as exc:
        return Result(**base, verdict="ERROR", reasons=[str(exc)], seconds=time.monotonic() - t)
    verdict, fig, why = judge.judge_output(job, proc.stdout, job.deck.read_text(), klass, net)
    # ngspice that exits non-zero did not finish as its deck says, whatever results it printed before
    # it stopped: the run is an ERROR with that reason, never a PASS or FAIL read from a partial output
    if proc.returncode != 0:
        why.append(f"ngspice exit code {proc.returncode} (see {kit.display_path(log)})")
        verdict = "ERROR"
    return remember(job, Result(**base, verdict=verdict, figures=fig, reasons=why, seconds=time.monotonic() - t),
                    klass, net)


def run_all(jobs: list[Job], progress: Callable[[int, int, Result], None] | None = None,
            workers: int | None = None) -> list[Result]:
    """Run the jobs, parallel_jobs() at once unless told; results in job order."""
    classes = load_classes()
    net = network.load()
    workers = workers or parallel_jobs()
    results: dict[int, Result] = {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futs = {pool.submit(run_job, j, classes[j.cell.klass], net): i for i, j in enumerate(jobs)}
        for done, fut in enumerate(as_completed(futs), 1):
            i = futs[fut]
            results[i] = fut.result()
            if progress:
                progress(done, len(jobs), results[i])
    return [results[i] for i in range(len(jobs))]


def check_verdicts(results: list[Result]) -> dict[tuple[str, str], str]:
    """Per (corner, check): FAIL/ERROR if any of its runs (HBM variants) is, else PASS."""
    out: dict[tuple[str, str], str] = {}
    for r in results:
        key = (r.corner, r.check)
        prev = out.get(key, "PASS")
        rank = {"PASS": 0, "FAIL": 1, "ERROR": 2}
        out[key] = max(prev, r.verdict, key=rank.__getitem__)
    return out


def unfinished(results: list[Result]) -> str | None:
    """What to say when a run did not finish (ngspice failed, or its hang guard killed it): such a
    run has no figures, so the entry point fails rather than judge on the runs that did. None when
    every run finished."""
    bad = [r for r in results if r.verdict == "ERROR"]
    if not bad:
        return None
    r = bad[0]
    return (f"{len(bad)} bench run(s) ended in ERROR; first: {r.kind} {r.corner} {r.label}: "
            f"{' '.join('; '.join(r.reasons).split())}")


# The code that turns a finished run into its verdict: this module, the judging (judge.py), the result
# parsing and HBM charge of network.py and the definitions (figures.py); the templates are in the
# rendered decks, the netlist code in the netlist.
BENCH_CODE = (Path(__file__), Path(judge.__file__), Path(network.__file__), Path(figures.__file__))
# The checks whose verdict reads the HBM network (judge: the relay's t_close, charge_of).
NETWORK_CHECKS = ("pulse",)


def _limits(job: Job, klass: dict, net: dict) -> dict:
    """What the verdict of `job` reads besides its ngspice results."""
    return {"class": klass, "network": net if job.check in NETWORK_CHECKS else None}


def deck_key(jobs: list[Job], classes: dict | None = None, net: dict | None = None) -> str:
    """Digest of everything that decides the results of a set of runs: every rendered deck, the
    netlist it includes, the kit's models (kit.models_digest), the bench code and the limits each
    verdict reads (its voltage class; the HBM network for pulse). `classes` / `net` default to the
    files (load_classes, network.load). Equal keys = the saved results of that set are still the
    answer (cached_result, load_cached)."""
    classes = load_classes() if classes is None else classes
    net = network.load() if net is None else net
    h = hashlib.sha256()
    seen: set[str] = set()
    for j in sorted(jobs, key=lambda j: str(j.deck)):
        h.update(str(j.deck).encode())
        h.update(j.deck.read_bytes())
        inc = str(sim_dir(j.cell) / f"{j.cell.subckt}.sp")
        if inc not in seen:
            seen.add(inc)
            h.update(j.cell.include_text.encode())
        h.update(json.dumps(_limits(j, classes[j.cell.klass], net), sort_keys=True).encode())
    h.update(kit.models_digest().encode())
    for code in BENCH_CODE:
        h.update(code.read_bytes())
    return h.hexdigest()


def load_cached(jobs: list[Job], path: Path) -> list[Result] | None:
    """The results saved at `path` when they were made under the same deck_key (key file beside
    them: decks, netlist, models, bench code, limits), none is an ERROR and their waveform files
    are still there; else None.  (run_job also reuses single runs: cached_result.)"""
    key_file = Path(path).with_suffix(".key")
    try:
        if key_file.read_text().strip() != deck_key(jobs):
            return None
        results = load_results(path)
    except (OSError, kit.FidrailError):
        return None
    if len(results) != len(jobs) or any(r.waves and not Path(r.waves).is_file() for r in results):
        return None
    if any(r.verdict == "ERROR" for r in results):    # a run that did not finish is no answer
        return None
    return results


def save(results: list[Result], path: Path, jobs: list[Job] | None = None) -> Path:
    """Write the results; with `jobs`, also their deck key (for load_cached)."""
    path = save_results(results, path)
    key_file = Path(path).with_suffix(".key")
    if jobs is not None:
        key_file.write_text(deck_key(jobs) + "\n")
    elif key_file.exists():
        key_file.unlink()
    return path


def save_results(results: list[Result], path: Path) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps([asdict(r) for r in results], indent=1))
    return path


def load_results(path: Path) -> list[Result]:
    try:
        return [Result(**d) for d in json.loads(Path(path).read_text())]
    except (OSError, ValueError, TypeError) as exc:
        raise kit.FidrailError(f"cannot read bench results {path}: {exc}") from None

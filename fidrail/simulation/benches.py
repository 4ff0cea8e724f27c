"""Stress benches: render one deck per (corner, check[, HBM variant]), run ngspice, judge.

Checks (limits in fidrail/sizing/voltage_classes.yaml, network in hbm_network.yaml):
  pulse     1  HBM into the rail: peak rail voltage at the stress current <= v_max; figures:
               response delay (stress start -> cell current > 50 % i_stress), on-time (gate > v_th)
  turnoff   2  fast supply step: cell current back below i_off within t_off_max
  staysoff  3  slow power-up ramp (gate < v_th, ramp current <= i_max), then a supply-noise step
               (gate < v_th)
  leakage   4  DC current at vdd_nom <= i_leak_max
  ramplimit    (figure, not a pass/fail check, not in the default set) the slowest power-up
               ramp that makes the clamp fire (gate >= v_th or current > ramp i_max), by bisection
  noiselimit   (figure, not a pass/fail check, not in the default set) the highest supply-noise
               step (class edge, from the settled vdd_nom) that leaves the clamp gate below v_th,
               by bisection up to v_max
With `samples`, prepare() renders each deck as a Monte Carlo loop (one mismatch draw per seed,
setseed + reset per sample, results echoed after `FIDRAIL sample = k`; parse_samples splits them).
The clamp current is the current into the cell's rail port (probe Vmeas): it carries the clamp
device's terminal current (avalanche included) plus the small displacement current of the cell.
Every figure comes from ngspice .meas results echoed as `FIDRAIL name = value`; nothing is read
off a plot.
"""
from __future__ import annotations

import hashlib
import json
import re
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import asdict, dataclass, field
from pathlib import Path
from typing import Callable

import jinja2

from fidrail import kit
from fidrail.simulation import network
from fidrail.simulation.cells import CellSpec, load_classes

TEMPLATES = Path(__file__).resolve().parent / "templates"
CHECKS = ("pulse", "turnoff", "staysoff", "leakage")
# Largest time step per transient check. The edges (HBM rise 2-10 ns, the 1 ns noise step, the
# 10 ns turn-off step) are breakpoints, and ngspice's truncation-error control shortens the step on
# them whatever this cap is. The cap only sets the step on the slow tails (microseconds). Measured
# on the Magic-extracted rc_lv at tt against caps of 1 / 20 / 10 ns:
# - pulse: peak within 2 mV (1.588-1.590 V), on-time within 0.3 %;
# - stays-off: every figure equal to 4 digits;
# - turn-off: t_off within 0.4 % (2.02 us), gate fall within 1 % (0.60 us).
# The runs are 4-9 times shorter: the 360 finger devices of an extracted lv clamp make each step dear.
TMAX = {"pulse": "5n", "turnoff": "50n", "staysoff": "50n"}
STUDY_CHECKS = ("ramplimit", "noiselimit")

# Corner bundles: MOS corner, resistor / capacitor corner, temperature. ss pairs with the high
# (wcs) R and C values, ff with the low (bcs) ones. ff_hot is the leakage worst case (ff at 125 C,
# TOOLCHAIN.md); it is not in the default set.
CORNERS = {
    "tt": {"mos": "mos_tt", "res": "res_typ", "cap": "cap_typ", "temp": 25},
    "ss": {"mos": "mos_ss", "res": "res_wcs", "cap": "cap_wcs", "temp": 125},
    "ff": {"mos": "mos_ff", "res": "res_bcs", "cap": "cap_bcs", "temp": -40},
    "ff_hot": {"mos": "mos_ff", "res": "res_bcs", "cap": "cap_bcs", "temp": 125},
    # the comparative study's corners (thesis ch. III.1.2.1: the MOS cross corners and the R / C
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

PULSE_TSTOP = 10e-6        # long enough for the RC timer to release the gate (on-time figure)
STAYSOFF_SETTLE = 2.0      # noise step at (1 + STAYSOFF_SETTLE) x t_ramp
# ramplimit: default bisection bracket (rise time, s) and steps; 11 steps over 6 decades resolve 0.7 %
RAMP_BRACKET = (1e-9, 1e-3)
RAMP_STEPS = 11
# noiselimit: 8 steps over vdd_nom..v_max resolve 3 mV (lv) / 8 mV (hv). Each step holds the level for
# NOISE_HOLD: in every cell's staysoff run (schematic, tt) the gate peaked within 1 ns of the noise
# step and only fell over its 20 us hold (after the step the detector's RC node follows the rail and
# the driver's input overdrive shrinks); 2 us is twice the slowest detector time constant.
NOISE_STEPS = 8
NOISE_HOLD = 2e-6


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


def prepare(cell: CellSpec, corners: list[str], checks: list[str] = list(CHECKS),
            samples: range | None = None, variants: list[str] | None = None,
            ramp: tuple[float, float, int] | None = None, pulse_tstop: float = PULSE_TSTOP) -> list[Job]:
    """Write the adapted netlist, and per run its own folder <corner>/<run>/ with its deck and
    .spiceinit (<run>: check[_variant][_s<first seed>-<last seed>]); return the runs to do.
    `samples`: seeds of a Monte Carlo loop inside each deck (use with the 'mc' corner);
    `variants`: the HBM variants of the pulse check (default: all of hbm_network.yaml);
    `ramp`: (t_lo, t_hi, steps) of the ramplimit bisection (default RAMP_BRACKET, RAMP_STEPS);
    `pulse_tstop`: length of the HBM pulse transient (a Monte Carlo may cut it to a few on-times)."""
    for c in corners:
        if c not in CORNERS:
            raise kit.FidrailError(f"unknown corner '{c}' (have: {', '.join(CORNERS)})")
    for ch in checks:
        if ch not in CHECKS + STUDY_CHECKS:
            raise kit.FidrailError(f"unknown check '{ch}' (have: {', '.join(CHECKS + STUDY_CHECKS)})")
    t_lo, t_hi, steps = ramp or (*RAMP_BRACKET, RAMP_STEPS)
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
    jobs: list[Job] = []
    for cname in corners:
        corner = dict(CORNERS[cname], name=cname)
        for check in checks:
            vars_ = [None]
            if check == "pulse":
                vars_ = list(variants or net["bench_variants"])
            for var in vars_:
                stem = check if var is None else f"{check}_{var}"
                if loop:
                    stem += f"_s{loop['start']}-{loop['stop'] - 1}"
                # a folder per run: runs in parallel never share ngspice's working folder
                run_dir = base / cname / stem
                kit.write_spiceinit(run_dir)
                waves = None if check in ("leakage",) + STUDY_CHECKS or loop else run_dir / f"{stem}.waves.txt"
                ctx = dict(check=check, variant=var, cell=cell, klass=klass, klass_name=cell.klass,
                           corner=corner, models=models, include=include, template=f"{check}.cir.j2",
                           dut_nodes=_dut_nodes(cell, klass), waves=waves.name if waves else None,
                           samples=loop)
                if check == "pulse":
                    vc = network.stress_charge(net, var, klass["i_stress"])
                    ctx.update(v_charge=vc, hbm_cards=network.cards(net, var, vc, "pin"),
                               tstep="0.1n", tstop=pulse_tstop, tmax=TMAX["pulse"])
                elif check == "turnoff":
                    ctx.update(t0=1e-9, tstep="1n", tstop=klass["turn_off"]["t_stop"], tmax=TMAX["turnoff"])
                elif check == "staysoff":
                    t_noise = (1 + STAYSOFF_SETTLE) * klass["ramp"]["t_ramp"]
                    ctx.update(t_noise=t_noise, tstep="1n",
                               tstop=t_noise + klass["noise"]["t_hold"], tmax=TMAX["staysoff"])
                elif check == "ramplimit":
                    ctx.update(t_lo=f"{t_lo:.6g}", t_hi=f"{t_hi:.6g}", steps=steps)
                elif check == "noiselimit":
                    ctx.update(t0=100e-9, t_hold=NOISE_HOLD, steps=NOISE_STEPS, tstep="1n",
                               tstop=100e-9 + klass["noise"]["rise_s"] + NOISE_HOLD, tmax=TMAX["staysoff"])
                deck = run_dir / f"{stem}.cir"
                deck.write_text(env.get_template(f"{check}.cir.j2").render(**ctx))
                jobs.append(Job(cell, cname, check, var, deck, waves))
    return jobs


def _judge(job: Job, res: dict, klass: dict, net: dict) -> tuple[str, dict, list]:
    """Verdict, figures and reasons from the parsed results of one run."""
    fig: dict = {}
    why: list = []

    def need(*keys):
        miss = [k for k in keys if k not in res]
        if miss:
            why.append(f"no result for {', '.join(miss)} (see the .log beside the deck)")
        return not miss

    if job.check == "pulse":
        t_close = net["relay"]["t_close"]
        if not need("vpk", "ipk", "gpk"):
            return "ERROR", fig, why
        fig.update(v_peak=res["vpk"], i_peak=res["ipk"], gate_peak=res["gpk"],
                   t_v_peak=res.get("vpk_at"),
                   v_charge=network.stress_charge(net, job.variant, klass["i_stress"]))
        fig["t_response"] = res["t50"] - t_close if "t50" in res else None
        if "ton" in res and "toff" in res and res["toff"] > res["ton"]:
            fig["on_time"] = res["toff"] - res["ton"]
        elif "ton" in res and res.get("gend", 0) > klass["v_th"]:
            fig["on_time"] = None
            why.append("clamp gate still above v_th at the end of the bench (on-time > bench length)")
        else:
            fig["on_time"] = 0.0
        ok = res["vpk"] <= klass["v_max"]
        if not ok:
            why.append(f"peak rail voltage {res['vpk']:.3f} V > v_max {klass['v_max']} V")
        if fig["t_response"] is None:
            ok = False
            why.append("cell current never reached 50 % of i_stress")
        return ("PASS" if ok else "FAIL"), fig, why

    if job.check == "turnoff":
        lim = klass["turn_off"]
        if not need("ipk", "iend"):
            return "ERROR", fig, why
        fig.update(i_peak=res["ipk"], gate_peak=res.get("gpk"), i_end=res["iend"])
        t0 = 1e-9
        if res["iend"] >= lim["i_off"]:
            fig["t_off"] = None
            why.append(f"cell current {res['iend']:.3g} A still >= {lim['i_off']:g} A at "
                       f"{lim['t_stop']:g} s")
            return "FAIL", fig, why
        fig["t_off"] = res["toff"] - t0 if "toff" in res else 0.0
        fig["t_gate_off"] = res["gfall"] - t0 if "gfall" in res else 0.0
        if fig["t_off"] > lim["t_off_max"]:
            why.append(f"turn-off time {fig['t_off'] * 1e6:.2f} us > {lim['t_off_max'] * 1e6:g} us")
            return "FAIL", fig, why
        return "PASS", fig, why

    if job.check == "staysoff":
        if not need("iramp", "gramp", "gnoise", "inoise", "ipre", "iend"):
            return "ERROR", fig, why
        fig.update(i_ramp_peak=res["iramp"], gate_ramp_peak=res["gramp"], i_before_noise=res["ipre"],
                   i_noise_peak=res["inoise"], gate_noise_peak=res["gnoise"], i_end=res["iend"])
        ok = True
        if res["gramp"] >= klass["v_th"]:
            ok = False
            why.append(f"clamp gate reached {res['gramp']:.3f} V >= v_th during the power-up ramp")
        if res["iramp"] > klass["ramp"]["i_max"]:
            ok = False
            why.append(f"ramp current {res['iramp'] * 1e6:.2f} uA > {klass['ramp']['i_max'] * 1e6:g} uA")
        if res["gnoise"] >= klass["v_th"]:
            ok = False
            why.append(f"clamp gate reached {res['gnoise']:.3f} V >= v_th on the noise step "
                       f"to {klass['noise']['v_to']} V")
        return ("PASS" if ok else "FAIL"), fig, why

    if job.check == "ramplimit":
        if not need("tlo", "thi"):
            return "ERROR", fig, why
        # tlo: slowest rise seen to fire; when it is still the bracket's lower end nothing fired
        lo_end, hi_end = _ramp_bracket(job.deck)
        fig.update(t_fire=res["tlo"], t_safe=res["thi"],
                   below_bracket=res["tlo"] <= lo_end * (1 + 1e-9),
                   above_bracket=res["thi"] >= hi_end * (1 - 1e-9))
        return "PASS", fig, why

    if job.check == "noiselimit":
        if not need("vlo", "vhi", "fired"):
            return "ERROR", fig, why
        # v_safe: the highest step level withstood; never_fired: withstood every level up to v_max
        fig.update(v_safe=res["vlo"], v_fire=res["vhi"] if res["fired"] else None,
                   never_fired=not res["fired"], v_max=klass["v_max"])
        return "PASS", fig, why

    if job.check == "leakage":
        if not need("ileak"):
            return "ERROR", fig, why
        fig.update(i_leak=res["ileak"], gate=res.get("vg"), rc=res.get("vrc"))
        if res["ileak"] > klass["i_leak_max"]:
            why.append(f"leakage {res['ileak'] * 1e6:.3g} uA > {klass['i_leak_max'] * 1e6:g} uA")
            return "FAIL", fig, why
        return "PASS", fig, why
    raise AssertionError(job.check)


def _ramp_bracket(deck: Path) -> tuple[float, float]:
    """The bisection bracket written into a ramplimit deck (set fidrail_lo / fidrail_hi)."""
    text = Path(deck).read_text()
    lo = float(re.search(r"^set fidrail_lo = (\S+)$", text, re.M).group(1))
    hi = float(re.search(r"^set fidrail_hi = (\S+)$", text, re.M).group(1))
    return lo, hi


def parse_samples(text: str) -> dict[int, dict]:
    """Per seed, the results a Monte Carlo deck echoed after its `FIDRAIL sample = k` line."""
    parts = re.split(r"^FIDRAIL sample = (\d+)\s*$", text, flags=re.M)
    return {int(parts[i]): network.parse_results(parts[i + 1]) for i in range(1, len(parts) - 1, 2)}


def display_path(p: Path) -> str:
    """Repo-relative when inside the repo, else absolute."""
    p = Path(p).resolve()
    try:
        return str(p.relative_to(kit.REPO))
    except ValueError:
        return str(p)


# Hang guard per ngspice run, not a limit: a run still going after it is stopped and fails (verdict
# ERROR, never remembered), so it can never change a result.  The decks bound the work by steps and
# iteration counts only.  An R+C netlist with a few hundred clamp fingers (lv: 360) takes 4-12 min per
# HBM run on a loaded 8-core machine, so the guard is an hour.
RUN_TIMEOUT = 3600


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
    base = dict(cell=cell.name, kind=cell.kind, klass=cell.klass, netlist=display_path(cell.netlist),
                corner=job.corner, temp=CORNERS[job.corner]["temp"], check=job.check,
                variant=job.variant, deck=str(job.deck),
                waves=str(job.waves) if job.waves else None)
    try:
        proc = kit.run(kit.ngspice_cmd(job.deck), cwd=job.deck.parent, log=log,
                       env=kit.spice_env(), timeout=RUN_TIMEOUT)
    except kit.FidrailError as exc:
        return Result(**base, verdict="ERROR", reasons=[str(exc)], seconds=time.monotonic() - t)
    res = network.parse_results(proc.stdout)
    verdict, fig, why = _judge(job, res, klass, net)
    if verdict == "ERROR" and proc.returncode != 0:
        why.append(f"ngspice exit code {proc.returncode}")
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


# The code that turns a finished run into its verdict: the judging here and the result parsing and
# HBM charge of network.py (the templates are in the rendered decks, the netlist code in the netlist).
BENCH_CODE = (Path(__file__), Path(network.__file__))
# The checks whose verdict reads the HBM network (_judge: the relay's t_close, stress_charge).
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

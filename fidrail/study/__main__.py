"""Run the comparative study: corners, then Monte Carlo, for every registered cell and the kit clamps.

  python3 -m fidrail.study [--samples 200] [--seed 1] [--cells A,B] [--netlist auto|schematic] [--jobs N]

Per cell into build/study/<cell>/: corners.json (bench results), mc.json (per-seed figures) and
summary.json (what fidrail.report.comparison reads). Corner results are reused when nothing that
decides them changed (benches.load_cached: decks, netlist, models, limits); --rerun simulates them again. Exit code 0 when written (failing
checks are study results, not errors), 2 on an error (one line): a corner run or a Monte Carlo sample
that ended in ERROR is one (benches.unfinished, montecarlo.unfinished), never a study result, and so
is a Monte Carlo of fewer seeds than its mismatch check needs (montecarlo.need_seeds, MIN_SEEDS).
A study of some cells (--cells) writes their summaries only: fidrail.report.comparison then writes
its comparison under build/ and leaves the committed reports/ as they are.
"""
from __future__ import annotations

import argparse
import hashlib
import json
import os
import sys
import time
from dataclasses import asdict
from pathlib import Path

from fidrail import kit
from fidrail.simulation import benches, figures
from fidrail.simulation.cells import load_classes
from fidrail.study import cells as studycells
from fidrail.study import corners, montecarlo

OUT = kit.BUILD / "study"


def log(msg: str) -> None:
    print(f"[study {time.strftime('%H:%M:%S')}] {msg}", flush=True)


def nominal_ramp(results: list[benches.Result]) -> float:
    """The tt fastest safe rise, centre of the Monte Carlo bisection bracket."""
    v = corners.figure(results, "tt", "t_safe_rise")
    if v is None:
        raise kit.FidrailError(f"{results[0].cell}: no tt fastest safe rise to centre the Monte Carlo bracket on")
    return v


def nominal_on_time(results: list[benches.Result]) -> float | None:
    """The longest tt on-time under HBM over the stress variants (None: still on at the end of the
    bench)."""
    f = figures.BY_KEY["on_time_hbm"]
    ons = [r.figures.get(f.key) for r in results
           if r.corner == "tt" and r.check == f.check and r.variant in f.variants]
    return None if not ons or None in ons else max(ons)


def run(names: list[str], samples: int, seed: int = 1, prefer: str = "auto", workers: int | None = None,
        rerun: bool = False, corner_list=corners.CORNERS, mc_corner: str = "mc", quiet: bool = False,
        keep_done: bool = False, samples_transient: int | None = None,
        pulse_tstop: float = figures.PULSE_TSTOP) -> dict:
    """`samples_transient`: seeds of the pulse and fastest-safe-rise Monte Carlo when fewer than the
    leakage's; `pulse_tstop`: length of the corners' HBM transient (default the bench's)."""
    workers = workers or benches.parallel_jobs()
    say = (lambda m: None) if quiet else log
    cells = [studycells.load(n, prefer) for n in names]
    t0 = time.monotonic()
    seeds = range(seed, seed + samples)
    tseeds = range(seed, seed + min(samples, samples if samples_transient is None else samples_transient))
    # the Monte Carlo's mismatch check needs MIN_SEEDS draws: refused before the corners run, not
    # after them (montecarlo.check_spread refuses it there too)
    montecarlo.need_seeds(len(seeds))

    def progress(cell, job, secs):
        say(f"  {cell} {job.deck.name} {secs:.1f} s")

    summaries = {}
    for c in cells:                     # one cell at a time: its results are written when done
        d = OUT / c.name
        cl = corners.applicable(c.spec, corner_list)
        jobs = corners.prepare(c.spec, cl, pulse_tstop)
        # What decides the whole summary: the corner decks (with netlist, models, bench code and
        # limits: benches.deck_key; the Monte Carlo decks follow from their results), the Monte
        # Carlo code and its seeds.
        key = hashlib.sha256((benches.deck_key(jobs) + Path(montecarlo.__file__).read_text()
                              + repr((mc_corner, list(seeds), list(tseeds)))).encode()).hexdigest()
        if keep_done and (d / "summary.json").is_file():
            s = json.loads((d / "summary.json").read_text())
            if s.get("key") == key:
                say(f"{c.name}: done before with the same decks, limits and seeds, kept")
                summaries[c.name] = s
                continue
        # 1. corners
        path = d / "corners.json"
        rs = None if rerun else benches.load_cached(jobs, path)
        if rs is not None:
            say(f"{c.name}: corner results unchanged, reused")
        else:
            say(f"{c.name}: corners, {len(jobs)} runs, {workers} at once")
            rs = benches.run_all(jobs, None, workers)
            # A run that did not finish (tool error, hang guard) is no study result: it fails the
            # study rather than ranking the cell on the corners that did finish.
            if why := benches.unfinished(rs):
                raise kit.FidrailError(f"{c.name}: {why}")
            benches.save(rs, path, jobs)
        # 2. Monte Carlo
        jobs = montecarlo.prepare(c.spec, seeds, nominal_ramp(rs), 2 * workers, mc_corner, nominal_on_time(rs),
                                  tseeds)
        say(f"{c.name}: Monte Carlo, {samples} samples, {workers} ngspice at once")
        r = montecarlo.run({c.name: jobs}, workers, None if quiet else progress)[c.name]
        (d / "mc.json").write_text(json.dumps(asdict(r), indent=0))
        w, h, area_src = studycells.area(c.name)
        klass = load_classes()[c.klass]
        s = {"cell": c.name, "key": key, "klass": c.klass, "kind": c.spec.kind, "netlist": c.netlist_note,
             "area_um2": w * h, "size_um": [w, h], "area_source": area_src,
             "corners": {fk: {cn: corners.figure(rs, cn, fk) for cn in cl} for fk in corners.FIGURES},
             "worst": {fk: corners.worst_entry(rs, fk, cl, klass, pulse_tstop) for fk in corners.FIGURES},
             "ramp_cost": {cn: corners.ramp_cost(rs, cn) for cn in cl},
             "corners_skipped": [cn for cn in corner_list if cn not in cl],
             "corner_pulse_tstop_s": pulse_tstop,
             "not_passing": corners.verdicts(rs),
             "mc": dict(montecarlo.summary(r), workers=workers, load_avg=round(os.getloadavg()[1], 1),
                        pulse_tstop_s=montecarlo.pulse_tstop(nominal_on_time(rs)))}
        (d / "summary.json").write_text(json.dumps(s, indent=1))
        summaries[c.name] = s
        say(f"{c.name}: MC {samples} samples, leakage median {s['mc']['figures']['i_leak'].get('median')}, "
            f"samples/s {s['mc']['samples_per_s']}")
    say(f"study done in {time.monotonic() - t0:.0f} s")
    return summaries


def main(argv: list[str] | None = None) -> int:
    """Exit code (every entry point's, README.md) 0: the study written (a failing check is a study
    result); 2: could not run -- bad input, no kit, no ngspice, a run in ERROR (one line on stderr)."""
    ap = argparse.ArgumentParser(prog="python3 -m fidrail.study", description=__doc__.splitlines()[0])
    ap.add_argument("--samples", type=int, default=200)
    ap.add_argument("--seed", type=int, default=1, help="first seed (seeds seed .. seed+samples-1)")
    ap.add_argument("--cells", help="comma list (default: every registered cell and the kit clamps)")
    ap.add_argument("--netlist", default="auto", choices=("auto", "schematic"))
    ap.add_argument("--jobs", type=int, help="ngspice processes at once (default one per core)")
    ap.add_argument("--samples-transient", type=int,
                    help="seeds of the pulse and fastest-safe-rise Monte Carlo (default: --samples)")
    ap.add_argument("--corners", default=",".join(corners.CORNERS),
                    help="comma list (default all; capacitor corners only run on cells with a MIM cap)")
    ap.add_argument("--pulse-tstop", type=float, default=figures.PULSE_TSTOP,
                    help="length of the corners' HBM transient, s (default the bench's)")
    ap.add_argument("--rerun", action="store_true", help="simulate the corners again even when unchanged")
    ap.add_argument("--keep-done", action="store_true",
                    help="keep a cell's summary made from the same decks, limits and seeds (resume a stopped study)")
    args = ap.parse_args(argv)
    try:
        # every argument before the kit, the kit and ngspice before the first run: bad input stops
        # the study in a second, not after the cells before it have run
        known = studycells.names()
        # `--cells ''` names no cell: an error, never the whole study (the default is --cells left out)
        names = benches.known(args.cells, known, "cell") if args.cells is not None else known
        if not names:
            raise kit.FidrailError("no cell given (--cells)")
        corner_list = tuple(benches.known(args.corners, benches.CORNERS, "corner"))
        if not corner_list:
            raise kit.FidrailError("no corner given (--corners)")
        for opt, v in (("--samples", args.samples), ("--jobs", args.jobs),
                       ("--samples-transient", args.samples_transient)):
            if v is not None and v < 1:
                raise kit.FidrailError(f"{opt} {v}: give at least 1")
        if not args.pulse_tstop > 0:
            raise kit.FidrailError(f"--pulse-tstop {args.pulse_tstop}: give a time above 0 s")
        kit.pdk_root()
        kit.tool("ngspice")
        run(names, args.samples, args.seed, args.netlist, args.jobs, args.rerun,
            corner_list=corner_list, keep_done=args.keep_done,
            samples_transient=args.samples_transient, pulse_tstop=args.pulse_tstop)
        return 0
    except (kit.FidrailError, OSError) as exc:
        return kit.cli_error(exc)


if __name__ == "__main__":
    sys.exit(main())

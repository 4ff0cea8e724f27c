"""Run the stress benches of one cell.

  python3 -m fidrail.simulation.run --cell fidrail_clamp_rc_lv \
      --netlist fidrail/cells/schematics/fidrail_clamp_rc_lv.cdl --kind schematic --corners tt,ss

Decks, logs and waveforms go to build/sim/<cell>/<kind>/<corner>/<run>/ (one folder per ngspice run;
<run> is the check, with the HBM tester variant for pulse), the results to
build/sim/<cell>/<kind>/results.json. Exit code (every entry point's, README.md) 0 when every check
passes, 1 when one fails, 2 when the benches could not run: bad input, no kit, no ngspice, or a run
that ended in ERROR (ngspice failed or printed an error, or its hang guard killed it: a run that did
not finish is no failed check), printed as one line.
"""
from __future__ import annotations

import argparse
import re
import sys
import time
from pathlib import Path

from fidrail import kit
from fidrail.simulation import benches, cells, figures


def _fmt(v, unit: str, scale: float = 1.0, nd: int = 3) -> str:
    if v is None:
        return "n/a"
    return f"{v * scale:.{nd}g} {unit}"


def headline(r: benches.Result) -> str:
    """One line of a run's figures (definitions: fidrail.simulation.figures)."""
    f = r.figures
    if r.check == "pulse" and "v_peak_2kv" in f:
        return f"2 kV: Vpk {_fmt(f.get('v_peak_2kv'), 'V')}, pin Ipk {_fmt(f.get('i_pin_peak_2kv'), 'A')}"
    if r.check == "pulse":
        end = f" ({f['on_time_end']})" if f.get("on_time_end") else ""
        return (f"Vpk {_fmt(f.get('v_peak'), 'V')}, clamp Ipk {_fmt(f.get('i_clamp_peak'), 'A')}, "
                f"delay {_fmt(f.get('t_response'), 'ns', 1e9)}, on {_fmt(f.get('on_time_hbm'), 'us', 1e6)}{end}, "
                f"tester rise {_fmt(f.get('t_tester_rise'), 'ns', 1e9)}")
    if r.check == "turnoff":
        return (f"t_off {_fmt(f.get('t_off'), 'us', 1e6)}, powered on-time {_fmt(f.get('on_time_powered'), 'us', 1e6)}, "
                f"clamp Ipk {_fmt(f.get('i_clamp_peak'), 'A')}")
    if r.check == "staysoff":
        return (f"ramp: clamp Ipk {_fmt(f.get('i_clamp_ramp'), 'mA', 1e3)}, gate {_fmt(f.get('gate_ramp_peak'), 'V')}; "
                f"step: clamp Ipk {_fmt(f.get('i_clamp_noise'), 'mA', 1e3)}, gate {_fmt(f.get('gate_noise_peak'), 'V')}")
    if r.check == "leakage":
        return f"I_leak {_fmt(f.get('i_leak'), 'uA', 1e6)} (clamp {_fmt(f.get('i_clamp_leak'), 'uA', 1e6)})"
    if r.check == "ramplimit":
        return f"fastest safe rise {_fmt(f.get('t_safe_rise'), 'us', 1e6)} (fires at {_fmt(f.get('t_fire'), 'us', 1e6)})"
    if r.check == "rampcost":
        parts = []
        for tr in figures.RAMP_COST_RISES:
            ki, kq = figures.cost_keys(tr)
            parts.append(f"{tr * 1e9:g} ns: {_fmt(f.get(ki), 'A')}, {_fmt(f.get(kq), 'nC', 1e9)}")
        return "; ".join(parts)
    if r.check == "noiselimit":
        if f.get("never_fired"):
            return f"withstands every step up to v_max {_fmt(f.get('v_max'), 'V')}"
        return f"fires on a step to {_fmt(f.get('v_fire_noise'), 'V')} (withstands {_fmt(f.get('v_safe'), 'V')})"
    return ""


# A cell or netlist kind names a folder, build/sim/<cell>/<kind>/: a name, never a path ("../..", "a/b"),
# which would put the decks and results outside build/sim.
NAME = re.compile(r"[A-Za-z0-9][A-Za-z0-9_-]*")


def run(cell: str, netlist: Path | None, kind: str, corners: list[str], klass: str | None = None,
        checks: list[str] | None = None, quiet: bool = False, workers: int | None = None,
        gate: str | None = None, rc: str | None = None, reuse: bool = False,
        variants: list[str] | None = None, leakage_corners: list[str] = ()) -> list[benches.Result]:
    """Run the benches; with `reuse`, return the saved results instead when nothing that decides
    them changed (benches.load_cached). `variants`: HBM tester variants (default all);
    `leakage_corners`: the leakage check also at these corners (benches.prepare_with_leakage)."""
    spec = cells.spec(cell, netlist, kind, klass, gate=gate, rc=rc)
    jobs = benches.prepare_with_leakage(spec, corners, checks or list(benches.CHECKS), leakage_corners,
                                        variants=variants)
    out = benches.sim_dir(spec) / "results.json"
    if reuse:
        cached = benches.load_cached(jobs, out)
        if cached is not None:
            if not quiet:
                print(f"{cell} {kind}: results unchanged, reused {kit.display_path(out)}", flush=True)
            return cached

    def progress(i, n, r):
        if not quiet:
            print(f"[{i:2}/{n}] {r.cell} {r.kind} {r.corner:6} {r.label:16} {r.verdict:5} "
                  f"{r.seconds:6.1f} s  {headline(r)}", flush=True)

    results = benches.run_all(jobs, progress, workers)
    benches.save(results, out, jobs)
    return results


def summary(results: list[benches.Result]) -> str:
    lines = [f"{'corner':7} {'check':16} {'verdict':7} figures"]
    for r in results:
        lines.append(f"{r.corner:7} {r.label:16} {r.verdict:7} {headline(r)}")
        for why in r.reasons:
            lines.append(f"{'':33}- {why}")
    v = benches.check_verdicts(results)
    lines.append("per check: " + ", ".join(f"{c}/{k} {s}" for (c, k), s in v.items()))
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> int:
    """Exit code 0: every check passes; 1: a check fails; 2: could not run or a run in ERROR."""
    ap = argparse.ArgumentParser(prog="python3 -m fidrail.simulation.run",
                                 description="Fidrail stress benches for one clamp cell.")
    ap.add_argument("--cell", required=True, help="cell name (.SUBCKT name), e.g. fidrail_clamp_rc_lv, "
                    "or a kit reference: " + ", ".join(cells.KIT_REFS))
    ap.add_argument("--netlist", type=Path, help="CDL/SPICE netlist with .SUBCKT <cell> iovdd iovss vdd vss "
                    "(default: fidrail/cells/schematics/<cell>.cdl; ignored for kit references)")
    ap.add_argument("--kind", default="schematic", help="netlist kind, names the build folder "
                    "(schematic, extracted, ...)")
    ap.add_argument("--class", dest="klass", help="voltage class (default: from the cell name)")
    ap.add_argument("--corners", default="tt,ss", help="comma list of " + ",".join(benches.CORNERS))
    ap.add_argument("--checks", default=",".join(benches.CHECKS),
                    help="comma list of " + ",".join(benches.CHECKS + benches.STUDY_CHECKS))
    ap.add_argument("--gate-node", help="clamp-gate node inside the cell (default: gate)")
    ap.add_argument("--rc-node", help="RC node inside the cell, for the plots (default: rc)")
    ap.add_argument("--jobs", type=int, help="parallel ngspice runs (default: one per core)")
    args = ap.parse_args(argv)
    try:
        # every argument, the kit and ngspice before the first run (benches.prepare writes decks)
        for opt, v in (("--cell", args.cell), ("--kind", args.kind)):
            if not NAME.fullmatch(v):
                raise kit.FidrailError(f"{opt} {v!r}: not a name (letters, digits, _ and -): it names the "
                                       f"folder build/sim/<cell>/<kind>/")
        if args.kind != "kit" and args.netlist is not None and not args.netlist.is_file():
            raise kit.FidrailError(f"netlist not found: {args.netlist}")
        corners = benches.known(args.corners, benches.CORNERS, "corner")
        if not corners:
            raise kit.FidrailError("no corner given (--corners)")
        checks = benches.known(args.checks, benches.CHECKS + benches.STUDY_CHECKS, "check")
        if not checks:
            # run() reads no checks as every check: `--checks ''` asks for none, which is no run
            raise kit.FidrailError("no check given (--checks)")
        if args.jobs is not None and args.jobs < 1:
            raise kit.FidrailError(f"--jobs {args.jobs}: give at least 1")
        kit.pdk_root()
        kit.tool("ngspice")
        t = time.monotonic()
        results = run(args.cell, args.netlist, args.kind, corners, args.klass, checks, workers=args.jobs,
                      gate=args.gate_node, rc=args.rc_node)
        print()
        print(summary(results))
        print(f"wall time {time.monotonic() - t:.1f} s, {len(results)} runs, "
              f"{args.jobs or benches.parallel_jobs()} at once; results in "
              f"{Path(results[0].deck).parents[2] / 'results.json'}")
        # a run in ERROR has no verdict of its own: the benches could not run, which is no failed check
        if why := benches.unfinished(results):
            raise kit.FidrailError(why)
        return 0 if all(r.verdict == "PASS" for r in results) else 1
    except (kit.FidrailError, OSError) as exc:
        return kit.cli_error(exc)


if __name__ == "__main__":
    sys.exit(main())

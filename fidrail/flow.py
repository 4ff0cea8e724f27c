"""The library flow: build cells, verify them, simulate them into datasheets, write their views.

  python3 -m fidrail.flow all [--cells NAME,...]      (what `make` runs)
  python3 -m fidrail.flow build|verify|report|views [--cells NAME,...]

A run on some cells changes only their files: `verify` replaces their rows of reports/verification.md
(fidrail.verification.summary), `report` and `views` write their folders of library/.

`all` runs the steps in that order: the datasheet step (fidrail.report with its defaults: schematic,
Magic and klayout-pex netlists on every bench at tt, ss, ff, the leakage bench also at ff 125 C)
writes library/<cell>/leakage.json, which the Liberty views then carry. (`python3 -m fidrail.report
--kinds ''` writes the sheets without the extractions.)

Exit code (every entry point's, README.md): 0 when every step ran and the verification passed, 1 when
the kit DRC or LVS found a fault (reports/verification.md), 2 when it could not run: bad input, no
kit, a missing tool or a datasheet bench in ERROR (one line on stderr).
"""
from __future__ import annotations

import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from fidrail import kit
from fidrail.cells import registry
from fidrail.verification import summary
from fidrail.verification.drc import run_drc
from fidrail.verification.lvs import run_lvs
from fidrail.views.write import cell_box, write_views

LIBRARY = kit.REPO / "library"
REPORTS = kit.REPO / "reports"


def log(msg: str) -> None:
    print(f"[fidrail {time.strftime('%H:%M:%S')}] {msg}", flush=True)


def build(names) -> dict[str, Path]:
    out = {}
    for name in names:
        t0 = time.time()
        out[name] = registry.cell(name).build()
        log(f"built {name} in {time.time() - t0:.1f} s -> {out[name]}")
    return out


def views(names) -> None:
    for name in names:
        write_views(name, LIBRARY / name)
        log(f"views of {name} -> {LIBRARY / name}")


def verify(names) -> list[dict]:
    """The kit DRC and LVS of each cell, all at once (the cores shared among them); their rows of
    reports/verification.md replaced, every other row left as it was (fidrail.verification.summary)."""
    report = REPORTS / "verification.md"
    # before the first kit run: a report whose rows cannot be kept stops the step at once, and so does
    # a checkout whose commit cannot be named (each row names the commit it was made at: outside a
    # git checkout, an error, never a row of "unknown")
    kept = summary.rows(report, every=set(registry.CELLS) <= set(names))
    commit = kit.report_commit()
    cores = max(1, kit.cores() // max(1, len(names)))

    def one(name):
        spec = registry.cell(name)
        log(f"{name}: kit DRC started ({cores} core(s))")
        drc = run_drc(spec.gds(), name, kit.BUILD / "drc" / name, cores=cores)
        log(f"{name}: kit DRC done, {drc.markers} marker(s) in {drc.seconds:.0f} s; kit LVS started")
        lvs = run_lvs(spec.gds(), spec.cdl, name, kit.BUILD / "lvs" / name, lef=spec.lef)
        log(f"{name}: kit LVS done, {'match' if lvs.match else 'MISMATCH'} in {lvs.seconds:.0f} s")
        return {"cell": name, "drc": drc, "lvs": lvs}

    with ThreadPoolExecutor(max_workers=len(names)) as pool:
        results = list(pool.map(one, names))
    new = {r["cell"]: summary.row(r["cell"], cell_box(registry.cell(r["cell"]).gds(), r["cell"]), r["drc"],
                                  r["lvs"], commit, cores) for r in results}
    summary.write(report, kept, new, list(registry.CELLS))
    log(f"wrote {kit.display_path(report)}: the rows of {', '.join(names)}"
        + ("" if not kept else f"; the rows of {', '.join(c for c in kept if c not in new)} kept as they were"))
    return results


# The tools each step starts (kit.tool names them when missing): checked before the first step, so a
# missing one stops the flow at once rather than after hours of the steps before it.  `build` draws
# devices with Magic and sizes by ngspice runs; `verify` runs the kit's DRC and LVS scripts in
# kit.kit_python(); `report` extracts with Magic and klayout-pex (which needs the klayout executable).
STEP_TOOLS = {"build": ("magic", "ngspice"), "verify": (), "report": ("ngspice", "magic", "klayout"), "views": ()}


def main(argv=None) -> int:
    """Exit code 0: ran and the verification passed; 1: a DRC or LVS fault; 2: could not run."""
    ap = argparse.ArgumentParser(prog="python3 -m fidrail.flow", description="Fidrail library flow")
    ap.add_argument("step", choices=["all", "build", "verify", "report", "views"])
    ap.add_argument("--cells", nargs="*", default=list(registry.CELLS),
                    help="comma list, as every entry point takes it (names apart also do; default: every cell)")
    args = ap.parse_args(argv)
    try:
        # `--cells a,b` as the other entry points take it, `--cells a b` as before
        args.cells = [n for a in args.cells for n in a.split(",") if n]
        if not args.cells:
            raise kit.FidrailError("no cell given (--cells)")
        for n in args.cells:
            registry.cell(n)
        kit.pdk_root()
        steps = list(STEP_TOOLS) if args.step == "all" else [args.step]
        for t in dict.fromkeys(t for s in steps for t in STEP_TOOLS[s]):
            kit.tool(t)
        if "verify" in steps:
            kit.kit_python()
            kit.report_commit()         # the report's rows name it: none, and nothing is run
        if "report" in steps:
            from fidrail.verification import pex
            pex.kpex_exe()
        if args.step in ("verify", "views"):
            # both read the layout the build step wrote (the report step builds a missing one itself):
            # without it, one line naming the step to run, before the kit's DRC starts or a view is written
            missing = [n for n in args.cells if not registry.cell(n).gds().is_file()]
            if missing:
                where = ", ".join(kit.display_path(registry.cell(n).gds()) for n in missing)
                raise kit.FidrailError(f"{args.step}: no layout of {', '.join(missing)} ({where}): run "
                                       f"`python3 -m fidrail.flow build --cells {','.join(missing)}` first")
        if args.step in ("all", "build"):
            build(args.cells)
        if args.step in ("all", "verify"):
            results = verify(args.cells)
            if any(r["drc"].markers or not r["lvs"].match for r in results):
                log("verification FAILED (see reports/verification.md)")
                return 1
        if args.step in ("all", "report"):
            from fidrail.report.__main__ import main as datasheets
            if datasheets(["--cells", ",".join(args.cells)]) != 0:
                return 2
        if args.step in ("all", "views"):
            views(args.cells)
    except (kit.FidrailError, OSError) as exc:
        return kit.cli_error(exc)
    return 0


if __name__ == "__main__":
    sys.exit(main())

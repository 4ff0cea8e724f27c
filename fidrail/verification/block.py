"""The Fidrail block: ORFS's own gcd for ihp-sg13g2 padded as the platform pads it, once with the
kit's power pads and once with the Fidrail rc clamps in place of sg13g2_IOPadVdd / IOPadIOVdd.

  python3 -m fidrail.verification.block [--stage floorplan|final] [--variants fidrail,kit]
                                        [--cores N] [--run-dir DIR]

The design files are fidrail/verification/block/ (config.mk, pad.tcl, gcd_padded.v,
constraint.sdc); ORFS runs each variant into <run-dir>/<variant> (block_orfs).  floorplan: synthesis
and the floorplan with the power grid (2_floorplan.odb), then the check of the Fidrail variant's
floorplan (check_floorplan).  final: on to 6_final.gds, then the kit's DRC of both final layouts
at once, their markers per rule compared, mandatory and recommended apart, and the floating
guard-band nets of both (block_checks); reports/block.md (block_report).

Exit code (every entry point's, README.md): 0 every check passed; 1 a check failed (a mandatory
DRC rule with more markers in the Fidrail block than in the kit block, a floating guard-band net in
the Fidrail block, a problem of the floorplan check); 2 could not run (bad input, a missing tool or
file, an ORFS stage or a check that failed to run), one line on stderr.
"""
from __future__ import annotations

import argparse
import shlex
import sys
import time
from pathlib import Path

from fidrail import kit
from fidrail.kit import FidrailError
from fidrail.verification import block_checks as checks
from fidrail.verification import block_orfs as orfs
from fidrail.verification import pin_landing
from fidrail.verification.block_orfs import log

REPORT = kit.REPO / "reports" / "block.md"


def check_floorplan(odb: Path, work: Path, cells: Path) -> list[str]:
    """The Fidrail variant's floorplan, after ORFS's power grid: no power strap or via the flow
    added lands on a Fidrail cell outside its pins (fidrail.verification.pin_landing); `cells` is
    the folder of our cells' GDS the run read.  Returns the problems found."""
    gds = {c: cells / c / f"{c}.gds" for c in orfs.OUR_CELLS}
    problems = pin_landing.check(odb, work / "pin_landing", gds)
    log("fidrail: floorplan check (pin landing): " + ("; ".join(problems) if problems else "no problem"))
    return problems


def parse_variants(text: str) -> list[str]:
    items = [v.strip() for v in text.split(",")]
    if not text.strip() or any(not v for v in items):
        raise FidrailError(f"--variants {text!r}: give a comma list of {', '.join(orfs.VARIANTS)}")
    bad = [v for v in items if v not in orfs.VARIANTS]
    if bad:
        raise FidrailError(f"--variants: unknown variant {bad[0]!r} (known: {', '.join(orfs.VARIANTS)})")
    if len(set(items)) != len(items):
        raise FidrailError(f"--variants {text!r}: a variant named twice")
    return [v for v in orfs.VARIANTS if v in items]


def run_variant(variant: str, run_dir: Path, stage: str, cores: int, library: Path, cells: Path,
                floorplan_problems: dict) -> orfs.VariantRun:
    run = orfs.start(variant, run_dir / variant)
    log(f"{variant}: ORFS into {kit.display_path(run.work)} on {cores} core(s), to {stage}")
    for target in orfs.TARGETS[stage]:
        result = orfs.run_target(run, target, cores, library, cells)
        if target == "floorplan":
            log(f"{variant}: floorplan (with the power grid): {result}")
            if variant == "fidrail":
                floorplan_problems[variant] = check_floorplan(result, run.work, cells)
    for note in run.notes:
        log(f"{variant}: note: {note}")
    return run


def final_checks(runs: dict[str, orfs.VariantRun], library: Path, cores: int) -> dict:
    flow = orfs.flow_home()
    gds = {v: r.result("finish") for v, r in runs.items()}
    drc = checks.drc_both(gds, {v: r.work / "drc" for v, r in runs.items()}, cores, log)
    cmp = checks.Comparison(drc["fidrail"].by_rule, drc["kit"].by_rule)
    bands, band_errors = {}, {}
    for v, r in runs.items():
        deff = r.results / "6_final.def"
        labelled = checks.label_rails(gds[v], deff, v, r.work / f"{orfs.TOP}_{v}_labelled.gds")
        lefs = checks.io_lefs(flow) + sorted(library.rglob("*.lef"))
        try:
            sizes = checks.cell_sizes(lefs, labelled)
            bands[v] = checks.band_nets(labelled, deff, sizes, cores)
            log(f"guard bands, {v} block: {bands[v].summary()} ({bands[v].seconds:.0f} s)")
            for f in bands[v].floating:
                log(f"  floating: {f.text()}")
        except FidrailError as exc:
            # (the floating-net count cannot run: an error, never 0; the rest of the run goes on)
            band_errors[v] = " ".join(str(exc).split())
            log(f"guard bands, {v} block: could not run: {band_errors[v]}")
    return {"drc": drc, "cmp": cmp, "bands": bands, "band_errors": band_errors}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m fidrail.verification.block",
                                 description="ORFS's gcd in the kit's pad ring with the Fidrail clamps and "
                                             "with the kit's power pads: ORFS to the stage, kit DRC compared, "
                                             "floating guard-band nets")
    ap.add_argument("--stage", choices=("floorplan", "final"), default="final")
    ap.add_argument("--variants", default=",".join(orfs.VARIANTS),
                    help="comma list of fidrail, kit (final needs both: it compares them)")
    ap.add_argument("--cores", type=int, default=4, help="NUM_CORES of each ORFS run; the two DRC runs share them")
    ap.add_argument("--run-dir", type=Path, default=None, help="output folder (default build/block)")
    args = ap.parse_args(argv)
    command = "python3 -m fidrail.verification.block " + shlex.join(sys.argv[1:] if argv is None else argv)
    t_start = time.time()
    try:
        variants = parse_variants(args.variants)
        if args.cores < 1:
            raise FidrailError(f"--cores {args.cores}: give at least 1")
        if args.stage == "final" and variants != list(orfs.VARIANTS):
            raise FidrailError("--stage final compares the two blocks: give --variants fidrail,kit")
        run_dir = Path(args.run_dir or kit.BUILD / "block").resolve()
        if run_dir.exists() and not run_dir.is_dir():
            raise FidrailError(f"--run-dir {run_dir} is a file, not a folder")
        views = orfs.check_inputs(args.stage)          # every input before any folder is made
        commit = kit.report_commit()                    # the report names it: no run without one
        run_dir.mkdir(parents=True, exist_ok=True)
        library, cells, digests = orfs.snapshot_views(views, run_dir / "views")
        log(f"our views copied into {kit.display_path(run_dir / 'views')} (FIDRAIL_LIBRARY, FIDRAIL_CELLS)")
        runs, fp = {}, {}
        for v in variants:
            runs[v] = run_variant(v, run_dir, args.stage, args.cores, library, cells, fp)
        final = final_checks(runs, library, args.cores) if args.stage == "final" else None
    except (FidrailError, OSError) as exc:
        return kit.cli_error(exc)
    from fidrail.verification import block_report
    faults = [f"floorplan check: {p}" for p in fp.get("fidrail", [])]
    if final is not None:
        faults += checks.verdict(final["cmp"], final["bands"])
    info = {"command": command, "commit": commit, "cores": args.cores, "stage": args.stage, "digests": digests,
            "seconds": time.time() - t_start, "floorplan": fp}
    errors = [f"floating guard-band nets of the {v} block could not be counted: {e}"
              for v, e in (final or {}).get("band_errors", {}).items()]
    out = REPORT if (args.stage == "final" and not errors) else run_dir / "block.md"
    block_report.write(out, runs, final, faults, errors, info)
    log(f"report: {kit.display_path(out)}")
    for f in faults:
        log(f"FAILED: {f}")
    if errors:
        return kit.cli_error(FidrailError("; ".join(errors) + f" (report in {out})"))
    log("result: " + ("; ".join(faults) if faults else "every check passed"))
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())

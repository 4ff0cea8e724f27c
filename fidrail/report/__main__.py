"""Datasheets of the library cells: library/<cell>/datasheet.md, plots/*.png, leakage.json.

  python3 -m fidrail.report [--cells NAME,...] [--corners tt,ss,ff] [--kinds magic,kpex] [--jobs N] [--rerun]
  python3 -m fidrail.report --kinds ''      (schematic and kit clamp only: no extraction)

Per cell: the area from the GDS prBoundary (189/4) of build/cells/<cell>/<cell>.gds (built when
missing); the four checks and the figure benches (ramp limit, ramp cost, noise limit) on the
schematic CDL, on the Magic R+C and klayout-pex extractions (fidrail.simulation.extracted, cached by
layout digest) and on the kit's clamp of the class, at every corner asked for, and the leakage check
at every corner of figures.LEAKAGE_CORNERS as well (ff at 125 C is the leakage worst case). What each
figure measures: fidrail/simulation/figures.py.
With --kinds '' no extraction runs and the sheet keeps the extracted rows of the sheet it replaces
(library/<cell>/datasheet.md, leakage.json), verbatim in a section of their own
(fidrail.report.legacy): they were measured before the figure definitions of fidrail/simulation/figures.py.
A run on fewer corners than tt, ss, ff or on one extraction of the two makes part of a sheet: without
--out it writes under build/report-partial/<cell>/ and says so, and library/<cell>/ stays whole.
Bench results are reused when nothing that decides them changed: decks, netlists, kit models, bench
code and limits (build/sim/<cell>/<netlist>/<corner>/<run>/, benches.cached_result), so a second run
only writes the sheets; --rerun simulates everything again. Exit code (every entry point's, README.md)
0 when written (failing checks are reported in the sheet, not as an error), 2 on an error (one line):
bad input, no kit, a missing tool, an extraction that failed, or a bench run that ended in ERROR
(ngspice failed or printed an error, or its hang guard killed it), and then no sheet of that cell is
written. Before any sheet's benches, a preflight runs the short DC-leakage bench at tt on every
netlist kind of the first cell (PREFLIGHT) and stops at once, with that one-line error, when one of
them ends in ERROR: a netlist the benches cannot read fails in minutes, not hours into the report.
"""
from __future__ import annotations

import argparse
import sys
import time
from pathlib import Path

from fidrail import kit
from fidrail.report import datasheet, legacy
from fidrail.simulation import benches, extracted, figures
from fidrail.simulation import run as runner

LIBRARY = kit.REPO / "library"
# What a committed sheet covers: these corners and both extractions (or, with --kinds '', the extracted
# rows carried over from the sheet it replaces). A run on fewer, without --out, writes its sheets under
# PARTIAL and says so: library/<cell>/ keeps the whole sheet, its plots and leakage.json (which the
# Liberty views read at every corner).
SHEET_CORNERS = ("tt", "ss", "ff")
PARTIAL = kit.BUILD / "report-partial"
# the four pass/fail checks, then the figures a datasheet states beside them (ramp and noise limits)
SHEET_CHECKS = list(benches.CHECKS + benches.STUDY_CHECKS)


def log(msg: str) -> None:
    print(f"[report {time.strftime('%H:%M:%S')}] {msg}", flush=True)


def pr_boundary(gds: Path, top: str) -> dict:
    """Width and height (um) of the cell's prBoundary (189/4)."""
    import klayout.db as db
    from fidrail.layout import layers
    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    if cell is None:
        raise kit.FidrailError(f"no cell {top} in {gds}")
    li = ly.find_layer(*layers.DRAWING["prBoundary"])
    if li is None:
        raise kit.FidrailError(f"{gds}: no prBoundary (189/4) layer")
    box = cell.dbbox_per_layer(li)
    if box.empty():
        raise kit.FidrailError(f"{gds}: cell {top} has no prBoundary (189/4)")
    return {"w": round(box.width(), 4), "h": round(box.height(), 4),
            "source": f"prBoundary 189/4 of {datasheet.shown(gds)}"}


def sheet(cell: str, corners: list[str], kinds: list[str], reuse: bool, out_root: Path,
          kpex_mode: str, jobs: int | None = None) -> Path:
    gds, cdl, vclass = extracted.cell_inputs(cell)
    area = pr_boundary(gds, cell)
    log(f"{cell}: area {area['w']:g} x {area['h']:g} um")
    # the leakage check also at the leakage corners the other checks do not run at (ff_hot)
    leak_only = [c for c in figures.LEAKAGE_CORNERS if c not in corners]

    def benched(name: str, netlist: Path | None, kind: str) -> list:
        # not quiet: a line per run as it ends (the kit clamp's benches take minutes)
        return runner.run(name, netlist, kind, corners, checks=SHEET_CHECKS, quiet=False, reuse=reuse, workers=jobs,
                          leakage_corners=figures.LEAKAGE_CORNERS)

    runs: dict = {}
    log(f"{cell}: schematic benches ({','.join(corners)}; leakage also at {','.join(leak_only) or '-'})")
    runs["schematic"] = benched(cell, cdl, "schematic")
    extractions = {}
    if kinds:
        exs, by_kind = extracted.run(cell, kinds, corners, SHEET_CHECKS, quiet=False, reuse=reuse,
                                     kpex_mode=kpex_mode, workers=jobs, leakage_corners=figures.LEAKAGE_CORNERS)
        for k in kinds:
            runs[exs[k].sim_kind] = by_kind[k]
            extractions[exs[k].sim_kind] = dict(exs[k].__dict__)
    ref = datasheet.KIT_REF_OF_CLASS.get(vclass)
    if ref:
        log(f"{cell}: kit clamp {ref} benches")
        runs["kit"] = benched(ref, None, "kit")
    # a run that did not finish has no figures: a sheet without them would state other worsts
    if why := benches.unfinished([r for rs in runs.values() for r in rs]):
        raise kit.FidrailError(f"{cell}: {why}; no datasheet written")
    # without extractions the committed sheet's extracted rows stay, marked as measured before the figure
    # definitions of fidrail/simulation/figures.py
    carried = None if kinds else legacy.read(LIBRARY / cell, datasheet.EXTRACTED_LABELS)
    path = datasheet.write_library(cell, vclass, runs, out_root / cell, area, extractions, corners, ref, carried)
    log(f"{cell}: wrote {kit.display_path(path)}, {kit.display_path(path.with_name('leakage.json'))}"
        + (" (extracted rows carried over, measured before the figure definitions of fidrail/simulation/figures.py)"
           if carried else ""))
    return path


# The short bench of the preflight: the DC leakage at tt, seconds on any netlist, which reads the clamp
# current through the same probe vectors as every transient (benches.clamp_vectors).
PREFLIGHT = ("tt", "leakage")


def preflight(cell: str, kinds: list[str], kpex_mode: str, jobs: int | None = None) -> None:
    """Before the sheets' benches (hours on extracted netlists): the PREFLIGHT bench on every netlist kind
    of `cell` -- the schematic, each extraction asked for, the kit clamp of its class. A run in ERROR
    stops the report with a one-line error; the results stay cached for the sheets."""
    corner, check = PREFLIGHT
    _, cdl, vclass = extracted.cell_inputs(cell)
    log(f"preflight: the {check} bench at {corner} on every netlist kind of {cell}")
    log(f"preflight: {cell} schematic")
    results = runner.run(cell, cdl, "schematic", [corner], checks=[check], quiet=True, workers=jobs)
    if kinds:
        log(f"preflight: {cell} {', '.join(kinds)} extraction(s) and their bench")
        _, by_kind = extracted.run(cell, kinds, [corner], [check], quiet=True, kpex_mode=kpex_mode, workers=jobs)
        results += [r for rs in by_kind.values() for r in rs]
    if ref := datasheet.KIT_REF_OF_CLASS.get(vclass):
        log(f"preflight: kit clamp {ref}")
        results += runner.run(ref, None, "kit", [corner], checks=[check], quiet=True, workers=jobs)
    if why := benches.unfinished(results):
        raise kit.FidrailError(f"preflight on {cell}: {why}; no bench of the sheets was started")
    log(f"preflight: {', '.join(f'{r.kind} {runner.headline(r)}' for r in results)}")


def partial(corners: list[str], kinds: list[str]) -> str | None:
    """Why a run on `corners` and `kinds` makes less than a committed sheet (None: a whole sheet)."""
    why = []
    if missing := [c for c in SHEET_CORNERS if c not in corners]:
        why.append(f"without the corner(s) {', '.join(missing)}")
    if kinds and (missing := [k for k in extracted.KINDS if k not in kinds]):
        why.append(f"without the extraction(s) {', '.join(missing)}")
    return "; ".join(why) or None


def main(argv: list[str] | None = None) -> int:
    """Exit code 0: the sheets written; 2: could not run (one line on stderr)."""
    from fidrail.cells import registry
    ap = argparse.ArgumentParser(prog="python3 -m fidrail.report", description=__doc__.splitlines()[0])
    ap.add_argument("--cells", default=",".join(registry.CELLS), help="comma list (default: every library cell)")
    ap.add_argument("--corners", default="tt,ss,ff")
    ap.add_argument("--kinds", default="magic,kpex", help="extractions to include (comma list of magic, kpex); "
                    "'' for none: the sheet keeps the extracted rows of the sheet it replaces (fidrail.report.legacy)")
    ap.add_argument("--kpex-mode", default=extracted.KPEX_MODE, choices=["CC", "RC", "cc", "rc"])
    ap.add_argument("--jobs", type=int, help="parallel ngspice runs (default: one per core)")
    ap.add_argument("--rerun", action="store_true", help="simulate again even when the results are current")
    ap.add_argument("--out", type=Path, help="library folder (default: library/ for a run on the sheet's corners "
                    f"{','.join(SHEET_CORNERS)} and every extraction or none, else {kit.display_path(PARTIAL)}/)")
    args = ap.parse_args(argv)
    try:
        names = [c for c in args.cells.split(",") if c]
        if not names:
            raise kit.FidrailError("no cell given (--cells)")
        for n in names:
            registry.cell(n)
        corners = benches.known(args.corners, benches.CORNERS, "corner")
        if not corners:
            raise kit.FidrailError("no corner given (--corners)")
        kinds = benches.known(args.kinds, extracted.KINDS, "extraction kind")
        if args.jobs is not None and args.jobs < 1:
            raise kit.FidrailError(f"--jobs {args.jobs}: give at least 1")
        # the kit and every tool the run starts, before its first bench: a missing one stops the
        # report at once (Magic also draws a cell whose GDS is not built yet)
        kit.pdk_root()
        kit.tool("ngspice")
        if "magic" in kinds or any(not registry.cell(n).gds().is_file() for n in names):
            kit.tool("magic")
        if "kpex" in kinds:
            kit.tool("klayout")
        if kinds:
            # every extraction needs the klayout-pex venv: kpex itself, and the reduction of the Magic
            # R+C netlist, which runs in kpex's Python (fidrail.simulation.extracted)
            from fidrail.verification import pex
            pex.kpex_exe()
        why = partial(corners, kinds)
        out = args.out or (PARTIAL if why else LIBRARY)
        if why and args.out is None:
            log(f"a part of the sheets ({why}): written under {kit.display_path(PARTIAL)}/, library/ left as it is")
        preflight(names[0], kinds, args.kpex_mode, args.jobs)
        for n in names:
            sheet(n, corners, kinds, not args.rerun, out, args.kpex_mode, args.jobs)
        return 0
    except (kit.FidrailError, OSError) as exc:
        return kit.cli_error(exc)


if __name__ == "__main__":
    sys.exit(main())

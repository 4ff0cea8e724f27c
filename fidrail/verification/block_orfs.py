"""ORFS runs of the Fidrail block (fidrail/verification/block/): its inputs, a snapshot of our views,
and each ORFS stage of a variant run and timed.

The design is ORFS's own gcd for ihp-sg13g2 in the kit's pad ring (block/config.mk); its variants
`fidrail` (our rc clamps as the VDD and IOVDD pads) and `kit` (the kit's power pads).  ORFS runs from
$FLOW_HOME with the design and work folders outside it:
  make -C $FLOW_HOME DESIGN_CONFIG=<block/config.mk> WORK_HOME=<run>/<variant> NUM_CORES=N <stage>
nothing is written into FLOW_HOME or the kit.
"""
from __future__ import annotations

import hashlib
import os
import re
import shutil
import time
from dataclasses import dataclass, field
from pathlib import Path

from fidrail import kit
from fidrail.kit import FidrailError

BLOCK_DIR = Path(__file__).with_name("block")
CONFIG = BLOCK_DIR / "config.mk"
DESIGN_FILES = ("config.mk", "pad.tcl", "gcd_padded.v", "constraint.sdc")
TOP = "gcd_padded"
VARIANTS = ("fidrail", "kit")
OUR_CELLS = ("fidrail_clamp_rc_lv", "fidrail_clamp_rc_hv")
# our view files per cell (library/<cell>/...), the Liberty corners as config.mk names them
VIEW_FILES = ("{c}.lef", "{c}.lib", "{c}_ss_125C.lib", "{c}_ff_m40C.lib")
# ORFS make targets in flow order; the file each leaves in the results folder
TARGETS = {"floorplan": ("synth", "floorplan"),
           "final": ("synth", "floorplan", "place", "cts", "route", "finish")}
RESULT = {"synth": "1_synth.odb", "floorplan": "2_floorplan.odb", "place": "3_place.odb",
          "cts": "4_cts.odb", "route": "5_route.odb", "finish": "6_final.gds"}
# Hang guard of one ORFS stage: the padded gcd ran synth to finish in about 5 min on 4 cores
# (/work/shared/TOOLCHAIN.md). Firing it is an error (kit.run raises), never a result.
STAGE_TIMEOUT = 3600
# Yosys's line when the ABC run it started exits non-zero: Yosys logs it as a warning and reads the
# netlist ABC wrote (ABC9 flow: `&write` comes before ABC's own `&verify`), and ORFS goes on.
ABC_FAILED = re.compile(r'Warning: ABC: execution of command .* failed: return code (\d+)')
ERROR_LINE = re.compile(r"^\[ERROR [A-Z]+-\d+\].*|^Error: .*|^ERROR: .*", re.M)


def log(msg: str) -> None:
    print(f"[block {time.strftime('%H:%M:%S')}] {msg}", flush=True)


def flow_home() -> Path:
    fh = os.environ.get("FLOW_HOME")
    if not fh:
        raise FidrailError("FLOW_HOME is not set: export FLOW_HOME=/opt/orfs/flow (the ORFS flow folder)")
    home = Path(fh)
    for need in ("Makefile", "platforms/ihp-sg13g2/config.mk", "platforms/ihp-sg13g2/pad.tcl",
                 "designs/src/gcd/gcd.v"):
        if not (home / need).is_file():
            raise FidrailError(f"no {need} under FLOW_HOME={fh}: point FLOW_HOME at an ORFS flow folder "
                               f"with the ihp-sg13g2 platform")
    return home


def views_source() -> tuple[Path, Path]:
    """Where our views are read from: FIDRAIL_LIBRARY (LEF, Liberty) and FIDRAIL_CELLS (GDS), as
    config.mk names them, by default this repo's library/ and the built cells."""
    return (Path(os.environ.get("FIDRAIL_LIBRARY", kit.REPO / "library")),
            Path(os.environ.get("FIDRAIL_CELLS", kit.BUILD / "cells")))


def view_paths() -> dict[str, Path]:
    """Every view file of our cells the fidrail variant reads, checked to exist."""
    lib, cells = views_source()
    out = {}
    for c in OUR_CELLS:
        for pattern in VIEW_FILES:
            p = lib / c / pattern.format(c=c)
            if not p.is_file():
                raise FidrailError(f"no view {kit.display_path(p)} of {c}: run `python3 -m fidrail.flow views "
                                   f"--cells {c}` (or set FIDRAIL_LIBRARY)")
            out[p.name] = p
        g = cells / c / f"{c}.gds"
        if not g.is_file():
            raise FidrailError(f"no GDS of {c} at {kit.display_path(g)}: run `python3 -m fidrail.flow build` "
                               f"(or set FIDRAIL_CELLS)")
        out[g.name] = g
    return out


def check_inputs(stage: str) -> dict[str, Path]:
    """Everything a run reads, before any folder is made: FLOW_HOME, the kit, the tools, the design
    files and our views.  Returns our view files by name."""
    flow_home()
    kit.pdk_root()
    kit.io_gds()
    for t in ("make", "openroad", "yosys", "klayout"):
        kit.tool(t)
    if stage == "final":
        kit.kit_python()
        kit.drc_script()
    for f in DESIGN_FILES:
        if not (BLOCK_DIR / f).is_file():
            raise FidrailError(f"design file missing: {kit.display_path(BLOCK_DIR / f)}")
    return view_paths()


def digest(p: Path) -> str:
    return hashlib.sha256(Path(p).read_bytes()).hexdigest()[:12]


def snapshot_views(views: dict[str, Path], dest: Path) -> tuple[Path, Path, dict[str, str]]:
    """Copy our views into dest (library/<cell>/, cells/<cell>/), so that both variants, both stages
    and the DRC see one version of them while others edit the library; returns the two folders
    config.mk reads (FIDRAIL_LIBRARY, FIDRAIL_CELLS) and each file's digest."""
    lib, cells = dest / "library", dest / "cells"
    if dest.exists():
        shutil.rmtree(dest)
    digests = {}
    for name, src in views.items():
        cell = next(c for c in OUR_CELLS if name.startswith(c))
        to = (cells if name.endswith(".gds") else lib) / cell / name
        to.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(src, to)
        digests[kit.display_path(src)] = digest(to)
    return lib, cells, digests


@dataclass
class VariantRun:
    variant: str
    work: Path                                   # WORK_HOME
    seconds: dict[str, float] = field(default_factory=dict)    # make target -> wall time
    notes: list[str] = field(default_factory=list)

    @property
    def results(self) -> Path:
        return self.work / "results" / "ihp-sg13g2" / f"{TOP}_{self.variant}" / "base"

    @property
    def logs(self) -> Path:
        return self.work / "logs" / "ihp-sg13g2" / f"{TOP}_{self.variant}" / "base"

    def result(self, target: str) -> Path:
        return self.results / RESULT[target]


def make_cmd(variant: str, work: Path, cores: int, library: Path, cells: Path, target: str) -> list[str]:
    return [kit.tool("make"), "-C", str(flow_home()), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
            f"NUM_CORES={cores}", f"FIDRAIL_BLOCK_VARIANT={variant}", f"FIDRAIL_LIBRARY={library}",
            f"FIDRAIL_CELLS={cells}", target]


def start(variant: str, work: Path) -> VariantRun:
    """A fresh work folder for the variant: ORFS's make skips a stage whose result is newer than its
    inputs, which would time a stage that did not run."""
    run = VariantRun(variant, work)
    for sub in ("results", "logs", "reports", "objects"):
        shutil.rmtree(work / sub, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)
    return run


def run_target(run: VariantRun, target: str, cores: int, library: Path, cells: Path, say=log) -> Path:
    """One ORFS stage of a variant, timed; its make output in <work>/make_<target>.log.  A stage
    that fails, or leaves no result, is an error naming its log."""
    out = run.work / f"make_{target}.log"
    t0 = time.time()
    proc = kit.run(make_cmd(run.variant, run.work, cores, library, cells, target), log=out,
                   timeout=STAGE_TIMEOUT)
    run.seconds[target] = time.time() - t0
    result = run.result(target)
    if proc.returncode != 0 or not result.is_file():
        errs = ERROR_LINE.findall(proc.stdout or "")
        raise FidrailError(f"ORFS {target} of the {run.variant} block failed "
                           f"({errs[0].strip() if errs else f'make exit {proc.returncode}'}); see {out}")
    if target == "synth":
        abc_note(run)
    say(f"{run.variant}: ORFS {target} in {run.seconds[target]:.0f} s -> {kit.display_path(result)}")
    return result


def abc_note(run: VariantRun) -> None:
    """Say when Yosys's ABC exited non-zero in synthesis: ORFS does not stop on it (Yosys logs a
    warning and reads back the netlist ABC wrote before its own final check, `&verify`)."""
    ylog = run.logs / "1_2_yosys.log"
    if not ylog.is_file():
        raise FidrailError(f"ORFS synth of the {run.variant} block left no Yosys log at {ylog}")
    codes = ABC_FAILED.findall(ylog.read_text(errors="replace"))
    if codes:
        run.notes.append(f"Yosys: {len(codes)} ABC run(s) exited with code {', '.join(sorted(set(codes)))} "
                         f"(1_2_yosys.log); Yosys read the netlist ABC had written and ORFS went on")

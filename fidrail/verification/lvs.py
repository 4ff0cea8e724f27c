"""The kit's KLayout LVS (run_lvs.py).  Its exit code is 0 even on a mismatch, so the verdict
is read from the log's match line and the .lvsdb cross-reference."""
from __future__ import annotations

import time
from dataclasses import dataclass
from pathlib import Path

from fidrail import kit


@dataclass
class LvsResult:
    top: str
    match: bool
    seconds: float
    log: Path
    summary: str


# Hang guard of one kit LVS run: a cell takes 13-29 s (reports/verification.md), the pad ring's deep
# LVS (fidrail.verification.padring) more. Firing it is an error (kit.run raises), not NoVerdict.
LVS_TIMEOUT = 3000


class NoVerdict(kit.FidrailError):
    """The LVS deck ran but gave neither verdict (e.g. it stopped on a netlist it cannot read)."""


def run_lvs(gds: Path, cdl: Path, top: str, run_dir: Path) -> LvsResult:
    gds, run_dir, cdl = Path(gds).resolve(), Path(run_dir).resolve(), Path(cdl).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    # The kit's runner summarises every log it finds in the run folder: start from an empty one.
    for old in run_dir.iterdir():
        if old.is_file():
            old.unlink()
    t0 = time.time()
    proc = kit.run(kit.lvs_cmd(gds, cdl, top, run_dir), cwd=run_dir, log=run_dir / "lvs.log", timeout=LVS_TIMEOUT)
    seconds = time.time() - t0
    text = proc.stdout
    matched = "Congratulations! Netlists match" in text
    mismatched = "Netlists don't match" in text
    if matched == mismatched:
        # Neither verdict (the deck stopped, e.g. on a netlist it cannot read) or both.
        err = next((ln.split("|")[-1].strip() for ln in text.splitlines() if "stderr: ERROR" in ln), "no verdict")
        raise NoVerdict(f"LVS of {top} gave no verdict ({err}); see {run_dir / 'lvs.log'}")
    outcome = next((ln.split("|")[2].strip() for ln in text.splitlines() if "| Outcome" in ln), "")
    return LvsResult(top, matched, seconds, run_dir / "lvs.log", outcome)

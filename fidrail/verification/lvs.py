"""The project's LVS step: the kit's KLayout LVS (run_lvs.py) and the cell's port order.

The kit's exit code is 0 even on a mismatch, so its verdict is read from the log's match line. The
kit matches top-level pins by name, so a schematic whose .SUBCKT lists two ports the other way round
passes it, while every instance that connects by position (a user's deck; the benches connect by
name) puts the rails on the wrong pins: the step therefore also compares the .SUBCKT's port order
with the pin order of the cell's LEF, and a difference is a mismatch.

A verdict needs the whole run (read_run): exit code 0, the deck's match or mismatch statement and
the runner's summary agreeing with it, a readable .lvsdb whose cross-reference agrees with a match,
and (from a layout) the extracted netlist with the cell's .SUBCKT. Anything less is NoVerdict,
never a match."""
from __future__ import annotations

import re
import time
from dataclasses import dataclass
from pathlib import Path
from typing import NoReturn

from fidrail import kit
from fidrail.verification.pex import logical_lines


@dataclass
class LvsResult:
    top: str
    match: bool                  # the kit's verdict and, where a LEF was given, the port order
    seconds: float
    log: Path
    summary: str
    kit_match: bool = False      # the kit's verdict alone
    ports: str = ""              # the port-order difference ("" when the order agrees)
    extracted: Path | None = None   # the layout netlist the kit extracted (run_lvs(layout_netlist=True) reuses it)


# Hang guard of one kit LVS run: a cell takes 7-9 s (reports/verification.md), the pad ring's deep
# LVS (fidrail.verification.padring) more. Firing it is an error (kit.run raises), not NoVerdict.
LVS_TIMEOUT = 3000


class NoVerdict(kit.FidrailError):
    """The LVS deck ran but gave neither verdict (e.g. it stopped on a netlist it cannot read)."""


def subckt_ports(cdl: Path, top: str) -> list[str]:
    """The port names of `.SUBCKT top` in the CDL, in their order ('+' continuation lines joined)."""
    for line in logical_lines(Path(cdl).read_text(errors="replace")):
        tok = line.split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt" and tok[1] == top:
            return [t for t in tok[2:] if "=" not in t]
    raise kit.FidrailError(f"{cdl}: no '.SUBCKT {top}'")


def lef_pin_order(lef: Path, macro: str) -> list[str]:
    """The PIN names of `macro` in the order the LEF lists them."""
    from fidrail.frame.lef_reader import read_lef
    m = read_lef(lef).macros.get(macro)
    if m is None:
        raise kit.FidrailError(f"{lef}: no MACRO {macro}")
    return list(m.pins)


def port_order_difference(cdl: Path, top: str, lef: Path, macro: str | None = None) -> str:
    """'' when the .SUBCKT's ports are the LEF macro's pins in the same order, else what differs.
    `macro` is the LEF's name of the cell (default `top`)."""
    ports, pins = subckt_ports(cdl, top), lef_pin_order(lef, macro or top)
    if ports == pins:
        return ""
    return f".SUBCKT {top} ports ({' '.join(ports)}) differ from the LEF's pin order ({' '.join(pins)})"


def run_lvs(gds: Path, cdl: Path, top: str, run_dir: Path, lef: Path | None = None,
            layout_netlist: bool = False, lef_macro: str | None = None) -> LvsResult:
    """The kit's LVS of `gds` (top cell `top`) against `cdl`; with `lef`, also the port order
    (`lef_macro`: the cell's name in the LEF, default `top`). With layout_netlist, `gds` is a
    netlist the kit extracted before (LvsResult.extracted), compared without extracting again."""
    gds, run_dir, cdl = Path(gds).resolve(), Path(run_dir).resolve(), Path(cdl).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    # The kit's runner summarises every log it finds in the run folder: start from an empty one.
    for old in run_dir.iterdir():
        if old.is_file():
            old.unlink()
    t0 = time.time()
    log = run_dir / "lvs.log"
    proc = kit.run(kit.lvs_cmd(gds, cdl, top, run_dir, layout_netlist), cwd=run_dir, log=log, timeout=LVS_TIMEOUT)
    seconds = time.time() - t0
    run = read_run(run_dir, top, proc.returncode, proc.stdout, layout_netlist=layout_netlist, log=log)
    ports = port_order_difference(cdl, top, lef, lef_macro) if lef is not None else ""
    return LvsResult(top, run.kit_match and not ports, seconds, log, "; ".join(filter(None, (run.outcome, ports))),
                     kit_match=run.kit_match, ports=ports, extracted=run.extracted)


# The deck's statements (sg13g2.lvs) and the runner's summary row (run_lvs.py), read from its output.
MATCH = "Congratulations! Netlists match"
MISMATCH = "Netlists don't match"
OUTCOME = re.compile(r"\|\s*Outcome\s*\|\s*(.*?)\s*\|\s*$")
XREF_MATCH = ("Match", "MatchWithWarning")


@dataclass
class LvsRun:
    """What a finished kit LVS run says (read_run)."""
    kit_match: bool
    outcome: str                 # the runner's summary row, e.g. "Comparison mode: PASS (netlists match)."
    lvsdb: Path
    xref: dict[str, str]         # circuit (layout name, else schematic) -> the .lvsdb's cross-reference status
    extracted: Path | None       # the extracted layout netlist (None when the layout was a netlist)
    db: object = None            # the loaded klayout.db.LayoutVsSchematic


def read_run(run_dir: Path, top: str, returncode: int, log_text: str, layout_netlist: bool = False,
             log: Path | None = None) -> LvsRun:
    """The verdict of a finished kit LVS run of `top`, from its folder, exit code and output.

    A verdict is there only when the runner exited 0; its output holds exactly one of the deck's
    statements (match, mismatch) and the summary's Outcome row saying the same (PASS, FAIL); the
    folder holds one .lvsdb, readable, with a cross-reference, in which a match is a match of the
    top circuit and of every other; and, for a layout (not layout_netlist), one extracted netlist
    holding `.SUBCKT top` and its .ENDS. Otherwise NoVerdict, one line naming the log (default
    run_dir/lvs.log)."""
    import klayout.db as db
    run_dir = Path(run_dir)
    log = Path(log) if log is not None else run_dir / "lvs.log"

    def no(why: str) -> NoReturn:
        why = " ".join(why.split())[:300]
        raise NoVerdict(f"LVS of {top} gave no verdict ({why}); see {log}")

    lines = log_text.splitlines()
    stderr = next((ln.split("|")[-1].strip() for ln in lines if "stderr: ERROR" in ln), "")
    if returncode != 0:
        no(f"the kit's run_lvs.py exited {returncode}" + (f": {stderr}" if stderr else ""))
    matched, mismatched = MATCH in log_text, MISMATCH in log_text
    if matched == mismatched:
        # Neither verdict (the deck stopped, e.g. on a netlist it cannot read) or both.
        no(stderr or ("no verdict" if not matched else "both verdicts in the log"))
    outcome = next((m.group(1) for ln in lines if (m := OUTCOME.search(ln))), "")
    if not outcome:
        no("the log ends before the kit's summary (no Outcome row)")
    if ("PASS" in outcome) != matched or ("FAIL" in outcome) != mismatched:
        no(f"the summary's Outcome '{outcome}' disagrees with the deck's "
           f"'{MATCH if matched else MISMATCH}'")

    dbs = sorted(run_dir.glob("*.lvsdb"))
    if len(dbs) != 1:
        no(f"{len(dbs)} .lvsdb reports in {run_dir}, where the kit writes one")
    if dbs[0].stat().st_size == 0:
        no(f"the report {dbs[0].name} is empty")
    lvs = db.LayoutVsSchematic()
    try:
        lvs.read(str(dbs[0]))
    except RuntimeError as exc:
        no(f"the report {dbs[0].name} is unreadable: {exc}")
    xref = lvs.xref()
    if xref is None:
        no(f"the report {dbs[0].name} holds no cross-reference")
    status = {}
    for cp in xref.each_circuit_pair():
        a, b = cp.first(), cp.second()
        status[(a if a is not None else b).name] = str(cp.status())
    if matched:
        top_status = next((s for n, s in status.items() if n.lower() == top.lower()), None)
        if top_status not in XREF_MATCH or any(s not in XREF_MATCH for s in status.values()):
            no(f"the log says match, the report {dbs[0].name} says {top}: {top_status or 'absent'}"
               + "".join(f", {n}: {s}" for n, s in status.items() if s not in XREF_MATCH and n.lower() != top.lower()))

    extracted = None
    if not layout_netlist:
        # named after the GDS file by the kit (its name up to the first dot), not after the cell
        cirs = [p for p in sorted(run_dir.glob("*_extracted.cir")) if not p.name.startswith("__layout_netlist_dummy__")]
        if len(cirs) != 1:
            no(f"{len(cirs)} extracted netlists (*_extracted.cir) in {run_dir}, where the kit writes one")
        extracted = cirs[0]
        text = logical_lines(extracted.read_text(errors="replace"))
        head = next((i for i, ln in enumerate(text)
                     if len(w := ln.split()) >= 2 and w[0].lower() == ".subckt" and w[1].lower() == top.lower()), None)
        if head is None:
            no(f"the extracted netlist {extracted.name} holds no '.SUBCKT {top}'")
        if not any(ln.split()[:1] and ln.split()[0].lower() == ".ends" for ln in text[head + 1:]):
            no(f"the extracted netlist {extracted.name} ends inside '.SUBCKT {top}' (no .ENDS)")
    return LvsRun(matched, outcome, dbs[0], status, extracted, lvs)

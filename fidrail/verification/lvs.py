"""The project's LVS step: the kit's KLayout LVS (run_lvs.py) and the cell's port order.

The kit's exit code is 0 even on a mismatch, so its verdict is read from the log's match line. The
kit matches top-level pins by name, so a schematic whose .SUBCKT lists two ports the other way round
passes it, while every instance that connects by position (a user's deck; the benches connect by
name) puts the rails on the wrong pins: the step therefore also compares the .SUBCKT's port order
with the pin order of the cell's LEF, and a difference is a mismatch."""
from __future__ import annotations

import time
from dataclasses import dataclass
from pathlib import Path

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
    proc = kit.run(kit.lvs_cmd(gds, cdl, top, run_dir, layout_netlist), cwd=run_dir, log=run_dir / "lvs.log",
                   timeout=LVS_TIMEOUT)
    seconds = time.time() - t0
    text = proc.stdout
    matched = "Congratulations! Netlists match" in text
    mismatched = "Netlists don't match" in text
    if matched == mismatched:
        # Neither verdict (the deck stopped, e.g. on a netlist it cannot read) or both.
        err = next((ln.split("|")[-1].strip() for ln in text.splitlines() if "stderr: ERROR" in ln), "no verdict")
        raise NoVerdict(f"LVS of {top} gave no verdict ({err}); see {run_dir / 'lvs.log'}")
    outcome = next((ln.split("|")[2].strip() for ln in text.splitlines() if "| Outcome" in ln), "")
    ports = port_order_difference(cdl, top, lef, lef_macro) if lef is not None else ""
    extracted = None if layout_netlist else run_dir / f"{top}_extracted.cir"
    if extracted is not None and not extracted.is_file():
        raise kit.FidrailError(f"LVS of {top} wrote no extracted netlist {extracted.name}; see {run_dir / 'lvs.log'}")
    return LvsResult(top, matched and not ports, seconds, run_dir / "lvs.log", "; ".join(filter(None, (outcome, ports))),
                     kit_match=matched, ports=ports, extracted=extracted)

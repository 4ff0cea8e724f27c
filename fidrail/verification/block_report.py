"""reports/block.md: the Fidrail block's run (fidrail.verification.block), short."""
from __future__ import annotations

import os
import time
from pathlib import Path

from fidrail import kit
from fidrail.verification import block_orfs as orfs


def _load() -> str:
    try:
        return f"{os.getloadavg()[0]:.1f}"
    except OSError:
        return "unknown"


def write(out: Path, runs: dict, final: dict | None, faults: list[str], errors: list[str], info: dict) -> Path:
    variants = list(runs)
    L = ["# Fidrail block: ORFS's gcd in the kit's pad ring", "",
         "ORFS's own `gcd` for ihp-sg13g2, each of its 54 ports on a kit signal pad (sg13g2_IOPadIn, "
         "sg13g2_IOPadOut4mA), four power pads, 2 x 2 mm die, the platform's pad ring and power grid "
         "(`fidrail/verification/block/`: config.mk, pad.tcl, gcd_padded.v, constraint.sdc).  Variant "
         "`fidrail`: `fidrail_clamp_rc_lv` in place of sg13g2_IOPadVdd (east row), `fidrail_clamp_rc_hv` in "
         "place of sg13g2_IOPadIOVdd (west row); variant `kit`: the kit's four power pads.", "",
         f"Run: commit {info['commit']}, `{info['command']}`, {info['cores']} core(s) per ORFS run "
         f"(the two DRC runs share them), {time.strftime('%Y-%m-%d')}, 1-minute load {_load()} at the end, "
         f"{info['seconds']:.0f} s in all.", "",
         "Our views as the run read them (copied at its start; sha256, first 12 digits): "
         + ", ".join(f"`{p}` {d}" for p, d in sorted(info["digests"].items())) + ".", "",
         "## ORFS stages, wall time (s)", "",
         "| stage | " + " | ".join(variants) + " |", "|---|" + "---|" * len(variants)]
    targets = [t for t in orfs.TARGETS[info["stage"]]]
    for t in targets:
        L.append(f"| {t} | " + " | ".join(f"{runs[v].seconds[t]:.0f}" if t in runs[v].seconds else "-"
                                           for v in variants) + " |")
    notes = [f"{v}: {n}" for v in variants for n in runs[v].notes] + list(info.get("notes", []))
    if notes:
        L += ["", "Notes:"] + [f"- {n}" for n in notes]
    if "fidrail" in info.get("floorplan", {}):
        fp = info["floorplan"]["fidrail"]
        L += ["", "## Floorplan of the Fidrail block (power grid on the Fidrail cells)", "",
              ("No power strap or via of the flow lands on a Fidrail cell outside its pins."
               if not fp else "\n".join(f"- {p}" for p in fp))]
    if final is not None:
        L += _drc(final)
        L += _bands(final)
    L += ["", "## Verdict", ""]
    if errors:
        L += [f"- could not run: {e}" for e in errors]
    if faults:
        L += [f"- FAILED: {f}" for f in faults]
    if final is None:
        L.append("Stage floorplan: the DRC and the guard-band count run on the final layouts (--stage final).")
    elif not faults and not errors:
        L.append("Every check passed: no mandatory DRC rule with more markers in the Fidrail block than in "
                 "the kit block, no floating guard-band net in the Fidrail block.")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(L) + "\n")
    return out


def _drc(final: dict) -> list[str]:
    drc, cmp = final["drc"], final["cmp"]
    L = ["", "## Kit DRC of the final layouts (run_drc.py --no_density), markers per rule", "",
         f"Fidrail block {drc['fidrail'].markers} markers ({drc['fidrail'].seconds:.0f} s), kit block "
         f"{drc['kit'].markers} markers ({drc['kit'].seconds:.0f} s), both at once.  Recommended rules "
         "(IHP, \"SG13G2 Layout Rules\", section 4.1 Design Rule Terminology: non-mandatory; their names "
         "end in R, before the deck's layer suffix) apart from the mandatory ones.", "",
         "Mandatory:", "", "| rule | fidrail | kit | |", "|---|---|---|---|"]
    beyond = cmp.beyond_kit()
    for r in cmp.rules("mandatory"):
        L.append(f"| {r} | {cmp.fidrail.get(r, 0)} | {cmp.kit.get(r, 0)} | "
                 f"{'more than the kit block' if r in beyond else ''} |")
    if not cmp.rules("mandatory"):
        L.append("| (none) | 0 | 0 | |")
    L += ["", "Recommended:", "", "| rule | fidrail | kit | |", "|---|---|---|---|"]
    for r in cmp.rules("recommended"):
        L.append(f"| {r} | {cmp.fidrail.get(r, 0)} | {cmp.kit.get(r, 0)} | {cmp.recommended_text(r)} |")
    if not cmp.rules("recommended"):
        L.append("| (none) | 0 | 0 | |")
    return L


def _bands(final: dict) -> list[str]:
    L = ["", "## Floating guard-band nets (fidrail.verification.ring_nets)", "",
         "On a copy of each final GDS with the rails' names (VDD, VSS, IOVDD, IOVSS) as TopMetal2 text on "
         "the power pads' bond pads.", ""]
    for v in ("fidrail", "kit"):
        if v in final["bands"]:
            b = final["bands"][v]
            L.append(f"- {v} block: {b.summary()}")
            L += [f"  - floating: {f.text()}" for f in b.floating]
        else:
            L.append(f"- {v} block: could not run: {final['band_errors'][v]}")
    return L

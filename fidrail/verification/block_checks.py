"""Checks of the Fidrail block's final layouts: the kit's DRC of both variants compared rule by rule
(mandatory and recommended apart), and the floating guard-band nets of each (ring_nets) on a copy of
the final GDS that carries the rails' labels.

Recommended rules: the kit's layout rules (IHP, "SG13G2 Layout Rules", section 4.1 Design Rule
Terminology) call recommended design rules non-mandatory; their names end in R (Pad.d1R, MIM.gR),
and the kit's DRC deck adds a layer to some of them after an underscore (Pad.fR_M2 for the rule
Pad.fR on Metal2).  Every other rule the deck reports is mandatory here.
"""
from __future__ import annotations

import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from fidrail import kit
from fidrail.frame.lef_reader import read_lef
from fidrail.kit import FidrailError
from fidrail.layout import layers
from fidrail.verification import ring_nets
from fidrail.verification.drc import DrcResult, run_drc
from fidrail.verification.padring import read_def

# the rule's own name, before the layer the deck may add to it (Pad.fR_M2 -> Pad.fR)
_RULE_BASE = re.compile(r"^([^_]+)(?:_.*)?$")


def rule_class(rule: str) -> str:
    """'recommended' for a rule whose name ends in R (before the deck's layer suffix), else
    'mandatory' (module docstring)."""
    m = _RULE_BASE.match(rule.strip())
    if not rule.strip() or not m:
        raise FidrailError(f"DRC rule name {rule!r}: not a rule name")
    return "recommended" if m.group(1).endswith("R") else "mandatory"


@dataclass
class Comparison:
    """Markers per rule of the two blocks, each rule in its class."""
    fidrail: dict[str, int]
    kit: dict[str, int]

    def rules(self, klass: str) -> list[str]:
        return sorted(r for r in {*self.fidrail, *self.kit} if rule_class(r) == klass)

    def beyond_kit(self) -> dict[str, tuple[int, int]]:
        """Mandatory rules with more markers in the Fidrail block than in the kit block (a rule the
        kit block lacks counts from 0): rule -> (fidrail, kit)."""
        return {r: (self.fidrail.get(r, 0), self.kit.get(r, 0)) for r in self.rules("mandatory")
                if self.fidrail.get(r, 0) > self.kit.get(r, 0)}

    def recommended_text(self, r: str) -> str:
        f, k = self.fidrail.get(r, 0), self.kit.get(r, 0)
        return "more in the Fidrail block" if f > k else "fewer in the Fidrail block" if f < k else "equal"


# Hang guard of the kit DRC of one final block layout (the 2 x 2 mm die, its metal fill included):
# the Fidrail block took 2989 s on 2 cores beside the kit block's run (make block at c1063b9), which
# passed the cells' DRC_TIMEOUT. Firing it is an error of the run, never a count.
BLOCK_DRC_TIMEOUT = 4 * 3600


def drc_both(gds: dict[str, Path], run_dirs: dict[str, Path], cores: int, say) -> dict[str, DrcResult]:
    """The kit's DRC (fidrail.verification.drc.run_drc, --no_density) of both final layouts at once,
    the cores shared between them."""
    names = list(gds)
    split = {n: max(1, (cores + (1 if i == 0 else 0)) // len(names)) for i, n in enumerate(names)}
    say("kit DRC of " + " and ".join(f"the {n} block ({split[n]} core(s))" for n in names) + " at once")
    out = {}
    with ThreadPoolExecutor(max_workers=len(names)) as pool:
        jobs = {n: pool.submit(run_drc, gds[n], TOP_CELL, run_dirs[n], split[n], timeout=BLOCK_DRC_TIMEOUT)
                for n in names}
        for n, job in jobs.items():
            out[n] = job.result()
            say(f"DRC of the {n} block: {out[n].markers} markers in {out[n].seconds:.0f} s")
    return out


TOP_CELL = "gcd_padded"
RAIL_OF_PAD = {"vdd": "VDD", "vss": "VSS", "iovdd": "IOVDD", "iovss": "IOVSS"}
BOND_PREFIX = "IO_BOND_"          # OpenROAD's place_bondpad names each bond pad after its pad


def power_pads(variant: str) -> dict[str, str]:
    """The variant's power pad instances (gcd_padded.v) -> the rail its bond pad carries."""
    ours = {"vdd": "fidrail_clamp_vdd", "iovdd": "fidrail_clamp_iovdd"} if variant == "fidrail" else {}
    return {ours.get(p, f"sg13g2_IOPad_{p}"): rail for p, rail in RAIL_OF_PAD.items()}


def label_rails(final_gds: Path, final_def: Path, variant: str, out: Path, bond_size: float = 70.0) -> Path:
    """A copy of ORFS's final GDS with the rails' names as TopMetal2 text at the centres of the power
    pads' bond pads (as fidrail.verification.padring.write_gds labels its ring); ORFS's file is left
    as it is."""
    units, _, comps = read_def(final_def)
    by_name = {c.name: c for c in comps}
    ly = db.Layout()
    ly.read(str(final_gds))
    top = ly.cell(TOP_CELL)
    if top is None:
        raise FidrailError(f"{final_gds}: no cell {TOP_CELL}")
    tli = ly.layer(*layers.text("TopMetal2"))
    for inst, rail in power_pads(variant).items():
        b = by_name.get(BOND_PREFIX + inst)
        if b is None:
            raise FidrailError(f"{final_def}: no bond pad {BOND_PREFIX}{inst} (the pad.tcl bond line did not "
                               f"place one on {inst})")
        cx, cy = b.x / units + bond_size / 2, b.y / units + bond_size / 2
        top.shapes(tli).insert(db.DText(rail, db.DTrans(cx, cy)))
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    return out


def cell_sizes(lefs: list[Path], gds: Path, height: float = 180.0) -> dict[str, tuple[float, float]]:
    """master -> (w, h) um of every top-level instance of the block: from the LEFs (the kit's IO and
    standard cells, the bond pad, ours); a cell of the GDS that no LEF holds (a via, a fill cell) by
    its drawn box, which must not be a pad row's height (such a cell needs its LEF)."""
    sizes = {}
    for lef in lefs:
        for name, m in read_lef(lef).macros.items():
            sizes[name] = m.size
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(TOP_CELL)
    for ci in {inst.cell_index for inst in top.each_inst()}:
        name = ly.cell(ci).name
        if name not in sizes:
            box = ly.cell(ci).dbbox()
            if abs(box.height() - height) < 1e-6:
                raise FidrailError(f"{gds}: cell {name} is {height:g} um high, a pad row's height, and no LEF "
                                   f"given holds it")
            sizes[name] = (box.width(), box.height())
    return sizes


def band_nets(gds: Path, final_def: Path, sizes: dict, cores: int) -> ring_nets.RingNets:
    """The floating guard-band nets of the block (labelled GDS), its instances named from the DEF."""
    units, _, comps = read_def(final_def)
    scale = 1000.0 / units                 # DEF units -> dbu (0.001 um)
    names = {(round(c.x * scale), round(c.y * scale)): c.name for c in comps}
    return ring_nets.measure(gds, sizes, TOP_CELL, names=names, cores=cores)


def io_lefs(flow: Path) -> list[Path]:
    plat = flow / "platforms" / "ihp-sg13g2" / "lef"
    return [plat / "sg13g2_stdcell.lef", plat / "sg13g2_io.lef", plat / "bondpad_70x70.lef"]


def verdict(cmp: Comparison, bands: dict[str, ring_nets.RingNets]) -> list[str]:
    """The failed checks (empty: passed): a mandatory rule with more markers in the Fidrail block
    than in the kit block, a floating guard-band net in the Fidrail block."""
    faults = [f"{r}: {f} markers in the Fidrail block, {k} in the kit block"
              for r, (f, k) in cmp.beyond_kit().items()]
    ours = bands.get("fidrail")          # (absent: its count could not run, an error of the run)
    if ours is not None and ours.count:
        faults.append(f"{ours.count} floating guard-band net(s) in the Fidrail block")
    return faults


def display(p: Path) -> str:
    return kit.display_path(p)

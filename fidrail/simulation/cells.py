"""Which cells the benches know, their voltage class, and how each one enters a deck.

Fidrail cells: any `fidrail_*_lv` / `fidrail_*_hv` cell with a netlist (schematic CDL under
fidrail/cells/schematics/, or an extracted netlist passed by path). The class comes from the name
suffix unless given. Kit references: the kit's own power-pad clamps, included from $PDK_ROOT by path.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import yaml

from fidrail import kit
from fidrail.simulation import netlist as netlist_mod

CLASSES_YAML = kit.REPO / "fidrail" / "sizing" / "voltage_classes.yaml"
SCHEMATICS = kit.REPO / "fidrail" / "cells" / "schematics"

# The kit's clamps. Port order of the kit's .subckt lines: (vss vdd iovss iovdd).
# sg13g2_IOPadVdd clamps vdd to IOVSS (not vss): its wrapper ties vss and iovss together, as the
# kit's own test bench does. Both use sg13_hv devices, a 26 x rppd trigger resistor and an
# RC-inverter; node names inside: res_cap (RC node), ngate (clamp gate).
KIT_REFS = {
    "sg13g2_IOPadVdd": {"klass": "lv", "pad_ports": "vss vdd vss iovdd"},
    "sg13g2_IOPadIOVdd": {"klass": "hv", "pad_ports": "vss vdd iovss iovdd"},
}
# Both kit pads hold their clamp NMOS as instance Xnclamp of this subcircuit, its port `pad` on the
# pad's rail, `iovss` on ground (fingers alternate drain and source on the rail).
KIT_CLAMP = {"subckt": "sg13g2_Clamp_N43N43D4R", "instance": "xpad.xnclamp", "rail": "pad", "ground": "iovss"}

# The kit's dantenna card (transit time tt, soft breakdown) stalls ngspice 45 transients at ~1e-14 s
# steps when its reverse bias ramps; no .options setting helped. Every deck therefore defines
# dantenna / dpantenna itself as a plain junction diode (no tt, no breakdown; is and cj per um2 in
# the order of the process spec's junction figures) and the kit's cornerDIO.lib is NOT loaded. The
# kit clamps use one (its gate diode, 0.64 x 0.48 um); an extracted netlist may carry more.
# The kit has no mismatch statistics for these diodes (cornerDIO.lib has no *_mismatch section): the
# stand-ins scale their area (I_S and C_j together) by agauss(1, fidrail_dio_sigma), a Fidrail
# assumption that the deck head sets (0 outside Monte Carlo; benches.DIODE_SIGMA_MC in it).
DIODE_STUBS = """* dantenna / dpantenna stand-ins without transit time: the kit cards stall ngspice 45 transients
* at ~1e-14 s steps when their reverse bias ramps; cornerDIO.lib is not loaded in Fidrail benches.
* Area spread: fidrail_dio_sigma (Fidrail's).
.subckt dantenna 1 2 l=780n w=780n
D1 1 2 fidrail_dio_stub area={l*w/1p*agauss(1, fidrail_dio_sigma, 1)}
.ends dantenna
.subckt dpantenna 1 2 l=780n w=780n
D1 1 2 fidrail_dio_stub area={l*w/1p*agauss(1, fidrail_dio_sigma, 1)}
.ends dpantenna
.model fidrail_dio_stub d is=1e-19 cjo=0.95f"""

# The kit cells tie their rppd substrate terminals to the global net sub!.
KIT_SUB = """* rppd substrate terminals of the kit cells are the global net sub!: tie it to the ground rail
.global sub!
Vfidrail_sub sub! 0 0"""


@dataclass
class CellSpec:
    name: str
    klass: str
    kind: str                     # schematic | extracted | kit | <anything the caller names>
    netlist: Path                 # the netlist file passed in (or the kit's .spi)
    subckt: str                   # what the deck instantiates, ports iovdd iovss vdd vss
    ports: list[str]              # its port order
    include_text: str             # ngspice-ready text written to the build folder
    gate: str | None = "gate"     # clamp-gate node inside the instance (for on-time, stays-off)
    rc: str | None = "rc"         # RC node inside the instance (plots only)
    extra_cards: str = DIODE_STUBS
    converted: dict = field(default_factory=dict)
    spice_options: str = ""       # extra .options card (e.g. "klu" for large extracted netlists) ...
    spice_options_checks: tuple = ("pulse",)   # ... in the decks of these checks only
    # the clamp NMOS fingers: (instance path inside the DUT, model);
    # their summed drain current is the clamp current (fidrail.simulation.figures)
    clamp: list = field(default_factory=list)


def load_classes() -> dict:
    try:
        return yaml.safe_load(CLASSES_YAML.read_text())
    except (OSError, yaml.YAMLError) as exc:
        raise kit.FidrailError(f"cannot read {CLASSES_YAML}: {exc}") from None


def class_of(cell: str, klass: str | None, classes: dict) -> str:
    if klass is None:
        if cell in KIT_REFS:
            klass = KIT_REFS[cell]["klass"]
        elif cell.startswith("fidrail_") and cell.rsplit("_", 1)[-1] in classes:
            klass = cell.rsplit("_", 1)[-1]
        else:
            raise kit.FidrailError(
                f"unknown cell '{cell}': expected fidrail_<name>_<class> with class in "
                f"{'/'.join(classes)}, or a kit reference ({', '.join(KIT_REFS)})")
    if klass not in classes:
        raise kit.FidrailError(f"unknown voltage class '{klass}' (have: {', '.join(classes)})")
    return klass


def known_cells() -> list[str]:
    return sorted([p.stem for p in SCHEMATICS.glob("fidrail_*.cdl")] + list(KIT_REFS))


def spec(cell: str, netlist: Path | None, kind: str, klass: str | None = None,
         gate: str | None = None, rc: str | None = None) -> CellSpec:
    classes = load_classes()
    klass = class_of(cell, klass, classes)
    if cell in KIT_REFS:
        io = kit.io_spice()
        wrapper = (f"* bench wrapper: kit clamp {cell} with Fidrail's port order\n"
                   f".include {io}\n"
                   f".subckt ref_{cell} iovdd iovss vdd vss\n"
                   f"Xpad {KIT_REFS[cell]['pad_ports']} {cell}\n"
                   f".ends ref_{cell}\n")
        k = KIT_CLAMP
        try:
            fingers = netlist_mod.clamp_fingers(io.read_text(), k["subckt"], k["rail"], k["ground"])
        except OSError as exc:
            raise kit.FidrailError(f"cannot read the kit's IO netlist {io}: {exc}") from None
        if not fingers:
            raise kit.FidrailError(f"{io}: no clamp NMOS fingers in .subckt {k['subckt']}")
        return CellSpec(name=cell, klass=klass, kind="kit", netlist=io, subckt=f"ref_{cell}",
                        ports=list(netlist_mod.PORTS), include_text=wrapper,
                        gate=gate or "xpad.ngate", rc=rc or "xpad.res_cap",
                        extra_cards=DIODE_STUBS + "\n" + KIT_SUB,
                        clamp=[(f"{k['instance']}.{n}", m) for n, m in fingers])
    if not cell.startswith("fidrail_"):
        raise kit.FidrailError(f"unknown cell '{cell}' (known: {', '.join(known_cells())})")
    if netlist is None:
        netlist = SCHEMATICS / f"{cell}.cdl"
    ground = classes[klass]["ground"]
    ad = netlist_mod.adapt(Path(netlist), cell, ground)
    fingers = netlist_mod.clamp_fingers(ad.text, cell, classes[klass]["rail"], ground)
    if not fingers:
        raise kit.FidrailError(f"{netlist}: no clamp NMOS in .SUBCKT {cell} (an sg13_*_nmos from "
                               f"{classes[klass]['rail']} to {ground} gated by neither)")
    return CellSpec(name=cell, klass=klass, kind=kind, netlist=Path(netlist), subckt=cell,
                    ports=ad.ports, include_text=ad.text, gate=gate or "gate", rc=rc or "rc",
                    converted=ad.converted, clamp=fingers)

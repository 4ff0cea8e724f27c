"""Which cells the study compares, which netlist each one is simulated from, and its area.

Every cell of fidrail/cells/registry.py plus the kit's clamps known to fidrail/simulation/cells.py
(sg13g2_IOPadVdd, sg13g2_IOPadIOVdd). Netlist per Fidrail cell: the Magic-extracted reduced netlist
(build/pex/<cell>/magic/*.bench_reduced.spice, made by `python3 -m fidrail.simulation.extracted`)
when it is there, else the schematic CDL; `prefer="schematic"` forces the CDL.
Area: SIZE of library/<cell>/<cell>.lef, else the prBoundary of the built GDS; the kit's clamps:
SIZE of their macro in the kit's sg13g2_io LEF.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from fidrail import kit
from fidrail.cells import registry
from fidrail.frame.lef_reader import read_lef
from fidrail.simulation import cells as simcells
from fidrail.simulation import extracted

LIBRARY = kit.REPO / "library"


@dataclass
class StudyCell:
    name: str
    klass: str
    spec: simcells.CellSpec
    netlist_note: str             # which netlist, for the report


def names() -> list[str]:
    return list(registry.CELLS) + list(simcells.KIT_REFS)


def reduced_netlist(name: str) -> Path | None:
    found = sorted((kit.BUILD / "pex" / name / "magic").glob("*.bench_reduced.spice"))
    return found[0] if found else None


def load(name: str, prefer: str = "auto") -> StudyCell:
    if prefer not in ("auto", "schematic"):
        raise kit.FidrailError(f"unknown netlist preference '{prefer}' (auto, schematic)")
    if name in simcells.KIT_REFS:
        spec = simcells.spec(name, None, "kit")
        return StudyCell(name, spec.klass, spec, "kit netlist (sg13g2_io.spi)")
    reg = registry.cell(name)
    red = reduced_netlist(name) if prefer == "auto" else None
    if red is not None:
        spec = simcells.spec(name, red, "magic", reg.vclass, gate=extracted.GATE_NODE, rc=extracted.RC_NODE)
        spec.spice_options, spec.spice_options_checks = extracted.SPICE_OPTIONS_RC, extracted.SPICE_OPTIONS_CHECKS
        return StudyCell(name, reg.vclass, spec, f"Magic R+C, reduced ({red.name})")
    spec = simcells.spec(name, reg.cdl, "schematic", reg.vclass)
    return StudyCell(name, reg.vclass, spec, "schematic CDL")


def area(name: str) -> tuple[float, float, str]:
    """Width, height (um) and where they come from."""
    if name in simcells.KIT_REFS:
        lef = kit.io_lef()
        m = read_lef(lef).macros.get(name)
        if m is None:
            raise kit.FidrailError(f"{lef}: no MACRO {name}")
        return m.size[0], m.size[1], "kit LEF"
    lef = LIBRARY / name / f"{name}.lef"
    if lef.is_file():
        m = read_lef(lef).macros.get(name)
        if m is not None and m.size[0] > 0:
            return m.size[0], m.size[1], "LEF"
    gds = registry.cell(name).gds()
    if gds.is_file():
        from fidrail.report.__main__ import pr_boundary
        b = pr_boundary(gds, name)
        return b["w"], b["h"], "prBoundary"
    raise kit.FidrailError(f"{name}: no LEF in library/{name}/ and no GDS at {gds}: build the views first")

"""The cells of the library: name -> generator, voltage class, schematic CDL (written apart from the
layout), LEF view."""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path
from types import ModuleType

from fidrail import kit
from fidrail.cells import clamp_central, clamp_mrc, clamp_rc, clamp_tso
from fidrail.sizing import central_clamp, mrc_clamp, rc_clamp, tso_clamp

SCHEMATICS = Path(__file__).with_name("schematics")


@dataclass(frozen=True)
class CellSpec:
    name: str
    generator: ModuleType
    vclass: str
    sizing: ModuleType           # its sizing module (size(vclass); method in its docstring)

    @property
    def cdl(self) -> Path:
        return SCHEMATICS / f"{self.name}.cdl"

    @property
    def lef(self) -> Path:
        """The committed LEF view (library/<name>/), whose pin order the LVS step checks."""
        return kit.REPO / "library" / self.name / f"{self.name}.lef"

    def build(self, out_dir: Path | None = None) -> Path:
        return self.generator.build(self.vclass, out_dir=out_dir)

    def gds(self) -> Path:
        return kit.BUILD / "cells" / self.name / f"{self.name}.gds"


CELLS = {spec.name: spec for spec in (
    CellSpec("fidrail_clamp_rc_lv", clamp_rc, "lv", rc_clamp),
    CellSpec("fidrail_clamp_rc_hv", clamp_rc, "hv", rc_clamp),
    CellSpec("fidrail_clamp_tso_lv", clamp_tso, "lv", tso_clamp),
    CellSpec("fidrail_clamp_tso_hv", clamp_tso, "hv", tso_clamp),
    CellSpec("fidrail_clamp_mrc_lv", clamp_mrc, "lv", mrc_clamp),
    CellSpec("fidrail_clamp_mrc_hv", clamp_mrc, "hv", mrc_clamp),
    CellSpec("fidrail_clamp_central_lv", clamp_central, "lv", central_clamp),
    CellSpec("fidrail_clamp_central_hv", clamp_central, "hv", central_clamp),
)}


def cell(name: str) -> CellSpec:
    try:
        return CELLS[name]
    except KeyError:
        raise kit.FidrailError(f"unknown cell '{name}' (cells: {', '.join(CELLS)})") from None

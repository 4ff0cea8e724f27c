"""The cells of the library: name -> generator, voltage class, hand-written CDL."""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path
from types import ModuleType

from fidrail import kit
from fidrail.cells import clamp_central, clamp_rc

SCHEMATICS = Path(__file__).with_name("schematics")


@dataclass(frozen=True)
class CellSpec:
    name: str
    generator: ModuleType
    vclass: str

    @property
    def cdl(self) -> Path:
        return SCHEMATICS / f"{self.name}.cdl"

    def build(self, fault: str | None = None, out_dir: Path | None = None) -> Path:
        return self.generator.build(self.vclass, out_dir=out_dir, fault=fault)

    @property
    def topology(self) -> str:
        """The generator's module name (clamp_rc, clamp_central, ...)."""
        return self.generator.__name__.rsplit(".", 1)[-1]

    def gds(self) -> Path:
        return kit.BUILD / "cells" / self.name / f"{self.name}.gds"


CELLS = {spec.name: spec for spec in (
    CellSpec("fidrail_clamp_rc_lv", clamp_rc, "lv"),
    CellSpec("fidrail_clamp_rc_hv", clamp_rc, "hv"),
    CellSpec("fidrail_clamp_central_lv", clamp_central, "lv"),
    CellSpec("fidrail_clamp_central_hv", clamp_central, "hv"),
)}


def cell(name: str) -> CellSpec:
    try:
        return CELLS[name]
    except KeyError:
        raise kit.FidrailError(f"unknown cell '{name}' (cells: {', '.join(CELLS)})") from None

"""All generated views of one cell, written into one folder: the flow writes them into
library/<cell>/, the regeneration check into a scratch folder to compare with what is committed."""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from fidrail import kit
from fidrail.cells import registry
from fidrail.views import lef, liberty, sizing_note

STRAP_W = 0.94      # clamp source/drain stripe width with ccols=3 (the Metal2 straps sit on them)


def cell_box(gds: Path, top: str) -> tuple[float, float]:
    """Width and height of the cell's prBoundary: the area a ring gives it.  Not the bounding box of
    all its shapes: the guard bands' NWell and pSD reach past both edges, as the kit's pads' do."""
    from fidrail.layout import layers
    ly = db.Layout()
    ly.read(str(gds))
    li = ly.find_layer(*layers.DRAWING["prBoundary"])
    bb = ly.cell(top).dbbox_per_layer(li) if li is not None else db.DBox()
    if bb.empty():
        raise kit.FidrailError(f"{gds}: {top} has no prBoundary (189/4): no cell size to write")
    return bb.width(), bb.height()


def write_views(name: str, folder: Path, gds: Path | None = None) -> list[Path]:
    spec = registry.cell(name)
    gds = gds or spec.gds()
    if not gds.exists():
        raise kit.FidrailError(f"{gds} missing: run `python3 -m fidrail.flow build --cells {name}` first")
    w, h = cell_box(gds, name)
    # every corner's leakage before any file is written: a corner without one fails the step and
    # leaves the folder's views as they were, none of them half-renewed
    leakage = {corner: liberty.simulated_leakage(name, spec.vclass, corner) for corner in liberty.CORNERS}
    libs = [liberty.write_liberty(folder / liberty.file_name(name, corner), name, spec.vclass, w * h,
                                  *leakage[corner], corner=corner)
            for corner in liberty.CORNERS]
    return [
        lef.write_lef(gds, name, spec.vclass, folder / f"{name}.lef"),
        *libs,
        sizing_note.write_note(folder / "sizing.md", name, spec.vclass, w, h, STRAP_W, spec.sizing),
    ]

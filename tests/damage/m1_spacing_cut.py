# Deliberate test bug: one top-level Metal1 wire of the cell moved sideways: of the pairs of
# rectangular top-level Metal1 wires side by side (overlapping in y, at least M1.b and less than
# 2 um apart), the closest pair's right wire moved left until it lies 0.10 um from the other, below
# the kit's Metal1 space M1.b; the kit DRC must fail with M1.b markers.
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from fidrail.layout import layers, rules
from fidrail.verification import gds_names

GAP = 0.10   # um, below M1.b


def damage(gds: Path, top: str, out: Path, new_top: str) -> None:
    assert GAP < rules.rule("M1_b"), f"{GAP} um is not below M1.b = {rules.rule('M1_b')} um"
    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    li = ly.layer(*layers.DRAWING["Metal1"])
    # whole wires (merged top-level Metal1), so that the pair is two shapes apart
    wires = [p.bbox() for p in db.Region(cell.shapes(li)).merged().each() if p.is_box()]
    m1b, g = int(round(rules.rule("M1_b") / ly.dbu)), int(round(GAP / ly.dbu))
    best = None
    for a in wires:
        for b in wires:
            dx = b.left - a.right
            if m1b <= dx < 2000 and a.top > b.bottom and b.top > a.bottom and (best is None or dx < best[0]):
                best = (dx, b)
    assert best is not None, f"{top}: no pair of Metal1 wires side by side to move"
    dx, b = best
    for s in list(cell.shapes(li).each()):
        if b.contains(s.bbox().p1) and b.contains(s.bbox().p2):
            s.transform(db.Trans(-(dx - g), 0))
    gds_names.rename_top(ly, top, new_top)      # its subcells follow: none shared with the good cell
    ly.write(str(out))

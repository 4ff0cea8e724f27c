# Deliberate test bug: one guard band (the frame template's band 4, the vss p-tap line) removed at
# the cell's right edge: every Activ, Cont and Metal1 shape within CUT um of that edge over the band's
# height is cleared (the cell flattened first), so the band no longer reaches that edge; the left
# edge and the other bands stay. The pad ring's guard-band check (fidrail.verification.ring_nets)
# must list the band end, and a kit filler whose both neighbours stop the band must float
# (tests/test_padring.py::test_damaged_band_end_raises_the_count).
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from fidrail.frame import template
from fidrail.layout import layers
from fidrail.verification import gds_names

BAND = 3             # index into the template's bands, bottom up: band 4, vss p-tap
CUT = 2.0            # um from the right edge: past the band's stub and its tie column


def damage(gds: Path, top: str, out: Path, new_top: str) -> None:
    band = template.load().bands[BAND]
    assert band.net == "vss" and band.tap == "ptap", f"band {BAND + 1} is {band.net} {band.tap}, not vss ptap"
    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    pr = ly.find_layer(*layers.DRAWING["prBoundary"])
    assert pr is not None, f"{top}: no prBoundary, no cell width"
    w = cell.dbbox_per_layer(pr).right
    y0, y1 = band.spans["Activ"]
    cut = db.Region(db.DBox(w - CUT, y0, w + 1.0, y1).to_itype(ly.dbu))
    cell.flatten(True)
    cleared = 0
    for name in ("Activ", "Cont", "Metal1"):
        li = ly.find_layer(*layers.DRAWING[name])
        if li is None:
            continue
        region = db.Region(cell.shapes(li))
        if name == "Metal1":
            cleared = (region & cut).area()
        cell.shapes(li).clear()
        cell.shapes(li).insert(region - cut)
    assert cleared > 0, f"{top}: no Metal1 of band {BAND + 1} within {CUT} um of its right edge: nothing to cut"
    gds_names.rename_top(ly, top, new_top)      # (flattened: no subcell left to follow it)
    save = db.SaveLayoutOptions()
    save.select_cell(cell.cell_index())
    ly.write(str(out), save)

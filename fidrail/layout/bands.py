"""The kit's guard bands carried through a Fidrail cell: each band of the frame template
(fidrail.frame.bands measures them from the kit's pads) is drawn at both cell edges at the kit's
heights and tied to its net inside the cell, so that a kit filler between two Fidrail cells keeps
its bands on their supplies.

At each edge, for every band:
  * Activ (from the kit filler's inset: 0 for n-taps, short of the edge for p-taps), Metal1 from
    the edge, Cont between them, NWell or pSD around the Activ by the kit's overhang, reaching past
    the cell edge as the kit's cells do (a cell alone then still encloses its tap Activ);
  * a p-tap band also gets the Substrate marker over its Activ and a sub! label, as the kit's
    bands and our guard rings have: the kit's LVS extracts it as a ptap1 resistor from the band's
    net to the substrate (a bare p-tap would join iovss and vss through the substrate);
  * the tie: where a Metal3 rail of the band's net lies over the band, Via1 - Metal2 - Via2 on the
    spot; otherwise (the kit's iovdd lines: the lowest one under the iovss rails, the one under
    the core rails) a Metal2 strip joins every such band of the net and crosses that net's Metal3
    rails between them, with Via2 on each.
The right edge is the left edge mirrored.  The bands stop a short way into the cell (STUB); the
cell's own circuit and guard rings keep clear of them by the kit's spacing rules.

Two Metal2 columns carry the ties: the strips take the outer one (COL_A), a tie on the spot takes
the outer one unless a strip runs there at its height, then the inner one (COL_B).
"""
from __future__ import annotations

from dataclasses import dataclass

import klayout.db as db

from fidrail import kit
from fidrail.frame.template import Band, Frame
from fidrail.layout import rules
from fidrail.layout.toolkit import DBU, Box, CellBuilder

EDGE_KEEP = 0.30     # um from the cell edge to the tie columns: the kit's cells put Via1 0.215 um
                     # from their edges, so cuts of both sides keep V1.b apart across a seam
COL_W = 0.30         # a tie column: one Via1 / Via2 cut (0.19) with the end-cap enclosure on both
                     # sides; no wider, since the Metal1 under COL_B joins a kit pad's band, wider
                     # than 10 um, which wants M1.f (0.6 um) to the cell's own Metal1 beside it
STUB = 0.90          # how far Activ / Metal1 of a band reach into the cell (past COL_A and its cut)
M1_GROW = 0.25       # Metal1 keeps the kit's exact span this far from the edge, then widens to
                     # the Activ span where a Via1 lands on a thin band


@dataclass(frozen=True)
class Tie:
    band: Band
    col: tuple[float, float]        # x0, x1 of its Metal2 column (left edge)
    via1: tuple[float, float]       # y0, y1 of the Via1 box on the band
    via2: tuple[float, float] | None  # y0, y1 of the Via2 box on the rail (on the spot), or None (strip)


def columns() -> tuple[tuple[float, float], tuple[float, float]]:
    a = (EDGE_KEEP, EDGE_KEEP + COL_W)
    b0 = a[1] + rules.rule("Mn_b")
    return a, (b0, b0 + COL_W)


def _overlap(a: tuple[float, float], b: tuple[float, float]) -> tuple[float, float] | None:
    lo, hi = max(a[0], b[0]), min(a[1], b[1])
    return (lo, hi) if hi > lo else None


def _m3_rails(frame: Frame, net: str) -> list[tuple[float, float]]:
    return sorted((r.y0, r.y1) for r in frame.rails if r.layer == "Metal3" and r.net == net and r.span == "full")


def plan(frame: Frame) -> tuple[list[Tie], dict[str, tuple[float, float]]]:
    """The ties of every band and the Metal2 strips (net -> y0, y1) on COL_A."""
    col_a, col_b = columns()
    enc = rules.rule("Vn_c1")
    cut = rules.rule("V1_a")
    strips: dict[str, tuple[float, float]] = {}
    local: dict[int, tuple[float, float]] = {}   # id(band) -> where its net's Metal3 rail lies over it
    for band in frame.bands:
        act = band.spans["Activ"]
        on_rail = [ov for rail in _m3_rails(frame, band.net) if (ov := _overlap(act, rail))
                   and ov[1] - ov[0] >= cut + 2 * enc]
        if on_rail:
            local[id(band)] = on_rail[0]
        else:
            lo, hi = strips.get(band.net, (act[0], act[1]))
            strips[band.net] = (min(lo, act[0]), max(hi, act[1]))
    # a strip must cross at least one rail of its net
    for net, (lo, hi) in strips.items():
        rails = _m3_rails(frame, net)
        if not any(_overlap((lo, hi), r) for r in rails):
            raise kit.FidrailError(f"guard bands of {net}: no Metal3 rail of {net} between them "
                                   f"(y {lo}..{hi}) to tie them to")
    ties = []
    for band in frame.bands:
        act = band.spans["Activ"]
        if id(band) in local:
            y0, y1 = local[id(band)]
            busy = any(_overlap((y0, y1), s) for s in strips.values())
            col = col_b if busy else col_a
            if y1 - y0 >= 2 * (cut + 2 * enc) + rules.rule("V1_b"):
                # room for both cuts side by side in y: Via1 below, Via2 above, never stacked
                mid = (y0 + y1) / 2
                ties.append(Tie(band, col, (y0, mid - rules.rule("V1_b") / 2), (mid + rules.rule("V1_b") / 2, y1)))
            else:
                # a thin band under its rail: Via1 on the band, Via2 just above it on the Metal2 pad
                via1 = act
                via2 = (act[1], act[1] + cut + 2 * enc + 0.01)
                rail = next(r for r in _m3_rails(frame, band.net) if _overlap(act, r))
                if via2[1] > rail[1]:
                    raise kit.FidrailError(f"guard band {band.net} y {act}: no room for Via2 under its rail {rail}")
                ties.append(Tie(band, col, via1, via2))
        else:
            ties.append(Tie(band, col_a, act if act[1] - act[0] < 2.0 else (act[0] + 0.5, act[1] - 0.5), None))
    return ties, strips


def draw(b: CellBuilder, frame: Frame, width: float, metal3: dict[str, db.Region]) -> None:
    """Draw every band at both edges with its tie; `metal3` (net -> region) is the frame's Metal3,
    on which each Via2 must land on its own net.  The left edge is drawn once apart and copied
    flat into the cell twice, as it is and mirrored onto the right edge."""
    e = CellBuilder(f"{b.name}__edge")
    _draw_left(e, frame, metal3)
    right = db.Trans(db.Trans.M90, round(width / DBU), 0)
    for li in e.layout.layer_indexes():
        src = e.cell.shapes(li)
        if src.is_empty():
            continue
        info = e.layout.get_info(li)
        dst = b.cell.shapes(b.li((info.layer, info.datatype)))
        dst.insert(src)
        dst.insert(src, db.ICplxTrans(right))


def _draw_left(b: CellBuilder, frame: Frame, metal3: dict[str, db.Region]) -> None:
    ties, strips = plan(frame)
    col_a, _ = columns()
    shapes: dict[str, db.Region] = {}

    def add(layer: str, box: Box) -> None:
        shapes.setdefault(layer, db.Region())
        shapes[layer] += db.Region(box.dbox().to_itype(DBU))

    vias: list[tuple[str, Box, str]] = []       # (cut, box, the net it ties)
    labels: list[tuple[float, float]] = []
    for tie in ties:
        band = tie.band
        a0, a1 = band.spans["Activ"]
        m0, m1 = band.spans["Metal1"]
        w0, w1 = band.spans[band.well]
        m1_end = max(STUB, tie.col[1] + rules.rule("V1_c1"))
        activ = Box(band.inset, a0, STUB, a1)
        add("Activ", activ)
        add("Metal1", Box(0, m0, m1_end, m1))
        if m1 - m0 < tie.via1[1] - tie.via1[0] or m0 > tie.via1[0] or m1 < tie.via1[1]:
            # a thin band: Metal1 keeps the kit's span at the seam, widens over the cut
            add("Metal1", Box(M1_GROW, min(m0, tie.via1[0]), m1_end, max(m1, tie.via1[1])))
        add(band.well, Box(-band.overhang, w0, STUB + band.overhang, w1))
        b.contacts(activ)
        if band.tap == "ptap":
            add("Substrate", activ)
            labels.append((activ.cx, activ.cy))
        col = Box(tie.col[0], tie.via1[0], tie.col[1], tie.via1[1])
        vias.append(("Via1", col, band.net))
        if tie.via2 is not None:
            add("Metal2", Box(tie.col[0], tie.via1[0], tie.col[1], tie.via2[1]))
            vias.append(("Via2", Box(tie.col[0], tie.via2[0], tie.col[1], tie.via2[1]), band.net))
    for net, (lo, hi) in strips.items():
        add("Metal2", Box(col_a[0], lo, col_a[1], hi))
        for r0, r1 in _m3_rails(frame, net):
            ov = _overlap((lo, hi), (r0, r1))
            if ov:
                vias.append(("Via2", Box(col_a[0], ov[0] + 0.5, col_a[1], ov[1] - 0.5), net))

    for via, box, net in vias:
        b.via_array(via, box, "Metal1" if via == "Via1" else "Metal2", "Metal2" if via == "Via1" else "Metal3",
                    draw_metal=False)
        if via == "Via2" and not (db.Region(box.dbox().to_itype(DBU)) - metal3.get(net, db.Region())).is_empty():
            raise kit.FidrailError(f"guard band tie: Via2 at {box} does not land wholly on a Metal3 rail of {net}")
    for layer, region in shapes.items():
        b.polygon(layer, region.merged())
    for x, y in labels:
        b.text("TEXT", "sub!", x, y)

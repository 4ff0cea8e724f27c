"""Abutment of a Fidrail pad cell with the kit's pads, and the frame check of one cell.

build_abutment: a row [sg13g2_IOPadIn][cell][cell mirrored left-right][sg13g2_Filler200][cell]
[sg13g2_IOPadIOVdd]. The kit cells are instanced from the kit GDS read at run time into the
same layout (nothing of the kit is copied into the repo); the row GDS is written under build/.

frame_problems: the cell obeys the frame template (width on the site pitch, height, and every
template rail present on its layer and y-range, edge to edge or as stubs at both edges, on its net;
on the rail layers no metal reaches either edge but the template's rails; every guard band of the
kit's pads at both edges on its net, and no Metal1 at an edge but the bands').

seam_problems: in a row (the top cell's instances side by side), at every seam the right edge of
one cell and the left edge of the next carry the same metal on every rail layer, to the database
unit. The whole row's frame check alone cannot see a rail shifted in a middle cell: the
neighbours' rails still overlap it, so the row's rails stay one shape from end to end.
row_problems: both, on a row.
"""
from __future__ import annotations

import tempfile
import os
from pathlib import Path

import klayout.db as db

from fidrail import kit
from fidrail.frame.template import Frame
from fidrail.kit import FidrailError
from fidrail.layout import layers
from fidrail.verification.lef_check import Nets
from fidrail.views.lef import load_top

RAIL_NETS = {"iovdd", "iovss", "vdd", "vss"}

# (cell, mirrored left-right); None stands for the cell under test.
ROW = (("sg13g2_IOPadIn", False), (None, False), (None, True), ("sg13g2_Filler200", False),
       (None, False), ("sg13g2_IOPadIOVdd", False))


def _width(ly: db.Layout, cell: db.Cell) -> int:
    li = ly.find_layer(*layers.DRAWING["prBoundary"])
    box = cell.dbbox_per_layer(li) if li is not None else db.DBox()
    if li is None or box.empty():
        raise FidrailError(f"cell {cell.name} has no prBoundary (189/4): cannot place it in a row")
    b = cell.bbox_per_layer(li)
    if b.left != 0 or b.bottom != 0:
        raise FidrailError(f"cell {cell.name} prBoundary does not start at the origin ({b})")
    return b.width()


def build_abutment(cell_gds: Path, cell: str, out: Path) -> Path:
    ly = db.Layout()
    opts = db.LoadLayoutOptions()
    opts.cell_conflict_resolution = db.LoadLayoutOptions.RenameCell
    try:
        ly.read(str(kit.io_gds()), opts)
    except RuntimeError as exc:
        raise FidrailError(f"cannot read the kit GDS {kit.io_gds()}: {str(exc).splitlines()[0]}") from None
    kit_cells = {c.name for c in ly.each_cell()}
    if not Path(cell_gds).is_file():
        raise FidrailError(f"GDS {cell_gds} not found: build the cell first")
    ly.read(str(cell_gds), opts)
    ours = ly.cell(cell)
    if ours is None or cell in kit_cells:
        raise FidrailError(f"{cell_gds} has no cell {cell} (or its name clashes with a kit cell)")
    top = ly.create_cell(f"fidrail_abut_{cell}")
    x = 0
    for name, mirror in ROW:
        c = ours if name is None else ly.cell(name)
        if c is None:
            raise FidrailError(f"kit GDS {kit.io_gds()} has no cell {name}")
        w = _width(ly, c)
        # M90 mirrors at the y axis (x -> -x): shift by the width so the cell spans x..x+w again.
        t = db.Trans(db.Trans.M90, x + w, 0) if mirror else db.Trans(x, 0)
        top.insert(db.CellInstArray(c.cell_index(), t))
        x += w
    li = ly.layer(*layers.DRAWING["prBoundary"])
    top.shapes(li).insert(db.Box(0, 0, x, top.bbox_per_layer(li).top))
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    save = db.SaveLayoutOptions()
    save.format = "GDS2"
    save.select_cell(top.cell_index())      # the row and what it instances, not the whole kit
    fd, tmp = tempfile.mkstemp(dir=out.parent, prefix=f".{out.name}.", suffix=".gds")
    os.close(fd)
    ly.write(tmp, save)
    os.replace(tmp, out)
    return out


def _boundary_layer(ly: db.Layout, gds: Path) -> int:
    li = ly.find_layer(*layers.DRAWING["prBoundary"])
    if li is None:
        raise FidrailError(f"GDS {gds} has no prBoundary (189/4) layer: cannot tell where its cells are")
    return li


def _placed(ly: db.Layout, top: db.Cell, gds: Path) -> list[tuple[db.Instance, str, db.Box, bool]]:
    """(instance, cell name, prBoundary box in the top's dbu, mirrored) of the top's instances,
    left to right."""
    li = _boundary_layer(ly, gds)
    rows = []
    for inst in top.each_inst():
        c = inst.cell
        if inst.size() != 1:
            raise FidrailError(f"{top.name}: {c.name} is placed as an array; a row places each cell once")
        bb = inst.bbox_per_layer(li)
        if bb.empty():
            raise FidrailError(f"{top.name}: instance of {c.name} has no prBoundary (189/4)")
        rows.append((inst, c.name, bb, inst.trans.is_mirror()))
    return sorted(rows, key=lambda r: (r[2].left, r[2].bottom))


def row_layout(gds: Path, top: str) -> list[tuple[str, float, float, bool]]:
    """(cell, x0, x1, mirrored) of the top's instances, left to right: to see the row is sane."""
    ly, cell = load_top(gds, top)
    return [(name, box.left * ly.dbu, box.right * ly.dbu, mirrored)
            for _, name, box, mirrored in _placed(ly, cell, gds)]


def _edge_profile(metal: db.Region, x: int, y0: int, y1: int, side: str) -> db.Region:
    """Where `metal` reaches the vertical line x between y0 and y1 from the `side` of the line
    ("left": from x < line, "right": from x > line), as 1-dbu-wide boxes at x = 0..1 (one
    coordinate system for every edge, so two edges compare with a boolean)."""
    eps = 5
    strip = db.Box(x - eps, y0, x, y1) if side == "left" else db.Box(x, y0, x + eps, y1)
    out = db.Region()
    for e in (metal & db.Region(strip)).edges():
        if e.x1 == e.x2 == x:
            out.insert(db.Box(0, min(e.y1, e.y2), 1, max(e.y1, e.y2)))
    return out.merged()


def _intervals(profile: db.Region, dbu: float) -> list[tuple[float, float]]:
    return sorted((p.bbox().bottom * dbu, p.bbox().top * dbu) for p in profile.each())


def _rail_layers(frame: Frame) -> list[str]:
    return [m for m in layers.METALS if any(r.layer == m for r in frame.rails)]


def _rails_at(frame: Frame, layer: str, a: float, b: float) -> str:
    """The template rails of `layer` that the y-interval a..b overlaps or touches, for a message."""
    near = [r for r in frame.rails if r.layer == layer and r.y0 <= b + 1e-9 and a <= r.y1 + 1e-9]
    out = [f"rail {r.net} {r.layer} y {r.y0:.3f}..{r.y1:.3f}" for r in near]
    if layer == "Metal1":
        out += [f"guard band {g.net} Metal1 y {g.spans['Metal1'][0]:.3f}..{g.spans['Metal1'][1]:.3f}"
                for g in frame.bands if g.spans["Metal1"][0] <= b + 1e-9 and a <= g.spans["Metal1"][1] + 1e-9]
    return ", ".join(out) or "no rail of the template"


def _template_profile(frame: Frame, layer: str, dbu: float) -> db.Region:
    out = db.Region()
    for r in frame.rails:
        if r.layer == layer:
            out.insert(db.Box(0, round(r.y0 / dbu), 1, round(r.y1 / dbu)))
    return out.merged()


def frame_problems(gds: Path, top: str, frame: Frame, bands: bool = True) -> list[str]:
    """`bands`: check the guard bands too (a cell; a row of kit pads at its ends leaves some of
    its bands on the kit's own guard nodes, so a row's bands are checked at its seams)."""
    nets = Nets(gds, top)
    ly, cell, dbu = nets.ly, nets.cell, nets.dbu
    problems: list[str] = []
    li = ly.find_layer(*layers.DRAWING["prBoundary"])
    if li is None or cell.bbox_per_layer(li).empty():
        return [f"{top}: no prBoundary (189/4)"]
    bnd = cell.bbox_per_layer(li)
    width, height = bnd.width() * dbu, bnd.height() * dbu
    if bnd.left != 0 or bnd.bottom != 0:
        problems.append(f"{top}: prBoundary starts at {bnd.p1.to_dtype(dbu)}, not at the origin")
    try:
        frame.check_width(width)
    except FidrailError as exc:
        problems.append(f"{top}: {exc}")
    if abs(height - frame.height) > 1e-6:
        problems.append(f"{top}: height {height:.3f} is not the frame height {frame.height:.3f}")
    eps = 0.005                      # a 5 nm strip at each edge
    for r in frame.rails:
        what = f"{top}: rail {r.net} {r.layer} y {r.y0:.3f}..{r.y1:.3f}"
        metal = nets.region(r.layer)
        reach = r.stub if r.span == "edge" else eps
        sides = {"left": nets.box(0, r.y0, reach, r.y1), "right": nets.box(width - reach, r.y0, width, r.y1)}
        ok = True
        for side, box in sides.items():
            gap = db.Region(box) - metal
            if not gap.is_empty():
                # the box of what is missing, not its area: a 1 nm sliver has next to none
                g = gap.bbox().to_dtype(dbu)
                problems.append(f"{what}: {side} edge not covered by metal "
                                f"(missing within x {g.left:.3f}..{g.right:.3f}, y {g.bottom:.3f}..{g.top:.3f})")
                ok = False
                continue
            name = nets.net_name(r.layer, (box.left + box.right) / 2 * dbu, (r.y0 + r.y1) / 2)
            # Kit cells label internal nodes too (anode, guard, pad...); only rail nets must not mix.
            names = set((name or "").split(","))
            others = sorted(names & RAIL_NETS - {r.net})
            if r.net not in names:
                problems.append(f"{what}: {side} edge metal is on net {name or '(unlabelled)'}, not {r.net}")
                ok = False
            elif others:
                problems.append(f"{what}: {side} edge metal shorts {r.net} to {', '.join(others)}")
                ok = False
        if ok and r.span == "full":
            # One polygon of this layer must join the two edges (own-layer continuity, holes allowed).
            left = metal.interacting(db.Region(sides["left"]))
            joined = left.interacting(db.Region(sides["right"]))
            if joined.is_empty():
                problems.append(f"{what}: metal at x=0 and x={width:.3f} is not one continuous shape")
    if bands:
        problems += _band_problems(nets, top, frame, width)
    # No more than the rails: metal of a rail layer reaching an edge outside the template's rails
    # (a rail too tall, or a stray shape) would meet a neighbour's metal, or its gap, there.
    if bnd.left == 0 and bnd.bottom == 0:
        for layer in _rail_layers(frame):
            metal = nets.region(layer)
            allowed = _template_profile(frame, layer, dbu)
            for side, x, reach in (("left", 0, "right"), ("right", bnd.right, "left")):
                extra = _edge_profile(metal, x, 0, bnd.top, reach) - allowed
                for a, b in _intervals(extra, dbu):
                    problems.append(f"{top}: {layer} metal at the {side} edge y {a:.3f}..{b:.3f} is outside "
                                    f"the template's rails (next to {_rails_at(frame, layer, a, b)})")
    return problems


def _band_problems(nets: Nets, top: str, frame: Frame, width: float) -> list[str]:
    """Every guard band of the template at both edges: its Metal1 and its NWell / pSD cover the
    band's spans at the edge (and its Activ, for a band whose Activ the kit runs to the edge), the
    Metal1 on the band's net; and no Metal1 reaches an edge outside the bands."""
    dbu, eps = nets.dbu, 0.005
    problems: list[str] = []
    for band in frame.bands:
        what = f"{top}: guard band {band.net} ({band.tap}, Metal1 y {band.spans['Metal1'][0]:.3f}.." \
               f"{band.spans['Metal1'][1]:.3f})"
        need = ["Metal1", band.well] + (["Activ"] if band.inset == 0 else [])
        for side, (x0, x1) in (("left", (0, eps)), ("right", (width - eps, width))):
            whole = True
            for layer in need:
                y0, y1 = band.spans[layer]
                gap = db.Region(nets.box(x0, y0, x1, y1)) - nets.region(layer)
                if not gap.is_empty():
                    g = gap.bbox().to_dtype(dbu)
                    problems.append(f"{what}: {side} edge, {layer} missing within y {g.bottom:.3f}..{g.top:.3f}")
                    whole = False
            if not whole:
                continue
            name = nets.net_name("Metal1", (x0 + x1) / 2, sum(band.spans["Metal1"]) / 2)
            names = set((name or "").split(","))
            if band.net not in names:
                problems.append(f"{what}: {side} edge Metal1 is on net {name or '(unlabelled)'}, not {band.net}")
            elif names & RAIL_NETS - {band.net}:
                problems.append(f"{what}: {side} edge Metal1 shorts {band.net} to "
                                f"{', '.join(sorted(names & RAIL_NETS - {band.net}))}")
    allowed = db.Region()
    for band in frame.bands:
        allowed.insert(db.Box(0, round(band.spans["Metal1"][0] / dbu), 1, round(band.spans["Metal1"][1] / dbu)))
    top_y = round(frame.height / dbu)
    for side, x, reach in (("left", 0, "right"), ("right", round(width / dbu), "left")):
        extra = _edge_profile(nets.region("Metal1"), x, 0, top_y, reach) - allowed.merged()
        for a, b in _intervals(extra, dbu):
            problems.append(f"{top}: Metal1 at the {side} edge y {a:.3f}..{b:.3f} is outside the template's guard bands")
    return problems


def seam_problems(gds: Path, top: str, frame: Frame) -> list[str]:
    """Every seam of the row `top`: the cells abut (one's right edge is the next one's left edge,
    on the same rows of y) and on every rail layer of the template the metal reaching the seam
    from the left is the metal reaching it from the right, to the database unit. Each difference
    names the seam's two cells (by place in the row, 1 = leftmost), the layer, the y-interval,
    the template rail there and the side that has metal the other lacks."""
    ly, cell = load_top(gds, top)
    dbu = ly.dbu
    placed = _placed(ly, cell, gds)
    if len(placed) < 2:
        return [f"{top}: {len(placed)} cell(s) placed, no seam to check: not a row"]
    problems: list[str] = []
    # the rail layers only: the kit's own cells do not carry the guard bands' Metal1 at one span
    # (sg13g2_IOPadIn ends its lowest n-tap line at 61 um, the power pads at 63.54), so a cell's
    # bands are checked against the template at its own edges (frame_problems), not at a seam
    metal_li = {m: ly.find_layer(*layers.DRAWING[m]) for m in _rail_layers(frame)}

    def profile(inst: db.Instance, box: db.Box, layer: str, side: str) -> db.Region:
        # the instance's own metal only (the neighbour's is merged with it in the row)
        li = metal_li[layer]
        if li is None:
            return db.Region()
        x = box.right if side == "left" else box.left
        t = inst.cplx_trans
        near = db.Box(x - 5, box.bottom, x + 5, box.top)
        metal = db.Region(inst.cell.begin_shapes_rec_overlapping(li, near.transformed(t.inverted())))
        return _edge_profile(metal.transformed(t), x, box.bottom, box.top, side)

    for k in range(len(placed) - 1):
        (ia, na, ba, ma), (ib, nb, bb, mb) = placed[k], placed[k + 1]
        a = f"#{k + 1} {na}{' (mirrored)' if ma else ''}"
        b = f"#{k + 2} {nb}{' (mirrored)' if mb else ''}"
        if ba.right != bb.left or ba.bottom != bb.bottom or ba.top != bb.top:
            problems.append(f"{top}: {a} (x {ba.left * dbu:.3f}..{ba.right * dbu:.3f}, y {ba.bottom * dbu:.3f}.."
                            f"{ba.top * dbu:.3f}) and {b} (x {bb.left * dbu:.3f}..{bb.right * dbu:.3f}, "
                            f"y {bb.bottom * dbu:.3f}..{bb.top * dbu:.3f}) do not abut")
            continue
        x = ba.right * dbu
        for layer in metal_li:
            pa = profile(ia, ba, layer, "left")       # a's right edge, seen from the left of the seam
            pb = profile(ib, bb, layer, "right")      # b's left edge, seen from the right
            for has, edge_has, lacks, edge_lacks, diff in ((a, "right", b, "left", pa - pb),
                                                            (b, "left", a, "right", pb - pa)):
                for y0, y1 in _intervals(diff, dbu):
                    problems.append(
                        f"{top}: seam x={x:.3f}, {layer} y {y0:.3f}..{y1:.3f} ({_rails_at(frame, layer, y0, y1)}): "
                        f"metal at the {edge_has} edge of {has}, none at the {edge_lacks} edge of {lacks}")
    return problems


def row_problems(gds: Path, top: str, frame: Frame) -> list[str]:
    """The row's frame check (its two ends against the template, every rail one net and one shape
    from end to end) and its seams (seam_problems)."""
    return frame_problems(gds, top, frame, bands=False) + seam_problems(gds, top, frame)

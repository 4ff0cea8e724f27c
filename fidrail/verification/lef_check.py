"""Do a LEF's pins sit on the GDS's metal of their own net, and does its OBS leave nothing open?

Every pin rectangle of the macro must lie wholly on drawn metal (datatype 0) of its layer, and
that metal must belong to the net named like the pin: the net is extracted with
klayout.db.LayoutToNetlist over Metal1..TopMetal2 and their vias, named by the pin labels
(metal, datatype 25). An empty list means the LEF is faithful to the layout.

And does the LEF leave no drawn metal or via open to a router? Every drawn shape (datatype 0) on a
routing or cut layer (Metal1..TopMetal2, Via1..TopVia2) must lie under an OBS rectangle or a pin
rectangle of its own layer, and so must the area the kit's power pad blocks on each layer it blocks
(check_lef_obs): a router reads nothing else of the cell, and a wire or via it drops on open drawn
metal shorts to it.
"""
from __future__ import annotations

import math
from pathlib import Path

import klayout.db as db

from fidrail.frame import template
from fidrail.frame.lef_reader import Lef, read_lef
from fidrail.kit import FidrailError, cli_error
from fidrail.layout import layers
from fidrail.views.lef import boundary, load_top, region


class Nets:
    """Flat connectivity of one cell: metal regions and the net name at a point."""

    def __init__(self, gds: Path, top: str):
        ly, cell = load_top(gds, top)
        cell.flatten(-1, True)
        self.ly, self.cell, self.dbu = ly, cell, ly.dbu
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, cell, []))
        self.metal: dict[str, db.Region] = {}
        self.merged: dict[str, db.Region] = {}
        for name in layers.METALS + layers.VIAS:
            self.metal[name] = self.l2n.make_layer(self._li(layers.DRAWING[name]), name)
        for name in layers.METALS:
            self.l2n.connect(self.metal[name])
            txt = self.l2n.make_text_layer(self._li(layers.text(name)), f"{name}_text")
            self.l2n.connect(self.metal[name], txt)
        for i, via in enumerate(layers.VIAS):
            self.l2n.connect(self.metal[via])
            self.l2n.connect(self.metal[layers.METALS[i]], self.metal[via])
            self.l2n.connect(self.metal[via], self.metal[layers.METALS[i + 1]])
        self.l2n.extract_netlist()

    def _li(self, lt: tuple[int, int]) -> int:
        li = self.ly.find_layer(*lt)
        return li if li is not None else self.ly.layer(*lt)

    def region(self, metal: str) -> db.Region:
        if metal not in self.merged:
            li = self.ly.find_layer(*layers.DRAWING[metal])
            r = db.Region(self.cell.begin_shapes_rec(li)) if li is not None else db.Region()
            self.merged[metal] = r.merged()
        return self.merged[metal]

    def net_name(self, metal: str, x: float, y: float) -> str | None:
        """Name of the net on `metal` at (x, y) um, '' if unnamed, None if no metal there."""
        net = self.l2n.probe_net(self.metal[metal], db.DPoint(x, y))
        if net is None:
            return None
        return net.name or ""

    def box(self, x0: float, y0: float, x1: float, y1: float) -> db.Box:
        d = self.dbu
        return db.Box(round(x0 / d), round(y0 / d), round(x1 / d), round(y1 / d))


def check_lef_pins(lef: Path, gds: Path, top: str) -> list[str]:
    macro = read_lef(lef).macros.get(top)
    if macro is None:
        return [f"{lef}: no MACRO {top}"]
    nets = Nets(gds, top)
    problems: list[str] = []
    if not macro.pins:
        problems.append(f"{lef}: MACRO {top} has no pins")
    for pin in sorted(macro.pins):
        if not macro.pins[pin]:
            problems.append(f"pin {pin}: no rectangles")
        for layer, x0, y0, x1, y1 in macro.pins[pin]:
            where = f"pin {pin} {layer} RECT {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f}"
            if layer not in layers.METALS:
                problems.append(f"{where}: {layer} is not a metal of the kit")
                continue
            if x1 <= x0 or y1 <= y0:
                problems.append(f"{where}: empty rectangle")
                continue
            # Off the layout's grid, the rectangle would be rounded onto it before the comparison,
            # and a corner up to half a grid step past the metal would pass unseen.
            off_grid = [v for v in (x0, y0, x1, y1) if abs(v / nets.dbu - round(v / nets.dbu)) > 1e-6]
            if off_grid:
                problems.append(f"{where}: {', '.join(f'{v:g}' for v in off_grid)} not on the "
                                f"{nets.dbu:g} um grid of the layout")
                continue
            rect = db.Region(nets.box(x0, y0, x1, y1))
            off = rect - nets.region(layer)
            if not off.is_empty():
                # the box of what sticks out, not just its area: a 1 nm sliver has next to none
                b = off.bbox().to_dtype(nets.dbu)
                problems.append(f"{where}: {off.area() * nets.dbu ** 2:.6g} um2 not on {layer} metal "
                                f"(within x {b.left:.3f}..{b.right:.3f}, y {b.bottom:.3f}..{b.top:.3f})")
                continue
            # The rectangle is wholly on metal, hence on one connected polygon: probe its centre.
            name = nets.net_name(layer, (x0 + x1) / 2, (y0 + y1) / 2)
            if name is None:
                problems.append(f"{where}: no extracted net under the rectangle")
            elif pin not in name.split(","):
                problems.append(f"{where}: metal belongs to net {name or '(unlabelled)'}, not {pin}")
            elif name != pin:
                problems.append(f"{where}: metal is shorted to nets {name}")
    return problems


# The layers a router may draw on, in the order of the stack: the routing metals and the cuts
# between them.  GatPoly (a MASTERSLICE layer of the kit's technology LEF) and Cont (the cut below
# Metal1, where no routing starts) are left out, as the kit's power pad leaves them out of its OBS.
ROUTED = [m for pair in zip(layers.METALS, layers.VIAS + [None]) for m in pair if m]
# What the kit's power pad (sg13g2_io LEF, MACRO sg13g2_IOPadVdd, OBS) blocks whatever it draws there,
# and up to where: "cell" the whole cell (0 0 80 180), "rails" up to the top of its rails (0 0 80 178).
# Ours must block the same, across its own width, the heights taken from the frame template (cell
# height, top of the rails); tests/test_lef_obs.py reads the kit's LEF against this table.
KIT_BLOCKED = {"Metal1": "cell", "Metal2": "cell", "Via1": "cell", "Via2": "cell",
               "Metal3": "rails", "Metal4": "rails", "Metal5": "rails", "TopMetal1": "rails"}


def read_lef_obs(lef: Path) -> tuple[Lef, dict[str, list[tuple[str, float, float, float, float]]]]:
    """The LEF as read_lef reads it, and macro -> [(layer, x0, y0, x1, y1)] of its OBS. An OBS shape
    that is no RECT (POLYGON, PATH, VIA) or a LAYER ... EXCEPTPGNET is an error: the check would
    judge the cell on less than the file blocks."""
    data = read_lef(lef)
    for name, m in data.macros.items():
        if m.obs_unread:
            raise FidrailError(f"LEF {lef} {m.obs_unread[0]}: not read as an obstruction")
    return data, {name: m.obs for name, m in data.macros.items()}


def _inner_box(x0: float, y0: float, x1: float, y1: float, dbu: float) -> db.Box | None:
    """The grid box a LEF rectangle (two opposite corners) wholly covers: its edges rounded inwards
    onto the layout's grid, since rounded outwards an edge half a grid step short of a shape would
    cover it. None when it covers no area."""
    xl, xh, yl, yh = min(x0, x1), max(x0, x1), min(y0, y1), max(y0, y1)
    eps = 1e-6          # a decimal coordinate on the grid reads a hair off it in binary
    box = (math.ceil(xl / dbu - eps), math.ceil(yl / dbu - eps), math.floor(xh / dbu + eps), math.floor(yh / dbu + eps))
    return db.Box(*box) if box[0] < box[2] and box[1] < box[3] else None


def _where(r: db.Region, dbu: float) -> str:
    b = r.bbox().to_dtype(dbu)
    return (f"{r.area() * dbu ** 2:.6g} um2 in {r.count()} piece(s) within "
            f"x {b.left:.3f}..{b.right:.3f}, y {b.bottom:.3f}..{b.top:.3f}")


def check_lef_obs(lef: Path, gds: Path, top: str, frame: template.Frame | None = None) -> list[str]:
    """One line per routing or cut layer (ROUTED) that the LEF leaves open (under no OBS rectangle
    and no pin rectangle of that layer) where the GDS draws on it (datatype 0) or where the kit's
    power pad blocks it (KIT_BLOCKED: across the cell's prBoundary width, up to its top or to the top
    of the frame's rails): the layer, what is open and the box of it. A layer the LEF does not name
    at all is such a line too.  A LEF or GDS that cannot be read is a FidrailError; a LEF without
    the cell's MACRO is a finding."""
    data, obs = read_lef_obs(lef)
    macro = data.macros.get(top)
    if macro is None:
        return [f"{lef}: no MACRO {top}"]
    frame = frame or template.load()
    ly, cell = load_top(gds, top)
    dbu = ly.dbu
    bnd = boundary(ly, cell)
    blocked = {"cell": db.Box(bnd.left, bnd.bottom, bnd.right, bnd.top),
               "rails": db.Box(bnd.left, bnd.bottom, bnd.right, round(max(r.y1 for r in frame.rails) / dbu))}
    cover: dict[str, db.Region] = {}
    for layer, *corners in obs[top] + [r for rects in macro.pins.values() for r in rects]:
        box = _inner_box(*corners, dbu)
        cover.setdefault(layer, db.Region())
        if box is not None:
            cover[layer].insert(box)
    problems = []
    for layer in ROUTED:
        covered = cover.get(layer, db.Region())
        parts = []
        drawn = (region(ly, cell, layers.DRAWING[layer]) - covered).merged()
        if not drawn.is_empty():
            parts.append(f"drawn {'via' if layer in layers.VIAS else 'metal'} {_where(drawn, dbu)}")
        if layer in KIT_BLOCKED:
            kit_open = (db.Region(blocked[KIT_BLOCKED[layer]]) - covered).merged()
            if not kit_open.is_empty():
                parts.append(f"where the kit's power pad blocks it {_where(kit_open, dbu)}")
        if not parts:
            continue
        if layer not in cover:
            problems.append(f"{layer}: named nowhere in the LEF (no OBS, no pin shape), open: {'; '.join(parts)}")
        else:
            problems.append(f"{layer}: open to a router (under no OBS and no pin shape of {layer}): {'; '.join(parts)}")
    return problems


def check_lef(lef: Path, gds: Path, top: str) -> list[str]:
    """Both checks of the LEF against its GDS: the pins on their nets' metal, the OBS over the rest;
    a finding both make (no MACRO) once."""
    problems = check_lef_pins(lef, gds, top)
    return problems + [p for p in check_lef_obs(lef, gds, top) if p not in problems]


def main(argv: list[str] | None = None) -> int:
    """Exit code (every entry point's, README.md) 0: every pin on its own net's metal and nothing open
    to a router (check_lef_obs); 1: a pin is not, a layer is open, or the LEF lacks the cell's MACRO
    (the problems on stdout); 2: could not run -- a LEF or GDS it cannot read, a cell the GDS does not
    hold (one line on stderr).  Needs no kit."""
    import argparse
    ap = argparse.ArgumentParser(prog="python3 -m fidrail.verification.lef_check",
                                 description=__doc__.splitlines()[0])
    ap.add_argument("--lef", required=True, type=Path)
    ap.add_argument("--gds", required=True, type=Path)
    ap.add_argument("--cell", required=True)
    args = ap.parse_args(argv)
    try:
        if not args.lef.is_file():
            raise FidrailError(f"no LEF at {args.lef}")
        load_top(args.gds, args.cell)       # the cell checked must be in the layout: else bad input
        problems = check_lef(args.lef, args.gds, args.cell)
    except (FidrailError, OSError) as exc:
        return cli_error(exc)
    for p in problems:
        print(p)
    return 1 if problems else 0


if __name__ == "__main__":
    raise SystemExit(main())

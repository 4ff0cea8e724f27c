"""Do a LEF's pins sit on the GDS's metal of their own net?

Every pin rectangle of the macro must lie wholly on drawn metal (datatype 0) of its layer, and
that metal must belong to the net named like the pin: the net is extracted with
klayout.db.LayoutToNetlist over Metal1..TopMetal2 and their vias, named by the pin labels
(metal, datatype 25). An empty list means the LEF is faithful to the layout.
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from fidrail.frame.lef_reader import read_lef
from fidrail.kit import FidrailError, cli_error
from fidrail.layout import layers
from fidrail.views.lef import load_top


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


def main(argv: list[str] | None = None) -> int:
    """Exit code (every entry point's, README.md) 0: every pin on its own net's metal; 1: a pin is not,
    or the LEF lacks the cell's MACRO (the problems on stdout); 2: could not run -- a LEF or GDS it
    cannot read, a cell the GDS does not hold (one line on stderr).  Needs no kit."""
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
        problems = check_lef_pins(args.lef, args.gds, args.cell)
    except (FidrailError, OSError) as exc:
        return cli_error(exc)
    for p in problems:
        print(p)
    return 1 if problems else 0


if __name__ == "__main__":
    raise SystemExit(main())

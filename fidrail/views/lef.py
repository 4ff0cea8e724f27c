"""Block LEF of a Fidrail pad cell, in the style of the kit's sg13g2_io.lef (MACRO sg13g2_IOPadVdd).

The pins are read from the cell's GDS: every pin-purpose shape (metal, datatype 2) becomes a PORT
of the net whose label (metal, datatype 25) lies on it; a polygon is decomposed into rectangles.
OBS is one rectangle across the cell's width per layer, as the kit's sg13g2_IOPadVdd writes it: on
every layer that pad blocks (Metal1..TopMetal1, Via1, Via2) and on every other routing or cut layer
the cell draws on (TopMetal2, Via3, Via4, TopVia1, TopVia2), so a router runs nothing over the
clamp between the rails (obs_rects).

    python3 -m fidrail.views.lef --cell fidrail_clamp_rc_lv --gds build/.../x.gds --out x.lef

The cell is one of the registry's (fidrail/cells/registry.py), whose voltage class gives the macro's
pad pin (the frame's power pad of that class: pad_pin of fidrail/frame/sg13g2_io_frame.yaml). There
is no class option: a class other than the cell's own would write the macro as a pad it is not.
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

import klayout.db as db

from fidrail.frame import template
from fidrail.frame.template import write_atomic
from fidrail.kit import FidrailError, cli_error
from fidrail.layout import layers

RAIL_NETS = ("iovdd", "iovss", "vdd", "vss")
# A GDSII stream starts with its HEADER record: length 6, record type 0x00, data type 0x02 (2-byte int).
GDS_HEADER = b"\x00\x06\x00\x02"
# OBS: a router may use the routing metals Metal1..TopMetal2 and the cuts Via1..TopVia2 between them
# (GatPoly is a MASTERSLICE layer of the kit's technology LEF, Cont the cut below Metal1, where
# routing starts; the kit's pad blocks neither), and between our rails lie the clamp's straps, spines
# and vias, which a wire or via dropped there would short. The kit's power pad sg13g2_IOPadVdd blocks
# OBS_ALWAYS whether or not it draws on them; any other of these layers is blocked where the cell
# draws on it.
OBS_ALWAYS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "Via1", "Via2")
# Blocked up to the cell's top edge, as the kit's pad blocks them; every other layer is blocked up to
# the top of the frame's rails (obs_rects), which leaves the band between the rails and the core-side
# edge as open as the kit's pad leaves it: there the kit's signal pads bring their core-side pins out
# (sg13g2_IOPadIn's p2c on Metal3).
OBS_FULL_HEIGHT = ("Metal1", "Metal2", "Via1", "Via2")


def _f(v: float) -> str:
    return f"{v:.3f}"


def load_top(gds: Path, top: str) -> tuple[db.Layout, db.Cell]:
    gds = Path(gds)
    if not gds.is_file():
        raise FidrailError(f"GDS {gds} not found: build the cell first")
    # KLayout reads any layout format it knows, a LEF among them (as a layout of its macros, with
    # none of the cell's drawn metal): a file that is no GDSII stream is bad input, never a layout
    # every check would then fail on.
    try:
        with gds.open("rb") as fh:
            head = fh.read(4)
    except OSError as exc:
        raise FidrailError(f"cannot read GDS {gds}: {exc.strerror or exc}") from None
    if head != GDS_HEADER:
        raise FidrailError(f"cannot read GDS {gds}: not a GDSII stream (it does not start with a HEADER record)")
    ly = db.Layout()
    try:
        ly.read(str(gds))
    except RuntimeError as exc:
        raise FidrailError(f"cannot read GDS {gds}: {str(exc).splitlines()[0]}") from None
    cell = ly.cell(top)
    if cell is None:
        raise FidrailError(f"GDS {gds} has no cell {top}")
    return ly, cell


def region(ly: db.Layout, cell: db.Cell, lt: tuple[int, int]) -> db.Region:
    li = ly.find_layer(*lt)
    if li is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(li)).merged()


def labels(ly: db.Layout, cell: db.Cell, lt: tuple[int, int]) -> list[tuple[str, db.Point]]:
    li = ly.find_layer(*lt)
    if li is None:
        return []
    out = []
    it = cell.begin_shapes_rec(li)
    while not it.at_end():
        sh = it.shape()
        if sh.is_text():
            t = sh.text.transformed(it.trans())
            out.append((t.string, db.Point(t.x, t.y)))
        it.next()
    return out


def boundary(ly: db.Layout, cell: db.Cell) -> db.Box:
    r = region(ly, cell, layers.DRAWING["prBoundary"])
    if r.is_empty():
        raise FidrailError(f"cell {cell.name} has no prBoundary (189/4): cannot size the LEF macro")
    return r.bbox()


def rectangles(poly: db.Polygon, where: str) -> list[db.Box]:
    """A Manhattan polygon (holes allowed) as horizontal slabs of rectangles, sorted."""
    boxes = []
    for sp in poly.decompose_trapezoids(db.Polygon.TD_htrapezoids):
        if not sp.is_box():
            raise FidrailError(f"{where}: pin shape {poly} is not Manhattan; LEF RECTs need right angles")
        boxes.append(sp.bbox())
    return sorted(boxes, key=lambda b: (b.bottom, b.left, b.top, b.right))


def pin_ports(ly: db.Layout, cell: db.Cell) -> dict[str, list[tuple[str, list[db.Box]]]]:
    """net -> [(metal, rectangles of one pin polygon)] from the pin shapes and their labels."""
    ports: dict[str, list[tuple[str, list[db.Box]]]] = {}
    for metal in layers.METALS:
        pins = region(ly, cell, layers.pin(metal))
        if pins.is_empty():
            continue
        texts = labels(ly, cell, layers.text(metal))
        for poly in pins.each():
            where = f"{cell.name} {metal} pin at {poly.bbox()}"
            names = sorted({s for s, p in texts if poly.inside(p)})
            if not names:
                raise FidrailError(f"{where} has no label on {metal} {layers.text(metal)}: cannot name its net")
            if len(names) > 1:
                raise FidrailError(f"{where} carries labels of several nets ({', '.join(names)})")
            ports.setdefault(names[0], []).append((metal, rectangles(poly, where)))
    return ports


def obs_rects(ly: db.Layout, cell: db.Cell, frame: template.Frame) -> list[tuple[str, db.Box]]:
    """(layer, rectangle) of the macro's OBS, metals first, then cuts, as the kit writes them: on each
    layer of OBS_ALWAYS and each other routing or cut layer the cell draws on, the cell's width from
    y 0 to the cell's top (OBS_FULL_HEIGHT) or else to the top of the frame's rails, raised to the top
    of what the cell draws on that layer (never past the cell's top: metal above it is no part of the
    macro, and the OBS check reports it)."""
    bnd = boundary(ly, cell)
    rails_top = round(max(r.y1 for r in frame.rails) / ly.dbu)
    out = []
    for layer in layers.METALS + layers.VIAS:
        drawn = region(ly, cell, layers.DRAWING[layer])
        if layer in layers.METALS:
            drawn += region(ly, cell, layers.pin(layer))
        if layer not in OBS_ALWAYS and drawn.is_empty():
            continue
        top = bnd.top if layer in OBS_FULL_HEIGHT else max([rails_top] + ([] if drawn.is_empty() else [drawn.bbox().top]))
        out.append((layer, db.Box(0, 0, bnd.right, min(top, bnd.top))))
    return out


def lef_text(ly: db.Layout, cell: db.Cell, vclass: str, frame: template.Frame) -> str:
    if vclass not in frame.pad_pin:
        raise FidrailError(f"class {vclass!r} unknown: the frame template has {', '.join(sorted(frame.pad_pin))}")
    dbu = ly.dbu
    bnd = boundary(ly, cell)
    if bnd.left != 0 or bnd.bottom != 0:
        raise FidrailError(f"cell {cell.name} prBoundary starts at {bnd.p1 * dbu}, not at the origin")
    w, h = bnd.width() * dbu, bnd.height() * dbu
    ports = pin_ports(ly, cell)
    missing = [n for n in RAIL_NETS if n not in ports]
    if missing:
        raise FidrailError(f"cell {cell.name} has no pin shapes for {', '.join(missing)}")
    extra = sorted(set(ports) - set(RAIL_NETS))
    if extra:
        raise FidrailError(f"cell {cell.name} has pins of unexpected nets {', '.join(extra)}")

    def rect(b: db.Box) -> str:
        return f"        RECT {_f(b.left * dbu)} {_f(b.bottom * dbu)} {_f(b.right * dbu)} {_f(b.top * dbu)} ;"

    order = {m: i for i, m in enumerate(layers.METALS)}
    out = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
           f"MACRO {cell.name}",
           f"    CLASS {frame.pad_pin[vclass].get('class', frame.lef_class)} ;",
           "    ORIGIN 0.000 0.000 ;",
           f"    FOREIGN {cell.name} 0.000 0.000 ;",
           f"    SIZE {_f(w)} BY {_f(h)} ;",
           f"    SYMMETRY {frame.symmetry} ;",
           f"    SITE {frame.site_name} ;"]
    for net in sorted(ports):
        out += [f"  PIN {net}", "    DIRECTION INOUT ;",
                f"    USE {'GROUND' if net.endswith('ss') else 'POWER'} ;"]
        entries = sorted(ports[net], key=lambda e: (order[e[0]], [(b.bottom, b.left, b.top, b.right) for b in e[1]]))
        for metal, boxes in entries:
            out += ["    PORT", f"      LAYER {metal} ;"] + [rect(b) for b in boxes] + ["    END"]
        out.append(f"  END {net}")
    out += ["  OBS"]
    for layer, box in obs_rects(ly, cell, frame):
        out += [f"    LAYER {layer} ;", rect(box)]
    out += ["  END", f"END {cell.name}", "", "END LIBRARY", ""]
    return "\n".join(out)


def write_lef(gds: Path, top: str, vclass: str, out: Path) -> Path:
    ly, cell = load_top(gds, top)
    text = lef_text(ly, cell, vclass, template.load())
    out = Path(out)
    write_atomic(out, text)
    return out


def main(argv: list[str] | None = None) -> int:
    """Exit code: 0 written; 2 could not write it -- bad input (a cell not in the registry, an --out
    that is a folder or in none, a file that is no GDS), nothing written (one line on stderr;
    README.md's convention)."""
    ap = argparse.ArgumentParser(prog="python3 -m fidrail.views.lef", description="Block LEF of a Fidrail pad cell")
    ap.add_argument("--cell", required=True, help="top cell name, e.g. fidrail_clamp_rc_lv")
    ap.add_argument("--gds", required=True, type=Path)
    ap.add_argument("--out", required=True, type=Path, help="the LEF file to write, in a folder that exists")
    args = ap.parse_args(argv)
    try:
        # every input before the layout is read and anything is written
        from fidrail.cells import registry
        vclass = registry.cell(args.cell).vclass
        if args.out.is_dir():
            raise FidrailError(f"--out {args.out} is a folder: name the LEF file to write")
        if not args.out.parent.is_dir():
            raise FidrailError(f"--out {args.out}: no folder {args.out.parent} (make it first)")
        print(write_lef(args.gds, args.cell, vclass, args.out))
    except (FidrailError, OSError) as exc:
        return cli_error(exc)
    return 0


if __name__ == "__main__":
    sys.exit(main())

# The shapes of an OpenROAD database that fidrail.verification.pin_landing compares: run inside
# OpenROAD's own Python (`openroad -python`, which has the `odb` module; kit.openroad_python_cmd),
# never imported by the fidrail package (no klayout.db there, no odb here).
#
# Reads FIDRAIL_ODB (a .odb), FIDRAIL_MASTERS (comma list of cell masters to look at) and writes
# FIDRAIL_SHAPES (JSON), in database units:
#   dbu        database units per um
#   insts      every instance of those masters: name, master, bbox, and the images of the master's
#              points (0,0), (1000,0), (0,1000) under the instance's transform (the checker derives
#              the transform from them: odb's Python binding applies a transform to a Point only)
#   pins       per instance: [block net, layer, x0, y0, x1, y1] of every pin shape, in the block
#   shapes     every special-net shape the flow drew (wires and the boxes of its vias, cuts among
#              them) that overlaps one of those instances: [net, "wire"|"via", layer, x0, y0, x1, y1]
# The block's special nets are the power grid's (pdn.tcl): ring, stripes, followpins and the
# straps to the pads; the pad cells themselves bring no wires of their own to the block.
import json
import os
import sys

import odb


def _image(t, x, y):
    p = odb.Point(x, y)
    t.apply(p)
    return [p.x(), p.y()]


def _overlaps(a, b):
    return a[0] < b[2] and a[2] > b[0] and a[1] < b[3] and a[3] > b[1]


def main():
    masters = {m for m in os.environ["FIDRAIL_MASTERS"].split(",") if m}
    db = odb.dbDatabase.create()
    odb.read_db(db, os.environ["FIDRAIL_ODB"])
    block = db.getChip().getBlock()
    insts, pins = [], {}
    for inst in block.getInsts():
        master = inst.getMaster()
        if master.getName() not in masters:
            continue
        t = inst.getTransform()
        b = inst.getBBox()
        insts.append({"name": inst.getName(), "master": master.getName(),
                      "bbox": [b.xMin(), b.yMin(), b.xMax(), b.yMax()],
                      "images": [_image(t, 0, 0), _image(t, 1000, 0), _image(t, 0, 1000)]})
        own = pins.setdefault(inst.getName(), [])
        for iterm in inst.getITerms():
            net = iterm.getNet()
            name = net.getName() if net is not None else ""
            for mpin in iterm.getMTerm().getMPins():
                for box in mpin.getGeometry():
                    corners = [_image(t, x, y) for x in (box.xMin(), box.xMax()) for y in (box.yMin(), box.yMax())]
                    xs, ys = [c[0] for c in corners], [c[1] for c in corners]
                    own.append([name, box.getTechLayer().getName(), min(xs), min(ys), max(xs), max(ys)])
    boxes = [i["bbox"] for i in insts]
    shapes = []
    for net in block.getNets():
        if not net.isSpecial():
            continue
        for swire in net.getSWires():
            for sbox in swire.getWires():
                if sbox.isVia():
                    via = sbox.getTechVia() or sbox.getBlockVia()
                    ox, oy = sbox.getViaXY()
                    parts = [("via", b.getTechLayer().getName(), b.xMin() + ox, b.yMin() + oy, b.xMax() + ox,
                              b.yMax() + oy) for b in via.getBoxes()]
                else:
                    parts = [("wire", sbox.getTechLayer().getName(), sbox.xMin(), sbox.yMin(), sbox.xMax(),
                              sbox.yMax())]
                for kind, layer, x0, y0, x1, y1 in parts:
                    if any(_overlaps((x0, y0, x1, y1), b) for b in boxes):
                        shapes.append([net.getName(), kind, layer, x0, y0, x1, y1])
    with open(os.environ["FIDRAIL_SHAPES"], "w") as fh:
        json.dump({"dbu": block.getDbUnitsPerMicron(), "insts": insts, "pins": pins, "shapes": shapes}, fh)
    print(f"ODB-SHAPES {len(insts)} instances {len(shapes)} shapes")


try:
    main()
except Exception as exc:           # one line for the caller's error; the exit code says it failed
    print(f"ODB-SHAPES-ERROR {type(exc).__name__}: {exc}", file=sys.stderr)
    sys.exit(1)

"""Where a flow's power grid lands on a pad cell: only on the cell's pins.

ORFS's power grid (the ihp-sg13g2 platform's pdn.tcl, `add_pdn_ring ... -connect_to_pads`) straps
the core's rings to the pads' pins and reads no OBS of a pad cell: where a cell draws metal of a
net without declaring it a pin, the grid may draw its own strap and via array over the cell's. The
TopMetal2 vdd strips of our lv cells were such metal (declared only at the pad edge): the grid
dropped a TopMetal2 strap and a TopVia2 array on the cell's own array, cuts merged to the wrong size
and too close (TV2.a, TV2.b in the block's DRC). This check reads the database after the power grid
and the cells' GDS, and reports, per instance of a given cell:

* metal: a wire or via pad of the grid, on a metal layer, overlapping the cell's drawn metal of that
  layer outside the cell's pins of the wire's own net (a pin of another net is no landing place);
* cut: a cut of the grid's vias overlapping a cut the cell draws on that layer, or closer to one
  than the layer's cut spacing (fidrail.layout.rules.via_rules, "b").

A database, a cell or a GDS it cannot read, and an instance with no transform it can derive, are
errors (FidrailError), never "nothing landed". The database is read inside OpenROAD's own Python
(block/odb_shapes.py); its shapes come here as JSON.
"""
from __future__ import annotations

import json
import os
from pathlib import Path

import klayout.db as db

from fidrail import kit
from fidrail.kit import FidrailError
from fidrail.layout import layers, rules

DUMP_SCRIPT = Path(__file__).with_name("block") / "odb_shapes.py"
# Hang guard of the database read (it takes seconds); firing is an error, never a result
DUMP_TIMEOUT = 600
# The GDS database unit: every box is compared in nm
NM_PER_UM = 1000


def dump(odb: Path, work: Path, masters: list[str]) -> dict:
    """The instances of `masters` in the database `odb`, their pins and the special-net shapes over
    them (block/odb_shapes.py), read by OpenROAD into work/odb_shapes.json."""
    odb = Path(odb)
    if not odb.is_file():
        raise FidrailError(f"no database {odb} to check")
    work.mkdir(parents=True, exist_ok=True)
    out = work / "odb_shapes.json"
    out.unlink(missing_ok=True)
    env = dict(os.environ, FIDRAIL_ODB=str(odb), FIDRAIL_MASTERS=",".join(masters), FIDRAIL_SHAPES=str(out))
    proc = kit.run(kit.openroad_python_cmd(DUMP_SCRIPT), log=work / "odb_shapes.log", env=env,
                   timeout=DUMP_TIMEOUT)
    said = [ln for ln in (proc.stdout or "").splitlines() if ln.startswith("ODB-SHAPES")]
    if proc.returncode != 0 or not out.is_file() or not said or said[-1].startswith("ODB-SHAPES-ERROR"):
        why = said[-1] if said else f"exit {proc.returncode}, no result line"
        raise FidrailError(f"cannot read the shapes of {odb}: {why}; see {work / 'odb_shapes.log'}")
    try:
        data = json.loads(out.read_text())
        for key in ("dbu", "insts", "pins", "shapes"):
            data[key]
    except (ValueError, KeyError, TypeError) as exc:
        raise FidrailError(f"cannot read {out}: {exc}") from None
    return data


def instance_trans(images: list, scale: float) -> db.Trans:
    """The instance's transform in nm from the images of the master's points (0,0), (1000,0),
    (0,1000) (database units; `scale` nm per unit): one of the eight rotations and mirrors."""
    try:
        (x0, y0), (x1, y1), (x2, y2) = images
    except (TypeError, ValueError):
        raise FidrailError(f"instance transform: three point images expected, got {images!r}") from None
    ex, ey = (x1 - x0, y1 - y0), (x2 - x0, y2 - y0)
    for code in range(8):
        t = db.Trans(code, False, 0, 0) if code < 4 else db.Trans(code - 4, True, 0, 0)
        px, py = t * db.Point(1000, 0), t * db.Point(0, 1000)
        if (px.x, px.y) == ex and (py.x, py.y) == ey:
            return db.Trans(t.rot, t.is_mirror(), round(x0 * scale), round(y0 * scale))
    raise FidrailError(f"instance transform: the images {images!r} are no rotation or mirror of the master")


def drawn(gds: Path, cell: str) -> dict[str, db.Region]:
    """The cell's drawn metal and cut layers (drawing purpose, its whole tree), in its own frame, nm."""
    gds = Path(gds)
    if not gds.is_file():
        raise FidrailError(f"no GDS {gds} of {cell}")
    ly = db.Layout()
    try:
        ly.read(str(gds))
    except RuntimeError as exc:
        raise FidrailError(f"cannot read GDS {gds}: {str(exc).splitlines()[0]}") from None
    c = ly.cell(cell)
    if c is None:
        raise FidrailError(f"{gds}: no cell {cell}")
    if abs(ly.dbu * NM_PER_UM - 1.0) > 1e-9:
        raise FidrailError(f"{gds}: database unit {ly.dbu} um, not the kit's 1 nm")
    out = {}
    for name in [*layers.METALS, *layers.VIAS]:
        li = ly.find_layer(*layers.DRAWING[name])
        out[name] = db.Region(c.begin_shapes_rec(li)).merged() if li is not None else db.Region()
    return out


def _box(rect, scale: float) -> db.Box:
    x0, y0, x1, y1 = rect
    return db.Box(round(x0 * scale), round(y0 * scale), round(x1 * scale), round(y1 * scale))


def _where(r: db.Region) -> str:
    b = r.bbox()
    return (f"({b.left / NM_PER_UM:.3f}, {b.bottom / NM_PER_UM:.3f}; {b.right / NM_PER_UM:.3f}, "
            f"{b.top / NM_PER_UM:.3f}) um")


def findings(data: dict, cells: dict[str, dict[str, db.Region]]) -> list[str]:
    """One line per instance, layer, net and kind of landing outside the pins (module docstring);
    `cells` holds each master's drawn layers (drawn()). [] when the grid lands on pins only."""
    scale = NM_PER_UM / float(data["dbu"])
    out = []
    masters = {i["master"] for i in data["insts"]}
    missing = sorted(masters - set(cells))
    if missing:
        raise FidrailError(f"no drawn layers given for {', '.join(missing)}")
    for inst in sorted(data["insts"], key=lambda i: i["name"]):
        name, master = inst["name"], inst["master"]
        t = instance_trans(inst["images"], scale)
        box = db.Region(_box(inst["bbox"], scale))
        mine = {lay: r.transformed(t) & box for lay, r in cells[master].items()}
        pins: dict[tuple[str, str], db.Region] = {}
        for net, lay, *rect in data["pins"].get(name, []):
            pins.setdefault((net, lay), db.Region()).insert(_box(rect, scale))
        grid: dict[tuple[str, str, str], db.Region] = {}
        for net, kind, lay, *rect in data["shapes"]:
            grid.setdefault((net, kind, lay), db.Region()).insert(_box(rect, scale))
        for (net, kind, lay), shapes in sorted(grid.items()):
            here = shapes.merged() & box
            if here.is_empty() or lay not in mine:
                continue
            if lay in layers.METALS:
                bad = (here - pins.get((net, lay), db.Region())) & mine[lay]
                if not bad.is_empty():
                    out.append(f"{name} ({master}): {net} {kind} on {lay} over the cell's {lay} outside its "
                               f"{net} pins, {bad.area() / NM_PER_UM ** 2:.1f} um2 at {_where(bad)}")
            else:
                own = mine[lay]
                space = round(rules.via_rules(lay)["b"] * NM_PER_UM)
                over = here & own
                near = here.separation_check(own, space)
                if not over.is_empty() or not near.is_empty():
                    at = over if not over.is_empty() else near.polygons()
                    out.append(f"{name} ({master}): {net} {lay} cuts on or within {space / NM_PER_UM:g} um of "
                               f"the cell's {lay} cuts ({over.count()} overlapping, {near.count()} too close) "
                               f"at {_where(at)}")
    return out


def check(odb: Path, work: Path, gds: dict[str, Path]) -> list[str]:
    """The problems of the grid's landing on the instances of each master of `gds` (master -> its
    GDS) in `odb`: findings() of the database read into `work`. A master with no instance in the
    database is an error: a check of nothing."""
    if not gds:
        raise FidrailError("no cell given: nothing to check")
    data = dump(Path(odb), Path(work), sorted(gds))
    placed = {i["master"] for i in data["insts"]}
    absent = sorted(set(gds) - placed)
    if absent:
        raise FidrailError(f"{odb}: no instance of {', '.join(absent)}: nothing to check there")
    return findings(data, {m: drawn(p, m) for m, p in gds.items()})

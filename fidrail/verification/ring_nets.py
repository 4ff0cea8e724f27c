"""Floating guard-band nets of a pad ring: the nets that hold a piece of the kit's guard bands and
reach none of the ring's rails.

The kit's pads, fillers and corners carry substrate and well guard bands (fidrail.frame.bands: n-tap
and p-tap lines of Activ and Metal1 in NWell or pSD, at the heights of the frame template) across both
cell edges.  The kit's fillers tie them to nothing themselves: only the pads do.  So a filler between
two cells that stop the bands at their edges holds pieces of bands that float; this module counts them.

How (measure()):
  * a connectivity extraction of the whole ring (klayout.db.LayoutToNetlist, hierarchical): NWell,
    n-tap Activ (Activ & NWell - pSD - GatPoly), p-tap Activ (Activ & pSD - NWell - GatPoly), Cont,
    Metal1 ... TopMetal2 with their vias.  No text layer is connected: a label inside a cell (a
    filler's 'iovss' on a band piece that touches nothing) names no net;
  * the rails: the ring's top-level labels VDD, VSS, IOVDD, IOVSS on TopMetal2's text layer (the
    bond-pad labels fidrail.verification.padring writes), each probed on TopMetal2 where it stands;
  * the band pieces: at every edge of every cell of a pad row (a top-level instance of the template's
    height, not square; the square ones are the corners; a cell of ours or the kit's pad, filler or
    corner of another height is refused, every other instance of another height, a bond pad, a
    core's cell, is passed over and counted in the summary), for every band of the template, the tap
    Activ and the Metal1 just inside the edge (EPS) and just across it in the neighbouring instance
    (a row cell or a corner), each mapped through the instance's own transformation (the vertical
    rows are turned by R90); each piece found is probed for its net.  Every cell is read at both
    edges whatever its width: ORFS's place_io_fill fills the rows with the kit's fillers, 1 um
    (sg13g2_Filler200) to 50 um wide.
A net holding a piece and none of the rails is floating.  A cell of the kit (name SG13G2_PREFIX) must
carry every band at each edge (the template is measured from the kit): a probe that finds none there
is an error; a cell of ours that stops a band is listed (`missing`), and the filler beside it floats
unless something else ties its band.  A check that cannot run (no GDS, no ring cell, no rail label,
a label on no TopMetal2, an instance of no known size) is an error (kit.FidrailError), never 0.
"""
from __future__ import annotations

import time
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from fidrail.frame import template
from fidrail.frame.bands import connect_conductors, tap_regions
from fidrail.kit import FidrailError
from fidrail.layout import layers
from fidrail.views.lef import load_top

RAILS = ("VDD", "VSS", "IOVDD", "IOVSS")   # the ring's rails, as the bond-pad labels name them
SG13G2_PREFIX = "sg13g2_"                  # the kit's IO cells: they carry every band at each edge
OURS_PREFIX = "fidrail_"                   # a Fidrail cell: a pad-row cell, whatever the ring
# The kit's cells of a pad row by role (the kit's IO LEF: CLASS PAD ... of every sg13g2_IOPad*, the
# fillers and the corner, CLASS PAD SPACER): a pad, a filler, a corner.  The kit's other sg13g2_
# cells (its standard cells in a block's core) are no pad-row cells.
KIT_ROW_ROLES = ("sg13g2_IOPad", "sg13g2_Filler", "sg13g2_Corner")
EPS = 0.005                                # um: a probe stands this far from the edge, inside / across
_EDGE_FRAME = 1.0                          # um: the band layers of a cell are kept this close to its box
                                           # (all of a cell no wider than two frames: the 1 um Filler200)


def is_row_cell(master: str) -> bool:
    """A cell that stands in a pad row (or a corner) wherever it is placed: ours, or the kit's pad,
    filler or corner (KIT_ROW_ROLES)."""
    return master.startswith(OURS_PREFIX) or master.startswith(KIT_ROW_ROLES)


@dataclass(frozen=True)
class Piece:
    """A band piece found at a cell edge: in instance `inst` (its name), band index `band`, at the
    ring point (x, y) um, on the layer `layer` (tap or Metal1)."""
    inst: str
    band: int
    x: float
    y: float
    layer: str


@dataclass
class FloatingNet:
    band: str                                   # the band(s) its pieces belong to
    pieces: list[Piece]
    neighbours: list[str]                       # instances across an edge of its pieces, not on it

    @property
    def instances(self) -> list[str]:
        return sorted({p.inst for p in self.pieces})

    @property
    def box(self) -> tuple[float, float, float, float]:
        xs, ys = [p.x for p in self.pieces], [p.y for p in self.pieces]
        return (round(min(xs), 3), round(min(ys), 3), round(max(xs), 3), round(max(ys), 3))

    def text(self) -> str:
        x0, y0, x1, y1 = self.box
        return (f"{self.band} at ({x0:.3f}, {y0:.3f})..({x1:.3f}, {y1:.3f}) um in {', '.join(self.instances)}; "
                f"beside {', '.join(self.neighbours) or 'nothing'}")


@dataclass
class RingNets:
    gds: Path
    floating: list[FloatingNet]
    missing: list[str]            # a band a non-kit cell does not carry at an edge: "<inst> at (x, y): no <band>"
    rails: dict[str, int]         # rail label -> labels found
    pieces: int                   # band pieces probed (found)
    seconds: float
    nets: int = 0                 # distinct nets holding a band piece
    # the top-level instances off the pad rows, passed over (bond pads, a core's cells, fill): master -> count
    passed: dict[str, int] = field(default_factory=dict)

    @property
    def count(self) -> int:
        return len(self.floating)

    def summary(self) -> str:
        n = sum(self.passed.values())
        most = sorted(self.passed.items(), key=lambda kv: (-kv[1], kv[0]))
        off = (f"{n} top-level instance(s) of {len(most)} cell(s) off the pad rows passed over ("
               + ", ".join(f"{m} {k}" for m, k in most[:4]) + (", ..." if len(most) > 4 else "") + ")"
               if n else "no top-level instance off the pad rows")
        return (f"{self.count} floating guard-band net(s) of {self.nets} holding the {self.pieces} band pieces "
                f"probed; {len(self.missing)} band end(s) at a cell edge; {off}")


@dataclass
class _Cell:
    """One top-level instance of the ring that is part of a pad row or a corner."""
    name: str
    master: str
    trans: db.DCplxTrans          # cell (um) -> ring (um)
    box: db.DBox                  # its placed box (um)
    corner: bool
    w: float
    h: float


def band_name(i: int, b) -> str:
    a0, a1 = b.spans["Activ"]
    return f"band {i + 1} ({b.net} {b.tap}, y {a0:g}..{a1:g})"


class _Extraction:
    def __init__(self, ly: db.Layout, top: db.Cell, cores: int):
        self.l2n = l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
        l2n.threads = max(1, cores)

        def layer(name: str):
            return l2n.make_layer(ly.layer(*layers.DRAWING[name]), name)
        self.tap, self.metal = connect_conductors(l2n, layer)
        l2n.extract_netlist()
        self.ly, self.top = ly, top

    def net(self, region: db.Region, p: db.DPoint, raw: str):
        """The key of the net at ring point p (um) on `region` (drawn on the layer `raw`); None if
        no shape there.  probe_net gives the topmost net the shape's net reaches; a net that stays
        inside one instance is that instance's (its circuit's net in the instance placed there: the
        same circuit net in another instance is another net)."""
        net = self.l2n.probe_net(region, p)
        if net is None:
            return None
        circuit = net.circuit()
        # circuits are named by the cells of the extraction's own copy of the layout (a cell's variant
        # there is "<cell>$<n>"): matched to the ring's cells by name
        if circuit.name == self.top.name:
            return ("", circuit.name, net.cluster_id)
        cell_name = circuit.name if self.ly.has_cell(circuit.name) else circuit.name.rsplit("$", 1)[0]
        # the instance of the net's cell that holds the shape at p (KLayout's Python binding gives no
        # subcircuit path: found in the layout's hierarchy)
        dbu = self.ly.dbu
        at = db.Point(round(p.x / dbu), round(p.y / dbu))
        li = self.ly.find_layer(*layers.DRAWING[raw])
        places = set()
        it = self.top.begin_instances_rec_overlapping(db.Box(at, at).enlarged(1, 1))
        while not it.at_end():
            if it.inst_cell().name == cell_name:
                t = it.trans() * it.inst_trans()
                local = t.inverted() * at
                shapes = it.inst_cell().begin_shapes_rec_touching(li, db.Box(local, local).enlarged(1, 1))
                if not shapes.at_end():
                    places.add(str(t))
            it.next()
        if len(places) != 1:
            raise FidrailError(f"the {raw} net of circuit {circuit.name} at ({p.x:g}, {p.y:g}) lies in "
                               f"{len(places)} instances of its cell there, not one")
        return (places.pop(), circuit.name, net.cluster_id)


class _Layers:
    """A cell's band layers near its box (local um), for the question 'is a piece here, in this
    instance'; per master, computed once."""

    def __init__(self, ly: db.Layout, cell: db.Cell, w: float, h: float):
        dbu = ly.dbu
        outer = db.DBox(-_EDGE_FRAME, -_EDGE_FRAME, w + _EDGE_FRAME, h + _EDGE_FRAME).to_itype(dbu)
        near = db.Region(outer)
        # The cell's middle, farther than the frame from every edge, is left out.  A cell no wider
        # (or taller) than two frames (the kit's 1 um sg13g2_Filler200) has no such middle: it is
        # all frame.  Not drawn as a box then: DBox sorts its corners, so a box from x = frame to
        # x = w - frame < frame would turn inside out into the cell's middle strip and cut exactly
        # the band pieces at both of its edges away.
        if w > 2 * _EDGE_FRAME and h > 2 * _EDGE_FRAME:
            near -= db.Region(db.DBox(_EDGE_FRAME, _EDGE_FRAME, w - _EDGE_FRAME, h - _EDGE_FRAME).to_itype(dbu))

        def reg(name):
            li = ly.find_layer(*layers.DRAWING[name])
            if li is None:
                return db.Region()
            return db.Region(cell.begin_shapes_rec_touching(li, outer)) & near
        self.regions = {**tap_regions(reg("NWell"), reg("Activ"), reg("pSD"), reg("GatPoly")),
                        "Metal1": reg("Metal1")}
        self.dbu = dbu

    def has(self, layer: str, p: db.DPoint) -> bool:
        x, y = round(p.x / self.dbu), round(p.y / self.dbu)
        probe = db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))
        return not (self.regions[layer] & probe).is_empty()


def _read(gds: Path, top: str) -> tuple[db.Layout, db.Cell]:
    if not Path(gds).is_file():
        raise FidrailError(f"no ring GDS at {gds}: build the ring first (make padring)")
    return load_top(gds, top)       # the one GDS reader: a file that is no GDSII stream is refused


def _cells(ly: db.Layout, top: db.Cell, sizes: dict, height: float, names: dict | None, gds: Path,
           passed: dict[str, int] | None = None) -> list[_Cell]:
    """The ring's pad-row cells and corners: every top-level instance of the frame's height.  A cell
    that stands in a pad row (is_row_cell: ours, the kit's pads, fillers, corner) of another height is
    refused; any other instance off that height (a bond pad, a core's cell, fill) is passed over and
    counted in `passed` (master -> instances)."""
    out = []
    for inst in top.each_inst():
        master = ly.cell(inst.cell_index).name
        if master not in sizes:
            raise FidrailError(f"ring GDS {gds}: instance of {master}, a cell of no known size (LEF)")
        w, h = sizes[master]
        if abs(h - height) > 1e-6:
            if is_row_cell(master):
                raise FidrailError(f"ring GDS {gds}: {master} is {h:g} um high, not the pad row's {height:g} um: "
                                   f"a {'Fidrail' if master.startswith(OURS_PREFIX) else 'kit IO'} cell of a pad "
                                   f"row off the row height")
            if passed is not None:                    # a bond pad, or anything else off the rows
                passed[master] = passed.get(master, 0) + inst.size()
            continue
        if inst.is_regular_array() and inst.size() > 1:
            raise FidrailError(f"ring GDS {gds}: an array of {master} in the ring, not single cells")
        t = inst.dcplx_trans
        box = db.DBox(0, 0, w, h).transformed(t)
        ll = (round(box.left / ly.dbu), round(box.bottom / ly.dbu))
        name = (names or {}).get(ll) or f"{master}@({box.left:g},{box.bottom:g})"
        out.append(_Cell(name, master, t, box, abs(w - h) < 1e-6, w, h))
    if not any(not c.corner for c in out):
        raise FidrailError(f"ring GDS {gds}: no pad-row cell ({height:g} um high) in its top cell")
    return out


def _rails(ly: db.Layout, top: db.Cell, ex: _Extraction, gds: Path) -> tuple[set, dict[str, int]]:
    tli = ly.find_layer(*layers.text("TopMetal2"))
    keys, found = set(), {}
    if tli is not None:
        for s in top.shapes(tli).each():
            if not s.is_text() or s.text_string.upper() not in RAILS:
                continue
            p = db.DPoint(s.text_dpos.x, s.text_dpos.y)
            key = ex.net(ex.metal["TopMetal2"], p, "TopMetal2")
            if key is None:
                raise FidrailError(f"ring GDS {gds}: rail label {s.text_string} at ({p.x:g}, {p.y:g}) stands on "
                                   f"no TopMetal2")
            keys.add(key)
            found[s.text_string.upper()] = found.get(s.text_string.upper(), 0) + 1
    lost = [r for r in RAILS if r not in found]
    if lost:
        raise FidrailError(f"ring GDS {gds}: no rail label {', '.join(lost)} on TopMetal2 in {top.name}: "
                           f"the rails cannot be found")
    return keys, found


def measure(gds: Path, sizes: dict[str, tuple[float, float]], top: str = "fidrail_padring",
            names: dict | None = None, cores: int = 1, frame: template.Frame | None = None) -> RingNets:
    """The floating guard-band nets of the ring `top` of `gds`.  `sizes`: master -> (w, h) um of
    every top-level instance (its LEF); `names`: the instances' names by the lower-left corner of
    their placed box (dbu), e.g. from the DEF."""
    t0 = time.time()
    frame = frame or template.load()
    bands = frame.bands
    if not bands:
        raise FidrailError("the frame template holds no guard band")
    ly, topc = _read(gds, top)
    passed: dict[str, int] = {}
    cells = _cells(ly, topc, sizes, frame.height, names, gds, passed)
    ex = _Extraction(ly, topc, cores)
    rail_keys, rails = _rails(ly, topc, ex, gds)

    local: dict[str, _Layers] = {}

    def layers_of(c: _Cell) -> _Layers:
        if c.master not in local:
            local[c.master] = _Layers(ly, ly.cell(c.master), c.w, c.h)
        return local[c.master]

    def owner(p: db.DPoint, not_: _Cell) -> _Cell | None:
        for c in cells:
            if c is not not_ and c.box.contains(p):
                return c
        return None

    net_pieces: dict[tuple, list[Piece]] = {}
    net_bands: dict[tuple, set[int]] = {}
    net_across: dict[tuple, set[str]] = {}
    missing: set[str] = set()

    cache: dict[tuple, set] = {}

    def probe(c: _Cell, row: _Cell, x_local: float, i: int, b) -> set:
        """The nets of band i's pieces (its tap Activ, its Metal1) in instance c on the line x_local of
        the row cell `row` (local um of that cell), each piece probed at its span's middle."""
        at = row.trans * db.DPoint(x_local, sum(b.spans["Activ"]) / 2)
        key_c = (c.name, i, round(at.x, 4), round(at.y, 4))
        if key_c in cache:
            return cache[key_c]
        got = set()
        for what, raw, region, (y0, y1) in ((b.tap, "Activ", ex.tap[b.tap], b.spans["Activ"]),
                                            ("Metal1", "Metal1", ex.metal["Metal1"], b.spans["Metal1"])):
            p = row.trans * db.DPoint(x_local, (y0 + y1) / 2)
            if not layers_of(c).has(what, c.trans.inverted() * p):
                continue
            key = ex.net(region, p, raw)
            if key is None:
                raise FidrailError(f"ring GDS {gds}: the {what} of {band_name(i, b)} in {c.name} at "
                                   f"({p.x:g}, {p.y:g}) is on no net of the extraction")
            got.add(key)
            net_pieces.setdefault(key, []).append(Piece(c.name, i, round(p.x, 3), round(p.y, 3), what))
            net_bands.setdefault(key, set()).add(i)
        if not got:
            p = at
            if c.master.startswith(SG13G2_PREFIX):
                raise FidrailError(f"ring GDS {gds}: no {band_name(i, b)} in the kit's {c.master} ({c.name}) "
                                   f"at ({p.x:g}, {p.y:g}), where the kit's band must be")
            missing.add(f"{c.name} at ({p.x:.3f}, {p.y:.3f}): no {band_name(i, b)}")
        cache[key_c] = got
        return got

    for row in cells:
        if row.corner:
            continue
        for x_edge, inward in ((0.0, 1.0), (row.w, -1.0)):
            other = owner(row.trans * db.DPoint(x_edge - inward * EPS, frame.height / 2), row)
            for i, b in enumerate(bands):
                mine = probe(row, row, x_edge + inward * EPS, i, b)
                if other is None:
                    continue
                theirs = probe(other, row, x_edge - inward * EPS, i, b)
                # across the edge: the instance whose piece is on none of this piece's nets
                for key in mine - theirs:
                    net_across.setdefault(key, set()).add(other.name)
                for key in theirs - mine:
                    net_across.setdefault(key, set()).add(row.name)
    floating = []
    for key, pieces in net_pieces.items():
        if key in rail_keys:
            continue
        names_ = {p.inst for p in pieces}
        floating.append(FloatingNet(
            ", ".join(band_name(i, bands[i]) for i in sorted(net_bands[key])),
            sorted(pieces, key=lambda p: (p.x, p.y)),
            sorted(net_across.get(key, set()) - names_)))
    floating.sort(key=lambda f: (f.box[1], f.box[0], f.band))
    return RingNets(Path(gds), floating, sorted(set(missing)), rails,
                    sum(len(v) for v in net_pieces.values()), time.time() - t0, len(net_pieces), passed)


"""The layout toolkit every clamp generator shares (klayout.db): placement of Magic devices,
wiring, via arrays sized by rule, guard rings and taps marked for the kit's LVS, pins, boundary.

Coordinates are in um; the layout's database unit is the kit's 1 nm.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from fidrail import kit
from fidrail.devices.magic_gen import Device
from fidrail.layout import layers, rules

DBU = 0.001
GRID = 0.005        # the kit's manufacturing grid (rule "grid")


# Subcell names. Every cell a CellBuilder writes besides its top is named <top>__<code><n>, so that
# no two Fidrail cells, and no Fidrail cell and a kit cell, share a cell name: a tool that reads
# several GDS into one layout (ORFS's GDS merge, KLayout reading two files into one Layout) folds
# cells of the same name into one without a word, and a device cell named only by its parameters
# (fidrail.devices.magic_gen: kind + parameter hash) was in two of our cells at once.
# The code says what the cell is (KIND_CODES), n counts the cells of that code in the top, in the
# order the generator placed them: a name is unique within its top by construction, and the top's
# name makes it unique between files.
SUBCELL_SEP = "__"
KIND_CODES = {"sg13_lv_nmos": "lvn", "sg13_lv_pmos": "lvp", "sg13_hv_nmos": "hvn", "sg13_hv_pmos": "hvp",
              "rppd": "rppd", "cap_cmim": "cmim"}
OTHER_CODE = "c"        # a cell the Magic device brought along inside it (none today)
# Letters, digits and underscore, a letter first: legal in a GDSII structure name, a LEF macro name,
# a Magic cell name and a SPICE subcircuit name alike (no '$', which KLayout gives its cell
# variants, no '/', which Magic and SPICE read as a hierarchy separator). At most 32 characters:
# the GDSII Stream Format Manual (Calma, Release 6.0, STRNAME record) allows no more, and Magic's
# GDS writer replaces a longer name by a numbered XXXXX<n> under a style that keeps that limit, a
# name that could then clash between files. The longest registry cell (24 characters) leaves
# "__" and a code of 6.
NAME_RE = re.compile(r"[A-Za-z][A-Za-z0-9_]*")
NAME_MAX = 32


def name_problems(layout: db.Layout, top: str) -> list[str]:
    """What keeps the cells of `layout` (the cell `top` and every cell under it) from our naming:
    an illegal or over-long name, a cell under the top not named <top>__..., a cell outside the
    top's tree, two names equal but for case (SPICE reads names without case). [] when none."""
    cell = layout.cell(top)
    if cell is None:
        return [f"no cell {top}"]
    under = set(cell.called_cells())
    problems, seen = [], {}
    for c in layout.each_cell():
        name = c.name
        if not NAME_RE.fullmatch(name) or len(name) > NAME_MAX:
            problems.append(f"cell name '{name}' is not a legal name (letters, digits, '_', a letter first, "
                            f"at most {NAME_MAX} characters)")
        if c.cell_index() != cell.cell_index():
            if c.cell_index() not in under:
                problems.append(f"cell '{name}' is not in {top}'s tree")
            elif not name.startswith(top + SUBCELL_SEP):
                problems.append(f"subcell '{name}' of {top} is not named {top}{SUBCELL_SEP}...")
        other = seen.setdefault(name.lower(), name)
        if other != name:
            problems.append(f"cell names '{other}' and '{name}' differ only by case")
    return problems


def snap(v: float) -> float:
    return round(round(v / GRID) * GRID, 6)


@dataclass(frozen=True)
class Box:
    x0: float
    y0: float
    x1: float
    y1: float

    @property
    def w(self) -> float:
        return self.x1 - self.x0

    @property
    def h(self) -> float:
        return self.y1 - self.y0

    @property
    def cx(self) -> float:
        return (self.x0 + self.x1) / 2

    @property
    def cy(self) -> float:
        return (self.y0 + self.y1) / 2

    def grow(self, dx: float, dy: float | None = None) -> "Box":
        dy = dx if dy is None else dy
        return Box(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def moved(self, dx: float, dy: float) -> "Box":
        return Box(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def dbox(self) -> db.DBox:
        return db.DBox(snap(self.x0), snap(self.y0), snap(self.x1), snap(self.y1))

    @classmethod
    def of(cls, b: db.DBox) -> "Box":
        return cls(b.left, b.bottom, b.right, b.top)


class PlacedDevice:
    """A device instance and its terminal geometry in cell coordinates."""

    def __init__(self, builder: "CellBuilder", device: Device, inst: db.Instance):
        self.builder, self.device, self.inst = builder, device, inst

    @property
    def bbox(self) -> Box:
        return Box.of(self.inst.dbbox())

    def move(self, dx: float, dy: float) -> None:
        self.inst.transform(db.DCplxTrans(1.0, 0, False, dx, dy))

    def shapes(self, layer: str) -> list[Box]:
        ly = self.builder.layout
        li = ly.layer(*layers.DRAWING[layer])
        trans = self.inst.dcplx_trans
        region = db.Region(self.inst.cell.begin_shapes_rec(li)).merged()
        return sorted((Box.of(p.bbox().to_dtype(ly.dbu).transformed(trans)) for p in region.each()),
                      key=lambda b: (b.x0, b.y0))

    def sd_stripes(self) -> list[Box]:
        """Metal1 source/drain stripes of a multi-finger MOS, left to right (S, D, S, D, ...):
        the Metal1 inside the Activ's height (gate bars lie above and below it; a narrow finger's
        stripe may be wider than tall)."""
        act = self.shapes("Activ")[0]
        return [b for b in self.shapes("Metal1") if b.y0 >= act.y0 - 1e-6 and b.y1 <= act.y1 + 1e-6]

    def gate_bars(self) -> list[Box]:
        """Metal1 gate-contact bars (above and below the channel) of a MOS drawn with conn_gates."""
        act = self.shapes("Activ")[0]
        return [b for b in self.shapes("Metal1") if b.y0 >= act.y1 or b.y1 <= act.y0]


class CellBuilder:
    def __init__(self, name: str):
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.cell = self.layout.create_cell(name)
        self.name = name
        self._device_cells: dict[str, db.Cell] = {}
        self._code_counts: dict[str, int] = {}

    def _subcell(self, code: str) -> str:
        """The next free name <top>__<code><n> (see SUBCELL_SEP)."""
        n = self._code_counts[code] = self._code_counts.get(code, 0) + 1
        return f"{self.name}{SUBCELL_SEP}{code}{n}"

    # -- primitives -------------------------------------------------------------------
    def li(self, spec) -> int:
        ln, dt = layers.DRAWING[spec] if isinstance(spec, str) else spec
        return self.layout.layer(ln, dt)

    def rect(self, layer, box: Box) -> Box:
        self.cell.shapes(self.li(layer)).insert(box.dbox())
        return box

    def polygon(self, layer, region: db.Region) -> None:
        self.cell.shapes(self.li(layer)).insert(region)

    def text(self, layer, label: str, x: float, y: float) -> None:
        self.cell.shapes(self.li(layer)).insert(db.DText(label, snap(x), snap(y)))

    # -- devices ------------------------------------------------------------------------
    def place(self, device: Device, gds: Path, x: float, y: float, rot: int = 0) -> PlacedDevice:
        """Instance a Magic-drawn device with its bbox lower-left at (x, y)."""
        dcell = self._device_cells.get(device.name)
        if dcell is None:
            src = db.Layout()
            src.read(str(gds))
            top = src.cell(device.name)
            if top is None:
                raise kit.FidrailError(f"{gds} has no cell {device.name}: delete it to redraw")
            # The device's cell takes a name of this top (SUBCELL_SEP), never its cache name, which
            # every cell using the same device would carry too.
            dcell = self.layout.create_cell(self._subcell(KIND_CODES.get(device.kind, OTHER_CODE)))
            dcell.copy_tree(top)
            # copy_tree brought the device's own subcells (if any) under their source names
            for ci in sorted(dcell.called_cells()):
                self.layout.rename_cell(ci, self._subcell(OTHER_CODE))
            self._device_cells[device.name] = dcell
        trans = db.DCplxTrans(1.0, rot, False, 0, 0)
        bb = dcell.dbbox().transformed(trans)
        trans = db.DCplxTrans(1.0, rot, False, snap(x - bb.left), snap(y - bb.bottom))
        inst = self.cell.insert(db.DCellInstArray(dcell.cell_index(), trans))
        return PlacedDevice(self, device, inst)

    # -- vias -----------------------------------------------------------------------------
    def via_array(self, via: str, box: Box, lower: str, upper: str, draw_metal: bool = True) -> int:
        """Fill `box` with cuts of `via` (rule size, array spacing, end-cap enclosure both sides),
        draw the lower and upper metal over the box, and return the number of cuts."""
        r = rules.via_rules(via)
        enc = max(r["c1"], r["up1"])
        inner = box.grow(-enc)
        n_x = max(0, int((inner.w + r["b1"] + 1e-9) // (r["a"] + r["b1"])))
        n_y = max(0, int((inner.h + r["b1"] + 1e-9) // (r["a"] + r["b1"])))
        if n_x * n_y < 9:    # small arrays may use the plain spacing
            n_x = max(0, int((inner.w + r["b"] + 1e-9) // (r["a"] + r["b"])))
            n_y = max(0, int((inner.h + r["b"] + 1e-9) // (r["a"] + r["b"])))
            space = r["b"]
        else:
            space = r["b1"]
        if n_x == 0 or n_y == 0:
            raise kit.FidrailError(f"{self.name}: box {box} too small for one {via} cut")
        pitch = r["a"] + space
        x0 = snap(box.cx - (n_x * pitch - space) / 2)
        y0 = snap(box.cy - (n_y * pitch - space) / 2)
        shapes = self.cell.shapes(self.li(via))
        for i in range(n_x):
            for j in range(n_y):
                xa, ya = x0 + i * pitch, y0 + j * pitch
                shapes.insert(db.DBox(snap(xa), snap(ya), snap(xa + r["a"]), snap(ya + r["a"])))
        if draw_metal:
            self.rect(lower, box)
            self.rect(upper, box)
        return n_x * n_y

    def stack(self, box: Box, lower: str, upper: str) -> dict[str, int]:
        """Via arrays through every level from `lower` up to `upper` over one box."""
        i0, i1 = layers.METALS.index(lower), layers.METALS.index(upper)
        counts = {}
        for i in range(i0, i1):
            lo, hi = layers.METALS[i], layers.METALS[i + 1]
            via = layers.VIAS[i]
            counts[via] = self.via_array(via, box, lo, hi)
        return counts

    def contacts(self, box: Box) -> int:
        """A row/array of Cont over Activ or GatPoly under Metal1 (caller draws the lower layer)."""
        r = rules.via_rules("Cont")
        inner = box.grow(-r["c"])
        pitch = r["a"] + r["b1"]
        n_x = max(1, int((inner.w + r["b1"] + 1e-9) // pitch))
        n_y = max(1, int((inner.h + r["b1"] + 1e-9) // pitch))
        if inner.w < r["a"] or inner.h < r["a"]:
            raise kit.FidrailError(f"{self.name}: {box} too small for a contact")
        x0 = snap(box.cx - (n_x * pitch - r["b1"]) / 2)
        y0 = snap(box.cy - (n_y * pitch - r["b1"]) / 2)
        shapes = self.cell.shapes(self.li("Cont"))
        for i in range(n_x):
            for j in range(n_y):
                shapes.insert(db.DBox(snap(x0 + i * pitch), snap(y0 + j * pitch),
                                      snap(x0 + i * pitch + r["a"]), snap(y0 + j * pitch + r["a"])))
        return n_x * n_y

    # -- guard rings and taps --------------------------------------------------------------
    def guard_ring(self, inner: Box, kind: str, width: float = 0.8) -> Box:
        """A tap ring around `inner`: ptap (p+ in substrate, marked Substrate + 'sub!' so the kit's
        LVS extracts a ptap1) or ntap (n+ in NWell, marked 'well' so it extracts an ntap1).
        Activ, contacts on all four sides and a Metal1 ring; returns the ring's outer box."""
        outer = inner.grow(width)
        ring = db.Region(outer.dbox().to_itype(DBU)) - db.Region(inner.dbox().to_itype(DBU))
        self.polygon("Activ", ring)
        self.polygon("Metal1", ring)
        for side in (Box(outer.x0, outer.y0, outer.x1, inner.y0), Box(outer.x0, inner.y1, outer.x1, outer.y1),
                     Box(outer.x0, inner.y0, inner.x0, inner.y1), Box(inner.x1, inner.y0, outer.x1, inner.y1)):
            # Corners belong to the horizontal sides; keep vertical contact rows clear of them.
            if side.h > side.w:
                side = side.grow(0, -(rules.rule("Cnt_b1")))
            self.contacts(side)
        lab_x, lab_y = outer.cx, (outer.y0 + inner.y0) / 2
        if kind == "ptap":
            psd = rules.rule("pSD_c")
            self.polygon("pSD", db.Region(outer.grow(psd).dbox().to_itype(DBU))
                         - db.Region(inner.grow(-psd).dbox().to_itype(DBU)))
            self.polygon("Substrate", ring)
            self.text("TEXT", "sub!", lab_x, lab_y)
        elif kind == "ntap":
            self.text("TEXT", "well", lab_x, lab_y)
        else:
            raise kit.FidrailError(f"unknown guard ring kind {kind}")
        return outer

    def nwell(self, box: Box) -> Box:
        return self.rect("NWell", box)

    # -- pins, boundary, output ---------------------------------------------------------------
    def pin(self, metal: str, net: str, box: Box, at: tuple[float, float] | None = None) -> None:
        """A pin shape and its name on the kit's pin/text layers of `metal`; the name sits at
        `at` (default: the box centre), which must lie on metal of that net."""
        self.rect(layers.pin(metal), box)
        x, y = at if at else (box.cx, box.cy)
        self.text(layers.text(metal), net, x, y)

    def boundary(self, box: Box) -> None:
        self.rect("prBoundary", box)

    def write(self, path: Path) -> Path:
        """Write GDS via a temp file so a failed build leaves no half-written GDS. A cell not named
        as name_problems asks (one a generator made by hand, a top name too long for its subcells'
        names) stops the build: the GDS would merge wrongly with another."""
        problems = name_problems(self.layout, self.name)
        if problems:
            raise kit.FidrailError(f"{self.name}: {'; '.join(problems)}")
        path.parent.mkdir(parents=True, exist_ok=True)
        tmp = path.with_name(f".{path.name}.tmp.gds")
        self.layout.write(str(tmp))
        tmp.replace(path)
        return path


def cuts_needed(current_a: float, via: str) -> int:
    """Number of cuts of `via` that carry `current_a` under the ESD pulse rule (esd_current.yaml)."""
    rule = rules.esd_current()
    per_cut = rule["dc_em"][via]["i_ma_per_cut"] * rule["pulse_factor"] * 1e-3
    return math.ceil(current_a / per_cut)


def width_needed(current_a: float, metal: str) -> float:
    """Metal width (um) that carries `current_a` under the ESD pulse rule."""
    rule = rules.esd_current()
    per_um = rule["dc_em"][metal]["j_ma_per_um"] * rule["pulse_factor"] * 1e-3
    return current_a / per_um


TRACK_W = 0.6       # Metal1 track width of Wiring


class Wiring:
    """Metal2 spines (vertical) and Metal1 tracks (horizontal) with Via1 at each junction:
    how every generator joins its blocks and the clamp body's spines."""

    def __init__(self, b: CellBuilder):
        self.b = b

    def via(self, x: float, y: float) -> None:
        self.b.via_array("Via1", Box(x - 0.3, y - 0.3, x + 0.3, y + 0.3), "Metal1", "Metal2")

    def track(self, y: float, x0: float, x1: float) -> None:
        """Metal1 track from a Metal2 shape at x0 to a Metal2 shape at x1, vias at both ends."""
        lo, hi = min(x0, x1), max(x0, x1)
        self.b.rect("Metal1", Box(lo - 0.3, y - TRACK_W / 2, hi + 0.3, y + TRACK_W / 2))
        self.via(x0, y)
        self.via(x1, y)

    def m2(self, box: Box) -> Box:
        return self.b.rect("Metal2", box)


@dataclass
class ResistorBlock:
    """rppd bars in series in one ptap ring: the ring (tie it to ground) and the Metal2 tabs
    of the two ends, both at the bottom: `end_a` on the first (left) bar, `end_b` on the last."""
    ring: Box
    end_a: Box
    end_b: Box


def rppd_series(b: CellBuilder, dev: Device, gds: Path, bars: int, x: float, y: float) -> ResistorBlock:
    """`bars` rppd bars side by side in one ptap ring whose lower-left is at (x, y), in series
    by Metal1 links at alternating ends (top after the 1st bar, bottom after the 2nd, ...);
    `bars` must be even, so that both ends are at the bottom."""
    if bars < 2 or bars % 2:
        raise kit.FidrailError(f"rppd_series needs an even number of bars, not {bars}")
    placed = [b.place(dev, gds, x + 1.6, y + 1.6)]
    pitch = placed[0].bbox.w + 0.6
    for i in range(1, bars):
        placed.append(b.place(dev, gds, x + 1.6 + i * pitch, y + 1.6))
    boxes = [sorted(p.shapes("Metal1"), key=lambda m: m.y0) for p in placed]
    inner = Box(min(p.bbox.x0 for p in placed) - 0.6, min(p.bbox.y0 for p in placed) - 0.6,
                max(p.bbox.x1 for p in placed) + 0.6, max(p.bbox.y1 for p in placed) + 0.6)
    ring = b.guard_ring(inner, "ptap", 0.8)
    for i in range(bars - 1):
        end = -1 if i % 2 == 0 else 0
        a, c = boxes[i][end], boxes[i + 1][end]
        b.rect("Metal1", Box(a.x0, a.y0, c.x1, a.y1))
    ends = []
    for term in (boxes[0][0], boxes[-1][0]):
        tab = Box(term.x0, term.y0 - 0.1, term.x1, term.y1 + 0.1)
        b.via_array("Via1", tab, "Metal1", "Metal2")
        ends.append(tab)
    return ResistorBlock(ring, *ends)


@dataclass
class MosBlock:
    """A MOS in its own tap ring, with its terminals brought out on Metal2:
    source straps down to `s_bus` under the ring, drain straps up to `d_bus` above it, the
    gate out of the ring's left gap on a Metal2 tab `gate`.  Every block of every cell is wired
    this way, so the generators only join buses."""
    device: PlacedDevice
    ring: Box
    s_bus: Box
    d_bus: Box
    gate: Box
    ring_tap: Box


def mos_block(b: CellBuilder, device: Device, gds: Path, x: float, y: float, *, tap: str,
              bus_w: float = 1.0, gate_gap: float = 1.6, gap: float = 0.6, ring_w: float = 0.8,
              s_down: bool = True, tie: bool = True) -> MosBlock:
    """Place `device` with the lower-left of its tap ring at (x, y).  `tap` is 'ptap' (NMOS)
    or 'ntap' (PMOS, drawn inside an NWell that also covers the ring).  With s_down=False the
    sources go up and the drains down (for a device whose source rail lies above)."""
    ox = x + ring_w + gate_gap
    oy = y + ring_w + gap + bus_w + 0.6
    dev = b.place(device, gds, ox, oy)
    bb = dev.bbox
    inner = Box(bb.x0 - gate_gap, bb.y0 - gap, bb.x1 + gap, bb.y1 + gap)
    ring = b.guard_ring(inner, tap, ring_w)
    if tap == "ntap":
        b.nwell(ring.grow(rules.rule("NW_e") + 0.06))
    stripes = dev.sd_stripes()
    s_bus = Box(ring.x0 + ring_w, ring.y0 - 0.6 - bus_w, ring.x1 - ring_w, ring.y0 - 0.6)
    d_bus = Box(ring.x0 + ring_w, ring.y1 + 0.6, ring.x1 - ring_w, ring.y1 + 0.6 + bus_w)
    if not s_down:
        s_bus, d_bus = d_bus, s_bus
    # Source straps cross
    # the ring on their way to the bus: a Via1 there ties the ring to that net.
    tie_side = Box(ring.x0, ring.y0, ring.x1, ring.y0 + ring_w) if s_down else \
        Box(ring.x0, ring.y1 - ring_w, ring.x1, ring.y1)
    for i, st in enumerate(stripes):
        b.via_array("Via1", st, "Metal1", "Metal2", draw_metal=False)
        bus = s_bus if i % 2 == 0 else d_bus
        b.rect("Metal2", Box(st.x0, min(st.y0, bus.y0), st.x1, max(st.y1, bus.y1)))
        if i % 2 == 0 and tie:
            b.via_array("Via1", Box(st.x0, tie_side.y0, st.x1, tie_side.y1), "Metal1", "Metal2", draw_metal=False)
    b.rect("Metal2", s_bus)
    b.rect("Metal2", d_bus)
    # Gate: widen the lower gate bar to the left into the ring gap and drop a Via1 there.
    bar = min(dev.gate_bars(), key=lambda g: g.y0)
    tab = Box(inner.x0 + 0.25, bar.y0, bb.x0 - 0.25, bar.y0 + 0.6)
    b.rect("Metal1", Box(tab.x0, bar.y0, bar.x0 + 0.2, bar.y1))
    b.rect("Metal1", tab)
    b.via_array("Via1", tab, "Metal1", "Metal2")
    return MosBlock(dev, ring, s_bus, d_bus, tab, Box(ring.x0, ring.y0, ring.x1, ring.y1))

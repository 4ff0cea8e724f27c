"""Library gates on the views: the committed LEF/Liberty/sizing note equal the regenerated ones, the
committed LEF leaves no drawn metal or via of the layout open to a router and declares its pins
where the kit's power pad of its class declares them (kit_pins.check_kit_pins), and no Fidrail cell is a
kit cell or a near-copy of one (XOR on Activ, GatPoly and Metal1 in every orientation, within a
stated fraction of the union: kit_twins)."""
from __future__ import annotations

import tempfile
from pathlib import Path

import klayout.db as db

from fidrail import kit
from fidrail.cells import registry
from fidrail.layout import layers
from fidrail.verification.kit_pins import check_kit_pins
from fidrail.verification.lef_check import check_lef_obs
from fidrail.views.write import write_views

XOR_LAYERS = ("Activ", "GatPoly", "Metal1")


def stale_views(name: str, committed: Path, gds: Path | None = None) -> list[str]:
    """Files in `committed` that differ from freshly generated views (byte equality: the views
    carry no dates) and those no writer makes (compare_views), and each drawn layer the committed
    LEF leaves open over the layout (lef_check.check_lef_obs: equal bytes only say the writer wrote
    them, not that they block what the cell draws), and each pin of the kit's power pad of the
    cell's class that the committed LEF does not match (kit_pins.check_kit_pins). A committed LEF
    that is missing is one of the first; one that cannot be read is a FidrailError."""
    with tempfile.TemporaryDirectory() as tmp:
        problems = compare_views(write_views(name, Path(tmp), gds), committed)
    lef = committed / f"{name}.lef"
    if lef.is_file():
        gds = gds or registry.cell(name).gds()
        found = check_lef_obs(lef, gds, name) + check_kit_pins(lef, gds, name, registry.cell(name).vclass)
        problems += [p if p.startswith(f"{lef}:") else f"{lef}: {p}" for p in found]
    return problems


def compare_views(fresh: list[Path], committed: Path) -> list[str]:
    """The files of `committed` that are missing or not byte-equal to the `fresh` views of the
    same name, then every file of `committed` (its subfolders too) that no writer makes: neither a
    view of `fresh` nor a file of the datasheet writer (datasheet.made_files: the sheet, its leakage
    record, the plots the sheet links), e.g. a view of a corner no longer written or a plot no sheet
    links; nothing to compare is a failure, not an agreement."""
    from fidrail.report import datasheet
    if not fresh:
        return [f"{committed}: no regenerated views to compare with"]
    problems = []
    for new in fresh:
        old = committed / new.name
        if not old.is_file():
            problems.append(f"{old} missing (run `make views`)")
        elif old.read_bytes() != new.read_bytes():
            problems.append(f"{old} differs from the regenerated view (run `make views` and commit)")
    made = {committed / new.name for new in fresh} | datasheet.made_files(committed)
    if Path(committed).is_dir():
        for f in sorted(p for p in Path(committed).rglob("*") if not p.is_dir()):
            if f not in made:
                problems.append(f"{f}: a file no writer makes (not a view, nor the datasheet, its leakage "
                                f"record or a plot it links): stale, remove it")
    return problems


# A kit cell is a twin of ours when, on each XOR layer, the area of the XOR is at most XOR_FRACTION of
# the area of the union (a layer empty in both counts as equal), at the best of the placements tried.
# 1 %: a near-copy (a shape nudged, a strap added, a guard ring trimmed) changes less, while any two
# of the kit's own cells compared by this very definition differ by 7.6 % and more on some layer
# (the closest: sg13g2_sdfrbpq_1 against sg13g2_sdfrbpq_2, then sg13g2_io_nor2_x1 against
# sg13g2_io_nand2_x1 at 11 %), save the kit's derived variants, which stay under 0.7 % (the
# DCN/DCP diodes and IOPadVss/IOPadIOVss alike on these layers, IOPadVdd/IOPadIOVdd 0.02 %,
# LevelUp/LevelUpInv 0.62 %) and of which one is a copy of the other. Our cells stand 74 % and
# more from the nearest kit pad.
XOR_FRACTION = 0.01
# The sizes compared: a kit cell whose XOR box (the box of its Activ, GatPoly and Metal1) is within
# 10 % of ours in width and height, in one of its orientations, either way round. That admits a copy
# grown or trimmed by a few um around a pad (up to 8 um on 80 um), puts our 80 um cells (76.18 um of
# Metal1 against the pads' 80 um: 5 % apart) against the kit's pads instead of letting them slip
# past by a hair, and keeps the XOR off every cell of another size (pads against stdcells: 180 um
# against 4.39 um); what passes it is pruned by area before any XOR (_areas_allow_twin).
SIZE_TOLERANCE = 0.10
# The 8 orientations: rotations by 0, 90, 180, 270 degrees, then the same after a mirror about x.
ORIENTATIONS = tuple(db.Trans(rot, mirror, 0, 0) for mirror in (False, True) for rot in range(4))


def _read(path: Path, what: str) -> db.Layout:
    """The layout of `path`, or a one-line FidrailError: a gate that cannot read its input fails."""
    if not Path(path).is_file():
        raise kit.FidrailError(f"{path}: no such {what}")
    ly = db.Layout()
    try:
        ly.read(str(path))
    except RuntimeError as exc:
        raise kit.FidrailError(f"{path}: unreadable {what} ({' '.join(str(exc).split())})") from None
    return ly


def _xor_box(layout: db.Layout, cell: db.Cell) -> db.Box:
    """The box of the cell's XOR layers, from KLayout's hierarchical per-layer boxes (no flattening):
    shapes on layers the XOR does not compare (labels, boundary, upper metals) neither set the size
    nor the placement, so a copy with a stray label is still compared."""
    box = db.Box()
    for lay in XOR_LAYERS:
        li = layout.find_layer(*layers.DRAWING[lay])
        if li is not None:
            box += cell.bbox(li)
    return box


class _Geometry:
    """The merged XOR layers of a cell, in its own coordinates, with their areas (database units)."""

    def __init__(self, regions: dict[str, db.Region]):
        self.regions = regions
        self.areas = {lay: r.area() for lay, r in regions.items()}

    @classmethod
    def of(cls, layout: db.Layout, cell: db.Cell) -> "_Geometry":
        regions = {}
        for lay in XOR_LAYERS:
            li = layout.find_layer(*layers.DRAWING[lay])
            regions[lay] = db.Region() if li is None else db.Region(cell.begin_shapes_rec(li)).merged()
        return cls(regions)

    def transformed(self, t: db.Trans) -> "_Geometry":
        return _Geometry({lay: r.transformed(t) for lay, r in self.regions.items()})

    def boxes(self) -> list[db.Box]:
        """The reference boxes a placement aligns: that of all XOR layers, then each layer's own."""
        each = [r.bbox() for r in self.regions.values()]
        whole = db.Box()
        for b in each:
            whole += b
        return [whole, *each]


def _near_size(a: db.Box, b: db.Box) -> bool:
    return all(max(x, y) <= (1 + SIZE_TOLERANCE) * min(x, y)
               for x, y in ((a.width(), b.width()), (a.height(), b.height())))


def _areas_allow_twin(mine: _Geometry, theirs: _Geometry) -> bool:
    """A necessary condition, free of placement and orientation: with areas A, B and XOR area X on a
    layer, the union is (A + B + X) / 2 and X >= |A - B|, so X <= f * union needs
    |A - B| * (2 - f) <= f * (A + B).  Kit cells failing it on one layer are never XORed."""
    f = XOR_FRACTION
    return all(abs(mine.areas[lay] - theirs.areas[lay]) * (2 - f) <= f * (mine.areas[lay] + theirs.areas[lay])
               for lay in XOR_LAYERS)


def _placements(mine: _Geometry, theirs: _Geometry) -> list[db.Vector]:
    """The shifts of the (oriented) kit cell tried against ours: each reference box of theirs put on
    ours (both non-empty) by its lower-left, lower-right, upper-left, upper-right corner or centre.
    Boxes of one size give one shift; a copy with shapes added or cut on one side keeps a corner, on
    all sides alike its centre, on one layer only the boxes of the others."""
    shifts = []
    for a, b in zip(mine.boxes(), theirs.boxes()):
        if a.empty() or b.empty():
            continue
        for pa, pb in ((a.p1, b.p1), (db.Point(a.right, a.bottom), db.Point(b.right, b.bottom)),
                       (db.Point(a.left, a.top), db.Point(b.left, b.top)), (a.p2, b.p2),
                       (db.Point((a.left + a.right) // 2, (a.bottom + a.top) // 2),
                        db.Point((b.left + b.right) // 2, (b.bottom + b.top) // 2))):
            d = pa - pb
            if d not in shifts:
                shifts.append(d)
    return shifts


def _layer_within(mine: _Geometry, theirs: _Geometry, lay: str, shift: db.Vector) -> bool:
    a, b = mine.areas[lay], theirs.areas[lay]
    if a == 0 and b == 0:
        return True
    xor = (mine.regions[lay] ^ theirs.regions[lay].moved(shift)).area()
    return xor <= XOR_FRACTION * (a + b + xor) / 2     # the union: A + B less the overlap (A + B - X) / 2


def _is_twin(mine: _Geometry, theirs: _Geometry) -> bool:
    return any(all(_layer_within(mine, theirs, lay, shift) for lay in XOR_LAYERS)
               for shift in _placements(mine, theirs))


# The search for a kit cell inside a larger cell of ours. A kit cell whose XOR box fits inside ours
# (in one orientation) but is not within SIZE_TOLERANCE of it is looked for by its own polygons: each
# merged polygon of the kit cell, on each XOR layer, is matched with ours of the same size (to
# INSIDE_BIN either way, so a copy grown or shrunk by a few nm still matches) and the shift between
# their centres is a candidate placement; a placement where at least INSIDE_VOTES of the kit cell's
# polygons find one of ours centred there is XORed, in the window of the kit cell's XOR box, against
# XOR_FRACTION as above. INSIDE_SEEDS of its rarest polygons propose the placements: a copy keeps
# them whole unless every one is altered. A kit cell whose every polygon is merged into larger
# shapes of ours offers no placement (a kit filler's band strips along our own bands, which every
# pad cell carries by the frame template).
INSIDE_BIN = 20           # dbu (nm)
INSIDE_SEEDS = 3
INSIDE_VOTES = 0.5


def _polys(r: db.Region) -> list[tuple[int, int, int, int]]:
    """(width, height, 2 x centre x, 2 x centre y) of each polygon's box (dbu)."""
    return [(b.width(), b.height(), b.left + b.right, b.bottom + b.top) for b in (p.bbox() for p in r.each())]


class _Index:
    """Our merged polygons by layer and size bin, and their centres, for the inside search."""

    def __init__(self, mine: _Geometry):
        self.by_size: dict[str, dict[tuple[int, int], list[tuple[int, int]]]] = {}
        self.centres: dict[str, set[tuple[int, int]]] = {}
        for lay, r in mine.regions.items():
            bins: dict = {}
            for w, h, cx, cy in _polys(r):
                bins.setdefault((w // INSIDE_BIN, h // INSIDE_BIN), []).append((cx, cy))
            self.by_size[lay] = bins
            self.centres[lay] = {c for cs in bins.values() for c in cs}

    def matches(self, lay: str, w: int, h: int) -> list[tuple[int, int]]:
        bins, out = self.by_size[lay], []
        for i in (-1, 0, 1):
            for j in (-1, 0, 1):
                out += bins.get((w // INSIDE_BIN + i, h // INSIDE_BIN + j), [])
        return out


def _inside_shifts(index: _Index, theirs: _Geometry) -> list[db.Vector]:
    """The candidate placements of the (oriented) kit cell inside ours, most votes first."""
    polys = [(lay, *p) for lay, r in theirs.regions.items() for p in _polys(r)]
    if not polys:
        return []
    counted = sorted(((len(index.matches(lay, w, h)), lay, w, h, cx, cy) for lay, w, h, cx, cy in polys))
    seeds = [c for c in counted if c[0] > 0][:INSIDE_SEEDS]
    shifts = set()
    for _n, lay, w, h, cx, cy in seeds:
        for mx, my in index.matches(lay, w, h):
            if (mx - cx) % 2 == 0 and (my - cy) % 2 == 0:
                shifts.add(((mx - cx) // 2, (my - cy) // 2))
    need = INSIDE_VOTES * len(polys)
    voted = []
    for dx, dy in shifts:
        votes = sum((cx + 2 * dx, cy + 2 * dy) in index.centres[lay] for lay, _w, _h, cx, cy in polys)
        if votes >= need:
            voted.append((-votes, dx, dy))
    return [db.Vector(dx, dy) for _v, dx, dy in sorted(voted)]


def _inside_twin(mine: _Geometry, index: _Index, theirs: _Geometry) -> bool:
    """The kit cell (oriented) found inside ours: at a candidate placement, our XOR layers within its
    XOR box XOR to at most XOR_FRACTION of the union on each layer."""
    for shift in _inside_shifts(index, theirs):
        window = db.Region(theirs.boxes()[0].moved(shift))
        clip = _Geometry({lay: r & window for lay, r in mine.regions.items()})
        if all(_layer_within(clip, theirs, lay, shift) for lay in XOR_LAYERS):
            return True
    return False


def kit_comparisons(gds: Path, top: str, kit_gds: list[Path]) -> tuple[list[str], int]:
    """The kit cells ("<kit GDS>:<cell>") that are twins of the Fidrail cell `top` of `gds`, and how
    many kit cells were compared with it. A kit cell within SIZE_TOLERANCE of our size in one
    orientation is compared whole: in one of the 8 orientations and one of the placements tried
    (_placements), each of Activ, GatPoly and Metal1 XORs to at most XOR_FRACTION of its union (kit
    cells whose areas do not allow it, _areas_allow_twin, are decided by the areas). A smaller kit cell
    that fits inside ours is searched for inside it (_inside_twin). A missing or unreadable GDS, a
    missing cell, or a cell with nothing to compare is a FidrailError."""
    ours = _read(gds, "GDS")
    cell = ours.cell(top)
    if cell is None:
        raise kit.FidrailError(f"{gds} has no cell {top}")
    mine = _Geometry.of(ours, cell)
    size = mine.boxes()[0]
    if size.empty():
        raise kit.FidrailError(f"{gds}: cell {top} has no shape on {', '.join(XOR_LAYERS)}, nothing to compare")
    index = None
    twins, compared = [], 0
    for path in kit_gds:
        ly = _read(path, "kit GDS")
        if abs(ly.dbu - ours.dbu) > 1e-12:
            raise kit.FidrailError(f"{path}: database unit {ly.dbu} differs from ours ({ours.dbu})")
        for kc in ly.each_cell():
            box = _xor_box(ly, kc)
            if box.empty():
                continue
            turns = [t for t in ORIENTATIONS if _near_size(box.transformed(t), size)]
            inside = [t for t in ORIENTATIONS if t not in turns and _fits(box.transformed(t), size)]
            if not turns and not inside:
                continue
            compared += 1
            theirs = _Geometry.of(ly, kc)
            whole = bool(turns) and _areas_allow_twin(mine, theirs) and any(
                _is_twin(mine, theirs.transformed(t)) for t in turns)
            if not whole and inside and all(theirs.areas[lay] <= mine.areas[lay] for lay in XOR_LAYERS):
                index = index or _Index(mine)
                whole = any(_inside_twin(mine, index, theirs.transformed(t)) for t in inside)
            if whole:
                twins.append(f"{path.name}:{kc.name}")
    return twins, compared


def _fits(a: db.Box, b: db.Box) -> bool:
    return a.width() <= b.width() and a.height() <= b.height()


def kit_twins(gds: Path, top: str, kit_gds: list[Path]) -> list[str]:
    """The twins of kit_comparisons. A cell compared with no kit cell at all (none within
    SIZE_TOLERANCE of its size nor small enough to lie inside it) is undecided: a FidrailError, never
    "no twin"."""
    twins, compared = kit_comparisons(gds, top, kit_gds)
    if compared == 0:
        raise kit.FidrailError(f"{gds}: {top} was compared with no kit cell of {', '.join(Path(p).name for p in kit_gds)} "
                               f"(none near its size nor inside it): the XOR decided nothing")
    return twins

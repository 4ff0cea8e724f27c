"""The XOR against kit cells at its edges (views_check.kit_twins): a copy of a kit cell, exact,
nudged, turned, mirrored or set into a slightly larger cell, is a twin; one layer just under the
XOR fraction is a twin and just over it is not, each layer alone; a garbled input is an error.
The copies are made of the kit's own cells in pytest's tmp folder, never kept.
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as db
import pytest

from fidrail import kit
from fidrail.kit import FidrailError
from fidrail.layout import layers
from fidrail.verification.views_check import XOR_FRACTION, XOR_LAYERS, kit_comparisons, kit_twins

from frame_probe import DBU, TOP

# ---------------------------------------------------------------- XOR against kit cells
# kit_twins' definition (views_check): a kit cell is a twin of ours when, in one of its 8 orientations
# and one of the placements tried (a corner or the centre of the box of the XOR layers, or of one
# XOR layer, put on ours), each of Activ, GatPoly and Metal1 XORs to at most XOR_FRACTION of its
# union (a layer empty in both is equal); kit cells more than SIZE_TOLERANCE off our size are not
# compared. So a copy nudged, turned, mirrored or set into a slightly larger cell is a twin, and a
# copy one layer of which differs by more than the fraction is not. The copies keep the kit cell's
# coordinates, so each test measures the fraction it built straight from the written GDS.

KIT_CELL = "sg13g2_inv_1"       # small, flat, and has a shape on each XOR layer
KIT_IO_CELL = "sg13g2_IOPadIn"  # a pad, for a copy set into a larger cell
TWIN = [f"{kit.stdcell_gds().name}:{KIT_CELL}"]
TURNS = [db.Trans(rot, mirror, 0, 0) for mirror in (False, True) for rot in range(4)]


def _kit_copy(path: Path, edit=None, cell: str = KIT_CELL, source: Path | None = None) -> Path:
    """The kit cell's shapes under our name in a temporary GDS (as tests/test_gates.py shows the XOR
    a twin), `edit(layout, cell)` applied to them."""
    src = db.Layout()
    src.read(str(source or kit.stdcell_gds()))
    out = db.Layout()
    out.dbu = src.dbu
    top = out.create_cell(TOP)
    top.copy_tree(src.cell(cell))
    if edit:
        edit(out, top)
    out.write(str(path))
    return path


def _merged(ly: db.Layout, cell: db.Cell, layer: str) -> db.Region:
    li = ly.find_layer(*layers.DRAWING[layer])
    return db.Region() if li is None else db.Region(cell.begin_shapes_rec(li)).merged()


def _kit_layer(layer: str, cell: str = KIT_CELL, source: Path | None = None) -> db.Region:
    ly = db.Layout()
    ly.read(str(source or kit.stdcell_gds()))
    return _merged(ly, ly.cell(cell), layer)


def _fraction(gds: Path, layer: str, cell: str = KIT_CELL, source: Path | None = None) -> float:
    """XOR area over union area on `layer`, the copy in `gds` against the kit cell where it lies."""
    ly = db.Layout()
    ly.read(str(gds))
    mine, theirs = _merged(ly, ly.cell(TOP), layer), _kit_layer(layer, cell, source)
    return (mine ^ theirs).area() / (mine + theirs).merged().area()


def _first_inner_shape(ly: db.Layout, cell: db.Cell, layer: str) -> db.Shape:
    """A shape of `layer` away from the cell's bounding box (moving it 1 nm keeps the box)."""
    bb = cell.bbox()
    for sh in cell.shapes(ly.find_layer(*layers.DRAWING[layer])).each():
        b = sh.bbox()
        if b.left > bb.left + 1 and b.right < bb.right - 1 and b.bottom > bb.bottom + 1 and b.top < bb.top - 1:
            return sh
    raise AssertionError(f"{KIT_CELL}: no {layer} shape inside its box")


def _hole(region: db.Region, area: int) -> db.Region:
    """A hole of `area` nm^2 strictly inside one rectangle of `region` (so the layer's outline, and
    its box, stay in place): a w x h box and, for the remainder, an r x 1 nm step on its top."""
    for b in sorted((p.bbox() for p in region.decompose_trapezoids_to_region().each() if p.is_box()),
                    key=lambda b: -b.area()):
        w = min(b.width() - 2, int(area ** 0.5))
        h, r = divmod(area, w) if w > 0 else (0, 0)
        if w > 0 and h + (r > 0) <= b.height() - 2:
            x, y = b.left + (b.width() - w) // 2, b.bottom + (b.height() - h - 1) // 2
            hole = db.Region(db.Box(x, y, x + w, y + h))
            if r:
                hole.insert(db.Box(x, y + h, x + r, y + h + 1))
            return hole.merged()
    raise AssertionError(f"no hole of {area} nm^2 fits inside {region.bbox()}")


@pytest.mark.boundary
def test_xor_identical_copy_is_a_twin(tmp_path):
    assert kit_twins(_kit_copy(tmp_path / "copy.gds"), TOP, [kit.stdcell_gds()]) == TWIN


@pytest.mark.boundary
def test_xor_copy_moved_whole_is_still_a_twin(tmp_path):
    """The whole copy 1 nm off the origin: still a twin (the placement is found from the boxes)."""
    gds = _kit_copy(tmp_path / "moved.gds", lambda ly, c: c.transform(db.Trans(db.Vector(1, 1))))
    assert kit_twins(gds, TOP, [kit.stdcell_gds()]) == TWIN


@pytest.mark.boundary
@pytest.mark.parametrize("layer", XOR_LAYERS)
def test_xor_one_shape_moved_1nm_is_a_twin(tmp_path, layer):
    """One shape of one XOR layer moved up by 1 nm, all else equal: the XOR is no longer empty, but
    far under the fraction, so the copy is still a twin."""
    gds = _kit_copy(tmp_path / "nudged.gds",
                    lambda ly, c: _first_inner_shape(ly, c, layer).transform(db.Trans(db.Vector(0, 1))))
    assert 0 < _fraction(gds, layer) < XOR_FRACTION
    assert kit_twins(gds, TOP, [kit.stdcell_gds()]) == TWIN


@pytest.mark.boundary
@pytest.mark.parametrize("turn", TURNS, ids=[str(t).split()[0] for t in TURNS])
def test_xor_each_orientation_is_a_twin(tmp_path, turn):
    """The copy rotated by 0, 90, 180, 270 degrees, and each of those mirrored: a twin in each."""
    gds = _kit_copy(tmp_path / "turned.gds", lambda ly, c: c.transform(turn))
    assert kit_twins(gds, TOP, [kit.stdcell_gds()]) == TWIN


@pytest.mark.boundary
@pytest.mark.parametrize("side, twin", [(-1, True), (1, False)], ids=["just_under", "just_over"])
@pytest.mark.parametrize("layer", XOR_LAYERS)
def test_xor_one_layer_at_the_fraction(tmp_path, layer, side, twin):
    """A hole cut into one XOR layer, the other two equal: its area puts the layer's XOR at
    XOR_FRACTION * (1 -/+ 1e-3) of the union (the union is the kit cell's layer, the copy lying
    inside it). Just under is a twin, just over is none, on each layer alone. The built fraction is
    measured from the GDS; its hole is the whole nm^2 nearest the wanted area (the grid's step:
    within 0.5 nm^2, at most 1e-4 of the fraction on these layers, a tenth of the 1e-3 margin)."""
    full = _kit_layer(layer)
    want = XOR_FRACTION * (1 + side * 1e-3)
    hole = _hole(full, round(want * full.area()))

    def edit(ly, c):
        assert c.child_cells() == 0                 # its shapes are all in the one cell: edited there
        li = ly.find_layer(*layers.DRAWING[layer])
        c.shapes(li).clear()
        c.shapes(li).insert(full - hole)
    gds = _kit_copy(tmp_path / "holed.gds", edit)
    built = _fraction(gds, layer)
    assert abs(built - want) * full.area() <= 0.5, (built, want)
    assert (built < XOR_FRACTION) == twin
    assert all(_fraction(gds, other) == 0 for other in XOR_LAYERS if other != layer)
    assert (full - hole).bbox() == full.bbox()
    assert kit_twins(gds, TOP, [kit.stdcell_gds()]) == (TWIN if twin else [])


@pytest.mark.boundary
def test_xor_kit_cell_inside_a_larger_cell_is_a_twin(tmp_path):
    """The kit pad set into a larger cell of ours: a Metal1 ring (0.16 um wide) 1 um around its
    Activ/GatPoly/Metal1, a Metal2 ring (2 um wide) 3 um around its whole box. Our box holds the kit
    cell's with 5 um to spare on each side, our XOR box is 2.32 um wider and taller than its (within
    the size tolerance), and the ring's Metal1 is under the fraction of the union: a twin. The kit
    cells the pad is built of (its own subcells in the kit's GDS) are found inside it too."""
    io = kit.io_gds()

    def ring(ly, c, layer, around: db.Box, gap: int, width: int):
        outer = around.enlarged(gap + width, gap + width)
        c.shapes(ly.layer(*layers.DRAWING[layer])).insert(
            db.Region(outer) - db.Region(outer.enlarged(-width, -width)))

    def edit(ly, c):
        xor_box = db.Box()
        for layer in XOR_LAYERS:
            xor_box += _merged(ly, c, layer).bbox()
        whole = c.bbox()
        ring(ly, c, "Metal1", xor_box, 1000, 160)
        ring(ly, c, "Metal2", whole, 3000, 2000)
    gds = _kit_copy(tmp_path / "inside.gds", edit, cell=KIT_IO_CELL, source=io)
    ly, src = db.Layout(), db.Layout()
    ly.read(str(gds))
    src.read(str(io))
    ours, theirs = ly.cell(TOP).bbox(), src.cell(KIT_IO_CELL).bbox()
    assert ours == theirs.enlarged(5000, 5000)
    assert 0 < _fraction(gds, "Metal1", KIT_IO_CELL, io) < XOR_FRACTION
    assert max(_fraction(gds, layer, KIT_IO_CELL, io) for layer in ("Activ", "GatPoly")) == 0
    # the kit pad whole, and the kit cells it is built of that stand unchanged in their own box:
    # sg13g2_LevelDown, also inside, is crossed by the pad's own Metal1 in its box (1.2 % of the
    # union on Metal1), no twin there
    held = sorted(src.cell(ci).name for ci in src.cell(KIT_IO_CELL).called_cells())
    assert held == ["sg13g2_DCNDiode", "sg13g2_DCPDiode", "sg13g2_LevelDown", "sg13g2_SecondaryProtection"]
    assert sorted(kit_twins(gds, TOP, [io])) == sorted(
        f"{io.name}:{n}" for n in [KIT_IO_CELL, "sg13g2_DCNDiode", "sg13g2_DCPDiode", "sg13g2_SecondaryProtection"])


@pytest.mark.boundary
def test_xor_kit_block_in_a_taller_cell_is_found(tmp_path):
    """The kit's clamp block sg13g2_Clamp_N43N43D4R (81.2 x 25.7 um) copied whole into a pad-height
    cell of ours, 180 um tall, above it our own Metal1 plate: the kit block is in our cell
    unchanged, so the gate must name it (the search inside a larger cell, views_check._inside_twin)."""
    io = kit.io_gds()
    block = "sg13g2_Clamp_N43N43D4R"

    def edit(ly, c):
        bb = c.bbox()
        c.shapes(ly.layer(*layers.DRAWING["Metal1"])).insert(db.Box(bb.left, bb.top + 2000, bb.right,
                                                                     bb.bottom + 180000))
    gds = _kit_copy(tmp_path / "block.gds", edit, cell=block, source=io)
    assert f"{io.name}:{block}" in kit_twins(gds, TOP, [io])


@pytest.mark.boundary
def test_xor_other_layers_are_not_compared(tmp_path):
    """A pSD shape removed and a label put far off (the whole box grows by half): the XOR layers are
    still the kit cell's, so the copy is still a twin."""
    def edit(ly, c):
        li = ly.find_layer(*layers.DRAWING["pSD"])
        c.shapes(li).erase(next(iter(c.shapes(li).each())))
        bb = c.bbox()
        c.shapes(ly.layer(*layers.DRAWING["TEXT"])).insert(db.Text("far", bb.right + bb.width() // 2, bb.top))
    gds = _kit_copy(tmp_path / "labelled.gds", edit)
    assert kit_twins(gds, TOP, [kit.stdcell_gds()]) == TWIN


@pytest.mark.boundary
def test_xor_distinct_kit_cells_of_one_size_are_no_twins(tmp_path):
    """The kit's io_nor2_x1 and io_nand2_x1 have one size and equal Activ and GatPoly; their Metal1
    differs by 15 % of the union. A copy of the one is a twin of it and not of the other."""
    io = kit.io_gds()
    gds = _kit_copy(tmp_path / "nor2.gds", cell="sg13g2_io_nor2_x1", source=io)
    assert _fraction(gds, "Metal1", "sg13g2_io_nand2_x1", io) > 10 * XOR_FRACTION
    assert kit_twins(gds, TOP, [io]) == [f"{io.name}:sg13g2_io_nor2_x1"]


def _truncated(path: Path) -> Path:
    data = path.read_bytes()
    path.write_bytes(data[:len(data) // 2])
    return path


def _other_dbu(path: Path) -> Path:
    ly = db.Layout()
    ly.dbu = DBU / 2
    ly.create_cell("fidrail_other_grid").shapes(ly.layer(*layers.DRAWING["Metal1"])).insert(db.Box(0, 0, 100, 100))
    ly.write(str(path))
    return path


def _empty_cell(path: Path) -> Path:
    """Our cell with a label and nothing on the XOR layers."""
    ly = db.Layout()
    ly.dbu = DBU
    ly.create_cell(TOP).shapes(ly.layer(*layers.DRAWING["TEXT"])).insert(db.Text("x", 0, 0))
    ly.write(str(path))
    return path


GARBLED_XOR = {  # name: (our GDS, our cell, kit GDS, the message) from tmp_path and a good copy
    "missing": (lambda t, g: t / "missing.gds", TOP, lambda t, g: kit.stdcell_gds(), "no such GDS"),
    "not_gds": (lambda t, g: t / "junk.gds", TOP, lambda t, g: kit.stdcell_gds(), "unreadable GDS"),
    "truncated": (lambda t, g: _truncated(g), TOP, lambda t, g: kit.stdcell_gds(), "unreadable GDS"),
    "no_cell": (lambda t, g: g, "fidrail_other", lambda t, g: kit.stdcell_gds(), "has no cell fidrail_other"),
    "nothing_to_compare": (lambda t, g: _empty_cell(t / "empty.gds"), TOP, lambda t, g: kit.stdcell_gds(),
                           "nothing to compare"),
    "kit_missing": (lambda t, g: g, TOP, lambda t, g: t / "no_kit.gds", "no such kit GDS"),
    "kit_not_gds": (lambda t, g: g, TOP, lambda t, g: t / "junk.gds", "unreadable kit GDS"),
    "kit_truncated": (lambda t, g: g, TOP, lambda t, g: _truncated(_kit_copy(t / "kit_cut.gds")),
                      "unreadable kit GDS"),
    "kit_other_dbu": (lambda t, g: g, TOP, lambda t, g: _other_dbu(t / "kit_grid.gds"), "database unit"),
}


@pytest.mark.boundary
@pytest.mark.parametrize("garble", sorted(GARBLED_XOR))
def test_xor_garbled_input_is_no_pass(tmp_path, garble):
    """Our GDS missing, not a GDS, cut short, without the cell or with nothing on the XOR layers; the
    kit GDS missing, not a GDS, cut short or on another grid: each a one-line FidrailError naming
    the file, never a crash and never 'no twin'."""
    (tmp_path / "junk.gds").write_bytes(b"not a GDS\n")
    good = _kit_copy(tmp_path / "copy.gds")
    ours, top, kit_gds, message = GARBLED_XOR[garble]
    ours, kit_gds = ours(tmp_path, good), kit_gds(tmp_path, good)
    with pytest.raises(FidrailError, match=message) as err:
        kit_twins(ours, top, [kit_gds])
    assert "\n" not in str(err.value)
    assert str(ours if "kit" not in garble else kit_gds) in str(err.value)




@pytest.mark.boundary
@pytest.mark.parametrize("extra, twin", [(0.99, True), (1.01, False)], ids=["just_under", "just_over"])
def test_xor_inside_window_at_the_fraction(tmp_path, extra, twin):
    """The kit block inside a taller cell of ours (as above) with a Metal1 box of ours added inside
    the block's box, apart from its Metal1: with A the block's Metal1 area and x the box's, the XOR
    is x of a union A + x, at the fraction when x = A f / (1 - f); the box 0.99 of that (a twin) or
    1.01 (not)."""
    io = kit.io_gds()
    block = "sg13g2_Clamp_N43N43D4R"
    m1 = _kit_layer("Metal1", block, io)
    x = extra * m1.area() * XOR_FRACTION / (1 - XOR_FRACTION)

    def edit(ly, c):
        bb = c.bbox()
        li = ly.layer(*layers.DRAWING["Metal1"])
        window = _xor_box_of(ly, c)
        spot = None
        for h in (1000, 2000, 3000, 4000):
            w = round(x / h)
            for y in range(window.bottom, window.top - h, 250):
                for x0 in range(window.left, window.right - w, 250):
                    box = db.Box(x0, y, x0 + w, y + h)
                    if not m1.interacting(db.Region(box.enlarged(10, 10))).count():
                        spot = box
                        break
                if spot:
                    break
            if spot:
                break
        assert spot is not None, "no free spot for the box"
        assert abs(spot.area() / x - 1) < 1e-3
        c.shapes(li).insert(spot)
        c.shapes(li).insert(db.Box(bb.left, bb.top + 2000, bb.right, bb.bottom + 180000))
    gds = _kit_copy(tmp_path / "extra.gds", edit, cell=block, source=io)
    assert (f"{io.name}:{block}" in kit_twins(gds, TOP, [io])) == twin


@pytest.mark.boundary
def test_xor_compared_with_nothing_is_undecided(tmp_path):
    """A cell that no kit cell is near in size and none fits inside (a 1 x 1 um Metal1 square against
    the kit's IO cells): the XOR decided nothing, an error, never "no twin". The same cell 0.1 um
    larger than the kit's smallest IO cell in each direction holds it: compared, and no twin."""
    io = kit.io_gds()
    src = db.Layout()
    src.read(str(io))
    small = min((c for c in src.each_cell() if not _xor_box_of(src, c).empty()),
                key=lambda c: _xor_box_of(src, c).area())
    box = _xor_box_of(src, small)
    for name, size in (("tiny", (1000, 1000)), ("holds", (box.width() + 100, box.height() + 100))):
        ly = db.Layout()
        ly.dbu = DBU
        c = ly.create_cell(TOP)
        c.shapes(ly.layer(*layers.DRAWING["Metal1"])).insert(db.Box(0, 0, *size))
        path = tmp_path / f"{name}.gds"
        ly.write(str(path))
        if name == "tiny":
            with pytest.raises(FidrailError, match="compared with no kit cell"):
                kit_twins(path, TOP, [io])
        else:
            twins, compared = kit_comparisons(path, TOP, [io])
            assert twins == [] and compared >= 1, (twins, compared)


def _xor_box_of(ly, cell) -> db.Box:
    box = db.Box()
    for layer in XOR_LAYERS:
        box += _merged(ly, cell, layer).bbox()
    return box


@pytest.mark.boundary
def test_xor_copy_whose_activ_reaches_past_its_metal1_is_a_twin(tmp_path):
    """A copy of the kit's sg13g2_io_tie, whose Activ reaches past its Metal1: a twin. Our size is
    the box of all XOR layers (the first of the reference boxes), not that of one layer: sized by
    its Metal1 alone, the kit cell is neither near our size nor small enough to lie inside it, and
    the copy of a kit cell is not found as its twin."""
    io = kit.io_gds()
    cell = "sg13g2_io_tie"
    gds = _kit_copy(tmp_path / "tie.gds", cell=cell, source=io)
    ly = db.Layout()
    ly.read(str(gds))
    activ, metal1 = (_merged(ly, ly.cell(TOP), layer).bbox() for layer in ("Activ", "Metal1"))
    assert not activ.empty() and not metal1.empty() and (activ + metal1) != metal1, (activ, metal1)
    twins, compared = kit_comparisons(gds, TOP, [io])
    assert f"{io.name}:{cell}" in twins and compared >= 1, (twins, compared)

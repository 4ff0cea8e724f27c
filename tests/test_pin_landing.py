"""The pin-landing gate (fidrail.verification.pin_landing.findings) at its edges, on a database dump
made here (the shape OpenROAD's block/odb_shapes.py writes) and a small cell of drawn layers: a
power-grid wire may cover the cell's metal only inside the cell's pins of its own net, and a grid
cut may come no closer to a cut of the cell than the layer's cut spacing. The real floorplans (ORFS's
power grid on the Fidrail cells and on the kit's pads, and on a damaged LEF without the lv cells'
TopMetal2 ports): tests/test_block_floorplan.py."""
from __future__ import annotations

import copy

import klayout.db as db
import pytest

from fidrail.kit import FidrailError
from fidrail.layout import rules
from fidrail.verification import pin_landing
from fidrail.verification.pin_landing import findings, instance_trans

pytestmark = pytest.mark.boundary

CELL = "fidrail_probe_pad"
TV2_B = round(rules.via_rules("TopVia2")["b"] * 1000)      # nm


def cell_layers() -> dict[str, db.Region]:
    """A 80 x 180 um cell: TopMetal2 vdd strip 10..70 x 140..158 um with a TopVia2 cut at
    (20, 150) um, TopMetal1 vss rail across at 100..120 um (nm, the cell's own frame)."""
    out = {lay: db.Region() for lay in (*pin_landing.layers.METALS, *pin_landing.layers.VIAS)}
    out["TopMetal2"].insert(db.Box(10000, 140000, 70000, 158000))
    out["TopVia2"].insert(db.Box(20000, 150000, 20900, 150900))
    out["TopMetal1"].insert(db.Box(0, 100000, 80000, 120000))
    return out


def dump(at=(1000000, 500000), shapes=(), pins=None, n=1) -> dict:
    """n instances in a row (R0), each with the vdd pin 10..70 x 140..158 um on TopMetal2 and the
    vss pin on the TopMetal1 rail; `shapes` in absolute dbu (1 nm)."""
    insts, allpins = [], {}
    for i in range(n):
        x, y = at[0] + i * 80000, at[1]
        name = f"pad{i}"
        insts.append({"name": name, "master": CELL, "bbox": [x, y, x + 80000, y + 180000],
                      "images": [[x, y], [x + 1000, y], [x, y + 1000]]})
        allpins[name] = (pins if pins is not None else
                         [["VDD", "TopMetal2", x + 10000, y + 140000, x + 70000, y + 158000],
                          ["VSS", "TopMetal1", x, y + 100000, x + 80000, y + 120000]])
    return {"dbu": 1000, "insts": insts, "pins": allpins, "shapes": [list(s) for s in shapes]}


X, Y = 1000000, 500000


def run(data) -> list[str]:
    return findings(data, {CELL: cell_layers()})


def test_grid_on_the_pins_passes():
    """A VDD strap on the vdd pin, a VSS strap and its cut on the vss rail: the kit pad's case."""
    d = dump(shapes=[["VDD", "wire", "TopMetal2", X + 10000, Y + 140000, X + 70000, Y + 158000],
                     ["VSS", "wire", "TopMetal2", X, Y + 102000, X + 80000, Y + 118000],
                     ["VSS", "via", "TopVia2", X + 40000, Y + 105000, X + 40900, Y + 105900]])
    assert run(d) == []


def test_grid_off_the_cells_metal_passes():
    """A strap over the cell where the cell draws no metal of the layer lands on nothing."""
    d = dump(shapes=[["VDD", "wire", "TopMetal2", X, Y + 30000, X + 80000, Y + 40000]])
    assert run(d) == []


def test_wire_1nm_past_its_pin_over_the_cells_metal_fails():
    """The strap over the whole strip: passes with the pin exactly on the strip, and also when the
    strap reaches 1 nm past the strip where the cell draws nothing; fails with the pin 1 nm short of
    the strip (1 nm of the cell's metal under the strap outside the pin)."""
    strap = ["VDD", "wire", "TopMetal2", X + 10000, Y + 140000, X + 70000, Y + 158000]
    assert run(dump(shapes=[strap])) == []
    assert run(dump(shapes=[[*strap[:4], Y + 139999, *strap[5:]]])) == []
    short = dump(shapes=[strap], pins=[["VDD", "TopMetal2", X + 10001, Y + 140000, X + 70000, Y + 158000]])
    found = run(short)
    assert len(found) == 1 and "pad0" in found[0] and "VDD wire on TopMetal2" in found[0], found


def test_wire_on_a_pin_of_another_net_fails():
    d = dump(shapes=[["VSS", "wire", "TopMetal2", X + 10000, Y + 140000, X + 70000, Y + 158000]])
    found = run(d)
    assert len(found) == 1 and "VSS wire on TopMetal2" in found[0], found


def test_wire_over_metal_without_a_pin_fails():
    """The lv cells' strips before they were pins: no TopMetal2 pin at all."""
    d = dump(shapes=[["VDD", "wire", "TopMetal2", X + 10000, Y + 140000, X + 70000, Y + 158000]],
             pins=[["VSS", "TopMetal1", X, Y + 100000, X + 80000, Y + 120000]])
    assert len(run(d)) == 1


def _cut(dx: int) -> list:
    """A grid TopVia2 cut (0.9 um) right of the cell's cut at (20, 150) um, dx nm apart."""
    x0 = X + 20900 + dx
    return ["VDD", "via", "TopVia2", x0, Y + 150000, x0 + 900, Y + 150900]


def test_cut_at_the_spacing_passes_and_1nm_closer_fails():
    assert run(dump(shapes=[_cut(TV2_B)])) == []
    found = run(dump(shapes=[_cut(TV2_B - 1)]))
    assert len(found) == 1 and "1 too close" in found[0] and "TopVia2" in found[0], found


def test_cut_on_the_cells_cut_fails():
    found = run(dump(shapes=[_cut(-900)]))
    assert len(found) == 1 and "1 overlapping" in found[0], found


def test_one_instance_of_three_fails_alone():
    d = dump(n=3, shapes=[_cut(TV2_B)])
    bad = _cut(TV2_B - 1)
    bad[3] += 80000
    bad[5] += 80000
    d["shapes"].append(bad)
    found = run(d)
    assert len(found) == 1 and found[0].startswith("pad1 "), found


@pytest.mark.parametrize("code", range(8))
def test_every_orientation_is_read(code):
    """The instance's transform from its three point images, each of the 8 orientations: the cut
    rule held in the cell's own frame wherever the instance is turned."""
    t = db.Trans(code % 4, code >= 4, 0, 0)
    base = db.Point(X, Y)
    imgs = [base + (t * db.Point(*p)) for p in ((0, 0), (1000, 0), (0, 1000))]
    tr = instance_trans([[p.x, p.y] for p in imgs], 1.0)
    assert tr == db.Trans(t.rot, t.is_mirror(), X, Y)
    cell = db.Box(0, 0, 80000, 180000).transformed(tr)
    d = dump()
    d["insts"][0]["images"] = [[p.x, p.y] for p in imgs]
    d["insts"][0]["bbox"] = [cell.left, cell.bottom, cell.right, cell.top]
    d["pins"]["pad0"] = []
    near = db.Box(20900 + TV2_B - 1, 150000, 20900 + TV2_B - 1 + 900, 150900).transformed(tr)
    d["shapes"] = [["VDD", "via", "TopVia2", near.left, near.bottom, near.right, near.top]]
    assert len(run(d)) == 1
    far = db.Box(20900 + TV2_B, 150000, 20900 + TV2_B + 900, 150900).transformed(tr)
    d["shapes"] = [["VDD", "via", "TopVia2", far.left, far.bottom, far.right, far.top]]
    assert run(d) == []


def test_database_unit_scales():
    """A database of 2000 units per um: the same landing read in nm."""
    d = dump(shapes=[_cut(TV2_B - 1)])
    d2 = copy.deepcopy(d)
    d2["dbu"] = 2000
    for inst in d2["insts"]:
        inst["bbox"] = [v * 2 for v in inst["bbox"]]
        x, y = inst["images"][0]
        # (the images are of the master's points (0,0), (1000,0), (0,1000) in database units)
        inst["images"] = [[2 * x, 2 * y], [2 * x + 1000, 2 * y], [2 * x, 2 * y + 1000]]
    d2["pins"] = {k: [[n, lay, *(v * 2 for v in r)] for n, lay, *r in ps] for k, ps in d2["pins"].items()}
    d2["shapes"] = [[n, k, lay, *(v * 2 for v in r)] for n, k, lay, *r in d2["shapes"]]
    assert len(run(d)) == len(run(d2)) == 1


@pytest.mark.parametrize("images", [[[0, 0], [1000, 0]], [[0, 0], [1000, 0], [0, 999]], [[0, 0], [2000, 0], [0, 2000]], "x"])
def test_garbled_transform_is_an_error(images):
    d = dump()
    d["insts"][0]["images"] = images
    with pytest.raises(FidrailError, match="instance transform"):
        run(d)


def test_master_without_layers_is_an_error():
    with pytest.raises(FidrailError, match="no drawn layers"):
        findings(dump(), {})


def test_unreadable_database_is_an_error(tmp_path):
    bad = tmp_path / "garbled.odb"
    bad.write_bytes(b"not a database")
    with pytest.raises(FidrailError, match="cannot read the shapes"):
        pin_landing.dump(bad, tmp_path / "work", [CELL])
    with pytest.raises(FidrailError, match="no database"):
        pin_landing.dump(tmp_path / "missing.odb", tmp_path / "work", [CELL])


def test_gds_without_the_cell_is_an_error(tmp_path):
    ly = db.Layout()
    ly.create_cell("other")
    p = tmp_path / "x.gds"
    ly.write(str(p))
    with pytest.raises(FidrailError, match="no cell"):
        pin_landing.drawn(p, CELL)
    with pytest.raises(FidrailError, match="no GDS"):
        pin_landing.drawn(tmp_path / "missing.gds", CELL)

"""LEF view, LEF-vs-GDS pin check, frame rules and abutment DRC of the clamp pad cells.

Everything is written under pytest's tmp folder. The abutment row instances the kit's pads from
the kit GDS read at run time ($PDK_ROOT); the kit's DRC runs on it (no density), and must be clean.
"""
from __future__ import annotations

import re

import pytest

import damaged
from fidrail.cells import registry
from fidrail.frame import template
from fidrail.frame.lef_reader import read_lef
from fidrail.verification import abutment
from fidrail.verification.kit_pins import check_kit_pins
from fidrail.verification.lef_check import check_lef_obs, check_lef_pins
from fidrail.views.lef import main as lef_main
from fidrail.views.lef import write_lef

RAILS = {"iovdd": "POWER", "iovss": "GROUND", "vdd": "POWER", "vss": "GROUND"}
LEF_DAMAGE = damaged.of(view="lef")


def _lef(built_cell, tmp_path):
    vclass, top, gds = built_cell
    return write_lef(gds, top, vclass, tmp_path / f"{top}.lef")


def test_lef_header_and_pins(built_cell, tmp_path):
    vclass, top, gds = built_cell
    lef = _lef(built_cell, tmp_path)
    text = lef.read_text()
    assert text.startswith("VERSION 5.7 ;\nBUSBITCHARS")
    assert "date" not in text.lower()
    m = read_lef(lef).macros[top]
    frame = template.load()
    assert m.cls == frame.lef_class
    width = registry.cell(top).generator.WIDTH_SITES[vclass] * frame.site_width
    assert m.size == (width, frame.height)
    assert m.site == frame.site_name and m.symmetry == frame.symmetry
    assert set(m.pins) == set(RAILS)
    assert m.pin_use == RAILS
    for pin, rects in m.pins.items():
        assert rects, pin
    # The template's rails are all among the pin rectangles (full rails edge to edge).
    for r in frame.rails:
        if r.span == "full":
            assert (r.layer, 0.0, r.y0) in {(lay, x0, y0) for lay, x0, y0, _, _ in m.pins[r.net]}, r
    # The pad pin of the class is a pin of its net.
    pp = frame.pad_pin[vclass]
    # at the kit's place, x 5..75 um from the left edge, in a wider cell too
    assert any((x0, y0, x1, y1) == (pp["x0"], pp["y0"], pp["x1"], pp["y1"])
               for _, x0, y0, x1, y1 in m.pins[pp["net"]])
    # Deterministic: a second write is byte-identical; no temp file left behind.
    again = write_lef(gds, top, vclass, tmp_path / "again.lef")
    assert again.read_bytes() == lef.read_bytes()
    assert sorted(p.name for p in tmp_path.iterdir()) == sorted(["again.lef", lef.name])
    assert all(re.fullmatch(r"-?\d+\.\d{3}", w) for ln in text.splitlines() if ln.split()[:1] == ["RECT"]
               for w in ln.split()[1:5])


def test_lef_pins_on_metal_of_their_net(built_cell, tmp_path):
    _, top, gds = built_cell
    assert check_lef_pins(_lef(built_cell, tmp_path), gds, top) == []


def test_lef_obs_leaves_nothing_open(built_cell, tmp_path):
    """No drawn metal or via of the cell, and nothing the kit's power pad blocks, lies outside the
    LEF's OBS and pins (check_lef_obs; tests/test_lef_obs.py holds its edges)."""
    _, top, gds = built_cell
    assert check_lef_obs(_lef(built_cell, tmp_path), gds, top) == []


@pytest.mark.parametrize("d", LEF_DAMAGE, ids=[d.id for d in LEF_DAMAGE])
def test_lef_check_catches_damaged_copy(built_cell, d, tmp_path):
    """The LEF entries of the damage list, on a copy of every cell's LEF: check_lef_pins reports
    the one rectangle that was moved (off any metal, or onto another net's); check_lef_obs the one
    layer whose OBS was removed, while the pins still pass; check_kit_pins the pad net's TopMetal2
    that is no pin any more, while the pins and the OBS still pass."""
    vclass, top, gds = built_cell
    lef = _lef(built_cell, tmp_path)
    assert check_kit_pins(lef, gds, top, vclass) == []
    bad = tmp_path / f"{damaged.name(d, top)}.lef"
    bad.write_text(damaged.apply_text(d, lef.read_text()))
    if d.check == "kit_pins":
        assert check_lef_pins(bad, gds, top) == [] and check_lef_obs(bad, gds, top) == []
        problems = check_kit_pins(bad, gds, top, vclass)
        net = template.load().pad_pin[vclass]["net"]
        assert problems and all(f"pin {net} TopMetal2" in p for p in problems), problems
        return
    if d.check == "lef_obs":
        assert check_lef_pins(bad, gds, top) == []
        problems = check_lef_obs(bad, gds, top)
        assert len(problems) == 1 and problems[0].startswith("Metal4: open to a router"), problems
        return
    assert d.check == "lef_pins", d
    problems = check_lef_pins(bad, gds, top)
    expect = {"lef_pin_moved": "not on Metal5 metal", "lef_pin_on_wrong_net": "belongs to net vss"}[d.id]
    assert len(problems) == 1 and "vdd Metal5" in problems[0] and expect in problems[0], problems


def test_lef_cli_errors_are_one_line(built_cell, tmp_path, capsys):
    vclass, top, gds = built_cell
    assert lef_main(["--cell", "no_such_cell", "--gds", str(gds), "--out", str(tmp_path / "x.lef")]) == 2
    err = capsys.readouterr().err.strip()
    assert err.count("\n") == 0 and "no_such_cell" in err
    assert not (tmp_path / "x.lef").exists()


def test_frame(built_cell):
    _, top, gds = built_cell
    assert abutment.frame_problems(gds, top, template.load()) == []


def test_frame_catches_missing_rail(built_cell, tmp_path):
    """A template with a rail the cell lacks is reported (the check is not vacuous)."""
    import dataclasses
    _, top, gds = built_cell
    frame = template.load()
    fake = dataclasses.replace(frame, rails=frame.rails + (template.Rail("vdd", "Metal2", 170.0, 171.0, "full"),))
    problems = abutment.frame_problems(gds, top, fake)
    assert problems and all("Metal2" in p for p in problems)


def test_abutment_row_drc_clean(built_cell, tmp_path, drc_batch):
    _, top, gds = built_cell
    row_top = f"fidrail_abut_{top}"
    row = abutment.build_abutment(gds, top, tmp_path / f"{row_top}.gds")
    placed = abutment.row_layout(row, row_top)
    w = registry.cell(top).generator.WIDTH_SITES[built_cell[0]] * template.load().site_width
    assert [(c, x0, x1, m) for c, x0, x1, m in placed] == [
        ("sg13g2_IOPadIn", 0.0, 80.0, False), (top, 80.0, 80.0 + w, False), (top, 80.0 + w, 80.0 + 2 * w, True),
        ("sg13g2_Filler200", 80.0 + 2 * w, 81.0 + 2 * w, False), (top, 81.0 + 2 * w, 81.0 + 3 * w, False),
        ("sg13g2_IOPadIOVdd", 81.0 + 3 * w, 161.0 + 3 * w, False)]
    # every cell of the row on the frame, and every seam between two cells equal on both sides
    assert abutment.row_problems(row, row_top, template.load()) == []
    # the same row, drawn again by the session's DRC batch (conftest.drc_batch)
    res = drc_batch[f"row:{top}"]
    assert res.markers == 0, res.by_rule

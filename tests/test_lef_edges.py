"""The LEF pin-on-metal gate at its edges (lef_check.check_lef_pins, on the LEF reader): a pin
rectangle exactly on its net's metal passes, 1 nm out fails, on each side; one pin of one net
wrong while all others are right fails and is named; a garbled LEF line is an error.

The cells here are synthetic (tests/frame_probe.py): drawn with klayout.db in pytest's tmp folder
straight from the frame template; each test costs a GDS of a few shapes.
"""
from __future__ import annotations

from pathlib import Path

import pytest

import damaged
from fidrail import kit
from fidrail.frame import template
from fidrail.frame.lef_reader import read_lef
from fidrail.kit import FidrailError
from fidrail.verification import lef_check
from fidrail.verification.lef_check import check_lef_pins

from frame_probe import DBU, FRAME, WIDTH, TOP, lef_check_refuses_missing_input, rail_shapes, write_cell, rail_of

# ---------------------------------------------------------------- LEF pins on metal

def lef_text(shapes: list, top: str = TOP, width: float = WIDTH) -> str:
    """A LEF of the synthetic cell, in the style of the views' writer: one PIN per net, a PORT per
    rail shape."""
    lines = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "", f"MACRO {top}",
             f"    CLASS {FRAME.lef_class} ;", "    ORIGIN 0.000 0.000 ;", f"    FOREIGN {top} 0.000 0.000 ;",
             f"    SIZE {width:.3f} BY {FRAME.height:.3f} ;", f"    SYMMETRY {FRAME.symmetry} ;",
             f"    SITE {FRAME.site_name} ;"]
    for net in sorted({n for r, _, n in shapes if isinstance(r, template.Rail)}):
        lines += [f"  PIN {net}", "    DIRECTION INOUT ;", "    USE POWER ;"]
        for r, (x0, y0, x1, y1), n in shapes:
            if n == net and isinstance(r, template.Rail):     # the rails are the pins; bands are not
                lines += ["    PORT", f"      LAYER {r.layer} ;", f"        RECT {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f} ;",
                          "    END"]
        lines.append(f"  END {net}")
    lines += [f"END {top}", "", "END LIBRARY", ""]
    return "\n".join(lines)


@pytest.fixture
def lef_cell(tmp_path) -> tuple[Path, str]:
    """(GDS, LEF text) of the synthetic cell, the LEF's pins exactly on their nets' metal."""
    return write_cell(tmp_path / "cell.gds", rail_shapes()), lef_text(rail_shapes())


def _write(tmp_path: Path, text: str, name: str = "cell.lef") -> Path:
    p = tmp_path / name
    p.write_text(text)
    return p


def _pin_rect_line(rail: template.Rail) -> str:
    return f"RECT {0.0:.3f} {rail.y0:.3f} {WIDTH:.3f} {rail.y1:.3f} ;"


@pytest.mark.boundary
def test_lef_pins_exactly_on_metal_pass(tmp_path, lef_cell):
    gds, text = lef_cell
    assert check_lef_pins(_write(tmp_path, text), gds, TOP) == []


LEF_SIDES = {"left": (-DBU, 0, 0, 0), "right": (0, 0, DBU, 0), "bottom": (0, -DBU, 0, 0), "top": (0, 0, 0, DBU)}


@pytest.mark.boundary
@pytest.mark.parametrize("side", sorted(LEF_SIDES))
@pytest.mark.parametrize("step", [1, -1], ids=["1nm_out", "1nm_in"])
def test_lef_pin_rect_at_the_metal_edge(tmp_path, lef_cell, side, step):
    """One pin rectangle of one net on one layer grown by 1 nm on one side sticks out of its metal
    and is the one problem; shrunk by 1 nm it still lies on the metal and passes."""
    gds, text = lef_cell
    rail = rail_of("full")
    d = [step * v for v in LEF_SIDES[side]]
    new = (0.0 + d[0], rail.y0 + d[1], WIDTH + d[2], rail.y1 + d[3])
    bad = text.replace(_pin_rect_line(rail), "RECT " + " ".join(f"{v:.3f}" for v in new) + " ;", 1)
    assert bad != text
    problems = check_lef_pins(_write(tmp_path, bad), gds, TOP)
    if step < 0:
        assert problems == []
    else:
        assert len(problems) == 1, problems
        assert problems[0].startswith(f"pin {rail.net} {rail.layer} RECT"), problems
        assert f"not on {rail.layer} metal" in problems[0], problems


@pytest.mark.boundary
@pytest.mark.parametrize("dy", [DBU, -DBU], ids=["up", "down"])
def test_lef_pin_moved_1nm_fails_alone(tmp_path, lef_cell, dy):
    """damaged.move_lef_rect (the LEF damages' own edit) by 1 nm: the vdd Metal5 rectangle, and
    only it, is reported."""
    gds, text = lef_cell
    problems = check_lef_pins(_write(tmp_path, damaged.move_lef_rect(text, "vdd", "Metal5", dy=dy)), gds, TOP)
    assert len(problems) == 1, problems
    assert problems[0].startswith("pin vdd Metal5 RECT") and "not on Metal5 metal" in problems[0], problems


# The pin damages: the synthetic LEF here has no OBS for the OBS damages to remove
# (tests/test_lef_obs.py applies those to a synthetic cell with its OBS).
LEF_DAMAGE = damaged.of(view="lef", check="lef_pins")


@pytest.mark.boundary
@pytest.mark.parametrize("d", LEF_DAMAGE, ids=[d.id for d in LEF_DAMAGE])
def test_lef_damage_on_the_synthetic_cell(tmp_path, lef_cell, d):
    """The LEF entries of the damage list on the synthetic cell's LEF: one pin of one net on one
    layer wrong (off its metal, or on another net's) while all others are right is named."""
    gds, text = lef_cell
    problems = check_lef_pins(_write(tmp_path, damaged.apply_text(d, text)), gds, TOP)
    expect = {"lef_pin_moved": "not on Metal5 metal", "lef_pin_on_wrong_net": "belongs to net vss"}[d.id]
    assert len(problems) == 1 and problems[0].startswith("pin vdd Metal5") and expect in problems[0], problems


@pytest.mark.boundary
def test_lef_pin_off_the_grid(tmp_path, lef_cell):
    """Half a database unit past the metal: rounding it onto the grid would hide it, so an off-grid
    coordinate is a problem of its own."""
    gds, text = lef_cell
    rail = rail_of("full")
    bad = text.replace(_pin_rect_line(rail), f"RECT 0.000 {rail.y0:.3f} {WIDTH + DBU / 2:.4f} {rail.y1:.3f} ;", 1)
    problems = check_lef_pins(_write(tmp_path, bad), gds, TOP)
    assert len(problems) == 1 and "not on the 0.001 um grid" in problems[0], problems


def _line_edit(old: str, new: str):
    def edit(text: str) -> str:
        assert old in text, old
        return text.replace(old, new, 1)
    return edit


_R = rail_of("full")
GARBLED_LEFS = {
    "rect_number_missing": _line_edit(_pin_rect_line(_R), f"RECT 0.000 {_R.y0:.3f} {WIDTH:.3f} ;"),
    "rect_number_extra": _line_edit(_pin_rect_line(_R), f"RECT 0.000 {_R.y0:.3f} {WIDTH:.3f} {_R.y1:.3f} 1.000 ;"),
    "rect_letter_in_number": _line_edit(_pin_rect_line(_R), f"RECT 0.000 7.O00 {WIDTH:.3f} {_R.y1:.3f} ;"),
    "rect_nan": _line_edit(_pin_rect_line(_R), f"RECT 0.000 nan {WIDTH:.3f} {_R.y1:.3f} ;"),
    "rect_semicolon_lost": _line_edit(_pin_rect_line(_R), f"RECT 0.000 {_R.y0:.3f} {WIDTH:.3f} {_R.y1:.3f}"),
    "rect_keyword_misspelt": _line_edit(_pin_rect_line(_R), f"RECTT 0.000 {_R.y0:.3f} {WIDTH:.3f} {_R.y1:.3f} ;"),
    "layer_keyword_misspelt": _line_edit("LAYER Metal3 ;", "LAYR Metal3 ;"),
    "layer_without_name": _line_edit("LAYER Metal3 ;", "LAYER ;"),
    "pin_end_misspelt": _line_edit("  END iovss", "  END iovs"),
    "port_end_lost": lambda t: t.replace("    END\n  END vdd", "  END vdd", 1),
    "size_without_by": _line_edit(f"SIZE {WIDTH:.3f} BY", f"SIZE {WIDTH:.3f}"),
    "polygon_pin_shape": _line_edit(_pin_rect_line(_R),
                                    f"POLYGON 0 {_R.y0} {WIDTH} {_R.y0} {WIDTH} {_R.y1} 0 {_R.y1} ;"),
    "cut_inside_a_pin": lambda t: t[: t.index("PIN vdd") + 60],
    "cut_before_the_macro_end": lambda t: t[: t.index(f"END {TOP}")],
    "stray_statement_at_the_top": lambda t: t.replace("VERSION 5.7 ;", "VERSION 5.7 ;\nRECT 0 0 1 1 ;", 1),
}


@pytest.mark.boundary
@pytest.mark.parametrize("garble", sorted(GARBLED_LEFS))
def test_lef_garbled_line_is_an_error(tmp_path, lef_cell, garble):
    """A LEF with one broken line is an error naming the file, not a macro read with a rectangle,
    a pin or a layer less (which the check would pass)."""
    gds, text = lef_cell
    bad = _write(tmp_path, GARBLED_LEFS[garble](text))
    assert bad.read_text() != text
    with pytest.raises(FidrailError, match=f"LEF {bad}"):
        check_lef_pins(bad, gds, TOP)


@pytest.mark.boundary
def test_lef_check_cli_garbled_line(tmp_path, lef_cell, capsys):
    """On the command line the same LEF cannot be checked: exit 2 (bad input, README.md's exit
    codes), never 0, with one line on stderr that says where."""
    gds, text = lef_cell
    bad = _write(tmp_path, GARBLED_LEFS["rect_number_missing"](text))
    assert lef_check.main(["--lef", str(bad), "--gds", str(gds), "--cell", TOP]) == 2
    err = capsys.readouterr().err.strip()
    assert err.count("\n") == 0 and err.startswith("error:") and f"{bad} line" in err, err


@pytest.mark.boundary
def test_lef_check_missing_inputs(tmp_path, lef_cell):
    gds, text = lef_cell
    lef_check_refuses_missing_input(check_lef_pins, tmp_path, gds, text)
    other = _write(tmp_path, lef_text(rail_shapes(), top="fidrail_other"), "other.lef")
    with pytest.raises(FidrailError, match="has no cell fidrail_other"):
        check_lef_pins(other, gds, "fidrail_other")


@pytest.mark.boundary
def test_lef_reader_reads_the_kit_lef():
    """The reader that refuses garbled lines still reads the kit's sg13g2_io LEF whole."""
    lef = read_lef(kit.io_lef())
    m = lef.macros["sg13g2_IOPadVdd"]
    assert m.size == (FRAME.pad_width, FRAME.height) and m.site == FRAME.site_name
    assert {"vdd", "vss", "iovdd", "iovss"} <= set(m.pins)
    assert all(len(rects) > 0 for rects in m.pins.values())



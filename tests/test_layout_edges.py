"""The layout gates at their edges: just inside passes, one database unit (1 nm) past fails, on each
side; one item wrong while all others are right fails and is named; a missing or garbled input is
an error or a failure, never a pass.

The gates: the frame template and the frame check of a cell (fidrail.frame.template,
abutment.frame_problems), the LEF pin-on-metal check (lef_check.check_lef_pins, on the LEF reader),
the seams of an abutment row (abutment.seam_problems / row_problems), the XOR against kit cells
(views_check.kit_twins) and the pad ring's net and DRC judgements on parsed inputs (padring).

The cells here are synthetic, drawn with klayout.db in pytest's tmp folder straight from the frame
template (its rails on their layers, each labelled with its net, and the prBoundary), so each test
costs a GDS of a few shapes; the rows instance the kit's own pads from $PDK_ROOT read at run time.
"""
from __future__ import annotations

import dataclasses
from pathlib import Path

import klayout.db as db
import pytest

import damaged
from fidrail import kit
from fidrail.cells import registry
from fidrail.frame import template
from fidrail.frame.lef_reader import read_lef
from fidrail.kit import FidrailError
from fidrail.layout import layers
from fidrail.sizing.model import voltage_class
from fidrail.verification import abutment, padring
from fidrail.verification import lef_check
from fidrail.verification.lef_check import check_lef_pins
from fidrail.verification.views_check import XOR_FRACTION, XOR_LAYERS, kit_twins

DBU = 0.001                 # the layout's database unit (um): one step past a limit is 1 nm
FRAME = template.load()
WIDTH = FRAME.pad_width
TOP = "fidrail_edge_probe"  # the synthetic cell's name: ours, never a kit cell's


# ---------------------------------------------------------------- a cell drawn from the template

def rail_shapes(width: float = WIDTH) -> list[list]:
    """[rail, (x0, y0, x1, y1) um, net label] of every rail of the template, exactly as the template
    draws it: a full rail edge to edge, an edge rail as a stub of its width at each edge."""
    out = []
    for r in FRAME.rails:
        if r.span == "full":
            out.append([r, (0.0, r.y0, width, r.y1), r.net])
        else:
            out.append([r, (0.0, r.y0, r.stub, r.y1), r.net])
            out.append([r, (width - r.stub, r.y0, width, r.y1), r.net])
    return out


def write_cell(path: Path, shapes: list, width: float = WIDTH, height: float = FRAME.height,
               top: str = TOP, origin: tuple[float, float] = (0.0, 0.0), boundary: bool = True) -> Path:
    """A GDS of one cell: prBoundary (origin..origin + width x height) and the shapes, each with its
    net's label (pin-text datatype 25) at its centre."""
    ly = db.Layout()
    ly.dbu = DBU
    cell = ly.create_cell(top)
    if boundary:
        x, y = origin
        cell.shapes(ly.layer(*layers.DRAWING["prBoundary"])).insert(db.DBox(x, y, x + width, y + height))
    for r, (x0, y0, x1, y1), net in shapes:
        cell.shapes(ly.layer(*layers.DRAWING[r.layer])).insert(db.DBox(x0, y0, x1, y1))
        for name in net.split(","):
            cell.shapes(ly.layer(*layers.text(r.layer))).insert(
                db.DText(name, db.DTrans((x0 + x1) / 2, (y0 + y1) / 2)))
    ly.write(str(path))
    return path


def rail_of(kind: str) -> template.Rail:
    """The first rail of the template of that kind of span ("full" or "edge")."""
    return next(r for r in FRAME.rails if r.span == kind)


def changed(shapes: list, rail: template.Rail, edit) -> list:
    """The shapes with every shape of `rail` replaced by edit(box, index among the rail's shapes)."""
    out, k = [], 0
    for r, box, net in shapes:
        if r is rail:
            box = edit(box, k)
            k += 1
        out.append([r, box, net])
    assert k, rail
    return out


def what(rail: template.Rail) -> str:
    """How the frame check names a rail."""
    return f"rail {rail.net} {rail.layer} y {rail.y0:.3f}..{rail.y1:.3f}"


# ---------------------------------------------------------------- 1. frame template and frame check

@pytest.mark.boundary
def test_frame_cell_on_the_template_passes(tmp_path):
    assert abutment.frame_problems(write_cell(tmp_path / "ok.gds", rail_shapes()), TOP, FRAME) == []


@pytest.mark.boundary
@pytest.mark.parametrize("width, ok", [(WIDTH, True), (WIDTH + DBU, False), (WIDTH - DBU, False),
                                       (FRAME.site_width, True), (FRAME.site_width - DBU, False),
                                       (0.0, False)])
def test_check_width_at_the_site_pitch(width, ok):
    """A width is a whole number (>= 1) of sites: on a multiple passes, 1 nm either side fails,
    and one site is the narrowest cell."""
    if ok:
        FRAME.check_width(width)
    else:
        with pytest.raises(FidrailError, match="not a multiple of the site pitch"):
            FRAME.check_width(width)


@pytest.mark.boundary
@pytest.mark.parametrize("delta", [DBU, -DBU], ids=["too_wide", "too_narrow"])
def test_frame_width_1nm_off_fails_alone(tmp_path, delta):
    """A cell 1 nm wider or narrower than a whole number of sites, its rails drawn to its width:
    the width, and nothing else, is reported."""
    w = WIDTH + delta
    problems = abutment.frame_problems(write_cell(tmp_path / "w.gds", rail_shapes(w), width=w), TOP, FRAME)
    assert len(problems) == 1 and "not a multiple of the site pitch" in problems[0], problems


@pytest.mark.boundary
@pytest.mark.parametrize("delta", [DBU, -DBU], ids=["too_tall", "too_short"])
def test_frame_height_1nm_off_fails_alone(tmp_path, delta):
    h = FRAME.height + delta
    problems = abutment.frame_problems(write_cell(tmp_path / "h.gds", rail_shapes(), height=h), TOP, FRAME)
    assert len(problems) == 1 and f"height {h:.3f} is not the frame height" in problems[0], problems


@pytest.mark.boundary
@pytest.mark.parametrize("kind", ["full", "edge"])
@pytest.mark.parametrize("end, delta", [("y0", DBU), ("y1", -DBU), ("y0", -DBU), ("y1", DBU)],
                         ids=["short_at_bottom", "short_at_top", "long_at_bottom", "long_at_top"])
def test_frame_one_rail_span_1nm_off(tmp_path, kind, end, delta):
    """One rail of one layer 1 nm short (or 1 nm long) at its bottom or top, every other rail and
    layer right: the frame check names that rail and layer at both edges, and no other."""
    rail = rail_of(kind)

    def edit(box, _):
        x0, y0, x1, y1 = box
        return (x0, y0 + delta, x1, y1) if end == "y0" else (x0, y0, x1, y1 + delta)

    gds = write_cell(tmp_path / "r.gds", changed(rail_shapes(), rail, edit))
    problems = abutment.frame_problems(gds, TOP, FRAME)
    short = (end == "y0") == (delta > 0)
    assert len(problems) == 2, problems
    if short:
        assert all(what(rail) in p and "edge not covered by metal" in p for p in problems), problems
    else:
        assert all(f"{rail.layer} metal at the" in p and "outside the template's rails" in p and what(rail) in p
                   for p in problems), problems
    assert sorted("left edge" in p for p in problems) == [False, True], problems


@pytest.mark.boundary
@pytest.mark.parametrize("kind", ["full", "edge"])
@pytest.mark.parametrize("side", ["left", "right"])
def test_frame_one_rail_1nm_short_of_one_edge(tmp_path, kind, side):
    """One rail of one layer stops 1 nm short of one cell edge (an edge rail: its stub on that side
    1 nm narrow): that edge of that rail is reported, the other edge is not. A check that read one
    edge for both would miss one of the two cases."""
    rail = rail_of(kind)

    def edit(box, k):
        x0, y0, x1, y1 = box
        if kind == "full":
            return (x0 + DBU, y0, x1, y1) if side == "left" else (x0, y0, x1 - DBU, y1)
        if side == "left" and k == 0:
            return (x0, y0, x1 - DBU, y1)
        if side == "right" and k == 1:
            return (x0 + DBU, y0, x1, y1)
        return box

    problems = abutment.frame_problems(write_cell(tmp_path / "s.gds", changed(rail_shapes(), rail, edit)),
                                       TOP, FRAME)
    assert len(problems) == 1, problems
    assert what(rail) in problems[0] and f"{side} edge not covered by metal" in problems[0], problems


@pytest.mark.boundary
def test_frame_rail_split_in_the_middle(tmp_path):
    """A full rail reaching both edges but cut 1 nm wide in its middle is not continuous (the check
    must join the left edge to the right one, not an edge to itself)."""
    rail = rail_of("full")
    shapes = [s for s in rail_shapes() if s[0] is not rail]
    shapes += [[rail, (0.0, rail.y0, WIDTH / 2, rail.y1), rail.net],
               [rail, (WIDTH / 2 + DBU, rail.y0, WIDTH, rail.y1), rail.net]]
    problems = abutment.frame_problems(write_cell(tmp_path / "cut.gds", shapes), TOP, FRAME)
    assert len(problems) == 1 and what(rail) in problems[0] and "not one continuous shape" in problems[0], problems


@pytest.mark.boundary
@pytest.mark.parametrize("label, expect", [("vss", "is on net vss, not iovss"),
                                           ("iovss,vdd", "shorts iovss to vdd")], ids=["wrong_net", "shorted"])
def test_frame_one_rail_on_the_wrong_net(tmp_path, label, expect):
    rail = rail_of("full")
    assert rail.net == "iovss"
    shapes = [[r, box, label if r is rail else net] for r, box, net in rail_shapes()]
    problems = abutment.frame_problems(write_cell(tmp_path / "n.gds", shapes), TOP, FRAME)
    assert len(problems) == 2 and all(what(rail) in p and expect in p for p in problems), problems


@pytest.mark.boundary
def test_frame_check_garbled_layout(tmp_path):
    """No GDS, a GDS without the cell, a cell without a prBoundary, a prBoundary off the origin:
    an error or a problem, never an empty list."""
    with pytest.raises(FidrailError, match="not found"):
        abutment.frame_problems(tmp_path / "missing.gds", TOP, FRAME)
    gds = write_cell(tmp_path / "ok.gds", rail_shapes())
    with pytest.raises(FidrailError, match="has no cell fidrail_other"):
        abutment.frame_problems(gds, "fidrail_other", FRAME)
    junk = tmp_path / "junk.gds"
    junk.write_bytes(gds.read_bytes()[: len(gds.read_bytes()) // 2])
    with pytest.raises(FidrailError, match="cannot read GDS"):
        abutment.frame_problems(junk, TOP, FRAME)
    bare = write_cell(tmp_path / "bare.gds", rail_shapes(), boundary=False)
    assert abutment.frame_problems(bare, TOP, FRAME) == [f"{TOP}: no prBoundary (189/4)"]
    moved = write_cell(tmp_path / "moved.gds", rail_shapes(), origin=(DBU, 0.0))
    assert any("not at the origin" in p for p in abutment.frame_problems(moved, TOP, FRAME))


def _yaml_edit(text: str, old: str, new: str) -> str:
    assert text.count(old) >= 1, old
    return text.replace(old, new, 1)


GARBLED_TEMPLATES = {
    # a broken value
    "rail_y0_not_a_number": lambda t: _yaml_edit(t, "y0: 7.0\n", "y0: 7.O\n"),
    "rail_y1_boolean": lambda t: _yaml_edit(t, "y1: 32.5\n", "y1: yes\n"),
    "span_misspelt": lambda t: _yaml_edit(t, "span: full", "span: fulll"),
    "stub_on_a_full_rail": lambda t: _yaml_edit(t, "span: full\n", "span: full\n  stub: 3.9\n"),
    "edge_rail_without_stub": lambda t: _yaml_edit(t, "  stub: 3.9\n", ""),
    "layer_unknown": lambda t: _yaml_edit(t, "layer: Metal3", "layer: Metal9"),
    "site_width_zero": lambda t: _yaml_edit(t, "  width: 1.0\n", "  width: 0\n"),
    "cell_height_with_unit": lambda t: _yaml_edit(t, "cell_height: 180.0", "cell_height: 180.0 um"),
    "rail_above_the_cell": lambda t: _yaml_edit(t, "y1: 178.0", "y1: 180.001"),
    "pad_pin_box_empty": lambda t: _yaml_edit(t, "x1: 75.0", "x1: 5.0"),
    # a broken structure
    "no_rails": lambda t: t[: t.index("rails:")] + "rails: []\n" + t[t.index("pad_pin:"):],
    "cut_inside_the_rails": lambda t: t[: t.index("layer: Metal5")],
    "cut_inside_a_pad_pin": lambda t: t[: t.index("  x1: 75.0")],
    "cut_before_a_pad_pin_class": lambda t: t[: t.index("  hv:")],
    "cut_mid_line": lambda t: t[: t.index("pad_pin:")] + "pad_pin:\n  lv: {kit_cell: sg13g2_IOPadVdd, net",
    "not_yaml": lambda t: "rails: [\n" + t,
    "empty": lambda t: "",
}


@pytest.mark.boundary
@pytest.mark.parametrize("garble", sorted(GARBLED_TEMPLATES))
def test_frame_template_garbled_is_an_error(tmp_path, garble):
    """A copy of the template with one value or its structure broken does not load (a template
    that loaded with a rail less, or a rail read wrong, would make every frame check check less)."""
    bad = tmp_path / "frame.yaml"
    bad.write_text(GARBLED_TEMPLATES[garble](template.TEMPLATE.read_text()))
    with pytest.raises(FidrailError, match=str(bad)):
        template.load(bad)


@pytest.mark.boundary
def test_frame_template_missing_is_an_error(tmp_path):
    with pytest.raises(FidrailError, match="missing"):
        template.load(tmp_path / "no_such_frame.yaml")


@pytest.mark.boundary
def test_frame_template_copy_loads_equal(tmp_path):
    """The check above refuses the garbled copies, not any copy: the template's own text loads."""
    copy = tmp_path / "frame.yaml"
    copy.write_text(template.TEMPLATE.read_text())
    assert template.load(copy) == FRAME


# ---------------------------------------------------------------- 2. LEF pins on metal

def lef_text(shapes: list, top: str = TOP, width: float = WIDTH) -> str:
    """A LEF of the synthetic cell, in the style of the views' writer: one PIN per net, a PORT per
    rail shape."""
    lines = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "", f"MACRO {top}",
             f"    CLASS {FRAME.lef_class} ;", "    ORIGIN 0.000 0.000 ;", f"    FOREIGN {top} 0.000 0.000 ;",
             f"    SIZE {width:.3f} BY {FRAME.height:.3f} ;", f"    SYMMETRY {FRAME.symmetry} ;",
             f"    SITE {FRAME.site_name} ;"]
    for net in sorted({n for _, _, n in shapes}):
        lines += [f"  PIN {net}", "    DIRECTION INOUT ;", "    USE POWER ;"]
        for r, (x0, y0, x1, y1), n in shapes:
            if n == net:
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


LEF_DAMAGE = damaged.of(view="lef")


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
    lef = _write(tmp_path, text)
    with pytest.raises(FidrailError, match="cannot read LEF"):
        check_lef_pins(tmp_path / "missing.lef", gds, TOP)
    with pytest.raises(FidrailError, match="not found"):
        check_lef_pins(lef, tmp_path / "missing.gds", TOP)
    other = _write(tmp_path, lef_text(rail_shapes(), top="fidrail_other"), "other.lef")
    assert check_lef_pins(other, gds, TOP) == [f"{other}: no MACRO {TOP}"]
    with pytest.raises(FidrailError, match="has no cell fidrail_other"):
        check_lef_pins(other, gds, "fidrail_other")
    not_lef = _write(tmp_path, "just some text ;\n", "text.lef")
    with pytest.raises(FidrailError, match="unknown statement"):
        check_lef_pins(not_lef, gds, TOP)


@pytest.mark.boundary
def test_lef_reader_reads_the_kit_lef():
    """The reader that refuses garbled lines still reads the kit's sg13g2_io LEF whole."""
    lef = read_lef(kit.io_lef())
    m = lef.macros["sg13g2_IOPadVdd"]
    assert m.size == (FRAME.pad_width, FRAME.height) and m.site == FRAME.site_name
    assert {"vdd", "vss", "iovdd", "iovss"} <= set(m.pins)
    assert all(len(rects) > 0 for rects in m.pins.values())


# ---------------------------------------------------------------- 3. seams of an abutment row

def write_row(path: Path, cells: list[tuple[str, list]], gaps: dict | None = None, lifts: dict | None = None,
              top: str = "fidrail_probe_row") -> Path:
    """A row of synthetic cells side by side (each a cell of its own, instanced once), with
    gaps[k] um between cell k and k+1 and cell k raised by lifts[k] um."""
    ly = db.Layout()
    ly.dbu = DBU
    row = ly.create_cell(top)
    x = 0.0
    for k, (name, shapes) in enumerate(cells):
        c = ly.create_cell(name)
        c.shapes(ly.layer(*layers.DRAWING["prBoundary"])).insert(db.DBox(0, 0, WIDTH, FRAME.height))
        for r, box, net in shapes:
            c.shapes(ly.layer(*layers.DRAWING[r.layer])).insert(db.DBox(*box))
        row.insert(db.DCellInstArray(c.cell_index(), db.DTrans(x, (lifts or {}).get(k, 0.0))))
        x += WIDTH + (gaps or {}).get(k, 0.0)
    ly.write(str(path))
    return path


def _short(side: str, layer: str = "Metal4", net: str = "vdd"):
    rail = next(r for r in FRAME.rails if r.layer == layer and r.net == net and r.span == "full")

    def edit(box, _):
        x0, y0, x1, y1 = box
        return (x0 + DBU, y0, x1, y1) if side == "left" else (x0, y0, x1 - DBU, y1)
    return rail, changed(rail_shapes(), rail, edit)


@pytest.mark.boundary
def test_seams_of_a_right_row_pass(tmp_path):
    cells = [("fidrail_probe_a", rail_shapes()), ("fidrail_probe_b", rail_shapes()), ("fidrail_probe_c", rail_shapes())]
    assert abutment.seam_problems(write_row(tmp_path / "row.gds", cells), "fidrail_probe_row", FRAME) == []


@pytest.mark.boundary
@pytest.mark.parametrize("side", ["left", "right"])
def test_seam_middle_cell_1nm_short_of_one_edge(tmp_path, side):
    """A row [a][b][c] whose middle cell's Metal4 vdd rail stops 1 nm short of its left (right)
    edge: the one seam on that side differs, on that layer and rail, and names b's edge as the one
    without metal. Comparing an edge of a cell with itself (b's left edge with b's left edge, or a's
    right edge with a's right edge) finds nothing in one of the two cases."""
    rail, bad = _short(side)
    cells = [("fidrail_probe_a", rail_shapes()), ("fidrail_probe_b", bad), ("fidrail_probe_c", rail_shapes())]
    problems = abutment.seam_problems(write_row(tmp_path / "row.gds", cells), "fidrail_probe_row", FRAME)
    assert len(problems) == 1, problems
    p = problems[0]
    x = WIDTH if side == "left" else 2 * WIDTH
    other = "#1 fidrail_probe_a" if side == "left" else "#3 fidrail_probe_c"
    other_edge = "right" if side == "left" else "left"
    assert f"seam x={x:.3f}, Metal4 y {rail.y0:.3f}..{rail.y1:.3f} ({what(rail)})" in p, p
    assert p.endswith(f"metal at the {other_edge} edge of {other}, none at the {side} edge of #2 fidrail_probe_b"), p


@pytest.mark.boundary
@pytest.mark.parametrize("dy", [DBU, -DBU], ids=["up", "down"])
def test_seam_neighbour_rail_shifted_1nm(tmp_path, dy):
    """The first cell's Metal5 iovdd rail 1 nm up (down): at the one seam it has, two slivers
    differ (1 nm of rail on each side), both named on that layer and rail."""
    rail = next(r for r in FRAME.rails if r.layer == "Metal5" and r.net == "iovdd")
    bad = changed(rail_shapes(), rail, lambda b, _: (b[0], b[1] + dy, b[2], b[3] + dy))
    cells = [("fidrail_probe_a", bad), ("fidrail_probe_b", rail_shapes())]
    problems = abutment.seam_problems(write_row(tmp_path / "row.gds", cells), "fidrail_probe_row", FRAME)
    assert len(problems) == 2 and all("Metal5" in p and what(rail) in p for p in problems), problems
    assert sum("none at the left edge of #2 fidrail_probe_b" in p for p in problems) == 1, problems
    assert sum("none at the right edge of #1 fidrail_probe_a" in p for p in problems) == 1, problems


@pytest.mark.boundary
@pytest.mark.parametrize("gap, lift", [(DBU, 0.0), (-DBU, 0.0), (0.0, DBU)], ids=["gap", "overlap", "raised"])
def test_seam_cells_1nm_apart_do_not_abut(tmp_path, gap, lift):
    cells = [("fidrail_probe_a", rail_shapes()), ("fidrail_probe_b", rail_shapes())]
    row = write_row(tmp_path / "row.gds", cells, gaps={0: gap}, lifts={1: lift})
    problems = abutment.seam_problems(row, "fidrail_probe_row", FRAME)
    assert len(problems) == 1 and "#1 fidrail_probe_a" in problems[0] and "#2 fidrail_probe_b" in problems[0] \
        and "do not abut" in problems[0], problems


@pytest.fixture(scope="module")
def kit_rows(tmp_path_factory) -> dict:
    """Abutment rows (abutment.build_abutment: the kit's pads and the cell, the cell mirrored, a
    kit filler) of the synthetic cell: right, and with one rail of one layer 1 nm off."""
    tmp = tmp_path_factory.mktemp("kit_rows")
    vdd4 = next(r for r in FRAME.rails if r.layer == "Metal4" and r.net == "vdd")
    iovdd5 = next(r for r in FRAME.rails if r.layer == "Metal5" and r.net == "iovdd")
    cases = {"right": rail_shapes(), "left_short": _short("left")[1], "right_short": _short("right")[1],
             "shifted": changed(rail_shapes(), iovdd5, lambda b, _: (b[0], b[1] + DBU, b[2], b[3] + DBU))}
    rows = {}
    for case, shapes in cases.items():
        gds = write_cell(tmp / f"{case}.gds", shapes)
        rows[case] = abutment.build_abutment(gds, TOP, tmp / f"row_{case}.gds")
    rows["rails"] = (vdd4, iovdd5)
    return rows


ROW_TOP = f"fidrail_abut_{TOP}"


@pytest.mark.boundary
def test_kit_row_of_a_cell_on_the_template_passes(kit_rows):
    """The cell drawn from the template abuts the kit's pads and filler: the row's frame and every
    seam pass."""
    assert [c for c, *_ in abutment.row_layout(kit_rows["right"], ROW_TOP)] == [
        "sg13g2_IOPadIn", TOP, TOP, "sg13g2_Filler200", TOP, "sg13g2_IOPadIOVdd"]
    assert abutment.row_problems(kit_rows["right"], ROW_TOP, FRAME) == []


@pytest.mark.boundary
def test_kit_row_cell_short_of_its_right_edge(kit_rows):
    """The cell's Metal4 vdd rail 1 nm short of its right edge: where it meets itself mirrored both
    sides lack the same sliver (no seam difference, but the row's rail is cut there), and where it
    meets the kit's IOPadIOVdd the seam names it."""
    vdd4 = kit_rows["rails"][0]
    seams = abutment.seam_problems(kit_rows["right_short"], ROW_TOP, FRAME)
    assert len(seams) == 1 and what(vdd4) in seams[0] and seams[0].endswith(
        f"metal at the left edge of #6 sg13g2_IOPadIOVdd, none at the right edge of #5 {TOP}"), seams
    assert any(what(vdd4) in p and "not one continuous shape" in p
               for p in abutment.frame_problems(kit_rows["right_short"], ROW_TOP, FRAME))


@pytest.mark.boundary
def test_kit_row_cell_short_of_its_left_edge(kit_rows):
    """Its left edge 1 nm short: the seams after the kit's IOPadIn, before the kit's filler (the
    mirrored copy's right edge is the cell's left edge) and after the filler name it."""
    vdd4 = kit_rows["rails"][0]
    seams = abutment.seam_problems(kit_rows["left_short"], ROW_TOP, FRAME)
    assert len(seams) == 3 and all(what(vdd4) in p for p in seams), seams
    assert [p.split(": metal at the ")[1] for p in seams] == [
        f"right edge of #1 sg13g2_IOPadIn, none at the left edge of #2 {TOP}",
        f"left edge of #4 sg13g2_Filler200, none at the right edge of #3 {TOP} (mirrored)",
        f"right edge of #4 sg13g2_Filler200, none at the left edge of #5 {TOP}"]


@pytest.mark.boundary
def test_kit_row_neighbour_rail_shifted_1nm(kit_rows):
    """The cell's Metal5 iovdd rail 1 nm up: every seam with a kit cell differs by two slivers on that
    rail (the seam of the cell with its mirror image agrees with itself), each naming the cell."""
    iovdd5 = kit_rows["rails"][1]
    seams = abutment.seam_problems(kit_rows["shifted"], ROW_TOP, FRAME)
    assert len(seams) == 8 and all("Metal5" in p and what(iovdd5) in p and TOP in p for p in seams), seams
    assert abutment.row_problems(kit_rows["shifted"], ROW_TOP, FRAME)


@pytest.mark.boundary
def test_row_check_garbled_input(tmp_path):
    """A missing row GDS, a GDS without the row's top, a row without prBoundary, a 'row' of one
    cell; and the row builder given a missing GDS or one without the cell: errors or problems."""
    for call in (abutment.row_layout, lambda g, t: abutment.seam_problems(g, t, FRAME)):
        with pytest.raises(FidrailError, match="not found"):
            call(tmp_path / "missing.gds", "fidrail_probe_row")
    row = write_row(tmp_path / "row.gds", [("fidrail_probe_a", rail_shapes()), ("fidrail_probe_b", rail_shapes())])
    with pytest.raises(FidrailError, match="has no cell fidrail_no_row"):
        abutment.seam_problems(row, "fidrail_no_row", FRAME)
    one = write_row(tmp_path / "one.gds", [("fidrail_probe_a", rail_shapes())])
    assert abutment.seam_problems(one, "fidrail_probe_row", FRAME) == [
        "fidrail_probe_row: 1 cell(s) placed, no seam to check: not a row"]
    ly = db.Layout()
    ly.dbu = DBU
    top = ly.create_cell("fidrail_probe_row")
    for k in range(2):
        c = ly.create_cell(f"fidrail_probe_{k}")
        c.shapes(ly.layer(*layers.DRAWING["Metal3"])).insert(db.DBox(0, 7, WIDTH, 32.5))
        top.insert(db.DCellInstArray(c.cell_index(), db.DTrans(k * WIDTH, 0)))
    ly.write(str(tmp_path / "bare.gds"))
    with pytest.raises(FidrailError, match="prBoundary"):
        abutment.seam_problems(tmp_path / "bare.gds", "fidrail_probe_row", FRAME)
    with pytest.raises(FidrailError, match="not found"):
        abutment.build_abutment(tmp_path / "missing.gds", TOP, tmp_path / "out.gds")
    gds = write_cell(tmp_path / "cell.gds", rail_shapes())
    with pytest.raises(FidrailError, match="has no cell fidrail_other"):
        abutment.build_abutment(gds, "fidrail_other", tmp_path / "out.gds")
    assert not (tmp_path / "out.gds").exists()


# ---------------------------------------------------------------- 4. XOR against kit cells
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
    the size tolerance), and the ring's Metal1 is under the fraction of the union: a twin."""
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
    assert kit_twins(gds, TOP, [io]) == [f"{io.name}:{KIT_IO_CELL}"]


@pytest.mark.boundary
def test_xor_kit_block_in_a_taller_cell_is_found(tmp_path):
    """The kit's clamp block sg13g2_Clamp_N43N43D4R (81.2 x 25.7 um) copied whole into a pad-height
    cell of ours, 180 um tall, above it our own Metal1 plate: the kit block is in our cell
    unchanged, so the gate must name it. It does not yet: the search compares cells within
    SIZE_TOLERANCE of ours (a row of unmet.yaml)."""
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


# ---------------------------------------------------------------- 5. the pad ring's judgements

def _ring_lvs(**change) -> padring.PadringLvs:
    """A PadringLvs as the kit LVS of a right ring gives it: every bond-pad net a top pin once, every
    Fidrail cell once with its class's rail and ground on the ring nets of their names."""
    ours = []
    for cell in padring.OURS:
        klass = voltage_class(registry.cell(cell).vclass)
        ours.append((cell, {p: padring.RAIL_PINS[p] for p in (klass["rail"], klass["ground"])}))
    lvs = padring.PadringLvs(match=True, seconds=0.0, log=Path("lvs.log"), summary="", circuits={},
                             ours_nets=ours, top_pins=sorted({p.bond_net for p in padring.PADS}))
    return dataclasses.replace(lvs, **change)


@pytest.mark.boundary
def test_ring_nets_right_pass():
    assert padring.net_problems(_ring_lvs()) == []


@pytest.mark.boundary
def test_ring_one_net_wrong_fails_alone():
    """One pin of one Fidrail cell on another ring net, all others right: that cell, pin and net."""
    lvs = _ring_lvs()
    cell, pins = lvs.ours_nets[0]
    pin = next(iter(sorted(pins)))
    wrong = next(n for n in padring.RAIL_PINS.values() if n != pins[pin])
    lvs.ours_nets[0] = (cell, {**pins, pin: wrong})
    assert padring.net_problems(lvs) == [f"{cell}: pin {pin} is on net {wrong}, not {padring.RAIL_PINS[pin]}"]


@pytest.mark.boundary
def test_ring_top_nets_short_and_lost():
    """Two bond-pad labels merged by a short, one label lost: each net named."""
    want = sorted({p.bond_net for p in padring.PADS})
    shorted = sorted([n for n in want if n not in ("VDD", "VSS")] + ["VDD,VSS"])
    assert padring.net_problems(_ring_lvs(top_pins=shorted)) == [
        "top: no pin on the bond-pad net VDD", "top: no pin on the bond-pad net VSS",
        "top: pin VDD,VSS is not a bond-pad net of the ring"]
    lost = [n for n in want if n != "in_pad"]
    assert padring.net_problems(_ring_lvs(top_pins=lost)) == ["top: no pin on the bond-pad net in_pad"]


@pytest.mark.boundary
def test_ring_nets_of_an_empty_extraction_fail():
    """An extraction that found no top circuit (no pins, no cells) is a failure on every count."""
    problems = padring.net_problems(_ring_lvs(top_pins=[], ours_nets=[]))
    assert len(problems) == len({p.bond_net for p in padring.PADS}) + len(padring.OURS)
    lvs = _ring_lvs()
    cell, pins = lvs.ours_nets[-1]
    klass = voltage_class(registry.cell(cell).vclass)
    lvs.ours_nets[-1] = (cell, {p: n for p, n in pins.items() if p != klass["ground"]})
    assert padring.net_problems(lvs) == [f"{cell}: its {klass['ground']} pin is on no net of the ring"]


def _finding(rule, owners, severity, space):
    return padring.Finding(rule, frozenset(owners), severity, (0, 0, 1, 1), space)


KIT_PAD = "sg13g2_IOPadIn"


@pytest.mark.boundary
@pytest.mark.parametrize("space, ours, ok", [(True, 1.000, True), (True, 0.999, False), (True, 1.001, True),
                                             (False, 2.000, True), (False, 2.001, False), (False, 1.999, True)],
                         ids=["space_equal", "space_1nm_less", "space_1nm_more",
                              "depth_equal", "depth_1nm_more", "depth_1nm_less"])
def test_ring_drc_against_the_kit_pads_at_the_edge(space, ours, ok):
    """A marker of a Fidrail cell on a rule the kit's pads also break passes up to the kit pads'
    worst value; 1 nm worse (a smaller space, a deeper marker) fails, naming rule and cell."""
    cell = padring.OURS[0]
    kit_value = 1.000 if space else 2.000
    findings = [_finding("Pad.fR", {KIT_PAD}, kit_value, space), _finding("Pad.fR", {cell}, ours, space)]
    problems = padring.drc_problems_of_ours(findings)
    if ok:
        assert problems == []
    else:
        assert len(problems) == 1 and problems[0].startswith("Pad.fR") and cell in problems[0] \
            and "worse than the kit's pads'" in problems[0], problems


@pytest.mark.boundary
def test_ring_drc_rule_the_kit_pads_do_not_break():
    cell = padring.OURS[1]
    findings = [_finding("Pad.fR", {KIT_PAD}, 1.0, True), _finding("Pad.fR", {cell}, 1.0, True),
                _finding("M1.b", {cell}, 0.5, True)]
    problems = padring.drc_problems_of_ours(findings)
    assert len(problems) == 1 and problems[0].startswith("M1.b") and cell in problems[0] \
        and "do not break it" in problems[0], problems


DEF_OK = """VERSION 5.8 ;
DESIGN fidrail_padring ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 1000000 1000000 ) ;
COMPONENTS 2 ;
    - u_in sg13g2_IOPadIn + FIXED ( 320000 820000 ) N ;
    - IO_BOND_u_in bondpad_70x70 + SOURCE DIST + FIXED ( 325000 1000000 ) S ;
END COMPONENTS
END DESIGN
"""


@pytest.mark.boundary
@pytest.mark.parametrize("garble", ["none", "placement_lost", "component_lost", "no_diearea", "missing"])
def test_ring_def_garbled_is_an_error(tmp_path, garble):
    """The placed DEF the ring's GDS is drawn from: read whole, or an error (a component line cut
    off its placement, a component lost against the stated count, no die area, no file)."""
    path = tmp_path / "ring.def"
    text = {"none": DEF_OK,
            "placement_lost": DEF_OK.replace("+ FIXED ( 320000 820000 ) N ", ""),
            "component_lost": DEF_OK.replace("    - u_in sg13g2_IOPadIn + FIXED ( 320000 820000 ) N ;\n", ""),
            "no_diearea": DEF_OK.replace("DIEAREA", "DIE_AREA"),
            "missing": None}[garble]
    if text is not None:
        path.write_text(text)
    if garble == "none":
        units, die, comps = padring.read_def(path)
        assert units == 1000 and die == (0, 0, 1000000, 1000000)
        assert [(c.name, c.master, c.x, c.y, c.orient) for c in comps] == [
            ("u_in", "sg13g2_IOPadIn", 320000, 820000, "N"),
            ("IO_BOND_u_in", "bondpad_70x70", 325000, 1000000, "S")]
    else:
        with pytest.raises(FidrailError, match=str(path)):
            padring.read_def(path)

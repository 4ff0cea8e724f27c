"""The frame gates at their edges: the frame template and the frame check of a cell
(fidrail.frame.template, abutment.frame_problems) and the seams of an abutment row
(abutment.seam_problems / row_problems, rail continuity). Just inside passes, one database unit
(1 nm) past fails, on each side; one rail of one layer, or one cell of a row, wrong while all
others are right fails and is named; a missing or garbled input is an error, never a pass.

The cells here are synthetic (tests/frame_probe.py): drawn with klayout.db in pytest's tmp folder
straight from the frame template; each test costs a GDS of a few shapes.
The kit rows instance the kit's own pads from $PDK_ROOT, read at run time.
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as db
import pytest

from fidrail.frame import template
from fidrail.kit import FidrailError
from fidrail.layout import layers
from fidrail.verification import abutment

from frame_probe import DBU, FRAME, WIDTH, TOP, Piece, rail_shapes, write_cell, rail_of, changed, what

# ---------------------------------------------------------------- frame template and frame check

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
    # the guard bands
    "no_bands": lambda t: t[: t.index("bands:")] + "bands: []\n" + t[t.index("pad_pin:"):],
    "cut_inside_the_bands": lambda t: t[: t.index("  tap: ptap")],
    "band_tap_unknown": lambda t: _yaml_edit(t, "tap: ntap", "tap: ntapp"),
    "band_activ_outside_its_well": lambda t: _yaml_edit(t, "    - 5.38\n", "    - 6.5\n"),
    "band_without_inset": lambda t: _yaml_edit(t, "  inset: 0.0\n", ""),
    "band_without_net": lambda t: _yaml_edit(t, "- net: iovdd\n  tap:", "- tap:"),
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


@pytest.mark.boundary
@pytest.mark.parametrize("past", [0.0, DBU], ids=["at_the_edges", "1nm_past"])
def test_frame_template_rail_at_each_edge_of_the_cell(tmp_path, past):
    """A copy of the template with its lowest rail moved down to start at y = 0 and its highest
    moved up to end at the cell's height: a rail may reach each edge of the cell, so the copy loads
    with those rails as written. 1 nm past either edge (one at a time) is outside the cell: refused."""
    text = template.TEMPLATE.read_text()
    low, high = min(FRAME.rails, key=lambda r: r.y0), max(FRAME.rails, key=lambda r: r.y1)
    assert low.y0 > 0 and high.y1 < FRAME.height, (low, high)
    edits = {"bottom": (f"y0: {low.y0}\n", f"y0: {0.0 - past:.3f}\n"),
             "top": (f"y1: {high.y1}\n", f"y1: {FRAME.height + past:.3f}\n")}
    if past == 0.0:
        copy = tmp_path / "frame.yaml"
        copy.write_text(_yaml_edit(_yaml_edit(text, *edits["bottom"]), *edits["top"]))
        frame = template.load(copy)
        assert min(r.y0 for r in frame.rails) == 0.0 and max(r.y1 for r in frame.rails) == FRAME.height
        assert len(frame.rails) == len(FRAME.rails) and frame.bands == FRAME.bands
        return
    for side, edit in edits.items():
        bad = tmp_path / f"frame_{side}.yaml"
        bad.write_text(_yaml_edit(text, *edit))
        with pytest.raises(FidrailError, match="outside the cell"):
            template.load(bad)


# ---------------------------------------------------------------- guard bands at the cell edges
# One band (the lowest n-tap line, iovdd: Activ, Metal1 and NWell at the edge; the p-tap line of
# iovss: Metal1 and pSD) wrong at one edge while every other band and rail is right.
BAND_CASES = [(0, "Metal1"), (0, "NWell"), (0, "Activ"), (1, "Metal1"), (1, "pSD")]


def _band_edit(shapes: list, band: template.Band, layer: str, side: str, edit) -> list:
    out, hit = [], 0
    for piece, box, net in shapes:
        if isinstance(piece, Piece) and piece.band is band and piece.layer == layer \
                and (box[0] == 0.0) == (side == "left"):
            box, hit = edit(box), hit + 1
        out.append([piece, box, net])
    assert hit == 1, (band, layer, side)
    return out


@pytest.mark.boundary
@pytest.mark.parametrize("side", ["left", "right"])
@pytest.mark.parametrize("index, layer", BAND_CASES, ids=[f"band{i}-{lay}" for i, lay in BAND_CASES])
def test_frame_one_band_1nm_short_of_one_edge(tmp_path, index, layer, side):
    """A band's piece of one layer 1 nm short of one edge: that band, that layer and that edge are
    named, nothing else."""
    band = FRAME.bands[index]
    x = DBU if side == "left" else -DBU
    shapes = _band_edit(rail_shapes(), band, layer, side,
                        lambda b: (b[0] + x, b[1], b[2], b[3]) if side == "left" else (b[0], b[1], b[2] + x, b[3]))
    problems = abutment.frame_problems(write_cell(tmp_path / "b.gds", shapes), TOP, FRAME)
    assert len(problems) == 1, problems
    assert f"guard band {band.net} ({band.tap}" in problems[0] and f"{side} edge, {layer} missing" in problems[0]


@pytest.mark.boundary
@pytest.mark.parametrize("end", ["bottom", "top"])
@pytest.mark.parametrize("delta", [DBU, 0.0], ids=["1nm_short", "exact"])
def test_frame_one_band_span_at_its_end(tmp_path, end, delta):
    """The iovss band's Metal1 at the right edge starting (ending) 1 nm inside its span fails; at its
    span passes."""
    band = FRAME.bands[1]
    edit = (lambda b: (b[0], b[1] + delta, b[2], b[3])) if end == "bottom" else (lambda b: (b[0], b[1], b[2], b[3] - delta))
    shapes = _band_edit(rail_shapes(), band, "Metal1", "right", edit)
    problems = abutment.frame_problems(write_cell(tmp_path / "s.gds", shapes), TOP, FRAME)
    if delta == 0.0:
        assert problems == []
    else:
        assert len(problems) == 1 and "right edge, Metal1 missing" in problems[0], problems


@pytest.mark.boundary
@pytest.mark.parametrize("label, expect", [("vss", "is on net vss, not iovdd"), ("iovdd,vss", "shorts iovdd to vss")])
def test_frame_one_band_on_the_wrong_net(tmp_path, label, expect):
    """The highest iovdd band's Metal1 at the left edge labelled vss (or iovdd and vss: a short):
    named; the other bands' nets pass."""
    band = FRAME.bands[2]
    shapes = [[p, b, label if isinstance(p, Piece) and p.band is band and p.layer == "Metal1" and b[0] == 0.0
               else n] for p, b, n in rail_shapes()]
    problems = abutment.frame_problems(write_cell(tmp_path / "n.gds", shapes), TOP, FRAME)
    assert len(problems) == 1 and expect in problems[0] and "left edge" in problems[0], problems


@pytest.mark.boundary
@pytest.mark.parametrize("x0, ok", [(DBU, True), (0.0, False)], ids=["1nm_inside", "at_the_edge"])
def test_frame_metal1_outside_the_bands(tmp_path, x0, ok):
    """Metal1 between two bands (y 3..4, below the lowest) reaching the left edge fails (it would
    meet a neighbour's Metal1 there); 1 nm in from the edge it passes."""
    extra = [Piece(FRAME.bands[0], "Metal1"), (x0, 3.0, 1.0, 4.0), "vss"]
    problems = abutment.frame_problems(write_cell(tmp_path / "m.gds", rail_shapes() + [extra]), TOP, FRAME)
    if ok:
        assert problems == []
    else:
        assert len(problems) == 1 and "Metal1 at the left edge y 3.000..4.000 is outside" in problems[0], problems


# ---------------------------------------------------------------- seams of an abutment row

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




def test_frame_template_is_the_kit_measured_now():
    """The committed template is what fidrail.frame.measure reads from the kit now: its rails and pad
    pins from the kit's LEF, its guard bands (spans, overhangs, insets, nets) from the kit's GDS."""
    import yaml
    from fidrail import kit
    from fidrail.frame import measure
    assert yaml.safe_load(template.TEMPLATE.read_text()) == measure.measure(kit.io_lef())


def test_band_nets_are_the_kit_pads_and_fillers():
    """The bands' nets as fidrail.frame.bands reads them: the kit's power pads tie the p-tap lines
    to iovss and vss and the upper n-tap lines to iovdd and vdd; the lowest n-tap line, which
    neither power pad ties to a supply, is iovdd by the kit filler's label."""
    assert [(b.tap, b.net) for b in FRAME.bands] == [("ntap", "iovdd"), ("ptap", "iovss"), ("ntap", "iovdd"),
                                                      ("ptap", "vss"), ("ntap", "vdd")]
    assert [b.inset for b in FRAME.bands] == [0.0, 0.25, 0.0, 0.25, 0.0]

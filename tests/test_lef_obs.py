"""The LEF's OBS over the layout (lef_check.check_lef_obs) at its edges, and the OBS the views'
writer puts in every cell's LEF.

The gate: on every routing or cut layer (Metal1..TopMetal2, Via1..TopVia2), every drawn shape of the
GDS, and the area the kit's power pad blocks on the layers it blocks (KIT_BLOCKED), lies under an
OBS rectangle or a pin rectangle of that layer. Edges: the writer's exact OBS passes; an OBS
rectangle 1 nm short of a drawn shape, or of the kit's area, on one layer fails, naming that layer
alone; one layer's OBS removed fails alone; a garbled, missing or unreadable LEF is an error.

The edge cases run on a synthetic cell drawn here from the frame template (its rails as pins, and on
every layer a strap between two rails, one at the cell's right edge and one above the rails), its
LEF written by the views' own writer; the real cells' LEFs are written from the session's freshly
built GDS (conftest.library), never read from library/.
"""
from __future__ import annotations

import shutil
from pathlib import Path

import klayout.db as db
import pytest

import damaged
from fidrail import kit
from fidrail.cells import registry
from fidrail.frame import template
from fidrail.kit import FidrailError
from fidrail.layout import layers
from fidrail.verification import lef_check
from fidrail.verification.lef_check import KIT_BLOCKED, ROUTED, check_lef_obs, check_lef_pins, read_lef_obs
from fidrail.verification.views_check import stale_views
from fidrail.views import lef as lef_view
from fidrail.views.lef import write_lef
from fidrail.views.write import write_views
from frame_probe import lef_check_refuses_missing_input

pytestmark = pytest.mark.boundary

DBU = 0.001                     # the layout's grid (um): one step past an edge is 1 nm
FRAME = template.load()
WIDTH, HEIGHT = FRAME.pad_width, FRAME.height
RAILS_TOP = max(r.y1 for r in FRAME.rails)
TOP = "fidrail_obs_probe"       # the synthetic cell: ours, never a kit cell's
OBS_DAMAGE = damaged.of(view="lef", check="lef_obs")


def _strap_band() -> tuple[float, float]:
    """A band of y between two rails that no rail of any layer crosses: the widest gap below the
    rails' top between the template's rails, 1 um in from either rail."""
    edges = sorted((r.y0, r.y1) for r in FRAME.rails)
    gaps, reach = [], 0.0
    for y0, y1 in edges:
        if y0 > reach:
            gaps.append((reach, y0))
        reach = max(reach, y1)
    lo, hi = max(gaps, key=lambda g: g[1] - g[0])
    assert hi - lo > 3, gaps
    return lo + 1, hi - 1


BAND = _strap_band()
# above the rails, below the cell's top: what the writer must raise the upper layers' OBS to reach
HIGH = (RAILS_TOP + (HEIGHT - RAILS_TOP) / 4, HEIGHT - (HEIGHT - RAILS_TOP) / 4)


def _kind(layer: str) -> str:
    return "via" if layer in layers.VIAS else "metal"


def draw_probe(path: Path) -> Path:
    """The synthetic cell: prBoundary; each rail of the template drawn, marked as pin and labelled
    with its net; on every layer of ROUTED a strap between two rails (x apart per layer), one
    reaching the cell's right edge and one above the rails."""
    ly = db.Layout()
    ly.dbu = DBU
    cell = ly.create_cell(TOP)
    cell.shapes(ly.layer(*layers.DRAWING["prBoundary"])).insert(db.DBox(0, 0, WIDTH, HEIGHT))
    for r in FRAME.rails:
        boxes = ([(0.0, WIDTH)] if r.span == "full" else [(0.0, r.stub), (WIDTH - r.stub, WIDTH)])
        for x0, x1 in boxes:
            box = db.DBox(x0, r.y0, x1, r.y1)
            cell.shapes(ly.layer(*layers.DRAWING[r.layer])).insert(box)
            cell.shapes(ly.layer(*layers.pin(r.layer))).insert(box)
            cell.shapes(ly.layer(*layers.text(r.layer))).insert(db.DText(r.net, db.DTrans(box.center().x, box.center().y)))
    for i, layer in enumerate(ROUTED):
        shapes = cell.shapes(ly.layer(*layers.DRAWING[layer]))
        shapes.insert(db.DBox(2 + 4 * i, BAND[0], 4 + 4 * i, BAND[1]))
        shapes.insert(db.DBox(WIDTH - 3, BAND[0], WIDTH, BAND[1]))
        shapes.insert(db.DBox(2 + 4 * i, HIGH[0], 4 + 4 * i, HIGH[1]))
    ly.write(str(path))
    return path


@pytest.fixture
def probe(tmp_path) -> tuple[Path, str]:
    """(GDS, LEF text) of the synthetic cell, the LEF from the views' writer."""
    gds = draw_probe(tmp_path / "probe.gds")
    return gds, write_lef(gds, TOP, "lv", tmp_path / "probe.lef").read_text()


def _write(tmp_path: Path, text: str, name: str = "edited.lef") -> Path:
    p = tmp_path / name
    p.write_text(text)
    return p


def _obs_line(text: str, layer: str) -> str:
    """The RECT line under `layer` in the OBS (the writer writes one per layer)."""
    lines = text.splitlines()
    start = lines.index("  OBS")
    i = lines.index(f"    LAYER {layer} ;", start)
    assert lines[i + 1].split()[0] == "RECT" and lines[i + 2].split()[0] in ("LAYER", "END"), lines[i:i + 3]
    return lines[i + 1]


def _set_obs(text: str, layer: str, **edge: float) -> str:
    """The OBS rectangle of `layer` with the named edges (x0, y0, x1, y1) set (um)."""
    old = _obs_line(text, layer)
    box = dict(zip(("x0", "y0", "x1", "y1"), (float(v) for v in old.split()[1:5])))
    box.update(edge)
    lines = text.splitlines()
    i = lines.index(f"    LAYER {layer} ;", lines.index("  OBS")) + 1
    lines[i] = "        RECT " + " ".join(f"{box[k]:.3f}" for k in ("x0", "y0", "x1", "y1")) + " ;"
    assert lines[i] != old, (layer, edge)
    return "\n".join(lines) + "\n"


def _obs_of(lef: Path, top: str) -> dict[str, list[tuple[float, float, float, float]]]:
    out: dict[str, list] = {}
    for layer, *box in read_lef_obs(lef)[1][top]:
        out.setdefault(layer, []).append(tuple(box))
    return out


def _one_line_on(problems: list[str], layer: str) -> str:
    assert len(problems) == 1 and problems[0].startswith(f"{layer}: "), problems
    return problems[0]


# ---------------------------------------------------------------- the exact OBS passes

def test_obs_of_the_writer_passes(tmp_path, probe):
    """The writer's OBS on the synthetic cell: one rectangle across the cell on every layer it draws
    on, to the cell's top on the layers the kit's pad blocks so, else to the top of what the cell
    draws (here above the rails); the check passes it, and its pins pass theirs."""
    gds, text = probe
    lef = _write(tmp_path, text)
    assert check_lef_obs(lef, gds, TOP) == []
    assert check_lef_pins(lef, gds, TOP) == []
    obs = _obs_of(lef, TOP)
    assert list(obs) == [la for la in layers.METALS + layers.VIAS if la in ROUTED]
    for layer, boxes in obs.items():
        top = HEIGHT if KIT_BLOCKED.get(layer) == "cell" else HIGH[1]
        assert boxes == [(0.0, 0.0, WIDTH, top)], (layer, boxes)


@pytest.mark.parametrize("layer", ROUTED)
def test_obs_1nm_past_the_cell_passes(tmp_path, probe, layer):
    """An OBS 1 nm wider than the cell covers no less: just inside the gate."""
    gds, text = probe
    assert check_lef_obs(_write(tmp_path, _set_obs(text, layer, x1=WIDTH + DBU)), gds, TOP) == []


# ---------------------------------------------------------------- 1 nm short, one layer alone

@pytest.mark.parametrize("layer", ROUTED)
def test_obs_1nm_short_of_a_drawn_shape_at_the_cell_edge(tmp_path, probe, layer):
    """One layer's OBS ending 1 nm short of the strap that reaches the cell's right edge, every other
    layer whole: that layer alone is named, with the 1 nm sliver of drawn metal or via it leaves."""
    gds, text = probe
    problems = check_lef_obs(_write(tmp_path, _set_obs(text, layer, x1=WIDTH - DBU)), gds, TOP)
    line = _one_line_on(problems, layer)
    h = BAND[1] - BAND[0]
    assert f"drawn {_kind(layer)} {DBU * h:.6g} um2 in 1 piece(s) within x {WIDTH - DBU:.3f}..{WIDTH:.3f}, " \
           f"y {BAND[0]:.3f}..{BAND[1]:.3f}" in line, line


def test_obs_half_a_grid_step_short_fails(tmp_path, probe):
    """An OBS edge half a grid step short of a drawn shape: rounded onto the grid it would reach the
    shape, so the check takes only the grid area the rectangle wholly covers, and names the layer."""
    gds, text = probe
    edited = text.replace(_obs_line(text, "Metal1"), f"        RECT 0.000 0.000 {WIDTH - DBU / 2:.4f} {HEIGHT:.3f} ;", 1)
    assert edited != text
    line = _one_line_on(check_lef_obs(_write(tmp_path, edited), gds, TOP), "Metal1")
    assert f"x {WIDTH - DBU:.3f}..{WIDTH:.3f}" in line, line


ABOVE_THE_RAILS = [la for la in ROUTED if KIT_BLOCKED.get(la) != "cell"]


@pytest.mark.parametrize("layer", ABOVE_THE_RAILS)
@pytest.mark.parametrize("step", [0, 1], ids=["exact", "1nm_short"])
def test_obs_top_at_the_highest_drawn_shape(tmp_path, probe, layer, step):
    """The layers blocked up to the rails' top, their OBS raised to the strap above the rails: at
    the strap's top it passes, 1 nm below it the strap's drawn sliver is open on that layer alone
    (the kit's area, up to the rails' top, still covered)."""
    gds, text = probe
    if step == 0:       # the writer's own OBS ends there
        assert _obs_line(text, layer).split()[1:5] == ["0.000", "0.000", f"{WIDTH:.3f}", f"{HIGH[1]:.3f}"]
        assert check_lef_obs(_write(tmp_path, text), gds, TOP) == []
        return
    problems = check_lef_obs(_write(tmp_path, _set_obs(text, layer, y1=HIGH[1] - DBU)), gds, TOP)
    line = _one_line_on(problems, layer)
    assert f"drawn {_kind(layer)} " in line and f"y {HIGH[1] - DBU:.3f}..{HIGH[1]:.3f}" in line, line
    assert "kit's power pad" not in line, line


KIT_EDGES = [(la, "bottom") for la in KIT_BLOCKED] + [(la, "top") for la, k in KIT_BLOCKED.items() if k == "cell"]


@pytest.mark.parametrize("layer,edge", KIT_EDGES, ids=[f"{la}-{e}" for la, e in KIT_EDGES])
def test_obs_1nm_short_of_the_kit_area(tmp_path, probe, layer, edge):
    """Where nothing is drawn, the OBS must still cover what the kit's power pad blocks: the OBS of
    one such layer 1 nm short of the cell's bottom (or, on a layer blocked to the cell's top, of its
    top) is named alone, the 1 nm across the cell open."""
    gds, text = probe
    edit = {"y0": DBU} if edge == "bottom" else {"y1": HEIGHT - DBU}
    line = _one_line_on(check_lef_obs(_write(tmp_path, _set_obs(text, layer, **edit)), gds, TOP), layer)
    y = (0.0, DBU) if edge == "bottom" else (HEIGHT - DBU, HEIGHT)
    assert f"where the kit's power pad blocks it {DBU * WIDTH:.6g} um2 in 1 piece(s) within x 0.000..{WIDTH:.3f}, " \
           f"y {y[0]:.3f}..{y[1]:.3f}" in line, line
    assert "drawn " not in line, line


# ---------------------------------------------------------------- one layer's OBS removed

@pytest.mark.parametrize("layer", ROUTED)
def test_obs_of_one_layer_removed_fails_alone(tmp_path, probe, layer):
    """damaged.remove_obs_layer (the OBS damage's own edit) on each layer, the others kept: that
    layer alone is named; a layer with no pin shape either is named nowhere in the LEF."""
    gds, text = probe
    line = _one_line_on(check_lef_obs(_write(tmp_path, damaged.remove_obs_layer(text, layer)), gds, TOP), layer)
    pinned = any(r.layer == layer for r in FRAME.rails)
    assert ("open to a router" if pinned else "named nowhere in the LEF") in line, line
    assert f"drawn {_kind(layer)} " in line, line


@pytest.mark.parametrize("d", OBS_DAMAGE, ids=[d.id for d in OBS_DAMAGE])
def test_obs_damage_on_the_synthetic_cell(tmp_path, probe, d):
    """The OBS entries of the damage list on the synthetic cell's LEF: Metal4 alone is named."""
    gds, text = probe
    bad = _write(tmp_path, damaged.apply_text(d, text))
    _one_line_on(check_lef_obs(bad, gds, TOP), "Metal4")
    assert check_lef_pins(bad, gds, TOP) == []


# ---------------------------------------------------------------- input removed or garbled

def _edit(old: str, new: str):
    """`old` replaced by `new` in the OBS and after it (the pins' lines may read the same)."""
    def edit(text: str) -> str:
        at = text.index("  OBS\n")
        assert text[at:].count(old) == 1, old
        return text[:at] + text[at:].replace(old, new)
    return edit


def _m4_rect(change):
    """An edit of the Metal4 OBS rectangle's line alone (the other layers' lines may read the same)."""
    def edit(text: str) -> str:
        lines = text.splitlines()
        i = lines.index("    LAYER Metal4 ;", lines.index("  OBS")) + 1
        lines[i] = change(lines[i])
        return "\n".join(lines) + "\n"
    return edit


GARBLED = {
    "obs_rect_number_missing": _m4_rect(lambda ln: ln.rsplit(" ", 2)[0] + " ;"),
    "obs_rect_letter_in_number": _m4_rect(lambda ln: ln.replace("0.000", "O.000", 1)),
    "obs_rect_nan": _m4_rect(lambda ln: ln.replace("0.000", "nan", 1)),
    "obs_rect_semicolon_lost": _m4_rect(lambda ln: ln[:-2]),
    "obs_layer_without_name": _edit("\n    LAYER Metal4 ;", "\n    LAYER ;"),
    "obs_layer_keyword_misspelt": _edit("\n    LAYER Metal4 ;", "\n    LAYR Metal4 ;"),
    "obs_layer_except_pg_net": _edit("\n    LAYER Metal4 ;", "\n    LAYER Metal4 EXCEPTPGNET ;"),
    "obs_polygon": _m4_rect(lambda ln: f"        POLYGON 0 0 {WIDTH} 0 {WIDTH} 10 0 10 ;"),
    "obs_rect_before_any_layer": _edit("  OBS\n", "  OBS\n        RECT 0 0 1 1 ;\n"),
    "obs_end_lost": _edit(f"  END\nEND {TOP}", f"END {TOP}"),
    "cut_inside_the_obs": lambda t: t[: t.index("\n    LAYER Metal4 ;", t.index("  OBS\n"))],
}


@pytest.mark.parametrize("garble", sorted(GARBLED))
def test_obs_garbled_line_is_an_error(tmp_path, probe, garble):
    """An OBS with one broken line is an error naming the file, never an OBS read with a layer or a
    rectangle less (which the check would judge on less than the file blocks)."""
    gds, text = probe
    bad = _write(tmp_path, GARBLED[garble](text))
    assert bad.read_text() != text
    with pytest.raises(FidrailError, match=f"LEF {bad}"):
        check_lef_obs(bad, gds, TOP)


def test_obs_check_missing_or_unreadable_inputs(tmp_path, probe):
    gds, text = probe
    lef_check_refuses_missing_input(check_lef_obs, tmp_path, gds, text, TOP)
    with pytest.raises(FidrailError, match="no MACRO found"):
        check_lef_obs(_write(tmp_path, "VERSION 5.7 ;\nEND LIBRARY\n", "empty.lef"), gds, TOP)
    (tmp_path / "binary.lef").write_bytes(b"\xff\xfe\x00garbage")
    with pytest.raises(FidrailError, match="not text"):
        check_lef_obs(tmp_path / "binary.lef", gds, TOP)


def test_obs_check_on_the_command_line(tmp_path, probe, capsys):
    """`python3 -m fidrail.verification.lef_check` runs the OBS check beside the pins': 0 on the
    writer's LEF, 1 with the one Metal4 line on stdout when its OBS is gone, 2 with one line on
    stderr when the LEF is garbled."""
    gds, text = probe
    args = ["--gds", str(gds), "--cell", TOP, "--lef"]
    assert lef_check.main(args + [str(_write(tmp_path, text))]) == 0
    capsys.readouterr()
    assert lef_check.main(args + [str(_write(tmp_path, damaged.remove_obs_layer(text, "Metal4"), "m4.lef"))]) == 1
    out = capsys.readouterr().out.strip().splitlines()
    assert len(out) == 1 and out[0].startswith("Metal4: open to a router"), out
    bad = _write(tmp_path, GARBLED["obs_rect_number_missing"](text), "bad.lef")
    assert lef_check.main(args + [str(bad)]) == 2
    err = capsys.readouterr().err.strip()
    assert err.count("\n") == 0 and err.startswith("error:") and f"{bad} line" in err, err


# ---------------------------------------------------------------- the table against the kit

def test_kit_blocked_is_the_kit_power_pads_obs():
    """KIT_BLOCKED (the check's) and the writer's OBS_ALWAYS / OBS_FULL_HEIGHT against the kit's
    LEF: the layers sg13g2_IOPadVdd blocks across its width from 0 to the cell's top or to the top of
    its rails are those the table names so; it blocks TopMetal2 lower (to the top of its own drawn
    TopMetal2), which ours blocks where it draws."""
    lef, obs = read_lef_obs(kit.io_lef())
    pad = FRAME.pad_pin["lv"]["kit_cell"]
    assert lef.macros[pad].size == (FRAME.pad_width, FRAME.height)
    kinds = {}
    for layer, x0, y0, x1, y1 in obs[pad]:
        assert (x0, y0, x1) == (0.0, 0.0, FRAME.pad_width), (layer, x0, y0, x1, y1)
        kinds[layer] = {FRAME.height: "cell", RAILS_TOP: "rails"}.get(y1, y1)
    assert {la: k for la, k in kinds.items() if k in ("cell", "rails")} == KIT_BLOCKED
    assert set(kinds) - set(KIT_BLOCKED) == {"TopMetal2"}
    assert set(lef_view.OBS_ALWAYS) == set(KIT_BLOCKED)
    assert set(lef_view.OBS_FULL_HEIGHT) == {la for la, k in KIT_BLOCKED.items() if k == "cell"}


# ---------------------------------------------------------------- the real cells

def test_real_lef_obs_passes(built_cell, tmp_path):
    """Every cell's LEF, written from the session's built GDS: nothing drawn and nothing the kit's
    pad blocks is open; the OBS is one rectangle across the cell per layer, on every layer the kit's
    pad blocks and every other routing or cut layer the cell draws on."""
    vclass, top, gds = built_cell
    lef = write_lef(gds, top, vclass, tmp_path / f"{top}.lef")
    assert check_lef_obs(lef, gds, top) == []
    ly, cell = lef_view.load_top(gds, top)
    drawn = {la for la in ROUTED if not lef_view.region(ly, cell, layers.DRAWING[la]).is_empty()}
    obs = _obs_of(lef, top)
    assert set(obs) == set(KIT_BLOCKED) | drawn
    width = registry.cell(top).generator.WIDTH_SITES[vclass] * FRAME.site_width
    for layer, boxes in obs.items():
        assert len(boxes) == 1 and boxes[0][:3] == (0.0, 0.0, width), (layer, boxes)
        assert boxes[0][3] == (HEIGHT if KIT_BLOCKED.get(layer) == "cell" else max(RAILS_TOP, boxes[0][3])), layer
        assert boxes[0][3] <= HEIGHT, layer


@pytest.mark.parametrize("d", OBS_DAMAGE, ids=[d.id for d in OBS_DAMAGE])
def test_real_lef_without_its_metal4_obs_fails(built_cell, tmp_path, d):
    """The OBS damage of the list on every cell's LEF: the cell's Metal4 is all rails (pins), so
    what opens is the kit's area between them; Metal4 is named, alone."""
    vclass, top, gds = built_cell
    lef = write_lef(gds, top, vclass, tmp_path / f"{top}.lef")
    bad = _write(tmp_path, damaged.apply_text(d, lef.read_text()), f"{damaged.name(d, top)}.lef")
    line = _one_line_on(check_lef_obs(bad, gds, top), "Metal4")
    assert "where the kit's power pad blocks it" in line, line


def test_views_check_runs_the_obs_check(library, tmp_path):
    """The views gate (views_check.stale_views) checks the LEF's OBS too: fresh views pass; the same
    views with the Metal4 OBS gone fail on the LEF's bytes and on the open Metal4."""
    name = sorted(registry.CELLS)[0]
    fresh = tmp_path / "fresh"
    write_views(name, fresh, library[name])
    assert stale_views(name, fresh, library[name]) == []
    bad = tmp_path / damaged.name(OBS_DAMAGE[0], name)
    shutil.copytree(fresh, bad)
    lef = bad / f"{name}.lef"
    lef.write_text(damaged.apply_text(OBS_DAMAGE[0], lef.read_text()))
    problems = stale_views(name, bad, library[name])
    assert len(problems) == 2 and problems[0].startswith(f"{lef} differs"), problems
    assert problems[1].startswith(f"{lef}: Metal4: open to a router"), problems

"""A synthetic pad cell drawn straight from the frame template (its rails on their layers, each
labelled with its net, and the prBoundary), for the layout gates' edge tests: a GDS of a few
shapes in pytest's tmp folder, one database unit (1 nm) the step past a limit."""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from fidrail.frame import template
from fidrail.layout import layers

DBU = 0.001                 # the layout's database unit (um): one step past a limit is 1 nm
FRAME = template.load()
WIDTH = FRAME.pad_width
TOP = "fidrail_edge_probe"  # the synthetic cell's name: ours, never a kit cell's


# ---------------------------------------------------------------- a cell drawn from the template

@dataclass(frozen=True)
class Piece:
    """One layer of a guard band at one edge (a shape of write_cell, like a rail)."""
    band: template.Band
    layer: str


BAND_STUB = 0.5             # um: how far the synthetic cell's band pieces reach in from each edge


def band_shapes(width: float = WIDTH) -> list[list]:
    """[piece, box, net] of every guard band of the template at both edges: its Metal1 and NWell /
    pSD, and its Activ where the kit runs it to the edge, each at the band's span."""
    out = []
    for band in FRAME.bands:
        for layer in ["Metal1", band.well] + (["Activ"] if band.inset == 0 else []):
            y0, y1 = band.spans[layer]
            piece = Piece(band, layer)
            out.append([piece, (0.0, y0, BAND_STUB, y1), band.net])
            out.append([piece, (width - BAND_STUB, y0, width, y1), band.net])
    return out


def rail_shapes(width: float = WIDTH) -> list[list]:
    """[rail, (x0, y0, x1, y1) um, net label] of every rail of the template, exactly as the template
    draws it: a full rail edge to edge, an edge rail as a stub of its width at each edge; then the
    guard bands' pieces at both edges (band_shapes), so the cell is whole."""
    out = band_shapes(width)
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


def lef_check_refuses_missing_input(check, tmp_path: Path, gds: Path, text: str, top: str = TOP) -> None:
    """A LEF check (check_lef_pins, check_lef_obs) on inputs it cannot read: an error naming what is
    missing, never a pass; a LEF without the cell's MACRO is a finding (the check fails), not a pass."""
    import pytest
    from fidrail.kit import FidrailError
    lef = tmp_path / "probe_ok.lef"
    lef.write_text(text)
    with pytest.raises(FidrailError, match="cannot read LEF"):
        check(tmp_path / "missing.lef", gds, top)
    with pytest.raises(FidrailError, match="not found"):
        check(lef, tmp_path / "missing.gds", top)
    with pytest.raises(FidrailError, match="not a GDSII stream"):
        check(lef, lef, top)
    not_lef = tmp_path / "probe_text.lef"
    not_lef.write_text("just some text ;\n")
    with pytest.raises(FidrailError, match="unknown statement"):
        check(not_lef, gds, top)
    other = tmp_path / "probe_other.lef"
    other.write_text(text.replace(top, "fidrail_other"))
    assert check(other, gds, top) == [f"{other}: no MACRO {top}"]

"""The DRC batch's markers given to their layouts (fidrail.verification.drc.write_batch, check_batch)
at their edges: a marker the deck reports in a cell counts for every layout holding that cell (a
context variant "<cell>$<n>" for its cell's layouts), once each; a marker on the batch's top cell
counts for the layout whose box, grown by 1.0 um on every side, holds its centre: on that grown edge
it does, 1 nm past it it does not and is kept under the key "" (between layouts), never lost. One
marker in one of three layouts counts for that one alone; every marker of the report is counted
somewhere. A layout without its top, a missing layout or an unreadable report is an error.

The layouts are a few Metal1 boxes written with klayout.db into pytest's tmp folder; the kit's DRC
does not run: its run is stood in for by a report written with klayout.rdb (drc.run_drc replaced),
which check_batch reads as it reads the kit's.
"""
from __future__ import annotations

from pathlib import Path

import pytest

from fidrail import kit
from fidrail.verification import drc

pytestmark = pytest.mark.boundary

GROW = 1.0          # um: the margin around a layout's box that still holds its markers (check_batch)
RULE = "M1.b"


def _gds(folder: Path, top: str, subcells: list[str], w: float = 10.0, h: float = 5.0) -> Path:
    """A layout: its top holds a Metal1 box w x h and one instance of each subcell (a 1 um box each)."""
    import klayout.db as db
    ly = db.Layout()
    ly.dbu = 0.001
    cell = ly.create_cell(top)
    m1 = ly.layer(8, 0)
    cell.shapes(m1).insert(db.DBox(0, 0, w, h))
    for i, name in enumerate(subcells):
        sub = ly.create_cell(name)
        sub.shapes(m1).insert(db.DBox(0, 0, 1, 1))
        cell.insert(db.DCellInstArray(sub.cell_index(), db.DTrans(1.0 + 2 * i, 1.0)))
    path = folder / f"{top}.gds"
    ly.write(str(path))
    return path


@pytest.fixture()
def batch(tmp_path) -> drc.Batch:
    """Three layouts: a (subcells shared, a_only), b (shared), c (none), written into one batch."""
    src = tmp_path / "layouts"
    src.mkdir()
    items = {"a": (_gds(src, "a", ["shared", "a_only"]), "a"), "b": (_gds(src, "b", ["shared"]), "b"),
             "c": (_gds(src, "c", []), "c")}
    return drc.write_batch(items, tmp_path / "run")


def _check(batch: drc.Batch, markers: list[tuple[str, object]], monkeypatch) -> dict[str, drc.DrcResult]:
    """check_batch on a report holding `markers`: (cell name, geometry or None) each, rule RULE."""
    import klayout.rdb as rdb
    rep = rdb.ReportDatabase("fidrail batch test")
    rep.top_cell_name = drc.BATCH_TOP
    cat = rep.create_category(RULE)
    cells = {}
    for name, geom in markers:
        if name not in cells:
            cells[name] = rep.create_cell(name)
        item = rep.create_item(cells[name].rdb_id(), cat.rdb_id())
        if geom is not None:
            item.add_value(geom)
    run_dir = batch.gds.parent / "drc"
    run_dir.mkdir(exist_ok=True)
    report = run_dir / "batch.lyrdb"
    rep.save(str(report))

    def run_drc(gds, top, run_dir, cores=1, say=None):
        assert Path(gds) == batch.gds and top == drc.BATCH_TOP
        return drc.DrcResult(top, len(markers), {RULE: len(markers)}, 1.0, report)
    monkeypatch.setattr(drc, "run_drc", run_drc)
    return drc.check_batch(batch, 1, say=lambda msg: None)


def _counts(res: dict[str, drc.DrcResult]) -> dict[str, int]:
    return {k: r.markers for k, r in res.items()}


def _at(x: float, y: float):
    """A marker box of 0.5 um centred on (x, y)."""
    import klayout.db as db
    return db.DBox(x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def test_write_batch_places_the_layouts_apart(batch):
    """The boxes lie BATCH_GAP apart, each layout's cells are its owners, the shared one both's."""
    a, b, c = (batch.boxes[k] for k in "abc")
    assert b.left - a.right == pytest.approx(drc.BATCH_GAP) and c.left - b.right == pytest.approx(drc.BATCH_GAP)
    assert batch.owners["shared"] == {"a", "b"} and batch.owners["a_only"] == {"a"}
    assert {k: batch.owners[v] for k, v in batch.renamed.items()} == {"a": {"a"}, "b": {"b"}, "c": {"c"}}


def test_no_marker_no_count(batch, monkeypatch):
    assert _counts(_check(batch, [], monkeypatch)) == {"a": 0, "b": 0, "c": 0, "": 0}


@pytest.mark.parametrize("cell, holders", [("a_only", {"a"}), ("shared", {"a", "b"}), ("a_only$1", {"a"}),
                                           ("shared$3", {"a", "b"})])
def test_marker_in_a_cell_counts_for_every_layout_holding_it(batch, monkeypatch, cell, holders):
    """A marker in a cell (or in a context variant of it) counts once for each layout holding the
    cell, and for no other."""
    res = _check(batch, [(cell, _at(0.0, 0.0))], monkeypatch)
    assert _counts(res) == {k: int(k in holders) for k in ("a", "b", "c", "")}
    assert all(res[k].by_rule == {RULE: 1} for k in holders)


@pytest.mark.parametrize("key", ["a", "b", "c"])
def test_one_marker_in_one_layout_alone(batch, monkeypatch, key):
    """Of three layouts, one marker in one's own top cell: that layout alone counts it."""
    res = _check(batch, [(batch.renamed[key], _at(0.5, 0.5))], monkeypatch)
    assert _counts(res) == {k: int(k == key) for k in ("a", "b", "c", "")}


def _edge_points(box, side: str, out: float):
    """The point `out` um outside the middle of `side` of `box` (negative: inside)."""
    cx, cy = (box.left + box.right) / 2, (box.bottom + box.top) / 2
    return {"left": (box.left - out, cy), "right": (box.right + out, cy),
            "bottom": (cx, box.bottom - out), "top": (cx, box.top + out)}[side]


@pytest.mark.parametrize("key", ["a", "b", "c"])
@pytest.mark.parametrize("side", ["left", "right", "bottom", "top"])
@pytest.mark.parametrize("out, owned", [(GROW - 0.001, True), (GROW, True), (GROW + 0.001, False)],
                         ids=["inside", "on_the_edge", "1nm_past"])
def test_top_cell_marker_at_the_grown_box_edge(batch, monkeypatch, key, side, out, owned):
    """A marker on the batch's top cell whose centre lies 1.0 um outside a layout's box, on each of its
    four sides, counts for that layout (1 nm nearer too); 1 nm farther it counts for no layout and is
    kept under "" (between layouts)."""
    x, y = _edge_points(batch.boxes[key], side, out)
    res = _check(batch, [(drc.BATCH_TOP, _at(x, y))], monkeypatch)
    want = {k: 0 for k in ("a", "b", "c", "")}
    want[key if owned else ""] = 1
    assert _counts(res) == want


def test_marker_without_geometry_on_the_top_is_kept_between(batch, monkeypatch):
    """A marker on the top cell that carries no geometry cannot be placed: kept under "", not lost."""
    assert _counts(_check(batch, [(drc.BATCH_TOP, None)], monkeypatch)) == {"a": 0, "b": 0, "c": 0, "": 1}


def test_every_marker_is_counted_somewhere(batch, monkeypatch):
    """Markers of every kind at once: each layout's own, a shared cell's (two layouts), and one between
    the layouts: each counted where it belongs, none lost."""
    mid = (batch.boxes["a"].right + batch.boxes["b"].left) / 2
    markers = [(batch.renamed["a"], _at(1, 1)), ("a_only", _at(0, 0)), ("shared", _at(0, 0)),
               (batch.renamed["c"], _at(1, 1)), (drc.BATCH_TOP, _at(mid, 2.5))]
    assert _counts(_check(batch, markers, monkeypatch)) == {"a": 3, "b": 1, "c": 1, "": 1}


def test_layout_without_its_top_is_an_error(tmp_path):
    gds = _gds(tmp_path, "a", [])
    with pytest.raises(kit.FidrailError, match="no cell 'other'") as err:
        drc.write_batch({"a": (gds, "other")}, tmp_path / "run")
    assert "\n" not in str(err.value)


@pytest.mark.parametrize("garble", ["missing", "not_gds"])
def test_layout_removed_or_garbled_is_an_error(tmp_path, garble):
    gds = tmp_path / "a.gds"
    if garble == "not_gds":
        gds.write_bytes(b"\x00\x06\x00\x02" + bytes(range(256)))
    with pytest.raises((kit.FidrailError, RuntimeError, OSError)):
        drc.write_batch({"a": (gds, "a")}, tmp_path / "run")


@pytest.mark.parametrize("garble", ["cut", "empty"])
def test_report_garbled_is_an_error(batch, monkeypatch, garble):
    """The run's report cut short or emptied after the run: check_batch fails, never counts 0."""
    import klayout.rdb as rdb
    run_dir = batch.gds.parent / "drc"
    run_dir.mkdir(exist_ok=True)
    report = run_dir / "batch.lyrdb"
    rep = rdb.ReportDatabase("x")
    cat = rep.create_category(RULE)
    cell = rep.create_cell(batch.renamed["a"])
    rep.create_item(cell.rdb_id(), cat.rdb_id()).add_value(_at(1, 1))
    rep.save(str(report))
    text = report.read_text()
    report.write_text(text[:len(text) // 2] if garble == "cut" else "")
    monkeypatch.setattr(drc, "run_drc", lambda gds, top, run_dir, cores=1, say=None:
                        drc.DrcResult(top, 1, {RULE: 1}, 1.0, report))
    with pytest.raises(RuntimeError):
        drc.check_batch(batch, 1, say=lambda msg: None)


@pytest.mark.parametrize("where", ["no geometry", "at its origin", "in b's box", "in c's box", "between"])
@pytest.mark.parametrize("cell, holders", [("a_only$1", {"a"}), ("shared$2", {"a", "b"})])
def test_marker_in_a_variant_counts_for_its_owners_wherever_it_lies(batch, monkeypatch, cell, holders, where):
    """A marker the deck reports in a context variant "<cell>$<n>" counts for the layouts holding
    <cell> (the name before the "$"), found by the name alone: wherever its geometry lies (none, or
    in the variant's own coordinates at a point inside another layout's box or between the layouts),
    it is never placed by its location, never counted for another layout nor kept between."""
    mid = (batch.boxes["b"].right + batch.boxes["c"].left) / 2
    geom = {"no geometry": None, "at its origin": _at(0.0, 0.0),
            "in b's box": _at(batch.boxes["b"].center().x, batch.boxes["b"].center().y),
            "in c's box": _at(batch.boxes["c"].center().x, batch.boxes["c"].center().y),
            "between": _at(mid, 2.5)}[where]
    assert cell.rsplit("$", 1)[0] in batch.owners and cell not in batch.owners
    res = _check(batch, [(cell, geom)], monkeypatch)
    assert _counts(res) == {k: int(k in holders) for k in ("a", "b", "c", "")}
    assert all(res[k].by_rule == {RULE: 1} for k in holders)

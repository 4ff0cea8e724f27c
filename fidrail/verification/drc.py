"""The kit's KLayout DRC (run_drc.py --no_density); markers are counted in the .lyrdb."""
from __future__ import annotations

import time
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

import klayout.rdb as rdb

from fidrail import kit


@dataclass
class DrcResult:
    top: str
    markers: int
    by_rule: dict[str, int]
    seconds: float
    report: Path
    # the layout's top cell as named in the checked GDS (run_drc_batch renames each layout's top)
    top_in_report: str | None = None

    @property
    def clean(self) -> bool:
        return self.markers == 0


# Hang guard of one kit DRC run: a cell takes 63-89 s on one core (reports/verification.md); the
# test session's one batch run holds every cell, its abutment row, its damaged copies for the DRC
# (tests/damage) and the pad ring. Firing it is an error (kit.run raises), as any run that gives no
# report.
DRC_TIMEOUT = 3000


def run_drc(gds: Path, top: str, run_dir: Path, cores: int = 1) -> DrcResult:
    gds, run_dir = Path(gds).resolve(), Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    for old in run_dir.glob("*.lyrdb"):
        old.unlink()
    t0 = time.time()
    kit.run(kit.drc_cmd(gds, top, run_dir, cores), cwd=run_dir, log=run_dir / "drc.log", timeout=DRC_TIMEOUT)
    seconds = time.time() - t0
    reports = sorted(run_dir.glob("*.lyrdb"))
    if not reports:
        raise kit.FidrailError(f"DRC of {top} wrote no .lyrdb; see {run_dir / 'drc.log'}")
    counts: Counter = Counter()
    for rep in reports:
        db = rdb.ReportDatabase("")
        db.load(str(rep))
        for item in db.each_item():
            counts[db.category_by_id(item.category_id()).name()] += 1
    return DrcResult(top, sum(counts.values()), dict(counts), seconds, reports[0])


# Apart from each other by more than any rule's reach (the pad rules reach ~11 um; latch-up rules
# are not in the --no_density deck), so a layout's markers are its own.
BATCH_GAP = 50.0   # um


def run_drc_batch(items: dict[str, tuple[Path, str]], run_dir: Path, cores: int = 1) -> dict[str, DrcResult]:
    """One kit DRC run over several layouts, each placed on its own in one GDS, its markers told
    apart by where they lie. `items`: key -> (GDS, top cell). The deck's fixed cost (~85 s on 2
    cores: some forty rule tables each reading the layout) is then paid once, not per layout.

    The layouts share their cells by name (a cell of the same name is the same cell: the kit's
    pads, the device cells, a clamp inside its abutment row), so the hierarchical deck checks each
    cell once; only each layout's top cell is its own. The deck reports a marker in the cell where
    it finds it, so a marker counts for every layout holding that cell; a marker on the batch's
    top cell is placed by its location, and one in no layout's box is returned under the key ""."""
    import tempfile

    import klayout.db as db
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    ly = db.Layout()
    ly.dbu = 0.001
    opt = db.LoadLayoutOptions()
    opt.cell_conflict_resolution = db.LoadLayoutOptions.SkipNewCell
    boxes: dict[str, db.DBox] = {}
    owners: dict[str, set[str]] = {}      # cell name -> keys of the layouts holding it
    tops = []
    renamed: dict[str, str] = {}
    with tempfile.TemporaryDirectory(dir=run_dir) as tmp:
        for i, (key, (gds, top)) in enumerate(items.items()):
            src = db.Layout()
            src.read(str(gds))
            if not src.has_cell(top):
                raise kit.FidrailError(f"{gds}: no cell '{top}'")
            name = renamed[key] = f"fidrail_batch{i}_{top}"
            src.rename_cell(src.cell(top).cell_index(), name)
            src.write(str(Path(tmp) / f"{i}.gds"), db.SaveLayoutOptions())
            ly.read(str(Path(tmp) / f"{i}.gds"), opt)
            cell = ly.cell(name)
            for ci in [cell.cell_index(), *cell.called_cells()]:
                owners.setdefault(ly.cell_name(ci), set()).add(key)
            tops.append((key, cell))
    batch = ly.create_cell("fidrail_drc_batch")
    x = 0.0
    for key, cell in tops:
        bb = cell.dbbox()
        t = db.DCplxTrans(1.0, 0, False, x - bb.left, -bb.bottom)
        batch.insert(db.DCellInstArray(cell.cell_index(), t))
        boxes[key] = t * bb
        x += bb.width() + BATCH_GAP
    gds = run_dir / "fidrail_drc_batch.gds"
    ly.write(str(gds))
    whole = run_drc(gds, "fidrail_drc_batch", run_dir / "drc", cores)
    counts: dict[str, Counter] = {k: Counter() for k in [*items, ""]}
    for report in sorted((run_dir / "drc").glob("*.lyrdb")):
        rep = rdb.ReportDatabase("")
        rep.load(str(report))
        for item in rep.each_item():
            rule = rep.category_by_id(item.category_id()).name()
            name = rep.cell_by_id(item.cell_id()).name()
            keys = owners.get(name) or owners.get(name.rsplit("$", 1)[0])   # "$..": a context variant
            if not keys:
                where = _marker_box(item)
                keys = [next((k for k, b in boxes.items()
                              if where is not None and b.enlarged(1.0, 1.0).contains(where.center())), "")]
            for k in keys:
                counts[k][rule] += 1
    return {k: DrcResult(items[k][1] if k else "between layouts", sum(c.values()), dict(c), whole.seconds, whole.report,
                         renamed.get(k))
            for k, c in counts.items()}


def _marker_box(item):
    """The box of a report item's geometry (um), or None if it carries none."""
    import klayout.db as db
    box = db.DBox()
    for v in item.each_value():
        for kind in ("box", "polygon", "edge", "edge_pair", "path"):
            if getattr(v, f"is_{kind}")():
                box += getattr(v, kind)().bbox()
                break
    return None if box.empty() else box

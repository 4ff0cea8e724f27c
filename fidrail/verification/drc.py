"""The kit's KLayout DRC (run_drc.py --no_density); markers are counted in the .lyrdb.

A run is a result only when its exit code, its log and its report agree (read_run): the kit's
run_drc.py exits 0 on a pass and 1 on violations but also on an error; with several workers a rule
table whose klayout run crashed is only logged ("<table> generated an exception") and the reports
of the other tables are merged and judged, so a crashed run can read as passed with 0 markers.
Anything else is a kit.FidrailError naming the log, never a count."""
from __future__ import annotations

import re
import time
from collections import Counter
from dataclasses import dataclass
from pathlib import Path
from typing import NoReturn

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
    log = run_dir / "drc.log"
    proc = kit.run(kit.drc_cmd(gds, top, run_dir, cores), cwd=run_dir, log=log, timeout=DRC_TIMEOUT)
    seconds = time.time() - t0
    markers, by_rule = read_run(run_dir, proc.returncode, proc.stdout, log=log, top=top)
    return DrcResult(top, markers, by_rule, seconds, report_of(run_dir, log, top))


# The kit's final summary (run_drc.py check_drc_results), then its run time, the log's last line.
PASSED = "KLayout DRC Check Passed"
FAILED = "KLayout DRC Check Failed"
RUN_TIME = "Total DRC Run time"
# Lines that say the run went wrong, wherever they stand in the log: a rule table's klayout run
# that failed (its exception is only logged in parallel mode), a Python traceback, klayout's own
# ERROR lines (a deck that raised, a crash signal).
BROKEN = re.compile(r"generated an exception|^Traceback \(most recent call last\)|_RemoteTraceback|^ERROR\b")
# The runner's log lines at level ERROR or CRITICAL; of them only the violations summary is a result.
LOGGED_ERROR = re.compile(r"^.*?\|\s*(ERROR|CRITICAL)\s*\|\s?(.*)$")
SUMMARY_ERROR = re.compile(rf"^=+$|{FAILED}|^Violated rules are\s*:")


def _fail(top: str | None, run_dir: Path, log: Path, why: str) -> NoReturn:
    why = " ".join(why.split())[:300]
    raise kit.FidrailError(f"DRC{f' of {top}' if top else ''} in {run_dir} is not a result: {why}; see {log}")


def report_of(run_dir: Path, log: Path | None = None, top: str | None = None) -> Path:
    """The one .lyrdb a finished run leaves in run_dir (the kit merges its tables' reports into one
    and removes the rest): none or more than one is an error (read_run also refuses an empty or
    unreadable one)."""
    run_dir = Path(run_dir)
    log = Path(log) if log is not None else run_dir / "drc.log"
    reports = sorted(run_dir.glob("*.lyrdb"))
    if not reports:
        elsewhere = sorted(p.relative_to(run_dir) for p in run_dir.glob("*/*.lyrdb"))
        _fail(top, run_dir, log, "no .lyrdb report in the run folder"
              + (f" (one in a subfolder: {elsewhere[0]})" if elsewhere else ""))
    if len(reports) > 1:
        _fail(top, run_dir, log, f"{len(reports)} .lyrdb reports ({', '.join(p.name for p in reports)}), "
              "where the kit leaves one: a rule table's report was not merged")
    return reports[0]


def _load(report: Path, run_dir: Path, log: Path, top: str | None) -> "rdb.ReportDatabase":
    if report.stat().st_size == 0:
        _fail(top, run_dir, log, f"the report {report.name} is empty")
    rep = rdb.ReportDatabase("")
    try:
        rep.load(str(report))
    except RuntimeError as exc:
        _fail(top, run_dir, log, f"the report {report.name} is unreadable ({exc})")
    return rep


def read_run(run_dir: Path, returncode: int, log_text: str, log: Path | None = None,
             top: str | None = None) -> tuple[int, dict[str, int]]:
    """The markers (and markers per rule) of a finished kit DRC run, from its folder, its exit code
    and its log text. The run is a result only if the exit code is 0 or 1, the log holds no error
    but the violations summary, ends with the kit's Passed or Failed summary and run time, and the
    summary, the exit code and the report's marker count agree (Passed, 0, none; Failed, 1, some).
    Otherwise a kit.FidrailError of one line naming the log (default run_dir/drc.log)."""
    run_dir = Path(run_dir)
    log = Path(log) if log is not None else run_dir / "drc.log"
    if returncode not in (0, 1):
        _fail(top, run_dir, log, f"the kit's run_drc.py exited {returncode} (0 is passed, 1 violations)")
    lines = [ln.rstrip() for ln in log_text.splitlines()]
    bad = [ln.strip() for ln in lines if BROKEN.search(ln)
           or ((m := LOGGED_ERROR.match(ln)) and not SUMMARY_ERROR.search(m.group(2).strip()))]
    if bad:
        # the runner's line naming the rule table that failed, if there is one, says the most
        first = next((b for b in bad if "generated an exception" in b), bad[0])
        _fail(top, run_dir, log, f"the log says {first[:200]!r}"
              + (f" (and {len(bad) - 1} more error line(s))" if len(bad) > 1 else ""))
    passed = [i for i, ln in enumerate(lines) if PASSED in ln]
    failed = [i for i, ln in enumerate(lines) if FAILED in ln]
    timed = [i for i, ln in enumerate(lines) if RUN_TIME in ln]
    if not (passed or failed):
        _fail(top, run_dir, log, "the log holds no summary line (the kit's DRC did not finish)")
    if len(passed) + len(failed) > 1:
        _fail(top, run_dir, log, "the log holds more than one summary line")
    summary = (passed or failed)[0]
    if not timed or timed[-1] < summary:
        _fail(top, run_dir, log, f"the log does not end with the kit's '{RUN_TIME}' line")
    if (passed and returncode != 0) or (failed and returncode != 1):
        _fail(top, run_dir, log, f"the kit says {'passed' if passed else 'failed'} but exited {returncode}")
    report = report_of(run_dir, log, top)
    rep = _load(report, run_dir, log, top)
    counts: Counter = Counter()
    for item in rep.each_item():
        counts[rep.category_by_id(item.category_id()).name()] += 1
    markers = sum(counts.values())
    if passed and markers:
        _fail(top, run_dir, log, f"the kit says passed but its report {report.name} holds {markers} marker(s)")
    if failed and not markers:
        _fail(top, run_dir, log, f"the kit says failed but its report {report.name} holds no marker")
    return markers, dict(counts)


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
    rep = rdb.ReportDatabase("")
    rep.load(str(whole.report))       # (run_drc has read the run: its one report is whole)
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

"""The kit's KLayout DRC (run_drc.py --no_density); markers are counted in the .lyrdb.

A run is a result only when its exit code, its log and its report agree (read_run): the kit's
run_drc.py exits 0 on a pass and 1 on violations but also on an error; with several workers a rule
table whose klayout run crashed is only logged ("<table> generated an exception") and the reports
of the other tables are merged and judged, so a crashed run can read as passed with 0 markers.
Anything else is a kit.FidrailError naming the log, never a count. A run in which klayout crashed
is never read: the kit's DRC runs anew, once at most (CRASH, CRASH_RERUNS)."""
from __future__ import annotations

import os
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
    # the layout's top cell as named in the checked GDS (write_batch renames each layout's top)
    top_in_report: str | None = None
    # klayout crashes before the run that was read (CRASH_RERUNS)
    crashes: int = 0

    @property
    def clean(self) -> bool:
        return self.markers == 0


# Hang guard of one kit DRC run: a cell takes 63-89 s on one core (reports/verification.md); the
# test session's longest run, over the pad ring on one thread, took 1057 s beside the other tests
# (CI at 418f1f7, 8 cores). Firing it is an error (kit.run raises), as any run that gives no report.
DRC_TIMEOUT = 3000


# KLayout's own line when a signal stops it (its handler prints the backtrace and exits with the
# signal's number). KLayout 0.30.8 now and then crashes so while leaving the kit's sg13g2_maximal
# deck on a large layout, in the deep shape store's destructor after the deck has written its
# report: in 3 of the 4 test sessions of 2026-12-18 whose one run held all 25 layouts (13 M
# polygons, 8 threads; tests/conftest.py now runs one a cell).
CRASH = re.compile(r"ERROR: Signal number: (\d+)")
# A run in which klayout crashed is never read: the kit's DRC runs anew, this many times at most,
# and a crash in the last run is an error (read_run).
CRASH_RERUNS = 1


def _say(msg: str) -> None:
    print(f"[drc {time.strftime('%H:%M:%S')}] {msg}", flush=True)


def run_drc(gds: Path, top: str, run_dir: Path, cores: int = 1, say=_say, timeout: float = DRC_TIMEOUT) -> DrcResult:
    gds, run_dir = Path(gds).resolve(), Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    log = run_dir / "drc.log"
    # the command and the environment of the first run serve every run (a run may start from a
    # thread while the rest of a process changes its environment)
    cmd, env = kit.drc_cmd(gds, top, run_dir, cores), dict(os.environ)
    for old in run_dir.glob("drc.crash*.log"):
        old.unlink()
    t0 = time.time()
    for crashes in range(CRASH_RERUNS + 1):
        for old in run_dir.glob("*.lyrdb"):
            old.unlink()
        proc = kit.run(cmd, cwd=run_dir, log=log, env=env, timeout=timeout)
        crash = CRASH.search(proc.stdout or "")
        if not crash or crashes == CRASH_RERUNS:
            break
        kept = log.with_name(f"drc.crash{crashes + 1}.log")
        log.replace(kept)
        say(f"kit DRC of {top}: klayout crashed (signal {crash.group(1)}; its log kept as {kept}): "
            f"the run is not read, the kit's DRC runs anew ({crashes + 1} of at most {CRASH_RERUNS})")
    seconds = time.time() - t0
    if crash and crashes:
        _fail(top, run_dir, log, f"klayout crashed (signal {crash.group(1)}) in each of the {crashes + 1} runs "
              f"(the first run's log: {log.with_name('drc.crash1.log')})")
    markers, by_rule = read_run(run_dir, proc.returncode, proc.stdout, log=log, top=top)
    return DrcResult(top, markers, by_rule, seconds, report_of(run_dir, log, top), crashes=crashes)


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
    if crash := CRASH.search(log_text):
        # (the runner's own line then only says that a command exited with the signal's number)
        _fail(top, run_dir, log, f"klayout crashed (signal {crash.group(1)})")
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


@dataclass
class Batch:
    """The layouts of a DRC batch written into one GDS (write_batch), and what tells their markers
    apart."""
    items: dict[str, tuple[Path, str]]
    gds: Path
    boxes: dict          # key -> the layout's box in the batch (klayout.db.DBox, um)
    owners: dict[str, set[str]]      # cell name -> keys of the layouts holding it
    renamed: dict[str, str]          # key -> the layout's top cell as named in the batch


BATCH_TOP = "fidrail_drc_batch"


def write_batch(items: dict[str, tuple[Path, str]], run_dir: Path) -> Batch:
    """One kit DRC run over several layouts (checked by check_batch): each is placed on its own in
    one GDS, written into run_dir, its top renamed to its own name, and its markers are told apart
    by where they lie. `items`: key -> (GDS, top cell). The deck's fixed cost (~85 s on 2 cores:
    some forty rule tables each reading the layout) is then paid once, not per layout.

    The layouts share their cells by name (a cell of the same name is the same cell: the kit's
    pads, a clamp and its subcells inside its abutment row), so the hierarchical deck checks each
    cell once; only each layout's top cell is its own. Our subcells are named after their top
    (fidrail.layout.toolkit, SUBCELL_SEP), a damaged copy's after the copy's (gds_names.rename_top):
    no two different cells meet under one name here. The deck reports a marker in the cell where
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
    owners: dict[str, set[str]] = {}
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
    batch = ly.create_cell(BATCH_TOP)
    x = 0.0
    for key, cell in tops:
        bb = cell.dbbox()
        t = db.DCplxTrans(1.0, 0, False, x - bb.left, -bb.bottom)
        batch.insert(db.DCellInstArray(cell.cell_index(), t))
        boxes[key] = t * bb
        x += bb.width() + BATCH_GAP
    gds = run_dir / f"{BATCH_TOP}.gds"
    ly.write(str(gds))
    return Batch(dict(items), gds, boxes, owners, renamed)


def check_batch(batch: Batch, cores: int = 1, say=_say) -> dict[str, DrcResult]:
    """The kit's DRC of a written batch (in its folder's drc/), its markers given to their layouts."""
    whole = run_drc(batch.gds, BATCH_TOP, batch.gds.parent / "drc", cores, say)
    counts: dict[str, Counter] = {k: Counter() for k in [*batch.items, ""]}
    rep = rdb.ReportDatabase("")
    rep.load(str(whole.report))       # (run_drc has read the run: its one report is whole)
    for item in rep.each_item():
        rule = rep.category_by_id(item.category_id()).name()
        name = rep.cell_by_id(item.cell_id()).name()
        keys = batch.owners.get(name) or batch.owners.get(name.rsplit("$", 1)[0])   # "$..": a context variant
        if not keys:
            where = _marker_box(item)
            keys = [next((k for k, b in batch.boxes.items()
                          if where is not None and b.enlarged(1.0, 1.0).contains(where.center())), "")]
        for k in keys:
            counts[k][rule] += 1
    return {k: DrcResult(batch.items[k][1] if k else "between layouts", sum(c.values()), dict(c), whole.seconds,
                         whole.report, batch.renamed.get(k), whole.crashes)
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

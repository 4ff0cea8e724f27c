"""reports/verification.md: the kit DRC and LVS of every library cell, one row per cell.

Each row carries the commit and the cores of the run that made it, so a run on some cells
(`python3 -m fidrail.flow verify --cells A,B`) replaces their rows only and leaves every other byte
of the report as it was; a run on every registered cell writes the report anew. A report that is not
in the form written here cannot be merged into: `rows()` says so before any kit run starts.
"""
from __future__ import annotations

import re
from pathlib import Path

from fidrail import kit
from fidrail.frame.template import write_atomic

TITLE = "# Verification of the Fidrail cells"
INTRO = ("Kit DRC (run_drc.py --no_density, markers counted in the lyrdb, which must agree with the run's exit "
         "code and its log's summary) and kit LVS (run_lvs.py: the log's verdict, its Outcome row and the .lvsdb's "
         "cross-reference must agree) against the schematic CDL (written apart from the layout), whose port order "
         "must be the LEF's pin order. Each row is made by `python3 -m fidrail.flow verify` at the commit and on "
         "the cores per cell it names; a run on some cells replaces their rows only.")
COLUMNS = ("cell", "size (um)", "DRC markers", "DRC time", "kit LVS", "port order", "LVS time", "commit", "cores")
HEAD = ["| " + " | ".join(COLUMNS) + " |", "|" + "---|" * len(COLUMNS)]
# a row as written by row(): the cell name first, as many cells as COLUMNS
_ROW = re.compile(r"^\| (\S+) \|" + r"[^|\n]*\|" * (len(COLUMNS) - 1) + r"$")


# a commit as `git describe --always --dirty` names it (kit.report_commit)
_COMMIT = re.compile(r"[0-9a-f]{7,40}(-dirty)?|[\w.+/-]+-\d+-g[0-9a-f]{7,40}(-dirty)?")


def row(cell: str, size: tuple[float, float], drc, lvs, commit: str, cores: int) -> str:
    """One cell's row from its DrcResult and LvsResult."""
    w, h = size
    return (f"| {cell} | {w:.0f} x {h:.0f} | {drc.markers} | {drc.seconds:.0f} s | "
            f"{'match' if lvs.kit_match else 'MISMATCH'} | {'as the LEF' if not lvs.ports else lvs.ports} | "
            f"{lvs.seconds:.0f} s | {commit} | {cores} |")


def rows(path: Path, every: bool) -> dict[str, str]:
    """The rows of the report at `path` by cell, to keep beside the rows of a run on some cells.
    `every`: the run covers every registered cell, so nothing is kept (and a report of another form
    is simply replaced). A report of another form, with a partial run, is an error: its rows cannot
    be kept as they are."""
    if every or not path.is_file():
        return {}
    text = path.read_text()
    lines = text.splitlines()
    want = [TITLE, "", INTRO, "", *HEAD]
    if lines[:len(want)] != want:
        raise kit.FidrailError(f"{kit.display_path(path)} is not in the form `python3 -m fidrail.flow verify` "
                               "writes now (its heading or table columns differ): run it on every cell to write "
                               "the report anew; nothing was run")
    out = {}
    for line in lines[len(want):]:
        m = _ROW.match(line)
        if not m:
            raise kit.FidrailError(f"{kit.display_path(path)}: a table row not in the form written here: "
                                   f"{line[:80]!r}; run `python3 -m fidrail.flow verify` on every cell to write "
                                   "the report anew; nothing was run")
        commit = [c.strip() for c in line.strip().strip("|").split("|")][COLUMNS.index("commit")]
        if not _COMMIT.fullmatch(commit):
            # a row that names no commit says nothing of the run that made it: never kept
            raise kit.FidrailError(f"{kit.display_path(path)}: the row of {m.group(1)} names no commit "
                                   f"({commit!r}); run `python3 -m fidrail.flow verify --cells {m.group(1)}` to "
                                   "write it anew; nothing was run")
        out[m.group(1)] = line
    return out


def write(path: Path, kept: dict[str, str], new: dict[str, str], order: list[str]) -> Path:
    """The report with the rows of `new` in place of (or beside) those `kept`: the registry's cells in
    `order` first, then any other kept row in its old order."""
    merged = dict(kept, **new)
    names = [c for c in order if c in merged] + [c for c in kept if c not in order]
    write_atomic(path, "\n".join([TITLE, "", INTRO, "", *HEAD, *(merged[c] for c in names)]) + "\n")
    return path

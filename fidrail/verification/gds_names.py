"""Cell names between GDS files: the clashes a merge of them would fold without a word.

A tool that reads several GDS into one layout (ORFS's GDS merge, KLayout reading two files into one
Layout) takes two cells of the same name for one cell: same content, its shapes doubled; different
content, one of them silently placed where the other was meant. clashes(paths) names every cell
defined in more than one of the files, so a flow can refuse the merge; the test of the library
(tests/test_gds_names.py) runs it over our cells and the kit's and ORFS's GDS they are merged with.

Our cells keep their names apart by construction (fidrail.layout.toolkit: every subcell is named
<top>__<code><n>); rename_top keeps it so for a copy of a cell under another top name.
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from fidrail.kit import FidrailError
from fidrail.layout.toolkit import SUBCELL_SEP
from fidrail.views.lef import GDS_HEADER


def cell_names(path: Path) -> list[str]:
    """The names of the cells `path` defines (a cell it only references, a ghost cell, is defined
    elsewhere and binds to that definition in a merge: no name of its own). A missing file, one
    that is no GDSII stream (KLayout would read a LEF or an OASIS file as well) or that KLayout
    cannot read, and one that defines no cell are errors: a file not read is never "no clash"."""
    path = Path(path)
    if not path.is_file():
        raise FidrailError(f"GDS {path} not found")
    try:
        with path.open("rb") as fh:
            head = fh.read(4)
    except OSError as exc:
        raise FidrailError(f"cannot read GDS {path}: {exc.strerror or exc}") from None
    if head != GDS_HEADER:
        raise FidrailError(f"cannot read GDS {path}: not a GDSII stream (it does not start with a HEADER record)")
    ly = db.Layout()
    try:
        ly.read(str(path))
    except RuntimeError as exc:
        raise FidrailError(f"cannot read GDS {path}: {str(exc).splitlines()[0]}") from None
    names = [c.name for c in ly.each_cell() if not c.is_ghost_cell()]
    if not names:
        raise FidrailError(f"GDS {path} defines no cell: nothing to compare")
    return names


def clashes(paths) -> list[str]:
    """One line per cell name defined in more than one of the GDS `paths`, naming the cell and the
    files, in name order; [] when no name is in two files. Names equal but for case clash too: a
    SPICE netlist extracted from the merge (the kit's LVS, ngspice) reads names without case.
    No file, a file given twice, or a file cell_names cannot read is a FidrailError."""
    paths = [Path(p) for p in paths]
    if not paths:
        raise FidrailError("no GDS given: nothing to compare")
    seen: dict[Path, Path] = {}
    for p in paths:
        key = p.resolve()
        if key in seen:
            raise FidrailError(f"GDS {p} given twice (as {seen[key]}): every cell of it would clash with itself")
        seen[key] = p
    owners: dict[str, list[tuple[str, Path]]] = {}
    for p in paths:
        for name in cell_names(p):
            owners.setdefault(name.lower(), []).append((name, p))
    out = []
    for key in sorted(owners):
        where = owners[key]
        if len(where) > 1:
            spelled = sorted({n for n, _ in where})
            out.append(f"cell {' / '.join(spelled)} in {len(where)} files: {', '.join(str(p) for _, p in where)}")
    return out


def rename_top(ly: db.Layout, old: str, new: str) -> db.Cell:
    """Rename the cell `old` of `ly` to `new`, and each cell under it named <old>__<rest> to
    <new>__<rest>, so that a copy of one of our cells under another name (a damaged copy beside the
    good cell in one DRC run, which reads them into one layout) shares no subcell with it. A name
    already taken in `ly` is an error, never a silent merge."""
    cell = ly.cell(old)
    if cell is None:
        raise FidrailError(f"no cell {old} to rename")
    plan = {cell.cell_index(): new}
    for ci in cell.called_cells():
        name = ly.cell_name(ci)
        if name.startswith(old + SUBCELL_SEP):
            plan[ci] = new + name[len(old):]
    for ci, name in plan.items():
        if ly.has_cell(name) and ly.cell(name).cell_index() not in plan:
            raise FidrailError(f"cannot rename {ly.cell_name(ci)} to {name}: a cell of that name exists")
    for ci, name in plan.items():
        ly.rename_cell(ci, name)
    return cell

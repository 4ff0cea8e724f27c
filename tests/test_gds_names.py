"""Cell names of our GDS against each other and against the GDS they are merged with.

A tool that reads several GDS into one layout (ORFS's GDS merge, KLayout reading two files into one
Layout) folds cells of the same name into one without a word. Every cell of the registry
(conftest.library) is therefore read beside the kit's IO and standard-cell GDS and ORFS's bond pad,
and no cell name may be defined in two of them (fidrail.verification.gds_names.clashes); every
subcell of ours is named after its top (fidrail.layout.toolkit: <top>__<code><n>).

The clash finder's edges are held on small GDS made here: a shared subcell name (same content,
different content, names equal but for case) is a clash each, distinct names none, and a file it
cannot read (missing, not GDSII, cut short, empty) an error, never "no clash". The naming itself is
held on CellBuilder with hand-made device GDS (no Magic run).
"""
from __future__ import annotations

import re
from pathlib import Path

import klayout.db as db
import pytest

from fidrail import kit
from fidrail.cells import registry
from fidrail.devices.magic_gen import Device
from fidrail.layout import toolkit
from fidrail.layout.toolkit import NAME_MAX, SUBCELL_SEP, Box, CellBuilder
from fidrail.verification import gds_names, padring
from fidrail.verification.gds_names import clashes

METAL1 = (8, 0)


# ---------------------------------------------------------------- the library and what it meets

def merged_with(library: dict) -> list[Path]:
    """Our eight GDS and every GDS a pad ring merges them with: the kit's IO cells, the kit's
    standard cells, ORFS's bond pad (the one the ring places, padring.BOND_MASTER)."""
    assert sorted(library) == sorted(registry.CELLS)
    return [*(library[n] for n in sorted(library)), kit.io_gds(), kit.stdcell_gds(),
            padring.platform_file("gds", f"{padring.BOND_MASTER}.gds")]


def test_no_cell_name_in_two_files(library):
    paths = merged_with(library)
    assert len(paths) == len(registry.CELLS) + 3
    assert clashes(paths) == []


def test_every_subcell_is_named_after_its_top(library):
    for name, gds in sorted(library.items()):
        ly = db.Layout()
        ly.read(str(gds))
        assert [c.name for c in ly.top_cells()] == [name], gds
        subs = [c.name for c in ly.each_cell() if c.name != name]
        assert subs, f"{name}: no subcell (the Magic devices are instanced, not flattened)"
        assert all(s.startswith(name + SUBCELL_SEP) for s in subs), (name, subs)
        assert toolkit.name_problems(ly, name) == [], name


def test_rename_top_takes_the_subcells_along(library, tmp_path):
    """A copy under another top name (tests/damaged.py's copies) shares no cell name with the
    cell: the two are read into one layout by the session's DRC run (drc.write_batch)."""
    name = "fidrail_clamp_rc_lv"
    ly = db.Layout()
    ly.read(str(library[name]))
    gds_names.rename_top(ly, name, "fidrail_copy")
    assert toolkit.name_problems(ly, "fidrail_copy") == []
    copy = tmp_path / "fidrail_copy.gds"
    ly.write(str(copy))
    assert clashes([library[name], copy]) == []


# ---------------------------------------------------------------- the clash finder at its edges

def small_gds(path: Path, top: str, subs: dict[str, tuple[int, int, int, int]]) -> Path:
    """A GDS whose top `top` instances one cell per entry of `subs` (name -> a Metal1 box, nm)."""
    ly = db.Layout()
    ly.dbu = 0.001
    t = ly.create_cell(top)
    li = ly.layer(*METAL1)
    for i, (name, box) in enumerate(subs.items()):
        c = ly.create_cell(name)
        c.shapes(li).insert(db.Box(*box))
        t.insert(db.CellInstArray(c.cell_index(), db.Trans(i * 10000, 0)))
    ly.write(str(path))
    return path


@pytest.mark.boundary
@pytest.mark.parametrize("second", [(0, 0, 1000, 1000), (0, 0, 1000, 1001)], ids=["same_content", "other_content"])
def test_shared_subcell_name_is_a_clash(tmp_path, second):
    a = small_gds(tmp_path / "a.gds", "top_a", {"dev": (0, 0, 1000, 1000), "only_a": (0, 0, 500, 500)})
    b = small_gds(tmp_path / "b.gds", "top_b", {"dev": second, "only_b": (0, 0, 500, 500)})
    found = clashes([a, b])
    assert len(found) == 1, found
    assert "cell dev " in found[0] and str(a) in found[0] and str(b) in found[0], found


@pytest.mark.boundary
def test_distinct_names_no_clash(tmp_path):
    a = small_gds(tmp_path / "a.gds", "top_a", {"top_a__dev": (0, 0, 1000, 1000)})
    b = small_gds(tmp_path / "b.gds", "top_b", {"top_b__dev": (0, 0, 1000, 1000)})
    assert clashes([a, b]) == []
    assert clashes([a]) == []


@pytest.mark.boundary
def test_each_clash_alone_and_tops_too(tmp_path):
    """Two names in two files: two lines; a top of the same name in two files clashes as well;
    names equal but for case clash (SPICE reads them without case)."""
    a = small_gds(tmp_path / "a.gds", "top", {"x": (0, 0, 10, 10), "y": (0, 0, 10, 10), "Dev": (0, 0, 10, 10)})
    b = small_gds(tmp_path / "b.gds", "top", {"x": (0, 0, 10, 10), "z": (0, 0, 10, 10)})
    c = small_gds(tmp_path / "c.gds", "top_c", {"dev": (0, 0, 10, 10)})
    found = clashes([a, b, c])
    assert [ln.split(" in ")[0] for ln in found] == ["cell Dev / dev", "cell top", "cell x"], found
    assert str(c) in found[0] and str(b) not in found[0]


@pytest.mark.boundary
@pytest.mark.parametrize("kind", ["missing", "lef_text", "random_bytes", "cut_short", "no_cell", "empty_file"])
def test_file_not_read_is_an_error(tmp_path, kind):
    good = small_gds(tmp_path / "good.gds", "top_a", {"top_a__dev": (0, 0, 1000, 1000)})
    bad = tmp_path / "bad.gds"
    if kind == "lef_text":
        # KLayout would read a LEF as a layout of its macros: it is no GDSII stream all the same
        bad.write_text("VERSION 5.8 ;\nMACRO top_b\n  SIZE 1 BY 1 ;\nEND top_b\nEND LIBRARY\n")
    elif kind == "random_bytes":
        bad.write_bytes(bytes(range(256)) * 4)
    elif kind == "cut_short":
        whole = small_gds(tmp_path / "whole.gds", "top_b", {"dev": (0, 0, 1000, 1000)}).read_bytes()
        bad.write_bytes(whole[: len(whole) // 2])
    elif kind == "no_cell":
        db.Layout().write(str(bad))
    elif kind == "empty_file":
        bad.write_bytes(b"")
    with pytest.raises(kit.FidrailError, match=re.escape(str(bad))):
        clashes([good, bad])


@pytest.mark.boundary
def test_nothing_or_one_file_twice_is_an_error(tmp_path):
    a = small_gds(tmp_path / "a.gds", "top_a", {"top_a__dev": (0, 0, 1000, 1000)})
    with pytest.raises(kit.FidrailError, match="no GDS given"):
        clashes([])
    with pytest.raises(kit.FidrailError, match="given twice"):
        clashes([a, tmp_path / "." / "a.gds"])


# ---------------------------------------------------------------- CellBuilder's names

def device_gds(tmp_path: Path, dev: Device, child: bool = False) -> Path:
    """A stand-in for Magic's GDS of `dev`: its cell (named as magic_gen names it) with one box,
    and with child=True a subcell of its own."""
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(dev.name)
    top.shapes(ly.layer(*METAL1)).insert(db.Box(0, 0, 1000, 2000))
    if child:
        c = ly.create_cell("inner")
        c.shapes(ly.layer(*METAL1)).insert(db.Box(0, 0, 100, 100))
        top.insert(db.CellInstArray(c.cell_index(), db.Trans(0, 0)))
    path = tmp_path / f"{dev.name}.gds"
    ly.write(str(path))
    return path


def test_builder_names_device_cells_after_the_top(tmp_path):
    """The same device in two cells: two cells of two names, so the two GDS merge without a clash
    (the rppd of rc_lv and rc_hv was one cell name in both)."""
    r = Device.make("rppd", w=0.5, l=2.0)
    n = Device.make("sg13_lv_nmos", w=1.0, l=0.13, nf=1)
    gds = {r: device_gds(tmp_path, r), n: device_gds(tmp_path, n, child=True)}
    out = []
    for top in ("fidrail_t_a", "fidrail_t_b"):
        b = CellBuilder(top)
        b.place(r, gds[r], 0, 0)
        b.place(r, gds[r], 5, 0)            # the same device again: the same cell
        b.place(n, gds[n], 10, 0)
        out.append(b.write(tmp_path / top / f"{top}.gds"))
        ly = db.Layout()
        ly.read(str(out[-1]))
        assert sorted(c.name for c in ly.each_cell()) == sorted(
            [top, f"{top}__rppd1", f"{top}__lvn1", f"{top}__c1"])
        assert len(list(ly.cell(top).each_inst())) == 3
    assert clashes(out) == []


def test_builder_refuses_a_cell_not_named_after_its_top(tmp_path):
    b = CellBuilder("fidrail_t")
    stray = b.layout.create_cell("rppd_44622c4c")
    stray.shapes(b.li("Metal1")).insert(db.Box(0, 0, 100, 100))
    b.cell.insert(db.CellInstArray(stray.cell_index(), db.Trans()))
    out = tmp_path / "fidrail_t.gds"
    with pytest.raises(kit.FidrailError, match="rppd_44622c4c.*not named fidrail_t__"):
        b.write(out)
    assert not out.exists() and not list(tmp_path.iterdir())


@pytest.mark.boundary
def test_builder_name_length_at_its_edge(tmp_path):
    """A top whose subcell name <top>__rppd1 is NAME_MAX characters long is written; a top one
    character longer is refused, and nothing is written."""
    r = Device.make("rppd", w=0.5, l=2.0)
    gds = device_gds(tmp_path, r)
    fits = "f" * (NAME_MAX - len("__rppd1"))
    b = CellBuilder(fits)
    b.place(r, gds, 0, 0)
    b.rect("Metal1", Box(0, 0, 1, 1))
    assert len(f"{fits}__rppd1") == NAME_MAX
    b.write(tmp_path / "fits.gds")
    b = CellBuilder(fits + "f")
    b.place(r, gds, 0, 0)
    with pytest.raises(kit.FidrailError, match=f"at most {NAME_MAX} characters"):
        b.write(tmp_path / "too_long.gds")
    assert not (tmp_path / "too_long.gds").exists()


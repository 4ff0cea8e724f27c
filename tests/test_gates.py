"""Library gates: committed views equal regenerated ones (and a changed Liberty value is
caught), and no Fidrail cell is equal to a kit cell."""
from __future__ import annotations

import shutil

import pytest

import damaged
from fidrail import kit
from fidrail.cells import registry
from fidrail.verification.views_check import kit_twins, stale_views

CELLS = list(registry.CELLS)
LIBRARY = kit.REPO / "library"
LIBERTY_DAMAGE = damaged.of(view="liberty")


@pytest.mark.parametrize("name", CELLS)
def test_committed_views_equal_regenerated(library, name):
    assert stale_views(name, LIBRARY / name, library[name]) == []


@pytest.mark.parametrize("d", LIBERTY_DAMAGE, ids=[d.id for d in LIBERTY_DAMAGE])
@pytest.mark.parametrize("name", CELLS)
def test_damaged_liberty_is_caught(library, name, d, tmp_path):
    """The Liberty entries of the damage list, on a copy of the cell's committed views (the
    damaged file keeps its view name, as stale_views compares by name; the folder says damaged)."""
    folder = tmp_path / damaged.name(d, name)
    folder.mkdir()
    for f in (LIBRARY / name).iterdir():
        if f.is_file():         # the views; plots/ holds the datasheet's figures
            shutil.copy(f, folder / f.name)
    lib = folder / f"{name}.lib"
    lib.write_text(damaged.apply_text(d, lib.read_text()))
    problems = stale_views(name, folder, library[name])
    assert [p for p in problems if p.startswith(str(lib))] and len(problems) == 1, problems


@pytest.mark.parametrize("name", CELLS)
def test_no_cell_is_a_kit_cell(library, name):
    assert kit_twins(library[name], name, [kit.io_gds(), kit.stdcell_gds()]) == []


def test_xor_finds_a_twin(tmp_path):
    """The XOR gate can fail: a kit cell instanced under our name is found as a twin."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(kit.io_gds()))
    src = ly.cell("sg13g2_IOPadVdd")
    out = db.Layout()
    out.dbu = ly.dbu
    top = out.create_cell("fidrail_fake")
    top.copy_tree(src)
    path = tmp_path / "fake.gds"
    out.write(str(path))
    assert "sg13g2_io.gds:sg13g2_IOPadVdd" in kit_twins(path, "fidrail_fake", [kit.io_gds()])

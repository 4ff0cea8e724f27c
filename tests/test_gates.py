"""Library gates: committed views equal regenerated ones (and a changed Liberty value is
caught), and no Fidrail cell is equal to a kit cell."""
from __future__ import annotations

import re
import shutil

import pytest

from fidrail import kit
from fidrail.cells import registry
from fidrail.verification.views_check import kit_twins, stale_views

CELLS = list(registry.CELLS)
LIBRARY = kit.REPO / "library"


@pytest.fixture(scope="module")
def cells(tmp_path_factory):
    out = tmp_path_factory.mktemp("cells")
    return {n: registry.cell(n).build(out_dir=out / n) for n in CELLS}


@pytest.mark.parametrize("name", CELLS)
def test_committed_views_equal_regenerated(cells, name):
    assert stale_views(name, LIBRARY / name, cells[name]) == []


@pytest.mark.parametrize("name", CELLS)
def test_changed_liberty_value_is_caught(cells, name, tmp_path):
    for f in (LIBRARY / name).iterdir():
        if f.is_file():         # the views; plots/ holds the datasheet's figures
            shutil.copy(f, tmp_path / f.name)
    lib = tmp_path / f"{name}.lib"
    text = lib.read_text()
    # Halve the leakage where the view has one, else the area: either must be caught.
    key = "cell_leakage_power" if "cell_leakage_power :" in text else "area"
    new = re.sub(rf"({key} : )([0-9.]+)", lambda m: f"{m.group(1)}{float(m.group(2)) / 2:.4f}", text, count=1)
    assert new != text
    lib.write_text(new)
    problems = stale_views(name, tmp_path, cells[name])
    assert any(p.startswith(str(lib)) for p in problems), problems


@pytest.mark.parametrize("name", CELLS)
def test_no_cell_is_a_kit_cell(cells, name):
    assert kit_twins(cells[name], name, [kit.io_gds(), kit.stdcell_gds()]) == []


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

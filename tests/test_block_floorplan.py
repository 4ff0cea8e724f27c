"""The Fidrail block through ORFS's floorplan and power grid (fidrail/verification/block/: ORFS's gcd
in the kit's pad ring, synth and floorplan by ORFS's own make), and the pin-landing check on it:

* the fidrail variant with the committed LEF and Liberty and the session's GDS: the power grid
  lands on the Fidrail cells' pins only;
* the same with the damage list's lef_tm2_ports_removed applied to a copy of both cells' LEF (the
  lv cell's core-side TopMetal2 vdd strips no pins, as the LEF was before they were): the grid
  straps VDD onto rc_lv's strips with its own TopVia2 array, and the check names it;
* the kit variant, the check run on the kit's pads (power and signal): the grid lands on their
  pins only, as on ours.

The route, the final GDS and the DRC of both blocks run in `make block` (reports/block.md)."""
from __future__ import annotations

import shutil
from concurrent.futures import ThreadPoolExecutor

import pytest

import damaged
from fidrail import kit
from fidrail.verification import block_orfs as orfs
from fidrail.verification import pin_landing

LV, HV = orfs.OUR_CELLS
KIT_PADS = ("sg13g2_IOPadVdd", "sg13g2_IOPadIOVdd", "sg13g2_IOPadVss", "sg13g2_IOPadIOVss",
            "sg13g2_IOPadIn", "sg13g2_IOPadOut4mA")
NO_TM2_PORTS = next(d for d in damaged.of(view="lef") if d.id == "lef_tm2_ports_removed")


def _floorplan(variant: str, work, library, cells, cores: int):
    run = orfs.start(variant, work)
    for target in ("synth", "floorplan"):
        result = orfs.run_target(run, target, cores, library, cells, say=lambda m: print(f"[block] {m}"))
    return result


@pytest.fixture(scope="module")
def floorplans(library, tmp_path_factory):
    """2_floorplan.odb of the three runs (fidrail, damaged, kit), side by side on the cores."""
    root = tmp_path_factory.mktemp("block")
    cells = root / "cells"
    for c in orfs.OUR_CELLS:
        (cells / c).mkdir(parents=True)
        shutil.copyfile(library[c], cells / c / f"{c}.gds")
    good = kit.REPO / "library"
    bad = root / "library_no_tm2_ports"
    for c in orfs.OUR_CELLS:
        shutil.copytree(good / c, bad / c)
        lef = bad / c / f"{c}.lef"
        lef.write_text(damaged.apply_text(NO_TM2_PORTS, lef.read_text()))
    runs = {"fidrail": ("fidrail", good), "damaged": ("fidrail", bad), "kit": ("kit", good)}
    cores = max(1, kit.cores() // len(runs))
    with ThreadPoolExecutor(max_workers=len(runs)) as pool:
        jobs = {k: pool.submit(_floorplan, v, root / k, lib, cells, cores) for k, (v, lib) in runs.items()}
        odb = {k: j.result() for k, j in jobs.items()}
    return root, cells, odb


def test_grid_lands_on_the_fidrail_cells_pins_only(floorplans):
    root, cells, odb = floorplans
    gds = {c: cells / c / f"{c}.gds" for c in orfs.OUR_CELLS}
    assert pin_landing.check(odb["fidrail"], root / "check_fidrail", gds) == []


def test_lef_without_the_tm2_ports_fails(floorplans):
    """The cause the block's DRC showed (TV2.a, TV2.b at the lv clamp): ORFS's own strap and TopVia2
    array on rc_lv's vdd strips; the hv cell's iovdd strips meet no grid net (the core's grid is
    VDD and VSS), so the lv cell alone is named."""
    root, cells, odb = floorplans
    gds = {c: cells / c / f"{c}.gds" for c in orfs.OUR_CELLS}
    found = pin_landing.check(odb["damaged"], root / "check_damaged", gds)
    assert found and all(f.startswith(f"fidrail_clamp_vdd ({LV}): VDD ") for f in found), found
    assert any("TopVia2 cuts" in f for f in found) and any("wire on TopMetal2" in f for f in found), found


def test_grid_lands_on_the_kit_pads_pins_only(floorplans):
    root, cells, odb = floorplans
    io = kit.io_gds()
    assert pin_landing.check(odb["kit"], root / "check_kit", {p: io for p in KIT_PADS}) == []

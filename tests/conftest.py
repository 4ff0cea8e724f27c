"""Shared fixtures: the pad cells built once per session in pytest's tmp folder (never in the repo),
the pad-ring test chip placed once, and the one kit DRC run that every DRC test of the session reads.
The expected failures: the tests that unmet.yaml names, marked strict-xfail here and nowhere else.

Other test modules may add fixtures here; keep each one independent.
"""
from __future__ import annotations

import pytest

from concurrent.futures import ThreadPoolExecutor

import damaged
from fidrail import kit, unmet
from fidrail.cells import registry
from fidrail.verification import abutment, padring
from fidrail.verification.drc import run_drc_batch
from fidrail.verification.lvs import run_lvs


def pytest_collection_modifyitems(config, items):
    """Each test that a row of unmet.yaml names is a strict xfail: it must fail, and the day it
    passes (XPASS) the run fails until the row goes. tests/test_unmet.py checks that every row
    names a test that exists or a command."""
    try:
        rows = {r.test_id: r for r in unmet.load() if r.test_id}
    except kit.FidrailError as exc:
        raise pytest.UsageError(str(exc)) from None
    for item in items:
        row = rows.get(item.nodeid)
        if row:
            item.add_marker(pytest.mark.xfail(strict=True, reason=f"unmet.yaml {row.id}: {row.what}"))


@pytest.fixture(scope="session")
def library(tmp_path_factory) -> dict:
    """name -> GDS of every cell of the registry, built once for the session."""
    return {name: registry.cell(name).build(out_dir=tmp_path_factory.mktemp(name))
            for name in sorted(registry.CELLS)}


@pytest.fixture(scope="session", params=sorted(registry.CELLS))
def built_cell(request, library):
    """(vclass, top name, GDS path) of every cell of the registry."""
    spec = registry.cell(request.param)
    return spec.vclass, spec.name, library[spec.name]


@pytest.fixture(scope="session")
def padring_chip(library, tmp_path_factory) -> padring.PadringResult:
    """The pad-ring test chip with every library cell (fidrail.verification.padring), placed by
    OpenROAD and written to GDS and CDL; its DRC is in drc_batch, its LVS in tests/test_padring.py."""
    out = tmp_path_factory.mktemp("padring")
    return padring.run(out, drc=False, lvs=False, say=lambda msg: print(f"[padring] {msg}"),
                       our_gds={c: library[c] for c in padring.OURS})


@pytest.fixture(scope="session")
def lvs_good(library, tmp_path_factory) -> dict:
    """name -> the LVS step (kit LVS and port order against the committed LEF) of every cell,
    kit.cores() at a time (one LVS is one thread); its extracted netlist serves the CDL damages."""
    tmp = tmp_path_factory.mktemp("lvs_good")

    def one(name):
        spec = registry.cell(name)
        return name, run_lvs(library[name], spec.cdl, name, tmp / name, lef=spec.lef)
    with ThreadPoolExecutor(max_workers=kit.cores()) as pool:
        return dict(pool.map(one, sorted(library)))


@pytest.fixture(scope="session")
def drc_batch(library, padring_chip, tmp_path_factory) -> dict:
    """One kit DRC (--no_density) run over every cell alone ("<cell>"), every cell's abutment row
    with the kit's pads ("row:<cell>"), every cell's copy with each layout damage of the damage
    list (view gds: "damaged_<id>__<cell>", tests/damaged.py) and the pad-ring chip ("ring"), each
    placed apart in one GDS
    (fidrail.verification.drc.run_drc_batch): per layout the same markers as a run of its own, for
    the deck's fixed cost paid once and each shared cell (the kit's pads, our cells) checked once."""
    tmp = tmp_path_factory.mktemp("drc_batch")
    items = {}
    for name, gds in library.items():
        items[name] = (gds, name)
        row_top = f"fidrail_abut_{name}"
        items[f"row:{name}"] = (abutment.build_abutment(gds, name, tmp / f"{row_top}.gds"), row_top)
    for d in damaged.of(view="gds", check="drc"):
        for name, gds in library.items():
            items[damaged.name(d, name)] = (damaged.gds_copy(d, name, gds, tmp / "damaged"), damaged.name(d, name))
    items["ring"] = (padring_chip.gds, padring.TOP)
    res = run_drc_batch(items, tmp / "run", cores=kit.cores())
    print(f"DRC batch: {len(items)} layouts in {res[''].seconds:.0f} s")
    return res

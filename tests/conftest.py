"""Shared fixtures: the pad cells built once per session in pytest's tmp folder (never in the repo),
the pad-ring test chip placed once, and the one kit DRC run that every DRC test of the session reads.
The expected failures: the tests that unmet.yaml names, marked strict-xfail here and nowhere else.

Other test modules may add fixtures here; keep each one independent.
"""
from __future__ import annotations

import pytest

from fidrail import kit, unmet
from fidrail.cells import registry
from fidrail.verification import abutment, padring
from fidrail.verification.damage import metal1_spacing_cut
from fidrail.verification.drc import run_drc_batch
# The cell whose copy with a Metal1 spacing cut proves the DRC catches it (the deck is the same for
# every cell; one damaged copy shows the catch).
M1B_CELL = "fidrail_clamp_rc_lv"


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
def drc_batch(library, padring_chip, tmp_path_factory) -> dict:
    """One kit DRC (--no_density) run over every cell alone ("<cell>"), every cell's abutment row
    with the kit's pads ("row:<cell>"), M1B_CELL's copy with a Metal1 spacing cut ("m1b:<cell>")
    and the pad-ring chip ("ring"), each placed apart in one GDS
    (fidrail.verification.drc.run_drc_batch): per layout the same markers as a run of its own, for
    the deck's fixed cost paid once and each shared cell (the kit's pads, our cells) checked once."""
    tmp = tmp_path_factory.mktemp("drc_batch")
    items = {}
    for name, gds in library.items():
        items[name] = (gds, name)
        row_top = f"fidrail_abut_{name}"
        items[f"row:{name}"] = (abutment.build_abutment(gds, name, tmp / f"{row_top}.gds"), row_top)
    if M1B_CELL in items:
        cut = tmp / f"{M1B_CELL}_m1b.gds"
        metal1_spacing_cut(library[M1B_CELL], M1B_CELL, cut)
        items[f"m1b:{M1B_CELL}"] = (cut, M1B_CELL)
    items["ring"] = (padring_chip.gds, padring.TOP)
    res = run_drc_batch(items, tmp / "run", cores=kit.cores())
    print(f"DRC batch: {len(items)} layouts in {res[''].seconds:.0f} s")
    return res

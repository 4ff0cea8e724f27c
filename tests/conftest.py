"""Shared fixtures: the pad cells built once per session in pytest's tmp folder (never in the repo).

Other test modules may add fixtures here; keep each one independent.
"""
from __future__ import annotations

import pytest

from fidrail.cells.registry import CELLS
from fidrail.kit import FidrailError

NOT_DRAWN = "floorplan not drawn yet"


@pytest.fixture(scope="session", params=list(CELLS))
def built_cell(request, tmp_path_factory):
    """(vclass, top name, GDS path) of every cell of the registry; a cell is skipped only while its
    floorplan is not drawn (its generator raises FidrailError saying so); any other error fails."""
    spec = CELLS[request.param]
    out_dir = tmp_path_factory.mktemp(f"cell_{spec.name}")
    try:
        gds = spec.build(out_dir=out_dir)
    except FidrailError as exc:
        if NOT_DRAWN in str(exc):
            pytest.skip(f"{spec.name}: {exc}")
        raise
    return spec.vclass, spec.name, gds

"""What the brief promises, looked for in the project: each part not built yet is a row of
unmet.yaml naming its test here (strict xfail), so the day the part appears the test passes (XPASS)
and the run fails until its row goes.

The probes are deliberately plain (a registered cell of that kind, a module, a test file): the
work that builds a part names it so, or changes its probe here in the same change.
"""
from __future__ import annotations

import importlib.util

import pytest

from fidrail import kit
from fidrail.cells import registry


def _cells(part: str) -> list[str]:
    return [n for n in registry.CELLS if part in n.split("_")]


def _module(*names: str) -> bool:
    return any(importlib.util.find_spec(n) is not None for n in names)


# part -> (what the brief asks, probe: built when true)
PARTS = {
    "bridge": ("a diode-string bridge between two supply domains with a PMOS-biased cladded network "
               "(registered cells fidrail_bridge_*)", lambda: bool(_cells("bridge"))),
    "sweep": ("the sweep generator: clamp constructs over finger width, finger count and RC, ranked by "
              "response delay, on-time, current capability and area (fidrail.study.sweep)",
              lambda: _module("fidrail.study.sweep")),
    "latchup": ("latch-up spacing variants of the clamps (registered cells *_lu_*)", lambda: bool(_cells("lu"))),
    "guardring": ("guard-ring variants of the clamps (registered cells *_gr_*)", lambda: bool(_cells("gr"))),
    "figure_definitions": ("one module that states the figure definitions, the benches measuring on it "
                           "(fidrail.simulation.figures)", lambda: _module("fidrail.simulation.figures")),
    "independent_simulation": ("every reported figure and Liberty entry compared with an independent, "
                               "separately written simulation (tests/test_independent.py)",
                               lambda: (kit.REPO / "tests" / "test_independent.py").is_file()),
    "gate_edges": ("every gate with a case just past its limit on each side and one just inside, and the "
                   "spec values compared with the sources they cite (tests/test_gate_edges.py)",
                   lambda: (kit.REPO / "tests" / "test_gate_edges.py").is_file()),
}


@pytest.mark.parametrize("part", sorted(PARTS))
def test_part_of_the_brief_is_built(part):
    what, built = PARTS[part]
    assert built(), f"not built: {what}"

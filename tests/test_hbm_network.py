"""The HBM tester network (fidrail/simulation/hbm_network.yaml) into a 0 Ohm load at 2 kV must stay
inside the JS-001 waveform window, and match the figures committed in the yaml. ngspice, ~1 s."""
from __future__ import annotations

import pytest

from fidrail.simulation import network

NET = network.load()


@pytest.fixture(scope="module")
def figures(tmp_path_factory) -> dict:
    return {v: network.simulate_short(v, NET, tmp_path_factory.mktemp(v)) for v in NET["variants"]}


@pytest.mark.parametrize("variant", list(NET["variants"]))
def test_short_circuit_within_js001(figures, variant):
    bad = network.js001_violations(figures[variant], NET)
    assert not bad, f"HBM variant {variant} into a short leaves the JS-001 limits: {'; '.join(bad)}"


@pytest.mark.parametrize("variant", list(NET["variants"]))
def test_committed_figures_match(figures, variant):
    committed = NET["short_2kV"][variant]
    for key, value in figures[variant].items():
        assert value == pytest.approx(committed[key], rel=0.01), (
            f"{variant} {key}: simulated {value:.4g}, yaml {committed[key]:.4g}: "
            f"re-run python3 -m fidrail.simulation.network and update short_2kV")


def test_bench_variants_exist():
    for v in NET["bench_variants"]:
        network.variant(NET, v)

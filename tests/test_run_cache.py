"""A saved simulation result is reused only when nothing that decides it changed: a bench verdict
(benches.deck_key: the deck, the netlist, the kit's models, the bench code and the limits its verdict
reads) and a sizing-model figure (model._ngspice: the deck text and the kit's models).

ngspice: a few operating points (leakage of fidrail_clamp_rc_lv, schematic, tt; one drain current),
about a second each, into pytest's tmp folder.
"""
from __future__ import annotations

import pytest
import yaml

from fidrail import kit
from fidrail.simulation import benches, cells, network
from fidrail.simulation import run as runner
from fidrail.sizing import model

CELL = "fidrail_clamp_rc_lv"


@pytest.fixture()
def build(tmp_path, monkeypatch):
    """Decks and results into pytest's tmp folder, never into the repo's build/."""
    monkeypatch.setattr(kit, "BUILD", tmp_path / "build")
    return tmp_path


def _leakage() -> benches.Result:
    """The leakage check through the CLI's path: saved results first (load_cached), then each run's
    own (run_job: cached_result)."""
    (r,) = runner.run(CELL, None, "schematic", ["tt"], checks=["leakage"], quiet=True, reuse=True)
    return r


def _leakage_limit(monkeypatch, folder, limit: float) -> None:
    """The class limits as the benches read them (cells.CLASSES_YAML), with lv's i_leak_max = limit."""
    data = yaml.safe_load(cells.CLASSES_YAML.read_text())
    data["lv"]["i_leak_max"] = limit
    path = folder / "voltage_classes.yaml"
    path.write_text(yaml.safe_dump(data))
    monkeypatch.setattr(cells, "CLASSES_YAML", path)


def _no_ngspice(monkeypatch) -> None:
    def refuse(cmd, *args, **kwargs):
        raise AssertionError(f"{cmd[0]} was run: the saved result should have been reused")
    monkeypatch.setattr(kit, "run", refuse)


def test_lower_limit_is_judged_again(build, monkeypatch):
    """Same deck, same build folder, the leakage limit lowered below the measured leakage: FAIL."""
    first = _leakage()
    assert first.verdict == "PASS", first.reasons
    leak = first.figures["i_leak"]
    _leakage_limit(monkeypatch, build, leak / 10)
    again = _leakage()
    assert again.verdict == "FAIL", again
    assert again.figures["i_leak"] == pytest.approx(leak, rel=1e-6)
    assert "leakage" in again.reasons[0]


def test_same_limits_reuse_the_result(build, monkeypatch):
    """Nothing changed: the saved results (load_cached) and the single run's (cached_result) are the
    answer, and ngspice is not started."""
    first = _leakage()
    assert first.verdict == "PASS", first.reasons
    _no_ngspice(monkeypatch)
    assert _leakage() == first
    spec = cells.spec(CELL, None, "schematic")
    (again,) = benches.run_all(benches.prepare(spec, ["tt"], ["leakage"]), workers=1)
    assert again == first


def test_other_models_are_not_reused(build, monkeypatch):
    """Another kit model digest (kit.models_digest: model / OSDI files, .spiceinit) is another key."""
    first = _leakage()
    spec = cells.spec(CELL, None, "schematic")
    jobs = benches.prepare(spec, ["tt"], ["leakage"])
    results = benches.sim_dir(spec) / "results.json"
    assert benches.cached_result(jobs[0]) == first and benches.load_cached(jobs, results) == [first]
    monkeypatch.setattr(kit, "models_digest", lambda: "another kit")
    assert benches.cached_result(jobs[0]) is None and benches.load_cached(jobs, results) is None


def test_pulse_key_takes_in_the_hbm_network(build):
    """The pulse verdict reads the HBM network (relay timing, stress charge): another network is
    another key. No ngspice: a stand-in result is remembered under the present key."""
    spec = cells.spec(CELL, None, "schematic")
    (job,) = benches.prepare(spec, ["tt"], ["pulse"], variants=["typical"])
    klass, net = cells.load_classes()[spec.klass], network.load()
    r = benches.Result(cell=CELL, kind=spec.kind, klass=spec.klass, netlist="", corner="tt", temp=25,
                       check="pulse", variant="typical", verdict="PASS")
    benches.remember(job, r, klass, net)
    assert benches.cached_result(job, klass, net) == r
    other = dict(net, relay=dict(net["relay"], t_close=2 * net["relay"]["t_close"]))
    assert benches.cached_result(job, klass, other) is None
    assert benches.cached_result(job, dict(klass, v_max=klass["v_max"] / 2), net) is None


def test_sizing_figure_reused_only_for_same_deck_and_models(build, monkeypatch):
    """The sizing model's ngspice figures: simulated once per deck text and kit models, each run in
    a folder of its own."""
    runs = []
    real_run = kit.run

    def counting(cmd, cwd=None, **kwargs):
        runs.append(cwd)
        return real_run(cmd, cwd=cwd, **kwargs)

    monkeypatch.setattr(kit, "run", counting)
    i_d = model.drain_current("lv", "nmos", 1.0, 0.13, 1.2, 1.2)
    assert i_d > 0 and len(runs) == 1
    assert model.drain_current("lv", "nmos", 1.0, 0.13, 1.2, 1.2) == i_d and len(runs) == 1
    assert model.drain_current("lv", "nmos", 1.0, 0.13, 1.2, 0.6) < i_d and len(runs) == 2
    monkeypatch.setattr(kit, "models_digest", lambda: "another kit")
    assert model.drain_current("lv", "nmos", 1.0, 0.13, 1.2, 1.2) == i_d and len(runs) == 3
    assert len(set(runs)) == 3

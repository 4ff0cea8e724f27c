"""A saved simulation result is reused only when nothing that decides it changed: a bench verdict
(benches.deck_key: the deck, the netlist, the kit's models, the bench code and the limits its verdict
reads) and a sizing-model figure (model._ngspice: the deck text and the kit's models). The key at its
edge (marked boundary): nothing changed is reused; each term alone one byte or one ulp off (each deck,
the netlist, the models' digest, each file of the bench code, each number of the class and of the HBM
network, up and down) is not; a remembered result or saved set garbled, cut or removed is not.

ngspice: a few operating points (leakage of fidrail_clamp_rc_lv, schematic, tt; one drain current),
about a second each, into pytest's tmp folder.
"""
from __future__ import annotations

import copy
import dataclasses
import json
import math
from pathlib import Path

import pytest
import yaml

from fidrail import kit
from fidrail.simulation import benches, cells, figures, network
from fidrail.simulation import judge as judge_module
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


@pytest.mark.boundary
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


@pytest.mark.boundary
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


# ---------------------------------------------------------------- the reuse key at its edge
# benches.deck_key: a saved result is the answer only while every term of its key is the same --
# every rendered deck, the netlist it includes, the kit's models, the bench code, and the limits its
# verdict reads (the voltage class; the HBM network for pulse alone). Just inside: nothing changed,
# reused; just past: one term changed alone by one byte or one ulp, not reused, on each side of a
# number. No ngspice: stand-in results are remembered under the present key (benches.remember,
# benches.save), as run_job and the entry points leave them.


def _stand_in(job: benches.Job) -> benches.Result:
    return benches.Result(cell=CELL, kind=job.cell.kind, klass=job.cell.klass, netlist="", corner=job.corner,
                          temp=25.0, check=job.check, variant=job.variant, verdict="PASS",
                          figures={"i_leak": 1e-7} if job.check == "leakage" else {"v_peak": 1.5},
                          deck=str(job.deck))


@pytest.fixture()
def saved(build):
    """The leakage and pulse (typical) runs of the rc_lv schematic at tt, prepared in the tmp
    folder: a stand-in result of each remembered (cached_result) and the set saved with its key
    (load_cached)."""
    spec = cells.spec(CELL, None, "schematic")
    jobs = benches.prepare(spec, ["tt"], ["leakage", "pulse"], variants=["typical"])
    results = [benches.remember(j, _stand_in(j)) for j in jobs]
    path = benches.save(results, benches.sim_dir(spec) / "results.json", jobs)
    return jobs, results, path


def _reuse(jobs, path, klass=None, net=None) -> tuple[list[bool], bool]:
    """(per run: its remembered result reused, the saved set reused)."""
    return ([benches.cached_result(j, klass, net) is not None for j in jobs],
            benches.load_cached(jobs, path) is not None)


def _leaves(d, path=()):
    """(path, value) of every number in a nested dict (bools aside)."""
    for k, v in d.items():
        if isinstance(v, dict):
            yield from _leaves(v, path + (k,))
        elif isinstance(v, (int, float)) and not isinstance(v, bool):
            yield path + (k,), v


def _moved(d: dict, path: tuple, up: bool) -> dict:
    """A copy of `d` with the number at `path` one ulp (an int: one) up or down."""
    out = copy.deepcopy(d)
    node = out
    for k in path[:-1]:
        node = node[k]
    v = node[path[-1]]
    node[path[-1]] = (v + (1 if up else -1) if isinstance(v, int)
                      else math.nextafter(v, math.inf if up else -math.inf))
    return out


@pytest.mark.boundary
def test_key_unchanged_is_reused(saved):
    """Just inside: nothing changed: every run's result and the saved set are reused; the key does not
    depend on the order of the runs, nor on whether the limits are passed or read from their files."""
    jobs, results, path = saved
    assert _reuse(jobs, path) == ([True, True], True)
    assert benches.load_cached(jobs, path) == results
    assert benches.deck_key(jobs) == benches.deck_key(list(reversed(jobs)))
    assert benches.deck_key(jobs) == benches.deck_key(jobs, cells.load_classes(), network.load())


@pytest.mark.boundary
@pytest.mark.parametrize("which", [0, 1], ids=["leakage", "pulse"])
def test_one_deck_one_byte_off_alone(saved, which):
    """One run's deck one byte off, the other's unchanged: that run's result and the saved set are not
    reused, the other run's still is."""
    jobs, _, path = saved
    deck = jobs[which].deck
    data = deck.read_bytes()
    deck.write_bytes(data.replace(b"Fidrail bench", b"Fidrail bencH", 1))
    per_run, whole = _reuse(jobs, path)
    assert per_run == [i != which for i in range(2)] and not whole


@pytest.mark.boundary
def test_netlist_one_byte_off(saved):
    """The netlist the decks include one byte off (the decks themselves unchanged): not reused."""
    jobs, _, path = saved
    spec = jobs[0].cell
    assert all(j.cell is spec for j in jobs)
    i = spec.include_text.index(CELL)
    spec.include_text = spec.include_text[:i] + CELL.upper()[0] + spec.include_text[i + 1:]
    assert _reuse(jobs, path) == ([False, False], False)


@pytest.mark.boundary
def test_models_one_character_off(saved, monkeypatch):
    """Another digest of the kit's models by one character: not reused."""
    jobs, _, path = saved
    digest = kit.models_digest()
    monkeypatch.setattr(kit, "models_digest", lambda: digest[:-1] + ("0" if digest[-1] != "0" else "1"))
    assert _reuse(jobs, path) == ([False, False], False)


@pytest.mark.boundary
@pytest.mark.parametrize("index", range(len(benches.BENCH_CODE)),
                         ids=[p.name for p in benches.BENCH_CODE])
def test_bench_code_one_byte_off_alone(saved, tmp_path, monkeypatch, index):
    """Each file of the bench code alone one byte longer: not reused."""
    jobs, _, path = saved
    code = list(benches.BENCH_CODE)
    copy_ = tmp_path / code[index].name
    copy_.write_bytes(code[index].read_bytes() + b"\n")
    code[index] = copy_
    monkeypatch.setattr(benches, "BENCH_CODE", tuple(code))
    assert _reuse(jobs, path) == ([False, False], False)


@pytest.mark.boundary
def test_bench_code_is_the_verdicts_code():
    """The key takes in the code that turns a run into its verdict: these modules, each once."""
    assert {p.resolve() for p in benches.BENCH_CODE} == {
        Path(m.__file__).resolve() for m in (benches, judge_module, network, figures)}
    assert len(set(benches.BENCH_CODE)) == len(benches.BENCH_CODE)


@pytest.mark.boundary
@pytest.mark.parametrize("up", [True, False], ids=["ulp_up", "ulp_down"])
def test_each_class_limit_one_ulp_off_alone(saved, up):
    """Every number of the voltage class, each alone one ulp up and one ulp down (an integer by one):
    no run's result is reused."""
    jobs, _, _ = saved
    klass, net = cells.load_classes()[jobs[0].cell.klass], network.load()
    assert all(benches.cached_result(j, klass, net) is not None for j in jobs)
    leaves = list(_leaves(klass))
    assert len(leaves) > 10
    kept = [(p, j.check) for p, _ in leaves for j in jobs
            if benches.cached_result(j, _moved(klass, p, up), net) is not None]
    assert kept == [], f"reused under a class limit one ulp off: {kept}"


@pytest.mark.boundary
@pytest.mark.parametrize("up", [True, False], ids=["ulp_up", "ulp_down"])
def test_each_network_number_one_ulp_off(saved, up):
    """Every number of the HBM network, each alone one ulp off: the pulse result is not reused; the
    leakage result, whose verdict does not read the network, still is."""
    jobs, _, _ = saved
    leakage, pulse = jobs
    klass, net = cells.load_classes()[leakage.cell.klass], network.load()
    leaves = list(_leaves(net))
    assert len(leaves) > 10
    kept = [p for p, _ in leaves if benches.cached_result(pulse, klass, _moved(net, p, up)) is not None]
    lost = [p for p, _ in leaves if benches.cached_result(leakage, klass, _moved(net, p, up)) is None]
    assert kept == [] and lost == [], (kept, lost)


@pytest.mark.boundary
def test_class_file_one_ulp_off_is_not_reused(saved, tmp_path, monkeypatch):
    """Through the files the entry points read: voltage_classes.yaml with lv's i_leak_max one ulp
    lower: neither a run's result nor the saved set is reused."""
    jobs, _, path = saved
    data = yaml.safe_load(cells.CLASSES_YAML.read_text())
    data["lv"]["i_leak_max"] = math.nextafter(data["lv"]["i_leak_max"], 0.0)
    moved = tmp_path / "voltage_classes.yaml"
    moved.write_text(yaml.safe_dump(data))
    monkeypatch.setattr(cells, "CLASSES_YAML", moved)
    assert cells.load_classes()["lv"]["i_leak_max"] != 1e-6
    assert _reuse(jobs, path) == ([False, False], False)


@pytest.mark.boundary
@pytest.mark.parametrize("garble", ["cut_in_half", "not_json", "a_list", "no_key", "other_key", "no_field",
                                    "error_verdict", "waves_removed", "removed"])
def test_remembered_result_garbled_is_not_reused(saved, garble):
    """A run's remembered result garbled or removed: the run is done again (cached_result None),
    never answered from what is left."""
    jobs, _, _ = saved
    job = jobs[1]
    done = job.deck.with_suffix(".result.json")
    data = json.loads(done.read_text())
    if garble == "waves_removed":
        waves = job.deck.with_suffix(".waves.txt")
        waves.write_text("time v\n")
        data["result"]["waves"] = str(waves)
        done.write_text(json.dumps(data))
        assert benches.cached_result(job) is not None          # the control: with its waveforms there
        waves.unlink()
    elif garble == "removed":
        done.unlink()
    else:
        text = json.dumps(data)
        bad = {"cut_in_half": lambda: text[:len(text) // 2],
               "not_json": lambda: "\x00\x01 not json",
               "a_list": lambda: json.dumps([data]),
               "no_key": lambda: json.dumps({"result": data["result"]}),
               "other_key": lambda: json.dumps(dict(data, key=data["key"][:-1] + "x")),
               "no_field": lambda: json.dumps(dict(data, result={k: v for k, v in data["result"].items()
                                                                 if k != "verdict"})),
               "error_verdict": lambda: json.dumps(dict(data, result=dict(data["result"], verdict="ERROR")))}[garble]
        done.write_text(bad())
    assert benches.cached_result(job) is None
    assert benches.cached_result(jobs[0]) is not None          # the other run's is still the answer


@pytest.mark.boundary
@pytest.mark.parametrize("garble", ["key_cut", "key_empty", "key_removed", "results_cut", "one_result_fewer",
                                    "one_result_in_error"])
def test_saved_set_garbled_is_not_reused(saved, garble):
    """The saved set's key file or results garbled, cut or removed: load_cached None."""
    jobs, results, path = saved
    key = path.with_suffix(".key")
    if garble == "key_cut":
        key.write_text(key.read_text()[:32])
    elif garble == "key_empty":
        key.write_text("")
    elif garble == "key_removed":
        key.unlink()
    elif garble == "results_cut":
        path.write_text(path.read_text()[:100])
    elif garble == "one_result_fewer":
        benches.save_results(results[:1], path)
    else:
        benches.save_results([results[0], dataclasses.replace(results[1], verdict="ERROR")], path)
    assert benches.load_cached(jobs, path) is None

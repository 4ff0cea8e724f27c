"""Every ngspice run: a working folder of its own, with the project's .spiceinit (one OpenMP thread
per run, kit.write_spiceinit). ngspice: one tiny deck, well under a second.
"""
from __future__ import annotations

from fidrail import kit
from fidrail.simulation import benches, cells, network


def test_spiceinit_gives_one_thread(tmp_path):
    """ngspice started in the folder reads num_threads = 1 (the count it hands to OpenMP at each
    circuit set-up)."""
    kit.write_spiceinit(tmp_path)
    deck = tmp_path / "threads.cir"
    deck.write_text("* thread count\nR1 a 0 1\nV1 a 0 1\n.control\nop\n"
                    'echo "FIDRAIL num_threads = $num_threads"\n.endc\n.end\n')
    proc = kit.run(kit.ngspice_cmd(deck), cwd=tmp_path, env=kit.spice_env(), timeout=120)
    assert network.parse_results(proc.stdout).get("num_threads") == 1, proc.stdout[-2000:]


def test_each_run_has_its_own_folder(tmp_path, monkeypatch):
    """The HBM tester variants and Monte Carlo chunks of one check each get their own folder."""
    monkeypatch.setattr(kit, "BUILD", tmp_path)
    spec = cells.spec("fidrail_clamp_rc_lv", None, "schematic")
    jobs = benches.prepare(spec, ["tt"], ["pulse", "leakage"])
    jobs += benches.prepare(spec, ["mc"], ["leakage"], samples=range(1, 3))
    jobs += benches.prepare(spec, ["mc"], ["leakage"], samples=range(3, 5))
    folders = [j.deck.parent for j in jobs]
    assert len(jobs) == len(network.pulse_variants(network.load())) + 3
    assert len(set(folders)) == len(jobs), folders
    for f in folders:
        assert (f / ".spiceinit").read_text() == kit.spiceinit_text()

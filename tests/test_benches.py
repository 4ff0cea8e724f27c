"""Stress benches (fidrail.simulation): netlist adapter, CLI errors, good cells, damaged copies.

- The schematic clamps must PASS all four checks at every corner the class limits apply to:
  tt/25 C, ss/125 C, ff/-40 C (the Liberty's corners) and ff/125 C (the leakage worst case); the
  checks a cell does not meet yet are rows of unmet.yaml, each pinning its runs, terms, kinds and
  values (failures(): the terms read from the figures and the class limits here, apart from the
  judge's reasons): another tester, term or corner failing, or a value moved past the row's factor,
  fails the test; so does the day it passes, until the row goes.
- The bench entries of the damage list (tests/damage/list.yaml: view cdl, check a bench), applied to
  a copy of every cell's current schematic in pytest's tmp folder, must FAIL their check: RT
  shorted -> pulse; inverter removed -> leakage.
- The deck entries (view deck), applied to a copy of every transient bench deck of every cell at tt,
  must make the bench an ERROR: a transient stopped short is no run to judge.
Runs ngspice; the decks and logs go to build/sim/<cell>/<kind>/ (git-ignored).
The timed-shutoff cells (more devices, a latch) take longer than the RC cells; each case's time is
in the CI log (pytest --durations).
"""
from __future__ import annotations

import dataclasses
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

import damaged
from fidrail import kit, unmet
from fidrail.cells import registry
from fidrail.unmet import Failure
from fidrail.simulation import benches, cells, judge, netlist, network
from fidrail.simulation import figures as figures_mod
from fidrail.simulation import run as runner

BENCH_DAMAGE = [d for d in damaged.of(view="cdl") if d.check in benches.CHECKS]
DECK_DAMAGE = damaged.of(view="deck")
CELLS = list(registry.CELLS)
GOOD_CORNERS = ["tt", "ss", "ff", "ff_hot"]


def schematic(cell: str) -> Path:
    return cells.SCHEMATICS / f"{cell}.cdl"


def _explain(results) -> str:
    return "\n".join(f"{r.corner} {r.label}: {r.verdict} {runner.headline(r)} {'; '.join(r.reasons)}"
                     for r in results)


# ---------------------------------------------------------------- adapter and input errors (fast)

def test_adapter_converts_kit_devices(tmp_path):
    src = tmp_path / "c.cdl"
    src.write_text("* test\n.SUBCKT fidrail_t_lv vss vdd iovss iovdd\n"
                   "M1 vdd g vss sub! sg13_lv_nmos w=1u l=130n ng=1\n"
                   "R1 vdd rc rppd w=1u l=10u\n"
                   "R2 vdd x sub! rppd w=1u l=10u\n"
                   "RP vss sub! ptap1 A=1p P=4u\n"
                   "XRN vdd nw / ntap1 A=1p Perim=4u\n"
                   "Rpar a b 12.5\nC1 a b 1f\n.ENDS\n")
    ad = netlist.adapt(src, "fidrail_t_lv", "vss")
    lines = ad.text.splitlines()
    assert "XM1 vdd g vss sub! sg13_lv_nmos w=1u l=130n ng=1" in lines
    assert "XR1 vdd rc vss rppd w=1u l=10u" in lines          # bn tied to the class ground
    assert "XR2 vdd x sub! rppd w=1u l=10u" in lines          # explicit bn kept
    assert "Rtie_RP vss sub! 1m" in lines and "Rtie_XRN vdd nw 1m" in lines
    assert not any(re.match(r"^[RX]\S* .*(ptap1|ntap1)", l) for l in lines)
    assert "Rpar a b 12.5" in lines and "C1 a b 1f" in lines  # parasitics untouched
    assert ad.ports == ["vss", "vdd", "iovss", "iovdd"]


@pytest.mark.parametrize("ground, other", [("vss", "iovss"), ("iovss", "vss")])
def test_adapter_ties_the_ground_once_and_not_the_other_domain(tmp_path, ground, other):
    """The pad ring's guard bands put a p-tap on each ground in every cell (fidrail.layout.bands):
    the class's ground is tied to sub! once (a second tap between the same nodes adds no tie), the
    other domain's ground is not tied to this cell's substrate at all, in either class."""
    src = tmp_path / "c.cdl"
    src.write_text(f"* test\n.SUBCKT fidrail_t vss vdd iovss iovdd\n"
                   f"RP {ground} sub! ptap1 A=9p P=12u\n"
                   f"RBS iovss sub! ptap1 A=1p P=4u\n"
                   f"RBV vss sub! ptap1 A=1p P=4u\n.ENDS\n")
    lines = netlist.adapt(src, "fidrail_t", ground).text.splitlines()
    ties = [l for l in lines if l.startswith("Rtie_")]
    assert ties == [f"Rtie_RP {ground} sub! 1m"], ties
    assert not any(other in l.split()[1:3] for l in ties)


@pytest.mark.parametrize("args, message", [
    (["--cell", "nosuchcell"], "unknown cell"),
    (["--cell", "fidrail_clamp_rc_lv", "--class", "mv"], "unknown voltage class"),
    (["--cell", "fidrail_clamp_rc_lv", "--netlist", "/nonexistent/x.cdl"], "netlist not found"),
    (["--cell", "fidrail_clamp_rc_lv", "--corners", "xx"], "unknown corner"),
])
def test_cli_one_line_errors(args, message, capsys):
    assert runner.main(args) == 2
    err = capsys.readouterr().err.strip()
    assert err.startswith("error: ") and message in err and "\n" not in err and "Traceback" not in err


def test_cli_malformed_netlist(tmp_path, capsys):
    bad = tmp_path / "bad.cdl"
    bad.write_text("* no subckt here\nM1 a b c d sg13_lv_nmos w=1u l=0.13u\n")
    assert runner.main(["--cell", "fidrail_clamp_rc_lv", "--netlist", str(bad)]) == 2
    err = capsys.readouterr().err.strip()
    assert "no '.SUBCKT fidrail_clamp_rc_lv'" in err and "\n" not in err
    wrong_ports = tmp_path / "ports.cdl"
    wrong_ports.write_text(".SUBCKT fidrail_clamp_rc_lv vdd vss\n.ENDS\n")
    assert runner.main(["--cell", "fidrail_clamp_rc_lv", "--netlist", str(wrong_ports)]) == 2
    assert "expected exactly iovdd iovss vdd vss" in capsys.readouterr().err


# ---------------------------------------------------------------- good cells (ngspice)

@pytest.fixture(scope="module")
def good() -> dict:
    return {cell: runner.run(cell, schematic(cell), "schematic", GOOD_CORNERS, quiet=True)
            for cell in CELLS}


def failing_terms(r, klass: dict) -> list[tuple[str, float | None]]:
    """The terms of a run's verdict past their limits, read from its figures and the class limits
    (voltage_classes.yaml, figures.I_FIRE) here, apart from the judge: (term, value). The terms are
    the judge's (README, the checks): pulse v_max (the peak rail, the 2 kV run's its own) and response
    (the clamp current never reached half the pin current); turnoff i_off (clamp current at the bench's
    end) and t_off_max; staysoff ramp (clamp current on the power-up ramp), noise_gate and
    noise_current (on the noise step); leakage i_leak_max, either sign."""
    f, out = r.figures, []
    if r.check == "pulse":
        peak = f.get("v_peak_2kv") if r.variant == figures_mod.HBM_2KV else f.get("v_peak")
        if peak is not None and peak > klass["v_max"]:
            out.append(("v_max", peak))
        if r.variant != figures_mod.HBM_2KV and f.get("t_response", 0.0) is None:
            out.append(("response", None))
    elif r.check == "turnoff":
        lim = klass["turn_off"]
        if f.get("i_clamp_end") is not None and f["i_clamp_end"] >= lim["i_off"]:
            out.append(("i_off", f["i_clamp_end"]))
        elif f.get("t_off") is not None and f["t_off"] > lim["t_off_max"]:
            out.append(("t_off_max", f["t_off"]))
    elif r.check == "staysoff":
        if f.get("i_clamp_ramp") is not None and f["i_clamp_ramp"] > figures_mod.I_FIRE:
            out.append(("ramp", f["i_clamp_ramp"]))
        if f.get("gate_noise_peak") is not None and f["gate_noise_peak"] >= klass["v_th"]:
            out.append(("noise_gate", f["gate_noise_peak"]))
        if f.get("i_clamp_noise") is not None and f["i_clamp_noise"] > figures_mod.I_FIRE:
            out.append(("noise_current", f["i_clamp_noise"]))
    elif r.check == "leakage":
        if f.get("i_leak") is not None and abs(f["i_leak"]) > klass["i_leak_max"]:
            out.append(("i_leak_max", f["i_leak"]))
    return out


def failures(rs, classes: dict) -> tuple[list[Failure], list[str]]:
    """The runs' failures as unmet.yaml pins them (run: "<corner> <check>[/<variant>]"): an ERROR
    run as term "error"; a FAIL run by each term failing_terms finds, and as term "unexplained"
    when it finds none. Also the disagreements with the judge: a PASS run with a term past its
    limit (the judge missed it)."""
    out, disagree = [], []
    for r in rs:
        run = f"{r.corner} {r.label}"
        terms = failing_terms(r, classes[r.klass])
        if r.verdict == "ERROR":
            out.append(Failure(run, "error", "ERROR"))
        elif r.verdict == "FAIL":
            out += [Failure(run, t, "FAIL", v) for t, v in terms] or [Failure(run, "unexplained", "FAIL")]
        elif terms:
            disagree.append(f"{run}: PASS with {', '.join(f'{t} {v!r}' for t, v in terms)} past the limit")
    return out, disagree


@pytest.mark.parametrize("check", benches.CHECKS)
@pytest.mark.parametrize("corner", GOOD_CORNERS)
@pytest.mark.parametrize("cell", CELLS)
def test_good_cell_passes(good, cell, corner, check, unmet_pin):
    rs = [r for r in good[cell] if r.corner == corner and r.check == check]
    assert rs, "no bench run"
    found, disagree = failures(rs, benches.load_classes())
    assert not disagree, f"{cell} {corner}: the judge passed a run past its limit: {disagree}"
    unmet_pin(found, f"{cell} {corner}:\n{_explain(rs)}")


# ---------------------------------------------------------------- damaged copies (ngspice)

@pytest.mark.parametrize("d", BENCH_DAMAGE, ids=[d.id for d in BENCH_DAMAGE])
@pytest.mark.parametrize("cell", CELLS)
def test_damage_fails_its_bench(cell, d, tmp_path):
    # the copy keeps the cell's .SUBCKT name (the bench looks the cell up by it); the file and the
    # run folder (build/sim/<cell>/damaged_<id>) carry the damaged name
    path = damaged.cdl_copy(d, cell, schematic(cell), tmp_path, rename=False)
    rs = runner.run(cell, path, f"damaged_{d.id}", ["tt"], checks=[d.check], quiet=True)
    # FAIL, not ERROR: the bench must have run and judged the damaged cell
    assert all(r.verdict in ("PASS", "FAIL") for r in rs), _explain(rs)
    assert any(r.verdict == "FAIL" for r in rs), f"{d.path.name} not caught by {d.check}:\n{_explain(rs)}"


@pytest.mark.boundary
@pytest.mark.parametrize("d", DECK_DAMAGE, ids=[d.id for d in DECK_DAMAGE])
@pytest.mark.parametrize("cell", CELLS)
def test_deck_damage_is_an_error(cell, d, tmp_path):
    """Every transient bench of the cell (tt, the typical HBM tester), its deck copied to pytest's tmp
    folder and damaged there: the verdict is ERROR and says that a run did not reach its stop time."""
    spec = cells.spec(cell, schematic(cell), "schematic")
    jobs = benches.prepare(spec, ["tt"], list(judge.TRANSIENT_CHECKS), variants=["typical"])
    assert sorted({j.check for j in jobs}) == sorted(judge.TRANSIENT_CHECKS)
    classes, net = benches.load_classes(), network.load()

    def one(job):
        folder = tmp_path / f"{damaged.name(d, cell)}_{job.check}"
        kit.write_spiceinit(folder)
        deck = folder / job.deck.name
        deck.write_text(damaged.apply_text(d, job.deck.read_text()))
        proc = kit.run(kit.ngspice_cmd(deck), cwd=folder, log=deck.with_suffix(".log"), env=kit.spice_env(),
                       timeout=benches.RUN_TIMEOUT)
        copy = dataclasses.replace(job, deck=deck, waves=None)
        return job.check, judge.judge_output(copy, proc.stdout, deck.read_text(), classes[spec.klass], net)
    with ThreadPoolExecutor(max_workers=kit.cores()) as pool:       # one ngspice run per core
        for check, (verdict, _, why) in pool.map(one, jobs):
            assert verdict == "ERROR" and any("did not reach their stop time" in w for w in why), \
                f"{cell} {check}: {verdict} {why}"


# ---------------------------------------------------------------- single-run reuse

def test_single_run_reused_only_when_same_deck_and_finished(tmp_path):
    """run_job reuses a judged run of the very same deck; never an ERROR, never after an edit."""
    spec = cells.spec("fidrail_clamp_rc_lv", schematic("fidrail_clamp_rc_lv"), "test_reuse")
    (job,) = benches.prepare(spec, ["tt"], ["leakage"])
    first = benches.run_job(job, benches.load_classes()["lv"], {})
    assert first.verdict == "PASS" and benches.cached_result(job) == first
    benches.remember(job, benches.Result(**{**first.__dict__, "verdict": "ERROR"}))
    assert benches.cached_result(job) is None
    benches.remember(job, first)
    job.deck.write_text(job.deck.read_text() + "* edited\n")
    assert benches.cached_result(job) is None


# ------------------------------------------------- an expected failure pins its own row (ngspice results)

def _row(row_id: str):
    return next(r for r in unmet.load() if r.id == row_id)


def test_pinned_row_catches_another_tester_failing(good):
    """The 2 kV row of central_lv at ss pins that run's ERROR alone: judged against a copy of the lv
    class with v_max lowered to 1.0 V, the typical, slow and fast testers of the same bench fail too,
    and the row's pins name each of them as not pinned."""
    row = _row("pulse2kv-ss-central_lv")
    rs = [r for r in good["fidrail_clamp_central_lv"] if r.corner == "ss" and r.check == "pulse"]
    classes = benches.load_classes()
    assert failures(rs, classes)[0] and not unmet_problems(row, failures(rs, classes)[0])
    low = {**classes, "lv": {**classes["lv"], "v_max": 1.0}}
    # failures() takes the verdicts as the judge gave them (at the class's own v_max): the runs it
    # passed are read here against the lowered limit
    found = failures(rs, low)[0] + [Failure(f"ss {r.label}", t, "FAIL", v)
                                    for r in rs if r.verdict == "PASS" for t, v in failing_terms(r, low["lv"])]
    problems = unmet_problems(row, found)
    for tester in ("typical", "slow", "fast"):
        assert any(p.startswith(f"not pinned: ss pulse/{tester} v_max") for p in problems), problems


@pytest.mark.parametrize("cell", ["fidrail_clamp_mrc_lv", "fidrail_clamp_mrc_hv"])
def test_pinned_row_catches_another_term_failing(good, cell, monkeypatch):
    """The mrc pair's stays-off rows pin the noise step's terms: with the firing current set just
    below the power-up ramp's clamp current of that very run, the ramp term fails too, and the row
    names it as not pinned."""
    row = _row(f"staysoff-tt-{cell.split('_')[-2]}_{cell.split('_')[-1]}")
    (r,) = [r for r in good[cell] if r.corner == "tt" and r.check == "staysoff"]
    classes = benches.load_classes()
    assert not unmet_problems(row, failures([r], classes)[0])
    monkeypatch.setattr(figures_mod, "I_FIRE", r.figures["i_clamp_ramp"] * 0.999)
    problems = unmet_problems(row, failures([r], classes)[0])
    assert any(p.startswith("not pinned: tt staysoff ramp") for p in problems), problems


def unmet_problems(row, found):
    return unmet.pin_problems(row.fails, found)

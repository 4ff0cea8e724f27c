"""The comparative study: mismatch really on, reproducible draws, the ramp-limit bisection, the report.

CI runs a reduced Monte Carlo: CI_SAMPLES seeds on CI_CELLS (schematic netlists; the kit
clamps are covered by the device-level mismatch test, their full Monte Carlo is `make study`).
The reduced run proves that the Monte Carlo decks carry mismatch and that every sample is judged; the
statistics themselves come from `make study` (200 seeds, every cell), so 5 seeds of one cell per
class suffice here (CI time on 2 cores).
"""
from __future__ import annotations

import json
from pathlib import Path

import numpy as np
import pytest

from fidrail import kit
from fidrail.cells import registry
from fidrail.simulation import benches
from fidrail.simulation import cells as simcells
from fidrail.study import cells as studycells
from fidrail.study import montecarlo

CASES = Path(__file__).parent / "cases"
CI_SAMPLES = 5


@pytest.fixture()
def build(tmp_path, monkeypatch):
    """Decks into pytest's tmp folder, never into the repo's build/."""
    monkeypatch.setattr(kit, "BUILD", tmp_path)
    return tmp_path


def _deck(lib_mos: str, lib_res: str, lib_cap: str, dio_sigma: float) -> str:
    m = kit.ngspice_dir() / "models"
    stubs = simcells.DIODE_STUBS
    return f"""* one device of each kind the clamps use, each on its own source
.lib {m}/cornerMOSlv.lib {lib_mos}
.lib {m}/cornerMOShv.lib {lib_mos}
.lib {m}/cornerRES.lib {lib_res}
.lib {m}/cornerCAP.lib {lib_cap}
.param fidrail_dio_sigma = {dio_sigma}
{stubs}
Vln ln 0 0.6
XLN ln ln 0 0 sg13_lv_nmos w=1u l=0.13u
Vlp lp 0 -0.6
XLP lp lp 0 0 sg13_lv_pmos w=1u l=0.13u
Vhn hn 0 0.9
XHN hn hn 0 0 sg13_hv_nmos w=1u l=0.45u
Vhp hp 0 -0.9
XHP hp hp 0 0 sg13_hv_pmos w=1u l=0.45u
Vr r 0 1
XR r 0 0 rppd w=1u l=20u
Vd d 0 0.5
XD d 0 dantenna l=10u w=10u
Vc c 0 pulse(0 1 0 1n 1n 1 2)
XC c 0 cap_cmim w=10u l=10u
.control
set k = 1
while $k <= 4
setseed $k
reset
op
echo "FIDRAIL sample = $k"
echo "FIDRAIL ln = $&vln#branch"
echo "FIDRAIL lp = $&vlp#branch"
echo "FIDRAIL hn = $&vhn#branch"
echo "FIDRAIL hp = $&vhp#branch"
echo "FIDRAIL r = $&vr#branch"
echo "FIDRAIL d = $&vd#branch"
tran 0.1n 2n
meas tran qc integ i(vc) from=0 to=2n
echo "FIDRAIL c = $&qc"
destroy all
let n = $k + 1
set k = "$&n"
end
.endc
.end
"""


def _spread(tmp_path: Path, name: str, deck: str) -> dict[str, float]:
    path = tmp_path / f"{name}.cir"
    path.write_text(deck)
    kit.write_spiceinit(tmp_path)
    proc = kit.run(kit.ngspice_cmd(path), cwd=tmp_path, env=kit.spice_env(), timeout=120)
    per = benches.parse_samples(proc.stdout)
    assert len(per) == 4, proc.stdout[-2000:]
    return {k: float(np.ptp([per[s][k] for s in per])) for k in per[1]}


def test_kit_mismatch_covers_the_devices(tmp_path):
    """Under the 'mc' corner's sections every device the clamps use spreads; under tt none does."""
    mc = benches.CORNERS["mc"]
    on = _spread(tmp_path, "on", _deck(mc["mos"], mc["res"], mc["cap"], mc["dio_sigma"]))
    off = _spread(tmp_path, "off", _deck("mos_tt", "res_typ", "cap_typ", 0))
    assert all(v > 0 for v in on.values()), on
    assert all(v == 0 for v in off.values()), off


def _mc(spec, seeds: range, corner: str = "mc", parts: int = 1) -> montecarlo.McResult:
    jobs = montecarlo.prepare(spec, seeds, 3.8e-6, parts, corner, on_time_nominal=0.55e-6)
    return montecarlo.run({spec.name: jobs}, workers=2)[spec.name]


def _figs(res: montecarlo.McResult) -> dict:
    return {c: {s: {k: v for k, v in f.items() if k != "reasons"} for s, f in d.items()}
            for c, d in res.samples.items()}


def test_same_seed_same_numbers(build):
    """Seeds 1-3 in one deck, then seeds 2-3 in two other decks: seeds 2 and 3 give the same figures,
    and the figures differ between seeds (the mismatch is on)."""
    spec = studycells.load("fidrail_clamp_rc_lv", "schematic").spec
    a = _figs(_mc(spec, range(1, 4)))
    b = _figs(_mc(spec, range(2, 4), parts=2))
    for check in montecarlo.CHECKS:
        for seed in (2, 3):
            assert a[check][seed] == b[check][seed], (check, seed)
    assert a["leakage"][1]["i_leak"] != a["leakage"][2]["i_leak"]
    assert a["pulse"][1]["v_peak"] != a["pulse"][2]["v_peak"]


def test_misset_mismatch_switch_is_caught(build):
    """A Monte Carlo on the nominal sections (mismatch off) has zero spread and is refused."""
    spec = studycells.load("fidrail_clamp_rc_lv", "schematic").spec
    with pytest.raises(montecarlo.MismatchOff):
        _mc(spec, range(1, 4), corner="tt")


def test_ramp_bisection_known_answer(build):
    """10 pF across the rail: fires (i > 10 uA) exactly for rise times below 10 pF * 1.2 V / 10 uA."""
    spec = simcells.spec("fidrail_captest_lv", CASES / "fidrail_captest_lv.cdl", "case")
    jobs = benches.prepare(spec, ["tt"], ["ramplimit"])
    (r,) = benches.run_all(jobs, workers=1)
    assert r.verdict == "PASS", r.reasons
    t_exact = 10e-12 * 1.2 / 10e-6
    f = r.figures
    assert f["t_fire"] <= t_exact <= f["t_safe"] * 1.001, f
    assert f["t_safe"] / f["t_fire"] < 1.01
    assert not f["below_bracket"] and not f["above_bracket"]


def test_noise_bisection_known_answer(build):
    """A capacitive divider 0.8 from the rail to the gate: the gate reaches v_th (0.5 V) for steps from
    1.2 V to 1.825 V and above; the bisection (8 steps over 1.2 .. 2.0 V) must bracket that level."""
    spec = simcells.spec("fidrail_noisetest_lv", CASES / "fidrail_noisetest_lv.cdl", "case")
    (r,) = benches.run_all(benches.prepare(spec, ["tt"], ["noiselimit"]), workers=1)
    assert r.verdict == "PASS", r.reasons
    f = r.figures
    assert not f["never_fired"] and f["v_safe"] <= 1.825 <= f["v_fire"], f
    assert f["v_fire"] - f["v_safe"] <= 0.8 / 2 ** benches.NOISE_STEPS * 1.001, f


# One cell per class: the Monte Carlo decks of every cell come from the same bench code (mismatch
# switched on per device card); `make study` runs every cell with 200 seeds (CI time: 2 cores).
CI_CELLS = ["fidrail_clamp_rc_lv", "fidrail_clamp_rc_hv"]


@pytest.mark.parametrize("cell", CI_CELLS)
def test_ci_monte_carlo(build, cell):
    """The reduced CI Monte Carlo of one cell per class: every sample judged, spread > 0."""
    assert cell in registry.CELLS, f"{cell} is not a registered cell"
    spec = studycells.load(cell, "schematic").spec
    jobs = benches.prepare(spec, ["tt"], ["ramplimit", "pulse"], variants=[montecarlo.VARIANT])
    ramp, pulse = sorted(benches.run_all(jobs, workers=2), key=lambda r: r.check != "ramplimit")
    res = montecarlo.run({cell: montecarlo.prepare(spec, range(1, CI_SAMPLES + 1), ramp.figures["t_fire"], 2,
                                                   on_time_nominal=pulse.figures["on_time"])}, workers=2)[cell]
    assert not res.errors, res.errors
    s = montecarlo.summary(res)
    for key in ("i_leak", "v_peak", "t_fire"):
        st = s["figures"][key]
        assert st["n"] == CI_SAMPLES and st["max"] > st["p1"], (key, st)


def _fake(study: Path, cell: str, klass: str, area: float, vpk: float, leak: float, fail: dict | None = None):
    d = study / cell
    d.mkdir(parents=True)
    cs = ["tt", "ss", "ff_hot"]
    figs = {"v_peak": vpk, "t_response": 4e-9, "on_time": 5e-7, "t_off": 2e-6, "i_leak": leak,
            "t_fire": 3e-6, "gate_noise_peak": 0.02, "i_ramp_peak": 1e-6}
    rng = np.random.default_rng(0)
    samples = {"leakage": {str(i): {"i_leak": leak * (1 + 0.01 * rng.normal())} for i in range(20)},
               "pulse": {str(i): {"v_peak": vpk * (1 + 0.01 * rng.normal()), "t_response": 4e-9, "on_time": 5e-7}
                         for i in range(20)},
               "ramplimit": {str(i): {"t_fire": 3e-6 * (1 + 0.01 * rng.normal())} for i in range(20)}}
    (d / "mc.json").write_text(json.dumps({"samples": samples}))
    stat = {k: montecarlo.stats(np.array([f[k] for f in samples[c].values()]))
            for c, k in montecarlo.FIGURES}
    s = {"cell": cell, "klass": klass, "kind": "schematic", "netlist": "schematic CDL", "area_um2": area,
         "size_um": [area / 180, 180], "area_source": "LEF",
         "corners": {k: {c: v for c in cs} for k, v in figs.items()},
         "worst": {}, "not_passing": fail or {},
         "mc": {"n_seeds": 20, "seeds": [1, 20], "samples_per_s": {"leakage": 1, "pulse": 1, "ramplimit": 1},
                "figures": stat}}
    (d / "summary.json").write_text(json.dumps(s))


def test_report_generation(tmp_path):
    """Tables per class, eligible cells first, the failing one named with its reason, plots written."""
    from fidrail.report import comparison
    study = tmp_path / "study"
    _fake(study, "fidrail_clamp_a_lv", "lv", 20000, 1.5, 3e-7)
    _fake(study, "fidrail_clamp_b_lv", "lv", 10000, 1.6, 2e-7, fail={"leakage": ["ss FAIL"]})
    _fake(study, "fidrail_clamp_c_lv", "lv", 14400, 1.4, 4e-7)
    _fake(study, "fidrail_clamp_a_hv", "hv", 18000, 4.0, 1e-8)
    md = comparison.write(study, tmp_path / "out").read_text()
    assert "## Class lv" in md and "## Class hv" in md
    lv = md.split("## Class lv", 1)[1].split("## Class hv", 1)[0]
    rows = [ln for ln in lv.splitlines() if ln.startswith("| 1 ") or ln.startswith("| 2 ") or ln.startswith("| 3 ")]
    order = [ln.split("|")[2].strip() for ln in rows]
    assert order[-1] == "fidrail_clamp_b_lv" and "leakage: ss FAIL" in rows[-1]
    assert set(order[:2]) == {"fidrail_clamp_a_lv", "fidrail_clamp_c_lv"}
    assert "Not fidrail_clamp_b_lv" in lv
    for name in ("mc_lv.png", "mc_hv.png", "corners_vpeak_lv.png"):
        assert (tmp_path / "out" / "plots" / name).stat().st_size > 1000

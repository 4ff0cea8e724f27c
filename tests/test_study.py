"""The comparative study: mismatch really on, reproducible draws, the ramp-limit bisection, the report.

CI runs a reduced Monte Carlo: CI_SAMPLES seeds on CI_CELLS (schematic netlists). The kit clamps
have no Monte Carlo in CI: test_kit_mismatch_covers_the_devices checks only that one device of each
kind the clamps use (sg13_lv / sg13_hv NMOS and PMOS, rppd, cap_cmim, the dantenna stand-in) spreads
over 4 draws under the 'mc' corner's sections; the kit clamps' Monte Carlo runs in `make study`.
The reduced run proves that the Monte Carlo decks carry mismatch and that every sample is judged; the
statistics themselves come from `make study` (200 seeds, every cell), so 5 seeds of one cell per
class suffice here (CI time on 2 cores).
"""
from __future__ import annotations

import json
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from fidrail import kit
from fidrail.cells import registry
from fidrail.simulation import benches, figures, network
from fidrail.simulation import cells as simcells
from fidrail.study import cells as studycells
from fidrail.study import corners, montecarlo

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
    # fidrail_clamp_rc_lv at tt: fastest safe rise 1.6 us, on-time under HBM 0.73 us
    jobs = montecarlo.prepare(spec, seeds, 1.6e-6, parts, corner, on_time_nominal=0.73e-6)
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


def _nmos_dc(folder: Path, w: str, vds: float, v_g: float) -> dict[str, float]:
    """One sg13_lv_nmos (l = 0.13 um, tt, 25 C) at drain voltage `vds`, by a DC sweep of its gate
    outside the benches: `vstar`, the gate voltage at which its drain current (PSP ide, the clamp
    current) reaches figures.I_FIRE (absent when it never does up to 1.2 V), and `i_at`, its current
    at gate voltage `v_g`."""
    m = kit.ngspice_dir() / "models"
    deck = folder / "nmos_dc.cir"
    deck.parent.mkdir(parents=True, exist_ok=True)
    deck.write_text(f"""* one NMOS, its drain current against its gate voltage
.lib {m}/cornerMOSlv.lib mos_tt
.temp {benches.CORNERS["tt"]["temp"]}
Vd d 0 {vds}
Vg g 0 0
XM1 d g 0 0 sg13_lv_nmos w={w} l=0.13u
.control
save v(g) @n.xm1.nsg13_lv_nmos[ide]
dc vg 0 1.2 0.1m
let id = @n.xm1.nsg13_lv_nmos[ide]
meas dc vstar find v(g) when id={figures.I_FIRE}
meas dc i_at find id at={v_g}
echo "FIDRAIL vstar = $&vstar"
echo "FIDRAIL i_at = $&i_at"
.endc
.end
""")
    kit.write_spiceinit(deck.parent)
    proc = kit.run(kit.ngspice_cmd(deck), cwd=deck.parent, env=kit.spice_env(), timeout=120)
    return network.parse_results(proc.stdout)


def test_ramp_bisection_known_answer(build):
    """A 10 um clamp NMOS whose gate an RC differentiator (100 pF, 10 kOhm) drives from the rail: on a
    ramp to vdd_nom in t_r the gate peaks at the ramp's end at RC vdd_nom / t_r (1 - exp(-t_r / RC)),
    the rail then at vdd_nom, so the clamp fires (clamp current > I_FIRE) exactly for the rise times
    below the t_r at which that peak is the gate voltage V* of 1 mA at vds = vdd_nom (a DC sweep of the
    same NMOS). The bisection (0.7 % resolution) must bracket that t_r within 2 %: the paper answer
    leaves out the NMOS gate capacitance (~20 fF on 100 pF, < 0.1 %) and takes the drain current as
    quasi-static (the channel follows a microsecond gate at once)."""
    vdd = simcells.load_classes()["lv"]["vdd_nom"]
    v_star = _nmos_dc(build / "dc", "10u", vdd, 0)["vstar"]
    rc = 100e-12 * 10e3
    t_exact = brentq(lambda t: rc * vdd / t * (1 - np.exp(-t / rc)) - v_star, 1e-3 * rc, 1e3 * rc)
    spec = simcells.spec("fidrail_ramptest_lv", CASES / "fidrail_ramptest_lv.cdl", "case")
    (r,) = benches.run_all(benches.prepare(spec, ["tt"], ["ramplimit"]), workers=1)
    assert r.verdict == "PASS", r.reasons
    f = r.figures
    assert f["t_fire"] / 1.02 <= t_exact <= f["t_safe_rise"] * 1.02, (t_exact, f)
    assert f["t_safe_rise"] / f["t_fire"] < 1.01, f
    assert not f["below_bracket"] and not f["above_bracket"], f


def test_noise_bisection_known_answer(build):
    """A capacitive divider 0.7 from the rail to the gate of a 1 um clamp NMOS: the gate reaches v_th
    (0.5 V) for steps from 1.2 V to 1.2 + 0.5 / 0.7 V and above; there the NMOS carries far less than
    I_FIRE (a DC sweep of it at vds = v_max), so the gate criterion decides. The bisection (8 steps
    over 1.2 .. 2.0 V) must bracket that level within one step (the NMOS gate loads the 10 pF divider
    by 0.05 %, a shift of 0.2 mV)."""
    klass = simcells.load_classes()["lv"]
    assert _nmos_dc(build / "dc", "1u", klass["v_max"], klass["v_th"])["i_at"] < figures.I_FIRE / 10
    v_exact = klass["vdd_nom"] + klass["v_th"] / 0.7
    spec = simcells.spec("fidrail_noisetest_lv", CASES / "fidrail_noisetest_lv.cdl", "case")
    (r,) = benches.run_all(benches.prepare(spec, ["tt"], ["noiselimit"]), workers=1)
    assert r.verdict == "PASS", r.reasons
    f = r.figures
    assert not f["never_fired"] and f["v_safe"] <= v_exact <= f["v_fire_noise"], (v_exact, f)
    step = (klass["v_max"] - klass["vdd_nom"]) / 2 ** figures.NOISE_STEPS
    # + 1e-5 V: the deck echoes both ends to 6 significant digits
    assert f["v_fire_noise"] - f["v_safe"] <= step + 1e-5, f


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
    res = montecarlo.run({cell: montecarlo.prepare(spec, range(1, CI_SAMPLES + 1), ramp.figures["t_safe_rise"], 2,
                                                   on_time_nominal=pulse.figures["on_time_hbm"])}, workers=2)[cell]
    assert not res.errors, res.errors
    s = montecarlo.summary(res)
    # every sample has every figure, the fastest safe rises all decided within their bracket
    assert all((s["figures"][key]["n"], s["figures"][key]["missing"]) == (CI_SAMPLES, 0)
               for key in montecarlo.FIGURES), s["figures"]
    assert s["undecided"] == {"t_safe_rise": 0}, s["ramp_censored"]
    for key in ("i_leak", "v_peak", "t_safe_rise"):
        st = s["figures"][key]
        assert st["max"] > st["p1"], (key, st)


def _fake(study: Path, cell: str, klass: str, area: float, vpk: float, leak: float, fail: dict | None = None):
    d = study / cell
    d.mkdir(parents=True)
    cs = ["tt", "ss", "ff_hot"]
    figs = {"v_peak": vpk, "t_response": 4e-9, "on_time_hbm": 5e-7, "on_time_powered": 6e-7, "t_off": 2e-6,
            "i_leak": leak, "t_safe_rise": 3e-6, "v_fire_noise": None, "i_clamp_ramp": 1e-6}
    assert set(figs) == set(corners.FIGURES)
    rng = np.random.default_rng(0)
    per_check = {c: {str(i): {} for i in range(20)} for c in montecarlo.CHECKS}
    for key in montecarlo.FIGURES:
        for f in per_check[figures.BY_KEY[key].check].values():
            f[key] = figs[key] * (1 + 0.01 * rng.normal())
    (d / "mc.json").write_text(json.dumps({"samples": per_check}))
    stat = {k: montecarlo.stats(np.array([f[k] for f in per_check[figures.BY_KEY[k].check].values()]))
            for k in montecarlo.FIGURES}
    s = {"cell": cell, "klass": klass, "kind": "schematic", "netlist": "schematic CDL", "area_um2": area,
         "size_um": [area / 180, 180], "area_source": "LEF",
         "corners": {k: {c: v for c in cs} for k, v in figs.items()},
         "worst": {}, "not_passing": fail or {},
         "ramp_cost": {"tt": {k: 1e-3 for t in figures.RAMP_COST_RISES for k in figures.cost_keys(t)}},
         "mc": {"n_seeds": 20, "seeds": [1, 20], "samples_per_s": {c: 1 for c in montecarlo.CHECKS},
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
    assert all(figures.BY_KEY[k].definition in md for k in corners.FIGURES)
    assert "## Class lv" in md and "## Class hv" in md
    lv = md.split("## Class lv", 1)[1].split("## Class hv", 1)[0]
    rows = [ln for ln in lv.splitlines() if ln.startswith("| 1 ") or ln.startswith("| 2 ") or ln.startswith("| 3 ")]
    order = [ln.split("|")[2].strip() for ln in rows]
    assert order[-1] == "fidrail_clamp_b_lv" and "leakage: ss FAIL" in rows[-1]
    assert set(order[:2]) == {"fidrail_clamp_a_lv", "fidrail_clamp_c_lv"}
    assert "Not fidrail_clamp_b_lv" in lv
    for name in ("mc_lv.png", "mc_hv.png", "corners_vpeak_lv.png"):
        assert (tmp_path / "out" / "plots" / name).stat().st_size > 1000

"""The sizing model shared by every topology: unit-device figures of the kit's models,
measured once by ngspice (cached in build/sizing), and the voltage classes."""
from __future__ import annotations

import json
import math
import re
import shutil
from dataclasses import dataclass, replace
from functools import lru_cache
from pathlib import Path

import yaml

from fidrail import kit

CLASSES = Path(__file__).with_name("voltage_classes.yaml")
RPPD_OHM_PER_SQ = 260.0          # rsh of res_rppd, libs.tech/ngspice/models/resistors_mod.lib
RPPD_HEAD_OHM_UM = 35.0          # rzspec/w head resistance of rppd (same file), ohm*um


@lru_cache(maxsize=None)
def voltage_class(name: str) -> dict:
    data = yaml.safe_load(CLASSES.read_text())
    if name not in data:
        raise kit.FidrailError(f"unknown voltage class '{name}' (known: {', '.join(data)})")
    return data[name]


# The clamp current is taken at the slow corner, hot (mos_ss, 125 C), where the clamp is
# weakest; the trigger capacitance at typical (it sets tau, whose spread the benches cover).
_DECK = """* unit-device figures for the Fidrail sizing model
.lib cornerMOSlv.lib mos_{corner}
.lib cornerMOShv.lib mos_{corner}
.temp {temp}
Vd d 0 {v_design}
XMC d d 0 0 {nmos} w=10u l={l_min}u ng=1
Vg g 0 dc {vdd_nom} ac 1
XCAP 0 g 0 0 {nmos} w=10u l=10u ng=1
.control
{analysis}
.endc
.end
"""
_ION = "op\nprint -i(Vd)"
_COX = "ac lin 1 1e6 1e6\nprint imag(i(Vg))"


def unit_figures(vclass: str) -> dict:
    """Clamp channel current per um of width at Vgs = Vds = v_design (mos_ss, 125 C), and gate
    capacitance per um^2 at vdd_nom (the MOS trigger capacitor's bias; mos_tt, 27 C)."""
    vc = voltage_class(vclass)
    out = kit.BUILD / "sizing" / vclass
    key = f"vd{vc['v_design']}_vn{vc['vdd_nom']}_{vc['devices']['nmos']}"
    cache = out / f"unit_figures_{key}.json"
    if cache.exists():
        return json.loads(cache.read_text())
    out.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit.spiceinit(), out / ".spiceinit")
    vals = []
    for tag, corner, temp, analysis in (("ion", "ss", 125, _ION), ("cox", "tt", 27, _COX)):
        deck = out / f"unit_{tag}.sp"
        deck.write_text(_DECK.format(corner=corner, temp=temp, analysis=analysis, v_design=vc["v_design"],
                                     vdd_nom=vc["vdd_nom"], nmos=vc["devices"]["nmos"],
                                     l_min=vc["devices"]["l_min_um"]))
        proc = kit.run(kit.ngspice_cmd(deck), cwd=out, env=kit.spice_env(), log=out / f"unit_{tag}.log", timeout=120)
        found = re.findall(r"^\S*i\(v\w+\)\)? = ([-+0-9.eE]+)\s*$", proc.stdout, re.M)
        if not found:
            raise kit.FidrailError(f"ngspice gave no {tag} figure for class {vclass}; see {out}/unit_{tag}.log")
        vals.append(float(found[0]))
    figures = {"i_on_a_per_um": vals[0] / 10.0,
               "cox_f_per_um2": abs(vals[1]) / (2 * math.pi * 1e6) / 100.0}
    cache.write_text(json.dumps(figures, indent=1))
    return figures


def rppd_resistance(l_um: float, w_um: float) -> float:
    return RPPD_OHM_PER_SQ * l_um / w_um + 2 * RPPD_HEAD_OHM_UM / w_um


@dataclass(frozen=True)
class ClampFingers:
    """The clamp NMOS of a rail clamp: `rows` rows of `nf` fingers `wf` um wide, L = `l`."""
    vclass: str
    rows: int
    nf: int
    wf: float
    l: float
    i_on_a_per_um: float
    i_leak_est: float           # A, standby leakage counted (clamp + the trigger's share)

    @property
    def w(self) -> float:
        return round(self.rows * self.nf * self.wf, 3)

    def table(self, nmos: str) -> list[tuple[str, str, str]]:
        return [("clamp MNC", nmos, f"W = {self.w:.1f} um (L = {self.l} um), {self.rows} row(s) of "
                 f"{self.nf} fingers of {self.wf} um")]


# Fingers per clamp row: as many as the cell width takes (finger pitch 1.19 um lv in 80 um,
# 1.51 um hv in 100 um), so that the source and drain straps, one per column shared by every
# row, carry i_stress under the ESD current rule.
FINGERS = {"lv": 60, "hv": 60}
LEAK_BUDGET = 0.75          # share of i_leak_max the counted leakage may take (mos_ss, 125 C)
MAX_ROWS = 12


def _ceil(v: float, step: float) -> float:
    return round(math.ceil(v / step - 1e-9) * step, 3)


def _finger_w(vclass: str, rows: int, nf: int) -> tuple[float, dict]:
    """Narrowest finger width (0.1 um steps) whose rows carry i_stress, with the unit figures
    measured at that width (the on-current per um depends on it, weakly)."""
    i_stress = voltage_class(vclass)["i_stress"]
    wf = _ceil(i_stress / unit_figures(vclass)["i_on_a_per_um"] / (rows * nf), 0.1)
    for _ in range(5):
        unit = unit_figures(vclass, wf)
        need = _ceil(i_stress / unit["i_on_a_per_um"] / (rows * nf), 0.1)
        if need <= wf:
            return wf, unit
        wf = need
    raise kit.FidrailError(f"{vclass}: clamp finger width does not settle ({wf} um)")


def clamp_fingers(vclass: str, trigger_leak) -> ClampFingers:
    """The clamp of every topology: W = i_stress / I_on(V_design) at mos_ss 125 C, in the fewest
    rows whose standby leakage at mos_ss 125 C -- the clamp's off-current at its finger width
    (it falls with narrower fingers, the on-current per um barely does) plus
    `trigger_leak(clamp, unit_figures)`, the trigger's share -- stays within LEAK_BUDGET of the
    class's leakage limit; the rest of the limit is left to what the model does not count
    (junctions, wells)."""
    vc = voltage_class(vclass)
    nf = FINGERS[vclass]
    for rows in range(1, MAX_ROWS + 1):
        wf, unit = _finger_w(vclass, rows, nf)
        clamp = ClampFingers(vclass, rows, nf, wf, vc["devices"]["l_min_um"], unit["i_on_a_per_um"], 0.0)
        leak = clamp.w * unit["i_off_a_per_um"] + trigger_leak(clamp, unit)
        if leak <= LEAK_BUDGET * vc["i_leak_max"]:
            return replace(clamp, i_leak_est=leak)
    raise kit.FidrailError(f"{vclass}: no clamp of <= {MAX_ROWS} rows meets the leakage budget")

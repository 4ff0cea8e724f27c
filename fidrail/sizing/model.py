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


# Standby and stress figures are taken at the slow corner, hot (mos_ss, 125 C): the clamp is
# weakest there and the standby leakage bench fails there first (the leakage limit holds at
# every corner); the trigger capacitance at typical (it sets tau, whose spread the benches cover).
# The clamp NMOS is measured at the finger width it will be drawn with: its off-current per um
# falls strongly with narrower fingers in the kit models (narrow-width effect) while its on-current
# per um barely changes.
_DECK = """* unit-device figures for the Fidrail sizing model
.lib cornerMOSlv.lib mos_{corner}
.lib cornerMOShv.lib mos_{corner}
.temp {temp}
* clamp finger on at Vgs = Vds = v_design, and off at Vgs = 0, Vds = vdd_nom
Von on 0 {v_design}
XON on on 0 0 {nmos} w={wf}u l={l_min}u ng=1
Voff off 0 {vdd_nom}
XOFF off 0 0 0 {nmos} w={wf}u l={l_min}u ng=1
* MOS capacitor (gate at vdd_nom): capacitance and gate tunnelling
Vcap cap 0 dc {vdd_nom} ac 1
XCAP 0 cap 0 0 {nmos} w=10u l=10u ng=1
* inverter PMOS off (Vgs = 0, Vds = vdd_nom)
Vpoff poff 0 {vdd_nom}
XPOFF 0 poff poff poff {pmos} w=10u l={l_min}u ng=1
.control
{analysis}
.endc
.end
"""
_OP = "op\nprint -i(Von)\nprint -i(Voff)\nprint -i(Vcap)\nprint -i(Vpoff)"
_COX = "ac lin 1 1e6 1e6\nprint imag(i(Vcap))"


def _ngspice(out: Path, tag: str, deck_text: str) -> str:
    deck = out / f"unit_{tag}.sp"
    deck.write_text(deck_text)
    proc = kit.run(kit.ngspice_cmd(deck), cwd=out, env=kit.spice_env(), log=out / f"unit_{tag}.log", timeout=120)
    return proc.stdout


def _values(text: str, names: list[str], where: Path) -> list[float]:
    vals = []
    for name in names:
        m = re.search(rf"^{re.escape(name)} = ([-+0-9.eE]+)\s*$", text, re.M | re.I)
        if not m:
            raise kit.FidrailError(f"ngspice gave no {name}; see {where}")
        vals.append(float(m.group(1)))
    return vals


def unit_figures(vclass: str, finger_w: float = 10.0) -> dict:
    """Per um of width of a clamp finger `finger_w` um wide (mos_ss, 125 C): channel current at
    Vgs = Vds = v_design, off-current at Vds = vdd_nom; per um of inverter PMOS width: its
    off-current (mos_ss, 125 C); per um^2 of MOS capacitor gate at vdd_nom: its capacitance
    (mos_tt, 27 C) and its gate tunnelling current (mos_ss, 125 C)."""
    vc = voltage_class(vclass)
    out = kit.BUILD / "sizing" / vclass
    wf = round(finger_w, 3)
    key = f"vd{vc['v_design']}_vn{vc['vdd_nom']}_{vc['devices']['nmos']}_wf{wf}"
    cache = out / f"unit_figures_{key}.json"
    if cache.exists():
        return json.loads(cache.read_text())
    out.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit.spiceinit(), out / ".spiceinit")
    fill = dict(v_design=vc["v_design"], vdd_nom=vc["vdd_nom"], nmos=vc["devices"]["nmos"],
                pmos=vc["devices"]["pmos"], l_min=vc["devices"]["l_min_um"], wf=wf)
    tag = f"op_wf{wf}"
    i_on, i_off, i_gate, i_poff = _values(
        _ngspice(out, tag, _DECK.format(corner="ss", temp=125, analysis=_OP, **fill)),
        ["-i(von)", "-i(voff)", "-i(vcap)", "-i(vpoff)"], out / f"unit_{tag}.log")
    (c_imag,) = _values(_ngspice(out, "cox", _DECK.format(corner="tt", temp=27, analysis=_COX, **fill)),
                        ["imag(i(vcap))"], out / "unit_cox.log")
    figures = {"finger_w_um": wf,
               "i_on_a_per_um": i_on / wf,
               "i_off_a_per_um": i_off / wf,
               "i_off_p_a_per_um": i_poff / 10.0,
               "cox_f_per_um2": abs(c_imag) / (2 * math.pi * 1e6) / 100.0,
               "i_gate_a_per_um2": i_gate / 100.0}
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


def ceil_step(v: float, step: float) -> float:
    """v rounded up to a multiple of step (drawn sizes: 0.1 um, 0.5 um)."""
    return round(math.ceil(v / step - 1e-9) * step, 3)


def _finger_w(vclass: str, rows: int, nf: int) -> tuple[float, dict]:
    """Narrowest finger width (0.1 um steps) whose rows carry i_stress, with the unit figures
    measured at that width (the on-current per um depends on it, weakly)."""
    i_stress = voltage_class(vclass)["i_stress"]
    wf = ceil_step(i_stress / unit_figures(vclass)["i_on_a_per_um"] / (rows * nf), 0.1)
    for _ in range(5):
        unit = unit_figures(vclass, wf)
        need = ceil_step(i_stress / unit["i_on_a_per_um"] / (rows * nf), 0.1)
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

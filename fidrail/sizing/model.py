"""The sizing model shared by every topology: unit-device figures of the kit's models,
measured once by ngspice (cached in build/sizing), and the voltage classes."""
from __future__ import annotations

import json
import math
import re
import shutil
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


# Small-signal and DC figures of the trigger devices (mos_tt, 27 C): the detector's MOS capacitor
# (PMOS, gate on the detector node, well on the rail) at zero bias -- its bias when a discharge
# starts -- and inverted at -vdd_nom (standby); the DC switching threshold of an inverter.
_TRIGGER_DECK = """* trigger-device figures for the Fidrail sizing model
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.temp 27
Vw w 0 0
Vg g 0 dc 0 ac 1
XC w g w w {pmos} w=10u l=10u ng=1
Vdd vdd 0 {vdd_nom}
Vin in 0 0
XP out in vdd vdd {pmos} w={wp}u l={l}u ng=1
XN out in 0 0 {nmos} w={wn}u l={l}u ng=1
.control
ac lin 1 1e6 1e6
let c0 = abs(imag(i(Vg))) / (2 * pi * 1e6) / 100
print c0
alter Vg dc=-{vdd_nom}
ac lin 1 1e6 1e6
let cinv = abs(imag(i(Vg))) / (2 * pi * 1e6) / 100
print cinv
dc Vin 0 {vdd_nom} 0.001
meas dc vsw when v(out) = v(in)
.endc
.end
"""


def trigger_figures(vclass: str, wp: float, wn: float, l: float) -> dict:
    """PMOS capacitor per um^2 at zero bias and inverted; switching threshold of an inverter of
    PMOS width wp and NMOS width wn (um, length l) at vdd_nom."""
    vc = voltage_class(vclass)
    out = kit.BUILD / "sizing" / vclass
    cache = out / f"trigger_figures_wp{wp}_wn{wn}_l{l}_vn{vc['vdd_nom']}.json"
    if cache.exists():
        return json.loads(cache.read_text())
    out.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit.spiceinit(), out / ".spiceinit")
    deck = out / "trigger.sp"
    deck.write_text(_TRIGGER_DECK.format(pmos=vc["devices"]["pmos"], nmos=vc["devices"]["nmos"],
                                         vdd_nom=vc["vdd_nom"], wp=wp, wn=wn, l=l))
    proc = kit.run(kit.ngspice_cmd(deck), cwd=out, env=kit.spice_env(), log=out / "trigger.log", timeout=120)
    vals = {}
    for name in ("c0", "cinv", "vsw"):
        m = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)", proc.stdout, re.M)
        if not m:
            raise kit.FidrailError(f"ngspice gave no {name} for class {vclass}; see {out}/trigger.log")
        vals[name] = float(m.group(1))
    figures = {"cf0_f_per_um2": vals["c0"], "cfinv_f_per_um2": vals["cinv"], "v_sw": vals["vsw"]}
    cache.write_text(json.dumps(figures, indent=1))
    return figures

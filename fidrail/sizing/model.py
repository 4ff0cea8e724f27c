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


_ID_DECK = """* one drain current for the Fidrail sizing model (source and bulk at 0 V)
.lib cornerMOSlv.lib mos_{corner}
.lib cornerMOShv.lib mos_{corner}
.temp {temp}
Vd d 0 {vd}
Vg g 0 {vg}
XM d g 0 0 {device} w={w}u l={l}u ng=1
.control
op
print -i(Vd)
.endc
.end
"""


def drain_current(vclass: str, device: str, w: float, l: float, vgs: float, vds: float,
                  corner: str = "tt", temp: float = 27) -> float:
    """|I_D| of one kit device of the class ('nmos' or 'pmos') at the given bias (for a PMOS,
    vgs and vds are magnitudes: both terminals below the source), by ngspice, cached."""
    vc = voltage_class(vclass)
    sign = -1.0 if device == "pmos" else 1.0
    name = vc["devices"][device]
    out = kit.BUILD / "sizing" / vclass
    tag = f"id_{name}_w{w}_l{l}_vg{vgs}_vd{vds}_{corner}_{temp}"
    cache = out / f"{tag}.json"
    if cache.exists():
        return json.loads(cache.read_text())["i_d"]
    out.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit.spiceinit(), out / ".spiceinit")
    deck = out / f"{tag}.sp"
    deck.write_text(_ID_DECK.format(corner=corner, temp=temp, vd=sign * vds, vg=sign * vgs,
                                    device=name, w=w, l=l))
    proc = kit.run(kit.ngspice_cmd(deck), cwd=out, env=kit.spice_env(), log=deck.with_suffix(".log"),
                   timeout=120)
    found = re.findall(r"^\S*i\(v\w+\)\)? = ([-+0-9.eE]+)\s*$", proc.stdout, re.M)
    if not found:
        raise kit.FidrailError(f"ngspice gave no drain current for {tag}; see {deck.with_suffix('.log')}")
    i_d = abs(float(found[0]))
    cache.write_text(json.dumps({"i_d": i_d}))
    return i_d


def rppd_resistance(l_um: float, w_um: float) -> float:
    return RPPD_OHM_PER_SQ * l_um / w_um + 2 * RPPD_HEAD_OHM_UM / w_um


def kit_figure_rows(vc: dict, i_on_a_per_um: float, cox_f_per_um2: float) -> list[tuple[str, str]]:
    """The unit figures as rows of a sizing note."""
    return [(f"clamp channel current at Vgs = Vds = {vc['v_design']} V", f"{i_on_a_per_um * 1e3:.3f} mA/um"),
            (f"gate capacitance at {vc['vdd_nom']} V", f"{cox_f_per_um2 * 1e15:.2f} fF/um^2")]


def clamp_row(vc: dict, fingers: int, wf: float, l: float) -> tuple[str, str, str]:
    """The clamp NMOS as a row of a sizing note."""
    return ("clamp MNC", vc["devices"]["nmos"], f"W = {fingers * wf:.1f} um (L = {l} um), {fingers} fingers of {wf} um")

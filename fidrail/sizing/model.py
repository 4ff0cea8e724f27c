"""The sizing model shared by every topology: unit-device figures of the kit's models,
measured once by ngspice (cached in build/sizing), and the voltage classes."""
from __future__ import annotations

import hashlib
import math
import re
import shutil
import tempfile
from functools import lru_cache
from pathlib import Path
from typing import Callable, TypeVar

import yaml

from fidrail import kit

CLASSES = Path(__file__).with_name("voltage_classes.yaml")
# rsh_rppd of section res_typ, libs.tech/ngspice/models/cornerRES.lib (the sheet resistance res_rppd's
# rsh reads; SG13G2 Process Specification Rev. 1.2, sect. 2.8, RSRPPD target 260); compared with
# both by tests/test_spec_process.py
RPPD_OHM_PER_SQ = 260.0
# head resistance of rppd: rz = rzspec / w of subckt rppd, libs.tech/ngspice/models/resistors_mod.lib
# (rzspec = 35e-6 ohm*m, w in m: 35 ohm*um / w[um]; process specification sect. 2.8, RCRPPD target
# 35 ohm*um)
RPPD_HEAD_OHM_UM = 35.0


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
# Hang guard of the unit-figure runs: each takes about a second alone, but a build on a loaded
# machine (a CI runner, other ngspice jobs) has seen one stretched past two minutes.
NGSPICE_TIMEOUT = 900

_OP = "op\nprint -i(Von)\nprint -i(Voff)\nprint -i(Vcap)\nprint -i(Vpoff)"
_COX = "ac lin 1 1e6 1e6\nprint imag(i(Vcap))"


T = TypeVar("T")


def _ngspice(vclass: str, tag: str, deck_text: str, parse: Callable[[str, Path], T]) -> T:
    """parse(ngspice output, log path) of one deck, simulated once per deck text and kit models.

    The run is kept in build/sizing/<class>/<tag>-<key>/ (<tag>.sp, <tag>.log), key a digest of the
    deck text and kit.models_digest(): any change of a bias, a device or the kit is a new run. It is
    made in a fresh folder of its own and moved there only once parsed, so builds in parallel never
    share ngspice's folder and a run that gave no figures is never reused (its folder stays, named
    in the error)."""
    key = hashlib.sha256((deck_text + kit.models_digest()).encode()).hexdigest()[:16]
    home = kit.BUILD / "sizing" / vclass
    done = home / f"{tag}-{key}"
    if (done / f"{tag}.log").is_file():
        return parse((done / f"{tag}.log").read_text(), done / f"{tag}.log")
    home.mkdir(parents=True, exist_ok=True)
    work = Path(tempfile.mkdtemp(prefix=f"{tag}-{key}.", dir=home))
    kit.write_spiceinit(work)
    deck = work / f"{tag}.sp"
    deck.write_text(deck_text)
    proc = kit.run(kit.ngspice_cmd(deck), cwd=work, env=kit.spice_env(), log=deck.with_suffix(".log"),
                   timeout=NGSPICE_TIMEOUT)
    if proc.returncode != 0:
        # (kept out of the cache: the run folder stays under its temporary name)
        raise kit.FidrailError(f"ngspice exit code {proc.returncode} in the sizing run {tag}; see "
                               f"{deck.with_suffix('.log')}")
    value = parse(proc.stdout, deck.with_suffix(".log"))
    try:
        work.rename(done)
    except OSError:          # a parallel build made the same run first: keep that one
        shutil.rmtree(work, ignore_errors=True)
    return value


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
    wf = round(finger_w, 3)
    fill = dict(v_design=vc["v_design"], vdd_nom=vc["vdd_nom"], nmos=vc["devices"]["nmos"],
                pmos=vc["devices"]["pmos"], l_min=vc["devices"]["l_min_um"], wf=wf)
    i_on, i_off, i_gate, i_poff = _ngspice(
        vclass, f"unit_op_wf{wf}", _DECK.format(corner="ss", temp=125, analysis=_OP, **fill),
        lambda text, log: _values(text, ["-i(von)", "-i(voff)", "-i(vcap)", "-i(vpoff)"], log))
    (c_imag,) = _ngspice(vclass, f"unit_cox_wf{wf}", _DECK.format(corner="tt", temp=27, analysis=_COX, **fill),
                         lambda text, log: _values(text, ["imag(i(vcap))"], log))
    return {"finger_w_um": wf,
            "i_on_a_per_um": i_on / wf,
            "i_off_a_per_um": i_off / wf,
            "i_off_p_a_per_um": i_poff / 10.0,
            "cox_f_per_um2": abs(c_imag) / (2 * math.pi * 1e6) / 100.0,
            "i_gate_a_per_um2": i_gate / 100.0}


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
    tag = f"id_{name}_w{w}_l{l}_vg{vgs}_vd{vds}_{corner}_{temp}"

    def parse(text: str, log: Path) -> float:
        found = re.findall(r"^\S*i\(v\w+\)\)? = ([-+0-9.eE]+)\s*$", text, re.M)
        if not found:
            raise kit.FidrailError(f"ngspice gave no drain current for {tag}; see {log}")
        return abs(float(found[0]))

    return _ngspice(vclass, tag, _ID_DECK.format(corner=corner, temp=temp, vd=sign * vds, vg=sign * vgs,
                                                 device=name, w=w, l=l), parse)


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

    def parse(text: str, log: Path) -> dict:
        vals = {}
        for name in ("c0", "cinv", "vsw"):
            m = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)", text, re.M)
            if not m:
                raise kit.FidrailError(f"ngspice gave no {name} for class {vclass}; see {log}")
            vals[name] = float(m.group(1))
        return {"cf0_f_per_um2": vals["c0"], "cfinv_f_per_um2": vals["cinv"], "v_sw": vals["vsw"]}

    return _ngspice(vclass, f"trigger_wp{wp}_wn{wn}_l{l}",
                    _TRIGGER_DECK.format(pmos=vc["devices"]["pmos"], nmos=vc["devices"]["nmos"],
                                         vdd_nom=vc["vdd_nom"], wp=wp, wn=wn, l=l), parse)


def rppd_resistance(l_um: float, w_um: float) -> float:
    return RPPD_OHM_PER_SQ * l_um / w_um + 2 * RPPD_HEAD_OHM_UM / w_um


def clamp_figure_rows(vc: dict, s) -> list[tuple[str, str, str]]:
    """The clamp finger's on- and off-current (fields of a clamp sizing `s`) as rows of a sizing
    note: (figure, corner, value)."""
    return [
        (f"clamp channel current at Vgs = Vds = {vc['v_design']} V, fingers of {s.clamp_wf} um", "mos_ss, 125 C",
         f"{s.i_on_a_per_um * 1e3:.3f} mA/um"),
        (f"clamp off-current at Vds = {vc['vdd_nom']} V, fingers of {s.clamp_wf} um", "mos_ss, 125 C",
         f"{s.i_off_a_per_um * 1e9:.4f} nA/um"),
    ]


def kit_figure_rows(vc: dict, s) -> list[tuple[str, str, str]]:
    """The clamp's unit figures and the NMOS-capacitor figures (fields of a clamp sizing `s`) as
    rows of a sizing note: (figure, corner, value)."""
    return clamp_figure_rows(vc, s) + [
        (f"gate capacitance at {vc['vdd_nom']} V", "mos_tt, 27 C", f"{s.cox_f_per_um2 * 1e15:.2f} fF/um^2"),
        (f"gate tunnelling at {vc['vdd_nom']} V", "mos_ss, 125 C", f"{abs(s.i_gate_a_per_um2) * 1e9:.4f} nA/um^2"),
    ]


def clamp_row(vc: dict, s) -> tuple[str, str, str]:
    """The clamp NMOS of a clamp sizing `s` as a row of a sizing note."""
    return ("clamp MNC", vc["devices"]["nmos"], f"W = {s.clamp_w:.1f} um (L = {s.clamp_l} um), {s.clamp_rows} row(s) "
                                                f"of {s.clamp_nf} fingers of {s.clamp_wf} um")


class RcTrigger:
    """Derived figures of a sizing with a clamp (clamp_rows x clamp_nf x clamp_wf) and an rppd / MOS-gate
    RC (r_bars, r_bar_l, r_bar_w; cap_nf, cap_w, cap_l, cox_f_per_um2): shared by the topologies' sizings."""

    @property
    def clamp_w(self) -> float:
        return self.clamp_rows * self.clamp_nf * self.clamp_wf

    @property
    def r_ohm(self) -> float:
        return self.r_bars * rppd_resistance(self.r_bar_l, self.r_bar_w)

    @property
    def c_farad(self) -> float:
        return self.cap_nf * self.cap_w * self.cap_l * self.cox_f_per_um2

    @property
    def tau(self) -> float:
        return self.r_ohm * self.c_farad

"""Sizing of the static RC-triggered clamp (thesis ch. II.1.2) for one voltage class.

Method (also written into the cell's sizing note):
  * tau = R*C.  The single inverter switches the clamp off when the RC node passes about half
    the rail, i.e. after ~0.7*tau, so 0.7*tau must outlast the HBM event (decay ~150 ns: three
    decay constants ~450 ns) -> tau >= 0.65 us; and tau must stay well under the supply ramps the
    clamp must ignore (>= 10 us in the voltage class) -> tau = 1 us.
  * R: 8 rppd bars of w = 1 um, l = 48 um (one bar per 48 um of cell height budget) ~ 100 kOhm;
    C = tau/R from the kit model's gate capacitance per um^2 at nominal VDD (MOS capacitor).
  * Clamp width W = i_stress / I_on(V_design), I_on from the kit model at its slow corner
    (mos_ss, 125 C, Vgs = Vds = V_design = 0.9 * the class's maximum rail voltage), split into
    fingers whose Metal2 straps carry i_stress under the ESD current rule.
  * Inverter: PMOS W_p = 5 % of the clamp width (turns the clamp gate on in well under 1 ns
    with the kit's PMOS), NMOS W_n = W_p/4 (low switching threshold: a slowly rising RC node
    releases the clamp early).
"""
from __future__ import annotations

import math
from dataclasses import dataclass, asdict

from fidrail.sizing import model

TAU = 1e-6
R_BARS, R_BAR_L, R_BAR_W = 8, 48.0, 1.0


@dataclass(frozen=True)
class RcClampSizing:
    vclass: str
    clamp_rows: int
    clamp_nf: int          # fingers per row
    clamp_wf: float        # um per finger
    clamp_l: float
    r_bars: int
    r_bar_l: float
    r_bar_w: float
    cap_nf: int
    cap_w: float           # um per finger
    cap_l: float
    inv_p_nf: int
    inv_p_wf: float
    inv_n_nf: int
    inv_n_wf: float
    i_on_a_per_um: float
    cox_f_per_um2: float

    @property
    def clamp_w(self) -> float:
        return self.clamp_rows * self.clamp_nf * self.clamp_wf

    @property
    def r_ohm(self) -> float:
        return self.r_bars * model.rppd_resistance(self.r_bar_l, self.r_bar_w)

    @property
    def c_farad(self) -> float:
        return self.cap_nf * self.cap_w * self.cap_l * self.cox_f_per_um2

    @property
    def tau(self) -> float:
        return self.r_ohm * self.c_farad

    def as_dict(self) -> dict:
        d = asdict(self)
        d.update(clamp_w=self.clamp_w, r_ohm=self.r_ohm, c_farad=self.c_farad, tau=self.tau)
        return d


# Layout choices per class: one row of clamp fingers, as many as the cell width takes
# (finger pitch 1.19 um lv in 80 um, 1.51 um hv in 100 um), so that the source and drain
# straps carry i_stress under the ESD current rule; capacitor fingers shaped to sit beside RT.
ROWS = {"lv": (1, 60), "hv": (1, 60)}
CAP_FINGERS_W = {"lv": (4, 20.0), "hv": (3, 40.0)}


def size(vclass: str) -> RcClampSizing:
    vc = model.voltage_class(vclass)
    unit = model.unit_figures(vclass)
    l_min = vc["devices"]["l_min_um"]
    w_clamp = vc["i_stress"] / unit["i_on_a_per_um"]
    rows, nf = ROWS[vclass]
    wf = math.ceil(w_clamp / (rows * nf) / 0.1) * 0.1
    r = R_BARS * model.rppd_resistance(R_BAR_L, R_BAR_W)
    c = TAU / r
    cap_nf, cap_w = CAP_FINGERS_W[vclass]
    cap_l = math.ceil(c / unit["cox_f_per_um2"] / (cap_nf * cap_w) / 0.1) * 0.1
    w_p = 0.05 * rows * nf * wf
    p_nf = 8
    p_wf = math.ceil(w_p / p_nf / 0.5) * 0.5
    n_nf, n_wf = 2, math.ceil(p_nf * p_wf / 4 / 2 / 0.5) * 0.5
    return RcClampSizing(vclass, rows, nf, round(wf, 3), l_min, R_BARS, R_BAR_L, R_BAR_W,
                         cap_nf, cap_w, round(cap_l, 3), p_nf, p_wf, n_nf, n_wf,
                         unit["i_on_a_per_um"], unit["cox_f_per_um2"])


# ---- the sizing note's tables (fidrail.views.sizing_note) -----------------------------------

def figure_rows(s: RcClampSizing, vc: dict) -> list[tuple[str, str, str]]:
    return [(f"clamp channel current at Vgs = Vds = {vc['v_design']} V", "mos_ss, 125 C",
             f"{s.i_on_a_per_um * 1e3:.3f} mA/um"),
            (f"gate capacitance at {vc['vdd_nom']} V", "mos_tt, 27 C", f"{s.cox_f_per_um2 * 1e15:.2f} fF/um^2")]


def result_rows(s: RcClampSizing, vc: dict) -> list[tuple[str, str, str]]:
    dev = vc["devices"]
    return [
        ("clamp MNC", dev["nmos"], f"W = {s.clamp_w:.1f} um (L = {s.clamp_l} um), "
         f"{s.clamp_rows * s.clamp_nf} fingers of {s.clamp_wf} um"),
        ("trigger resistor RT", "rppd", f"{s.r_bars} bars of {s.r_bar_w} um x {s.r_bar_l} um in series: "
         f"R = {s.r_ohm / 1e3:.1f} kOhm"),
        ("trigger capacitor MCT", f"{dev['nmos']} gate", f"{s.cap_nf} fingers of {s.cap_w} um x {s.cap_l} um: "
         f"C = {s.c_farad * 1e12:.2f} pF"),
        ("time constant", "", f"tau = R C = {s.tau * 1e6:.3f} us"),
        ("inverter MPI / MNI", f"{dev['pmos']} / {dev['nmos']}",
         f"W = {s.inv_p_nf * s.inv_p_wf:.0f} / {s.inv_n_nf * s.inv_n_wf:.0f} um, L = {s.clamp_l} um"),
    ]

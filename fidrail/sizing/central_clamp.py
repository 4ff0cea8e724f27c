"""Sizing of the improved central clamp (Rivière, thesis, ch. II.2, Fig. II.19) for one voltage class.

Method (also written into the cell's sizing note):
  * (a) Decoupling capacitance C_D (II.2.2.1): the capacitance that alone holds the rail under the
    class's maximum voltage U_D = v_max during a 2 kV HBM discharge, U_D = (1/C_D) * int I_ESD dt
    (eq. II.2E) with I_ESD the two-pole discharge of eq. II.2C-D on OUR tester network
    (fidrail/simulation/hbm_network.yaml; omega0 = 1/sqrt(L C), see HBM_NETWORK.md).  A clamp
    must fire with any capacitance up to C_D beside it; a larger one protects the rail by itself.
  * (b) Detection filter R_F, C_F (II.2.2.2): high-pass, C_F (MCF) from the rail to the detector
    output rc, R_F (RT) from rc to ground.  With C_D in parallel the filter current is
    I_F = I_ESD / (1 + C_D/C_F) (eq. II.2H), so V_out = R_F * I_F (eq. II.2P) peaks at
    R_F * C_F * I_pk / C_D for C_F << C_D.  It must reach the first inverter's switching threshold
    V_sw (DC, at vdd_nom) with a margin of MARGIN_SW, on the "slow" tester variant (the thesis's
    choice for detection): tau_F = R_F * C_F >= MARGIN_SW * V_sw * C_D / I_pk.  C_F is a MOS
    capacitor (PMOS, gate on rc, well on the rail): counted at its zero-bias capacitance, the
    bias it has when the discharge starts (its inverted value is 2.5-5 times larger); R_F is
    R_F_BARS rppd bars, C_F's gate length follows.
  * Keeper (II.2.3): NMOS Tk (MNK) from the first inverter's output n1 to ground, gate on the
    clamp gate: once fired, the clamp holds itself on after rc has decayed (tau_F is ~100 times
    shorter than the RC clamp's 1 us).  Tk is 4 x the width of the first inverter's PMOS Tp3 it
    must overpower.
  * Noise immunity (II.2.4, Fig. II.15): inverter T2 (MP2/MN2, input rc, output vs) drives Tn1
    (MN1), which shorts R_F while the supply is established.  T2's NMOS is strong and its PMOS
    weak, so T2 switches below the first inverter (V_sw) and vs stays low during a discharge.
    Tn1 (10 um) holds rc down on a supply-noise step against C_F, inverted in standby; the noise
    bench checks it (not sized by a formula here).
  * Release: the thesis's latch stays on once a fast supply edge has fired it; Fidrail's turn-off
    check asks a fired clamp to let go within 10 us on a live supply.  T2's PMOS is therefore long
    (a weak current source) and vs carries a MOS capacitor C_V (MCV): vs rises some us after rc has
    fallen (the turn-off bench measures the release: 2-7 us); vs, inverted once more (T5, MP5/MN5,
    long-L devices so that the slowly rising vs draws no crowbar current), drives TpR.
  * TpR (MPR, II.2.5): PMOS from the rail to n1; it keeps n1 at the rail on power-up ramps and,
    wider than Tk, releases the keeper once vs is high.  SG13G2 has no low-V_T PMOS: TpR is the
    standard device; the 10 us ramp bench checks that it suffices (a resistor is the thesis's
    fallback).
  * Amplifier (II.2.5): two inverters.  The second, T4 (MPI/MNI), drives the clamp gate: it is the
    RC clamp's inverter (fidrail/sizing/rc_clamp.py: PMOS 5 % of the clamp width, NMOS a quarter
    of it).  The first, T3 (MP3/MN3): Tn3 drives Tp4 + Tn4, N3_SHARE of Tp4; Tp3 = Tn3 / 16 (weak:
    a low threshold V_sw).
  * Clamp NMOS: the RC clamp's (fidrail/sizing/rc_clamp.py): W = i_stress / I_on at mos_ss 125 C,
    Vgs = Vds = v_design, in rows of fingers chosen for the standby leakage budget; the same clamp
    body is drawn under every trigger.
"""
from __future__ import annotations

import math
from dataclasses import asdict, dataclass

import numpy as np

from fidrail.simulation import network
from fidrail.sizing import model, rc_clamp

V_ESD = 2000.0           # HBM precharge of Tab. II.1 and of the C_D figure
MARGIN_SW = 2.0          # V_out peak over the switching threshold, for corners and C_F's bias
DETECT_VARIANT = "slow"  # tester variant of the detection sizing (thesis: "Lent")
R_BARS, R_BAR_L, R_BAR_W = 8, 24.0, 1.0      # 8 short bars: a block as tall as C_F
CF_NF, CF_W = 2, 20.0
N3_SHARE = 0.17
TAB_II1_UD = (4.0, 5.0, 6.0, 7.0, 8.0, 9.0)     # the thesis's rows, recomputed on our network
# Fixed trigger devices: card -> (kind, W per finger um, L um or None for the class minimum, fingers).
# No finger narrower than 1 um: mos_block finds no source/drain stripe to strap on it.
FIXED = {"MN2": ("nmos", 4.0, None, 1), "MP2": ("pmos", 1.0, 40.0, 1), "MCV": ("nmos", 16.0, 10.0, 2),
         "MN5": ("nmos", 1.0, 4.0, 1), "MP5": ("pmos", 1.0, 4.0, 1), "MN1": ("nmos", 5.0, None, 2)}
ROLE = {
    "MCF": "detection capacitor C_F (gate on rc)", "MN1": "Tn1 (shorts R_F)", "MP2": "T2 PMOS (release-timer source)",
    "MN2": "T2 NMOS", "MCV": "release-timer capacitor C_V (gate on vs)", "MP5": "T5 PMOS", "MN5": "T5 NMOS",
    "MP3": "T3 PMOS", "MN3": "T3 NMOS", "MPR": "TpR (n1 pull-up, release)", "MNK": "keeper Tk",
    "MPI": "T4 PMOS Tp4 (charges the clamp gate)", "MNI": "T4 NMOS",
}


@dataclass(frozen=True)
class CentralClampSizing(model.RcTrigger):
    vclass: str
    clamp_rows: int
    clamp_nf: int
    clamp_wf: float
    clamp_l: float
    r_bars: int
    r_bar_l: float
    r_bar_w: float
    cap_nf: int              # C_F (MCF): fingers, um per finger, gate length
    cap_w: float
    cap_l: float
    cox_f_per_um2: float     # C_F's PMOS gate capacitance at zero bias (tt), the bias as a discharge starts
    cfinv_f_per_um2: float   # ... inverted (at -vdd_nom, standby)
    v_sw: float              # V, first inverter T3's threshold at vdd_nom (tt)
    c_d: float               # F, (a)
    i_pk: float              # A, peak of eq. II.2C on the detection variant at V_ESD
    i_on_a_per_um: float     # the clamp's unit figures (rc_clamp's, at its finger width)
    i_off_a_per_um: float
    mos: dict                # card -> (kind, W per finger um, L um, fingers), every MOS but the clamp

    @property
    def v_out_peak(self) -> float:
        """Eq. II.2H/II.2P: peak filter output with C_D in parallel."""
        return self.r_ohm * self.i_pk / (1 + self.c_d / self.c_farad)

    def as_dict(self) -> dict:
        d = asdict(self)
        d.update(clamp_w=self.clamp_w, r_ohm=self.r_ohm, c_farad=self.c_farad, tau=self.tau,
                 v_out_peak=self.v_out_peak)
        return d

    def kit_figures(self, vc: dict) -> list[tuple[str, str, str]]:
        p3, n3 = self.mos["MP3"], self.mos["MN3"]
        return model.clamp_figure_rows(vc, self) + [
            ("PMOS gate capacitance at zero bias (C_F as a discharge starts)", "mos_tt, 27 C",
             f"{self.cox_f_per_um2 * 1e15:.2f} fF/um^2"),
            (f"PMOS gate capacitance inverted (-{vc['vdd_nom']} V, standby)", "mos_tt, 27 C",
             f"{self.cfinv_f_per_um2 * 1e15:.2f} fF/um^2"),
            (f"switching threshold V_sw of T3 ({p3[1] * p3[3]:g} / {n3[1] * n3[3]:g} um) at {vc['vdd_nom']} V",
             "mos_tt, 27 C", f"{self.v_sw:.3f} V")]

    def table(self, vc: dict) -> list[tuple[str, str, str]]:
        """The sizing note's result rows: (element, device, size)."""
        dev = vc["devices"]
        rows = [model.clamp_row(vc, self),
                ("detection resistor R_F (RT)", "rppd", f"{self.r_bars} bars of {self.r_bar_w} um x {self.r_bar_l} um "
                                                        f"in series: R = {self.r_ohm / 1e3:.1f} kOhm")]
        for card, role in ROLE.items():
            kind, wf, l, nf = self.mos[card]
            rows.append((f"{role} ({card})", dev[kind], f"W = {wf * nf:g} um ({nf} x {wf:g}), L = {l:g} um"))
        cf_inv = self.cap_nf * self.cap_w * self.cap_l * self.cfinv_f_per_um2
        return rows + [
            ("C_F at zero bias / inverted", "", f"{self.c_farad * 1e12:.2f} / {cf_inv * 1e12:.2f} pF"),
            ("tau_F = R_F C_F(0)", "", f"{self.tau * 1e9:.1f} ns"),
            ("standby leakage", "", "measured by the leakage bench (datasheet)")]

    def sections(self, vc: dict) -> str:
        """The sizing note's derivations (a) and (b), after its result table."""
        net = network.load()
        tab = "\n".join(f"| {u:g} V{' (v_max)' if u == vc['v_max'] else ''} | {c * 1e9:.1f} nF |"
                        for u, c in tab_ii1(self.vclass))
        peaks = ", ".join(f"{v} {float(hbm_current(v)[1].max()):.3f} A" for v in net["variants"])
        need = MARGIN_SW * self.v_sw * self.c_d / self.i_pk
        return f"""## (a) Decoupling capacitance C_D (eq. II.2C-E, Tab. II.1 on our network)
2 kV HBM, tester network of fidrail/simulation/hbm_network.yaml (C = {net['C'] * 1e12:.0f} pF, R = {net['R']:.0f} Ohm;
the integral of eq. II.2C is the same for the three variants: V_ESD C = {V_ESD * net['C'] * 1e9:.0f} nC).  Peak of
eq. II.2C at 2 kV: {peaks}.

| U_D | C_D |
|---|---|
{tab}

Class limit v_max = {vc['v_max']} V: **C_D = {self.c_d * 1e9:.1f} nF**.

## (b) Detection filter with C_D in parallel (eq. II.2F-P)
| figure | value |
|---|---|
| I_pk, eq. II.2C, variant "{DETECT_VARIANT}", 2 kV | {self.i_pk:.3f} A |
| first-inverter threshold V_sw (T3 at {vc['vdd_nom']} V, tt) | {self.v_sw:.3f} V |
| required tau_F = {MARGIN_SW:g} V_sw C_D / I_pk | {need * 1e9:.1f} ns |
| R_F, C_F(0), tau_F | {self.r_ohm / 1e3:.1f} kOhm, {self.c_farad * 1e12:.2f} pF, {self.tau * 1e9:.1f} ns |
| V_out peak = R_F I_pk / (1 + C_D / C_F) | {self.v_out_peak:.3f} V (= {self.v_out_peak / self.v_sw:.2f} V_sw) |
"""


def hbm_current(variant: str, v_esd: float = V_ESD, t: np.ndarray | None = None):
    """Eq. II.2C-D on the tester network's variant: (t, I_ESD(t)).  omega0 = 1/sqrt(L C) with the
    100 pF body capacitance (HBM_NETWORK.md: with C_S the root is imaginary, read as a typo)."""
    net = network.load()
    v = network.variant(net, variant)
    a = net["R"] / (2 * v["L"])
    w0 = 1 / math.sqrt(v["L"] * net["C"])
    s = math.sqrt(a * a - w0 * w0)
    if t is None:
        t = np.linspace(0, 3e-6, 300001)
    return t, v_esd * net["C"] * w0 * w0 / s * np.exp(-a * t) * np.sinh(s * t)


def decoupling_capacitance(u_d: float, variant: str = "typical") -> float:
    """(a) Eq. II.2E: C_D = int I_ESD dt / U_D."""
    t, i = hbm_current(variant)
    return float(np.trapezoid(i, t)) / u_d


def tab_ii1(vclass: str) -> list[tuple[float, float]]:
    """Tab. II.1 recomputed on our network: (U_D, C_D) for the thesis's rows and the class's v_max."""
    vmax = model.voltage_class(vclass)["v_max"]
    return [(u, decoupling_capacitance(u)) for u in sorted({vmax, *TAB_II1_UD})]


def _ceil(v: float, step: float) -> float:
    return round(math.ceil(v / step - 1e-9) * step, 3)


def size(vclass: str) -> CentralClampSizing:
    vc = model.voltage_class(vclass)
    l = vc["devices"]["l_min_um"]
    rc = rc_clamp.size(vclass)
    # T4 is the RC clamp's inverter; T3 and the keeper in proportion to Tp4
    n3_wf = _ceil(N3_SHARE * rc.inv_p_nf * rc.inv_p_wf / 2, 0.5)
    p3_w = _ceil(2 * n3_wf / 16, 0.5)
    mos = {"MPI": ("pmos", rc.inv_p_wf, l, rc.inv_p_nf), "MNI": ("nmos", rc.inv_n_wf, l, rc.inv_n_nf),
           "MN3": ("nmos", n3_wf, l, 2), "MP3": ("pmos", p3_w, l, 1),
           "MNK": ("nmos", 4 * p3_w, l, 1), "MPR": ("pmos", n3_wf, l, 2)}
    mos.update({card: (kind, wf, fl or l, nf) for card, (kind, wf, fl, nf) in FIXED.items()})
    fig = model.trigger_figures(vclass, p3_w, 2 * n3_wf, l)
    c_d = decoupling_capacitance(vc["v_max"])
    i_pk = float(hbm_current(DETECT_VARIANT)[1].max())
    r = R_BARS * model.rppd_resistance(R_BAR_L, R_BAR_W)
    # C_F << C_D, so tau_F = R_F C_F; the gate length of C_F follows
    tau = MARGIN_SW * fig["v_sw"] * c_d / i_pk
    cf_l = _ceil(tau / r / fig["cf0_f_per_um2"] / (CF_NF * CF_W), 0.1)
    mos["MCF"] = ("pmos", CF_W, cf_l, CF_NF)
    return CentralClampSizing(vclass, rc.clamp_rows, rc.clamp_nf, rc.clamp_wf, rc.clamp_l,
                              R_BARS, R_BAR_L, R_BAR_W, CF_NF, CF_W, cf_l,
                              fig["cf0_f_per_um2"], fig["cfinv_f_per_um2"], fig["v_sw"], c_d, i_pk,
                              rc.i_on_a_per_um, rc.i_off_a_per_um, mos)

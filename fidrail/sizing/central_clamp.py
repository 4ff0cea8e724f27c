"""Sizing of the improved central clamp (thesis ch. II.2, Fig. II.19) for one voltage class.

Method (also written into the cell's sizing note):
  * (a) Decoupling capacitance C_D (II.2.2.1): the capacitance that alone holds the rail under the
    class's maximum voltage U_D = v_max during a 2 kV HBM discharge, U_D = (1/C_D) * int I_ESD dt
    (eq. II.2E) with I_ESD the two-pole discharge of eq. II.2C-D on OUR tester network
    (fidrail/simulation/hbm_network.yaml; omega0 = 1/sqrt(L C), see HBM_NETWORK.md).  A clamp
    must fire with any capacitance up to C_D beside it; a larger one protects the rail by itself.
  * (b) Detection filter R_F, C_F (II.2.2.2): high-pass, C_F from the rail to the detector
    output rc, R_F from rc to ground.  With C_D in parallel the filter current is
    I_F = I_ESD / (1 + C_D/C_F) (eq. II.2H), so V_out = R_F * I_F (eq. II.2P) peaks at
    R_F * C_F * I_pk / C_D for C_F << C_D.  It must reach the first inverter's switching threshold
    V_sw (DC, at vdd_nom) with a margin of MARGIN_SW, on the "slow" tester variant (the thesis's
    choice for detection): tau_F = R_F * C_F >= MARGIN_SW * V_sw * C_D / I_pk.  C_F is a MOS
    capacitor (PMOS, gate on rc, well on the rail): counted at its zero-bias capacitance, the
    bias it has when the discharge starts (its inverted value is 2.5-5 times larger); R_F is
    R_F_BARS rppd bars, C_F's gate length follows.  Checked by simulation: slow HBM into the
    cell with C_D (and fractions of it) in parallel, study (b) of the design note.
  * Keeper (II.2.3): NMOS Tk from the first inverter's output n1 to ground, gate on the clamp
    gate: once fired, the clamp holds itself on after rc has decayed (tau_F is ~100 times shorter
    than the RC clamp's 1 us).  Tk is 4 x the width of the first inverter's PMOS Tp3 it must
    overpower.
  * Noise immunity (II.2.4, Fig. II.15): inverter T2 (input rc, output vs) drives Tn1, which
    shorts R_F while the supply is established.  T2's NMOS is strong and its PMOS weak, so T2
    switches below the first inverter (V_sw) and vs stays low during a discharge.  Tn1 (10 um)
    holds rc down on a supply-noise step against C_F, inverted in standby; the noise bench and
    study (d) check it (not sized by a formula here).
  * Release: the thesis's latch stays on once a fast supply edge has fired it; Fidrail's check 2
    asks a fired clamp to let go within 10 us on a live supply.  T2's PMOS is therefore long
    (a weak current source) and vs carries a MOS capacitor C_V: vs rises some us after rc has
    fallen (the turn-off bench measures the release: 2-7 us); vs, inverted once more (T5, long-L devices so that the slowly rising vs draws no
    crowbar current), drives TpR.
  * TpR (II.2.5): PMOS from the rail to n1; it keeps n1 at the rail on power-up ramps and, wider
    than Tk, releases the keeper once vs is high.  SG13G2 has no low-V_T PMOS: TpR is the standard
    device; the slow-ramp study (e) checks that it suffices (a resistor is the thesis's fallback).
  * Amplifier (II.2.5): two inverters.  Tp4, which charges the clamp gate, is PULLUP_SHARE of the
    clamp width (in proportion to the clamp, for the response delay); Tn4 a quarter of it.
    Tn3 drives Tp4 + Tn4: N3_SHARE of Tp4; Tp3 = Tn3 / 16 (weak: low threshold V_sw).
  * Clamp NMOS: the RC clamp's (fidrail/sizing/rc_clamp.py): W = i_stress / I_on at mos_ss 125 C,
    Vgs = Vds = v_design, in rows of fingers chosen for the standby leakage budget; the same clamp
    body is drawn under both triggers.
"""
from __future__ import annotations

import math
from dataclasses import asdict, dataclass, field

import numpy as np

from fidrail.simulation import network
from fidrail.sizing import model, rc_clamp

V_ESD = 2000.0           # HBM precharge of Tab. II.1 and of the C_D figure
MARGIN_SW = 2.0          # V_out peak over the switching threshold, for corners and C_F's bias
DETECT_VARIANT = "slow"  # tester variant of the detection sizing (thesis: "Lent")
R_F_BARS, R_BAR_L, R_BAR_W = 8, 24.0, 1.0      # 8 short bars: a block as tall as C_F
CF_NF, CF_W = 2, 20.0
PULLUP_SHARE = 0.05
N3_SHARE = 0.17
TAB_II1_UD = (4.0, 5.0, 6.0, 7.0, 8.0, 9.0)     # the thesis's rows, recomputed on our network


@dataclass(frozen=True)
class Mos:
    kind: str            # "nmos" | "pmos": the class's device
    wf: float            # um per finger
    l: float
    nf: int = 1

    @property
    def w(self) -> float:
        return round(self.wf * self.nf, 3)


@dataclass(frozen=True)
class CentralClampSizing:
    vclass: str
    clamp_rows: int
    clamp_nf: int          # fingers per row
    clamp_wf: float
    clamp_l: float
    r_bars: int
    r_bar_l: float
    r_bar_w: float
    c_d: float             # F, (a)
    i_pk: float            # A, peak of eq. II.2C on the detection variant at V_ESD
    v_sw: float            # V, first inverter threshold at vdd_nom (tt)
    cf0_f_per_um2: float   # PMOS gate capacitance at zero bias (tt)
    cfinv_f_per_um2: float  # ... inverted (at -vdd_nom)
    mos: dict = field(default_factory=dict)      # card name -> Mos

    @property
    def clamp_w(self) -> float:
        return round(self.clamp_rows * self.clamp_nf * self.clamp_wf, 3)

    @property
    def r_f(self) -> float:
        return self.r_bars * model.rppd_resistance(self.r_bar_l, self.r_bar_w)

    @property
    def c_f0(self) -> float:
        m = self.mos["MCF"]
        return m.w * m.l * self.cf0_f_per_um2

    @property
    def tau_f(self) -> float:
        return self.r_f * self.c_f0

    @property
    def v_out_peak(self) -> float:
        """Eq. II.2H/II.2P: peak filter output with C_D in parallel."""
        return self.r_f * self.i_pk / (1 + self.c_d / self.c_f0)

    def as_dict(self) -> dict:
        d = asdict(self)
        d.update(clamp_w=self.clamp_w, r_f=self.r_f, c_f0=self.c_f0, tau_f=self.tau_f,
                 v_out_peak=self.v_out_peak)
        return d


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
    i = v_esd * net["C"] * w0 * w0 / s * np.exp(-a * t) * np.sinh(s * t)
    return t, i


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
    clamp = rc_clamp.size(vclass)
    rows, nf, wf = clamp.clamp_rows, clamp.clamp_nf, clamp.clamp_wf
    w_clamp = rows * nf * wf
    # amplifier: Tp4 in proportion to the clamp, the rest in proportion to Tp4
    p4 = Mos("pmos", _ceil(PULLUP_SHARE * w_clamp / 8, 0.5), l, 8)
    n4 = Mos("nmos", _ceil(p4.w / 4 / 2, 0.5), l, 2)
    n3 = Mos("nmos", _ceil(N3_SHARE * p4.w / 2, 0.5), l, 2)
    p3 = Mos("pmos", _ceil(n3.w / 16, 0.5), l, 1)
    mos = {
        "MP4": p4, "MN4": n4, "MN3": n3, "MP3": p3,
        "MNK": Mos("nmos", 4 * p3.w, l, 1),
        "MPR": Mos("pmos", n3.wf, l, 2),
        # noise immunity: T2 switches low (strong NMOS), its PMOS is the release timer's source.
        # No finger narrower than 1 um: mos_block finds no source/drain stripe to strap on it.
        "MN2": Mos("nmos", 4.0, l, 1),
        "MP2": Mos("pmos", 1.0, 40.0, 1),
        "MCV": Mos("nmos", 16.0, 10.0, 2),
        "MN5": Mos("nmos", 1.0, 4.0, 1),
        "MP5": Mos("pmos", 1.0, 4.0, 1),
        "MN1": Mos("nmos", 5.0, l, 2),
    }
    fig = model.trigger_figures(vclass, mos["MP3"].w, mos["MN3"].w, l)
    c_d = decoupling_capacitance(vc["v_max"])
    _, i = hbm_current(DETECT_VARIANT)
    i_pk = float(i.max())
    r_f = R_F_BARS * model.rppd_resistance(R_BAR_L, R_BAR_W)
    tau = MARGIN_SW * fig["v_sw"] * c_d / i_pk
    # C_F << C_D, so tau_F = R_F C_F; the gate length of C_F follows
    cf_l = _ceil(tau / r_f / fig["cf0_f_per_um2"] / (CF_NF * CF_W), 0.1)
    mos["MCF"] = Mos("pmos", CF_W, cf_l, CF_NF)
    return CentralClampSizing(vclass, rows, nf, wf, l, R_F_BARS, R_BAR_L, R_BAR_W, c_d, i_pk,
                              fig["v_sw"], fig["cf0_f_per_um2"], fig["cfinv_f_per_um2"], mos)


# ---- the sizing note's tables (fidrail.views.sizing_note) -----------------------------------

_ROLE = {
    "MCF": "detection capacitor C_F (gate on rc)", "MP2": "T2 PMOS (release-timer source)",
    "MN2": "T2 NMOS", "MCV": "release-timer capacitor C_V (gate on vs)", "MN1": "Tn1 (shorts R_F)",
    "MP5": "T5 PMOS", "MN5": "T5 NMOS", "MP3": "T3 PMOS", "MN3": "T3 NMOS",
    "MPR": "TpR (n1 pull-up, release)", "MNK": "keeper Tk", "MP4": "T4 PMOS Tp4 (charges the clamp gate)",
    "MN4": "T4 NMOS",
}


def figure_rows(s: CentralClampSizing, vc: dict) -> list[tuple[str, str, str]]:
    return [
        ("PMOS gate capacitance at zero bias (C_F as a discharge starts)", "mos_tt, 27 C",
         f"{s.cf0_f_per_um2 * 1e15:.2f} fF/um^2"),
        (f"PMOS gate capacitance inverted (-{vc['vdd_nom']} V, standby)", "mos_tt, 27 C",
         f"{s.cfinv_f_per_um2 * 1e15:.2f} fF/um^2"),
        (f"switching threshold V_sw of T3 ({s.mos['MP3'].w} / {s.mos['MN3'].w} um) at {vc['vdd_nom']} V",
         "mos_tt, 27 C", f"{s.v_sw:.3f} V"),
    ]


def result_rows(s: CentralClampSizing, vc: dict) -> list[tuple[str, str, str]]:
    dev = vc["devices"]
    rows = [("clamp MNC", dev["nmos"], f"W = {s.clamp_w:.1f} um (L = {s.clamp_l} um), {s.clamp_rows} row(s) "
             f"of {s.clamp_nf} fingers of {s.clamp_wf} um"),
            ("detection resistor R_F (RF)", "rppd", f"{s.r_bars} bars of {s.r_bar_w} um x {s.r_bar_l} um in "
             f"series: {s.r_f / 1e3:.1f} kOhm")]
    for card in ("MCF", "MN1", "MP2", "MN2", "MCV", "MP5", "MN5", "MP3", "MN3", "MPR", "MNK", "MP4", "MN4"):
        m = s.mos[card]
        rows.append((f"{_ROLE[card]} ({card})", dev[m.kind], f"W = {m.w:g} um ({m.nf} x {m.wf:g}), L = {m.l:g} um"))
    rows.append(("C_F at zero bias / inverted", "", f"{s.c_f0 * 1e12:.2f} / "
                 f"{s.mos['MCF'].w * s.mos['MCF'].l * s.cfinv_f_per_um2 * 1e12:.2f} pF"))
    rows.append(("tau_F = R_F C_F(0)", "", f"{s.tau_f * 1e9:.1f} ns"))
    return rows


def extra_sections(s: CentralClampSizing, vc: dict) -> str:
    net = network.load()
    tab = "\n".join(f"| {u:g} V{' (v_max)' if u == vc['v_max'] else ''} | {c * 1e9:.1f} nF |"
                    for u, c in tab_ii1(s.vclass))
    peaks = ", ".join(f"{v} {float(hbm_current(v)[1].max()):.3f} A" for v in net["variants"])
    return f"""## (a) Decoupling capacitance C_D (eq. II.2C-E, Tab. II.1 on our network)
2 kV HBM, tester network of fidrail/simulation/hbm_network.yaml (C = {net['C'] * 1e12:.0f} pF, R = {net['R']:.0f} Ohm;
the integral of eq. II.2C is the same for the three variants: V_ESD C = {V_ESD * net['C'] * 1e9:.0f} nC).  Peak of
eq. II.2C at 2 kV: {peaks}.

| U_D | C_D |
|---|---|
{tab}

Class limit v_max = {vc['v_max']} V: **C_D = {s.c_d * 1e9:.1f} nF**.

## (b) Detection filter with C_D in parallel (eq. II.2F-P)
| figure | value |
|---|---|
| I_pk, eq. II.2C, variant "{DETECT_VARIANT}", 2 kV | {s.i_pk:.3f} A |
| first-inverter threshold V_sw (T3 at {vc['vdd_nom']} V, tt) | {s.v_sw:.3f} V |
| required tau_F = {MARGIN_SW:g} V_sw C_D / I_pk | {MARGIN_SW * s.v_sw * s.c_d / s.i_pk * 1e9:.1f} ns |
| R_F, C_F(0), tau_F | {s.r_f / 1e3:.1f} kOhm, {s.c_f0 * 1e12:.2f} pF, {s.tau_f * 1e9:.1f} ns |
| V_out peak = R_F I_pk / (1 + C_D / C_F) | {s.v_out_peak:.3f} V (= {s.v_out_peak / s.v_sw:.2f} V_sw) |

The simulated checks of (b) with C_D in parallel, (c) the critical power-up slope, (d) the noise
transparency and (e) the slow-ramp currents are in [design.md](design.md)
(`python3 -m fidrail.simulation.studies`).
"""

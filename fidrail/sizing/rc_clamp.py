"""Sizing of the static RC-triggered clamp (thesis ch. II.1.2) for one voltage class.

Method (also written into the cell's sizing note):
  * tau = R*C.  The single inverter switches the clamp off when the RC node passes about half
    the rail, i.e. after ~0.7*tau, so 0.7*tau must outlast the HBM event (decay ~150 ns: three
    decay constants ~450 ns) -> tau >= 0.65 us; and tau must stay well under the supply ramps the
    clamp must ignore (>= 10 us in the voltage class) -> tau = 1 us.
  * R: rppd bars of w = 1 um, l = 48 um in series, 100 kOhm per 8 bars; C = tau/R from the kit
    model's gate capacitance per um^2 at nominal VDD (MOS capacitor).  A thin-oxide capacitor
    tunnels (lv: 0.2 nA/um^2 at 1.2 V, mos_ss 125 C: 0.16 uA for 10 pF), so lv takes 16 bars
    (200 kOhm) and half the capacitor; the thick-oxide hv capacitor does not tunnel: 8 bars.
  * Clamp width W = i_stress / I_on(V_design), I_on from the kit model at its slow corner
    (mos_ss, 125 C, Vgs = Vds = V_design = 0.9 * the class's maximum rail voltage), measured at
    the finger width drawn.  The fingers sit in rows of a fixed count (as many as the cell width
    takes, so that the source and drain straps, one per column shared by every row, carry
    i_stress under the ESD current rule).  Rows and finger width: the fewest rows whose
    standby leakage at mos_ss 125 C (clamp off-current at that finger width -- it falls with
    narrower fingers, the on-current per um barely does -- plus the capacitor's gate tunnelling
    and the inverter PMOS's off-current) stays within LEAK_BUDGET of the class's leakage limit;
    the rest of the limit is left to what the model does not count (junctions, wells).
    V_design leaves 10 % of the limit to the wiring: the clamp body puts the lv rows under the
    core-rail bands so that every strap lands on its rail within a few um (Magic R+C, lv: peak
    rail +0.11 V at tt over the schematic; the 1-row clamp below the bands lost 0.23 V).
  * Inverter: PMOS W_p = 5 % of the clamp width (turns the clamp gate on in well under 1 ns
    with the kit's PMOS), NMOS W_n = W_p/4 (low switching threshold: a slowly rising RC node
    releases the clamp early).
"""
from __future__ import annotations

from dataclasses import dataclass, asdict

from fidrail.sizing import model

TAU = 1e-6
R_BAR_L, R_BAR_W = 48.0, 1.0
R_BARS = {"lv": 16, "hv": 8}
LEAK_COUNTED = "clamp, capacitor, inverter PMOS"   # what the leakage estimate counts (sizing note)



@dataclass(frozen=True)
class RcClampSizing:
    vclass: str
    clamp: model.ClampFingers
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
    cox_f_per_um2: float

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
        d.update(clamp_w=self.clamp.w, r_ohm=self.r_ohm, c_farad=self.c_farad, tau=self.tau)
        return d

    def table(self) -> list[tuple[str, str, str]]:
        """(element, device, size) rows of the sizing note."""
        vc = model.voltage_class(self.vclass)
        n, p, l = vc["devices"]["nmos"], vc["devices"]["pmos"], self.clamp.l
        return [
            *self.clamp.table(n),
            ("trigger resistor RT", "rppd", f"{self.r_bars} bars of {self.r_bar_w} um x {self.r_bar_l} um in "
             f"series: R = {self.r_ohm / 1e3:.1f} kOhm"),
            ("trigger capacitor MCT", f"{n} gate", f"{self.cap_nf} fingers of {self.cap_w} um x {self.cap_l} um: "
             f"C = {self.c_farad * 1e12:.2f} pF"),
            ("time constant", "", f"tau = R C = {self.tau * 1e6:.3f} us"),
            ("inverter MPI / MNI", f"{p} / {n}", f"W = {self.inv_p_nf * self.inv_p_wf:.0f} / "
             f"{self.inv_n_nf * self.inv_n_wf:.0f} um, L = {l} um"),
        ]


# The capacitor's fingers are shaped to sit beside RT.
CAP_FINGERS_W = {"lv": (4, 20.0), "hv": (3, 40.0)}
INV_P_NF = 8


def size(vclass: str) -> RcClampSizing:
    r = R_BARS[vclass] * model.rppd_resistance(R_BAR_L, R_BAR_W)
    cap_nf, cap_w = CAP_FINGERS_W[vclass]
    cox = model.unit_figures(vclass)["cox_f_per_um2"]
    cap_l = model.ceil_step(TAU / r / cox / (cap_nf * cap_w), 0.1)

    def p_wf(clamp: model.ClampFingers) -> float:
        return model.ceil_step(0.05 * clamp.w / INV_P_NF, 0.5)

    def trigger_leak(clamp: model.ClampFingers, unit: dict) -> float:
        # the capacitor's gate tunnelling (rc sits at the rail) and the inverter PMOS's off-current
        return cap_nf * cap_w * cap_l * unit["i_gate_a_per_um2"] + INV_P_NF * p_wf(clamp) * unit["i_off_p_a_per_um"]

    clamp = model.clamp_fingers(vclass, trigger_leak)
    n_wf = model.ceil_step(INV_P_NF * p_wf(clamp) / 4 / 2, 0.5)
    return RcClampSizing(vclass, clamp, R_BARS[vclass], R_BAR_L, R_BAR_W, cap_nf, cap_w, cap_l,
                         INV_P_NF, p_wf(clamp), 2, n_wf, cox)

"""Sizing of the static RC-triggered clamp (Rivière, thesis, ch. II.1.2) for one voltage class.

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

import math
from dataclasses import dataclass, asdict

from fidrail import kit
from fidrail.sizing import model

TAU = 1e-6
R_BAR_L, R_BAR_W = 48.0, 1.0
R_BARS = {"lv": 16, "hv": 8}
LEAK_BUDGET = 0.75          # share of i_leak_max the counted leakage may take (mos_ss, 125 C)
MAX_ROWS = 12


@dataclass(frozen=True)
class RcClampSizing(model.RcTrigger):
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
    i_on_a_per_um: float   # at clamp_wf, mos_ss 125 C
    i_off_a_per_um: float  # at clamp_wf, mos_ss 125 C
    cox_f_per_um2: float
    i_gate_a_per_um2: float
    i_leak_est: float      # A, standby leakage the model counts (mos_ss, 125 C)

    def as_dict(self) -> dict:
        d = asdict(self)
        d.update(clamp_w=self.clamp_w, r_ohm=self.r_ohm, c_farad=self.c_farad, tau=self.tau)
        return d

    def kit_figures(self, vc: dict) -> list[tuple[str, str, str]]:
        return model.kit_figure_rows(vc, self)

    def table(self, vc: dict) -> list[tuple[str, str, str]]:
        """The sizing note's result rows: (element, device, size)."""
        n, p = vc["devices"]["nmos"], vc["devices"]["pmos"]
        return [
            model.clamp_row(vc, self),
            ("trigger resistor RT", "rppd", f"{self.r_bars} bars of {self.r_bar_w} um x {self.r_bar_l} um in series: "
                                            f"R = {self.r_ohm / 1e3:.1f} kOhm"),
            ("trigger capacitor MCT", f"{n} gate", f"{self.cap_nf} fingers of {self.cap_w} um x {self.cap_l} um: "
                                                   f"C = {self.c_farad * 1e12:.2f} pF"),
            ("time constant", "", f"tau = R C = {self.tau * 1e6:.3f} us"),
            ("inverter MPI / MNI", f"{p} / {n}", f"W = {self.inv_p_nf * self.inv_p_wf:.0f} / "
                                                 f"{self.inv_n_nf * self.inv_n_wf:.0f} um, L = {self.clamp_l} um"),
            ("standby leakage counted (clamp, capacitor, inverter PMOS)", "",
             f"{self.i_leak_est * 1e6:.3f} uA at mos_ss, 125 C (budget {LEAK_BUDGET * vc['i_leak_max'] * 1e6:.2f} uA "
             f"of the {vc['i_leak_max'] * 1e6:.0f} uA limit)"),
        ]


# Fingers per clamp row: as many as the cell width takes (finger pitch 1.19 um lv in 80 um,
# 1.51 um hv in 100 um); the capacitor's fingers are shaped to sit beside RT.
FINGERS = {"lv": 60, "hv": 60}
CAP_FINGERS_W = {"lv": (4, 20.0), "hv": (3, 40.0)}


def _ceil(v: float, step: float) -> float:
    return round(math.ceil(v / step - 1e-9) * step, 3)


def _finger_w(vclass: str, rows: int, nf: int) -> tuple[float, dict]:
    """Narrowest finger width (0.1 um steps) whose rows carry i_stress, with the unit figures
    measured at that width (the on-current per um depends on it, weakly)."""
    i_stress = model.voltage_class(vclass)["i_stress"]
    wf = _ceil(i_stress / model.unit_figures(vclass)["i_on_a_per_um"] / (rows * nf), 0.1)
    for _ in range(5):
        unit = model.unit_figures(vclass, wf)
        need = _ceil(i_stress / unit["i_on_a_per_um"] / (rows * nf), 0.1)
        if need <= wf:
            return wf, unit
        wf = need
    raise kit.FidrailError(f"{vclass}: clamp finger width does not settle ({wf} um)")


def size(vclass: str) -> RcClampSizing:
    vc = model.voltage_class(vclass)
    l_min = vc["devices"]["l_min_um"]
    nf = FINGERS[vclass]
    r = R_BARS[vclass] * model.rppd_resistance(R_BAR_L, R_BAR_W)
    cap_nf, cap_w = CAP_FINGERS_W[vclass]
    p_nf = 8
    for rows in range(1, MAX_ROWS + 1):
        wf, unit = _finger_w(vclass, rows, nf)
        cap_l = _ceil(TAU / r / unit["cox_f_per_um2"] / (cap_nf * cap_w), 0.1)
        p_wf = _ceil(0.05 * rows * nf * wf / p_nf, 0.5)
        leak = (rows * nf * wf * unit["i_off_a_per_um"] + cap_nf * cap_w * cap_l * unit["i_gate_a_per_um2"]
                + p_nf * p_wf * unit["i_off_p_a_per_um"])
        if leak <= LEAK_BUDGET * vc["i_leak_max"]:
            break
    else:
        raise kit.FidrailError(f"{vclass}: no clamp of <= {MAX_ROWS} rows meets the leakage budget")
    n_nf, n_wf = 2, _ceil(p_nf * p_wf / 4 / 2, 0.5)
    return RcClampSizing(vclass, rows, nf, wf, l_min, R_BARS[vclass], R_BAR_L, R_BAR_W,
                         cap_nf, cap_w, cap_l, p_nf, p_wf, n_nf, n_wf,
                         unit["i_on_a_per_um"], unit["i_off_a_per_um"], unit["cox_f_per_um2"],
                         unit["i_gate_a_per_um2"], leak)

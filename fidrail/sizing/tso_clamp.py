"""Sizing of the timed-shutoff clamp (Rivière, thesis, ch. IV.1, the cut-off cell) for one voltage class.

Method (also written into the cell's sizing note):
  * Circuit.  A short detection RC (RT from the rail to `rc`, MOS capacitor MCT to ground) and
    inverter MP1/MN1 give a trigger pulse `trig` on a fast rail edge.  `trig` pulls the latch node
    `x` low (MNT); the last inverter MPI/MNI turns the clamp gate `gate` on, and the keeper
    MNK (gate `gate`) in series with MNE (gate `en`) holds `x` low after the trigger pulse ends;
    MPK (gate `gate`) holds it high while the clamp is off: MPI/MNI and MPK/MNK are a latch
    whose low side only exists while the timer runs (MNE), so that the latch cannot come up
    "on" by itself during a slow power-up, when every device is below threshold.  The same
    pulse empties the timer node `ve` (MNR).  The timer is the thesis's cut-off cell: Tp1 (MPT,
    long PMOS, gate grounded) charges `ve`, whose inverter T2 (MP2/MN2) has the capacitor C (MCM,
    a PMOS in its own n-well) from its output `vm` back to `ve`: Miller's theorem multiplies C by
    (1 + A) (eq. IV.1H, tau = (1 + A) C R_Tp1), so `vm` slews down at about I_Tp1 / C while `ve`
    sits at T2's threshold.  When `vm` crosses the threshold of T3 (MP3/MN3), the enable `en`
    (T4, MP4/MN4) falls: MNE opens the keeper and MPR pulls `x` high: the clamp turns off.  Tp4
    (MPH, gate `en`) then holds `ve` at the rail (ch. IV.1.4: no re-start from a `ve` left half
    way, the oscillation of ch. IV.1.3).  At DC `en` is low: the latch is reset and the clamp held
    off statically.  T2 is strong (W 8/4 um, 2 x minimum length) so that it refills C within the
    trigger pulse, and Tp4 weak (4 x minimum length) so that T2 holds `vm` while Tp4 lifts `ve`:
    C would otherwise couple that step back into `vm` and the enable would chatter (seen in the
    hv power-up ramp as 10-20 uA spikes).  RG (below) holds the clamp gate at ground while the
    rail is too low for the latch to have a state.
  * Detection: tau_det = R C = 50 ns.  The latch only needs a short pulse, so tau_det can be
    short: the trigger needs the rail to outrun `rc` by about half the rail, i.e. a rise of
    vdd_nom in < ~2 tau_det (HBM rises in 2-10 ns; the 10 us power-up ramp leaves `rc` a few mV
    behind).  R: 8 rppd bars of 1 um x 12 um (short bars: the trigger rows are low);
    C = tau_det / R from the kit's gate capacitance.
  * On-time: longer than the HBM event (decay ~150 ns, so ~1 us for seven decay constants) and
    well below the turn-off limit t_off_max at the slow corner.  Estimate: the enable falls when
    `vm` has slewed by about vdd_nom / 2, so T_on ~ C_M (vdd_nom / 2) / I_Tp1, with I_Tp1 from
    the kit model at tt (Vsg = vdd_nom, Vsd = vdd_nom / 2; Tp1 0.5 um wide, the narrowest
    finger the layout can contact, and long).  C_M is sized for T_on = 2 us;
    the benches measure the real on-time (the turn-off check's gate-off time; the note gives
    both: the PMOS capacitor is partly depleted during the swing, and Tp1 leaves saturation).
  * Clamp MNC and its driver MPI/MNI: the RC clamp's (fidrail.sizing.rc_clamp: W from I_on at
    mos_ss, 125 C, V_design, in rows of fingers narrow enough for the leakage budget; PMOS 5 % of
    W), so both cells follow any re-sizing of the clamp.  The standby leakage counted adds this
    cell's second capacitor (MCM tunnels like MCT on thin oxide).
  * Latch and timer logic: small devices, two fingers each (MP1/MN1 four, below); the trigger
    NMOS MNT (6 um) twice the width of MPR and MPK that it overrides while `en` is still low; the
    keeper MNK/MNE 2 um; MP1/MN1 skewed low (NMOS twice the PMOS) so that a supply-noise step,
    which lifts the rail but leaves `rc` near the old rail, does not trigger.  The hold does not race the trigger pulse by
    a small margin: `en` is up 2-6 ns after `trig` rises, `trig` falls 16-25 ns after it (tau_det;
    measured on the schematic and the klayout-pex CC netlist, ss and ff, both classes), so the
    keeper is on for >= 10 ns before MNT lets go.
  * Trigger speed (measured, hv, mos_ss 125 C, slow HBM tester).  The tester's 10 pF terminal
    capacitance lifts the rail to 4 V within 0.5 ns of the relay closing, before the HBM current
    flows: the clamp gate must rise within that time.  The RC clamp's inverter does (its input `rc`
    stays at ground); here `x` follows the rail through MPK and MPR (`en` is still low: the timer
    starts a few ns later) until `trig` lets MNT pull it down, so the gate lagged and the rail
    peaked at 5.12 V on the schematic, 5.47 V on the Magic R+C netlist (v_max 5.3 V), against
    4.62 V at the clamp's steady current.  `trig` was the slow link: with MP1 2 um it had reached
    only 0.65 V when the rail passed 1.9 V.  MNT wider made it worse (6 -> 12 -> 24 -> 48 um:
    4.87, 4.91, 5.00 V, a heavier load on `trig`); MP1/MN1 twice as wide (4/8 um, the skew kept)
    gave 4.62 V, the clamp's steady figure (4.64 V with RG, below).  MP1/MN1 are four fingers
    each, so the trigger rows keep their height (the hv rows fill the clamp body's free region).
    Extracted, worst tester variant: Magic R+C 5.11 V, klayout-pex CC 4.76 V (hv, ss).
  * Gate pull-down RG (Rivière, thesis, ch. II.2.5: where the kit has no low-Vt PMOS for the pull-up TpR, a
    plain resistor): RG_BARS rppd bars from the clamp gate to ground.  On a slow power-up the rail
    spends microseconds below the devices' threshold, where the latch has no state: every node sits
    at a ratio of leakage currents, the clamp gate near half the rail, and the wide clamp conducts
    (lv, mos_ss 125 C, 10 us ramp, klayout-pex CC netlist: gate 0.19 V at a 0.36 V rail, 23.5 uA,
    limit 10 uA; Magic R+C 11.1 uA; the wiring capacitance on `x` makes it lag further).  A
    resistor is ohmic at any rail voltage and holds the gate at ground against the driver's
    subthreshold current: lv ss 1.58 uA on the klayout-pex CC netlist, 1.87 uA on the Magic R+C
    one (the cell's displacement current and leakage), gate < 5 mV.
    It sits on the gate rather than pulling `x` to the rail (the thesis's place for it): a pull-up
    on `x` fights the keeper MNK/MNE, which is weak in the tail of the HBM discharge (rail < 1 V);
    measured (hv, ss), it released the latch at 0.7 us with 12 mA still flowing and the rail rose
    to 8.6 V.  On the gate it draws V/RG through the driver while the clamp is on and nothing at
    DC (the gate is at ground).  Four bars (12.8 kOhm): the ramp figure is the same from 6.4 to
    25.5 kOhm (lv ss, 1.55 uA), the hv ss peak rises by 37 / 20 / 10 mV at 6.4 / 12.8 / 25.5 kOhm
    (MPI's drop at 0.36 mA), and four bars fit beside RT in the hv rows.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, asdict

from fidrail.sizing import model, rc_clamp

TAU_DET = 50e-9
T_ON = 2e-6
R_BARS, R_BAR_L, R_BAR_W = 8, 12.0, 1.0
RG_BARS = 4                  # the gate pull-down, bars as RT's
TP1_W, TP1_L = 0.5, 33.0     # 0.5 um: the narrowest finger whose stripe takes a Via1
# Logic devices: (W um, fingers, L in units of the class's minimum length).  Two fingers of at
# least 0.5 um each (mos_block's source/drain straps; the hv minimum width).
LOGIC = {"MP1": (4.0, 4, 1), "MN1": (8.0, 4, 1), "MNT": (6.0, 2, 1), "MNK": (2.0, 2, 1), "MNE": (2.0, 2, 1),
         "MPK": (1.0, 2, 1),
         "MPR": (2.0, 2, 1), "MNR": (4.0, 2, 1), "MP2": (8.0, 2, 2), "MN2": (4.0, 2, 2),
         "MP3": (1.0, 2, 1), "MN3": (1.0, 2, 1), "MP4": (2.0, 2, 1), "MN4": (1.0, 2, 1),
         "MPH": (1.0, 2, 4)}
CAP_NF_W = {"lv": (2, 10.0, 4, 10.0), "hv": (4, 10.0, 4, 10.0)}   # MCT (nf, w), MCM (nf, w)


@dataclass(frozen=True)
class TsoClampSizing(model.RcTrigger):
    vclass: str
    clamp_rows: int
    clamp_nf: int
    clamp_wf: float
    clamp_l: float
    inv_p_nf: int
    inv_p_wf: float
    inv_n_nf: int
    inv_n_wf: float
    r_bars: int
    r_bar_l: float
    r_bar_w: float
    rg_bars: int
    cap_nf: int
    cap_w: float
    cap_l: float
    cm_nf: int
    cm_w: float
    cm_l: float
    tp1_w: float
    tp1_l: float
    i_tp1: float             # A, tt 27 C
    vdd_nom: float
    i_on_a_per_um: float     # the clamp's unit figures (rc_clamp's, at its finger width)
    i_off_a_per_um: float
    cox_f_per_um2: float
    i_gate_a_per_um2: float
    i_leak_est: float        # A, standby leakage the model counts (mos_ss, 125 C)

    @property
    def rg_ohm(self) -> float:
        return self.rg_bars * model.rppd_resistance(self.r_bar_l, self.r_bar_w)

    @property
    def cm_farad(self) -> float:
        return self.cm_nf * self.cm_w * self.cm_l * self.cox_f_per_um2

    @property
    def t_on_estimate(self) -> float:
        return self.cm_farad * self.vdd_nom / 2 / self.i_tp1

    def as_dict(self) -> dict:
        d = asdict(self)
        d.update(clamp_w=self.clamp_w, r_ohm=self.r_ohm, rg_ohm=self.rg_ohm, c_farad=self.c_farad, tau=self.tau,
                 cm_farad=self.cm_farad, t_on_estimate=self.t_on_estimate)
        return d

    def kit_figures(self, vc: dict) -> list[tuple[str, str, str]]:
        return model.kit_figure_rows(vc, self) + [
            (f"Tp1 ({self.tp1_w} um x {self.tp1_l} um) current at Vsg = {self.vdd_nom} V, "
             f"Vsd = {self.vdd_nom / 2} V", "mos_tt, 27 C", f"{self.i_tp1 * 1e6:.3f} uA")]

    def table(self, vc: dict) -> list[tuple[str, str, str]]:
        """The sizing note's result rows: (element, device, size)."""
        n, p = vc["devices"]["nmos"], vc["devices"]["pmos"]
        logic = ", ".join(f"{k} {w:g}" for k, (w, _, _) in LOGIC.items())
        return [
            model.clamp_row(vc, self),
            ("detection resistor RT", "rppd", f"{self.r_bars} bars of {self.r_bar_w} um x {self.r_bar_l} um in "
                                              f"series: R = {self.r_ohm / 1e3:.1f} kOhm"),
            ("detection capacitor MCT", f"{n} gate", f"{self.cap_nf} fingers of {self.cap_w} um x {self.cap_l} um: "
                                                     f"C = {self.c_farad * 1e12:.2f} pF"),
            ("detection time constant", "", f"tau_det = R C = {self.tau * 1e9:.0f} ns"),
            ("gate pull-down RG", "rppd", f"{self.rg_bars} bars of {self.r_bar_w} um x {self.r_bar_l} um in "
                                          f"series: R = {self.rg_ohm / 1e3:.1f} kOhm"),
            ("clamp driver MPI / MNI", f"{p} / {n}", f"W = {self.inv_p_nf * self.inv_p_wf:.0f} / "
                                                     f"{self.inv_n_nf * self.inv_n_wf:.0f} um, L = {self.clamp_l} um"),
            ("timer Tp1 (MPT)", p, f"W = {self.tp1_w} um, L = {self.tp1_l} um, gate grounded"),
            ("Miller capacitor C (MCM)", f"{p} gate", f"{self.cm_nf} fingers of {self.cm_w} um x {self.cm_l} um: "
                                                      f"C = {self.cm_farad * 1e12:.2f} pF"),
            ("on-time estimate", "", f"T_on ~ C (vdd_nom / 2) / I_Tp1 = {self.t_on_estimate * 1e6:.2f} us "
                                     f"(measured: turn-off check, gate below v_th)"),
            ("latch and timer logic", f"{p} / {n}", f"W (um): {logic}; L = 1, 2 or 4 x {self.clamp_l} um "
                                                     f"(fidrail/sizing/tso_clamp.py LOGIC)"),
            ("standby leakage counted (clamp, both capacitors, driver PMOS)", "",
             f"{self.i_leak_est * 1e6:.3f} uA at mos_ss, 125 C (limit {vc['i_leak_max'] * 1e6:.0f} uA)"),
        ]


def size(vclass: str) -> TsoClampSizing:
    vc = model.voltage_class(vclass)
    unit = model.unit_figures(vclass)
    rc = rc_clamp.size(vclass)
    vdd = vc["vdd_nom"]
    r = R_BARS * model.rppd_resistance(R_BAR_L, R_BAR_W)
    cap_nf, cap_w, cm_nf, cm_w = CAP_NF_W[vclass]
    cap_l = math.ceil(TAU_DET / r / unit["cox_f_per_um2"] / (cap_nf * cap_w) / 0.1) * 0.1
    i_tp1 = model.drain_current(vclass, "pmos", TP1_W, TP1_L, vdd, vdd / 2)
    cm = T_ON * i_tp1 / (vdd / 2)
    cm_l = math.ceil(cm / unit["cox_f_per_um2"] / (cm_nf * cm_w) / 0.1) * 0.1
    # standby: clamp off-current, gate tunnelling of both MOS capacitors (each has its gate at a
    # rail at DC), off-current of the clamp driver's PMOS (its gate is at the rail)
    unit_wf = model.unit_figures(vclass, rc.clamp_wf)
    leak = (rc.clamp_w * rc.i_off_a_per_um + rc.i_gate_a_per_um2 * (cap_nf * cap_w * cap_l + cm_nf * cm_w * cm_l)
            + rc.inv_p_nf * rc.inv_p_wf * unit_wf["i_off_p_a_per_um"])
    return TsoClampSizing(vclass, rc.clamp_rows, rc.clamp_nf, rc.clamp_wf, rc.clamp_l,
                          rc.inv_p_nf, rc.inv_p_wf, rc.inv_n_nf, rc.inv_n_wf,
                          R_BARS, R_BAR_L, R_BAR_W, RG_BARS, cap_nf, cap_w, round(cap_l, 3),
                          cm_nf, cm_w, round(cm_l, 3), TP1_W, TP1_L,
                          i_tp1, vdd, rc.i_on_a_per_um, rc.i_off_a_per_um, unit["cox_f_per_um2"],
                          rc.i_gate_a_per_um2, leak)

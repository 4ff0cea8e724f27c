"""Sizing of the multi-RC-triggered clamp (Rivière, thesis, ch. II.1.2, Fig. II.9; Li et al., "Design and
characterization of a multi-RC-triggered MOSFET-based power clamp for on-chip ESD protection", EOS/ESD
Symposium 2006, as Rivière's bibliography gives it) for one voltage class.

Method (also written into the cell's sizing note):
  * Configuration: detection separated from holding.  A fast RC (RT, MCT) detects the event on
    node rc (node A); three inverters drive the clamp gate (rc -> hold -> drv -> gate); the slow
    holding RC sits on node hold (node B): MCH from hold to ground, RH in series with stage 1's
    NMOS.  When rc falls, stage 1's PMOS charges MCH to the rail in a few ns; when rc has
    recovered, MCH can only discharge through RH, so hold stays above stage 2's switching point
    for ~TAU_HOLD and the clamp stays on.  Node B rather than C or D: in standby hold sits at
    0 V, so the large holding capacitor has no bias across it (a thin-oxide capacitor there
    does not tunnel; a capacitor on C or D would sit at the full rail), and its capacitor to
    ground keeps hold low on supply noise (a capacitor to ground on C or D would hold the clamp
    on during every power-up instead).
  * Detection: TAU_DETECT = 25 ns, longer than the slowest HBM rise (10 ns, JS-001) so that rc
    lags the rail through the rising edge, and 400 times shorter than the fastest power-up ramp
    (10 us), so that rc follows a ramp within a few mV (the single-RC clamp needs tau = 1 us and
    lags a ramp by 0.1 V).  RT: rppd bars of 0.5 um x 24 um (the narrowest rppd, Rppd.a: half
    the area of 1 um bars per ohm); MCT = TAU_DETECT / RT from the kit model's gate capacitance
    per um^2 (MOS capacitor).
  * Holding: TAU_HOLD = 0.6 us: hold falls from the rail to stage 2's switching point (under
    half the rail, MN2 = 2 x MP2) in ~0.8 TAU_HOLD = 0.48 us, longer than three decay constants
    of the HBM event (~450 ns).  RH: rppd bars of 0.5 um x 24 um; MCH = TAU_HOLD / RH.
  * Clamp MNC and stage 3 MPI / MNI (drives the clamp gate): the RC clamp's
    (fidrail.sizing.rc_clamp: W from I_on at mos_ss, 125 C, V_design, in rows of fingers narrow
    enough for the leakage budget; PMOS 5 % of W, NMOS a quarter of it), so this cell follows
    any re-sizing of the clamp.  Stage 1's PMOS MP1 = MPI: it charges MCH (pF) within the HBM
    rise as MPI charges the clamp gate; MN1 is small, RH sets the discharge.
  * Stage 2 (MP2 / MN2): MN2 = 2 x MP2 (low switching point: hold's slow fall keeps drv low;
    MP2 strong enough to pull drv and MCD up with the rail on a 10 us power-up ramp).
    MCD, a capacitor from drv to ground of CD_RATIO x MPI's gate capacitance, keeps drv low while
    the rail jumps in the first ns of the event (MPI's gate-source capacitance would otherwise
    couple drv up with the rail before hold has risen, and the clamp would open late).
  * Standby leakage counted: the clamp's off-current, the gate tunnelling of the capacitors
    biased at the rail in standby (MCT on rc, MCD on drv; MCH sits at 0 V) and the off-current
    of MP1 and MPI (their gates at the rail).
"""
from __future__ import annotations

from dataclasses import asdict, dataclass

from fidrail.sizing import model, rc_clamp

TAU_DETECT = 25e-9
TAU_HOLD = 0.6e-6
R_BAR_L, R_BAR_W = 24.0, 0.5
RT_BARS, RH_BARS = 2, 8
CD_RATIO = 5.0
# Capacitor shapes per class, (fingers, finger width in um; the length follows from C), shaped
# to sit in the trigger's rows (thin-oxide lv is 2.9 x denser than thick-oxide hv).
CAP_SHAPES = {"lv": {"MCT": (1, 10.0), "MCH": (1, 40.0), "MCD": (1, 10.0)},
              "hv": {"MCT": (1, 15.0), "MCH": (4, 16.0), "MCD": (1, 15.0)}}
# Stage 1 NMOS and stage 2: (W um, fingers, L in units of the class's minimum length).
LOGIC = {"MN1": (4.0, 1, 1), "MP2": (16.0, 2, 1), "MN2": (32.0, 4, 1)}


@dataclass(frozen=True)
class Cap:
    nf: int
    w: float            # um per finger
    l: float

    def farad(self, cox: float) -> float:
        return self.nf * self.w * self.l * cox


@dataclass(frozen=True)
class MrcClampSizing(model.RcTrigger):
    vclass: str
    clamp_rows: int
    clamp_nf: int
    clamp_wf: float
    clamp_l: float
    inv_p_nf: int            # stage 3 (and stage 1's PMOS)
    inv_p_wf: float
    inv_n_nf: int
    inv_n_wf: float
    r_bars: int              # detection RT (model.RcTrigger: r_ohm, c_farad, tau are the detection RC's)
    r_bar_l: float
    r_bar_w: float
    cap_nf: int              # detection MCT
    cap_w: float
    cap_l: float
    rh_bars: int
    ch: Cap
    cd: Cap
    i_on_a_per_um: float     # the clamp's unit figures (rc_clamp's, at its finger width)
    i_off_a_per_um: float
    cox_f_per_um2: float
    i_gate_a_per_um2: float
    i_leak_est: float        # A, standby leakage the model counts (mos_ss, 125 C)

    @property
    def rh_ohm(self) -> float:
        return self.rh_bars * model.rppd_resistance(self.r_bar_l, self.r_bar_w)

    @property
    def tau_hold(self) -> float:
        return self.rh_ohm * self.ch.farad(self.cox_f_per_um2)

    def as_dict(self) -> dict:
        d = asdict(self)
        d.update(clamp_w=self.clamp_w, r_ohm=self.r_ohm, c_farad=self.c_farad, tau=self.tau, rh_ohm=self.rh_ohm,
                 ch_farad=self.ch.farad(self.cox_f_per_um2), cd_farad=self.cd.farad(self.cox_f_per_um2),
                 tau_hold=self.tau_hold)
        return d

    def kit_figures(self, vc: dict) -> list[tuple[str, str, str]]:
        return model.kit_figure_rows(vc, self)

    def table(self, vc: dict) -> list[tuple[str, str, str]]:
        """The sizing note's result rows: (element, device, size)."""
        n, p = vc["devices"]["nmos"], vc["devices"]["pmos"]

        def res(bars: int, ohm: float) -> str:
            return f"{bars} bars of {self.r_bar_w} um x {self.r_bar_l} um in series: R = {ohm / 1e3:.1f} kOhm"

        def cap(c: Cap) -> str:
            return f"{c.nf} finger(s) of {c.w} um x {c.l} um: C = {c.farad(self.cox_f_per_um2) * 1e12:.2f} pF"

        def logic(name: str) -> str:
            w, nf, lf = LOGIC[name]
            return f"W = {w:g} um ({nf} x {w / nf:g} um)"

        mpi = f"W = {self.inv_p_nf * self.inv_p_wf:g} um ({self.inv_p_nf} x {self.inv_p_wf:g} um)"
        return [
            model.clamp_row(vc, self),
            ("detection resistor RT (rail -> rc)", "rppd", res(self.r_bars, self.r_ohm)),
            ("detection capacitor MCT (rc)", f"{n} gate", cap(Cap(self.cap_nf, self.cap_w, self.cap_l))),
            ("detection time constant", "", f"tau_detect = R C = {self.tau * 1e9:.1f} ns"),
            ("stage 1 MP1 / MN1 (rc -> hold)", f"{p} / {n}", f"{mpi} / {logic('MN1')}, L = {self.clamp_l} um"),
            ("holding resistor RH (hold -> MN1)", "rppd", res(self.rh_bars, self.rh_ohm)),
            ("holding capacitor MCH (hold)", f"{n} gate", cap(self.ch)),
            ("holding time constant", "", f"tau_hold = {self.tau_hold * 1e6:.3f} us"),
            ("stage 2 MP2 / MN2 (hold -> drv)", f"{p} / {n}", f"{logic('MP2')} / {logic('MN2')}, L = {self.clamp_l} um"),
            ("drv capacitor MCD", f"{n} gate", cap(self.cd)),
            ("stage 3 MPI / MNI (drv -> gate)", f"{p} / {n}",
             f"{mpi} / W = {self.inv_n_nf * self.inv_n_wf:g} um ({self.inv_n_nf} x {self.inv_n_wf:g} um), "
             f"L = {self.clamp_l} um"),
            ("standby leakage counted (clamp, MCT and MCD, MP1 and MPI)", "",
             f"{self.i_leak_est * 1e6:.3f} uA at mos_ss, 125 C (limit {vc['i_leak_max'] * 1e6:.0f} uA)"),
        ]


def size(vclass: str) -> MrcClampSizing:
    rc = rc_clamp.size(vclass)
    cox = model.unit_figures(vclass)["cox_f_per_um2"]
    shapes = CAP_SHAPES[vclass]
    r_bar = model.rppd_resistance(R_BAR_L, R_BAR_W)

    def cap(name: str, c: float) -> Cap:
        nf, w = shapes[name]
        return Cap(nf, w, rc_clamp._ceil(c / cox / (nf * w), 0.1))

    ct = cap("MCT", TAU_DETECT / (RT_BARS * r_bar))
    ch = cap("MCH", TAU_HOLD / (RH_BARS * r_bar))
    mpi_w = rc.inv_p_nf * rc.inv_p_wf
    cd = cap("MCD", CD_RATIO * mpi_w * rc.clamp_l * cox)
    unit_wf = model.unit_figures(vclass, rc.clamp_wf)
    leak = (rc.clamp_w * rc.i_off_a_per_um
            + rc.i_gate_a_per_um2 * sum(c.nf * c.w * c.l for c in (ct, cd))
            + 2 * mpi_w * unit_wf["i_off_p_a_per_um"])
    return MrcClampSizing(vclass, rc.clamp_rows, rc.clamp_nf, rc.clamp_wf, rc.clamp_l,
                          rc.inv_p_nf, rc.inv_p_wf, rc.inv_n_nf, rc.inv_n_wf,
                          RT_BARS, R_BAR_L, R_BAR_W, ct.nf, ct.w, ct.l, RH_BARS, ch, cd,
                          rc.i_on_a_per_um, rc.i_off_a_per_um, cox, rc.i_gate_a_per_um2, leak)

"""Sizing of the multi-RC-triggered clamp (thesis ch. II.1.2, Fig. II.9; Li et al., EOS/ESD 2006)
for one voltage class.

Method (also written into the cell's sizing note):
  * Configuration: detection separated from holding.  A fast RC (RT, CT) detects the event on
    node rc (node A); three inverters drive the clamp gate (rc -> hold -> drv -> gate); the slow
    holding RC sits on node hold (node B): CH from hold to ground, RH in series with stage 1's
    NMOS.  When rc falls, stage 1's PMOS charges CH to the rail in a few ns; when rc has
    recovered, CH can only discharge through RH, so hold stays above stage 2's switching point
    for ~TAU_HOLD and the clamp stays on.  Node B rather than C or D: in standby hold sits at
    0 V, so the large holding capacitor has no bias across it (a thin-oxide capacitor there
    does not tunnel; a capacitor on C or D would sit at the full rail), and its capacitor to
    ground keeps hold low on supply noise (a capacitor to ground on C or D would hold the clamp
    on during every power-up instead).
  * Detection: TAU_DETECT = 25 ns, longer than the slowest HBM rise (10 ns, JS-001) so that rc
    lags the rail through the rising edge, and 400 times shorter than the fastest power-up ramp
    (10 us), so that rc follows a ramp within a few mV (the single-RC clamp needs tau = 1 us and
    lags a ramp by 0.1 V).  RT: rppd bars of 0.5 um x 24 um (the narrowest rppd, Rppd.a: half
    the area of 1 um bars per ohm); CT = TAU_DETECT / RT from the kit
    model's gate capacitance per um^2 (MOS capacitor).
  * Holding: TAU_HOLD = 0.6 us: hold falls from the rail to stage 2's switching point (under
    half the rail, MN2 = 2 x MP2) in ~0.8 TAU_HOLD = 0.48 us, longer than three decay constants
    of the HBM event (~450 ns).  RH: rppd bars of 0.5 um x 24 um; CH = TAU_HOLD / RH.
  * Clamp width W = i_stress / I_on(V_design), I_on from the kit model at its slow corner
    (mos_ss, 125 C, Vgs = Vds = V_design = 0.9 * the class's maximum rail voltage) -- the shared
    clamp sizing of fidrail.sizing.model (rows, finger width and leakage budget).
  * Stage 3 (MPI / MNI, drives the clamp gate): PMOS W_p = 5 % of the clamp width, NMOS W_n =
    W_p / 4, as in the single-RC clamp.  Stage 1's PMOS MP1 = MPI: it charges CH (pF) within the
    HBM rise as MPI charges the clamp gate; MN1 is small, RH sets the discharge.
  * Stage 2 (MP2 / MN2): MN2 = 2 x MP2 (low switching point: hold's slow fall keeps drv low;
    MP2 strong enough to pull drv and CD up with the rail on a 10 us power-up ramp).
    CD, a capacitor from drv to ground of CD_RATIO x MPI's gate capacitance, keeps drv low while
    the rail jumps in the first ns of the event (MPI's gate-source capacitance would otherwise
    couple drv up with the rail before hold has risen, and the clamp would open late).
"""
from __future__ import annotations

from dataclasses import asdict, dataclass

from fidrail.sizing import model

TAU_DETECT = 25e-9
TAU_HOLD = 0.6e-6
R_BAR_L, R_BAR_W = 24.0, 0.5
RT_BARS, RH_BARS = 2, 8
CD_RATIO = 5.0
# Capacitor shapes per class (fingers, finger width in um; the length follows from C): sized to
# sit in the trigger's columns (thin-oxide lv is 2.9 x denser than thick-oxide hv).
CAP_SHAPES = {"lv": {"CT": (1, 10.0), "CH": (1, 40.0), "CD": (1, 10.0)},
              "hv": {"CT": (1, 15.0), "CH": (1, 70.0), "CD": (1, 15.0)}}
MN1_W = 4.0             # um, one finger
MP2_NF, MOS_WF = 2, 8.0   # stage 2: MP2 2 fingers, MN2 4 fingers, 8 um each
INV_P_NF = 8
LEAK_COUNTED = "clamp, capacitors at the rail, PMOS"   # what the leakage estimate counts (sizing note)



@dataclass(frozen=True)
class Mos:
    nf: int
    wf: float          # um per finger
    l: float

    @property
    def w(self) -> float:
        return round(self.nf * self.wf, 3)


@dataclass(frozen=True)
class MrcClampSizing:
    vclass: str
    clamp: model.ClampFingers
    rt_bars: int
    rh_bars: int
    r_bar_l: float
    r_bar_w: float
    ct: Mos
    ch: Mos
    cd: Mos
    mp1: Mos
    mn1: Mos
    mp2: Mos
    mn2: Mos
    mpi: Mos
    mni: Mos
    cox_f_per_um2: float

    def _r(self, bars: int) -> float:
        return bars * model.rppd_resistance(self.r_bar_l, self.r_bar_w)

    def _c(self, m: Mos) -> float:
        return m.w * m.l * self.cox_f_per_um2

    @property
    def rt_ohm(self) -> float:
        return self._r(self.rt_bars)

    @property
    def rh_ohm(self) -> float:
        return self._r(self.rh_bars)

    @property
    def tau_detect(self) -> float:
        return self.rt_ohm * self._c(self.ct)

    @property
    def tau_hold(self) -> float:
        return self.rh_ohm * self._c(self.ch)

    def as_dict(self) -> dict:
        d = asdict(self)
        d.update(rt_ohm=self.rt_ohm, rh_ohm=self.rh_ohm, ct_farad=self._c(self.ct), ch_farad=self._c(self.ch),
                 cd_farad=self._c(self.cd), tau_detect=self.tau_detect, tau_hold=self.tau_hold)
        return d

    def table(self) -> list[tuple[str, str, str]]:
        """(element, device, size) rows of the sizing note."""
        vc = model.voltage_class(self.vclass)
        n, p = vc["devices"]["nmos"], vc["devices"]["pmos"]

        def mos(m: Mos) -> str:
            return f"W = {m.w:g} um ({m.nf} x {m.wf:g} um), L = {m.l:g} um"

        def cap(m: Mos) -> str:
            return f"{m.nf} x {m.wf:g} um x {m.l:g} um: C = {self._c(m) * 1e12:.2f} pF"

        def res(bars: int) -> str:
            return (f"{bars} bars of {self.r_bar_w:g} um x {self.r_bar_l:g} um in series: "
                    f"R = {self._r(bars) / 1e3:.1f} kOhm")

        return [
            *self.clamp.table(n),
            ("detection resistor RT (vdd -> rc)", "rppd", res(self.rt_bars)),
            ("detection capacitor MCT (rc)", f"{n} gate", cap(self.ct)),
            ("detection time constant", "", f"tau_detect = {self.tau_detect * 1e9:.1f} ns"),
            ("stage 1 MP1 / MN1 (rc -> hold)", f"{p} / {n}", f"{mos(self.mp1)} / {mos(self.mn1)}"),
            ("holding resistor RH (hold -> MN1)", "rppd", res(self.rh_bars)),
            ("holding capacitor MCH (hold)", f"{n} gate", cap(self.ch)),
            ("holding time constant", "", f"tau_hold = {self.tau_hold * 1e6:.3f} us"),
            ("stage 2 MP2 / MN2 (hold -> drv)", f"{p} / {n}", f"{mos(self.mp2)} / {mos(self.mn2)}"),
            ("drv capacitor MCD", f"{n} gate", cap(self.cd)),
            ("stage 3 MPI / MNI (drv -> gate)", f"{p} / {n}", f"{mos(self.mpi)} / {mos(self.mni)}"),
        ]


def size(vclass: str) -> MrcClampSizing:
    vc = model.voltage_class(vclass)
    l_min = vc["devices"]["l_min_um"]
    cox = model.unit_figures(vclass)["cox_f_per_um2"]
    shapes = CAP_SHAPES[vclass]

    def cap(name: str, c: float) -> Mos:
        nf, wf = shapes[name]
        return Mos(nf, wf, model.ceil_step(c / cox / (nf * wf), 0.1))

    r_bar = model.rppd_resistance(R_BAR_L, R_BAR_W)
    p_wf = None

    def trigger_leak(clamp: model.ClampFingers, unit: dict) -> float:
        # thin-oxide tunnelling of the capacitors biased at the rail in standby (CT on rc, CD on
        # drv; CH sits at 0 V) and the off-current of the stage-3 and stage-1 PMOS
        nonlocal p_wf
        p_wf = model.ceil_step(0.05 * clamp.w / INV_P_NF, 0.5)
        biased = sum(m.w * m.l for m in (cap("CT", TAU_DETECT / (RT_BARS * r_bar)), _cd(p_wf)))
        return biased * unit["i_gate_a_per_um2"] + 2 * INV_P_NF * p_wf * unit["i_off_p_a_per_um"]

    def _cd(wf: float) -> Mos:
        return cap("CD", CD_RATIO * INV_P_NF * wf * l_min * cox)

    clamp = model.clamp_fingers(vclass, trigger_leak)
    mpi = Mos(INV_P_NF, p_wf, l_min)
    return MrcClampSizing(
        vclass, clamp, RT_BARS, RH_BARS, R_BAR_L, R_BAR_W,
        ct=cap("CT", TAU_DETECT / (RT_BARS * r_bar)),
        ch=cap("CH", TAU_HOLD / (RH_BARS * r_bar)),
        cd=_cd(p_wf),
        mp1=mpi, mn1=Mos(1, MN1_W, l_min),
        mp2=Mos(MP2_NF, MOS_WF, l_min), mn2=Mos(2 * MP2_NF, MOS_WF, l_min),
        mpi=mpi, mni=Mos(2, model.ceil_step(mpi.w / 4 / 2, 0.5), l_min),
        cox_f_per_um2=cox)

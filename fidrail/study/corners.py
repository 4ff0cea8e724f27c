"""Corner runs of the study and the worst corner of every figure.

Corners (benches.CORNERS; thesis ch. III.1.2.1): tt/25 C, ss/125 C and ff/-40 C (each with its R and
C bound), ff/125 C (the leakage worst case), the cross corners sf and fs at 25 C, and the resistor
and capacitor bounds one at a time at tt/25 C. Checks: the four bench checks plus the false-trigger
ramp limit (bisection over RAMP_BRACKET). The HBM pulse runs the typical tester only (the nominal
one; the datasheets run the slow and fast ones too, which move the peak by millivolts), as does the
Monte Carlo.
"""
from __future__ import annotations

from fidrail.simulation import benches
from fidrail.simulation.cells import CellSpec

CORNERS = ("tt", "ss", "ff", "ff_hot", "sf", "fs", "r_wcs", "r_bcs", "c_wcs", "c_bcs")
CHECKS = benches.CHECKS + benches.STUDY_CHECKS

# figure -> (check, figure key, which end is worst)
WORST = {
    "v_peak": ("pulse", "v_peak", max),
    "t_response": ("pulse", "t_response", max),
    "on_time": ("pulse", "on_time", min),
    "t_off": ("turnoff", "t_off", max),
    "i_leak": ("leakage", "i_leak", max),
    "t_fire": ("ramplimit", "t_fire", max),
    "gate_noise_peak": ("staysoff", "gate_noise_peak", max),
    "i_ramp_peak": ("staysoff", "i_ramp_peak", max),
}


VARIANT = "typical"


CAP_CORNERS = ("c_wcs", "c_bcs")


def has_mim(spec: CellSpec) -> bool:
    """Whether the cell's netlist has a MIM capacitor, the only device cornerCAP.lib changes (MOS
    capacitors follow the MOS corners)."""
    text = spec.include_text + (spec.netlist.read_text(errors="replace") if spec.netlist.is_file() else "")
    return "cap_cmim" in text.lower()


def applicable(spec: CellSpec, corners=CORNERS) -> list[str]:
    """The corners that can change the cell's figures: the capacitor bounds only with a MIM cap."""
    return [c for c in corners if c not in CAP_CORNERS or has_mim(spec)]


def prepare(spec: CellSpec, corners=CORNERS, pulse_tstop: float = benches.PULSE_TSTOP) -> list[benches.Job]:
    return benches.prepare(spec, applicable(spec, corners), list(CHECKS), variants=[VARIANT],
                           pulse_tstop=pulse_tstop)


def figure(results: list[benches.Result], corner: str, name: str):
    """The corner's value of a figure (over the HBM variants: the worst one), or None."""
    check, key, worst = WORST[name]
    vals = [r.figures.get(key) for r in results if r.corner == corner and r.check == check]
    vals = [v for v in vals if v is not None]
    return worst(vals) if vals else None


def worst(results: list[benches.Result], name: str, corners=None) -> tuple[str | None, float | None]:
    """(corner, value) of the worst corner of a figure."""
    check, key, fn = WORST[name]
    seen = [(c, figure(results, c, name)) for c in (corners or CORNERS)]
    seen = [(c, v) for c, v in seen if v is not None]
    if not seen:
        return None, None
    return fn(seen, key=lambda cv: cv[1])


def verdicts(results: list[benches.Result]) -> dict[str, list[str]]:
    """Per check, the corners where it did not pass (FAIL or ERROR)."""
    out: dict[str, list[str]] = {}
    for (corner, check), v in benches.check_verdicts(results).items():
        if v != "PASS":
            out.setdefault(check, []).append(f"{corner} {v}")
    return out

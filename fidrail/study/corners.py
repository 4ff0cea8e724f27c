"""Corner runs of the study and the worst corner of every figure.

Corners (benches.CORNERS; Rivière, thesis, ch. III.1.2.1): tt/25 C, ss/125 C and ff/-40 C (each with its R and
C bound), ff/125 C (the leakage worst case), the cross corners sf and fs at 25 C, and the resistor
and capacitor bounds one at a time at tt/25 C. Checks: the four bench checks plus the figure benches
(benches.STUDY_CHECKS: fastest safe rise, cost of fast rises, smallest firing noise step). The HBM
pulse runs the typical tester only (the nominal one; the datasheets run the slow and fast ones too,
which move the peak by millivolts), as does the Monte Carlo. What each figure measures and which end
of a corner set is its worst: fidrail.simulation.figures.
"""
from __future__ import annotations

from fidrail.simulation import benches, figures
from fidrail.simulation.cells import CellSpec

CORNERS = ("tt", "ss", "ff", "ff_hot", "sf", "fs", "r_wcs", "r_bcs", "c_wcs", "c_bcs")
CHECKS = benches.CHECKS + benches.STUDY_CHECKS

# the study's corner figures (keys of figures.FIGURES)
FIGURES = ("v_peak", "t_response", "on_time_hbm", "on_time_powered", "t_off", "i_leak", "t_safe_rise",
           "v_fire_noise", "i_clamp_ramp")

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


def prepare(spec: CellSpec, corners=CORNERS, pulse_tstop: float = figures.PULSE_TSTOP) -> list[benches.Job]:
    return benches.prepare(spec, applicable(spec, corners), list(CHECKS), variants=[VARIANT],
                           pulse_tstop=pulse_tstop)


def figure(results: list[benches.Result], corner: str, key: str):
    """The corner's value of a figure (over the HBM variants: the worst one), or None: no run has it,
    or, for a figure whose None is its worst (figures.Figure.never), a run of the corner never came
    to it (figures.worst) -- the summary's None at a corner of such a figure says the latter, as the
    study keeps no run in ERROR (benches.unfinished)."""
    w = figures.worst(results, key, (corner,))
    return None if w is None else w[1]


def worst(results: list[benches.Result], key: str, corners=CORNERS) -> tuple[str | None, float | None]:
    """(corner, value) of the worst corner of a figure; (corner, None) when a run there never came to
    a figure whose None is its worst (figures.worst), (None, None) when no run has the figure."""
    w = figures.worst(results, key, corners)
    return (None, None) if w is None else (w[0].corner, w[1])


def worst_entry(results: list[benches.Result], key: str, corners, klass: dict,
                pulse_tstop: float = figures.PULSE_TSTOP) -> dict:
    """The summary's worst of a figure: {"corner", "value"}, and for a figure its bench never came to
    at that corner (value None there) "never": what was found, with the bench's length
    (figures.never_text), so that the None is read as the worst it is."""
    c, v = worst(results, key, corners)
    out = {"corner": c, "value": v}
    if c is not None and v is None and figures.BY_KEY[key].never is not None:
        f = figures.BY_KEY[key]
        out["never"] = figures.never_text(key, figures.bench_length(f.check, klass, pulse_tstop))
    return out


def ramp_cost(results: list[benches.Result], corner: str) -> dict:
    """The rampcost bench's figures at one corner (peak clamp current and charge per rise time)."""
    return next((dict(r.figures) for r in results if r.corner == corner and r.check == "rampcost"), {})


def verdicts(results: list[benches.Result]) -> dict[str, list[str]]:
    """Per check, the corners where it did not pass (FAIL or ERROR)."""
    out: dict[str, list[str]] = {}
    for (corner, check), v in benches.check_verdicts(results).items():
        if v != "PASS":
            out.setdefault(check, []).append(f"{corner} {v}")
    return out

"""The Monte Carlo's per-sample bisection bracket of the fastest safe power-up rise, as stated.

Stated here, apart from the product: the bracket runs from the cell's tt fastest safe rise / 1.5 to
x 1.5, and its RAMP_STEPS halvings in log scale leave a last bracket 0.32 % wide at most (the
resolution the montecarlo module states beside RAMP_STEPS). A bracket made wider (a RAMP_SPAN of 3
spans 9x and resolves 0.86 %) or narrower fails here, in the constants and in the deck the
Monte Carlo writes (the `set fidrail_lo` / `set fidrail_hi` / `repeat` lines judge reads back).

Writes decks only (no ngspice run); needs the kit for the model paths the decks name.
"""
from __future__ import annotations

import re

import pytest

from fidrail import kit
from fidrail.simulation import judge
from fidrail.study import cells as studycells
from fidrail.study import montecarlo

pytestmark = pytest.mark.boundary

STATED_SPAN = 1.5              # bracket: tt value / 1.5 .. tt value x 1.5
STATED_RESOLUTION = 0.0032     # 0.32 %: the last bracket's width, hi / lo - 1, after the bisection


def _resolution(lo: float, hi: float, steps: int) -> float:
    """Width of the last bracket of `steps` halvings in log scale of lo .. hi, as hi / lo - 1."""
    return (hi / lo) ** (1 / 2 ** steps) - 1


def test_bracket_resolution_is_the_stated_one():
    t = 1.0
    res = _resolution(t / montecarlo.RAMP_SPAN, t * montecarlo.RAMP_SPAN, montecarlo.RAMP_STEPS)
    assert res <= STATED_RESOLUTION, f"{res:.3%} > {STATED_RESOLUTION:.2%}"
    assert montecarlo.RAMP_SPAN == STATED_SPAN


def test_prepared_deck_holds_the_stated_bracket(tmp_path, monkeypatch):
    """The ramplimit deck montecarlo.prepare writes bisects t_tt / 1.5 .. t_tt x 1.5 (6 digits, as
    the deck writes it) in RAMP_STEPS steps, a last bracket within the stated resolution."""
    monkeypatch.setattr(kit, "BUILD", tmp_path)
    spec = studycells.load("fidrail_clamp_rc_lv", "schematic").spec
    t_tt = 1.6e-6
    jobs = montecarlo.prepare(spec, range(1, 3), t_tt, 1, on_time_nominal=0.73e-6)
    (job,) = [j for j in jobs if j.check == "ramplimit"]
    assert job.deck.is_relative_to(tmp_path), job.deck
    lo, hi = judge._ramp_bracket(job.deck)
    assert lo == pytest.approx(t_tt / STATED_SPAN, rel=1e-5) and hi == pytest.approx(t_tt * STATED_SPAN, rel=1e-5), \
        (lo, hi)
    steps = int(re.search(r"^repeat (\d+)$", job.deck.read_text(), re.M).group(1))
    assert steps == montecarlo.RAMP_STEPS
    assert _resolution(lo, hi, steps) <= STATED_RESOLUTION

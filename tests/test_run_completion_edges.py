"""The run-completion tolerance at its edge: a transient counts as run whole (FIDRAIL runs) when its
last time point reaches its stop time x RUN_END (templates/_runs.cir.j2, the count macro every
transient bench renders after each `tran`); the verdict wants every planned transient counted
(judge.planned_runs), so a run that stopped short is an ERROR, never judged on its partial plot.

Real ngspice, on decks of a voltage source and a resistor (some 40 ms a run): the product's own count
macro, rendered by the benches' template environment, after transients stopped at the planned stop
time, exactly at the tolerance, 1e-9 of it inside and 1e-9 of it short (ngspice reads the stop time as
text, so the edge is taken a thousandth of the tolerance from it, not one ulp). One transient of four
stopped short alone; a count with no transient before it (no plot) and a runs line removed or garbled.
"""
from __future__ import annotations

import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from fidrail import kit
from fidrail.simulation import benches, cells, figures, judge, network

pytestmark = pytest.mark.boundary

RUN_END = 0.999999                  # the share of its stop time a transient must reach (stated here)
T_STOP = 1e-6                       # s, the planned stop time of each transient here
CLASSES = cells.load_classes()
NET = network.load()


def test_the_macro_holds_the_stated_tolerance():
    """The count macro compares the last time point with the stop time x RUN_END, limit included, and
    every transient bench renders it after its `tran`."""
    text = (benches.TEMPLATES / "_runs.cir.j2").read_text()
    (m,) = re.findall(r"^if fidrail_tend >= \{\{ tstop \}\} \* ([0-9.]+)$", text, re.M)
    assert float(m) == RUN_END
    for check in judge.TRANSIENT_CHECKS:
        deck = (benches.TEMPLATES / f"{check}.cir.j2").read_text()
        lines = deck.splitlines()
        trans = [i for i, ln in enumerate(lines) if re.match(r"^(?:\{\{[^}]*\}\})*tran ", ln)]
        assert trans and all(lines[i + 1].startswith("{{ runs.count(") for i in trans), check


def _deck(stops: list[tuple[float, float]]) -> str:
    """A deck of one transient per (where the run stops, its planned stop time), each counted by the
    product's macro, and the count echoed."""
    src = ('{% import "_runs.cir.j2" as runs %}* run completion edge\nV1 a 0 pwl(0 0 1u 1)\nR1 a 0 1k\n.control\n'
           '{{ runs.start() }}{% for t_run, tstop in stops %}tran 1n {{ t_run }}\n{{ runs.count(tstop) }}'
           '{% endfor %}{{ runs.echo() }}.endc\n.end\n')
    return benches._env().from_string(src).render(stops=stops)


def _ngspice(tmp_path: Path, deck: str) -> str:
    folder = tmp_path / "run"
    kit.write_spiceinit(folder)          # one thread per ngspice run
    path = folder / "edge.cir"
    path.write_text(deck)
    proc = kit.run(kit.ngspice_cmd(path), cwd=folder, log=path.with_suffix(".log"), env=kit.spice_env(),
                   timeout=300)
    return proc.stdout


def _staysoff_verdict(output: str, deck: str):
    """The stays-off verdict (one planned transient) of a passing run's results with this runs count."""
    k = CLASSES["lv"]
    good = dict(iramp=1e-6, pramp=1e-4, gramp=0.05, ipre=1e-9, gnoise=0.1, inoise=1e-6, pnoise=1e-3, iend=1e-9)
    text = "".join(f"FIDRAIL {key} = {v!r}\n" for key, v in good.items()) + output
    return judge.judge_output(SimpleNamespace(check="staysoff", variant=None, deck=None), text, deck, k, NET)


@pytest.mark.parametrize("stop, counted", [
    (1.0, True),                                   # the planned stop time
    (RUN_END * (1 + 1e-9), True),                  # just inside the tolerance
    (RUN_END, True),                               # on it (limit included)
    (RUN_END * (1 - 1e-9), False),                 # just short of it
], ids=["whole", "just_inside", "on_the_tolerance", "just_short"])
def test_transient_stopped_at_the_tolerance(tmp_path, stop, counted):
    """A transient whose last point is at the stop time, at RUN_END of it or 1e-9 of it inside counts;
    1e-9 of it short does not, and the bench's verdict is then an ERROR saying so."""
    deck = _deck([(T_STOP * stop, T_STOP)])
    out = _ngspice(tmp_path, deck)
    assert judge.log_errors(out, deck) == []
    assert network.parse_results(out)["runs"] == int(counted)
    v, _, why = _staysoff_verdict(out, deck)
    if counted:
        assert v == "PASS", why
    else:
        assert v == "ERROR" and why == ["1 of the deck's 1 transient run(s) did not reach their stop time (see the "
                                        ".log beside the deck)"], why


@pytest.mark.parametrize("short", [None, 0, 1, 2, 3])
def test_one_transient_of_four_short_alone(tmp_path, short):
    """Four transients (the ramp cost's count): one alone 1e-9 of the tolerance short, the others whole:
    three counted, the verdict an ERROR; all whole: four, the verdict stands."""
    n = len(figures.RAMP_COST_RISES)
    deck = _deck([(T_STOP * (RUN_END * (1 - 1e-9) if i == short else 1.0), T_STOP) for i in range(n)])
    out = _ngspice(tmp_path, deck)
    res = network.parse_results(out)
    assert res["runs"] == n - (short is not None)
    res.update({f"iclpk{i}": 1e-4 for i in range(n)}, **{f"q{i}": 1e-12 for i in range(n)})
    v, _, why = judge.judge(SimpleNamespace(check="rampcost", variant=None, deck=None), res, CLASSES["lv"], NET)
    assert v == ("PASS" if short is None else "ERROR"), why


def test_count_without_a_transient_is_an_error(tmp_path):
    """The count after no transient (no plot, no time vector: a transient that left nothing): ngspice
    says so in its log, the count stays 0, and the verdict is an ERROR."""
    src = ('{% import "_runs.cir.j2" as runs %}* no transient\nV1 a 0 1\nR1 a 0 1k\n.control\n'
           '{{ runs.start() }}{{ runs.count(1e-6) }}{{ runs.echo() }}.endc\n.end\n')
    deck = benches._env().from_string(src).render()
    out = _ngspice(tmp_path, deck)
    assert judge.log_errors(out, deck), out
    assert network.parse_results(out)["runs"] == 0
    assert _staysoff_verdict(out, deck)[0] == "ERROR"


@pytest.mark.parametrize("runs_line", ["", "FIDRAIL runs = \n", "FIDRAIL runs = $fidrail_runs\n",
                                       "FIDRAIL runs = 1.5\n", "FIDRAIL runs = nan\n"],
                         ids=["removed", "empty", "unexpanded", "not_a_count", "nan"])
def test_runs_line_removed_or_garbled_is_an_error(runs_line):
    """The count's line removed or garbled: an ERROR, never the verdict of the results."""
    v, _, why = _staysoff_verdict(runs_line, "")
    assert v == "ERROR" and why, why

# Deliberate test bug: in a copy of a bench deck, the deck's first transient is stopped at 1 ns
# (ngspice's `stop when`, removed again after that run), so one run ends long before its stop time
# while every later run of the deck (the bisection steps, the other rises) finishes. ngspice writes
# no error line for the stop itself (it says the tran simulation was interrupted); the `meas` lines
# that read the stopped run past its end may write errors of their own. The bench's count of
# finished runs must make it an ERROR that says a run did not reach its stop time, never a verdict
# read from the partial plot.
import re

from damaged import regex_edit

STOP_ONCE = ("if $fidrail_damage_stop = 1\nstop when time > 1e-9\nend\n{tran}\n"
             "delete all\nset fidrail_damage_stop = 0")


def damage(text: str) -> str:
    text = regex_edit(text, r"^\.control$", ".control\nset fidrail_damage_stop = 1", 1)
    first = re.search(r"^tran .*$", text, re.M)     # the deck's first transient
    assert first, "no tran line in the deck"
    return text[:first.start()] + STOP_ONCE.format(tran=first.group(0)) + text[first.end():]

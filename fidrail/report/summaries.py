"""The study's summaries as the comparison reads them (build/study/<cell>/summary.json and mc.json).

`load()` checks every summary before anything is written: each key the comparison reads, with its
type (NEED), its cell its folder's, its Monte Carlo record beside it. A summary without one is no
study summary: refused in one line naming the file and the key, never a traceback halfway through
the report with its plots folder made. `partial()` says why the summaries are not the whole study.
"""
from __future__ import annotations

import json
from pathlib import Path

from fidrail import kit
from fidrail.simulation.cells import load_classes
from fidrail.study import cells as studycells
from fidrail.study import corners, montecarlo

# What the comparison (write(), rank()) reads of every summary: key path -> type.
NEED = {("cell",): str, ("klass",): str, ("netlist",): str, ("area_um2",): (int, float),
        ("not_passing",): dict, **{("corners", k): dict for k in corners.FIGURES},
        ("mc", "n_seeds"): int, ("mc", "seeds"): list, ("mc", "samples_per_s"): dict,
        **{("mc", "figures", k): dict for k in montecarlo.FIGURES}}
_TYPE = {str: "string", dict: "mapping", list: "list", int: "whole number"}


def _refuse(p: Path, why: str) -> kit.FidrailError:
    return kit.FidrailError(f"{p}: not a study summary ({why}); run `python3 -m fidrail.study` again")


def check(p: Path, s) -> None:
    """Raise a one-line FidrailError when `s`, read from `p`, is not a summary the comparison can read."""
    if not isinstance(s, dict):
        raise _refuse(p, "not a JSON object")
    for path, kind in NEED.items():
        node = s
        for i, k in enumerate(path):
            if not isinstance(node, dict) or k not in node:
                raise _refuse(p, f"no key {'.'.join(path[:i + 1])!r}")
            node = node[k]
        if not isinstance(node, kind) or isinstance(node, bool):
            raise _refuse(p, f"{'.'.join(path)!r} is {repr(node)[:60]}, not a {_TYPE.get(kind, 'number')}")
    if len(s["mc"]["seeds"]) != 2:
        raise _refuse(p, f"'mc.seeds' is {s['mc']['seeds']!r}, not [first, last]")
    if s["cell"] != p.parent.name:
        raise _refuse(p, f"its cell {s['cell']!r} is not its folder's {p.parent.name!r}")
    # the comparison ranks each class apart: a summary of a class it does not know would be left out
    if s["klass"] not in (known := load_classes()):
        raise _refuse(p, f"its class {s['klass']!r} is none of {', '.join(known)}")
    # the Monte Carlo plot reads the per-seed figures from the cell's mc.json beside it
    mc = p.with_name("mc.json")
    try:
        samples = json.loads(mc.read_text()).get("samples")
    except (OSError, ValueError, AttributeError) as exc:
        raise kit.FidrailError(f"{mc}: no Monte Carlo record of the study ({' '.join(str(exc).split())}); "
                               "run `python3 -m fidrail.study` again") from None
    if not isinstance(samples, dict):
        raise kit.FidrailError(f"{mc}: no Monte Carlo record of the study (no key 'samples'); "
                               "run `python3 -m fidrail.study` again")


def load(study: Path) -> list[dict]:
    """Every summary under `study`, each checked (check()); none is an error."""
    out = []
    for p in sorted(Path(study).glob("*/summary.json")):
        try:
            s = json.loads(p.read_text())
        except ValueError as exc:
            raise _refuse(p, " ".join(str(exc).split())) from None
        check(p, s)
        out.append(s)
    if not out:
        raise kit.FidrailError(f"no study results under {study}: run `python3 -m fidrail.study` first")
    return out


def _seeds(s: dict) -> tuple:
    """What decides a summary's Monte Carlo draw: its seeds (first, last, how many) and the samples
    judged per check (the transient checks may have run fewer seeds)."""
    mc = s.get("mc") or {}
    return tuple(mc.get("seeds") or ()), mc.get("n_seeds"), tuple(sorted((mc.get("n_samples") or {}).items()))


def partial(summaries: list[dict]) -> list[str]:
    """Why the summaries are not the whole study (empty when they are): the cells of the full study
    (study.cells.names(): every registered cell and the kit clamps) without a summary, summaries of
    cells it does not cover, and summaries from other seeds than the rest. A comparison of part of the study ranks part of the cells: it is
    no report to commit."""
    have = {s["cell"] for s in summaries}
    out = []
    lacking = [n for n in studycells.names() if n not in have]
    if lacking:
        out.append(f"no summary for {', '.join(lacking)}")
    # a summary left from a cell the study no longer covers would be ranked beside the others
    if extra := sorted(have - set(studycells.names())):
        out.append(f"summaries of cells the study does not cover: {', '.join(extra)}")
    by_seeds: dict[tuple, list[str]] = {}
    for s in summaries:
        by_seeds.setdefault(_seeds(s), []).append(s["cell"])
    if len(by_seeds) > 1:
        out.append("summaries from different seeds: " + "; ".join(
            f"{', '.join(sorted(cells))}: seeds {'..'.join(map(str, k[0])) or '?'}, {k[1]} seed(s)"
            + (f", samples per check {dict(k[2])}" if k[2] else "")
            for k, cells in sorted(by_seeds.items(), key=lambda kv: sorted(kv[1]))))
    return out

"""The comparative report: reports/comparison.md and reports/plots/*.png from build/study/*/summary.json.

  python3 -m fidrail.report.comparison [--study build/study] [--out reports]

Run `python3 -m fidrail.study` first (`make study` runs both). One table per voltage class ranks
every studied cell (the registered topologies and the kit's clamp of the class, on the same benches).
Figure keys, labels, units, definitions and worst ends: fidrail.simulation.figures.

The committed report (reports/) is written only from a whole study: a summary for every cell the
full study covers (fidrail.study.cells.names(): every registered cell and the kit clamps), all from
the same seeds. From part of it (`fidrail.study --cells X` writes X's summary only) the comparison
goes to build/comparison-partial/ and says so, the committed one left as it is; an --out given is
written as given.

Ranking (Rivière, thesis, ch. III.2.1; Ilin et al., automated generation of ESD protection constructs):
1. Eligibility, from the thesis's restrictive properties (the dV/dt limit of non-triggering, the
   current drawn on slow ramps, the acceptable noise amplitude, the standby leakage) and the stress
   limit, each at its critical value: every bench check passes at every gating corner (all study
   corners except ff/125 C, which the class limits do not cover and which is shown apart), and the
   Monte Carlo 99 % points stay within the class limits (v_max, i_leak_max, a fastest safe power-up
   rise below the class's normal power-up ramp t_ramp), each point over every sample run: a sample
   whose fastest safe rise the bisection did not decide (outside its bracket), or any sample without
   the figure, leaves the limit not checked in full, which is not met.
2. Among cells of equal eligibility, the sum of the cell's ranks on Ilin et al.'s criteria for
   dynamic clamps -- response delay, current capability (peak rail voltage at the stress current),
   footprint (area) -- and on the thesis's critical values (99 % leakage, worst fastest safe rise,
   worst smallest firing noise step; a cell that no step up to v_max fires ranks best on it, one
   that did not respond within the bench at a gating corner last on the response delay). On
   each criterion equal values share a rank (1, 2, 2, 4); equal sums go to the smaller area, then
   to the cell name in alphabetical order, never to the order the summaries were read in.
   On-times, turn-off and the power-up clamp current are shown, not ranked: the on-time must cover
   the stress (a clamp that lets go early shows in the peak voltage) and a longer one is not
   better; turn-off and the power-up current are bench checks.
"""
from __future__ import annotations

import argparse
import json
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from fidrail import kit  # noqa: E402
from fidrail.simulation import figures  # noqa: E402
from fidrail.simulation.cells import KIT_REFS, load_classes  # noqa: E402
from fidrail.report import summaries as studyfiles  # noqa: E402
from fidrail.study import corners, montecarlo  # noqa: E402

STUDY = kit.BUILD / "study"
REPORTS = kit.REPO / "reports"
PARTIAL = "comparison-partial"     # folder under kit.BUILD of a comparison made from part of the study
INFO_CORNERS = ("ff_hot",)
# the class limits the Monte Carlo's 99 % points must keep (eligibility, plots): figure key -> limit (SI)
MC_LIMITS = {"i_leak": lambda k: k["i_leak_max"], "v_peak": lambda k: k["v_max"],
             "t_safe_rise": lambda k: k["ramp"]["t_ramp"]}


def gating(s: dict) -> list[str]:
    return [c for c in s["corners"]["v_peak"] if c not in INFO_CORNERS]


def _worst(s: dict, key: str):
    """(corner, value) of the worst gating corner of a figure, by the figure's own worst end. A
    figure whose None is its worst (figures.Figure.never) and that the study holds as None at a
    gating corner never came about there (study.corners.figure): that corner is its worst, beyond
    every value, (corner, None), the first such corner in the summary's order."""
    vals = [(c, s["corners"][key].get(c)) for c in gating(s)]
    if figures.BY_KEY[key].never is not None:
        never = [c for c, v in vals if v is None and c in s["corners"][key]]
        if never:
            return never[0], None
    vals = [(c, v) for c, v in vals if v is not None]
    if not vals:
        return None, None
    return figures.BY_KEY[key].worst(vals, key=lambda cv: cv[1])


def _mc_worst(s: dict, key: str):
    """The Monte Carlo's point at the figure's worst end: p99 for a max figure, p1 for a min one
    (None: no sample has the figure)."""
    st = s["mc"]["figures"].get(key) or {}
    return st.get("p99" if figures.BY_KEY[key].worst is max else "p1")


def _undecided(s: dict, key: str) -> int:
    """How many Monte Carlo samples of a figure nothing decided (the fastest safe rises outside their
    bisection bracket); a summary without the count (written before it was kept) gives its bracket
    ends' count, the same samples."""
    mc = s["mc"]
    n = (mc.get("undecided") or {}).get(key)
    if n is None and key == "t_safe_rise":
        cen = mc.get("ramp_censored") or {}
        n = cen.get("below", 0) + cen.get("above", 0)
    return n or 0


def _missing(s: dict, key: str) -> int:
    """How many Monte Carlo samples run have no value of a figure (those not decided among them)."""
    return (s["mc"]["figures"].get(key) or {}).get("missing", 0)


def _short(reason: str) -> str:
    if "timed out" in reason:
        return "run timed out at " + reason.split("timed out after ", 1)[1].split(" (")[0]
    return reason.split(" (")[0]


def problems(s: dict, klass: dict, study: Path | None = None) -> list[str]:
    """Why a cell is not eligible (empty when it is); with the study folder, each with its reason."""
    out = []
    runs = study / s["cell"] / "corners.json" if study else None
    why = {}
    if runs and runs.is_file():
        for r in json.loads(runs.read_text()):
            if r["verdict"] != "PASS" and r["reasons"]:
                why[(r["check"], r["corner"])] = _short(r["reasons"][0])
    for check, where in s["not_passing"].items():
        bad = [w for w in where if w.split()[0] not in INFO_CORNERS]
        if bad:
            out.append(f"{check}: " + ", ".join(
                w + (f" ({why[(check, w.split()[0])]})" if (check, w.split()[0]) in why else "") for w in bad))
    for key, limit in MC_LIMITS.items():
        f, v, lim = figures.BY_KEY[key], _mc_worst(s, key), limit(klass)
        point, past = ("MC 99 %", ">") if f.worst is max else ("MC 1 %", "<")
        # samples without a value leave the point over fewer samples than were run: the limit is not
        # checked in full, and a limit not checked is not met (whatever the other samples give)
        undecided = _undecided(s, key)
        other = max(0, _missing(s, key) - undecided)
        if undecided:
            out.append(f"MC {f.label}: {undecided} sample(s) outside the bisection bracket, not decided")
        if other:
            n = (s["mc"]["figures"].get(key) or {}).get("n", 0)
            out.append(f"{point} {f.label}: {other} sample(s) without a value, the point from {n} of "
                       f"{n + other + undecided} samples run")
        if v is None:
            # a limit that cannot be checked is not met: no Monte Carlo sample has the figure
            out.append(f"{point} {f.label}: no Monte Carlo value")
        elif not math.isfinite(v):
            # (NaN compares false both ways: it would pass the limit)
            out.append(f"{point} {f.label}: {v!r} is no value")
        # the limit itself is within it, past it by the figure's worst end
        elif (v > lim) if f.worst is max else (v < lim):
            out.append(f"{point} {f.label} {_u(v, f.scale, 4, ' ' + f.unit)} {past} "
                       f"{_u(lim, f.scale, 4, ' ' + f.unit)}")
    return out


def criteria(s: dict) -> dict:
    """The ranked figures of one cell, each oriented so that smaller is better."""
    def worst_or(key, never):
        # None: no gating corner has a value, or (a figure whose None is its worst) one never came
        # to it (_worst): np.inf ranks it last, the v_fire_noise that never fired best (negated)
        v = _worst(s, key)[1]
        return never if v is None else v

    leak99 = _mc_worst(s, "i_leak")
    return {"area": s["area_um2"],
            "leak99": np.inf if leak99 is None else leak99,
            "v_peak": worst_or("v_peak", np.inf),
            # a clamp that never responded at a gating corner: the worst delay there is, ranked last
            "delay": worst_or("t_response", np.inf),
            "ramp": worst_or("t_safe_rise", np.inf),
            # None: no step up to v_max fired at any gating corner, the best there is
            "noise": -worst_or("v_fire_noise", np.inf)}


def criterion_ranks(values: dict[str, float]) -> dict[str, int]:
    """Rank of each cell on one criterion, smaller value better: 1 + the number of cells strictly
    better (equal values share a rank, the next rank is skipped: 1, 2, 2, 4), so a tie is never
    broken by the order the summaries were read in."""
    bad = sorted(c for c, v in values.items() if v != v)
    if bad:
        # NaN compares false both ways: it would tie with the best
        raise kit.FidrailError(f"a criterion value of {', '.join(bad)} is not a number: nothing to rank")
    return {c: 1 + sum(w < v for w in values.values()) for c, v in values.items()}


def rank(summaries: list[dict], klass: dict, study: Path | None = None) -> list[dict]:
    """The cells ranked (module doc, Ranking): eligible first, then the smaller sum of criterion
    ranks, then the smaller area, then the cell name."""
    crit = {s["cell"]: criteria(s) for s in summaries}
    score = {s["cell"]: 0 for s in summaries}
    for key in next(iter(crit.values())):
        for c, r in criterion_ranks({c: crit[c][key] for c in crit}).items():
            score[c] += r
    rows = []
    for s in summaries:
        why = problems(s, klass, study)
        rows.append(dict(s, eligible=not why, why=why, score=score[s["cell"]]))
    return sorted(rows, key=lambda r: (not r["eligible"], r["score"], r["area_um2"], r["cell"]))


def _u(v, scale, nd=3, unit=""):
    if v is None:
        return "n/a"
    return f"{v * scale:.{nd}g}{unit}"


def _never(s: dict, key: str, klass: dict) -> str:
    """What a figure whose bench never came to it at a corner found (figures.never_text), with the
    bench's length: the class's turn-off bench, the study's corner HBM transient."""
    f = figures.BY_KEY[key]
    return figures.never_text(key, figures.bench_length(f.check, klass, s.get("corner_pulse_tstop_s")))


def _wc(s: dict, key: str, klass: dict) -> str:
    """The worst gating corner's value of a figure, the corner in brackets (a figure never reached
    there: what was found, _never)."""
    c, v = _worst(s, key)
    if c is None and key == "v_fire_noise":
        return f"none ≤ {klass['v_max']:g}"
    if c is not None and v is None:
        return f"{_never(s, key, klass)} ({c})"
    return f"{_u(v, figures.BY_KEY[key].scale)} ({c})" if c else "n/a"


def _header(key: str, with_mc: bool) -> str:
    f = figures.BY_KEY[key]
    mc = "MC 99 %" if f.worst is max else "MC 1 %"
    return f"{f.label} {f'tt / {mc} / worst' if with_mc else 'worst'} {f.unit}"


def table(rows: list[dict], klass: dict) -> list[str]:
    """One row per cell: every corner figure of the study at its worst gating corner; the Monte Carlo
    figures also at tt and at the Monte Carlo's point at the figure's worst end (_mc_worst)."""
    cols = [(key, key in montecarlo.FIGURES) for key in corners.FIGURES]
    leak = figures.BY_KEY["i_leak"]
    out = ["| rank | cell | netlist | area um² | " + " | ".join(_header(k, m) for k, m in cols)
           + f" | {leak.label} ff 125 C {leak.unit} | eligible |",
           "|---" * (len(cols) + 6) + "|"]
    for i, r in enumerate(rows, 1):
        cells = []
        for key, with_mc in cols:
            sc = figures.BY_KEY[key].scale
            cells.append(f"{_u(r['corners'][key].get('tt'), sc)} / {_u(_mc_worst(r, key), sc)} / {_wc(r, key, klass)}"
                         if with_mc else _wc(r, key, klass))
        name = f"{r['cell']} (kit)" if r["cell"] in KIT_REFS else r["cell"]
        out.append(f"| {i} | {name} | {r['netlist']} | {r['area_um2']:.0f} | " + " | ".join(cells)
                   + f" | {_u(r['corners']['i_leak'].get('ff_hot'), leak.scale)} "
                   f"| {'yes' if r['eligible'] else 'no: ' + '; '.join(r['why'])} |")
    return out


def cost_table(rows: list[dict]) -> list[str]:
    """The rampcost bench at tt: peak clamp current and charge drawn per fast rise time."""
    rises = figures.RAMP_COST_RISES
    out = ["| cell | " + " | ".join(f"{t * 1e9:g} ns rise: clamp peak mA / charge nC" for t in rises) + " |",
           "|---" * (len(rises) + 1) + "|"]
    for r in rows:
        tt = r.get("ramp_cost", {}).get("tt", {})
        out.append(f"| {r['cell']} | " + " | ".join(
            f"{_u(tt.get(ki), 1e3)} / {_u(tt.get(kq), 1e9)}" for ki, kq in map(figures.cost_keys, rises)) + " |")
    return out


def mc_table(rows: list[dict]) -> list[str]:
    out = ["| cell | figure | median | 1 % | 99 % | max | n | no value | samples/s (one ngspice) |",
           "|---|---|---|---|---|---|---|---|---|"]
    for r in rows:
        for key in montecarlo.FIGURES:
            f = figures.BY_KEY[key]
            st = r["mc"]["figures"][key]
            rate = r["mc"]["samples_per_s"].get(f.check)
            sc = f.scale
            out.append(f"| {r['cell']} | {f.label} ({f.unit}) | {_u(st.get('median'), sc, 4)} "
                       f"| {_u(st.get('p1'), sc, 4)} | {_u(st.get('p99'), sc, 4)} | {_u(st.get('max'), sc, 4)} "
                       f"| {st.get('n', 0)} | {st.get('missing', 0)} | {rate} |")
    return out


def mc_notes(rows: list[dict]) -> list[str]:
    out = []
    for r in rows:
        mc = r["mc"]
        cen = mc.get("ramp_censored", {})
        # the transient checks' seeds: every sample judged, with or without a peak voltage
        n_tr = (mc.get("n_samples") or {}).get("pulse", mc["figures"]["v_peak"].get("n", 0) + _missing(r, "v_peak"))
        lacking = [f"{figures.BY_KEY[k].label} {_missing(r, k)}" for k in montecarlo.FIGURES if _missing(r, k)]
        skipped = r.get("corners_skipped") or []
        tstop = r.get("corner_pulse_tstop_s")
        out.append(f"- {r['cell']}: leakage {mc['n_seeds']} seeds, pulse and fastest safe rise {n_tr} seeds; "
                   f"corners {', '.join(r['corners']['v_peak'])}"
                   + (f" (not run: {', '.join(skipped)})" if skipped else "")
                   + (f", corner HBM transient {tstop * 1e6:.2g} us" if tstop else "")
                   + f"; {mc.get('workers', '?')} ngspice at once, wall "
                   f"{mc.get('wall_s', 0):.0f} s at load average {mc.get('load_avg', '?')} (shared machine); "
                   f"HBM transient {mc.get('pulse_tstop_s', 0) * 1e6:.2g} us"
                   + (f"; fastest safe rise outside the bracket (not decided, no value): {cen.get('below', 0)} "
                      f"below, {cen.get('above', 0)} above" if cen.get("below") or cen.get("above") else "")
                   + (f"; samples without a value (left out of the statistics): {', '.join(lacking)}"
                      if lacking else "") + ".")
    return out


def verdict(rows: list[dict], klass_name: str) -> str:
    ok = [r for r in rows if r["eligible"]]
    if not ok:
        # rows are ranked: fewest failing items first, then the score
        rows = sorted(rows, key=lambda r: (len(r["why"]), rows.index(r)))
        best = rows[0]
        text = (f"No {klass_name} clamp meets every limit. Best placed: **{best['cell']}** "
                f"({best['area_um2']:.0f} um², worst peak {_worst(best, 'v_peak')[1]:.3f} V), usable only where "
                f"its shortfall is acceptable: {'; '.join(best['why'])}.")
        for r in rows[1:]:
            text += f" {r['cell']}: {'; '.join(r['why'])}."
        return text
    best = ok[0]
    text = (f"Use **{best['cell']}** ({best['area_um2']:.0f} um², worst peak {_worst(best, 'v_peak')[1]:.3f} V, "
            f"99 % leakage {best['mc']['figures']['i_leak']['p99'] * 1e6:.3g} uA).")
    for r in ok[1:]:
        d_area = r["area_um2"] - best["area_um2"]
        text += (f" {r['cell']} is also eligible ({d_area:+.0f} um², worst peak {_worst(r, 'v_peak')[1]:.3f} V, "
                 f"99 % leakage {r['mc']['figures']['i_leak']['p99'] * 1e6:.3g} uA).")
    for r in rows:
        if not r["eligible"]:
            text += f" Not {r['cell']}: {'; '.join(r['why'])}."
    return text


def plot_mc(study: Path, cells: list[str], out: Path, klass: dict, klass_name: str) -> Path:
    fig, axes = plt.subplots(1, len(MC_LIMITS), figsize=(9, 0.9 + 0.35 * len(cells)), sharey=True)
    names = [c.replace("fidrail_clamp_", "").replace("sg13g2_", "") for c in cells]
    mcs = [json.loads((study / cell / "mc.json").read_text()) for cell in cells]
    for ax, (key, limit) in zip(axes, MC_LIMITS.items()):
        f = figures.BY_KEY[key]
        data = [np.array([smp[key] for smp in mc["samples"].get(f.check, {}).values() if smp.get(key) is not None])
                * f.scale for mc in mcs]
        data = [d if len(d) else np.array([np.nan]) for d in data]
        # box: 25-75 %, whiskers: 1-99 %, dots beyond
        ax.boxplot(data, orientation="horizontal", whis=(1, 99), widths=0.5, flierprops={"markersize": 2})
        ax.axvline(limit(klass) * f.scale, color="k", ls="--", lw=0.8)
        ax.set_xlabel(f"{f.label} ({f.unit})", fontsize=8)
        ax.tick_params(labelsize=7)
    axes[0].set_yticks(range(1, len(cells) + 1), names, fontsize=7)
    fig.suptitle(f"{klass_name}: Monte Carlo, tt 25 C (whiskers 1-99 %, dashed: class limit)", fontsize=9)
    fig.tight_layout()
    path = out / f"mc_{klass_name}.png"
    fig.savefig(path, dpi=90)
    plt.close(fig)
    return path


def plot_corners(rows: list[dict], out: Path, klass: dict, klass_name: str) -> Path:
    cs = list(dict.fromkeys(c for r in rows for c in r["corners"]["v_peak"]))
    fig, ax = plt.subplots(figsize=(7, 2.4))
    w = 0.8 / max(1, len(rows))
    for i, r in enumerate(rows):
        v = [np.nan if r["corners"]["v_peak"].get(c) is None else r["corners"]["v_peak"][c] for c in cs]
        ax.bar(np.arange(len(cs)) + i * w, v, w, label=r["cell"].replace("fidrail_clamp_", ""))
    ax.axhline(klass["v_max"], color="k", ls="--", lw=0.8)
    ax.set_xticks(np.arange(len(cs)) + 0.4 - w / 2, cs, fontsize=7)
    f = figures.BY_KEY["v_peak"]
    ax.set_ylabel(f"{f.label} ({f.unit})", fontsize=7)
    ax.tick_params(labelsize=7)
    ax.legend(fontsize=6, ncol=2)
    fig.tight_layout()
    path = out / f"corners_vpeak_{klass_name}.png"
    fig.savefig(path, dpi=90)
    plt.close(fig)
    return path


def write(study: Path = STUDY, out: Path | None = None) -> Path:
    """Write the comparison of the summaries under `study` into `out` (comparison.md, plots/). `out`
    None (the command line without --out): the committed reports/ when the study is whole
    (summaries.partial() says nothing), else kit.BUILD / PARTIAL, printing where and that the
    committed report was left as it is. Any other `out` is written as given."""
    summaries = studyfiles.load(study)
    if out is None:
        why = studyfiles.partial(summaries)
        out = REPORTS
        if why:
            out = kit.BUILD / PARTIAL
            print(f"comparison of part of the study written under {kit.display_path(out)}/")
            print(f"the committed report {kit.display_path(REPORTS / 'comparison.md')} was left as it is: "
                  f"{'; '.join(why)}")
    classes = load_classes()
    plots = out / "plots"
    plots.mkdir(parents=True, exist_ok=True)
    any_s = summaries[0]
    n = {s["mc"]["n_seeds"] for s in summaries}
    lines = ["# Comparative study of the power-rail clamps",
             "",
             f"Generated by `python3 -m fidrail.report.comparison` from `python3 -m fidrail.study` "
             f"(`make study`). Monte Carlo: {', '.join(map(str, sorted(n)))} samples per cell, seeds "
             f"{any_s['mc']['seeds'][0]}..{any_s['mc']['seeds'][1]}, tt 25 C; corners: "
             f"{', '.join(any_s['corners']['v_peak'])} (ff_hot = ff at 125 C, shown apart: outside the "
             "class limits' corners; the capacitor bounds c_wcs / c_bcs run only on cells with a MIM capacitor, "
             "the one device cornerCAP.lib changes). Benches: fidrail/simulation (HBM pulse at the class's stress "
             "current, typical tester; turn-off; stays-off ramp and noise step; leakage). The kit clamps run "
             "on the same benches through the wrapper of fidrail/simulation/cells.py (sg13g2_IOPadVdd clamps "
             "vdd to iovss, as the kit ties it). The compact models have avalanche but no snapback and no "
             "self-heating: a clamp that relies on snapback in silicon (the kit's small hv NMOS clamps) shows "
             "here only its MOS-channel and avalanche conduction.",
             "",
             "## Mismatch",
             "",
             montecarlo.MISMATCH_NOTE,
             "",
             montecarlo.DIODE_NOTE,
             "",
             "## Figures",
             "",
             "What each figure measures: fidrail/simulation/figures.py (worst corner = the figure's worst end "
             "over the gating corners).",
             "",
             *[f"- {f.label} ({f.unit}, worst = {'highest' if f.worst is max else 'lowest'}"
               + (f"; worse still: {f.never.format(bench='the bench')}" if f.never else "") + f"): {f.definition}"
               for f in map(figures.BY_KEY.get, corners.FIGURES)],
             "",
             f"Fastest safe rise: bisection in log scale, corners over {figures.RAMP_BRACKET[0] * 1e9:g} ns.."
             f"{figures.RAMP_BRACKET[1] * 1e3:g} ms in {figures.RAMP_STEPS} steps, Monte Carlo within "
             f"/{montecarlo.RAMP_SPAN}..x{montecarlo.RAMP_SPAN} of the cell's tt value in {montecarlo.RAMP_STEPS} "
             f"steps. Smallest firing noise step: bisection over vdd_nom..v_max in {figures.NOISE_STEPS} steps "
             "('none ≤ v_max': no step up to v_max fired). Cost of fast power-up (rampcost bench, tt): per rise "
             "time, the peak clamp current and the charge drawn from the supply.",
             "",
             "## Ranking criteria",
             "",
             __doc__.split("Ranking (", 1)[1].split("\n", 1)[1].strip(),
             ""]
    for kname, klass in classes.items():
        mine = [s for s in summaries if s["klass"] == kname]
        if not mine:
            continue
        rows = rank(mine, klass, Path(study))
        p1 = plot_mc(Path(study), [r["cell"] for r in rows], plots, klass, kname)
        p2 = plot_corners(rows, plots, klass, kname)
        lines += [f"## Class {kname}: {klass['description']}",
                  "",
                  f"Limits: v_max {klass['v_max']} V at {klass['i_stress']} A, leakage ≤ "
                  f"{klass['i_leak_max'] * 1e6:g} µA, fastest safe rise ≤ t_ramp "
                  f"{klass['ramp']['t_ramp'] * 1e6:g} µs, "
                  f"check 3's noise step to {klass['noise']['v_to']:g} V withstood, v_th {klass['v_th']} V. "
                  "Worst corner in brackets.",
                  ""]
        lines += table(rows, klass)
        lines += ["", f"**Verdict ({kname}).** " + verdict(rows, kname), "",
                  f"![Monte Carlo {kname}](plots/{p1.name}) ![corners {kname}](plots/{p2.name})", "",
                  "Monte Carlo spread:", ""]
        lines += mc_table(rows)
        lines += [""] + mc_notes(rows) + ["", "Cost of fast power-up (tt):", ""]
        lines += cost_table(rows) + [""]
    path = out / "comparison.md"
    path.write_text("\n".join(lines) + "\n")
    return path


def main(argv: list[str] | None = None) -> int:
    """Exit code (every entry point's, README.md) 0: the report written (a cell that fails its limits
    is a result in it); 2: could not run -- no study results, a summary that is no JSON, a folder that
    cannot be written (one line on stderr)."""
    ap = argparse.ArgumentParser(prog="python3 -m fidrail.report.comparison", description=__doc__.splitlines()[0])
    ap.add_argument("--study", type=Path, default=STUDY)
    ap.add_argument("--out", type=Path, help="report folder (default: reports/ from a whole study, else "
                    f"{kit.display_path(kit.BUILD / PARTIAL)}/)")
    args = ap.parse_args(argv)
    try:
        print(write(args.study, args.out))
        return 0
    except (kit.FidrailError, OSError) as exc:
        return kit.cli_error(exc)


if __name__ == "__main__":
    sys.exit(main())

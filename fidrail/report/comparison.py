"""The comparative report: reports/comparison.md and reports/plots/*.png from build/study/*/summary.json.

  python3 -m fidrail.report.comparison [--study build/study] [--out reports]

Run `python3 -m fidrail.study` first (`make study` runs both). One table per voltage class ranks
every studied cell (the registered topologies and the kit's clamp of the class, on the same benches).

Ranking (thesis seed 000, ch. III.2.1; construct-selection paper seed 002):
1. Eligibility, from the thesis's restrictive properties (the dV/dt limit of non-triggering, the
   current drawn on slow ramps, the acceptable noise amplitude, the standby leakage) and the stress
   limit, each at its critical value: every bench check passes at every gating corner (all study
   corners except ff/125 C, which the class limits do not cover and which is shown apart), and the
   Monte Carlo 99 % points stay within the class limits (v_max, i_leak_max, a ramp limit below the
   class's normal power-up ramp t_ramp).
2. Among cells of equal eligibility, the sum of the cell's ranks on the paper's criteria for dynamic
   clamps -- response delay, current capability (peak rail voltage at the stress current), footprint
   (area) -- and on the thesis's critical values (99 % leakage, worst ramp limit, worst noise margin);
   ties go to the smaller area. On-time is shown, not ranked: it must cover the stress (a clamp that
   lets go early shows in the peak voltage) and a longer one is not better.
"""
from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from fidrail import kit  # noqa: E402
from fidrail.simulation.cells import KIT_REFS, load_classes  # noqa: E402
from fidrail.study import corners  # noqa: E402
from fidrail.study.montecarlo import DIODE_NOTE, FIGURES, MISMATCH_NOTE, RAMP_SPAN, RAMP_STEPS  # noqa: E402

STUDY = kit.BUILD / "study"
REPORTS = kit.REPO / "reports"
INFO_CORNERS = ("ff_hot",)


def gating(s: dict) -> list[str]:
    return [c for c in s["corners"]["v_peak"] if c not in INFO_CORNERS]


def _worst(s: dict, name: str):
    vals = [(c, s["corners"][name].get(c)) for c in gating(s)]
    vals = [(c, v) for c, v in vals if v is not None]
    if not vals:
        return None, None
    return corners.WORST[name][2](vals, key=lambda cv: cv[1])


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
    mc = s["mc"]["figures"]
    if mc["v_peak"].get("p99", 0) > klass["v_max"]:
        out.append(f"MC 99 % peak {mc['v_peak']['p99']:.3f} V > v_max")
    if mc["i_leak"].get("p99", 0) > klass["i_leak_max"]:
        out.append(f"MC 99 % leakage {mc['i_leak']['p99'] * 1e6:.3g} uA > {klass['i_leak_max'] * 1e6:g} uA")
    if mc["t_fire"].get("p99", 0) >= klass["ramp"]["t_ramp"]:
        out.append(f"MC 99 % ramp limit {mc['t_fire']['p99'] * 1e6:.3g} us >= t_ramp")
    return out


def criteria(s: dict, klass: dict) -> dict:
    """The ranked figures of one cell, each oriented so that smaller is better."""
    return {"area": s["area_um2"],
            "leak99": s["mc"]["figures"]["i_leak"].get("p99", np.inf),
            "v_peak": _worst(s, "v_peak")[1] or np.inf,
            "delay": _worst(s, "t_response")[1] or np.inf,
            "ramp": _worst(s, "t_fire")[1] or np.inf,
            "noise": -(klass["v_th"] - (_worst(s, "gate_noise_peak")[1] or np.inf))}


def rank(summaries: list[dict], klass: dict, study: Path | None = None) -> list[dict]:
    crit = {s["cell"]: criteria(s, klass) for s in summaries}
    score = {s["cell"]: 0 for s in summaries}
    for key in next(iter(crit.values())):
        order = sorted(crit, key=lambda c: crit[c][key])
        for i, c in enumerate(order):
            score[c] += i + 1
    rows = []
    for s in summaries:
        why = problems(s, klass, study)
        rows.append(dict(s, eligible=not why, why=why, score=score[s["cell"]]))
    return sorted(rows, key=lambda r: (not r["eligible"], r["score"], r["area_um2"]))


def _u(v, scale, nd=3, unit=""):
    if v is None:
        return "n/a"
    return f"{v * scale:.{nd}g}{unit}"


def _wc(s: dict, name: str, scale: float, nd: int = 3) -> str:
    c, v = _worst(s, name)
    return f"{_u(v, scale, nd)} ({c})" if c else "n/a"


def table(rows: list[dict], klass: dict) -> list[str]:
    out = ["| rank | cell | netlist | area um² | leak tt / MC 99 % / worst uA | V_peak tt / MC 99 % / worst V "
           "| delay worst ns | on-time worst us | ramp limit tt / MC 99 % / worst us | noise margin worst V "
           "| leak ff 125 C uA | eligible |",
           "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for i, r in enumerate(rows, 1):
        mc = r["mc"]["figures"]
        tt = {k: r["corners"][k].get("tt") for k in r["corners"]}
        c_n, g_n = _worst(r, "gate_noise_peak")
        ramp_c, ramp_v = _worst(r, "t_fire")
        name = f"{r['cell']} (kit)" if r["cell"] in KIT_REFS else r["cell"]
        out.append(
            f"| {i} | {name} | {r['netlist']} | {r['area_um2']:.0f} "
            f"| {_u(tt['i_leak'], 1e6)} / {_u(mc['i_leak'].get('p99'), 1e6)} / {_wc(r, 'i_leak', 1e6)} "
            f"| {_u(tt['v_peak'], 1)} / {_u(mc['v_peak'].get('p99'), 1)} / {_wc(r, 'v_peak', 1)} "
            f"| {_wc(r, 't_response', 1e9)} | {_wc(r, 'on_time', 1e6)} "
            f"| {_u(tt['t_fire'], 1e6)} / {_u(mc['t_fire'].get('p99'), 1e6)} / {_u(ramp_v, 1e6)} ({ramp_c}) "
            f"| {_u(None if g_n is None else klass['v_th'] - g_n, 1)} ({c_n}) "
            f"| {_u(r['corners']['i_leak'].get('ff_hot'), 1e6)} "
            f"| {'yes' if r['eligible'] else 'no: ' + '; '.join(r['why'])} |")
    return out


MC_UNITS = {"i_leak": ("leakage", "uA", 1e6), "v_peak": ("peak rail voltage", "V", 1),
            "t_fire": ("ramp limit", "us", 1e6)}


def mc_table(rows: list[dict]) -> list[str]:
    out = ["| cell | figure | median | 1 % | 99 % | max | n | samples/s (one ngspice) |",
           "|---|---|---|---|---|---|---|---|"]
    check_of = dict((k, c) for c, k in FIGURES)
    for r in rows:
        for key, (label, unit, sc) in MC_UNITS.items():
            st = r["mc"]["figures"][key]
            rate = r["mc"]["samples_per_s"].get(check_of[key])
            out.append(f"| {r['cell']} | {label} ({unit}) | {_u(st.get('median'), sc, 4)} | {_u(st.get('p1'), sc, 4)} "
                       f"| {_u(st.get('p99'), sc, 4)} | {_u(st.get('max'), sc, 4)} | {st.get('n', 0)} | {rate} |")
    return out


def mc_notes(rows: list[dict]) -> list[str]:
    out = []
    for r in rows:
        mc = r["mc"]
        cen = mc.get("ramp_censored", {})
        err = {k: v for k, v in mc.get("errors", {}).items() if v}
        n_tr = mc["figures"]["v_peak"].get("n", 0)
        skipped = r.get("corners_skipped") or []
        tstop = r.get("corner_pulse_tstop_s")
        out.append(f"- {r['cell']}: leakage {mc['n_seeds']} seeds, pulse and ramp limit {n_tr} seeds; "
                   f"corners {', '.join(r['corners']['v_peak'])}"
                   + (f" (not run: {', '.join(skipped)})" if skipped else "")
                   + (f", corner HBM transient {tstop * 1e6:.2g} us" if tstop else "")
                   + f"; {mc.get('workers', '?')} ngspice at once, wall "
                   f"{mc.get('wall_s', 0):.0f} s at load average {mc.get('load_avg', '?')} (shared machine); "
                   f"HBM transient {mc.get('pulse_tstop_s', 0) * 1e6:.2g} us"
                   + (f"; ramp limit outside the bracket: {cen.get('below', 0)} below, {cen.get('above', 0)} above"
                      if cen.get("below") or cen.get("above") else "")
                   + (f"; samples without a result: {err}" if err else "") + ".")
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
    keys = (("i_leak", "leakage (uA)", 1e6, klass["i_leak_max"] * 1e6),
            ("v_peak", "peak rail voltage (V)", 1, klass["v_max"]),
            ("t_fire", "false-trigger ramp limit (us)", 1e6, klass["ramp"]["t_ramp"] * 1e6))
    fig, axes = plt.subplots(1, 3, figsize=(9, 0.9 + 0.35 * len(cells)), sharey=True)
    names = [c.replace("fidrail_clamp_", "").replace("sg13g2_", "") for c in cells]
    mcs = [json.loads((study / cell / "mc.json").read_text()) for cell in cells]
    for ax, (key, label, sc, lim) in zip(axes, keys):
        check = dict((k, c) for c, k in FIGURES)[key]
        data = [np.array([f[key] for f in mc["samples"].get(check, {}).values() if f.get(key) is not None]) * sc
                for mc in mcs]
        data = [d if len(d) else np.array([np.nan]) for d in data]
        # box: 25-75 %, whiskers: 1-99 %, dots beyond
        ax.boxplot(data, orientation="horizontal", whis=(1, 99), widths=0.5, flierprops={"markersize": 2})
        ax.axvline(lim, color="k", ls="--", lw=0.8)
        ax.set_xlabel(label, fontsize=8)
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
        v = [r["corners"]["v_peak"].get(c) or np.nan for c in cs]
        ax.bar(np.arange(len(cs)) + i * w, v, w, label=r["cell"].replace("fidrail_clamp_", ""))
    ax.axhline(klass["v_max"], color="k", ls="--", lw=0.8)
    ax.set_xticks(np.arange(len(cs)) + 0.4 - w / 2, cs, fontsize=7)
    ax.set_ylabel("peak rail V at i_stress", fontsize=8)
    ax.tick_params(labelsize=7)
    ax.legend(fontsize=6, ncol=2)
    fig.tight_layout()
    path = out / f"corners_vpeak_{klass_name}.png"
    fig.savefig(path, dpi=90)
    plt.close(fig)
    return path


def write(study: Path = STUDY, out: Path = REPORTS) -> Path:
    summaries = [json.loads(p.read_text()) for p in sorted(Path(study).glob("*/summary.json"))]
    if not summaries:
        raise kit.FidrailError(f"no study results under {study}: run `python3 -m fidrail.study` first")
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
             MISMATCH_NOTE,
             "",
             DIODE_NOTE,
             "",
             f"False trigger (class figures, voltage_classes.yaml): clamp gate >= v_th or cell current > "
             f"ramp i_max during a 0 -> vdd_nom ramp, watched over twice its rise time. Ramp limit = the "
             f"slowest rise time that still fires (bisection in log scale; corners over 1 ns..1 ms, Monte "
             f"Carlo within /{RAMP_SPAN}..x{RAMP_SPAN} of the cell's tt value, {RAMP_STEPS} steps). "
             f"Noise margin = v_th - clamp-gate peak on the supply-noise step.",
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
                  f"Limits: v_max {klass['v_max']} V at {klass['i_stress']} A, leakage <= "
                  f"{klass['i_leak_max'] * 1e6:g} uA, ramp limit < t_ramp {klass['ramp']['t_ramp'] * 1e6:g} us, "
                  f"noise margin > 0, v_th {klass['v_th']} V. Worst corner in brackets.",
                  ""]
        lines += table(rows, klass)
        lines += ["", f"**Verdict ({kname}).** " + verdict(rows, kname), "",
                  f"![Monte Carlo {kname}](plots/{p1.name}) ![corners {kname}](plots/{p2.name})", "",
                  "Monte Carlo spread:", ""]
        lines += mc_table(rows)
        lines += [""] + mc_notes(rows) + [""]
    path = out / "comparison.md"
    path.write_text("\n".join(lines) + "\n")
    return path


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m fidrail.report.comparison", description=__doc__.splitlines()[0])
    ap.add_argument("--study", type=Path, default=STUDY)
    ap.add_argument("--out", type=Path, default=REPORTS)
    args = ap.parse_args(argv)
    try:
        print(write(args.study, args.out))
        return 0
    except kit.FidrailError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())

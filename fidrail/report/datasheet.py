"""Datasheet of one clamp cell: Markdown + small PNG plots from the bench results of the schematic,
Magic and klayout-pex netlists, with the kit's own clamp of the class (sg13g2_IOPadVdd for lv,
sg13g2_IOPadIOVdd for hv) on the same benches beside ours.  Run by `python3 -m fidrail.report`
(fidrail/report/__main__.py); writes library/<cell>/datasheet.md, plots/*.png, leakage.json.
"""
from __future__ import annotations

from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from fidrail import kit  # noqa: E402
from fidrail.simulation import benches, cells, network  # noqa: E402
from fidrail.simulation.benches import Result  # noqa: E402

KIT_REF_OF_CLASS = {v["klass"]: k for k, v in cells.KIT_REFS.items()}

NOT_MODELLED = ("The kit's compact models (PSP 103) include avalanche but **no parasitic-bipolar "
                "snapback and no self-heating**. Rail voltages above the devices' breakdown are "
                "therefore pessimistic for an NMOS that would snap back, and say nothing about "
                "second breakdown (It2) or thermal failure: the benches judge the rail voltage "
                "against the avalanche-free window only.")


def _waves(path: str | None) -> np.ndarray | None:
    if not path or not Path(path).is_file():
        return None
    try:
        return np.loadtxt(path, skiprows=1)
    except ValueError:
        return None


def _f(v, scale=1.0, nd=3, unit=""):
    if v is None:
        return "n/a"
    return f"{v * scale:.{nd}g}" + (f" {unit}" if unit else "")


def _by(results: list[Result], corner: str, check: str) -> list[Result]:
    return [r for r in results if r.corner == corner and r.check == check]


def _worst(rs: list[Result], key: str, fn=max):
    vals = [r.figures.get(key) for r in rs if r.figures.get(key) is not None]
    return fn(vals) if vals else None


def _verdict(rs: list[Result]) -> str:
    if not rs:
        return "not run"
    for v in ("ERROR", "FAIL"):
        if any(r.verdict == v for r in rs):
            return f"**{v}**"
    return "PASS"


def _row_figures(rs_all: list[Result], corner: str) -> dict:
    p, t, s, lk = (_by(rs_all, corner, c) for c in benches.CHECKS)
    rl, nl = (_by(rs_all, corner, c) for c in benches.STUDY_CHECKS)
    return {
        "v_peak": _worst(p, "v_peak"), "t_resp": _worst(p, "t_response"),
        "on_time": _worst(p, "on_time", min), "t_off": _worst(t, "t_off"),
        "i_ramp": _worst(s, "i_ramp_peak"), "g_ramp": _worst(s, "gate_ramp_peak"),
        "g_noise": _worst(s, "gate_noise_peak"), "i_noise": _worst(s, "i_noise_peak"),
        "i_leak": _worst(lk, "i_leak"),
        "ramp": ramp_text(rl[0]) if rl else "not run", "noise": noise_text(nl[0]) if nl else "not run",
        "verdicts": [_verdict(x) for x in (p, t, s, lk)],
    }


def ramp_text(r: Result) -> str:
    """The fastest power-up rise (0 -> vdd_nom) that does not fire the clamp (ramplimit bench)."""
    f = r.figures
    if r.verdict != "PASS" or f.get("t_safe") is None:
        return "n/a"
    if f.get("below_bracket"):
        return f"≤ {_f(f['t_fire'], 1e6, unit='µs')} (never fired)"
    if f.get("above_bracket"):
        return f"> {_f(f['t_safe'], 1e6, unit='µs')} (fired at every rise)"
    return _f(f["t_safe"], 1e6, unit="µs")


def noise_text(r: Result) -> str:
    """The highest supply step (from the settled vdd_nom, the class's noise edge) that leaves the clamp
    gate below v_th (noiselimit bench)."""
    f = r.figures
    if r.verdict != "PASS" or f.get("v_safe") is None:
        return "n/a"
    if f.get("never_fired"):
        return f"≥ {_f(f['v_max'], unit='V')} (v_max)"
    return _f(f["v_safe"], unit="V")


# The headline figures (the mission's datasheet list): label, definition, check, figure key, worst end,
# and how the value is written (result, value, class).
GLANCE = (
    ("standby leakage", "DC current into the rail at vdd_nom (check 4)", "leakage", "i_leak", max,
     lambda r, v, k: _f(v, 1e6, unit="µA")),
    ("peak rail voltage at the stress current", "HBM pulse, every tester variant (check 1)", "pulse", "v_peak", max,
     lambda r, v, k: _f(v, unit="V") + f" at {k['i_stress']} A"),
    ("response delay", "relay close -> cell current > 50 % of the stress current", "pulse", "t_response", max,
     lambda r, v, k: _f(v, 1e9, unit="ns")),
    ("on-time", "clamp gate above v_th after the HBM pulse", "pulse", "on_time", min,
     lambda r, v, k: _f(v, 1e6, unit="µs")),
    ("fastest power-up ramp that does not fire", "rise time 0 -> vdd_nom; slower ramps are safe (bisection)",
     "ramplimit", "t_safe", max, lambda r, v, k: ramp_text(r)),
    ("supply-noise step withstood", "highest level of a step from vdd_nom with the class's edge, gate < v_th "
     "(bisection up to v_max)", "noiselimit", "v_safe", min, lambda r, v, k: noise_text(r)),
)


def _glance_value(runs: dict[str, list[Result]], kinds: list[str], corners: list[str], check: str, key: str,
                  fn) -> tuple[Result, float] | None:
    """The worst run of `check` over these netlists and corners, by figure `key`."""
    cand = [(r, r.figures[key]) for k in kinds for r in runs.get(k) or []
            if r.check == check and r.corner in corners and r.figures.get(key) is not None]
    return fn(cand, key=lambda rv: rv[1]) if cand else None


def glance(runs: dict[str, list[Result]], ours: list[str], corners: list[str], klass: dict,
           area: dict, ref_cell: str | None, ref_area: tuple[float, float] | None) -> list[str]:
    """The datasheet's first table: each headline figure at its worst over our netlists and the sign-off
    corners, with the netlist and corner it comes from, the kit clamp beside it."""
    sign_off = [c for c in corners if c in ("tt", "ss")] or corners
    kit_rs = runs.get("kit") or []
    head = "| figure | definition | this cell (worst) | from |" + (f" kit {ref_cell} | from |" if kit_rs else "")
    md = [head, "|---|---|---|---|" + ("---|---|" if kit_rs else "")]
    kit_area = f" {ref_area[0] * ref_area[1]:.6g} µm² | kit LEF |" if ref_area else " n/a | |"
    md.append(f"| area | placement boundary | {area['w'] * area['h']:.6g} µm² ({area['w']:g} × {area['h']:g} µm) "
              f"| layout |" + (kit_area if kit_rs else ""))
    rows = []
    for label, what, check, key, fn, fmt in GLANCE:
        split = [[c] for c in sign_off] if check == "leakage" else [sign_off]
        for cs in split:
            name = label + (f", {cs[0]} ({benches.CORNERS[cs[0]]['temp']} °C)" if check == "leakage" else "")
            cells_ = []
            for kinds in (ours, ["kit"] if kit_rs else []):
                if not kinds:
                    continue
                w = _glance_value(runs, kinds, cs, check, key, fn)
                if w is None:
                    cells_ += ["not run", ""]
                    continue
                r, v = w
                src = f"{_label(r.kind) if kinds is ours else 'kit netlist'}, {r.corner}" + (
                    f", {r.variant} tester" if r.variant else "")
                cells_ += [fmt(r, v, klass), src]
            rows.append(f"| {name} | {what} | " + " | ".join(cells_) + " |")
    return md + rows + [""]


# =========================================================================== library datasheet
# One sheet per cell from every netlist Fidrail simulates: the schematic CDL, the Magic R+C and the
# klayout-pex extractions (fidrail.simulation.extracted), beside the kit's clamp of the class.
# Written by `python3 -m fidrail.report` (fidrail/report/__main__.py).

NETLIST_LABEL = {"schematic": "schematic CDL", "magic": "Magic R+C", "kpex_cc": "klayout-pex CC",
                 "kpex_rc": "klayout-pex RC", "kit": "kit clamp"}
STYLE = {"schematic": dict(color="C0"), "magic": dict(color="C3"), "kpex_cc": dict(color="C2"),
         "kpex_rc": dict(color="C2"), "kit": dict(color="grey", ls="--")}
PLOT_DPI = 80
PLOT_POINTS = 2500


def _label(kind: str) -> str:
    return NETLIST_LABEL.get(kind, kind)


def _thin(w: np.ndarray, t_max: float | None = None, n: int = PLOT_POINTS) -> np.ndarray:
    """At most ~n rows inside [0, t_max], keeping each bucket's extremes of column 1 and 2
    (the peaks stay on the plot)."""
    if t_max is not None:
        w = w[w[:, 0] <= t_max]
    if len(w) <= n:
        return w
    step = int(np.ceil(len(w) / (n / 2)))
    keep = set()
    for i in range(0, len(w), step):
        seg = w[i:i + step]
        keep.update((i, i + int(np.argmax(seg[:, 1])), i + int(np.argmax(np.abs(seg[:, 2])))))
    return w[sorted(k for k in keep if k < len(w))]


def _save(fig, path: Path) -> Path:
    fig.tight_layout()
    fig.savefig(path, dpi=PLOT_DPI, pil_kwargs={"optimize": True})
    plt.close(fig)
    if path.stat().st_size > 100_000:
        raise kit.FidrailError(f"plot {path} is {path.stat().st_size // 1000} kB (limit 100 kB)")
    return path


def _typical(rs: list[Result], corner: str, check: str) -> Result | None:
    c = [r for r in rs if r.corner == corner and r.check == check]
    return next((r for r in c if r.variant in (None, "typical")), c[0] if c else None)


def plot_hbm_overlay(runs: dict[str, list[Result]], corner: str, klass: dict, out: Path) -> Path | None:
    fig, (ax1, ax2) = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True)
    drawn = 0
    waves = {}
    for kind, rs in runs.items():
        r = _typical(rs, corner, "pulse")
        w = _waves(r.waves) if r else None
        if w is not None:
            waves[kind] = _thin(w, 400e-9)
    if not waves:
        plt.close(fig)
        return None
    # scale to our cells and the limit; a reference far above is drawn clipped, its peak in the legend
    top = 1.3 * max([klass["v_max"]] + [float(w[:, 1].max()) for k, w in waves.items() if k != "kit"])
    for kind, w in waves.items():
        label = _label(kind)
        if w[:, 1].max() > top:
            label += f" (peak {w[:, 1].max():.2f} V, off scale)"
        ax1.plot(w[:, 0] * 1e9, w[:, 1], lw=1, label=label, **STYLE.get(kind, {}))
        ax2.plot(w[:, 0] * 1e9, w[:, 2], lw=1, label=_label(kind), **STYLE.get(kind, {}))
        drawn += 1
    ax1.set_ylim(min(0.0, ax1.get_ylim()[0]), top)
    ax1.axhline(klass["v_max"], color="red", lw=0.8, ls=":", label=f"v_max {klass['v_max']} V")
    ax1.set_ylabel("rail voltage / V")
    ax2.set_ylabel("clamp current / A")
    ax2.set_xlabel("time / ns")
    ax2.set_xlim(0, 400)
    ax1.legend(fontsize=7)
    ax1.set_title(f"HBM {klass['i_stress']} A peak, typical tester -- corner {corner} "
                  f"({benches.CORNERS[corner]['temp']} °C), every netlist", fontsize=8)
    return _save(fig, out / f"hbm_{corner}.png")


def plot_rampnoise_overlay(runs: dict[str, list[Result]], corner: str, klass: dict, out: Path) -> Path | None:
    fig, (ax1, ax2) = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True)
    drawn = 0
    for kind, rs in runs.items():
        r = _typical(rs, corner, "staysoff")
        w = _waves(r.waves) if r else None
        if w is None:
            continue
        w = _thin(w)
        if not drawn:
            ax1.plot(w[:, 0] * 1e6, w[:, 1], color="k", lw=0.8, label="rail")
        ax1.plot(w[:, 0] * 1e6, w[:, 3], lw=1, label=f"clamp gate, {_label(kind)}", **STYLE.get(kind, {}))
        ax2.semilogy(w[:, 0] * 1e6, np.maximum(np.abs(w[:, 2]), 1e-12), lw=1, label=_label(kind),
                     **STYLE.get(kind, {}))
        drawn += 1
    if not drawn:
        plt.close(fig)
        return None
    ax1.axhline(klass["v_th"], color="red", lw=0.8, ls=":", label=f"v_th {klass['v_th']} V")
    ax1.set_ylabel("V")
    ax1.legend(fontsize=6, ncol=2)
    ax2.axhline(klass["ramp"]["i_max"], color="red", lw=0.8, ls=":", label="ramp i_max")
    ax2.set_ylabel("|cell current| / A")
    ax2.set_xlabel("time / µs")
    ax2.legend(fontsize=6)
    ax1.set_title(f"power-up ramp {klass['ramp']['t_ramp'] * 1e6:g} µs, then a step to {klass['noise']['v_to']} V "
                  f"-- corner {corner} ({benches.CORNERS[corner]['temp']} °C)", fontsize=8)
    return _save(fig, out / f"rampnoise_{corner}.png")


def plot_turnoff_overlay(runs: dict[str, list[Result]], corner: str, klass: dict, out: Path) -> Path | None:
    fig, ax = plt.subplots(figsize=(6.4, 2.8))
    drawn = 0
    for kind, rs in runs.items():
        r = _typical(rs, corner, "turnoff")
        w = _waves(r.waves) if r else None
        if w is None:
            continue
        w = _thin(w)
        ax.semilogy(w[:, 0] * 1e6, np.maximum(np.abs(w[:, 2]), 1e-12), lw=1, label=_label(kind),
                    **STYLE.get(kind, {}))
        drawn += 1
    if not drawn:
        plt.close(fig)
        return None
    ax.axhline(klass["turn_off"]["i_off"], color="red", lw=0.8, ls=":", label="i_off")
    ax.axvline(klass["turn_off"]["t_off_max"] * 1e6, color="red", lw=0.8, ls="--", label="t_off_max")
    ax.set_xlabel("time / µs")
    ax.set_ylabel("|cell current| / A")
    ax.legend(fontsize=6)
    ax.set_title(f"turn-off after a {klass['turn_off']['step_rise_s'] * 1e9:g} ns supply step -- corner "
                 f"{corner} ({benches.CORNERS[corner]['temp']} °C)", fontsize=8)
    return _save(fig, out / f"turnoff_{corner}.png")


def _kit_size(ref_cell: str | None) -> tuple[float, float] | None:
    """Width and height (um) of the kit clamp's macro in the kit's sg13g2_io LEF."""
    from fidrail.frame.lef_reader import read_lef
    m = read_lef(kit.io_lef()).macros.get(ref_cell) if ref_cell else None
    return tuple(m.size) if m is not None else None


def _pdk_relative(path: str) -> str:
    """$PDK_ROOT/... for kit files (the record names them, it does not copy them)."""
    import os
    root = os.environ.get("PDK_ROOT")
    if root and path.startswith(root.rstrip("/") + "/"):
        return "$PDK_ROOT/" + path[len(root.rstrip("/")) + 1:]
    return path


def leakage_record(cell: str, klass_name: str, runs: dict[str, list[Result]], kinds_note: dict[str, dict]) -> dict:
    """Machine-readable DC leakage (check 4) per netlist and corner, for the Liberty writer.
    Keys schematic / magic / kpex (kpex carries its mode); each corner {i_leak (A), temp_c, ...}."""
    klass = cells.load_classes()[klass_name]
    rec: dict = {"cell": cell, "class": klass_name, "rail": klass["rail"], "ground": klass["ground"],
                 "v_rail": klass["vdd_nom"], "unit": "A", "i_leak_max": klass["i_leak_max"],
                 "source": "DC operating point of the leakage bench (fidrail/simulation/templates/leakage.cir.j2): "
                           "current into the rail pin at vdd_nom, all other rails at 0 V",
                 "written_by": "python3 -m fidrail.report"}
    for kind, rs in runs.items():
        key = "kpex" if kind.startswith("kpex") else kind
        ent: dict = {}
        for r in rs:
            if r.check != "leakage":
                continue
            ent[r.corner] = {"i_leak": r.figures.get("i_leak"), "temp_c": r.temp,
                             "models": "/".join(benches.CORNERS[r.corner][k] for k in ("mos", "res", "cap")),
                             "verdict": r.verdict, "netlist": _pdk_relative(r.netlist)}
        if kind in kinds_note:
            ent.update(kinds_note[kind])
        rec["kit_reference" if key == "kit" else key] = ent
    return rec


def write_library(cell: str, klass_name: str, runs: dict[str, list[Result]], out: Path,
                  area: dict, extractions: dict[str, dict], corners: list[str],
                  ref_cell: str | None = None) -> Path:
    """library/<cell>/datasheet.md + plots/*.png + leakage.json. `runs`: sim kind -> results
    (schematic, magic, kpex_cc/kpex_rc, kit); `extractions`: sim kind -> fidrail.simulation.extracted
    record; `area`: {"w", "h", "source"}."""
    import json
    classes = cells.load_classes()
    klass = classes[klass_name]
    net = network.load()
    out.mkdir(parents=True, exist_ok=True)
    plots = out / "plots"
    plots.mkdir(exist_ok=True)
    for old in plots.glob("*.png"):
        old.unlink()
    ours = [k for k in runs if k != "kit"]
    kit_rs = runs.get("kit", [])

    md: list[str] = [f"# {cell}", "",
                     f"Power-rail ESD clamp, class **{klass_name}** ({klass['description']}). "
                     f"Generated by `python3 -m fidrail.report`; every figure below names the netlist and "
                     f"the corner it comes from.", ""]
    md += ["| item | value |", "|---|---|",
           f"| area | {area['w'] * area['h']:.6g} µm² = {area['w']:g} × {area['h']:g} µm ({area['source']}) |",
           f"| stress current | {klass['i_stress']} A (2 kV HBM / 1.5 kΩ) |",
           "| corners | " + ", ".join(f"{c}: {benches.CORNERS[c]['mos']} / {benches.CORNERS[c]['res']} / "
                                     f"{benches.CORNERS[c]['cap']}, {benches.CORNERS[c]['temp']} °C" for c in corners)
           + " |",
           "| netlists | " + "; ".join(f"{_label(k)}: `{runs[k][0].netlist}`" for k in ours if runs[k]) + " |",
           f"| reference | kit clamp `{ref_cell}` ({'same benches, same corners' if kit_rs else 'not simulated'}) |",
           ""]
    md += ["> **Not modelled: snapback and self-heating.** " + NOT_MODELLED, ""]
    md += ["## At a glance", "",
           "Each figure at its worst over this cell's netlists (" + ", ".join(_label(k) for k in ours)
           + ") and the sign-off corners (tt 25 °C, ss 125 °C); *from* names the netlist and corner. "
           "Every run is in the Results table below.", ""]
    md += glance(runs, ours, corners, klass, area, ref_cell, _kit_size(ref_cell) if kit_rs else None)
    if "ff" in corners:
        md += ["> ff (−40 °C) is reported for completeness; the sign-off corners are tt (25 °C) and ss (125 °C). "
               "The leakage worst case, ff at 125 °C, is not in this set.", ""]

    # --- extraction notes
    md += ["## Netlists", ""]
    md += [f"- **{_label('schematic')}**: `{runs['schematic'][0].netlist}`, hand-written; no wiring parasitics."
           if runs.get("schematic") else ""]
    for k in ours:
        ex = extractions.get(k)
        if not ex:
            continue
        st = ex.get("stats", {})
        line = (f"- **{_label(k)}**: `{benches.display_path(Path(ex['netlist']))}` from the layout "
                f"({st.get('n_r', 0)} R, {st.get('n_c', 0)} C, {st.get('c_total_f', 0) * 1e15:.0f} fF total; "
                f"{ex.get('seconds', 0):.0f} s). Clamp gate probed at `{ex['probe']['gate_node']}` "
                + (f"({ex['probe']['gate_r_from_driver_ohm']:g} Ω of gate wiring from the inverter output, the "
                   f"farthest of {ex['probe']['gate_nodes']} finger gates)" if ex['probe']['gate_nodes'] > 1 else
                   f"(one node for all {ex['probe']['clamp_fingers']} finger gates: no wire resistance)")
                + f", RC node at `{ex['probe']['rc_node']}`.")
        if ex.get("reduction"):
            line += (f" Simulated after {ex['reduction']} (exact at DC; error ~2π f τ; all figures within 0.05 % of the unreduced Magic netlist on lv at tt; the kpex RC netlist unreduced did not finish one HBM pulse in 1 h); HBM-pulse decks with ngspice's KLU solver, the others with Sparse 1.3.")
        md.append(line)
        if ex.get("kind") == "kpex" and ex.get("rc_outcome"):
            md.append(f"  - **kpex mode {ex.get('mode')}.** {ex['rc_outcome']}")
    md.append("")

    md += ["## Limits", "",
           "| check | pass mark | source |", "|---|---|---|",
           f"| 1 HBM pulse | peak rail voltage ≤ {klass['v_max']} V at {klass['i_stress']} A | "
           f"{' '.join(klass['v_max_source'].split()).replace('|', chr(92) + '|')} |",
           f"| 2 turn-off | current < {_f(klass['turn_off']['i_off'], 1e6, unit='µA')} within "
           f"{_f(klass['turn_off']['t_off_max'], 1e6, unit='µs')} of a "
           f"{_f(klass['turn_off']['step_rise_s'], 1e9, unit='ns')} supply step | Fidrail spec, voltage_classes.yaml |",
           f"| 3 stays off | gate < v_th {klass['v_th']} V and current ≤ {_f(klass['ramp']['i_max'], 1e6, unit='µA')} "
           f"on a {_f(klass['ramp']['t_ramp'], 1e6, unit='µs')} power-up ramp; gate < v_th on a "
           f"{_f(klass['noise']['rise_s'], 1e9, unit='ns')} step to {klass['noise']['v_to']} V | Fidrail spec, voltage_classes.yaml |",
           f"| 4 leakage | ≤ {_f(klass['i_leak_max'], 1e6, unit='µA')} at {klass['vdd_nom']} V | Fidrail spec, voltage_classes.yaml |",
           ""]

    md += ["## Results", "",
           "One row per netlist and corner; HBM figures are the worst over the tester variants "
           f"({', '.join(net['bench_variants'])}; HBM_NETWORK.md): highest V_peak, longest delay, shortest "
           "on-time. The kit clamp rows ran the same decks.", "",
           "| corner | netlist | V_peak | delay to 50 % | on-time | t_off | ramp I_peak | ramp gate | noise gate | "
           "noise I_peak | I_leak | fastest safe ramp | noise step withstood | verdicts 1/2/3/4 |",
           "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for c in corners:
        for k in ours + (["kit"] if kit_rs else []):
            rs = runs.get(k) or []
            if not any(r.corner == c for r in rs):
                continue
            o = _row_figures(rs, c)
            name = _label(k) if k != "kit" else f"{_label('kit')} {ref_cell}"
            md.append(f"| {c} ({benches.CORNERS[c]['temp']} °C) | {name} | {_f(o['v_peak'], unit='V')} | "
                      f"{_f(o['t_resp'], 1e9, unit='ns')} | {_f(o['on_time'], 1e6, unit='µs')} | "
                      f"{_f(o['t_off'], 1e6, unit='µs')} | {_f(o['i_ramp'], 1e6, unit='µA')} | "
                      f"{_f(o['g_ramp'], unit='V')} | {_f(o['g_noise'], unit='V')} | "
                      f"{_f(o['i_noise'], 1e3, unit='mA')} | {_f(o['i_leak'], 1e6, unit='µA')} | "
                      f"{o['ramp']} | {o['noise']} | {' '.join(o['verdicts'])} |")
    md.append("")
    fails = [r for k in ours for r in runs[k] if r.verdict != "PASS"]
    if fails:
        md += ["Failing runs (ours):", ""]
        md += [f"- {_label(r.kind)}, {r.corner} ({r.temp:g} °C), {r.label}: {r.verdict}: {'; '.join(r.reasons)}"
               for r in fails]
        md.append("")
    kfails = [r for r in kit_rs if r.verdict != "PASS"]
    if kfails:
        md += [f"Kit clamp {ref_cell} on the same benches (for comparison, not a Fidrail verdict):", ""]
        md += [f"- {r.corner} ({r.temp:g} °C), {r.label}: {r.verdict}: {'; '.join(r.reasons)}" for r in kfails]
        md.append("")

    md += ["## DC leakage", "",
           f"Current into `{klass['rail']}` at {klass['vdd_nom']} V, other rails at 0 V (check 4). "
           "Machine-readable copy: [`leakage.json`](leakage.json).", "",
           "| netlist | " + " | ".join(f"{c} ({benches.CORNERS[c]['temp']} °C)" for c in corners) + " |",
           "|---|" + "---|" * len(corners)]
    for k in ours + (["kit"] if kit_rs else []):
        vals = []
        for c in corners:
            r = _typical(runs.get(k) or [], c, "leakage")
            vals.append(_f(r.figures.get("i_leak"), 1e6, unit="µA") if r else "not run")
        md.append(f"| {_label(k)} | " + " | ".join(vals) + " |")
    md.append("")

    md += ["## Waveforms", "",
           "Every netlist at the same corner in one plot (HBM: the typical tester variant). Colours: "
           + ", ".join(f"{_label(k)} {STYLE.get(k, {}).get('color', '')}" for k in runs) + ".", ""]
    for c in [c for c in corners if c in ("tt", "ss")] or corners[:1]:
        for title, fn in (("HBM: rail voltage and clamp current", plot_hbm_overlay),
                          ("Power-up ramp and supply-noise step", plot_rampnoise_overlay),
                          ("Turn-off after a fast supply step", plot_turnoff_overlay)):
            p = fn(runs, c, klass, plots)
            if p:
                md += [f"**{title}** — corner {c} ({benches.CORNERS[c]['temp']} °C); netlists: "
                       + ", ".join(_label(k) for k in runs) + ".", "", f"![{title}, {c}](plots/{p.name})", ""]
    md += ["## Conditions", "",
           "- ngspice 45 with the kit's PSP 103 models (OSDI), kit corner libraries as listed above.",
           "- Clamp current = current into the cell's rail pin (clamp device incl. avalanche, plus the "
           "cell's small displacement current). Response delay = relay close to 50 % of i_stress.",
           f"- HBM precharge scaled so the tester's short-circuit peak is {klass['i_stress']} A; the three "
           "tester variants are inside the JS-001 window (HBM_NETWORK.md).",
           "- On-time = time the clamp gate spends above v_th after the HBM pulse. Fastest safe ramp = the "
           "fastest 0 -> vdd_nom rise seen not to fire the clamp (gate >= v_th or current > the ramp's i_max), "
           "bisection in log scale over 1 ns .. 1 ms. Noise step withstood = the highest level of a step from "
           "the settled vdd_nom, with the class's noise edge, that leaves the gate below v_th, bisection up to "
           "v_max (a higher step is a stress).",
           "- Extracted netlists: the rails are the only ports; the clamp gate / RC node are found from the "
           "devices (fidrail/simulation/extracted.py). Figures are ngspice `.meas` results (decks, logs and "
           "waveforms under build/sim/<cell>/<netlist>/).", ""]
    path = out / "datasheet.md"
    path.write_text("\n".join(md))
    notes = {k: {"mode": extractions[k].get("mode"), "rc_outcome": extractions[k].get("rc_outcome")}
             for k in extractions if k.startswith("kpex")}
    (out / "leakage.json").write_text(json.dumps(leakage_record(cell, klass_name, runs, notes), indent=1) + "\n")
    return path

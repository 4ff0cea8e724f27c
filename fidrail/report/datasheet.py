"""Datasheet of one clamp cell: Markdown + small PNG plots from the bench results of the schematic,
Magic and klayout-pex netlists, with the kit's own clamp of the class (sg13g2_IOPadVdd for lv,
sg13g2_IOPadIOVdd for hv) on the same benches beside ours.  Which figures a sheet states, their
labels, definitions and worst ends are fidrail/simulation/figures.py's (FIGURES, worst, cost_keys);
this module only writes them out.  Run by `python3 -m fidrail.report` (fidrail/report/__main__.py);
writes library/<cell>/datasheet.md, plots/*.png, leakage.json.
"""
from __future__ import annotations

from pathlib import Path

from fidrail import kit
from fidrail.report import legacy
from fidrail.report.plots import (NETLIST_LABEL, STYLE, corner_title, netlist_label, plot_hbm_overlay, plot_rampnoise_overlay,
                                  plot_turnoff_overlay, typical)
from fidrail.simulation import benches, cells, figures, network
from fidrail.simulation.benches import Result

KIT_REF_OF_CLASS = {v["klass"]: k for k, v in cells.KIT_REFS.items()}

NOT_MODELLED = ("The kit's compact models (PSP 103) include avalanche but **no parasitic-bipolar "
                "snapback and no self-heating**. Rail voltages above the devices' breakdown are "
                "therefore pessimistic for an NMOS that would snap back, and say nothing about "
                "second breakdown (It2) or thermal failure: the benches judge the rail voltage "
                "against the avalanche-free window only.")


def _f(v, scale=1.0, nd=3, unit=""):
    if v is None:
        return "n/a"
    return f"{v * scale:.{nd}g}" + (f" {unit}" if unit else "")


def _time(t: float) -> str:
    return f"{t * 1e9:g} ns" if t < 1e-6 else f"{t * 1e6:g} µs"


def _verdict(rs: list[Result]) -> str:
    if not rs:
        return "not run"
    for v in ("ERROR", "FAIL"):
        if any(r.verdict == v for r in rs):
            return f"**{v}**"
    return "PASS"


def _variant(v: str | None) -> str:
    if v == figures.HBM_2KV:
        return "typical tester at 2 kV"
    return f"{v} tester" if v else ""


# A response delay of 0 is not "instant": the clamp was already carrying its share when the pin
# current was first detected (pulse.cir.j2 then ends the delay at the detection time).
DELAY_ZERO = "delay0"
DELAY_ZERO_NOTE = (f"[^{DELAY_ZERO}]: A response delay of 0 ns means that the clamp already carried "
                   f"≥ {figures.RESPONSE_FRACTION:.0%} of the pin current when the pin current reached "
                   f"{figures.I_DETECT * 1e3:g} mA (fidrail/simulation/figures.py).")


def _name(f: figures.Figure) -> str:
    """The figure's label as a sheet shows it (the response delay carries its footnote)."""
    return f.label + (f" [^{DELAY_ZERO}]" if f.key == "t_response" else "")


def _value(f: figures.Figure, r: Result, v) -> str:
    """How the value `v` of figure `f` from run `r` is written."""
    if f.key == "on_time_hbm" and r.figures.get("on_time_end"):
        return f"{_f(v, f.scale, unit=f.unit)} ({r.figures['on_time_end']})"
    if f.key == "t_safe_rise" and r.figures.get("below_bracket"):
        return f"≤ {_time(figures.RAMP_BRACKET[0])} (never fired)"
    if f.key == "t_safe_rise" and r.figures.get("above_bracket"):
        return f"> {_time(figures.RAMP_BRACKET[1])} (fired at every rise)"
    if f.key == "v_fire_noise":
        return f"{_f(v, unit='V')} ({_of_vdd(v, r)})"
    return _f(v, f.scale, unit=f.unit)


def _of_vdd(v: float, r: Result) -> str:
    """A noise level as the step above vdd_nom, in % of vdd_nom."""
    return f"+{(v / r.figures['vdd_nom'] - 1) * 100:.0f} % of vdd_nom"


def _not_reached(f: figures.Figure, r: Result) -> str:
    """A figure a finished run holds as None: what the bench measures never happened within it."""
    if f.key == "v_fire_noise":
        vmax = r.figures["v_max"]
        return f"none up to v_max {vmax:g} V ({_of_vdd(vmax, r)})"
    return "not reached within the bench"


def worst_text(results: list[Result], f: figures.Figure, corners) -> tuple[str, Result | None]:
    """The worst of figure `f` over these runs and corners (figures.worst), written out, and the run
    it comes from. A run that holds the figure as None (never reached within its bench: no turn-off,
    no response, no firing step) ranks beyond every value: the worst for a figure whose worst end is
    max, for min only when no run reached it."""
    scope = figures.taken_over(results, f.key, corners)
    if not scope:
        return "not run", None
    never = [r for r in scope if f.key in r.figures and r.figures[f.key] is None]
    w = figures.worst(scope, f.key)
    if never and (w is None or f.worst is max):
        return _not_reached(f, never[0]), never[0]
    if w is None:
        return "n/a", scope[0]
    return _value(f, *w), w[0]


def glance(runs: dict[str, list[Result]], ours: list[str], corners: list[str], area: dict,
           ref_cell: str | None, ref_area: tuple[float, float] | None) -> list[str]:
    """The datasheet's first table: each figure of figures.FIGURES at its worst over our netlists and
    the sign-off corners (leakage: at each of figures.LEAKAGE_CORNERS), with the netlist and corner
    it comes from, the kit clamp beside it."""
    sign_off = [c for c in corners if c in SIGN_OFF] or corners
    kit_rs = runs.get("kit") or []
    head = "| figure | definition | this cell (worst) | from |" + (f" kit {ref_cell} | from |" if kit_rs else "")
    md = [head, "|---|---|---|---|" + ("---|---|" if kit_rs else "")]
    kit_area = f" {ref_area[0] * ref_area[1]:.6g} µm² | kit LEF |" if ref_area else " n/a | |"
    md.append(f"| area | placement boundary | {area['w'] * area['h']:.6g} µm² ({area['w']:g} × {area['h']:g} µm) "
              f"| layout |" + (kit_area if kit_rs else ""))
    sides = [([r for k in ours for r in runs.get(k) or []], None)] + ([(kit_rs, "kit netlist")] if kit_rs else [])
    for f in figures.FIGURES:
        split = [[c] for c in figures.LEAKAGE_CORNERS] if f.check == "leakage" else [sign_off]
        for cs in split:
            name = _name(f) + (f", {cs[0]} ({benches.CORNERS[cs[0]]['temp']} °C)" if f.check == "leakage" else "")
            row = [name, f.definition]
            for rs, who in sides:
                text, r = worst_text(rs, f, cs)
                src = "" if r is None else ", ".join(
                    x for x in (who or netlist_label(r.kind), r.corner, _variant(r.variant)) if x)
                row += [text, src]
            md.append("| " + " | ".join(row) + " |")
    return md + [""]


# =========================================================================== library datasheet
# One sheet per cell from every netlist Fidrail simulates: the schematic CDL, the Magic R+C and the
# klayout-pex extractions (fidrail.simulation.extracted), beside the kit's clamp of the class.
# Written by `python3 -m fidrail.report` (fidrail/report/__main__.py).

EXTRACTED_LABELS = tuple(v for k, v in NETLIST_LABEL.items() if k not in ("schematic", "kit"))
# The corners the glance table takes its worst over (ff at -40 C is in the Results table only).
SIGN_OFF = ("tt", "ss")


def _kit_size(ref_cell: str | None) -> tuple[float, float] | None:
    """Width and height (um) of the kit clamp's macro in the kit's sg13g2_io LEF."""
    from fidrail.frame.lef_reader import read_lef
    m = read_lef(kit.io_lef()).macros.get(ref_cell) if ref_cell else None
    return tuple(m.size) if m is not None else None


def shown(path) -> str:
    """How a file is named in a sheet: $PDK_ROOT/... for kit files (the record names them, it does not
    copy them), build/... for the build folder (FIDRAIL_BUILD, default build/), else repo-relative."""
    import os
    path = str(path)
    for root, name in ((os.environ.get("PDK_ROOT"), "$PDK_ROOT"), (str(kit.BUILD), "build")):
        if root and path.startswith(root.rstrip("/") + "/"):
            return f"{name}/{path[len(root.rstrip('/')) + 1:]}"
    return kit.display_path(Path(path))


def leakage_record(cell: str, klass_name: str, runs: dict[str, list[Result]], kinds_note: dict[str, dict],
                   carried: dict | None = None) -> dict:
    """Machine-readable DC leakage (check 4) per netlist and corner, for the Liberty writer.
    Keys schematic / magic / kpex (kpex carries its mode), kit_reference; each corner {i_leak (A),
    i_clamp_leak (A, the clamp device's share), temp_c, ...}. `carried`: extracted entries kept from
    the previous record (fidrail.report.legacy)."""
    klass = cells.load_classes()[klass_name]
    rec: dict = {"cell": cell, "class": klass_name, "rail": klass["rail"], "ground": klass["ground"],
                 "v_rail": klass["vdd_nom"], "unit": "A", "i_leak_max": klass["i_leak_max"],
                 "source": "DC operating point of the leakage bench (fidrail/simulation/templates/leakage.cir.j2): "
                           "current into the rail pin at vdd_nom, all other rails at 0 V; i_clamp_leak: the "
                           "clamp NMOS's own drain current (fidrail/simulation/figures.py)",
                 "written_by": "python3 -m fidrail.report"}
    for kind, rs in runs.items():
        key = "kpex" if kind.startswith("kpex") else kind
        ent: dict = {}
        for r in rs:
            if r.check != "leakage":
                continue
            ent[r.corner] = {"i_leak": r.figures.get("i_leak"), "i_clamp_leak": r.figures.get("i_clamp_leak"),
                             "temp_c": r.temp,
                             "models": "/".join(benches.CORNERS[r.corner][k] for k in ("mos", "res", "cap")),
                             "verdict": r.verdict, "netlist": shown(r.netlist)}
        if kind in kinds_note:
            ent.update(kinds_note[kind])
        rec["kit_reference" if key == "kit" else key] = ent
    for key, ent in (carried or {}).items():
        rec.setdefault(key, ent)
    return rec


def _results_table(runs: dict[str, list[Result]], kinds: list[str], corners: list[str], ref_cell) -> list[str]:
    """Every figure of figures.FIGURES per netlist and corner, with the four verdicts."""
    md = ["| corner | netlist | " + " | ".join(_name(f) for f in figures.FIGURES) + " | verdicts 1/2/3/4 |",
          "|---|---|" + "---|" * (len(figures.FIGURES) + 1)]
    for c in corners:
        for k in kinds:
            rs = [r for r in runs.get(k) or [] if r.corner == c]
            if not rs:
                continue
            name = netlist_label(k) if k != "kit" else f"{netlist_label('kit')} {ref_cell}"
            vals = [worst_text(rs, f, [c])[0] for f in figures.FIGURES]
            verdicts = [_verdict([r for r in rs if r.check == ch]) for ch in benches.CHECKS]
            md.append(f"| {c} ({benches.CORNERS[c]['temp']} °C) | {name} | " + " | ".join(vals)
                      + f" | {' '.join(verdicts)} |")
    return md


def _cost_table(runs: dict[str, list[Result]], kinds: list[str], corners: list[str], ref_cell) -> list[str]:
    """Peak clamp current and charge drawn on the fast power-up rises of figures.RAMP_COST_RISES."""
    md = ["| corner | netlist | " + " | ".join(f"rise {_time(t)}" for t in figures.RAMP_COST_RISES) + " |",
          "|---|---|" + "---|" * len(figures.RAMP_COST_RISES)]
    for c in corners:
        for k in kinds:
            r = typical(runs.get(k) or [], c, "rampcost")
            if r is None:
                continue
            name = netlist_label(k) if k != "kit" else f"{netlist_label('kit')} {ref_cell}"
            vals = []
            for t in figures.RAMP_COST_RISES:
                ki, kq = figures.cost_keys(t)
                vals.append(f"{_f(r.figures.get(ki), unit='A')}, {_f(r.figures.get(kq), 1e9, unit='nC')}")
            md.append(f"| {c} ({benches.CORNERS[c]['temp']} °C) | {name} | " + " | ".join(vals) + " |")
    return md


def _leakage_table(runs: dict[str, list[Result]], kinds: list[str], corners: list[str]) -> list[str]:
    md = ["| netlist | " + " | ".join(f"{c} ({benches.CORNERS[c]['temp']} °C)" for c in corners) + " |",
          "|---|" + "---|" * len(corners)]
    for k in kinds:
        vals = []
        for c in corners:
            r = typical(runs.get(k) or [], c, "leakage")
            if r is None:
                vals.append("not run")
                continue
            v = (f"{_f(r.figures.get('i_leak'), 1e6, unit='µA')} "
                 f"(clamp {_f(r.figures.get('i_clamp_leak'), 1e6, unit='µA')})")
            vals.append(v if r.verdict == "PASS" else f"{v} **{r.verdict}**")
        md.append(f"| {netlist_label(k)} | " + " | ".join(vals) + " |")
    return md


def _limits(klass: dict) -> list[str]:
    """The pass marks of checks 1-4, from voltage_classes.yaml and figures.I_FIRE."""
    to, ramp, noise = klass["turn_off"], klass["ramp"], klass["noise"]
    fire = f"{figures.I_FIRE * 1e3:g} mA (figures.I_FIRE)"
    spec = "Fidrail spec, voltage_classes.yaml"
    return ["| check | pass mark | source |", "|---|---|---|",
            f"| 1 HBM pulse | peak rail voltage ≤ {klass['v_max']} V at {klass['i_stress']} A | "
            f"{' '.join(klass['v_max_source'].split()).replace('|', chr(92) + '|')} |",
            f"| 2 turn-off | clamp current below {_f(to['i_off'], 1e6, unit='µA')} from at most "
            f"{_f(to['t_off_max'], 1e6, unit='µs')} after a {_f(to['step_rise_s'], 1e9, unit='ns')} supply step "
            f"0 → {klass['vdd_nom']} V through {to['r_source']:g} Ω, on to {_f(to['t_stop'], 1e6, unit='µs')} "
            f"| {spec} |",
            f"| 3 stays off | clamp current ≤ {fire} on a {_f(ramp['t_ramp'], 1e6, unit='µs')} power-up ramp "
            f"0 → {klass['vdd_nom']} V; then, on a {_f(noise['rise_s'], 1e9, unit='ns')} step from vdd_nom to "
            f"{noise['v_to']} V ({noise['v_to'] / klass['vdd_nom']:g} × vdd_nom), clamp gate < v_th "
            f"{klass['v_th']} V and clamp current ≤ {fire} | {spec}; figures.py |",
            f"| 4 leakage | ≤ {_f(klass['i_leak_max'], 1e6, unit='µA')} into the rail at {klass['vdd_nom']} V, "
            f"at {', '.join(figures.LEAKAGE_CORNERS)} | {spec} |"]


def _conditions(klass: dict, net: dict) -> list[str]:
    to = klass["turn_off"]
    lo, hi = figures.RAMP_BRACKET
    return [
        "- ngspice 45 with the kit's PSP 103 models (OSDI), kit corner libraries as listed above. Every "
        "definition below is stated once in fidrail/simulation/figures.py.",
        "- **Clamp current** = the clamp NMOS's own drain current: the PSP operating-point output "
        f"`{figures.CLAMP_CURRENT_VAR}` of every clamp finger, summed (avalanche included, the cell's "
        "displacement currents not). **Pin current** = the current into the cell's rail port, always named so.",
        f"- HBM: precharge scaled so the tester's short-circuit peak is {klass['i_stress']} A, tester variants "
        f"{', '.join(net['bench_variants'])} (HBM_NETWORK.md); the rail voltage at 2 kV is the typical tester "
        "at a true 2 kV precharge. **Response delay** = from the pin current first exceeding "
        f"{figures.I_DETECT * 1e3:g} mA to the clamp current reaching {figures.RESPONSE_FRACTION:.0%} of the pin "
        f"current. The **tester's rise** (relay closure to the pin current at {figures.TESTER_FRACTION:.0%} of "
        "i_stress) measures the tester, not the clamp.",
        f"- **On-time** = the clamp gate above the clamp threshold (PSP `{figures.THRESHOLD_VAR}` of the clamp "
        "fingers), first rise to last fall. Under HBM it is marked *rail* when the rail had decayed to at most "
        f"{figures.RAIL_ENDED_RATIO:g} × the threshold when the gate fell (the gate followed the rail down), "
        f"else *timer*. **Powered** = after the turn-off bench's supply step 0 → vdd_nom in "
        f"{to['step_rise_s'] * 1e9:g} ns through {to['r_source']:g} Ω, so the timer's own hold time shows; the "
        "**turn-off time** is measured on the same step.",
        f"- **Fastest safe power-up rise** = the fastest 0 → vdd_nom rise with the clamp current ≤ "
        f"{figures.I_FIRE * 1e3:g} mA, bisection in log scale over {_time(lo)} .. {_time(hi)} "
        f"({figures.RAMP_STEPS} steps). **Ramp cost**: at each rise of the table, the peak clamp current and "
        "the charge the cell draws from the supply (the pin current integrated from the ramp's start to "
        f"{_time(figures.RAMP_COST_WINDOW)} after its end).",
        f"- **Smallest supply step that fires** = the lowest level of a step from the settled vdd_nom "
        f"({klass['noise']['rise_s'] * 1e9:g} ns edge) that brings the clamp gate to v_th or the clamp current "
        f"above {figures.I_FIRE * 1e3:g} mA, bisection up to v_max ({figures.NOISE_STEPS} steps); also given "
        "as the step above vdd_nom in % of vdd_nom.",
        "- **Leakage** = the DC current into the rail port at vdd_nom, the clamp device's share beside it.",
        "- Extracted netlists: the rails are the only ports; the clamp gate / RC node are found from the "
        "devices (fidrail/simulation/extracted.py). Figures are ngspice `.meas` results (decks, logs and "
        "waveforms under build/sim/<cell>/<netlist>/).", ""]


NOT_MEASURED = "not measured"


def extraction_counts(ex: dict) -> str:
    """An extraction record's R and C counts, total C and time as the sheet prints them: a figure
    the record lacks (a record of another form, an extraction stood in for) is "not measured",
    never 0."""
    st = ex.get("stats") or {}

    def fig(key, fmt, what):
        v = st.get(key) if key != "seconds" else ex.get("seconds")
        return fmt(v) if isinstance(v, (int, float)) and not isinstance(v, bool) else f"{what} {NOT_MEASURED}"
    return (f"{fig('n_r', lambda v: f'{v} R', 'R count')}, {fig('n_c', lambda v: f'{v} C', 'C count')}, "
            f"{fig('c_total_f', lambda v: f'{v * 1e15:.0f} fF total', 'total C')}; "
            f"{fig('seconds', lambda v: f'{v:.0f} s', 'time')}")


# The files write_library makes in a cell's folder (beside the views): the sheet, the leakage record
# and the plots the sheet links (any other plot is removed when a sheet is written).
SHEET = "datasheet.md"
LEAKAGE_RECORD = "leakage.json"
PLOTS = "plots"


def made_files(folder: Path) -> set[Path]:
    """The files of `folder` that write_library makes: SHEET, LEAKAGE_RECORD and every plot SHEET
    links (read from the sheet in the folder; without a sheet, no plot)."""
    folder = Path(folder)
    made = {folder / SHEET, folder / LEAKAGE_RECORD}
    sheet = folder / SHEET
    if sheet.is_file():
        import re
        made |= {folder / PLOTS / m for m in re.findall(rf"\]\({PLOTS}/([^)/]+\.png)\)", sheet.read_text())}
    return made


def write_library(cell: str, klass_name: str, runs: dict[str, list[Result]], out: Path,
                  area: dict, extractions: dict[str, dict], corners: list[str],
                  ref_cell: str | None = None, carried: legacy.Legacy | None = None) -> Path:
    """library/<cell>/datasheet.md + plots/*.png + leakage.json. `runs`: sim kind -> results
    (schematic, magic, kpex_cc/kpex_rc, kit), every check at `corners` and the leakage check at
    figures.LEAKAGE_CORNERS too; `extractions`: sim kind -> fidrail.simulation.extracted record;
    `area`: {"w", "h", "source"}; `carried`: the extracted rows of the previous sheet, written in a
    section of their own when no extraction ran (fidrail.report.legacy)."""
    import json
    klass = cells.load_classes()[klass_name]
    net = network.load()
    out.mkdir(parents=True, exist_ok=True)
    plots = out / PLOTS
    plots.mkdir(exist_ok=True)
    for old in plots.glob("*.png"):
        old.unlink()
    ours = [k for k in runs if k != "kit"]
    kit_rs = runs.get("kit", [])
    every = ours + (["kit"] if kit_rs else [])
    leak_corners = corners + [c for c in figures.LEAKAGE_CORNERS if c not in corners]

    md: list[str] = [f"# {cell}", ""]
    if carried:
        md += [f"> **Extracted rows predate the figure definitions of fidrail/simulation/figures.py.** The "
               f"schematic and kit-clamp figures of this sheet are under those definitions; the Magic R+C and "
               f"klayout-pex rows were not re-run and are kept, verbatim, in the last section (*{legacy.TITLE}*).",
               ""]
    md += [f"Power-rail ESD clamp, class **{klass_name}** ({klass['description']}). "
           f"Generated by `python3 -m fidrail.report`; every figure below names the netlist and "
           f"the corner it comes from.", ""]
    md += ["| item | value |", "|---|---|",
           f"| area | {area['w'] * area['h']:.6g} µm² = {area['w']:g} × {area['h']:g} µm ({area['source']}) |",
           f"| stress current | {klass['i_stress']} A (2 kV HBM / 1.5 kΩ) |",
           "| corners | " + ", ".join(f"{c}: {benches.CORNERS[c]['mos']} / {benches.CORNERS[c]['res']} / "
                                     f"{benches.CORNERS[c]['cap']}, {benches.CORNERS[c]['temp']} °C"
                                     + ("" if c in corners else " (leakage only)") for c in leak_corners) + " |",
           "| netlists | " + "; ".join(f"{netlist_label(k)}: `{shown(runs[k][0].netlist)}`" for k in ours if runs[k]) + " |",
           f"| reference | kit clamp `{ref_cell}` ({'same benches, same corners' if kit_rs else 'not simulated'}) |",
           ""]
    md += ["> **Not modelled: snapback and self-heating.** " + NOT_MODELLED, ""]
    sign_off = [c for c in corners if c in SIGN_OFF] or corners
    md += ["## At a glance", "",
           "Each figure (fidrail/simulation/figures.py) at its worst over this cell's netlists ("
           + ", ".join(netlist_label(k) for k in ours) + ") and the corners "
           + ", ".join(f"{c} ({benches.CORNERS[c]['temp']} °C)" for c in sign_off)
           + "; leakage at each of " + ", ".join(figures.LEAKAGE_CORNERS) + ". *from* names the netlist, corner "
           "and tester. Every run is in the Results table below.", ""]
    md += glance(runs, ours, corners, area, ref_cell, _kit_size(ref_cell) if kit_rs else None)
    extra = [f"{c} ({benches.CORNERS[c]['temp']} °C)" for c in corners if c not in sign_off]
    if extra:
        md += [f"> {', '.join(extra)}: in the Results table. The leakage worst case, ff at 125 °C (ff_hot), is in "
               "this table and the DC leakage table.", ""]

    md += ["## Netlists", ""]
    md += [f"- **{netlist_label('schematic')}**: `{shown(runs['schematic'][0].netlist)}`, written apart "
           "from the layout; no wiring parasitics."] if runs.get("schematic") else []
    for k in ours:
        ex = extractions.get(k)
        if not ex:
            continue
        line = (f"- **{netlist_label(k)}**: `{shown(ex['netlist'])}` from the layout "
                f"({extraction_counts(ex)}). Clamp gate probed at `{ex['probe']['gate_node']}` "
                + (f"({ex['probe']['gate_r_from_driver_ohm']:g} Ω of gate wiring from the inverter output, the "
                   f"farthest of {ex['probe']['gate_nodes']} finger gates)" if ex['probe']['gate_nodes'] > 1 else
                   f"(one node for all {ex['probe']['clamp_fingers']} finger gates: no wire resistance)")
                + f", RC node at `{ex['probe']['rc_node']}`.")
        if ex.get("reduction"):
            line += (f" Simulated after {ex['reduction']} (exact at DC; error ~2π f τ; all figures within 0.05 % of "
                     "the unreduced Magic netlist on lv at tt; the kpex RC netlist unreduced did not finish one HBM "
                     "pulse in 1 h); HBM-pulse decks with ngspice's KLU solver, the others with Sparse 1.3.")
        md.append(line)
        if ex.get("kind") == "kpex" and ex.get("rc_outcome"):
            md.append(f"  - **kpex mode {ex.get('mode')}.** {ex['rc_outcome']}")
    if carried:
        md.append(f"- Magic R+C and klayout-pex: not re-run; see *{legacy.TITLE}* below.")
    md.append("")

    md += ["## Limits", ""] + _limits(klass) + [""]

    md += ["## Results", "",
           "One row per netlist and corner; each HBM figure is the worst over the tester variants it is "
           f"taken over ({', '.join(net['bench_variants'])}; the 2 kV figure: the typical tester at 2 kV), by its "
           "worst end (fidrail/simulation/figures.py). Units are in each cell; the definitions are in the glance "
           "table above. The kit clamp rows ran the same decks.", ""]
    md += _results_table(runs, every, corners, ref_cell) + ["", DELAY_ZERO_NOTE, ""]
    fails = [r for k in ours for r in runs[k] if r.verdict != "PASS"]
    if fails:
        md += ["Failing runs (ours):", ""]
        md += [f"- {netlist_label(r.kind)}, {r.corner} ({r.temp:g} °C), {r.label}: {r.verdict}: {'; '.join(r.reasons)}"
               for r in fails]
        md.append("")
    kfails = [r for r in kit_rs if r.verdict != "PASS"]
    if kfails:
        md += [f"Kit clamp {ref_cell} on the same benches (for comparison, not a Fidrail verdict):", ""]
        md += [f"- {r.corner} ({r.temp:g} °C), {r.label}: {r.verdict}: {'; '.join(r.reasons)}" for r in kfails]
        md.append("")

    md += ["## Ramp cost", "",
           "A power-up rise faster than the fastest safe one fires the clamp: per rise (0 → vdd_nom), the peak "
           "clamp current and the charge the cell draws from the supply (pin current integrated from the ramp's "
           f"start to {_time(figures.RAMP_COST_WINDOW)} after its end).", ""]
    md += _cost_table(runs, every, corners, ref_cell) + [""]

    md += ["## DC leakage", "",
           f"Current into `{klass['rail']}` at {klass['vdd_nom']} V, other rails at 0 V (check 4), the clamp "
           "device's share in brackets. Machine-readable copy: [`leakage.json`](leakage.json).", ""]
    md += _leakage_table(runs, every, leak_corners) + [""]

    md += ["## Waveforms", "",
           "Every netlist at the same corner in one plot (HBM: the typical tester variant). Colours: "
           + ", ".join(f"{netlist_label(k)} {STYLE.get(k, {}).get('color', '')}" for k in runs) + ".", ""]
    for c in sign_off:
        for title, fn in (("HBM: rail voltage, clamp current and pin current", plot_hbm_overlay),
                          ("Power-up ramp and supply-noise step: clamp gate and clamp current", plot_rampnoise_overlay),
                          ("Turn-off after a fast supply step: clamp current", plot_turnoff_overlay)):
            p = fn(runs, c, klass, plots)
            if p:
                md += [f"**{title}** — {corner_title(c)}; netlists: " + ", ".join(netlist_label(k) for k in runs) + ".",
                       "", f"![{title}, {c}](plots/{p.name})", ""]
    md += ["## Conditions", ""] + _conditions(klass, net)
    if carried:
        md += legacy.section(carried)
    path = out / SHEET
    path.write_text("\n".join(md))
    notes = {k: {"mode": extractions[k].get("mode"), "rc_outcome": extractions[k].get("rc_outcome")}
             for k in extractions if k.startswith("kpex")}
    rec = leakage_record(cell, klass_name, runs, notes, carried.leakage if carried else None)
    (out / LEAKAGE_RECORD).write_text(json.dumps(rec, indent=1) + "\n")
    return path

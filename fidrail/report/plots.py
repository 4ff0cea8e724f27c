"""The datasheet's plots: every netlist of a cell at one corner in one figure (HBM pulse, power-up ramp
and noise step, turn-off), from the waveform files the bench decks write (wrdata with vector names:
time, vr, ipin, vg, vrc, icl). Small PNGs (PLOT_DPI, at most 100 kB each)."""
from __future__ import annotations

from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from fidrail import kit  # noqa: E402
from fidrail.simulation import benches, figures  # noqa: E402
from fidrail.simulation.benches import Result  # noqa: E402

NETLIST_LABEL = {"schematic": "schematic CDL", "magic": "Magic R+C", "kpex_cc": "klayout-pex CC",
                 "kpex_rc": "klayout-pex RC", "kit": "kit clamp"}
STYLE = {"schematic": dict(color="C0"), "magic": dict(color="C3"), "kpex_cc": dict(color="C2"),
         "kpex_rc": dict(color="C2"), "kit": dict(color="grey")}
PLOT_DPI = 80
PLOT_POINTS = 2500


def netlist_label(kind: str) -> str:
    return NETLIST_LABEL.get(kind, kind)


def _waves(path: str | None) -> dict[str, np.ndarray] | None:
    """A run's waveforms by vector name (the decks write them with wr_vecnames: time, vr, ipin, vg,
    vrc, icl)."""
    if not path or not Path(path).is_file():
        return None
    with open(path) as fh:
        names = fh.readline().split()
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError:
        return None
    return {n: data[:, i] for i, n in enumerate(names)} if data.shape[1] == len(names) else None


def _thin(w: dict[str, np.ndarray], t_max: float | None = None, n: int = PLOT_POINTS) -> dict[str, np.ndarray]:
    """At most ~n samples inside [0, t_max], keeping each bucket's extreme of every vector (the
    peaks stay on the plot)."""
    if t_max is not None:
        w = {k: v[w["time"] <= t_max] for k, v in w.items()}
    size = len(w["time"])
    if size <= n:
        return w
    step = int(np.ceil(size / (n / 2)))
    keep = set()
    for i in range(0, size, step):
        keep.add(i)
        keep.update(i + int(np.argmax(np.abs(v[i:i + step]))) for k, v in w.items() if k != "time")
    idx = sorted(k for k in keep if k < size)
    return {k: v[idx] for k, v in w.items()}


def _save(fig, path: Path) -> Path:
    fig.tight_layout()
    fig.savefig(path, dpi=PLOT_DPI, pil_kwargs={"optimize": True})
    plt.close(fig)
    if path.stat().st_size > 100_000:
        raise kit.FidrailError(f"plot {path} is {path.stat().st_size // 1000} kB (limit 100 kB)")
    return path


def typical(rs: list[Result], corner: str, check: str) -> Result | None:
    c = [r for r in rs if r.corner == corner and r.check == check]
    return next((r for r in c if r.variant in (None, "typical")), c[0] if c else None)


def corner_title(corner: str) -> str:
    return f"corner {corner} ({benches.CORNERS[corner]['temp']} °C)"


def _overlay_waves(runs: dict[str, list[Result]], corner: str, check: str,
                   t_max: float | None = None) -> dict[str, dict[str, np.ndarray]]:
    out = {}
    for kind, rs in runs.items():
        r = typical(rs, corner, check)
        w = _waves(r.waves) if r else None
        if w is not None:
            out[kind] = _thin(w, t_max)
    return out


def plot_hbm_overlay(runs: dict[str, list[Result]], corner: str, klass: dict, out: Path) -> Path | None:
    waves = _overlay_waves(runs, corner, "pulse", 400e-9)
    if not waves:
        return None
    fig, (ax1, ax2) = plt.subplots(2, 1, figsize=(6.4, 4.6), sharex=True)
    # scale to our cells and the limit; a reference far above is drawn clipped, its peak in the legend
    top = 1.3 * max([klass["v_max"]] + [float(w["vr"].max()) for k, w in waves.items() if k != "kit"])
    for kind, w in waves.items():
        label, st, t = netlist_label(kind), STYLE.get(kind, {}), w["time"] * 1e9
        peak = float(w["vr"].max())
        ax1.plot(t, w["vr"], lw=1, label=label + (f" (peak {peak:.2f} V, off scale)" if peak > top else ""), **st)
        ax2.plot(t, w["icl"], lw=1, label=f"clamp current, {label}", **st)
        ax2.plot(t, w["ipin"], lw=0.8, ls=":", label=f"pin current, {label}", **st)
    ax1.set_ylim(min(0.0, ax1.get_ylim()[0]), top)
    ax1.axhline(klass["v_max"], color="red", lw=0.8, ls=":", label=f"v_max {klass['v_max']} V")
    ax1.set_ylabel("rail voltage / V")
    ax2.set_ylabel("current / A")
    ax2.set_xlabel("time / ns")
    ax2.set_xlim(0, 400)
    ax1.legend(fontsize=6)
    ax2.legend(fontsize=6)
    ax1.set_title(f"HBM {klass['i_stress']} A peak, typical tester -- {corner_title(corner)}, every netlist",
                  fontsize=8)
    return _save(fig, out / f"hbm_{corner}.png")


def plot_rampnoise_overlay(runs: dict[str, list[Result]], corner: str, klass: dict, out: Path) -> Path | None:
    waves = _overlay_waves(runs, corner, "staysoff")
    if not waves:
        return None
    fig, (ax1, ax2) = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True)
    for i, (kind, w) in enumerate(waves.items()):
        label, st, t = netlist_label(kind), STYLE.get(kind, {}), w["time"] * 1e6
        if not i:
            ax1.plot(t, w["vr"], color="k", lw=0.8, label="rail")
        ax1.plot(t, w["vg"], lw=1, label=f"clamp gate, {label}", **st)
        ax2.semilogy(t, np.maximum(np.abs(w["icl"]), 1e-12), lw=1, label=f"clamp current, {label}", **st)
    ax1.axhline(klass["v_th"], color="red", lw=0.8, ls=":", label=f"v_th {klass['v_th']} V")
    ax1.set_ylabel("V")
    ax1.legend(fontsize=6, ncol=2)
    ax2.axhline(figures.I_FIRE, color="red", lw=0.8, ls=":", label=f"I_FIRE {figures.I_FIRE * 1e3:g} mA")
    ax2.set_ylabel("|clamp current| / A")
    ax2.set_xlabel("time / µs")
    ax2.legend(fontsize=6)
    ax1.set_title(f"power-up ramp {klass['ramp']['t_ramp'] * 1e6:g} µs, then a step to {klass['noise']['v_to']} V "
                  f"-- {corner_title(corner)}", fontsize=8)
    return _save(fig, out / f"rampnoise_{corner}.png")


def plot_turnoff_overlay(runs: dict[str, list[Result]], corner: str, klass: dict, out: Path) -> Path | None:
    waves = _overlay_waves(runs, corner, "turnoff")
    if not waves:
        return None
    fig, ax = plt.subplots(figsize=(6.4, 2.8))
    for kind, w in waves.items():
        ax.semilogy(w["time"] * 1e6, np.maximum(np.abs(w["icl"]), 1e-12), lw=1,
                    label=f"clamp current, {netlist_label(kind)}", **STYLE.get(kind, {}))
    lim = klass["turn_off"]
    ax.axhline(lim["i_off"], color="red", lw=0.8, ls=":", label="i_off")
    ax.axvline(lim["t_off_max"] * 1e6, color="red", lw=0.8, ls="--", label="t_off_max")
    ax.set_xlabel("time / µs")
    ax.set_ylabel("|clamp current| / A")
    ax.legend(fontsize=6)
    ax.set_title(f"turn-off after a {lim['step_rise_s'] * 1e9:g} ns supply step through {lim['r_source']:g} Ω "
                 f"-- {corner_title(corner)}", fontsize=8)
    return _save(fig, out / f"turnoff_{corner}.png")

"""The parts of the specification not built yet, each held by its own acceptance test.

Each part is a row of unmet.yaml naming its test here, pinned to the part's absence (kind ABSENT: the
cell, the module, the variants or the tests that are not there; unmet_pin): a part half built fails
on what it does wrong, not as the row's absence, and the day the part is built and does what the test
asks, the test passes and the run fails until the row goes. Each test
checks what the part must do, not that a file or a module exists; the work that builds a part may
sharpen its test (a name, an option) in the same change, never weaken what it asks.

| part | what the specification asks | test |
|---|---|---|
| bridge | a diode-string bridge between two supply domains, with the cladded bias network on PMOS bias devices (Rivière, thesis, ch. II.1.1) | test_bridge_cell_spans_two_domains |
| sweep | the construct generator: many configurations (finger width, finger count, RC) screened, the best simulated and ranked by response delay, on-time during stress, current capability and area (Ilin et al., automated generation of ESD protection constructs) | test_sweep_screens_simulates_and_ranks |
| latch-up | latch-up spacing variants of the clamps (Puig i Vidal, thesis on latch-up immune CMOS/DMOS) | test_latchup_variant_of_every_clamp |
| guard ring | guard-ring variants of the clamps (same source) | test_guardring_variant_of_every_clamp |
| second path | every reported figure and Liberty entry type compared with a separately written simulation | test_every_figure_has_a_second_path |
"""
from __future__ import annotations

import importlib.util
import re
import subprocess
import sys
from collections import defaultdict

import pytest

from fidrail import kit
from fidrail.cells import registry
from fidrail.simulation import figures
from fidrail.unmet import Failure

CLAMPS = sorted(n for n in registry.CELLS if n.startswith("fidrail_clamp_"))
DIODE_MODELS = {"dantenna", "dpantenna", "pnpmpa"}
PMOS_MODELS = {"sg13_lv_pmos", "sg13_hv_pmos"}


# ------------------------------------------------------------------ the diode-string bridge

def _devices(cdl_text: str) -> list[tuple[str, list[str], str]]:
    """(element, nodes, model) of every device line of a CDL (continuations joined, parameters and
    comments dropped)."""
    lines, out = [], []
    for raw in cdl_text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw.strip() and not raw.startswith("*"):
            lines.append(raw)
    for line in lines:
        words = [w for w in line.split() if "=" not in w]
        if words[0][0].upper() in "MDQRCX" and len(words) >= 3:
            out.append((words[0], words[1:-1], words[-1].lower()))
    return out


def _forward_edges(devices) -> list[tuple[str, str]]:
    """Anode -> cathode of every diode: a D or X diode (anode, cathode), and the emitter -> base junction
    of a pnpMPA (Q collector base emitter: the P+/Nwell diode with its substrate PNP)."""
    edges = []
    for name, nodes, model in devices:
        if model not in DIODE_MODELS:
            continue
        if name[0].upper() == "Q":
            edges.append((nodes[2], nodes[1]))
        else:
            edges.append((nodes[0], nodes[1]))
    return edges


def _strings(edges, src: str, dst: str) -> list[list[str]]:
    """Every simple forward path src -> dst through diodes: the node lists of the strings."""
    nxt = defaultdict(list)
    for a, b in edges:
        nxt[a].append(b)
    out, stack = [], [[src]]
    while stack:
        path = stack.pop()
        for n in nxt[path[-1]]:
            if n == dst:
                out.append(path + [n])
            elif n not in path:
                stack.append(path + [n])
    return out


BREAKER = "fidrail_breaker_lv"


def test_bridge_cell_spans_two_domains(unmet_pin):
    """The breaker cell between two core domains (vdd/vss | vdd_b/vss_b, iovdd/iovss running through):
    in its schematic CDL a string of at least two diodes from each supply to the other, a diode each
    way between the grounds, and PMOS bias devices on the inner nodes of the strings (the cladded
    bias network)."""
    if BREAKER not in registry.CELLS:
        unmet_pin([Failure("registry", BREAKER, "ABSENT")],
                  f"no registered cell {BREAKER} (registered: {', '.join(registry.CELLS)})")
    cdl = registry.cell(BREAKER).cdl.read_text()
    m = re.search(rf"^\.SUBCKT\s+{BREAKER}\s+(.+)$", cdl, re.M | re.I)
    assert m, f"{BREAKER}.cdl has no .SUBCKT {BREAKER}"
    ports = {p.lower() for p in m.group(1).split()}
    assert {"vdd", "vss", "vdd_b", "vss_b", "iovdd", "iovss"} <= ports, ports
    devices = _devices(cdl)
    edges = _forward_edges(devices)
    for a, b in (("vdd", "vdd_b"), ("vdd_b", "vdd")):
        strings = [s for s in _strings(edges, a, b) if len(s) >= 3]
        assert strings, f"no string of two or more diodes from {a} to {b}"
        inner = {n for s in strings for n in s[1:-1]}
        biased = [d for d in devices if d[2] in PMOS_MODELS and inner & set(d[1][:3])]
        assert biased, f"no PMOS bias device on the inner nodes {sorted(inner)} of the {a} -> {b} strings"
    for a, b in (("vss", "vss_b"), ("vss_b", "vss")):
        assert _strings(edges, a, b), f"no diode from {a} to {b}"


# ------------------------------------------------------------------ the sweep generator

def test_sweep_screens_simulates_and_ranks(tmp_path, unmet_pin):
    """`python3 -m fidrail.sweep` on its small grid: it writes its report, which gives the counts of
    every stage (screened, simulated, drawn) and ranks the constructs on response delay, on-time
    during stress, current capability and area."""
    out = tmp_path / "sweep"
    if importlib.util.find_spec("fidrail.sweep") is None:
        unmet_pin([Failure("python3 -m fidrail.sweep", "fidrail.sweep", "ABSENT")], "no module fidrail.sweep")
    proc = subprocess.run([sys.executable, "-m", "fidrail.sweep", "--small", "--out", str(out)], cwd=kit.REPO,
                          capture_output=True, text=True, timeout=3600)
    assert proc.returncode == 0, proc.stderr.strip().splitlines()[-1:] or proc.returncode
    report = (out / "sweep.md").read_text()
    for word in ("screened", "simulated", "drawn", figures.BY_KEY["t_response"].label,
                 figures.BY_KEY["on_time_hbm"].label, figures.BY_KEY["v_peak"].label, "area"):
        assert word in report, f"the sweep report does not state {word!r}"


# ------------------------------------------------------------------ latch-up and guard-ring variants

def _variants(suffix: str, unmet_pin) -> dict[str, str]:
    """Base clamp -> its registered variant `<base>_<suffix>`; every base clamp must have one, drawn
    by the same generator for the same class. Absent variants are failures of kind ABSENT, one per
    base clamp (run "registry", term the variant's name)."""
    bases = [n for n in CLAMPS if not re.search(r"_(lu|gr)$", n)]
    missing = [b for b in bases if f"{b}_{suffix}" not in registry.CELLS]
    if missing:
        unmet_pin([Failure("registry", f"{b}_{suffix}", "ABSENT") for b in missing],
                  f"no _{suffix} variant of: {', '.join(missing)}")
    for b in bases:
        v = registry.cell(f"{b}_{suffix}")
        assert (v.generator, v.vclass) == (registry.cell(b).generator, registry.cell(b).vclass), v.name
    return {b: f"{b}_{suffix}" for b in bases}


def _region(gds, top: str, layer: tuple[int, int]):
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    return db.Region(ly.top_cell().begin_shapes_rec(ly.layer(*layer))).merged(), ly.dbu


ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)


def _nmos_to_nwell_um(gds, top: str) -> float:
    """Least distance from n+ active (Activ outside pSD and NWell) to the nearest NWell, um (the
    kit's separation check, Euclidian, up to 200 um; none within it: infinite)."""
    act, dbu = _region(gds, top, ACTIV)
    psd, _ = _region(gds, top, PSD)
    nw, _ = _region(gds, top, NWELL)
    pairs = (act - psd - nw).separation_check(nw, int(200 / dbu))
    return min((ep.distance() * dbu for ep in pairs.each()), default=float("inf"))


def _ptap_area_um2(gds, top: str) -> float:
    """Area of p+ taps (Activ inside pSD, outside NWell), um²."""
    act, dbu = _region(gds, top, ACTIV)
    psd, _ = _region(gds, top, PSD)
    nw, _ = _region(gds, top, NWELL)
    return ((act & psd) - nw).area() * dbu * dbu


def test_latchup_variant_of_every_clamp(request, unmet_pin):
    """A latch-up spacing variant of every clamp: the same circuit, drawn by the same generator with
    its n+ devices farther from any NWell than the base cell's."""
    pairs = _variants("lu", unmet_pin)
    library = request.getfixturevalue("library")
    closer = [f"{v}: {_nmos_to_nwell_um(library[v], v):.2f} um <= {b}'s {_nmos_to_nwell_um(library[b], b):.2f} um"
              for b, v in pairs.items()
              if _nmos_to_nwell_um(library[v], v) <= _nmos_to_nwell_um(library[b], b)]
    assert not closer, "; ".join(closer)


def test_guardring_variant_of_every_clamp(request, unmet_pin):
    """A guard-ring variant of every clamp: the same circuit, drawn by the same generator with more
    p+ guard ring (tap area) than the base cell."""
    pairs = _variants("gr", unmet_pin)
    library = request.getfixturevalue("library")
    less = [f"{v}: {_ptap_area_um2(library[v], v):.1f} um² <= {b}'s {_ptap_area_um2(library[b], b):.1f} um²"
            for b, v in pairs.items() if _ptap_area_um2(library[v], v) <= _ptap_area_um2(library[b], b)]
    assert not less, "; ".join(less)


# ------------------------------------------------------------------ a second path for every figure

# The Liberty entry types the views write (fidrail/views/liberty.py).
LIBERTY_ENTRIES = ("area", "cell_leakage_power", "voltage_map", "nom_temperature", "nom_voltage")


def test_every_figure_has_a_second_path(unmet_pin):
    """Every figure of fidrail/simulation/figures.py and every Liberty entry type has a test marked
    `independent` that names it (its id), each comparing it with a separately written simulation."""
    proc = subprocess.run([sys.executable, "-m", "pytest", "--collect-only", "-q", "-m", "independent", "tests"],
                          cwd=kit.REPO, capture_output=True, text=True)
    assert proc.returncode in (0, 5), proc.stdout[-2000:] + proc.stderr[-2000:]      # 5: none collected
    ids = [ln.strip() for ln in proc.stdout.splitlines() if "::" in ln]
    missing = [k for k in (*figures.BY_KEY, *LIBERTY_ENTRIES) if not any(k in i for i in ids)]
    unmet_pin([Failure("tests -m independent", k, "ABSENT") for k in missing],
              f"no test marked independent names: {', '.join(missing)}")

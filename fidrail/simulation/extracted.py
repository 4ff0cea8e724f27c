"""The four stress checks on parasitic-extracted netlists of a cell (Magic R+C, klayout-pex).

  python3 -m fidrail.simulation.extracted --cell fidrail_clamp_rc_lv --kinds magic,kpex --corners tt,ss

For each kind: extract the cell's GDS (build/cells/<cell>/<cell>.gds; built first when missing),
or reuse the netlist cached under build/pex/<cell>/<kind>/ when the cache key (hash of the GDS,
the CDL, the extraction code and its settings) is unchanged; mark the clamp-gate and RC nodes for
the benches (below); run the benches, all kinds' runs in one pool. Results:
build/sim/<cell>/<sim kind>/results.json with sim kind magic, kpex_rc or kpex_cc.

klayout-pex runs in RC mode (wire resistance, coupling and ground capacitances on the resistor-network
nodes) by default, through fidrail/verification/kpex_driver.py (KPEX_FAST_R: KLayout's network
simplification, the rail-stack vias merged into blocks, kpex's summary by equivalent faster code):
5-9.5 min per cell for the eight cells on this 8-core machine shared with other jobs (KPEX_RC_NOTE).
kpex's own check of the RC netlist against its LVS netlist (on by default in RC mode) must pass, and
the probe nodes must be found on it. If any of this fails, or kpex hangs and its hang guard
(pex.KPEX_TIMEOUT) kills it, the extraction is an error (one line; exit code 2) and leaves no
extraction record: RC asked for is RC or nothing, never another netlist. The CC netlist (coupling
and ground capacitances only, ~1-2 min) is made only when asked for: --kpex-mode cc.

Bench copies of R+C netlists are reduced before simulation with klayout-pex's TICER pass
(`python -m klayout_pex.netlist reduce`, tau 0.1 ps, kpex's default; degree limit 12): quick nodes
(time constant <= 0.1 ps: the rail meshes) are eliminated by the star-mesh transform, exact at DC and
conserving the capacitance between nets, error ~2 pi f tau (< 0.1 % below 1 GHz). Device terminals,
ports and the two probe nodes are never eliminated; the capacitances below 1e-3 fF that TICER's fill
leaves are then merged as kpex merges them (merge_small_caps). On the rc lv cell of that time (a 1752 um
clamp; 1800 um today) it takes the Magic netlist from 44 300 R/C elements (19 200 nodes) to 3 500 (535 nodes); every figure of the four
checks at tt stayed within 0.05 % of the unreduced netlist's (measured once: HBM pulse 310 s instead
of 600 s per run, both with Sparse 1.3). The unreduced netlist stays beside it. The reduced netlists are
simulated with ngspice's KLU solver in the HBM-pulse decks (SPICE_OPTIONS_RC; ~10x faster there,
and far slower on the other checks, which keep Sparse 1.3).

Node names of an extracted netlist are the extractor's (the layout labels only the rails), so the
clamp gate is found from the devices: the clamp is the NMOS between the class's rail and ground,
its gate net the most common gate net among those fingers; the RC node is the net the layout
labels "rc" when there is one (a latch between the RC node and the clamp's inverter), else the
gate net of the inverter that drives the clamp gate. With a resistor network the gate net has many nodes: the one probed is the
clamp-finger gate terminal with the highest resistance from the inverter output (the last finger
to follow the driver). These two nodes are renamed fidrail_gate / fidrail_rc in a bench copy of the
netlist (<cell>.<kind>.bench.spice); nothing else changes.

Exit code: 0 all checks pass, 1 a check fails, 2 an error (one line): an extraction failed, or a
bench run ended in ERROR (ngspice failed, or its hang guard killed it: no verdict at all).
"""
from __future__ import annotations

import argparse
import hashlib
import heapq
import json
import re
import sys
import threading
import time
from collections import Counter, defaultdict
from dataclasses import dataclass, field
from pathlib import Path

from fidrail import kit
from fidrail.simulation import benches, cells
from fidrail.simulation.netlist import is_clamp_finger, node_net
from fidrail.simulation import run as runner

KINDS = ("magic", "kpex")
GATE_NODE = "fidrail_gate"
RC_NODE = "fidrail_rc"
KPEX_MODE = "RC"
# What CC leaves out, and why RC is affordable now (the rc_outcome of a CC netlist asked for).
KPEX_RC_NOTE = ("klayout-pex CC asked for (--kpex-mode cc): coupling and ground capacitances, no wire "
                "resistance. RC is the default: kpex 0.6.12's RC mode took > 20 min per cell as shipped (lv "
                "cell: 23 min with network simplification and via merging alone); the time was in its "
                "summary, made three times (CSV, netlist, netlist check): the distribution of every "
                "capacitance onto the resistor-network nodes (lv: 3200 s) and a quadratic small-capacitance "
                "merge (981 s). fidrail/verification/kpex_driver.py --fast-summary makes it once by equivalent "
                "code (108 s and 1.8 s; same node-pair capacitances to 2e-15 fF, merge identical): RC took "
                "293-563 s per cell for the eight cells.")
REDUCE = {"ticer_tau": "0.1p", "ticer_max_degree": 12, "min_c_f": 1e-18}
# The HBM-pulse decks of the reduced R+C netlists run with ngspice's KLU solver: ~10x faster there
# than Sparse 1.3 (lv, tt: 33 s vs 310 s per run; figures within 0.1 %). Not on the other checks:
# there KLU was far slower (turn-off and stays-off > 900 s vs 23-95 s with Sparse), as the kit's
# .spiceinit warns ("KLU solver still do not work correctly for every simulation").
SPICE_OPTIONS_RC = "klu"
SPICE_OPTIONS_CHECKS = ("pulse",)
HERE = Path(__file__).resolve().parent
PEX_CODE = [kit.REPO / "fidrail" / "verification" / f for f in ("pex.py", "magic_pex.tcl", "kpex_driver.py")]
_print_lock = threading.Lock()


def say(msg: str) -> None:
    with _print_lock:
        print(f"[{time.strftime('%H:%M:%S')}] {msg}", flush=True)


def pex_dir(cell: str, kind: str) -> Path:
    return kit.BUILD / "pex" / cell / kind


# --------------------------------------------------------------------------- inputs and cache

def cell_inputs(cell: str, build: bool = False) -> tuple[Path, Path, str]:
    """GDS, CDL and voltage class of a library cell; builds the GDS when missing (or asked)."""
    from fidrail.cells import registry
    spec = registry.cell(cell)
    gds = spec.gds()
    if build or not gds.is_file():
        say(f"{cell}: building the layout")
        gds = spec.build()
    if not gds.is_file():
        raise kit.FidrailError(f"no GDS for {cell} at {gds}")
    return gds, spec.cdl, spec.vclass


def gds_digest(path: Path) -> str:
    """SHA-256 of a GDS stream without the BGNLIB / BGNSTR dates: the same layout built twice has
    the same digest (the generators are deterministic; only the time stamps differ)."""
    h = hashlib.sha256()
    data = Path(path).read_bytes()
    i, n = 0, len(data)
    while i + 4 <= n:
        length, rtype = data[i] << 8 | data[i + 1], data[i + 2]
        if length < 4:
            break
        h.update(data[i:i + 4] if rtype in (0x01, 0x05) else data[i:i + length])
        i += length
    return h.hexdigest()


def _sha(paths: list[Path], extra: str = "") -> str:
    h = hashlib.sha256()
    for p in paths:
        h.update(p.name.encode())
        h.update(gds_digest(p).encode() if p.suffix.lower() == ".gds" else p.read_bytes())
    h.update(extra.encode())
    return h.hexdigest()


def cache_key(kind: str, gds: Path, cdl: Path) -> str:
    """The extraction's cache key: the GDS, the CDL (kpex), every extraction code file (PEX_CODE) and
    the settings. A code file that is missing is an error naming it, never a key made without it
    (which would match a netlist extracted by other code)."""
    missing = [p for p in [Path(gds), *([Path(cdl)] if kind.startswith("kpex") else []), *PEX_CODE]
               if not p.is_file()]
    if missing:
        raise kit.FidrailError(f"extraction input(s) missing, the cache key cannot be made: "
                               f"{', '.join(display(p) for p in missing)}")
    settings = json.dumps({"kind": kind, "kpex_r": _kpex_r_settings(), "reduce": REDUCE, "probe": 1},
                          sort_keys=True, default=list)
    # (kind is "kpex_RC" / "kpex_CC" as extract() asks: the CDL kpex reads is in every kpex key)
    inputs = [gds] + ([cdl] if kind.startswith("kpex") else []) + list(PEX_CODE)
    return _sha(inputs, settings)


def _kpex_r_settings() -> dict:
    from fidrail.verification import pex
    return pex.KPEX_FAST_R


@dataclass
class Extraction:
    cell: str
    kind: str                     # magic | kpex
    sim_kind: str                 # magic | kpex_rc | kpex_cc
    netlist: str                  # the extractor's netlist (fidrail.verification.pex output)
    bench_netlist: str            # copy with fidrail_gate / fidrail_rc
    key: str
    seconds: float
    cached: bool = False
    mode: str = ""                # kpex: RC | CC
    rc_outcome: str = ""          # kpex: how RC was obtained, or what CC (asked for) leaves out
    probe: dict = field(default_factory=dict)
    stats: dict = field(default_factory=dict)
    reduction: str = ""           # what the TICER pass did (R+C netlists), or ""


def _load_cache(cell: str, kind: str, key: str) -> Extraction | None:
    rec = pex_dir(cell, kind) / "extraction.json"
    try:
        d = json.loads(rec.read_text())
        ex = Extraction(**d)
    except (OSError, ValueError, TypeError):
        return None
    if ex.key != key or not Path(ex.bench_netlist).is_file() or not Path(ex.netlist).is_file():
        return None
    # a record whose probe left finger gates out (made before find_probes refused that) is no answer:
    # extracted anew, where find_probes says which gates it does not reach
    if ex.probe.get("gate_nodes_reached") != ex.probe.get("gate_nodes"):
        return None
    ex.cached = True
    return ex


def extract(cell: str, kind: str, gds: Path, cdl: Path, klass: str, force: bool = False,
            kpex_mode: str = KPEX_MODE) -> Extraction:
    """The cell's netlist of this kind, extracted or from the cache (see the module doc); any
    failure is a one-line FidrailError, with no extraction record left behind."""
    from fidrail.verification import pex
    if kind not in KINDS:
        raise kit.FidrailError(f"unknown extraction kind '{kind}' (have: {', '.join(KINDS)})")
    kpex_mode = kpex_mode.upper()
    key = cache_key(kind if kind == "magic" else f"{kind}_{kpex_mode}", gds, cdl)
    if not force:
        ex = _load_cache(cell, kind, key)
        if ex and kind == "kpex" and kpex_mode == "CC":
            ex.rc_outcome = KPEX_RC_NOTE      # the current wording of the (unchanged) reason
        if ex:
            say(f"{cell} {kind}: cached netlist {display(ex.netlist)} ({ex.sim_kind})")
            return ex
    out = pex_dir(cell, kind)
    out.mkdir(parents=True, exist_ok=True)
    (out / "extraction.json").unlink(missing_ok=True)
    t0 = time.monotonic()

    def prepared(net: Path) -> tuple[Path, dict, Path, str]:
        probed, probe = mark_probes(net, cell, klass)
        if pex.netlist_stats(net, cell)["n_r"]:
            return (net, probe) + reduce_netlist(probed, cell)
        return net, probe, probed, ""

    mode = rc_outcome = ""
    if kind == "magic":
        say(f"{cell} magic: extracting (R+C, ~2-3 min)")
        net, probe, bench, reduction = prepared(pex.extract_magic(gds, cell, out))
    elif kpex_mode == "RC":
        say(f"{cell} kpex: extracting RC (~5-10 min)")
        net, probe, bench, reduction = prepared(
            pex.extract_kpex(gds, cell, cdl, out, "RC", r_settings=pex.KPEX_FAST_R))
        mode, rc_outcome = "RC", (f"RC obtained in {time.monotonic() - t0:.0f} s (kpex 0.6.12 through "
                                  f"fidrail/verification/kpex_driver.py: KLayout network simplification, "
                                  f"rail-stack vias Via3-TopVia2 merged into blocks, kpex's summary by "
                                  f"equivalent faster code); kpex's RC-netlist check against its LVS "
                                  f"netlist passed")
    elif kpex_mode == "CC":
        say(f"{cell} kpex: extracting CC (~1-2 min)")
        net, probe, bench, reduction = prepared(pex.extract_kpex(gds, cell, cdl, out, "CC"))
        mode, rc_outcome = "CC", KPEX_RC_NOTE
    else:
        raise kit.FidrailError(f"kpex mode must be RC or CC, not {kpex_mode!r}")
    sim_kind = "magic" if kind == "magic" else f"kpex_{mode.lower()}"
    ex = Extraction(cell=cell, kind=kind, sim_kind=sim_kind, netlist=str(net), bench_netlist=str(bench),
                    key=key, seconds=round(time.monotonic() - t0, 1), mode=mode, rc_outcome=rc_outcome,
                    probe=probe, stats={k: v for k, v in pex.netlist_stats(net, cell).items() if k != "ports"},
                    reduction=reduction)
    (out / "extraction.json").write_text(json.dumps(ex.__dict__, indent=1))
    say(f"{cell} {kind}: {sim_kind} netlist in {ex.seconds:.0f} s: R {ex.stats['n_r']}, C {ex.stats['n_c']} "
        f"({ex.stats['c_total_f'] * 1e15:.0f} fF); gate probe {probe['gate_node']}, rc probe {probe['rc_node']}"
        + (f"; {reduction}" if reduction else ""))
    return ex


# Hang guard of one TICER pass (kpex's Python): not timed on its own (it counts in an extraction's
# seconds, extraction.json). Firing it is an error (kit.run raises): the unreduced netlist is never
# simulated in its place.
REDUCE_TIMEOUT = 600


def reduce_netlist(netlist: Path, cell: str) -> tuple[Path, str]:
    """TICER-reduce a probed R+C netlist with klayout-pex's `netlist reduce` (see the module doc)."""
    from fidrail.verification import pex
    py = pex.kpex_exe().parent / "python"
    out = Path(netlist).with_name(Path(netlist).name.replace(".bench.spice", ".bench_reduced.spice"))
    log = out.with_suffix(".log")
    cmd = [str(py), "-m", "klayout_pex.netlist", "reduce", str(netlist), "-o", str(out),
           "--ticer-tau", REDUCE["ticer_tau"], "--ticer-max-degree", str(REDUCE["ticer_max_degree"]),
           "--keep", GATE_NODE, "--keep", RC_NODE]
    env = dict(kit.spice_env(), COLUMNS="400")
    out.unlink(missing_ok=True)
    proc = kit.run(cmd, cwd=out.parent, log=log, env=env, timeout=REDUCE_TIMEOUT)
    if proc.returncode != 0 or not out.is_file():
        raise kit.FidrailError(f"netlist reduction of {netlist.name} failed (exit {proc.returncode}); log: {log}")
    m = re.search(r"(\d+)\s+R,\s+(\d+)\s+C,\s+(\d+)\s+nodes\s+→\s+(\d+)\s+R,\s+(\d+)\s+C,\s+(\d+)\s+nodes",
                  " ".join(proc.stdout.split()))
    what = (f"TICER (tau {REDUCE['ticer_tau']}s, degree <= {REDUCE['ticer_max_degree']}): "
            + (f"{m[1]} R / {m[2]} C / {m[3]} nodes -> {m[4]} R / {m[5]} C / {m[6]} nodes" if m else "done"))
    text = out.read_text()
    merged = merge_small_caps(text, cell, REDUCE["min_c_f"])
    if merged:
        text, n_before, n_after = merged
        what += f"; C < {REDUCE['min_c_f'] * 1e15:g} fF merged as kpex does: {n_before} -> {n_after} C"
    pex._write_atomic(out, f"* {what} (klayout_pex.netlist reduce, fidrail.simulation.extracted)\n" + text)
    return out, what


def merge_small_caps(text: str, cell: str, min_c: float) -> tuple[str, int, int] | None:
    """kpex's last step of its RC summary, again after TICER: each capacitance below min_c goes to the
    largest one between the same two nets that shares a node with it, else the largest between those
    nets (kpex_driver.merged_small_capacitances; kpex's MIN_NODE_CAPACITANCE is 1e-3 fF). The star-mesh
    fill of TICER makes many such: on the lv clamp 24 900 of 40 200 C, 2.3 fF of 1418 fF in all.
    The capacitance between each pair of nets is unchanged; the matrix gets sparser (lv, tt: HBM pulse
    25 % and DC leakage 2.7x less CPU, every figure the same to 6 digits). None if there is none."""
    from collections import namedtuple
    from fidrail.verification import pex
    from fidrail.verification.kpex_driver import merged_small_capacitances
    Pair = namedtuple("Pair", "net1 net2")
    lines = text.splitlines()
    s, e = pex._find_top(lines, cell)
    caps: dict = {}
    body = []
    for ln in lines[s + 1:e]:
        w = pex._strip_comment(ln).split()
        if len(w) == 4 and w[0][0] in "Cc":
            try:
                val = pex._value(w[3])
            except ValueError:
                val = None
            if val is not None:
                key = Pair(*sorted(w[1:3]))
                caps[key] = caps.get(key, 0.0) + val
                continue
        body.append(ln)
    if not any(v < min_c for v in caps.values()):
        return None
    kept = merged_small_capacitances(caps, {n: node_net(n) for k in caps for n in k}, min_c)
    cs = [f"Cm{i} {k.net1} {k.net2} {v:.9g}" for i, (k, v) in enumerate(sorted(kept.items()))]
    return "\n".join(lines[:s + 1] + body + cs + lines[e:]) + "\n", len(caps), len(kept)


def display(p) -> str:
    return kit.display_path(Path(p))


# --------------------------------------------------------------------------- probe nodes

def _mos(words: list[str]) -> tuple[str, list[str]] | None:
    from fidrail.verification import pex
    if words[0][0].upper() not in "XM":
        return None
    model = pex._instance_model(words).lower()
    if not re.fullmatch(r"sg13_(lv|hv)_[np]mos", model):
        return None
    nodes = [w for w in words[1:] if "=" not in w]
    return model, nodes[:4]


def find_probes(lines: list[str], klass: dict) -> dict:
    """Gate and RC nodes in the element lines of an extracted top cell (see the module doc)."""
    from fidrail.verification import pex
    rail, gnd = klass["rail"].lower(), klass["ground"].lower()
    elems = pex._elements(lines)
    clamp_gates: Counter = Counter()
    mos = []
    for w in elems:
        m = _mos(w)
        if not m:
            continue
        model, (d, g, s, b) = m
        mos.append((model, d, g, s))
        if is_clamp_finger(model, d, g, s, rail, gnd):
            clamp_gates[node_net(g)] += 1
    if not clamp_gates:
        raise kit.FidrailError(f"no clamp NMOS between {rail} and {gnd} in the extracted netlist")
    gate_net, n_fingers = clamp_gates.most_common(1)[0]
    finger_gates = {g for model, d, g, s in mos
                    if node_net(g) == gate_net and is_clamp_finger(model, d, g, s, rail, gnd)}
    # inverter: a PMOS with drain or source on the gate net
    drivers, rc_nodes = set(), Counter()
    for model, d, g, s in mos:
        if model.endswith("pmos") and gate_net in (node_net(d), node_net(s)) and node_net(g) != gate_net:
            drivers.update(x for x in (d, s) if node_net(x) == gate_net)
            rc_nodes[g] += 1
    if not drivers:
        raise kit.FidrailError(f"no inverter PMOS driving the clamp gate net {gate_net}")
    rc_node = sorted(rc_nodes, key=lambda n: (-rc_nodes[n], n))[0]
    # A net the layout labels "rc" is the RC node, whatever drives the clamp gate (a latch may sit
    # between the RC node and the clamp's inverter).
    named = sorted({t for w in elems for t in w[1:] if node_net(t).lower() == "rc"})
    if named:
        rc_node = "rc" if "rc" in named else named[0]
    # resistance from the driver to each finger gate (Dijkstra over the R elements); an R whose value
    # cannot be read is an error naming its line (pex.element_value), never a resistor left out of
    # the graph, which would move the probe to another finger gate
    adj: dict[str, list[tuple[str, float]]] = defaultdict(list)
    for w in elems:
        if w[0][0].upper() == "R":
            r = pex.element_value(w)
            adj[w[1]].append((w[2], r))
            adj[w[2]].append((w[1], r))
    dist = {n: 0.0 for n in drivers}
    heap = [(0.0, n) for n in sorted(drivers)]
    while heap:
        dd, n = heapq.heappop(heap)
        if dd > dist.get(n, float("inf")):
            continue
        for m, r in adj.get(n, ()):
            if dd + r < dist.get(m, float("inf")):
                dist[m] = dd + r
                heapq.heappush(heap, (dd + r, m))
    # Every finger gate must be reached from the driver: through the R elements, or by being the
    # driver's own node (a C-only netlist holds the gate net as one node). One that is not would be
    # left out of the probe (the farthest finger gate might be it): an error naming it.
    unreached = sorted(n for n in finger_gates if n not in dist)
    if unreached:
        raise kit.FidrailError(
            f"{len(unreached)} of the {len(finger_gates)} clamp-finger gate node(s) of net {gate_net} are reached "
            f"through no R element from the inverter output ({', '.join(sorted(drivers)[:3])}): "
            f"{', '.join(unreached[:5])}{' ...' if len(unreached) > 5 else ''}; the gate probe would leave them out")
    r_gate, gate_node = max(((dist[n], n) for n in finger_gates), key=lambda t: (t[0], t[1]))
    return {"gate_net": gate_net, "gate_node": gate_node, "gate_r_from_driver_ohm": round(r_gate, 3),
            "clamp_fingers": n_fingers, "gate_nodes": len(finger_gates),
            "gate_nodes_reached": len(finger_gates), "rc_node": rc_node,
            "driver_nodes": sorted(drivers)}


def mark_probes(netlist: Path, cell: str, klass_name: str | None = None) -> tuple[Path, dict]:
    """Write <netlist stem>.bench.spice with the probe nodes renamed; return it and the probe record."""
    from fidrail.verification import pex
    classes = cells.load_classes()
    klass = classes[cells.class_of(cell, klass_name, classes)]
    lines = pex.logical_lines(Path(netlist).read_text())
    s, e = pex._find_top(lines, cell)
    probe = find_probes(lines[s + 1:e], klass)
    rename = {probe["gate_node"]: GATE_NODE, probe["rc_node"]: RC_NODE}
    every = {t for w in pex._elements(lines[s + 1:e]) for t in w[1:]}
    clash = [n for n in (GATE_NODE, RC_NODE) if n in every]
    if clash:
        raise kit.FidrailError(f"{netlist}: node name(s) {' '.join(clash)} already used")
    body = []
    for ln in lines[s + 1:e]:
        w = pex._strip_comment(ln).split()
        if w and w[0][0] not in "*.+" and any(t in rename for t in w[1:]):
            ln = " ".join([w[0]] + [rename.get(t, t) for t in w[1:]])
        body.append(ln)
    head = [f"* bench copy of {netlist.name}: clamp gate {probe['gate_node']} -> {GATE_NODE} "
            f"(gate net {probe['gate_net']}, {probe['gate_r_from_driver_ohm']} Ohm from the inverter), "
            f"RC node {probe['rc_node']} -> {RC_NODE} (fidrail.simulation.extracted)"]
    out = Path(netlist).with_name(Path(netlist).name.replace(".spice", ".bench.spice"))
    pex._write_atomic(out, "\n".join(head + lines[:s + 1] + body + lines[e:]) + "\n")
    return out, probe


# --------------------------------------------------------------------------- benches

def run(cell: str, kinds: list[str], corners: list[str], checks: list[str] | None = None,
        build: bool = False, force: bool = False, workers: int | None = None,
        quiet: bool = False, kpex_mode: str = KPEX_MODE,
        gds: Path | None = None, reuse: bool = False,
        variants: list[str] | None = None,
        leakage_corners: list[str] = ()) -> tuple[dict[str, Extraction], dict[str, list[benches.Result]]]:
    """Extract (or reuse) and run the benches; returns the extractions and results by kind.
    `variants`: HBM tester variants of the pulse check (default all); `leakage_corners`: the leakage
    check also at these corners (benches.prepare_with_leakage).
    `gds`: a layout of the cell other than build/cells/<cell>/<cell>.gds (e.g. built by a test).
    `reuse`: keep saved bench results made from the same decks and netlist (benches.load_cached)."""
    # klayout-pex before the build and the first extraction, whatever the kinds: it extracts the kpex
    # kind, and its Python TICER-reduces every R+C netlist (reduce_netlist), the Magic one included
    # (pex.extract_magic always extracts R). Missing, it was found only after the build and minutes
    # of Magic.
    from fidrail.verification import pex
    pex.kpex_exe()
    if gds is None:
        gds, cdl, vclass = cell_inputs(cell, build)
    else:
        from fidrail.cells import registry
        cdl, vclass = registry.cell(cell).cdl, registry.cell(cell).vclass
    if cdl.stat().st_mtime > gds.stat().st_mtime:
        say(f"{cell}: note: {display(cdl)} is newer than {display(gds)}; rebuild with --build if the "
            f"layout changed")
    exs: dict[str, Extraction] = {}
    errors: dict[str, str] = {}

    def one(kind):
        try:
            exs[kind] = extract(cell, kind, gds, cdl, vclass, force, kpex_mode)
        except kit.FidrailError as exc:
            errors[kind] = str(exc)

    threads = [threading.Thread(target=one, args=(k,)) for k in kinds]
    for t in threads:
        t.start()
    for t in threads:
        t.join()
    if errors:
        raise kit.FidrailError("; ".join(f"{k}: {v}" for k, v in errors.items()))

    jobs_of: dict[str, list[benches.Job]] = {}
    by_kind: dict[str, list[benches.Result]] = {}
    for kind in kinds:
        ex = exs[kind]
        spec = cells.spec(cell, Path(ex.bench_netlist), ex.sim_kind, gate=GATE_NODE, rc=RC_NODE)
        if ex.reduction:
            spec.spice_options, spec.spice_options_checks = SPICE_OPTIONS_RC, SPICE_OPTIONS_CHECKS
        jobs_of[kind] = benches.prepare_with_leakage(spec, corners, checks or list(benches.CHECKS), leakage_corners,
                                                     variants=variants)
        out = benches.sim_dir(spec) / "results.json"
        if reuse and (cached := benches.load_cached(jobs_of[kind], out)) is not None:
            say(f"{cell} {ex.sim_kind}: results unchanged, reused {display(out)}")
            by_kind[kind] = cached

    def progress(i, n, r):
        if not quiet:
            say(f"[{i:3}/{n}] {r.cell} {r.kind:8} {r.corner:6} {r.label:16} {r.verdict:5} "
                f"{r.seconds:6.1f} s  {runner.headline(r)}")

    todo = [k for k in kinds if k not in by_kind]
    results = benches.run_all([j for k in todo for j in jobs_of[k]], progress, workers)
    for kind in todo:
        sk = exs[kind].sim_kind
        rs = [r for r in results if r.kind == sk]
        by_kind[kind] = rs
        benches.save(rs, kit.BUILD / "sim" / cell / sk / "results.json", jobs_of[kind])
    for kind in kinds:
        sk = exs[kind].sim_kind
        (kit.BUILD / "sim" / cell / sk / "extraction.json").write_text(json.dumps(exs[kind].__dict__, indent=1))
    return exs, by_kind


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m fidrail.simulation.extracted",
                                 description=__doc__.splitlines()[0])
    ap.add_argument("--cell", required=True, help="library cell(s), comma list, or 'all'")
    ap.add_argument("--kinds", default="magic,kpex", help="comma list of " + ",".join(KINDS))
    ap.add_argument("--corners", default="tt,ss", help="comma list of " + ",".join(benches.CORNERS))
    ap.add_argument("--checks", default=",".join(benches.CHECKS))
    ap.add_argument("--build", action="store_true", help="rebuild the cell's GDS first")
    ap.add_argument("--force", action="store_true", help="extract again even when the cache is valid")
    ap.add_argument("--kpex-mode", default=KPEX_MODE, choices=["CC", "RC", "cc", "rc"],
                    help="klayout-pex mode: RC (default; its failure is an error) or CC (C only)")
    ap.add_argument("--jobs", type=int, help="parallel ngspice runs (default: one per core)")
    ap.add_argument("--reuse", action="store_true",
                    help="keep saved bench results when nothing that decides them changed (benches.load_cached)")
    args = ap.parse_args(argv)
    try:
        from fidrail.cells import registry
        names = list(registry.CELLS) if args.cell == "all" else [c for c in args.cell.split(",") if c]
        kinds = benches.known(args.kinds, KINDS, "extraction kind")
        corners = benches.known(args.corners, benches.CORNERS, "corner")
        checks = benches.known(args.checks, benches.CHECKS + benches.STUDY_CHECKS, "check")
        # an empty list asks for nothing: an error, never a run that does nothing (or, for the checks,
        # every check: run() reads none as all)
        for what, opt, given in (("cell", "--cell", names), ("extraction kind", "--kinds", kinds),
                                 ("corner", "--corners", corners), ("check", "--checks", checks)):
            if not given:
                raise kit.FidrailError(f"no {what} given ({opt})")
        if args.jobs is not None and args.jobs < 1:
            raise kit.FidrailError(f"--jobs {args.jobs}: give at least 1")
        for name in names:
            registry.cell(name)          # an unknown cell: one line, before anything is built
        # the kit and the tools before the first minute of work: Magic draws the cell's devices (and
        # extracts the magic kind), ngspice runs the benches, klayout-pex runs the klayout executable;
        # klayout-pex itself: run() checks it before it builds or extracts anything
        kit.pdk_root()
        for tool in ("magic", "ngspice") + (("klayout",) if "kpex" in kinds else ()):
            kit.tool(tool)
        t = time.monotonic()
        ok = True
        unfinished = 0
        for name in names:
            exs, by_kind = run(name, kinds, corners, checks, args.build,
                               args.force, args.jobs, kpex_mode=args.kpex_mode,
                               reuse=args.reuse)
            for kind, rs in by_kind.items():
                ex = exs[kind]
                print(f"\n{name} -- {ex.sim_kind} netlist {display(ex.netlist)}"
                      + (f" ({ex.rc_outcome})" if ex.rc_outcome else ""))
                print(runner.summary(rs))
                ok &= all(r.verdict == "PASS" for r in rs)
                unfinished += sum(r.verdict == "ERROR" for r in rs)
        print(f"wall time {time.monotonic() - t:.1f} s")
        if unfinished:
            raise kit.FidrailError(f"{unfinished} bench run(s) ended in ERROR (see above)")
        return 0 if ok else 1
    except (kit.FidrailError, OSError) as exc:
        return kit.cli_error(exc)


if __name__ == "__main__":
    sys.exit(main())

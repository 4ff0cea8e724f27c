"""fidrail_clamp_mrc_lv / _hv: the multi-RC-triggered clamp (thesis ch. II.1.2, Fig. II.9):
a fast detection RC, three inverters, a slow holding RC on the first inverter's output.

    rail --RT-- rc --MCT-- ground                       (detection, node A)
    rc -> MP1 / MN1 --RH-- -> hold --MCH-- ground       (stage 1 and the holding RC, node B)
    hold -> MP2 / MN2 -> drv --MCD-- ground             (stage 2)
    drv -> MPI / MNI -> gate -> MNC (clamp, rail to ground)

Floorplan: the frame and the clamp MNC are the shared clamp body (fidrail/layout/clamp_body.py);
this module sizes (fidrail.sizing.mrc_clamp) and draws the trigger in the body's free region:
three columns of blocks, each block in its own tap ring, each column with a routing channel on
its left (toolkit.Spines): a terminal reaches its net's Metal2 spine in that channel with one
Metal1 track; spines of one net in different channels meet on Metal1 bridges in a band above
the columns.  The first channel also holds the body's rail and gate spines, the last column
reaches the body's ground spine on its right.
"""
from __future__ import annotations

from pathlib import Path

from fidrail import kit
from fidrail.devices import magic_gen
from fidrail.devices.magic_gen import Device
from fidrail.frame import template
from fidrail.layout import clamp_body
from fidrail.layout.clamp_body import SPINE_W, ClampBody
from fidrail.layout.toolkit import Box, CellBuilder, Spines, mos_block, rppd_series
from fidrail.sizing import model, mrc_clamp
from fidrail.sizing.mrc_clamp import Mos, MrcClampSizing, size

SIZING = mrc_clamp     # the sizing this generator draws (registry: sizing note)

# Cell width in sites: lv as wide as the single-RC clamp (its trigger fits below the clamp rows);
# hv needs 126 um for its thick-oxide holding capacitor (2.9 x less dense than thin oxide).
WIDTH_SITES = {"lv": 80, "hv": 126}
PITCH = 1.4             # spine pitch in a channel
GAP_Y = 1.0             # between stacked blocks
R_DROP = 3.0            # room under a resistor ring for its two end stubs

# Blocks bottom-up per column, and the nets of their terminals: MOS (source, gate, drain),
# resistors (first bar's end, last bar's end, tap ring).  "rail", "ground" stand for the class's nets.
COLUMNS = {"lv": (("MPI", "MNI", "MN2", "MP2", "MCD"), ("MP1", "MN1", "MCT", "RT"), ("RH", "MCH")),
           "hv": (("MPI", "MNI", "MN2", "MP2"), ("MP1", "MN1", "MCD", "MCT"), ("RT", "RH"), ("MCH",))}
NETS = {
    "MPI": ("rail", "drv", "gate"), "MNI": ("ground", "drv", "gate"),
    "MP2": ("rail", "hold", "drv"), "MN2": ("ground", "hold", "drv"),
    "MCD": ("ground", "drv", "ground"),
    "MP1": ("rail", "rc", "hold"), "MN1": ("ground", "rc", "hn"),
    "MCT": ("ground", "rc", "ground"), "MCH": ("ground", "hold", "ground"),
    "RT": ("rail", "rc", "ground"), "RH": ("hold", "hn", "ground"),
}


def devices(s: MrcClampSizing) -> dict[str, Device]:
    vc = model.voltage_class(s.vclass)
    nmos, pmos = vc["devices"]["nmos"], vc["devices"]["pmos"]

    def mos(kind: str, m: Mos) -> Device:
        return Device.make(kind, w=m.wf, l=m.l, nf=m.nf, ccols=2)

    return {
        "MNC": Device.make(nmos, w=s.clamp.wf, l=s.clamp.l, nf=s.clamp.nf, ccols=3),
        "MPI": mos(pmos, s.mpi), "MNI": mos(nmos, s.mni),
        "MP2": mos(pmos, s.mp2), "MN2": mos(nmos, s.mn2),
        "MP1": mos(pmos, s.mp1), "MN1": mos(nmos, s.mn1),
        "MCT": mos(nmos, s.ct), "MCH": mos(nmos, s.ch), "MCD": mos(nmos, s.cd),
        "RT": Device.make("rppd", w=s.r_bar_w, l=s.r_bar_l, nx=1),
        "RH": Device.make("rppd", w=s.r_bar_w, l=s.r_bar_l, nx=1),
    }


# Damaged copies for the tests that prove the checks catch them (each must fail LVS).
FAULTS = {
    "ring_tie_open": "the Via1 ties from MNI's ptap guard ring to its ground source straps removed",
    "contact_removed": "the Via1 between MPI's drain bus and its track to the clamp-gate spine removed",
    "node_cut": "the first rc spine cut between its two highest tracks (RT apart from MP1, MN1, MCT)",
}


def build(vclass: str, out_dir: Path | None = None, fault: str | None = None) -> Path:
    """Draw the cell; with `fault`, a damaged copy for the tests that prove the checks catch it."""
    if fault is not None and fault not in FAULTS:
        raise kit.FidrailError(f"unknown fault '{fault}' (known: {', '.join(FAULTS)})")
    name = f"fidrail_clamp_mrc_{vclass}"
    s = size(vclass)
    frame = template.load()
    width = WIDTH_SITES[vclass] * frame.site_width
    devs = devices(s)
    gds = magic_gen.build(devs.values())
    b = CellBuilder(name)
    body = clamp_body.draw(b, frame, width, vclass, devs["MNC"], gds[devs["MNC"]], **clamp_body_rows(s))
    _trigger(b, body, s, devs, gds, fault)
    default = kit.BUILD / ("cells" if fault is None else f"faults/{fault}") / name
    out = (out_dir or default) / f"{name}.gds"
    return b.write(out)


def clamp_body_rows(s: MrcClampSizing) -> dict:
    return {"rows": s.clamp.rows} if s.clamp.rows > 1 else {}


def _net(body: ClampBody, net: str) -> str:
    return {"rail": body.rail, "ground": body.ground}.get(net, net)


def _trigger(b: CellBuilder, body: ClampBody, s: MrcClampSizing, devs, gds, fault=None) -> None:
    w = body.wiring
    sp = Spines(w, SPINE_W)
    free = body.free
    columns = COLUMNS[s.vclass]
    last = len(columns) - 1
    # The body's spines: rail serves the first column, ground the last, gate the first when it
    # runs left of the free region (in a wide cell the clamp's gate tab, centred, lies above the
    # free region: the first column then has a gate spine of its own, bridged to the body's).
    fixed = {(0, "rail"): body.rail_x, (last, "ground"): body.gnd_x}
    if body.gate_x < free.x0:
        fixed[(0, "gate")] = body.gate_x
    x = free.x0 + SPINE_W / 2
    top = free.y0
    for k, column in enumerate(columns):
        nets = []
        for name in column:
            nets += [n for n in NETS[name] if (k, n) not in fixed and n not in nets]
        spine_x = {n: x + i * PITCH for i, n in enumerate(nets)}
        spine_x.update({n: v for (kk, n), v in fixed.items() if kk == k})
        col_x = x + (len(nets) - 1) * PITCH + 1.7 if nets else x
        y = free.y0 - 1.6       # mos_block puts its ring 1.6 um above y
        right = col_x
        for name in column:
            nets_of = NETS[name]
            dev, g = devs[name], gds[devs[name]]
            if name.startswith("R"):
                bars = s.rt_bars if name == "RT" else s.rh_bars
                rb = rppd_series(b, dev, g, bars, col_x, y + 1.6 + R_DROP)
                body.require(rb.ring, name)
                for end, net, drop in ((rb.end_a, nets_of[0], 1.0), (rb.end_b, nets_of[1], 2.4)):
                    yd = rb.ring.y0 - drop
                    w.m2(Box(end.x0, yd - 0.3, end.x1, end.y1))
                    sp.point(_net(body, net), spine_x[net], yd, end.cx)
                ring_x = rb.ring.x0 + 0.4 if spine_x[nets_of[2]] < rb.ring.x0 else rb.ring.x1 - 0.4
                sp.point(_net(body, nets_of[2]), spine_x[nets_of[2]], rb.ring.cy, ring_x)
                top_y, right = rb.ring.y1, max(right, rb.ring.x1)
            else:
                tap = "ntap" if "pmos" in dev.kind else "ptap"
                blk = mos_block(b, dev, g, col_x, y, tap=tap, tie=not (fault == "ring_tie_open" and name == "MNI"))
                body.require(blk.ring, name)
                src, gate, drn = nets_of
                sp.bus(_net(body, src), spine_x[src], blk.s_bus)
                sp.gate(_net(body, gate), spine_x[gate], blk)
                sp.bus(_net(body, drn), spine_x[drn], blk.d_bus,
                       contact=not (fault == "contact_removed" and name == "MPI"))
                top_y, right = blk.d_bus.y1, max(right, blk.ring.x1)
            y = top_y + GAP_Y
            top = max(top, top_y)
        x = right + 1.0 + SPINE_W / 2
    _bridges(b, body, sp, top + 1.0, fault)


def _bridges(b: CellBuilder, body: ClampBody, sp: Spines, y0: float, fault=None) -> None:
    """Join each net's spines on one Metal1 bridge per net above the columns; draw the spines."""
    by_net: dict[str, list[float]] = {"gate": [body.gate_x]}
    for net, x in sp.ys:
        if x not in by_net.setdefault(net, []):
            by_net[net].append(x)
    y = y0
    for net in sorted(by_net):
        xs = sorted(by_net[net])
        if len(xs) > 1:
            sp.bridge(net, y, xs)
            if y > body.free.y1:
                raise kit.FidrailError(f"bridge of {net} at y {y:.1f} leaves the free region {body.free}")
            y += PITCH
    cut = None
    if fault == "node_cut":     # the first rc spine, between its two highest tracks
        x = min(by_net["rc"])
        ys = sorted(sp.ys[("rc", x)])
        cut = ("rc", x, (ys[-1] + ys[-2]) / 2)
    spans = sp.draw(skip=((body.rail, body.rail_x), ("gate", body.gate_x), (body.ground, body.gnd_x)), cut=cut)
    body.rail_spine(spans[(body.rail, body.rail_x)][1])
    body.gate_spine(spans[("gate", body.gate_x)][0])
    body.ground_spine(spans[(body.ground, body.gnd_x)][0])

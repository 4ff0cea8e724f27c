"""fidrail_clamp_central_lv / _hv: the improved central clamp of the thesis (ch. II.2, Fig. II.19).

    rail --C_F (MCF)-- rc --R_F (RF)-- ground          high-pass detector
    rc -> T2 (MP2, MN2) -> vs -> Tn1 (MN1) shorts R_F   noise immunity (Fig. II.15); vs is slow:
          vs -> T5 (MP5, MN5) -> vsb -> TpR (MPR)       the release timer, see sizing/central_clamp
    rc -> T3 (MP3, MN3) -> n1 -> T4 (MP4, MN4) -> gate -> MNC (clamp)
    n1 --Tk (MNK, gate on the clamp gate)-- ground      keeper;  rail --TpR-- n1  pull-up

Floorplan: the shared clamp body (frame, clamp rows, straps, spines: fidrail/layout/clamp_body.py);
the trigger's blocks in rows in the body's free region, joined through channels to the body's
rail, gate and ground spines and to four spines of their own (rc, vs, vsb, n1) at its left edge
(fidrail/layout/rows.py).
"""
from __future__ import annotations

from pathlib import Path

from fidrail import kit
from fidrail.devices import magic_gen
from fidrail.devices.magic_gen import Device
from fidrail.frame import template
from fidrail.layout import clamp_body
from fidrail.layout.clamp_body import SPINE_W
from fidrail.layout.rows import SPINE_PITCH, Mos, Res, place_and_route
from fidrail.layout.toolkit import Box, CellBuilder
from fidrail.sizing import central_clamp as SIZING  # noqa: F401  (the topology's sizing, for the notes)
from fidrail.sizing import model
from fidrail.sizing.central_clamp import CentralClampSizing, size

# Cell width in sites: as the RC clamps (the same clamp rows: lv as wide as the kit's pads; hv
# 60 thick-oxide fingers at 1.51 um pitch for the straps' ESD current rule).
WIDTH_SITES = {"lv": 80, "hv": 100}
OWN_SPINES = ("rc", "vs", "vsb", "n1")
CHANNEL0_Y = 3.6          # lowest track: above the pad-side pin's Metal2 (y 0..3)

# card -> (gate, drain, source) nets; "rail"/"gnd" are the class's rails
NETS = {
    "MCF": ("rc", "rail", "rail"), "MP2": ("rc", "vs", "rail"), "MN2": ("rc", "vs", "gnd"),
    "MCV": ("vs", "gnd", "gnd"), "MN1": ("vs", "rc", "gnd"), "MP5": ("vs", "vsb", "rail"),
    "MN5": ("vs", "vsb", "gnd"), "MP3": ("rc", "n1", "rail"), "MN3": ("rc", "n1", "gnd"),
    "MPR": ("vsb", "n1", "rail"), "MNK": ("gate", "n1", "gnd"), "MP4": ("n1", "gate", "rail"),
    "MN4": ("n1", "gate", "gnd"),
}
# rows, bottom up, per class (the hv blocks are wider and its free region is lower and wider)
ROWS = {
    "lv": [["MP4", "MN4", "MN3", "MP3", "MNK", "MPR"], ["MP2", "MN1", "MN2"], ["MCF", "RF"],
           ["MCV", "MP5", "MN5"]],
    "hv": [["MP4", "MN4", "MN3", "MP3", "MNK", "MPR", "MN1", "MN2"], ["MP2", "MCV"],
           ["MCF", "RF", "MP5", "MN5"]],
}

# Damaged copies for the tests that prove the checks catch them (each must fail LVS).
FAULTS = {
    "ring_tie_open": "the Via1 ties from MN4's ptap guard ring to its ground source straps removed",
    "contact_removed": "the Via1 between the clamp-gate spine and the track of the T4 drains removed",
    "node_cut": "the rc spine cut between its two lowest tracks",
    "nets_crossed": "MN4's gate and drain swapped onto the clamp-gate and n1 nets (inverter crossed)",
}


def devices(s: CentralClampSizing) -> dict[str, Device]:
    vc = model.voltage_class(s.vclass)
    kinds = {"nmos": vc["devices"]["nmos"], "pmos": vc["devices"]["pmos"]}
    devs = {"MNC": Device.make(kinds["nmos"], w=s.clamp_wf, l=s.clamp_l, nf=s.clamp_nf, ccols=3),
            "RF": Device.make("rppd", w=s.r_bar_w, l=s.r_bar_l, nx=1)}
    for card, m in s.mos.items():
        devs[card] = Device.make(kinds[m.kind], w=m.wf, l=m.l, nf=m.nf, ccols=2)
    return devs


def _blocks(s: CentralClampSizing, devs: dict[str, Device], fault: str | None) -> dict:
    out = {"RF": Res("RF", devs["RF"], s.r_bars, "rc", "gnd", "gnd")}
    for card, (g, d, src) in NETS.items():
        if fault == "nets_crossed" and card == "MN4":
            g, d = d, g
        tap = "ntap" if s.mos[card].kind == "pmos" else "ptap"
        out[card] = Mos(card, devs[card], tap, g, d, src, tie=not (fault == "ring_tie_open" and card == "MN4"))
    return out


def build(vclass: str, out_dir: Path | None = None, fault: str | None = None) -> Path:
    """Draw the cell; with `fault`, a damaged copy for the tests that prove the checks catch it."""
    if fault is not None and fault not in FAULTS:
        raise kit.FidrailError(f"unknown fault '{fault}' (known: {', '.join(FAULTS)})")
    name = f"fidrail_clamp_central_{vclass}"
    s = size(vclass)
    frame = template.load()
    width = WIDTH_SITES[vclass] * frame.site_width
    devs = devices(s)
    gds = magic_gen.build(devs.values())
    b = CellBuilder(name)
    body = clamp_body.draw(b, frame, width, vclass, devs["MNC"], gds[devs["MNC"]], rows=s.clamp_rows)
    _trigger(b, body, s, devs, gds, fault)
    default = kit.BUILD / ("cells" if fault is None else f"faults/{fault}") / name
    out = (out_dir or default) / f"{name}.gds"
    return b.write(out)


def _trigger(b: CellBuilder, body, s: CentralClampSizing, devs, gds, fault=None) -> None:
    free = body.free
    spine_x = {net: free.x0 + SPINE_W / 2 + i * SPINE_PITCH for i, net in enumerate(OWN_SPINES)}
    spine_x.update(rail=body.rail_x, gnd=body.gnd_x, gate=body.gate_x)
    blocks = _blocks(s, devs, fault)
    rows = [[blocks[n] for n in row] for row in ROWS[s.vclass]]
    x0 = spine_x[OWN_SPINES[-1]] + SPINE_W / 2 + 2.0
    skip = (1, "gate") if fault == "contact_removed" else None
    placed = place_and_route(b, rows, gds, x0, free.y0, free.x1, free.y1, spine_x, CHANNEL0_Y,
                             floor=("rail", body.pad_pin.y1), skip_via=skip)
    for name, ring in placed.rings.items():
        body.require(ring, name)
    lo = {net: placed.spans[net][0] - 0.3 for net in placed.spans}
    hi = {net: placed.spans[net][1] + 0.3 for net in placed.spans}
    body.rail_spine(hi["rail"])
    body.gate_spine(lo["gate"])
    body.ground_spine(lo["gnd"])
    w = body.wiring
    for net in OWN_SPINES:
        x = spine_x[net]
        if fault == "node_cut" and net == "rc":
            ys = sorted(y for (k, n), y in placed.tracks.items() if n == "rc")
            cut = (ys[0] + ys[1]) / 2
            w.m2(Box(x - SPINE_W / 2, lo[net], x + SPINE_W / 2, cut - 0.5))
            w.m2(Box(x - SPINE_W / 2, cut + 0.5, x + SPINE_W / 2, hi[net]))
        else:
            w.m2(Box(x - SPINE_W / 2, lo[net], x + SPINE_W / 2, hi[net]))

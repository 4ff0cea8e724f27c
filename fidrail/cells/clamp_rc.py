"""fidrail_clamp_rc_lv / _hv: the static RC-triggered clamp with one inverter (Rivière, thesis, ch. II.1.2).

    rail --RT (rppd)-- rc --CT (MOS gate)-- ground
    rc -> inverter (MPI, MNI) -> gate -> MNC (clamp, rail to ground)

Floorplan: the frame and the clamp MNC are the shared clamp body (fidrail/layout/clamp_body.py);
this module sizes and draws the trigger in the body's free region below the clamp: MPI, MNI,
MCT and RT, each in its own tap ring, joined by Metal1 tracks to the body's spines (gate, rail
at the left, ground at the right) and to its own rc spine.
"""
from __future__ import annotations

from pathlib import Path

from fidrail.devices.magic_gen import Device
from fidrail.layout import clamp_body
from fidrail.layout.clamp_body import SPINE_W, ClampBody
from fidrail.layout.toolkit import Box, mos_block, rppd_series
from fidrail.sizing import model
from fidrail.sizing.rc_clamp import RcClampSizing, size

# Cell width in sites: the lv cell is as wide as the kit's pads; the hv clamp (thick-oxide,
# 1.51 um finger pitch) needs 60 fingers for its straps to carry the stress current, so 100.
WIDTH_SITES = {"lv": 80, "hv": 100}


def devices(s: RcClampSizing) -> dict[str, Device]:
    vc = model.voltage_class(s.vclass)
    nmos, pmos = vc["devices"]["nmos"], vc["devices"]["pmos"]
    return {
        "MNC": Device.make(nmos, w=s.clamp_wf, l=s.clamp_l, nf=s.clamp_nf, ccols=3),
        "MPI": Device.make(pmos, w=s.inv_p_wf, l=s.clamp_l, nf=s.inv_p_nf, ccols=2),
        "MNI": Device.make(nmos, w=s.inv_n_wf, l=s.clamp_l, nf=s.inv_n_nf, ccols=2),
        "MCT": Device.make(nmos, w=s.cap_w, l=s.cap_l, nf=s.cap_nf, ccols=2),
        "RT": Device.make("rppd", w=s.r_bar_w, l=s.r_bar_l, nx=1),
    }


def build(vclass: str, out_dir: Path | None = None) -> Path:
    """Draw the cell (default folder build/cells/<name>/)."""
    s = size(vclass)
    devs = devices(s)
    return clamp_body.build_cell(f"fidrail_clamp_rc_{vclass}", vclass, WIDTH_SITES[vclass], devs, s.clamp_rows,
                                 lambda b, body, gds: _trigger(b, body, s, devs, gds), out_dir)


def _trigger(b, body: ClampBody, s: RcClampSizing, devs, gds):
    """RT, MCT and the inverter in the body's free region, joined to its spines."""
    w = body.wiring
    free = body.free
    rc_x = free.x0 + SPINE_W / 2
    blocks_x = rc_x + SPINE_W / 2 + 1.0
    bottom = free.y0 - 1.6        # mos_block puts its ring 1.6 um above its origin
    pad = body.pad_pin

    # ---- inverter: MPI on the pad (its source bus sits on the pad-side pin), MNI beside it ----
    mpi = mos_block(b, devs["MPI"], gds[devs["MPI"]], blocks_x, bottom, tap="ntap")
    w.m2(Box(mpi.s_bus.x0, pad.y0, mpi.s_bus.x1, mpi.s_bus.y1))      # its sources down to the pin
    mni = mos_block(b, devs["MNI"], gds[devs["MNI"]], mpi.ring.x1 + 3.0, bottom + 2.0, tap="ptap")
    # ---- trigger: CT and RT above ---------------------------------------------------------------
    row2 = max(mpi.d_bus.y1, mni.d_bus.y1) + 7.0
    mct = mos_block(b, devs["MCT"], gds[devs["MCT"]], blocks_x, row2, tap="ptap")
    rt = rppd_series(b, devs["RT"], gds[devs["RT"]], s.r_bars, mct.ring.x1 + 3.0, row2 + 1.6)
    for what, ring in (("MPI", mpi.ring), ("MNI", mni.ring), ("MCT", mct.ring), ("RT", rt.ring)):
        body.require(ring, what)

    # gate: clamp tab down the left spine to both inverter drains
    gate_lo = mni.d_bus.y1 + 1.5
    body.gate_spine(gate_lo - 0.4)
    w.m2(Box(mni.d_bus.x0, mni.d_bus.y0, mni.d_bus.x0 + 0.6, gate_lo + 0.4))
    w.m2(Box(mpi.d_bus.x0, mpi.d_bus.y0, mpi.d_bus.x0 + 0.6, gate_lo + 0.4))
    # MNI's gate comes up a column in the gap between the inverter rings (see below)
    up = Box(mni.ring.x0 - 1.8, mni.gate.y0, mni.ring.x0 - 1.0, mpi.d_bus.y1 + 0.8)
    w.track(gate_lo, body.gate_x, mni.d_bus.x0 + 0.3)
    w.via(mpi.d_bus.x0 + 0.3, gate_lo)
    # ground: right spine from the clamp ring down to MNI's source bus and CT's buses
    body.ground_spine(mni.s_bus.y0)
    for bus in (mni.s_bus, mct.s_bus, mct.d_bus):
        w.track(bus.cy, bus.x1 - 0.3, body.gnd_x)
    # RT's ring ties to ground on its right side
    w.track(rt.ring.cy, rt.ring.x1 - 0.4, body.gnd_x)
    # rail spine: pad-side pin up to RT's rail end
    rail_end, rc_end = rt.end_a, rt.end_b
    rt_low = rt.ring.y0 - 2.0
    body.rail_spine(rt_low - 0.8)
    w.m2(Box(rail_end.x0, rt_low - 0.8, rail_end.x1, rail_end.y1))
    w.track(rt_low - 0.5, body.rail_x, rail_end.cx)
    # rc spine: RT's rc end to the gates of CT, MPI, MNI
    w.m2(Box(rc_end.x0, rt_low - 2.2, rc_end.x1, rc_end.y1))
    rc_lo = mpi.gate.cy
    rc_top = rt_low - 1.9
    w.m2(Box(rc_x - SPINE_W / 2, rc_lo - 0.3, rc_x + SPINE_W / 2, mct.gate.y1))
    w.track(rc_top, rc_x, rc_end.cx)
    for blk in (mpi, mct):
        w.m2(Box(rc_x, blk.gate.y0, blk.gate.x1, blk.gate.y1))
    # MNI's gate: up through the gap between the inverter rings, across above them to the spine
    w.m2(up)
    w.m2(Box(up.x0, mni.gate.y0, mni.gate.x1, mni.gate.y1))
    rc_y = mpi.d_bus.y1 + 0.5
    w.track(rc_y, up.cx, rc_x)

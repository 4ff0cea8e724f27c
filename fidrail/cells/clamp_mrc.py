"""fidrail_clamp_mrc_lv / _hv: the multi-RC-triggered clamp (Rivière, thesis, ch. II.1.2, Fig. II.9):
a fast detection RC, three inverters, a slow holding RC on the first inverter's output.

    rail --RT-- rc --MCT-- ground                       (detection, node A)
    rc -> MP1 / MN1 --RH-- -> hold --MCH-- ground       (stage 1 and the holding RC, node B)
    hold -> MP2 / MN2 -> drv --MCD-- ground             (stage 2)
    drv -> MPI / MNI -> gate -> MNC (clamp, rail to ground)

Floorplan: the frame and the clamp MNC are the shared clamp body (fidrail/layout/clamp_body.py);
the trigger's blocks sit in rows in the body's free region and are joined through the channels
between the rows (fidrail/layout/rows.py) and the body's rail, ground and gate spines.
"""
from __future__ import annotations

from pathlib import Path

from fidrail.devices.magic_gen import Device
from fidrail.layout import clamp_body
from fidrail.layout.rows import body_trigger
from fidrail.sizing import model
from fidrail.sizing.mrc_clamp import LOGIC, MrcClampSizing, size

# Cell width in sites and rows (bottom-up) per class: (device, source, drain, gate) for MOS,
# (resistor, first end, last end, ring) for the resistors.  hv needs a wider cell for its
# thick-oxide holding capacitor (2.9 x less dense than thin oxide).
WIDTH_SITES = {"lv": 80, "hv": 126}
_STAGE3 = [("MPI", "rail", "gate", "drv"), ("MNI", "ground", "gate", "drv")]
_STAGE2 = [("MP2", "rail", "drv", "hold"), ("MN2", "ground", "drv", "hold"), ("MCD", "ground", "ground", "drv")]
_STAGE1 = [("MP1", "rail", "hold", "rc"), ("MN1", "ground", "hn", "rc")]
_RC = [("MCT", "ground", "ground", "rc"), ("RT", "rail", "rc", "ground"), ("RH", "hold", "hn", "ground"),
       ("MCH", "ground", "ground", "hold")]
ROWS = {
    "lv": [_STAGE3 + _STAGE2[2:], _STAGE2[:2] + _STAGE1, _RC],
    "hv": [_STAGE3 + _STAGE2[:2] + _STAGE1, _RC[1:3] + _RC[:1] + _STAGE2[2:], _RC[3:]],
}


def devices(s: MrcClampSizing) -> dict[str, Device]:
    vc = model.voltage_class(s.vclass)
    nmos, pmos = vc["devices"]["nmos"], vc["devices"]["pmos"]
    inv_p = Device.make(pmos, w=s.inv_p_wf, l=s.clamp_l, nf=s.inv_p_nf, ccols=2)
    rppd = Device.make("rppd", w=s.r_bar_w, l=s.r_bar_l, nx=1)
    devs = {
        "MNC": Device.make(nmos, w=s.clamp_wf, l=s.clamp_l, nf=s.clamp_nf, ccols=3),
        "MPI": inv_p, "MP1": inv_p,
        "MNI": Device.make(nmos, w=s.inv_n_wf, l=s.clamp_l, nf=s.inv_n_nf, ccols=2),
        "MCT": Device.make(nmos, w=s.cap_w, l=s.cap_l, nf=s.cap_nf, ccols=2),
        "MCH": Device.make(nmos, w=s.ch.w, l=s.ch.l, nf=s.ch.nf, ccols=2),
        "MCD": Device.make(nmos, w=s.cd.w, l=s.cd.l, nf=s.cd.nf, ccols=2),
        "RT": rppd, "RH": rppd,
    }
    for name, (w, nf, lf) in LOGIC.items():
        devs[name] = Device.make(pmos if name.startswith("MP") else nmos, w=round(w / nf, 3),
                                 l=round(lf * s.clamp_l, 3), nf=nf, ccols=2)
    return devs


def build(vclass: str, out_dir: Path | None = None) -> Path:
    """Draw the cell (default folder build/cells/<name>/); every ring ties to its own source."""
    s = size(vclass)
    devs = devices(s)
    bars = {"RT": s.r_bars, "RH": s.rh_bars}
    return clamp_body.build_cell(f"fidrail_clamp_mrc_{vclass}", vclass, WIDTH_SITES[vclass], devs, s.clamp_rows,
                                 lambda b, body, gds: body_trigger(b, body, ROWS[vclass], devs, gds, bars),
                                 out_dir)

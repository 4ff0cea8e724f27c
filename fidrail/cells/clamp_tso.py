"""fidrail_clamp_tso_lv / _hv: the timed-shutoff clamp (Rivière, thesis, ch. IV.1, the cut-off cell).

    rail --RT-- rc --MCT-- ground;  rc -> MP1/MN1 -> trig
    trig -> MNT sets the latch x (MPK/MNK+MNE with MPI/MNI) -> gate -> MNC;  gate --RG-- ground
    trig -> MNR empties ve; Tp1 (MPT) + T2 (MP2/MN2) with Miller C (MCM) -> vm -> T3/T4 -> en
    en low: MPR resets the latch, MPH (Tp4) holds ve at the rail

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
from fidrail.sizing.tso_clamp import LOGIC, TsoClampSizing, size

# Cell width in sites and rows (bottom-up) per class: (device, source, drain, gate) for MOS,
# (RT, first end, last end, ring) for the resistor.  The driver and latch at the bottom, the timer
# above, the capacitors and the resistor on top.  The thick-oxide capacitors of the hv class
# (4.4 fF/um^2 against 12.7 lv) make its rows wider: a wider cell.
WIDTH_SITES = {"lv": 110, "hv": 150}
_DRIVER = [("MPI", "rail", "gate", "x"), ("MNI", "ground", "gate", "x"), ("MNT", "ground", "x", "trig"),
           ("MPR", "rail", "x", "en"), ("MPK", "rail", "x", "gate"), ("MNE", "ground", "k", "en"),
           ("MNK", "k", "x", "gate")]
_TRIGGER = [("MP1", "rail", "trig", "rc"), ("MN1", "ground", "trig", "rc"), ("MNR", "ground", "ve", "trig")]
_HOLD = ("MPH", "rail", "ve", "en")
_ENABLE = [("MP3", "rail", "enb", "vm"), ("MN3", "ground", "enb", "vm"), ("MP4", "rail", "en", "enb"),
           ("MN4", "ground", "en", "enb")]
_T2 = [("MN2", "ground", "vm", "ve"), ("MP2", "rail", "vm", "ve"), ("MPT", "rail", "ve", "ground")]
_CAPS = [("MCM", "vm", "vm", "ve"), ("MCT", "ground", "ground", "rc"), ("RT", "rail", "rc", "ground")]
_RG = ("RG", "gate", "ground", "ground")
# MNE has its drain bus under its ring, where MNK's source (k) meets it: k stays in one channel
# (no spine, no track above the driver row), which leaves the hv rows the height RG's track takes.
FLIPPED = {"MNE"}
# The lv rows are the narrower (110 um cell) and the lower: Tp4 (MPH) and RG get a fifth row there.
# The clamp driver's fingers are split in two per class (same W, half height) where the rows are
# too tall for the free region.
DRIVER_SPLIT = {"lv": 2, "hv": 2}
ROWS = {
    "lv": [_DRIVER[:4] + _DRIVER[5:], _DRIVER[4:5] + _TRIGGER + _ENABLE[:2] + _T2[:1], _ENABLE[2:] + _T2[1:],
           _CAPS, [_HOLD, _RG]],
    "hv": [_DRIVER, _TRIGGER + [_HOLD] + _ENABLE + _T2[:1], _T2[1:] + _CAPS[:1], _CAPS[1:] + [_RG]],
}


def devices(s: TsoClampSizing) -> dict[str, Device]:
    vc = model.voltage_class(s.vclass)
    nmos, pmos = vc["devices"]["nmos"], vc["devices"]["pmos"]
    k = DRIVER_SPLIT[s.vclass]
    devs = {
        "MNC": Device.make(nmos, w=s.clamp_wf, l=s.clamp_l, nf=s.clamp_nf, ccols=3),
        "MPI": Device.make(pmos, w=s.inv_p_wf / k, l=s.clamp_l, nf=s.inv_p_nf * k, ccols=2),
        "MNI": Device.make(nmos, w=s.inv_n_wf / k, l=s.clamp_l, nf=s.inv_n_nf * k, ccols=2),
        "MCT": Device.make(nmos, w=s.cap_w, l=s.cap_l, nf=s.cap_nf, ccols=2),
        "MCM": Device.make(pmos, w=s.cm_w, l=s.cm_l, nf=s.cm_nf, ccols=2),
        "MPT": Device.make(pmos, w=s.tp1_w, l=s.tp1_l, nf=1, ccols=2),
        "RT": Device.make("rppd", w=s.r_bar_w, l=s.r_bar_l, nx=1),
    }
    devs["RG"] = devs["RT"]
    for name, (w, nf, lf) in LOGIC.items():
        devs[name] = Device.make(pmos if name.startswith("MP") else nmos, w=round(w / nf, 3),
                                 l=round(lf * s.clamp_l, 3), nf=nf, ccols=2)
    return devs


def build(vclass: str, out_dir: Path | None = None) -> Path:
    """Draw the cell (default folder build/cells/<name>/)."""
    s = size(vclass)
    devs = devices(s)
    return clamp_body.build_cell(f"fidrail_clamp_tso_{vclass}", vclass, WIDTH_SITES[vclass], devs, s.clamp_rows,
                                 lambda b, body, gds: body_trigger(b, body, ROWS[vclass], devs, gds,
                                                                   {"RT": s.r_bars, "RG": s.rg_bars}, {"MNK"},
                                                                   flipped=FLIPPED),
                                 out_dir)

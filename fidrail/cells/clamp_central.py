"""fidrail_clamp_central_lv / _hv: the improved central clamp of the thesis (ch. II.2, Fig. II.19).

    rail --C_F (MCF)-- rc --R_F (RT)-- ground           high-pass detector
    rc -> T2 (MP2, MN2) -> vs -> Tn1 (MN1) shorts R_F   noise immunity (Fig. II.15); vs is slow:
          vs -> T5 (MP5, MN5) -> vsb -> TpR (MPR)       the release timer, see sizing/central_clamp
    rc -> T3 (MP3, MN3) -> n1 -> T4 (MPI, MNI) -> gate -> MNC (clamp)
    n1 --Tk (MNK, gate on the clamp gate)-- ground      keeper;  rail --TpR-- n1  pull-up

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
from fidrail.sizing.central_clamp import CentralClampSizing, size

# Cell width in sites: as the RC clamps (the same clamp rows).
WIDTH_SITES = {"lv": 80, "hv": 100}
# (device, source, drain, gate) for MOS, (RT, first end, last end, ring) for the resistor
_DEV = {"MPI": ("rail", "gate", "n1"), "MNI": ("ground", "gate", "n1"), "MN3": ("ground", "n1", "rc"),
        "MP3": ("rail", "n1", "rc"), "MNK": ("ground", "n1", "gate"), "MPR": ("rail", "n1", "vsb"),
        "MP2": ("rail", "vs", "rc"), "MN2": ("ground", "vs", "rc"), "MN1": ("ground", "rc", "vs"),
        "MCF": ("rail", "rail", "rc"), "MCV": ("ground", "ground", "vs"), "MP5": ("rail", "vsb", "vs"),
        "MN5": ("ground", "vsb", "vs"), "RT": ("rc", "ground", "ground")}
# Rows, bottom-up, per class.  The hv blocks are wider: there T3, Tk and TpR sit in the row between
# T5 and T4, so that n1 and vsb each stay in one channel and need no net spine of their own.
ROWS = {
    "lv": [["MPI", "MNI", "MN3", "MP3", "MNK", "MPR"], ["MP2", "MN1"], ["MCF", "RT"], ["MCV", "MP5", "MN5", "MN2"]],
    "hv": [["MP5", "MN5", "MP2", "MN1"], ["MP3", "MN3", "MNK", "MPR", "MCF", "MN2"], ["MPI", "MNI", "RT", "MCV"]],
}


def devices(s: CentralClampSizing) -> dict[str, Device]:
    vc = model.voltage_class(s.vclass)
    devs = {"MNC": Device.make(vc["devices"]["nmos"], w=s.clamp_wf, l=s.clamp_l, nf=s.clamp_nf, ccols=3),
            "RT": Device.make("rppd", w=s.r_bar_w, l=s.r_bar_l, nx=1)}
    for card, (kind, wf, l, nf) in s.mos.items():
        devs[card] = Device.make(vc["devices"][kind], w=wf, l=l, nf=nf, ccols=2)
    return devs


def build(vclass: str, out_dir: Path | None = None) -> Path:
    """Draw the cell (default folder build/cells/<name>/); every ring ties to its own source."""
    s = size(vclass)
    devs = devices(s)
    return clamp_body.build_cell(f"fidrail_clamp_central_{vclass}", vclass, WIDTH_SITES[vclass], devs, s.clamp_rows,
                                 lambda b, body, gds: body_trigger(
                                     b, body, [[(d, *_DEV[d]) for d in row] for row in ROWS[vclass]], devs, gds,
                                     {"RT": s.r_bars}),
                                 out_dir)

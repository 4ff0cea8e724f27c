"""Are a Fidrail cell's LEF pins where the kit's power pad of its class has its pins?

A Fidrail power cell stands where the kit's power pad of its class would (the frame template's
pad_pin kit_cell: sg13g2_IOPadVdd for lv, sg13g2_IOPadIOVdd for hv), and a flow that connects to
pads reads nothing of a pad but its pins: ORFS's core power ring (the ihp-sg13g2 platform's pdn.tcl,
`add_pdn_ring ... -connect_to_pads`) stops its straps on a pad's pins and ignores the pad's OBS.
Where the cell draws metal of a pin's net on a layer at a height where the kit pad declares a pin
and ours declares none, the ring lays its own strap over that metal and drops a via array onto the
pin below, on top of the cell's own vias (TV2.a / TV2.b markers in the kit's DRC).

For every PORT rectangle of the kit pad (net N, layer L), check_kit_pins asks:
  * "no port": our LEF has a port of N on L at that height (its y span overlaps the kit's);
  * "off its pins": every piece of our drawn metal of net N on L at that place lies under our ports
    of N on L.  The place: the kit rectangle's y span; across the cell, a kit rectangle that
    reaches an edge of the kit pad keeps to that edge of ours (both edges: our whole width), one
    inside keeps the kit's x (the pad-side pin lies at x 5..75 um in every cell, as in the kit's).
The heights are the frame's, the kit's and ours alike (fidrail/frame/sg13g2_io_frame.yaml).
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from fidrail import kit
from fidrail.frame import template
from fidrail.frame.lef_reader import read_lef
from fidrail.kit import FidrailError
from fidrail.verification.lef_check import Nets


def kit_pad_name(vclass: str, frame: template.Frame | None = None) -> str:
    frame = frame or template.load()
    if vclass not in frame.pad_pin:
        raise FidrailError(f"class {vclass!r} unknown: the frame template has {', '.join(sorted(frame.pad_pin))}")
    return frame.pad_pin[vclass]["kit_cell"]


def _x_span(x0: float, x1: float, kit_w: float, w: float) -> tuple[float, float]:
    """The kit rectangle's x span carried into a cell `w` wide (module docstring)."""
    left, right = x0 <= 0.0, x1 >= kit_w
    if left and right:
        return 0.0, w
    if left:
        return 0.0, x1
    if right:
        return w - (kit_w - x0), w
    return x0, x1


def check_kit_pins(lef: Path, gds: Path, top: str, vclass: str, kit_lef: Path | None = None) -> list[str]:
    """One line per kit pin rectangle our LEF does not match (module docstring); [] when every one
    is matched. A LEF or GDS it cannot read, a missing macro of ours or of the kit, or a pin net the
    layout does not name is a FidrailError: never an empty list."""
    kit_name = kit_pad_name(vclass)
    kit_lef = Path(kit_lef) if kit_lef is not None else kit.io_lef()
    ref = read_lef(kit_lef).macros.get(kit_name)
    if ref is None:
        raise FidrailError(f"{kit_lef}: no MACRO {kit_name}, the kit's power pad of class {vclass}")
    if not ref.pins:
        raise FidrailError(f"{kit_lef}: MACRO {kit_name} has no pins to compare with")
    ours = read_lef(lef).macros.get(top)
    if ours is None:
        raise FidrailError(f"{lef}: no MACRO {top}")
    nets = Nets(gds, top)
    circuit = nets.l2n.netlist().circuit_by_name(top)
    if circuit is None:
        raise FidrailError(f"{gds}: no circuit {top} in its extraction")
    kit_w, w = ref.size[0], ours.size[0]
    problems = []
    for net_name in sorted(ref.pins):
        net = circuit.net_by_name(net_name)
        if net is None:
            raise FidrailError(f"{gds}: no net {net_name} in {top} (a pin label of the kit pad's nets)")
        for layer, x0, y0, x1, y1 in ref.pins[net_name]:
            where = f"{kit_name} pin {net_name} {layer} y {y0:.3f}..{y1:.3f}"
            mine = [r for r in ours.pins.get(net_name, []) if r[0] == layer and r[2] < y1 and r[4] > y0]
            if not mine:
                problems.append(f"{where}: no port of {net_name} on {layer} at that height in {top}")
                continue
            bx0, bx1 = _x_span(x0, x1, kit_w, w)
            metal = nets.l2n.shapes_of_net(net, nets.metal[layer], True) & db.Region(nets.box(bx0, y0, bx1, y1))
            pins = db.Region()
            for _, px0, py0, px1, py1 in mine:
                pins.insert(nets.box(px0, py0, px1, py1))
            off = metal - pins
            if not off.is_empty():
                b = off.bbox().to_dtype(nets.dbu)
                problems.append(f"{where}: {off.area() * nets.dbu ** 2:.6g} um2 of {net_name} {layer} metal of {top} "
                                f"off its pins (within x {b.left:.3f}..{b.right:.3f}, y {b.bottom:.3f}..{b.top:.3f})")
    return problems

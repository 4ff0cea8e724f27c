"""The pad-ring frame of a Fidrail cell, drawn from the frame template: the rails on every
layer, the kit's guard bands at both edges (fidrail.layout.bands), the pad-side pin and its TopMetal2 strap, the via stacks that tie each rail's layers
together, and Metal3 islands where a net must reach a layer on which the foreign rail lies.

Where two layers carry different nets at the same height (the core rails of sg13g2_io:
Metal3 has vss below vdd, Metal4 the reverse), a net reaches its other layer through an
island: a hole in the foreign Metal3 rail with a piece of Metal3 of its own inside.  The
foreign rail keeps running edge to edge above and below the hole, so abutment is untouched.
"""
from __future__ import annotations

from dataclasses import dataclass, field

import klayout.db as db

from fidrail.frame.template import Frame
from fidrail.layout import bands, layers, rules
from fidrail.layout.toolkit import DBU, Box, CellBuilder

STRAP_FINGER = 25.0     # widest TopMetal2 strap finger (Slt.c asks slits above 30 um)
STACK_MARGIN = 2.0      # keep via stacks this far from the cell edges (abutting cells own them)


def wide_space() -> float:
    """Spacing to a rail wider than 10 um over > 10 um (Mn.f).  Read when a frame is drawn, never
    at import: every entry point imports this module, and its --help or its one-line error about
    a missing kit must not need the kit."""
    return rules.rule("Mn_f")


def reg(box: Box) -> db.Region:
    return db.Region(box.dbox().to_itype(DBU))


@dataclass
class Island:
    net: str
    box: Box               # Metal3 piece of `net` inside a hole of the foreign Metal3 rail


@dataclass
class PadFrame:
    width: float
    pad_net: str
    vclass: str
    pad_box: Box | None = None
    straps: list[Box] = field(default_factory=list)   # the pad net's TopMetal2 strap fingers
    metal: dict[str, dict[str, db.Region]] = field(default_factory=dict)   # layer -> net -> region

    def m3(self, net: str) -> db.Region:
        return self.metal["Metal3"].get(net, db.Region())


def draw_frame(b: CellBuilder, frame: Frame, width: float, vclass: str, islands: list[Island]) -> PadFrame:
    frame.check_width(width)
    pad = frame.pad_pin[vclass]
    pf = PadFrame(width, pad["net"], vclass)
    nets = sorted({r.net for r in frame.rails})
    for layer in layers.METALS[2:]:
        pf.metal[layer] = {n: db.Region() for n in nets}
    for r in frame.rails:
        if r.span == "full":
            pf.metal[r.layer][r.net] += reg(Box(0, r.y0, width, r.y1))
        else:
            pf.metal[r.layer][r.net] += reg(Box(0, r.y0, r.stub, r.y1))
            pf.metal[r.layer][r.net] += reg(Box(width - r.stub, r.y0, width, r.y1))
    for isl in islands:
        hole = reg(isl.box.grow(wide_space()))
        for net in pf.metal["Metal3"]:
            pf.metal["Metal3"][net] -= hole
        pf.metal["Metal3"][isl.net] += reg(isl.box)

    # Pad-side pin: the kit's power pads carry it on Metal2..TopMetal2 along the bottom edge, at
    # x 5..75 um from the left edge.  Every cell, however wide, keeps it there: the ring's stock
    # bond-pad placement (ORFS ihp-sg13g2 pad.tcl: place_bondpad ... -offset {5.0 -70.0}) then
    # lands the bond pad on it, as on the kit's pads.
    pin_box = Box(pad["x0"], pad["y0"], pad["x1"], pad["y1"])
    pf.pad_box = pin_box
    for layer in pad["layers"]:
        pf.metal.setdefault(layer, {}).setdefault(pad["net"], db.Region())
        pf.metal[layer][pad["net"]] += reg(pin_box)
    # TopMetal2 strap from the pin up over the pad net's TopMetal1 rails, clear of the rail stubs
    # by the TopMetal2 spacing rule.
    stubs = [r for r in frame.rails if r.layer == "TopMetal2"]
    stub_w = max((r.stub for r in stubs), default=0.0)
    tm2_space = rules.rule("TM2_b")
    top = max(r.y1 for r in frame.rails if r.layer == "TopMetal1" and r.net == pad["net"])
    # Slt.c: TopMetal2 wider than 30 um needs slits, so the strap rises as fingers that part
    # above the pin (spaced by the TopMetal2 rule).
    span = width - 2 * (stub_w + tm2_space)
    n = int(span // STRAP_FINGER) + 1
    # A gap between fingers must not straddle an end of the pin (the pin's corner would sit
    # closer than the rule to the finger beside it): take narrower fingers until none does.
    while True:
        fw = (span - (n - 1) * tm2_space) / n
        xs = [stub_w + tm2_space + i * (fw + tm2_space) for i in range(n)]
        gaps = [(x + fw - tm2_space, x + fw + 2 * tm2_space) for x in xs[:-1]]
        if not any(g0 < e < g1 for g0, g1 in gaps for e in (pin_box.x0, pin_box.x1)):
            break
        n += 1
    for fx in xs:
        pf.straps.append(Box(fx, pad["y0"], fx + fw, top))
        pf.metal["TopMetal2"][pad["net"]] += reg(pf.straps[-1])

    for layer, by_net in pf.metal.items():
        for net, region in by_net.items():
            b.polygon(layer, region.merged())

    # The kit's guard bands at both edges, tied to their nets (fidrail.layout.bands).
    bands.draw(b, frame, width, pf.metal["Metal3"])

    # Via stacks wherever a net has metal on two adjacent layers.
    inner = reg(Box(STACK_MARGIN, 0, width - STACK_MARGIN, frame.height))
    for lower, upper in zip(layers.METALS[2:], layers.METALS[3:]):
        via = layers.via_between(lower, upper)
        for net in nets + [pad["net"]]:
            lo = pf.metal[lower].get(net, db.Region())
            hi = pf.metal[upper].get(net, db.Region())
            both = (lo & hi & inner).merged()
            for poly in both.each():
                for trap in db.Region(poly).decompose_convex():
                    bx = Box.of(trap.bbox().to_dtype(DBU))
                    b.via_array(via, bx, lower, upper, draw_metal=False)
    # The pad pin's own stack down to Metal2 (it sits at the edge, inside the pin box).
    b.stack(pin_box, pad["layers"][0], "Metal3")
    return pf


def rail_pins(b: CellBuilder, frame: Frame, pf: PadFrame) -> None:
    """Pin shapes and names on every rail of every layer, on the pad-side pin, and on the strap
    fingers where they lie over the pad net's TopMetal1 rails."""
    # Names go near the left edge: rails are whole there (islands keep STACK_MARGIN clear).
    for r in frame.rails:
        at = (min(1.0, r.stub / 2) if r.span == "edge" else 1.0, (r.y0 + r.y1) / 2)
        if r.span == "full":
            # The pin shape is the rail's own metal: islands of other nets are cut out.
            band = pf.metal[r.layer][r.net] & reg(Box(0, r.y0, pf.width, r.y1))
            b.polygon(layers.pin(r.layer), band.merged())
            b.text(layers.text(r.layer), r.net, *at)
        else:
            b.pin(r.layer, r.net, Box(0, r.y0, r.stub, r.y1), at)
            b.pin(r.layer, r.net, Box(pf.width - r.stub, r.y0, pf.width, r.y1))
    pad = frame.pad_pin[pf.vclass]
    for layer in pad["layers"]:      # the pad-side pin on every layer, as the kit's power pads
        b.pin(layer, pad["net"], pf.pad_box)
    # The kit's power pads declare their TopMetal2 over their own net's TopMetal1 rails as pins
    # (sg13g2_IOPadVdd: vdd at 7.5..72.5 x 141.5..156.5 um, over the core-side vdd rail;
    # sg13g2_IOPadIOVdd: iovdd across the cell over both iovdd rails). A core power ring built with
    # ORFS's `add_pdn_ring -connect_to_pads` stops its TopMetal2 strap on such a pin; where the
    # TopMetal2 is no pin it ignores the LEF's OBS, lays its strap over the fingers and drops its
    # own TopVia2 array onto the TopMetal1 pin below, on top of the cell's (TV2.a / TV2.b).
    for rail in frame.rails:
        if rail.layer != "TopMetal1" or rail.net != pad["net"]:
            continue
        for f in pf.straps:
            y0, y1 = max(f.y0, rail.y0), min(f.y1, rail.y1)
            if y1 > y0:
                b.pin("TopMetal2", pad["net"], Box(f.x0, y0, f.x1, y1))

"""The clamp body every rail-clamp generator shares: the pad frame, the wide clamp NMOS in its
ptap ring with its Metal2 source/drain straps into the rail bands, its gate tab, and three
Metal2 spines a trigger circuit joins.  A generator sizes and draws only its trigger.

    body = clamp_body.draw(b, frame, width, vclass, clamp_device, clamp_gds, rows=n)

draws the frame (rails, pad-side pin, rail pins, prBoundary) and the clamp, and returns a
`ClampBody`.  The clamp is `rows` rows of the multi-finger NMOS `clamp_device` (drawn with
conn_gates), stacked so that adjacent rows share a gate bar and their source/drain columns line
up: one Metal2 strap per column serves every row and lands (Via2) on the Metal3 of its net
wherever it crosses it.  One ptap ring surrounds all rows (rows are limited so that every
finger stays within LU.b of it); the source straps tie its top side.  lv: the rows sit under the
core rails (vss/vdd Metal3 bands and their islands); hv: they straddle the upper iovdd band and
the iovss band above it.  Fields:

  * `free` -- the Box where the trigger may be placed (Activ, Metal1, Metal2 of its own).
    Below `free.y0` no Activ (Pad.d1R: the bond-pad opening of the ring lies below the cell);
    above `free.y1` sits the clamp's tap ring.  Rails and islands are Metal3 and up: the
    trigger uses Metal1 and Metal2 only.
  * Spines (Metal2, `SPINE_W` wide, vertical), each drawn on request as far as the trigger
    needs it; a trigger reaches a spine with a Metal1 track and Via1 (`Wiring.track`):
      - gate at `gate_x`, the leftmost, in the clamp ring's left gap: `gate_spine(y_lo)` runs
        from y_lo up to the clamp's gate tab `gate_tab` (Metal2 on every clamp gate bar).  The
        trigger's output joins the clamp gate with a track at y_lo that crosses the rail spine
        under it on Metal1 (draw the rail spine's top below that track or keep the track above).
      - rail at `rail_x` (left of `free`): the body bridges the pad-side rail pin `pad_pin`
        (Metal2..TopMetal2 at the bottom edge) to it; `rail_spine(y_top)` runs from the pin up
        to y_top.  The rail's only way into the trigger.
      - ground at `gnd_x`, on the right side of the clamp's tap ring (right of `free`):
        `ground_spine(y_lo)` runs from y_lo up to the ring's top and ties the ring (Via1).
        Ground reaches the trigger's sources, tap rings and capacitor there.
    A trigger's own spines (e.g. an RC node) go inside `free`; `free.x0 + SPINE_W / 2` is the
    first spine x.  `require(box, what)` stops with an error when a block leaves `free`.
  * `rail`, `ground`: the nets of the class; `frame`: the drawn PadFrame.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from fidrail import kit
from fidrail.devices.magic_gen import Device
from fidrail.frame.template import Frame
from fidrail.layout import padframe, rules
from fidrail.layout.padframe import Island, PadFrame
from fidrail.layout.toolkit import Box, CellBuilder, PlacedDevice, Wiring
from fidrail.sizing import model

SPINE_W = 0.8
PAD_ACTIV_CLEAR = 9.2   # um: no Activ below this y (Pad.d1R, see draw)
RING_W = 0.8            # clamp tap ring width
GATE_GAP = 1.6          # ring's left gap: gate tab and gate spine
GAP = 0.6               # ring to device on the other sides


@dataclass
class ClampBody:
    frame: PadFrame
    rail: str
    ground: str
    clamp: PlacedDevice
    ring: Box               # outer box of the clamp's tap ring
    gate_tab: Box           # Metal2 on the clamp gate, at the bottom of the ring's left gap
    pad_pin: Box            # pad-side rail pin (Metal2..TopMetal2)
    rail_x: float
    gate_x: float
    gnd_x: float
    free: Box
    wiring: Wiring = field(repr=False)
    rows: list[PlacedDevice] = field(default_factory=list)     # clamp rows, bottom up (clamp = rows[0])

    def require(self, box: Box, what: str) -> None:
        f = self.free
        if box.x0 < f.x0 - 1e-6 or box.y0 < f.y0 - 1e-6 or box.x1 > f.x1 + 1e-6 or box.y1 > f.y1 + 1e-6:
            raise kit.FidrailError(f"{what} {box} leaves the clamp body's free region {f}")

    def rail_spine(self, y_top: float) -> Box:
        return self.wiring.m2(Box(self.rail_x - SPINE_W / 2, self.pad_pin.y0, self.rail_x + SPINE_W / 2, y_top))

    def gate_spine(self, y_lo: float) -> Box:
        return self.wiring.m2(Box(self.gate_x - SPINE_W / 2, y_lo, self.gate_x + SPINE_W / 2, self.gate_tab.y1))

    def ground_spine(self, y_lo: float) -> Box:
        r = self.ring
        self.wiring.b.via_array("Via1", Box(self.gnd_x - SPINE_W / 2, r.y0 + RING_W, self.gnd_x + SPINE_W / 2,
                                            r.y1 - RING_W), "Metal1", "Metal2", draw_metal=False)
        return self.wiring.m2(Box(self.gnd_x - SPINE_W / 2, y_lo, self.gnd_x + SPINE_W / 2, r.y1))


def _band(frame: Frame, layer: str, net: str):
    return max((r for r in frame.rails if r.layer == layer and r.net == net), key=lambda r: r.y0)


def _frame(b: CellBuilder, frame: Frame, width: float, vclass: str):
    """Draw the frame; return (pad frame, (y0, y1) the clamp's ring is centred in or None,
    bottom y of the clamp rows or None, source strap top or None)."""
    vc = model.voltage_class(vclass)
    rail, ground = vc["rail"], vc["ground"]
    if vclass == "lv":
        # Core rails: Metal3 carries ground below rail, Metal4 the reverse.  Rail island in the
        # Metal3 ground band under the Metal4 rail band; ground island in the Metal3 rail band
        # under the Metal4 ground band; each leaves the band's own net a strip.  The clamp rows
        # sit under both bands, so every source and drain strap lands on Metal3 of its net
        # (band or island) within a few um of every row: the straps' resistance stays small.
        m3_gnd, m3_rail = _band(frame, "Metal3", ground), _band(frame, "Metal3", rail)
        m4_rail, m4_gnd = _band(frame, "Metal4", rail), _band(frame, "Metal4", ground)
        x0, x1 = 3.0, width - 3.0
        isl_rail = Box(x0, m3_gnd.y0 + 1.0, x1, min(m4_rail.y1, m3_gnd.y0 + 8.0))
        isl_gnd = Box(x0, max(m4_gnd.y0, m3_rail.y1 - 9.0), x1, m3_rail.y1 - 1.5)
        pf = padframe.draw_frame(b, frame, width, vclass, [Island(rail, isl_rail), Island(ground, isl_gnd)])
        return pf, (m3_gnd.y0, m3_rail.y1), None, None
    # hv: the I/O rails have the same net on every layer.  The clamp straddles the upper rail
    # band (its drains land there) and the ground band above it (its sources).
    pf = padframe.draw_frame(b, frame, width, vclass, [])
    m3_rail = _band(frame, "Metal3", rail)
    m3_gnd_above = min((r for r in frame.rails if r.layer == "Metal3" and r.net == ground and r.y0 > m3_rail.y1),
                       key=lambda r: r.y0)
    return pf, None, m3_rail.y0 + 4.0, m3_gnd_above.y1 - 0.5


def draw(b: CellBuilder, frame: Frame, width: float, vclass: str, clamp: Device, gds: Path,
         rows: int = 1) -> ClampBody:
    """Frame, clamp (`rows` rows of the device `clamp`), straps, gate tabs and the spines'
    positions; see the module docstring."""
    vc = model.voltage_class(vclass)
    rail, ground = vc["rail"], vc["ground"]
    pf, centre_in, clamp_y, s_top = _frame(b, frame, width, vclass)
    w = Wiring(b)

    # Rows share their gate bars: each row sits on the one below so that its lower gate bar lies
    # on that row's upper bar; the source/drain columns line up, one Metal2 strap per column.
    placed = [b.place(clamp, gds, 0, 0) for _ in range(rows)]
    cbb = placed[0].bbox
    bars0 = sorted(placed[0].gate_bars(), key=lambda g: g.y0)
    pitch = bars0[-1].y0 - bars0[0].y0
    stack_h = cbb.h + (rows - 1) * pitch
    # compared on the kit's 1 nm grid: a stack exactly at the limit is within it (a float sum in um
    # would put 38.8 + 1.2 a hair past 40.0)
    if round((stack_h + 2 * GAP) * 1000) > round(2 * rules.rule("LU_b") * 1000):
        raise kit.FidrailError(f"{rows} clamp rows ({stack_h:.1f} um) leave a finger farther than LU.b from the ring")
    inner_w = cbb.w + GATE_GAP + GAP
    cx0 = (width - inner_w) / 2
    if centre_in is not None:
        lo, hi = centre_in
        if stack_h + 2 * (GAP + RING_W) > hi - lo:
            raise kit.FidrailError(f"{rows} clamp rows ({stack_h:.1f} um) do not fit between y {lo} and {hi}")
        cy0 = (lo + hi - stack_h) / 2
    else:
        cy0 = clamp_y
    for k, dev in enumerate(placed):
        dev.move(cx0 + GATE_GAP - cbb.x0, cy0 - cbb.y0 + k * pitch)
    bottom, top = placed[0].bbox, placed[-1].bbox
    cbb = Box(bottom.x0, bottom.y0, top.x1, top.y1)
    inner = Box(cbb.x0 - GATE_GAP, cbb.y0 - GAP, cbb.x1 + GAP, cbb.y1 + GAP)
    ring = b.guard_ring(inner, "ptap", RING_W)
    if ring.y1 > frame.height - RING_W:
        raise kit.FidrailError(f"{rows} clamp rows reach y {ring.y1:.1f}, beyond the cell")
    rail_m3, gnd_m3 = pf.m3(rail), pf.m3(ground)
    columns = zip(*(dev.sd_stripes() for dev in placed))
    for i, stripes in enumerate(columns):
        for st in stripes:
            b.via_array("Via1", st, "Metal1", "Metal2", draw_metal=False)
        y0, y1 = stripes[0].y0, stripes[-1].y1
        if i % 2 == 0:     # sources rise to the ring's top side and tie it to ground
            y1 = max(s_top or ring.y1, ring.y1)
            b.via_array("Via1", Box(stripes[0].x0, ring.y1 - RING_W, stripes[0].x1, ring.y1), "Metal1", "Metal2",
                        draw_metal=False)
        strap = w.m2(Box(stripes[0].x0, y0, stripes[0].x1, y1))
        target = gnd_m3 if i % 2 == 0 else rail_m3
        for poly in (target & padframe.reg(strap)).each():
            bx = Box.of(poly.bbox().to_dtype(0.001))
            if bx.h > 1.5:
                b.via_array("Via2", bx.grow(0, -0.3), "Metal2", "Metal3", draw_metal=False)
    # Gate: every gate bar widened to the left into the ring's gap, a Via1 tab on each, and the
    # gate spine joining the tabs.
    bars = {round(g.y0, 3): g for dev in placed for g in dev.gate_bars()}
    tabs = []
    for _, bar in sorted(bars.items()):
        tab = Box(inner.x0 + 0.25, bar.y0, cbb.x0 - 0.25, bar.y0 + 0.6)
        b.rect("Metal1", Box(tab.x0, bar.y0, bar.x0 + 0.2, bar.y1))
        b.via_array("Via1", tab, "Metal1", "Metal2")
        tabs.append(tab)
    tab = tabs[0]
    w.m2(Box(tab.cx - SPINE_W / 2, tab.y0, tab.cx + SPINE_W / 2, tabs[-1].y1))

    # Spines hug the left edge whatever the cell width; a Metal2 bridge along the pad-side pin
    # joins the rail spine to the pin.
    pad = pf.pad_box
    rail_x = frame.pad_pin[vclass]["x0"] + SPINE_W / 2 + 0.2
    w.m2(Box(rail_x - SPINE_W / 2, pad.y0, pad.x0 + 1.0, pad.y1))
    gnd_x = ring.x1 - RING_W / 2
    # Pad.d1R: Activ keeps 11.2 um from the bond-pad opening, which in the ORFS ring ends about
    # 2.1 um beyond the cell's pad edge; so no Activ below PAD_ACTIV_CLEAR.
    free = Box(rail_x + SPINE_W / 2 + 0.6, PAD_ACTIV_CLEAR, gnd_x - SPINE_W / 2 - 0.3, ring.y0 - 1.0)
    padframe.rail_pins(b, frame, pf)
    b.boundary(Box(0, 0, width, frame.height))
    return ClampBody(pf, rail, ground, placed[0], ring, tab, pad, rail_x, tab.cx, gnd_x, free, w, placed)


def build_cell(name: str, vclass: str, width_sites: int, devs: dict[str, Device], rows: int, trigger,
               out_dir: Path | None = None) -> Path:
    """Every generator's build: Magic draws `devs` (the clamp is devs["MNC"]), the body is drawn in
    the class's frame, `width_sites` sites wide, then `trigger(b, body, gds)` draws the topology's
    own circuit.  Written to `out_dir`/<name>.gds (default build/cells/<name>/)."""
    from fidrail.devices import magic_gen
    from fidrail.frame import template
    frame = template.load()
    gds = magic_gen.build(devs.values())
    b = CellBuilder(name)
    body = draw(b, frame, width_sites * frame.site_width, vclass, devs["MNC"], gds[devs["MNC"]], rows=rows)
    trigger(b, body, gds)
    return b.write((out_dir or kit.BUILD / "cells" / name) / f"{name}.gds")

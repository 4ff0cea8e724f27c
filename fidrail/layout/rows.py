"""Blocks in rows, nets in the channels between them: the placer and router for triggers with
more than a handful of devices.

    rows = Rows(b, wiring, region, spines={"vdd": x_rail, ...})
    rows.add_row([Mos("MP1", dev, gds, "ntap", s="vdd", d="trig", g="rc"), ...])
    ...
    rows.route()

Rows are placed bottom-up inside `region`, blocks left to right with `GAP` between tap rings.
Every block brings its terminals out on Metal2 (toolkit.mos_block, toolkit.rppd_series):
  * a MOS's source bus (under its ring) and its gate (a column left of its ring, down from the
    gate tab) reach the channel BELOW its row, its drain bus the channel ABOVE;
  * a resistor's two ends and its ring (a via on the ring's lower-left corner) reach the channel
    below;
  * a MOS whose source is not its ring's net (`tie=False`, e.g. the upper device of a series
    stack) has its ring joined to its left neighbour's ring by a Metal1 bridge;
  * a flipped MOS (`flip=True`) has its drain bus under the ring and its source bus over it:
    the lower device of a series stack whose middle node the upper device's source meets in
    the channel below, so that node stays in one channel (no net spine, one track).
In a channel every net gets one Metal1 track; each terminal drops one Metal2 stub onto its
net's track (Via1).  All stubs of a channel are x-disjoint, so tracks cross stubs of other nets
on Metal1 only.  A net met in more than one channel gets a Metal2 net spine in the left margin
of the region (before the first block); nets in `spines` (the clamp body's rail, ground and
gate spines, outside the region) are joined there instead: their tracks run out to that x;
nets in `own_spines` get a net spine even when met in one channel (a caller joins or names them).

`body_trigger` draws a whole trigger in a clamp body's free region (fidrail/layout/clamp_body.py)
and joins it to the body's rail, ground and gate spines.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from fidrail import kit
from fidrail.devices.magic_gen import Device
from fidrail.layout import layers, rules
from fidrail.layout.clamp_body import ClampBody
from fidrail.layout.toolkit import Box, CellBuilder, MosBlock, ResistorBlock, Wiring, mos_block, rppd_series

GAP = 2.6            # between tap rings of neighbouring blocks (NWells 1.9 um apart: NW.b1 1.8 um)
STUB_W = 0.6
STUB_SPACE = 0.5
TRACK_PITCH = 0.9    # Metal1 tracks 0.6 wide, 0.3 apart (M1.b 0.18)
CH_MARGIN = 0.6      # channel edge to the nearest track centre
SPINE_PITCH = 1.4


@dataclass
class Mos:
    name: str
    device: Device
    gds: Path
    tap: str                     # ptap (NMOS) | ntap (PMOS, in its own NWell)
    s: str
    d: str
    g: str
    tie: bool = True             # ring tied to the source; False: to the left neighbour's ring
    flip: bool = False           # drain bus below the ring, source bus above


@dataclass
class Res:
    name: str
    device: Device
    gds: Path
    bars: int
    a: str                       # first bar's end
    b: str                       # last bar's end
    ring: str                    # net of the ptap ring


@dataclass
class _Pin:
    net: str
    x0: float                    # span the stub may take (fixed when x1 - x0 == STUB_W)
    x1: float
    y: float                     # where the stub starts
    up: bool


@dataclass
class Rows:
    b: CellBuilder
    w: Wiring
    region: Box
    spines: dict[str, float]
    floor: float | None = None   # the lowest channel may start here, below region (no Activ in it)
    own_spines: tuple[str, ...] = ()
    rows: list[list] = field(default_factory=list)
    placed: dict[str, MosBlock | ResistorBlock] = field(default_factory=dict)
    _pins: list[list[_Pin]] = field(default_factory=list)     # per channel (0 = under row 0)
    net_spines: dict[str, Box] = field(default_factory=dict)   # the left-margin spines, after route
    _x0: float = 0.0

    def add_row(self, blocks: list) -> None:
        self.rows.append(blocks)

    # ---- placement --------------------------------------------------------------------------
    def _nets_per_channel(self) -> list[set[str]]:
        ch = [set() for _ in range(len(self.rows) + 1)]
        for r, row in enumerate(self.rows):
            for blk in row:
                if isinstance(blk, Mos):
                    down, up = (blk.d, blk.s) if blk.flip else (blk.s, blk.d)
                    ch[r] |= {down, blk.g}
                    ch[r + 1].add(up)
                else:
                    ch[r] |= {blk.a, blk.b, blk.ring}
        return ch

    def place(self) -> None:
        ch_nets = self._nets_per_channel()
        multi = sorted({n for c in ch_nets for n in c if n not in self.spines
                        and (sum(n in c2 for c2 in ch_nets) > 1 or n in self.own_spines)})
        self._spine_x = {n: self.region.x0 + STUB_W / 2 + i * SPINE_PITCH for i, n in enumerate(multi)}
        self._x0 = self.region.x0 + len(multi) * SPINE_PITCH + 1.5
        self._pins = [[] for _ in ch_nets]
        y0 = self.region.y0 if self.floor is None else self.floor
        y = max(self.region.y0, y0 + 2 * CH_MARGIN + (len(ch_nets[0]) - 1) * TRACK_PITCH)
        self._ch_lo = [y0]
        for r, row in enumerate(self.rows):
            x = self._x0
            top = y
            for blk in row:
                if isinstance(blk, Mos):
                    # mos_block: source bus 1.6 um under the ring, whose lower-left is (x, y)
                    m = mos_block(self.b, blk.device, blk.gds, x, y + 1.6, tap=blk.tap, tie=blk.tie,
                                  s_down=not blk.flip)
                    if not blk.tie:
                        left = self.placed[row[row.index(blk) - 1].name] if row.index(blk) else None
                        if not isinstance(left, MosBlock) or left.ring.y0 != m.ring.y0:
                            raise kit.FidrailError(f"{blk.name}: an untied ring needs a MOS block on its left")
                        self.b.rect("Metal1", Box(left.ring.x1 - 0.8, m.ring.y0, m.ring.x0 + 0.8, m.ring.y0 + 0.8))
                    self.placed[blk.name] = m
                    col = m.ring.x0 - 1.0
                    self.w.m2(Box(col - STUB_W / 2, m.gate.y0, m.gate.x1, m.gate.y1))
                    self._pins[r].append(_Pin(blk.g, col - STUB_W / 2, col + STUB_W / 2, m.gate.y1, False))
                    lo, hi = (m.d_bus, m.s_bus) if blk.flip else (m.s_bus, m.d_bus)
                    down, up = (blk.d, blk.s) if blk.flip else (blk.s, blk.d)
                    self._pins[r].append(_Pin(down, lo.x0, lo.x1, lo.y0, False))
                    self._pins[r + 1].append(_Pin(up, hi.x0, hi.x1, hi.y1, True))
                    x, top = m.ring.x1 + GAP, max(top, hi.y1)
                else:
                    rb = rppd_series(self.b, blk.device, blk.gds, blk.bars, x, y + 1.6)
                    self.placed[blk.name] = rb
                    c = rb.ring.x0 + 0.4
                    self.w.via(c, rb.ring.y0 + 0.4)
                    self._pins[r].append(_Pin(blk.ring, c - STUB_W / 2, c + STUB_W / 2, rb.ring.y0 + 0.7, False))
                    for net, end in ((blk.a, rb.end_a), (blk.b, rb.end_b)):
                        self._pins[r].append(_Pin(net, end.x0, end.x1, end.y1, False))
                    x, top = rb.ring.x1 + GAP, max(top, rb.ring.y1)
            if x - GAP > self.region.x1:
                raise kit.FidrailError(f"row {r} is {x - GAP - self._x0:.1f} um wide; the region "
                                       f"leaves {self.region.x1 - self._x0:.1f} um")
            self._ch_lo.append(top)
            y = top + 2 * CH_MARGIN + max(0, len(ch_nets[r + 1]) - 1) * TRACK_PITCH
        if y > self.region.y1:
            raise kit.FidrailError(f"rows reach y = {y:.1f} um; the region ends at {self.region.y1:.1f} um")

    # ---- routing ----------------------------------------------------------------------------
    def route(self) -> dict[str, tuple[float, float]]:
        """Draw tracks, stubs and net spines; return each body-spine net's (lowest, highest)
        track y, for the caller to run the body's spine over."""
        reach: dict[str, list[float]] = {}
        for c, pins in enumerate(self._pins):
            nets = sorted({p.net for p in pins})
            track_y = {n: self._ch_lo[c] + CH_MARGIN + i * TRACK_PITCH for i, n in enumerate(nets)}
            xs: dict[str, list[float]] = {n: [] for n in nets}
            taken: list[tuple[float, float]] = []
            for p in sorted(pins, key=lambda p: p.x1 - p.x0):
                x = self._stub_x(p, taken)
                ty = track_y[p.net]
                self.w.m2(Box(x - STUB_W / 2, min(p.y, ty), x + STUB_W / 2, max(p.y, ty)))
                self.w.via(x, ty)
                xs[p.net].append(x)
            for n in nets:
                ends = xs[n] + ([self._spine_at(n)] if self._spine_at(n) is not None else [])
                lo, hi = min(ends), max(ends)
                self.b.rect("Metal1", Box(lo - 0.3, track_y[n] - 0.3, hi + 0.3, track_y[n] + 0.3))
                if n in self.spines:
                    self.w.via(self.spines[n], track_y[n])
                if self._spine_at(n) is not None:
                    reach.setdefault(n, []).append(track_y[n])
        for n, x in self._spine_x.items():
            ys = reach[n]
            sp = Box(x - STUB_W / 2, min(ys) - 0.3, x + STUB_W / 2, max(ys) + 0.3)
            self.net_spines[n] = sp
            self.w.m2(sp)
            for y in ys:
                self.w.via(x, y)
        return {n: (min(ys), max(ys)) for n, ys in reach.items() if n in self.spines}

    def top(self) -> float:
        """The highest y the rows and their channels use."""
        return self._ch_lo[-1] + 2 * CH_MARGIN + max(0, len({p.net for p in self._pins[-1]}) - 1) * TRACK_PITCH

    def _spine_at(self, net: str) -> float | None:
        return self.spines.get(net, self._spine_x.get(net))

    @staticmethod
    def _stub_x(p: _Pin, taken: list[tuple[float, float]]) -> float:
        # a pin narrower than a stub (the end of a 0.5 um rppd bar) takes one centred on it
        x = min(p.x0 + STUB_W / 2, (p.x0 + p.x1) / 2)
        x1 = max(p.x1, x + STUB_W / 2)
        while x + STUB_W / 2 <= x1 + 1e-6:
            lo, hi = x - STUB_W / 2 - STUB_SPACE, x + STUB_W / 2 + STUB_SPACE
            clash = [t for t in taken if t[0] < hi and t[1] > lo]
            if not clash:
                taken.append((x - STUB_W / 2, x + STUB_W / 2))
                return x
            x = max(t[1] for t in clash) + STUB_SPACE + STUB_W / 2
        raise kit.FidrailError(f"no room for a stub of net {p.net} in [{p.x0:.2f}, {p.x1:.2f}]")


def body_trigger(b: CellBuilder, body: ClampBody, rows: list[list[tuple[str, str, str, str]]],
                 devs: dict[str, Device], gds: dict[Device, Path], bars: dict[str, int],
                 untied: frozenset[str] | set[str] = frozenset(),
                 flipped: frozenset[str] | set[str] = frozenset()) -> Rows:
    """Draw a trigger given as rows (bottom-up) of (device, source, drain, gate) for a MOS and
    (resistor, first end, last end, ring) for an rppd series of `bars[resistor]` bars; "rail" and
    "ground" stand for the body's nets.  A PMOS sits in an ntap ring, any other MOS in a ptap
    ring, tied to its source except the devices in `untied` (bridged to the left neighbour's
    ring); the devices in `flipped` have their drain bus under the ring (Mos.flip).  The
    clamp-gate net is `gate`, the detection node `rc`."""
    net = {"rail": body.rail, "ground": body.ground}
    # the lowest channel's tracks (Metal1, no Activ) may run under free.y0, over the pad pin
    placer = Rows(b, body.wiring, body.free, spines={body.rail: body.rail_x, body.ground: body.gnd_x},
                  floor=body.pad_pin.y1 + 0.4, own_spines=("gate", "rc"))
    for row in rows:
        blocks = []
        for dev, *terms in row:
            n = [net.get(t, t) for t in terms]
            if devs[dev].kind == "rppd":
                blocks.append(Res(dev, devs[dev], gds[devs[dev]], bars[dev], a=n[0], b=n[1], ring=n[2]))
            else:
                blocks.append(Mos(dev, devs[dev], gds[devs[dev]], "ntap" if "pmos" in devs[dev].kind else "ptap",
                                  s=n[0], d=n[1], g=n[2], tie=dev not in untied, flip=dev in flipped))
        placer.add_row(blocks)
    placer.place()
    reach = placer.route()
    body.rail_spine(reach[body.rail][1] + 0.3)
    body.ground_spine(reach[body.ground][0] - 0.3)
    # The clamp is centred in the cell, so its gate spine (in the clamp ring's left gap) may lie
    # over the rows: the gate leaves the rows on their own spine and joins the body's gate spine
    # on a track above them.
    y = placer.top() + 0.6
    if round((y + 0.3 + rules.rule("M1_b")) * 1000) > round(body.ring.y0 * 1000):      # on the 1 nm grid
        raise kit.FidrailError(f"the gate track at y {y:.2f} comes closer than M1.b to the clamp's ring "
                               f"(y {body.ring.y0:.2f})")
    sp = placer.net_spines["gate"]
    w = body.wiring
    w.m2(Box(sp.x0, sp.y1, sp.x1, y + 0.3))
    w.track(y, body.gate_x, sp.cx)
    body.gate_spine(y - 0.3)
    # Name the two nets the benches probe, so that an extracted netlist keeps them (the kit LVS
    # reads Metal2 text as net names; the CDL uses the same names).
    for name in ("gate", "rc"):
        sp = placer.net_spines[name]
        b.text(layers.text("Metal2"), name, sp.cx, sp.cy)
    return placer

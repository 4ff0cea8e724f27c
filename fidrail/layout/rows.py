"""Rows of blocks joined through channels: how a trigger with many small devices is wired.

The blocks (MOS blocks of `toolkit.mos_block`, rppd blocks of `toolkit.rppd_series`) sit in
rows, bottom up.  Between two rows runs a channel of horizontal Metal1 tracks, one per net the
rows around it need.  Every terminal reaches its track by a vertical Metal2 stub: a MOS block's
sources (bus under its ring) and gate (carried out of the ring's left gap) go down into the
channel below, its drains (bus above the ring) up into the channel above; a resistor's ends and
its ring tie go down.  Each track runs to its net's vertical Metal2 spine, left of the rows (or,
for ground, the clamp body's spine on the right): spines join the channels.

Nothing crosses on the same layer: tracks are Metal1 inside the channel (no ring is there),
stubs are Metal2 at distinct x in each channel, spines are Metal2 outside the rows.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from fidrail import kit
from fidrail.devices.magic_gen import Device
from fidrail.layout.toolkit import Box, CellBuilder, Wiring, mos_block, rppd_series

STUB_W = 0.6
PITCH = 0.9          # track pitch in a channel (Metal1 track and Via1 pads 0.6, space 0.3)
STUB_SEP = 1.1       # min distance of two stub centres in one channel
BLOCK_GAP = 2.6      # between the rings of two blocks in a row (a gate stub runs there)
GATE_OUT = 0.8       # gate stub centre left of its ring
SPINE_PITCH = 1.4


@dataclass(frozen=True)
class Mos:
    """A MOS block to place: its device, tap kind and nets (gate, drain, source)."""
    name: str
    device: Device
    tap: str
    gate: str
    drain: str
    source: str
    tie: bool = True


@dataclass(frozen=True)
class Res:
    """An rppd block: `bars` bars in series from net a to net b, its ring tied to `ring`."""
    name: str
    device: Device
    bars: int
    a: str
    b: str
    ring: str


@dataclass
class _Pin:
    net: str
    y: float                     # where the stub starts (on the terminal)
    up: bool                     # into the channel above
    x: float | None = None       # fixed stub x (else chosen inside [lo, hi])
    lo: float = 0.0
    hi: float = 0.0


@dataclass
class Placed:
    rings: dict[str, Box] = field(default_factory=dict)
    blocks: dict[str, object] = field(default_factory=dict)
    tracks: dict[tuple[int, str], float] = field(default_factory=dict)   # (channel, net) -> y
    spans: dict[str, tuple[float, float]] = field(default_factory=dict)  # net -> (y lo, y hi) of its tracks


def _size(block, gds: dict[Device, Path]) -> tuple[float, float]:
    """(width, height) of a block: drawn once in a scratch cell."""
    b = CellBuilder("scratch")
    if isinstance(block, Mos):
        m = mos_block(b, block.device, gds[block.device], 0, 0, tap=block.tap)
        return m.ring.w, m.d_bus.y1 - m.s_bus.y0
    r = rppd_series(b, block.device, gds[block.device], block.bars, 0, 0)
    return r.ring.w, r.ring.h


def _nets_down(block) -> list[str]:
    return [block.source, block.gate] if isinstance(block, Mos) else [block.a, block.b, block.ring]


def _nets_up(block) -> list[str]:
    return [block.drain] if isinstance(block, Mos) else []


def place_and_route(b: CellBuilder, rows: list[list], gds: dict[Device, Path], x0: float, y0: float,
                    x1: float, y_top: float, spine_x: dict[str, float], channel0_y: float,
                    floor: tuple[str, float] | None = None,
                    skip_via: tuple[int, str] | None = None) -> Placed:
    """Place `rows` (bottom up) from x0, the first row's blocks with their lowest Activ at y0 or
    above; route every terminal to its net's track and every track to spine_x[net].  Channel 0
    (under the first row) starts at channel0_y; `floor` = (net, y): that net's Metal2 lies under
    channel 0 up to y (the pad-side pin), so its stubs there drop onto it without a track.  `skip_via` = (channel, net) leaves out the Via1
    where that track meets its spine (a damaged copy for the LVS tests)."""
    w = Wiring(b)
    sizes = [[_size(blk, gds) for blk in row] for row in rows]
    # nets per channel: channel k lies under row k (k = len(rows): above the last row)
    chan_nets: list[list[str]] = []
    for k in range(len(rows) + 1):
        nets: list[str] = []
        for blk in (rows[k] if k < len(rows) else []):
            nets += _nets_down(blk)
        for blk in (rows[k - 1] if k > 0 else []):
            nets += _nets_up(blk)
        if k == 0 and floor is not None:
            nets = [n for n in nets if n != floor[0]]
        chan_nets.append(list(dict.fromkeys(nets)))
    out = Placed()
    for i, net in enumerate(chan_nets[0]):
        out.tracks[(0, net)] = channel0_y + PITCH * i
    # row origin = its source bus; Activ (the ring) starts 1.6 above it
    y = max(y0 - 1.6, channel0_y + PITCH * max(len(chan_nets[0]) - 1, 0) + 1.0)
    pins: list[list[_Pin]] = [[] for _ in chan_nets]
    for k, row in enumerate(rows):
        x = x0
        top = y
        for blk, (bw, bh) in zip(row, sizes[k]):
            if x + bw > x1 + 1e-6:
                raise kit.FidrailError(f"row {k}: block {blk.name} ends at x {x + bw:.1f} > {x1:.1f}")
            if isinstance(blk, Mos):
                m = mos_block(b, blk.device, gds[blk.device], x, y, tap=blk.tap, tie=blk.tie)
                out.blocks[blk.name], out.rings[blk.name] = m, m.ring
                gx = m.ring.x0 - GATE_OUT
                # gate: the tab's Metal2 carried left over the ring, then down
                w.m2(Box(gx - STUB_W / 2, m.gate.y0, m.gate.x1, m.gate.y1))
                pins[k].append(_Pin(blk.gate, m.gate.y1, False, x=gx))
                pins[k].append(_Pin(blk.source, m.s_bus.y1, False, lo=m.s_bus.x0, hi=m.s_bus.x1))
                pins[k + 1].append(_Pin(blk.drain, m.d_bus.y0, True, lo=m.d_bus.x0, hi=m.d_bus.x1))
                top = max(top, m.d_bus.y1)
            else:
                r = rppd_series(b, blk.device, gds[blk.device], blk.bars, x, y + 1.6)
                out.blocks[blk.name], out.rings[blk.name] = r, r.ring
                pins[k].append(_Pin(blk.a, r.end_a.y1, False, x=r.end_a.cx))
                pins[k].append(_Pin(blk.b, r.end_b.y1, False, x=r.end_b.cx))
                tie_x = r.ring.x1 - 0.4
                w.via(tie_x, r.ring.y0 + 0.4)
                pins[k].append(_Pin(blk.ring, r.ring.y0 + 0.7, False, x=tie_x))
                top = max(top, r.ring.y1)
            x += bw + BLOCK_GAP
        # the channel above this row, then the next row's origin (its source bus) above it
        base = top + 0.7
        for i, net in enumerate(chan_nets[k + 1]):
            out.tracks[(k + 1, net)] = base + PITCH * i
        y = base + PITCH * max(len(chan_nets[k + 1]) - 1, 0) + 1.0
    last = max(out.tracks.values())
    if last + 0.6 > y_top:
        raise kit.FidrailError(f"rows and channels reach y {last + 0.6:.1f} > {y_top:.1f}")

    for k, plist in enumerate(pins):
        used: list[float] = []
        fixed = [p for p in plist if p.x is not None]
        free = [p for p in plist if p.x is None]
        for p in fixed:
            if any(abs(p.x - u) < STUB_SEP for u in used):
                raise kit.FidrailError(f"channel {k}: stubs at x {p.x:.2f} collide")
            used.append(p.x)
        for p in free:
            cand = p.lo + STUB_W / 2 + 0.1
            while any(abs(cand - u) < STUB_SEP for u in used):
                cand += 0.1
            if cand > p.hi - STUB_W / 2 - 0.1 + 1e-6:
                raise kit.FidrailError(f"channel {k}: no room for a stub of {p.net} in [{p.lo:.1f}, {p.hi:.1f}]")
            p.x = round(cand, 3)
            used.append(p.x)
        by_net: dict[str, list[float]] = {}
        for p in plist:
            if k == 0 and floor is not None and p.net == floor[0]:
                w.m2(Box(p.x - STUB_W / 2, floor[1] - 0.5, p.x + STUB_W / 2, p.y))
                continue
            ty = out.tracks[(k, p.net)]
            lo, hi = (p.y, ty + 0.3) if p.up else (ty - 0.3, p.y)
            w.m2(Box(p.x - STUB_W / 2, lo, p.x + STUB_W / 2, hi))
            w.via(p.x, ty)
            by_net.setdefault(p.net, []).append(p.x)
        for net, xs in by_net.items():
            ty = out.tracks[(k, net)]
            sx = spine_x[net]
            lo, hi = min(xs + [sx]), max(xs + [sx])
            b.rect("Metal1", Box(lo - 0.3, ty - 0.3, hi + 0.3, ty + 0.3))
            if (k, net) != skip_via:
                w.via(sx, ty)
            ylo, yhi = out.spans.get(net, (ty, ty))
            out.spans[net] = (min(ylo, ty), max(yhi, ty))
    return out

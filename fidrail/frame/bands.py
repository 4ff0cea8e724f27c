"""The guard bands of the kit's pad ring, measured from the kit's IO GDS (sg13g2_io.gds).

The kit's pads, fillers and corners carry substrate and well guard bands across both cell edges at
fixed heights: n-tap lines (Activ and Metal1 in NWell) and p-tap lines (Activ and Metal1 in pSD).
A cell of the ring that stops them leaves the bands of a filler between two such cells floating, so
every Fidrail cell carries them at the same heights and ties them to the same nets.

What is measured, on both power pads (sg13g2_IOPadVdd, sg13g2_IOPadIOVdd) at both edges, which
must agree to the nanometre:
  * the y-spans where Activ, Metal1, NWell and pSD cross the edge line (a band is one Activ span;
    NWell around it makes it an n-tap, pSD a p-tap);
  * how far NWell and pSD reach beyond the cell edge (the kit draws them past its boundary, so
    that a cell alone still encloses the tap Activ that ends at its edge);
  * where the kit's filler (sg13g2_Filler2000) starts each band's Activ, measured from its edge
    (`inset`: 0 for the n-tap lines; the p-tap lines start short of the edge, see _filler_inset);
  * each band's net: the supply net that a connectivity extraction of each power pad (conductors
    from NWell and tap Activ through TopMetal2, the pads' own labels) gives the band; where a pad
    leaves a band unnamed or on a net that is no supply (sg13g2_IOPadIOVdd ties the lowest n-tap
    line to its pad node, sg13g2_IOPadVdd to nothing), the label the kit's sg13g2_Filler2000
    puts on the band's Metal1.  The two sources must never name two different supplies.

The kit's Substrate marker (40/0) over its p-tap lines is recorded (`marker`): labelled sub!, it is
what makes the kit's LVS extract a p-tap line as a ptap1 resistor between the line's net and the
substrate, rather than a short that would join iovss and vss through the substrate.
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from fidrail.kit import FidrailError
from fidrail.layout import layers

SUPPLIES = ("iovdd", "iovss", "vdd", "vss")
PADS = ("sg13g2_IOPadVdd", "sg13g2_IOPadIOVdd")
FILLER = "sg13g2_Filler2000"
BAND_LAYERS = ("Activ", "Metal1", "NWell", "pSD")
MARKER = "Substrate"
# conductors from the wells up, in the order the extraction connects them
STACK = ("Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5",
         "TopVia1", "TopMetal1", "TopVia2", "TopMetal2")


def tap_regions(nwell, activ, psd, poly) -> dict:
    """The tap Activ of the bands (klayout.db Regions or LayoutToNetlist layers alike): an n-tap is
    Activ in NWell outside pSD and GatPoly, a p-tap Activ in pSD outside NWell and GatPoly."""
    return {"ntap": (activ & nwell) - psd - poly, "ptap": (activ & psd) - nwell - poly}


def connect_conductors(l2n: db.LayoutToNetlist, layer) -> tuple[dict, dict]:
    """Set up `l2n` for the bands' nets: the taps registered, each conductor connected to itself,
    NWell - n-tap - Cont, p-tap - Cont and Cont - Metal1 - ... - TopMetal2 (STACK).  `layer(name)`
    makes the l2n layer of a drawn layer.  Returns (taps by kind, STACK's layers by name)."""
    nwell, activ, psd, poly = (layer(n) for n in ("NWell", "Activ", "pSD", "GatPoly"))
    taps = tap_regions(nwell, activ, psd, poly)
    for kind, r in taps.items():
        l2n.register(r, kind)
    stack = {n: layer(n) for n in STACK}
    for r in [nwell, *taps.values(), *stack.values()]:
        l2n.connect(r)
    for a, b in zip(STACK, STACK[1:]):
        l2n.connect(stack[a], stack[b])
    l2n.connect(nwell, taps["ntap"])
    for r in taps.values():
        l2n.connect(r, stack["Cont"])
    return taps, stack


def _r(v: float) -> float:
    return round(v, 4)


def _crossing(ly: db.Layout, cell: db.Cell, layer: str, x_um: float) -> list[tuple[float, float]]:
    """y-spans (um) where `layer` crosses the vertical line x (shapes on both sides of it)."""
    li = ly.find_layer(*layers.DRAWING[layer])
    if li is None:
        return []
    x = round(x_um / ly.dbu)
    reg = db.Region(cell.begin_shapes_rec(li)).merged() & db.Region(db.Box(x - 1, -10 ** 9, x + 1, 10 ** 9))
    return sorted((_r(p.bbox().bottom * ly.dbu), _r(p.bbox().top * ly.dbu)) for p in reg.merged().each())


def _overhang(ly: db.Layout, cell: db.Cell, layer: str, width_um: float) -> float:
    """How far `layer` reaches beyond the cell's left and right edges (the same on both, else an error)."""
    li = ly.find_layer(*layers.DRAWING[layer])
    bb = cell.dbbox_per_layer(li) if li is not None else db.DBox()
    if bb.empty():
        return 0.0
    left, right = _r(max(0.0, -bb.left)), _r(max(0.0, bb.right - width_um))
    if left != right:
        raise FidrailError(f"kit {cell.name}: {layer} reaches {left} um beyond its left edge, {right} um beyond its right")
    return left


class _Extraction:
    """A flat connectivity extraction of one kit cell: NWell - n-tap Activ - Cont, p-tap Activ -
    Cont, Cont - Metal1 - ... - TopMetal2, labelled by the cell's metal label texts (datatype 25)."""

    def __init__(self, ly: db.Layout, cell_name: str):
        work = db.Layout()
        work.dbu = ly.dbu
        top = work.create_cell(cell_name)
        top.copy_tree(ly.cell(cell_name))
        top.flatten(True)
        self.l2n = l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(work, top, []))

        def layer(name: str):
            return l2n.make_layer(work.layer(*layers.DRAWING[name]), name)
        taps, stack = connect_conductors(l2n, layer)
        self.ntap, self.ptap = taps["ntap"], taps["ptap"]
        for metal in layers.METALS:
            text = l2n.make_text_layer(work.layer(*layers.text(metal)), f"{metal}.text")
            l2n.connect(stack[metal], text)
        l2n.extract_netlist()
        self.circuit = next(l2n.netlist().each_circuit_top_down())

    def net_at(self, tap: str, x: float, y: float) -> set[str]:
        """The names of the net of the tap Activ at (x, y) (um); empty if unnamed."""
        region = self.ntap if tap == "ntap" else self.ptap
        probe = db.Region(db.DBox(x - 0.002, y - 0.002, x + 0.002, y + 0.002).to_itype(0.001))
        for net in self.circuit.each_net():
            shapes = self.l2n.shapes_of_net(net, region, True)
            if not shapes.is_empty() and not shapes.interacting(probe).is_empty():
                name = net.expanded_name()
                return set() if name.startswith("$") else set(name.split(","))
        raise FidrailError(f"no {tap} at x {x}, y {y} in the extraction of {self.circuit.name}")


def _filler_label(ly: db.Layout, metal1_span: tuple[float, float]) -> set[str]:
    cell = ly.cell(FILLER)
    li = ly.find_layer(*layers.text("Metal1"))
    names = set()
    if cell is not None and li is not None:
        it = cell.begin_shapes_rec(li)
        while not it.at_end():
            if it.shape().is_text():
                y = it.shape().text.transformed(it.trans()).y * ly.dbu
                if metal1_span[0] <= y <= metal1_span[1]:
                    names.add(it.shape().text_string)
            it.next()
    return names


def _filler_inset(ly: db.Layout, span: tuple[float, float]) -> float:
    """How far in from its left edge the kit's filler starts the band's Activ: the fillers start
    their p-tap Activ (and its Substrate marker) short of the edge, so that two cells' ptap1
    resistors never merge across a seam; their n-tap Activ reaches the edge."""
    cell = ly.cell(FILLER)
    li = ly.find_layer(*layers.DRAWING["Activ"])
    if cell is None or li is None:
        raise FidrailError(f"kit GDS has no {FILLER} with Activ")
    y0, y1 = (round(v / ly.dbu) for v in span)
    reg = db.Region(cell.begin_shapes_rec(li)).merged() & db.Region(db.Box(-10 ** 6, y0, round(1.0 / ly.dbu), y1))
    if reg.is_empty():
        raise FidrailError(f"kit {FILLER}: no Activ within 1 um of its left edge at y {span[0]}..{span[1]}")
    return _r(max(0.0, reg.bbox().left * ly.dbu))


def measure(gds: Path, width: float) -> list[dict]:
    """The bands of the kit's power pads (`width` um wide, from the LEF), bottom up."""
    ly = db.Layout()
    try:
        ly.read(str(gds))
    except RuntimeError as exc:
        raise FidrailError(f"cannot read the kit GDS {gds}: {str(exc).splitlines()[0]}") from None
    profiles = {}
    for name in PADS:
        cell = ly.cell(name)
        if cell is None:
            raise FidrailError(f"kit GDS {gds} has no cell {name}")
        for x in (0.0, width):
            prof = {lay: _crossing(ly, cell, lay, x) for lay in BAND_LAYERS + (MARKER,)}
            prof["overhang"] = {lay: _overhang(ly, cell, lay, width) for lay in ("NWell", "pSD")}
            profiles[(name, x)] = prof
    first = profiles[(PADS[0], 0.0)]
    for where, prof in profiles.items():
        if prof != first:
            raise FidrailError(f"kit {where[0]} at x {where[1]}: its edge bands differ from {PADS[0]}'s left edge")

    extractions = {name: _Extraction(ly, name) for name in PADS}
    bands = []
    for a0, a1 in first["Activ"]:
        within = {lay: [s for s in first[lay] if s[0] <= a1 and a0 <= s[1]] for lay in BAND_LAYERS + (MARKER,)}
        nw, ps, m1 = within["NWell"], within["pSD"], within["Metal1"]
        if len(m1) != 1 or len(nw) + len(ps) != 1:
            raise FidrailError(f"kit band at Activ y {a0}..{a1}: not one Metal1 span in one NWell or pSD span "
                               f"({within})")
        tap = "ntap" if nw else "ptap"
        well = (nw or ps)[0]
        y = (a0 + a1) / 2
        names: set[str] = set()
        for name, ex in extractions.items():
            names |= ex.net_at(tap, 0.01, y) & set(SUPPLIES)
        if not names:
            names = _filler_label(ly, m1[0]) & set(SUPPLIES)
        if len(names) != 1:
            raise FidrailError(f"kit band at Activ y {a0}..{a1}: supply {sorted(names) or 'none'}, not one")
        band = {"net": names.pop(), "tap": tap,
                "spans": {"Activ": [a0, a1], "Metal1": list(m1[0]), "NWell" if nw else "pSD": list(well)},
                "overhang": {"NWell" if nw else "pSD": first["overhang"]["NWell" if nw else "pSD"]},
                "inset": _filler_inset(ly, (a0, a1))}
        if within[MARKER]:
            band["marker"] = {MARKER: list(within[MARKER][0])}
        bands.append(band)
    if not bands:
        raise FidrailError(f"kit GDS {gds}: no guard band crosses the edges of {PADS[0]}")
    return bands

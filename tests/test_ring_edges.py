"""The pad ring's judgements at their edges, on parsed inputs (no OpenROAD, no kit LVS here:
tests/test_padring.py runs them): the ring's nets (padring.net_problems), one net wrong while the
others are right; the ring's DRC markers against the kit pads' worst value, 1 nm either way; a
garbled DEF is an error; the floating guard-band nets (ring_nets.measure) on a hand-made piece of
ring, a kit filler between two cells drawn here that carry and tie the bands or not, one band at
a time, and garbled inputs an error; the bond-pad line of padring.tcl is README's.
"""
from __future__ import annotations

import dataclasses
import re
from pathlib import Path

import pytest

from fidrail.cells import registry
from fidrail.kit import FidrailError
from fidrail.sizing.model import voltage_class
from fidrail.verification import block_orfs, padring

# ---------------------------------------------------------------- the pad ring's judgements

def _ring_lvs(**change) -> padring.PadringLvs:
    """A PadringLvs as the kit LVS of a right ring gives it: every bond-pad net a top pin once, every
    Fidrail cell once with its class's rail and ground on the ring nets of their names."""
    ours = []
    for cell in padring.OURS:
        klass = voltage_class(registry.cell(cell).vclass)
        ours.append((cell, {p: padring.RAIL_PINS[p] for p in (klass["rail"], klass["ground"])}))
    lvs = padring.PadringLvs(match=True, seconds=0.0, log=Path("lvs.log"), summary="", circuits={},
                             ours_nets=ours, top_pins=sorted({p.bond_net for p in padring.PADS}))
    return dataclasses.replace(lvs, **change)


@pytest.mark.boundary
def test_ring_nets_right_pass():
    assert padring.net_problems(_ring_lvs()) == []


@pytest.mark.boundary
def test_ring_one_net_wrong_fails_alone():
    """One pin of one Fidrail cell on another ring net, all others right: that cell, pin and net."""
    lvs = _ring_lvs()
    cell, pins = lvs.ours_nets[0]
    pin = next(iter(sorted(pins)))
    wrong = next(n for n in padring.RAIL_PINS.values() if n != pins[pin])
    lvs.ours_nets[0] = (cell, {**pins, pin: wrong})
    assert padring.net_problems(lvs) == [f"{cell}: pin {pin} is on net {wrong}, not {padring.RAIL_PINS[pin]}"]


@pytest.mark.boundary
def test_ring_top_nets_short_and_lost():
    """Two bond-pad labels merged by a short, one label lost: each net named."""
    want = sorted({p.bond_net for p in padring.PADS})
    shorted = sorted([n for n in want if n not in ("VDD", "VSS")] + ["VDD,VSS"])
    assert padring.net_problems(_ring_lvs(top_pins=shorted)) == [
        "top: no pin on the bond-pad net VDD", "top: no pin on the bond-pad net VSS",
        "top: pin VDD,VSS is not a bond-pad net of the ring"]
    lost = [n for n in want if n != "in_pad"]
    assert padring.net_problems(_ring_lvs(top_pins=lost)) == ["top: no pin on the bond-pad net in_pad"]


@pytest.mark.boundary
def test_ring_nets_of_an_empty_extraction_fail():
    """An extraction that found no top circuit (no pins, no cells) is a failure on every count."""
    problems = padring.net_problems(_ring_lvs(top_pins=[], ours_nets=[]))
    assert len(problems) == len({p.bond_net for p in padring.PADS}) + len(padring.OURS)
    lvs = _ring_lvs()
    cell, pins = lvs.ours_nets[-1]
    klass = voltage_class(registry.cell(cell).vclass)
    lvs.ours_nets[-1] = (cell, {p: n for p, n in pins.items() if p != klass["ground"]})
    assert padring.net_problems(lvs) == [f"{cell}: its {klass['ground']} pin is on no net of the ring"]


def _finding(rule, owners, severity, space):
    return padring.Finding(rule, frozenset(owners), severity, (0, 0, 1, 1), space)


KIT_PAD = "sg13g2_IOPadIn"


@pytest.mark.boundary
@pytest.mark.parametrize("space, ours, ok", [(True, 1.000, True), (True, 0.999, False), (True, 1.001, True),
                                             (False, 2.000, True), (False, 2.001, False), (False, 1.999, True)],
                         ids=["space_equal", "space_1nm_less", "space_1nm_more",
                              "depth_equal", "depth_1nm_more", "depth_1nm_less"])
def test_ring_drc_against_the_kit_pads_at_the_edge(space, ours, ok):
    """A marker of a Fidrail cell on a rule the kit's pads also break passes up to the kit pads'
    worst value; 1 nm worse (a smaller space, a deeper marker) fails, naming rule and cell."""
    cell = padring.OURS[0]
    kit_value = 1.000 if space else 2.000
    findings = [_finding("Pad.fR", {KIT_PAD}, kit_value, space), _finding("Pad.fR", {cell}, ours, space)]
    problems = padring.drc_problems_of_ours(findings)
    if ok:
        assert problems == []
    else:
        assert len(problems) == 1 and problems[0].startswith("Pad.fR") and cell in problems[0] \
            and "worse than the kit's pads'" in problems[0], problems


@pytest.mark.boundary
def test_ring_drc_rule_the_kit_pads_do_not_break():
    cell = padring.OURS[1]
    findings = [_finding("Pad.fR", {KIT_PAD}, 1.0, True), _finding("Pad.fR", {cell}, 1.0, True),
                _finding("M1.b", {cell}, 0.5, True)]
    problems = padring.drc_problems_of_ours(findings)
    assert len(problems) == 1 and problems[0].startswith("M1.b") and cell in problems[0] \
        and "do not break it" in problems[0], problems


DEF_OK = """VERSION 5.8 ;
DESIGN fidrail_padring ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 1000000 1000000 ) ;
COMPONENTS 2 ;
    - u_in sg13g2_IOPadIn + FIXED ( 320000 820000 ) N ;
    - IO_BOND_u_in bondpad_70x70 + SOURCE DIST + FIXED ( 325000 1000000 ) S ;
END COMPONENTS
END DESIGN
"""


@pytest.mark.boundary
@pytest.mark.parametrize("garble", ["none", "placement_lost", "component_lost", "no_diearea", "missing"])
def test_ring_def_garbled_is_an_error(tmp_path, garble):
    """The placed DEF the ring's GDS is drawn from: read whole, or an error (a component line cut
    off its placement, a component lost against the stated count, no die area, no file)."""
    path = tmp_path / "ring.def"
    text = {"none": DEF_OK,
            "placement_lost": DEF_OK.replace("+ FIXED ( 320000 820000 ) N ", ""),
            "component_lost": DEF_OK.replace("    - u_in sg13g2_IOPadIn + FIXED ( 320000 820000 ) N ;\n", ""),
            "no_diearea": DEF_OK.replace("DIEAREA", "DIE_AREA"),
            "missing": None}[garble]
    if text is not None:
        path.write_text(text)
    if garble == "none":
        units, die, comps = padring.read_def(path)
        assert units == 1000 and die == (0, 0, 1000000, 1000000)
        assert [(c.name, c.master, c.x, c.y, c.orient) for c in comps] == [
            ("u_in", "sg13g2_IOPadIn", 320000, 820000, "N"),
            ("IO_BOND_u_in", "bondpad_70x70", 325000, 1000000, "S")]
    else:
        with pytest.raises(FidrailError, match=str(path)):
            padring.read_def(path)


# ---------------------------------------------------------------- guard bands (ring_nets)
# A hand-made ring piece: the kit's sg13g2_Filler2000 (from the kit GDS) between two cells of 20 x
# 180 um drawn here, each carrying the template's bands (Activ, Cont, Metal1 in NWell or pSD, edge to
# edge) that `carry` names and tying those `tie` names up to a TopMetal2 square labelled with the
# band's rail; four lone TopMetal2 squares labelled VDD, VSS, IOVDD, IOVSS beside them, so that the
# rails are there whatever the cells tie.  An `order` may also name any cell of the kit's IO GDS
# (e.g. each of the fillers ORFS's place_io_fill places, 1 to 50 um wide), at its LEF width.

FILLER = "sg13g2_Filler2000"
KIT_FILLERS = ("sg13g2_Filler200", "sg13g2_Filler400", "sg13g2_Filler1000", "sg13g2_Filler2000",
               "sg13g2_Filler4000", "sg13g2_Filler10000")
CELL_W = 20.0
STACK_UP = ("Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1",
            "TopVia2", "TopMetal2")


def _bands():
    from fidrail.frame import template
    return template.load().bands


def _hand_cell(ly, name, carry, tie):
    import klayout.db as db
    from fidrail.layout import layers as L
    cell = ly.create_cell(name)

    def box(layer, x0, y0, x1, y1):
        cell.shapes(ly.layer(*L.DRAWING[layer])).insert(db.DBox(x0, y0, x1, y1))
    stacks = []
    for i, b in enumerate(_bands()):
        if i not in carry:
            continue
        a0, a1 = b.spans["Activ"]
        m0, m1 = b.spans["Metal1"]
        w0, w1 = b.spans[b.well]
        box("Activ", 0, a0, CELL_W, a1)
        box("Metal1", 0, m0, CELL_W, m1)
        box(b.well, -b.overhang, w0, CELL_W + b.overhang, w1)
        ym = (m0 + m1) / 2
        box("Cont", 5, ym - 0.05, 5.1, ym + 0.05)
        if i in tie:
            for layer in STACK_UP:
                box(layer, 9.9, ym - 0.05, 10.1, ym + 0.05) if layer.startswith(("Via", "TopVia")) \
                    else box(layer, 9, ym - 1, 11, ym + 1)
            stacks.append((10.0, ym, b.net.upper()))
    box("prBoundary", 0, 0, CELL_W, 180)
    return cell, stacks


def _kit_sizes() -> dict:
    from fidrail import kit
    from fidrail.frame.lef_reader import read_lef
    return {name: m.size for name, m in read_lef(kit.io_lef()).macros.items()}


def _cut_band(ly, cell, w, band=1):
    """`cell` (w um wide) flattened, without `band`'s Activ and Metal1."""
    import klayout.db as db
    from fidrail.layout import layers as L
    b = _bands()[band]
    cut = db.Region(db.DBox(-1, b.spans[b.well][0], w + 1, b.spans[b.well][1]).to_itype(ly.dbu))
    cell.flatten(True)
    for layer in ("Activ", "Metal1"):
        li = ly.layer(*L.DRAWING[layer])
        reg = db.Region(cell.shapes(li)) - cut
        cell.shapes(li).clear()
        cell.shapes(li).insert(reg)


def _hand_ring(tmp_path, left=range(5), right=range(5), tie=range(5), labels=True, garble=None,
               order=("hand_left", "filler", "hand_right"), cut=None):
    """Left cell | kit filler | right cell (or the instances `order` names, side by side: "filler",
    "hand_left", "hand_right" or a kit cell by name); returns (gds, sizes).  `left` / `right`: the
    bands each cell carries; `tie`: those it ties; `cut`: a kit cell drawn without band 2."""
    import klayout.db as db
    from fidrail import kit
    from fidrail.layout import layers as L
    ly = db.Layout()
    ly.read(str(kit.io_gds()))
    filler = ly.cell(FILLER)
    fw = 10.0
    kit_sizes = _kit_sizes()
    if garble == "kit_band_cut":            # the kit filler without band 2's Activ and Metal1
        _cut_band(ly, filler, fw)
    if cut is not None:
        _cut_band(ly, ly.cell(cut), kit_sizes[cut][0])
    top = ly.create_cell("ring_piece")
    sizes = {FILLER: (fw, 180.0), "bondpad_70x70": (70.0, 70.0)}
    tli = ly.layer(*L.text("TopMetal2"))
    x = 0.0
    made = {}
    for name in order:
        if name == "filler" or name.startswith("sg13g2_"):
            master = FILLER if name == "filler" else name
            w = fw if name == "filler" else kit_sizes[master][0]
            sizes[master] = (w, kit_sizes[master][1])
            top.insert(db.DCellInstArray(ly.cell(master).cell_index(), db.DTrans(x, 0)))
            x += w
            continue
        if name not in made:
            made[name] = _hand_cell(ly, name, set(left if name == "hand_left" else right), set(tie))
        cell, stacks = made[name]
        sizes[name] = (CELL_W, 180.0)
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, 0)))
        if labels:
            for sx, sy, net in stacks:
                top.shapes(tli).insert(db.DText(net, db.DTrans(x + sx, sy)))
        x += CELL_W
    t2 = ly.layer(*L.DRAWING["TopMetal2"])
    for k, net in enumerate(("VDD", "VSS", "IOVDD", "IOVSS")):
        if not labels:
            break
        top.shapes(t2).insert(db.DBox(100 + 10 * k, 0, 105 + 10 * k, 5))
        if garble == "label_off_metal" and net == "VSS":
            top.shapes(tli).insert(db.DText(net, db.DTrans(300, 300)))
        else:
            top.shapes(tli).insert(db.DText(net, db.DTrans(102.5 + 10 * k, 2.5)))
    if garble == "unknown_master":
        odd = ly.create_cell("odd_block")
        odd.shapes(ly.layer(*L.DRAWING["Metal1"])).insert(db.DBox(0, 0, 1, 1))
        top.insert(db.DCellInstArray(odd.cell_index(), db.DTrans(0, 300)))
    out = tmp_path / "ring_piece.gds"
    save = db.SaveLayoutOptions()
    save.select_cell(top.cell_index())
    ly.write(str(out), save)
    return out, sizes


def _measure(gds, sizes):
    from fidrail.verification import ring_nets
    return ring_nets.measure(gds, sizes, top="ring_piece")


@pytest.mark.boundary
def test_bands_carried_and_tied_on_both_sides_pass(tmp_path):
    nets = _measure(*_hand_ring(tmp_path))
    assert nets.count == 0 and nets.missing == [], nets.floating
    assert nets.pieces > 0 and nets.nets == 5


@pytest.mark.boundary
@pytest.mark.parametrize("band", range(5), ids=[f"band{i + 1}" for i in range(5)])
def test_bands_one_missing_on_both_sides_counted_alone(tmp_path, band):
    """Both cells beside the filler carry every band but one: exactly that band's filler piece
    floats, named, beside both cells; the cells' own band ends listed."""
    others = [i for i in range(5) if i != band]
    nets = _measure(*_hand_ring(tmp_path, left=others, right=others))
    assert nets.count == 1, [f.text() for f in nets.floating]
    (f,) = nets.floating
    assert f.band.startswith(f"band {band + 1} (") and f.instances == [f"{FILLER}@(20,0)"], f.text()
    assert f.neighbours == ["hand_left@(0,0)", "hand_right@(30,0)"], f.text()
    assert len(nets.missing) == 4 and all(f"band {band + 1} (" in m for m in nets.missing), nets.missing


@pytest.mark.boundary
def test_bands_two_fillers_alone_counted_apart(tmp_path):
    """Two kit fillers of one master, each between two cells without band 1: two nets, not one
    (each filler's piece is its own, though the same net of the same cell)."""
    others = [1, 2, 3, 4]
    nets = _measure(*_hand_ring(tmp_path, left=others, right=others,
                                order=("hand_left", "filler", "hand_right", "filler", "hand_left")))
    assert nets.count == 2, [f.text() for f in nets.floating]
    assert sorted(f.instances[0] for f in nets.floating) == [f"{FILLER}@(20,0)", f"{FILLER}@(50,0)"]
    assert all(f.band.startswith("band 1 (") for f in nets.floating)


@pytest.mark.boundary
def test_bands_one_missing_on_one_side_still_tied(tmp_path):
    """The band stops at one neighbour only: the other ties the filler's piece, nothing floats
    (the band end is listed)."""
    nets = _measure(*_hand_ring(tmp_path, left=[0, 1, 2, 4]))
    assert nets.count == 0, [f.text() for f in nets.floating]
    assert len(nets.missing) == 2 and all("hand_left" in m and "band 4 (" in m for m in nets.missing)


@pytest.mark.boundary
def test_bands_carried_but_one_untied_counted_alone(tmp_path):
    """Every band carried edge to edge, one tied by neither cell: that band (the cells' pieces and
    the filler's, one net) is counted, alone."""
    nets = _measure(*_hand_ring(tmp_path, tie=[0, 1, 2, 3]))
    assert nets.count == 1 and nets.floating[0].band.startswith("band 5 ("), [f.text() for f in nets.floating]
    assert nets.floating[0].instances == sorted([f"{FILLER}@(20,0)", "hand_left@(0,0)", "hand_right@(30,0)"])


# Every filler of the kit in one row, as ORFS's place_io_fill leaves them: each alone between two
# cells, and a run of them side by side.  The 1 um Filler200 is no wider than the 1 um depth the
# checker reads at each cell edge, the 2 um Filler400 exactly twice it.
ALL_FILLERS_ROW = ("hand_left", "sg13g2_Filler200", "hand_right", "sg13g2_Filler400", "hand_left",
                   "sg13g2_Filler1000", "hand_right", "sg13g2_Filler2000", "hand_left", "sg13g2_Filler4000",
                   "hand_right", "sg13g2_Filler10000", "hand_left", *KIT_FILLERS, "hand_right")


@pytest.mark.boundary
def test_bands_every_kit_filler_carried_and_tied_pass(tmp_path):
    """A row holding each of the kit's fillers, alone and abutting each other, between cells that
    carry and tie every band: read whole, nothing floats, no band end; every band one net."""
    nets = _measure(*_hand_ring(tmp_path, order=ALL_FILLERS_ROW))
    assert nets.count == 0 and nets.missing == [], [f.text() for f in nets.floating]
    assert nets.nets == 5


@pytest.mark.boundary
@pytest.mark.parametrize("filler", KIT_FILLERS)
def test_bands_each_kit_filler_alone_counted(tmp_path, filler):
    """Each filler of the kit, 1 um wide up, between two cells without band 1: that filler's piece
    floats, counted alone, named, beside both cells (a checker that skipped a narrow cell would
    count 0); the cells' own band ends listed, at both edges of each."""
    w = _kit_sizes()[filler][0]
    others = [1, 2, 3, 4]
    nets = _measure(*_hand_ring(tmp_path, left=others, right=others, order=("hand_left", filler, "hand_right")))
    assert nets.count == 1, [f.text() for f in nets.floating]
    (f,) = nets.floating
    assert f.band.startswith("band 1 (") and f.instances == [f"{filler}@(20,0)"], f.text()
    assert f.neighbours == ["hand_left@(0,0)", f"hand_right@({20 + w:g},0)"], f.text()
    assert len(nets.missing) == 4 and all("band 1 (" in m for m in nets.missing), nets.missing


@pytest.mark.boundary
def test_bands_narrow_fillers_abutting_float_as_one(tmp_path):
    """The 1 um and 2 um fillers side by side between a cell that stops band 4 and one that carries
    it untied: the two fillers' pieces and the right cell's are one floating net; the left cell's band
    ends listed."""
    nets = _measure(*_hand_ring(tmp_path, left=[0, 1, 2, 4], tie=[0, 1, 2, 4],
                                order=("hand_left", "sg13g2_Filler200", "sg13g2_Filler400", "hand_right")))
    assert nets.count == 1, [f.text() for f in nets.floating]
    (f,) = nets.floating
    assert f.band.startswith("band 4 (") and f.instances == [
        "hand_right@(23,0)", "sg13g2_Filler200@(20,0)", "sg13g2_Filler400@(21,0)"], f.text()
    assert f.neighbours == ["hand_left@(0,0)"], f.text()
    assert len(nets.missing) == 2 and all("hand_left" in m and "band 4 (" in m for m in nets.missing)


@pytest.mark.boundary
@pytest.mark.parametrize("filler", ["sg13g2_Filler200", "sg13g2_Filler400"])
def test_bands_narrow_kit_filler_without_a_band_is_an_error(tmp_path, filler):
    """A narrow kit filler drawn without band 2 is read, not passed over: an error, as for any kit
    cell."""
    from fidrail.verification import ring_nets
    gds, sizes = _hand_ring(tmp_path, order=("hand_left", filler, "hand_right"), cut=filler)
    with pytest.raises(FidrailError, match=f"no band 2 .* in the kit's {filler} "):
        ring_nets.measure(gds, sizes, top="ring_piece")


@pytest.mark.boundary
@pytest.mark.parametrize("garble", ["not_gds", "missing", "no_rail_labels", "label_off_metal", "kit_band_cut",
                                    "unknown_master", "no_top"])
def test_bands_garbled_input_is_an_error(tmp_path, garble):
    """A check that cannot run is an error, never a count: a file that is no GDS or none, a ring
    without its rail labels or with one on no TopMetal2, a kit cell without a band where the kit's
    band must be, an instance of no known size, no top cell of that name."""
    from fidrail.verification import ring_nets
    if garble in ("not_gds", "missing"):
        gds, sizes = tmp_path / "ring_piece.gds", {}
        if garble == "not_gds":
            gds.write_bytes(b"\x00\x06\x00\x02garbled" * 10)
    else:
        drawn = garble if garble in ("label_off_metal", "kit_band_cut", "unknown_master") else None
        gds, sizes = _hand_ring(tmp_path, labels=garble != "no_rail_labels", garble=drawn)
    words = {"not_gds": "cannot read", "missing": "no ring GDS", "no_rail_labels": "no rail label",
             "label_off_metal": "stands on no TopMetal2", "kit_band_cut": "where the kit's band must be",
             "unknown_master": "no known size", "no_top": "has no cell nothing_here"}[garble]
    with pytest.raises(FidrailError, match=words):
        ring_nets.measure(gds, sizes, top="nothing_here" if garble == "no_top" else "ring_piece")


def test_bond_pad_line_is_the_readme_recipe():
    """padring.tcl places every bond pad by the line README.md gives for a design using the cells
    (the block's pad.tcl line, the ORFS platform's stock offset), with the platform's IO_BONDPAD_NAME
    and IO_BONDPAD_SIZE (its config.mk) written out; padring.BOND_LINE is that line."""
    readme = (padring.SCRIPT.parents[3] / "README.md").read_text()
    tcl = padring.SCRIPT.read_text()
    runs = [ln.strip() for ln in tcl.splitlines() if ln.strip().startswith("place_bondpad")]
    assert runs == [padring.BOND_LINE], runs
    block_line = [ln.strip() for ln in (block_orfs.BLOCK_DIR / "pad.tcl").read_text().splitlines()
                  if ln.startswith("place_bondpad")]
    assert len(block_line) == 1 and block_line[0] in readme, block_line
    platform = (block_orfs.flow_home() / "platforms" / "ihp-sg13g2" / "config.mk").read_text()
    value = {k: re.search(rf"^export {k} \?= (\S+)$", platform, re.M).group(1)
             for k in ("IO_BONDPAD_NAME", "IO_BONDPAD_SIZE")}
    written = (block_line[0].replace("$::env(IO_BONDPAD_NAME)", value["IO_BONDPAD_NAME"])
               .replace('"5.0 $IO_BONDPAD_Y"', f"{{5.0 -{float(value['IO_BONDPAD_SIZE']):.1f}}}"))
    assert written == padring.BOND_LINE, (written, padring.BOND_LINE)
    assert padring.BOND_OFFSET == (5.0, -padring.BONDPAD)

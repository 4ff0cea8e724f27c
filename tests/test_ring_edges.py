"""The pad ring's judgements at their edges, on parsed inputs (no OpenROAD, no kit LVS here:
tests/test_padring.py runs them): the ring's nets (padring.net_problems), one net wrong while the
others are right; the ring's DRC markers against the kit pads' worst value, 1 nm either way; a
garbled DEF is an error.
"""
from __future__ import annotations

import dataclasses
from pathlib import Path

import pytest

from fidrail.cells import registry
from fidrail.kit import FidrailError
from fidrail.sizing.model import voltage_class
from fidrail.verification import padring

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

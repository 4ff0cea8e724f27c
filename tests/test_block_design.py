"""The Fidrail block's design files and its DRC rule classes (fidrail.verification.block).

* rule_class: the kit's layout rules (IHP, "SG13G2 Layout Rules", section 4.1 Design Rule
  Terminology) call recommended rules non-mandatory; their names end in R, and the kit's deck adds a
  layer after an underscore to some (Pad.fR_M2).  Every other name is mandatory, among them names
  with an R elsewhere (Rhi.d, TGO.f) and layer-suffixed mandatory rules (Slt.e1_M1).
* the verdict: a mandatory rule counts against the Fidrail block when it has more markers there than
  in the kit block, a rule the kit block lacks from 0; recommended rules never do.
* the design's pad.tcl is the ORFS platform's (read from $FLOW_HOME) but for its bond-pad line, which
  bonds fidrail_clamp_* beside sg13g2_IOPad* with the platform's own variables.
"""
from __future__ import annotations

import os
import re
from pathlib import Path

import pytest

from fidrail.kit import FidrailError
from fidrail.verification import block, block_checks, block_orfs
from fidrail.verification.ring_nets import RingNets


@pytest.mark.boundary
@pytest.mark.parametrize("rule, klass", [
    ("Pad.d1R", "recommended"), ("Pad.fR_M2", "recommended"), ("Pad.fR_TM2", "recommended"),
    ("Pad.kR", "recommended"), ("MIM.gR", "recommended"), ("npn13G2.bR", "recommended"),
    ("TV2.a", "mandatory"), ("TV2.b", "mandatory"), ("M1.b", "mandatory"), ("Slt.e1_M1", "mandatory"),
    ("Rhi.d", "mandatory"), ("TGO.f", "mandatory"), ("Pad.f", "mandatory"), ("LU.a", "mandatory"),
])
def test_rule_class(rule, klass):
    assert block_checks.rule_class(rule) == klass


@pytest.mark.boundary
@pytest.mark.parametrize("bad", ["", "  ", "_M2"])
def test_rule_class_refuses_no_name(bad):
    with pytest.raises(FidrailError):
        block_checks.rule_class(bad)


def _bands(n):
    return RingNets(Path("x.gds"), [object()] * n, [], {}, 0, 0.0)


@pytest.mark.boundary
def test_verdict_edges():
    even = block_checks.Comparison({"TV2.a": 3, "Pad.d1R": 30}, {"TV2.a": 3, "Pad.d1R": 4})
    assert block_checks.verdict(even, {"fidrail": _bands(0), "kit": _bands(0)}) == []
    one_more = block_checks.Comparison({"TV2.a": 4}, {"TV2.a": 3})
    assert len(block_checks.verdict(one_more, {"fidrail": _bands(0)})) == 1
    kit_lacks = block_checks.Comparison({"TV2.b": 1}, {})
    assert block_checks.verdict(kit_lacks, {"fidrail": _bands(0)}) == ["TV2.b: 1 markers in the Fidrail block, 0 in the kit block"]
    fewer = block_checks.Comparison({"M1.b": 1}, {"M1.b": 5})
    assert block_checks.verdict(fewer, {"fidrail": _bands(0)}) == []
    assert len(block_checks.verdict(even, {"fidrail": _bands(1), "kit": _bands(0)})) == 1
    # a floating net of the kit block alone is stated, not a fault of the Fidrail block
    assert block_checks.verdict(even, {"fidrail": _bands(0), "kit": _bands(2)}) == []


@pytest.mark.parametrize("text", ["", ",", "fidrail,", "gcd", "kit,kit"])
def test_variants_bad_input(text):
    with pytest.raises(FidrailError):
        block.parse_variants(text)


def test_variants_order():
    assert block.parse_variants("kit,fidrail") == ["fidrail", "kit"]


def test_pad_tcl_is_the_platforms_but_the_bond_line():
    flow = os.environ.get("FLOW_HOME")
    assert flow, "FLOW_HOME is not set: the platform's pad.tcl is the reference of this test"
    ours = (block_orfs.BLOCK_DIR / "pad.tcl").read_text().splitlines()
    theirs = (Path(flow) / "platforms" / "ihp-sg13g2" / "pad.tcl").read_text().splitlines()
    # our copy opens with a comment saying what it is: nothing else before the platform's first line
    head = ours.index(theirs[0])
    assert all(ln.startswith("#") for ln in ours[:head])
    ours = ours[head:]
    bond = [i for i, ln in enumerate(theirs) if ln.startswith("place_bondpad")]
    assert len(bond) == 1
    i = bond[0]
    assert ours[:i] == theirs[:i] and ours[i + 1:] == theirs[i + 1:]
    assert re.fullmatch(r'place_bondpad -bond \$::env\(IO_BONDPAD_NAME\) \{sg13g2_IOPad\* fidrail_clamp_\*\} '
                        r'-offset "5.0 \$IO_BONDPAD_Y"', ours[i]), ours[i]

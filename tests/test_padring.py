"""The pad-ring test chip (fidrail.verification.padring): the kit's IO ring placed by OpenROAD with
the Fidrail clamps as its VDD and IOVDD pads, checked with the kit's DRC and LVS.

Built once per session in pytest's tmp folder (conftest.padring_chip: kit GDS/LEF from $PDK_ROOT and
the ORFS platform's bond pad from $FLOW_HOME, read at run time, and every library cell as built by
the session); its DRC is one of the session's DRC runs (conftest.drc_batch).  What is asserted,
and why not "zero markers" and "netlists match" for the whole chip:

* DRC: every marker of the ring is one of the kit's recommended pad rules at a pad / bond pad, and
  the kit's own pads in the same ring break the same rules (the ORFS bondpad_70x70 cell has TopVia2
  under its opening, Pad.kR; every pad cell meets its abutting bond pad with short metal exits,
  Pad.fR_*, and Activ closer than 11.2 um to the opening, Pad.d1R).  So the test asserts that no
  marker touching a Fidrail cell is of a rule the kit's pads do not break, or worse than the kit's
  pads' worst value on that rule.  The chip's total count is in the failure message and the log.
* LVS: the kit's IO cells do not match the kit's CDL under the kit's LVS even alone
  (`python3 -m fidrail.verification.padring --kit-evidence`), so the chip cannot match.  The test
  asserts the deep-mode comparison matches every Fidrail cell inside the chip, that every
  circuit that fails is a kit cell (or the top, skipped because kit cells below it fail), and, on
  the extracted layout, that the labelled bond-pad nets stay distinct and our cells' rails sit
  on the right ones.
"""
from __future__ import annotations

from collections import Counter

import pytest

from fidrail.cells import registry
from fidrail.sizing.model import voltage_class
from fidrail.verification import padring


@pytest.fixture(scope="module")
def ring(padring_chip, tmp_path_factory):
    """The chip (conftest.padring_chip) with its kit LVS (deep mode)."""
    padring_chip.lvs = padring.run_lvs_deep(padring_chip.gds, padring_chip.cdl, padring.TOP,
                                            tmp_path_factory.mktemp("padring_lvs"))
    return padring_chip


def test_ring_is_placed(ring):
    masters = Counter(c.master for c in ring.components)
    assert masters["sg13g2_Corner"] == 4
    for p in padring.PADS:
        assert masters[p.master] >= 1, p.master
    # our clamps stand where the kit's power pads would; the kit grounds stay
    assert masters["sg13g2_IOPadVdd"] == 0 and masters["sg13g2_IOPadIOVdd"] == 0
    for cell in padring.OURS:                      # every registered cell, once
        assert masters[cell] == 1, (cell, masters[cell])
    assert masters["sg13g2_IOPadVss"] == 1 and masters["sg13g2_IOPadIOVss"] == 1
    assert masters[padring.BOND_MASTER] == len(padring.PADS)
    assert sum(n for m, n in masters.items() if m.startswith("sg13g2_Filler")) > 0
    assert ring.gds.is_file() and ring.cdl.is_file()


def test_drc_no_marker_from_our_cells(padring_chip, drc_batch):
    drc = drc_batch["ring"]
    findings = padring.drc_findings(padring_chip.gds, drc.report, drc.top_in_report)
    summary = ", ".join(f"{k} {v}" for k, v in sorted(drc.by_rule.items()))
    # every marker sits on a pad cell or a bond pad, never elsewhere in the ring
    stray = [f for f in findings
             if not any(o.startswith("sg13g2_IOPad") or o == padring.BOND_MASTER or o in padring.OURS
                        for o in f.owners)]
    assert not stray, f"markers away from the pads: {stray[:5]}"
    problems = padring.drc_problems_of_ours(findings)
    assert not problems, (f"{len(problems)} marker(s) of the Fidrail cells beyond the kit pads' own "
                          f"(chip: {drc.markers} markers: {summary}): " + "; ".join(problems[:6]))


def test_lvs_our_cells_match_in_the_chip(ring):
    lvs = ring.lvs
    for cell in padring.OURS:
        assert lvs.circuits.get(cell) == "Match", f"{cell}: {lvs.circuits.get(cell)}; see {lvs.log}"
    failing = lvs.failing()
    if lvs.match:
        assert not failing
    else:
        for name, status in failing.items():
            assert name.startswith("sg13g2_") or (name == padring.TOP and status == "Skipped"), \
                f"circuit {name}: {status}; see {lvs.log}"


def test_lvs_top_nets(ring):
    """The ring's nets on the extracted chip, net by net (padring.net_problems): the labelled bond-pad
    nets are the top's pins, each once (a short would merge two labels); every Fidrail cell is found
    once, its class's rail and ground among its pins, each pin on the ring net of its name."""
    assert padring.net_problems(ring.lvs) == []


def test_lvs_chip_matches(ring):
    """The whole chip matches its netlist in the kit LVS, top included: what a pad ring of these cells
    must show at sign-off. It does not yet (a row of unmet.yaml: the kit's IO cells fail against the
    kit's own CDL, so the top is skipped)."""
    assert ring.lvs.match, f"chip LVS: {ring.lvs.failing()}; see {ring.lvs.log}"

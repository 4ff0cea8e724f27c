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
* Guard bands (fidrail.verification.ring_nets): no net of the chip holds a piece of the kit's guard
  bands without reaching one of the ring's rails; the same ring of the kit's own pads
  (conftest.padring_kit_only) holds none either; and copies of our cells with one band cut at one
  edge, placed in the chip, make the count rise.
"""
from __future__ import annotations

from collections import Counter

import pytest

import damaged
from fidrail.cells import registry
from fidrail.sizing.model import voltage_class
from fidrail.verification import padring
from fidrail.unmet import Failure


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


def test_lvs_chip_matches(ring, unmet_pin):
    """The whole chip matches its netlist in the kit LVS, top included: what a pad ring of these cells
    must show at sign-off. It does not yet (a row of unmet.yaml: the kit's IO cells fail against the
    kit's own CDL, so the top is skipped). Its failures as the row pins them: each circuit of the
    .lvsdb's cross-reference not matched, a mismatch or a circuit without its counterpart (NoMatch)
    a FAIL, any other state (Skipped: not compared) an ERROR; a chip the kit calls no match with every circuit matched, a FAIL of the top."""
    failing = ring.lvs.failing()
    found = [Failure(c, "lvs", "FAIL" if status in ("Mismatch", "NoMatch") else "ERROR")
             for c, status in sorted(failing.items())]
    if not ring.lvs.match and not found:
        found = [Failure(padring.TOP, "lvs", "FAIL")]
    if ring.lvs.match:
        assert not found, failing
    unmet_pin(found, f"chip LVS: {failing}; see {ring.lvs.log}")


# ---------------------------------------------------------------- guard bands

@pytest.fixture(scope="module")
def ring_bands(padring_chip):
    """The chip's floating guard-band nets (padring.band_nets on the chip's GDS and DEF)."""
    return padring.band_nets(padring_chip.gds, padring_chip.deff, cores=2)


def _listed(nets) -> str:
    return "; ".join(f.text() for f in nets.floating[:8]) + (" ..." if nets.count > 8 else "")


def test_ring_has_no_floating_guard_band(ring_bands, padring_kit_only):
    """No net of the chip holds a piece of the kit's guard bands and none of the ring's rails: every
    kit filler between two of our cells keeps its bands tied, as it is in the same ring of the kit's
    pads only.  The requirement: a cell that stands in the kit's IO ring carries the kit's guard bands
    to both its edges and ties them to their nets, since the kit's fillers tie nothing themselves.
    A count of 0 holds only over a ring where band pieces and their nets were found."""
    kit_only = padring_kit_only.bands.count
    assert ring_bands.pieces > 0 and ring_bands.nets > 0, ring_bands.summary()
    assert ring_bands.count == 0, (f"{ring_bands.count} floating guard-band net(s) in the Fidrail ring "
                                   f"(the kit-only ring: {kit_only}): {_listed(ring_bands)}")


def test_kit_only_ring_has_no_floating_guard_band(padring_kit_only):
    """The same ring with the kit's sg13g2_IOPadVdd / IOPadIOVdd in place of ours: the kit's own pads
    tie every band, so the check reads 0 on a ring known to be right."""
    nets = padring_kit_only.bands
    assert nets.pieces > 0 and nets.nets > 0, nets.summary()
    assert nets.count == 0, f"kit-only ring: {nets.count} floating guard-band net(s): {_listed(nets)}"


DAMAGE = next(d for d in damaged.load() if d.id == "band_cut_at_edge")


def test_damaged_band_end_raises_the_count(padring_chip, library, ring_bands, tmp_path):
    """Every cell of ours with one band (band 4, vss p-tap) cut at its right edge (the damage list's
    band_cut_at_edge, applied to each cell as every entry is), placed in the chip as it stands
    (the same DEF): each cut is a band end of the check's list, and the count rises.

    Why every cell and not one: a ring is a loop, so one cut leaves every band piece tied through
    the other way round (each of our cells ties its bands); a kit filler floats only between two
    ends.  In this ring two of our cells turn their right edges to one corner (the east row's last
    and the north row's last, to the north-east corner), so the vss band of the fillers and the
    corner between them floats: one net more, beside those two cells."""
    out = tmp_path / "damaged"
    gds = {}
    for cell in padring.OURS:
        copy = damaged.gds_copy(DAMAGE, cell, library[cell], out)
        gds[cell] = damaged.rename_top(copy, damaged.name(DAMAGE, cell), cell, out / f"{cell}.gds")
    ring, _ = padring.write_gds(padring_chip.deff, padring.inputs(), gds, tmp_path / f"{padring.TOP}.gds")
    nets = padring.band_nets(ring, padring_chip.deff, cores=2)
    band = "band 4 (vss ptap"
    ends = [m for m in nets.missing if m not in ring_bands.missing]
    assert len(ends) == len(padring.OURS) and all(band in m for m in ends), ends
    assert nets.count > ring_bands.count, (f"{nets.count} floating net(s) with the band cut, "
                                           f"{ring_bands.count} without: {_listed(nets)}")
    new = [f for f in nets.floating if f.text() not in {g.text() for g in ring_bands.floating}]
    assert new and all(f.band.startswith(band) for f in new), _listed(nets)
    assert all(len(set(f.neighbours) & {f"{c}_pad" for c in padring.OURS}) == 2 for f in new), _listed(nets)

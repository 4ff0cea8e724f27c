"""The pins-where-the-kit-has-them gate (kit_pins.check_kit_pins) at its edges, on the writer's LEF of
fidrail_clamp_rc_lv (80 um, vdd over the core-side rail on TopMetal2) and fidrail_clamp_rc_hv (100 um,
iovdd over both iovdd rails): the kit's sg13g2_IOPadVdd declares vdd on TopMetal2 at x 7.5..72.5,
y 141.5..156.5 um, and that rectangle sets both terms' limits there (its LEF, read at run time).
Every cell's own LEF against the gate, and the damage list's lef_tm2_ports_removed on every cell:
tests/test_views.py and tests/test_gates.py (the committed LEF, views_check.stale_views)."""
from __future__ import annotations

import re

import pytest

import damaged
from fidrail.kit import FidrailError
from fidrail.verification import kit_pins
from fidrail.verification.kit_pins import check_kit_pins
from fidrail.views.lef import write_lef

pytestmark = pytest.mark.boundary

LV, HV = "fidrail_clamp_rc_lv", "fidrail_clamp_rc_hv"
CORE_TM2 = re.compile(r"^(\s*RECT )(\S+) 140\.000 (\S+) 158\.000 ;$", re.M)   # rc_lv's vdd fingers' pins


@pytest.fixture(scope="module")
def lv(library, tmp_path_factory):
    gds = library[LV]
    return write_lef(gds, LV, "lv", tmp_path_factory.mktemp("kit_pins") / f"{LV}.lef"), gds


def _fingers(text: str) -> list[tuple[str, str]]:
    """The x spans of rc_lv's TopMetal2 vdd finger pins over the core-side rail (three)."""
    spans = [(m.group(2), m.group(3)) for m in CORE_TM2.finditer(text)
             if float(m.group(3)) - float(m.group(2)) < 80.0]
    assert len(spans) == 3, spans
    return spans


def _edit(tmp_path, text: str, y0: float, y1: float, x0: dict | None = None, drop: int | None = None):
    """rc_lv's LEF with the finger pins at y0..y1 (the i-th finger's left edge at x0[i]; finger
    `drop` without its pin)."""
    out, i = [], 0
    for ln in text.splitlines():
        m = CORE_TM2.match(ln)
        if m and float(m.group(3)) - float(m.group(2)) < 80.0:
            left = (x0 or {}).get(i, float(m.group(2)))
            ln = f"{m.group(1)}{left:.3f} {y0:.3f} {m.group(3)} {y1:.3f} ;"
            if i == drop:
                ln = None
            i += 1
        if ln is not None:
            out.append(ln)
    text = "\n".join(out) + "\n"
    if drop is not None:            # a PORT left without its RECT: drop the empty PORT whole
        text = re.sub(r"    PORT\n      LAYER TopMetal2 ;\n    END\n", "", text)
    p = tmp_path / f"{LV}.lef"
    p.write_text(text)
    return p


def test_writer_lef_passes(lv):
    lef, gds = lv
    assert check_kit_pins(lef, gds, LV, "lv") == []


def test_ports_exactly_over_the_kit_rectangle_pass(lv, tmp_path):
    """The finger pins cut down to the kit's y span 141.5..156.5 still hold all the metal there."""
    lef, gds = lv
    assert check_kit_pins(_edit(tmp_path, lef.read_text(), 141.5, 156.5), gds, LV, "lv") == []


@pytest.mark.parametrize("y0, y1", [(141.501, 156.5), (141.5, 156.499)])
def test_ports_1nm_short_of_the_kit_rectangle_fail(lv, tmp_path, y0, y1):
    lef, gds = lv
    problems = check_kit_pins(_edit(tmp_path, lef.read_text(), y0, y1), gds, LV, "lv")
    assert len(problems) == 1 and "pin vdd TopMetal2 y 141.500..156.500" in problems[0], problems
    assert "off its pins" in problems[0]


def test_port_left_edge_at_the_kit_x_passes_and_1nm_in_fails(lv, tmp_path):
    """The first finger starts left of the kit's x 7.5: its pin may start at 7.5, not at 7.501."""
    lef, gds = lv
    assert float(_fingers(lef.read_text())[0][0]) < 7.5
    assert check_kit_pins(_edit(tmp_path, lef.read_text(), 140.0, 158.0, {0: 7.5}), gds, LV, "lv") == []
    problems = check_kit_pins(_edit(tmp_path, lef.read_text(), 140.0, 158.0, {0: 7.501}), gds, LV, "lv")
    assert len(problems) == 1 and "off its pins (within x 7.500..7.501" in problems[0], problems


@pytest.mark.parametrize("y0, y1, kind", [(130.0, 141.5, "no port"), (130.0, 141.501, "off its pins"),
                                          (156.5, 170.0, "no port"), (156.499, 170.0, "off its pins")])
def test_ports_beside_the_kit_rectangle(lv, tmp_path, y0, y1, kind):
    """Ports that only touch the kit's y span are none at that height ('no port'); 1 nm into it they
    are, and the metal beside them is reported instead."""
    lef, gds = lv
    problems = check_kit_pins(_edit(tmp_path, lef.read_text(), y0, y1), gds, LV, "lv")
    core = [p for p in problems if "pin vdd TopMetal2 y 141.500..156.500" in p]
    assert len(core) == 1 and (kind == "no port") == ("no port of vdd on TopMetal2" in core[0]), problems
    assert kind != "no port" or len(problems) == 1, problems


def test_one_finger_without_its_pin_fails_alone(lv, tmp_path):
    lef, gds = lv
    x0, x1 = _fingers(lef.read_text())[1]
    problems = check_kit_pins(_edit(tmp_path, lef.read_text(), 140.0, 158.0, drop=1), gds, LV, "lv")
    assert len(problems) == 1 and f"within x {x0}..{x1}, y 141.500..156.500" in problems[0], problems


def test_hv_cell_wider_than_the_kit_pad(library, tmp_path):
    """rc_hv is 100 um wide: the kit's iovdd stubs at its right edge (76.1..80) stand at 96.1..100 in
    ours, its rails across the whole width; the writer's LEF passes, and without the fingers' pins
    over the iovdd rails it fails on both rails."""
    gds = library[HV]
    lef = write_lef(gds, HV, "hv", tmp_path / f"{HV}.lef")
    assert check_kit_pins(lef, gds, HV, "hv") == []
    text = damaged.remove_lef_ports(lef.read_text(), "TopMetal2", lambda x0, y0, x1, y1: 0 < x0 and x1 < 100 and y0 > 60)
    (tmp_path / "bad").mkdir()
    bad = tmp_path / "bad" / lef.name
    bad.write_text(text)
    problems = check_kit_pins(bad, gds, HV, "hv")
    assert sorted(p.split(":")[0] for p in problems) == [
        "sg13g2_IOPadIOVdd pin iovdd TopMetal2 y 67.500..90.000",
        "sg13g2_IOPadIOVdd pin iovdd TopMetal2 y 95.000..117.500"], problems


@pytest.mark.parametrize("x0, x1, span", [(0.0, 80.0, (0.0, 110.0)), (0.0, 3.9, (0.0, 3.9)),
                                          (76.1, 80.0, (106.1, 110.0)), (5.0, 75.0, (5.0, 75.0))])
def test_kit_rectangle_carried_across_a_wider_cell(x0, x1, span):
    assert kit_pins._x_span(x0, x1, 80.0, 110.0) == pytest.approx(span)


def test_unreadable_or_missing_inputs_are_errors(lv, tmp_path):
    """A check that cannot read its inputs raises; it never reports 'nothing to match'."""
    lef, gds = lv
    garbled = tmp_path / "garbled.lef"
    garbled.write_text(lef.read_text().replace("RECT 5.900 140.000 27.300 158.000 ;", "RECT 5.900 140.000 27.300 ;"))
    kit_lef = tmp_path / "kit.lef"
    kit_lef.write_text("VERSION 5.7 ;\nEND LIBRARY\n")
    cases = [(garbled, gds, LV, "lv", None), (tmp_path / "none.lef", gds, LV, "lv", None),
             (lef, tmp_path / "none.gds", LV, "lv", None), (lef, gds, "fidrail_other", "lv", None),
             (lef, gds, LV, "mv", None), (lef, gds, LV, "lv", kit_lef)]
    for case in cases:
        with pytest.raises(FidrailError):
            check_kit_pins(*case[:4], kit_lef=case[4])

"""The generators' build-time guards at their edges: a build that would break them stops with a
one-line kit.FidrailError instead of writing a cell.

- LU.b (fidrail/layout/clamp_body.py draw): the clamp rows, stacked, plus the gap to the ring on each
  side, within twice the kit's LU.b (every finger within LU.b of its ptap ring), compared on the
  kit's 1 nm grid. A synthetic clamp device whose stack is at the limit and 1 nm inside (the body is
  drawn whole, hv) and 1 nm past (refused), for a stack
  of 1, 2 and 4 rows; on lv a stack inside LU.b is stopped by the next guard (the rows must fit
  between the core rails), past it by LU.b.
- M1.b (fidrail/layout/rows.py body_trigger): the trigger's gate track keeps the kit's M1.b from the
  clamp's ring, on the 1 nm grid. A synthetic trigger (an inverter of two synthetic MOS) whose top
  puts the track at that spacing and 1 nm inside it (drawn) and 1 nm past it (refused).
- The leakage budget (fidrail/sizing/rc_clamp.py size, which every generator's sizing starts from):
  the standby leakage the model counts (clamp off-current, trigger-capacitor tunnelling, inverter PMOS
  off-current) within LEAK_BUDGET x i_leak_max at some row count up to MAX_ROWS. Each term alone at
  the budget exactly (sized, one row), one ulp of its unit figure below (sized) and above (refused: no
  row count meets it, and every generator of the class refuses to build).
Each guard's input removed or garbled (its rule not in the kit's rule table, no rows, a device
without gate bars, a unit figure missing or NaN) is an error, never a cell.

The devices are synthetic GDS cells (Activ, Metal1 stripes and gate bars, as PlacedDevice reads a
Magic device) written into pytest's tmp folder: Magic does not run. The unit figures of the leakage
budget are synthetic too (the sizing's ngspice figures replaced): no ngspice runs. The frame is the
committed template; an hv body 20 um wide takes about a second to draw.
"""
from __future__ import annotations

import math
from pathlib import Path

import pytest

from fidrail import kit
from fidrail.cells import registry
from fidrail.devices.magic_gen import Device
from fidrail.frame import template
from fidrail.layout import clamp_body, rows as rows_mod, rules
from fidrail.layout.toolkit import CellBuilder
from fidrail.sizing import model, rc_clamp

pytestmark = pytest.mark.boundary

FRAME = template.load()
BAR = 500            # nm, a gate bar's height in the synthetic MOS
LU_MSG = "leave a finger farther than LU.b from the ring"
M1_MSG = "comes closer than M1.b to the clamp's ring"


def fake_mos(folder: Path, kind: str, h_nm: int, nf: int = 4, bar_nm: int = BAR, bars: bool = True):
    """A MOS as PlacedDevice reads a Magic one, h_nm tall: Activ from 1 um above its bottom to 1 um below
    its top, nf + 1 Metal1 source/drain stripes inside it, and a Metal1 gate bar bar_nm tall at its
    bottom and at its top (their pitch h_nm - bar_nm)."""
    import klayout.db as db
    dev = Device.make(kind, w=h_nm / 1000, l=0.45 if "hv" in kind else 0.13, nf=nf, probe_bar_nm=bar_nm)
    ly = db.Layout()
    ly.dbu = 0.001
    cell = ly.create_cell(dev.name)
    act, m1 = ly.layer(1, 0), ly.layer(8, 0)
    w = nf * 1200 + 600
    cell.shapes(act).insert(db.Box(0, 1000, w, h_nm - 1000))
    for i in range(nf + 1):
        cell.shapes(m1).insert(db.Box(i * 1200, 1200, i * 1200 + 600, h_nm - 1200))
    if bars:
        cell.shapes(m1).insert(db.Box(0, 0, w, bar_nm))
        cell.shapes(m1).insert(db.Box(0, h_nm - bar_nm, w, h_nm))
    path = folder / f"{dev.name}.gds"
    ly.write(str(path))
    return dev, path


def _no_rule(monkeypatch, name: str) -> None:
    """The kit's rule table without `name`."""
    table = {k: v for k, v in rules.drc().items() if k != name}
    monkeypatch.setattr(rules, "drc", lambda: table)


# ---------------------------------------------------------------- LU.b

LIMIT_NM = round(1000 * (2 * rules.rule("LU_b") - 2 * clamp_body.GAP))     # the longest stack, in nm


def _stack(rows: int, stack_nm: int) -> tuple[int, int]:
    """(device height, gate-bar height) in nm of a synthetic clamp whose `rows` rows stack to stack_nm:
    stack = h + (rows - 1) x (h - bar)."""
    if rows == 1:
        return stack_nm, BAR
    for h in range((stack_nm + (rows - 1) * BAR) // rows - 3, (stack_nm + (rows - 1) * BAR) // rows + 4):
        bar, rest = divmod(rows * h - stack_nm, rows - 1)
        if not rest and 300 <= bar <= 900:
            return h, bar
    raise AssertionError((rows, stack_nm))


def _draw(tmp_path, vclass: str, rows: int, stack_nm: int, width: float = 20.0):
    h, bar = _stack(rows, stack_nm)
    dev, gds = fake_mos(tmp_path, f"sg13_{vclass}_nmos", h, bar_nm=bar)
    return clamp_body.draw(CellBuilder("fidrail_guard_probe"), FRAME, width, vclass, dev, gds, rows=rows)


@pytest.mark.parametrize("short", [0, 1], ids=["at_the_limit", "1nm_inside"])
@pytest.mark.parametrize("rows", [1, 2, 4])
def test_lu_b_stack_1nm_inside_is_drawn(tmp_path, rows, short):
    """hv: a stack exactly 2 x LU.b - 2 x GAP long (the limit is within it), and 1 nm shorter: the
    body is drawn whole, its ring around every row."""
    body = _draw(tmp_path, "hv", rows, LIMIT_NM - short)
    assert len(body.rows) == rows
    stack = body.rows[-1].bbox.y1 - body.rows[0].bbox.y0
    assert stack == pytest.approx((LIMIT_NM - short) / 1000, abs=1e-9)
    assert body.ring.y0 < body.rows[0].bbox.y0 and body.rows[-1].bbox.y1 < body.ring.y1


@pytest.mark.parametrize("vclass", ["hv", "lv"])
@pytest.mark.parametrize("rows", [1, 2, 4])
def test_lu_b_stack_1nm_past_is_refused(tmp_path, vclass, rows):
    """A stack 1 nm longer: refused at build time, one line naming LU.b and the row count."""
    with pytest.raises(kit.FidrailError, match=LU_MSG) as err:
        _draw(tmp_path, vclass, rows, LIMIT_NM + 1)
    assert str(err.value).startswith(f"{rows} clamp rows") and "\n" not in str(err.value)


def test_lu_b_inside_on_lv_meets_the_next_guard(tmp_path):
    """lv: the rows must also fit between the core rails, which is the tighter of the two; a stack 1 nm
    inside LU.b passes LU.b and is stopped there, not by LU.b."""
    with pytest.raises(kit.FidrailError) as err:
        _draw(tmp_path, "lv", 1, LIMIT_NM - 1)
    assert "do not fit between" in str(err.value) and LU_MSG not in str(err.value)


@pytest.mark.parametrize("garble", ["no_rule", "no_rows", "no_gate_bars"])
def test_lu_b_input_removed_or_garbled_is_an_error(tmp_path, monkeypatch, garble):
    """LU.b not in the kit's rule table, no clamp row, or a clamp device without gate bars: an error,
    never a body."""
    h, bar = _stack(1, LIMIT_NM - 1)
    dev, gds = fake_mos(tmp_path, "sg13_hv_nmos", h, bars=garble != "no_gate_bars")
    if garble == "no_rule":
        _no_rule(monkeypatch, "LU_b")
    with pytest.raises((kit.FidrailError, IndexError)) as err:
        clamp_body.draw(CellBuilder("fidrail_guard_probe"), FRAME, 20.0, "hv", dev, gds,
                        rows=0 if garble == "no_rows" else 1)
    if garble == "no_rule":
        assert "rule LU_b not in the kit's" in str(err.value)


# ---------------------------------------------------------------- M1.b

def _trigger(tmp_path, h_nm: int):
    """An hv clamp body 40 um wide and in its free region a synthetic inverter (PMOS rail -> gate,
    NMOS ground -> gate, both gated by rc), its PMOS h_nm tall: the rows' top moves with h_nm."""
    b = CellBuilder("fidrail_guard_probe")
    clamp, clamp_gds = fake_mos(tmp_path, "sg13_hv_nmos", 20000, nf=20)
    body = clamp_body.draw(b, FRAME, 40.0, "hv", clamp, clamp_gds, rows=1)
    mp, mp_gds = fake_mos(tmp_path, "sg13_hv_pmos", h_nm, nf=2)
    mn, mn_gds = fake_mos(tmp_path, "sg13_hv_nmos", 4000, nf=2)
    placer = rows_mod.body_trigger(b, body, [[("MP", "rail", "gate", "rc"), ("MN", "ground", "gate", "rc")]],
                                   {"MP": mp, "MN": mn}, {mp: mp_gds, mn: mn_gds}, {})
    return body, placer


def _m1_margin(body, placer) -> float:
    """How far (um) the gate track's upper edge stays from the ring beyond M1.b (negative: closer)."""
    return body.ring.y0 - (placer.top() + 0.6 + 0.3 + rules.rule("M1_b"))


@pytest.fixture(scope="module")
def m1_edge(tmp_path_factory) -> int:
    """The PMOS height (nm) that puts the gate track exactly M1.b from the ring."""
    h0 = 10000
    body, placer = _trigger(tmp_path_factory.mktemp("m1_edge"), h0)
    margin = _m1_margin(body, placer)
    assert margin > 1
    return h0 + round(margin * 1000)


@pytest.mark.parametrize("short", [0, 1], ids=["at_the_limit", "1nm_inside"])
def test_m1_b_1nm_inside_is_drawn(tmp_path, m1_edge, short):
    """The gate track exactly M1.b from the ring (the limit is within it), and 1 nm farther: drawn."""
    body, placer = _trigger(tmp_path, m1_edge - short)
    assert _m1_margin(body, placer) == pytest.approx(short / 1000, abs=1e-9)
    assert "gate" in placer.net_spines


def test_m1_b_1nm_past_is_refused(tmp_path, m1_edge):
    with pytest.raises(kit.FidrailError, match=M1_MSG) as err:
        _trigger(tmp_path, m1_edge + 1)
    assert "\n" not in str(err.value)


def test_m1_b_rule_removed_is_an_error(tmp_path, monkeypatch, m1_edge):
    """M1.b not in the kit's rule table: an error naming it, never a trigger drawn without the check."""
    _no_rule(monkeypatch, "M1_b")
    with pytest.raises(kit.FidrailError, match="rule M1_b not in the kit's"):
        _trigger(tmp_path, m1_edge - 1)


# ---------------------------------------------------------------- the leakage budget

TERMS = ("i_off_a_per_um", "i_gate_a_per_um2", "i_off_p_a_per_um")   # clamp, capacitor, inverter PMOS
SPAN = 27720         # lcm(1..12): the clamp's total width divides evenly into every row count


def _figures(monkeypatch, vclass: str, **terms) -> None:
    """Synthetic unit figures: on-current such that every row count up to MAX_ROWS gives the same total
    width (so each term counts the same at every row count), the leakage terms as given (else 0)."""
    vc = model.voltage_class(vclass)
    unit = dict(i_on_a_per_um=vc["i_stress"] / (rc_clamp.FINGERS[vclass] * 0.1 * SPAN), i_off_a_per_um=0.0,
                cox_f_per_um2=1e-14, i_gate_a_per_um2=0.0, i_off_p_a_per_um=0.0)
    unit.update(terms)
    monkeypatch.setattr(model, "unit_figures", lambda v, finger_w=10.0: dict(unit))
    monkeypatch.setattr(model, "rppd_resistance", lambda l_um, w_um: 12500.0)


def _budget(vclass: str) -> float:
    return rc_clamp.LEAK_BUDGET * model.voltage_class(vclass)["i_leak_max"]


def _at_budget(monkeypatch, vclass: str, term: str) -> float:
    """The unit figure of `term` at which the counted leakage (that term alone) is the budget exactly."""
    _figures(monkeypatch, vclass)
    s = rc_clamp.size(vclass)
    width = {"i_off_a_per_um": s.clamp_rows * s.clamp_nf * s.clamp_wf, "i_gate_a_per_um2": s.cap_nf * s.cap_w * s.cap_l,
             "i_off_p_a_per_um": s.inv_p_nf * s.inv_p_wf}[term]
    x = _budget(vclass) / width
    for _ in range(8):
        _figures(monkeypatch, vclass, **{term: x})
        try:
            leak = rc_clamp.size(vclass).i_leak_est
        except kit.FidrailError:
            leak = math.inf
        if leak == _budget(vclass):
            return x
        x = math.nextafter(x, 0.0 if leak > _budget(vclass) else math.inf)
    raise AssertionError(f"no unit figure puts {term} at the budget exactly")


@pytest.mark.parametrize("vclass", ["lv", "hv"])
@pytest.mark.parametrize("term", TERMS)
@pytest.mark.parametrize("where", ["ulp_below", "at", "ulp_above"])
def test_leakage_budget_edge_per_term(monkeypatch, vclass, term, where):
    """Each term alone: at the budget exactly and one ulp of its unit figure below, the clamp is sized
    (one row, the counted leakage within the budget); one ulp above, no row count meets it: refused,
    one line."""
    x = _at_budget(monkeypatch, vclass, term)
    x = {"ulp_below": math.nextafter(x, 0.0), "at": x, "ulp_above": math.nextafter(x, math.inf)}[where]
    _figures(monkeypatch, vclass, **{term: x})
    if where == "ulp_above":
        with pytest.raises(kit.FidrailError, match=f"no clamp of <= {rc_clamp.MAX_ROWS} rows meets the leakage "
                                                   "budget") as err:
            rc_clamp.size(vclass)
        assert "\n" not in str(err.value)
    else:
        s = rc_clamp.size(vclass)
        assert s.clamp_rows == 1 and s.i_leak_est <= _budget(vclass)
        assert (s.i_leak_est == _budget(vclass)) is (where == "at")


@pytest.mark.parametrize("vclass", ["lv", "hv"])
def test_leakage_budget_past_refuses_every_generator_of_the_class(monkeypatch, tmp_path, vclass):
    """One ulp past the budget: every cell of the class refuses to build (each generator sizes from
    the RC clamp's sizing), before any layout is written."""
    x = math.nextafter(_at_budget(monkeypatch, vclass, "i_off_a_per_um"), math.inf)
    _figures(monkeypatch, vclass, i_off_a_per_um=x)
    names = [n for n, spec in registry.CELLS.items() if spec.vclass == vclass]
    assert len(names) == 4
    for name in names:
        with pytest.raises(kit.FidrailError, match="meets the leakage budget"):
            registry.cell(name).build(out_dir=tmp_path / name)
        assert not (tmp_path / name).exists()


@pytest.mark.parametrize("garble", ["term_missing", "nan"] + [f"nan_{t}" for t in TERMS])
def test_leakage_budget_input_removed_or_garbled_is_an_error(monkeypatch, garble):
    """A unit figure missing (KeyError) or NaN (the leakage then meets no budget): an error, never a
    sized clamp."""
    _figures(monkeypatch, "lv")
    if garble == "term_missing":
        unit = {k: v for k, v in model.unit_figures("lv").items() if k != "i_off_p_a_per_um"}
        monkeypatch.setattr(model, "unit_figures", lambda v, finger_w=10.0: dict(unit))
    elif garble == "nan":
        _figures(monkeypatch, "lv", **{t: math.nan for t in TERMS})
    else:
        _figures(monkeypatch, "lv", **{garble[len("nan_"):]: math.nan})
    with pytest.raises((kit.FidrailError, KeyError)):
        rc_clamp.size("lv")

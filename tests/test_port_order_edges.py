"""The LVS step's port-order check at its edges (fidrail.verification.lvs.port_order_difference and
run_lvs): the .SUBCKT's ports must be the LEF macro's pins, in the LEF's order. The kit's LVS matches
top-level pins by name, so it passes a .SUBCKT whose ports are listed in another order, while every
instance that connects by position puts the rails on the wrong pins; the step's verdict is a match
only when the kit matches and the order agrees.

Just inside: the same order (on every committed cell: its schematic CDL against its committed LEF,
and on a synthetic cell with its ports over continuation lines and parameters on its line); just
past: two neighbouring ports swapped (each pair alone, on each side: in the CDL and in the LEF), one
port left out or one added; the step's verdict follows the order alone with the kit's match held
fixed, and follows the kit's mismatch with the order right. Input removed or garbled (no .SUBCKT of
the cell, no MACRO, a garbled or missing LEF or CDL) is an error, never an agreement.

No kit LVS runs here: run_lvs is exercised with the kit's run stood in for (kit.run, lvs.read_run).
"""
from __future__ import annotations

import subprocess
from pathlib import Path

import pytest

from fidrail import kit
from fidrail.cells import registry
from fidrail.verification import lvs

pytestmark = pytest.mark.boundary

PORTS = ["iovdd", "iovss", "vdd", "vss"]


def _lef(path: Path, pins: list[str], macro: str = "c") -> Path:
    body = "".join(f"  PIN {p}\n    DIRECTION INOUT ;\n  END {p}\n" for p in pins)
    path.write_text(f"VERSION 5.7 ;\nMACRO {macro}\n  CLASS PAD POWER ;\n{body}END {macro}\nEND LIBRARY\n")
    return path


def _cdl(path: Path, ports: list[str], top: str = "c", wrap: bool = False, params: str = "") -> Path:
    head = f".SUBCKT {top} " + (" ".join(ports[:2]) + "\n+ " + " ".join(ports[2:]) if wrap else " ".join(ports))
    path.write_text(f"* {top}\n{head}{' ' + params if params else ''}\nR1 {ports[0] if ports else 'a'} 0 1k\n"
                    f".ENDS {top}\n")
    return path


def _swapped(order: list[str], i: int) -> list[str]:
    out = list(order)
    out[i], out[i + 1] = out[i + 1], out[i]
    return out


@pytest.mark.parametrize("name", sorted(registry.CELLS))
def test_committed_cells_agree(name):
    """Just inside, on the real data: every cell's schematic CDL lists its ports in its committed LEF's
    pin order."""
    spec = registry.cell(name)
    assert lvs.port_order_difference(spec.cdl, name, spec.lef) == ""
    assert lvs.subckt_ports(spec.cdl, name) == lvs.lef_pin_order(spec.lef, name)


@pytest.mark.parametrize("name", sorted(registry.CELLS))
@pytest.mark.parametrize("i", range(3))
def test_committed_cell_with_one_pair_swapped_fails(tmp_path, name, i):
    """Just past, on each committed cell: its .SUBCKT with one neighbouring pair swapped (each pair
    alone), the other ports in place: a difference naming both orders."""
    spec = registry.cell(name)
    order = lvs.subckt_ports(spec.cdl, name)
    cdl = _cdl(tmp_path / "c.cdl", _swapped(order, i), top=name)
    diff = lvs.port_order_difference(cdl, name, spec.lef)
    assert diff == (f".SUBCKT {name} ports ({' '.join(_swapped(order, i))}) differ from the LEF's pin order "
                    f"({' '.join(order)})")


@pytest.mark.parametrize("wrap, params", [(False, ""), (True, ""), (False, "w=1u"), (True, "m=2")])
def test_same_order_agrees(tmp_path, wrap, params):
    """Just inside: the same four ports in the LEF's order, on one line or over a '+' continuation,
    with parameters on the .SUBCKT line (no port)."""
    lef = _lef(tmp_path / "c.lef", PORTS)
    assert lvs.port_order_difference(_cdl(tmp_path / "c.cdl", PORTS, wrap=wrap, params=params), "c", lef) == ""


@pytest.mark.parametrize("side", ["cdl", "lef"])
@pytest.mark.parametrize("i", range(3))
def test_one_pair_swapped_alone_on_each_side(tmp_path, side, i):
    """Just past: one neighbouring pair the other way round, in the CDL or in the LEF alone."""
    ports, pins = (_swapped(PORTS, i), PORTS) if side == "cdl" else (PORTS, _swapped(PORTS, i))
    diff = lvs.port_order_difference(_cdl(tmp_path / "c.cdl", ports), "c", _lef(tmp_path / "c.lef", pins))
    assert diff and f"({' '.join(ports)})" in diff and f"({' '.join(pins)})" in diff, diff


@pytest.mark.parametrize("side", ["cdl", "lef"])
@pytest.mark.parametrize("i", range(4))
def test_one_port_left_out_alone(tmp_path, side, i):
    """One port (each in turn) missing from the CDL or from the LEF, the others in order: a difference."""
    short = PORTS[:i] + PORTS[i + 1:]
    ports, pins = (short, PORTS) if side == "cdl" else (PORTS, short)
    assert lvs.port_order_difference(_cdl(tmp_path / "c.cdl", ports), "c", _lef(tmp_path / "c.lef", pins))


@pytest.mark.parametrize("side", ["cdl", "lef"])
@pytest.mark.parametrize("where", [0, 2, 4])
def test_one_port_added_alone(tmp_path, side, where):
    """One port more on either side (at the start, in the middle, at the end): a difference."""
    long = PORTS[:where] + ["sub"] + PORTS[where:]
    ports, pins = (long, PORTS) if side == "cdl" else (PORTS, long)
    assert lvs.port_order_difference(_cdl(tmp_path / "c.cdl", ports), "c", _lef(tmp_path / "c.lef", pins))


# ---------------------------------------------------------------- the step's verdict: the kit's and the order's

def _run_lvs(tmp_path, monkeypatch, kit_match: bool, ports: list[str]) -> lvs.LvsResult:
    """run_lvs with the kit's run stood in for: its verdict `kit_match`; the CDL's ports `ports`
    against the LEF's PORTS."""
    monkeypatch.setattr(kit, "lvs_cmd", lambda *a, **kw: ["kit-lvs"])
    monkeypatch.setattr(kit, "run", lambda cmd, cwd=None, log=None, env=None, timeout=0:
                        subprocess.CompletedProcess(cmd, 0, "", None))
    outcome = ("Comparison mode: PASS (netlists match)." if kit_match
               else "Comparison mode: FAIL (netlists do not match).")
    monkeypatch.setattr(lvs, "read_run", lambda run_dir, top, rc, text, layout_netlist=False, log=None: lvs.LvsRun(
        kit_match, outcome, Path(run_dir) / "c.lvsdb", {}, Path(run_dir) / "c_extracted.cir"))
    cdl = _cdl(tmp_path / "c.cdl", ports)
    return lvs.run_lvs(tmp_path / "c.gds", cdl, "c", tmp_path / "run", lef=_lef(tmp_path / "c.lef", PORTS))


@pytest.mark.parametrize("kit_match", [True, False])
@pytest.mark.parametrize("swap", [None, 0, 1, 2])
def test_step_verdict_is_the_kit_and_the_order(tmp_path, monkeypatch, kit_match, swap):
    """The step matches only when the kit matches and the order agrees: with the kit's match, one pair
    swapped alone makes it a mismatch (the kit's verdict kept apart, the difference in the summary);
    with the kit's mismatch, the right order does not make it a match."""
    ports = PORTS if swap is None else _swapped(PORTS, swap)
    res = _run_lvs(tmp_path, monkeypatch, kit_match, ports)
    assert res.kit_match is kit_match
    assert res.match is (kit_match and swap is None), res
    assert bool(res.ports) is (swap is not None) and (res.ports in res.summary if res.ports else True)


def test_step_without_a_lef_checks_no_order(tmp_path, monkeypatch):
    """Without a LEF (a netlist of another kind) the step is the kit's verdict alone: nothing to order."""
    monkeypatch.setattr(kit, "lvs_cmd", lambda *a, **kw: ["kit-lvs"])
    monkeypatch.setattr(kit, "run", lambda cmd, cwd=None, log=None, env=None, timeout=0:
                        subprocess.CompletedProcess(cmd, 0, "", None))
    monkeypatch.setattr(lvs, "read_run", lambda *a, **kw: lvs.LvsRun(True, "PASS", tmp_path / "x.lvsdb", {}, None))
    res = lvs.run_lvs(tmp_path / "c.gds", _cdl(tmp_path / "c.cdl", _swapped(PORTS, 0)), "c", tmp_path / "run")
    assert res.match and res.ports == ""


# ---------------------------------------------------------------- input removed or garbled

GARBLED = {
    # id: (CDL text or None (no file), LEF text or None, what the error says)
    "cdl_without_the_subckt": (".SUBCKT other iovdd iovss vdd vss\n.ENDS\n", "lef", r"no '\.SUBCKT c'"),
    "cdl_empty": ("", "lef", r"no '\.SUBCKT c'"),
    "cdl_missing": (None, "lef", ""),
    "lef_without_the_macro": ("cdl", "VERSION 5.7 ;\nMACRO other\nEND other\nEND LIBRARY\n", "no MACRO c"),
    "lef_empty": ("cdl", "", "no MACRO"),
    "lef_cut_inside_the_macro": ("cdl", "VERSION 5.7 ;\nMACRO c\n  PIN iovdd\n", "truncated|ends inside"),
    "lef_binary": ("cdl", bytes(range(256)).decode("latin-1"), ""),
    "lef_missing": ("cdl", None, "cannot read LEF"),
}


@pytest.mark.parametrize("case", GARBLED)
def test_input_removed_or_garbled_is_an_error(tmp_path, case):
    cdl_text, lef_text, match = GARBLED[case]
    cdl, lef = tmp_path / "c.cdl", tmp_path / "c.lef"
    if cdl_text == "cdl":
        _cdl(cdl, PORTS)
    elif cdl_text is not None:
        cdl.write_text(cdl_text)
    if lef_text == "lef":
        _lef(lef, PORTS)
    elif lef_text is not None:
        lef.write_text(lef_text, encoding="latin-1")
    with pytest.raises((kit.FidrailError, OSError)) as err:
        lvs.port_order_difference(cdl, "c", lef)
    if isinstance(err.value, kit.FidrailError):
        assert "\n" not in str(err.value)
        if match:
            assert err.match(match)

"""Parasitic extraction (fidrail.verification.pex): Magic R+C and klayout-pex 2.5D.

The layout is made at test time (tests/cases/pex_small_layout.py: Magic's sg13g2 generators for
an sg13_lv_nmos nf=4 and an rppd, wired with klayout.db, rails labelled on Metal1 8/25) in
pytest's tmp folder; nothing is written into the repo. klayout-pex must be installed first:
bash fidrail/verification/install_kpex.sh.
"""
from __future__ import annotations

import re
import subprocess
import sys
from pathlib import Path

import pytest

from fidrail import kit
from fidrail.kit import FidrailError
from fidrail.verification import pex

CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(CASES))
import pex_small_layout  # noqa: E402

TOP = pex_small_layout.TOP
CDL = pex_small_layout.CDL
EXPECTED = {"sg13_lv_nmos": 4, "rppd": 1}      # Magic and kpex both write one instance per finger


@pytest.fixture(scope="module")
def layout(tmp_path_factory) -> Path:
    return pex_small_layout.build(tmp_path_factory.mktemp("layout"))


@pytest.fixture(scope="module")
def magic_netlist(layout, tmp_path_factory) -> Path:
    return pex.extract_magic(layout, TOP, tmp_path_factory.mktemp("magic"))


@pytest.fixture(scope="module", params=["RC", "CC"])
def kpex_netlist(request, layout, tmp_path_factory) -> tuple[str, Path]:
    return request.param, pex.extract_kpex(layout, TOP, CDL, tmp_path_factory.mktemp("kpex"),
                                           mode=request.param)


def run_op(netlist: Path, work: Path) -> str:
    """ngspice 45 with the kit models: load the netlist, bias the rails, run op."""
    kit.write_spiceinit(work)
    deck = work / "op.cir"
    deck.write_text(f"""* PEX netlist load test
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerDIO.lib dio_tt
.include {netlist}
X1 iovdd iovss vdd vss {TOP}
Viovdd iovdd 0 1.2
Viovss iovss 0 0
Vvdd vdd 0 0.8
Vvss vss 0 0
.control
op
print i(Viovdd) i(Vvdd)
.endc
.end
""")
    proc = subprocess.run(kit.ngspice_cmd(deck), cwd=work, env=kit.spice_env(), text=True,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, timeout=120)
    out = proc.stdout
    assert proc.returncode == 0, out[-2000:]
    assert not re.search(r"^\s*error", out, re.I | re.M), out[-2000:]
    assert "singular matrix" not in out, "floating node in the PEX netlist:\n" + out[-2000:]
    return out


def current(out: str, name: str) -> float:
    m = re.search(rf"^\s*i\({name}\)\s*=\s*(\S+)", out, re.I | re.M)
    assert m, out[-1500:]
    return float(m.group(1))


def check_common(path: Path, need_r: bool) -> dict:
    st = pex.netlist_stats(path, TOP)
    assert st["ports"] == list(pex.RAILS)
    assert st["devices"] == EXPECTED
    assert st["n_c"] > 0 and st["c_total_f"] > 0
    if need_r:
        assert st["n_r"] > 0 and st["r_total_ohm"] > 0
    text = path.read_text()
    assert len(re.findall(r"^\.subckt\b", text, re.I | re.M)) == 1
    return st


def test_magic_netlist(magic_netlist, tmp_path):
    st = check_common(magic_netlist, need_r=True)
    assert magic_netlist.name == f"{TOP}.magic_pex.spice"
    out = run_op(magic_netlist, tmp_path)
    # NMOS at Vgs = 0.8 V (gate fed through the rppd from vdd) conducts iovdd -> vss
    assert current(out, "Viovdd") < -1e-6
    assert abs(current(out, "Vvdd")) < 1e-6          # the gate draws no DC current
    assert st["n_r"] > 10


def test_kpex_netlist(kpex_netlist, tmp_path):
    mode, path = kpex_netlist
    st = check_common(path, need_r=(mode == "RC"))
    if mode == "CC":
        assert st["n_r"] == 0
    out = run_op(path, tmp_path)
    assert current(out, "Viovdd") < -1e-6
    assert abs(current(out, "Vvdd")) < 1e-6


def test_magic_antenna_diode(tmp_path):
    """Magic 8.3.629 segfaults in extraction with IHP antenna diodes; pex works around it."""
    gds = pex_small_layout.build(tmp_path / "layout", antenna=True)
    path = pex.extract_magic(gds, TOP, tmp_path / "pex")
    st = pex.netlist_stats(path, TOP)
    assert st["devices"] == {**EXPECTED, "dantenna": 1}
    assert st["n_r"] > 0 and st["n_c"] > 0
    assert "antenna" in path.read_text().split(".subckt")[0]
    run_op(path, tmp_path / "ng")


def test_split_rail_joined(tmp_path):
    """KLayout names unconnected pieces of one labelled rail iovdd, iovdd$1, …: they are joined
    to the rail (as Magic joins same-named labels), and other ports become internal nodes."""
    raw = tmp_path / "raw.spice"
    raw.write_text(f"""* raw
.SUBCKT {TOP} vss iovdd$1 vdd iovss sub! iovdd
X$1 iovdd g vss sub! sg13_lv_nmos w=1e-06 l=1.3e-07
X$2 vss sub! ptap1
R1 vdd g 10
C1 iovdd iovdd$1 1f
C2 iovdd$1 vss 2f
.ENDS {TOP}
""")
    path = pex._finish(raw, tmp_path / "out.spice", TOP, "klayout-pex", [], need_r=True)
    text = path.read_text()
    assert f".subckt {TOP} iovdd iovss vdd vss" in text
    assert "iovdd$1->iovdd" in text and "1 C between joined pieces dropped" in text
    assert "C2 iovdd vss 2f" in text and "iovdd$1 " not in text.split(".subckt")[1]
    assert "internal nodes: sub!" in text


def test_no_devices_is_an_error(tmp_path):
    import klayout.db as db
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(TOP)
    m1, txt = ly.layer(8, 0), ly.layer(8, 25)
    for i, rail in enumerate(pex.RAILS):
        top.shapes(m1).insert(db.Box(0, i * 2000, 10000, i * 2000 + 1000))
        top.shapes(txt).insert(db.Text(rail, db.Trans(500, i * 2000 + 500)))
    gds = tmp_path / "rails.gds"
    ly.write(str(gds))
    with pytest.raises(FidrailError, match="no devices"):
        pex.extract_magic(gds, TOP, tmp_path / "out")
    assert not (tmp_path / "out" / f"{TOP}.magic_pex.spice").exists()


def test_missing_cell_and_kpex(tmp_path, monkeypatch, layout):
    with pytest.raises(FidrailError, match="no cell"):
        pex.extract_magic(layout, "no_such_cell", tmp_path)
    monkeypatch.setenv("FIDRAIL_KPEX_VENV", str(tmp_path / "no-venv"))
    with pytest.raises(FidrailError, match="install_kpex.sh"):
        pex.extract_kpex(layout, TOP, CDL, tmp_path)
    with pytest.raises(FidrailError, match="mode"):
        pex.extract_kpex(layout, TOP, CDL, tmp_path, mode="XX")


def test_kpex_rc_through_driver(layout, tmp_path):
    """RC with the pad-cell R settings (kpex_driver.py: network simplification, no R report,
    merged rail-stack vias, fast summary): the settings are confirmed in the netlist header and it
    simulates."""
    path = pex.extract_kpex(layout, TOP, CDL, tmp_path, "RC", r_settings=pex.KPEX_FAST_R)
    text = path.read_text()
    assert "kpex_driver.py: simplify=True via_merge=0.5 merged_layers=" in text
    assert "fast_summary=True" in text
    check_common(path, need_r=True)
    out = run_op(path, tmp_path / "ng")
    assert current(out, "Viovdd") < -1e-6


def test_kpex_fast_summary_is_kpex_summary():
    """kpex_driver --fast-summary gives what kpex 0.6.12's own code gives, on random cases run in the
    kpex venv (tests/cases/kpex_fast_summary_check.py): the node sites' candidates, the distribution
    of areas and edges onto the nearest nodes (to rounding), the small-C merge (identical)."""
    py = pex.kpex_exe().parent / "python"
    proc = subprocess.run([str(py), str(CASES / "kpex_fast_summary_check.py"), "1"], text=True,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, timeout=300)
    assert proc.returncode == 0, proc.stdout[-3000:]
    assert float(proc.stdout.split()[1]) < 1e-9, proc.stdout


def test_kpex_timeout_kills_the_run(layout, tmp_path):
    """A hard timeout ends kpex and the klayout it started (own process group), as one-line error."""
    import os
    with pytest.raises(FidrailError, match=r"timed out after 1 s \(killed by its hang guard") as err:
        pex.extract_kpex(layout, TOP, CDL, tmp_path, "CC", timeout=1)
    assert "\n" not in str(err.value)
    assert not (tmp_path / f"{TOP}.kpex_cc.spice").exists()
    # nothing of that run is left running
    def cmdline(pid: str) -> str:
        try:
            return Path(f"/proc/{pid}/cmdline").read_bytes().decode(errors="replace")
        except OSError:
            return ""
    left = [p for p in os.listdir("/proc") if p.isdigit() and str(tmp_path) in cmdline(p)]
    assert not left, f"processes of the killed run still alive: {left}"

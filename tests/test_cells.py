"""Both RC clamps rebuilt from source, clean in the kit's DRC, matched in the kit's LVS, and a
copy with an opened guard-ring tie caught by LVS."""
from __future__ import annotations

import subprocess
from functools import lru_cache

import pytest

from fidrail import kit
from fidrail.cells import registry
from fidrail.verification.drc import run_drc
from fidrail.verification.lvs import run_lvs

CELLS = list(registry.CELLS)


def with_fault(fault: str) -> list[str]:
    """The cells whose generator draws this damaged copy (its FAULTS)."""
    return [n for n in CELLS if fault in getattr(registry.cell(n).generator, "FAULTS", {})]
CORES = kit.cores()


@lru_cache(maxsize=None)
def built(name: str):
    return registry.cell(name).build()


@pytest.mark.parametrize("name", CELLS)
def test_drc_zero_markers(name):
    res = run_drc(built(name), name, kit.BUILD / "test" / "drc" / name, cores=CORES)
    assert res.markers == 0, f"{name}: {res.by_rule}"


@pytest.mark.parametrize("name", CELLS)
def test_lvs_matches_hand_written_cdl(name):
    spec = registry.cell(name)
    res = run_lvs(built(name), spec.cdl, name, kit.BUILD / "test" / "lvs" / name)
    assert res.match, res.summary


@pytest.mark.parametrize("name", with_fault("ring_tie_open"))
def test_opened_guard_ring_tie_fails_lvs(name):
    spec = registry.cell(name)
    damaged = spec.build(fault="ring_tie_open")
    res = run_lvs(damaged, spec.cdl, name, kit.BUILD / "test" / "lvs_fault" / name)
    assert not res.match, f"LVS matched {name} with a guard-ring tie opened ({registry.cell(name).generator.FAULTS['ring_tie_open']})"


def test_unknown_cell_is_a_one_line_error():
    with pytest.raises(kit.FidrailError, match="unknown cell"):
        registry.cell("fidrail_clamp_nope")


def test_missing_pdk_is_a_one_line_error(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.FidrailError, match="PDK_ROOT is not set"):
        kit.pdk_root()


def test_flow_cli_unknown_cell_exit_code():
    proc = subprocess.run(["python3", "-m", "fidrail.flow", "build", "--cells", "nope"], cwd=kit.REPO,
                          capture_output=True, text=True)
    assert proc.returncode == 2 and "unknown cell" in proc.stderr and "Traceback" not in proc.stderr


def test_no_layout_waveform_or_extraction_output_committed():
    files = subprocess.run(["git", "ls-files"], cwd=kit.REPO, capture_output=True, text=True).stdout.split()
    bad = [f for f in files if f.endswith((".gds", ".gds.gz", ".oas", ".raw", ".ext", ".lvsdb", ".lyrdb", ".res.ext"))
           or f.startswith("build/")]
    assert not bad, bad


@pytest.mark.parametrize("name, fault", [(n, f) for f in ("contact_removed", "node_cut", "nets_crossed")
                                         for n in with_fault(f)])
def test_damaged_copy_fails_lvs(name, fault):
    spec = registry.cell(name)
    res = run_lvs(spec.build(fault=fault), spec.cdl, name, kit.BUILD / "test" / f"lvs_{fault}" / name)
    assert not res.match, f"LVS matched a copy with {fault}"


@pytest.mark.parametrize("name", CELLS)
def test_metal1_spacing_cut_fails_drc(name):
    from fidrail.verification.damage import metal1_spacing_cut
    out = kit.BUILD / "test" / "damage" / f"{name}_m1b.gds"
    metal1_spacing_cut(built(name), name, out)
    res = run_drc(out, name, kit.BUILD / "test" / "drc_m1b" / name, cores=CORES)
    assert "M1.b" in res.by_rule, res.by_rule

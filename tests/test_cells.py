"""Every cell rebuilt from source (conftest.library), clean in the kit's DRC (the session's one
batch run, conftest.drc_batch), matched in the kit's LVS, and its damaged copies caught."""
from __future__ import annotations

import subprocess
from concurrent.futures import ThreadPoolExecutor

import pytest

from fidrail import kit
from fidrail.cells import registry
from fidrail.verification.lvs import run_lvs

from conftest import M1B_CELL

CELLS = list(registry.CELLS)


LAYOUT_FAULTS = ("ring_tie_open", "contact_removed", "node_cut", "nets_crossed")


def with_fault(fault: str) -> list[str]:
    """The lv cell of each generator that draws this damaged copy (its FAULTS). The hv cell draws
    it with the same code on other rows; one copy per generator shows that LVS catches it."""
    return [n for n in CELLS if registry.cell(n).vclass == "lv"
            and fault in getattr(registry.cell(n).generator, "FAULTS", {})]


@pytest.fixture(scope="module")
def lvs(library) -> dict:
    """(cell, fault or None) -> the kit LVS of the good cells and of the damaged copies, run
    kit.cores() at a time (one LVS is one thread). The copies are built first, one after the
    other (the device generators share a cache)."""
    jobs = {(n, None): gds for n, gds in library.items()}
    for f in LAYOUT_FAULTS:
        for n in with_fault(f):
            jobs[(n, f)] = registry.cell(n).build(fault=f)

    def one(item):
        (name, fault), gds = item
        return (name, fault), run_lvs(gds, registry.cell(name).cdl, name,
                                      kit.BUILD / "test" / f"lvs_{fault or 'good'}" / name)
    with ThreadPoolExecutor(max_workers=kit.cores()) as pool:
        return dict(pool.map(one, jobs.items()))


@pytest.mark.parametrize("name", CELLS)
def test_drc_zero_markers(name, drc_batch):
    res = drc_batch[name]
    assert res.markers == 0, f"{name}: {res.by_rule}"


def test_drc_batch_no_marker_between_layouts(drc_batch):
    assert drc_batch[""].markers == 0, drc_batch[""].by_rule


@pytest.mark.parametrize("name", CELLS)
def test_lvs_matches_hand_written_cdl(name, lvs):
    res = lvs[(name, None)]
    assert res.match, res.summary


@pytest.mark.parametrize("name", with_fault("ring_tie_open"))
def test_opened_guard_ring_tie_fails_lvs(name, lvs):
    res = lvs[(name, "ring_tie_open")]
    assert not res.match, f"LVS matched {name} with a guard-ring tie opened ({registry.cell(name).generator.FAULTS['ring_tie_open']})"


def test_unknown_cell_is_a_one_line_error():
    with pytest.raises(kit.FidrailError, match="unknown cell"):
        registry.cell("fidrail_clamp_nope")


def test_missing_pdk_is_a_one_line_error(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.FidrailError, match="PDK_ROOT is not set"):
        kit.pdk_root()


def test_wrong_kit_folder_is_a_one_line_error(monkeypatch, tmp_path):
    """PDK_ROOT holding another kit's folder (the made-up `nokit`), not ihp-sg13g2."""
    (tmp_path / "nokit").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.FidrailError, match="no ihp-sg13g2 under PDK_ROOT") as err:
        kit.pdk_root()
    assert "\n" not in str(err.value)


def test_ngspice_gets_the_kit_whatever_pdk_says(monkeypatch):
    """The shell's PDK may name another kit (`nokit` here): ngspice is always given ihp-sg13g2."""
    monkeypatch.setenv("PDK", "nokit")
    assert kit.spice_env()["PDK"] == "ihp-sg13g2"


def test_flow_cli_unknown_cell_exit_code():
    proc = subprocess.run(["python3", "-m", "fidrail.flow", "build", "--cells", "nope"], cwd=kit.REPO,
                          capture_output=True, text=True)
    assert proc.returncode == 2 and "unknown cell" in proc.stderr and "Traceback" not in proc.stderr


# Layout, waveforms, extraction and place-and-route output, logs and process ids: built or left by a
# run, never sources (the brief: commit sources, small views, short reports, small plots).
NEVER_TRACKED = (".gds", ".gds.gz", ".oas", ".raw", ".ext", ".lvsdb", ".lyrdb", ".res.ext", ".spef", ".def",
                 ".log", ".pid")


def test_no_layout_waveform_or_extraction_output_committed():
    files = subprocess.run(["git", "ls-files"], cwd=kit.REPO, capture_output=True, text=True).stdout.split()
    bad = [f for f in files if f.endswith(NEVER_TRACKED) or f.startswith("build/")]
    assert not bad, bad


def test_gitignore_hides_run_output():
    """.gitignore hides what a run leaves beside the sources (the brief: .spef, .def, .log)."""
    probe = ["x.spef", "x.def", "x.log", "x.pid", "x.gds", "build/x"]
    proc = subprocess.run(["git", "check-ignore", "--no-index", *probe], cwd=kit.REPO,
                          capture_output=True, text=True)
    assert sorted(proc.stdout.split()) == sorted(probe), proc.stdout


@pytest.mark.parametrize("name, fault", [(n, f) for f in ("contact_removed", "node_cut", "nets_crossed")
                                         for n in with_fault(f)])
def test_damaged_copy_fails_lvs(name, fault, lvs):
    res = lvs[(name, fault)]
    assert not res.match, f"LVS matched {name} with {fault} ({registry.cell(name).generator.FAULTS[fault]})"


def test_metal1_spacing_cut_fails_drc(drc_batch):
    res = drc_batch[f"m1b:{M1B_CELL}"]
    assert "M1.b" in res.by_rule, res.by_rule

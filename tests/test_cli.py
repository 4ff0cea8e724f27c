"""Every entry point through its command line, given bad input: no kit under PDK_ROOT (a folder holding
only the made-up `nokit`), PDK_ROOT unset, a tool missing from PATH, an unknown cell, corner or check,
a bench whose ngspice fails.  Each must end with exactly one line on stderr, `error: …`, no traceback,
and exit 2 (README.md, exit codes); `--help` needs no kit and exits 0.

Each case runs `python3 -m <entry point>` in a subprocess with FIDRAIL_BUILD in pytest's tmp folder.
Bad input, no kit and a missing tool must stop the entry point before its first run: no simulation
deck may be written there.
"""
from __future__ import annotations

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from fidrail import kit

pytestmark = pytest.mark.boundary

CELL = "fidrail_clamp_rc_lv"
KIT_CLAMP = "sg13g2_IOPadVdd"
# a hang guard per subprocess, never reached: every case fails within a second or two
TIMEOUT = 120

# Every module with a command line (`if __name__ == "__main__":` in fidrail/), but kpex_driver, which
# runs inside the klayout-pex venv, started only by pex.py as its helper.
ENTRY_POINTS = ("fidrail.flow", "fidrail.report", "fidrail.report.comparison", "fidrail.study",
                "fidrail.verification.padring", "fidrail.verification.lef_check", "fidrail.simulation.run",
                "fidrail.simulation.extracted", "fidrail.simulation.network", "fidrail.unmet",
                "fidrail.frame.measure", "fidrail.views.lef", "fidrail.verification.block")
INTERNAL = ("fidrail.verification.kpex_driver",)

# Runs that need the kit, with arguments that are good otherwise; `{tmp}` is the test's tmp folder,
# so that nothing is written into the repo whatever happens.
KIT_RUNS = {
    "flow": ("fidrail.flow", ["all", "--cells", CELL]),
    "report": ("fidrail.report", ["--cells", CELL, "--corners", "tt", "--kinds", "", "--out", "{tmp}/library"]),
    "study": ("fidrail.study", ["--cells", CELL, "--samples", "1"]),
    "padring": ("fidrail.verification.padring", ["--run-dir", "{tmp}/padring"]),
    "padring-kit-evidence": ("fidrail.verification.padring", ["--kit-evidence", "--run-dir", "{tmp}/evidence"]),
    "run": ("fidrail.simulation.run", ["--cell", CELL, "--corners", "tt", "--checks", "leakage"]),
    "run-kit-clamp": ("fidrail.simulation.run", ["--cell", KIT_CLAMP, "--kind", "kit", "--corners", "tt"]),
    "extracted": ("fidrail.simulation.extracted", ["--cell", CELL, "--kinds", "magic", "--corners", "tt"]),
    "network": ("fidrail.simulation.network", []),
    "measure": ("fidrail.frame.measure", ["--out", "{tmp}/frame.yaml"]),
    "block": ("fidrail.verification.block", ["--stage", "floorplan", "--variants", "fidrail", "--run-dir",
                                             "{tmp}/block"]),
}


def _env(tmp: Path, **changes) -> dict:
    env = dict(os.environ, FIDRAIL_BUILD=str(tmp / "build"))
    for k, v in changes.items():
        if v is None:
            env.pop(k, None)
        else:
            env[k] = v
    return env


def cli(module: str, args: list[str], tmp: Path, **env_changes) -> subprocess.CompletedProcess:
    args = [a.replace("{tmp}", str(tmp)) for a in args]
    return subprocess.run([sys.executable, "-m", module, *args], cwd=kit.REPO, env=_env(tmp, **env_changes),
                          stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=TIMEOUT)


def decks(tmp: Path) -> list[Path]:
    """Simulation decks written under the test's build folder (the benches', the sizing's, the HBM
    network's): none, when the entry point stopped before its first run."""
    return [p for p in (tmp / "build").rglob("*") if p.suffix in (".cir", ".sp", ".spice")]


def assert_one_line_error(proc: subprocess.CompletedProcess, *words: str, tmp: Path | None = None) -> str:
    what = f"exit {proc.returncode}\nstdout:\n{proc.stdout[-2000:]}\nstderr:\n{proc.stderr[-3000:]}"
    assert "Traceback" not in proc.stderr + proc.stdout, what
    lines = proc.stderr.splitlines()
    assert len(lines) == 1 and lines[0].startswith("error: "), what
    for w in words:
        assert w in lines[0], what
    assert proc.returncode == 2, what
    if tmp is not None:
        assert not decks(tmp), f"a run started: {decks(tmp)[:3]}\n{what}"
    return lines[0]


@pytest.fixture
def nokit(tmp_path) -> Path:
    """A PDK_ROOT that holds another kit's folder (the made-up `nokit`), not ihp-sg13g2."""
    root = tmp_path / "pdk"
    (root / "nokit").mkdir(parents=True)
    return root


@pytest.fixture(scope="module")
def without(tmp_path_factory):
    """without(tool): a PATH like this one with `tool` gone: every folder of PATH that holds it is
    replaced by a folder of links to all of its other entries."""
    made = {}

    def path_without(tool: str) -> str:
        if tool not in made:
            base = tmp_path_factory.mktemp(f"path_without_{tool}")
            dirs = []
            for i, d in enumerate(os.environ.get("PATH", "").split(os.pathsep)):
                if d and (Path(d) / tool).exists():
                    mirror = base / str(i)
                    mirror.mkdir()
                    for entry in Path(d).iterdir():
                        if entry.name != tool:
                            (mirror / entry.name).symlink_to(entry)
                    d = str(mirror)
                dirs.append(d)
            made[tool] = os.pathsep.join(dirs)
            assert shutil.which(tool, path=made[tool]) is None
            assert shutil.which("python3", path=made[tool])     # the kit's scripts' Python stays
        return made[tool]

    return path_without


@pytest.fixture(scope="module")
def kit_here():
    """The tool and unknown-name cases get past the kit check: they need the kit this run has."""
    try:
        kit.pdk_root()
    except kit.FidrailError as exc:
        pytest.fail(f"these cases need the kit: {exc}")


# ---------------------------------------------------------------- every entry point is here

def test_every_entry_point_is_covered():
    found = set()
    for py in (kit.REPO / "fidrail").rglob("*.py"):
        if re.search(r'^if __name__ == "__main__":', py.read_text(), re.M):
            rel = py.relative_to(kit.REPO).with_suffix("")
            parts = rel.parts[:-1] if rel.name == "__main__" else rel.parts
            found.add(".".join(parts))
    assert found == set(ENTRY_POINTS) | set(INTERNAL)


def test_every_module_imports_without_the_kit(nokit, tmp_path):
    """No kit file is read at import (a rule, a path): --help and the kit's own one-line error
    must not need the kit."""
    code = ("import importlib, pkgutil, fidrail\n"
            "for m in pkgutil.walk_packages(fidrail.__path__, 'fidrail.'):\n"
            "    importlib.import_module(m.name)\n"
            "print('ok')\n")
    proc = subprocess.run([sys.executable, "-c", code], cwd=kit.REPO, env=_env(tmp_path, PDK_ROOT=str(nokit)),
                          capture_output=True, text=True, timeout=TIMEOUT)
    assert proc.returncode == 0 and proc.stdout.strip() == "ok" and not proc.stderr, proc.stderr[-3000:]


# ---------------------------------------------------------------- --help

@pytest.mark.parametrize("module", ENTRY_POINTS)
def test_help_without_the_kit(module, nokit, tmp_path):
    proc = cli(module, ["--help"], tmp_path, PDK_ROOT=str(nokit))
    assert proc.returncode == 0 and proc.stdout.startswith("usage:") and not proc.stderr, \
        f"exit {proc.returncode}\n{proc.stderr[-3000:]}"


# ---------------------------------------------------------------- the kit

@pytest.mark.parametrize("case", KIT_RUNS)
def test_wrong_kit(case, nokit, tmp_path):
    module, args = KIT_RUNS[case]
    proc = cli(module, args, tmp_path, PDK_ROOT=str(nokit))
    assert_one_line_error(proc, f"no ihp-sg13g2 under PDK_ROOT={nokit}", tmp=tmp_path)


@pytest.mark.parametrize("case", KIT_RUNS)
def test_kit_unset(case, tmp_path):
    module, args = KIT_RUNS[case]
    proc = cli(module, args, tmp_path, PDK_ROOT=None)
    assert_one_line_error(proc, "PDK_ROOT is not set", tmp=tmp_path)


def test_unmet_needs_no_kit(nokit, tmp_path):
    proc = cli("fidrail.unmet", [], tmp_path, PDK_ROOT=str(nokit))
    assert proc.returncode == 0 and not proc.stderr and "row(s) unmet" in proc.stdout, proc.stderr[-3000:]


def test_comparison_without_study_results(nokit, tmp_path):
    proc = cli("fidrail.report.comparison", ["--study", "{tmp}/study", "--out", "{tmp}/reports"], tmp_path,
               PDK_ROOT=str(nokit))
    assert_one_line_error(proc, "no study results under", tmp=tmp_path)
    assert not (tmp_path / "reports").exists()


def test_comparison_garbled_summary(tmp_path):
    (tmp_path / "study" / CELL).mkdir(parents=True)
    (tmp_path / "study" / CELL / "summary.json").write_text('{"cell": ')
    proc = cli("fidrail.report.comparison", ["--study", "{tmp}/study", "--out", "{tmp}/reports"], tmp_path)
    assert_one_line_error(proc, "summary.json: not a study summary", tmp=tmp_path)


# ---------------------------------------------------------------- a tool missing

TOOL_RUNS = {
    "ngspice": ["flow", "report", "study", "padring", "run", "run-kit-clamp", "network"],
    "magic": ["flow", "padring", "report-magic", "extracted"],
    "klayout": ["flow-report", "report-kpex"],
    "openroad": ["padring", "block"],
    "yosys": ["block"],
}
MORE_RUNS = {
    "report-magic": ("fidrail.report", ["--cells", CELL, "--corners", "tt", "--kinds", "magic",
                                        "--out", "{tmp}/library"]),
    "report-kpex": ("fidrail.report", ["--cells", CELL, "--corners", "tt", "--kinds", "kpex",
                                       "--out", "{tmp}/library"]),
    "flow-report": ("fidrail.flow", ["report", "--cells", CELL]),
}


@pytest.mark.parametrize("tool, case", [(t, c) for t, cs in TOOL_RUNS.items() for c in cs])
def test_missing_tool(tool, case, tmp_path, without, kit_here):
    module, args = {**KIT_RUNS, **MORE_RUNS}[case]
    proc = cli(module, args, tmp_path, PATH=without(tool))
    assert_one_line_error(proc, f"'{tool}' not found on PATH", tmp=tmp_path)


# ---------------------------------------------------------------- unknown names

UNKNOWN = {
    "flow-cell": ("fidrail.flow", ["build", "--cells", "fidrail_clamp_nope"], "unknown cell 'fidrail_clamp_nope'"),
    "flow-no-cell": ("fidrail.flow", ["build", "--cells"], "no cell given"),
    "report-cell": ("fidrail.report", ["--cells", "fidrail_clamp_nope", "--out", "{tmp}/library"],
                    "unknown cell 'fidrail_clamp_nope'"),
    "report-corner": ("fidrail.report", ["--cells", CELL, "--corners", "tt,xx", "--out", "{tmp}/library"],
                      "unknown corner 'xx'"),
    "study-cell": ("fidrail.study", ["--cells", "fidrail_clamp_nope"], "unknown cell 'fidrail_clamp_nope'"),
    "study-corner": ("fidrail.study", ["--cells", CELL, "--corners", "tt,xx"], "unknown corner 'xx'"),
    "study-samples": ("fidrail.study", ["--cells", CELL, "--samples", "0"], "--samples 0: give at least 1"),
    "run-cell": ("fidrail.simulation.run", ["--cell", "nosuchcell"], "unknown cell 'nosuchcell'"),
    "run-corner": ("fidrail.simulation.run", ["--cell", CELL, "--corners", "xx"], "unknown corner 'xx'"),
    "run-check": ("fidrail.simulation.run", ["--cell", CELL, "--checks", "leakage,nope"], "unknown check 'nope'"),
    "extracted-cell": ("fidrail.simulation.extracted", ["--cell", "fidrail_clamp_nope", "--kinds", "magic"],
                       "unknown cell 'fidrail_clamp_nope'"),
    "extracted-corner": ("fidrail.simulation.extracted", ["--cell", CELL, "--corners", "xx"], "unknown corner 'xx'"),
    "padring-cores": ("fidrail.verification.padring", ["--cores", "0", "--run-dir", "{tmp}/padring"],
                      "--cores 0: give at least 1"),
    "block-cores": ("fidrail.verification.block", ["--cores", "0", "--run-dir", "{tmp}/block"],
                    "--cores 0: give at least 1"),
    "block-variant": ("fidrail.verification.block", ["--variants", "gcd", "--run-dir", "{tmp}/block"],
                      "unknown variant 'gcd'"),
    "block-final-one-variant": ("fidrail.verification.block", ["--variants", "kit", "--run-dir", "{tmp}/block"],
                                "--stage final compares the two blocks"),
}


@pytest.mark.parametrize("case", UNKNOWN)
def test_unknown_name(case, tmp_path, kit_here):
    module, args, message = UNKNOWN[case]
    assert_one_line_error(cli(module, args, tmp_path), message, tmp=tmp_path)
    for run_dir in ("padring", "block"):
        assert not (tmp_path / run_dir).exists(), f"{case}: {run_dir}/ written"


@pytest.fixture
def tiny_gds(tmp_path) -> Path:
    """A layout that holds one empty cell, `other`."""
    import klayout.db as db
    ly = db.Layout()
    ly.create_cell("other")
    path = tmp_path / "tiny.gds"
    ly.write(str(path))
    return path


LEF = f"library/{CELL}/{CELL}.lef"


def test_lef_check_unknown_cell(tiny_gds, nokit, tmp_path):
    """The cell must be in the layout (bad input else); the LEF check needs no kit."""
    proc = cli("fidrail.verification.lef_check", ["--lef", LEF, "--gds", str(tiny_gds), "--cell", "nope"],
               tmp_path, PDK_ROOT=str(nokit))
    assert_one_line_error(proc, "has no cell nope")


def test_lef_check_missing_files(tmp_path):
    proc = cli("fidrail.verification.lef_check", ["--lef", "{tmp}/none.lef", "--gds", "{tmp}/none.gds",
                                                   "--cell", CELL], tmp_path)
    assert_one_line_error(proc, "no LEF at")


def test_lef_check_macro_missing_is_a_failed_check(tiny_gds, tmp_path):
    """A layout cell the LEF has no MACRO for: the LEF check fails (1), a result on stdout."""
    proc = cli("fidrail.verification.lef_check", ["--lef", LEF, "--gds", str(tiny_gds), "--cell", "other"], tmp_path)
    assert proc.returncode == 1 and not proc.stderr and "no MACRO other" in proc.stdout, proc.stderr


def test_views_lef_unknown_cell(tiny_gds, tmp_path):
    proc = cli("fidrail.views.lef", ["--cell", "nope", "--gds", str(tiny_gds), "--out", "{tmp}/x.lef"], tmp_path)
    assert_one_line_error(proc, "nope")
    assert not (tmp_path / "x.lef").exists()


def test_frame_measure_unwritable_out(tmp_path, kit_here):
    (tmp_path / "file").write_text("")
    proc = cli("fidrail.frame.measure", ["--out", "{tmp}/file/frame.yaml"], tmp_path)
    assert_one_line_error(proc, "cannot write", "frame.yaml")


def test_argparse_usage_error(tmp_path):
    """argparse's own: its usage line, then the error, exit 2; no traceback."""
    proc = cli("fidrail.flow", ["nostep"], tmp_path)
    assert proc.returncode == 2 and "Traceback" not in proc.stderr, proc.stderr
    assert proc.stderr.startswith("usage:") and "invalid choice: 'nostep'" in proc.stderr.splitlines()[-1]


# ---------------------------------------------------------------- a run in ERROR is no failed check

@pytest.fixture
def failing_ngspice(tmp_path) -> str:
    """PATH with an `ngspice` first that prints an error and exits 1, as a broken install would: every
    run ends in ERROR at once."""
    bin_ = tmp_path / "bin"
    bin_.mkdir()
    fake = bin_ / "ngspice"
    fake.write_text("#!/bin/sh\necho 'Error: this ngspice cannot run' >&2\nexit 1\n")
    fake.chmod(0o755)
    return f"{bin_}{os.pathsep}{os.environ.get('PATH', '')}"


def test_run_bench_in_error_exits_2(failing_ngspice, tmp_path, kit_here):
    proc = cli("fidrail.simulation.run", ["--cell", CELL, "--corners", "tt", "--checks", "leakage"], tmp_path,
               PATH=failing_ngspice)
    assert_one_line_error(proc, "1 bench run(s) ended in ERROR", "schematic tt leakage")


def test_network_run_in_error_exits_2(failing_ngspice, tmp_path, kit_here):
    proc = cli("fidrail.simulation.network", [], tmp_path, PATH=failing_ngspice)
    assert_one_line_error(proc)


# ---------------------------------------------------------------- bad input writes nothing
# Each case: exit 2, one line `error: …`, no traceback, and not one file or folder more under the
# test's tmp folder, which holds the build folder (FIDRAIL_BUILD) and every --out / --run-dir given.

def tree(root: Path) -> set[str]:
    """Every file and folder under `root`, relative to it."""
    return {str(p.relative_to(root)) for p in root.rglob("*")}


def assert_refused(proc: subprocess.CompletedProcess, tmp: Path, before: set[str], *words: str) -> str:
    line = assert_one_line_error(proc, *words, tmp=tmp)
    written = sorted(tree(tmp) - before)
    assert not written, f"written: {written[:5]}\n{line}"
    return line


BAD_INPUT = {
    # an empty comma list names nothing: an error, never every cell (study) or a run of nothing
    "study-cells-empty": ("fidrail.study", ["--cells", "", "--samples", "1"], "no cell given (--cells)"),
    "study-cells-commas": ("fidrail.study", ["--cells", ",", "--samples", "1"], "no cell given (--cells)"),
    # a netlist kind names a folder under build/sim/<cell>/: a path would write outside build/
    "run-kind-path": ("fidrail.simulation.run", ["--cell", CELL, "--kind", "../../..", "--corners", "tt",
                                                 "--checks", "leakage"], "--kind '../../..': not a name"),
    "run-kind-subfolder": ("fidrail.simulation.run", ["--cell", CELL, "--kind", "a/b", "--corners", "tt",
                                                      "--checks", "leakage"], "--kind 'a/b': not a name"),
    # run() reads no checks as every check
    "run-checks-empty": ("fidrail.simulation.run", ["--cell", CELL, "--corners", "tt", "--checks", ""],
                         "no check given (--checks)"),
    "extracted-cell-empty": ("fidrail.simulation.extracted", ["--cell", "", "--kinds", "magic", "--corners", "tt"],
                             "no cell given (--cell)"),
    "extracted-corners-empty": ("fidrail.simulation.extracted", ["--cell", CELL, "--kinds", "magic",
                                                                 "--corners", ""], "no corner given (--corners)"),
    "extracted-kinds-empty": ("fidrail.simulation.extracted", ["--cell", CELL, "--kinds", "", "--corners", "tt"],
                              "no extraction kind given (--kinds)"),
    "extracted-checks-empty": ("fidrail.simulation.extracted", ["--cell", CELL, "--kinds", "magic",
                                                                "--corners", "tt", "--checks", ""],
                               "no check given (--checks)"),
    "extracted-jobs-0": ("fidrail.simulation.extracted", ["--cell", CELL, "--kinds", "magic", "--corners", "tt",
                                                          "--jobs", "0"], "--jobs 0: give at least 1"),
    # flow's --cells takes a comma list as every other entry point does
    "flow-cells-comma-list": ("fidrail.flow", ["build", "--cells", f"fidrail_clamp_nope,{CELL}"],
                              "unknown cell 'fidrail_clamp_nope' "),
    "flow-cells-empty": ("fidrail.flow", ["build", "--cells", ""], "no cell given (--cells)"),
}


@pytest.mark.parametrize("case", BAD_INPUT)
def test_bad_input(case, tmp_path):
    module, args, message = BAD_INPUT[case]
    before = tree(tmp_path)
    assert_refused(cli(module, args, tmp_path), tmp_path, before, message)


def _study_summary(study: Path) -> Path:
    """A study summary of CELL with every key the comparison reads (fidrail.study writes them) and
    its mc.json; returns the summary's path."""
    from fidrail.simulation import figures
    from fidrail.study import corners, montecarlo
    d = study / CELL
    d.mkdir(parents=True)
    stats = {"n": 2, "min": 1e-9, "p1": 1e-9, "median": 1e-9, "p99": 1e-9, "max": 1e-9, "missing": 0}
    samples = {c: {} for c in montecarlo.CHECKS}
    for key in montecarlo.FIGURES:
        for seed in ("1", "2"):
            samples[figures.BY_KEY[key].check].setdefault(seed, {})[key] = 1e-9
    (d / "mc.json").write_text(json.dumps({"samples": samples}))
    s = {"cell": CELL, "klass": "lv", "kind": "schematic", "netlist": "schematic CDL", "area_um2": 1e4,
         "corners": {k: {"tt": 1e-9} for k in corners.FIGURES}, "not_passing": {}, "ramp_cost": {"tt": {}},
         "mc": {"n_seeds": 2, "seeds": [1, 2], "samples_per_s": {c: 1.0 for c in montecarlo.CHECKS},
                "figures": {k: dict(stats) for k in montecarlo.FIGURES}}}
    path = d / "summary.json"
    path.write_text(json.dumps(s))
    return path


def test_comparison_reads_a_whole_summary(tmp_path):
    """The summary the other cases cut keys from is one the comparison writes a report of."""
    _study_summary(tmp_path / "study")
    proc = cli("fidrail.report.comparison", ["--study", "{tmp}/study", "--out", "{tmp}/reports"], tmp_path)
    assert proc.returncode == 0 and not proc.stderr, proc.stderr[-3000:]
    assert (tmp_path / "reports" / "comparison.md").is_file()


def _drop(s: dict, path: tuple) -> None:
    for k in path[:-1]:
        s = s[k]
    del s[path[-1]]


@pytest.mark.parametrize("key", ["klass", "netlist", "area_um2", "not_passing", "corners", "corners.v_peak",
                                 "corners.i_leak", "mc", "mc.seeds", "mc.n_seeds", "mc.samples_per_s",
                                 "mc.figures", "mc.figures.i_leak"])
def test_comparison_summary_without_a_key(key, tmp_path):
    """Valid JSON that lacks a key the report reads: one line naming the file and the key, nothing
    written (no reports folder, no plots)."""
    path = _study_summary(tmp_path / "study")
    s = json.loads(path.read_text())
    _drop(s, tuple(key.split(".")))
    path.write_text(json.dumps(s))
    before = tree(tmp_path)
    proc = cli("fidrail.report.comparison", ["--study", "{tmp}/study", "--out", "{tmp}/reports"], tmp_path)
    assert_refused(proc, tmp_path, before, f"{path}: not a study summary", f"no key '{key}'")


@pytest.mark.parametrize("change, words", [
    ({"corners": {"v_peak": None}}, "'corners.v_peak' is None, not a mapping"),
    ({"area_um2": "big"}, "'area_um2' is 'big', not a number"),
    ({"cell": "fidrail_clamp_other_lv"}, "is not its folder's"),
    ({"klass": "mv"}, "its class 'mv' is none of lv, hv"),
], ids=["figure-not-a-mapping", "area-not-a-number", "cell-not-its-folder", "class-unknown"])
def test_comparison_summary_of_wrong_shape(change, words, tmp_path):
    path = _study_summary(tmp_path / "study")
    path.write_text(json.dumps(dict(json.loads(path.read_text()), **change)))
    before = tree(tmp_path)
    proc = cli("fidrail.report.comparison", ["--study", "{tmp}/study", "--out", "{tmp}/reports"], tmp_path)
    assert_refused(proc, tmp_path, before, "not a study summary", words)


def test_comparison_summary_without_its_mc_json(tmp_path):
    path = _study_summary(tmp_path / "study")
    path.with_name("mc.json").unlink()
    before = tree(tmp_path)
    proc = cli("fidrail.report.comparison", ["--study", "{tmp}/study", "--out", "{tmp}/reports"], tmp_path)
    assert_refused(proc, tmp_path, before, "mc.json: no Monte Carlo record of the study")


@pytest.mark.parametrize("kinds", ["magic", "kpex", "magic,kpex"])
def test_extracted_without_klayout_pex(kinds, tmp_path, kit_here):
    """klayout-pex extracts the kpex kind and its Python TICER-reduces every R+C netlist, Magic's
    included: missing, it is found before the layout is built or anything extracted, in seconds."""
    before = tree(tmp_path)
    proc = cli("fidrail.simulation.extracted", ["--cell", CELL, "--kinds", kinds, "--corners", "tt"], tmp_path,
               FIDRAIL_KPEX_VENV=str(tmp_path / "no-kpex"))
    assert_refused(proc, tmp_path, before, f"klayout-pex not installed in {tmp_path / 'no-kpex'}")


@pytest.mark.parametrize("text", ["", "# nothing unmet\n"], ids=["empty", "comments-only"])
def test_unmet_release_with_no_list(text, tmp_path):
    """An empty file is not the empty list (`[]`): no release may be cut from it."""
    (tmp_path / "unmet.yaml").write_text(text)
    before = tree(tmp_path)
    proc = cli("fidrail.unmet", ["--release", "--file", "{tmp}/unmet.yaml"], tmp_path)
    assert_refused(proc, tmp_path, before, "unmet.yaml: holds no list")
    assert not proc.stdout


def test_lef_check_lef_given_as_gds(nokit, tmp_path):
    """KLayout reads a LEF as a layout: given as the GDS it is bad input, not 50 pins off their metal."""
    before = tree(tmp_path)
    proc = cli("fidrail.verification.lef_check", ["--lef", LEF, "--gds", LEF, "--cell", CELL], tmp_path,
               PDK_ROOT=str(nokit))
    assert_refused(proc, tmp_path, before, f"cannot read GDS {LEF}: not a GDSII stream")
    assert not proc.stdout


@pytest.mark.parametrize("out, words", [
    ("{tmp}/missing/x.lef", "no folder"),
    ("{tmp}/folder", "is a folder"),
], ids=["missing-folder", "a-folder"])
def test_views_lef_out_unwritable(out, words, tiny_gds, tmp_path):
    (tmp_path / "folder").mkdir()
    before = tree(tmp_path)
    proc = cli("fidrail.views.lef", ["--cell", CELL, "--gds", str(tiny_gds), "--out", out], tmp_path)
    assert_refused(proc, tmp_path, before, "--out", words)


def test_views_lef_has_no_class_option(tiny_gds, tmp_path):
    """The class is the cell's own (the registry's): there is no option to write another, and one
    given is argparse's usage error (exit 2), nothing written."""
    before = tree(tmp_path)
    proc = cli("fidrail.views.lef", ["--cell", CELL, "--gds", str(tiny_gds), "--class", "hv",
                                     "--out", "{tmp}/x.lef"], tmp_path)
    assert proc.returncode == 2 and "Traceback" not in proc.stderr, proc.stderr
    assert "unrecognized arguments: --class hv" in proc.stderr.splitlines()[-1], proc.stderr
    assert tree(tmp_path) == before


def test_views_lef_without_cell(tiny_gds, tmp_path):
    """--cell is required: argparse's usage line, then its error, exit 2; nothing written."""
    before = tree(tmp_path)
    proc = cli("fidrail.views.lef", ["--gds", str(tiny_gds), "--out", "{tmp}/x.lef"], tmp_path)
    assert proc.returncode == 2 and "Traceback" not in proc.stderr, proc.stderr
    assert proc.stderr.startswith("usage:"), proc.stderr
    assert "the following arguments are required: --cell" in proc.stderr.splitlines()[-1], proc.stderr
    assert tree(tmp_path) == before


def test_flow_verify_before_build(tmp_path, kit_here):
    """No layout built: one line naming the step to run, before the kit DRC starts."""
    before = tree(tmp_path)
    proc = cli("fidrail.flow", ["verify", "--cells", CELL], tmp_path)
    gds = tmp_path / "build" / "cells" / CELL / f"{CELL}.gds"
    line = assert_refused(proc, tmp_path, before)
    assert line == (f"error: verify: no layout of {CELL} ({gds}): run `python3 -m fidrail.flow build "
                    f"--cells {CELL}` first"), line


@pytest.mark.parametrize("cells", [[f"{CELL},fidrail_clamp_rc_hv"], [CELL, "fidrail_clamp_rc_hv"]],
                         ids=["comma-list", "names-apart"])
def test_flow_cells_both_ways(cells, tmp_path, kit_here):
    """`--cells a,b` as every entry point takes it, and `--cells a b`: the same two cells."""
    before = tree(tmp_path)
    proc = cli("fidrail.flow", ["verify", "--cells", *cells], tmp_path)
    assert_refused(proc, tmp_path, before, f"no layout of {CELL}, fidrail_clamp_rc_hv",
                   f"--cells {CELL},fidrail_clamp_rc_hv`")


@pytest.mark.parametrize("flow_home, words", [
    ("{tmp}/noflow", "no platforms/ihp-sg13g2 under FLOW_HOME="),
    (None, "FLOW_HOME is not set"),
], ids=["wrong", "unset"])
def test_padring_flow_home_before_the_run_folder(flow_home, words, tmp_path, kit_here):
    before = tree(tmp_path)
    env = {"FLOW_HOME": flow_home.replace("{tmp}", str(tmp_path)) if flow_home else None}
    proc = cli("fidrail.verification.padring", ["--run-dir", "{tmp}/padring"], tmp_path, **env)
    assert_refused(proc, tmp_path, before, words)
    assert not (tmp_path / "padring").exists()


def test_flow_verify_outside_git(tmp_path, kit_here):
    """The sources outside a git checkout (GIT_DIR pointing nowhere): the report's rows could name no
    commit, so `flow verify` stops with one line before the kit DRC starts, and writes nothing."""
    before = tree(tmp_path)
    proc = cli("fidrail.flow", ["verify", "--cells", CELL], tmp_path, GIT_DIR=str(tmp_path / "nogit"))
    assert_refused(proc, tmp_path, before, "no commit of the sources", "run from a git checkout")

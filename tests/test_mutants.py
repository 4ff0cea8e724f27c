"""The checking code's planted bugs (tests/mutants/): each a patch that turns one realistic defect
into a gate, its verdict or its input reading (a `>` made `>=`, a term ignored, a limit raised
tenfold, a count one short, an edge compared with itself), applied to a copy of the project in
pytest's tmp folder. The tests its header names ("Caught by:") must fail on the copy, and pass on an
undamaged copy made the same way. The product holds no switch for any of them.

Each patch begins "Deliberate test bug:" and says what it breaks. The named tests are fast ones (no
cell build, no kit DRC or LVS of a cell): about 3 s a patch.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from fidrail import kit

MUTANTS = Path(__file__).parent / "mutants"
PATCHES = sorted(MUTANTS.glob("*.patch"))
HEADER = "Deliberate test bug:"
# what a copy of the project needs for its tests to run as here
COPIED = ("fidrail", "tests", "library", "unmet.yaml", "pyproject.toml", "Makefile", "README.md")
TIMEOUT = 900       # hang guard of one pytest run of a copy


def caught_by(patch: Path) -> list[str]:
    m = re.search(r"^Caught by: (.+)$", patch.read_text(), re.M)
    assert m, f"{patch.name}: no 'Caught by:' line"
    return m.group(1).split()


def project_copy(root: Path, patch: Path | None) -> Path:
    """The project's files under `root`, with `patch` applied (a patch that no longer applies fails)."""
    for name in COPIED:
        src = kit.REPO / name
        if src.is_dir():
            shutil.copytree(src, root / name, ignore=shutil.ignore_patterns("__pycache__", "*.pyc"))
        else:
            shutil.copy(src, root / name)
    if patch is not None:
        # no repository above the copy: git apply then patches the files as they are
        env = {**os.environ, "GIT_CEILING_DIRECTORIES": str(root.parent)}
        proc = subprocess.run(["git", "apply", "-p1", str(patch)], cwd=root, env=env, capture_output=True, text=True)
        assert proc.returncode == 0, f"{patch.name} no longer applies: {proc.stderr.strip()}"
    return root


def run_tests(root: Path, tests: list[str], build: Path) -> subprocess.CompletedProcess:
    env = {**os.environ, "PYTHONPATH": str(root), "FIDRAIL_BUILD": str(build)}
    return subprocess.run([sys.executable, "-m", "pytest", "-q", "-x", "-p", "no:cacheprovider", *tests],
                          cwd=root, env=env, capture_output=True, text=True, timeout=TIMEOUT)


@pytest.fixture(scope="module")
def outcomes(tmp_path_factory) -> dict:
    """patch name (None: the undamaged control) -> the pytest run of its copy; kit.cores() copies at
    once (each run is one Python process)."""
    tmp = tmp_path_factory.mktemp("mutants")

    def one(patch):
        name = patch.stem if patch else "undamaged"
        root = project_copy(tmp / name / "copy", patch)
        tests = caught_by(patch) if patch else sorted({t for p in PATCHES for t in caught_by(p)})
        return (patch.name if patch else None), (tests, run_tests(root, tests, tmp / name / "build"))
    with ThreadPoolExecutor(max_workers=kit.cores()) as pool:
        return dict(pool.map(one, [None, *PATCHES]))


def test_every_patch_says_what_it_breaks():
    assert PATCHES, "no planted bug under tests/mutants"
    for p in PATCHES:
        text = p.read_text()
        assert text.startswith(HEADER), f"{p.name} does not begin with '{HEADER}'"
        for t in caught_by(p):
            path = t.split("::")[0]
            assert (kit.REPO / path).is_file(), f"{p.name}: no {path}"


def test_undamaged_copy_passes(outcomes):
    """The control: every test a patch names passes on a copy without any patch."""
    _, proc = outcomes[None]
    assert proc.returncode == 0, proc.stdout[-3000:] + proc.stderr[-2000:]


@pytest.mark.boundary
@pytest.mark.parametrize("patch", PATCHES, ids=[p.stem for p in PATCHES])
def test_planted_bug_is_caught(patch, outcomes):
    tests, proc = outcomes[patch.name]
    # 1: tests ran and one failed; anything else (a collection error, no test) is no catch
    assert proc.returncode == 1, (f"{patch.name} not caught by {' '.join(tests)} "
                                  f"(exit {proc.returncode}):\n{proc.stdout[-3000:]}{proc.stderr[-2000:]}")

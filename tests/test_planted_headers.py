"""The headers of the planted bugs (tests/mutants/*.patch, the damage list's tests/damage/* files):
each says in its first lines what it breaks and what must catch it. Only what a program can check
is checked here; whether the prose is true of the product is read, not tested (the catch itself is
tests/test_mutants.py's and the damage tests', which run the bugs).

Checked, for every mutant patch and every damage file:
- the header exists and begins "Deliberate test bug:" (a .py damage: its leading comment block; a
  patch: the text before the diff), and holds some words after them;
- every test the header names ("Caught by:" of a mutant, "tests/<file>.py::<test>" in any header)
  is a file under tests/ that defines that test function;
- every "`old` made `new`" of the header: `old` is on a line the patch removes and `new` on a line
  it adds (whitespace as the header's lines wrap it aside);
- every product function a mutant's header names (a word with an underscore that a `def` of
  fidrail/ defines, or module.function) is defined in a file the patch changes or in a module of
  fidrail/ that imports one of them (where the changed code is called from);
- every name a damage header gives in parentheses as one word with an underscore, or as a dotted
  path (the check that must catch it: `(check_lef_pins)`, `(fidrail.verification.ring_nets)`), is
  a function of fidrail/ or a module of it;
- a damage header names the check its list entry gives (CHECK_WORDS) and, for a DRC entry, its rule;
- every patch applies to the current tree (`git apply --check`).
"""
from __future__ import annotations

import os
import re
import subprocess
from pathlib import Path

import pytest

import damaged
from fidrail import kit

HEADER = "Deliberate test bug:"
TESTS = kit.REPO / "tests"
PRODUCT = kit.REPO / "fidrail"
MUTANTS = sorted((TESTS / "mutants").glob("*.patch"))
DAMAGES = damaged.load()
# the words by which a damage header names the check of its list entry (tests/damage/list.yaml)
CHECK_WORDS = {"drc": "DRC", "lvs": "LVS", "pulse": "HBM pulse", "leakage": "leakage",
               "lef_pins": "check_lef_pins", "lef_obs": "check_lef_obs", "kit_pins": "check_kit_pins",
               "views": "stale_views", "runs": "ERROR", "ring_bands": "ring_nets"}
TEST_REF = re.compile(r"\btests/[\w/]+\.py(?:::\w+)?")


def header(path: Path) -> str:
    """The planted bug's header as written: a patch's text before its diff, a .py file's leading
    comment block (without the '# ')."""
    text = path.read_text()
    if path.suffix == ".patch":
        m = re.search(r"^(--- a/|diff --git )", text, re.M)
        assert m, f"{path.name}: no diff"
        return text[:m.start()]
    lines = []
    for ln in text.splitlines():
        if not ln.startswith("#"):
            break
        lines.append(ln[2:] if ln.startswith("# ") else ln[1:])
    return "\n".join(lines)


def flat(text: str) -> str:
    return " ".join(text.split())


def patch_sides(path: Path) -> tuple[str, str, set[str]]:
    """(removed lines, added lines, files changed) of a unified diff."""
    removed, added, files = [], [], set()
    for ln in path.read_text().splitlines():
        if ln.startswith("+++ b/"):
            files.add(ln[6:].split("\t")[0].strip())
        elif ln.startswith("--- a/"):
            continue
        elif ln.startswith("-"):
            removed.append(ln[1:])
        elif ln.startswith("+"):
            added.append(ln[1:])
    return flat("\n".join(removed)), flat("\n".join(added)), files


def product_defs() -> dict[str, set[Path]]:
    out: dict[str, set[Path]] = {}
    for f in PRODUCT.rglob("*.py"):
        for m in re.finditer(r"^\s*def (\w+)\(", f.read_text(), re.M):
            out.setdefault(m.group(1), set()).add(f)
    return out


DEFS = product_defs()


def ref_problem(ref: str) -> str | None:
    """Why a test reference tests/<file>.py[::<name>] does not resolve, or None."""
    path, _, name = ref.partition("::")
    f = kit.REPO / path
    if not f.is_file() or TESTS not in f.resolve().parents:
        return f"{ref}: no file {path} under tests/"
    name = name.split("[")[0]
    if name and not re.search(rf"^def {re.escape(name)}\(", f.read_text(), re.M):
        return f"{ref}: {path} defines no test {name}"
    return None



def dotted_exists(name: str) -> bool:
    """fidrail.a.b names a module of the product (a file or a package), or a function defined in
    the module fidrail.a."""
    parts = name.split(".")
    path = kit.REPO.joinpath(*parts)
    if path.with_suffix(".py").is_file() or (path / "__init__.py").is_file():
        return True
    module = path.parent.with_suffix(".py")
    return module.is_file() and bool(re.search(rf"^def {re.escape(parts[-1])}\(", module.read_text(), re.M))


def apply_check(patch: Path) -> subprocess.CompletedProcess:
    # no repository above the checkout: git apply then checks against the files as they are
    env = {**os.environ, "GIT_CEILING_DIRECTORIES": str(kit.REPO.parent)}
    return subprocess.run(["git", "apply", "--check", "-p1", str(patch)], cwd=kit.REPO, env=env,
                          capture_output=True, text=True)


def made_pairs(head: str) -> list[tuple[str, str]]:
    return re.findall(r"`([^`]+)` made `([^`]+)`", flat(head))


def _pairs_problems(name: str, head: str, patch: Path) -> list[str]:
    removed, added, _ = patch_sides(patch)
    out = []
    for old, new in made_pairs(head):
        if flat(old) not in removed:
            out.append(f"{name}: `{old}` is on no line the patch removes")
        if flat(new) not in added:
            out.append(f"{name}: `{new}` is on no line the patch adds")
    return out


def _begins(name: str, head: str) -> list[str]:
    if not head.startswith(HEADER):
        return [f"{name}: does not begin with '{HEADER}'"]
    if len(flat(head)) <= len(HEADER) + 10:
        return [f"{name}: '{HEADER}' says nothing after it"]
    return []


# ---------------------------------------------------------------- mutants (tests/mutants)

def test_there_are_planted_bugs():
    assert MUTANTS, "no patch under tests/mutants"
    assert DAMAGES, "no entry in tests/damage/list.yaml"


@pytest.mark.parametrize("patch", MUTANTS, ids=[p.stem for p in MUTANTS])
def test_mutant_header(patch):
    head = header(patch)
    problems = _begins(patch.name, head)
    caught = re.findall(r"^Caught by: (.+)$", head, re.M)
    if len(caught) != 1:
        problems.append(f"{patch.name}: {len(caught)} 'Caught by:' lines, expected 1")
    for ref in (caught[0].split() if caught else []):
        if not TEST_REF.fullmatch(ref):
            problems.append(f"{patch.name}: 'Caught by' names {ref!r}, not tests/<file>.py[::<test>]")
        elif why := ref_problem(ref):
            problems.append(f"{patch.name}: {why}")
    # the tests named elsewhere in the header (the 'Caught by:' line's are above)
    for ref in TEST_REF.findall(re.sub(r"^Caught by: .*$", "", head, flags=re.M)):
        if why := ref_problem(ref):
            problems.append(f"{patch.name}: {why}")
    problems += _pairs_problems(patch.name, head, patch)
    assert not problems, "\n".join(problems)


def _importers(files: set[Path]) -> set[Path]:
    """The modules of fidrail/ that import one of `files` (by module name on an import line)."""
    stems = {f.stem for f in files}
    out = set()
    for f in PRODUCT.rglob("*.py"):
        imports = "\n".join(ln for ln in f.read_text().splitlines() if re.match(r"\s*(from|import)\s", ln))
        if any(re.search(rf"\b{re.escape(s)}\b", imports) for s in stems):
            out.add(f)
    return out


@pytest.mark.parametrize("patch", MUTANTS, ids=[p.stem for p in MUTANTS])
def test_mutant_header_functions_are_where_the_patch_is(patch):
    head = header(patch)
    _, _, changed = patch_sides(patch)
    files = {kit.REPO / f for f in changed}
    near = files | _importers({f for f in files if f.suffix == ".py"})
    problems = []
    for word in sorted(set(re.findall(r"\b[A-Za-z_]\w*_\w*\b", head)) & set(DEFS)):
        if not DEFS[word] & near:
            where = sorted(map(kit.display_path, DEFS[word]))
            problems.append(f"{patch.name}: {word} is defined in {where}, neither in the patched "
                            f"{sorted(changed)} nor in a module importing it")
    for mod, name in re.findall(r"\b([a-z_]\w*)\.([a-z_]\w*)\b", head):
        where = [f for f in DEFS.get(name, ()) if f.stem == mod]
        if where and not set(where) & near:
            problems.append(f"{patch.name}: {mod}.{name} is neither in the patched {sorted(changed)} "
                            "nor in a module importing it")
    assert not problems, "\n".join(problems)


@pytest.mark.parametrize("patch", MUTANTS, ids=[p.stem for p in MUTANTS])
def test_mutant_applies(patch):
    proc = apply_check(patch)
    assert proc.returncode == 0, f"{patch.name} no longer applies: {proc.stderr.strip()}"


# ---------------------------------------------------------------- the damage list (tests/damage)

@pytest.mark.parametrize("d", DAMAGES, ids=[d.id for d in DAMAGES])
def test_damage_header(d):
    head = header(d.path)
    problems = _begins(d.path.name, head)
    text = flat(head)
    word = CHECK_WORDS.get(d.check)
    if word is None:
        problems.append(f"{d.id}: check {d.check!r} has no words in CHECK_WORDS here")
    elif word not in text:
        problems.append(f"{d.id}: the header does not name its check {d.check} ({word!r})")
    if d.rule and d.rule not in text:
        problems.append(f"{d.id}: the header does not name the DRC rule {d.rule}")
    if d.alone and "alone" not in text:
        problems.append(f"{d.id}: the header does not say that {d.check} fails alone")
    for ref in TEST_REF.findall(head):
        if why := ref_problem(ref):
            problems.append(f"{d.id}: {why}")
    for name in re.findall(r"\(([A-Za-z_][\w.]*)\)", text):
        if name.startswith("fidrail.") and not dotted_exists(name):
            problems.append(f"{d.id}: ({name}) is no module or function of fidrail/")
        elif "." not in name and "_" in name and name not in DEFS:
            problems.append(f"{d.id}: ({name}) is no function of fidrail/")
    if d.path.suffix == ".patch":
        problems += _pairs_problems(d.path.name, head, d.path)
    assert not problems, "\n".join(problems)


@pytest.mark.parametrize("d", [d for d in DAMAGES if d.view == "generator"],
                         ids=[d.id for d in DAMAGES if d.view == "generator"])
def test_damage_patch_applies(d):
    proc = apply_check(d.path)
    assert proc.returncode == 0, f"{d.path.name} no longer applies: {proc.stderr.strip()}"

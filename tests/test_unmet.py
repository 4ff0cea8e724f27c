"""unmet.yaml, the one list of expected failures: well formed, every row pointing at a test that
exists or a command of the project, no other skip or xfail anywhere, and the release gate."""
from __future__ import annotations

import re
import subprocess
import sys

import pytest

from fidrail import kit, unmet


def _collected() -> set[str]:
    """Node ids of the whole test suite, as the CI run collects it."""
    proc = subprocess.run([sys.executable, "-m", "pytest", "--collect-only", "-q", "tests"], cwd=kit.REPO,
                          capture_output=True, text=True)
    assert proc.returncode == 0, proc.stdout[-2000:] + proc.stderr[-2000:]
    return {ln.strip() for ln in proc.stdout.splitlines() if "::" in ln}


def test_every_row_points_at_a_test_or_a_command():
    rows = unmet.load()
    ids = _collected()
    lost = [f"{r.id}: {r.where}" for r in rows if r.test_id and r.test_id not in ids]
    assert not lost, "rows naming no collected test: " + "; ".join(lost)
    bad = [f"{r.id}: {why}" for r in rows if not r.test_id and (why := unmet.command_problem(r.where))]
    assert not bad, "rows naming no command of the project: " + "; ".join(bad)


# Written so that this file does not match its own pattern.
_SKIPS = re.compile(r"pytest\.(skip|importorskip)\b|mark\.(skip|skipif|xfail)\b|\.xfail\(|" + "skip" + r"if\(")


def test_no_skip_or_xfail_but_the_list():
    """The only expected failures are the list's: the one xfail marker is conftest's, fed by it."""
    found = []
    for path in sorted(list((kit.REPO / "tests").rglob("*.py")) + list((kit.REPO / "fidrail").rglob("*.py"))):
        if path.name == "test_unmet.py":
            continue
        for n, line in enumerate(path.read_text().splitlines(), 1):
            if _SKIPS.search(line):
                found.append(f"{path.relative_to(kit.REPO)}:{n}: {line.strip()}")
    hook = "tests/conftest.py"
    assert [f for f in found if not f.startswith(hook)] == [], found
    assert len([f for f in found if f.startswith(hook)]) == 1, found


@pytest.mark.parametrize("text, message", [
    ("- {id: a, kind: figure, what: w, where: make test, since: 2026-12-17}", "missing measured, limit"),
    ("- {id: a, kind: wish, what: w, where: make test, since: 2026-12-17}", "kind 'wish'"),
    ("- {id: A b, kind: cell, what: w, where: make test, since: 2026-12-17}", "is not short lower-case"),
    ("- {id: a, kind: cell, what: w, where: make test, since: soon}", "not a date"),
    ("- {id: a, kind: cell, what: w, since: 2026-12-17}", "missing where"),
    ("- {id: a, kind: cell, what: w, where: make test, since: 2026-12-17, owner: x}", "unknown field"),
    ("- {id: a, kind: cell, what: w, where: make test, since: 2026-12-17}\n"
     "- {id: a, kind: cell, what: v, where: make test, since: 2026-12-17}", "id a twice"),
    ("rows: {}", "must be a list"),
    ("- [", "not YAML"),
    ("", "holds no list"),
    ("# a comment, no list", "holds no list"),
])
def test_malformed_list_is_a_one_line_error(tmp_path, text, message, capsys):
    f = tmp_path / "unmet.yaml"
    f.write_text(text + "\n")
    with pytest.raises(kit.FidrailError, match=re.escape(message)):
        unmet.load(f)
    assert unmet.main(["--file", str(f)]) == 2
    err = capsys.readouterr().err.strip()
    assert err.startswith("error: ") and "\n" not in err


@pytest.mark.parametrize("where, ok", [
    ("python3 -m fidrail.unmet", True),
    ("python3 -m fidrail.nosuchmodule --x", False),
    ("python3 -m json.tool", False),
    ("make padring", True),
    ("make nosuchtarget", False),
    ("run it by hand", False),
])
def test_command_rows_are_checked(where, ok):
    assert (unmet.command_problem(where) is None) == ok


def test_list_printed_with_its_count(capsys):
    rows = unmet.load()
    assert unmet.main([]) == 0
    out = capsys.readouterr().out
    assert out.rstrip().endswith(f"{len(rows)} row(s) unmet")
    for r in rows:
        assert r.id in out


def _release(tmp_path, text: str) -> subprocess.CompletedProcess:
    f = tmp_path / "unmet.yaml"
    f.write_text(text)
    return subprocess.run(["make", "-s", "release", f"UNMET={f}", f"RELEASE_DIR={tmp_path / 'out'}"],
                          cwd=kit.REPO, capture_output=True, text=True)


def test_release_refused_while_a_row_is_unmet(tmp_path):
    proc = _release(tmp_path, "- {id: a, kind: cell, what: not built, where: make test, since: 2026-12-17}\n")
    assert proc.returncode == 2, proc.stdout + proc.stderr
    ours = [ln for ln in proc.stderr.splitlines() if not ln.startswith("make")]
    assert len(ours) == 1 and ours[0].startswith("error: no release while unmet.yaml holds 1 row"), proc.stderr
    assert not (tmp_path / "out").exists()


def test_release_cut_when_the_list_is_empty(tmp_path):
    proc = _release(tmp_path, "[]\n")
    assert proc.returncode == 0, proc.stdout + proc.stderr
    (archive,) = (tmp_path / "out").glob("fidrail-*.tar.gz")
    assert archive.stat().st_size > 1000


# ------------------------------------------------------------------ edges

@pytest.mark.boundary
@pytest.mark.parametrize("where, ok", [
    ("make", False),                       # no target: the whole build, which shows no row
    ("make -s", False),
    ("make UNMET=x", False),
    ("make release", True),
    ("make -s release UNMET=x", True),
    ("make nosuchtarget", False),
    ("make release nosuchtarget", False),
    ("make .PHONY", False),
    ("python3 -m", False),
    ("python3 -m fidrail.unmet", True),
    ("python3", False),
    ("", False),
])
def test_command_row_edges(where, ok):
    why = unmet.command_problem(where)
    assert (why is None) == ok, why
    if why:
        assert "\n" not in why


_GOOD = ("- {id: a, kind: cell, what: w, where: make test, since: 2026-12-17}\n",
         "- {id: c, kind: figure, what: w, measured: 2 V, limit: 1 V, where: make study, since: 2026-12-17}\n")


@pytest.mark.boundary
@pytest.mark.parametrize("bad, message", [
    ("- {id: b, kind: cell, what: w, since: 2026-12-17}\n", "unmet.yaml row 2 (b): missing where"),
    ("- {id: b, kind: figure, what: w, limit: 1 V, where: make test, since: 2026-12-17}\n",
     "unmet.yaml row 2 (b): missing measured"),
    ("- {id: b, kind: wish, what: w, where: make test, since: 2026-12-17}\n", "unmet.yaml row 2 (b): kind 'wish'"),
    ("- {id: b, kind: cell, what: [w, where: make test, since: 2026-12-17}\n", "line 2"),
    ("- id: b\n", "unmet.yaml row 2 (b): missing kind, what, where, since"),
])
def test_one_bad_row_among_good_ones(tmp_path, bad, message, capsys):
    """One malformed row between two good ones: the whole list is refused, in one line naming the row
    (the YAML's line when the file does not parse)."""
    f = tmp_path / "unmet.yaml"
    f.write_text(_GOOD[0] + bad + _GOOD[1])
    with pytest.raises(kit.FidrailError, match=re.escape(message)) as exc:
        unmet.load(f)
    assert "\n" not in str(exc.value)
    assert unmet.main(["--file", str(f), "--release"]) == 2
    err = capsys.readouterr().err.strip()
    assert err.startswith("error: ") and "\n" not in err
    f.write_text(_GOOD[0] + _GOOD[1])
    assert [r.id for r in unmet.load(f)] == ["a", "c"]


def _gate(tmp_path, text: str) -> subprocess.CompletedProcess:
    """The release gate as `make release` runs it, on a list of our own."""
    f = tmp_path / "unmet.yaml"
    f.write_text(text)
    return subprocess.run([sys.executable, "-m", "fidrail.unmet", "--release", "--file", str(f)], cwd=kit.REPO,
                          capture_output=True, text=True)


@pytest.mark.boundary
@pytest.mark.parametrize("text, code", [
    ("[]\n", 0),
    ("", 2),                                    # an empty file is no list: the empty list is []
    ("# nothing unmet\n", 2),                   # nor is a file of comments only
    (_GOOD[0], 2),                              # exactly one row
    (_GOOD[0] + _GOOD[1], 2),
    ("- [\n", 2),                               # a list that cannot be read allows nothing
])
def test_release_gate_edges(tmp_path, text, code):
    proc = _gate(tmp_path, text)
    assert proc.returncode == code, proc.stdout + proc.stderr
    if code:
        assert proc.stderr.startswith("error: ") and proc.stderr.count("\n") == 1, proc.stderr
    else:
        assert "the release may be cut" in proc.stdout and not proc.stderr


def test_list_reads_at_100_columns():
    """Every printed line within unmet.WIDTH (100) columns, stated here apart; a command wrapped at
    its spaces with a shell continuation still reads, joined, as the row's command."""
    out = unmet.table(unmet.load())
    assert unmet.WIDTH == 100
    assert max(map(len, out.splitlines())) <= 100, max(out.splitlines(), key=len)
    for r in unmet.load():
        block = out.split(f"{r.id} (", 1)[1].split("\n\n", 1)[0]
        where = block.split("  where:    ", 1)[1]
        assert " ".join(ln.strip().rstrip("\\").strip() for ln in where.splitlines()) == r.where


def test_list_into_a_closed_pipe_is_no_traceback():
    proc = subprocess.run(f"{sys.executable} -m fidrail.unmet | head -n 1", shell=True, cwd=kit.REPO,
                          capture_output=True, text=True)
    assert proc.stdout.startswith("Unmet figures") and proc.stderr == "", proc.stderr


def test_rows_give_the_clamp_width_of_the_cdl():
    """A row that names the clamp width of a cell says what the cell's schematic CDL gives for its
    clamp NMOS MNC (W = w, the total over its fingers), never a width of an older sizing."""
    from fidrail.simulation import cells
    named = 0
    for r in unmet.load():
        m = re.search(r"\bW (\d+(?:\.\d+)?) um\b", r.what)
        if not m:
            continue
        cell = re.match(r"(fidrail_clamp_\w+):", r.what).group(1)
        cdl = (cells.SCHEMATICS / f"{cell}.cdl").read_text()
        w = re.search(r"^MNC \S+ \S+ \S+ \S+ \S+ w=(\d+(?:\.\d+)?)u\b", cdl, re.M)
        assert w, f"{cell}: no clamp MNC in its CDL"
        assert float(m.group(1)) == float(w.group(1)), (r.id, m.group(1), w.group(1))
        named += 1
    assert named >= 4

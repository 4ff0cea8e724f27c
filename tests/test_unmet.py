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


# ------------------------------------------------------------------ pinned failures

def _row_text(fails: str, kind: str = "figure") -> str:
    extra = "measured: 2 V, limit: 1 V, " if kind == "figure" else ""
    return (f"- {{id: p, kind: {kind}, what: w, {extra}where: 'tests/test_x.py::test_y', since: 2026-12-17, "
            f"fails: {fails}}}\n")


@pytest.mark.boundary
@pytest.mark.parametrize("fails, message", [
    ("[]", "pins its failure"),
    ("x", "pins its failure"),
    ("[{run: r, term: t}]", "missing kind"),
    ("[{run: r, term: t, kind: WRONG}]", "kind 'WRONG'"),
    ("[{run: r, term: t, kind: FAIL, value: 1.0}]", "value and factor go together"),
    ("[{run: r, term: t, kind: FAIL, value: 1.0, factor: 0.999}]", "factor 0.999"),
    ("[{run: r, term: t, kind: FAIL, value: 0, factor: 2}]", "no finite non-zero number"),
    ("[{run: r, term: t, kind: FAIL, value: .nan, factor: 2}]", "no finite non-zero number"),
    ("[{run: r, term: t, kind: FAIL}]", "pins its measured value"),
    ("[{run: r, term: t, kind: FAIL, value: 1.0, factor: 2, note: x}]", "unknown field"),
])
def test_fails_malformed_is_an_error(tmp_path, fails, message):
    f = tmp_path / "unmet.yaml"
    f.write_text(_row_text(fails))
    with pytest.raises(kit.FidrailError, match=re.escape(message)):
        unmet.load(f)


@pytest.mark.boundary
def test_fails_where_they_belong(tmp_path):
    """A test row without `fails` is refused; a command row with it too; factor 1 (exactly) and a
    check row's FAIL without a value are read."""
    f = tmp_path / "unmet.yaml"
    f.write_text("- {id: p, kind: check, what: w, where: 'tests/test_x.py::test_y', since: 2026-12-17}\n")
    with pytest.raises(kit.FidrailError, match="pins its failure"):
        unmet.load(f)
    f.write_text("- {id: p, kind: check, what: w, where: make test, since: 2026-12-17, "
                 "fails: [{run: r, term: t, kind: ERROR}]}\n")
    with pytest.raises(kit.FidrailError, match="names a command"):
        unmet.load(f)
    f.write_text(_row_text("[{run: r, term: t, kind: FAIL, value: -2.5, factor: 1}]"))
    (row,) = unmet.load(f)
    assert row.fails == (unmet.Pin("r", "t", "FAIL", -2.5, 1.0),)
    f.write_text(_row_text("[{run: r, term: t, kind: FAIL}]", kind="check"))
    assert unmet.load(f)[0].fails == (unmet.Pin("r", "t", "FAIL"),)


P = unmet.Pin
F = unmet.Failure


@pytest.mark.boundary
@pytest.mark.parametrize("value, ok", [(2.0, True), (1.0, True), (4.0, True), (0.999999, False), (4.000001, False),
                                       (-2.0, False), (None, False), (float("inf"), False)])
def test_pin_value_at_its_factor(value, ok):
    """A pinned value 2 x/ 2: 1 and 4 inside, a hair past either end, the other sign, no value or an
    infinite one outside."""
    problems = unmet.pin_problems([P("tt pulse/typical", "v_max", "FAIL", 2.0, 2.0)],
                                  [F("tt pulse/typical", "v_max", "FAIL", value)])
    assert (problems == []) == ok, problems


@pytest.mark.boundary
def test_pin_each_term_of_the_match():
    """The row's failure exactly passes; each way of differing is named alone: another run (another
    tester, another corner), another term, the other kind (ERROR for FAIL and the reverse), a pin
    no failure meets; patterns match the run and the term."""
    pins = [P("ss pulse/typical_2kv", "error", "ERROR"), P("library/*_ss.lib", "voltage_map *", "FAIL", 1.2, 1.0)]
    right = [F("ss pulse/typical_2kv", "error", "ERROR"), F("library/a_ss.lib", "voltage_map VDD", "FAIL", 1.2),
             F("library/b_ss.lib", "voltage_map IOVDD", "FAIL", 1.2)]
    assert unmet.pin_problems(pins, right) == []
    cases = {
        "another tester": right + [F("ss pulse/typical", "v_max", "FAIL", 1.1)],
        "another corner": right + [F("tt pulse/typical_2kv", "error", "ERROR")],
        "another term": right + [F("library/a_ss.lib", "nom_temperature", "FAIL", 25.0)],
        "kind swapped": [F("ss pulse/typical_2kv", "error", "FAIL")] + right[1:],
        "pin not met": right[1:],
    }
    for why, found in cases.items():
        problems = unmet.pin_problems(pins, found)
        assert len(problems) == 1, (why, problems)
    assert unmet.pin_problems([P("r", "t", "FAIL")], [F("r", "t", "ERROR")]) != []
    assert unmet.pin_problems([P("r", "t", "ERROR")], [F("r", "t", "FAIL")]) != []


def test_every_test_row_pins_its_failure():
    """Every row naming a test pins at least one failure; a figure row's FAIL pins carry its value."""
    for r in unmet.load():
        if r.test_id:
            assert r.fails, r.id
            if r.kind == "figure":
                assert all(p.value is not None for p in r.fails if p.kind == "FAIL"), r.id
        else:
            assert not r.fails, r.id


def _outcome(args: list[str], env: dict | None = None) -> str:
    import os
    proc = subprocess.run([sys.executable, "-m", "pytest", "-q", "-rfExX", "-p", "no:cacheprovider", *args],
                          cwd=kit.REPO, capture_output=True, text=True, timeout=900,
                          env=None if env is None else {**os.environ, **env})
    return proc.stdout + proc.stderr


def test_row_without_its_failure_kit_is_no_expected_failure(tmp_path):
    """With PDK_ROOT at an empty folder the Liberty PVT tests cannot read the kit: they fail, never
    pass as the row's expected failure."""
    empty = tmp_path / "nokit"
    empty.mkdir()
    out = _outcome(["tests/test_spec_kit.py::test_liberty_pvt_is_the_kits"], {"PDK_ROOT": str(empty)})
    assert "3 failed" in out and "xfail" not in out.lower(), out[-3000:]


@pytest.mark.boundary
def test_pin_one_pattern_with_two_kinds():
    """A pattern pinned as FAIL and as ERROR (the kit's IO cells in the ring's LVS: mismatched, or
    skipped): each failure meets the pin of its kind; a kind of the two gone is named."""
    pins = [P("sg13g2_*", "lvs", "FAIL"), P("sg13g2_*", "lvs", "ERROR")]
    both = [F("sg13g2_Corner", "lvs", "FAIL"), F("sg13g2_IOPadIn", "lvs", "ERROR")]
    assert unmet.pin_problems(pins, both) == []
    assert unmet.pin_problems(pins, both[:1]) == ["pinned but not found: sg13g2_* lvs: ERROR"]
    assert unmet.pin_problems(pins, both + [F("fidrail_clamp_rc_lv", "lvs", "FAIL")]) == \
        ["not pinned: fidrail_clamp_rc_lv lvs: FAIL"]

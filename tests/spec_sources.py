"""The readers of the kit's process specification (SG13G2 Process Specification Rev. 1.2) that the
`spec` tests share (tests/test_spec_process.py, tests/test_spec_kit.py): its PDF read with `pdftotext
-layout`, a row of its tables found by name with its numbers placed in the Min / Target / Max columns
by their position on the line, a measurement condition of its Attachment A; the comparers of the
voltage classes' cites (voltage_classes.yaml) with it, text in and differences out; and the check that
a test module's docstring table names tests that exist. A source that cannot be read, a row not in it
or a number that does not parse is a SourceError, never a value. The kit's other files are read by
tests/kit_sources.py."""
from __future__ import annotations

import math
import re
import shutil
import statistics
import subprocess
import unicodedata
from dataclasses import dataclass, field
from pathlib import Path

SPEC_DOC = "SG13G2 Process Specification Rev. 1.2"
COLUMNS = ("min", "target", "max")


class SourceError(Exception):
    """A source that cannot be read or a row that is not in it: the comparison cannot run (a failure)."""


# ---------------------------------------------------------------- reading the process specification

def pdf_text(pdf: Path, exe: str = "pdftotext") -> str:
    """`pdftotext -layout <pdf> -`; SourceError (one line) when the tool is missing or fails."""
    tool = shutil.which(exe)
    if tool is None:
        raise SourceError(f"'{exe}' not found on PATH (Debian package poppler-utils): cannot read {pdf}")
    try:
        proc = subprocess.run([tool, "-layout", str(pdf), "-"], capture_output=True, text=True, timeout=120)
    except subprocess.TimeoutExpired:
        raise SourceError(f"{exe} -layout {pdf} did not finish within 120 s") from None
    if proc.returncode != 0:
        raise SourceError(f"{exe} -layout {pdf} exited {proc.returncode}: {' '.join(proc.stderr.split())[:200]}")
    if not proc.stdout.strip():
        raise SourceError(f"{exe} -layout {pdf} printed no text")
    return proc.stdout


_NUMBER = re.compile(r"[-+\u2212]?\d+(?:[.,]\d+)?")
_COND = re.compile(r"A\.[a-z]{1,2}\d?,?")
_PAGE = re.compile(r"Page \d+ of \d+")
_SECTION = re.compile(r"^(\d+\.\d+)\s+([A-Za-z].*?)\s*$")


def nfkc(s: str) -> str:
    """One spelling of a unit (the micro sign and the Greek mu are the same letter here)."""
    return unicodedata.normalize("NFKC", s)


def number(tok: str) -> float:
    """A number as the spec prints it: a decimal comma (`5,3`) read as a point."""
    if not _NUMBER.fullmatch(tok):
        raise ValueError(tok)
    return float(tok.replace(",", ".").replace("\u2212", "-"))


@dataclass
class Token:
    text: str
    start: int
    end: int

    @property
    def centre(self) -> float:
        return (self.start + self.end - 1) / 2


def _tokens(line: str) -> list[Token]:
    return [Token(m.group(), m.start(), m.end()) for m in re.finditer(r"\S+", line)]


def _is_header(line: str) -> bool:
    return bool(re.search(r"\bParameter\b.*\bName\b.*\bUnit\b.*\bMin\b.*\bMax\b", line))


def is_section(line: str) -> bool:
    return bool(_SECTION.match(line)) and "...." not in line


def _is_boundary(line: str) -> bool:
    return _is_header(line) or bool(_PAGE.search(line)) or "\f" in line or is_section(line)


@dataclass
class SpecRow:
    name: str
    section: str                      # e.g. "2.1"
    unit: str                         # the unit on the row's own line ("" when printed above / below it)
    values: dict = field(default_factory=dict)    # column -> float
    cond: str = ""                    # Meas. Cond. (Attachment A reference), "" when none
    comment: str = ""
    line: int = 0                     # 1-based line of the pdftotext text


def _calibration(lines: list[str], i: int) -> dict[str, float]:
    """Column centres (min, target, max) of the table part holding line i: from its fully printed rows
    (the line's first numbers a run of exactly three, after the name and unit, before the measurement
    condition or comment) between the boundaries (header, page break, section) around it; else from the
    header that opens the part."""
    lo = i
    while lo > 0 and not _is_boundary(lines[lo - 1]):
        lo -= 1
    hi = i
    while hi + 1 < len(lines) and not _is_boundary(lines[hi + 1]):
        hi += 1
    found: list[list[float]] = []
    for line in lines[lo:hi + 1]:
        toks = _tokens(line)
        first = next((n for n, t in enumerate(toks) if _NUMBER.fullmatch(t.text)), None)
        if first is None or first == 0:
            continue
        run = toks[first:first + 4]
        if len(run) >= 3 and all(_NUMBER.fullmatch(t.text) for t in run[:3]) and \
                (len(run) == 3 or not _NUMBER.fullmatch(run[3].text)):
            found.append([t.centre for t in run[:3]])
    if found:
        return {c: statistics.median(f[n] for f in found) for n, c in enumerate(COLUMNS)}
    if lo > 0 and _is_header(lines[lo - 1]):
        head, above = lines[lo - 1], lines[lo - 2] if lo >= 2 else ""
        cols = {}
        for col, word, line in (("min", "Min", head), ("target", "Target", head), ("target", "Tar-", above),
                                ("max", "Max", head)):
            m = re.search(rf"(?<!\S){re.escape(word)}(?!\S)", line)
            if m and col not in cols:
                cols[col] = (m.start() + m.end() - 1) / 2
        if len(cols) == 3:
            return cols
    raise SourceError(f"line {i + 1}: no column layout (Min / Target / Max) found for its table")


def spec_row(text: str, name: str) -> SpecRow:
    """The row `name` of the process specification's tables, its numbers placed in the Min / Target /
    Max columns by their position on the line. SourceError when the row is not in the text or is in
    it twice, or a number in the value columns does not parse or sits between two columns."""
    lines = text.split("\n")
    pat = re.compile(rf"(?<!\S){re.escape(name)}(?!\S)")
    hits = [n for n, line in enumerate(lines) if pat.search(line) and not line.lstrip().startswith("A.")]
    if not hits:
        raise SourceError(f"row {name} not found in the text of {SPEC_DOC}")
    if len(hits) > 1:
        raise SourceError(f"row {name} found {len(hits)} times in the text of {SPEC_DOC} (lines "
                          f"{', '.join(str(h + 1) for h in hits)}): ambiguous")
    i = hits[0]
    section = next((_SECTION.match(lines[n]).group(1) for n in range(i, -1, -1) if is_section(lines[n])), "")
    cols = _calibration(lines, i)
    centres = sorted(cols.values())
    half = min(b - a for a, b in zip(centres, centres[1:])) / 2
    lo, hi = min(centres) - half, max(centres) + half
    m = pat.search(lines[i])
    row = SpecRow(name=name, section=section, unit="", line=i + 1)
    unit, rest = [], []
    for t in _tokens(lines[i][m.end():]):
        t = Token(t.text, t.start + m.end(), t.end + m.end())
        if rest or t.centre > hi:
            rest.append(t.text)
        elif t.centre < lo:
            unit.append(t.text)
        else:
            try:
                v = number(t.text)
            except ValueError:
                raise SourceError(f"row {name} (line {i + 1}): '{t.text}' in the value columns is not a "
                                  f"number") from None
            col, dist = min(((c, abs(t.centre - x)) for c, x in cols.items()), key=lambda p: p[1])
            if dist > half:
                raise SourceError(f"row {name} (line {i + 1}): '{t.text}' at column {t.start} lies between "
                                  f"the table's columns")
            if col in row.values:
                raise SourceError(f"row {name} (line {i + 1}): two numbers in its {col} column")
            row.values[col] = v
    if not row.values:
        raise SourceError(f"row {name} (line {i + 1}): no number in its Min / Target / Max columns")
    row.unit = " ".join(unit)
    if rest and _COND.fullmatch(rest[0]):
        row.cond, rest = rest[0].rstrip(","), rest[1:]
    row.comment = " ".join(rest)
    return row


def spec_value(text: str, name: str, column: str) -> tuple[float, SpecRow]:
    row = spec_row(text, name)
    if column not in row.values:
        printed = ", ".join(f"{c} {v:g}" for c, v in row.values.items())
        raise SourceError(f"row {name} (sect. {row.section}, line {row.line}) has no {column} value "
                          f"(it prints {printed})")
    return row.values[column], row


def condition(text: str, ref: str) -> str:
    """The text of measurement condition `ref` (e.g. A.c1) of Attachment A, up to the next one."""
    lines = text.split("\n")
    start = next((n for n, line in enumerate(lines) if re.match(r"\d+\s+Attachment A\b", line)
                  and "...." not in line), None)
    if start is None:
        raise SourceError(f"no Attachment A (measurement conditions) in the text of {SPEC_DOC}")
    out, on = [], False
    for line in lines[start:]:
        m = re.match(r"\s*(A\.[a-z]{1,2}\d?)\s+(.*)$", line)
        if m:
            if on:
                break
            on = m.group(1) == ref
            line = m.group(2)
        elif re.match(r"\d+\s+[A-Z]", line):
            if on:
                break
        if on:
            out.append(line.strip())
    if not out:
        raise SourceError(f"measurement condition {ref} not in Attachment A of {SPEC_DOC}")
    return " ".join(" ".join(out).split())


# ---------------------------------------------------------------- the comparers (text in, differences out)

def _cited(text: str, klass: str, what: str, cite: dict, group: str = "rows") -> tuple[list[str], dict]:
    """Each row of cite[group] against the PDF: (differences, name -> (PDF value, row))."""
    problems, got = [], {}
    rows = cite.get(group)
    if not isinstance(rows, dict) or not rows:
        return [f"{klass} cites.{what}: no {group}"], got
    for name, c in rows.items():
        where = f"{klass} cites.{what}.{group}.{name}"
        try:
            v, row = spec_value(text, name, c["column"])
        except SourceError as exc:
            problems.append(f"{where}: cannot compare: {exc}")
            continue
        except (KeyError, TypeError):
            problems.append(f"{where}: no column given")
            continue
        got[name] = (v, row)
        if str(c.get("sect")) != row.section:
            problems.append(f"{where}: voltage_classes.yaml says sect. {c.get('sect')}, {SPEC_DOC} has the "
                            f"row in sect. {row.section} (line {row.line})")
        if c.get("value") != v:
            problems.append(f"{where}: voltage_classes.yaml {c['column']} {c.get('value')!r}, {SPEC_DOC} "
                            f"sect. {row.section} {c['column']} {v:g}")
        if "cond" in cite and row.cond != cite["cond"]:
            problems.append(f"{where}: voltage_classes.yaml cond {cite['cond']}, {SPEC_DOC} sect. "
                            f"{row.section} Meas. Cond. {row.cond or '(none)'}")
    return problems, got


def cite_problems(text: str, classes: dict) -> list[str]:
    """Every cited row of every class (and each `excluded` one) against the PDF text."""
    problems = []
    for klass, kc in classes.items():
        cites = kc.get("cites")
        if not isinstance(cites, dict) or not cites:
            problems.append(f"{klass}: no cites in voltage_classes.yaml")
            continue
        for what, cite in cites.items():
            problems += _cited(text, klass, what, cite)[0]
            if "excluded" in cite:
                problems += _cited(text, klass, what, cite, "excluded")[0]
    return problems


def v_max_problems(text: str, klass: str, kc: dict) -> list[str]:
    """v_max equals the smallest |value| of the cited rows as the PDF prints them (rule: lowest)."""
    cite = kc["cites"]["v_max"]
    if cite.get("rule") != "lowest":
        return [f"{klass} cites.v_max: rule {cite.get('rule')!r}, expected 'lowest'"]
    problems, got = _cited(text, klass, "v_max", cite)
    if problems:
        return problems
    lowest = min(abs(v) for v, _ in got.values())
    which = ", ".join(f"{n} {v:g} (sect. {r.section})" for n, (v, r) in got.items())
    if kc["v_max"] != lowest:
        return [f"{klass} v_max {kc['v_max']} V (voltage_classes.yaml), lowest guaranteed |BVDSS| of the cited "
                f"rows {lowest:g} V ({SPEC_DOC}: {which})"]
    return []


def v_th_problems(text: str, klass: str, kc: dict) -> list[str]:
    problems, got = _cited(text, klass, "v_th", kc["cites"]["v_th"])
    if problems:
        return problems
    out = []
    for name, (v, row) in got.items():
        if kc["v_th"] != v:
            out.append(f"{klass} v_th {kc['v_th']} V (voltage_classes.yaml), {SPEC_DOC} sect. {row.section} "
                       f"{name} {v:g} V")
        m = re.search(r"WxL\s*=\s*[\d.,]+\s*x\s*([\d.,]+)", row.comment)
        if not m:
            out.append(f"{klass} v_th: {name}'s comment names no WxL ({row.comment!r})")
        elif number(m.group(1)) != kc["devices"]["l_min_um"]:
            out.append(f"{klass} v_th: {name} is measured at L = {m.group(1)} um ({SPEC_DOC} sect. {row.section}), "
                       f"the class's devices at l_min_um {kc['devices']['l_min_um']} um (voltage_classes.yaml)")
    return out


def off_current_problems(text: str, klass: str, kc: dict) -> list[str]:
    """The off-current row (log10(A/um)) of the class and its condition's VDS = vdd_nom; i_leak_max =
    width_um x the cited off-current maximum."""
    cites = kc["cites"]
    problems, got = _cited(text, klass, "off_current", cites["off_current"])
    p2, leak = _cited(text, klass, "i_leak_max", cites["i_leak_max"])
    problems += p2
    if problems:
        return problems
    try:
        cond = condition(text, cites["off_current"]["cond"])
    except SourceError as exc:
        return [f"{klass} cites.off_current: cannot compare: {exc}"]
    m = re.search(r"VDS\s*=\s*\+?([\d.,]+)\s*V", cond)
    if not m:
        problems.append(f"{klass}: condition {cites['off_current']['cond']} names no VDS ({cond!r})")
    elif number(m.group(1)) != kc["vdd_nom"]:
        problems.append(f"{klass}: off-current condition {cites['off_current']['cond']} at VDS {m.group(1)} V "
                        f"({SPEC_DOC}, Attachment A), vdd_nom {kc['vdd_nom']} V (voltage_classes.yaml)")
    width = cites["i_leak_max"].get("width_um")
    for name, (v, row) in leak.items():
        expect = width * 10 ** v
        if not math.isclose(kc["i_leak_max"], expect, rel_tol=1e-9):
            problems.append(f"{klass} i_leak_max {kc['i_leak_max']:g} A (voltage_classes.yaml), {width} um x "
                            f"{name} max 1e{v:g} A/um = {expect:g} A ({SPEC_DOC} sect. {row.section})")
    return problems


# ---------------------------------------------------------------- the test modules' tables

def table_names(doc: str, here: set[str], tests: Path) -> tuple[list[str], list[str]]:
    """(every test name the module docstring `doc` names, the ones defined nowhere): a name is defined
    when it is one of `here` (the module's own tests), a prefix ending in '_' (test_reader_*) of one of
    them, or a `def <name>(` of a tests/test_*.py file in `tests`."""
    names = re.findall(r"(?<![\w/])(test_\w+)(?![\w.])", doc)
    missing = []
    for n in names:
        if n in here or (n.endswith("_") and any(h.startswith(n) for h in here)):
            continue
        if not any(re.search(rf"^def {n}\(", f.read_text(), re.M) for f in tests.glob("test_*.py")):
            missing.append(n)
    return names, missing


def check_table(module, least: int) -> None:
    """The test module's docstring table names at least `least` tests, every one of them defined
    (table_names)."""
    here = {n for n in vars(module) if n.startswith("test_")}
    names, missing = table_names(module.__doc__, here, Path(module.__file__).parent)
    assert len(names) >= least, names
    assert missing == [], f"named in the table, defined nowhere: {missing}"

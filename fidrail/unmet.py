"""The one list of what Fidrail has not met or not built yet: unmet.yaml at the repo root.

  python3 -m fidrail.unmet [--file PATH]            print the list (a table) and its row count
  python3 -m fidrail.unmet --release [--file PATH]  exit 2 with a one-line error while it holds a row

Each row is a figure not met, or a cell, view, check or fault of the specification not built yet.
It is the only source of expected failures: a row whose `where` is a pytest node id pins that test's
failure (`fails`: the runs, terms and kinds of failure the row stands for, with the measured value
and the factor it may move by), and the test is an expected failure only when it fails exactly so
(tests/conftest.py, `unmet_pin`, matched by pin_problems): another run, term or kind failing, a
pinned failure gone or its value moved past its factor fails the test, and so does the test passing,
until the row goes. Any other `where` is the command that shows the row (`python3 -m fidrail.…` or
`make …`).
"""
from __future__ import annotations

import argparse
import datetime
import fnmatch
import math
import os
import importlib.util
import re
import textwrap
import sys
from dataclasses import dataclass
from pathlib import Path

import yaml

from fidrail import kit

FILE = kit.REPO / "unmet.yaml"
KINDS = ("figure", "cell", "view", "check", "fault")
FIELDS = ("id", "kind", "what", "where", "since")
FIGURE_FIELDS = ("measured", "limit")
ID = re.compile(r"[a-z0-9][a-z0-9_.-]{0,47}")
# The kinds of a pinned failure: a check that ran and judged a figure past its limit (FAIL), a run
# or check that could not decide (ERROR: a tool that stopped, a result absent, an undecided figure),
# a part of the specification that is not there to check (ABSENT).
PIN_KINDS = ("FAIL", "ERROR", "ABSENT")
PIN_FIELDS = ("run", "term", "kind", "value", "factor")


@dataclass(frozen=True)
class Pin:
    """One failure a row stands for: the run (a corner and bench, a file, a part) and the term of
    the verdict that fails there (fnmatch patterns: `library/*_ss_125C.lib` pins the term in every
    such file), its kind, and for a measured figure its value (SI units) and the factor it may move
    by either way (1 = exactly; a sign change is always a move)."""
    run: str
    term: str
    kind: str
    value: float | None = None
    factor: float | None = None

    def text(self) -> str:
        v = f" {self.value:g} (x/ {self.factor:g})" if self.value is not None else ""
        return f"{self.run} {self.term}: {self.kind}{v}"


@dataclass(frozen=True)
class Failure:
    """One failure a test found: what pin_problems compares with a row's pins."""
    run: str
    term: str
    kind: str
    value: float | None = None

    def text(self) -> str:
        return f"{self.run} {self.term}: {self.kind}" + (f" {self.value:g}" if self.value is not None else "")


def pin_problems(pins, failures) -> list[str]:
    """Each way the failures a test found differ from the pins of its row; [] when they are the
    row's failure exactly: every failure matched by a pin of its run and term (patterns) with its
    kind, and a pinned value within the pin's factor (v / value within [1/factor, factor]; a value
    the test did not measure, or of the other sign, is a move); every pin matched by a failure."""
    out, used = [], set()
    for f in failures:
        match = [i for i, p in enumerate(pins) if fnmatch.fnmatchcase(f.run, p.run) and fnmatch.fnmatchcase(f.term, p.term)]
        if not match:
            out.append(f"not pinned: {f.text()}")
            continue
        # (a run and term pinned with two kinds, a pattern over several runs: the pin of its kind)
        i = next((j for j in match if pins[j].kind == f.kind), match[0])
        used.add(i)
        p = pins[i]
        if f.kind != p.kind:
            out.append(f"{f.text()}: the row pins {p.kind} here")
        elif p.value is not None:
            v = f.value
            ok = (v is not None and math.isfinite(v) and v * p.value > 0
                  and 1.0 / p.factor <= v / p.value <= p.factor)
            if not ok:
                out.append(f"{f.text()}: moved past the row's {p.value:g} x/ {p.factor:g}")
    out += [f"pinned but not found: {p.text()}" for i, p in enumerate(pins) if i not in used]
    return out


def _pins(d, where: str) -> tuple[Pin, ...]:
    """The row's `fails` entries, checked field by field."""
    fails = d.get("fails")
    if not isinstance(fails, list) or not fails:
        raise kit.FidrailError(f"{where} ({d['id']}): a row naming a test pins its failure: fails is a list of "
                               f"{{run, term, kind[, value, factor]}}")
    out = []
    for j, e in enumerate(fails, 1):
        at = f"{where} ({d['id']}) fails entry {j}"
        if not isinstance(e, dict):
            raise kit.FidrailError(f"{at}: a mapping of {', '.join(PIN_FIELDS)}")
        extra = sorted(set(e) - set(PIN_FIELDS))
        if extra:
            raise kit.FidrailError(f"{at}: unknown field(s) {', '.join(extra)}")
        missing = [k for k in ("run", "term", "kind") if not str(e.get(k) or "").strip()]
        if missing:
            raise kit.FidrailError(f"{at}: missing {', '.join(missing)}")
        if e["kind"] not in PIN_KINDS:
            raise kit.FidrailError(f"{at}: kind {e['kind']!r} is not one of {', '.join(PIN_KINDS)}")
        value, factor = e.get("value"), e.get("factor")
        if (value is None) != (factor is None):
            raise kit.FidrailError(f"{at}: value and factor go together")
        if value is not None:
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value == 0:
                raise kit.FidrailError(f"{at}: value {value!r} is no finite non-zero number")
            if isinstance(factor, bool) or not isinstance(factor, (int, float)) or not factor >= 1.0:
                raise kit.FidrailError(f"{at}: factor {factor!r} is no number >= 1")
        if d.get("kind") == "figure" and e["kind"] == "FAIL" and value is None:
            raise kit.FidrailError(f"{at}: a figure's FAIL pins its measured value and factor")
        out.append(Pin(str(e["run"]), str(e["term"]), e["kind"], None if value is None else float(value),
                       None if factor is None else float(factor)))
    return tuple(out)


@dataclass(frozen=True)
class Row:
    id: str
    kind: str
    what: str
    where: str
    since: str
    measured: str = ""
    limit: str = ""
    fails: tuple = ()

    @property
    def test_id(self) -> str | None:
        """The pytest node id whose failure this row pins, or None when `where` is a command."""
        return self.where if is_test_id(self.where) else None


def is_test_id(where: str) -> bool:
    return where.startswith("tests/") and "::" in where


def load(path: Path | None = None) -> list[Row]:
    """The rows of the list, checked field by field; FidrailError (one line) on a malformed file."""
    path = Path(path or FILE)
    try:
        data = yaml.safe_load(path.read_text())
    except OSError as exc:
        raise kit.FidrailError(f"cannot read the unmet list {path}: {exc.strerror}") from None
    except yaml.YAMLError as exc:
        raise kit.FidrailError(f"{path}: not YAML ({' '.join(str(exc).split())})") from None
    if data is None:
        # An empty file (or one of comments only) is no list: a list cut short or emptied by mistake
        # would pass the release gate. The empty list is written `[]`.
        raise kit.FidrailError(f"{path}: holds no list (empty, or comments only): the empty list is written []")
    if not isinstance(data, list):
        raise kit.FidrailError(f"{path}: must be a list of rows (an empty list is [])")
    rows, seen = [], set()
    for i, d in enumerate(data, 1):
        where = f"{path.name} row {i}"
        if not isinstance(d, dict):
            raise kit.FidrailError(f"{where}: a row is a mapping of {', '.join(FIELDS)}")
        missing = [f for f in FIELDS if not str(d.get(f) or "").strip()]
        if d.get("kind") == "figure":
            missing += [f for f in FIGURE_FIELDS if not str(d.get(f) or "").strip()]
        if missing:
            raise kit.FidrailError(f"{where} ({d.get('id', '?')}): missing {', '.join(missing)}")
        extra = sorted(set(d) - set(FIELDS) - set(FIGURE_FIELDS) - {"fails"})
        if extra:
            raise kit.FidrailError(f"{where} ({d['id']}): unknown field(s) {', '.join(extra)}")
        if not ID.fullmatch(str(d["id"])):
            raise kit.FidrailError(f"{where}: id {d['id']!r} is not short lower-case [a-z0-9_.-]")
        if d["id"] in seen:
            raise kit.FidrailError(f"{where}: id {d['id']} twice")
        seen.add(d["id"])
        if d["kind"] not in KINDS:
            raise kit.FidrailError(f"{where} ({d['id']}): kind {d['kind']!r} is not one of {', '.join(KINDS)}")
        try:
            datetime.date.fromisoformat(str(d["since"]))
        except ValueError:
            raise kit.FidrailError(f"{where} ({d['id']}): since {d['since']!r} is not a date YYYY-MM-DD") from None
        pins = ()
        if is_test_id(str(d["where"])):
            pins = _pins(d, where)
        elif "fails" in d:
            raise kit.FidrailError(f"{where} ({d['id']}): fails pins a test's failure; `where` names a command")
        rows.append(Row(**{k: " ".join(str(v).split()) for k, v in d.items() if k != "fails"}, fails=pins))
    return rows


def command_problem(where: str) -> str | None:
    """Why a command `where` does not exist here, or None: `python3 -m <module> …` names a module
    of the project, `make <target>` a target of the Makefile."""
    words = where.split()
    if words[:2] == ["python3", "-m"]:
        if len(words) < 3:
            return "python3 -m without a module"
        mod = words[2]
        if not mod.startswith("fidrail") or importlib.util.find_spec(mod) is None:
            return f"no module {mod} in the project"
        return None
    if words[:1] == ["make"]:
        # a target named, not only options or variables: `make` alone runs the whole build, which
        # shows no row in particular
        named = [t for t in words[1:] if not t.startswith("-") and "=" not in t]
        if not named:
            return "make without a target"
        targets = set(re.findall(r"^([A-Za-z0-9_-][A-Za-z0-9_.-]*):", (kit.REPO / "Makefile").read_text(), re.M))
        missing = [t for t in named if t not in targets]
        return f"no Makefile target {', '.join(missing)}" if missing else None
    return "neither a test id (tests/…::…) nor a command (python3 -m fidrail.… / make …)"


# The printed list fits a terminal of this many columns (.ci/run prints it last, in a CI log).
WIDTH = 100


def table(rows: list[Row]) -> str:
    """The list as text, one block per row, every line within WIDTH columns: the id, kind and date
    first, then what, measured, limit and where, each wrapped under its label. A test id in `where` is
    never wrapped (what a reader copies to run; none is longer than the width); a command is wrapped
    at its spaces with a shell continuation (` \\`), so that it still runs when pasted."""
    label = "  {:<10}"
    width = WIDTH - len(label.format(""))
    out = []
    for r in rows:
        out.append(f"{r.id} ({r.kind}, since {r.since})")
        fields = [("what", r.what)] + ([("measured", r.measured), ("limit", r.limit)] if r.kind == "figure" else [])
        fields += [("pins" if i == 0 else "", p.text()) for i, p in enumerate(r.fails)]
        for name, text in fields:
            for k, line in enumerate(textwrap.wrap(" ".join(str(text).split()), width, break_on_hyphens=False,
                                                   break_long_words=False)):
                out.append(label.format(f"{name}:" if k == 0 and name else "") + line)
        where = ([r.where] if r.test_id else
                 textwrap.wrap(r.where, width - 2, break_on_hyphens=False, break_long_words=False))
        for k, line in enumerate(where):
            out.append(label.format("where:" if k == 0 else "") + line + (" \\" if k + 1 < len(where) else ""))
        out.append("")
    return "\n".join(out).rstrip()


def main(argv: list[str] | None = None) -> int:
    """Exit code (every entry point's, README.md) 0: the list printed (or, with --release, empty);
    2: could not run -- a list it cannot read -- or, with --release, no release can be cut while the
    list holds a row (one line on stderr).  Needs no kit and no tool."""
    ap = argparse.ArgumentParser(prog="python3 -m fidrail.unmet", description=__doc__.splitlines()[0])
    ap.add_argument("--file", type=Path, default=FILE, help="the list (default: unmet.yaml at the repo root)")
    ap.add_argument("--release", action="store_true",
                    help="the release gate: exit 2 while the list holds a row")
    args = ap.parse_args(argv)
    try:
        rows = load(args.file)
    except (kit.FidrailError, OSError) as exc:
        return kit.cli_error(exc)
    if args.release:
        if rows:
            print(f"error: no release while {args.file.name} holds {len(rows)} row(s) "
                  f"(python3 -m fidrail.unmet lists them)", file=sys.stderr)
            return 2
        print(f"{args.file.name} is empty: nothing unmet, the release may be cut")
        return 0
    try:
        print(f"Unmet figures and parts of the specification not built yet ({args.file.name}):\n")
        print(table(rows) if rows else "(none)")
        print(f"\n{len(rows)} row(s) unmet")
        sys.stdout.flush()
    except BrokenPipeError:
        # the reader stopped reading (`| head`): not an error of the list; no traceback on the way out
        os.dup2(os.open(os.devnull, os.O_WRONLY), sys.stdout.fileno())
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""A small LEF reader: sites and macros with their pin rectangles (enough to measure a pad frame).

It reads a LEF statement by statement and refuses what it cannot read (a statement it does not
know inside a SITE, MACRO, PIN, PORT or OBS, a RECT without exactly four numbers, a statement
not closed by ';', a block not closed by its END, a pin shape other than RECT): a damaged LEF is
an error, never a macro with fewer pins or rectangles than the file meant, which a check reading
it would then pass.  Tech-LEF blocks at the top (LAYER, VIA, VIARULE, ...) are skipped whole.
"""
from __future__ import annotations

import math
import re
from bisect import bisect_right
from dataclasses import dataclass, field
from pathlib import Path

from fidrail.kit import FidrailError


@dataclass
class Macro:
    name: str
    cls: str = ""
    size: tuple[float, float] = (0.0, 0.0)
    symmetry: str = ""
    site: str = ""
    # pin name -> list of (layer, x0, y0, x1, y1)
    pins: dict[str, list[tuple[str, float, float, float, float]]] = field(default_factory=dict)
    pin_use: dict[str, str] = field(default_factory=dict)
    # OBS rectangles (layer, x0, y0, x1, y1), and what of the OBS is not read as rectangles (an OBS
    # POLYGON, PATH or VIA, a LAYER ... EXCEPTPGNET): a check of the OBS refuses a macro with any
    obs: list[tuple[str, float, float, float, float]] = field(default_factory=list)
    obs_unread: list[str] = field(default_factory=list)


@dataclass
class Lef:
    sites: dict[str, dict] = field(default_factory=dict)
    macros: dict[str, Macro] = field(default_factory=dict)


# A token: a quoted string, a comment (dropped), ';', or a run of anything else.
_TOKEN = re.compile(r'"[^"\n]*"|#[^\n]*|;|[^\s;"#]+')

# Top-level statements of one line (up to ';'), and blocks skipped whole up to `END <name>`
# (named: the block's name; fixed: the keyword itself).
_TOP_STATEMENTS = {"VERSION", "BUSBITCHARS", "DIVIDERCHAR", "NAMESCASESENSITIVE", "MANUFACTURINGGRID",
                   "USEMINSPACING", "CLEARANCEMEASURE", "MAXVIASTACK", "FIXEDMASK"}
_TOP_NAMED_BLOCKS = {"LAYER", "VIA", "VIARULE", "NONDEFAULTRULE"}
_TOP_FIXED_BLOCKS = {"UNITS", "PROPERTYDEFINITIONS", "SPACING"}
_MACRO_STATEMENTS = {"ORIGIN", "FOREIGN", "SOURCE", "EEQ", "LEQ", "FIXEDMASK", "PROPERTY"}
_PIN_STATEMENTS = {"DIRECTION", "SHAPE", "TAPERRULE", "MUSTJOIN", "NETEXPR", "SUPPLYSENSITIVITY",
                   "GROUNDSENSITIVITY", "PROPERTY"}
_GEOMETRY_OTHER = {"POLYGON", "PATH", "VIA"}


class _Reader:
    def __init__(self, path: Path, text: str):
        self.path = path
        starts = [0] + [m.end() for m in re.finditer(r"\n", text)]
        self.toks = [(m.group(), bisect_right(starts, m.start()))
                     for m in _TOKEN.finditer(text) if not m.group().startswith("#")]
        self.i = 0
        self.lef = Lef()

    # ------------------------------------------------------------ tokens
    def error(self, line: int, msg: str) -> FidrailError:
        return FidrailError(f"LEF {self.path} line {line}: {msg}")

    def next(self, inside: str) -> tuple[str, int]:
        if self.i >= len(self.toks):
            last = self.toks[-1][1] if self.toks else 1
            raise self.error(last, f"file ends inside {inside} (truncated?)")
        tok = self.toks[self.i]
        self.i += 1
        return tok

    def keyword(self, inside: str) -> tuple[str, int]:
        """The next statement's keyword, upper case (LEF keywords are read in any case)."""
        tok, ln = self.next(inside)
        return tok.upper(), ln

    def name(self, what: str, line: int) -> str:
        tok, ln = self.next(what)
        if tok == ";":
            raise self.error(ln, f"{what} without a name")
        if ln != line:
            raise self.error(line, f"{what} without a name on its line")
        return tok

    def statement(self, kw: str, line: int) -> list[str]:
        """The words of a statement up to its ';' (the keyword already read)."""
        words = []
        while True:
            tok, ln = self.next(f"the {kw} statement of line {line}")
            if tok == ";":
                return words
            words.append(tok)

    def number(self, tok: str, kw: str, line: int) -> float:
        try:
            v = float(tok)
        except ValueError:
            raise self.error(line, f"{kw}: '{tok}' is not a number") from None
        if not math.isfinite(v):
            raise self.error(line, f"{kw}: '{tok}' is not a finite number")
        return v

    def size(self, words: list[str], line: int) -> tuple[float, float]:
        if len(words) != 3 or words[1].upper() != "BY":
            raise self.error(line, f"SIZE {' '.join(words)}: not 'SIZE <w> BY <h>'")
        return self.number(words[0], "SIZE", line), self.number(words[2], "SIZE", line)

    def end(self, block: str, name: str, line: int) -> None:
        got = self.name(f"END of {block} {name}", line)
        if got != name:
            raise self.error(line, f"END {got} closes {block} {name}")

    # ------------------------------------------------------------ blocks
    def read(self) -> Lef:
        while self.i < len(self.toks):
            kw, line = self.keyword("the file")
            if kw == "MACRO":
                self.macro(self.name("MACRO", line), line)
            elif kw == "SITE":
                self.site(self.name("SITE", line), line)
            elif kw in _TOP_STATEMENTS:
                self.statement(kw, line)
            elif kw in _TOP_NAMED_BLOCKS:
                self.skip(kw, self.name(kw, line), line)
            elif kw in _TOP_FIXED_BLOCKS:
                self.skip(kw, kw, line)
            elif kw == "BEGINEXT":
                while self.keyword(f"BEGINEXT of line {line}")[0] != "ENDEXT":
                    pass
            elif kw == "END":
                tok, ln = self.next("END LIBRARY")
                if tok.upper() != "LIBRARY":
                    raise self.error(ln, f"END {tok} outside any block")
                break
            else:
                raise self.error(line, f"unknown statement '{kw}' outside any MACRO or SITE")
        return self.lef

    def skip(self, kw: str, name: str, line: int) -> None:
        while True:
            tok, _ = self.next(f"{kw} {name} of line {line}")
            if tok.upper() == "END" and self.i < len(self.toks) and self.toks[self.i][0] == name:
                self.i += 1
                return

    def site(self, name: str, line: int) -> None:
        site = self.lef.sites[name] = {}
        while True:
            kw, ln = self.keyword(f"SITE {name} of line {line}")
            if kw == "END":
                return self.end("SITE", name, ln)
            words = self.statement(kw, ln)
            if kw == "SIZE":
                site["size"] = self.size(words, ln)
            elif kw in ("CLASS", "SYMMETRY"):
                site[kw.lower()] = " ".join(words)
            elif kw != "ROWPATTERN":
                raise self.error(ln, f"unknown statement '{kw}' in SITE {name}")

    def macro(self, name: str, line: int) -> None:
        macro = self.lef.macros[name] = Macro(name)
        while True:
            kw, ln = self.keyword(f"MACRO {name} of line {line}")
            if kw == "END":
                return self.end("MACRO", name, ln)
            if kw == "PIN":
                self.pin(macro, self.name("PIN", ln), ln)
            elif kw == "OBS":
                self.geometry(macro.obs, f"OBS of MACRO {name}", ln, unread=macro.obs_unread)
            elif kw in ("CLASS", "SYMMETRY", "SIZE", "SITE") or kw in _MACRO_STATEMENTS:
                words = self.statement(kw, ln)
                if kw in ("CLASS", "SITE") and not words:
                    raise self.error(ln, f"{kw} without a value")
                if kw == "CLASS":
                    macro.cls = " ".join(words)
                elif kw == "SYMMETRY":
                    macro.symmetry = " ".join(words)
                elif kw == "SIZE":
                    macro.size = self.size(words, ln)
                elif kw == "SITE":
                    macro.site = words[0]
            else:
                raise self.error(ln, f"unknown statement '{kw}' in MACRO {name}")

    def pin(self, macro: Macro, pin: str, line: int) -> None:
        rects = macro.pins.setdefault(pin, [])
        while True:
            kw, ln = self.keyword(f"PIN {pin} of line {line}")
            if kw == "END":
                return self.end("PIN", pin, ln)
            if kw == "PORT":
                self.geometry(rects, f"PORT of PIN {pin}", ln)
            elif kw == "USE":
                words = self.statement(kw, ln)
                if len(words) != 1:
                    raise self.error(ln, f"USE {' '.join(words)}: one word expected")
                macro.pin_use[pin] = words[0]
            elif kw in _PIN_STATEMENTS or kw.startswith("ANTENNA"):
                self.statement(kw, ln)
            else:
                raise self.error(ln, f"unknown statement '{kw}' in PIN {pin}")

    def geometry(self, rects: list, where: str, line: int, unread: list | None = None) -> None:
        """A PORT (rects: the pin's list, appended to; any shape but RECT refused) or an OBS (rects:
        the macro's OBS list; `unread`: where other shapes and EXCEPTPGNET layers are noted)."""
        layer = None
        while True:
            kw, ln = self.keyword(f"{where} of line {line}")
            if kw == "END":
                return
            words = self.statement(kw, ln)
            if kw == "LAYER":
                if not words:
                    raise self.error(ln, "LAYER without a name")
                if unread is not None and "EXCEPTPGNET" in (w.upper() for w in words[1:]):
                    # LEF 5.8 (LEF/DEF Language Reference, Macro OBS): power and ground routes may
                    # cross it, so it does not block every wire
                    unread.append(f"line {ln}: LAYER {words[0]} EXCEPTPGNET in {where}")
                layer = words[0]
            elif kw == "RECT":
                if layer is None:
                    raise self.error(ln, f"RECT before any LAYER in {where}")
                if words and words[0].upper() == "MASK":
                    words = words[2:]
                if len(words) != 4:
                    raise self.error(ln, f"RECT {' '.join(words)}: four numbers expected")
                x0, y0, x1, y1 = (self.number(w, "RECT", ln) for w in words)
                rects.append((layer, x0, y0, x1, y1))
            elif kw in _GEOMETRY_OTHER:
                if unread is None:
                    raise self.error(ln, f"{kw} in {where}: only RECT pin shapes are read")
                unread.append(f"line {ln}: {kw} in {where}")
            elif kw not in ("CLASS", "WIDTH"):
                raise self.error(ln, f"unknown statement '{kw}' in {where}")


def read_lef(path: Path) -> Lef:
    try:
        text = Path(path).read_text()
    except OSError as exc:
        raise FidrailError(f"cannot read LEF {path}: {exc.strerror}") from None
    except UnicodeDecodeError:
        raise FidrailError(f"LEF {path} is not text") from None
    lef = _Reader(Path(path), text).read()
    if not lef.macros:
        raise FidrailError(f"{path}: no MACRO found, is this a LEF file?")
    return lef

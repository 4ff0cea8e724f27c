"""Extracted-netlist rows carried over from a datasheet written under the figure definitions before
fidrail/simulation/figures.py (that module states the present ones).

The sheets' schematic and kit-clamp rows are under fidrail/simulation/figures.py; their Magic R+C and
klayout-pex rows are not re-run yet (unmet.yaml row datasheet-extracted-rows). Until they are, a sheet
written without extractions (`python3 -m fidrail.report --kinds ''`) keeps the previous sheet's
extracted rows verbatim and visible, in a section of their own, and leakage.json keeps their entries.
A sheet written with extracted results has no such section.
"""
from __future__ import annotations

import json
from dataclasses import dataclass, field
from pathlib import Path

TITLE = "Extracted netlists — figures under the definitions before fidrail/simulation/figures.py"
NOTE = ("The rows below are copied verbatim from the sheet written before the figure definitions of "
        "fidrail/simulation/figures.py. Their figures are "
        "under the definitions of that time and are not comparable with the rows above: the current "
        "was the pin current (turn-off, ramp and noise currents included), the response delay ran "
        "from the relay closure to 50 % of i_stress (mostly the tester's rise), the on-time was the "
        "gate above the class's v_th after the HBM pulse, check 3 bounded the ramp's pin current at "
        "10 µA and stepped the supply to 1.65 V (lv) / 3.6 V (hv), and the turn-off step had no "
        "source resistance. The extractions are not re-run under fidrail/simulation/figures.py yet: "
        "unmet.yaml row datasheet-extracted-rows.")
# leakage.json keys of the extracted netlists (datasheet.leakage_record: kpex_cc / kpex_rc -> kpex)
LEAKAGE_KEYS = ("magic", "kpex")


@dataclass
class Legacy:
    tables: list = field(default_factory=list)     # (heading above the table, header + separator + rows)
    bullets: list = field(default_factory=list)    # Netlists bullets of those netlists, with sub-bullets
    leakage: dict = field(default_factory=dict)    # leakage.json entries of those netlists

    def __bool__(self) -> bool:
        return bool(self.tables or self.bullets or self.leakage)


def _cells(row: str) -> list[str]:
    return [c.strip() for c in row.strip().strip("|").split("|")]


def rows(text: str, labels) -> Legacy:
    """The table rows whose netlist cell is one of `labels` (with their table's header and the
    heading above it), and the Netlists bullets of those netlists, from a datasheet's Markdown."""
    labels = set(labels)
    lines = text.splitlines()
    out = Legacy()
    heading = ""
    i = 0
    while i < len(lines):
        line = lines[i]
        if line.startswith("#"):
            heading = line.lstrip("#").strip()
        if line.startswith("|"):
            end = i
            while end < len(lines) and lines[end].startswith("|"):
                end += 1
            block = lines[i:end]
            keep = [r for r in block[2:] if labels & set(_cells(r))]
            if keep:
                out.tables.append((heading, block[:2] + keep))
            i = end
            continue
        if any(line.startswith(f"- **{lab}**") for lab in labels):
            out.bullets.append(line)
            while i + 1 < len(lines) and lines[i + 1].startswith("  - "):
                i += 1
                out.bullets.append(lines[i])
        i += 1
    return out


def read(folder: Path, labels) -> Legacy:
    """The extracted rows of the sheet in `folder` (datasheet.md) and the extracted entries of its
    leakage.json; empty when there is no sheet."""
    sheet, leak = Path(folder) / "datasheet.md", Path(folder) / "leakage.json"
    out = rows(sheet.read_text(), labels) if sheet.is_file() else Legacy()
    if leak.is_file():
        data = json.loads(leak.read_text())
        mark = "measured before the figure definitions of fidrail/simulation/figures.py (" + TITLE + ")"
        out.leakage = {k: dict(data[k], predates=mark) for k in LEAKAGE_KEYS if k in data}
    return out


def section(legacy: Legacy) -> list[str]:
    """The sheet's section of carried-over rows (Markdown lines)."""
    md = [f"## {TITLE}", "", f"> {NOTE}", ""]
    if legacy.bullets:
        md += ["### Netlists", ""] + legacy.bullets + [""]
    for heading, table in legacy.tables:
        md += [f"### {heading}", ""] + table + [""]
    return md

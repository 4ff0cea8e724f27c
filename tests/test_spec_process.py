"""Fidrail's specification values compared, value by value, with the kit's process specification
(SG13G2 Process Specification Rev. 1.2, read from its PDF with `pdftotext -layout`; the reader and the
comparers are in tests/spec_sources.py), and that reader at its edge. `python3 -m pytest -m spec`
selects them, with tests/test_spec_kit.py (the kit's other files and the tester network). A difference
names both values and where each comes from; a source that cannot be read (no pdftotext, no kit file,
a row not in the PDF text, a number that does not parse) fails, never passes.

| value (ours) | source | test |
|---|---|---|
| voltage_classes.yaml `cites`: each cited row, section, column, value, measurement condition | process specification sect. 2.1-2.6, 2.16, Attachment A | test_cited_rows_are_the_specs |
| v_max (lv 2.0 V, hv 5.3 V) | lowest guaranteed BVDSS of the cited rows (BVDSSN013 / BVDSSP013 / BVDSSNI013; BVDSSNHV045 / BVDSSPHV04) | test_v_max_is_the_lowest_cited_bvdss |
| v_max_source (prose) | names each cited row, its section, value and condition | test_v_max_source_says_the_cites |
| v_th (lv 0.50 V, hv 0.70 V) | VTN10x013 / VTNHV10x045 target, measured at L = l_min_um | test_v_th_is_the_cited_target |
| off-current of i_leak_max's reasoning; i_leak_max = 1000 um x IOFFN013 max | IOFFN013 max -9, IOFFNHV045 max -11.0 log10(A/um); A.c1 / A.c2 at VDS = vdd_nom | test_off_current_and_i_leak_max_are_the_specs |
| v_design = 0.9 x v_max | its comment in voltage_classes.yaml | test_v_design_is_nine_tenths_of_v_max |
| model.RPPD_OHM_PER_SQ 260, RPPD_HEAD_OHM_UM 35 | cornerRES.lib res_typ rsh_rppd; resistors_mod.lib rppd rzspec; spec sect. 2.8 RSRPPD, RCRPPD | test_rppd_constants_are_the_kits |
| esd_current.yaml dc_em | spec sect. 2.15 JMAXM1..7, JMAXCNT, JMAXVIA1..4, JMAXTVIA1..2 (Max) | test_esd_current_is_the_specs |
| diode stand-ins (cells.DIODE_STUBS): default l, w; dantenna cj | the kit's diodes.lib dantenna / dpantenna cards; spec sect. 2.1 CJUNCTIONN | test_diode_stand_ins_are_the_kits |
| the comparers themselves: a row removed, a value changed, a number garbled, a row twice, a condition removed, no pdftotext | -- | test_reader_* |
"""
from __future__ import annotations

import math
import re
import sys

import pytest
import yaml

from fidrail import kit
from fidrail.layout import rules
from fidrail.simulation import cells
from fidrail.sizing import model
from kit_sources import lib_sections, models_dir, params
from spec_sources import (SPEC_DOC, SourceError, cite_problems, condition, is_section, nfkc, off_current_problems,
                          pdf_text, spec_row, spec_value, check_table, v_max_problems, v_th_problems)

pytestmark = pytest.mark.spec


# ---------------------------------------------------------------- fixtures

@pytest.fixture(scope="module")
def spec_text() -> str:
    """The process specification's text, read once for the module."""
    try:
        pdf = kit.kit_path("libs.doc", "doc", "SG13G2_os_process_spec.pdf")
        return pdf_text(pdf)
    except (SourceError, kit.FidrailError) as exc:
        pytest.fail(str(exc), pytrace=False)


@pytest.fixture(scope="module")
def classes() -> dict:
    return cells.load_classes()


# ---------------------------------------------------------------- voltage classes against the spec

def test_cited_rows_are_the_specs(spec_text, classes):
    """Each row that voltage_classes.yaml cites (section, column, value as printed, measurement
    condition; the excluded one too) is the process specification's."""
    problems = cite_problems(spec_text, classes)
    assert problems == [], "\n".join(problems)


@pytest.mark.parametrize("klass", ["lv", "hv"])
def test_v_max_is_the_lowest_cited_bvdss(spec_text, classes, klass):
    """Check 1's v_max is the lowest guaranteed |BVDSS| of the class's devices as the PDF prints them
    (lv 2.0 V, hv 5.3 V), and the excluded isolated HV NMOS is not among the cited rows."""
    kc = classes[klass]
    assert v_max_problems(spec_text, klass, kc) == []
    assert not set(kc["cites"]["v_max"].get("excluded", {})) & set(kc["cites"]["v_max"]["rows"])


@pytest.mark.parametrize("klass", ["lv", "hv"])
def test_v_max_source_says_the_cites(spec_text, classes, klass):
    """The prose v_max_source (shown in the datasheets) names each cited row with its section, its
    |value| in volts and the rows' condition, and states the lowest as v_max; the condition it names
    is a breakdown condition at VGS = VBS = 0 in Attachment A."""
    kc = classes[klass]
    prose = " ".join(kc["v_max_source"].split())
    cite = kc["cites"]["v_max"]
    for group in ("rows", "excluded"):
        for name, c in cite.get(group, {}).items():
            m = re.search(rf"{re.escape(str(c['sect']))} [\w-]+ {name} (?:Min|\|Max\|) ([\d.]+) V", prose)
            assert m, f"{klass} v_max_source does not state '{c['sect']} <device> {name} Min|Max| <V> V': {prose}"
            assert float(m.group(1)) == abs(c["value"]), \
                f"{klass} v_max_source {name} {m.group(1)} V, cites {abs(c['value'])} V"
    assert f"{cite['cond']}:" in prose, f"{klass} v_max_source names no condition {cite['cond']}: {prose}"
    assert f"Lowest guaranteed = {kc['v_max']} V" in prose, f"{klass} v_max_source vs v_max {kc['v_max']}: {prose}"
    cond = condition(spec_text, cite["cond"])
    assert "Breakdown Voltage" in cond and re.search(r"VGS\s*=\s*VBS\s*=\s*0", cond), \
        f"{SPEC_DOC} Attachment A {cite['cond']}: {cond!r}"


@pytest.mark.parametrize("klass", ["lv", "hv"])
def test_v_th_is_the_cited_target(spec_text, classes, klass):
    """v_th is the cited VT row's Target (lv VTN10x013 0.50 V, hv VTNHV10x045 0.70 V), a row measured
    at the class's l_min_um."""
    assert v_th_problems(spec_text, klass, classes[klass]) == []


@pytest.mark.parametrize("klass", ["lv", "hv"])
def test_off_current_and_i_leak_max_are_the_specs(spec_text, classes, klass):
    """The off-current i_leak_max's reasoning leans on (IOFFN013 max 1e-9 A/um lv, IOFFNHV045 max
    1e-11 A/um hv) is the PDF's, measured at VDS = vdd_nom (A.c1 1.2 V, A.c2 3.3 V); i_leak_max
    (1 uA) is the IOFFN013 maximum of 1000 um of lv NMOS, as the reasoning states."""
    assert off_current_problems(spec_text, klass, classes[klass]) == []


@pytest.mark.parametrize("klass", ["lv", "hv"])
def test_v_design_is_nine_tenths_of_v_max(classes, klass):
    """v_design = 0.9 x v_max, as its comment in voltage_classes.yaml states (lv 1.8 V, hv 4.77 V)."""
    kc = classes[klass]
    assert math.isclose(kc["v_design"], 0.9 * kc["v_max"], rel_tol=1e-9), \
        f"{klass} v_design {kc['v_design']} V, 0.9 x v_max = {0.9 * kc['v_max']:g} V"


# ---------------------------------------------------------------- hard-coded numbers of the spec

def test_rppd_constants_are_the_kits(spec_text):
    """model.RPPD_OHM_PER_SQ (260) is rsh_rppd of cornerRES.lib's res_typ and RSRPPD's Target (spec
    sect. 2.8); model.RPPD_HEAD_OHM_UM (35 ohm*um) is the rppd card's rzspec (resistors_mod.lib, rz =
    rzspec / w, w in m: 35e-6 ohm*m = 35 ohm*um) and RCRPPD's Target (spec sect. 2.8)."""
    rsh = params(lib_sections(models_dir() / "cornerRES.lib")["res_typ"])["rsh_rppd"]
    assert model.RPPD_OHM_PER_SQ == rsh, \
        f"RPPD_OHM_PER_SQ {model.RPPD_OHM_PER_SQ}, cornerRES.lib res_typ rsh_rppd {rsh:g}"
    v, row = spec_value(spec_text, "RSRPPD", "target")
    assert (row.section, model.RPPD_OHM_PER_SQ) == ("2.8", v), \
        f"RPPD_OHM_PER_SQ {model.RPPD_OHM_PER_SQ}, {SPEC_DOC} sect. {row.section} RSRPPD target {v:g}"
    mod = (models_dir() / "resistors_mod.lib").read_text()
    sub = re.search(r"^\.subckt\s+rppd\b(.*?)^\.ends\s+rppd\b", mod, re.M | re.S | re.I)
    assert sub, "no .subckt rppd in resistors_mod.lib"
    m = re.search(r"^\+\s*rzspec\s*=\s*(\S+)", sub.group(1), re.M)
    assert m and re.search(r"^\+\s*rz\s*=\s*rzspec\s*/\s*w\b", sub.group(1), re.M), \
        "resistors_mod.lib rppd: no rzspec, or rz is not rzspec / w"
    rz_ohm_um = float(m.group(1)) * 1e6
    assert math.isclose(model.RPPD_HEAD_OHM_UM, rz_ohm_um, rel_tol=1e-12), \
        f"RPPD_HEAD_OHM_UM {model.RPPD_HEAD_OHM_UM}, resistors_mod.lib rppd rzspec {m.group(1)} ohm*m = " \
        f"{rz_ohm_um:g} ohm*um"
    v, row = spec_value(spec_text, "RCRPPD", "target")
    assert (row.section, model.RPPD_HEAD_OHM_UM) == ("2.8", v), \
        f"RPPD_HEAD_OHM_UM {model.RPPD_HEAD_OHM_UM}, {SPEC_DOC} sect. {row.section} RCRPPD target {v:g}"


ESD_ROWS = {"Metal1": "JMAXM1", "Metal2": "JMAXM2", "Metal3": "JMAXM3", "Metal4": "JMAXM4", "Metal5": "JMAXM5",
            "TopMetal1": "JMAXM6", "TopMetal2": "JMAXM7", "Cont": "JMAXCNT", "Via1": "JMAXVIA1",
            "Via2": "JMAXVIA2", "Via3": "JMAXVIA3", "Via4": "JMAXVIA4", "TopVia1": "JMAXTVIA1",
            "TopVia2": "JMAXTVIA2"}


def esd_problems(text: str, dc_em: dict) -> list[str]:
    """esd_current.yaml dc_em against spec sect. 2.15 (column Max): metals in mA/um, cuts in mA per cut."""
    problems = []
    if set(dc_em) != set(ESD_ROWS):
        problems.append(f"esd_current.yaml dc_em layers {sorted(dc_em)}, spec rows for {sorted(ESD_ROWS)}")
    for layer, name in ESD_ROWS.items():
        fig = dc_em.get(layer, {})
        try:
            v, row = spec_value(text, name, "max")
        except SourceError as exc:
            problems.append(f"{layer}: cannot compare: {exc}")
            continue
        if row.section != "2.15":
            problems.append(f"{layer}: {name} in sect. {row.section} of {SPEC_DOC}, not 2.15")
        metal = name.startswith("JMAXM")
        key, unit = ("j_ma_per_um", "mA/µm") if metal else ("i_ma_per_cut", "mA/Cnt" if layer == "Cont" else "mA/Via")
        if nfkc(row.unit) != nfkc(unit):
            problems.append(f"{layer}: {name} unit {row.unit!r} in {SPEC_DOC}, esd_current.yaml {key} ({unit})")
        if fig.get(key) != v:
            problems.append(f"{layer}: esd_current.yaml {key} {fig.get(key)!r}, {SPEC_DOC} sect. 2.15 {name} "
                            f"max {v:g} {row.unit}")
    return problems


def test_esd_current_is_the_specs(spec_text):
    """esd_current.yaml's dc_em figures are the process specification's sect. 2.15 "Maximum Current
    Densities" (11 years @105 C): JMAXM1 1 ... JMAXM5 2, JMAXM6 15 (TopMetal1), JMAXM7 16 (TopMetal2)
    mA/um; JMAXCNT 0.3, JMAXVIA1..4 0.4, JMAXTVIA1 1.4, JMAXTVIA2 10 mA per cut; and every JMAX row of
    the section is one of them."""
    problems = esd_problems(spec_text, rules.esd_current()["dc_em"])
    assert problems == [], "\n".join(problems)
    lines = spec_text.split("\n")
    head = next(n for n, line in enumerate(lines) if line.startswith("2.15 Maximum Current Densities"))
    assert "11 years @105°C" in lines[head + 1], lines[head + 1]
    end = next(n for n in range(head + 1, len(lines)) if is_section(lines[n]))
    named = set(re.findall(r"(?<!\S)(JMAX\w+)", "\n".join(lines[head:end])))
    assert named == set(ESD_ROWS.values()), \
        f"JMAX rows of sect. 2.15 {sorted(named)}, mapped {sorted(ESD_ROWS.values())}"


def test_diode_stand_ins_are_the_kits(spec_text):
    """The dantenna / dpantenna stand-ins of cells.DIODE_STUBS default to the kit cards' size (diodes.lib,
    l = w = 780n), and their junction capacitance per um2 (area = l*w/1p, cjo per unit area) is the
    n+ junction's CJUNCTIONN Target of spec sect. 2.1 (0.95 fF/um2), the dantenna's junction (NSD in
    p-well)."""
    kit_dio = (models_dir() / "diodes.lib").read_text()
    for dev in ("dantenna", "dpantenna"):
        ours = re.search(rf"^\.subckt\s+{dev}\s+1\s+2\s+(.*)$", cells.DIODE_STUBS, re.M)
        theirs = re.search(rf"^\.subckt\s+{dev}\b.*?^\.params?\s+(.*?)$", kit_dio, re.M | re.S)
        assert ours and theirs, f"{dev}: no .subckt line in cells.DIODE_STUBS or diodes.lib"
        kv = dict(re.findall(r"(\w+)=(\S+)", theirs.group(1)))
        ov = dict(re.findall(r"(\w+)=(\S+)", ours.group(1)))
        assert (ov.get("l"), ov.get("w")) == (kv.get("l"), kv.get("w")), \
            f"{dev}: stand-in l, w {ov.get('l')}, {ov.get('w')}; diodes.lib {kv.get('l')}, {kv.get('w')}"
    assert re.search(r"area=\{l\*w/1p\b", cells.DIODE_STUBS), "stand-in area is not l*w/1p (um2)"
    m = re.search(r"^\.model\s+fidrail_dio_stub\s+d\b.*\bcjo=([\d.]+)f\b", cells.DIODE_STUBS, re.M)
    assert m, "no cjo=<n>f in the stand-in's .model"
    v, row = spec_value(spec_text, "CJUNCTIONN", "target")
    assert (row.section, float(m.group(1))) == ("2.1", v), \
        f"stand-in cjo {m.group(1)} fF/um2 (cells.DIODE_STUBS), {SPEC_DOC} sect. {row.section} CJUNCTIONN " \
        f"target {v:g} {row.unit}"


# ---------------------------------------------------------------- the reader at its edge

def _row_line(text: str, name: str) -> str:
    (line,) = [ln for ln in text.split("\n") if re.search(rf"(?<!\S){name}(?!\S)", ln)]
    return line


def test_reader_reads_the_layout(spec_text):
    """The reader places numbers by column, an empty column stays empty: BVDSSN013 Min 2.0 / Target 2.7
    (no Max), BVDSSP013 Target -2.9 / Max -2.2 (no Min), IOFFN013 Target -10 / Max -9, BVDSSNHV045 Min
    "5,3" read 5.3, JMAXM6 Max 15 in its own table."""
    assert spec_row(spec_text, "BVDSSN013").values == {"min": 2.0, "target": 2.7}
    assert spec_row(spec_text, "BVDSSP013").values == {"target": -2.9, "max": -2.2}
    assert spec_row(spec_text, "IOFFN013").values == {"target": -10.0, "max": -9.0}
    assert spec_row(spec_text, "BVDSSNHV045").values == {"min": 5.3, "target": 6.1}
    assert spec_row(spec_text, "VTN10x013").values == {"min": 0.43, "target": 0.50, "max": 0.55}
    r = spec_row(spec_text, "JMAXM6")
    assert (r.section, r.values, nfkc(r.unit), r.cond) == ("2.15", {"max": 15.0}, nfkc("mA/µm"), "A.v")
    with pytest.raises(SourceError, match="has no min value"):
        spec_value(spec_text, "BVDSSP013", "min")


def test_reader_row_removed_is_an_error(spec_text, classes):
    """A copy of the text without the BVDSSN013 row: reading it is an error, and the comparison of the
    cites and of v_max reports it (never a pass)."""
    damaged = spec_text.replace(_row_line(spec_text, "BVDSSN013"), "")
    with pytest.raises(SourceError, match="BVDSSN013 not found"):
        spec_row(damaged, "BVDSSN013")
    assert any("BVDSSN013" in p and "cannot compare" in p for p in cite_problems(damaged, classes))
    assert any("cannot compare" in p for p in v_max_problems(damaged, "lv", classes["lv"]))


def test_reader_value_changed_differs(spec_text, classes):
    """A copy with BVDSSN013's Min 2.0 made 2.1: the comparison names both values, that row alone; the
    same for VTN10x013's Target against v_th."""
    line = _row_line(spec_text, "BVDSSN013")
    up = spec_text.replace(line, line.replace(" 2.0 ", " 2.1 "))
    assert spec_row(up, "BVDSSN013").values["min"] == 2.1
    problems = cite_problems(up, classes)
    assert len(problems) == 1 and "BVDSSN013" in problems[0] and "min 2.0" in problems[0] \
        and "min 2.1" in problems[0], problems
    vt = _row_line(spec_text, "VTN10x013")
    low = spec_text.replace(vt, vt.replace("0.50", "0.51"))
    problems = v_th_problems(low, "lv", classes["lv"])
    assert len(problems) == 1 and "VTN10x013" in problems[0] and "target 0.5," in problems[0] \
        and "target 0.51" in problems[0], problems


def test_reader_value_changed_moves_v_max(spec_text, classes):
    """With the cites following a changed PDF (BVDSSN013 Min 1.9 in both), v_max 2.0 is no longer the
    lowest cited |BVDSS|: the comparison names v_max and 1.9."""
    line = _row_line(spec_text, "BVDSSN013")
    down = spec_text.replace(line, line.replace(" 2.0 ", " 1.9 "))
    kc = yaml.safe_load(yaml.safe_dump(classes["lv"]))
    kc["cites"]["v_max"]["rows"]["BVDSSN013"]["value"] = 1.9
    problems = v_max_problems(down, "lv", kc)
    assert len(problems) == 1 and "v_max 2.0" in problems[0] and "1.9" in problems[0], problems


def test_reader_garbled_number_is_an_error(spec_text):
    """A number of a value column garbled ('2.O'), or shifted between two columns: an error, not a value."""
    line = _row_line(spec_text, "BVDSSN013")
    with pytest.raises(SourceError, match="not a number"):
        spec_row(spec_text.replace(line, line.replace(" 2.0 ", " 2.O ")), "BVDSSN013")
    i = line.index(" 2.7") + 1
    shifted = line[:i - 4] + "2.7" + " " * 4 + line[i + 3:]
    with pytest.raises(SourceError, match="between|two numbers"):
        spec_row(spec_text.replace(line, shifted), "BVDSSN013")


def test_reader_row_twice_is_an_error(spec_text):
    """A row name found twice is ambiguous: an error, neither of its values."""
    line = _row_line(spec_text, "IOFFN013")
    with pytest.raises(SourceError, match="2 times"):
        spec_row(spec_text.replace(line, line + "\n" + line), "IOFFN013")


def test_reader_condition_removed_is_an_error(spec_text, classes):
    """Attachment A without A.c1: the off-current condition cannot be compared (an error, not a pass)."""
    damaged = re.sub(r"^A\.c1 .*$", "", spec_text, count=1, flags=re.M)
    with pytest.raises(SourceError, match="A.c1"):
        condition(damaged, "A.c1")
    assert any("cannot compare" in p for p in off_current_problems(damaged, "lv", classes["lv"]))


def test_reader_without_pdftotext_fails(tmp_path):
    """No pdftotext on PATH, or a pdftotext that fails (a file that is no PDF): a one-line error."""
    with pytest.raises(SourceError, match="not found on PATH"):
        pdf_text(tmp_path / "x.pdf", exe="pdftotext-not-installed")
    bad = tmp_path / "x.pdf"
    bad.write_text("not a pdf")
    with pytest.raises(SourceError, match="exited"):
        pdf_text(bad)


def test_table_names_existing_tests():
    """Every test the module docstring's table names exists (here, or in the file it names)."""
    check_table(sys.modules[__name__], 10)
    assert any(n.startswith("test_reader_") for n in globals())

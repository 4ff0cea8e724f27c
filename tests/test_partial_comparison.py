"""The committed comparison is never overwritten from part of the study.

`python3 -m fidrail.report.comparison` without --out writes reports/ only from a whole study: a
summary for every cell the full study covers (fidrail.study.cells.names(): every registered cell and
the kit clamps), all from the same seeds. From part of it (`fidrail.study --cells X` writes X's
summary only, or summaries of another draw mixed in: other seeds, or the same seeds with other
samples per check) it writes under build/comparison-partial/, saying where, that the committed
report was left as it is and what the study lacks. An --out given is written as given.

The committed reports/ is copied into pytest's tmp folder and the comparison pointed at the copy
(comparison.REPORTS), the build folder at another (kit.BUILD): every byte of the copy is compared
after the run. The summaries are synthetic, made by montecarlo.summary from synthetic samples as the
study makes them; nothing here runs ngspice.
"""
from __future__ import annotations

import json
import shutil
from dataclasses import asdict
from pathlib import Path

import numpy as np
import pytest

from fidrail import kit
from fidrail.report import comparison
from fidrail.simulation import figures
from fidrail.simulation import cells as simcells
from fidrail.study import cells as studycells
from fidrail.study import corners, montecarlo

pytestmark = pytest.mark.boundary

CLASSES = simcells.load_classes()
SOME = ["fidrail_clamp_rc_lv", "fidrail_clamp_rc_hv"]      # part of the study


def _klass(cell: str) -> str:
    return simcells.KIT_REFS[cell]["klass"] if cell in simcells.KIT_REFS else cell.rsplit("_", 1)[-1]


def _study_cell(study: Path, cell: str, seeds: range = range(1, 21), per_check: dict[str, int] | None = None) -> None:
    """summary.json and mc.json of one cell as the study writes them: every corner figure and every
    Monte Carlo sample within the class limits (half of each, spread by 1 %). `per_check`: checks
    judged on the first so many seeds only (the transient checks may run fewer seeds than the
    leakage), every seed for the others."""
    per_check = per_check or {}
    kname = _klass(cell)
    klass = CLASSES[kname]
    d = study / cell
    d.mkdir(parents=True)
    value = {"v_peak": klass["v_max"] / 2, "t_response": 4e-9, "on_time_hbm": 5e-7, "on_time_powered": 6e-7,
             "t_off": 2e-6, "i_leak": klass["i_leak_max"] / 2, "t_safe_rise": klass["ramp"]["t_ramp"] / 2,
             "v_fire_noise": None, "i_clamp_ramp": 1e-6}
    assert set(value) == set(corners.FIGURES)
    rng = np.random.default_rng(len(cell))
    res = montecarlo.McResult(cell=cell, corner="mc", seeds=list(seeds))
    for i, seed in enumerate(seeds):
        for check in montecarlo.CHECKS:
            if i < per_check.get(check, len(seeds)):
                res.samples.setdefault(check, {})[seed] = {"verdict": "PASS", "reasons": [],
                                                           "below_bracket": False, "above_bracket": False}
        for key in montecarlo.FIGURES:
            if seed in res.samples.get(figures.BY_KEY[key].check, {}):
                res.samples[figures.BY_KEY[key].check][seed][key] = value[key] * (1 + 0.01 * rng.normal())
    res.seconds = {c: 1.0 for c in montecarlo.CHECKS}
    (d / "mc.json").write_text(json.dumps(asdict(res), indent=0))
    cs = [c for c in corners.CORNERS if c not in corners.CAP_CORNERS]
    s = {"cell": cell, "key": "synthetic", "klass": kname, "kind": "schematic", "netlist": "schematic CDL",
         "area_um2": 14400.0, "size_um": [80.0, 180.0], "area_source": "LEF",
         "corners": {k: {c: v for c in cs} for k, v in value.items()},
         "worst": {k: {"corner": "tt", "value": v} for k, v in value.items()},
         "ramp_cost": {c: {k: 1e-3 for t in figures.RAMP_COST_RISES for k in figures.cost_keys(t)} for c in cs},
         "corners_skipped": list(corners.CAP_CORNERS), "corner_pulse_tstop_s": figures.PULSE_TSTOP,
         "not_passing": {},
         "mc": dict(montecarlo.summary(res), workers=2, load_avg=1.0, pulse_tstop_s=2e-6)}
    (d / "summary.json").write_text(json.dumps(s, indent=1))


def _files(folder: Path) -> dict[str, bytes]:
    return {str(p.relative_to(folder)): p.read_bytes() for p in sorted(folder.rglob("*")) if p.is_file()}


@pytest.fixture()
def committed(tmp_path, monkeypatch) -> tuple[Path, dict[str, bytes]]:
    """A copy of the committed reports/ as the comparison's default output, its bytes as copied; the
    build folder in tmp."""
    copy = tmp_path / "reports"
    if (kit.REPO / "reports").is_dir():
        shutil.copytree(kit.REPO / "reports", copy)
    else:
        # the copies of the project tests/test_mutants.py makes hold no reports/: a stand-in there
        (copy / "plots").mkdir(parents=True)
        (copy / "comparison.md").write_text("# Comparative study of the power-rail clamps\n\ncommitted\n")
        (copy / "plots" / "mc_lv.png").write_bytes(bytes(range(256)) * 8)
    monkeypatch.setattr(comparison, "REPORTS", copy)
    monkeypatch.setattr(kit, "BUILD", tmp_path / "build")
    before = _files(copy)
    assert "comparison.md" in before
    return copy, before


def test_partial_study_leaves_the_committed_report(tmp_path, committed, capsys):
    copy, before = committed
    study = tmp_path / "study"
    for cell in SOME:
        _study_cell(study, cell)
    assert comparison.main(["--study", str(study)]) == 0
    assert _files(copy) == before, "the committed report was changed by a comparison of part of the study"
    partial = tmp_path / "build" / comparison.PARTIAL
    md = (partial / "comparison.md").read_text()
    assert all(f"| {cell} |" in md for cell in SOME)
    assert (partial / "plots" / "mc_lv.png").stat().st_size > 1000
    out = capsys.readouterr().out
    assert f"written under {partial}" in out, out
    lacking = [n for n in studycells.names() if n not in SOME]
    assert lacking and f"{copy / 'comparison.md'} was left as it is: no summary for {', '.join(lacking)}" in out, out


def test_whole_study_writes_the_committed_report(tmp_path, committed, capsys):
    copy, before = committed
    study = tmp_path / "study"
    for cell in studycells.names():
        _study_cell(study, cell)
    assert comparison.main(["--study", str(study)]) == 0
    md = (copy / "comparison.md").read_text()
    assert md.encode() != before["comparison.md"]
    assert all(f"| {cell} " in md for cell in studycells.names())
    assert not (tmp_path / "build" / comparison.PARTIAL).exists()
    assert "left as it is" not in capsys.readouterr().out


def test_whole_study_of_other_seeds_is_partial(tmp_path, committed, capsys):
    """Every cell there, one of them from other seeds: no report to commit."""
    copy, before = committed
    study = tmp_path / "study"
    odd = studycells.names()[-1]
    for cell in studycells.names():
        _study_cell(study, cell, range(1, 11) if cell == odd else range(1, 21))
    assert comparison.main(["--study", str(study)]) == 0
    assert _files(copy) == before
    assert (tmp_path / "build" / comparison.PARTIAL / "comparison.md").is_file()
    out = capsys.readouterr().out
    assert "was left as it is: summaries from different seeds: " in out and f"{odd}: seeds 1..10, 10 seed(s)" in out


@pytest.mark.parametrize("fewer", ["one cell", "every cell"])
def test_whole_study_of_other_samples_per_check(tmp_path, committed, capsys, fewer):
    """The same seeds (first, last, how many) in every summary, the pulse check judged on fewer of
    them: in one cell only, the draws differ and the comparison is partial, naming the samples per
    check of both draws; in every cell alike, the draws are the same and the report is committed."""
    copy, before = committed
    study = tmp_path / "study"
    odd = studycells.names()[-1]
    for cell in studycells.names():
        _study_cell(study, cell, per_check={"pulse": 10} if fewer == "every cell" or cell == odd else None)
    s = json.loads((study / odd / "summary.json").read_text())["mc"]
    assert s["n_seeds"] == 20 and s["seeds"] == [1, 20] and s["n_samples"]["pulse"] == 10, s["n_samples"]
    assert comparison.main(["--study", str(study)]) == 0
    out = capsys.readouterr().out
    if fewer == "every cell":
        assert (copy / "comparison.md").read_bytes() != before["comparison.md"]
        assert not (tmp_path / "build" / comparison.PARTIAL).exists() and "left as it is" not in out, out
        return
    assert _files(copy) == before, "the committed report was changed by a comparison of two draws"
    assert (tmp_path / "build" / comparison.PARTIAL / "comparison.md").is_file()
    assert "was left as it is: summaries from different seeds: " in out, out
    full = {c: 20 for c in montecarlo.CHECKS}
    assert f"{odd}: seeds 1..20, 20 seed(s), samples per check {dict(sorted(dict(full, pulse=10).items()))}" in out, out
    assert f"seeds 1..20, 20 seed(s), samples per check {dict(sorted(full.items()))}" in out, out


@pytest.mark.parametrize("where", ["elsewhere", "the committed folder"])
def test_explicit_out_is_written_as_given(tmp_path, committed, where):
    """--out given: written there, whole study or not, even into the committed folder."""
    copy, before = committed
    study = tmp_path / "study"
    for cell in SOME:
        _study_cell(study, cell)
    out = tmp_path / "out" if where == "elsewhere" else Path(str(copy))
    assert comparison.main(["--study", str(study), "--out", str(out)]) == 0
    assert all(f"| {cell} |" in (out / "comparison.md").read_text() for cell in SOME)
    assert not (tmp_path / "build" / comparison.PARTIAL).exists()
    if where == "elsewhere":
        assert _files(copy) == before


def test_whole_study_with_a_summary_of_another_cell_is_partial(tmp_path, committed, capsys):
    """Every cell there and one summary more, of a cell the study does not cover (left from an older
    registry): no report to commit, and the summary named."""
    copy, before = committed
    study = tmp_path / "study"
    for cell in studycells.names():
        _study_cell(study, cell)
    stray = study / "fidrail_clamp_gone_lv"
    shutil.copytree(study / "fidrail_clamp_rc_lv", stray)
    s = json.loads((stray / "summary.json").read_text())
    (stray / "summary.json").write_text(json.dumps(dict(s, cell=stray.name)))
    assert comparison.main(["--study", str(study)]) == 0
    assert _files(copy) == before
    assert "summaries of cells the study does not cover: fidrail_clamp_gone_lv" in capsys.readouterr().out

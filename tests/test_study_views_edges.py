"""Gates of the study, the views and the comparison at their edges: a Monte Carlo sample or a corner
run in ERROR fails the study; the Liberty views' leakage record (a missing corner, a garbled or
foreign record, a negative figure), the Liberty-versus-simulation agreement at its tolerance on both
sides, the regeneration-equality of the committed views; the comparison's eligibility at each Monte
Carlo limit (the limit itself, just past, just inside) and with one check failing alone.

Every input is synthetic (a few lines of ngspice output, a copied leakage record, small summary
dicts): nothing here runs ngspice or builds a cell.
"""
from __future__ import annotations

import json
import re
import shutil
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest
import yaml

from fidrail import kit
from fidrail.cells import registry
from fidrail.report import comparison
from fidrail.simulation import benches, figures, network
from fidrail.simulation import cells as simcells
from fidrail.study import corners, montecarlo
from fidrail.verification import views_check
from fidrail.views import liberty, write

pytestmark = pytest.mark.boundary

LIBRARY = kit.REPO / "library"
CLASSES = simcells.load_classes()


def _one_line(msg: str) -> None:
    assert msg and "\n" not in msg and "Traceback" not in msg, msg


# ------------------------------------------------------------------ Monte Carlo: no sample left out

def _leak_job(folder: Path, seeds: range, klass: str = "lv") -> benches.Job:
    """A leakage Monte Carlo job of seeds `seeds`: its deck is named as benches.prepare names it."""
    deck = folder / f"leakage_s{seeds.start}-{seeds.stop - 1}.cir"
    deck.parent.mkdir(parents=True, exist_ok=True)
    deck.write_text("* leakage\n")
    return benches.Job(cell=SimpleNamespace(klass=klass), corner="mc", check="leakage", variant=None,
                       deck=deck, waves=None)


def _output(seeds, error: dict[int, str] | None = None, missing=()) -> str:
    """What a leakage Monte Carlo deck prints: per seed its `FIDRAIL` results (each seed its own
    leakage, so the samples spread), `error[seed]` in place of a seed's results, no block at all for
    the seeds in `missing`."""
    out = ["Circuit: * leakage", "Doing analysis at TEMP = 25.000000"]
    for k in seeds:
        if k in missing:
            continue
        out.append(f"FIDRAIL sample = {k}")
        if error and k in error:
            out.append(error[k])
        else:
            out += [f"FIDRAIL ileak = {1e-7 * (1 + 0.01 * k):.6e}", f"FIDRAIL icl = {5e-8 * (1 + 0.01 * k):.6e}",
                    "FIDRAIL vg = 0.0", "FIDRAIL vrc = 1.2"]
    return "\n".join(out) + "\n"


def _judged(tmp_path, seeds: range, **kw) -> montecarlo.McResult:
    job = _leak_job(tmp_path, seeds)
    res = montecarlo.McResult(cell="fidrail_clamp_rc_lv", corner="mc", seeds=list(seeds))
    montecarlo.judge_deck(res, job, _output(seeds, **kw), job.deck.read_text(), CLASSES["lv"], network.load())
    return res


def test_mc_every_sample_judged_is_finished(tmp_path):
    res = _judged(tmp_path, range(1, 6))
    assert sorted(res.samples["leakage"]) == [1, 2, 3, 4, 5] and not res.errors
    assert montecarlo.unfinished(res) is None


def test_mc_one_seed_in_error_among_passing_fails_naming_it(tmp_path):
    res = _judged(tmp_path, range(1, 6), error={3: "Error: singular matrix: check node xdut.g"})
    assert sorted(res.samples["leakage"]) == [1, 2, 4, 5]
    why = montecarlo.unfinished(res)
    _one_line(why)
    assert why.startswith("fidrail_clamp_rc_lv: ") and "leakage seed(s) 3)" in why and "first: leakage seed 3" in why
    assert "singular matrix" in why


def test_mc_sample_with_no_output_fails(tmp_path):
    res = _judged(tmp_path, range(1, 6), missing=(5,))
    why = montecarlo.unfinished(res)
    _one_line(why)
    assert "leakage seed(s) 5)" in why and "no output" in why


def test_mc_seeds_in_error_are_all_named(tmp_path):
    res = _judged(tmp_path, range(1, 9), error={2: "Error: x", 3: "Error: y"}, missing=(7,))
    why = montecarlo.unfinished(res)
    _one_line(why)
    assert "3 sample(s)" in why and "leakage seed(s) 2-3, 7)" in why


def test_mc_run_fails_on_a_seed_in_error(tmp_path, monkeypatch):
    """montecarlo.run (what the study calls) raises, one line, when one deck's seed ended in ERROR;
    ngspice is replaced by the output it would print."""
    jobs = [_leak_job(tmp_path / "a", range(1, 4)), _leak_job(tmp_path / "b", range(4, 7))]
    outs = {jobs[0].deck: _output(range(1, 4)), jobs[1].deck: _output(range(4, 7), error={5: "Error: no convergence"})}
    monkeypatch.setattr(montecarlo, "_run_deck", lambda job: (outs[job.deck], 0.1, 0))
    with pytest.raises(montecarlo.SamplesUnfinished) as exc:
        montecarlo.run({"fidrail_clamp_rc_lv": jobs}, workers=1)
    _one_line(str(exc.value))
    assert "fidrail_clamp_rc_lv" in str(exc.value) and "leakage seed(s) 5)" in str(exc.value)
    # the same decks with every seed judged: the run gives its samples
    outs[jobs[1].deck] = _output(range(4, 7))
    res = montecarlo.run({"fidrail_clamp_rc_lv": jobs}, workers=1)["fidrail_clamp_rc_lv"]
    assert sorted(res.samples["leakage"]) == list(range(1, 7))


def test_study_fails_on_a_corner_run_in_error(tmp_path, monkeypatch):
    """One corner run in ERROR among passing ones fails the study (before any Monte Carlo), naming
    the cell, the corner and the check; the bench runs are replaced by their results."""
    from fidrail.study import __main__ as study
    monkeypatch.setattr(kit, "BUILD", tmp_path / "build")
    monkeypatch.setattr(study, "OUT", tmp_path / "study")

    def run_all(jobs, *a, **kw):
        return [benches.Result(cell=j.cell.name, kind="schematic", klass="lv", netlist="x.cdl", corner=j.corner,
                               temp=25.0, check=j.check, variant=j.variant,
                               verdict="ERROR" if (j.corner, j.check) == ("ss", "staysoff") else "PASS",
                               reasons=["ngspice error in the log (1 line(s)); first: Error: x"]
                               if (j.corner, j.check) == ("ss", "staysoff") else [])
                for j in jobs]
    monkeypatch.setattr(benches, "run_all", run_all)
    monkeypatch.setattr(montecarlo, "run", lambda *a, **kw: pytest.fail("the Monte Carlo ran after a corner in ERROR"))
    with pytest.raises(kit.FidrailError) as exc:
        study.run(["fidrail_clamp_rc_lv"], samples=2, prefer="schematic", workers=1, quiet=True)
    msg = str(exc.value)
    _one_line(msg)
    assert msg.startswith("fidrail_clamp_rc_lv: 1 bench run(s) ended in ERROR") and "ss staysoff" in msg
    assert not (tmp_path / "study" / "fidrail_clamp_rc_lv" / "corners.json").exists()


# ------------------------------------------------------------------ Liberty: the leakage record

CELL = "fidrail_clamp_rc_lv"


@pytest.fixture()
def record(tmp_path, monkeypatch):
    """A copy of the cell's committed leakage record in a scratch library; returns (path, data)."""
    lib = tmp_path / "library"
    (lib / CELL).mkdir(parents=True)
    path = lib / CELL / "leakage.json"
    shutil.copy(LIBRARY / CELL / "leakage.json", path)
    monkeypatch.setattr(liberty, "LIBRARY", lib)
    return path, json.loads(path.read_text())


def _leak_error(corner: str = "tt") -> str:
    with pytest.raises(kit.FidrailError) as exc:
        liberty.simulated_leakage(CELL, "lv", corner)
    _one_line(str(exc.value))
    return str(exc.value)


def test_liberty_leakage_from_the_copied_record(record):
    """The copy gives what the committed view states (the first netlist, magic, at each corner)."""
    path, data = record
    for corner in liberty.CORNERS:
        w, src = liberty.simulated_leakage(CELL, "lv", corner)
        assert w == data["magic"][corner]["i_leak"] * CLASSES["lv"]["vdd_nom"] and "magic netlist" in src


@pytest.mark.parametrize("corner", list(liberty.CORNERS))
def test_liberty_record_without_one_corner_is_an_error(record, corner):
    path, data = record
    for kind in liberty.LEAKAGE_KINDS:
        data[kind].pop(corner)
    path.write_text(json.dumps(data))
    assert f"no leakage at corner {corner}" in _leak_error(corner)
    for other in liberty.CORNERS:
        if other != corner:
            assert liberty.simulated_leakage(CELL, "lv", other)[0] > 0


def test_liberty_corner_of_the_first_netlist_without_a_figure_is_an_error(record):
    """The first netlist with the corner but no figure (its run did not finish) is not passed over
    for the next one."""
    path, data = record
    data["magic"]["tt"]["i_leak"] = None
    path.write_text(json.dumps(data))
    assert "magic tt leakage None is not a number" in _leak_error("tt")


@pytest.mark.parametrize("text, message", [
    ('{"cell": "fidrail_clamp_rc_lv", "magic": {"tt": ', "cannot read"),
    ("", "cannot read"),
    ("[]", "not a leakage record"),
    ('{"cell": "fidrail_clamp_rc_lv"}', "no leakage at corner tt"),
    ('{"cell": "fidrail_clamp_rc_lv", "magic": []}', "magic is not a mapping"),
    ('{"cell": "fidrail_clamp_rc_lv", "magic": {"tt": {"i_leak": "2e-7"}}}', "is not a number"),
    ('{"cell": "fidrail_clamp_rc_lv", "magic": {"tt": {"i_leak": NaN}}}', "is not a number"),
    ('{"cell": "fidrail_clamp_rc_hv", "magic": {"tt": {"i_leak": 2e-7}}}', "record of cell 'fidrail_clamp_rc_hv'"),
])
def test_liberty_garbled_record_is_an_error(record, text, message):
    path, _ = record
    path.write_text(text)
    assert message in _leak_error("tt")


def test_liberty_record_missing_is_an_error(record):
    record[0].unlink()
    assert "leakage.json missing" in _leak_error("tt")


@pytest.mark.parametrize("i_leak, ok", [(0.0, True), (1e-30, True), (-1e-30, False), (-2e-7, False)])
def test_liberty_negative_leakage_is_an_error(record, i_leak, ok):
    """Zero is the least leakage there is; any current out of the rail is an error."""
    path, data = record
    data["magic"]["ss"]["i_leak"] = i_leak
    path.write_text(json.dumps(data))
    if ok:
        assert liberty.simulated_leakage(CELL, "lv", "ss")[0] == i_leak * CLASSES["lv"]["vdd_nom"]
    else:
        assert "is negative" in _leak_error("ss")
        with pytest.raises(kit.FidrailError, match="not a finite figure >= 0"):
            liberty.liberty_text(CELL, "lv", 1.0, i_leak, "x", corner="ss")


def _tiny_gds(path: Path, top: str, boundary: bool = True) -> Path:
    """A cell of one Metal1 square; with its prBoundary (the cell size the views write) or without."""
    import klayout.db as db
    from fidrail.layout import layers
    ly = db.Layout()
    cell = ly.create_cell(top)
    cell.shapes(ly.layer(*layers.DRAWING["Metal1"])).insert(db.Box(0, 0, 1000, 1000))
    if boundary:
        cell.shapes(ly.layer(*layers.DRAWING["prBoundary"])).insert(db.Box(0, 0, 1000, 1000))
    ly.write(str(path))
    return path


def test_views_not_written_without_a_corner_leakage(record, tmp_path):
    """Writing the views with a record lacking ff fails at once and writes no file at all (no view
    without its leakage, none half-renewed)."""
    path, data = record
    for kind in liberty.LEAKAGE_KINDS:
        data[kind].pop("ff")
    path.write_text(json.dumps(data))
    out = tmp_path / "views"
    out.mkdir()
    with pytest.raises(kit.FidrailError, match="no leakage at corner ff") as exc:
        write.write_views(CELL, out, _tiny_gds(tmp_path / "t.gds", CELL))
    _one_line(str(exc.value))
    assert list(out.iterdir()) == []


def test_views_not_written_without_a_prboundary(record, tmp_path):
    """A layout without its prBoundary has no cell size: one line, no file written."""
    out = tmp_path / "views"
    out.mkdir()
    with pytest.raises(kit.FidrailError, match=r"no prBoundary \(189/4\)") as exc:
        write.write_views(CELL, out, _tiny_gds(tmp_path / "t.gds", CELL, boundary=False))
    _one_line(str(exc.value))
    assert list(out.iterdir()) == []


# ------------------------------------------------------------------ Liberty against a simulation

P_SIM = 100e-9      # W


def _lib_stating(tmp_path, p_lib: float) -> Path:
    return liberty.write_liberty(tmp_path / f"{CELL}.lib", CELL, "lv", 1000.0, p_lib, "a test figure")


@pytest.mark.parametrize("side", [+1, -1], ids=["high", "low"])
@pytest.mark.parametrize("past, agrees", [(1 - 1e-3, True), (1 + 1e-3, False)], ids=["inside", "past"])
def test_liberty_agreement_at_its_tolerance(tmp_path, side, past, agrees):
    """The Liberty entry LEAKAGE_TOL x (1 -/+ 1e-3) above / below the simulated figure."""
    lib = _lib_stating(tmp_path, P_SIM * (1 + side * liberty.LEAKAGE_TOL * past))
    why = liberty.leakage_disagreement(lib, P_SIM)
    assert (why is None) == agrees, why
    if not agrees:
        _one_line(why)
        assert f"more than {liberty.LEAKAGE_TOL:.0%} apart" in why and ("+" if side > 0 else "-") in why


def test_liberty_agreement_cannot_run_without_figures(tmp_path):
    lib = _lib_stating(tmp_path, P_SIM)
    assert liberty.leakage_disagreement(lib, P_SIM) is None
    for p in (0.0, -P_SIM, float("nan")):
        assert "no figure to compare with" in liberty.leakage_disagreement(lib, p)
    lib.write_text(re.sub(r".*cell_leakage_power.*\n", "", lib.read_text()))
    with pytest.raises(kit.FidrailError, match="0 cell_leakage_power entries"):
        liberty.leakage_disagreement(lib, P_SIM)


def test_committed_liberty_agrees_with_its_record():
    """Every committed Liberty view states its record's leakage to the last digit it prints: the
    record's first netlist, at the view's corner."""
    for name in registry.CELLS:
        vclass = registry.cell(name).vclass
        for corner in liberty.CORNERS:
            lib = LIBRARY / name / liberty.file_name(name, corner)
            w, _ = liberty.simulated_leakage(name, vclass, corner)
            assert abs(liberty.stated_leakage(lib) - w) <= 0.5e-13, (name, corner)


# ------------------------------------------------------------------ views regenerated = committed

def _views(folder: Path, name: str = CELL) -> list[Path]:
    """The committed views of a cell copied into `folder` (as if freshly written there)."""
    folder.mkdir(parents=True)
    names = [f"{name}.lef", *(liberty.file_name(name, c) for c in liberty.CORNERS), "sizing.md"]
    return [Path(shutil.copy(LIBRARY / name / n, folder / n)) for n in names]


def test_views_equal_pass(tmp_path):
    fresh = _views(tmp_path / "fresh")
    _views(tmp_path / "committed")
    assert views_check.compare_views(fresh, tmp_path / "committed") == []


@pytest.mark.parametrize("which", [f"{CELL}.lef", liberty.file_name(CELL, "ss"), "sizing.md"])
@pytest.mark.parametrize("change", ["flip", "append", "drop"])
def test_view_one_byte_off_fails(tmp_path, which, change):
    """One byte changed (last byte's low bit), added or taken away in one committed view: that file,
    and only it, is reported."""
    fresh = _views(tmp_path / "fresh")
    _views(tmp_path / "committed")
    f = tmp_path / "committed" / which
    b = bytearray(f.read_bytes())
    if change == "flip":
        b[-2] ^= 1
    elif change == "append":
        b += b"\n"
    else:
        del b[-1]
    f.write_bytes(bytes(b))
    problems = views_check.compare_views(fresh, tmp_path / "committed")
    assert len(problems) == 1 and problems[0].startswith(str(f)) and "differs" in problems[0], problems


def test_view_missing_fails(tmp_path):
    fresh = _views(tmp_path / "fresh")
    _views(tmp_path / "committed")
    gone = tmp_path / "committed" / liberty.file_name(CELL, "ff")
    gone.unlink()
    problems = views_check.compare_views(fresh, tmp_path / "committed")
    assert problems == [f"{gone} missing (run `make views`)"]


def test_views_nothing_to_compare_fails(tmp_path):
    assert views_check.compare_views([], tmp_path) != []


# ------------------------------------------------------------------ comparison: eligibility

GATING = [c for c in corners.CORNERS if c not in comparison.INFO_CORNERS]


def _summary(klass_name: str, cell: str = "fidrail_clamp_x_lv", mc: dict | None = None,
             not_passing: dict | None = None, area: float = 10000.0) -> dict:
    """A summary as comparison reads it: every Monte Carlo figure at half its class limit (or 1 for
    the figures without one) unless `mc` gives its {p1, p99}; corner figures at every study corner."""
    klass = CLASSES[klass_name]
    st = {}
    for key in montecarlo.FIGURES:
        v = comparison.MC_LIMITS[key](klass) / 2 if key in comparison.MC_LIMITS else 1.0
        st[key] = {"n": 20, "p1": v, "median": v, "p99": v, "max": v}
    st.update(mc or {})
    return {"cell": cell, "klass": klass_name, "area_um2": area,
            "corners": {k: {c: 1.0 for c in corners.CORNERS} for k in corners.FIGURES},
            "not_passing": not_passing or {}, "mc": {"figures": st}}


@pytest.mark.parametrize("klass_name", list(CLASSES))
@pytest.mark.parametrize("key", list(comparison.MC_LIMITS))
@pytest.mark.parametrize("factor, eligible", [(1.0, True), (1 + 1e-3, False), (1 - 1e-3, True)],
                         ids=["at", "past", "inside"])
def test_mc_limit_at_its_edge(klass_name, key, factor, eligible):
    """The 99 % point exactly at the class limit is eligible (the limit itself passes), 1e-3 past it
    is not (the reason names the figure), 1e-3 inside it is."""
    klass = CLASSES[klass_name]
    lim = comparison.MC_LIMITS[key](klass)
    v = lim * factor
    s = _summary(klass_name, mc={key: {"n": 20, "p1": lim / 10, "median": v, "p99": v, "max": v}})
    why = comparison.problems(s, klass)
    assert (why == []) == eligible, why
    if not eligible:
        f = figures.BY_KEY[key]
        assert len(why) == 1 and why[0].startswith(f"MC 99 % {f.label} ") and " > " in why[0], why
    (row,) = comparison.rank([s], klass)
    assert row["eligible"] == eligible


def test_mc_worst_reads_the_worst_end():
    """p99 for the max figures (the three limited ones), p1 for a min figure (on-time under HBM)."""
    s = _summary("lv", mc={"on_time_hbm": {"n": 20, "p1": 1e-7, "p99": 9e-7},
                           "i_leak": {"n": 20, "p1": 1e-9, "p99": 9e-7}})
    assert figures.BY_KEY["on_time_hbm"].worst is min and comparison._mc_worst(s, "on_time_hbm") == 1e-7
    for key in comparison.MC_LIMITS:
        assert figures.BY_KEY[key].worst is max
    assert comparison._mc_worst(s, "i_leak") == 9e-7


@pytest.mark.parametrize("factor, eligible", [(1.0, True), (1 - 1e-3, False), (1 + 1e-3, True)],
                         ids=["at", "past", "inside"])
def test_mc_limit_of_a_min_figure_reads_p1(monkeypatch, factor, eligible):
    """A lower limit on a min figure (here a made-up 0.5 us on-time under HBM): its 1 % point decides,
    the limit itself passes; the 99 % point, far above, does not rescue it."""
    monkeypatch.setitem(comparison.MC_LIMITS, "on_time_hbm", lambda k: 0.5e-6)
    p1 = 0.5e-6 * factor
    s = _summary("lv", mc={"on_time_hbm": {"n": 20, "p1": p1, "median": 1e-6, "p99": 2e-6, "max": 2e-6}})
    why = comparison.problems(s, CLASSES["lv"])
    assert (why == []) == eligible, why
    if not eligible:
        assert why[0].startswith(f"MC 1 % {figures.BY_KEY['on_time_hbm'].label} ") and " < " in why[0], why


@pytest.mark.parametrize("key", list(comparison.MC_LIMITS))
def test_mc_figure_without_samples_is_not_eligible(key):
    s = _summary("lv", mc={key: {"n": 0}})
    why = comparison.problems(s, CLASSES["lv"])
    assert why == [f"MC 99 % {figures.BY_KEY[key].label}: no Monte Carlo value"]


@pytest.mark.parametrize("check", list(corners.CHECKS))
def test_one_check_failing_alone_at_a_gating_corner(check):
    s = _summary("lv", not_passing={check: ["ss FAIL"]})
    assert comparison.problems(s, CLASSES["lv"]) == [f"{check}: ss FAIL"]


@pytest.mark.parametrize("corner", GATING)
@pytest.mark.parametrize("verdict", ["FAIL", "ERROR"])
def test_one_gating_corner_failing_alone(corner, verdict):
    """Every gating corner gates on its own; the ranked row is not eligible and says why."""
    good = _summary("lv", cell="fidrail_clamp_a_lv")
    bad = _summary("lv", cell="fidrail_clamp_b_lv", area=1.0, not_passing={"pulse": [f"{corner} {verdict}"]})
    rows = comparison.rank([bad, good], CLASSES["lv"])
    assert [r["cell"] for r in rows] == ["fidrail_clamp_a_lv", "fidrail_clamp_b_lv"]
    assert rows[0]["eligible"] and not rows[1]["eligible"]
    assert rows[1]["why"] == [f"pulse: {corner} {verdict}"]


@pytest.mark.parametrize("check", list(corners.CHECKS))
def test_one_check_failing_alone_at_the_informative_corner(check):
    s = _summary("lv", not_passing={check: [f"{comparison.INFO_CORNERS[0]} FAIL"]})
    assert comparison.INFO_CORNERS == ("ff_hot",)
    assert comparison.problems(s, CLASSES["lv"]) == []
    (row,) = comparison.rank([s], CLASSES["lv"])
    assert row["eligible"]


def test_mc_limits_are_the_class_file():
    """Each Monte Carlo limit is the voltage-class file's own entry, read anew (not a copy)."""
    raw = yaml.safe_load(simcells.CLASSES_YAML.read_text())
    assert simcells.CLASSES_YAML == kit.REPO / "fidrail" / "sizing" / "voltage_classes.yaml"
    for name, k in raw.items():
        assert comparison.MC_LIMITS["i_leak"](k) == k["i_leak_max"]
        assert comparison.MC_LIMITS["v_peak"](k) == k["v_max"]
        assert comparison.MC_LIMITS["t_safe_rise"](k) == k["ramp"]["t_ramp"]


def _study_cell(study: Path, s: dict) -> None:
    d = study / s["cell"]
    d.mkdir(parents=True)
    rng = np.random.default_rng(0)
    samples = {c: {} for c in montecarlo.CHECKS}
    for key in montecarlo.FIGURES:
        for i in range(20):
            samples[figures.BY_KEY[key].check].setdefault(str(i), {})[key] = \
                s["mc"]["figures"][key]["p99"] * (1 + 0.01 * rng.normal())
    (d / "mc.json").write_text(json.dumps({"samples": samples}))
    s = dict(s, netlist="schematic CDL", size_um=[s["area_um2"] / 180, 180], area_source="LEF", worst={},
             ramp_cost={"tt": {}},
             mc=dict(s["mc"], n_seeds=20, seeds=[1, 20], samples_per_s={c: 1 for c in montecarlo.CHECKS}))
    (d / "summary.json").write_text(json.dumps(s))


def test_report_reads_the_class_file(tmp_path, monkeypatch):
    """The comparison reads its limits from the voltage-class file at the time it runs: a cell whose
    99 % leakage is 1.5 x the lv i_leak_max is not eligible; in a copy of the file with that limit
    doubled it is."""
    lim = CLASSES["lv"]["i_leak_max"]
    s = _summary("lv", cell="fidrail_clamp_a_lv",
                 mc={"i_leak": {"n": 20, "p1": lim, "median": lim, "p99": 1.5 * lim, "max": 1.5 * lim}})
    _study_cell(tmp_path / "study", s)

    def eligible() -> bool:
        md = comparison.write(tmp_path / "study", tmp_path / "out").read_text()
        (row,) = [ln for ln in md.splitlines() if ln.startswith("| 1 | fidrail_clamp_a_lv")]
        return row.endswith("| yes |")
    assert not eligible()
    raw = yaml.safe_load(simcells.CLASSES_YAML.read_text())
    raw["lv"]["i_leak_max"] = 2 * lim
    copy = tmp_path / "voltage_classes.yaml"
    copy.write_text(yaml.safe_dump(raw))
    monkeypatch.setattr(simcells, "CLASSES_YAML", copy)
    assert eligible()


@pytest.mark.boundary
@pytest.mark.parametrize("key", list(comparison.MC_LIMITS))
def test_mc_point_not_a_number_is_not_eligible(key):
    """A Monte Carlo point that is NaN (a garbled summary) is no value within the limit: not
    eligible, the reason naming the figure (NaN compares false both ways and would pass)."""
    s = _summary("lv", mc={key: {"n": 20, "p1": float("nan"), "median": float("nan"), "p99": float("nan"),
                                 "max": float("nan")}})
    why = comparison.problems(s, CLASSES["lv"])
    assert len(why) == 1 and "is no value" in why[0] and figures.BY_KEY[key].label in why[0], why


# ------------------------------------------------------------------ the study's summary: a figure never reached

def _finished_corners(jobs, never_at: str, none_first: bool) -> list[benches.Result]:
    """The corner runs of the study as they would finish (ngspice replaced): every corner figure has a
    value that grows with the corner's place in the list, but at corner `never_at` the pulse never
    responded and the turn-off run never turned off, its gate still on at the bench's end (each a
    FAIL), and the noise step never fired (None at the figure's best end). The runs of that corner
    come first in the list, or last."""
    place = {c: i for i, c in enumerate(corners.CORNERS)}
    out = []
    for j in jobs:
        v = 1e-6 * (1 + place[j.corner])
        figs = {"pulse": {"v_peak": 1.0 + v, "t_response": v, "on_time_hbm": v},
                "turnoff": {"t_off": v, "on_time_powered": v},
                "leakage": {"i_leak": v * 1e-3},
                "ramplimit": {"t_safe_rise": v, "below_bracket": False, "above_bracket": False},
                "noiselimit": {"v_fire_noise": 1.5 + v},
                "staysoff": {"i_clamp_ramp": v * 1e-3}}.get(j.check, {})
        verdict = "PASS"
        if j.corner == never_at:
            figs = dict(figs, **{"pulse": {"t_response": None}, "turnoff": {"t_off": None, "on_time_powered": None},
                                 "noiselimit": {"v_fire_noise": None}}.get(j.check, {}))
            verdict = "FAIL" if j.check in ("pulse", "turnoff") else "PASS"
        out.append(benches.Result(cell=j.cell.name, kind="schematic", klass="lv", netlist="x.cdl", corner=j.corner,
                                  temp=25.0, check=j.check, variant=j.variant, verdict=verdict, figures=figs))
    mine = [r for r in out if r.corner == never_at]
    rest = [r for r in out if r.corner != never_at]
    return mine + rest if none_first else rest + mine


@pytest.mark.boundary
@pytest.mark.parametrize("none_first", [True, False], ids=["none_first", "none_last"])
def test_study_summary_worst_of_a_figure_never_reached(tmp_path, monkeypatch, none_first):
    """The study's summary.json (what the study writes; the bench runs and the Monte Carlo replaced by
    their results): the response delay, the turn-off time and the powered on-time never reached at
    one corner (its runs first or last) have that corner as their worst, value None, saying what was
    found with the bench's length (the class's turn-off bench, the corners' HBM transient); every
    other corner keeps its value; the noise step that never fired there is no worst: the least
    firing step is."""
    from fidrail.study import __main__ as study
    monkeypatch.setattr(kit, "BUILD", tmp_path / "build")
    monkeypatch.setattr(study, "OUT", tmp_path / "study")
    cell, never_at, tstop = "fidrail_clamp_rc_lv", "sf", 4e-6
    monkeypatch.setattr(benches, "run_all", lambda jobs, *a, **kw: _finished_corners(jobs, never_at, none_first))

    def mc_run(jobs_by_cell, *a, **kw):
        res = montecarlo.McResult(cell=cell, corner="mc", seeds=[1, 2])
        for seed in (1, 2):
            for key in montecarlo.FIGURES:
                check = figures.BY_KEY[key].check
                res.samples.setdefault(check, {}).setdefault(seed, {"verdict": "PASS", "below_bracket": False,
                                                                    "above_bracket": False})[key] = 1e-6 * seed
        return {cell: res}
    monkeypatch.setattr(montecarlo, "run", mc_run)
    study.run([cell], samples=2, prefer="schematic", workers=1, quiet=True, corner_list=("tt", "ss", never_at),
              pulse_tstop=tstop)
    s = json.loads((tmp_path / "study" / cell / "summary.json").read_text())
    t_stop = CLASSES["lv"]["turn_off"]["t_stop"]
    bench = {"t_response": f"the {tstop * 1e6:g} µs bench", "t_off": f"the {t_stop * 1e6:g} µs bench",
             "on_time_powered": f"the {t_stop * 1e6:g} µs bench"}
    for key, length in bench.items():
        assert s["worst"][key] == {"corner": never_at, "value": None,
                                   "never": figures.BY_KEY[key].never.format(bench=length)}, (key, s["worst"][key])
        assert s["corners"][key] == {"tt": 1e-6, "ss": 2e-6, never_at: None}, (key, s["corners"][key])
    # the noise step that never fired at sf: the least firing step, at tt
    assert s["worst"]["v_fire_noise"] == {"corner": "tt", "value": 1.5 + 1e-6}
    # a figure measured there as usual: that corner's value is the highest
    assert s["worst"]["v_peak"] == {"corner": never_at, "value": 1.0 + 1e-6 * (1 + corners.CORNERS.index(never_at))}


@pytest.mark.boundary
@pytest.mark.parametrize("code", [0, 1, -11])
def test_mc_deck_exit_code_leaves_every_seed_in_error(tmp_path, code):
    """A Monte Carlo deck whose ngspice exited non-zero leaves every seed of it in ERROR naming the
    exit code, whatever it printed (its whole results here); exit 0 is judged."""
    seeds = range(1, 4)
    job = _leak_job(tmp_path, seeds)
    res = montecarlo.McResult(cell="fidrail_clamp_rc_lv", corner="mc", seeds=list(seeds))
    montecarlo.judge_deck(res, job, _output(seeds), job.deck.read_text(), CLASSES["lv"], network.load(),
                          exit_code=code)
    if code:
        assert sorted(res.errors["leakage"]) == list(seeds) and not res.samples.get("leakage")
        assert all(f"ngspice exit code {code}" in why[0] for why in res.errors["leakage"].values())
    else:
        assert not res.errors.get("leakage") and sorted(res.samples["leakage"]) == list(seeds)

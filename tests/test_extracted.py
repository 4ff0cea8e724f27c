"""The stress checks on the extracted netlists of a cell (Magic R+C, klayout-pex RC) agree with the schematic.

What runs here is CI_PLAN: per (cell, extraction kind), the corners and checks CI affords (2 cores,
60 min). Every other (cell, kind) and check is a row of unmet.yaml (one per cell and netlist kind,
with the command that runs it) until it runs here: nothing is skipped.

For each planned cell, built at test time (conftest.library, pytest's tmp folder): the extraction
(cached in build/pex/<cell>/<kind>/, keyed by the layout's digest, so a re-run on an unchanged layout
reuses it), the bench copy with the clamp-gate / RC probe nodes, TICER-reduced
(fidrail.simulation.extracted), then the benches; the schematic CDL at the same corners.
The klayout-pex RC netlist of one cell per class runs the two benches that read the clamp current on
every figure they state, the HBM pulse (typical tester) and the leakage, at tt: its device names
(X$36) once made every clamp-current probe fail there (tests/test_bench_log.py); every figure of
those runs must be present (test_every_figure_present).

- per (corner, check): the extracted verdict equals the schematic verdict. Where they differ for a
  measured reason (parasitics push a figure over a limit) the test is a row of unmet.yaml.
- per corner with the pulse: extracted peak rail voltage >= schematic's - V_TOL (the rail wiring
  adds resistance in series with the clamp; it never helps).
- per corner with the leakage: the committed Liberty states the extracted leakage within 10 %.

Runtime, measured on 2 cores without cache: Magic lv 90 s extraction + ~5 min benches, hv 190 s + ~5 min;
klayout-pex RC, extraction and the tt pulse (typical tester) and leakage: lv 249 s, hv 225 s on 2 cores
(taskset, nothing else running; the whole CI 3083 s).
"""
from __future__ import annotations

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from fidrail.simulation import benches, cells, extracted
from fidrail.simulation import run as runner

# (cell, extraction kind) -> corner -> checks run in CI. The transients at tt on the nominal HBM
# tester (the slow and fast testers moved the extracted peak by < 2 mV in the datasheet runs); the DC
# leakage at tt and ss, the Liberty's corners.
CI_PLAN: dict[tuple[str, str], dict[str, tuple[str, ...]]] = {
    ("fidrail_clamp_rc_lv", "magic"): {"tt": benches.CHECKS, "ss": ("leakage",)},
    ("fidrail_clamp_rc_hv", "magic"): {"tt": benches.CHECKS, "ss": ("leakage",)},
    ("fidrail_clamp_rc_lv", "kpex"): {"tt": ("pulse", "leakage")},
    ("fidrail_clamp_rc_hv", "kpex"): {"tt": ("pulse", "leakage")},
}
VARIANTS = ["typical"]
V_TOL = 0.005      # V: numerical noise of two different netlists of the same circuit

PLANNED = sorted(CI_PLAN)
VERDICTS = [(c, k, corner, check) for (c, k), plan in sorted(CI_PLAN.items())
            for corner, checks in plan.items() for check in checks]


def _corners_with(check: str) -> list[tuple[str, str, str]]:
    """(cell, kind, corner) of the plan where `check` runs."""
    return [(c, k, corner) for c, k, corner, ch in VERDICTS if ch == check]


PULSES = _corners_with("pulse")
LEAKS = _corners_with("leakage")


def _plan(library, cell: str, kind: str):
    """(extraction, extracted results, schematic results) of one (cell, kind) of CI_PLAN."""
    ext, sch, ex = [], [], None
    for corner, checks in CI_PLAN[(cell, kind)].items():
        exs, by_kind = extracted.run(cell, [kind], [corner], list(checks), gds=library[cell],
                                     quiet=True, variants=VARIANTS)
        ex = exs[kind]          # extracted once, then reused from its cache
        ext += by_kind[kind]
        sch += runner.run(cell, cells.SCHEMATICS / f"{cell}.cdl", "schematic", [corner],
                          checks=list(checks), quiet=True, variants=VARIANTS)
    return ex, ext, sch


@pytest.fixture(scope="module")
def runs(library):
    """(cell, kind) -> (extraction, extracted results, schematic results) of every plan, run on first
    use. The cells run side by side, one thread each (Magic's extraction is one process on one core,
    and it and the benches took half of the CI run one cell after the other); a cell's plans run one
    after the other, since they share its schematic run folders (build/sim/<cell>/schematic/). A plan
    that could not run raises its error in each test that reads it, not in the others."""
    done: dict = {}
    plan_cells = sorted({c for c, _ in PLANNED})

    def one_cell(cell: str) -> None:
        for c, kind in PLANNED:
            if c == cell:
                try:
                    done[(cell, kind)] = _plan(library, cell, kind)
                except Exception as exc:       # noqa: BLE001 -- raised again by get(), in its tests
                    done[(cell, kind)] = exc

    def get(cell: str, kind: str):
        if not done:
            with ThreadPoolExecutor(max_workers=len(plan_cells)) as pool:
                list(pool.map(one_cell, plan_cells))
        if isinstance(done[(cell, kind)], Exception):
            raise done[(cell, kind)]
        return done[(cell, kind)]
    return get


def _explain(results) -> str:
    return "\n".join(f"{r.kind} {r.corner} {r.label}: {r.verdict} {runner.headline(r)} {'; '.join(r.reasons)}"
                     for r in results)


@pytest.mark.parametrize("cell, kind", PLANNED)
def test_extraction_probes(runs, cell, kind):
    ex, _, _ = runs(cell, kind)
    assert ex.stats["n_r"] > 0 and ex.stats["n_c"] > 0, ex.stats
    p = ex.probe
    # The clamp fingers sit on one gate net, and every gate node of it is reached through the
    # extracted wiring from the inverter (several fingers may share a node where their poly joins).
    assert p["clamp_fingers"] >= 10 and 1 <= p["gate_nodes"] <= p["clamp_fingers"], p
    assert p["gate_nodes_reached"] == p["gate_nodes"], p
    assert ex.reduction.startswith("TICER"), ex.reduction


@pytest.mark.parametrize("cell, kind, corner, check", VERDICTS)
def test_extracted_verdict_matches_schematic(runs, cell, kind, corner, check):
    ex, ext, sch = runs(cell, kind)
    v_ext = benches.check_verdicts(ext)[(corner, check)]
    v_sch = benches.check_verdicts(sch)[(corner, check)]
    rs = [r for r in ext + sch if r.corner == corner and r.check == check]
    assert v_ext != "ERROR" and v_sch != "ERROR", _explain(rs)
    assert v_ext == v_sch, f"{cell} {corner} {check}: extracted {v_ext}, schematic {v_sch}\n{_explain(rs)}"


# What each bench of the plan states, by check (fidrail.simulation.judge): a None or missing one is a
# figure the run could not measure. on_time_end and v_rail_at_gate_fall exist only when the gate crossed
# the threshold, which the rc cells' gate does under HBM.
STATED = {
    "pulse": ("v_peak", "i_pin_peak", "i_clamp_peak", "gate_peak", "vto", "t_tester_rise", "t_response",
              "on_time_hbm", "on_time_end", "v_rail_at_gate_fall"),
    "leakage": ("i_leak", "i_clamp_leak", "gate", "rc"),
}


@pytest.mark.parametrize("cell, kind, corner, check", [v for v in VERDICTS if v[1] == "kpex"])
def test_every_figure_present(runs, cell, kind, corner, check):
    """Every figure of the klayout-pex runs is there: no ERROR, no clamp current left unsummed."""
    _, ext, _ = runs(cell, kind)
    rs = [r for r in ext if r.corner == corner and r.check == check]
    assert rs, f"no {check} run at {corner}"
    for r in rs:
        assert r.verdict != "ERROR", _explain([r])
        missing = [k for k in STATED[check] if r.figures.get(k) is None]
        assert not missing, f"{r.kind} {r.corner} {r.label}: no {', '.join(missing)}\n{_explain([r])}"
        clamp = r.figures["i_clamp_peak" if check == "pulse" else "i_clamp_leak"]
        assert clamp > 0, f"{r.kind} {r.corner} {r.label}: clamp current {clamp}"


@pytest.mark.parametrize("cell, kind, corner", PULSES)
def test_extracted_peak_not_below_schematic(runs, cell, kind, corner):
    ex, ext, sch = runs(cell, kind)
    peaks = {}
    for r in ext + sch:
        if r.corner == corner and r.check == "pulse":
            assert r.figures.get("v_peak") is not None, _explain([r])
            peaks[(r.kind, r.variant)] = r.figures["v_peak"]
    assert {v for _, v in peaks} == set(VARIANTS), peaks
    for v in VARIANTS:
        e, s = peaks[(ex.sim_kind, v)], peaks[("schematic", v)]
        assert e >= s - V_TOL, (f"{cell} {corner} {v}: extracted peak {e:.4f} V below the schematic's "
                                f"{s:.4f} V (parasitics cannot lower it: probe or netlist wrong?)")


# ---------------------------------------------------------------- fast unit tests (no tools)

def test_find_probes_picks_the_far_finger():
    """Clamp gate = the gate net of the NMOS fingers between rail and ground; probe = the finger
    gate with the most resistance from the inverter output; RC node = the inverter's input."""
    klass = cells.load_classes()["lv"]
    lines = [ln for ln in (Path(__file__).parent / "cases" / "probe_network.spice").read_text().splitlines()
             if not ln.startswith("*")]
    p = extracted.find_probes(lines, klass)
    assert p["gate_net"] == "g" and p["clamp_fingers"] == 3 and p["gate_nodes"] == 3
    assert p["gate_nodes_reached"] == 3
    assert p["gate_node"] == "g.t2" and p["gate_r_from_driver_ohm"] == 30.0
    assert p["rc_node"] == "a_5_5.t1"


def test_find_probes_kpex_node_names():
    """klayout-pex RC nodes are <net>.$<N>.<layer> / <net>.P<N>.<layer>, nets may be \\$<N>, a rail
    piece vss$1 (joined to vss by pex): the clamp fingers, their gate net and the inverter are found
    as with Magic's <net>.t<N>."""
    klass = cells.load_classes()["lv"]
    lines = r"""X$1 vdd.P0.nSD \$7.P0.GatPoly vss.P0.nSD sub! sg13_lv_nmos w=1e-06 l=1.3e-07
X$2 vss$1.P1.nSD \$7.P1.GatPoly vdd.P0.nSD sub! sg13_lv_nmos w=1e-06 l=1.3e-07
X$3 \$7.P0.pSD \$6.P2.GatPoly vdd.P1.pSD \$4 sg13_lv_pmos w=5e-06 l=1.3e-07
X$4 \$7.P0.nSD \$6.P3.GatPoly vss.P2.nSD sub! sg13_lv_nmos w=2e-06 l=1.3e-07
R1 \$7.P0.pSD \$7.$3.Metal1 1.5
R2 \$7.$3.Metal1 \$7.P0.GatPoly 20
R3 \$7.$3.Metal1 \$7.P1.GatPoly 35
R4 \$7.P0.nSD \$7.$3.Metal1 1
R5 \$6.P2.GatPoly \$6.P3.GatPoly 3
C1 \$7.P1.GatPoly vss.$5.Metal1 1e-15""".splitlines()
    p = extracted.find_probes(lines, klass)
    assert p["gate_net"] == r"\$7" and p["clamp_fingers"] == 2 and p["gate_nodes_reached"] == 2
    assert p["gate_node"] == r"\$7.P1.GatPoly" and p["gate_r_from_driver_ohm"] == 36.5
    assert p["rc_node"] == r"\$6.P2.GatPoly"


def test_merge_small_caps_after_ticer():
    """C below the threshold goes to the largest C between the same nets sharing a node (kpex's rule);
    the capacitance between each pair of nets stays; a netlist without small C is left alone."""
    text = """* reduced
.subckt top vdd vss
X1 vdd.P0.nSD g vss.P0.nSD sub! sg13_lv_nmos w=1e-06 l=1.3e-07
R1 vdd vdd.P0.nSD 1
Cred_1 vdd.P0.nSD vss.P0.nSD 5e-16
Cred_2 vdd vss.P0.nSD 2e-19
Cred_3 vdd.$3.Metal1 vss.$4.Metal1 3e-19
C4 vdd.$3.Metal1 vss 1e-16
C5 g vss 4e-19
.ends top
"""
    text2, n_before, n_after = extracted.merge_small_caps(text, "top", 1e-18)
    assert (n_before, n_after) == (5, 3)
    caps = {tuple(w[1:3]): float(w[3]) for w in (ln.split() for ln in text2.splitlines()) if w and w[0].startswith("Cm")}
    assert abs(caps[("vdd.P0.nSD", "vss.P0.nSD")] - 5.002e-16) < 1e-24     # shares vss.P0.nSD
    assert abs(caps[("vdd.$3.Metal1", "vss")] - 1.003e-16) < 1e-24      # shares vdd.$3.Metal1
    assert caps[("g", "vss")] == 4e-19                                    # the only C between g and vss
    assert "X1 vdd.P0.nSD" in text2 and "R1 vdd" in text2 and text2.rstrip().endswith(".ends top")
    assert extracted.merge_small_caps(text.replace("2e-19", "2e-15").replace("3e-19", "3e-15")
                                      .replace("4e-19", "4e-15"), "top", 1e-18) is None


def test_kpex_rc_failure_is_an_error(tmp_path, monkeypatch, capsys):
    """RC that fails (here its hang guard fired) is a one-line error that fails the run (CLI exit 2):
    no CC extraction in its place, and no extraction record a later run could take for a cache."""
    from fidrail import kit
    from fidrail.verification import pex
    top = "fidrail_clamp_rc_lv"
    calls = []

    def fake_kpex(gds, cell, cdl, out, mode="RC", timeout=pex.KPEX_TIMEOUT, r_settings=None):
        calls.append(mode)
        (out / f"{cell}.kpex_rc.spice").write_text("* cut short\n")     # no record may vouch for it
        raise kit.FidrailError(f"klayout-pex timed out after {timeout:.0f} s (killed); log: x.log")

    monkeypatch.setattr(pex, "extract_kpex", fake_kpex)
    monkeypatch.setattr(extracted, "pex_dir", lambda cell, kind: tmp_path / kind)
    gds, cdl = tmp_path / "x.gds", cells.SCHEMATICS / f"{top}.cdl"
    gds.write_bytes(b"")
    record = tmp_path / "kpex" / "extraction.json"
    record.parent.mkdir()
    record.write_text("{}")           # a previous run's record
    with pytest.raises(kit.FidrailError, match=r"timed out after \d+ s \(killed\)") as err:
        extracted.extract(top, "kpex", gds, cdl, "lv")
    assert "\n" not in str(err.value)
    assert calls == ["RC"] and not record.exists()

    monkeypatch.setattr(extracted, "cell_inputs", lambda cell, build=False: (gds, cdl, "lv"))
    # the run checks that klayout-pex is installed before any build: here it need not be (kpex stood in for)
    monkeypatch.setattr(pex, "kpex_exe", lambda: tmp_path / "kpex")
    assert extracted.main(["--cell", top, "--kinds", "kpex", "--corners", "tt"]) == 2
    err = capsys.readouterr().err.strip()
    assert err.startswith("error: kpex: klayout-pex timed out") and "\n" not in err
    assert calls == ["RC", "RC"] and not record.exists()


def test_gds_digest_ignores_time_stamps(tmp_path):
    import klayout.db as db
    paths = []
    for i in range(2):
        ly = db.Layout()
        top = ly.create_cell("t")
        top.shapes(ly.layer(8, 0)).insert(db.Box(0, 0, 1000, 1000))
        paths.append(tmp_path / f"{i}.gds")
        ly.write(str(paths[-1]))
        if i == 0:
            import time
            time.sleep(1.1)
    assert extracted.gds_digest(paths[0]) == extracted.gds_digest(paths[1])
    ly = db.Layout()
    ly.create_cell("t").shapes(ly.layer(8, 0)).insert(db.Box(0, 0, 1000, 1001))
    ly.write(str(tmp_path / "2.gds"))
    assert extracted.gds_digest(tmp_path / "2.gds") != extracted.gds_digest(paths[0])


@pytest.mark.parametrize("args, message", [
    (["--cell", "nosuchcell"], "unknown cell"),
    (["--cell", "fidrail_clamp_rc_lv", "--kinds", "spef"], "unknown extraction kind"),
    (["--cell", "fidrail_clamp_rc_lv", "--corners", "xx"], "unknown corner"),
])
def test_cli_one_line_errors(args, message, capsys):
    assert extracted.main(args) == 2
    err = capsys.readouterr().err.strip()
    assert err.startswith("error: ") and message in err and "\n" not in err and "Traceback" not in err


@pytest.mark.parametrize("cell, kind, corner", LEAKS)
def test_liberty_leakage_matches_extracted(runs, cell, kind, corner):
    """Gate 4 of the library: the committed Liberty of the corner states the standby leakage that the
    DC-leakage bench gives on the extracted netlist of the freshly built layout, within
    liberty.LEAKAGE_TOL (liberty.leakage_disagreement)."""
    from fidrail.views import liberty
    _, ext, _ = runs(cell, kind)
    klass = cells.load_classes()[cells.class_of(cell, None, cells.load_classes())]
    lib = liberty.LIBRARY / cell / liberty.file_name(cell, corner)
    (leak,) = [r for r in ext if r.corner == corner and r.check == "leakage"]
    assert liberty.leakage_disagreement(lib, leak.figures["i_leak"] * klass["vdd_nom"]) is None

"""Shared fixtures: the pad cells built once per session in pytest's tmp folder (never in the repo),
the pad-ring test chip placed once, and the one kit DRC run that every DRC test of the session reads.
The expected failures: the tests that unmet.yaml names, each pinned to its row's failure here and
nowhere else (unmet_pin).

Other test modules may add fixtures here; keep each one independent.
"""
from __future__ import annotations

import threading
import warnings

import pytest

from concurrent.futures import ThreadPoolExecutor

import damaged
from fidrail import kit, unmet
from fidrail.cells import registry
from fidrail.verification import abutment, drc, padring
from fidrail.verification.lvs import run_lvs


# Whether a collected test reads the session's DRC batch (set at collection, read by
# _drc_batch_in_background)
DRC_BATCH_WANTED = pytest.StashKey[bool]()


def _reads_drc_batch(item) -> bool:
    return "drc_batch" in getattr(item, "fixturenames", ())


# The rows of unmet.yaml that name a test, by node id (read at collection)
PINNED = pytest.StashKey[dict]()
# Set on a test's item when its failure was matched against its row (unmet_pin)
PIN_MATCHED = pytest.StashKey[bool]()


@pytest.hookimpl(trylast=True)
def pytest_collection_modifyitems(config, items):
    """The rows of unmet.yaml that name a test are read here; each such test pins its failure to its
    row through the unmet_pin fixture (tests/test_unmet.py checks that every row names a test that
    exists or a command).

    The tests that read the session's DRC runs come last, in their order (the sort is stable and
    runs after pytest's own ordering): the runs (the longest, the pad ring's, 1057-1141 s in the CI
    runs at 418f1f7 and ff6e349) go on in the background meanwhile (drc_batch_run)."""
    config.stash[DRC_BATCH_WANTED] = any(_reads_drc_batch(it) for it in items)
    items.sort(key=_reads_drc_batch)
    try:
        config.stash[PINNED] = {r.test_id: r for r in unmet.load() if r.test_id}
    except kit.FidrailError as exc:
        raise pytest.UsageError(str(exc)) from None


@pytest.fixture
def unmet_pin(request):
    """expect(failures, explain): the failures the test found (fidrail.unmet.Failure), checked
    against the row of unmet.yaml that names the test. No failure: the test passes, unless a row
    names it (the row goes). Failures and no row: the test fails, `explain` saying why. Failures and
    a row: an expected failure (xfail) when they are the row's pinned failure exactly
    (unmet.pin_problems), else the test fails naming each difference. The one xfail of the suite."""
    row = request.config.stash[PINNED].get(request.node.nodeid)

    def expect(failures, explain: str = "") -> None:
        request.node.stash[PIN_MATCHED] = True
        failures = list(failures)
        if not failures:
            if row is not None:
                pytest.fail(f"unmet.yaml {row.id} pins a failure of this test and it passed: the row goes")
            return
        if row is None:
            pytest.fail("\n".join(f.text() for f in failures) + (f"\n{explain}" if explain else ""))
        problems = unmet.pin_problems(row.fails, failures)
        if problems:
            pytest.fail(f"unmet.yaml {row.id}: the failure is not the row's:\n" + "\n".join(problems)
                        + (f"\n{explain}" if explain else ""))
        pytest.xfail(f"unmet.yaml {row.id}: {row.what}")
    return expect


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_makereport(item, call):
    """A test that a row names and that passed without its failure being matched against the row
    (it does not call unmet_pin, or its checks all held): failed, as a strict XPASS was."""
    outcome = yield
    rep = outcome.get_result()
    if rep.when != "call" or not rep.passed:
        return
    row = item.config.stash.get(PINNED, {}).get(item.nodeid)
    if row is not None:
        rep.outcome = "failed"
        how = ("its failure was never matched against the row (the test does not call unmet_pin)"
               if not item.stash.get(PIN_MATCHED, False) else "it passed")
        rep.longrepr = f"unmet.yaml {row.id} names this test and {how}: the row goes, or the test pins it"


@pytest.fixture(scope="session")
def library(tmp_path_factory) -> dict:
    """name -> GDS of every cell of the registry, built once for the session."""
    return {name: registry.cell(name).build(out_dir=tmp_path_factory.mktemp(name))
            for name in sorted(registry.CELLS)}


@pytest.fixture(scope="session", params=sorted(registry.CELLS))
def built_cell(request, library):
    """(vclass, top name, GDS path) of every cell of the registry."""
    spec = registry.cell(request.param)
    return spec.vclass, spec.name, library[spec.name]


@pytest.fixture(scope="session")
def padring_chip(library, tmp_path_factory) -> padring.PadringResult:
    """The pad-ring test chip with every library cell (fidrail.verification.padring), placed by
    OpenROAD and written to GDS and CDL; its DRC is in drc_batch, its LVS and its guard-band nets in
    tests/test_padring.py."""
    out = tmp_path_factory.mktemp("padring")
    return padring.run(out, drc=False, lvs=False, say=lambda msg: print(f"[padring] {msg}"),
                       our_gds={c: library[c] for c in padring.OURS}, bands=False)


@pytest.fixture(scope="session")
def padring_kit_only(tmp_path_factory) -> padring.PadringResult:
    """The same ring with the kit's own power pads in place of ours (padring.run(reference=True),
    `make padring`'s kit-only ring), placed and written to GDS, its floating guard-band nets counted
    (its `bands`); no DRC (the per-marker comparison with the kit pads of the chip's own ring stands
    for it, tests/test_padring.py) and no LVS."""
    out = tmp_path_factory.mktemp("padring_kit_only")
    return padring.run(out, drc=False, lvs=False, reference=True, say=lambda msg: print(f"[padring] {msg}"))


@pytest.fixture(scope="session")
def lvs_good(library, tmp_path_factory) -> dict:
    """name -> the LVS step (kit LVS and port order against the committed LEF) of every cell,
    kit.cores() at a time (one LVS is one thread); its extracted netlist serves the CDL damages."""
    tmp = tmp_path_factory.mktemp("lvs_good")

    def one(name):
        spec = registry.cell(name)
        return name, run_lvs(library[name], spec.cdl, name, tmp / name, lef=spec.lef)
    with ThreadPoolExecutor(max_workers=kit.cores()) as pool:
        return dict(pool.map(one, sorted(library)))


@pytest.fixture(scope="session", autouse=True)
def _drc_batch_in_background(request):
    """Starts the session's DRC batch (drc_batch_run) with the session's first test when a collected
    test reads it, so that it runs while the tests before those run."""
    if request.config.stash.get(DRC_BATCH_WANTED, False):
        request.getfixturevalue("drc_batch_run")


@pytest.fixture(scope="session")
def drc_batch_run(library, padring_chip, tmp_path_factory):
    """The kit DRC (--no_density) runs of drc_batch, started in threads of their own: one run per
    cell (the cell alone, its abutment row, its damaged copies) and one for the pad ring, all at
    once. Their layouts are drawn and written here, in the session's thread (drc.write_batch); each
    kit run (its command and environment fixed as it starts) and the reading of its report in its
    thread (drc.check_batch). A run still going when the session ends (a session stopped early) is
    stopped (kit.stop_running), never left running.

    Why runs of a few layouts each, not one run over all of them: KLayout 0.30.8 crashed on leaving
    the sg13g2_maximal deck in 3 of the 4 session runs over all 25 layouts (13 M polygons; 8
    threads), and no crash has been seen in a run over one cell (python3 -m fidrail.flow verify); one
    thread of the deck alone ran 1160 s over all of them, 165 s over the largest cell's three
    layouts. In the CI run at 418f1f7 (8 cores) the nine runs took 344-454 s a cell and 1057 s for
    the ring, all done before the tests that read them began."""
    tmp = tmp_path_factory.mktemp("drc_batch")
    groups: dict[str, dict] = {}
    for name, gds in library.items():
        row_top = f"fidrail_abut_{name}"
        items = groups[name] = {name: (gds, name),
                                f"row:{name}": (abutment.build_abutment(gds, name, tmp / f"{row_top}.gds"), row_top)}
        for d in damaged.of(view="gds", check="drc"):
            items[damaged.name(d, name)] = (damaged.gds_copy(d, name, gds, tmp / "damaged"), damaged.name(d, name))
    groups["ring"] = {"ring": (padring_chip.gds, padring.TOP)}
    batches = {g: drc.write_batch(items, tmp / "run" / g) for g, items in groups.items()}
    cores = max(1, kit.cores() // len(batches))
    threads: set[int] = set()

    def check(batch):
        threads.add(threading.get_ident())
        return drc.check_batch(batch, cores)
    pool = ThreadPoolExecutor(max_workers=len(batches), thread_name_prefix="drc_batch")
    runs = {g: pool.submit(check, b) for g, b in batches.items()}
    yield runs
    for ident in list(threads):
        kit.stop_running(ident)
    pool.shutdown(wait=True)


@pytest.fixture(scope="session")
def drc_batch(drc_batch_run) -> dict:
    """The kit DRC (--no_density) of every cell alone ("<cell>"), every cell's abutment row with
    the kit's pads ("row:<cell>"), every cell's copy with each layout damage of the damage list
    (view gds: "damaged_<id>__<cell>", tests/damaged.py) and the pad-ring chip ("ring"); each run's
    markers on no layout under "between:<run>". A cell's layouts are placed apart in one GDS and
    checked in one run (fidrail.verification.drc.write_batch, check_batch): per layout the same
    markers as a run of its own, for the deck's fixed cost paid once a cell. An error of any run
    (kit.FidrailError) is every reading test's error."""
    res = {}
    for group, run in drc_batch_run.items():
        out = run.result()
        between = out.pop("")
        res.update(out)
        res[f"between:{group}"] = between
        if between.crashes:
            # the run read is whole; the crashed one is kept beside it (drc.crash1.log)
            warnings.warn(f"the session's DRC of {group}: klayout crashed in {between.crashes} run(s) before the "
                          f"run that was read; see {between.report.parent}/drc.crash1.log")
    print(f"DRC batch: {len(drc_batch_run)} kit runs, the longest {max(r.seconds for r in res.values()):.0f} s")
    return res

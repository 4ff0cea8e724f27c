"""Every cell rebuilt from source (conftest.library), clean in the kit's DRC (the session's DRC
run of the cell, conftest.drc_batch) and matched by the LVS step (conftest.lvs_good: the kit's LVS and
the port order of the LEF). Its damaged copies are tests/test_damage.py's."""
from __future__ import annotations

import subprocess

import pytest

from fidrail import kit
from fidrail.cells import registry

CELLS = list(registry.CELLS)


@pytest.mark.parametrize("name", CELLS)
def test_drc_zero_markers(name, drc_batch):
    res = drc_batch[name]
    assert res.markers == 0, f"{name}: {res.by_rule}"


def test_drc_batch_no_marker_between_layouts(drc_batch):
    between = {k: r for k, r in drc_batch.items() if k.startswith("between:")}
    assert len(between) == len(CELLS) + 1, sorted(between)
    assert not any(r.markers for r in between.values()), {k: r.by_rule for k, r in between.items() if r.markers}


@pytest.mark.parametrize("name", CELLS)
def test_lvs_matches_hand_written_cdl(name, lvs_good):
    res = lvs_good[name]
    assert res.kit_match and not res.ports and res.match, res.summary


def test_unknown_cell_is_a_one_line_error():
    with pytest.raises(kit.FidrailError, match="unknown cell"):
        registry.cell("fidrail_clamp_nope")


def test_ngspice_gets_the_kit_whatever_pdk_says(monkeypatch):
    """The shell's PDK may name another kit (`nokit` here): ngspice is always given ihp-sg13g2."""
    monkeypatch.setenv("PDK", "nokit")
    assert kit.spice_env()["PDK"] == "ihp-sg13g2"


# Layout, waveforms, extraction and place-and-route output, logs and process ids: built or left by a
# run, never sources (the project's rules: commit sources, small views, short reports, small plots).
NEVER_TRACKED = (".gds", ".gds.gz", ".oas", ".raw", ".ext", ".lvsdb", ".lyrdb", ".res.ext", ".spef", ".def",
                 ".log", ".pid")


def test_no_layout_waveform_or_extraction_output_committed():
    files = subprocess.run(["git", "ls-files"], cwd=kit.REPO, capture_output=True, text=True).stdout.split()
    bad = [f for f in files if f.endswith(NEVER_TRACKED) or f.startswith("build/")]
    assert not bad, bad


def test_gitignore_hides_run_output():
    """.gitignore hides what a run leaves beside the sources (the project's rules: .spef, .def, .log)."""
    probe = ["x.spef", "x.def", "x.log", "x.pid", "x.gds", "build/x"]
    proc = subprocess.run(["git", "check-ignore", "--no-index", *probe], cwd=kit.REPO,
                          capture_output=True, text=True)
    assert sorted(proc.stdout.split()) == sorted(probe), proc.stdout



def test_pad_pin_where_the_kit_puts_it(built_cell, tmp_path):
    """Every cell's pad-side pin, on every layer the kit's power pad has it, lies at x 5..75 um from
    the cell's left edge along its bottom (the template's pad_pin, measured from sg13g2_IOPadVdd /
    sg13g2_IOPadIOVdd), in the GDS and in the LEF written from it: the ring's stock bond-pad offset
    {5.0 -70.0} then lands every bond pad on its pin, whatever the cell's width."""
    import klayout.db as db
    from fidrail.frame import template
    from fidrail.frame.lef_reader import read_lef
    from fidrail.layout import layers
    from fidrail.views import lef as lef_view
    vclass, top, gds = built_cell
    pad = template.load().pad_pin[vclass]
    want = (pad["x0"], pad["y0"], pad["x1"], pad["y1"])
    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    for metal in pad["layers"]:
        pins = db.Region(cell.begin_shapes_rec(ly.find_layer(*layers.pin(metal)))).merged()
        at_bottom = [p.bbox().to_dtype(ly.dbu) for p in pins.each() if p.bbox().bottom == 0]
        assert [(b.left, b.bottom, b.right, b.top) for b in at_bottom] == [want], (top, metal, at_bottom)
    out = tmp_path / f"{top}.lef"
    assert lef_view.main(["--cell", top, "--gds", str(gds), "--out", str(out)]) == 0
    rects = [r for r in read_lef(out).macros[top].pins[pad["net"]] if r[2] == 0.0]
    assert sorted({r[0] for r in rects}) == sorted(pad["layers"]), rects
    assert all(r[1:] == want for r in rects), rects

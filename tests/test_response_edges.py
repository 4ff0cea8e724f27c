"""The response of check 1 at its edges: the clamp current must reach RESPONSE_FRACTION (50 %) of the
pin current once the pin current has passed I_DETECT (10 mA); a clamp current that never does fails
check 1 (judge: "the clamp current never reached 50 % of the pin current"), and so does a pin current
that never reaches I_DETECT. Both comparisons are made in the pulse deck (templates/pulse.cir.j2, its
response block); the judge reads their crossings (tdet, tresp, preset to -1: "did not happen").

Real ngspice on a deck of two PWL sources standing for the pin and clamp currents, which runs the
response block of the pulse deck benches.prepare renders for fidrail_clamp_rc_lv (cut from that deck,
with the values of figures.I_DETECT and RESPONSE_FRACTION in it): some 50 ms a run. The clamp current
peaking 1e-6 above and 1e-6 below half the pin current, at the detection already or later; the pin
current peaking 1e-6 above and below I_DETECT (ngspice interpolates between time points, so the edge
is taken 1e-6 of the limit from it, not one ulp). Then, from the deck's results alone (no ngspice),
one tester variant at one corner failing the response alone, and the response's results removed or
garbled.
"""
from __future__ import annotations

import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from fidrail import kit
from fidrail.simulation import benches, cells, figures, judge, network
from fidrail.study import corners

pytestmark = pytest.mark.boundary

CELL = "fidrail_clamp_rc_lv"
CLASSES = cells.load_classes()
NET = network.load()
EPS = 1e-6
NEVER_HALF = f"the clamp current never reached {figures.RESPONSE_FRACTION:.0%} of the pin current"
NEVER_DETECTED = f"the pin current never reached {figures.I_DETECT * 1e3:g} mA"


@pytest.fixture(scope="module")
def response_block(tmp_path_factory) -> str:
    """The response block of the rendered pulse deck (rc_lv schematic, tt, typical tester), as the
    product writes it: from its presets to the end of its crossing search."""
    build = tmp_path_factory.mktemp("build")
    mp = pytest.MonkeyPatch()
    mp.setattr(kit, "BUILD", build)
    try:
        spec = cells.spec(CELL, None, "schematic")
        (job,) = benches.prepare(spec, ["tt"], ["pulse"], variants=["typical"])
        text = job.deck.read_text()
    finally:
        mp.undo()
    (block,) = re.findall(r"(?ms)^let tdet = -1$.*?^meas tran tresp when dafter = 0 rise=1\nend\nend\n", text)
    assert f"meas tran tdet when ipin = {figures.I_DETECT} rise=1" in block
    assert f"let dresp = icl - {figures.RESPONSE_FRACTION} * ipin" in block
    return block


def _good() -> dict:
    """The results of a pulse run that passes with room on every other term (the response's two are
    the ngspice run's)."""
    k = CLASSES["lv"]
    return dict(vpk=0.5 * k["v_max"], vpk_at=1.5e-8, ipk=k["i_stress"], iclpk=0.9 * k["i_stress"], gpk=1.0,
                vto=0.4, gend=0.0, tabove=1e-6, t50=4e-9, ton=1.05e-9, toff=2.05e-6, vroff=0.3, runs=1)


def _judge(res_text: str, deck: str = "", variant: str = "typical"):
    text = "".join(f"FIDRAIL {k} = {v!r}\n" for k, v in _good().items()) + res_text
    return judge.judge_output(SimpleNamespace(check="pulse", variant=variant, deck=None), text, deck,
                              CLASSES["lv"], NET)


def _run(tmp_path: Path, block: str, i_peak: float, ratio: float, late: bool) -> tuple[str, str]:
    """ngspice: the pin current ramps 0 -> i_peak over 10 ns and holds; the clamp current is `ratio` x
    the pin current throughout, or (late) starts at 2 ns and ramps to ratio x i_peak at 12 ns."""
    clamp = (f"pwl(0 0 2n 0 12n {ratio * i_peak!r} 20n {ratio * i_peak!r})" if late
             else f"pwl(0 0 10n {ratio * i_peak!r} 20n {ratio * i_peak!r})")
    deck = (f"* response edge\nVp p 0 pwl(0 0 10n {i_peak!r} 20n {i_peak!r})\nRp p 0 1\nVc c 0 {clamp}\nRc c 0 1\n"
            ".control\ntran 10p 20n\nlet ipin = v(p)\nlet icl = v(c)\n" + block
            + 'echo "FIDRAIL tdet = $&tdet"\necho "FIDRAIL tresp = $&tresp"\n.endc\n.end\n')
    folder = tmp_path / "run"
    kit.write_spiceinit(folder)          # one thread per ngspice run
    path = folder / "response.cir"
    path.write_text(deck)
    proc = kit.run(kit.ngspice_cmd(path), cwd=folder, log=path.with_suffix(".log"), env=kit.spice_env(), timeout=300)
    return proc.stdout, deck


HALF = figures.RESPONSE_FRACTION


@pytest.mark.parametrize("late", [False, True], ids=["at_detection", "later"])
@pytest.mark.parametrize("ratio, reached", [(HALF * (1 + EPS), True), (HALF * (1 - EPS), False)],
                         ids=["just_above_half", "just_below_half"])
def test_clamp_current_at_half_the_pin_current(tmp_path, response_block, late, ratio, reached):
    """The clamp current reaching half the pin current by 1e-6 (already when the pin current passes
    I_DETECT, or 12 ns later at its peak): check 1 passes with its response delay; 1e-6 short of half:
    no response (tresp -1, the deck's `meas` miss no log error), check 1 fails on that term alone."""
    out, deck = _run(tmp_path, response_block, 1.0, ratio, late)
    res = network.parse_results(out)
    assert res["tdet"] > 0
    assert (res["tresp"] >= res["tdet"]) if reached else res["tresp"] == -1, res
    assert judge.log_errors(out, deck) == []
    v, fig, why = _judge(out, deck)
    if reached:
        assert v == "PASS" and why == [], why
        assert fig["t_response"] == (pytest.approx(res["tresp"] - res["tdet"]) if late else 0.0)
        if late:
            assert fig["t_response"] > 10e-9
    else:
        assert v == "FAIL" and why == [NEVER_HALF] and fig["t_response"] is None, why


@pytest.mark.parametrize("factor, detected", [(1 + EPS, True), (1 - EPS, False)],
                         ids=["just_above_i_detect", "just_below_i_detect"])
def test_pin_current_at_i_detect(tmp_path, response_block, factor, detected):
    """The pin current peaking 1e-6 above I_DETECT (the clamp current equal to it): detected, the
    response immediate, check 1 passes; 1e-6 below: never detected, check 1 fails on that term."""
    out, deck = _run(tmp_path, response_block, figures.I_DETECT * factor, 1.0, False)
    res = network.parse_results(out)
    assert (res["tdet"] > 0) is detected and judge.log_errors(out, deck) == []
    v, fig, why = _judge(out, deck)
    if detected:
        assert v == "PASS" and fig["t_response"] == 0.0, why
    else:
        assert v == "FAIL" and why == [NEVER_DETECTED] and fig["t_response"] is None, why


def test_response_search_without_its_presets_is_an_error(tmp_path, response_block):
    """The same response block with its presets removed: the `meas` that finds no crossing is then no
    'did not happen' but an error of the log, and the run an ERROR."""
    block = response_block.replace("let tdet = -1\n", "").replace("let tresp = -1\n", "")
    out, deck = _run(tmp_path, block, 1.0, HALF * (1 - EPS), True)
    assert judge.log_errors(out, deck)
    assert _judge(out, deck)[0] == "ERROR"


# ---------------------------------------------------------------- from the results alone (no ngspice)

def _result(corner: str, variant: str, verdict: str) -> benches.Result:
    return benches.Result(cell=CELL, kind="case", klass="lv", netlist="", corner=corner, temp=25.0,
                          check="pulse", variant=variant, verdict=verdict)


@pytest.mark.parametrize("term", ["tresp", "tdet"])
@pytest.mark.parametrize("bad_corner", ["tt", "ss", "ff"])
@pytest.mark.parametrize("bad_variant", figures.STRESS_VARIANTS)
def test_one_variant_without_a_response_fails_alone(term, bad_corner, bad_variant):
    """Three tester variants at three corners, every one responding but one variant at one corner
    whose clamp current never reached half (or whose pin current never reached I_DETECT): that corner
    alone fails check 1, that run alone."""
    rs = []
    for c in ("tt", "ss", "ff"):
        for var in figures.STRESS_VARIANTS:
            res = dict(tdet=1.1e-9, tresp=1.2e-9)
            if (c, var) == (bad_corner, bad_variant):
                res[term] = -1
            v, _, why = _judge("".join(f"FIDRAIL {k} = {x!r}\n" for k, x in res.items()), variant=var)
            rs.append(_result(c, var, v))
    assert corners.verdicts(rs) == {"pulse": [f"{bad_corner} FAIL"]}
    assert [(r.corner, r.variant) for r in rs if r.verdict != "PASS"] == [(bad_corner, bad_variant)]


@pytest.mark.parametrize("key", ["tdet", "tresp"])
@pytest.mark.parametrize("garble", ["removed", "empty", "text", "nan", "inf"])
def test_response_result_removed_or_garbled_is_an_error(key, garble):
    """The response's crossings removed or garbled: an ERROR, never a response read from a default."""
    res = dict(tdet="1.1e-09", tresp="1.2e-09")
    assert _judge("".join(f"FIDRAIL {k} = {v}\n" for k, v in res.items()))[0] == "PASS"
    if garble == "removed":
        del res[key]
    else:
        res[key] = {"empty": "", "text": "$&" + key, "nan": "nan", "inf": "inf"}[garble]
    v, _, why = _judge("".join(f"FIDRAIL {k} = {v}\n" for k, v in res.items()))
    assert v == "ERROR" and why, why

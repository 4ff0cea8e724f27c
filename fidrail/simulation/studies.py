"""Design studies of a clamp (thesis ch. II.2), run on its netlist like the benches:

  (b) detection with a decoupling capacitance in parallel: the "slow" HBM tester variant into
      the cell with C_par = 0 ... C_D beside it; peak rail voltage and whether the clamp fired;
  (c) critical power-up slope: supply ramps 0 -> vdd_nom of falling rise time; the slowest that
      fires the clamp (gate above v_th);
  (d) noise transparency (Fig. II.17): on an established supply, trapezoid pulses of amplitude A
      and period T_m; the smallest A that fires the clamp, per T_m;
  (e) slow power-up ramps (10 us ... 1 V/100 ms): the cell's peak current during the ramp.

  python3 -m fidrail.simulation.studies --cell fidrail_clamp_central_lv [--corners tt,ss]

Results go to build/sim/<cell>/studies/results.json; the cell's design note is written from them
by fidrail.views.design_note.  Every figure is an ngspice .meas result.
"""
from __future__ import annotations

import argparse
import json
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from fidrail import kit
from fidrail.simulation import benches, cells, network

RAMP_RISES = (1e-9, 10e-9, 100e-9, 1e-6, 10e-6)
SLOW_RAMPS = (10e-6, 1e-3)                         # plus 1 V / 100 ms (class dependent)
NOISE_PERIODS = (10e-9, 1e-6)
NOISE_AMPLITUDES = (0.5, 1.0, 1.5)                  # x vdd_nom
NOISE_PULSES = 10
CPAR_SHARES = (0.0, 0.01, 0.1, 0.3, 1.0)            # x C_D
SETTLE = 25e-6                                      # supply established (release timer done)

_TAIL = """.options method=trap xmu=0.45
.control
save v(rail) i(vmeas) v(xdut.{gate})
tran {tstep} {tstop} 0 {tmax}
let icl = i(vmeas)
let vg = v(xdut.{gate})
let vr = v(rail)
meas tran vpk max vr from={t0} to={tstop}
meas tran ipk max icl from={t0} to={t1}
meas tran gpk max vg from={t0} to={tstop}
echo "FIDRAIL vpk = $&vpk"
echo "FIDRAIL ipk = $&ipk"
echo "FIDRAIL gpk = $&gpk"
.endc
.end
"""


def _head(cell: cells.CellSpec, klass: dict, corner: str, title: str) -> str:
    base = benches.sim_dir(cell)
    include = base / f"{cell.subckt}.sp"
    include.write_text(cell.include_text)
    return benches._env().get_template("_head.cir.j2").render(
        check=title, variant=None, cell=cell, klass=klass, klass_name=cell.klass,
        corner=dict(benches.CORNERS[corner], name=corner), models=kit.ngspice_dir() / "models",
        include=include, template="(fidrail.simulation.studies)", dut_nodes=benches._dut_nodes(cell, klass))


def _decks(cell: cells.CellSpec, klass: dict, corner: str, c_d: float | None) -> list[tuple[str, dict, str]]:
    """(study, parameters, deck text) of every run at one corner."""
    net = network.load()
    vdd, v_th = klass["vdd_nom"], klass["v_th"]
    out = []
    if c_d:
        vc = network.stress_charge(net, "slow", klass["i_stress"])
        for share in CPAR_SHARES:
            body = (network.cards(net, "slow", vc, "pin") + "\nVmeas pin rail 0\n"
                    + (f"Cpar rail 0 {share * c_d:.6g}\n" if share else "")
                    + _TAIL.format(gate=cell.gate, tstep="0.1n", tstop=4e-6, tmax="2n", t0=0, t1=4e-6))
            out.append(("b", {"c_par": share * c_d, "share": share}, body))
    for rise in RAMP_RISES:
        t = 1e-9 + rise
        body = (f"Vsup sup 0 pwl(0 0 1n 0 {t:.6g} {vdd})\nVmeas sup rail 0\n"
                + _TAIL.format(gate=cell.gate, tstep="0.1n", tstop=t + 2e-6, tmax=f"{max(rise / 50, 0.05e-9):.3g}",
                               t0=0, t1=t))
        out.append(("c", {"rise": rise}, body))
    for per in NOISE_PERIODS:
        for a in NOISE_AMPLITUDES:
            edge = min(1e-9, per / 10)
            t1 = SETTLE + NOISE_PULSES * per
            body = (f"Vsup sup 0 pwl(0 0 10u {vdd})\n"
                    f"Vnoise rail0 sup pulse(0 {a * vdd:.6g} {SETTLE:.6g} {edge:.3g} {edge:.3g} "
                    f"{per / 2 - edge:.6g} {per:.6g} {NOISE_PULSES})\nVmeas rail0 rail 0\n"
                    + _TAIL.format(gate=cell.gate, tstep="1n", tstop=t1 + 2e-6, tmax=f"{min(per / 5, 50e-9):.3g}",
                                   t0=SETTLE, t1=t1))
            out.append(("d", {"period": per, "amplitude": a * vdd}, body))
    for t_ramp in SLOW_RAMPS + (vdd * 0.1,):
        body = (f"Vsup sup 0 pwl(0 0 {t_ramp:.6g} {vdd})\nVmeas sup rail 0\n"
                + _TAIL.format(gate=cell.gate, tstep=f"{t_ramp / 1000:.3g}", tstop=t_ramp * 1.2,
                               tmax=f"{t_ramp / 500:.3g}", t0=0, t1=t_ramp))
        out.append(("e", {"t_ramp": t_ramp}, body))
    return out


def run(cell_name: str, netlist: Path | None, corners: list[str], c_d: float | None,
        kind: str = "schematic", workers: int | None = None) -> list[dict]:
    cell = cells.spec(cell_name, netlist, kind)
    klass = cells.load_classes()[cell.klass]
    base = benches.sim_dir(cell) / "studies"
    jobs = []
    for corner in corners:
        d = base / corner
        d.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(kit.spiceinit(), d / ".spiceinit")
        for study, params, body in _decks(cell, klass, corner, c_d):
            text = _head(cell, klass, corner, f"study ({study})") + body
            tag = "_".join(f"{k}{v:.3g}" for k, v in params.items() if k != "share")
            jobs.append((corner, study, params, d / f"{study}_{tag}.cir", text))

    def one(job):
        """One run; its result is kept beside the deck and reused while the deck is unchanged."""
        corner, study, params, deck, text = job
        saved = deck.with_suffix(".json")
        if deck.exists() and saved.exists() and deck.read_text() == text:
            return json.loads(saved.read_text())
        deck.write_text(text)
        proc = kit.run(kit.ngspice_cmd(deck), cwd=deck.parent, log=deck.with_suffix(".log"),
                       env=kit.spice_env(), timeout=3600)
        res = network.parse_results(proc.stdout)
        fired = res.get("gpk", 0.0) > klass["v_th"]
        out = dict(corner=corner, study=study, **params, v_peak=res.get("vpk"), i_peak=res.get("ipk"),
                   gate_peak=res.get("gpk"), fired=fired, deck=str(deck))
        saved.write_text(json.dumps(out, indent=1))
        return out

    with ThreadPoolExecutor(max_workers=workers or benches.parallel_jobs()) as pool:
        results = list(pool.map(one, jobs))
    (base / "results.json").write_text(json.dumps(results, indent=1))
    return results


def main(argv: list[str] | None = None) -> int:
    from fidrail.cells import registry
    from fidrail.views import design_note
    ap = argparse.ArgumentParser(prog="python3 -m fidrail.simulation.studies", description=__doc__.splitlines()[0])
    ap.add_argument("--cell", required=True)
    ap.add_argument("--corners", default="tt,ss")
    ap.add_argument("--jobs", type=int)
    args = ap.parse_args(argv)
    try:
        spec = registry.cell(args.cell)
        c_d = design_note.decoupling(spec)
        results = run(args.cell, spec.cdl, args.corners.split(","), c_d, workers=args.jobs)
        out = design_note.write(spec, results)
        print(f"{len(results)} runs; design note {out}")
        return 0
    except kit.FidrailError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())

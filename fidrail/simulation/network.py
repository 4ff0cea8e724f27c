"""The HBM tester network (hbm_network.yaml): loading, its SPICE cards, and its check into a short.

`python3 -m fidrail.simulation.network` simulates the three variants into a 0 Ohm load at 2 kV,
prints rise / decay / peak against the JS-001 window and the figures committed in the yaml.
"""
from __future__ import annotations

import argparse
import math
import re
import sys
from pathlib import Path

import yaml

from fidrail import kit
from fidrail.simulation import figures

NETWORK_YAML = Path(__file__).resolve().parent / "hbm_network.yaml"


def load() -> dict:
    try:
        return yaml.safe_load(NETWORK_YAML.read_text())
    except (OSError, yaml.YAMLError) as exc:
        raise kit.FidrailError(f"cannot read the HBM network {NETWORK_YAML}: {exc}") from None


def variant(net: dict, name: str) -> dict:
    try:
        return net["variants"][name]
    except KeyError:
        raise kit.FidrailError(f"HBM variant '{name}' not in {NETWORK_YAML.name} "
                               f"(have: {', '.join(net['variants'])})") from None


def cards(net: dict, name: str, v_charge: float, pin: str, gnd: str = "0") -> str:
    """SPICE cards of the charged tester, variant `name`, discharging into node `pin`.

    Internal nodes are prefixed hbm_. The relay is a voltage-controlled switch driven by a PWL
    source (a PWL inside a B-source sets no breakpoints); C is precharged with .ic (the stress
    benches start their transient with uic: templates/pulse.cir.j2).
    """
    v = variant(net, name)
    r = net["relay"]
    t0, te = r["t_close"], r["t_edge"]
    return "\n".join([
        f"* HBM tester, variant {name} (fidrail/simulation/hbm_network.yaml)",
        f"Chbm hbm_c {gnd} {net['C']:.6g}",
        f"Vhbm_ctl hbm_ctl {gnd} pwl(0 0 {t0:.6g} 0 {t0 + te:.6g} 1)",
        f"Shbm hbm_c hbm_n1 hbm_ctl {gnd} hbm_relay",
        f".model hbm_relay sw vt=0.5 vh=0.1 ron={r['ron']:.6g} roff={r['roff']:.6g}",
        f"Rhbm hbm_n1 hbm_n2 {net['R']:.6g}",
        f"Chbm_s hbm_n2 {gnd} {v['C_S']:.6g}",
        f"Lhbm hbm_n2 {pin} {v['L']:.6g}",
        f"Chbm_t {pin} {gnd} {v['C_T']:.6g}",
        f".ic v(hbm_c)={v_charge:.6g}",
    ])


def stress_charge(net: dict, name: str, i_stress: float) -> float:
    """Precharge voltage that makes the variant's short-circuit peak equal i_stress.

    Linear network: peak scales with the charge voltage; uses the committed short_2kV figures.
    """
    peak_2kv = net["short_2kV"][name]["peak"]
    return net["js001_short_2kV"]["v_charge"] * i_stress / peak_2kv


def charge_of(net: dict, variant: str, klass: dict) -> tuple[float, str, bool]:
    """(precharge V, tester network variant, scaled to the stress current?) of a pulse variant."""
    if variant == figures.HBM_2KV:
        return net["js001_short_2kV"]["v_charge"], "typical", False
    return stress_charge(net, variant, klass["i_stress"]), variant, True


def pulse_variants(net: dict) -> list[str]:
    """The pulse bench's runs: the tester variants at the stress current, and the 2 kV run."""
    return list(net["bench_variants"]) + [figures.HBM_2KV]


SHORT_DECK = """* Fidrail: HBM network, variant {name}, into a 0 Ohm load at {vc:g} V
{cards}
Vshort pin 0 0
.options method=trap xmu=0.45
.control
tran 0.02n 1.2u 0 0.02n
let i = i(vshort)
meas tran ipk max i
let th10 = 0.1 * ipk
let th90 = 0.9 * ipk
let th37 = 0.368 * ipk
meas tran t10 when i = th10 rise=1
meas tran t90 when i = th90 rise=1
meas tran t37 when i = th37 fall=last
echo "FIDRAIL ipk = $&ipk"
echo "FIDRAIL t10 = $&t10"
echo "FIDRAIL t90 = $&t90"
echo "FIDRAIL t37 = $&t37"
.endc
.end
"""

_MEAS_AT = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s+at=\s*([-+0-9.eE]+)", re.M)
_RESULT = re.compile(r"^FIDRAIL (\w+) = ([-+0-9.eE]+)\s*$", re.M)


def parse_results(text: str) -> dict:
    """`FIDRAIL name = value` lines echoed by the decks, plus `name_at` from `.meas max/min`; a
    result line that holds no number is left out here and named by garbled_results."""
    out = {}
    for k, v in _RESULT.findall(text):
        try:
            out[k] = float(v)
        except ValueError:
            pass
    for k, _v, at in _MEAS_AT.findall(text):
        out[f"{k}_at"] = float(at)
    return out


def garbled_results(text: str) -> list[str]:
    """The `FIDRAIL ...` result lines that do not read `FIDRAIL name = <one finite number>` (a vector
    ngspice could not expand, a value cut off): the deck did not report what it was written to."""
    bad = []
    for line in text.splitlines():
        if not line.startswith("FIDRAIL"):
            continue
        m = _RESULT.match(line)
        try:
            ok = m is not None and math.isfinite(float(m.group(2)))
        except ValueError:
            ok = False
        if not ok:
            bad.append(line.strip())
    return bad


# Hang guard of one HBM short-circuit run: the three variants take 0.85 s together. Firing it is
# an error (kit.run raises).
SHORT_TIMEOUT = 300


def simulate_short(name: str, net: dict | None = None, workdir: Path | None = None) -> dict:
    """Rise, decay and peak of variant `name` into a short at the JS-001 charge voltage."""
    net = net or load()
    vc = net["js001_short_2kV"]["v_charge"]
    workdir = workdir or kit.BUILD / "sim" / "hbm_network" / name
    kit.write_spiceinit(workdir)
    deck = workdir / "short.cir"
    deck.write_text(SHORT_DECK.format(name=name, vc=vc, cards=cards(net, name, vc, "pin")))
    proc = kit.run(kit.ngspice_cmd(deck), cwd=workdir, log=workdir / "short.log",
                   env=kit.spice_env(), timeout=SHORT_TIMEOUT)
    if proc.returncode != 0:
        raise kit.FidrailError(f"HBM short-circuit run of '{name}': ngspice exit code {proc.returncode}; see "
                               f"{workdir / 'short.log'}")
    res = parse_results(proc.stdout)
    missing = [k for k in ("ipk", "ipk_at", "t10", "t90", "t37") if k not in res]
    if missing:
        raise kit.FidrailError(f"HBM short-circuit run of '{name}' gave no {', '.join(missing)}: "
                               f"see {workdir / 'short.log'}")
    return {"peak": res["ipk"], "rise": res["t90"] - res["t10"], "decay": res["t37"] - res["ipk_at"]}


def js001_violations(fig: dict, net: dict) -> list[str]:
    lim = net["js001_short_2kV"]
    bad = []
    for key, unit, scale in (("rise", "ns", 1e9), ("decay", "ns", 1e9), ("peak", "A", 1)):
        lo, hi = lim[key]
        if not lo <= fig[key] <= hi:
            bad.append(f"{key} {fig[key] * scale:.2f} {unit} outside [{lo * scale:g}, {hi * scale:g}] {unit}")
    return bad


def main(argv: list[str] | None = None) -> int:
    """Exit code (every entry point's, README.md) 0: every variant within the JS-001 window; 1: one
    outside it; 2: could not run -- no kit, no ngspice, a run that gave no figures (one line on stderr)."""
    ap = argparse.ArgumentParser(prog="python3 -m fidrail.simulation.network", description=__doc__.splitlines()[0])
    ap.parse_args(argv)
    try:
        kit.pdk_root()
        kit.tool("ngspice")
        net = load()
        ok = True
        print(f"{'variant':8} {'peak/A':>8} {'rise/ns':>8} {'decay/ns':>9}  JS-001 (2 kV, 0 Ohm)")
        for name in net["variants"]:
            fig = simulate_short(name, net)
            bad = js001_violations(fig, net)
            ok &= not bad
            print(f"{name:8} {fig['peak']:8.4f} {fig['rise'] * 1e9:8.3f} {fig['decay'] * 1e9:9.2f}  "
                  + ("within limits" if not bad else "OUT: " + "; ".join(bad)))
            print(f"  yaml: {name}: {{peak: {fig['peak']:.4f}, rise: {fig['rise']:.4g}, decay: {fig['decay']:.5g}}}")
        return 0 if ok else 1
    except (kit.FidrailError, OSError) as exc:
        return kit.cli_error(exc)


if __name__ == "__main__":
    sys.exit(main())

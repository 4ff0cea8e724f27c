# fidrail_clamp_x_lv

A sheet as written before the figure definitions of fidrail/simulation/figures.py, cut down: what fidrail.report.legacy must carry over and what not.

| item | value |
|---|---|
| netlists | schematic CDL: `x.cdl`; Magic R+C: `x.magic.spice`; klayout-pex CC: `x.kpex.spice` |

## At a glance

| figure | definition | this cell (worst) | from |
|---|---|---|---|
| response delay | relay close -> 50 % | 4.83 ns | Magic R+C, ss, slow tester |

## Netlists

- **schematic CDL**: `x.cdl`, written apart from the layout; no wiring parasitics.
- **Magic R+C**: `x.magic.spice` from the layout (10 R, 2 C). Clamp gate probed at `g`.
- **klayout-pex CC**: `x.kpex.spice` from the layout (0 R, 3 C).
  - **kpex mode CC.** RC not obtained.
  - second sub-bullet of the kpex netlist.
- **kit clamp**: not an extracted netlist.

## Limits

| check | pass mark | source |
|---|---|---|
| 1 HBM pulse | peak rail voltage ≤ 2.0 V | [SPEC] PMOS \|Max\| 2.2 V, Magic R+C named in a cell of no netlist column |

## Results

| corner | netlist | V_peak | verdicts 1/2/3/4 |
|---|---|---|---|
| tt (25 °C) | schematic CDL | 1.48 V | PASS PASS PASS PASS |
| tt (25 °C) | Magic R+C | 1.59 V | PASS PASS PASS PASS |
| tt (25 °C) | klayout-pex CC | 1.48 V | PASS PASS PASS PASS |
| tt (25 °C) | kit clamp sg13g2_IOPadVdd | 7.86 V | **FAIL** PASS PASS PASS |
| ss (125 °C) | Magic R+C | 1.91 V | PASS PASS PASS PASS |

## DC leakage

| netlist | tt (25 °C) | ss (125 °C) |
|---|---|---|
| schematic CDL | 0.224 µA | 0.736 µA |
| Magic R+C | 0.224 µA | 0.736 µA |
| klayout-pex CC | 0.224 µA | 0.736 µA |
| kit clamp | 1.53e-05 µA | 0.00549 µA |

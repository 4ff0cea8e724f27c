# Fidrail block: ORFS's gcd in the kit's pad ring

ORFS's own `gcd` for ihp-sg13g2, each of its 54 ports on a kit signal pad (sg13g2_IOPadIn, sg13g2_IOPadOut4mA), four power pads, 2 x 2 mm die, the platform's pad ring and power grid (`fidrail/verification/block/`: config.mk, pad.tcl, gcd_padded.v, constraint.sdc).  Variant `fidrail`: `fidrail_clamp_rc_lv` in place of sg13g2_IOPadVdd (east row), `fidrail_clamp_rc_hv` in place of sg13g2_IOPadIOVdd (west row); variant `kit`: the kit's four power pads.

Run: commit 3f391d6, `python3 -m fidrail.verification.block --stage final --cores 8`, 8 core(s) per ORFS run (the two DRC runs share them), 2026-12-19, 1-minute load 3.0 at the end, 5554 s in all.

Our views as the run read them (copied at its start; sha256, first 12 digits): `build/cells/fidrail_clamp_rc_hv/fidrail_clamp_rc_hv.gds` f478b2eecd20, `build/cells/fidrail_clamp_rc_lv/fidrail_clamp_rc_lv.gds` 90085a85ce9e, `library/fidrail_clamp_rc_hv/fidrail_clamp_rc_hv.lef` 7dde590de8ee, `library/fidrail_clamp_rc_hv/fidrail_clamp_rc_hv.lib` 678094295a26, `library/fidrail_clamp_rc_hv/fidrail_clamp_rc_hv_ff_m40C.lib` 26a19d60ca51, `library/fidrail_clamp_rc_hv/fidrail_clamp_rc_hv_ss_125C.lib` 8031fd24565e, `library/fidrail_clamp_rc_lv/fidrail_clamp_rc_lv.lef` 75851944e65a, `library/fidrail_clamp_rc_lv/fidrail_clamp_rc_lv.lib` 2615101e0939, `library/fidrail_clamp_rc_lv/fidrail_clamp_rc_lv_ff_m40C.lib` e543f2907a31, `library/fidrail_clamp_rc_lv/fidrail_clamp_rc_lv_ss_125C.lib` 18581686ca38.

## ORFS stages, wall time (s)

| stage | fidrail | kit |
|---|---|---|
| synth | 10 | 11 |
| floorplan | 14 | 17 |
| place | 84 | 107 |
| cts | 8 | 10 |
| route | 186 | 314 |
| finish | 224 | 245 |

Notes:
- fidrail: Yosys: 1 ABC run(s) exited with code 134 (1_2_yosys.log); Yosys read the netlist ABC had written and ORFS went on
- kit: Yosys: 1 ABC run(s) exited with code 134 (1_2_yosys.log); Yosys read the netlist ABC had written and ORFS went on

## Floorplan of the Fidrail block (power grid on the Fidrail cells)

No power strap or via of the flow lands on a Fidrail cell outside its pins.

## Kit DRC of the final layouts (run_drc.py --no_density), markers per rule

Fidrail block 1090 markers (3601 s), kit block 1098 markers (4222 s), both at once.  Recommended rules (IHP, "SG13G2 Layout Rules", section 4.1 Design Rule Terminology: non-mandatory; their names end in R, before the deck's layer suffix) apart from the mandatory ones.

Mandatory:

| rule | fidrail | kit | |
|---|---|---|---|
| (none) | 0 | 0 | |

Recommended:

| rule | fidrail | kit | |
|---|---|---|---|
| Pad.d1R | 41 | 8 | more in the Fidrail block |
| Pad.fR_M2 | 176 | 218 | fewer in the Fidrail block |
| Pad.fR_M3 | 58 | 58 | equal |
| Pad.fR_M4 | 58 | 58 | equal |
| Pad.fR_M5 | 58 | 58 | equal |
| Pad.fR_TM1 | 58 | 58 | equal |
| Pad.fR_TM2 | 65 | 64 | more in the Fidrail block |
| Pad.kR | 576 | 576 | equal |

## Floating guard-band nets (fidrail.verification.ring_nets)

On a copy of each final GDS with the rails' names (VDD, VSS, IOVDD, IOVSS) as TopMetal2 text on the power pads' bond pads.

- fidrail block: 0 floating guard-band net(s) of 4 holding the 3394 band pieces probed; 0 band end(s) at a cell edge
- kit block: 0 floating guard-band net(s) of 4 holding the 3012 band pieces probed; 0 band end(s) at a cell edge

## Verdict

Every check passed: no mandatory DRC rule with more markers in the Fidrail block than in the kit block, no floating guard-band net in the Fidrail block.

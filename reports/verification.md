# Verification of the Fidrail cells

Kit DRC (run_drc.py --no_density, markers counted in the lyrdb, which must agree with the run's exit code and its log's summary) and kit LVS (run_lvs.py: the log's verdict, its Outcome row and the .lvsdb's cross-reference must agree) against the schematic CDL (written apart from the layout), whose port order must be the LEF's pin order. Each row is made by `python3 -m fidrail.flow verify` at the commit and on the cores per cell it names; a run on some cells replaces their rows only.

| cell | size (um) | DRC markers | DRC time | kit LVS | port order | LVS time | commit | cores |
|---|---|---|---|---|---|---|---|---|
| fidrail_clamp_rc_lv | 80 x 180 | 0 | 130 s | match | as the LEF | 18 s | 0d10a6b | 1 |
| fidrail_clamp_rc_hv | 100 x 180 | 0 | 160 s | match | as the LEF | 21 s | 0d10a6b | 1 |
| fidrail_clamp_tso_lv | 110 x 180 | 0 | 170 s | match | as the LEF | 18 s | 0d10a6b | 1 |
| fidrail_clamp_tso_hv | 150 x 180 | 0 | 194 s | match | as the LEF | 12 s | 0d10a6b | 1 |
| fidrail_clamp_mrc_lv | 80 x 180 | 0 | 142 s | match | as the LEF | 15 s | 0d10a6b | 1 |
| fidrail_clamp_mrc_hv | 126 x 180 | 0 | 169 s | match | as the LEF | 13 s | 0d10a6b | 1 |
| fidrail_clamp_central_lv | 80 x 180 | 0 | 150 s | match | as the LEF | 17 s | 0d10a6b | 1 |
| fidrail_clamp_central_hv | 100 x 180 | 0 | 165 s | match | as the LEF | 13 s | 0d10a6b | 1 |

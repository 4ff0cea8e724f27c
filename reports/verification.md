# Verification of the Fidrail cells

Kit DRC (run_drc.py --no_density, markers counted in the lyrdb, which must agree with the run's exit code and its log's summary) and kit LVS (run_lvs.py: the log's verdict, its Outcome row and the .lvsdb's cross-reference must agree) against the schematic CDL (written apart from the layout), whose port order must be the LEF's pin order. Each row is made by `python3 -m fidrail.flow verify` at the commit and on the cores per cell it names; a run on some cells replaces their rows only.

| cell | size (um) | DRC markers | DRC time | kit LVS | port order | LVS time | commit | cores |
|---|---|---|---|---|---|---|---|---|
| fidrail_clamp_rc_lv | 80 x 180 | 0 | 96 s | match | as the LEF | 16 s | c1063b9 | 1 |
| fidrail_clamp_rc_hv | 100 x 180 | 0 | 111 s | match | as the LEF | 15 s | c1063b9 | 1 |
| fidrail_clamp_tso_lv | 110 x 180 | 0 | 120 s | match | as the LEF | 17 s | c1063b9 | 1 |
| fidrail_clamp_tso_hv | 150 x 180 | 0 | 151 s | match | as the LEF | 20 s | c1063b9 | 1 |
| fidrail_clamp_mrc_lv | 80 x 180 | 0 | 98 s | match | as the LEF | 16 s | c1063b9 | 1 |
| fidrail_clamp_mrc_hv | 126 x 180 | 0 | 135 s | match | as the LEF | 18 s | c1063b9 | 1 |
| fidrail_clamp_central_lv | 80 x 180 | 0 | 101 s | match | as the LEF | 16 s | c1063b9 | 1 |
| fidrail_clamp_central_hv | 100 x 180 | 0 | 118 s | match | as the LEF | 16 s | c1063b9 | 1 |

# Verification of the Fidrail cells

Kit DRC (run_drc.py --no_density, markers counted in the lyrdb, which must agree with the run's exit code and its log's summary) and kit LVS (run_lvs.py: the log's verdict, its Outcome row and the .lvsdb's cross-reference must agree) against the schematic CDL (written apart from the layout), whose port order must be the LEF's pin order. Each row is made by `python3 -m fidrail.flow verify` at the commit and on the cores per cell it names; a run on some cells replaces their rows only.

| cell | size (um) | DRC markers | DRC time | kit LVS | port order | LVS time | commit | cores |
|---|---|---|---|---|---|---|---|---|
| fidrail_clamp_rc_lv | 80 x 180 | 0 | 77 s | match | as the LEF | 10 s | 83d400b | 1 |
| fidrail_clamp_rc_hv | 100 x 180 | 0 | 90 s | match | as the LEF | 9 s | 83d400b | 1 |
| fidrail_clamp_tso_lv | 110 x 180 | 0 | 100 s | match | as the LEF | 10 s | 83d400b | 1 |
| fidrail_clamp_tso_hv | 150 x 180 | 0 | 115 s | match | as the LEF | 11 s | 83d400b | 1 |
| fidrail_clamp_mrc_lv | 80 x 180 | 0 | 83 s | match | as the LEF | 10 s | 83d400b | 1 |
| fidrail_clamp_mrc_hv | 126 x 180 | 0 | 104 s | match | as the LEF | 11 s | 83d400b | 1 |
| fidrail_clamp_central_lv | 80 x 180 | 0 | 84 s | match | as the LEF | 10 s | 83d400b | 1 |
| fidrail_clamp_central_hv | 100 x 180 | 0 | 100 s | match | as the LEF | 9 s | 83d400b | 1 |

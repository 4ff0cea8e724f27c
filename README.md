# Fidrail

ESD power-rail clamp cells for the IHP SG13G2 open process, drawn on the kit's own devices,
checked with the kit's DRC (run_drc.py without its density rules, --no_density, and without its
antenna rules, which it runs only on --antenna) and LVS, and (growing) the study that compares them.

Each clamp is a pad-ring power cell that abuts `sg13g2_io`: the kit's frame (measured once from
its LEF and GDS into `fidrail/frame/sg13g2_io_frame.yaml`), its four rails running through, the
kit's five guard bands (n-tap lines on iovdd, iovdd, vdd and p-tap lines on iovss, vss, at the kit
pads' heights) carried to both cell edges and tied to their nets inside the cell
(`fidrail/layout/bands.py`), so a kit filler between two Fidrail cells keeps its bands on their
supplies; a pad-side pin at x 5..75 um like `sg13g2_IOPadVdd` / `sg13g2_IOPadIOVdd`, whatever the
cell's width; a LEF whose OBS blocks, over the whole cell, every routing and cut layer the kit's
power pad blocks and every other layer the cell draws on.

| cell | class | circuit |
|---|---|---|
| `fidrail_clamp_rc_lv` | 1.2 V, sg13_lv devices, vdd -> vss; 80 x 180 um | static RC-triggered clamp, one inverter |
| `fidrail_clamp_rc_hv` | 3.3 V, sg13_hv devices, iovdd -> iovss; 100 x 180 um | static RC-triggered clamp, one inverter |
| `fidrail_clamp_tso_lv` | 1.2 V, sg13_lv devices, vdd -> vss; 110 x 180 um | timed shutoff: 50 ns detection RC sets a latch, a Miller timer (Rivière, thesis, ch. IV.1) releases it after ~2-4 us |
| `fidrail_clamp_tso_hv` | 3.3 V, sg13_hv devices, iovdd -> iovss; 150 x 180 um | timed shutoff, as lv |
| `fidrail_clamp_mrc_lv` | 1.2 V, sg13_lv devices, vdd -> vss; 80 x 180 um | multi-RC trigger (Rivière, thesis, ch. II.1.2, Fig. II.9): 25 ns detection RC, three inverters, a 0.6 us holding RC on the first inverter's output |
| `fidrail_clamp_mrc_hv` | 3.3 V, sg13_hv devices, iovdd -> iovss; 126 x 180 um | multi-RC trigger, as lv |
| `fidrail_clamp_central_lv` | 1.2 V, sg13_lv devices, vdd -> vss; 80 x 180 um | improved central clamp (Rivière, thesis, ch. II.2, Fig. II.19): high-pass detector R_F/C_F sized for a decoupling capacitance C_D beside it, two inverters, keeper, noise-immunity inverter shorting R_F, release timer (~2-7 us) |
| `fidrail_clamp_central_hv` | 3.3 V, sg13_hv devices, iovdd -> iovss; 100 x 180 um | improved central clamp, as lv |

Per cell, `library/<cell>/` holds the LEF, the Liberty, the sizing note (and the datasheet when
the benches have run); `reports/verification.md` the DRC/LVS summary.  Snapback and self-heating
are not in the kit's compact models: no figure here covers them.

## Set-up (fresh machine of the `chip` kind: Magic, KLayout, ngspice, the kit in $PDK_ROOT)

Every command below runs from the repository root (the folder of this README).

Build the whole library and its reports (cells into `build/`, views into `library/`, reports into `reports/`):

    python3 -m pip install -r requirements.txt && make

Run the tests (`pdftotext`, Debian's poppler-utils, reads the kit's process specification for the
`spec` tests; `.ci/run` installs the same):

    apt-get update && apt-get install -y make git poppler-utils && python3 -m pip install -r requirements.txt && make test

`PDK_ROOT` must point at the folder holding `ihp-sg13g2` (here `/opt/pdk`); `PYTHON_EXE` is the
Python with klayout.db that the kit's `run_drc.py` / `run_lvs.py` use.  A missing kit, tool or
an unknown cell name stops with a one-line error.

What else a step needs:
- the extractions (the datasheets, `python3 -m fidrail.simulation.extracted`, the tests) run
  klayout-pex in a venv of its own on **Python 3.12** (klayout-pex installs on no other):
  `make kpex` makes it in `build/venv-kpex` (`$FIDRAIL_KPEX_VENV` elsewhere; the Python from pyenv
  3.12.1 or `python3.12`, or `$FIDRAIL_KPEX_PYTHON`); `make`, `make datasheets` and `make test`
  run it first. `python3 -m fidrail.report --kinds ''` needs no venv (no extraction);
- `make padring` needs OpenROAD on `PATH` and `FLOW_HOME`, an ORFS `flow` folder with the
  `ihp-sg13g2` platform (here `/opt/orfs/flow`).

Progress lines go to stdout, one per step or run as it starts and ends (`[fidrail hh:mm:ss] …`,
`[report …]`, `[study …]`, `[padring …]`); errors to stderr, one line. A run on part of the
library (`--cells`, `--corners`, `--kinds`) changes only that part's committed files: `flow verify
--cells A` replaces A's row of `reports/verification.md` only; a datasheet run on fewer corners than
tt, ss, ff or on one extraction of the two writes under `build/report-partial/` and says so; the
comparison from a study of some cells writes under `build/` and says so (`tests/test_partial_runs.py`).

How long the main commands take on this project's 8-core machine, each run named:

| command | what it ran | cores | wall time |
|---|---|---|---|
| `make kpex` | the klayout-pex venv, from nothing (pip, Python 3.12.1) | 8 | 104 s |
| `python3 -m fidrail.flow build` | the eight cells, Magic's devices drawn anew (fresh `FIDRAIL_BUILD`) | 8 | 111 s |
| `python3 -m fidrail.flow verify` | kit DRC and LVS of the eight cells, all at once, one core each (load 6) | 8 | 117 s |
| `python3 -m fidrail.report --cells fidrail_clamp_rc_lv --kinds ''` | one sheet: 31 schematic and kit-clamp runs at tt, ss, ff (+ ff_hot leakage), fresh build (load 9) | 8 | 207 s |
| `python3 -m fidrail.simulation.extracted --cell fidrail_clamp_rc_lv --kinds magic,kpex --corners tt` | both extractions of one cell (Magic R+C, klayout-pex RC) and the four checks on each at tt, 14 runs (load 4) | 8 | 883 s |
| `python3 -m fidrail.study --cells fidrail_clamp_rc_lv --samples 200` | one cell's corners (56 runs) and 200-sample Monte Carlo (load 1) | 8 | 21 s |
| `python3 -m fidrail.verification.padring --cores 3` (`make padring` on 3 cores) | eight cells built (21 s), the Fidrail ring and the kit-only ring placed and their guard-band nets counted (16 s, 5 s: 0 and 0), kit DRC of both at once on 2 + 1 cores (514 s: 719 markers; 420 s: 870 markers; no rule in the Fidrail ring that the kit-only ring lacks), LVS of the Fidrail ring (46 s); exit 1: the kit's IO cells' LVS (Known limits); commit ec78dc7, fresh `FIDRAIL_BUILD`, a clean-clone CI run sharing the cores (load 1) | 3 | 606 s |
| `make block` (`python3 -m fidrail.verification.block --stage final --cores 8`) | ORFS's padded gcd with the rc clamps and with the kit's power pads, synth to the final GDS (526 s and 704 s, route 186 s and 314 s), the kit DRC of both at once on 4 + 4 cores (3601 s: 1090 markers; 4222 s: 1098 markers; none mandatory in either), floating guard-band nets of both (49 s, 37 s: 0 and 0); `reports/block.md`; a clean-clone CI run shared the machine during the DRC (load 6 to 3) | 8 | 5554 s |
| `make test` | the whole test suite (`.ci/run` on a clean clone of d43fb48; with the install, 64 min: past the 60-minute CI budget, a row of `unmet.yaml`) | 8 | 3765 s |

Not measured whole: `make` (every cell's sheet with both extractions at three corners, then the
study of ten cells), which is the rows above times the cells, the extractions at three corners
and the kit clamps' benches (minutes each, see the report's run lines); CI must end within 60
minutes on 2 cores, and runs the extractions of the rc pair only (`tests/test_extracted.py`).
The rows above ran on 2026-12-18 from the working tree of commit 8cede1e with the changes of the
commit that added this table, the padring row at the commit it names; "load" is the 1-minute load average at the start, other runs
sharing the cores (the padring and report runs ran side by side). The block row ran on 2026-12-19 at the commit `reports/block.md` names (3f391d6; its product code is e640f40's, where the run started).

Exit codes, the same for every entry point (`python3 -m` fidrail.flow, .report, .report.comparison,
.study, .verification.padring, .simulation.run, .simulation.network, .simulation.extracted, .unmet,
.frame.measure, .verification.lef_check, .views.lef): **0** it ran and every check passed (or, for a
writer such as the datasheets, the study or the frame template, it wrote its output: a failing
figure is a result in it); **1** it ran and a check failed (a DRC or LVS fault, a bench check, a LEF
pin off its net, drawn metal or a via that the LEF's OBS and pins leave open): a result; **2** it could not run: bad input (an unknown cell, corner, check or
option), no kit under `PDK_ROOT`, a missing tool, or a run in ERROR (a bench or tool that did not
finish is an error, never a failed check); `fidrail.unmet --release` also exits 2 while unmet.yaml
holds a row (no release can be cut), and so does a list file that holds no list (an empty file). A
2 prints one line, `error: …`, on stderr (argparse's own usage errors print its usage line above
it) and writes nothing; `--help` needs no kit and exits 0. Every `--cells` (and `--corners`,
`--kinds`, `--checks`) takes a comma list; an empty one is bad input, never "all".

## Flow (folders in the order of the flow)

| folder | what |
|---|---|
| `fidrail/kit.py` | the one place that knows kit paths and tool command lines |
| `fidrail/frame/` | measures the pad frame from the kit's LEF; the template every cell obeys |
| `fidrail/devices/` | Magic's sg13g2 device generators driven in batch, cached per parameter set |
| `fidrail/layout/` | the klayout.db toolkit: via arrays by rule, tap rings marked for LVS, wiring (spines, tracks), the rppd series resistor, the pad frame, the shared clamp body (frame + clamp rows + straps + spines, `clamp_body.py`), the rows placer-router of the triggers (`rows.py`), ESD current rule |
| `fidrail/sizing/` | voltage classes and the sizing model (unit figures from the kit models) |
| `fidrail/cells/` | one generator per topology, the schematic CDL (written apart from the layout), the cell registry |
| `fidrail/views/` | LEF, Liberty, sizing note |
| `fidrail/verification/` | kit DRC and LVS runners, LEF-vs-GDS check, abutment array, parasitic extraction |
| `fidrail/simulation/` | HBM network, the stress benches, and `figures.py`: what every reported figure measures (clamp current = the clamp NMOS's own drain current, response delay, on-times under HBM and powered, turn-off, false trigger on power-up, firing noise step, leakage corners, time-step settings) |
| `fidrail/study/` | the comparative study: corners and Monte Carlo (kit mismatch models) of every registered cell and the kit clamps |
| `fidrail/report/` | datasheets; `comparison.py`: the ranked comparison `reports/comparison.md` |
| `library/`, `reports/` | generated views and short reports (committed); GDS, waveforms and extraction output are built, never committed |

`make` runs `python3 -m fidrail.flow all` (build, DRC/LVS, datasheets from the schematic and the
Magic / klayout-pex extractions with the kit clamp beside ours, then LEF and per-corner Liberty with
the simulated leakage) and `make study`. Before the datasheets' benches, the report runs the DC
leakage bench at tt on every netlist kind of the first cell (schematic, Magic R+C, klayout-pex RC, kit
clamp) and stops with a one-line error if one of them is in ERROR. `python3 -m fidrail.flow build|verify|report|views
[--cells NAME,...]` runs one step (`verify` and `views` on layouts `build` wrote).

What the tests run, within the CI budget (60 min on 2 cores); nothing is skipped:
- every cell: build, the kit DRC alone and in its abutment row (one kit run a cell over the cell,
  its row and its damaged copies, one over the pad ring, `fidrail/verification/drc.py`
  `write_batch`, `check_batch`; they start in the background with the session's first test, and the
  tests that read them run last), the LVS step (the kit's LVS and the .SUBCKT's port
  order against the LEF's pin order, `fidrail/verification/lvs.py`), LEF/Liberty/frame checks, the
  schematic benches at tt, ss, ff and ff/125 C; a 5-seed Monte Carlo of rc_lv and rc_hv;
- every entry of the damage list (`tests/damage/list.yaml`) on every cell, each damaged copy in
  pytest's tmp folder under the name `damaged_<id>__<cell>` (the bench entries' CDL copies too, as
  `damaged_<id>__<cell>.cdl` with the cell's own `.SUBCKT` name; the netlist, decks, logs and results
  the benches write from them go where every bench run's go, to `build/sim/<cell>/damaged_<id>/`),
  failing the check the entry names: a
  Metal1 spacing cut below M1.b (kit DRC, in the cell's DRC run of the session); a contact removed, the rc node
  cut, two nets crossed, a guard-ring tie opened (patches applied to a copy of `fidrail/`, the cell
  built from it: kit LVS); the clamp's W and L up and down, the trigger resistor's L up and the ptap
  ring's area down, each by 1.1 times the LVS tolerance (relative 1e-6, KLayout's default: the kit
  deck sets none for MOS, rppd or taps; for the ptap ring, of the area summed with the guard band's
  tap in parallel with it, which the comparer combines into one device), and two ports swapped in the `.SUBCKT` line (copies of the
  CDL, compared with the good cell's extraction by the kit LVS in its netlist mode: LVS alone fails,
  the layout's DRC is clean; the same sizes 0.9 times the tolerance off still match); the trigger
  resistor shorted (HBM pulse) and an inverter removed (DC leakage); a LEF pin moved off its metal or
  onto another net's (LEF check), the LEF's Metal4 OBS removed (LEF OBS check), the pad net's
  TopMetal2 ports inside the cell removed (the comparison with the kit's power pad of the class), a guard band cut at
  one edge (the ring's floating guard-band count) and a Liberty leakage halved (view check). The product holds no
  damage switch: `tests/damaged.py` applies the list;
- the cells in ORFS's own flow (`tests/test_block_floorplan.py`): the padded gcd of `make block`
  through synthesis, floorplan and the platform's power grid, with our rc pair and with the kit's
  power pads, and the grid's straps and vias landing on the cells' pins only
  (`fidrail/verification/pin_landing.py`): on ours, on the kit's pads, and failing on a copy of our
  LEF without the TopMetal2 ports; the eight GDS merged with the kit's IO and standard cells and
  ORFS's bond pad hold no cell name twice (`tests/test_gds_names.py`);
- the extracted benches on the rc pair (`CI_PLAN` in `tests/test_extracted.py`): on the Magic R+C
  netlists the four checks at tt on the nominal HBM tester and the leakage at tt and ss against the
  Liberty; on the klayout-pex RC netlists the HBM pulse (typical tester) and the leakage at tt, every
  figure present;
- the clamp-current probes on extractor instance names (`X$36`) and a bench whose ngspice log holds an
  error ending in ERROR (`tests/test_bench_log.py`);
- the figure definitions (`tests/test_figures.py`): every transient figure of the mrc pair at tt and
  ss converges (halving every time step moves it < 2 %), the response delay of every cell is below
  1 ns while the tester's rise is several ns, the tso cells' powered on-time differs from their HBM
  on-time, the fastest safe rise is judged on the clamp current;
- the datasheets (`tests/test_datasheet.py`): the schematic and kit-clamp rows of rc_lv and tso_hv,
  regenerated at tt, equal the committed sheets;
- every gate at its edge (`python3 -m pytest -m boundary`; `tests/test_boundary.py` lists the gates,
  their limits and sources): just inside passes, just past fails, on each side; one item (a corner,
  a tester variant, a rail, a seam, a pin, a net, a verdict's term) past its limit alone; its input
  removed or garbled (a report, a log, a deck's result line, a record, a template, a LEF line) an
  error, never a pass; every transient bench deck counts its finished runs and a copy whose first
  run is stopped short (`tests/damage/tran_interrupted.py`) is an ERROR; each entry point through its
  command line (`tests/test_cli.py`: each bad input one line, exit 2, nothing written); a run on one
  cell or one corner changing no other committed byte (`tests/test_partial_runs.py`,
  `tests/test_partial_comparison.py`); and the planted bugs of the checking code (`tests/mutants/`,
  each a patch applied to a copy of the project) each caught by the tests it names.
- every worst, least and greatest value at its own end (`tests/test_worst_ends.py`, its table lists
  them): each figure's worst over runs, a corner's value over the tester variants, the study's and
  the comparison's worst corner, the Monte Carlo's min / 1 % / median / 99 % / max and the point read
  at a figure's worst end, eligibility on each Monte Carlo limit and each check, the ranking on each
  criterion and its ties (equal values share a rank; equal sums go to the smaller area, then to the
  cell name), the recommended cell, the datasheet's "at a glance" worst, the Liberty leakage per
  corner, the extracted clamp-gate probe; each on unequal inputs given in both orders, against ends
  stated in the test apart from the product's figure table;
- the specification against its sources (`python3 -m pytest -m spec`: `tests/test_spec_process.py`,
  `tests/test_spec_kit.py`): the voltage classes' v_max, v_th and off-currents against the kit's
  process specification (read by `pdftotext`), the ESD current rule and the rppd figures against the
  specification and the kit's model files, every model-library section the benches load, the corner
  pairings and temperatures, the stress current against 2 kV / 1.5 kΩ and the JS-001 peak window, the
  frame template re-measured from the kit's LEF and GDS (rails, pad pins, guard bands), the kit's layer numbers and rules, and the Liberty
  views' PVT against the kit's IO library (ss and ff differ today: rows of `unmet.yaml`);
- the parts of the specification not built yet (`tests/test_spec_parts.py`): each an acceptance test
  of what the part must do, an expected failure pinned to the part's absence by its `spec-*` row of
  `unmet.yaml`.

Other entry points: `make study` (corners and a 200-sample Monte Carlo of every cell of
`fidrail/cells/registry.py` and the kit's sg13g2_IOPadVdd / IOPadIOVdd on the same benches, into
`build/study/`, then `reports/comparison.md` and `reports/plots/`; `python3 -m fidrail.study --help`); `make padring` (the OpenROAD test chip: kit corners, pads and fillers with the
Fidrail cells in place of the kit's power pads, in `build/padring/`, and the same ring with the kit's
own power pads, in `build/padring/reference/`; in each, the nets that hold a piece of the kit's
guard bands and reach none of the rails VDD, VSS, IOVDD, IOVSS are counted
(`fidrail/verification/ring_nets.py`), both counts named; the kit's DRC of both rings at once, the
cores shared, and every DRC rule of the Fidrail ring that the kit-only ring does not show named;
the kit's LVS of the Fidrail ring; exit 1 on a floating guard-band net, such a DRC rule, a DRC
marker or an LVS mismatch; `--reference` builds and checks the kit-only ring alone);
`make block` (ORFS's gcd padded with the rc pair and with the kit's power pads, ORFS to the final
GDS in `build/block/`, the kit DRC of both compared rule by rule, mandatory and recommended apart, the
floating guard-band nets of both, `reports/block.md`; `python3 -m fidrail.verification.block --help`);
`python3 -m fidrail.simulation.run --cell NAME --netlist PATH --kind schematic --corners tt,ss`
(the stress benches); `python3 -m fidrail.report --kinds ''` (the datasheets from the schematic and
the kit clamps, keeping the extracted rows of the committed sheets); `python3 -m fidrail.simulation.network` (the HBM network into a short).

## Using the cells in an ORFS ihp-sg13g2 design

The recipe is a design that runs: `fidrail/verification/block/` holds ORFS's own `gcd` padded as the
ihp-sg13g2 platform pads it, with `fidrail_clamp_rc_lv` where `sg13g2_IOPadVdd` stands and
`fidrail_clamp_rc_hv` where `sg13g2_IOPadIOVdd` stands (`make block` runs it to the final GDS,
`reports/block.md`). Its four files are all a padded design needs:

- `config.mk`: `DESIGN_NAME` the padded top (`gcd_padded`), `VERILOG_FILES` the core's RTL and the
  top, `FOOTPRINT_TCL` the design's copy of `pad.tcl`, `DIE_AREA 0 0 2000 2000` and `CORE_AREA 400
  400 1600 1600` (a pad's core side stands 320 um inside the die edge: the platform's IO offset,
  `IO_BONDPAD_SIZE` 70 + `IO_SEALRING_OFFSET` 70, plus the pad height, 180; the core starts 80 um
  inside that, room for the core's power ring and the pads' signal wires), and the instance names
  of each row in `IO_NORTH_PINS` / `IO_EAST_PINS` / `IO_SOUTH_PINS` / `IO_WEST_PINS`;
- `gcd_padded.v`: every core port through a kit signal pad, and the power pads as instances with no
  connection, kept through synthesis: `(* keep *) fidrail_clamp_rc_lv fidrail_clamp_vdd ();`;
- `pad.tcl`: the platform's `pad.tcl` with one line changed, its bond-pad line, which bonds our pad
  instances beside the kit's (the platform's own line bonds `sg13g2_IOPad*` only, and with it our
  cells stay without a bond pad and their net without a pin, with no error);
  `tests/test_block_design.py` holds the copy equal to the platform's but for that line:

      place_bondpad -bond $::env(IO_BONDPAD_NAME) {sg13g2_IOPad* fidrail_clamp_*} -offset "5.0 $IO_BONDPAD_Y"

  (the platform's bond pad and stock offset; our pad-side pin is at x 5..75 um, as the kit's). The
  patterns match instance names: name our pad instances `fidrail_clamp_*`;
- `constraint.sdc`: the clock on the `clk` pad's pad pin.

Read order: our LEF names the kit's `sg13g2_ioSite`, so the kit's IO LEF must be read first. The
platform appends its IO files to `ADDITIONAL_LEFS` after the design's own (ODB-0186, unknown site);
`config.mk` therefore sets `export LOAD_ADDITIONAL_FILES = 0` and lists the platform's files itself,
first, then ours (`FIDRAIL` the folder of this README; the GDS is built, `make cells`):

    export LOAD_ADDITIONAL_FILES = 0
    export ADDITIONAL_LEFS = $(PLATFORM_HOME)/$(PLATFORM)/lef/sg13g2_io.lef \
                             $(PLATFORM_HOME)/$(PLATFORM)/lef/bondpad_70x70.lef \
                             $(FIDRAIL)/library/fidrail_clamp_rc_lv/fidrail_clamp_rc_lv.lef
    export ADDITIONAL_GDS = $(PLATFORM_HOME)/$(PLATFORM)/gds/sg13g2_io.gds \
                            $(PLATFORM_HOME)/$(PLATFORM)/gds/bondpad_70x70.gds \
                            $(FIDRAIL)/build/cells/fidrail_clamp_rc_lv/fidrail_clamp_rc_lv.gds
    export ADDITIONAL_TYP_LIBS = $(PLATFORM_HOME)/$(PLATFORM)/lib/sg13g2_io_typ_1p2V_3p3V_25C.lib \
                                 $(FIDRAIL)/library/fidrail_clamp_rc_lv/fidrail_clamp_rc_lv.lib
    export ADDITIONAL_SLOW_LIBS = $(PLATFORM_HOME)/$(PLATFORM)/lib/sg13g2_io_slow_1p08V_3p0V_125C.lib \
                                  $(FIDRAIL)/library/fidrail_clamp_rc_lv/fidrail_clamp_rc_lv_ss_125C.lib
    export ADDITIONAL_FAST_LIBS = $(PLATFORM_HOME)/$(PLATFORM)/lib/sg13g2_io_fast_1p32V_3p6V_m40C.lib \
                                  $(FIDRAIL)/library/fidrail_clamp_rc_lv/fidrail_clamp_rc_lv_ff_m40C.lib

(the platform builds its Liberty lists from `ADDITIONAL_TYP_LIBS` / `_SLOW_` / `_FAST_`;
`ADDITIONAL_LIBS` is not among them on this platform). A `fidrail_clamp_*_lv` cell stands where
`sg13g2_IOPadVdd` would, a `fidrail_clamp_*_hv` cell where `sg13g2_IOPadIOVdd` would, power pins
only. Our cells' pins are where the kit's power pad of the class has them, the core-side TopMetal2
of the pad net among them (`fidrail/verification/kit_pins.py`): the platform's power grid (`pdn.tcl`,
`add_pdn_ring ... -connect_to_pads`) reads no pad's OBS and straps the core's ring to what it finds
as a pin, so a pad that drew TopMetal2 there without declaring it would get the grid's own strap
and TopVia2 array on top of its own (CI runs the block through its power grid and checks that the
grid lands on our cells' pins only, `tests/test_block_floorplan.py`).

Widths: the kit's pads are 80 um wide (`IO_WIDTH`); ours are 80 um (rc_lv, mrc_lv, central_lv),
100 um (rc_hv, central_hv), 110 um (tso_lv), 126 um (mrc_hv) and 150 um (tso_hv). A row holds the
die side less twice the IO offset and the corner (2 x (140 + 180) um): 1360 um on the 2 mm die, 17
kit pads. Each wider cell of ours takes that much more of its row: a row of them needs a larger die
or fewer pads per side (the block's west row, 14 kit pads and rc_hv, is 1220 um).

## Runs that repeat

A bench run whose ngspice output holds an error (a vector it cannot save or read, a failed analysis,
a `meas` of a crossing the deck did not preset to -1) is an ERROR whatever its results say
(`fidrail/simulation/judge.py`, `log_errors`); so is a run whose output lacks a result line the
judge reads (a crossing that did not happen prints the deck's preset -1; a line that is absent is
no such thing: `tests/test_undecided.py` removes each line of each bench). A Monte Carlo sample
whose fastest safe rise lies outside its bisection bracket is not decided and keeps its cell from
being eligible; a figure some samples lack says how many, and a Monte Carlo of one seed fails the
mismatch check (`tests/test_mc_undecided.py`); every element name of a bench netlist is a plain word
(`fidrail/simulation/netlist.py`: klayout-pex's `X$36` becomes `X_36`), because the decks save the
clamp fingers' currents by instance path in ngspice's control language, which expands `$36`.

Every ngspice run is single-threaded (the project's copy of the kit's `.spiceinit` adds
`set num_threads=1`, `fidrail/kit.py`), as many run at once as the process has cores, each in a
folder of its own. A saved result is reused only under the same deck, netlist, kit models, bench
code and the limits its verdict reads (`benches.deck_key`); Monte Carlo seeds are fixed. Tool runs
carry wall-clock hang guards only: one that fires is an error that fails the run, never another
verdict or netlist (klayout-pex RC that fails is an error, not the CC netlist). Python packages and
klayout-pex are pinned (`requirements.txt`, `fidrail/verification/install_kpex.sh`).

## What is not met yet: `unmet.yaml`

`unmet.yaml` is the one list of every figure not met and every part of the specification not built yet
(the extracted checks CI does not run, one row per cell and netlist kind, among them), each row with
the test or the command that shows it. It is the only source of expected failures, and each one
hides only its row: a row naming a test pins the failure it stands for (`fails`: the run, the term
of the verdict and the kind of failure, FAIL, ERROR or ABSENT, and for a measured figure its value
and the factor it may move by), and the test is an expected failure only when it fails exactly so
(`tests/conftest.py`, `unmet_pin`; `fidrail.unmet.pin_problems`). Another tester, term or corner
failing, a FAIL where the row pins an ERROR or the reverse, a pinned failure gone or its value moved
past the factor fails the test; so does the day it passes, until the row goes.
`python3 -m fidrail.unmet` (`make unmet`) prints it; `.ci/run` prints it last, also when the tests
fail. `make release` refuses (exit 2) while the list holds a row.

## Known limits of the kit seen by the tests
- KLayout 0.30.8 now and then crashes (signal 11, in its deep shape store's destructor) on leaving
  the kit's sg13g2_maximal deck on a large layout, after the deck has written its report: in 3 of
  the 4 test sessions of 2026-12-18 whose one DRC run held all 25 layouts (13 M polygons, 8
  threads). The sessions now run the kit's DRC once a cell and once for the pad ring (one thread
  each); no crash has been seen in a test session since. A `make padring` run of the same day
  (the ring alone, 4 threads, other runs sharing the cores) crashed once the same way and passed
  on its rerun. A run in which klayout crashed is never read: the
  kit's DRC runs anew once (`fidrail/verification/drc.py`, `CRASH_RERUNS`), the crashed run's log
  kept as `drc.crash1.log`; a crash in that run too is an error.
- Magic's SG13G2 tech has no ptap1: it joins every p-tap through the substrate, so the guard
  bands' p-tap lines on iovss and on vss short the two grounds in Magic's view, and Magic 8.3's
  extresist then segfaults (every cell, seen on fidrail_clamp_rc_lv). The Magic extraction
  therefore leaves the bands' p-tap Activ at the cell edges out of its copy of the cell (a note in
  the netlist's header says so; `fidrail/verification/pex.py`); the kit's LVS and klayout-pex see
  the whole cell.
- Magic 8.3.629 writes an rppd without GatPoly under its body and without EXTBlock; the device
  driver draws them (fidrail/devices/magic_gen.py) so the resistor exists and the kit LVS sees it.
- In the pad ring, the ORFS `bondpad_70x70` cell and the kit's pads break the kit's recommended
  pad rules (Pad.kR, Pad.fR); the test asserts that no marker comes from a Fidrail cell beyond what
  the kit's own pads show.  The recommended pad-to-Activ space Pad.d1R (11.2 um) gives 26 markers
  in the Fidrail ring and 4 in the kit-only ring (`make padring` at ec78dc7): the guard bands' Activ
  runs 6 um inside the pad-side edge, as in the kit's pads, and the Fidrail cells' band ends and
  tie columns near the bond pad give it more edges to measure from.  The kit's IO cells do not match their own CDL in the kit LVS, and the
  kit CDL names its resistors `$[res_rppd]`, which the kit LVS does not read: the ring's LVS test
  asserts the Fidrail cells match and the ring's nets are separate.

# Fidrail block: ORFS's own gcd for ihp-sg13g2 in a pad ring of the kit's IO cells, in two variants
# from this one config (FIDRAIL_BLOCK_VARIANT):
#   kit      the kit's four power pads (sg13g2_IOPadVdd, IOPadVss, IOPadIOVdd, IOPadIOVss);
#   fidrail  fidrail_clamp_rc_lv where sg13g2_IOPadVdd stands, fidrail_clamp_rc_hv where
#            sg13g2_IOPadIOVdd stands.
# Run (python3 -m fidrail.verification.block does): make -C $FLOW_HOME DESIGN_CONFIG=<this file>
#   WORK_HOME=<run dir> NUM_CORES=4 FIDRAIL_BLOCK_VARIANT=fidrail|kit <stage>
# Nothing is written into FLOW_HOME: WORK_HOME holds every result, log and report.

# this folder (simply expanded, while this file is the last one make has read)
FIDRAIL_BLOCK_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
FIDRAIL_REPO ?= $(abspath $(FIDRAIL_BLOCK_DIR)/../../..)
# our views: a test may point them at damaged copies
FIDRAIL_LIBRARY ?= $(FIDRAIL_REPO)/library
FIDRAIL_CELLS ?= $(FIDRAIL_REPO)/build/cells
FIDRAIL_BLOCK_VARIANT ?= fidrail

ifeq ($(filter $(FIDRAIL_BLOCK_VARIANT),fidrail kit),)
  $(error FIDRAIL_BLOCK_VARIANT '$(FIDRAIL_BLOCK_VARIANT)': give fidrail or kit)
endif

export DESIGN_NAME = gcd_padded
export DESIGN_NICKNAME = gcd_padded_$(FIDRAIL_BLOCK_VARIANT)
export PLATFORM = ihp-sg13g2

# the gcd's RTL as ORFS ships it, and the pad-ring top of this folder
export VERILOG_FILES = $(DESIGN_HOME)/src/gcd/gcd.v $(FIDRAIL_BLOCK_DIR)/gcd_padded.v
export SDC_FILE = $(FIDRAIL_BLOCK_DIR)/constraint.sdc
ifeq ($(FIDRAIL_BLOCK_VARIANT),fidrail)
  export VERILOG_DEFINES = -D FIDRAIL
endif

# The platform's pad ring (its pad.tcl), with our bond-pad pattern (pad.tcl of this folder).
export FOOTPRINT_TCL = $(FIDRAIL_BLOCK_DIR)/pad.tcl

# The platform appends its IO files to ADDITIONAL_LEFS after the design's own (config.mk of the
# platform, LOAD_ADDITIONAL_FILES), so our LEF would be read before the kit's IO LEF defines
# sg13g2_ioSite, which it names (ODB-0186, unknown site): the platform's list is switched off and
# given here, first, by the same platform paths.
export LOAD_ADDITIONAL_FILES = 0
export ADDITIONAL_LEFS = $(PLATFORM_HOME)/$(PLATFORM)/lef/sg13g2_io.lef \
                         $(PLATFORM_HOME)/$(PLATFORM)/lef/bondpad_70x70.lef
export ADDITIONAL_TYP_LIBS = $(PLATFORM_HOME)/$(PLATFORM)/lib/sg13g2_io_typ_1p2V_3p3V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(PLATFORM_HOME)/$(PLATFORM)/lib/sg13g2_io_slow_1p08V_3p0V_125C.lib
export ADDITIONAL_FAST_LIBS = $(PLATFORM_HOME)/$(PLATFORM)/lib/sg13g2_io_fast_1p32V_3p6V_m40C.lib
export ADDITIONAL_GDS = $(PLATFORM_HOME)/$(PLATFORM)/gds/sg13g2_io.gds \
                        $(PLATFORM_HOME)/$(PLATFORM)/gds/bondpad_70x70.gds

# our cells of the fidrail variant (README.md, "Using the cells in an ORFS ihp-sg13g2 design")
ifeq ($(FIDRAIL_BLOCK_VARIANT),fidrail)
  FIDRAIL_BLOCK_CELLS = fidrail_clamp_rc_lv fidrail_clamp_rc_hv
  export ADDITIONAL_LEFS += $(foreach c,$(FIDRAIL_BLOCK_CELLS),$(FIDRAIL_LIBRARY)/$(c)/$(c).lef)
  export ADDITIONAL_GDS += $(foreach c,$(FIDRAIL_BLOCK_CELLS),$(FIDRAIL_CELLS)/$(c)/$(c).gds)
  export ADDITIONAL_TYP_LIBS += $(foreach c,$(FIDRAIL_BLOCK_CELLS),$(FIDRAIL_LIBRARY)/$(c)/$(c).lib)
  export ADDITIONAL_SLOW_LIBS += $(foreach c,$(FIDRAIL_BLOCK_CELLS),$(FIDRAIL_LIBRARY)/$(c)/$(c)_ss_125C.lib)
  export ADDITIONAL_FAST_LIBS += $(foreach c,$(FIDRAIL_BLOCK_CELLS),$(FIDRAIL_LIBRARY)/$(c)/$(c)_ff_m40C.lib)
  FIDRAIL_BLOCK_VDD = fidrail_clamp_vdd
  FIDRAIL_BLOCK_IOVDD = fidrail_clamp_iovdd
else
  FIDRAIL_BLOCK_VDD = sg13g2_IOPad_vdd
  FIDRAIL_BLOCK_IOVDD = sg13g2_IOPad_iovdd
endif

# 2 x 2 mm die.  The pad cells' core side stands at the IO offset (bond pad 70 + seal-ring gap 70)
# plus the pad height (180) = 320 um from each die edge; the core starts 80 um inside that, room
# for the core power ring (pdn.tcl: 16.5 um outside the core) and the pad signals' wires.
export DIE_AREA = 0 0 2000 2000
export CORE_AREA = 400 400 1600 1600

# The pads by row (pad.tcl's place_pads spreads each row's list evenly: north and south left to
# right, east and west bottom to top).  Each power pad stands in the middle of its row.  The VDD pad
# (the lv clamp in the fidrail variant) stands on the east row and the IOVDD pad (the hv clamp) on
# the west row: the platform's power grid (pdn.tcl: TopMetal1 stripes vertical, TopMetal2 stripes
# horizontal, add_pdn_ring ... -connect_to_pads) reaches an east or west pad's core side with
# TopMetal2 straps and TopVia2 arrays, the layers of the lv cells' core-side vdd strips, so the
# block meets what the cells' pins must declare (on the north row the grid left the clamp alone).
FIDRAIL_BLOCK_PAD = $(foreach s,$(1),sg13g2_IOPad_$(s))
export IO_WEST_PINS = $(call FIDRAIL_BLOCK_PAD,$(foreach i,0 1 2 3 4 5 6,req_msg_$(i))) \
                      $(FIDRAIL_BLOCK_IOVDD) \
                      $(call FIDRAIL_BLOCK_PAD,$(foreach i,7 8 9 10 11 12 13,req_msg_$(i)))
export IO_NORTH_PINS = $(call FIDRAIL_BLOCK_PAD,$(foreach i,14 15 16 17 18 19 20,req_msg_$(i)) \
                         vss $(foreach i,21 22 23 24 25 26 27,req_msg_$(i)))
export IO_EAST_PINS = $(call FIDRAIL_BLOCK_PAD,$(foreach i,0 1 2 3 4 5 6,resp_msg_$(i))) \
                      $(FIDRAIL_BLOCK_VDD) \
                      $(call FIDRAIL_BLOCK_PAD,$(foreach i,7 8 9 10 11 12,resp_msg_$(i)))
export IO_SOUTH_PINS = $(call FIDRAIL_BLOCK_PAD,resp_msg_13 resp_msg_14 resp_msg_15 resp_val resp_rdy \
                         req_val iovss req_rdy clk reset req_msg_28 req_msg_29 req_msg_30 req_msg_31)

# ORFS's gcd for ihp-sg13g2 (designs/ihp-sg13g2/gcd/config.mk), but for its CORE_UTILIZATION
export USE_FILL = 1
export PLACE_DENSITY ?= 0.88
export TNS_END_PERCENT = 100
export SWAP_ARITH_OPERATORS = 1
export OPENROAD_HIERARCHICAL = 1

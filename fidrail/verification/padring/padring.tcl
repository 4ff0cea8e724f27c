# Fidrail test chip: the IO ring of the IHP SG13G2 kit with the Fidrail clamps as the power pads.
# Method of the ORFS ihp-sg13g2 platform (platforms/ihp-sg13g2/pad.tcl): IO sites at an offset of
# bond pad + seal-ring gap from the die edge, pads on the rows, corners, IO fill, abutment nets,
# bond pads outside the pad cells at the platform's stock offset.  The ring geometry comes from
# config.tcl, written by fidrail.verification.padring (it holds the file paths, die, pad
# placements, fill masters).
# Usage: openroad -no_init -exit padring.tcl  (run in the folder holding config.tcl)

source config.tcl

foreach lef $LEFS { read_lef $lef }
foreach lib $LIBS { read_liberty $lib }
read_verilog $VERILOG
link_design $TOP

# An empty core: the die minus the ring; CoreSite only so the floorplan has rows.
initialize_floorplan -die_area $DIE_AREA -core_area $CORE_AREA -site CoreSite

make_io_sites -horizontal_site sg13g2_ioSite -vertical_site sg13g2_ioSite \
  -corner_site sg13g2_cornerSite -offset $IO_OFFSET

foreach pad $PADS {
  lassign $pad inst row location
  place_pad -row $row -location $location $inst
}

place_corners sg13g2_Corner

foreach row {IO_NORTH IO_EAST IO_SOUTH IO_WEST} {
  place_io_fill -row $row {*}$IO_FILL
}

connect_by_abutment

# Every bond pad, the kit's and ours, by the one line of the ORFS ihp-sg13g2 platform (its pad.tcl:
# the stock offset, 5 um along the pad and one bond pad across it) with our instance pattern added:
# the line README.md gives for a design using the Fidrail cells, run here as written.  The patterns
# match instance names (the platform's convention: sg13g2_IOPad*; ours fidrail_clamp_*).
place_bondpad -bond bondpad_70x70 {sg13g2_IOPad* fidrail_clamp_*} -offset {5.0 -70.0}

remove_io_rows

write_def $DEF
puts "PADRING-DONE [llength [[ord::get_db_block] getInsts]] instances"

# Fault cases of tests/test_benches.py. Each fault is a copy of the cell's CURRENT schematic
# (fidrail/cells/schematics/<cell>.cdl) with the edits of its topology (the generator module that
# draws it: fidrail.cells.registry, CellSpec.topology), written to pytest's tmp folder at test time,
# so the faults follow the sizes as they change. Every edit must match exactly `count` lines; if the
# schematic's card names change, the test says so instead of silently testing an unfaulted netlist.
detector_short:
  description: detection resistor shorted (1 mOhm plain resistor in its place)
  must_fail: pulse          # the detector never fires the clamp: the rail runs far above v_max
  edits:
    clamp_rc:               # RT, rail -> rc: rc held at the rail, the inverter holds the gate low
      - {match: '^RT\s+(\S+)\s+(\S+)\s.*$', replace: 'RT \1 \2 1m', count: 1}
    clamp_central:          # R_F, rc -> ground: rc held at ground
      - {match: '^RF\s+(\S+)\s+(\S+)\s.*$', replace: 'RF \1 \2 1m', count: 1}
no_inverter:
  description: one inverter stage removed, the clamp gate tied to that stage's input
  must_fail: leakage        # the gate sits at the rail at DC, so the clamp is on
  edits:
    clamp_rc:               # the only inverter: gate tied to rc (at the rail at DC)
      - {match: '^MPI\s.*$', replace: null, count: 1}
      - {match: '^MNI\s.*$', replace: null, count: 1}
      - {match: '^(\.ENDS.*)$', replace: "RTIE gate rc 1m\n\\1", count: 1}
    clamp_central:          # the second inverter T4: gate tied to n1 (at the rail at DC)
      - {match: '^MP4\s.*$', replace: null, count: 1}
      - {match: '^MN4\s.*$', replace: null, count: 1}
      - {match: '^(\.ENDS.*)$', replace: "RTIE gate n1 1m\n\\1", count: 1}

# Fault cases of tests/test_benches.py. Each fault is a copy of the cell's CURRENT schematic
# (fidrail/cells/schematics/<cell>.cdl) with the edits below, written to build/tests/faults/ at
# test time, so the faults follow the provisional sizes as they change. Every edit must match
# exactly `count` lines; if the schematic's card names change, the test says so instead of
# silently testing an unfaulted netlist.
rt_short:
  description: trigger resistor RT shorted (1 mOhm plain resistor in its place)
  must_fail: pulse          # the clamp never fires: the rail runs far above v_max
  edits:
    - {match: '^RT\s+(\S+)\s+(\S+)\s.*$', replace: 'RT \1 \2 1m', count: 1}
no_inverter:
  description: the inverter stage driving the clamp gate removed, clamp gate tied straight to its input
  must_fail: leakage        # the stage's input (rc, or the last node of a chain) sits at the rail at DC
  names: {stage_in: '^MPI\s+\S+\s+(\S+)\s'}     # the gate net of MPI: the stage's input
  edits:
    - {match: '^MPI\s.*$', replace: null, count: 1}
    - {match: '^MNI\s.*$', replace: null, count: 1}
    - {match: '^(\.ENDS.*)$', replace: "RTIE gate {stage_in} 1m\n\\1", count: 1}

# Fault cases of tests/test_benches.py. Each fault is a copy of the cell's CURRENT schematic
# (fidrail/cells/schematics/<cell>.cdl) with the edits below, written to build/tests/faults/ at
# test time, so the faults follow the provisional sizes as they change. Every edit must match
# exactly `count` lines; if the schematic's card names change, the test says so instead of
# silently testing an unfaulted netlist.
# Every cell names its trigger resistor RT and its clamp-gate inverter MPI/MNI (gate input first
# after the drain), so one list covers every schematic.
rt_short:
  description: trigger resistor RT shorted (1 mOhm plain resistor in its place)
  must_fail: pulse          # the clamp never fires: the rail runs far above v_max
  edits:
    - {match: '^RT\s+(\S+)\s+(\S+)\s.*$', replace: 'RT \1 \2 1m', count: 1}
no_inverter:
  description: clamp-gate inverter MPI/MNI removed (one inverter stage less), clamp gate tied straight to its input
  must_fail: leakage        # the input (rc, or the latch node x of the timed clamp) sits at the rail at DC: clamp on
  edits:
    - {match: '^MPI\s+\S+\s+(\S+)\s.*$', replace: 'RTIE gate \1 1m', count: 1}
    - {match: '^MNI\s.*$', replace: null, count: 1}

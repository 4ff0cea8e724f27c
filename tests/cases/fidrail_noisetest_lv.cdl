* fidrail_noisetest_lv -- noise-limit bisection case with a known answer: a capacitive divider from the
* lv rail to the "clamp gate", 8 pF over 2 pF, with 1 GOhm to ground for the DC point (time constant
* 10 ms, far longer than the bench's 2 us hold). A rail step of dV from the settled 1.2 V lifts the gate
* by 0.8 dV, so the gate reaches v_th (0.5 V) for every step to 1.2 + 0.5 / 0.8 = 1.825 V or higher,
* and for no lower one.
.SUBCKT fidrail_noisetest_lv iovdd iovss vdd vss
C1 vdd gate 8p
C2 gate vss 2p
Rg gate vss 1G
Rr rc vss 1k
.ENDS

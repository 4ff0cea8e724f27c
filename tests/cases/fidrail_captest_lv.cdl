* fidrail_captest_lv -- bisection test case with a known answer: a 10 pF capacitor across the lv rail.
* A ramp 0 -> vdd_nom (1.2 V) in t_r draws exactly C * 1.2 / t_r, so the cell "fires" (current above the
* ramp i_max, 10 uA) for every t_r below C * 1.2 V / 10 uA = 1.2 us, and for no slower one.
* The gate and rc nodes sit on the ground rail through 1 kOhm (never near v_th).
.SUBCKT fidrail_captest_lv iovdd iovss vdd vss
C1 vdd vss 10p
Rg gate vss 1k
Rr rc vss 1k
.ENDS

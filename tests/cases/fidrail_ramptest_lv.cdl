* fidrail_ramptest_lv -- fastest-safe-rise bisection case with a known answer: a small clamp NMOS (10 um)
* from the lv rail to ground, its gate driven by an RC differentiator from the rail (100 pF from vdd to
* the gate, 10 kOhm from the gate to ground; RC = 1 us). On a ramp 0 -> 1.2 V in t_r the gate peaks at
* the ramp's end at V_g = RC * 1.2 V / t_r * (1 - exp(-t_r / RC)), where the rail is at 1.2 V; the clamp
* fires (clamp current > 1 mA) for every t_r whose V_g exceeds the gate voltage at which the NMOS carries
* 1 mA at vds = 1.2 V, and for no slower one. The 100 pF is 5000 x the NMOS gate capacitance (~20 fF),
* so the device hardly loads the differentiator. tests/test_study.py computes the answer.
.SUBCKT fidrail_ramptest_lv iovdd iovss vdd vss
C1 vdd gate 100p
R1 gate vss 10k
MNC vdd gate vss vss sg13_lv_nmos w=10u l=0.13u
.ENDS

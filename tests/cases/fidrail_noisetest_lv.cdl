* fidrail_noisetest_lv -- noise-limit bisection case with a known answer: a capacitive divider from the
* lv rail to the gate of a small clamp NMOS (1 um, from the rail to ground), 7 pF over 3 pF, with 1 MOhm
* to ground for the DC point (time constant 10 us: the gate droops by 5e-5 of its rise over the 1 ns
* noise edge). A rail step of dV from the settled 1.2 V lifts the gate by 0.7 dV, so the gate reaches
* v_th (0.5 V) for every step to 1.2 + 0.5 / 0.7 = 1.9143 V or higher, and for no lower one. The NMOS
* gate (~5 fF) loads the 10 pF divider by 0.05 %, and at a gate of 0.5 V the NMOS carries ~10 uA, far
* from the 1 mA clamp-current criterion: the gate criterion decides.
.SUBCKT fidrail_noisetest_lv iovdd iovss vdd vss
C1 vdd gate 7p
C2 gate vss 3p
Rg gate vss 1Meg
MNC vdd gate vss vss sg13_lv_nmos w=1u l=0.13u
.ENDS

* A small extracted clamp for the gate probe (extracted.find_probes): three NMOS fingers on the gate net g
* (nodes g.t1..g.t3), the inverter X4/X5 driving g.t0 from a_5_5, and the gate's R network
X1 vdd.t1 g.t1 vss.t1 vss.t2 sg13_lv_nmos w=1u l=0.13u
X2 vss.t3 g.t2 vdd.t2 vss.t2 sg13_lv_nmos w=1u l=0.13u
X3 vdd.t3 g.t3 vss.t4 vss.t2 sg13_lv_nmos w=1u l=0.13u
X4 g.t0 a_5_5.t1 vdd.t4 vdd.t5 sg13_lv_pmos w=5u l=0.13u
X5 g.t0 a_5_5.t2 vss.t5 vss.t2 sg13_lv_nmos w=5u l=0.13u
R1 g.t0 g.t1 10
R2 g.t1 g.t2 20
R3 g.t0 g.t3 25
R4 a_5_5.t1 a_5_5.t2 1
C1 g.t2 vss 1f

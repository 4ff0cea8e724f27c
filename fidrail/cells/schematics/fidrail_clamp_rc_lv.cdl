* fidrail_clamp_rc_lv -- static RC-triggered power-rail clamp, 1.2 V class (sg13_lv devices).
* Schematic written apart from the layout, from the circuit (Riviere, thesis, ch. II.1.2) and its sizing note (library/fidrail_clamp_rc_lv/
* sizing.md): trigger resistor RT (rppd) from the rail to the RC node, MOS trigger capacitor
* MCT from the RC node to ground, one inverter (MPI/MNI), the wide NMOS clamp MNC.
* Ports: the four pad-ring rails; iovdd/iovss only run through this cell.
* sub! is the substrate, nw the inverter PMOS's n-well.  Tap devices (ptap1/ntap1) are the
* guard rings: A and P are the ring areas and perimeters (all ptap rings in parallel).
.SUBCKT fidrail_clamp_rc_lv iovdd iovss vdd vss
* trigger resistor, 16 bars of 1 um x 48 um in series: 200.8 kOhm
RT vdd rc sub! rppd w=1u l=768u
* trigger capacitor, 4 fingers of 20 um x 5.0 um thin-oxide gate: 5.07 pF at 1.2 V
MCT vss rc vss sub! sg13_lv_nmos w=80u l=5u ng=4
* inverter driving the clamp gate
MPI gate rc vdd nw sg13_lv_pmos w=92u l=0.13u ng=8
MNI gate rc vss sub! sg13_lv_nmos w=23u l=0.13u ng=2
* clamp: 6 rows of 60 fingers of 5.0 um
MNC vdd gate vss sub! sg13_lv_nmos w=1800u l=0.13u ng=360
* guard rings
RN vdd nw ntap1 A=40.48p P=101.2u
RP vss sub! ptap1 A=422.048p P=1055.12u
* the pad ring's guard bands at both cell edges (frame template, fidrail.layout.bands): their
* p-tap lines on iovss and vss, as the kit's pads carry them (the n-tap lines tie the n-wells
* under them to iovdd and vdd and make no device)
RBS iovss sub! ptap1 A=97.721p P=303.28u
RBV vss sub! ptap1 A=0.39p P=3.8u
.ENDS

* fidrail_clamp_rc_hv -- static RC-triggered power-rail clamp, 3.3 V class (sg13_hv devices).
* Schematic written apart from the layout, from the circuit (Riviere, thesis, ch. II.1.2) and its sizing note (library/fidrail_clamp_rc_hv/
* sizing.md): trigger resistor RT (rppd) from the rail to the RC node, thick-oxide MOS trigger
* capacitor MCT from the RC node to ground, one inverter (MPI/MNI), the wide NMOS clamp MNC.
* Ports: the four pad-ring rails; vdd/vss only run through this cell.
* sub! is the substrate, nw the inverter PMOS's n-well.  Tap devices (ptap1/ntap1) are the
* guard rings: A and P are the ring areas and perimeters (all ptap rings in parallel).
.SUBCKT fidrail_clamp_rc_hv iovdd iovss vdd vss
* trigger resistor, 8 bars of 1 um x 48 um in series: 100.4 kOhm
RT iovdd rc sub! rppd w=1u l=384u
* trigger capacitor, 3 fingers of 40 um x 18.8 um thick-oxide gate: 10.0 pF at 3.3 V
MCT iovss rc iovss sub! sg13_hv_nmos w=120u l=18.8u ng=3
* inverter driving the clamp gate
MPI gate rc iovdd nw sg13_hv_pmos w=92u l=0.45u ng=8
MNI gate rc iovss sub! sg13_hv_nmos w=23u l=0.45u ng=2
* clamp: 60 fingers of 30.1 um
MNC iovdd gate iovss sub! sg13_hv_nmos w=1806u l=0.45u ng=60
* guard rings
RN iovdd nw ntap1 A=46.368p P=115.92u
RP iovss sub! ptap1 A=516.512p P=1291.28u
* the pad ring's guard bands at both cell edges (frame template, fidrail.layout.bands): their
* p-tap lines on iovss and vss, as the kit's pads carry them (the n-tap lines tie the n-wells
* under them to iovdd and vdd and make no device)
RBS iovss sub! ptap1 A=97.721p P=303.28u
RBV vss sub! ptap1 A=0.39p P=3.8u
.ENDS

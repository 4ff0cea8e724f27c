* fidrail_clamp_mrc_hv -- multi-RC-triggered power-rail clamp, 3.3 V class (sg13_hv devices).
* Schematic written apart from the layout, from the circuit (Riviere, thesis, ch. II.1.2, Fig. II.9) and its sizing note (library/
* fidrail_clamp_mrc_hv/sizing.md): a fast detection RC (RT, MCT) on node rc, three inverters
* rc -> hold -> drv -> gate, the slow holding RC on hold (MCH to ground, RH in series with MN1),
* MCD on drv, the wide NMOS clamp MNC.
* Ports: the four pad-ring rails; vdd/vss only run through this cell.
* sub! is the substrate, nw1 / nw2 / nwi the n-wells of MP1 / MP2 / MPI.  Tap devices (ptap1/ntap1)
* are the guard rings: A and P are the ring areas and perimeters (all ptap rings in parallel).
.SUBCKT fidrail_clamp_mrc_hv iovdd iovss vdd vss
* detection resistor, 2 bars of 0.5 um x 24 um in series: 25.2 kOhm
RT iovdd rc sub! rppd w=0.5u l=48u
* detection capacitor, 1 finger of 15 um x 14.9 um thick-oxide gate: 0.99 pF (tau 25 ns)
MCT iovss rc iovss sub! sg13_hv_nmos w=15u l=14.9u ng=1
* stage 1: rc -> hold; MN1 discharges hold through the holding resistor RH
MP1 hold rc iovdd nw1 sg13_hv_pmos w=92u l=0.45u ng=8
MN1 hn rc iovss sub! sg13_hv_nmos w=4u l=0.45u ng=1
* holding resistor, 8 bars of 0.5 um x 24 um in series: 101.0 kOhm
RH hold hn sub! rppd w=0.5u l=192u
* holding capacitor, 4 fingers of 16 um x 21 um thick-oxide gate: 5.96 pF (tau 0.60 us)
MCH iovss hold iovss sub! sg13_hv_nmos w=64u l=21u ng=4
* stage 2: hold -> drv, and drv's capacitor (1 finger of 15 um x 13.8 um: 0.92 pF)
MP2 drv hold iovdd nw2 sg13_hv_pmos w=16u l=0.45u ng=2
MN2 drv hold iovss sub! sg13_hv_nmos w=32u l=0.45u ng=4
MCD iovss drv iovss sub! sg13_hv_nmos w=15u l=13.8u ng=1
* stage 3 drives the clamp gate
MPI gate drv iovdd nwi sg13_hv_pmos w=92u l=0.45u ng=8
MNI gate drv iovss sub! sg13_hv_nmos w=23u l=0.45u ng=2
* clamp: 60 fingers of 30.1 um
MNC iovdd gate iovss sub! sg13_hv_nmos w=1806u l=0.45u ng=60
* guard rings
RN1 iovdd nw1 ntap1 A=46.368p P=115.92u
RN2 iovdd nw2 ntap1 A=29.536p P=73.84u
RNI iovdd nwi ntap1 A=46.368p P=115.92u
RP iovss sub! ptap1 A=698.288p P=1745.72u
* the pad ring's guard bands at both cell edges (frame template, fidrail.layout.bands): their
* p-tap lines on iovss and vss, as the kit's pads carry them (the n-tap lines tie the n-wells
* under them to iovdd and vdd and make no device)
RBS iovss sub! ptap1 A=97.721p P=303.28u
RBV vss sub! ptap1 A=0.39p P=3.8u
.ENDS

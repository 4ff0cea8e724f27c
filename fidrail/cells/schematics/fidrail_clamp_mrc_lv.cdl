* fidrail_clamp_mrc_lv -- multi-RC-triggered power-rail clamp, 1.2 V class (sg13_lv devices).
* Schematic written apart from the layout, from the circuit (Riviere, thesis, ch. II.1.2, Fig. II.9) and its sizing note (library/
* fidrail_clamp_mrc_lv/sizing.md): a fast detection RC (RT, MCT) on node rc, three inverters
* rc -> hold -> drv -> gate, the slow holding RC on hold (MCH to ground, RH in series with MN1),
* MCD on drv, the wide NMOS clamp MNC.
* Ports: the four pad-ring rails; iovdd/iovss only run through this cell.
* sub! is the substrate, nw1 / nw2 / nwi the n-wells of MP1 / MP2 / MPI.  Tap devices (ptap1/ntap1)
* are the guard rings: A and P are the ring areas and perimeters (all ptap rings in parallel).
.SUBCKT fidrail_clamp_mrc_lv iovdd iovss vdd vss
* detection resistor, 2 bars of 0.5 um x 24 um in series: 25.2 kOhm
RT vdd rc sub! rppd w=0.5u l=48u
* detection capacitor, 1 finger of 10 um x 7.9 um thin-oxide gate: 1.00 pF (tau 25 ns)
MCT vss rc vss sub! sg13_lv_nmos w=10u l=7.9u ng=1
* stage 1: rc -> hold; MN1 discharges hold through the holding resistor RH
MP1 hold rc vdd nw1 sg13_lv_pmos w=92u l=0.13u ng=8
MN1 hn rc vss sub! sg13_lv_nmos w=4u l=0.13u ng=1
* holding resistor, 8 bars of 0.5 um x 24 um in series: 101.0 kOhm
RH hold hn sub! rppd w=0.5u l=192u
* holding capacitor, 1 finger of 40 um x 11.8 um thin-oxide gate: 5.98 pF (tau 0.60 us); hold
* sits at 0 V in standby, so it does not tunnel
MCH vss hold vss sub! sg13_lv_nmos w=40u l=11.8u ng=1
* stage 2: hold -> drv, and drv's capacitor (1 finger of 10 um x 6.0 um: 0.76 pF)
MP2 drv hold vdd nw2 sg13_lv_pmos w=16u l=0.13u ng=2
MN2 drv hold vss sub! sg13_lv_nmos w=32u l=0.13u ng=4
MCD vss drv vss sub! sg13_lv_nmos w=10u l=6u ng=1
* stage 3 drives the clamp gate
MPI gate drv vdd nwi sg13_lv_pmos w=92u l=0.13u ng=8
MNI gate drv vss sub! sg13_lv_nmos w=23u l=0.13u ng=2
* clamp: 6 rows of 60 fingers of 5.0 um
MNC vdd gate vss sub! sg13_lv_nmos w=1800u l=0.13u ng=360
* guard rings
RN1 vdd nw1 ntap1 A=40.48p P=101.2u
RN2 vdd nw2 ntap1 A=26.72p P=66.8u
RNI vdd nwi ntap1 A=40.48p P=101.2u
RP vss sub! ptap1 A=541.04p P=1352.6u
* the pad ring's guard bands at both cell edges (frame template, fidrail.layout.bands): their
* p-tap lines on iovss and vss, as the kit's pads carry them (the n-tap lines tie the n-wells
* under them to iovdd and vdd and make no device)
RBS iovss sub! ptap1 A=97.721p P=303.28u
RBV vss sub! ptap1 A=0.39p P=3.8u
.ENDS

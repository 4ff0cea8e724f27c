* fidrail_clamp_central_hv -- improved central power-rail clamp, 3.3 V class (sg13_hv devices).
* Schematic written apart from the layout, from the circuit (Riviere, thesis, ch. II.2, Fig. II.19) and its sizing note
* (library/fidrail_clamp_central_hv/sizing.md, fidrail/sizing/central_clamp.py):
*   detector: high-pass C_F (MCF, rail -> rc) and R_F (RT, rc -> ground);
*   noise immunity (Fig. II.15): inverter T2 (MP2/MN2, rc -> vs) drives Tn1 (MN1) shorting R_F;
*     MP2 is long and vs carries MCV: vs rises a few us after rc has fallen (release timer);
*   T5 (MP5/MN5, vs -> vsb) drives TpR (MPR), the pull-up of n1 that also releases the keeper;
*   amplifier: inverters T3 (MP3/MN3, rc -> n1) and T4 (MPI/MNI, n1 -> gate), keeper Tk (MNK,
*     n1 -> ground, gate on the clamp gate); the wide NMOS clamp MNC.
* Ports: the four pad-ring rails; vdd/vss only run through this cell.
* sub! is the substrate; nw* the n-wells of the PMOS, one per tap ring.  Tap devices (ptap1/ntap1)
* are the guard rings: A and P are the ring areas and perimeters (all ptap rings in parallel).
.SUBCKT fidrail_clamp_central_hv iovdd iovss vdd vss
* detection resistor R_F: 8 bars of 1 um x 24 um in series, 50.5 kOhm
RT rc iovss sub! rppd w=1u l=192u
* detection capacitor C_F: PMOS gate, 2 fingers of 20 um x 14.6 um
MCF iovdd rc iovdd nwcf sg13_hv_pmos w=40u l=14.6u ng=2
* noise immunity: T2 and Tn1, release timer capacitor
MP2 vs rc iovdd nw2 sg13_hv_pmos w=1u l=40u ng=1
MN2 vs rc iovss sub! sg13_hv_nmos w=4u l=0.45u ng=1
MCV iovss vs iovss sub! sg13_hv_nmos w=32u l=10u ng=2
MN1 rc vs iovss sub! sg13_hv_nmos w=10u l=0.45u ng=2
MP5 vsb vs iovdd nw5 sg13_hv_pmos w=1u l=4u ng=1
MN5 vsb vs iovss sub! sg13_hv_nmos w=1u l=4u ng=1
* amplifier, keeper, pull-up TpR
MP3 n1 rc iovdd nw3 sg13_hv_pmos w=1u l=0.45u ng=1
MN3 n1 rc iovss sub! sg13_hv_nmos w=16u l=0.45u ng=2
MPR n1 vsb iovdd nwr sg13_hv_pmos w=16u l=0.45u ng=2
MNK n1 gate iovss sub! sg13_hv_nmos w=4u l=0.45u ng=1
MPI gate n1 iovdd nw4 sg13_hv_pmos w=92u l=0.45u ng=8
MNI gate n1 iovss sub! sg13_hv_nmos w=23u l=0.45u ng=2
* clamp: 60 fingers of 30.1 um
MNC iovdd gate iovss sub! sg13_hv_nmos w=1806u l=0.45u ng=60
* guard rings
RNCF iovdd nwcf ntap1 A=94.016p P=235.04u
RN2 iovdd nw2 ntap1 A=79.744p P=199.36u
RN5 iovdd nw5 ntap1 A=22.144p P=55.36u
RN3 iovdd nw3 ntap1 A=16.464p P=41.16u
RNR iovdd nwr ntap1 A=29.536p P=73.84u
RN4 iovdd nw4 ntap1 A=46.368p P=115.92u
RP iovss sub! ptap1 A=489.664p P=1224.16u
* the pad ring's guard bands at both cell edges (frame template, fidrail.layout.bands): their
* p-tap lines on iovss and vss, as the kit's pads carry them (the n-tap lines tie the n-wells
* under them to iovdd and vdd and make no device)
RBS iovss sub! ptap1 A=97.721p P=303.28u
RBV vss sub! ptap1 A=0.39p P=3.8u
.ENDS

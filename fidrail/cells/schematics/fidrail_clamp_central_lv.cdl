* fidrail_clamp_central_lv -- improved central power-rail clamp, 1.2 V class (sg13_lv devices).
* Schematic written apart from the layout, from the circuit (Riviere, thesis, ch. II.2, Fig. II.19) and its sizing note
* (library/fidrail_clamp_central_lv/sizing.md, fidrail/sizing/central_clamp.py):
*   detector: high-pass C_F (MCF, rail -> rc) and R_F (RT, rc -> ground);
*   noise immunity (Fig. II.15): inverter T2 (MP2/MN2, rc -> vs) drives Tn1 (MN1) shorting R_F;
*     MP2 is long and vs carries MCV: vs rises a few us after rc has fallen (release timer);
*   T5 (MP5/MN5, vs -> vsb) drives TpR (MPR), the pull-up of n1 that also releases the keeper;
*   amplifier: inverters T3 (MP3/MN3, rc -> n1) and T4 (MPI/MNI, n1 -> gate), keeper Tk (MNK,
*     n1 -> ground, gate on the clamp gate); the wide NMOS clamp MNC.
* Ports: the four pad-ring rails; iovdd/iovss only run through this cell.
* sub! is the substrate; nw* the n-wells of the PMOS, one per tap ring.  Tap devices (ptap1/ntap1)
* are the guard rings: A and P are the ring areas and perimeters (all ptap rings in parallel).
.SUBCKT fidrail_clamp_central_lv iovdd iovss vdd vss
* detection resistor R_F: 8 bars of 1 um x 24 um in series, 50.5 kOhm
RT rc vss sub! rppd w=1u l=192u
* detection capacitor C_F: PMOS gate, 2 fingers of 20 um x 14.6 um
MCF vdd rc vdd nwcf sg13_lv_pmos w=40u l=14.6u ng=2
* noise immunity: T2 and Tn1, release timer capacitor
MP2 vs rc vdd nw2 sg13_lv_pmos w=1u l=40u ng=1
MN2 vs rc vss sub! sg13_lv_nmos w=4u l=0.13u ng=1
MCV vss vs vss sub! sg13_lv_nmos w=32u l=10u ng=2
MN1 rc vs vss sub! sg13_lv_nmos w=10u l=0.13u ng=2
MP5 vsb vs vdd nw5 sg13_lv_pmos w=1u l=4u ng=1
MN5 vsb vs vss sub! sg13_lv_nmos w=1u l=4u ng=1
* amplifier, keeper, pull-up TpR
MP3 n1 rc vdd nw3 sg13_lv_pmos w=1u l=0.13u ng=1
MN3 n1 rc vss sub! sg13_lv_nmos w=16u l=0.13u ng=2
MPR n1 vsb vdd nwr sg13_lv_pmos w=16u l=0.13u ng=2
MNK n1 gate vss sub! sg13_lv_nmos w=4u l=0.13u ng=1
MPI gate n1 vdd nw4 sg13_lv_pmos w=92u l=0.13u ng=8
MNI gate n1 vss sub! sg13_lv_nmos w=23u l=0.13u ng=2
* clamp: 6 rows of 60 fingers of 5.0 um
MNC vdd gate vss sub! sg13_lv_nmos w=1800u l=0.13u ng=360
* guard rings
RNCF vdd nwcf ntap1 A=92.224p P=230.56u
RN2 vdd nw2 ntap1 A=77.952p P=194.88u
RN5 vdd nw5 ntap1 A=20.352p P=50.88u
RN3 vdd nw3 ntap1 A=14.16p P=35.4u
RNR vdd nwr ntap1 A=26.72p P=66.8u
RN4 vdd nw4 ntap1 A=40.48p P=101.2u
RP vss sub! ptap1 A=451.296p P=1128.24u
* the pad ring's guard bands at both cell edges (frame template, fidrail.layout.bands): their
* p-tap lines on iovss and vss, as the kit's pads carry them (the n-tap lines tie the n-wells
* under them to iovdd and vdd and make no device)
RBS iovss sub! ptap1 A=97.721p P=303.28u
RBV vss sub! ptap1 A=0.39p P=3.8u
.ENDS

* fidrail_clamp_tso_lv -- timed-shutoff power-rail clamp, 1.2 V class (lv devices).
* Schematic written apart from the layout, from the circuit (Riviere, thesis, ch. IV.1, cut-off cell with the Tp4 hold of IV.1.4) and its
* sizing note (library/fidrail_clamp_tso_lv/sizing.md, method in fidrail/sizing/tso_clamp.py).
* Detection RT/MCT -> rc, MP1/MN1 -> trig; latch: MNT sets x low, MPI/MNI drive the clamp gate (RG pulls it down),
* the keeper MNK (gate) + MNE (en) holds x low, MPK (gate) holds it high, MPR (en low) resets it; timer: MNR (trig) empties ve,
* Tp1 = MPT charges it, T2 = MP2/MN2 with the Miller capacitor MCM (vm -> ve; its n-well nw_mcm is tied to vm),
* T3/T4 (MP3/MN3, MP4/MN4) give en, Tp4 = MPH holds ve at the rail.
* Ports: the four pad-ring rails; iovdd/iovss only run through this cell.
* sub! is the substrate; every PMOS sits in its own n-well (nw_<device>, tied to its source by
* its ntap ring). Tap devices (ptap1/ntap1) are the guard rings: A and P from the layout.
.SUBCKT fidrail_clamp_tso_lv iovdd iovss vdd vss
* detection: 8 bars of 1 um x 12 um = 25.5 kOhm, 2 x 10 um x 7.8 um = 1.98 pF, tau 50 ns
RT vdd rc sub! rppd w=1u l=96u
MCT vss rc vss sub! sg13_lv_nmos w=20u l=7.8u ng=2
MP1 trig rc vdd nw_mp1 sg13_lv_pmos w=4u l=0.13u ng=4
MN1 trig rc vss sub! sg13_lv_nmos w=8u l=0.13u ng=4
* latch and clamp driver
MNT x trig vss sub! sg13_lv_nmos w=6u l=0.13u ng=2
MNK x gate k sub! sg13_lv_nmos w=2u l=0.13u ng=2
MNE k en vss sub! sg13_lv_nmos w=2u l=0.13u ng=2
MPK x gate vdd nw_mpk sg13_lv_pmos w=1u l=0.13u ng=2
MPR x en vdd nw_mpr sg13_lv_pmos w=2u l=0.13u ng=2
MPI gate x vdd nw_mpi sg13_lv_pmos w=92u l=0.13u ng=16
MNI gate x vss sub! sg13_lv_nmos w=23u l=0.13u ng=4
* gate pull-down: 4 bars of 1 um x 12 um = 12.8 kOhm (holds the gate low while the rail is below threshold)
RG gate vss sub! rppd w=1u l=48u
* timer (cut-off cell): C_M 1.62 pF, I_Tp1 0.48 uA, on-time estimate 2.0 us
MNR ve trig vss sub! sg13_lv_nmos w=4u l=0.13u ng=2
MPT ve vss vdd nw_mpt sg13_lv_pmos w=0.5u l=33u ng=1
MP2 vm ve vdd nw_mp2 sg13_lv_pmos w=8u l=0.26u ng=2
MN2 vm ve vss sub! sg13_lv_nmos w=4u l=0.26u ng=2
MCM vm ve vm nw_mcm sg13_lv_pmos w=40u l=3.2u ng=4
MP3 enb vm vdd nw_mp3 sg13_lv_pmos w=1u l=0.13u ng=2
MN3 enb vm vss sub! sg13_lv_nmos w=1u l=0.13u ng=2
MP4 en enb vdd nw_mp4 sg13_lv_pmos w=2u l=0.13u ng=2
MN4 en enb vss sub! sg13_lv_nmos w=1u l=0.13u ng=2
MPH ve en vdd nw_mph sg13_lv_pmos w=1u l=0.52u ng=2
* clamp: 360 fingers of 5 um
MNC vdd gate vss sub! sg13_lv_nmos w=1800u l=0.13u ng=360
* guard rings
RN1 vdd nw_mp1 ntap1 A=18.24p P=45.6u
RNK vdd nw_mpk ntap1 A=14.72p P=36.8u
RNR vdd nw_mpr ntap1 A=15.52p P=38.8u
RNI vdd nw_mpi ntap1 A=42.16p P=105.4u
RNT vdd nw_mpt ntap1 A=65.952p P=164.88u
RN2 vdd nw_mp2 ntap1 A=20.736p P=51.84u
RN3 vdd nw_mp3 ntap1 A=14.72p P=36.8u
RN4 vdd nw_mp4 ntap1 A=15.52p P=38.8u
RNH vdd nw_mph ntap1 A=15.968p P=39.92u
RNCM vm nw_mcm ntap1 A=52.288p P=130.72u
RP vss sub! ptap1 A=472.176p P=1180.44u
* the pad ring's guard bands at both cell edges (frame template, fidrail.layout.bands): their
* p-tap lines on iovss and vss, as the kit's pads carry them (the n-tap lines tie the n-wells
* under them to iovdd and vdd and make no device)
RBS iovss sub! ptap1 A=97.721p P=303.28u
RBV vss sub! ptap1 A=0.39p P=3.8u
.ENDS

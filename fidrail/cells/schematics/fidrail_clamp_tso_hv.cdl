* fidrail_clamp_tso_hv -- timed-shutoff power-rail clamp, 3.3 V class (hv devices).
* Schematic written apart from the layout, from the circuit (Riviere, thesis, ch. IV.1, cut-off cell with the Tp4 hold of IV.1.4) and its
* sizing note (library/fidrail_clamp_tso_hv/sizing.md, method in fidrail/sizing/tso_clamp.py).
* Detection RT/MCT -> rc, MP1/MN1 -> trig; latch: MNT sets x low, MPI/MNI drive the clamp gate (RG pulls it down),
* the keeper MNK (gate) + MNE (en) holds x low, MPK (gate) holds it high, MPR (en low) resets it; timer: MNR (trig) empties ve,
* Tp1 = MPT charges it, T2 = MP2/MN2 with the Miller capacitor MCM (vm -> ve; its n-well nw_mcm is tied to vm),
* T3/T4 (MP3/MN3, MP4/MN4) give en, Tp4 = MPH holds ve at the rail.
* Ports: the four pad-ring rails; vdd/vss only run through this cell.
* sub! is the substrate; every PMOS sits in its own n-well (nw_<device>, tied to its source by
* its ntap ring). Tap devices (ptap1/ntap1) are the guard rings: A and P from the layout.
.SUBCKT fidrail_clamp_tso_hv iovdd iovss vdd vss
* detection: 8 bars of 1 um x 12 um = 25.5 kOhm, 4 x 10 um x 11.1 um = 1.97 pF, tau 50 ns
RT iovdd rc sub! rppd w=1u l=96u
MCT iovss rc iovss sub! sg13_hv_nmos w=40u l=11.1u ng=4
MP1 trig rc iovdd nw_mp1 sg13_hv_pmos w=4u l=0.45u ng=4
MN1 trig rc iovss sub! sg13_hv_nmos w=8u l=0.45u ng=4
* latch and clamp driver
MNT x trig iovss sub! sg13_hv_nmos w=6u l=0.45u ng=2
MNK x gate k sub! sg13_hv_nmos w=2u l=0.45u ng=2
MNE k en iovss sub! sg13_hv_nmos w=2u l=0.45u ng=2
MPK x gate iovdd nw_mpk sg13_hv_pmos w=1u l=0.45u ng=2
MPR x en iovdd nw_mpr sg13_hv_pmos w=2u l=0.45u ng=2
MPI gate x iovdd nw_mpi sg13_hv_pmos w=92u l=0.45u ng=16
MNI gate x iovss sub! sg13_hv_nmos w=23u l=0.45u ng=4
* gate pull-down: 4 bars of 1 um x 12 um = 12.8 kOhm (holds the gate low while the rail is below threshold)
RG gate iovss sub! rppd w=1u l=48u
* timer (cut-off cell): C_M 1.67 pF, I_Tp1 1.37 uA, on-time estimate 2.0 us
MNR ve trig iovss sub! sg13_hv_nmos w=4u l=0.45u ng=2
MPT ve iovss iovdd nw_mpt sg13_hv_pmos w=0.5u l=33u ng=1
MP2 vm ve iovdd nw_mp2 sg13_hv_pmos w=8u l=0.9u ng=2
MN2 vm ve iovss sub! sg13_hv_nmos w=4u l=0.9u ng=2
MCM vm ve vm nw_mcm sg13_hv_pmos w=40u l=9.4u ng=4
MP3 enb vm iovdd nw_mp3 sg13_hv_pmos w=1u l=0.45u ng=2
MN3 enb vm iovss sub! sg13_hv_nmos w=1u l=0.45u ng=2
MP4 en enb iovdd nw_mp4 sg13_hv_pmos w=2u l=0.45u ng=2
MN4 en enb iovss sub! sg13_hv_nmos w=1u l=0.45u ng=2
MPH ve en iovdd nw_mph sg13_hv_pmos w=1u l=1.8u ng=2
* clamp: 60 fingers of 30.1 um
MNC iovdd gate iovss sub! sg13_hv_nmos w=1806u l=0.45u ng=60
* guard rings
RN1 iovdd nw_mp1 ntap1 A=22.08p P=55.2u
RNK iovdd nw_mpk ntap1 A=17.536p P=43.84u
RNR iovdd nw_mpr ntap1 A=18.336p P=45.84u
RNI iovdd nw_mpi ntap1 A=52.144p P=130.36u
RNT iovdd nw_mpt ntap1 A=67.744p P=169.36u
RN2 iovdd nw_mp2 ntap1 A=24.576p P=61.44u
RN3 iovdd nw_mp3 ntap1 A=17.536p P=43.84u
RN4 iovdd nw_mp4 ntap1 A=18.336p P=45.84u
RNH iovdd nw_mph ntap1 A=21.856p P=54.64u
RNCM vm nw_mcm ntap1 A=93.76p P=234.4u
RP iovss sub! ptap1 A=569.712p P=1424.28u
* the pad ring's guard bands at both cell edges (frame template, fidrail.layout.bands): their
* p-tap lines on iovss and vss, as the kit's pads carry them (the n-tap lines tie the n-wells
* under them to iovdd and vdd and make no device)
RBS iovss sub! ptap1 A=97.721p P=303.28u
RBV vss sub! ptap1 A=0.39p P=3.8u
.ENDS

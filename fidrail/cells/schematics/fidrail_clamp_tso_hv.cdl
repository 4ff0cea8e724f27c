* fidrail_clamp_tso_hv -- timed-shutoff power-rail clamp, 3.3 V class (hv devices).
* Hand-written from the circuit (thesis ch. IV.1, cut-off cell with the Tp4 hold of IV.1.4) and its
* sizing note (library/fidrail_clamp_tso_hv/sizing.md, method in fidrail/sizing/tso_clamp.py).
* Detection RT/MCT -> rc, MP1/MN1 -> trig; latch: MNT sets x low, MPI/MNI drive the clamp gate,
* keeper MNK+MNE (gate, en) holds x low, MPK holds it high when off, MPR (en low) resets it;
* timer: MNR (trig) empties ve, Tp1 = MPT charges it, T2 = MP2/MN2 with the Miller capacitor MCM
* (vm -> ve; its n-well is vm), T3/T4 (MP3/MN3, MP4/MN4) give en, Tp4 = MPH holds ve at the rail.
* Ports: the four pad-ring rails; vdd/vss only run through this cell.
* sub! is the substrate, nw the PMOS n-well on iovdd. Tap devices (ptap1/ntap1) are the guard rings.
.SUBCKT fidrail_clamp_tso_hv iovdd iovss vdd vss
* detection: 2 bars of 1 um x 48 um = 25.1 kOhm, 2 x 20 um x 11.3 um = 2.01 pF, tau 50 ns
RT iovdd rc sub! rppd w=1u l=96u
MCT iovss rc iovss sub! sg13_hv_nmos w=40u l=11.3u ng=2
MP1 trig rc iovdd nw sg13_hv_pmos w=2u l=0.45u ng=1
MN1 trig rc iovss sub! sg13_hv_nmos w=4u l=0.45u ng=1
* latch
MNT x trig iovss sub! sg13_hv_nmos w=6u l=0.45u ng=1
MPK x gate iovdd nw sg13_hv_pmos w=1u l=0.45u ng=1
MPR x en iovdd nw sg13_hv_pmos w=2u l=0.45u ng=1
MNK x gate k sub! sg13_hv_nmos w=2u l=0.45u ng=1
MNE k en iovss sub! sg13_hv_nmos w=2u l=0.45u ng=1
* clamp driver
MPI gate x iovdd nw sg13_hv_pmos w=92u l=0.45u ng=8
MNI gate x iovss sub! sg13_hv_nmos w=23u l=0.45u ng=2
* timer (cut-off cell): C_M 2.70 pF, I_Tp1 1.47 uA, on-time estimate 3.0 us
MNR ve trig iovss sub! sg13_hv_nmos w=4u l=0.45u ng=1
MPT ve iovss iovdd nw sg13_hv_pmos w=0.3u l=20u ng=1
MP2 vm ve iovdd nw sg13_hv_pmos w=1u l=1.8u ng=1
MN2 vm ve iovss sub! sg13_hv_nmos w=0.5u l=1.8u ng=1
MCM vm ve vm vm sg13_hv_pmos w=40u l=15.2u ng=2
MP3 enb vm iovdd nw sg13_hv_pmos w=1u l=0.45u ng=1
MN3 enb vm iovss sub! sg13_hv_nmos w=1u l=0.45u ng=1
MP4 en enb iovdd nw sg13_hv_pmos w=2u l=0.45u ng=1
MN4 en enb iovss sub! sg13_hv_nmos w=1u l=0.45u ng=1
MPH ve en iovdd nw sg13_hv_pmos w=0.5u l=0.45u ng=1
* clamp: 60 fingers of 30.1 um
MNC iovdd gate iovss sub! sg13_hv_nmos w=1806u l=0.45u ng=60
* guard rings
RN iovdd nw ntap1 A=40p P=100u
RP iovss sub! ptap1 A=400p P=1000u
.ENDS

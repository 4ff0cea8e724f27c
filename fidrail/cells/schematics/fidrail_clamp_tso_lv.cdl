* fidrail_clamp_tso_lv -- timed-shutoff power-rail clamp, 1.2 V class (lv devices).
* Hand-written from the circuit (thesis ch. IV.1, cut-off cell with the Tp4 hold of IV.1.4) and its
* sizing note (library/fidrail_clamp_tso_lv/sizing.md, method in fidrail/sizing/tso_clamp.py).
* Detection RT/MCT -> rc, MP1/MN1 -> trig; latch: MNT sets x low, MPI/MNI drive the clamp gate,
* keeper MNK+MNE (gate, en) holds x low, MPK holds it high when off, MPR (en low) resets it;
* timer: MNR (trig) empties ve, Tp1 = MPT charges it, T2 = MP2/MN2 with the Miller capacitor MCM
* (vm -> ve; its n-well is vm), T3/T4 (MP3/MN3, MP4/MN4) give en, Tp4 = MPH holds ve at the rail.
* Ports: the four pad-ring rails; iovdd/iovss only run through this cell.
* sub! is the substrate, nw the PMOS n-well on vdd. Tap devices (ptap1/ntap1) are the guard rings.
.SUBCKT fidrail_clamp_tso_lv iovdd iovss vdd vss
* detection: 2 bars of 1 um x 48 um = 25.1 kOhm, 2 x 10 um x 7.9 um = 2.00 pF, tau 50 ns
RT vdd rc sub! rppd w=1u l=96u
MCT vss rc vss sub! sg13_lv_nmos w=20u l=7.9u ng=2
MP1 trig rc vdd nw sg13_lv_pmos w=2u l=0.13u ng=1
MN1 trig rc vss sub! sg13_lv_nmos w=4u l=0.13u ng=1
* latch
MNT x trig vss sub! sg13_lv_nmos w=6u l=0.13u ng=1
MPK x gate vdd nw sg13_lv_pmos w=1u l=0.13u ng=1
MPR x en vdd nw sg13_lv_pmos w=2u l=0.13u ng=1
MNK x gate k sub! sg13_lv_nmos w=2u l=0.13u ng=1
MNE k en vss sub! sg13_lv_nmos w=2u l=0.13u ng=1
* clamp driver
MPI gate x vdd nw sg13_lv_pmos w=88u l=0.13u ng=8
MNI gate x vss sub! sg13_lv_nmos w=22u l=0.13u ng=2
* timer (cut-off cell): C_M 2.59 pF, I_Tp1 0.51 uA, on-time estimate 3.0 us
MNR ve trig vss sub! sg13_lv_nmos w=4u l=0.13u ng=1
MPT ve vss vdd nw sg13_lv_pmos w=0.3u l=20u ng=1
MP2 vm ve vdd nw sg13_lv_pmos w=1u l=0.52u ng=1
MN2 vm ve vss sub! sg13_lv_nmos w=0.5u l=0.52u ng=1
MCM vm ve vm vm sg13_lv_pmos w=40u l=5.1u ng=2
MP3 enb vm vdd nw sg13_lv_pmos w=1u l=0.13u ng=1
MN3 enb vm vss sub! sg13_lv_nmos w=1u l=0.13u ng=1
MP4 en enb vdd nw sg13_lv_pmos w=2u l=0.13u ng=1
MN4 en enb vss sub! sg13_lv_nmos w=1u l=0.13u ng=1
MPH ve en vdd nw sg13_lv_pmos w=0.5u l=0.13u ng=1
* clamp: 60 fingers of 29.2 um
MNC vdd gate vss sub! sg13_lv_nmos w=1752u l=0.13u ng=60
* guard rings
RN vdd nw ntap1 A=40p P=100u
RP vss sub! ptap1 A=400p P=1000u
.ENDS

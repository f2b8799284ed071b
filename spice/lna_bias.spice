* Bias generator
.subckt lna_bias vb1 vb2 vb3 vdd vss

* mirror ratios in PMOS fingers, each output against core_fingers
.param core_fingers=48
.param m1_mirror_fingers=115 m2_mirror_fingers=71 m3_mirror_fingers=105

* constant-gm pair, K = 8 in unit cells
* Each cell draws its own channel length, which moves a 0.15 um device by about 1.7 mV, so the pair is split into many cells.
XMN1_1 pair_drain1 nbias vss vss sg13_lv_nmos w=5u l=0.15u ng=2 $ sixteen cells of 2 x 2.5 um, 80 um at 1 uA/um, RF length so gm tracks M1 to M3
XMN1_2 pair_drain1 nbias vss vss sg13_lv_nmos w=5u l=0.15u ng=2
XMN1_3 pair_drain1 nbias vss vss sg13_lv_nmos w=5u l=0.15u ng=2
XMN1_4 pair_drain1 nbias vss vss sg13_lv_nmos w=5u l=0.15u ng=2
XMN1_5 pair_drain1 nbias vss vss sg13_lv_nmos w=5u l=0.15u ng=2
XMN1_6 pair_drain1 nbias vss vss sg13_lv_nmos w=5u l=0.15u ng=2
XMN1_7 pair_drain1 nbias vss vss sg13_lv_nmos w=5u l=0.15u ng=2
XMN1_8 pair_drain1 nbias vss vss sg13_lv_nmos w=5u l=0.15u ng=2
XMN1_9 pair_drain1 nbias vss vss sg13_lv_nmos w=5u l=0.15u ng=2
XMN1_10 pair_drain1 nbias vss vss sg13_lv_nmos w=5u l=0.15u ng=2
XMN1_11 pair_drain1 nbias vss vss sg13_lv_nmos w=5u l=0.15u ng=2
XMN1_12 pair_drain1 nbias vss vss sg13_lv_nmos w=5u l=0.15u ng=2
XMN1_13 pair_drain1 nbias vss vss sg13_lv_nmos w=5u l=0.15u ng=2
XMN1_14 pair_drain1 nbias vss vss sg13_lv_nmos w=5u l=0.15u ng=2
XMN1_15 pair_drain1 nbias vss vss sg13_lv_nmos w=5u l=0.15u ng=2
XMN1_16 nbias nbias vss vss sg13_lv_nmos w=5u l=0.15u ng=2 $ diode cell, sinks about 1/12 of the branch through the shift string
XMN2_1 pair_drain2 nbias core_source vss sg13_lv_nmos w=40u l=0.15u ng=16 $ sixteen cells of 16 x 2.5 um, 8 x MN1, IR of 75 mV at tt holds the core's mismatch near 1.5 %
XMN2_2 pair_drain2 nbias core_source vss sg13_lv_nmos w=40u l=0.15u ng=16
XMN2_3 pair_drain2 nbias core_source vss sg13_lv_nmos w=40u l=0.15u ng=16
XMN2_4 pair_drain2 nbias core_source vss sg13_lv_nmos w=40u l=0.15u ng=16
XMN2_5 pair_drain2 nbias core_source vss sg13_lv_nmos w=40u l=0.15u ng=16
XMN2_6 pair_drain2 nbias core_source vss sg13_lv_nmos w=40u l=0.15u ng=16
XMN2_7 pair_drain2 nbias core_source vss sg13_lv_nmos w=40u l=0.15u ng=16
XMN2_8 pair_drain2 nbias core_source vss sg13_lv_nmos w=40u l=0.15u ng=16
XMN2_9 pair_drain2 nbias core_source vss sg13_lv_nmos w=40u l=0.15u ng=16
XMN2_10 pair_drain2 nbias core_source vss sg13_lv_nmos w=40u l=0.15u ng=16
XMN2_11 pair_drain2 nbias core_source vss sg13_lv_nmos w=40u l=0.15u ng=16
XMN2_12 pair_drain2 nbias core_source vss sg13_lv_nmos w=40u l=0.15u ng=16
XMN2_13 pair_drain2 nbias core_source vss sg13_lv_nmos w=40u l=0.15u ng=16
XMN2_14 pair_drain2 nbias core_source vss sg13_lv_nmos w=40u l=0.15u ng=16
XMN2_15 pair_drain2 nbias core_source vss sg13_lv_nmos w=40u l=0.15u ng=16
XMN2_16 pair_drain2 nbias core_source vss sg13_lv_nmos w=40u l=0.15u ng=16
XRCORE core_source vss vss rppd w=4u l=12.4u b=0 $ 820 Ohm, 86 uA a branch at tt, 4 um wide so its own mismatch stays near 0.15 %

* cascodes and the shift string
* MC1 and MN1 must both fit under the top of the left branch, and nbias alone (0.29 V at ff_125C_0v9) is less than their two VDSsat.
* The diode cell of MN1 draws its share of the branch through XRSHIFT and XRCASCODE, so stack_top sits that drop above nbias. The drop is PTAT like VDSsat.
XRSHIFT stack_top cascode_gate vss rppd w=0.5u l=14.5u b=0 $ 7.5 kOhm, with XRCASCODE lifts stack_top 126 mV above nbias at tt and 135 mV at ff_125C_0v9
XRCASCODE cascode_gate nbias vss rppd w=0.5u l=19u b=0 $ 9.8 kOhm, MC2's gate 71 mV above nbias at tt, splits the right stack's headroom between MN2 and MC2 at the hot 0.9 V corners
XMC1 stack_top stack_top pair_drain1 vss sg13_lv_nmos w=100u l=0.3u ng=10 $ diode, its VGS less VDSsat is at least 47 mV at every corner
XMC2 pbias cascode_gate pair_drain2 vss sg13_lv_nmos w=1600u l=0.3u ng=160 $ 0.3 um keeps its threshold 70 mV under the pair's at every process corner, wide for a low VGS

* core PMOS at 1.8 uA a finger at tt, the most fingers that fit the mirror row, so MC2 keeps its margin at 0.9 V
* Keep PMOS fingers at 10 um or less. Fingers of 30 um raise the threshold by 80 mV and the core runs out of headroom at 0.9 V.
XMP1 stack_top pbias vdd vdd sg13_lv_pmos w={core_fingers*10u} l=2u ng={core_fingers} $ 48 fingers of 10 um
XMP2 pbias pbias vdd vdd sg13_lv_pmos w={core_fingers*10u} l=2u ng={core_fingers} $ matches MP1

* start-up
* While the core is off, pbias sits near vdd, so XMS3 holds start low and XMS1 drives nbias up. Once the core runs, XMS2 outruns XMS3 and lifts start to vdd.
* start is active low so that the operating point's gmin stepping, which pulls every node towards vss, keeps the start-up on until the core carries it.
XMS1 nbias start vdd vdd sg13_lv_pmos w=10u l=2u ng=1 $ injects into nbias, one mirror finger
XMS2 start pbias vdd vdd sg13_lv_pmos w=10u l=2u ng=1 $ senses the core current, 1/48 of a branch
XMS3 start pbias vss vss sg13_lv_nmos w=0.15u l=40u ng=1 $ weak pull-down, at most 0.4 % of the core current once it runs (ff_m40C_1v32_rwcs)

* M1 replica
XMP3 vb1 pbias vdd vdd sg13_lv_pmos w={m1_mirror_fingers*10u} l=2u ng={m1_mirror_fingers} $ about 210 uA
XMR1_1 vb1 vb1 replica1_source vss sg13_lv_nmos w=10u l=0.15u ng=2 $ two cells of 2 x 5 um like M1's fingers, 1/12 of M1, 2.6 mV of mismatch
XMR1_2 vb1 vb1 replica1_source vss sg13_lv_nmos w=10u l=0.15u ng=2
XRSOURCE1 replica1_source vss vss rppd w=10u l=2.03u b=0 $ 55 Ohm, 11 mV like the loss of Ls (0.9 nH, 3.2 Ohm) at 3.5 mA

* M2 replica
XMP4 vb2 pbias vdd vdd sg13_lv_pmos w={m2_mirror_fingers*10u} l=2u ng={m2_mirror_fingers} $ about 130 uA
XMR2_1 vb2 vb2 replica2_source vss sg13_lv_nmos w=10u l=0.15u ng=2 $ two cells of 2 x 5 um like M2's fingers, 1/10 of M2
XMR2_2 vb2 vb2 replica2_source vss sg13_lv_nmos w=10u l=0.15u ng=2
XRSOURCE2 replica2_source vss vss rppd w=4u l=2.42u b=0 $ 160 Ohm, 21 mV like the loss of Ldown (10.4 Ohm) at 2 mA

* M3 replica
XMP5 vb3 pbias vdd vdd sg13_lv_pmos w={m3_mirror_fingers*10u} l=2u ng={m3_mirror_fingers} $ about 190 uA
XMR3_1 vb3 vb3 vss vss sg13_lv_nmos w=10u l=0.15u ng=2 $ two cells of 2 x 5 um like M3's fingers, 1/15 of M3
XMR3_2 vb3 vb3 vss vss sg13_lv_nmos w=10u l=0.15u ng=2

.ends lna_bias

* Bias generator
.subckt lna_bias vb1 vb2 vb3 vdd vss

* finger counts, retuned with the RF devices
.param m1_replica_fingers=2 m2_replica_fingers=2 m3_replica_fingers=2
.param m1_mirror_fingers=41 m2_mirror_fingers=24 m3_mirror_fingers=28
.param core_fingers=7

* constant-gm pair
XMN1 pair_drain1 nbias vss vss sg13_lv_nmos w=5u l=0.15u ng=2 $ gm/ID 17 at 19.5 uA, RF length so gm tracks M1 to M3 over temperature
XMN2 pair_drain2 nbias core_source vss sg13_lv_nmos w=20u l=0.15u ng=8 $ 4 x MN1, gm/ID 23, 45 mV over VDSsat at ss_125C_0v9
XRCORE core_source vss vss rppd w=1u l=12u b=0 $ 3.1 kOhm, gm of MN1 = 1.04/R

* Both cascodes take the pair's gate, so the pair's drains stay put when vdd moves.
* The 3 um devices have the lower threshold, which leaves the 0.15 um pair saturated beneath them.
XMC1 nbias nbias pair_drain1 vss sg13_lv_nmos w=80u l=3u ng=16 $ gm/ID 20, holds MN1 at VDS 0.2 V
XMC2 pbias nbias pair_drain2 vss sg13_lv_nmos w=250u l=3u ng=50 $ 3.1 x MC1, splits the hot 0.9 V headroom between MN2 and itself

* Keep PMOS fingers at 10 um or less. Fingers of 30 um raise the threshold by 80 mV and the core runs out of headroom at 0.9 V.
XMP1 nbias pbias vdd vdd sg13_lv_pmos w={core_fingers*10u} l=2u ng={core_fingers} $ gm/ID 14 at 19.5 uA, VSG 0.44 V at ss_125C_0v9
XMP2 pbias pbias vdd vdd sg13_lv_pmos w={core_fingers*10u} l=2u ng={core_fingers} $ matches MP1

* start-up
XMS1 pbias start vss vss sg13_lv_nmos w=1u l=0.5u ng=1 $ pulls pbias low while the core is off
XMS2 start nbias vss vss sg13_lv_nmos w=0.5u l=0.15u ng=1 $ short and narrow, so it releases the start-up only above the pair's threshold
XMS3 start nbias vdd vdd sg13_lv_pmos w=0.3u l=40u ng=1 $ 0.06 uA at tt, under 1 % of the core current at every corner

* M1 replica
XMP3 vb1 pbias vdd vdd sg13_lv_pmos w={m1_mirror_fingers*10u} l=2u ng={m1_mirror_fingers} $ 41 fingers, about 115 uA
XMR1 vb1 vb1 vss vss sg13_lv_nmos w={m1_replica_fingers*5u} l=0.15u ng={m1_replica_fingers} $ 57 uA a finger at VGS = VDS, M1 takes 72 uA a finger at 1.15 V

* M2 replica
XMP4 vb2 pbias vdd vdd sg13_lv_pmos w={m2_mirror_fingers*10u} l=2u ng={m2_mirror_fingers} $ 24 fingers, about 67 uA
XMR2 vb2 vb2 replica_source vss sg13_lv_nmos w={m2_replica_fingers*5u} l=0.15u ng={m2_replica_fingers} $ 33 uA a finger at VGS = VDS, M2 (200 um) takes 49 uA a finger at 1.1 V
XRSOURCE replica_source vss vss rppd w=2u l=2.1u b=0 $ 300 Ohm, 20 mV like Ldown (2.9 nH, 10 Ohm) at 2 mA

* M3 replica
XMP5 vb3 pbias vdd vdd sg13_lv_pmos w={m3_mirror_fingers*10u} l=2u ng={m3_mirror_fingers} $ 28 fingers, about 78 uA
XMR3 vb3 vb3 vss vss sg13_lv_nmos w={m3_replica_fingers*4u} l=0.15u ng={m3_replica_fingers} $ 4 um fingers like M3, 39 uA a finger at VGS = VDS, M3 takes 41 uA a finger at x

.ends lna_bias

* Gain stage
.subckt lna_gain d2 d3 rfout mb1_gate mb2_gate vb3 vdd2 vss

* interstage tap and M3 gate bias
XCc2 d2 gate cap_cmim w=17.5u l=17.5u $ 0.46 pF, a third of the d2 tank's capacitance, passes about 0.3 of the d2 swing to the gate
XCt gate vss cap_cmim w=18u l=18u $ 0.49 pF, with M3's input sets about +14 dB ahead of M3 from the 1.62 nH d2 tank
XRb3 vb3 gate vss rppd w=0.5u l=12u b=0 $ 6.2 kOhm, at least 5 kOhm at every corner so its noise stays off the gate

* common-source device
XM3_1 x gate vss vss sg13_lv_nmos w=30u l=0.15u ng=6 rfmode=1 $ ten RF cells of 6 x 5 um, 300 um in all, gm/ID 12.8 at 3.0 mA
XM3_2 x gate vss vss sg13_lv_nmos w=30u l=0.15u ng=6 rfmode=1
XM3_3 x gate vss vss sg13_lv_nmos w=30u l=0.15u ng=6 rfmode=1
XM3_4 x gate vss vss sg13_lv_nmos w=30u l=0.15u ng=6 rfmode=1
XM3_5 x gate vss vss sg13_lv_nmos w=30u l=0.15u ng=6 rfmode=1
XM3_6 x gate vss vss sg13_lv_nmos w=30u l=0.15u ng=6 rfmode=1
XM3_7 x gate vss vss sg13_lv_nmos w=30u l=0.15u ng=6 rfmode=1
XM3_8 x gate vss vss sg13_lv_nmos w=30u l=0.15u ng=6 rfmode=1
XM3_9 x gate vss vss sg13_lv_nmos w=30u l=0.15u ng=6 rfmode=1
XM3_10 x gate vss vss sg13_lv_nmos w=30u l=0.15u ng=6 rfmode=1

* steering cells, equal 6 x 5 um RF cells on one node x
XMa_1 d3 vdd2 x vss sg13_lv_nmos w=30u l=0.13u ng=6 rfmode=1 $ eight cells, hold x at 0.27 V at ss_m40C_0v9 in every range
XMa_2 d3 vdd2 x vss sg13_lv_nmos w=30u l=0.13u ng=6 rfmode=1
XMa_3 d3 vdd2 x vss sg13_lv_nmos w=30u l=0.13u ng=6 rfmode=1
XMa_4 d3 vdd2 x vss sg13_lv_nmos w=30u l=0.13u ng=6 rfmode=1
XMa_5 d3 vdd2 x vss sg13_lv_nmos w=30u l=0.13u ng=6 rfmode=1
XMa_6 d3 vdd2 x vss sg13_lv_nmos w=30u l=0.13u ng=6 rfmode=1
XMa_7 d3 vdd2 x vss sg13_lv_nmos w=30u l=0.13u ng=6 rfmode=1
XMa_8 d3 vdd2 x vss sg13_lv_nmos w=30u l=0.13u ng=6 rfmode=1
XMb1_1 vdd2 mb1_gate x vss sg13_lv_nmos w=30u l=0.13u ng=6 rfmode=1 $ nine cells, one more than Ma for the signal that node x loses in the high range
XMb1_2 vdd2 mb1_gate x vss sg13_lv_nmos w=30u l=0.13u ng=6 rfmode=1
XMb1_3 vdd2 mb1_gate x vss sg13_lv_nmos w=30u l=0.13u ng=6 rfmode=1
XMb1_4 vdd2 mb1_gate x vss sg13_lv_nmos w=30u l=0.13u ng=6 rfmode=1
XMb1_5 vdd2 mb1_gate x vss sg13_lv_nmos w=30u l=0.13u ng=6 rfmode=1
XMb1_6 vdd2 mb1_gate x vss sg13_lv_nmos w=30u l=0.13u ng=6 rfmode=1
XMb1_7 vdd2 mb1_gate x vss sg13_lv_nmos w=30u l=0.13u ng=6 rfmode=1
XMb1_8 vdd2 mb1_gate x vss sg13_lv_nmos w=30u l=0.13u ng=6 rfmode=1
XMb1_9 vdd2 mb1_gate x vss sg13_lv_nmos w=30u l=0.13u ng=6 rfmode=1
XMb2_1 vdd2 mb2_gate x vss sg13_lv_nmos w=30u l=0.13u ng=6 rfmode=1 $ 20 cells, Ma keeps under a quarter of M3's current in the lowest range, second step 5.6 to 6.5 dB
XMb2_2 vdd2 mb2_gate x vss sg13_lv_nmos w=30u l=0.13u ng=6 rfmode=1
XMb2_3 vdd2 mb2_gate x vss sg13_lv_nmos w=30u l=0.13u ng=6 rfmode=1
XMb2_4 vdd2 mb2_gate x vss sg13_lv_nmos w=30u l=0.13u ng=6 rfmode=1
XMb2_5 vdd2 mb2_gate x vss sg13_lv_nmos w=30u l=0.13u ng=6 rfmode=1
XMb2_6 vdd2 mb2_gate x vss sg13_lv_nmos w=30u l=0.13u ng=6 rfmode=1
XMb2_7 vdd2 mb2_gate x vss sg13_lv_nmos w=30u l=0.13u ng=6 rfmode=1
XMb2_8 vdd2 mb2_gate x vss sg13_lv_nmos w=30u l=0.13u ng=6 rfmode=1
XMb2_9 vdd2 mb2_gate x vss sg13_lv_nmos w=30u l=0.13u ng=6 rfmode=1
XMb2_10 vdd2 mb2_gate x vss sg13_lv_nmos w=30u l=0.13u ng=6 rfmode=1
XMb2_11 vdd2 mb2_gate x vss sg13_lv_nmos w=30u l=0.13u ng=6 rfmode=1
XMb2_12 vdd2 mb2_gate x vss sg13_lv_nmos w=30u l=0.13u ng=6 rfmode=1
XMb2_13 vdd2 mb2_gate x vss sg13_lv_nmos w=30u l=0.13u ng=6 rfmode=1
XMb2_14 vdd2 mb2_gate x vss sg13_lv_nmos w=30u l=0.13u ng=6 rfmode=1
XMb2_15 vdd2 mb2_gate x vss sg13_lv_nmos w=30u l=0.13u ng=6 rfmode=1
XMb2_16 vdd2 mb2_gate x vss sg13_lv_nmos w=30u l=0.13u ng=6 rfmode=1
XMb2_17 vdd2 mb2_gate x vss sg13_lv_nmos w=30u l=0.13u ng=6 rfmode=1
XMb2_18 vdd2 mb2_gate x vss sg13_lv_nmos w=30u l=0.13u ng=6 rfmode=1
XMb2_19 vdd2 mb2_gate x vss sg13_lv_nmos w=30u l=0.13u ng=6 rfmode=1
XMb2_20 vdd2 mb2_gate x vss sg13_lv_nmos w=30u l=0.13u ng=6 rfmode=1

* Mb gate bypass
* A gate held only by its driver follows its source, so each Mb gate keeps at least 4 pF at bcs for every 240 um.
XCmb1 mb1_gate vss cap_cmim w=61u l=61u $ 5.6 pF for Mb1's 270 um; on vdd2 it raised the first step to 7.04 dB at ff_m40C_1v32
XCmb2a mb2_gate vdd2 cap_cmim w=64u l=64u $ two of 6.1 pF for Mb2's 600 um, on vdd2 so that the gates follow Ma's when a large signal pulls vdd2 down
XCmb2b mb2_gate vdd2 cap_cmim w=64u l=64u

* output load and DC block
XRl d3 vdd2 vss rppd w=2.5u l=6u b=0 $ about 650 Ohm, loaded Q of d3 about 3 with the cells' drain capacitance on d3
XCout d3 rfout cap_cmim w=30u l=30u $ 1.35 pF, seven times the mixer's 200 fF
.ends lna_gain

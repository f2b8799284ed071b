* Gain stage
.subckt lna_gain d2 d3 rfout mb_gate vb3 vdd2 vss

* interstage tap and M3 gate bias
XCc2 d2 gate cap_cmim w=17.1u l=17.1u $ 0.44 pF, a third of the d2 tank's capacitance, passes about 0.27 of the d2 swing to the gate
XCt gate vss cap_cmim w=22.4u l=22.4u $ 0.76 pF, with M3's input sets about +13 dB ahead of M3 from the 1.62 nH d2 tank, a cut that the noise figure at ss_125C_0v9 bounds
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

* steering pair
XMa_1 d3 vdd2 x vss sg13_lv_nmos w=30u l=0.13u ng=6 rfmode=1 $ eight RF cells of 6 x 5 um, holds x at 0.27 V at ss_m40C_0v9
XMa_2 d3 vdd2 x vss sg13_lv_nmos w=30u l=0.13u ng=6 rfmode=1
XMa_3 d3 vdd2 x vss sg13_lv_nmos w=30u l=0.13u ng=6 rfmode=1
XMa_4 d3 vdd2 x vss sg13_lv_nmos w=30u l=0.13u ng=6 rfmode=1
XMa_5 d3 vdd2 x vss sg13_lv_nmos w=30u l=0.13u ng=6 rfmode=1
XMa_6 d3 vdd2 x vss sg13_lv_nmos w=30u l=0.13u ng=6 rfmode=1
XMa_7 d3 vdd2 x vss sg13_lv_nmos w=30u l=0.13u ng=6 rfmode=1
XMa_8 d3 vdd2 x vss sg13_lv_nmos w=30u l=0.13u ng=6 rfmode=1
XMb_1 vdd2 mb_gate x vss sg13_lv_nmos w=30u l=0.13u ng=6 rfmode=1 $ equal to Ma, takes half of the current when mb_gate is at vdd2
XMb_2 vdd2 mb_gate x vss sg13_lv_nmos w=30u l=0.13u ng=6 rfmode=1
XMb_3 vdd2 mb_gate x vss sg13_lv_nmos w=30u l=0.13u ng=6 rfmode=1
XMb_4 vdd2 mb_gate x vss sg13_lv_nmos w=30u l=0.13u ng=6 rfmode=1
XMb_5 vdd2 mb_gate x vss sg13_lv_nmos w=30u l=0.13u ng=6 rfmode=1
XMb_6 vdd2 mb_gate x vss sg13_lv_nmos w=30u l=0.13u ng=6 rfmode=1
XMb_7 vdd2 mb_gate x vss sg13_lv_nmos w=30u l=0.13u ng=6 rfmode=1
XMb_8 vdd2 mb_gate x vss sg13_lv_nmos w=30u l=0.13u ng=6 rfmode=1
XCmb mb_gate vss cap_cmim w=55u l=55u $ 4.5 pF, at least 4 pF at bcs, so Mb's gate stays still against its source

* output load and DC block
XRl d3 vdd2 vss rppd w=2.5u l=3.5u b=0 $ 390 Ohm, loaded Q of d3 about 2.3, keeps the low range's swing under 0.3 V at -22 dBm
XCout d3 rfout cap_cmim w=30u l=30u $ 1.35 pF, seven times the mixer's 200 fF
.ends lna_gain

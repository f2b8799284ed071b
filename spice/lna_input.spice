* Input stage
.subckt lna_input g1 s1 d1 s2 d2 vb1 vb2 vdd1 vss

* input device and gate bias
XM1_1 d1 gate s1 vss sg13_lv_nmos w=30u l=0.15u ng=6 rfmode=1 $ eight RF cells of 6 x 5 um, 240 um in all, gm/ID 11 at 3.5 mA
XM1_2 d1 gate s1 vss sg13_lv_nmos w=30u l=0.15u ng=6 rfmode=1
XM1_3 d1 gate s1 vss sg13_lv_nmos w=30u l=0.15u ng=6 rfmode=1
XM1_4 d1 gate s1 vss sg13_lv_nmos w=30u l=0.15u ng=6 rfmode=1
XM1_5 d1 gate s1 vss sg13_lv_nmos w=30u l=0.15u ng=6 rfmode=1
XM1_6 d1 gate s1 vss sg13_lv_nmos w=30u l=0.15u ng=6 rfmode=1
XM1_7 d1 gate s1 vss sg13_lv_nmos w=30u l=0.15u ng=6 rfmode=1
XM1_8 d1 gate s1 vss sg13_lv_nmos w=30u l=0.15u ng=6 rfmode=1
XCin gate g1 cap_cmim w=50u l=50u $ 3.75 pF DC block, top plate on the gate so the bottom plate's substrate load sits on g1
XRb1 vb1 gate vss rppd w=0.5u l=20u b=0 $ 10 kOhm, its noise current stays under 1 % of the source's at the gate

* signal coupling into the cascode
XCcoup d1 s2 cap_cmim w=40u l=40u $ 2.4 pF, 12 Ohm at 5.7 GHz against 1/gm2 of 40 Ohm and the Ld tank's 1.8 kOhm

* folded cascode and its gate bypass
XM2_1 d2 vb2 s2 vss sg13_lv_nmos w=25u l=0.15u ng=5 rfmode=1 $ eight RF cells of 5 x 5 um, 200 um in all, 1/gm2 of 40 Ohm at 2.0 mA
XM2_2 d2 vb2 s2 vss sg13_lv_nmos w=25u l=0.15u ng=5 rfmode=1
XM2_3 d2 vb2 s2 vss sg13_lv_nmos w=25u l=0.15u ng=5 rfmode=1
XM2_4 d2 vb2 s2 vss sg13_lv_nmos w=25u l=0.15u ng=5 rfmode=1
XM2_5 d2 vb2 s2 vss sg13_lv_nmos w=25u l=0.15u ng=5 rfmode=1
XM2_6 d2 vb2 s2 vss sg13_lv_nmos w=25u l=0.15u ng=5 rfmode=1
XM2_7 d2 vb2 s2 vss sg13_lv_nmos w=25u l=0.15u ng=5 rfmode=1
XM2_8 d2 vb2 s2 vss sg13_lv_nmos w=25u l=0.15u ng=5 rfmode=1
XCb2 vb2 vss cap_cmim w=40u l=40u $ 2.4 pF at the device, at least 2 pF at bcs
.ends lna_input

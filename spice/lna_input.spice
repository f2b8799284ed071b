* Input stage
.subckt lna_input g1 s1 d1 s2 d2 vb1 vb2 vdd1 vss

* input device and gate bias
XM1 d1 gate s1 vss sg13_lv_nmos w=240u l=0.15u ng=48 $ gm/ID 11 at 3.5 mA, fT 19 GHz, Cgs resonates with Lg 2.0 nH and Ls 0.5 nH
XCin g1 gate cap_cmim w=50u l=50u $ 3.75 pF DC block, ten times Cgs of M1, so the match barely moves
XRb1 vb1 gate vss rppd w=0.5u l=20u b=0 $ 10 kOhm, its noise current stays under 1 % of the source's at the gate

* signal coupling into the cascode
XCcoup d1 s2 cap_cmim w=40u l=40u $ 2.4 pF, 12 Ohm at 5.7 GHz against 1/gm2 of 40 Ohm and the Ld tank's 1.8 kOhm

* folded cascode and its gate bypass
XM2 d2 vb2 s2 vss sg13_lv_nmos w=200u l=0.15u ng=40 $ gm/ID 12.5 at 2.0 mA, so 1/gm2 is 40 Ohm, ten times below the Ldown tank
XCb2 vb2 vss cap_cmim w=40u l=40u $ 2.4 pF at the device, at least 2 pF at bcs
.ends lna_input

* Input stage
.subckt lna_input g1 s1 d1 s2 d2 vb1 vb2 vdd1 vss

* input device and gate bias
XM1 d1 gate s1 vss sg13_lv_nmos w=240u l=0.15u ng=48
XCin g1 gate cap_cmim w=50u l=50u
XRb1 vb1 gate vss rppd w=0.5u l=20u b=0

* signal coupling into the cascode
XCcoup d1 s2 cap_cmim w=40u l=40u

* folded cascode and its gate bypass
XM2 d2 vb2 s2 vss sg13_lv_nmos w=200u l=0.15u ng=40
XCb2 vb2 vss cap_cmim w=40u l=40u
.ends lna_input

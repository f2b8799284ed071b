* Input stage
.subckt lna_input g1 s1 d1 s2 d2 vb1 vb2 vdd1 vss
.ends lna_input

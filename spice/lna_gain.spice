* Gain stage
.subckt lna_gain d2 d3 rfout mb_gate vb3 vdd2 vss
.ends lna_gain

* Gain range driver
.subckt lna_range low_range mb_gate vdd2 vss
.ends lna_range

* Bias generator
.subckt lna_bias vb1 vb2 vb3 vdd vss
.ends lna_bias

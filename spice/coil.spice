* coil
.subckt coil a b l=1n q=10
* series loss for Q at 5.7 GHz
L1 a mid {l}
R1 mid b {2*3.14159265*5.7e9*l/q}
.ends coil

* haclna
.subckt haclna rfin rfout low_range lowest_range vdd vss
Xcore g1 s1 d1 s2 d2 d3 vdd1 vdd2 rfout low_range lowest_range vdd vss haclna_core

* off-core coils, Q of 10 at 5.7 GHz, centred on the merged view of the extracted core
Xlg rfin g1 coil l=2.4n q=10 $ with Ls, resonates M1's extracted gate capacitance, S11 under -14 dB at every corner
Xls s1 vss coil l=0.8n q=10 $ gm1 Ls / Cgs near 50 Ohm with each drawn cell's own gate resistance
Xld d1 vdd1 coil l=5n q=10 $ resonates the d1 node, 1.8 kOhm against the 50 Ohm coupling branch
Xldown s2 vss coil l=2.9n q=10 $ resonates Cgs of M2, ten times 1/gm2 at the band edges
Xl2 d2 vdd1 coil l=1.62n q=10 $ d2 tank centred between the cap corners, Rp about 580 Ohm
Xlout d3 vdd2 coil l=1.45n q=10 $ centres d3 with Ma and the mixer through Cout, first step 5.4 to 6.8 dB over the corners
.ends haclna

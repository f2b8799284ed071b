* haclna
.subckt haclna rfin rfout low_range vdd vss
Xcore g1 s1 d1 s2 d2 d3 vdd1 vdd2 rfout low_range vdd vss haclna_core

* off-core coils, Q of 10 at 5.7 GHz
Xlg rfin g1 coil l=2.0n q=10
Xls s1 vss coil l=0.5n q=10
Xld d1 vdd1 coil l=5n q=10
Xldown s2 vss coil l=2.9n q=10
Xl2 d2 vdd1 coil l=0.86n q=10
Xlout d3 vdd2 coil l=2.35n q=10
.ends haclna

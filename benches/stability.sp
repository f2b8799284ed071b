haclna Rollett stability factor, every range
.include $ROOT/spice/haclna_core.spice
.include $ROOT/spice/haclna.spice

* supply, ports, mixer load inside the two-port, range control
Vsup sup 0 {vdd}
Rrail sup vdd 1
Vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
Vp2 rfout 0 dc 0 ac 0 portnum 2 z0 50
Xdut rfin rfout low_range lowest_range vdd 0 haclna
Cmix rfout 0 200f
Rmix rfout 0 1k
Vrange range 0 dc 0
Rrange range low_range 1k
Vlowest lowest 0 dc 0
Rlowest lowest lowest_range 1k

* Solve with KLU, several times faster on the extracted core. Only .noise needs the default solver.
.options klu

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* high range
op
let vhigh = v(sup)
set vhigh = $&vhigh
sp lin 191 1e9 20e9
wrdata sparam_high.txt real(S_1_1) imag(S_1_1) real(S_1_2) imag(S_1_2) real(S_2_1) imag(S_2_1) real(S_2_2) imag(S_2_2)

* low range
alter vrange dc = $vhigh
sp lin 191 1e9 20e9
wrdata sparam_low.txt real(S_1_1) imag(S_1_1) real(S_1_2) imag(S_1_2) real(S_2_1) imag(S_2_1) real(S_2_2) imag(S_2_2)

* lowest range
alter vrange dc = 0
alter vlowest dc = $vhigh
sp lin 191 1e9 20e9
wrdata sparam_lowest.txt real(S_1_1) imag(S_1_1) real(S_1_2) imag(S_1_2) real(S_2_1) imag(S_2_1) real(S_2_2) imag(S_2_2)
.endc
.end

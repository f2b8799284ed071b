haclna bias start-up from a slow supply ramp
.include $ROOT/spice/haclna_core.spice
.include $ROOT/spice/haclna.spice

* supply ramp over 10 us, quiet source, mixer load, high range
Vsup sup 0 pwl(0 0 10u {vdd})
Rrail sup vdd 1
Rs rfin 0 50
Xdut rfin rfout low_range lowest_range vdd 0 haclna
Cmix rfout 0 200f
Rmix rfout 0 1k
Vrange range 0 dc 0
Rrange range low_range 1k
Vlowest lowest 0 dc 0
Rlowest lowest lowest_range 1k

* Solve with KLU, several times faster on the extracted core. Only .noise needs the default solver.
* Hold reltol at 1e-3, because at 1e-4 the RF model's charge nodes stall the cold start-up in sub-ps steps.
.options klu reltol=1e-3

.control
set num_threads=1
save sup i(vsup) xdut.xcore.vb1
tran 5n 12u 0 20n
let idd = -1000*i(vsup)
meas tran idd_ma avg idd from=11.5u to=12u
meas tran vb1_end avg v(xdut.xcore.vb1) from=11.5u to=12u
echo "idd_ma = $&idd_ma"
echo "vb1 = $&vb1_end"
.endc
.end

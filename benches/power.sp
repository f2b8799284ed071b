haclna supply power after start-up, every range
.include $ROOT/spice/haclna_core.spice
.include $ROOT/spice/haclna.spice

* supply ramp, quiet source, mixer load and range control
Vsup sup 0 pwl(0 0 1u {vdd})
Rrail sup vdd 1
Rs rfin 0 50
Xdut rfin rfout low_range lowest_range vdd 0 haclna
Cmix rfout 0 200f
Rmix rfout 0 1k
Vrange range 0 pulse(0 {vdd} 3.2u 100p 100p 1 2)
Rrange range low_range 1k
Vlowest lowest 0 pulse(0 {vdd} 3.6u 100p 100p 1 2)
Rlowest lowest lowest_range 1k

* Solve with KLU, several times faster on the extracted core. Only .noise needs the default solver.
* Hold reltol at 1e-3, because at 1e-4 the RF model's charge nodes stall the cold start-up in sub-ps steps.
.options klu reltol=1e-3

.control
set num_threads=1
save sup i(vsup)
tran 1n 4.0u 0 10n
let pwr = -1000*v(sup)*i(vsup)

meas tran power_high avg pwr from=3.0u to=3.2u
meas tran power_low avg pwr from=3.4u to=3.6u
meas tran power_lowest avg pwr from=3.8u to=4.0u
echo "power_mw = $&power_high"
echo "power_mw = $&power_low"
echo "power_mw = $&power_lowest"

* each range on its own, and the supply current
let idd = -1000*i(vsup)
meas tran idd_high avg idd from=3.0u to=3.2u
meas tran idd_low avg idd from=3.4u to=3.6u
meas tran idd_lowest avg idd from=3.8u to=4.0u
echo "power_high_mw = $&power_high"
echo "power_low_mw = $&power_low"
echo "power_lowest_mw = $&power_lowest"
echo "idd_high_ma = $&idd_high"
echo "idd_low_ma = $&idd_low"
echo "idd_lowest_ma = $&idd_lowest"
.endc
.end

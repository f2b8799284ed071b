haclna supply power after start-up, both ranges
.include $ROOT/spice/haclna_core.spice
.include $ROOT/spice/haclna.spice

* supply ramp, quiet source, mixer load and range control
Vsup sup 0 pwl(0 0 1u {vdd})
Rrail sup vdd 1
Rs rfin 0 50
Xdut rfin rfout low_range vdd 0 haclna
Cmix rfout 0 200f
Rmix rfout 0 1k
Vrange range 0 pulse(0 {vdd} 3.2u 100p 100p 1 2)
Rrange range low_range 1k

.control
set num_threads=1
save sup i(vsup) @n.xdut.xcore.xinput.xm1.nsg13_lv_nmos[ids] @n.xdut.xcore.xinput.xm2.nsg13_lv_nmos[ids] @n.xdut.xcore.xgain.xm3.nsg13_lv_nmos[ids]
tran 1n 3.6u 0 5n
let pwr = -1000*v(sup)*i(vsup)

* RF device currents in the high range, for their budgets of 3.5, 2.0 and 3.0 mA
let i1 = 1000*@n.xdut.xcore.xinput.xm1.nsg13_lv_nmos[ids]
let i2 = 1000*@n.xdut.xcore.xinput.xm2.nsg13_lv_nmos[ids]
let i3 = 1000*@n.xdut.xcore.xgain.xm3.nsg13_lv_nmos[ids]
meas tran i_m1_ma avg i1 from=3.0u to=3.2u
meas tran i_m2_ma avg i2 from=3.0u to=3.2u
meas tran i_m3_ma avg i3 from=3.0u to=3.2u
meas tran power_high avg pwr from=3.0u to=3.2u
meas tran power_low avg pwr from=3.4u to=3.6u
echo "power_mw = $&power_high"
echo "power_mw = $&power_low"
.endc
.end

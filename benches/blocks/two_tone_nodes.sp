haclna two-tone at each node, low range
.include $ROOT/spice/haclna_core.spice
.include $ROOT/spice/haclna.spice
.param dbm=-40 f1=5.6e9 f2=5.7e9

* supply, two tones, mixer load and range control
Vsup sup 0 {vdd}
Rrail sup vdd 1
Bs src 0 V = sqrt(400*pow(10, (dbm - 30)/10)) * (sin(2*pi*f1*time) + sin(2*pi*f2*time))
Rs src rfin 50
Xdut rfin rfout low_range lowest_range vdd 0 haclna
Cmix rfout 0 200f
Rmix rfout 0 1k
Vrange range 0 dc {vdd}
Rrange range low_range 1k
Vlowest lowest 0 dc 0
Rlowest lowest lowest_range 1k

* same solver settings as the model bench's two-tone
.options klu chgtol=1e-11

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(rfin) v(xdut.xcore.xinput.gate) v(xdut.s1) v(xdut.d1) v(xdut.s2) v(xdut.d2)
+ v(xdut.xcore.xgain.gate) v(xdut.xcore.xgain.x) v(xdut.d3) v(rfout)
+ @n.xdut.xcore.xinput.xm1_1.nsg13_lv_nmos[ids] @n.xdut.xcore.xinput.xm2_1.nsg13_lv_nmos[ids]
+ @n.xdut.xcore.xgain.xm3_1.nsg13_lv_nmos[ids]

* settle for 4 ns, then read 10 ns at 16 points a period of the upper tone
tran 10.96p 14.002n 3.978n 10.96p

* name each node, and scale one cell's current to its device
let rfin = v(rfin)
let gate1 = v(xdut.xcore.xinput.gate)
let s1 = v(xdut.s1)
let d1 = v(xdut.d1)
let s2 = v(xdut.s2)
let d2 = v(xdut.d2)
let gate3 = v(xdut.xcore.xgain.gate)
let x = v(xdut.xcore.xgain.x)
let d3 = v(xdut.d3)
let out = v(rfout)
let i1 = 8*@n.xdut.xcore.xinput.xm1_1.nsg13_lv_nmos[ids]
let i2 = 8*@n.xdut.xcore.xinput.xm2_1.nsg13_lv_nmos[ids]
let i3 = 10*@n.xdut.xcore.xgain.xm3_1.nsg13_lv_nmos[ids]
wrdata nodes.txt rfin gate1 s1 d1 s2 d2 gate3 x d3 out i1 i2 i3
.endc
.end

Input stage block bench
.include $ROOT/spice/lna_input.spice
Vdd vdd1 0 {vdd}
Vb1 vb1 0 {vb1}
Vb2 vb2 0 {vb2}
.param vb1=0.51 vb2=0.50 lg=2.2n ls=0.9n ld=5n ldown=2.9n

* source and stage
Vs src 0 dc 0 ac 1
Rs src rfin 50 noisy=0
Xlg rfin g1 coil l={lg} q=10
Xls s1 0 coil l={ls} q=10
Xld d1 vdd1 coil l={ld} q=10
Xldown s2 0 coil l={ldown} q=10
Xdut g1 s1 d1 s2 d2 vb1 vb2 vdd1 0 lna_input

* cascode drain held at the rail, its current read by a noiseless transresistance
Vd2 vdd1 d2x 0
Hsense sense 0 Vd2 100
Rd2 d2x d2 1m

.control
set num_threads=1
op
* M1 and M2 are eight equal RF cells each
let i1 = 8000*@n.xdut.xm1_1.nsg13_lv_nmos[ids]
let i2 = 8000*@n.xdut.xm2_1.nsg13_lv_nmos[ids]
let gm1 = 8000*@n.xdut.xm1_1.nsg13_lv_nmos[gm]
let gm2 = 8000*@n.xdut.xm2_1.nsg13_lv_nmos[gm]
echo "i_m1_ma = $&i1"
echo "i_m2_ma = $&i2"
echo "gm_m1_ms = $&gm1"
echo "gm_m2_ms = $&gm2"
ac lin 21 5.6e9 5.8e9
let s11 = 2*v(rfin) - 1
let s11_db = db(s11)
let gmv = 1000*mag(i(vd2))/0.5
meas ac s11_max max s11_db
meas ac s11_min min s11_db
meas ac gm_vin_min min gmv
meas ac gm_vin_max max gmv
echo "s11_max_db = $&s11_max"
echo "s11_min_db = $&s11_min"
echo "gm_vin_min_ms = $&gm_vin_min"
echo "gm_vin_max_ms = $&gm_vin_max"
noise v(sense) Vs lin 3 5.6e9 5.8e9 1
setplot noise1
let nf = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
let nf_max = vecmax(nf)
echo "nf1_db = $&nf_max"
.endc
.end

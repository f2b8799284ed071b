haclna small-signal gain, steps and input match
.include $ROOT/spice/haclna_core.spice
.include $ROOT/spice/haclna.spice

* supply, source, mixer load and range control
Vsup sup 0 {vdd}
Rrail sup vdd 1
Vs src 0 dc 0 ac 1
Rs src rfin 50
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

* high range
op
let idd = -1000*i(vsup)
echo "idd_ma = $&idd"
let vhigh = v(sup)
set vhigh = $&vhigh
ac lin 21 5.6e9 5.8e9
let gain = db(v(rfout)/0.5)
let s11 = db(2*v(rfin) - 1)
meas ac gain_high_db min gain
meas ac gain_high_max max gain
meas ac s11_high max s11
echo "gain_high_db = $&gain_high_db"
echo "gain_high_max_db = $&gain_high_max"
echo "s11_db = $&s11_high"
let gain_high = gain

* low range
alter vrange dc = $vhigh
ac lin 21 5.6e9 5.8e9
let gain = db(v(rfout)/0.5)
let s11 = db(2*v(rfin) - 1)
let step = ac1.gain_high - gain
meas ac gain_low_db min gain
meas ac s11_low max s11
meas ac step_least min step
meas ac step_greatest max step
echo "gain_low_db = $&gain_low_db"
echo "s11_db = $&s11_low"
echo "step_db = $&step_least"
echo "step_db = $&step_greatest"
let gain_low = gain

* lowest range, with low_range released, since lowest_range alone selects it
alter vrange dc = 0
alter vlowest dc = $vhigh
ac lin 21 5.6e9 5.8e9
let gain = db(v(rfout)/0.5)
let s11 = db(2*v(rfin) - 1)
let step2 = ac2.gain_low - gain
meas ac gain_lowest_db min gain
meas ac s11_lowest max s11
meas ac step2_least min step2
meas ac step2_greatest max step2
echo "gain_lowest_db = $&gain_lowest_db"
echo "s11_db = $&s11_lowest"
echo "step2_db = $&step2_least"
echo "step2_db = $&step2_greatest"
.endc
.end

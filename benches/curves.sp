haclna gain, input match and noise figure from 4 to 8 GHz, every range, for plots
.include $ROOT/spice/haclna_core.spice
.include $ROOT/spice/haclna.spice

* supply, noiseless source, mixer load and range control
Vsup sup 0 {vdd}
Rrail sup vdd 1
Vs src 0 dc 0 ac 1
Rs src rfin 50 noisy=0
Xdut rfin rfout low_range lowest_range vdd 0 haclna
Cmix rfout 0 200f
Rmix rfout 0 1k
Vrange range 0 dc 0
Rrange range low_range 1k
Vlowest lowest 0 dc 0
Rlowest lowest lowest_range 1k

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* high range
op
let vhigh = v(sup)
set vhigh = $&vhigh
ac lin 81 4e9 8e9
let gain_db = db(v(rfout)/0.5)
let s11_db = db(2*v(rfin) - 1)
wrdata curves_high.txt gain_db s11_db
meas ac gain_high_5p7_db find gain_db at=5.7e9
echo "gain_high_5p7_db = $&gain_high_5p7_db"

* noise figure, high range
noise v(rfout) Vs lin 81 4e9 8e9 1
setplot noise1
wrdata noise_high.txt inoise_spectrum

* low range
alter vrange dc = $vhigh
ac lin 81 4e9 8e9
let gain_db = db(v(rfout)/0.5)
let s11_db = db(2*v(rfin) - 1)
wrdata curves_low.txt gain_db s11_db
meas ac gain_low_5p7_db find gain_db at=5.7e9
echo "gain_low_5p7_db = $&gain_low_5p7_db"

* lowest range, with low_range released
alter vrange dc = 0
alter vlowest dc = $vhigh
ac lin 81 4e9 8e9
let gain_db = db(v(rfout)/0.5)
let s11_db = db(2*v(rfin) - 1)
wrdata curves_lowest.txt gain_db s11_db
meas ac gain_lowest_5p7_db find gain_db at=5.7e9
echo "gain_lowest_5p7_db = $&gain_lowest_5p7_db"
.endc
.end

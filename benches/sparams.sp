haclna 50 Ohm S-parameters of the amplifier alone, every range
.include $ROOT/spice/haclna_core.spice
.include $ROOT/spice/haclna.spice

* supply, 50 Ohm ports and range control
Vsup sup 0 {vdd}
Rrail sup vdd 1
Vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
Vp2 rfout 0 dc 0 ac 0 portnum 2 z0 50
Xdut rfin rfout low_range lowest_range vdd 0 haclna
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
sp lin 191 1e9 20e9
wrdata sparam_high.txt real(S_1_1) imag(S_1_1) real(S_1_2) imag(S_1_2) real(S_2_1) imag(S_2_1) real(S_2_2) imag(S_2_2)
let s21_db = db(S_2_1)
meas sp s21_high_5p7_db find s21_db at=5.7e9
echo "s21_high_5p7_db = $&s21_high_5p7_db"
let s22_db = db(S_2_2)
let zout = 50*(1 + S_2_2)/(1 - S_2_2)
let zout_re = real(zout)
let zout_im = imag(zout)
meas sp s22_high_5p7_db find s22_db at=5.7e9
meas sp zout_high_re_ohm find zout_re at=5.7e9
meas sp zout_high_im_ohm find zout_im at=5.7e9
echo "s22_high_5p7_db = $&s22_high_5p7_db"
echo "zout_high_re_ohm = $&zout_high_re_ohm"
echo "zout_high_im_ohm = $&zout_high_im_ohm"

* low range
alter vrange dc = $vhigh
sp lin 191 1e9 20e9
wrdata sparam_low.txt real(S_1_1) imag(S_1_1) real(S_1_2) imag(S_1_2) real(S_2_1) imag(S_2_1) real(S_2_2) imag(S_2_2)
let s21_db = db(S_2_1)
meas sp s21_low_5p7_db find s21_db at=5.7e9
echo "s21_low_5p7_db = $&s21_low_5p7_db"
let s22_db = db(S_2_2)
let zout = 50*(1 + S_2_2)/(1 - S_2_2)
let zout_re = real(zout)
let zout_im = imag(zout)
meas sp s22_low_5p7_db find s22_db at=5.7e9
meas sp zout_low_re_ohm find zout_re at=5.7e9
meas sp zout_low_im_ohm find zout_im at=5.7e9
echo "s22_low_5p7_db = $&s22_low_5p7_db"
echo "zout_low_re_ohm = $&zout_low_re_ohm"
echo "zout_low_im_ohm = $&zout_low_im_ohm"

* lowest range, with low_range released
alter vrange dc = 0
alter vlowest dc = $vhigh
sp lin 191 1e9 20e9
wrdata sparam_lowest.txt real(S_1_1) imag(S_1_1) real(S_1_2) imag(S_1_2) real(S_2_1) imag(S_2_1) real(S_2_2) imag(S_2_2)
let s21_db = db(S_2_1)
meas sp s21_lowest_5p7_db find s21_db at=5.7e9
echo "s21_lowest_5p7_db = $&s21_lowest_5p7_db"
let s22_db = db(S_2_2)
let zout = 50*(1 + S_2_2)/(1 - S_2_2)
let zout_re = real(zout)
let zout_im = imag(zout)
meas sp s22_lowest_5p7_db find s22_db at=5.7e9
meas sp zout_lowest_re_ohm find zout_re at=5.7e9
meas sp zout_lowest_im_ohm find zout_im at=5.7e9
echo "s22_lowest_5p7_db = $&s22_lowest_5p7_db"
echo "zout_lowest_re_ohm = $&zout_lowest_re_ohm"
echo "zout_lowest_im_ohm = $&zout_lowest_im_ohm"
.endc
.end

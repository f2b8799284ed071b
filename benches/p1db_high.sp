haclna input 1 dB compression, high range
.include $ROOT/spice/haclna_core.spice
.include $ROOT/spice/haclna.spice
.param f0=5.7e9 small_dbm=-42 start_dbm=-28 step_db=2 settle={24/f0} dwell={10/f0}

* supply, stepped tone, mixer load and range control
* The tone holds small_dbm until the tanks have settled, then rises from start_dbm by step_db
* every dwell. Vac carries only the .ac's 1 V, so v(src) is the open-circuit source in both runs.
Vsup sup 0 {vdd}
Rrail sup vdd 1
Bs tone 0 V = sqrt(400*pow(10, ((time < settle ? small_dbm : start_dbm + step_db*floor((time - settle)/dwell)) - 30)/10)) * sin(2*pi*f0*time)
Vac src tone dc 0 ac 1
Rs src rfin 50
Xdut rfin rfout low_range lowest_range vdd 0 haclna
Cmix rfout 0 200f
Rmix rfout 0 1k
Vrange range 0 dc 0
Rrange range low_range 1k
Vlowest lowest 0 dc 0
Rlowest lowest lowest_range 1k

* Solve with KLU, several times faster on the extracted core. Only .noise needs the default solver.
* Keep trtol at its default: at 20, 40 or 200 the compressed steps of the cold corners stopped
* with too small a time step.
* Hold chgtol at 1e-13: at the default 1e-14 the off steering cells' charges crawled, and
* ss_m40C_0v9_pbcs took over 20 minutes.
.options klu chgtol=1e-13

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* reference gain at the tone's frequency
ac lin 1 5.7e9 5.7e9
let h_re = real(v(rfout)/v(src))
let h_im = imag(v(rfout)/v(src))
wrdata ac.txt h_re h_im

* settling level and ten steps, 40 points a period
save v(src) v(rfout)
tran 4.386p 21.76n 0 4.386p
wrdata tone.txt v(src) v(rfout)
.endc
.end

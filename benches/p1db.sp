haclna input 1 dB compression, low range
.include $ROOT/spice/haclna_core.spice
.include $ROOT/spice/haclna.spice
.param f0=5.7e9 dwell=2.105263e-9 start_dbm=-31

* supply, stepped tone, mixer load and range control
Vsup sup 0 {vdd}
Rrail sup vdd 1
Bs src 0 V = sqrt(400*pow(10, (start_dbm + 2*floor(time/dwell) - 30)/10)) * sin(2*pi*f0*time)
Rs src rfin 50
Xdut rfin rfout low_range vdd 0 haclna
Cmix rfout 0 200f
Rmix rfout 0 1k
Vrange range 0 dc {vdd}
Rrange range low_range 1k

* Solve with KLU, several times faster on the extracted core. Only .noise needs the default solver.
.options klu

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(src) v(rfout)
tran 4.386p 25.27n 0 8.772p
wrdata tone.txt v(src) v(rfout)
.endc
.end

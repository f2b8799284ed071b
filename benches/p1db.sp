haclna input 1 dB compression, low range
.include $ROOT/spice/haclna_core.spice
.include $ROOT/spice/haclna.spice
.param f0=5.7e9 dwell={8/f0} start_dbm=-28

* supply, stepped tone, mixer load and range control
* The tone rises by 2.5 dB every 8 periods, from -28 to -8 dBm. Equal steps
* leave each one the same settling error, which the gain ratio cancels.
Vsup sup 0 {vdd}
Rrail sup vdd 1
Bs src 0 V = sqrt(400*pow(10, (start_dbm + 2.5*floor(time/dwell) - 30)/10)) * sin(2*pi*f0*time)
Rs src rfin 50
Xdut rfin rfout low_range vdd 0 haclna
Cmix rfout 0 200f
Rmix rfout 0 1k
Vrange range 0 dc {vdd}
Rrange range low_range 1k

* Solve with KLU, several times faster on the extracted core. Only .noise needs the default solver.
* Keep trtol at its default: at 20, 40 or 200 the compressed steps of the cold corners stopped
* with too small a time step.
.options klu

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(src) v(rfout)
tran 4.386p 12.634n 0 8.772p
wrdata tone.txt v(src) v(rfout)
.endc
.end

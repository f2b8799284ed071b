haclna noise figure, high range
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
noise v(rfout) Vs lin 21 5.6e9 5.8e9 1
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
.end

haclna noise shares, high range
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

* integrate 2 MHz around each spot frequency
noise v(rfout) Vs lin 2 5.599e9 5.601e9 1
setplot noise2
print all > shares_5p6.txt
noise v(rfout) Vs lin 2 5.699e9 5.701e9 1
setplot noise4
print all > shares_5p7.txt
noise v(rfout) Vs lin 2 5.799e9 5.801e9 1
setplot noise6
print all > shares_5p8.txt
.endc
.end

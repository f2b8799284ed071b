matched 6 dB T pad, noise at 290 K
* Z0 = 50 Ohm, K = 10^(6/20): series Z0 (K-1)/(K+1), shunt Z0 2K/(K^2-1)
.temp 16.85
Vs src 0 dc 0 ac 1
Rs src in 50 noisy=0
R1 in mid 16.614
R2 mid 0 66.931
R3 mid out 16.614
* load without noise, because the pad's noise figure excludes the next stage
Rl out 0 50 noisy=0
.control
set num_threads=1
noise v(out) vs lin 3 1e6 1e9
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata inoise.txt inoise_spectrum
.endc
.end

matched 3 dB pi pad, noise at 290 K
* Z0 = 50 Ohm, K = 10^(3/20): shunt Z0 (K+1)/(K-1), series Z0 (K^2-1)/(2K)
.temp 16.85
Vs src 0 dc 0 ac 1
Rs src in 50 noisy=0
R1 in 0 292.40
R2 in out 17.615
R3 out 0 292.40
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

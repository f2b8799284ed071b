matched 6 dB T pad between 50 Ohm ports, S-parameters
Vp1 in 0 dc 0 ac 1 portnum 1 z0 50
R1 in mid 16.614
R2 mid 0 66.931
R3 mid out 16.614
Vp2 out 0 dc 0 ac 0 portnum 2 z0 50
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
sp lin 5 1e9 20e9
wrdata sparam_pad.txt real(S_1_1) imag(S_1_1) real(S_1_2) imag(S_1_2) real(S_2_1) imag(S_2_1) real(S_2_2) imag(S_2_2)
.endc
.end

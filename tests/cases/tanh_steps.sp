tanh stage under a stepped 5.7 GHz tone
* The drive rises by 0.5 dB every 8 periods from 31.6 mV peak (-30 dBV),
* 64 steps in all. A low first step keeps the small-signal gain within
* 0.002 dB of the uncompressed one.
.param freq=5.7e9 dwell={8/freq} first_dbv=-30 step_db=0.5
Bx x 0 v = pow(10, ({first_dbv} + {step_db}*floor(time/{dwell}))/20) * sin(2*pi*{freq}*time)
By y 0 v = tanh(v(x))
.control
set num_threads=1
tran 2p 90n 0 4p
set wr_singlescale
set wr_vecnames
wrdata tanh.txt v(x) v(y)
.endc
.end

wrdata table with vector names
Vs in 0 dc 0 ac 1
R1 in out 1k
C1 out 0 1p
.control
set num_threads=1
ac dec 2 1e8 1e10
set wr_singlescale
set wr_vecnames
wrdata table.txt mag(v(out)) ph(v(out))
.endc
.end

haclna whole-circuit transient with range changes
.include $ROOT/spice/haclna_core.spice
.include $ROOT/spice/haclna.spice
.param f0=5.7e9 tone=6.325e-3

* supply ramp, tone bursts, mixer load and range control
* The lowest burst runs with low_range still asserted, since lowest_range alone selects the lowest range.
Vsup sup 0 pwl(0 0 1u {vdd})
Rrail sup vdd 1
Bs src 0 V = tone*sin(2*pi*f0*time)*((time > 3.097u && time < 3.1u) || (time > 3.197u && time < 3.2u) || (time > 3.297u && time < 3.3u) || (time > 3.407u && time < 3.41u) ? 1 : 0)
Rs src rfin 50
Xdut rfin rfout low_range lowest_range vdd 0 haclna
Cmix rfout 0 200f
Rmix rfout 0 1k
Vrange range 0 pulse(0 {vdd} 3.1u 100p 100p 200n 1)
Rrange range low_range 1k
Vlowest lowest 0 pulse(0 {vdd} 3.2u 100p 100p 100n 1)
Rlowest lowest lowest_range 1k

* time grid of the bursts
* Each burst has a pulse train of its own, connected to nothing else, whose corners are
* breakpoints 3 ns / 516 apart, under a thirtieth of a period. The tone is too small against
* the bias charges for reltol to set the step, and the settling part keeps steps of 5 ns.
.param corner={3n/516}
Vgrid1 grid1 0 pulse(0 1 3.097u {corner} {corner} {corner} {4*corner} 129)
Vgrid2 grid2 0 pulse(0 1 3.197u {corner} {corner} {corner} {4*corner} 129)
Vgrid3 grid3 0 pulse(0 1 3.297u {corner} {corner} {corner} {4*corner} 129)
Vgrid4 grid4 0 pulse(0 1 3.407u {corner} {corner} {corner} {4*corner} 129)

* Solve with KLU, several times faster on the extracted core. Only .noise needs the default solver.
* Hold reltol at 1e-3, because at 1e-4 the RF model's charge nodes stall the cold start-up in sub-ps steps.
* Hold chgtol at 1e-13, because at the default the off steering cells' charges took three times the
* time points.
.options klu reltol=1e-3 chgtol=1e-13

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(src) v(rfout)

* Stop 1 ns after the last burst. With the last grid corner at the stop time, the
* run at ss_m40C_0v9 had not finished after 15 minutes, and with corners past it
* ngspice stopped with too small a time step.
tran 1n 3.411u 0 5n
wrdata tone.txt v(src) v(rfout)
.endc
.end

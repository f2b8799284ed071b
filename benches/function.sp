haclna whole-circuit transient with range changes
.include $ROOT/spice/haclna_core.spice
.include $ROOT/spice/haclna.spice
.param f0=5.7e9 tone=6.325e-3

* supply ramp, tone bursts, mixer load and range control
Vsup sup 0 pwl(0 0 1u {vdd})
Rrail sup vdd 1
Bs src 0 V = tone*sin(2*pi*f0*time)*((time > 3.097u && time < 3.1u) || (time > 3.197u && time < 3.2u) || (time > 3.307u && time < 3.31u) ? 1 : 0)
Rs src rfin 50
Xdut rfin rfout low_range vdd 0 haclna
Cmix rfout 0 200f
Rmix rfout 0 1k
Vrange range 0 pulse(0 {vdd} 3.1u 100p 100p 100n 1)
Rrange range low_range 1k

* Step control for the bursts, connected to nothing else. The tone is too small
* against the bias charges for reltol to resolve it, and coarse steps alias it. A
* 1 V sine at twice the tone on its own 1 pF, on only during each burst, holds
* the steps near 15 a tone period there; the marker's corners are breakpoints
* that cut the step at each burst start, before it can alias the pacing sine.
Vmark mark 0 pwl(0 0 3.0965u 0 3.09651u 1 3.1u 1 3.10001u 0 3.1965u 0 3.19651u 1 3.2u 1 3.20001u 0 3.3065u 0 3.30651u 1)
Bpace pace 0 V = v(mark)*sin(4*pi*f0*time)
Cpace pace 0 1p

* Solve with KLU, several times faster on the extracted core. Only .noise needs the default solver.
* Hold reltol at 1e-3, because at 1e-4 the RF model's charge nodes stall the cold start-up in sub-ps steps.
.options klu reltol=1e-3

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(src) v(rfout)
tran 1n 3.31u 0 5n
wrdata tone.txt v(src) v(rfout)
.endc
.end

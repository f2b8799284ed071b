gain block bench
.param l2=0.73n lout=2.35n
.param ftone=5.7g pstart=-33 cycles=23

* supplies and M3 gate bias
Vdd1 vdd1 0 {vdd}
Vdd2 vdd2 0 {vdd}
Vb3 vb3 0 0.5

* input tone, stepped by 1 dB when steps is 1, else held at -40 dBm
Vsteps steps 0 0
Vac vin tone dc 0 ac 1
Btone tone 0 V = sqrt(0.1)*pow(10, (v(steps)*(pstart + floor(time*ftone/cycles)) + (1 - v(steps))*(-40))/20) * sin(2*pi*ftone*time)

* stage one stand-in
Gone 0 d2 vin 0 0.05
Cm2 d2 0 80f
Xl2 d2 vdd1 coil l={l2} q=10

* block under test
Xdut d2 d3 rfout mb_gate vb3 vdd2 0 lna_gain
Xlout d3 vdd2 coil l={lout} q=10
Iprobe 0 d3 dc 0 ac 0
Xrange low_range mb_gate vdd2 0 lna_range

* mixer load
Rmix rfout 0 1k
Cmix rfout 0 200f

* range control through 1 kOhm, toggled only in the settling run
Vlevel level 0 0
Venable enable 0 0
Vwave wave 0 dc 0 pwl(0 0 20n 0 20.1n {vdd} 220n {vdd} 220.1n 0)
Bctl ctl 0 V = v(level) + v(enable)*v(wave)
Rrange ctl low_range 1k

.control
set num_threads=1

* set the gm of M3 at 3.0 mA, tt_27C_1v2
let gmtarget = 0.038296

* run the first pass at 1.25 times the gm, as the constant-gm bias gives with its
* resistor at bcs, and the second at the gm itself
let factor = 1.25
let pass = 0
while pass < 2

* find vb3 for the gm, high range
  let lo = 0.3
  let hi = 0.85
  let k = 0
  while k < 24
    let mid = (lo + hi)/2
    set vnow = $&mid
    alter vb3 dc = $vnow
    op
    let g = @n.xdut.xm3.nsg13_lv_nmos[gm]
    if g > factor*gmtarget
      let hi = mid
    else
      let lo = mid
    end
    destroy all
    let k = k + 1
  end

  if pass = 0

* keep the headroom at bcs resistors
    op
    let margin_rbcs = v(xdut.x) - @n.xdut.xm3.nsg13_lv_nmos[vdss]
    let i_rbcs = @n.xdut.xm3.nsg13_lv_nmos[ids]*1e3
    set rbcs = "$&margin_rbcs"
    set irbcs = "$&i_rbcs"
    destroy all
    let factor = 1
  end
  let pass = pass + 1
end

* print the operating point, high range
op
let vsup = v(vdd2)
set vlevel = $&vsup
let vbias = v(vb3)
let i_m3 = @n.xdut.xm3.nsg13_lv_nmos[ids]*1e3
let gm_m3 = @n.xdut.xm3.nsg13_lv_nmos[gm]*1e3
let vx = v(xdut.x)
let vdsat3 = @n.xdut.xm3.nsg13_lv_nmos[vdss]
let vov3 = v(vb3) - @n.xdut.xm3.nsg13_lv_nmos[vth]
let vova = v(vdd2) - v(xdut.x) - @n.xdut.xma.nsg13_lv_nmos[vth]
let margin = vx - vdsat3
echo "vb3 = $&vbias"
echo "i_m3_ma = $&i_m3"
echo "gm_m3_ms = $&gm_m3"
echo "vx = $&vx"
echo "vdsat_m3 = $&vdsat3"
echo "vov_m3 = $&vov3"
echo "vov_ma = $&vova"
echo "x_margin = $&margin"
echo "i_m3_rbcs_ma = $irbcs"
echo "x_margin_rbcs = $rbcs"

* measure the d2 tank, high range
ac lin 701 3g 10g
let peak2 = vecmax(vdb(d2))
meas ac low2 when vdb(d2)=peak2-3 rise=1
meas ac high2 when vdb(d2)=peak2-3 fall=1
let fd2 = sqrt(low2*high2)/1e9
let qd2 = sqrt(low2*high2)/(high2 - low2)
echo "f_d2_ghz = $&fd2"
echo "q_d2 = $&qd2"

* measure the d3 tank from a probe current, high range
alter @vac[acmag] = 0
alter @iprobe[acmag] = 1
ac lin 701 3g 10g
let peak3 = vecmax(vdb(d3))
meas ac low3 when vdb(d3)=peak3-3 rise=1
meas ac high3 when vdb(d3)=peak3-3 fall=1
let fd3 = sqrt(low3*high3)/1e9
let qd3 = sqrt(low3*high3)/(high3 - low3)
echo "f_d3_ghz = $&fd3"
echo "q_d3 = $&qd3"
alter @vac[acmag] = 1
alter @iprobe[acmag] = 0

* sweep the band, high range
ac lin 21 5.6g 5.8g
let g3 = vdb(xdut.gate)
let gainh = vdb(rfout)
let g3min = vecmin(g3)
let g3max = vecmax(g3)
let d2max = vecmax(vdb(d2))
let ghmin = vecmin(gainh)
let ghmax = vecmax(gainh)
echo "g3_db_min = $&g3min"
echo "g3_db_max = $&g3max"
echo "d2_db_max = $&d2max"
echo "gain_high_db = $&ghmin"
echo "gain_high_db_max = $&ghmax"
set plothigh = $curplot

* sweep the band, low range
alter vlevel dc = $vlevel
ac lin 21 5.6g 5.8g
let gainl = vdb(rfout)
let step = {$plothigh}.gainh - gainl
let glmin = vecmin(gainl)
let stmin = vecmin(step)
let stmax = vecmax(step)
echo "gain_low_db = $&glmin"
echo "step_db_min = $&stmin"
echo "step_db_max = $&stmax"

* step the tone from -33 dBm, low range
alter vsteps dc = 1
tran 4.386p 96.83n 0 4.386p
linearize v(rfout)
let period = 1/5.7e9
let phase = 2*pi*5.7e9*time
let vcos = v(rfout)*cos(phase)
let vsin = v(rfout)*sin(phase)

* take the fundamental over the last 11 cycles of each step
let gains = vector(24)
let k = 0
while k < 24
  let window = (time ge (23*k + 12)*period) * (time lt 23*(k + 1)*period)
  let amp = 2*sqrt(mean(vcos*window)^2 + mean(vsin*window)^2)/mean(window)
  let gains[k] = 20*log10(amp/(sqrt(0.1)*10^((-33 + k)/20)))
  if k = 11
    let swing = amp
  end
  let k = k + 1
end

* find the 1 dB point against -32 dBm, because the first step only starts the tanks
let p1db = 0
let k = 2
while k < 24
  if p1db = 0
    if gains[k] < gains[1] - 1
      let p1db = -33 + k - 1 + (gains[k-1] - gains[1] + 1)/(gains[k-1] - gains[k])
    end
  end
  let k = k + 1
end
if p1db = 0
  echo "no 1 dB compression up to -10 dBm"
else
  echo "p1db_dbm = $&p1db"
end
echo "swing_low_v = $&swing"

* toggle the range at 20 ns and 220 ns, -40 dBm tone
alter vsteps dc = 0
alter vlevel dc = 0
alter venable dc = 1
tran 4.386p 402n 0 4.386p
linearize v(rfout)
let period = 1/5.7e9
let phase = 2*pi*5.7e9*time
let vcos = v(rfout)*cos(phase)
let vsin = v(rfout)*sin(phase)

* compare the gain 100 ns after each toggle with the gain just before the next
let starts = vector(4)
let starts[0] = 120n
let starts[1] = 200n
let starts[2] = 320n
let starts[3] = 400n - 11*period
let amps = vector(4)
let k = 0
while k < 4
  let window = (time ge starts[k]) * (time lt starts[k] + 11*period)
  let amps[k] = 2*sqrt(mean(vcos*window)^2 + mean(vsin*window)^2)/mean(window)
  let k = k + 1
end
let settle_low = abs(20*log10(amps[0]/amps[1]))
let settle_high = abs(20*log10(amps[2]/amps[3]))
echo "settle_low_db = $&settle_low"
echo "settle_high_db = $&settle_high"
.endc
.end

gain block bench
.include $ROOT/spice/lna_gain.spice
.include $ROOT/spice/lna_range.spice
.include $ROOT/spice/lna_bias.spice
.param l2=1.62n lout=2.2n

* supplies and M3 gate bias
Vdd1 vdd1 0 {vdd}
Vdd2 vdd2 0 {vdd}
Vb3 vb3 0 0.5

* bias generator, its vb3 read for the headroom of node x
Vsupply supply 0 {vdd}
Xbias vb1_bias vb2_bias vb3_bias supply 0 lna_bias

* small-signal drive
Vac vin 0 dc 0 ac 1

* stage one stand-in, M2 drain and the extracted d2 wiring
Gone 0 d2 vin 0 0.05
Cm2 d2 0 155f
Xl2 d2 vdd1 coil l={l2} q=10

* block under test
Xdut d2 d3 rfout mb1_gate mb2_gate vb3 vdd2 0 lna_gain
Xlout d3 vdd2 coil l={lout} q=10
Iprobe 0 d3 dc 0 ac 0
Xrange low_range lowest_range mb1_gate mb2_gate vdd2 0 lna_range

* d3 to vdd2 through a sense source, 1 aF until the share of Ma's current is read
Vsense d3 sense dc 0
Cshort sense vdd2 1a

* mixer load
Rmix rfout 0 1k
Cmix rfout 0 200f

* range control through 1 kOhm
Vlevel level 0 0
Rrange level low_range 1k
Vlowest lowest 0 0
Rlowest lowest lowest_range 1k

.control
set num_threads=1

* keep only the nodes that the figures read
save rfout d2 d3 xdut.gate xdut.x vdd2 vb3 vb3_bias vsense#branch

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
    * M3 is ten equal RF cells
    let g = 10*@n.xdut.xm3_1.nsg13_lv_nmos[gm]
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
    let margin_rbcs = v(xdut.x) - @n.xdut.xm3_1.nsg13_lv_nmos[vdss]
    let i_rbcs = 10*@n.xdut.xm3_1.nsg13_lv_nmos[ids]*1e3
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
let i_m3 = 10*@n.xdut.xm3_1.nsg13_lv_nmos[ids]*1e3
let gm_m3 = 10*@n.xdut.xm3_1.nsg13_lv_nmos[gm]*1e3
let vx = v(xdut.x)
let vdsat3 = @n.xdut.xm3_1.nsg13_lv_nmos[vdss]
let vov3 = v(vb3) - @n.xdut.xm3_1.nsg13_lv_nmos[vth]
let vova = v(vdd2) - v(xdut.x) - @n.xdut.xma_1.nsg13_lv_nmos[vth]
let margin = vx - vdsat3
echo "vb3 = $&vbias"
echo "i_m3_ma = $&i_m3"
echo "gm_m3_ms = $&gm_m3"
let gm3_siemens = gm_m3/1000
set gm3 = $&gm3_siemens
echo "vx = $&vx"
echo "vdsat_m3 = $&vdsat3"
echo "vov_m3 = $&vov3"
echo "vov_ma = $&vova"
echo "x_margin = $&margin"
echo "i_m3_rbcs_ma = $irbcs"
echo "x_margin_rbcs = $rbcs"

* repeat the operating point with vb3 from the bias generator, then restore it
let vsearch = v(vb3)
set vsearch = $&vsearch
let vgen = v(vb3_bias)
set vgen = $&vgen
alter vb3 dc = $vgen
op
let i_m3_bias = 10*@n.xdut.xm3_1.nsg13_lv_nmos[ids]*1e3
let margin_bias = v(xdut.x) - @n.xdut.xm3_1.nsg13_lv_nmos[vdss]
echo "i_m3_bias_ma = $&i_m3_bias"
echo "x_margin_bias = $&margin_bias"
alter vb3 dc = $vsearch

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
set plotlow = $curplot

* sweep the band, lowest range, with low_range released
alter vlevel dc = 0
alter vlowest dc = $vlevel
ac lin 21 5.6g 5.8g
let gainw = vdb(rfout)
let step2 = {$plotlow}.gainl - gainw
let gwmin = vecmin(gainw)
let st2min = vecmin(step2)
let st2max = vecmax(step2)
echo "gain_lowest_db = $&gwmin"
echo "step2_db_min = $&st2min"
echo "step2_db_max = $&st2max"

* share of M3's channel current at 5.7 GHz that reaches Ma, d3 shorted to vdd2
* With d3 held still, Rl and Cout carry no signal, so the sense source reads Ma's drain current.
alter cshort = 1u
alter vlowest dc = 0
ac lin 1 5.7g 5.7g
let share = mag(i(vsense))/($gm3*mag(v(xdut.gate)))
echo "ma_share_high = $&share"
alter vlevel dc = $vlevel
ac lin 1 5.7g 5.7g
let share = mag(i(vsense))/($gm3*mag(v(xdut.gate)))
echo "ma_share_low = $&share"
alter vlowest dc = $vlevel
ac lin 1 5.7g 5.7g
let share = mag(i(vsense))/($gm3*mag(v(xdut.gate)))
echo "ma_share_lowest = $&share"
.endc
.end

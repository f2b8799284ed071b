Bias block bench
.include $ROOT/spice/lna_bias.spice

* supply ramp through the rail, bias cell fed through a current probe
Vsupply supply 0 PWL(0 0 10u {vdd})
Rrail supply vdd 1
Vbias vdd bias_supply 0
Xdut vb1 vb2 vb3 bias_supply 0 lna_bias

* stage rails and coil losses as in haclna_core and haclna
* Keep the coil values equal to those of haclna, because the loss of Ls and the VGS of Ma set the copies' currents.
XRf1 vdd vdd1 0 rppd w=20u l=0.5u b=0
XRf2 vdd vdd2 0 rppd w=20u l=0.5u b=0
Xld d1 vdd1 coil l=5n q=10
Xls s1 sense1 coil l=0.9n q=10
Xl2 d2 vdd1 coil l=1.62n q=10
Xldown s2 sense2 coil l=2.9n q=10
Xlout d3 vdd2 coil l=2.2n q=10

* M1 copy, eight RF cells behind the gate resistor
XRB1 vb1 g1 0 rppd w=0.5u l=20u b=0
XM1_1 d1 g1 s1 0 sg13_lv_nmos w=30u l=0.15u ng=6 rfmode=1
XM1_2 d1 g1 s1 0 sg13_lv_nmos w=30u l=0.15u ng=6 rfmode=1
XM1_3 d1 g1 s1 0 sg13_lv_nmos w=30u l=0.15u ng=6 rfmode=1
XM1_4 d1 g1 s1 0 sg13_lv_nmos w=30u l=0.15u ng=6 rfmode=1
XM1_5 d1 g1 s1 0 sg13_lv_nmos w=30u l=0.15u ng=6 rfmode=1
XM1_6 d1 g1 s1 0 sg13_lv_nmos w=30u l=0.15u ng=6 rfmode=1
XM1_7 d1 g1 s1 0 sg13_lv_nmos w=30u l=0.15u ng=6 rfmode=1
XM1_8 d1 g1 s1 0 sg13_lv_nmos w=30u l=0.15u ng=6 rfmode=1
Vm1 sense1 0 0

* M2 copy, eight RF cells with the gate bypassed at the devices
XM2_1 d2 vb2 s2 0 sg13_lv_nmos w=25u l=0.15u ng=5 rfmode=1
XM2_2 d2 vb2 s2 0 sg13_lv_nmos w=25u l=0.15u ng=5 rfmode=1
XM2_3 d2 vb2 s2 0 sg13_lv_nmos w=25u l=0.15u ng=5 rfmode=1
XM2_4 d2 vb2 s2 0 sg13_lv_nmos w=25u l=0.15u ng=5 rfmode=1
XM2_5 d2 vb2 s2 0 sg13_lv_nmos w=25u l=0.15u ng=5 rfmode=1
XM2_6 d2 vb2 s2 0 sg13_lv_nmos w=25u l=0.15u ng=5 rfmode=1
XM2_7 d2 vb2 s2 0 sg13_lv_nmos w=25u l=0.15u ng=5 rfmode=1
XM2_8 d2 vb2 s2 0 sg13_lv_nmos w=25u l=0.15u ng=5 rfmode=1
XC2 vb2 0 cap_cmim w=40u l=40u
Vm2 sense2 0 0

* M3 copy under Ma, which sets node x
XRB3 vb3 g3 0 rppd w=0.5u l=12u b=0
XM3_1 x g3 sense3 0 sg13_lv_nmos w=30u l=0.15u ng=6 rfmode=1
XM3_2 x g3 sense3 0 sg13_lv_nmos w=30u l=0.15u ng=6 rfmode=1
XM3_3 x g3 sense3 0 sg13_lv_nmos w=30u l=0.15u ng=6 rfmode=1
XM3_4 x g3 sense3 0 sg13_lv_nmos w=30u l=0.15u ng=6 rfmode=1
XM3_5 x g3 sense3 0 sg13_lv_nmos w=30u l=0.15u ng=6 rfmode=1
XM3_6 x g3 sense3 0 sg13_lv_nmos w=30u l=0.15u ng=6 rfmode=1
XM3_7 x g3 sense3 0 sg13_lv_nmos w=30u l=0.15u ng=6 rfmode=1
XM3_8 x g3 sense3 0 sg13_lv_nmos w=30u l=0.15u ng=6 rfmode=1
XM3_9 x g3 sense3 0 sg13_lv_nmos w=30u l=0.15u ng=6 rfmode=1
XM3_10 x g3 sense3 0 sg13_lv_nmos w=30u l=0.15u ng=6 rfmode=1
Vm3 sense3 0 0
XMA_1 d3 vdd2 x 0 sg13_lv_nmos w=30u l=0.13u ng=6 rfmode=1
XMA_2 d3 vdd2 x 0 sg13_lv_nmos w=30u l=0.13u ng=6 rfmode=1
XMA_3 d3 vdd2 x 0 sg13_lv_nmos w=30u l=0.13u ng=6 rfmode=1
XMA_4 d3 vdd2 x 0 sg13_lv_nmos w=30u l=0.13u ng=6 rfmode=1
XMA_5 d3 vdd2 x 0 sg13_lv_nmos w=30u l=0.13u ng=6 rfmode=1
XMA_6 d3 vdd2 x 0 sg13_lv_nmos w=30u l=0.13u ng=6 rfmode=1
XMA_7 d3 vdd2 x 0 sg13_lv_nmos w=30u l=0.13u ng=6 rfmode=1
XMA_8 d3 vdd2 x 0 sg13_lv_nmos w=30u l=0.13u ng=6 rfmode=1

.control
set num_threads=1

* keep what the figures need
save vb1 vb2 vb3 i(vbias) i(vm1) i(vm2) i(vm3)
save @n.xm1_1.nsg13_lv_nmos[gm] @n.xm1_2.nsg13_lv_nmos[gm] @n.xm1_3.nsg13_lv_nmos[gm] @n.xm1_4.nsg13_lv_nmos[gm] @n.xm1_5.nsg13_lv_nmos[gm] @n.xm1_6.nsg13_lv_nmos[gm] @n.xm1_7.nsg13_lv_nmos[gm] @n.xm1_8.nsg13_lv_nmos[gm]
save @n.xm2_1.nsg13_lv_nmos[gm] @n.xm2_2.nsg13_lv_nmos[gm] @n.xm2_3.nsg13_lv_nmos[gm] @n.xm2_4.nsg13_lv_nmos[gm] @n.xm2_5.nsg13_lv_nmos[gm] @n.xm2_6.nsg13_lv_nmos[gm] @n.xm2_7.nsg13_lv_nmos[gm] @n.xm2_8.nsg13_lv_nmos[gm]
save @n.xm3_1.nsg13_lv_nmos[gm] @n.xm3_2.nsg13_lv_nmos[gm] @n.xm3_3.nsg13_lv_nmos[gm] @n.xm3_4.nsg13_lv_nmos[gm] @n.xm3_5.nsg13_lv_nmos[gm] @n.xm3_6.nsg13_lv_nmos[gm] @n.xm3_7.nsg13_lv_nmos[gm] @n.xm3_8.nsg13_lv_nmos[gm] @n.xm3_9.nsg13_lv_nmos[gm] @n.xm3_10.nsg13_lv_nmos[gm]
save @n.xdut.xms3.nsg13_lv_nmos[ids] @n.xdut.xmp1.nsg13_lv_pmos[ids] @n.xdut.xmp2.nsg13_lv_pmos[ids]
save x @n.xm3_1.nsg13_lv_nmos[vdss]
save @n.xdut.xmn1_1.nsg13_lv_nmos[vds] @n.xdut.xmn1_1.nsg13_lv_nmos[vdss]
save @n.xdut.xmn2_1.nsg13_lv_nmos[vds] @n.xdut.xmn2_1.nsg13_lv_nmos[vdss]
save @n.xdut.xmc1.nsg13_lv_nmos[vds] @n.xdut.xmc1.nsg13_lv_nmos[vdss]
save @n.xdut.xmc2.nsg13_lv_nmos[vds] @n.xdut.xmc2.nsg13_lv_nmos[vdss]
save @n.xdut.xmp1.nsg13_lv_pmos[vds] @n.xdut.xmp1.nsg13_lv_pmos[vdss]
save @n.xdut.xmp2.nsg13_lv_pmos[vds] @n.xdut.xmp2.nsg13_lv_pmos[vdss]
save @n.xdut.xmp3.nsg13_lv_pmos[vds] @n.xdut.xmp3.nsg13_lv_pmos[vdss]
save @n.xdut.xmp4.nsg13_lv_pmos[vds] @n.xdut.xmp4.nsg13_lv_pmos[vdss]
save @n.xdut.xmp5.nsg13_lv_pmos[vds] @n.xdut.xmp5.nsg13_lv_pmos[vdss]

* ramp, then hold
tran 10n 16u
let last = length(time) - 1

* report copy currents and gm
let i_m1_ma = 1000*i(vm1)[last]
let i_m2_ma = 1000*i(vm2)[last]
let i_m3_ma = 1000*i(vm3)[last]
let gm_m1_ms = 1000*(@n.xm1_1.nsg13_lv_nmos[gm][last] + @n.xm1_2.nsg13_lv_nmos[gm][last] + @n.xm1_3.nsg13_lv_nmos[gm][last] + @n.xm1_4.nsg13_lv_nmos[gm][last] + @n.xm1_5.nsg13_lv_nmos[gm][last] + @n.xm1_6.nsg13_lv_nmos[gm][last] + @n.xm1_7.nsg13_lv_nmos[gm][last] + @n.xm1_8.nsg13_lv_nmos[gm][last])
let gm_m2_ms = 1000*(@n.xm2_1.nsg13_lv_nmos[gm][last] + @n.xm2_2.nsg13_lv_nmos[gm][last] + @n.xm2_3.nsg13_lv_nmos[gm][last] + @n.xm2_4.nsg13_lv_nmos[gm][last] + @n.xm2_5.nsg13_lv_nmos[gm][last] + @n.xm2_6.nsg13_lv_nmos[gm][last] + @n.xm2_7.nsg13_lv_nmos[gm][last] + @n.xm2_8.nsg13_lv_nmos[gm][last])
let gm_m3_ms = 1000*(@n.xm3_1.nsg13_lv_nmos[gm][last] + @n.xm3_2.nsg13_lv_nmos[gm][last] + @n.xm3_3.nsg13_lv_nmos[gm][last] + @n.xm3_4.nsg13_lv_nmos[gm][last] + @n.xm3_5.nsg13_lv_nmos[gm][last] + @n.xm3_6.nsg13_lv_nmos[gm][last] + @n.xm3_7.nsg13_lv_nmos[gm][last] + @n.xm3_8.nsg13_lv_nmos[gm][last] + @n.xm3_9.nsg13_lv_nmos[gm][last] + @n.xm3_10.nsg13_lv_nmos[gm][last])
echo "i_m1_ma = $&i_m1_ma"
echo "i_m2_ma = $&i_m2_ma"
echo "i_m3_ma = $&i_m3_ma"
echo "gm_m1_ms = $&gm_m1_ms"
echo "gm_m2_ms = $&gm_m2_ms"
echo "gm_m3_ms = $&gm_m3_ms"

* report supply and start-up currents
let idd_bias_ma = 1000*i(vbias)[last]
let idd_total_ma = i_m1_ma + i_m2_ma + i_m3_ma + idd_bias_ma
let core_ua = 1e6*(abs(@n.xdut.xmp1.nsg13_lv_pmos[ids][last]) + abs(@n.xdut.xmp2.nsg13_lv_pmos[ids][last]))
let startup_pct = 100*abs(@n.xdut.xms3.nsg13_lv_nmos[ids][last])/(1e-6*core_ua)
echo "idd_bias_ma = $&idd_bias_ma"
echo "idd_total_ma = $&idd_total_ma"
echo "core_ua = $&core_ua"
echo "startup_pct = $&startup_pct"

* report bias voltages
let vb1_final = vb1[last]
let vb2_final = vb2[last]
let vb3_final = vb3[last]
echo "vb1 = $&vb1_final"
echo "vb2 = $&vb2_final"
echo "vb3 = $&vb3_final"

* find the last sample after the ramp with any bias outside 1 %
let ramp_end = 10u
let settle = 0
let k = 0
while k <= last
  if time[k] > ramp_end
    let error1 = abs(vb1[k] - vb1_final)/vb1_final
    let error2 = abs(vb2[k] - vb2_final)/vb2_final
    let error3 = abs(vb3[k] - vb3_final)/vb3_final
    if error1 > 0.01 | error2 > 0.01 | error3 > 0.01
      let settle = time[k] - ramp_end
    end
  end
  let k = k + 1
end
let settle_us = 1e6*settle
echo "settle_us = $&settle_us"

* report the saturation margins of the core and mirror
let margin_mn2_mv = 1000*(abs(@n.xdut.xmn2_1.nsg13_lv_nmos[vds][last]) - abs(@n.xdut.xmn2_1.nsg13_lv_nmos[vdss][last]))
let margin_mc2_mv = 1000*(abs(@n.xdut.xmc2.nsg13_lv_nmos[vds][last]) - abs(@n.xdut.xmc2.nsg13_lv_nmos[vdss][last]))
let margin_mn1_mv = 1000*(abs(@n.xdut.xmn1_1.nsg13_lv_nmos[vds][last]) - abs(@n.xdut.xmn1_1.nsg13_lv_nmos[vdss][last]))
let margin_mc1_mv = 1000*(abs(@n.xdut.xmc1.nsg13_lv_nmos[vds][last]) - abs(@n.xdut.xmc1.nsg13_lv_nmos[vdss][last]))
let vds_margin_mv = min(margin_mn2_mv, margin_mc2_mv)
let vds_margin_mv = min(vds_margin_mv, margin_mn1_mv)
let vds_margin_mv = min(vds_margin_mv, margin_mc1_mv)
let vds_margin_mv = min(vds_margin_mv, 1000*(abs(@n.xdut.xmp1.nsg13_lv_pmos[vds][last]) - abs(@n.xdut.xmp1.nsg13_lv_pmos[vdss][last])))
let vds_margin_mv = min(vds_margin_mv, 1000*(abs(@n.xdut.xmp2.nsg13_lv_pmos[vds][last]) - abs(@n.xdut.xmp2.nsg13_lv_pmos[vdss][last])))
let vds_margin_mv = min(vds_margin_mv, 1000*(abs(@n.xdut.xmp3.nsg13_lv_pmos[vds][last]) - abs(@n.xdut.xmp3.nsg13_lv_pmos[vdss][last])))
let vds_margin_mv = min(vds_margin_mv, 1000*(abs(@n.xdut.xmp4.nsg13_lv_pmos[vds][last]) - abs(@n.xdut.xmp4.nsg13_lv_pmos[vdss][last])))
let vds_margin_mv = min(vds_margin_mv, 1000*(abs(@n.xdut.xmp5.nsg13_lv_pmos[vds][last]) - abs(@n.xdut.xmp5.nsg13_lv_pmos[vdss][last])))
echo "margin_mn2_mv = $&margin_mn2_mv"
echo "margin_mc2_mv = $&margin_mc2_mv"
echo "margin_mn1_mv = $&margin_mn1_mv"
echo "margin_mc1_mv = $&margin_mc1_mv"
echo "vds_margin_mv = $&vds_margin_mv"

* report node x above M3's VDSsat
let x_margin_mv = 1000*(x[last] - @n.xm3_1.nsg13_lv_nmos[vdss][last])
echo "x_margin_mv = $&x_margin_mv"
.endc
.end

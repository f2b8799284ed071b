Bias block bench
* copy drain voltages, M3 near 0.3 V away from 1.2 V
.param vd1={1.15*vdd/1.2} vd2={1.1*vdd/1.2} vd3={abs(vdd-1.2) < 0.01 ? 0.35 : 0.3}

* supply ramp through the rail
Vsupply supply 0 PWL(0 0 10u {vdd})
Rrail supply vdd 1
Xdut vb1 vb2 vb3 vdd 0 lna_bias

* M1 copy behind its gate resistor
XRB1 vb1 g1 0 rppd w=0.5u l=9.5u b=0
XM1 d1 g1 0 0 sg13_lv_nmos w=240u l=0.15u ng=48
Vd1 d1 0 PWL(0 0 10u {vd1})

* M2 copy over the Ldown drop, gate bypassed at the device
XM2 d2 vb2 s2 0 sg13_lv_nmos w=200u l=0.15u ng=40
XC2 vb2 0 cap_cmim w=36u l=36u
Rldown s2 0 10
Vd2 d2 0 PWL(0 0 10u {vd2})

* M3 copy behind its gate resistor
XRB3 vb3 g3 0 rppd w=0.5u l=9.5u b=0
XM3 d3 g3 0 0 sg13_lv_nmos w=300u l=0.15u ng=75
Vd3 d3 0 PWL(0 0 10u {vd3})

.control
set num_threads=1

* keep what the figures need
save vb1 vb2 vb3 i(vsupply) i(vd1) i(vd2) i(vd3)
save @n.xm1.nsg13_lv_nmos[gm] @n.xm2.nsg13_lv_nmos[gm] @n.xm3.nsg13_lv_nmos[gm]
save @n.xdut.xms3.nsg13_lv_pmos[ids] @n.xdut.xmn1.nsg13_lv_nmos[ids] @n.xdut.xmn2.nsg13_lv_nmos[ids]
save @n.xdut.xmn1.nsg13_lv_nmos[vds] @n.xdut.xmn1.nsg13_lv_nmos[vdss]
save @n.xdut.xmn2.nsg13_lv_nmos[vds] @n.xdut.xmn2.nsg13_lv_nmos[vdss]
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
let i_m1_ma = -1000*i(vd1)[last]
let i_m2_ma = -1000*i(vd2)[last]
let i_m3_ma = -1000*i(vd3)[last]
let gm_m1_ms = 1000*@n.xm1.nsg13_lv_nmos[gm][last]
let gm_m2_ms = 1000*@n.xm2.nsg13_lv_nmos[gm][last]
let gm_m3_ms = 1000*@n.xm3.nsg13_lv_nmos[gm][last]
echo "i_m1_ma = $&i_m1_ma"
echo "i_m2_ma = $&i_m2_ma"
echo "i_m3_ma = $&i_m3_ma"
echo "gm_m1_ms = $&gm_m1_ms"
echo "gm_m2_ms = $&gm_m2_ms"
echo "gm_m3_ms = $&gm_m3_ms"

* report supply and start-up currents
let idd_bias_ma = -1000*i(vsupply)[last]
let core_ua = 1e6*(@n.xdut.xmn1.nsg13_lv_nmos[ids][last] + @n.xdut.xmn2.nsg13_lv_nmos[ids][last])
let startup_pct = 100*abs(@n.xdut.xms3.nsg13_lv_pmos[ids][last])/(1e-6*core_ua)
echo "idd_bias_ma = $&idd_bias_ma"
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

* find the least saturation margin in the core and mirror
let margin = 10
let margin = min(margin, abs(@n.xdut.xmn1.nsg13_lv_nmos[vds][last]) - abs(@n.xdut.xmn1.nsg13_lv_nmos[vdss][last]))
let margin = min(margin, abs(@n.xdut.xmn2.nsg13_lv_nmos[vds][last]) - abs(@n.xdut.xmn2.nsg13_lv_nmos[vdss][last]))
let margin = min(margin, abs(@n.xdut.xmc1.nsg13_lv_nmos[vds][last]) - abs(@n.xdut.xmc1.nsg13_lv_nmos[vdss][last]))
let margin = min(margin, abs(@n.xdut.xmc2.nsg13_lv_nmos[vds][last]) - abs(@n.xdut.xmc2.nsg13_lv_nmos[vdss][last]))
let margin = min(margin, abs(@n.xdut.xmp1.nsg13_lv_pmos[vds][last]) - abs(@n.xdut.xmp1.nsg13_lv_pmos[vdss][last]))
let margin = min(margin, abs(@n.xdut.xmp2.nsg13_lv_pmos[vds][last]) - abs(@n.xdut.xmp2.nsg13_lv_pmos[vdss][last]))
let margin = min(margin, abs(@n.xdut.xmp3.nsg13_lv_pmos[vds][last]) - abs(@n.xdut.xmp3.nsg13_lv_pmos[vdss][last]))
let margin = min(margin, abs(@n.xdut.xmp4.nsg13_lv_pmos[vds][last]) - abs(@n.xdut.xmp4.nsg13_lv_pmos[vdss][last]))
let margin = min(margin, abs(@n.xdut.xmp5.nsg13_lv_pmos[vds][last]) - abs(@n.xdut.xmp5.nsg13_lv_pmos[vdss][last]))
let vds_margin_mv = 1000*margin
echo "vds_margin_mv = $&vds_margin_mv"
.endc
.end

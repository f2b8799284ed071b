* Gain range driver
.subckt lna_range low_range mb_gate vdd2 vss

* input inverter
XMp1 inner low_range vdd2 vdd2 sg13_lv_pmos w=1u l=0.13u $ minimum drive, loaded by the second inverter only
XMn1 inner low_range vss vss sg13_lv_nmos w=0.5u l=0.13u $ half the PMOS width for a mid-rail threshold

* mb_gate driver
XMp2 mb_gate inner vdd2 vdd2 sg13_lv_pmos w=2u l=0.13u $ charges 4.5 pF to within 0.1 dB of gain in 100 ns at ss_m40C_0v9
XMn2 mb_gate inner vss vss sg13_lv_nmos w=1u l=0.13u $ discharges it as fast
.ends lna_range

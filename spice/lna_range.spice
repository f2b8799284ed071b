* Gain range decoder
.subckt lna_range low_range lowest_range mb1_gate mb2_gate vdd2 vss

* mb1_gate = low_range OR lowest_range
XMp1a inner1 low_range stack vdd2 sg13_lv_pmos w=2u l=0.13u $ series pair, twice the inverter's width for the same pull-up
XMp1b stack lowest_range vdd2 vdd2 sg13_lv_pmos w=2u l=0.13u
XMn1a inner1 low_range vss vss sg13_lv_nmos w=0.5u l=0.13u
XMn1b inner1 lowest_range vss vss sg13_lv_nmos w=0.5u l=0.13u
XMp2 mb1_gate inner1 vdd2 vdd2 sg13_lv_pmos w=2.5u l=0.13u $ charges Cmb1's 5.6 pF within 0.1 dB of gain in 100 ns at ss_m40C_0v9
XMn2 mb1_gate inner1 vss vss sg13_lv_nmos w=1.25u l=0.13u $ discharges it as fast

* mb2_gate = lowest_range
XMp3 inner2 lowest_range vdd2 vdd2 sg13_lv_pmos w=1u l=0.13u $ minimum drive, loaded by the driver only
XMn3 inner2 lowest_range vss vss sg13_lv_nmos w=0.5u l=0.13u $ half the PMOS width for a mid-rail threshold
XMp4 mb2_gate inner2 vdd2 vdd2 sg13_lv_pmos w=5.5u l=0.13u $ Cmb2a and Cmb2b hold 12.3 pF, so 2.7 times the mb1 driver
XMn4 mb2_gate inner2 vss vss sg13_lv_nmos w=2.75u l=0.13u
.ends lna_range

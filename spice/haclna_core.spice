* haclna core
.subckt haclna_core g1 s1 d1 s2 d2 d3 vdd1 vdd2 rfout low_range lowest_range vdd vss

* amplifier blocks
Xinput g1 s1 d1 s2 d2 vb1 vb2 vdd1 vss lna_input
Xgain d2 d3 rfout mb1_gate mb2_gate vb3 vdd2 vss lna_gain
Xbias vb1 vb2 vb3 vdd vss lna_bias
Xrange low_range lowest_range mb1_gate mb2_gate vdd2 vss lna_range

* stage rails, kept apart so that the tanks close no loop through the supply
XRf1 vdd vdd1 vss rppd w=20u l=0.5u b=0 $ about 10 Ohm, 55 mV at the 5.5 mA of stage one
XRf2 vdd vdd2 vss rppd w=20u l=0.5u b=0 $ about 10 Ohm, 31 mV at the 3.1 mA of stage two
XCdec1a vdd1 vss cap_cmim w=58u l=58u $ four of 5 pF, 20 pF on each rail
XCdec1b vdd1 vss cap_cmim w=58u l=58u
XCdec1c vdd1 vss cap_cmim w=58u l=58u
XCdec1d vdd1 vss cap_cmim w=58u l=58u
XCdec2a vdd2 vss cap_cmim w=58u l=58u
XCdec2b vdd2 vss cap_cmim w=58u l=58u
XCdec2c vdd2 vss cap_cmim w=58u l=58u
XCdec2d vdd2 vss cap_cmim w=58u l=58u

.ends haclna_core

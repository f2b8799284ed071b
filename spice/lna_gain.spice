* Gain stage
.subckt lna_gain d2 d3 rfout mb_gate vb3 vdd2 vss

* interstage coupling and M3 gate bias
* 1.35 pF, passes about 0.4 of the d2 swing to the gate against Ct and M3
XCc2 d2 gate cap_cmim w=30u l=30u
* 1.35 pF, brings the gate to about 1.8 pF, which sets +10 to +12 dB from a Q 10 coil without a resistor at d2
XCt gate vss cap_cmim w=30u l=30u
* 6.2 kOhm, at least 5 kOhm at every corner so its noise stays off the gate
XRb3 vb3 gate vss rppd w=0.5u l=12u b=0

* common-source device
* gm/ID 12.8 at 3.0 mA, VDSsat 126 mV under x at ss_m40C_0v9 and 113 mV at ss_125C_0v9
XM3 x gate vss vss sg13_lv_nmos w=300u l=0.15u ng=75

* steering pair
* gm/ID 12 at 3.0 mA, holds x at 0.26 V at ss_m40C_0v9 with the gate at vdd2
XMa d3 vdd2 x vss sg13_lv_nmos w=240u l=0.13u ng=60
* same size as Ma, takes half of the current when mb_gate is at vdd2
XMb vdd2 mb_gate x vss sg13_lv_nmos w=240u l=0.13u ng=60
* 4.5 pF, at least 4 pF at bcs, so Mb's gate stays still against its source
XCmb mb_gate vss cap_cmim w=55u l=55u

* output load and DC block
* 390 Ohm, loaded Q 2.3 at d3 and 25 dB of gain in the high range
XRl d3 vdd2 vss rppd w=2.5u l=3.5u b=0
* 1.35 pF, seven times the mixer's 200 fF
XCout d3 rfout cap_cmim w=30u l=30u
.ends lna_gain

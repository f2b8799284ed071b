* top, extracted by Magic
.subckt top in out vdd vss
Cw0 in vss 1.5e-15
Cw1 out xamp_tail 2e-15
X0 out in xamp_tail vss sg13_lv_nmos ad=1p pd=6u as=2p ps=8u w=5u l=0.15u pre_layout=0 rfmode=1
X1 xamp_tail in out vss sg13_lv_nmos ad=3p pd=10u as=4p ps=12u w=5u l=0.15u pre_layout=0 rfmode=1
X2 out in xamp_tail vss sg13_lv_nmos ad=5p pd=14u as=6p ps=16u w=5u l=0.15u pre_layout=0 rfmode=1
X3 xamp_tail in out vss sg13_lv_nmos ad=7p pd=18u as=8p ps=20u w=5u l=0.15u pre_layout=0 rfmode=1
X4 bias bias vdd vdd sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=1u pre_layout=0
X5 vdd bias bias vdd sg13_lv_pmos ad=2p pd=5u as=3p ps=6u w=2u l=1u pre_layout=0
X6 bias bias vdd vdd sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=1u pre_layout=0
X7 xamp_tail vss vss rppd l=10u w=0.5u b=0
X8 out vss cap_cmim l=10u w=10u
Rfloat0 net_1 0 1e15
.ends top

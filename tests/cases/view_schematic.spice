* Merged view test cell
.subckt pair in out vdd vss
XMRF_1 out in tail vss sg13_lv_nmos w=10u l=0.15u ng=2 rfmode=1
XMRF_2 out in tail vss sg13_lv_nmos w=10u l=0.15u ng=2 rfmode=1
XR tail vss vss rppd w=0.5u l=10u b=0
.ends pair

.subckt top in out vdd vss
.param fingers=3
Xamp in out vdd vss pair
XMP bias bias vdd vdd sg13_lv_pmos w={fingers*2u} l=1u ng={fingers}
XC out vss cap_cmim w=10u l=10u
.ends top

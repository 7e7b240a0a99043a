* divider, extracted by Magic
.subckt divider VDD VSS OUT
X0 OUT VDD VSS VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=4u pre_layout=0
X1 VDD OUT VSS rppd l=27.4u w=0.5u
X2 VSS VSS VSS rhigh l=1.76u w=0.5u
Cw0 VSS OUT 1.2e-15
Cw1 VDD OUT 3.1e-17
.ends divider

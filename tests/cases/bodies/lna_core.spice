* two resistors in series from A through mid to B, bodies left floating
.subckt core A B VSS
X0 A mid VSS rppd l=10u w=1u
X1 mid B VSS rppd l=10u w=1u
X2 B A VSS VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=10u l=0.5u pre_layout=0
Cw0 A net_1_05_2 4e-15
Cw1 VSS net_1_05_2 2e-15
Cw2 net_1_05_2 net_3_2 4e-15
Cw3 B VSS 1e-15
Cw4 net_3_2 VSS 0.5f
Cw5 A net_5_0_505 1e-16
Rfloat0 net_1_05_2 0 1e15
Rfloat1 net_3_2 0 1e15
Rfloat2 net_5_0_505 0 1e15
.ends core

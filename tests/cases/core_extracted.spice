* core, extracted: fingers apart, one of them the other way round
.subckt core VDD VSS IN OUT
X0 xamp_tail bias VDD VDD sg13_hv_pmos ad=1p pd=4u as=2p ps=6u w=10u l=1u pre_layout=0
X1 VDD bias xamp_tail VDD sg13_hv_pmos ad=3p pd=8u as=5p ps=12u w=10u l=1u pre_layout=0
X2 OUT IN xamp_tail xamp_tail sg13_hv_pmos ad=1p pd=4u as=1p ps=4u w=10u l=0.5u pre_layout=0
X3 xamp_tail xamp_tail xamp_tail xamp_tail sg13_hv_pmos ad=1p pd=4u as=1p ps=4u w=10u l=0.5u pre_layout=0
X4 OUT VSS VSS rppd l=10u w=1u
Cw0 OUT IN 1.5e-15
Cw1 IN OUT 0.5f
Cw2 OUT VSS 20f
.ends core

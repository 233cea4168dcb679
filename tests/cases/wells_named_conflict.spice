* the same devices with the schematic's net names
.subckt core VDD VSS INP INN OUT
X0 left INP tail tail sg13_hv_pmos ad=1p pd=4u as=1p ps=4u w=10u l=0.5u pre_layout=0
X1 right INN tail VDD sg13_hv_pmos ad=1p pd=4u as=1p ps=4u w=10u l=0.5u pre_layout=0
X2 VDD VDD bias VDD sg13_hv_pmos ad=1p pd=4u as=1p ps=4u w=4u l=1u pre_layout=0
X3 left VSS VSS rppd l=10u w=1u
Cw0 left VSS 2e-15
.ends core

* small macro for the ratings bench: every kind, wiring, a subcircuit below and a dummy
.subckt amp VDD VSS IN OUT
XM1 OUT IN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XM2 OUT IN VDD
+ VDD sg13_hv_pmos w=2u l=0.45u ng=1
XMdummy VSS VSS VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XR1 OUT MID VSS rhigh w=0.5e-6 l=10e-6 b=0
xplate MID VSS plate
D1 VSS OUT antenna_model
XD2 VSS IN dantenna l=780n w=780n
Cw0 MID OUT 1e-15
Rfloat0 BODY 0 1e15
.ends
.subckt plate TOP BOTTOM
XC1 TOP BOTTOM cap_cmim w=10e-6 l=10e-6
XCw TOP BOTTOM cparasitic C=10f
.ends

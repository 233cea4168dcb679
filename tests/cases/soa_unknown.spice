* a bipolar transistor, which the ratings bench does not know
.subckt amp VDD VSS IN OUT
XM1 OUT IN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XQ1 OUT IN VSS npn13G2 Nx=1
.ends

* two-level core for the device finder
.subckt pair VDD VSS OUT IN BIAS
XMtail TAIL BIAS VDD VDD sg13_hv_pmos w=20u l=1u ng=2
XMin OUT IN TAIL TAIL sg13_hv_pmos w=10u l=0.5u ng=1
XMdummy TAIL TAIL TAIL TAIL sg13_hv_pmos w=10u l=0.5u ng=1
XRload OUT
+ VSS VSS rppd w=1u l=10u b=0
.ends
.subckt core VDD VSS IN OUT
xbias VDD BIAS bias_leg
xamp VDD VSS OUT IN BIAS pair
.ends
.subckt bias_leg VDD BIAS
XMdiode BIAS BIAS VDD VDD sg13_hv_pmos w=2u l=1u ng=1
.ends

* a small macro for the operating-point check's finder: extracted core, schematic cells
.subckt lna_core VDD VDDB VSS INP INN OUT IREF RDY
Xm0 xfc_taild vbp1 VDD VDD sg13_hv_pmos w=10u l=1u ng=1
Xm1 VDD vbp1 xfc_taild VDD sg13_hv_pmos w=10u l=1u ng=1
Xm2 OUT gn VSS VSS sg13_hv_nmos w=6u l=0.5u ng=1
Xm3 xfc_taild hold xfc_tail VDD sg13_hv_pmos w=10u l=0.5u ng=1
Xm4 RDY refok VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
Cw0 OUT INN 1f
.ends
.subckt vmid VDD VSS VMID
XRtop VDD VMID VSS rhigh w=0.5u l=50u
XRbottom VMID VSS VSS rhigh w=0.5u l=50u
.ends
.subckt wake VDD VSS RDY WAKE
XMpull WAKE RDY VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
.ends
.subckt macro INP OUT IREF VDD VSS
xcore VDD VDD VSS INP INN OUT IREF RDY lna_core
xmid VDD VSS VMID vmid
xwake VDD VSS RDY WAKE wake
.ends

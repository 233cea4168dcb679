* a small macro for the operating-point check's finder: extracted core, schematic cells
.subckt lna_core VDD VDDB VSS INP INN OUT IREF RDY
Xm0 xfc_taild vbp1 VDD VDD sg13_hv_pmos w=250u l=1u ng=25
Xm1 VDD vbp1 xfc_taild VDD sg13_hv_pmos w=250u l=1u ng=25
Xm2 OUT gn VSS VSS sg13_hv_nmos w=42u l=0.5u ng=7
Xm5 xbias_na IREF xbias_sna VSS sg13_hv_nmos w=24u l=1u ng=1
Xm6 xbias_sref IREF IREF VSS sg13_hv_nmos w=12u l=1u ng=3
Xm7 xbias_pa vbp1 VDDB VDDB sg13_hv_pmos w=20u l=1u ng=2
Xm8 xab_vbnf vbp1 VDD VDD sg13_hv_pmos w=50u l=1u ng=5
Xm9 VSS xab_rn xab_rn VSS sg13_hv_nmos w=6u l=0.5u ng=1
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

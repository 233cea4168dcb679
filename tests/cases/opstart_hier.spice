* the same core as schematic cells
.subckt lna_core VDD VDDB VSS INP INN OUT IREF RDY
xbias VDDB VSS IREF VBP1 bias
xfc VDD VBP1 HOLD ota_fc
xab VDD OUT GN VBP1 VSS ota_ab
.ends
.subckt bias VDDB VSS IREF VBP1
XMref IREF IREF SREF VSS sg13_hv_nmos w=12u l=1u ng=1
XMloop NA IREF SNA VSS sg13_hv_nmos w=24u l=1u ng=1
XMdiode PA VBP1 VDDB VDDB sg13_hv_pmos w=20u l=1u ng=2
.ends
.subckt ota_fc VDD VBP1 HOLD
XMtail TAILD VBP1 VDD VDD sg13_hv_pmos w=500u l=1u ng=50
XMhold TAIL HOLD TAILD VDD sg13_hv_pmos w=10u l=0.5u ng=1
.ends
.subckt ota_ab VDD OUT GN VBP1 VSS
XMout_n OUT GN VSS VSS sg13_hv_nmos w=42u l=0.5u ng=7
XMrepn_src VBNF VBP1 VDD VDD sg13_hv_pmos w=50u l=1u ng=5
XMrepn_out RN RN VSS VSS sg13_hv_nmos w=6u l=0.5u ng=1
.ends

* the same core as schematic cells
.subckt lna_core VDD VDDB VSS INP INN OUT IREF RDY
xfc VDD VBP1 HOLD ota_fc
xab OUT GN VSS ota_ab
.ends
.subckt ota_fc VDD VBP1 HOLD
XMtail TAILD VBP1 VDD VDD sg13_hv_pmos w=20u l=1u ng=2
XMhold TAIL HOLD TAILD VDD sg13_hv_pmos w=10u l=0.5u ng=1
.ends
.subckt ota_ab OUT GN VSS
XMout_n OUT GN VSS VSS sg13_hv_nmos w=6u l=0.5u ng=1
.ends

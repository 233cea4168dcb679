* lna_core
.subckt lna_core VDD VDDB VSS INP INN OUT IREF RDY

* bias generator on its own supply
xbias VDDB VSS IREF VBP1 VBP2 VBN2 RDY HOLD REFOK NOREF bias

* sinks take their gate from the IREF diode
xfc VDD VSS INP INN VBP1 VBP2 IREF VBN2 GP GN HOLD ota_fc

* the output stage is held off while IREF is missing
xab VDD VSS GP GN VBP1 IREF OUT REFOK NOREF ota_ab

xcomp OUT GP GN VSS comp

.ends

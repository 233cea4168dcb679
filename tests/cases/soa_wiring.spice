* wiring only, no device
.subckt amp VDD VSS IN OUT
Cw0 IN OUT 1e-15
Cw1 OUT VSS 2e-15
.ends

* cowrie_echo receive LNA macro
.subckt cowrie_echo INP OUT TEST_IN TEST_EN IREF PWR_OK VDD VSS
xcore VDD VDD VSS INP INN OUT IREF RDY lna_core
xfb INP INN OUT VMID VSS fbnet
xtest VDD VSS TEST_IN TEST_EN INN WAKE VMID testsw
xmid VDD VSS VMID vmid
xwake VDD VSS RDY PWR_OK INP INN OUT VMID WAKE TEST_EN wake
.ends cowrie_echo

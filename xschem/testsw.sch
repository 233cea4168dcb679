v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 0 {name=p_VDD lab=VDD}
C {devices/iopin.sym} -400 -170 0 0 {name=p_VSS lab=VSS}
C {devices/iopin.sym} -400 -140 0 0 {name=p_TEST_IN lab=TEST_IN}
C {devices/iopin.sym} -400 -110 0 0 {name=p_TEST_EN lab=TEST_EN}
C {devices/iopin.sym} -400 -80 0 0 {name=p_INN lab=INN}
C {devices/ipin.sym} -400 -50 0 0 {name=p_WAKE lab=WAKE}
C {devices/iopin.sym} -400 -20 0 0 {name=p_VMID lab=VMID}
T {test capacitor} -20 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=Ctest[7:0] model=cap_cmim w=24.1e-6 l=24.1e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=TC}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=TEST_IN}
T {8 units, equal to Cf} 40 40 0 0 0.2 0.2 {}
T {bottom plate on TEST_IN, where the tester drives its substrate capacitance} 40 60 0 0 0.2 0.2 {}
T {transmission gate} 280 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=Mgaten l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l3 lab=TC}
C {devices/lab_pin.sym} 280 0 0 0 {name=l4 lab=TEST_EN}
C {devices/lab_pin.sym} 320 30 0 0 {name=l5 lab=INN}
C {devices/lab_pin.sym} 320 0 0 0 {name=l6 lab=VSS}
T {with the pmos, 490 ohm at ss_hot} 340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 0 0 0 {name=Mgatep l=0.45u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l7 lab=TC}
C {devices/lab_pin.sym} 480 0 0 0 {name=l8 lab=TEST_EN_B}
C {devices/lab_pin.sym} 520 30 0 0 {name=l9 lab=INN}
C {devices/lab_pin.sym} 520 0 0 0 {name=l10 lab=VDD}
T {twice the nmos width for the lower hole mobility} 540 40 0 0 0.2 0.2 {}
T {shunt to VTC} 280 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 200 0 0 {name=Mshuntn l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 170 0 0 {name=l11 lab=TC}
C {devices/lab_pin.sym} 280 200 0 0 {name=l12 lab=TEST_EN_B}
C {devices/lab_pin.sym} 320 230 0 0 {name=l13 lab=VTC}
C {devices/lab_pin.sym} 320 200 0 0 {name=l14 lab=VSS}
T {holds TC only, a few kohm is enough} 340 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 200 0 0 {name=Mshuntp l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 170 0 0 {name=l15 lab=TC}
C {devices/lab_pin.sym} 480 200 0 0 {name=l16 lab=TEST_EN}
C {devices/lab_pin.sym} 520 230 0 0 {name=l17 lab=VTC}
C {devices/lab_pin.sym} 520 200 0 0 {name=l18 lab=VDD}
T {twice the nmos width} 540 240 0 0 0.2 0.2 {}
T {enable inverter} 780 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=Minvp l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 780 0 0 0 {name=l20 lab=TEST_EN}
C {devices/lab_pin.sym} 820 30 0 0 {name=l21 lab=TEST_EN_B}
C {devices/lab_pin.sym} 820 0 0 0 {name=l22 lab=VDD}
T {drives about 40 fF of gate} 840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 200 0 0 {name=Minvn l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 0 {name=l23 lab=TEST_EN_B}
C {devices/lab_pin.sym} 780 200 0 0 {name=l24 lab=TEST_EN}
C {devices/lab_pin.sym} 820 230 0 0 {name=l25 lab=VSS}
C {devices/lab_pin.sym} 820 200 0 0 {name=l26 lab=VSS}
T {switching point near VDD/2} 840 240 0 0 0.2 0.2 {}
T {VTC divider} 1080 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1100 0 0 0 {name=Rtop w=0.5e-6 l=710e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1100 -30 0 0 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 1100 30 0 0 {name=l28 lab=VTC}
T {about 2.3 MOhm at tt, under 1 uA at ff_cold} 1140 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1100 200 0 0 {name=Rbottom w=0.5e-6 l=710e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1100 170 0 0 {name=l29 lab=VTC}
C {devices/lab_pin.sym} 1100 230 0 0 {name=l30 lab=VSS}
T {same as Rtop} 1140 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 100 0 0 {name=Cvtc model=cap_cmim w=34.1e-6 l=34.1e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 70 0 0 {name=l31 lab=VTC}
C {devices/lab_pin.sym} 1400 130 0 0 {name=l32 lab=VSS}
T {3.5 pF in two halves, about 4 us with the divider.
The half on VDD makes VTC follow VDD/2 through a
supply dip, where one on VSS left it 0.5 V above VDD} 1440 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 300 0 0 {name=Cvtc_top model=cap_cmim w=34.1e-6 l=34.1e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 270 0 0 {name=l31t lab=VTC}
C {devices/lab_pin.sym} 1400 330 0 0 {name=l32t lab=VDD}
T {estimated wire loads} 1680 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1700 0 0 0 {name=Cwtc model=cparasitic C=60f spiceprefix=X}
C {devices/lab_pin.sym} 1700 -30 0 0 {name=l33 lab=TC}
C {devices/lab_pin.sym} 1700 30 0 0 {name=l34 lab=VSS}
T {Ctest array to the switches} 1740 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1700 200 0 0 {name=Cwinn model=cparasitic C=30f spiceprefix=X}
C {devices/lab_pin.sym} 1700 170 0 0 {name=l35 lab=INN}
C {devices/lab_pin.sym} 1700 230 0 0 {name=l36 lab=VSS}
T {stub to fbnet} 1740 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=Mvi_p l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l900 lab=VDD}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l901 lab=WAKE}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l902 lab=WAKE_B}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l903 lab=VDD}
T {local WAKE inverter} 40 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1200 0 0 {name=Mvi_n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 1170 0 0 {name=l904 lab=WAKE_B}
C {devices/lab_pin.sym} 400 1200 0 0 {name=l905 lab=WAKE}
C {devices/lab_pin.sym} 440 1230 0 0 {name=l906 lab=VSS}
C {devices/lab_pin.sym} 440 1200 0 0 {name=l907 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1200 0 0 {name=Mvtc_n l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 1170 0 0 {name=l908 lab=VTC}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l909 lab=WAKE}
C {devices/lab_pin.sym} 860 1230 0 0 {name=l910 lab=VMID}
C {devices/lab_pin.sym} 860 1200 0 0 {name=l911 lab=VSS}
T {VTC follows VMID while WAKE is high} 880 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1200 0 0 {name=Mvtc_p l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 1170 0 0 {name=l912 lab=VTC}
C {devices/lab_pin.sym} 1240 1200 0 0 {name=l913 lab=WAKE_B}
C {devices/lab_pin.sym} 1280 1230 0 0 {name=l914 lab=VMID}
C {devices/lab_pin.sym} 1280 1200 0 0 {name=l915 lab=VDD}

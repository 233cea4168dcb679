v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -270 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -240 0 0 {name=p3 lab=RDY}
C {devices/ipin.sym} -400 -210 0 0 {name=p4 lab=PWR_OK}
C {devices/iopin.sym} -400 -180 0 0 {name=p5 lab=INP}
C {devices/iopin.sym} -400 -150 0 0 {name=p6 lab=INN}
C {devices/iopin.sym} -400 -120 0 0 {name=p7 lab=OUT}
C {devices/iopin.sym} -400 -90 0 0 {name=p8 lab=VMID}
C {devices/opin.sym} -400 -60 0 0 {name=p9 lab=WAKE}
C {devices/ipin.sym} -400 -30 0 0 {name=p_TEST_EN lab=TEST_EN}
T {start gate} 0 -360 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=Mgp1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l2 lab=NAND}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l3 lab=RDY}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l4 lab=VDD}
T {small, loads only Rdly} 60 -310 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=Mgp2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l6 lab=NAND}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l7 lab=PWR_OK}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -100 0 0 {name=Mgn1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l9 lab=NAND}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l10 lab=STACK}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l11 lab=RDY}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=Mgn2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l13 lab=STACK}
C {devices/lab_pin.sym} 20 30 0 0 {name=l14 lab=VSS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l15 lab=PWR_OK}
C {devices/lab_pin.sym} 20 0 0 0 {name=l16 lab=VSS}
T {delay} 0 100 0 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 0 180 0 0 {name=Rdly w=0.5e-6 l=338.1e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 150 0 0 {name=l17 lab=NAND}
C {devices/lab_pin.sym} 0 210 0 0 {name=l18 lab=DELAY}
T {1.1 MOhm, about 1 us with Cdly at tt} 40 170 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=Cdly model=cap_cmim w=23.4e-6 l=23.4e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 270 0 0 {name=l19 lab=DELAY}
C {devices/lab_pin.sym} 0 330 0 0 {name=l20 lab=VSS}
T {0.8 pF on VSS, where DELAY rests once awake,
so that a supply dip cannot push it below VSS} 40 290 0 0 0 0.2 0.2 {}
T {schmitt trigger} 700 -360 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -300 0 0 {name=Mtp1 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -330 0 0 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 720 -270 0 0 {name=l22 lab=PSTACK}
C {devices/lab_pin.sym} 680 -300 0 0 {name=l23 lab=DELAY}
C {devices/lab_pin.sym} 720 -300 0 0 {name=l24 lab=VDD}
T {long channel for the slow DELAY edge} 760 -310 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -200 0 0 {name=Mtp2 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -230 0 0 {name=l25 lab=PSTACK}
C {devices/lab_pin.sym} 720 -170 0 0 {name=l26 lab=TRIGGER}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l27 lab=DELAY}
C {devices/lab_pin.sym} 720 -200 0 0 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -100 0 0 {name=Mtn2 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -130 0 0 {name=l29 lab=TRIGGER}
C {devices/lab_pin.sym} 720 -70 0 0 {name=l30 lab=NSTACK}
C {devices/lab_pin.sym} 680 -100 0 0 {name=l31 lab=DELAY}
C {devices/lab_pin.sym} 720 -100 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 0 0 0 {name=Mtn1 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l33 lab=NSTACK}
C {devices/lab_pin.sym} 720 30 0 0 {name=l34 lab=VSS}
C {devices/lab_pin.sym} 680 0 0 0 {name=l35 lab=DELAY}
C {devices/lab_pin.sym} 720 0 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -100 0 0 {name=Mtn3 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -130 0 0 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 1020 -70 0 0 {name=l38 lab=NSTACK}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l39 lab=TRIGGER}
C {devices/lab_pin.sym} 1020 -100 0 0 {name=l40 lab=VSS}
T {half width sets the hysteresis} 1060 -110 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -300 0 0 {name=Mtp3 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -330 0 0 {name=l41 lab=PSTACK}
C {devices/lab_pin.sym} 1020 -270 0 0 {name=l42 lab=VSS}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l43 lab=TRIGGER}
C {devices/lab_pin.sym} 1020 -300 0 0 {name=l44 lab=VDD}
T {wake drivers} 700 100 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 160 0 0 {name=Mdrp1 l=0.45u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 130 0 0 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 720 190 0 0 {name=l46 lab=WAKE}
C {devices/lab_pin.sym} 680 160 0 0 {name=l47 lab=TRIGGER}
C {devices/lab_pin.sym} 720 160 0 0 {name=l48 lab=VDD}
T {2:1 p to n for a mid-supply edge} 760 150 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 260 0 0 {name=Mdrn1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 230 0 0 {name=l49 lab=WAKE}
C {devices/lab_pin.sym} 720 290 0 0 {name=l50 lab=VSS}
C {devices/lab_pin.sym} 680 260 0 0 {name=l51 lab=TRIGGER}
C {devices/lab_pin.sym} 720 260 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 360 0 0 {name=Mdrp2 l=0.45u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 330 0 0 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 720 390 0 0 {name=l54 lab=WAKE_N}
C {devices/lab_pin.sym} 680 360 0 0 {name=l55 lab=WAKE}
C {devices/lab_pin.sym} 720 360 0 0 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 460 0 0 {name=Mdrn2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 430 0 0 {name=l57 lab=WAKE_N}
C {devices/lab_pin.sym} 720 490 0 0 {name=l58 lab=VSS}
C {devices/lab_pin.sym} 680 460 0 0 {name=l59 lab=WAKE}
C {devices/lab_pin.sym} 720 460 0 0 {name=l60 lab=VSS}
T {inp precharge} 1500 -360 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -300 0 0 {name=Mip_n l=0.45u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 -330 0 0 {name=l61 lab=INP}
C {devices/lab_pin.sym} 1520 -270 0 0 {name=l62 lab=VMID}
C {devices/lab_pin.sym} 1480 -300 0 0 {name=l63 lab=WAKE}
C {devices/lab_pin.sym} 1520 -300 0 0 {name=l64 lab=VSS}
T {equal n and p without dummies. Half-size dummies
gave a larger OUT step in simulation and double
the junction load on INP and INN} 1560 -310 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -200 0 0 {name=Mip_p l=0.45u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 -230 0 0 {name=l65 lab=VMID}
C {devices/lab_pin.sym} 1520 -170 0 0 {name=l66 lab=INP}
C {devices/lab_pin.sym} 1480 -200 0 0 {name=l67 lab=WAKE_N}
C {devices/lab_pin.sym} 1520 -200 0 0 {name=l68 lab=VDD}
T {wide, so that INP settles from a supply dip within WAKE} 1560 -210 0 0 0 0.2 0.2 {}
T {output tie} 1500 -100 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -40 0 0 {name=Mtie_n l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 -70 0 0 {name=l69 lab=INN}
C {devices/lab_pin.sym} 1520 -10 0 0 {name=l70 lab=TIE}
C {devices/lab_pin.sym} 1480 -40 0 0 {name=l71 lab=PRE}
C {devices/lab_pin.sym} 1520 -40 0 0 {name=l72 lab=VSS}
T {switch on the INN side, so the charge at TIE
drains into OUT} 1560 -50 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 60 0 0 {name=Mtie_p l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l73 lab=TIE}
C {devices/lab_pin.sym} 1520 90 0 0 {name=l74 lab=INN}
C {devices/lab_pin.sym} 1480 60 0 0 {name=l75 lab=PRE_N}
C {devices/lab_pin.sym} 1520 60 0 0 {name=l76 lab=VDD}
T {equal n and p, 2 fF on INN when off} 1560 50 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 180 0 0 {name=Rtie w=1e-6 l=38.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 150 0 0 {name=l77 lab=TIE}
C {devices/lab_pin.sym} 1500 210 0 0 {name=l78 lab=OUT}
T {10 kOhm} 1540 170 0 0 0 0.2 0.2 {}
T {fast divider} 2300 -360 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 -300 0 0 {name=Mdivp l=0.45u w=128u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 -330 0 0 {name=l79 lab=VDD}
C {devices/lab_pin.sym} 2320 -270 0 0 {name=l80 lab=DIVTOP}
C {devices/lab_pin.sym} 2280 -300 0 0 {name=l81 lab=WAKE_N}
C {devices/lab_pin.sym} 2320 -300 0 0 {name=l82 lab=VDD}
T {4 x 16u against 16u n for equal on-resistance,
DIVMID within 3.5 mV of VDD/2} 2360 -310 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2320 -190 0 0 {name=Rdivtop w=1e-6 l=9.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2320 -220 0 0 {name=l83 lab=DIVTOP}
C {devices/lab_pin.sym} 2320 -160 0 0 {name=l84 lab=DIVMID}
T {2.5 kOhm} 2360 -200 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2320 -90 0 0 {name=Rdivbot w=1e-6 l=9.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2320 -120 0 0 {name=l85 lab=DIVMID}
C {devices/lab_pin.sym} 2320 -60 0 0 {name=l86 lab=DIVBOT}
T {2.5 kOhm} 2360 -100 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 20 0 0 {name=Mdivn l=0.45u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 -10 0 0 {name=l87 lab=DIVBOT}
C {devices/lab_pin.sym} 2320 50 0 0 {name=l88 lab=VSS}
C {devices/lab_pin.sym} 2280 20 0 0 {name=l89 lab=WAKE}
C {devices/lab_pin.sym} 2320 20 0 0 {name=l90 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 140 0 0 {name=Mvm_n l=0.45u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 110 0 0 {name=l91 lab=DIVMID}
C {devices/lab_pin.sym} 2320 170 0 0 {name=l92 lab=VMID}
C {devices/lab_pin.sym} 2280 140 0 0 {name=l93 lab=WAKE}
C {devices/lab_pin.sym} 2320 140 0 0 {name=l94 lab=VSS}
T {DIVMID reaches VMID through its own gate, which
opens before the rail switches because it sits
at mid-supply. A rail switch opening first would
pull VMID by about 16 mV per ns of skew} 2360 130 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 240 0 0 {name=Mvm_p l=0.45u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 210 0 0 {name=l95 lab=VMID}
C {devices/lab_pin.sym} 2320 270 0 0 {name=l96 lab=DIVMID}
C {devices/lab_pin.sym} 2280 240 0 0 {name=l97 lab=WAKE_N}
C {devices/lab_pin.sym} 2320 240 0 0 {name=l98 lab=VDD}
T {estimated wire loads} 2300 340 0 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 2300 420 0 0 {name=Cwwake model=cparasitic C=50f spiceprefix=X}
C {devices/lab_pin.sym} 2300 390 0 0 {name=l99 lab=WAKE}
C {devices/lab_pin.sym} 2300 450 0 0 {name=l100 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2400 420 0 0 {name=Cwwaken model=cparasitic C=50f spiceprefix=X}
C {devices/lab_pin.sym} 2400 390 0 0 {name=l101 lab=WAKE_N}
C {devices/lab_pin.sym} 2400 450 0 0 {name=l102 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2500 420 0 0 {name=Cwtrigger model=cparasitic C=50f spiceprefix=X}
C {devices/lab_pin.sym} 2500 390 0 0 {name=l103 lab=TRIGGER}
C {devices/lab_pin.sym} 2500 450 0 0 {name=l104 lab=VSS}
T {keep the load on TRIGGER. Without it the
regenerative edge stopped ngspice with timestep
too small} 2300 500 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=Mtb_p l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l1020 lab=VDD}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l1021 lab=TEST_EN}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l1022 lab=TEN_B}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l1023 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1200 0 0 {name=Mtb_n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 1170 0 0 {name=l1024 lab=TEN_B}
C {devices/lab_pin.sym} 400 1200 0 0 {name=l1025 lab=TEST_EN}
C {devices/lab_pin.sym} 440 1230 0 0 {name=l1026 lab=VSS}
C {devices/lab_pin.sym} 440 1200 0 0 {name=l1027 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1500 0 0 {name=Mpre_p l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 1470 0 0 {name=l1060 lab=VDD}
C {devices/lab_pin.sym} 1660 1500 0 0 {name=l1061 lab=PRE_N}
C {devices/lab_pin.sym} 1700 1530 0 0 {name=l1062 lab=PRE}
C {devices/lab_pin.sym} 1700 1500 0 0 {name=l1063 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1500 0 0 {name=Mpre_n l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 1470 0 0 {name=l1064 lab=PRE}
C {devices/lab_pin.sym} 2080 1500 0 0 {name=l1065 lab=PRE_N}
C {devices/lab_pin.sym} 2120 1530 0 0 {name=l1066 lab=VSS}
C {devices/lab_pin.sym} 2120 1500 0 0 {name=l1067 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 2400 0 0 {name=Crise model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2370 0 0 {name=l1400 lab=ENABLE_LATE}
C {devices/lab_pin.sym} 0 2430 0 0 {name=l1401 lab=ER}
T {0.5 pF against 0.8 MOhm, about 0.3 us} 40 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 420 2400 0 0 {name=Rrise w=0.5e-6 l=300e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 420 2370 0 0 {name=l1402 lab=ER}
C {devices/lab_pin.sym} 420 2430 0 0 {name=l1403 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 840 2400 0 0 {name=Cfall model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 2370 0 0 {name=l1404 lab=ENABLE_LATE_B}
C {devices/lab_pin.sym} 840 2430 0 0 {name=l1405 lab=EF}
C {sg13g2_pr/rhigh.sym} 1260 2400 0 0 {name=Rfall w=0.5e-6 l=300e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1260 2370 0 0 {name=l1406 lab=EF}
C {devices/lab_pin.sym} 1260 2430 0 0 {name=l1407 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 2400 0 0 {name=Mnor_pa l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 2370 0 0 {name=l1408 lab=NORB}
C {devices/lab_pin.sym} 1660 2400 0 0 {name=l1409 lab=WAKE}
C {devices/lab_pin.sym} 1700 2430 0 0 {name=l1410 lab=PRE_N}
C {devices/lab_pin.sym} 1700 2400 0 0 {name=l1411 lab=VDD}
T {PRE while WAKE is high or after a TEST_EN edge. WAKE's
device sits next to PRE_N, so that NORA and NORB are held
at VDD while WAKE is high, through supply ramps and dips} 1720 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 2400 0 0 {name=Mnor_pb l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 2370 0 0 {name=l1412 lab=VDD}
C {devices/lab_pin.sym} 2080 2400 0 0 {name=l1413 lab=ER}
C {devices/lab_pin.sym} 2120 2430 0 0 {name=l1414 lab=NORA}
C {devices/lab_pin.sym} 2120 2400 0 0 {name=l1415 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2700 0 0 {name=Mnor_pc l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2670 0 0 {name=l1416 lab=NORA}
C {devices/lab_pin.sym} -20 2700 0 0 {name=l1417 lab=EF}
C {devices/lab_pin.sym} 20 2730 0 0 {name=l1418 lab=NORB}
C {devices/lab_pin.sym} 20 2700 0 0 {name=l1419 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 2700 0 0 {name=Mnor_na l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 2670 0 0 {name=l1420 lab=PRE_N}
C {devices/lab_pin.sym} 400 2700 0 0 {name=l1421 lab=WAKE}
C {devices/lab_pin.sym} 440 2730 0 0 {name=l1422 lab=VSS}
C {devices/lab_pin.sym} 440 2700 0 0 {name=l1423 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 2700 0 0 {name=Mnor_nb l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 2670 0 0 {name=l1424 lab=PRE_N}
C {devices/lab_pin.sym} 820 2700 0 0 {name=l1425 lab=ER}
C {devices/lab_pin.sym} 860 2730 0 0 {name=l1426 lab=VSS}
C {devices/lab_pin.sym} 860 2700 0 0 {name=l1427 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 2700 0 0 {name=Mnor_nc l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 2670 0 0 {name=l1428 lab=PRE_N}
C {devices/lab_pin.sym} 1240 2700 0 0 {name=l1429 lab=EF}
C {devices/lab_pin.sym} 1280 2730 0 0 {name=l1430 lab=VSS}
C {devices/lab_pin.sym} 1280 2700 0 0 {name=l1431 lab=VSS}
T {fast assertion} 0 500 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=Mnb_p l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 0 {name=l2001 lab=NAND_B}
C {devices/lab_pin.sym} -20 600 0 0 {name=l2002 lab=NAND}
C {devices/lab_pin.sym} 20 570 0 0 {name=l2003 lab=VDD}
C {devices/lab_pin.sym} 20 600 0 0 {name=l2004 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 600 0 0 {name=Mnb_n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 570 0 0 {name=l2005 lab=NAND_B}
C {devices/lab_pin.sym} 400 600 0 0 {name=l2006 lab=NAND}
C {devices/lab_pin.sym} 440 630 0 0 {name=l2007 lab=VSS}
C {devices/lab_pin.sym} 440 600 0 0 {name=l2008 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 600 0 0 {name=Mfast l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 630 0 0 {name=l2009 lab=DELAY}
C {devices/lab_pin.sym} 820 600 0 0 {name=l2010 lab=NAND_B}
C {devices/lab_pin.sym} 860 570 0 0 {name=l2011 lab=VDD}
C {devices/lab_pin.sym} 860 600 0 0 {name=l2012 lab=VDD}
T {charges Cdly within about 10 ns, so WAKE rises
as soon as PWR_OK or RDY falls. Only the
release waits for Rdly} 880 640 0 0 0 0.2 0.2 {}
T {edge clamps} 0 3000 0 0 0 0.3 0.3 {}
T {ER and EF touch only a plate, a resistor and gates, so the edge of the
wrong sense would push them to -VDD. Mclr and Mclf hold the node whose plate
rests at VDD, from about 1 us after an edge, so that a supply dip cannot pull
it below VSS. The level clamps below catch the edge of the wrong sense} 0 3030 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 3150 0 0 {name=Rdel w=0.5e-6 l=1000e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 3120 0 0 {name=l2013 lab=TEST_EN}
C {devices/lab_pin.sym} 0 3180 0 0 {name=l2014 lab=DEL}
T {2.7 MOhm} 40 3140 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 3150 0 0 {name=Cdel model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 3120 0 0 {name=l2015 lab=DEL}
C {devices/lab_pin.sym} 420 3180 0 0 {name=l2016 lab=VSS}
T {1.4 us. On VSS, where DEL rests in normal mode} 460 3140 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 840 3150 0 0 {name=Rdelb w=0.5e-6 l=1000e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 840 3120 0 0 {name=l2017 lab=TEN_B}
C {devices/lab_pin.sym} 840 3180 0 0 {name=l2018 lab=DELB}
C {sg13g2_pr/cap_cmim.sym} 1260 3150 0 0 {name=Cdelb model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 3120 0 0 {name=l2019 lab=DELB}
C {devices/lab_pin.sym} 1260 3180 0 0 {name=l2020 lab=VDD}
T {on VDD, where DELB rests in normal mode} 1300 3140 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3400 0 0 {name=Mclf_p l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 3430 0 0 {name=l2021 lab=CLF}
C {devices/lab_pin.sym} -20 3400 0 0 {name=l2022 lab=DEL}
C {devices/lab_pin.sym} 20 3370 0 0 {name=l2023 lab=VDD}
C {devices/lab_pin.sym} 20 3400 0 0 {name=l2024 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 3400 0 0 {name=Mclf_n l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 3370 0 0 {name=l2025 lab=CLF}
C {devices/lab_pin.sym} 400 3400 0 0 {name=l2026 lab=DEL}
C {devices/lab_pin.sym} 440 3430 0 0 {name=l2027 lab=VSS}
C {devices/lab_pin.sym} 440 3400 0 0 {name=l2028 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 3400 0 0 {name=Mclr_p l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 3430 0 0 {name=l2029 lab=CLR}
C {devices/lab_pin.sym} 820 3400 0 0 {name=l2030 lab=DELB}
C {devices/lab_pin.sym} 860 3370 0 0 {name=l2031 lab=VDD}
C {devices/lab_pin.sym} 860 3400 0 0 {name=l2032 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 3400 0 0 {name=Mclr_n l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 3370 0 0 {name=l2033 lab=CLR}
C {devices/lab_pin.sym} 1240 3400 0 0 {name=l2034 lab=DELB}
C {devices/lab_pin.sym} 1280 3430 0 0 {name=l2035 lab=VSS}
C {devices/lab_pin.sym} 1280 3400 0 0 {name=l2036 lab=VSS}
T {long channels for the slow DEL and DELB edges} 40 3450 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 3400 0 0 {name=Mclr l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 3370 0 0 {name=l2037 lab=ER}
C {devices/lab_pin.sym} 1660 3400 0 0 {name=l2038 lab=CLR}
C {devices/lab_pin.sym} 1700 3430 0 0 {name=l2039 lab=VSS}
C {devices/lab_pin.sym} 1700 3400 0 0 {name=l2040 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 3400 0 0 {name=Mclf l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 3370 0 0 {name=l2041 lab=EF}
C {devices/lab_pin.sym} 2080 3400 0 0 {name=l2042 lab=CLF}
C {devices/lab_pin.sym} 2120 3430 0 0 {name=l2043 lab=VSS}
C {devices/lab_pin.sym} 2120 3400 0 0 {name=l2044 lab=VSS}
T {with the level clamp, hold the node
within 0.1 V of VSS at an edge} 1720 3450 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 20 0 0 {name=Mdivoff l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 -10 0 0 {name=l2045 lab=DIVMID}
C {devices/lab_pin.sym} 2680 20 0 0 {name=l2046 lab=WAKE_N}
C {devices/lab_pin.sym} 2720 50 0 0 {name=l2047 lab=VSS}
C {devices/lab_pin.sym} 2720 20 0 0 {name=l2048 lab=VSS}
T {holds the string at VSS
while WAKE is low} 2740 60 0 0 0 0.2 0.2 {}
T {stack keepers} 300 -360 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -280 0 0 {name=Mkeep_stack l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -310 0 0 {name=l3001 lab=VDD}
C {devices/lab_pin.sym} 280 -280 0 0 {name=l3002 lab=PWR_OK}
C {devices/lab_pin.sym} 320 -250 0 0 {name=l3003 lab=STACK}
C {devices/lab_pin.sym} 320 -280 0 0 {name=l3004 lab=VDD}
T {holds STACK at VDD while PWR_OK is low.
Left floating one threshold below NAND,
it stood above VDD in a dip. Weak, it
only meets leakage and coupling} 340 -240 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 160 0 0 {name=Mkeep_pstack l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 130 0 0 {name=l3005 lab=PSTACK}
C {devices/lab_pin.sym} 1080 160 0 0 {name=l3006 lab=DELAY}
C {devices/lab_pin.sym} 1120 190 0 0 {name=l3007 lab=VSS}
C {devices/lab_pin.sym} 1120 160 0 0 {name=l3008 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 360 0 0 {name=Mkeep_nstack l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 330 0 0 {name=l3009 lab=VDD}
C {devices/lab_pin.sym} 1080 360 0 0 {name=l3010 lab=DELAY}
C {devices/lab_pin.sym} 1120 390 0 0 {name=l3011 lab=NSTACK}
C {devices/lab_pin.sym} 1120 360 0 0 {name=l3012 lab=VDD}
T {PSTACK to VSS while DELAY is high, NSTACK to
VDD while it is low, where Mtp3 and Mtn3 leave
them a threshold from the rail. Small gates, so
DELAY's fast rise kicks NSTACK little} 1140 200 0 0 0 0.2 0.2 {}
T {late edges and level clamps} 0 3600 0 0 0 0.3 0.3 {}
T {The plates follow TEST_EN about 15 to 35 ns late, so each node's level
clamp is already on when the edge of the wrong sense arrives, however
short the pulse before it} 0 3630 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3800 0 0 {name=Mbuf_p l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 3770 0 0 {name=l3013 lab=VDD}
C {devices/lab_pin.sym} -20 3800 0 0 {name=l3014 lab=TEN_B}
C {devices/lab_pin.sym} 20 3830 0 0 {name=l3015 lab=ENABLE}
C {devices/lab_pin.sym} 20 3800 0 0 {name=l3016 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 3800 0 0 {name=Mbuf_n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 3770 0 0 {name=l3017 lab=ENABLE}
C {devices/lab_pin.sym} 400 3800 0 0 {name=l3018 lab=TEN_B}
C {devices/lab_pin.sym} 440 3830 0 0 {name=l3019 lab=VSS}
C {devices/lab_pin.sym} 440 3800 0 0 {name=l3020 lab=VSS}
T {TEST_EN again, in step with TEN_B} 40 3850 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 3800 0 0 {name=Mslow_p l=1.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 3770 0 0 {name=l3021 lab=VDD}
C {devices/lab_pin.sym} 820 3800 0 0 {name=l3022 lab=TEN_B}
C {devices/lab_pin.sym} 860 3830 0 0 {name=l3023 lab=ENABLE_SLOW}
C {devices/lab_pin.sym} 860 3800 0 0 {name=l3024 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 3800 0 0 {name=Mslow_n l=4.5u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 3770 0 0 {name=l3025 lab=ENABLE_SLOW}
C {devices/lab_pin.sym} 1240 3800 0 0 {name=l3026 lab=TEN_B}
C {devices/lab_pin.sym} 1280 3830 0 0 {name=l3027 lab=VSS}
C {devices/lab_pin.sym} 1280 3800 0 0 {name=l3028 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1680 3800 0 0 {name=Cslow model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1680 3770 0 0 {name=l3029 lab=ENABLE_SLOW}
C {devices/lab_pin.sym} 1680 3830 0 0 {name=l3030 lab=VSS}
T {about 15 ns at ff_cold and 35 ns at ss_hot into 0.1 pF. Small
gates, so that TEN_B's edge kicks ENABLE_SLOW only about 25 mV} 880 3850 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 4100 0 0 {name=Mlate_b_p l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 4070 0 0 {name=l3031 lab=VDD}
C {devices/lab_pin.sym} -20 4100 0 0 {name=l3032 lab=ENABLE_SLOW}
C {devices/lab_pin.sym} 20 4130 0 0 {name=l3033 lab=ENABLE_LATE_B}
C {devices/lab_pin.sym} 20 4100 0 0 {name=l3034 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 4100 0 0 {name=Mlate_b_n l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 4070 0 0 {name=l3035 lab=ENABLE_LATE_B}
C {devices/lab_pin.sym} 400 4100 0 0 {name=l3036 lab=ENABLE_SLOW}
C {devices/lab_pin.sym} 440 4130 0 0 {name=l3037 lab=VSS}
C {devices/lab_pin.sym} 440 4100 0 0 {name=l3038 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 4100 0 0 {name=Mlate_p l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 4070 0 0 {name=l3039 lab=VDD}
C {devices/lab_pin.sym} 820 4100 0 0 {name=l3040 lab=ENABLE_LATE_B}
C {devices/lab_pin.sym} 860 4130 0 0 {name=l3041 lab=ENABLE_LATE}
C {devices/lab_pin.sym} 860 4100 0 0 {name=l3042 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 4100 0 0 {name=Mlate_n l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 4070 0 0 {name=l3043 lab=ENABLE_LATE}
C {devices/lab_pin.sym} 1240 4100 0 0 {name=l3044 lab=ENABLE_LATE_B}
C {devices/lab_pin.sym} 1280 4130 0 0 {name=l3045 lab=VSS}
C {devices/lab_pin.sym} 1280 4100 0 0 {name=l3046 lab=VSS}
T {about 10 ns edges into the 0.5 pF plates, so
that a clamp sinks only about 0.15 mA} 40 4150 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 4100 0 0 {name=Mclr_level l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 4070 0 0 {name=l3047 lab=ER}
C {devices/lab_pin.sym} 1660 4100 0 0 {name=l3048 lab=TEN_B}
C {devices/lab_pin.sym} 1700 4130 0 0 {name=l3049 lab=VSS}
C {devices/lab_pin.sym} 1700 4100 0 0 {name=l3050 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 4100 0 0 {name=Mclf_level l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 4070 0 0 {name=l3051 lab=EF}
C {devices/lab_pin.sym} 2080 4100 0 0 {name=l3052 lab=ENABLE}
C {devices/lab_pin.sym} 2120 4130 0 0 {name=l3053 lab=VSS}
C {devices/lab_pin.sym} 2120 4100 0 0 {name=l3054 lab=VSS}
T {ER held while TEST_EN is low, EF while it is
high, within 0.1 V of VSS at ff_cold} 1720 4150 0 0 0 0.2 0.2 {}

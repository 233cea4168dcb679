v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 80 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -200 120 0 0 {name=p4 lab=INN}
C {devices/ipin.sym} -200 160 0 0 {name=p5 lab=VBP1}
C {devices/ipin.sym} -200 200 0 0 {name=p6 lab=VBP2}
C {devices/ipin.sym} -200 240 0 0 {name=p7 lab=VBN1}
C {devices/ipin.sym} -200 280 0 0 {name=p8 lab=VBN2}
C {devices/opin.sym} -200 320 0 0 {name=p9 lab=GP}
C {devices/opin.sym} -200 360 0 0 {name=p10 lab=GN}
C {devices/ipin.sym} -200 400 0 0 {name=p11 lab=HOLD}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=Mtail l=1u w=500u ng=50 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 280 0 0 0 {name=l2 lab=VBP1}
C {devices/lab_pin.sym} 320 30 0 0 {name=l3 lab=TAILD}
C {devices/lab_pin.sym} 320 0 0 0 {name=l4 lab=VDD}
T {tail 1 mA, 25x Mdiode} 340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 0 0 0 {name=Min1a l=0.5u w=480u ng=48 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 0 {name=l5 lab=TAIL}
C {devices/lab_pin.sym} 700 0 0 0 {name=l6 lab=INP}
C {devices/lab_pin.sym} 740 30 0 0 {name=l7 lab=FR}
C {devices/lab_pin.sym} 740 0 0 0 {name=l8 lab=TAIL}
T {500 uA per side, gm 7.5 mS} 760 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 0 0 0 {name=Min1b l=0.5u w=480u ng=48 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1160 -30 0 0 {name=l9 lab=TAIL}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l10 lab=INP}
C {devices/lab_pin.sym} 1160 30 0 0 {name=l11 lab=FR}
C {devices/lab_pin.sym} 1160 0 0 0 {name=l12 lab=TAIL}
T {common-centroid quarter} 1180 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 0 0 0 {name=Min1c l=0.5u w=480u ng=48 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 -30 0 0 {name=l13 lab=TAIL}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l14 lab=INP}
C {devices/lab_pin.sym} 1580 30 0 0 {name=l15 lab=FR}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l16 lab=TAIL}
T {common-centroid quarter} 1600 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1980 0 0 0 {name=Min1d l=0.5u w=480u ng=48 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2000 -30 0 0 {name=l17 lab=TAIL}
C {devices/lab_pin.sym} 1960 0 0 0 {name=l18 lab=INP}
C {devices/lab_pin.sym} 2000 30 0 0 {name=l19 lab=FR}
C {devices/lab_pin.sym} 2000 0 0 0 {name=l20 lab=TAIL}
T {common-centroid quarter} 2020 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 0 0 0 {name=Min2a l=0.5u w=480u ng=48 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l21 lab=TAIL}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l22 lab=INN}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l23 lab=FL}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l24 lab=TAIL}
T {common-centroid quarter} 2440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 300 0 0 {name=Min2b l=0.5u w=480u ng=48 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 270 0 0 {name=l25 lab=TAIL}
C {devices/lab_pin.sym} 280 300 0 0 {name=l26 lab=INN}
C {devices/lab_pin.sym} 320 330 0 0 {name=l27 lab=FL}
C {devices/lab_pin.sym} 320 300 0 0 {name=l28 lab=TAIL}
T {common-centroid quarter} 340 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 300 0 0 {name=Min2c l=0.5u w=480u ng=48 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 270 0 0 {name=l29 lab=TAIL}
C {devices/lab_pin.sym} 700 300 0 0 {name=l30 lab=INN}
C {devices/lab_pin.sym} 740 330 0 0 {name=l31 lab=FL}
C {devices/lab_pin.sym} 740 300 0 0 {name=l32 lab=TAIL}
T {common-centroid quarter} 760 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 300 0 0 {name=Min2d l=0.5u w=480u ng=48 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1160 270 0 0 {name=l33 lab=TAIL}
C {devices/lab_pin.sym} 1120 300 0 0 {name=l34 lab=INN}
C {devices/lab_pin.sym} 1160 330 0 0 {name=l35 lab=FL}
C {devices/lab_pin.sym} 1160 300 0 0 {name=l36 lab=TAIL}
T {common-centroid quarter} 1180 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 300 0 0 {name=Msink1 l=1u w=450u ng=45 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 270 0 0 {name=l37 lab=FL}
C {devices/lab_pin.sym} 1540 300 0 0 {name=l38 lab=VBN1}
C {devices/lab_pin.sym} 1580 330 0 0 {name=l39 lab=SL}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l40 lab=VSS}
T {720 uA, vdsat 0.19 V} 1600 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1980 300 0 0 {name=Msink2 l=1u w=450u ng=45 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2000 270 0 0 {name=l41 lab=FR}
C {devices/lab_pin.sym} 1960 300 0 0 {name=l42 lab=VBN1}
C {devices/lab_pin.sym} 2000 330 0 0 {name=l43 lab=SR}
C {devices/lab_pin.sym} 2000 300 0 0 {name=l44 lab=VSS}
T {720 uA, vdsat 0.19 V} 2020 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 300 0 0 {name=Rsink1 w=10u l=7.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2400 270 0 0 {name=l45 lab=SL}
C {devices/lab_pin.sym} 2400 330 0 0 {name=l46 lab=VSS}
T {degeneration 0.15 V cuts sink noise} 2440 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 600 0 0 {name=Rsink2 w=10u l=7.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 570 0 0 {name=l47 lab=SR}
C {devices/lab_pin.sym} 300 630 0 0 {name=l48 lab=VSS}
T {degeneration 0.15 V cuts sink noise} 340 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 600 0 0 {name=Mcasn1 l=0.5u w=160u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 570 0 0 {name=l49 lab=XL}
C {devices/lab_pin.sym} 700 600 0 0 {name=l50 lab=VBN2}
C {devices/lab_pin.sym} 740 630 0 0 {name=l51 lab=FL}
C {devices/lab_pin.sym} 740 600 0 0 {name=l52 lab=VSS}
T {wide for low vdsat under GN} 760 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 600 0 0 {name=Mcasn2 l=0.5u w=160u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1160 570 0 0 {name=l53 lab=GN}
C {devices/lab_pin.sym} 1120 600 0 0 {name=l54 lab=VBN2}
C {devices/lab_pin.sym} 1160 630 0 0 {name=l55 lab=FR}
C {devices/lab_pin.sym} 1160 600 0 0 {name=l56 lab=VSS}
T {wide for low vdsat under GN} 1180 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 600 0 0 {name=Mcasp1 l=0.5u w=240u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 570 0 0 {name=l57 lab=TL}
C {devices/lab_pin.sym} 1540 600 0 0 {name=l58 lab=VBP2}
C {devices/lab_pin.sym} 1580 630 0 0 {name=l59 lab=XL}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l60 lab=VDD}
T {240 uA cascode} 1600 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1980 600 0 0 {name=Mcasp2 l=0.5u w=240u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2000 570 0 0 {name=l61 lab=TR}
C {devices/lab_pin.sym} 1960 600 0 0 {name=l62 lab=VBP2}
C {devices/lab_pin.sym} 2000 630 0 0 {name=l63 lab=GP}
C {devices/lab_pin.sym} 2000 600 0 0 {name=l64 lab=VDD}
T {240 uA cascode} 2020 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 600 0 0 {name=Mtop1 l=1u w=120u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 570 0 0 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l66 lab=XL}
C {devices/lab_pin.sym} 2420 630 0 0 {name=l67 lab=TL}
C {devices/lab_pin.sym} 2420 600 0 0 {name=l68 lab=VDD}
T {240 uA, VSD 0.45 V against VDSAT 0.26 V} 2440 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 900 0 0 {name=Mtop2 l=1u w=120u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 870 0 0 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 280 900 0 0 {name=l70 lab=XL}
C {devices/lab_pin.sym} 320 930 0 0 {name=l71 lab=TR}
C {devices/lab_pin.sym} 320 900 0 0 {name=l72 lab=VDD}
T {240 uA, VSD 0.45 V against VDSAT 0.26 V} 340 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1300 0 0 {name=Menable l=0.5u w=200u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1270 0 0 {name=l400 lab=TAILD}
C {devices/lab_pin.sym} 280 1300 0 0 {name=l401 lab=HOLD}
C {devices/lab_pin.sym} 320 1330 0 0 {name=l402 lab=TAIL}
C {devices/lab_pin.sym} 320 1300 0 0 {name=l403 lab=VDD}
T {tail off while HOLD is high, 30 mV drop when on} 340 1340 0 0 0.2 0.2 {}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=VDDB}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 80 0 0 {name=p3 lab=IREF}
C {devices/opin.sym} -200 120 0 0 {name=p4 lab=VBP1}
C {devices/opin.sym} -200 160 0 0 {name=p5 lab=VBP2}
C {devices/opin.sym} -200 200 0 0 {name=p6 lab=VBN2}
C {devices/opin.sym} -200 240 0 0 {name=p7 lab=RDY}
C {devices/opin.sym} -200 280 0 0 {name=p8 lab=HOLD}
C {devices/opin.sym} -200 320 0 0 {name=p9 lab=REFOK}
C {devices/opin.sym} -200 360 0 0 {name=p10 lab=NOREF}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=Mref l=1u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l1 lab=IREF}
C {devices/lab_pin.sym} 280 0 0 0 {name=l2 lab=IREF}
C {devices/lab_pin.sym} 320 30 0 0 {name=l3 lab=SREF}
C {devices/lab_pin.sym} 320 0 0 0 {name=l4 lab=VSS}
T {sink over 37.5} 340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 0 0 0 {name=Rref w=1u l=28.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l5 lab=SREF}
C {devices/lab_pin.sym} 720 30 0 0 {name=l6 lab=VSS}
T {sink degeneration times 37.5} 760 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 0 0 0 {name=Mdiode l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1160 -30 0 0 {name=l7 lab=VDDB}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l8 lab=VBP1}
C {devices/lab_pin.sym} 1160 30 0 0 {name=l9 lab=PA}
C {devices/lab_pin.sym} 1160 0 0 0 {name=l10 lab=VDDB}
T {40 uA, tail over 25} 1180 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 0 0 0 {name=Mdiode_cas l=0.5u w=38.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 -30 0 0 {name=l11 lab=PA}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l12 lab=VBP2}
C {devices/lab_pin.sym} 1580 30 0 0 {name=l13 lab=VBP1}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l14 lab=VDDB}
T {wide-swing diode cascode} 1600 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1980 0 0 0 {name=Mloop_cas l=0.5u w=19.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2000 -30 0 0 {name=l15 lab=VBP1}
C {devices/lab_pin.sym} 1960 0 0 0 {name=l16 lab=VBN2}
C {devices/lab_pin.sym} 2000 30 0 0 {name=l17 lab=NA}
C {devices/lab_pin.sym} 2000 0 0 0 {name=l18 lab=VSS}
T {off while VBN2 is low} 2020 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 0 0 0 {name=Mloop l=1u w=24u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l19 lab=NA}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l20 lab=IREF}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l21 lab=SNA}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l22 lab=VSS}
T {40 uA} 2440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 300 0 0 {name=Rloop w=1u l=14.25u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 270 0 0 {name=l23 lab=SNA}
C {devices/lab_pin.sym} 300 330 0 0 {name=l24 lab=VSS}
T {Rref over 2} 340 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 300 0 0 {name=Mcasn_src l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 270 0 0 {name=l25 lab=VDDB}
C {devices/lab_pin.sym} 700 300 0 0 {name=l26 lab=VBP1}
C {devices/lab_pin.sym} 740 330 0 0 {name=l27 lab=PB}
C {devices/lab_pin.sym} 740 300 0 0 {name=l28 lab=VDDB}
T {40 uA} 760 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 300 0 0 {name=Mcasn_src_cas l=0.5u w=38.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1160 270 0 0 {name=l29 lab=PB}
C {devices/lab_pin.sym} 1120 300 0 0 {name=l30 lab=VBP2}
C {devices/lab_pin.sym} 1160 330 0 0 {name=l31 lab=VBN2}
C {devices/lab_pin.sym} 1160 300 0 0 {name=l32 lab=VDDB}
T {Mcasp over 6.25} 1180 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 300 0 0 {name=Mcasn_diode l=1u w=2.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 270 0 0 {name=l33 lab=VBN2}
C {devices/lab_pin.sym} 1540 300 0 0 {name=l34 lab=VBN2}
C {devices/lab_pin.sym} 1580 330 0 0 {name=l35 lab=SV}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l36 lab=VSS}
T {narrow: VBN2 sits one VGS of Mcasn plus the sinks' overdrive above Rcasn} 1600 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1980 300 0 0 {name=Rcasn w=1u l=14u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1980 270 0 0 {name=l37 lab=SV}
C {devices/lab_pin.sym} 1980 330 0 0 {name=l38 lab=VSS}
T {the sinks' own degeneration drop} 2020 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 300 0 0 {name=Rcasp w=1u l=6u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2400 270 0 0 {name=l39 lab=VDDB}
C {devices/lab_pin.sym} 2400 330 0 0 {name=l40 lab=PV}
T {short: the level shift comes from Mcasp_diode} 2440 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 600 0 0 {name=Mcasp_diode l=1u w=5.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 570 0 0 {name=l41 lab=PV}
C {devices/lab_pin.sym} 280 600 0 0 {name=l42 lab=VBP2}
C {devices/lab_pin.sym} 320 630 0 0 {name=l43 lab=VBP2}
C {devices/lab_pin.sym} 320 600 0 0 {name=l44 lab=VDDB}
T {narrow: the top mirror drains sit two overdrives below VDD} 340 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 600 0 0 {name=Mcasp_sink l=1u w=24u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 570 0 0 {name=l45 lab=VBP2}
C {devices/lab_pin.sym} 700 600 0 0 {name=l46 lab=IREF}
C {devices/lab_pin.sym} 740 630 0 0 {name=l47 lab=SNP}
C {devices/lab_pin.sym} 740 600 0 0 {name=l48 lab=VSS}
T {40 uA} 760 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1140 600 0 0 {name=Rcasp_sink w=1u l=14.25u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1140 570 0 0 {name=l49 lab=SNP}
C {devices/lab_pin.sym} 1140 630 0 0 {name=l50 lab=VSS}
T {Rref over 2} 1180 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 600 0 0 {name=Mstart l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 570 0 0 {name=l51 lab=VBP1}
C {devices/lab_pin.sym} 1540 600 0 0 {name=l52 lab=START}
C {devices/lab_pin.sym} 1580 630 0 0 {name=l53 lab=SST}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l54 lab=VSS}
T {weak, pulls VBP1 low until the loop conducts} 1600 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1980 600 0 0 {name=Mpullup l=20u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2000 570 0 0 {name=l55 lab=VDDB}
C {devices/lab_pin.sym} 1960 600 0 0 {name=l56 lab=VSS}
C {devices/lab_pin.sym} 2000 630 0 0 {name=l57 lab=START}
C {devices/lab_pin.sym} 2000 600 0 0 {name=l58 lab=VDDB}
T {about 2 uA, loses to Msense} 2020 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 600 0 0 {name=Msense_cas l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 570 0 0 {name=l59 lab=START}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l60 lab=VBN2}
C {devices/lab_pin.sym} 2420 630 0 0 {name=l61 lab=DM}
C {devices/lab_pin.sym} 2420 600 0 0 {name=l62 lab=VSS}
T {conducts only once VBN2 is up} 2440 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 900 0 0 {name=Msense l=1u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 870 0 0 {name=l63 lab=DM}
C {devices/lab_pin.sym} 280 900 0 0 {name=l64 lab=IREF}
C {devices/lab_pin.sym} 320 930 0 0 {name=l65 lab=SD}
C {devices/lab_pin.sym} 320 900 0 0 {name=l66 lab=VSS}
T {pulls START low once the loop conducts} 340 940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 900 0 0 {name=Rsense w=1u l=57u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 720 870 0 0 {name=l67 lab=SD}
C {devices/lab_pin.sym} 720 930 0 0 {name=l68 lab=VSS}
T {Rref times 2} 760 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 900 0 0 {name=Mrdy_p l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1160 870 0 0 {name=l69 lab=VDDB}
C {devices/lab_pin.sym} 1120 900 0 0 {name=l70 lab=START}
C {devices/lab_pin.sym} 1160 930 0 0 {name=l71 lab=RDY}
C {devices/lab_pin.sym} 1160 900 0 0 {name=l72 lab=VDDB}
T {inverter for 50 fF} 1180 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 900 0 0 {name=Mrdy_n l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 870 0 0 {name=l73 lab=RDY}
C {devices/lab_pin.sym} 1540 900 0 0 {name=l74 lab=START}
C {devices/lab_pin.sym} 1580 930 0 0 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l76 lab=VSS}
T {inverter for 50 fF} 1600 940 0 0 0.2 0.2 {}
T {estimated wire loads} 0 1040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 1070 0 0 {name=lw1a lab=VBP1}
C {devices/lab_pin.sym} 0 1130 0 0 {name=lw1b lab=VSS}
C {devices/lab_pin.sym} 120 1070 0 0 {name=lw2a lab=VBP2}
C {devices/lab_pin.sym} 120 1130 0 0 {name=lw2b lab=VSS}
C {devices/lab_pin.sym} 240 1070 0 0 {name=lw3a lab=VBN2}
C {devices/lab_pin.sym} 240 1130 0 0 {name=lw3b lab=VSS}
C {devices/lab_pin.sym} 360 1070 0 0 {name=lw4a lab=IREF}
C {devices/lab_pin.sym} 360 1130 0 0 {name=lw4b lab=VSS}
C {devices/lab_pin.sym} 480 1070 0 0 {name=lw5a lab=RDY}
C {devices/lab_pin.sym} 480 1130 0 0 {name=lw5b lab=VSS}
C {devices/lab_pin.sym} 600 1070 0 0 {name=lw6a lab=START}
C {devices/lab_pin.sym} 600 1130 0 0 {name=lw6b lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1300 0 0 {name=Mdet_p l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1270 0 0 {name=l200 lab=VDDB}
C {devices/lab_pin.sym} 280 1300 0 0 {name=l201 lab=DC}
C {devices/lab_pin.sym} 320 1330 0 0 {name=l202 lab=DC}
C {devices/lab_pin.sym} 320 1300 0 0 {name=l203 lab=VDDB}
T {supply detector, one VSG} 340 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2860 1300 0 0 {name=Mdet_p2 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2880 1270 0 0 {name=l300 lab=DC}
C {devices/lab_pin.sym} 2840 1300 0 0 {name=l301 lab=DA}
C {devices/lab_pin.sym} 2880 1330 0 0 {name=l302 lab=DA}
C {devices/lab_pin.sym} 2880 1300 0 0 {name=l303 lab=DC}
T {second VSG, body on its source} 2900 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1300 0 0 {name=Mdet_n l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 1270 0 0 {name=l204 lab=DA}
C {devices/lab_pin.sym} 700 1300 0 0 {name=l205 lab=DA}
C {devices/lab_pin.sym} 740 1330 0 0 {name=l206 lab=VSS}
C {devices/lab_pin.sym} 740 1300 0 0 {name=l207 lab=VSS}
T {one VGS} 760 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 1300 0 0 {name=Mdet_sw l=2u w=9.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 1270 0 0 {name=l212 lab=DET}
C {devices/lab_pin.sym} 1540 1300 0 0 {name=l213 lab=DA}
C {devices/lab_pin.sym} 1580 1330 0 0 {name=l214 lab=VSS}
C {devices/lab_pin.sym} 1580 1300 0 0 {name=l215 lab=VSS}
T {2.4 times Mdet_n: asserted above the starved loop's ring} 1600 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1980 1300 0 0 {name=Mdet_pu l=20u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2000 1270 0 0 {name=l216 lab=VDDB}
C {devices/lab_pin.sym} 1960 1300 0 0 {name=l217 lab=VSS}
C {devices/lab_pin.sym} 2000 1330 0 0 {name=l218 lab=DET}
C {devices/lab_pin.sym} 2000 1300 0 0 {name=l219 lab=VDDB}
T {weak, loses to Mdet_sw} 2020 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1600 0 0 {name=Mdet_hys l=60u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1570 0 0 {name=l400 lab=VDDB}
C {devices/lab_pin.sym} 280 1600 0 0 {name=l401 lab=NDET}
C {devices/lab_pin.sym} 320 1630 0 0 {name=l402 lab=DET}
C {devices/lab_pin.sym} 320 1600 0 0 {name=l403 lab=VDDB}
T {second pull-up while holding; long, since the hysteresis adds to the release on a 10 us ramp} 340 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 1600 0 0 {name=Mdet_inv_p l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 1570 0 0 {name=l404 lab=VDDB}
C {devices/lab_pin.sym} 700 1600 0 0 {name=l405 lab=DET}
C {devices/lab_pin.sym} 740 1630 0 0 {name=l406 lab=NDET}
C {devices/lab_pin.sym} 740 1600 0 0 {name=l407 lab=VDDB}
T {weak: NDET stays low while DET lags a fast ramp} 760 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 1600 0 0 {name=Mdet_inv_n l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1160 1570 0 0 {name=l408 lab=NDET}
C {devices/lab_pin.sym} 1120 1600 0 0 {name=l409 lab=DET}
C {devices/lab_pin.sym} 1160 1630 0 0 {name=l410 lab=VSS}
C {devices/lab_pin.sym} 1160 1600 0 0 {name=l411 lab=VSS}
T {strong side of the skewed inverter} 1180 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 1600 0 0 {name=Mhold_p l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 1570 0 0 {name=l412 lab=VDDB}
C {devices/lab_pin.sym} 1540 1600 0 0 {name=l413 lab=NDET}
C {devices/lab_pin.sym} 1580 1630 0 0 {name=l414 lab=HOLD}
C {devices/lab_pin.sym} 1580 1600 0 0 {name=l415 lab=VDDB}
T {with Mhold_rdy_p, a NAND of NDET and RDY} 1600 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1980 1600 0 0 {name=Mhold_n l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2000 1570 0 0 {name=l416 lab=HOLD}
C {devices/lab_pin.sym} 1960 1600 0 0 {name=l417 lab=NDET}
C {devices/lab_pin.sym} 2000 1630 0 0 {name=l418 lab=HN}
C {devices/lab_pin.sym} 2000 1600 0 0 {name=l419 lab=VSS}
T {strong enough to hold HOLD at VSS against the
tail's swing through Menable's gate in an overload} 2020 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1900 0 0 {name=Miref_det l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1870 0 0 {name=l420 lab=NOREF}
C {devices/lab_pin.sym} 280 1900 0 0 {name=l421 lab=IREF}
C {devices/lab_pin.sym} 320 1930 0 0 {name=l422 lab=VSS}
C {devices/lab_pin.sym} 320 1900 0 0 {name=l423 lab=VSS}
T {beats Miref_pu from 2.6 to 4.5 uA of IREF} 340 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 1900 0 0 {name=Miref_pu l=20u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 1870 0 0 {name=l424 lab=VDDB}
C {devices/lab_pin.sym} 700 1900 0 0 {name=l425 lab=VSS}
C {devices/lab_pin.sym} 740 1930 0 0 {name=l426 lab=NOREF}
C {devices/lab_pin.sym} 740 1900 0 0 {name=l427 lab=VDDB}
T {about 2 uA, as Mpullup} 760 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 1900 0 0 {name=Mrefok_p l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1160 1870 0 0 {name=l428 lab=VDDB}
C {devices/lab_pin.sym} 1120 1900 0 0 {name=l429 lab=NOREF}
C {devices/lab_pin.sym} 1160 1930 0 0 {name=l430 lab=REFOK}
C {devices/lab_pin.sym} 1160 1900 0 0 {name=l431 lab=VDDB}
T {minimum inverter} 1180 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 1900 0 0 {name=Mrefok_n l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 1870 0 0 {name=l432 lab=REFOK}
C {devices/lab_pin.sym} 1540 1900 0 0 {name=l433 lab=NOREF}
C {devices/lab_pin.sym} 1580 1930 0 0 {name=l434 lab=VSS}
C {devices/lab_pin.sym} 1580 1900 0 0 {name=l435 lab=VSS}
T {minimum inverter} 1600 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1980 1900 0 0 {name=Mstart_en l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2000 1870 0 0 {name=l436 lab=SST}
C {devices/lab_pin.sym} 1960 1900 0 0 {name=l437 lab=REFOK}
C {devices/lab_pin.sym} 2000 1930 0 0 {name=l438 lab=VSS}
C {devices/lab_pin.sym} 2000 1900 0 0 {name=l439 lab=VSS}
T {start-up only with IREF present} 2020 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 1900 0 0 {name=Mbp1_off l=20u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 1870 0 0 {name=l440 lab=VDDB}
C {devices/lab_pin.sym} 2380 1900 0 0 {name=l441 lab=REFOK}
C {devices/lab_pin.sym} 2420 1930 0 0 {name=l442 lab=VBP1}
C {devices/lab_pin.sym} 2420 1900 0 0 {name=l443 lab=VDDB}
T {holds VBP1 at VDDB without IREF; weak, so that the start-up device wins on the way to the operating point} 2440 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 1600 0 0 {name=Mhold_rdy_p l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 1570 0 0 {name=l460 lab=VDDB}
C {devices/lab_pin.sym} 2380 1600 0 0 {name=l461 lab=RDY}
C {devices/lab_pin.sym} 2420 1630 0 0 {name=l462 lab=HOLD}
C {devices/lab_pin.sym} 2420 1600 0 0 {name=l463 lab=VDDB}
T {HOLD stays high until the bias loop conducts} 2440 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2820 1600 0 0 {name=Mhold_rdy_n l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2840 1570 0 0 {name=l464 lab=HN}
C {devices/lab_pin.sym} 2800 1600 0 0 {name=l465 lab=RDY}
C {devices/lab_pin.sym} 2840 1630 0 0 {name=l466 lab=VSS}
C {devices/lab_pin.sym} 2840 1600 0 0 {name=l467 lab=VSS}
T {as Mhold_n} 2860 1640 0 0 0.2 0.2 {}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 80 0 0 {name=p3 lab=GP}
C {devices/ipin.sym} -200 120 0 0 {name=p4 lab=GN}
C {devices/ipin.sym} -200 160 0 0 {name=p5 lab=VBP1}
C {devices/ipin.sym} -200 200 0 0 {name=p6 lab=VBN1}
C {devices/opin.sym} -200 240 0 0 {name=p7 lab=OUT}
C {devices/ipin.sym} -200 280 0 0 {name=p8 lab=REFOK}
C {devices/ipin.sym} -200 320 0 0 {name=p9 lab=NOREF}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=Mout_p l=0.5u w=140u ng=14 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 280 0 0 0 {name=l2 lab=GP}
C {devices/lab_pin.sym} 320 30 0 0 {name=l3 lab=OUT}
C {devices/lab_pin.sym} 320 0 0 0 {name=l4 lab=VDD}
T {750 uA, gm 3.6 mS} 340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 0 0 0 {name=Mout_n l=0.5u w=42u ng=7 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 0 {name=l5 lab=OUT}
C {devices/lab_pin.sym} 700 0 0 0 {name=l6 lab=GN}
C {devices/lab_pin.sym} 740 30 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 740 0 0 0 {name=l8 lab=VSS}
T {750 uA, gm 4 mS} 760 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 0 0 0 {name=Mfloat_n l=0.5u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1160 -30 0 0 {name=l9 lab=GP}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l10 lab=VBNF}
C {devices/lab_pin.sym} 1160 30 0 0 {name=l11 lab=GN}
C {devices/lab_pin.sym} 1160 0 0 0 {name=l12 lab=VSS}
T {half of the 240 uA branch} 1180 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 0 0 0 {name=Mfloat_p l=0.5u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 -30 0 0 {name=l13 lab=GP}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l14 lab=VBPF}
C {devices/lab_pin.sym} 1580 30 0 0 {name=l15 lab=GN}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l16 lab=GP}
T {half of the 240 uA branch} 1600 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1980 0 0 0 {name=Mrepn_src l=1u w=50u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2000 -30 0 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 1960 0 0 0 {name=l18 lab=VBP1}
C {devices/lab_pin.sym} 2000 30 0 0 {name=l19 lab=VBNF}
C {devices/lab_pin.sym} 2000 0 0 0 {name=l20 lab=VDD}
T {100 uA from VBP1} 2020 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 0 0 0 {name=Mrepn_float l=0.5u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l21 lab=VBNF}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l22 lab=VBNF}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l23 lab=RN}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l24 lab=VSS}
T {Mfloat_n at 0.8 of its width} 2440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 300 0 0 {name=Mrepn_out l=0.5u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 270 0 0 {name=l25 lab=RN}
C {devices/lab_pin.sym} 280 300 0 0 {name=l26 lab=RN}
C {devices/lab_pin.sym} 320 330 0 0 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 320 300 0 0 {name=l28 lab=VSS}
T {Mout_n over 7} 340 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 300 0 0 {name=Mrepp_src l=1u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 270 0 0 {name=l29 lab=VBPF}
C {devices/lab_pin.sym} 700 300 0 0 {name=l30 lab=VBN1}
C {devices/lab_pin.sym} 740 330 0 0 {name=l31 lab=SP}
C {devices/lab_pin.sym} 740 300 0 0 {name=l32 lab=VSS}
T {100 uA from the IREF diode} 760 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1140 300 0 0 {name=Rrepp w=5u l=28.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1140 270 0 0 {name=l33 lab=SP}
C {devices/lab_pin.sym} 1140 330 0 0 {name=l34 lab=VSS}
T {Rref over 5} 1180 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 300 0 0 {name=Mrepp_out l=0.5u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 270 0 0 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 1540 300 0 0 {name=l36 lab=RP}
C {devices/lab_pin.sym} 1580 330 0 0 {name=l37 lab=RP}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l38 lab=VDD}
T {Mout_p over 7} 1600 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1980 300 0 0 {name=Mrepp_float l=0.5u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2000 270 0 0 {name=l39 lab=RP}
C {devices/lab_pin.sym} 1960 300 0 0 {name=l40 lab=VBPF}
C {devices/lab_pin.sym} 2000 330 0 0 {name=l41 lab=VBPF}
C {devices/lab_pin.sym} 2000 300 0 0 {name=l42 lab=RP}
T {Mfloat_p at 0.8 of its width} 2020 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 900 0 0 {name=Mclamp_p l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 870 0 0 {name=l60 lab=VDD}
C {devices/lab_pin.sym} 280 900 0 0 {name=l61 lab=REFOK}
C {devices/lab_pin.sym} 320 930 0 0 {name=l62 lab=GP}
C {devices/lab_pin.sym} 320 900 0 0 {name=l63 lab=VDD}
T {GP at VDD while IREF is missing; 4 um, the least the layout straps allow} 340 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 900 0 0 {name=Mclamp_n l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 870 0 0 {name=l64 lab=GN}
C {devices/lab_pin.sym} 700 900 0 0 {name=l65 lab=NOREF}
C {devices/lab_pin.sym} 740 930 0 0 {name=l66 lab=VSS}
C {devices/lab_pin.sym} 740 900 0 0 {name=l67 lab=VSS}
T {GN at VSS while IREF is missing} 760 940 0 0 0.2 0.2 {}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=OUT}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=GP}
C {devices/iopin.sym} -200 80 0 0 {name=p3 lab=GN}
C {devices/iopin.sym} -200 120 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=Rz_p w=4u l=6u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l1 lab=GP}
C {devices/lab_pin.sym} 300 30 0 0 {name=l2 lab=ZP}
T {about 410 ohm, sized at ff_cold} 340 40 0 0 0.2 0.2 {}
T {on the gate side, so that ZP follows GP within the rails} 340 70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 0 0 0 {name=Rz_n w=4u l=6u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l3 lab=GN}
C {devices/lab_pin.sym} 720 30 0 0 {name=l4 lab=ZN}
T {about 410 ohm, sized at ff_cold} 760 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1140 0 0 0 {name=Cc_p1 model=cap_cmim w=22.4u l=22.4u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1140 -30 0 0 {name=l5 lab=ZP}
C {devices/lab_pin.sym} 1140 30 0 0 {name=l6 lab=OUT}
T {3 pF per side in four units} 1180 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1560 0 0 0 {name=Cc_p2 model=cap_cmim w=22.4u l=22.4u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1560 -30 0 0 {name=l7 lab=ZP}
C {devices/lab_pin.sym} 1560 30 0 0 {name=l8 lab=OUT}
T {matched unit} 1600 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 300 0 0 {name=Cc_p3 model=cap_cmim w=22.4u l=22.4u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 270 0 0 {name=l9 lab=ZP}
C {devices/lab_pin.sym} 300 330 0 0 {name=l10 lab=OUT}
T {matched unit} 340 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 300 0 0 {name=Cc_p4 model=cap_cmim w=22.4u l=22.4u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 270 0 0 {name=l11 lab=ZP}
C {devices/lab_pin.sym} 720 330 0 0 {name=l12 lab=OUT}
T {matched unit} 760 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1140 300 0 0 {name=Cc_n1 model=cap_cmim w=22.4u l=22.4u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1140 270 0 0 {name=l13 lab=ZN}
C {devices/lab_pin.sym} 1140 330 0 0 {name=l14 lab=OUT}
T {3 pF per side in four units} 1180 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1560 300 0 0 {name=Cc_n2 model=cap_cmim w=22.4u l=22.4u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1560 270 0 0 {name=l15 lab=ZN}
C {devices/lab_pin.sym} 1560 330 0 0 {name=l16 lab=OUT}
T {matched unit} 1600 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 600 0 0 {name=Cc_n3 model=cap_cmim w=22.4u l=22.4u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 570 0 0 {name=l17 lab=ZN}
C {devices/lab_pin.sym} 300 630 0 0 {name=l18 lab=OUT}
T {matched unit} 340 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 600 0 0 {name=Cc_n4 model=cap_cmim w=22.4u l=22.4u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 570 0 0 {name=l19 lab=ZN}
C {devices/lab_pin.sym} 720 630 0 0 {name=l20 lab=OUT}
T {matched unit} 760 640 0 0 0.2 0.2 {}

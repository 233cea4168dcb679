v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 0 {name=p_INP lab=INP}
C {devices/iopin.sym} -400 -170 0 0 {name=p_INN lab=INN}
C {devices/iopin.sym} -400 -140 0 0 {name=p_OUT lab=OUT}
C {devices/iopin.sym} -400 -110 0 0 {name=p_VMID lab=VMID}
C {devices/iopin.sym} -400 -80 0 0 {name=p_VSS lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=Cf[7:0] model=cap_cmim w=24.1e-6 l=24.1e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=OUT}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=INN}
T {8 units, 7.0 pF, one instance each for matching} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=Cin[36:0] model=cap_cmim w=24.1e-6 l=24.1e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 170 0 0 {name=l3 lab=INN}
C {devices/lab_pin.sym} 0 230 0 0 {name=l4 lab=VSS}
T {37 units, 1 + Cin/Cf = 5.625 (15.0 dB)} 40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 300 0 0 0 {name=Rf2 w=0.5e-6 l=338.1e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l5 lab=OUT}
C {devices/lab_pin.sym} 300 30 0 0 {name=l6 lab=T}
T {1 MOhm} 340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 300 200 0 0 {name=Rf1 w=0.5e-6 l=338.1e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 170 0 0 {name=l7 lab=T}
C {devices/lab_pin.sym} 300 230 0 0 {name=l8 lab=INN}
T {1 MOhm} 340 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 600 0 0 0 {name=Rdc w=0.5e-6 l=845.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l9 lab=T}
C {devices/lab_pin.sym} 600 30 0 0 {name=l10 lab=VMID}
T {2.5 Rf2 for a DC gain of 1.4} 640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 600 200 0 0 {name=Rbias w=0.5e-6 l=1691e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 170 0 0 {name=l11 lab=INP}
C {devices/lab_pin.sym} 600 230 0 0 {name=l12 lab=VMID}
T {5 MOhm, noise under 0.1 nV/rtHz behind the transducer} 640 240 0 0 0.2 0.2 {}
T {estimated wire loads} 880 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 0 0 0 {name=Cwinn model=cparasitic C=150f spiceprefix=X}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l13 lab=INN}
C {devices/lab_pin.sym} 900 30 0 0 {name=l14 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1000 0 0 0 {name=Cwout model=cparasitic C=100f spiceprefix=X}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l15 lab=OUT}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 900 200 0 0 {name=Cwt model=cparasitic C=30f spiceprefix=X}
C {devices/lab_pin.sym} 900 170 0 0 {name=l17 lab=T}
C {devices/lab_pin.sym} 900 230 0 0 {name=l18 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1000 200 0 0 {name=Cwinp model=cparasitic C=80f spiceprefix=X}
C {devices/lab_pin.sym} 1000 170 0 0 {name=l19 lab=INP}
C {devices/lab_pin.sym} 1000 230 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 600 0 0 {name=Cwcouple model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1200 570 0 0 {name=lw_c1 lab=OUT}
C {devices/lab_pin.sym} 1200 630 0 0 {name=lw_c2 lab=INP}
T {OUT to INP along the macro's routes} 1240 640 0 0 0.2 0.2 {}

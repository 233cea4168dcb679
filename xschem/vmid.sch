v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -200 0 0 {name=p_VDD lab=VDD}
C {devices/iopin.sym} -300 -170 0 0 {name=p_VSS lab=VSS}
C {devices/iopin.sym} -300 -140 0 0 {name=p_VMID lab=VMID}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=Rtop w=0.5e-6 l=4395e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=VMID}
T {14 MOhm, 0.12 uA at 3.3 V} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 160 0 0 {name=Rbot w=0.5e-6 l=4395e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 130 0 0 {name=l3 lab=VMID}
C {devices/lab_pin.sym} 0 190 0 0 {name=l4 lab=VSS}
T {same as Rtop, so VMID is VDD/2} 40 200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 240 80 0 0 {name=Cdec model=cap_cmim w=57.7e-6 l=57.7e-6 m=4 spiceprefix=X}
C {devices/lab_pin.sym} 240 50 0 0 {name=l5 lab=VMID}
C {devices/lab_pin.sym} 240 110 0 0 {name=l6 lab=VSS}
T {20 pF: 140 us at tt, 100 us at ff_cold, so a supply droop barely moves VMID} 280 120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 440 80 0 0 {name=Cw model=cparasitic C=40f spiceprefix=X}
C {devices/lab_pin.sym} 440 50 0 0 {name=l7 lab=VMID}
C {devices/lab_pin.sym} 440 110 0 0 {name=l8 lab=VSS}
T {VMID route to fbnet and wake} 480 120 0 0 0.2 0.2 {}

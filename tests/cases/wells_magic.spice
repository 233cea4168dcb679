* Magic's names, as its extraction of a flat layout gives them
.subckt flat
X0 a_10_20# label0x w_5_5# w_5_5# sg13_hv_pmos ad=1p pd=4u as=1p ps=4u w=10u l=0.5u
X1 a_30_20# label1x w_5_5# w_5_5# sg13_hv_pmos ad=1p pd=4u as=1p ps=4u w=10u l=0.5u
X2 label2x label2x w_80_5# label2x sg13_hv_pmos ad=1p pd=4u as=1p ps=4u w=4u l=1u
X3 a_10_20# label3x label3x rppd l=10u w=1u
C0 a_10_20# label3x 2f
.ends

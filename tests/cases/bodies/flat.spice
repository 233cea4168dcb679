* Magic's names, as its extraction of a flat layout gives them
.subckt flat
X0 a_10_20# a_30_20# label2x rppd l=10u w=1u
X1 a_30_20# label1x label2x rppd l=10u w=1u
X2 label1x a_10_20# label2x label2x sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=10u l=0.5u
C0 a_10_20# a_210_400# 4f
.ends

* a device line without its width
.subckt core VDD VSS IN OUT
X0 xamp_tail bias VDD VDD sg13_hv_pmos ad=1p pd=4u as=2p ps=6u l=1u pre_layout=0
.ends core

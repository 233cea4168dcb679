toggle: TEST_EN raised and lowered in the middle of a full-scale echo, against the datasheet's usage rule
.include ../spice/cowrie_echo.spice
.include ../spice/lna_core.spice
.include parts.spice
.param amplitude=0.1

xsupply vdd 0 supply ramped=1 tramp=10u
xiref iref 0 iref_source ramped=1 tramp=10u
vpwrok pwrok_source 0 dc {vdd} pwl(0 0 10u 0 10.005u {vdd})
rpwrok pwrok_source pwr_ok 1k

* TEST_EN high for 0.5 us in the middle of the burst
vtesten testen_source 0 dc 0 pwl(0 0 19u 0 19.005u {vdd} 19.5u {vdd} 19.505u 0)
rtesten testen_source test_en 1k
vtestin testin_source 0 dc 0
rtestin testin_source test_in 50

* 12 cycles of echo from 18 us
xtransducer drive inp 0 bvd
vburst drive burst_end dc 0 ac 1 sin(0 {amplitude} 5e6 18u)
vburst_end burst_end 0 dc 0 sin(0 {-amplitude} 5e6 20.4u)
xdut inp out test_in test_en iref pwr_ok vdd 0 cowrie_echo
cload out 0 5p

.control
shell tclsh $ROOT/scripts/opstart.tcl run.sp
source run.start.sp
save v(inp) v(out) v(xdut.vmid) v(test_in) v(test_en) v(vdd)
op
source run.check.sp

* source amplitude for 1.8 Vpp at OUT
ac lin 1 5e6 5e6
let source_peak = 0.9 / mag(v(out))
alterparam amplitude = $&source_peak
reset
save v(inp) v(out) v(xdut.vmid) v(test_in) v(test_en) v(vdd)

tran 2n 80u 0 5n
let offset = abs(v(out) - v(xdut.vmid))
meas tran offset_peak max offset from=20.6u to=80u
meas tran back when offset=0.02 fall=last
let offset_mv = 1e3 * offset_peak
let recovery_us = 1e6 * (back - 20.4u)
echo offset_mv = $&offset_mv
echo recovery_us = $&recovery_us
wrdata toggle.dat v(out) v(xdut.vmid) v(test_en)
rusage time
.endc
.end

thd: distortion at 5 MHz and 1.8 Vpp at OUT
.include ../spice/cowrie_echo.spice
.include ../spice/lna_core.spice
.include parts.spice
.param amplitude=0.1

xsources vdd iref pwr_ok test_in test_en 0 static_sources
xtransducer drive inp 0 bvd
vdrive drive 0 dc 0 ac 1 sin(0 {amplitude} 5e6 0)
xdut inp out test_in test_en iref pwr_ok vdd 0 cowrie_echo
cload out 0 5p

.control
shell tclsh $ROOT/scripts/opstart.tcl run.sp
source run.start.sp
save v(inp) v(out) v(xdut.vmid)
op
source run.check.sp

* source amplitude for 0.9 V peak at OUT
ac lin 1 5e6 5e6
let source_peak = 0.9 / mag(v(out))
echo source_peak $&source_peak
alterparam amplitude = $&source_peak
reset

* 4 periods to settle, then 8 coherent periods on a 0.25 ns grid
* the truncation error alone sets the step until the 8 periods read, then 0.25n at most
set nostepsizelimit
stop when time > 0.8u
tran 0.25n 2.4u 0.8u
unset nostepsizelimit
delete all
resume
linearize v(out)
wrdata thd.dat v(out)
rusage time
.endc
.end

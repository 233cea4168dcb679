overload: recovery after a 5 MHz burst 10 times full scale, then a full-scale echo
.include ../spice/cowrie_echo.spice
.include ../spice/lna_core.spice
.include parts.spice
.param amplitude=0.1

xsources vdd iref pwr_ok test_in test_en 0 static_sources
xtransducer drive inp 0 bvd

* 12 cycles at 10 times full scale from 100 ns, then 12 full-scale cycles 3 us after they end
vburst drive burst_end dc 0 ac 1 sin(0 {10*amplitude} 5e6 100n)
vburst_end burst_end echo dc 0 sin(0 {-10*amplitude} 5e6 2.5u)
vecho echo echo_end dc 0 sin(0 {amplitude} 5e6 5.5u)
vecho_end echo_end 0 dc 0 sin(0 {-amplitude} 5e6 7.9u)
xdut inp out test_in test_en iref pwr_ok vdd 0 cowrie_echo
cload out 0 5p

.control
shell tclsh $ROOT/scripts/opstart.tcl run.sp
source run.start.sp
save v(inp) v(out) v(xdut.vmid)
op
source run.check.sp

* source amplitude for 1.8 Vpp at OUT
ac lin 1 5e6 5e6
let source_peak = 0.9 / mag(v(out))
alterparam amplitude = $&source_peak
reset

* 1 ns through the recovery and the echo's read period, elsewhere a step that only the truncation
* error limits; left free from the start, the run stopped with timestep too small before the burst
stop when time > 0.15u
tran 1n 9u
set nostepsizelimit
delete all
stop when time > 2.4u
resume
unset nostepsizelimit
delete all
stop when time > 4u
resume
set nostepsizelimit
delete all
stop when time > 6.6u
resume
unset nostepsizelimit
delete all
stop when time > 7.6u
resume
set nostepsizelimit
delete all
resume

let offset = abs(v(out) - v(xdut.vmid))
meas tran settled when offset=0.02 fall=last from=2.5u to=5.5u
let recovery_us = (settled - 2.5e-6) * 1e6
echo recovery_us = $&recovery_us
meas tran out_pp pp v(out) from=6.7u to=7.5u
meas tran inp_pp pp v(inp) from=6.7u to=7.5u
let gain_db = 20 * log10(out_pp / inp_pp)
echo gain_db = $&gain_db
meas tran baseline find offset at=5.5u
let baseline_mv = baseline * 1e3
echo baseline_mv = $&baseline_mv
wrdata overload.dat v(out) v(inp) v(xdut.vmid)
rusage time
.endc
.end

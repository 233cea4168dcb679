echo: gain of a full-scale 5 MHz burst from the transducer
.include ../spice/cowrie_echo.spice
.include ../spice/lna_core.spice
.include parts.spice
.param amplitude=0.1

xsources vdd iref pwr_ok test_in test_en 0 static_sources
xtransducer drive inp 0 bvd

* 12 cycles: the second source cancels the first after 2.4 us
vburst drive burst_end dc 0 ac 1 sin(0 {amplitude} 5e6 100n)
vburst_end burst_end 0 dc 0 sin(0 {-amplitude} 5e6 2.5u)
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

tran 0.5n 3u 0 0.5n
meas tran out_pp pp v(out) from=1.3u to=2.1u
meas tran inp_pp pp v(inp) from=1.3u to=2.1u
let gain_db = 20 * log10(out_pp / inp_pp)
echo gain_db = $&gain_db
rusage time
.endc
.end

powerup: supply ramp, WAKE, a test-mode excursion, then a full-scale echo burst
.include ../spice/cowrie_echo.spice
.include ../spice/lna_core.spice
.include parts.spice
.param amplitude=0.1

xsupply vdd 0 supply ramped=1 tramp=10u
xiref iref 0 iref_source ramped=1 tramp=10u
vpwrok pwrok_source 0 dc {vdd} pwl(0 0 10u 0 10.005u {vdd})
rpwrok pwrok_source pwr_ok 1k

* test mode from 13 us to 16 us with a 100 mV step at 14 us
vtesten testen_source 0 dc 0 pwl(0 0 13u 0 13.005u {vdd} 16u {vdd} 16.005u 0)
rtesten testen_source test_en 1k
vtestin testin_source 0 dc 0 pwl(0 0 14u 0 14.005u 0.1 15u 0.1 15.005u 0)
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
save v(vdd) v(inp) v(out) v(xdut.vmid) v(xdut.wake) v(test_en)
op
source run.check.sp

* source amplitude for 1.8 Vpp at OUT
ac lin 1 5e6 5e6
let source_peak = 0.9 / mag(v(out))
alterparam amplitude = $&source_peak
reset

* the truncation error alone sets the step until PWR_OK rises, then 2n at most
set nostepsizelimit
stop when time > 10u
tran 2n 21u
unset nostepsizelimit
delete all
resume
meas tran out_pp pp v(out) from=19.2u to=20u
meas tran inp_pp pp v(inp) from=19.2u to=20u
let gain_db = 20 * log10(out_pp / inp_pp)
echo gain_db = $&gain_db

* WAKE falls after PWR_OK rises at 10 us
let wake_share = v(xdut.wake) / (v(vdd) + 1e-6)
meas tran wake_fall when wake_share=0.5 fall=last
let wake_release_us = (wake_fall - 10.005e-6) * 1e6
echo wake_release_us = $&wake_release_us
set wr_singlescale
wrdata powerup.dat v(vdd) v(xdut.wake) v(test_en) v(out) v(xdut.vmid)
rusage time
.endc
.end

testecho: the tester's sequence from power-up with the transducer on INP, then a full-scale echo
.include ../spice/cowrie_echo.spice
.include ../spice/lna_core.spice
.include parts.spice
.param amplitude=0.1

xsupply vdd 0 supply ramped=1 tramp=10u
xiref iref 0 iref_source ramped=1 tramp=10u
vpwrok pwrok_source 0 dc {vdd} pwl(0 0 10u 0 10.005u {vdd})
rpwrok pwrok_source pwr_ok 1k

* test mode from 12 us to 15 us, a 100 mV step at 13 us, left high at the exit
vtesten testen_source 0 dc 0 pwl(0 0 12u 0 12.005u {vdd} 15u {vdd} 15.005u 0)
rtesten testen_source test_en 1k
vtestin testin_source 0 dc 0 pwl(0 0 13u 0 13.005u 0.1)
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

* one step from end to end: split runs paused before or at PWR_OK's edge stopped with
* "timestep too small" in some mismatch samples
tran 2n 21u 0 2n
meas tran out_pp pp v(out) from=19.2u to=20u
meas tran inp_pp pp v(inp) from=19.2u to=20u
let gain_db = 20 * log10(out_pp / inp_pp)
echo gain_db = $&gain_db
meas tran out_high max v(out) from=18u to=21u
meas tran out_low min v(out) from=18u to=21u
meas tran supply min v(vdd) from=18u to=21u
let headroom = (supply - out_high) lt out_low
let headroom_v = headroom * (supply - out_high) + (1 - headroom) * out_low
echo headroom_v = $&headroom_v
wrdata testecho.dat v(out) v(xdut.vmid) v(test_en) v(test_in) v(inp)
rusage time
.endc
.end

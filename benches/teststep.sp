teststep: output step for a 100 mV TEST_IN step, read 150 ns after the edge, and the normal-mode feedthrough
.include ../spice/cowrie_echo.spice
.include ../spice/lna_core.spice
.include parts.spice

* wafer test: INP sees only its pad
xsupply vdd 0 supply ramped=0
xiref iref 0 iref_source ramped=0
vpwrok pwrok_source 0 dc {vdd}
rpwrok pwrok_source pwr_ok 1k
vtestin testin_source 0 dc 0 ac 1 pwl(0 0 100n 0 105n 0.1)
rtestin testin_source test_in 50
vtesten testen_source 0 dc {vdd}
rtesten testen_source test_en 1k
cpad inp 0 1p
xdut inp out test_in test_en iref pwr_ok vdd 0 cowrie_echo
cload out 0 5p

.control
shell tclsh $ROOT/scripts/opstart.tcl run.sp
source run.start.sp
save v(inp) v(out) v(test_in) v(xdut.vmid)
set wr_singlescale
op
source run.check.sp

* the truncation error alone sets the step before the edge and after the read, 1n at most between
set nostepsizelimit
stop when time > 99n
tran 1n 300n
unset nostepsizelimit
delete all
stop when time > 255n
resume
set nostepsizelimit
delete all
resume
wrdata step_test.dat v(test_in) v(out)

* TEST_IN to OUT with TEST_EN low, over the band
alter vtesten dc=0
op
source run.check.sp
ac dec 20 10k 20meg
let feedthrough = db(v(out) / v(test_in))
meas ac feedthrough_peak max feedthrough from=20k to=15meg
meas ac feedthrough_5mhz find feedthrough at=5meg
echo feedthrough_db = $&feedthrough_peak
echo feedthrough_5mhz_db = $&feedthrough_5mhz
rusage time
.endc
.end

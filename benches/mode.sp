mode: the tester's sequence from power-up, INP on its wafer pad
.include ../spice/cowrie_echo.spice
.include ../spice/lna_core.spice
.include parts.spice

xsupply vdd 0 supply ramped=1 tramp=10u
xiref iref 0 iref_source ramped=1 tramp=10u
vpwrok pwrok_source 0 dc {vdd} pwl(0 0 10u 0 10.005u {vdd})
rpwrok pwrok_source pwr_ok 1k

* test mode from 12 us to 15 us, a 100 mV step at 13 us, left high at the exit
vtesten testen_source 0 dc 0 pwl(0 0 12u 0 12.005u {vdd} 15u {vdd} 15.005u 0)
rtesten testen_source test_en 1k
vtestin testin_source 0 dc 0 pwl(0 0 13u 0 13.005u 0.1)
rtestin testin_source test_in 50

cpad inp 0 1p
xdut inp out test_in test_en iref pwr_ok vdd 0 cowrie_echo
cload out 0 5p

.control
shell tclsh $ROOT/scripts/opstart.tcl run.sp
source run.start.sp
save v(inp) v(out) v(xdut.vmid) v(test_in) v(test_en)
op
source run.check.sp

* the truncation error alone sets the step until PWR_OK rises, then 4n at most; more pauses
* between the read windows saved little, and ngspice fails the first points after some resumes
set nostepsizelimit
stop when time > 10u
tran 4n 17.5u
unset nostepsizelimit
delete all
resume
let offset = v(out) - v(xdut.vmid)

* step read 150 ns after the edge's midpoint
meas tran out_before find v(out) at=12.98u
meas tran out_after find v(out) at=13.1525u
meas tran in_before find v(test_in) at=12.98u
meas tran in_after find v(test_in) at=13.1525u
let error_pct = 100 * ((out_before - out_after) / (in_after - in_before) - 1)
echo step_error_pct = $&error_pct

* entry read before the step, exit 2 us after the edge
meas tran entry find offset at=12.98u
meas tran exit find offset at=17u
let entry_mv = 1e3 * abs(entry)
let exit_mv = 1e3 * abs(exit)
echo entry_offset_mv = $&entry_mv
echo exit_offset_mv = $&exit_mv
wrdata mode.dat v(out) v(xdut.vmid) v(test_en) v(test_in) v(inp)
rusage time
.endc
.end

power: average supply power once WAKE has fallen, IREF included
.include ../spice/cowrie_echo.spice
.include ../spice/lna_core.spice
.include parts.spice

xsupply supply 0 supply ramped=1 tramp=10u
vprobe supply vdd dc 0
xiref iref 0 iref_source ramped=1 tramp=10u
vpwrok pwrok_source 0 dc {vdd} pwl(0 0 10u 0 10.005u {vdd})
rpwrok pwrok_source pwr_ok 1k
vtestin testin_source 0 dc 0
rtestin testin_source test_in 50
vtesten testen_source 0 dc 0
rtesten testen_source test_en 1k
xtransducer drive inp 0 bvd
vdrive drive 0 dc 0
xdut inp out test_in test_en iref pwr_ok vdd 0 cowrie_echo
cload out 0 5p
.csparam supply_level={vdd}
.csparam reference_current={iref}

.control
shell tclsh $ROOT/scripts/opstart.tcl run.sp
source run.start.sp
save v(inp) v(out) v(xdut.vmid) v(xdut.wake) i(vprobe) v(vdd)
op
source run.check.sp

* the truncation error alone sets the step until PWR_OK rises, then 5n at most
set nostepsizelimit
stop when time > 10u
tran 5n 18u
unset nostepsizelimit
delete all
resume
let threshold = supply_level / 2
meas tran wake_fall when v(xdut.wake)=threshold fall=1
let window_start = wake_fall + 2u
let window_end = wake_fall + 5u
meas tran supply_current avg i(vprobe) from=$&window_start to=$&window_end
meas tran supply_voltage avg v(vdd) from=$&window_start to=$&window_end
let power_mw = (supply_voltage * supply_current + supply_level * reference_current) * 1e3
echo power_mw = $&power_mw
rusage time
.endc
.end

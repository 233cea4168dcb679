openloop: distortion of the core alone at 1.8 Vpp and 5 MHz, Miller loop closed
.include ../spice/lna_core.spice
.include ../build/netlist/fbnet.spice
.include ../build/netlist/vmid.spice
.include parts.spice
.param amplitude=1m

xsupply vdd 0 supply ramped=0
xiref iref 0 iref_source ramped=0
xmid vdd 0 vmid vmid

* the real load: 5 pF and the feedback network, its input at VMID through Rbias
xfb inp_load inn_load out vmid 0 fbnet
cload out 0 5p

* drive from mid-supply through 50 Ohm, apart from VMID, whose 500 kOhm the input would pump. A lag-lead servo from OUT to INN holds the DC point, with a
* gain of 0.001 above 100 kHz, so it takes 0.035 of loop gain at 5 MHz (0.3 dB of distortion)
vcenter center 0 dc {vdd/2}
vdrive drive center dc 0 ac 1 sin(0 {amplitude} 5e6 0)
rdrive drive inp 50
xcore vdd vdd 0 inp inn out iref rdy lna_core
rservo out inn 1.6meg
rzero inn servo 1.6k
cservo servo 0 1n

.control
shell tclsh $ROOT/scripts/opstart.tcl run.sp
source run.start.sp
save v(inp) v(out) v(vmid) v(inn)
op
source run.check.sp

* drive for 0.9 V peak at OUT
ac lin 1 5e6 5e6
let source_peak = 0.9 / mag(v(out))
echo source_peak $&source_peak
alterparam amplitude = $&source_peak
reset

* 92 periods for the servo and its slow doublet to settle, then 8 coherent periods on a 0.25 ns grid
* the truncation error alone sets the step until the 8 periods read, then 0.25n at most
set nostepsizelimit
stop when time > 18.4u
tran 0.25n 20u 18.4u
unset nostepsizelimit
delete all
resume
linearize v(out)
wrdata openloop.dat v(out)
rusage time
.endc
.end

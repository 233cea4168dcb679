loop: phase margin by Tian's double injection at lna_core's OUT
.include ../spice/lna_core.spice
.include parts.spice

xsources vdd iref pwr_ok test_in test_en 0 static_sources
xtransducer drive inp 0 bvd
vdrive drive 0 dc 0
cload out 0 5p

* the macro, with the loop opened between the core and everything it drives
xcore vdd vdd 0 inp inn core_out iref rdy lna_core
vinj out core_out dc 0 ac 1
iinj 0 out dc 0 ac 0
xfb inp inn out vmid 0 fbnet
xtest vdd 0 test_in test_en inn wake vmid testsw
xmid vdd 0 vmid vmid
xwake vdd 0 rdy pwr_ok inp inn out vmid wake test_en wake

.control
shell tclsh $ROOT/scripts/opstart.tcl run.sp
source run.start.sp
save v(inp) v(out) v(core_out) v(vmid) i(vinj)
op
source run.check.sp

ac dec 40 1e5 2e9
let va_re = real(v(core_out))
let va_im = imag(v(core_out))
let vb_re = real(v(out))
let vb_im = imag(v(out))

alter vinj acmag=0
alter iinj acmag=1
ac dec 40 1e5 2e9
let ia_re = real(i(vinj))
let ia_im = imag(i(vinj))

set wr_singlescale
option numdgt=12
wrdata loop.dat ac1.va_re ac1.va_im ac1.vb_re ac1.vb_im ia_re ia_im
rusage time
.endc
.end

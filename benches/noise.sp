noise: input-referred noise at 5 MHz, transducer resistance noiseless
.include ../spice/cowrie_echo.spice
.include ../spice/lna_core.spice
.include parts.spice

xsources vdd iref pwr_ok test_in test_en 0 static_sources
xtransducer drive inp 0 bvd noisy=0
vdrive drive 0 dc 0 ac 1
xdut inp out test_in test_en iref pwr_ok vdd 0 cowrie_echo
cload out 0 5p

.control
shell tclsh $ROOT/scripts/opstart.tcl run.sp
source run.start.sp
save v(inp) v(out) v(drive)
op
source run.check.sp

ac lin 1 5e6 5e6
let gain_5mhz = mag(v(out) / v(inp))

noise v(out) vdrive lin 1 5e6 5e6
setplot noise1
let vn = onoise_spectrum / ac1.gain_5mhz
let vn_5mhz_nv = vn * 1e9
echo vn_5mhz_nv = $&vn_5mhz_nv
let vn_source_5mhz_nv = onoise_spectrum / mag(ac1.v(out) / ac1.v(drive)) * 1e9
echo vn_source_5mhz_nv = $&vn_source_5mhz_nv

* density curves, after the figure so that it keeps the plots ac1 and noise1
ac dec 20 1e5 30e6
let gain_inp = mag(v(out) / v(inp))
let gain_source = mag(v(out) / v(drive))
noise v(out) vdrive dec 20 1e5 30e6
setplot noise2
let vn_inp = onoise_spectrum / ac2.gain_inp
let vn_source = onoise_spectrum / ac2.gain_source
set wr_singlescale
wrdata noise.dat vn_inp vn_source
rusage time
.endc
.end

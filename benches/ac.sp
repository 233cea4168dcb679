ac: closed-loop gain and band, OUT over INP
.include ../spice/cowrie_echo.spice
.include ../spice/lna_core.spice
.include parts.spice

xsources vdd iref pwr_ok test_in test_en 0 static_sources
xtransducer drive inp 0 bvd
vdrive drive 0 dc 0 ac 1
xdut inp out test_in test_en iref pwr_ok vdd 0 cowrie_echo
cload out 0 5p

.control
shell tclsh $ROOT/scripts/opstart.tcl run.sp
source run.start.sp
save v(inp) v(out) v(xdut.vmid)
op
source run.check.sp
let out_offset_mv = (v(out) - v(xdut.vmid)) * 1e3
echo out_offset_mv = $&out_offset_mv

ac dec 40 100 1g
let gain = vdb(out) - vdb(inp)
meas ac gain_mid find gain at=1e6
meas ac gain_5mhz find gain at=5e6
let corner = gain_mid - 3
meas ac f_low when gain=corner rise=1
meas ac f_high when gain=corner fall=last
echo gain_5mhz_db = $&gain_5mhz
let f_low_khz = f_low / 1e3
let f_high_mhz = f_high / 1e6
echo f_low_khz = $&f_low_khz
echo f_high_mhz = $&f_high_mhz

let phase = cph(v(out) / v(inp)) * 180 / pi
set wr_singlescale
wrdata ac.dat gain phase
rusage time
.endc
.end

ramp: INP and OUT against VMID after a supply ramp of length tramp
.include ../spice/cowrie_echo.spice
.include ../spice/lna_core.spice
.include parts.spice
.param tramp=10u

xsupply vdd 0 supply ramped=1 tramp={tramp}
xiref iref 0 iref_source ramped=1 tramp={tramp}
vpwrok pwrok_source 0 dc {vdd} pwl(0 0 {tramp} 0 {tramp+5n} {vdd})
rpwrok pwrok_source pwr_ok 1k
vtestin testin_source 0 dc 0
rtestin testin_source test_in 50
vtesten testen_source 0 dc 0
rtesten testen_source test_en 1k
xtransducer drive inp 0 bvd
vdrive drive 0 dc 0
xdut inp out test_in test_en iref pwr_ok vdd 0 cowrie_echo
cload out 0 5p
.csparam ramp_time={tramp}

.control
shell tclsh $ROOT/scripts/opstart.tcl run.sp
source run.start.sp
save v(inp) v(out) v(xdut.vmid)
op
source run.check.sp

* read 5 us after PWR_OK, once WAKE has fallen; the step stays under 100 ns, because the
* extracted core does not converge through HOLD's release edge of about 0.4 us at 250 ns
let tran_step = ramp_time / 4000
if tran_step gt 100n
  let tran_step = 100n
end
let tran_stop = ramp_time + 5u
tran $&tran_step $&tran_stop 0 $&tran_step
let read_at = ramp_time + 4.9u
let inp_error = abs(v(inp) - v(xdut.vmid))
let out_error = abs(v(out) - v(xdut.vmid))
meas tran inp_offset find inp_error at=$&read_at
meas tran out_offset find out_error at=$&read_at
let larger = inp_offset gt out_offset
let offset_mv = 1e3 * (larger * inp_offset + (1 - larger) * out_offset)
echo offset_mv = $&offset_mv
rusage time
.endc
.end

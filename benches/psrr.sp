psrr: supply rejection referred to INP
.include ../spice/cowrie_echo.spice
.include ../spice/lna_core.spice
.include parts.spice

vsource source 0 dc {vdd} ac 1
rsource source vdd 0.2
xiref iref 0 iref_source ramped=0
vpwrok pwrok_source 0 dc {vdd}
rpwrok pwrok_source pwr_ok 1k
vtestin testin_source 0 dc 0
rtestin testin_source test_in 50
vtesten testen_source 0 dc 0
rtesten testen_source test_en 1k
xtransducer drive inp 0 bvd
vdrive drive 0 dc 0 ac 0
xdut inp out test_in test_en iref pwr_ok vdd 0 cowrie_echo
cload out 0 5p

.control
shell tclsh $ROOT/scripts/opstart.tcl run.sp
source run.start.sp
save v(inp) v(out) v(xdut.vmid) v(vdd)
op
source run.check.sp

ac dec 20 100 100meg
let supply_db = vdb(out) - vdb(vdd)

alter vsource acmag=0
alter vdrive acmag=1
ac dec 20 100 100meg
let rejection = db(v(out)) - db(v(inp)) - ac1.supply_db
meas ac psrr_1khz_db find rejection at=1e3
meas ac psrr_100khz_db find rejection at=1e5
meas ac psrr_1mhz_db find rejection at=1e6
meas ac psrr_5mhz_db find rejection at=5e6
wrdata psrr.dat rejection
rusage time
.endc
.end

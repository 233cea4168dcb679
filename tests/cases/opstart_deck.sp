opstart: the finder's deck
.include opstart_cells.spice
.param iref=1e-5
vsupply vdd 0 dc 3.3
isource 0 iref dc {iref}
xdut inp out iref vdd 0 macro
.control
op
.endc
.param iref=2e-05
.end

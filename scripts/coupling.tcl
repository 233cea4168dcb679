source [file join [file dirname [info script]] command.tcl]

if {[catch {
    set text [devices::read_text [env_value SIGNOFF_NETLIST]]
    puts [format "out_inp_ff = %.3f" [expr {[devices::coupling $text OUT INP] * 1e15}]]
    puts [format "out_inn_ff = %.3f" [expr {[devices::coupling $text OUT INN] * 1e15}]]
} message]} {
    puts stderr "coupling: $message"
    exit 1
}

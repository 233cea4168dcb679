package require tcltest 2

tcltest::configure -testdir [file dirname [file normalize [info script]]] -singleproc 1 {*}$argv

# the last call carries the totals of every file
set passed 0
set failed 0
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::passed $numTests(Passed)
    set ::failed $numTests(Failed)
}
# tcltest reports a test file that fails to load but counts it nowhere
set broken {}
rename ::source ::source_file
proc ::source {args} {
    if {[catch {uplevel 1 [list ::source_file {*}$args]} result options]} {
        lappend ::broken [lindex $args end]
        return -options $options $result
    }
    return $result
}

tcltest::runAllTests
puts "$passed passed, $failed failed"
if {[llength $broken]} {
    puts "test files that did not load: [lsort -unique $broken]"
}
exit [expr {$failed > 0 || [llength $broken] > 0}]

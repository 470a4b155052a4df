package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] tcl]

tcltest::configure -testdir $here -singleproc 1 -verbose e {*}$argv
foreach file [lsort [glob -directory $here *.test]] {
    source $file
}

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
tcltest::cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]

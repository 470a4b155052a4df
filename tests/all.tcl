package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] tcl]

# failing cases kept as listed misses: name -> reason
source [file join $here known_misses.tcl]

# every failing case is recorded by name
rename ::tcltest::test ::tcltest::test_case
set failures {}
proc ::tcltest::test {name description args} {
    set before $::tcltest::numTests(Failed)
    uplevel 1 [list ::tcltest::test_case $name $description {*}$args]
    if {$::tcltest::numTests(Failed) > $before} {
        lappend ::failures $name
    }
}

tcltest::configure -testdir $here -singleproc 1 -verbose e {*}$argv
foreach file [lsort [glob -directory $here *.test]] {
    source $file
}

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
tcltest::cleanupTests

set unexpected {}
foreach name $failures {
    if {[dict exists $known_misses $name]} {
        puts "listed miss: $name, [dict get $known_misses $name]"
    } else {
        lappend unexpected $name
    }
}
dict for {name reason} $known_misses {
    if {$name ni $failures} {
        puts "listed miss $name passed this time"
    }
}
puts "$passed passed, $failed failed, [llength $unexpected] of them not listed"
exit [expr {[llength $unexpected] > 0}]

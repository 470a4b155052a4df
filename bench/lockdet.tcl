set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require ilro::logic

set directory [ilro::logic::run_directory $argv bench/lockdet.tcl]

set sources {rtl/ilro_lockdet.sv model/ilro_model.sv bench/lockdet/lockdet_tb.sv}
set output [ilro::logic::simulate $root $directory lockdet $sources lockdet_tb]
set result [ilro::logic::parse_bench $output]

source [file join $root bench lockdet listed_misses.tcl]

foreach note [dict get $result notes] {
    puts "note $note"
}
foreach entry [dict get $result misses] {
    puts "miss [join $entry]"
}
dict for {name verdict} [dict get $result cases] {
    puts "case $name $verdict"
}

# failures of listed cases are printed apart and gate nothing
set failures 0
set listed 0
foreach entry [dict get $result misses] {
    if {[dict exists $listed_misses [lindex $entry 0]]} {
        incr listed
    } else {
        incr failures
    }
}
dict for {name reason} $listed_misses {
    if {![dict exists [dict get $result cases] $name]} {
        error "listed miss $name is not a case of the bench"
    }
    puts "listed miss $name ([dict get $result cases $name]): $reason"
}
puts "listed_failures = $listed"
puts "failures = $failures"

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require ilro::logic

if {[llength $argv] == 1} {
    set directory [lindex $argv 0]
} elseif {[info exists ::env(SIGNOFF_DIR)]} {
    set directory $::env(SIGNOFF_DIR)
} else {
    puts stderr "usage: tclsh bench/lockdet.tcl DIRECTORY (or SIGNOFF_DIR set)"
    exit 2
}

set sources {rtl/ilro_lockdet.sv model/ilro_model.sv bench/lockdet/lockdet_tb.sv}
set output [ilro::logic::simulate $root $directory lockdet $sources lockdet_tb]
set result [ilro::logic::parse_bench $output]

foreach note [dict get $result notes] {
    puts "note $note"
}
foreach entry [dict get $result misses] {
    puts "miss [join $entry]"
}
dict for {name verdict} [dict get $result cases] {
    puts "case $name $verdict"
}
puts "failures = [dict get $result failures]"

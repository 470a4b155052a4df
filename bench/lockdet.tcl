set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require ilro::logic

set directory [ilro::logic::run_directory $argv bench/lockdet.tcl]

set sources {rtl/ilro_lockdet.sv model/ilro_model.sv bench/lockdet/lockdet_tb.sv}
set output [ilro::logic::simulate $root $directory lockdet $sources lockdet_tb]
set result [ilro::logic::parse_bench $output]

source [file join $root bench lockdet listed_misses.tcl]
set sorted [ilro::logic::sort_misses $result $listed_misses]

foreach note [dict get $result notes] {
    puts "note $note"
}
foreach entry [dict get $result misses] {
    puts "miss [join $entry]"
}
dict for {name verdict} [dict get $result cases] {
    puts "case $name $verdict"
}

# a listed miss excuses only the miss text it names
foreach {name pattern reason} $listed_misses state [dict get $sorted states] count [dict get $sorted counts] {
    switch $state {
        passed {puts "listed miss $name passed this time"}
        absent {puts "listed miss $name did not occur, the case failed otherwise"}
        listed {puts "listed miss $name, $count matching '$pattern': $reason"}
    }
}
puts "listed_failures = [llength [dict get $sorted listed]]"
puts "failures = [llength [dict get $sorted failures]]"

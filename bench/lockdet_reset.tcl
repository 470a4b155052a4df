set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require ilro::logic

set directory [ilro::logic::run_directory $argv bench/lockdet_reset.tcl]

set sources {rtl/ilro_lockdet.sv bench/lockdet_reset/lockdet_reset_tb.sv}
set output [ilro::logic::simulate $root $directory lockdet_reset $sources lockdet_reset_tb]
set result [ilro::logic::parse_reset $output]

puts "samples [dict get $result sampled]"
puts "unknown_outputs = [dict get $result unknown]"

lappend auto_path [file join [pwd] tcl]
package require ilro::measure

set directory $::env(SIGNOFF_DIR)

# first pass: free period, injection enable, harmonic, supply
set path [file join $directory lock_first_pass.txt]
if {![file exists $path]} {
    error "$path is missing: the first pass did not finish"
}
set channel [open $path r]
set fields [regexp -all -inline {\S+} [read $channel]]
close $channel
if {[llength $fields] != 4 || ![tcl::mathop::& {*}[lmap field $fields {string is double -strict $field}]]} {
    error "$path does not hold a period, an enable time, a harmonic and a supply: '$fields'"
}
lassign $fields first_period enable_time harmonic vdd

set table [ilro::measure::read_wrdata [file join $directory lock.dat]]
set end_time [lindex [ilro::measure::column $table time] end]
set figures [ilro::measure::lock_figures $table [expr {round($harmonic)}] $enable_time $end_time $vdd $first_period]
dict for {name value} $figures {
    puts [format "%s = %.6g" $name $value]
}

lappend auto_path [file join [pwd] tcl]
package require ilro::measure

set directory $::env(SIGNOFF_DIR)

# free period, injection enable, harmonic, supply
set path [file join $directory lock_detect_free.txt]
if {![file exists $path]} {
    error "$path is missing: the free run before the enable did not finish"
}
set channel [open $path r]
set fields [regexp -all -inline {\S+} [read $channel]]
close $channel
if {[llength $fields] != 4 || ![tcl::mathop::& {*}[lmap field $fields {string is double -strict $field}]]} {
    error "$path does not hold a period, an enable time, a harmonic and a supply: '$fields'"
}
lassign $fields first_period enable_time harmonic vdd

# the detector's harmonic pins are tied for N = 3
if {round($harmonic) != 3} {
    error "the deck runs at harmonic $harmonic, while the detector is tied to 3"
}

set table [ilro::measure::read_wrdata [file join $directory lock_detect.dat]]
set end_time [lindex [ilro::measure::column $table time] end]
set figures [ilro::measure::lock_detect_figures $table $enable_time $end_time $vdd $first_period]
dict for {name value} $figures {
    puts "$name = $value"
}

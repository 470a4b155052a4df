lappend auto_path [file join [pwd] tcl]
package require ilro::measure

set directory $::env(SIGNOFF_DIR)

# free-run pass
lassign [ilro::measure::read_free_pass [file join $directory lock_detect_free.txt]] first_period enable_time harmonic vdd cycles

# the detector's harmonic pins are tied for N = 3
if {round($harmonic) != 3} {
    error "the deck runs at harmonic $harmonic, while the detector is tied to 3"
}

set table [ilro::measure::read_wrdata [file join $directory lock_detect.dat]]
set end_time [lindex [ilro::measure::column $table time] end]
set figures [ilro::measure::lock_detect_figures $table $enable_time $end_time $vdd $first_period [expr {round($cycles)}]]
dict for {name value} $figures {
    puts "$name = $value"
}

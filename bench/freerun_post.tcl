lappend auto_path [file join [pwd] tcl]
package require ilro::measure

set table [ilro::measure::read_wrdata [file join $::env(SIGNOFF_DIR) freerun.dat]]
set vdd [lindex [ilro::measure::column $table v(vdd)] end]
set ramp_end 100e-9

# en held low past the ramp marks the start-up case from en
set times [ilro::measure::column $table time]
set en_at_ramp [lindex [ilro::measure::column $table v(en)] [lsearch -bisect -real $times $ramp_end]]
if {$en_at_ramp < $vdd / 2} {
    set figures [ilro::measure::en_start_figures $table $ramp_end $vdd]
} else {
    set figures [ilro::measure::freerun_figures $table $ramp_end $vdd]
}
dict for {name value} $figures {
    puts [format "%s = %.6g" $name $value]
}

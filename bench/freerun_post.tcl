lappend auto_path [file join [pwd] tcl]
package require ilro::measure

set table [ilro::measure::read_wrdata [file join $::env(SIGNOFF_DIR) freerun.dat]]
set vdd [lindex [ilro::measure::column $table v(vdd)] end]
set figures [ilro::measure::freerun_figures $table 100e-9 $vdd]
dict for {name value} $figures {
    puts [format "%s = %.6g" $name $value]
}

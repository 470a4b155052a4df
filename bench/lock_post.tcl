lappend auto_path [file join [pwd] tcl]
package require ilro::measure

set figures [ilro::measure::lock_run_figures $::env(SIGNOFF_DIR)]
dict for {name value} $figures {
    puts [format "%s = %.6g" $name $value]
}

lappend auto_path [file join [pwd] tcl]
package require ilro::blocks
package require ilro::model

set directory $::env(SIGNOFF_DIR)
set parameters [ilro::blocks::model_parameters $directory $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) [pwd]]

# block figures, kept for the curves
set channel [open [file join $directory parameters.tcl] w]
puts $channel [list set parameters $parameters]
close $channel
set typical [dict get $parameters 3]
puts [format "i_up_ua = %.6g" [expr {1e6 * [dict get $typical i_up]}]]
puts [format "i_dn_ua = %.6g" [expr {1e6 * [dict get $typical i_dn]}]]
puts [format "v_th_h_v = %.6g" [dict get $typical v_th_h]]
puts [format "v_th_l_v = %.6g" [dict get $typical v_th_l]]
puts [format "c_vc_ff = %.6g" [expr {1e15 * [dict get $typical c]}]]
puts [format "t_d_h_ns = %.6g" [expr {1e9 * [dict get $typical t_d_h]}]]
puts [format "t_d_l_ns = %.6g" [expr {1e9 * [dict get $typical t_d_l]}]]
puts [format "tau_c_h_ns = %.6g" [expr {1e9 * [dict get $typical tau_c_h]}]]
puts [format "tau_c_l_ns = %.6g" [expr {1e9 * [dict get $typical tau_c_l]}]]
foreach harmonic {1 3 5} {
    puts [format "q_half_h%d_pct = %.6g" $harmonic [expr {100 * [dict get $parameters $harmonic q_half]}]]
}

# free frequency, model beside transistors
puts [format "free_mhz = %.6g" [expr {1e-6 * [dict get $parameters f_free]}]]
puts [format "model_free_mhz = %.6g" [expr {1e-6 * [ilro::model::free_frequency $typical $directory]}]]

# lock half-range at each odd harmonic
foreach harmonic {1 3 5} {
    set range [ilro::model::half_range [dict get $parameters $harmonic] $harmonic 2 $directory]
    puts [format "half_range_h%d_low_pct = %.6g" $harmonic [dict get $range low_pct]]
    puts [format "half_range_h%d_high_pct = %.6g" $harmonic [dict get $range high_pct]]
    puts [format "half_range_h%d_pct = %.6g" $harmonic [dict get $range half_pct]]
}

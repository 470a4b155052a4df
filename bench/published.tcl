lappend auto_path [file join [pwd] tcl]
package require ilro::model

source [file join [pwd] tests fixtures published.tcl]

proc figure {name value} {
    if {![string is double -strict $value]} {
        error "figure $name is not a number: '$value'"
    }
    puts [format "%s = %.6g" $name $value]
}

set directory $::env(SIGNOFF_DIR)

# published oscillator, loop delay (184.5 - 168)/4 ns
dict with published {
    set ramps [expr {2.0 * $c * ($v_th_h - $v_th_l) / $i_cp}]
    set t_d [expr {($period - $ramps) / 4.0}]
    set params [dict create i_up $i_cp i_dn $i_cp v_th_h $v_th_h v_th_l $v_th_l c $c \
        t_d_h $t_d t_d_l $t_d i_unit [expr {$i_in / 2.0}] q_half 1.0 i_err 0.0 shape 1]
}

# free-running frequency
# This checks only that the model agrees with itself, because its loop delay is taken from the
# published period.
set f_nat [ilro::model::free_frequency $params $directory]
set free_error [expr {abs($f_nat - [dict get $published free_hz]) / [dict get $published free_hz]}]
figure free_mhz [expr {1e-6 * $f_nat}]
if {$free_error > 0.005} {
    puts stderr [format "model runs free at %.4f MHz, %.2f%% from the published %.2f MHz" \
        [expr {1e-6 * $f_nat}] [expr {100 * $free_error}] [expr {1e-6 * [dict get $published free_hz]}]]
    exit 1
}

# published locks, none at 2x
figure phase_error_5m4_pct [ilro::model::phase_error $params [dict get $published lock_1x_hz] 1 2 $directory]
figure phase_error_16m2_pct [ilro::model::phase_error $params [dict get $published lock_3x_hz] 3 2 $directory]
figure phase_error_27m_pct [ilro::model::phase_error $params [dict get $published lock_5x_hz] 5 2 $directory]
figure phase_error_h2_pct [ilro::model::phase_error $params [expr {2.0 * $f_nat * 1.01}] 2 2 $directory]

# odd half-ranges in hertz
set ranges {}
foreach harmonic {1 3 5} {
    set half_hz [dict get [ilro::model::half_range $params $harmonic 2 $directory] half_hz]
    figure half_range_h${harmonic}_hz $half_hz
    lappend ranges $half_hz
}
set mean [ilro::measure::mean $ranges]
figure odd_spread_pct [expr {100.0 * ([tcl::mathfunc::max {*}$ranges] - [tcl::mathfunc::min {*}$ranges]) / $mean}]

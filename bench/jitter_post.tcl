lappend auto_path [file join [pwd] tcl]
package require ilro::measure

set directory $::env(SIGNOFF_DIR)

proc numbers {path count} {
    if {![file exists $path]} {
        error "$path is missing: the deck did not finish"
    }
    set channel [open $path r]
    set fields [regexp -all -inline {\S+} [read $channel]]
    close $channel
    if {[llength $fields] != $count} {
        error "$path holds [llength $fields] fields, $count expected"
    }
    foreach field $fields {
        if {![string is double -strict $field]} {
            error "$path: '$field' is not a number"
        }
    }
    return $fields
}

proc spectrum {path} {
    set table [ilro::measure::read_wrdata $path]
    set names [dict keys $table]
    if {[llength $names] != 2} {
        error "$path holds [llength $names] columns, 2 expected"
    }
    return [list [dict get $table [lindex $names 0]] [dict get $table [lindex $names 1]]]
}

# an operating point that fell back to a transient one is no trip point
set log [file join $directory run.log]
if {![file exists $log]} {
    error "$log is missing"
}
set channel [open $log r]
set text [read $channel]
close $channel
if {[string match -nocase "*transient op started*" $text]} {
    error "an operating point fell back to a transient one; the trip points are not valid"
}

# every transient measure found its event, in order
lassign [numbers [file join $directory jitter_transient.txt] 8] \
    ramp_low ramp_high first_edge last_edge cross_hi out_hi_time cross_lo out_lo_time
foreach {name earlier later} [list "vc ramp" $ramp_low $ramp_high "clk edges" $first_edge $last_edge \
        "comp_hi crossing" $cross_hi $out_hi_time "comp_lo crossing" $cross_lo $out_lo_time] {
    if {$earlier <= 0.0 || $later <= $earlier} {
        error [format "%s: no event found, or out of order (%g s, %g s)" $name $earlier $later]
    }
}

lassign [numbers [file join $directory jitter_trip.txt] 8] out_hi out_lo trip_hi trip_lo vdd points done_hi done_lo
set slope [expr {0.2 * ($vdd / 2.0) / ($ramp_high - $ramp_low)}]
set period [expr {($last_edge - $first_edge) / 2.0}]
set delay_hi [expr {$out_hi_time - $cross_hi}]
set delay_lo [expr {$out_lo_time - $cross_lo}]
foreach {name done out} [list comp_hi $done_hi $out_hi comp_lo $done_lo $out_lo] {
    if {$done != 1} {
        error "the trip point search of $name did not end in $points operating points"
    }
    if {$out < 0.3 * $vdd || $out > 0.7 * $vdd} {
        error [format "%s sits at %.3f V, not at its trip point" $name $out]
    }
}
foreach {name delay} [list comp_hi $delay_hi comp_lo $delay_lo] {
    if {$delay > 0.25 * $period} {
        error [format "%s delay of %.3g s is not a comparator delay" $name $delay]
    }
}

# white from 1/T to 1/(2 tc), slow from 1/(1000 T) to 1/T
set frame [expr {1.0 / $period}]
set floor [expr {$frame / 1000.0}]
foreach {side delay} [list hi $delay_hi lo $delay_lo] {
    lassign [spectrum [file join $directory jitter_noise_$side.dat]] frequencies densities
    set top [expr {0.5 / $delay}]
    set white($side) [ilro::measure::integrate_psd $frequencies $densities $frame $top]
    set slow($side) [ilro::measure::integrate_psd $frequencies $densities $floor $frame]
}

# pump current density, mean of both directions over the white band
set top [expr {0.5 / max($delay_hi, $delay_lo)}]
set load 1e3
set total 0.0
foreach direction {up dn} {
    lassign [spectrum [file join $directory jitter_pump_$direction.dat]] frequencies densities
    set rms [ilro::measure::integrate_psd $frequencies $densities $frame $top]
    set total [expr {$total + $rms**2 / ($top - $frame) / $load**2}]
}
set current_psd [expr {$total / 2.0}]

set icp 10e-6
set terms [ilro::measure::jitter_terms $white(lo) $white(hi) $slow(lo) $slow(hi) $slope $current_psd $period $icp]
puts [format "period_jitter_ps = %.6g" [ilro::measure::jitter_ps $terms]]
foreach name {white slow pump} {
    puts [format "jitter_%s_ps = %.6g" $name [expr {1e12 * sqrt([dict get $terms $name])}]]
}
puts [format "noise_white_hi_uv = %.6g" [expr {1e6 * $white(hi)}]]
puts [format "noise_white_lo_uv = %.6g" [expr {1e6 * $white(lo)}]]
puts [format "noise_slow_hi_uv = %.6g" [expr {1e6 * $slow(hi)}]]
puts [format "noise_slow_lo_uv = %.6g" [expr {1e6 * $slow(lo)}]]
puts [format "comp_delay_hi_ns = %.6g" [expr {1e9 * $delay_hi}]]
puts [format "comp_delay_lo_ns = %.6g" [expr {1e9 * $delay_lo}]]
puts [format "slope_mv_per_ns = %.6g" [expr {1e-6 * $slope}]]
puts [format "trip_hi_mv = %.6g" [expr {1e3 * $trip_hi}]]
puts [format "trip_lo_mv = %.6g" [expr {1e3 * $trip_lo}]]
puts [format "trip_search_points = %d" [expr {int($points)}]]

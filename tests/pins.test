package require tcltest 2.5
namespace import -force tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench pins_post.tcl]

# synthetic waveforms

# times and values of a piecewise-linear waveform through the corner points, every step
proc pwl_record {corners step} {
    set times {}
    set values {}
    foreach from [lrange $corners 0 end-1] to [lrange $corners 1 end] {
        lassign $from t0 v0
        lassign $to t1 v1
        set count [expr {max(1, int(round(($t1 - $t0) / $step)))}]
        for {set k 0} {$k < $count} {incr k} {
            lappend times [expr {$t0 + ($t1 - $t0) * double($k) / $count}]
            lappend values [expr {$v0 + ($v1 - $v0) * double($k) / $count}]
        }
    }
    lassign [lindex $corners end] time value
    lappend times $time
    lappend values $value
    return [list $times $values]
}

# an inverting stage that switches from vdd to 0 over 20 mV about level, sampled on the pin
proc inverter {pin level vdd} {
    lmap value $pin {
        expr {$value < $level - 0.01 ? $vdd : ($value > $level + 0.01 ? 0.0 : $vdd * ($level + 0.01 - $value) / 0.02)}
    }
}

test pins-integral-1 {a trapezoidal integral with interpolated ends} -body {
    format %.4f [pins::integral {0 1 3 4 10} {2 2 2 2 2} 1.5 7.25]
} -result 11.5000

test pins-integral-2 {a ramp integrates to its area} -body {
    lassign [pwl_record {{0 0} {10 10}} 0.5] times values
    format %.4f [pins::integral $times $values 0 10]
} -result 50.0000

test pins-integral-3 {a window outside the record fails} -body {
    pins::integral {0 1e-9 2e-9} {0 1 2} 0 3e-9
} -returnCodes error -match glob -result {*lies outside the record}

test pins-value-1 {a value between samples is interpolated} -body {
    pins::value_at {0 1 3} {0 10 30} 2
} -result 20.0

test pins-events-1 {a 1 ns edge is fast and a 100 ns ramp slow} -body {
    lassign [pwl_record {{0 0} {100e-9 0} {101e-9 1.8} {200e-9 1.8} {300e-9 0} {400e-9 0}} 0.1e-9] times values
    lmap event [pins::pin_events $times $values 1.8 0] {
        list [format %.1f [expr {1e9 * [lindex $event 0]}]] {*}[lrange $event 1 2]
    }
} -result {{100.5 rise fast} {250.0 fall slow}}

test pins-events-2 {edges out of the expected order fail and are listed} -body {
    pins::expect_events en {{1e-7 rise fast} {2e-7 fall slow}} {{fast rise} {fast fall}}
} -returnCodes error -result {en: edges 'fast rise, slow fall', expected 'fast rise, fast fall'}

test pins-charge-1 {2 uA for 1 ns into a pin is 2 fC} -body {
    lassign [pwl_record {{0 0} {99.5e-9 0} {99.51e-9 -2e-6} {100.5e-9 -2e-6} {100.51e-9 0} {130e-9 0}} 0.01e-9] times current
    format %.4f [expr {1e15 * [pins::edge_charge ref $times $current 100e-9 rise]}]
} -result 2.0000

test pins-charge-2 {the charge of a falling edge comes back positive} -body {
    lassign [pwl_record {{0 0} {99.5e-9 0} {99.51e-9 2e-6} {100.5e-9 2e-6} {100.51e-9 0} {130e-9 0}} 0.01e-9] times current
    format %.4f [expr {1e15 * [pins::edge_charge ref $times $current 100e-9 fall]}]
} -result 2.0000

test pins-charge-3 {a current that goes on after the edge is not a settled charge} -body {
    lassign [pwl_record {{0 0} {99.5e-9 0} {99.51e-9 -2e-6} {100.5e-9 -2e-6} {100.51e-9 -0.1e-6} {130e-9 -0.1e-6}} 0.01e-9] times current
    pins::edge_charge inj0 $times $current 100e-9 rise
} -returnCodes error -match glob -result {inj0 rise at 100.00 ns: * not a settled charge}

test pins-threshold-1 {an inverter at 0.8 V on a rising ramp reads 0.8 V} -body {
    lassign [pwl_record {{0 0} {100e-9 0} {200e-9 1.8} {300e-9 1.8}} 0.1e-9] times pin
    format %.4f [pins::threshold ref $times $pin [inverter $pin 0.8 1.8] 1.8 150e-9 rise]
} -result 0.8000

test pins-threshold-2 {a stage that never switches fails} -body {
    lassign [pwl_record {{0 0} {100e-9 0} {200e-9 1.8} {300e-9 1.8}} 0.1e-9] times pin
    pins::threshold en $times $pin [lmap value $pin {expr 1.8}] 1.8 150e-9 rise
} -returnCodes error -match glob -result {en: 0 crossings of its first stage*}

test pins-transition-1 {0.2 ns linear edges take 0.16 ns from 10% to 90%} -body {
    lassign [pwl_record {{0 0} {10e-9 0} {10.2e-9 1.8} {70e-9 1.8} {70.2e-9 0} {130e-9 0} {130.2e-9 1.8} {200e-9 1.8}} 0.01e-9] times clk
    list [lmap value [pins::transition_times $times $clk 1.8 rise 0 200e-9] {format %.3f [expr {1e9 * $value}]}] \
        [lmap value [pins::transition_times $times $clk 1.8 fall 0 200e-9] {format %.3f [expr {1e9 * $value}]}]
} -result {{0.160 0.160} 0.160}

test pins-log-slope-1 {a diode with ln(I) = 20 V gives back 20 per volt} -body {
    format %.3f [pins::log_slope [lmap current {1 2 4} {expr {0.5 + log($current) / 20.0}}] {1 2 4}]
} -result 20.000

# datasheet table from run folders

# a run folder with its header, cells and printed figures
proc fake_run {folder settings figures {extracted {ilro_cp ilro_cap ilro_comp}}} {
    file mkdir $folder
    set header "* run at tt, 1.8 V, 27 C\n"
    dict for {name value} $settings {
        if {$name eq "temp"} {
            append header ".temp $value\n"
        } else {
            append header ".param $name=$value\n"
        }
    }
    append header ".include cells.spice\n.param vdd=9\n"
    set channel [open [file join $folder run.sp] w]
    puts -nonewline $channel $header
    close $channel
    set channel [open [file join $folder cells.spice] w]
    foreach cell {ilro_cp ilro_cap ilro_comp} {
        puts $channel [expr {$cell in $extracted ? "* $cell, extracted by Magic" : "* $cell"}]
    }
    close $channel
    set channel [open [file join $folder post.log] w]
    dict for {name value} $figures {
        puts $channel "$name = $value"
    }
    close $channel
}

proc fake_runs {top} {
    set pins {
        cin_ref_ff 1.6 cin_en_ff 37 cin_inj0_ff 2.1 cin_inj1_ff 2.1 cin_inj2_ff 2.4
        vt_ref_v 0.88 vt_en_v 0.88 vt_inj0_v 0.87 vt_inj1_v 0.86 vt_inj2_v 0.85
        inj0_vih_current_pct 99 inj1_vih_current_pct 98 inj2_vih_current_pct 97
        clk_en_low_max_mv 0.1 en_first_edge_ns 80
        en_period1_ns 380 en_period2_ns 115 en_period3_ns 128 en_period4_ns 128 en_period5_ns 128
        clk_rise_ns 0.17 clk_fall_ns 0.11
    }
    foreach {corner vdd} {tt_027C_1v80 1.8 ss_n40C_1v62 1.62 ff_105C_1v98 1.98} {
        fake_run [file join $top pins spec pins $corner] [list temp 27 vdd $vdd] $pins
    }
    # -40 %/V, -100 ppm/C and exactly proportional to iref, all about 8 MHz
    foreach vdd {1.62 1.8 1.98} {
        set f [expr {8.0 * (1.0 - 0.4 * ($vdd - 1.8))}]
        fake_run [file join $top supply spec freerun tt_027C_1v80_vdd_$vdd] [list temp 27 vdd $vdd] \
            [list freq_mhz $f duty_pct 50 idd_ua 90 start_ns 600]
    }
    foreach temp {-40 27 105} {
        set f [expr {8.0 * (1.0 - 100e-6 * ($temp - 27))}]
        fake_run [file join $top temperature spec freerun tt_027C_1v80_temp_$temp.0] [list temp $temp vdd 1.8] \
            [list freq_mhz $f duty_pct 50 idd_ua 90 start_ns 600]
    }
    foreach iref {9 10 11} {
        set f [expr {0.8 * $iref}]
        fake_run [file join $top iref spec freerun tt_027C_1v80_iref_ua_$iref.0] [list temp 27 vdd 1.8 iref_ua $iref.0] \
            [list freq_mhz $f duty_pct 50 idd_ua 90 start_ns 600]
    }
    return [lmap run {pins supply temperature iref} {file join $top $run}]
}

proc characterize {runs} {
    exec [info nameofexecutable] [file join $::root doc characterize.tcl] {*}$runs 2>@1
}

test characterize-1 {a comment line first, then the slopes of the sweeps} -setup {
    set top [tcltest::makeDirectory characterize_runs]
    set runs [fake_runs $top]
} -body {
    set text [characterize $runs]
    list [string match ".. generated by doc/characterize.tcl from *" [lindex [split $text \n] 0]] \
        [regexp {Supply +1.62, 1.8, 1.98 +8.\d+, 8.000, 7.\d+ +-40 %/V} $text] \
        [regexp {Temperature .* -100 ppm/C} $text] \
        [regexp {iref .* 1 % per % of iref} $text] \
        [regexp {inj2 +0.850 to 0.850 +0.3 vdd +0.7 vdd +256} $text]
} -cleanup {
    tcltest::removeDirectory characterize_runs
} -result {1 1 1 1 1}

test characterize-2 {a missing run folder fails} -setup {
    set top [tcltest::makeDirectory characterize_runs]
    set runs [fake_runs $top]
    file delete -force [file join $top pins spec pins ss_n40C_1v62]
} -body {
    characterize $runs
} -cleanup {
    tcltest::removeDirectory characterize_runs
} -returnCodes error -match glob -result {*ss_n40C_1v62 is missing*}

test characterize-3 {a garbled figure fails} -setup {
    set top [tcltest::makeDirectory characterize_runs]
    set runs [fake_runs $top]
    set channel [open [file join $top supply spec freerun tt_027C_1v80_vdd_1.8 post.log] a]
    puts $channel "freq_mhz = 7.8x"
    close $channel
} -body {
    characterize $runs
} -cleanup {
    tcltest::removeDirectory characterize_runs
} -returnCodes error -match glob -result {*unreadable line 'freq_mhz = 7.8x'*}

test characterize-4 {a run of a drawn cell's schematic fails} -setup {
    set top [tcltest::makeDirectory characterize_runs]
    set runs [fake_runs $top]
    fake_run [file join $top iref spec freerun tt_027C_1v80_iref_ua_9.0] {temp 27 vdd 1.8 iref_ua 9.0} \
        {freq_mhz 7.2 duty_pct 50 idd_ua 90 start_ns 600} {ilro_cp ilro_cap}
} -body {
    characterize $runs
} -cleanup {
    tcltest::removeDirectory characterize_runs
} -returnCodes error -match glob -result {*ilro_comp is not the extracted layout*}

test characterize-5 {a missing figure fails} -setup {
    set top [tcltest::makeDirectory characterize_runs]
    set runs [fake_runs $top]
    set path [file join $top pins spec pins ff_105C_1v98 post.log]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [regsub {clk_fall_ns = \S+\n} $text {}]
    close $channel
} -body {
    characterize $runs
} -cleanup {
    tcltest::removeDirectory characterize_runs
} -returnCodes error -match glob -result {*no figure clk_fall_ns*}

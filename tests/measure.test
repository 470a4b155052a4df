package require tcltest 2.5
package require ilro::measure
namespace import -force tcltest::test ilro::measure::*

# synthetic waveforms

# rail-to-rail clock corners, 0.2 ns edges, starting low
proc clock_points {rises falls vdd} {
    set edges {}
    foreach time $rises {
        lappend edges [list $time rise]
    }
    foreach time $falls {
        lappend edges [list $time fall]
    }
    set points [list [list 0.0 0.0]]
    foreach edge [lsort -real -index 0 $edges] {
        lassign $edge time kind
        set start [expr {$time - 0.1e-9}]
        set stop [expr {$time + 0.1e-9}]
        if {$kind eq "rise"} {
            lappend points [list $start 0.0] [list $stop $vdd]
        } else {
            lappend points [list $start $vdd] [list $stop 0.0]
        }
    }
    return $points
}

proc value_at {points time} {
    set previous [lindex $points 0]
    foreach point $points {
        if {[lindex $point 0] >= $time} {
            lassign $previous t0 v0
            lassign $point t1 v1
            if {$t1 == $t0} {
                return $v1
            }
            return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
        set previous $point
    }
    return [lindex $previous 1]
}

# wrdata-like table, sampled at every clock corner
proc lock_table {clk ref stop supply} {
    set times {}
    foreach point [concat $clk $ref] {
        lappend times [lindex $point 0]
    }
    lappend times $stop
    set times [lsort -real -unique $times]
    set clk_values {}
    set ref_values {}
    set supply_values {}
    foreach time $times {
        lappend clk_values [value_at $clk $time]
        lappend ref_values [value_at $ref $time]
        lappend supply_values $supply
    }
    return [dict create time $times v(clk) $clk_values v(ref) $ref_values i(vdd) $supply_values]
}

# evenly spaced edges
proc series {start period count} {
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        lappend result [expr {$start + $k * $period}]
    }
    return $result
}

# lock bench at 3x and 1% detuning, enable at 1.1 us
proc lock_case {kind {duty 0.5} {settle 12} {cycles 72}} {
    set free 125e-9
    set locked [expr {$free / 1.01}]
    set ref_period [expr {$locked / 3.0}]
    set enable 1.1e-6
    set stop [expr {$enable + $cycles * $locked}]
    set rises [series 0.15e-6 $free 8]
    set last [lindex $rises end]
    set count 0
    for {set time [expr {$last + $free}]} {$time < $stop} {} {
        if {$kind eq "stopped" && $time > $enable} {
            break
        }
        lappend rises $time
        incr count
        switch -- $kind {
            locked {
                # phase pulled to the reference over settle cycles
                set step [expr {$count < $settle ? $free - ($free - $locked) * $count / double($settle) : $locked}]
            }
            half {
                set step [expr {$time > $enable ? 2 * $free : $free}]
            }
            default {
                set step $free
            }
        }
        set time [expr {$time + $step}]
    }
    if {$kind eq "flat"} {
        set rises {}
    }
    set falls {}
    foreach earlier [lrange $rises 0 end-1] later [lrange $rises 1 end] {
        lappend falls [expr {$earlier + $duty * ($later - $earlier)}]
    }
    set ref_rises [series 0.12e-6 $ref_period [expr {int(($stop - 0.12e-6) / $ref_period)}]]
    set ref_falls {}
    foreach time $ref_rises {
        lappend ref_falls [expr {$time + $ref_period / 2}]
    }
    set table [lock_table [clock_points $rises $falls 1.8] [clock_points $ref_rises $ref_falls 1.8] $stop -100e-6]
    return [list $table $enable $stop]
}

proc lock_of {kind {duty 0.5} {settle 12} {cycles 72}} {
    lassign [lock_case $kind $duty $settle $cycles] table enable stop
    return [lock_figures $table 3 $enable $stop 1.8 125e-9 $cycles 0.525e-6]
}

# unlocked phase near the range edge, Adler's recurrence with a slip on slip_cycle
proc adler_phases {count slip_cycle {pull 0.1} {detuning 0.105}} {
    set phase 0.0
    set all {}
    for {set k 0} {$k < 400} {incr k} {
        lappend all $phase
        set phase [expr {$phase + $detuning - $pull * sin(2 * acos(-1) * $phase)}]
    }
    set slips {}
    for {set k 1} {$k < 400} {incr k} {
        if {floor([lindex $all $k] + 0.5) > floor([lindex $all [expr {$k - 1}]] + 0.5)} {
            lappend slips $k
        }
    }
    set start [expr {[lindex $slips 1] - $slip_cycle + 1}]
    return [lmap value [lrange $all $start [expr {$start + $count - 1}]] {expr {$value / 3.0}}]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# edges and periods

test edges-rise-1 {rising crossing of a triangle is interpolated} -body {
    edges {0 1 2 3 4 5 6 7 8 9 10} {0 .2 .4 .6 .8 1 .8 .6 .4 .2 0} 0.5 rise
} -result 2.5

test edges-fall-1 {falling crossing is not taken for a rising one} -body {
    edges {0 1 2 3 4 5 6 7 8 9 10} {0 .2 .4 .6 .8 1 .8 .6 .4 .2 0} 0.5 fall
} -result 7.5

test edges-level-1 {the level is honoured, not the midpoint of the data} -body {
    edges {0 1 2 3 4} {0 1 2 3 4} 3.0 rise
} -result 3.0

test edges-ringing-1 {ringing across the level counts once with hysteresis} -body {
    edges {0 1 2 3 4 5 6} {0 1 0.8 1.1 0.9 1.5 2} 0.95 rise 0.2
} -result 0.95

test edges-direction-1 {a wrong direction is refused} -body {
    edges {0 1} {0 1} 0.5 up
} -returnCodes error -match glob -result {direction must be rise or fall*}

test periods-1 {periods of uneven edges keep their order} -body {
    periods {1.0 3.0 7.0}
} -result {2.0 4.0}

# duty cycle

test duty-1 {30% high time reads 30, not 70} -body {
    duty_pct {0 10 20 30} {3 13 23}
} -result 30.0

test duty-2 {a cycle with no falling edge fails} -body {
    duty_pct {0 10 20} {3}
} -returnCodes error -match glob -result {cycle from 10 to 20 has 0 falling edges}

# phase against ref/N

test phase-locked-1 {a clk at exactly 3 ref periods holds a constant phase} -body {
    set phases [ref_phase [series 10.5 30 10] [series 0 10 40] 3]
    format %.6f [phase_error_pct $phases 9]
} -result 0.000000

test phase-slip-1 {a clk 1% slow against ref/3 drifts by +1% of a period a cycle} -body {
    set phases [ref_phase [series 10.0 30.3 21] [series 0 10 80] 3]
    format %.4f [expr {[lindex $phases end] - [lindex $phases 0]}]
} -result 0.2000

test phase-slip-2 {the same slip reads 20% peak to peak over 21 cycles} -body {
    set phases [ref_phase [series 10.0 30.3 21] [series 0 10 80] 3]
    format %.2f [phase_error_pct $phases 1]
} -result 20.00

test phase-fast-1 {a clk 1% fast drifts the other way} -body {
    set phases [ref_phase [series 10.0 29.7 21] [series 0 10 80] 3]
    expr {[lindex $phases end] < [lindex $phases 0]}
} -result 1

test phase-harmonic-1 {at the fundamental a 1% slip also reads 1% a cycle} -body {
    set phases [ref_phase [series 5.0 10.1 21] [series 0 10 40] 1]
    format %.4f [expr {[lindex $phases 1] - [lindex $phases 0]}]
} -result 0.0100

test phase-error-order-1 {spread is the same for rising and falling phase lists} -body {
    set up {0.1 0.2 0.3 0.15}
    set down [lreverse $up]
    list [format %.1f [phase_error_pct $up 1]] [format %.1f [phase_error_pct $down 1]]
} -result {20.0 20.0}

test phase-short-1 {fewer phases than the first judged cycle fail} -body {
    phase_error_pct {0.1 0.2}
} -returnCodes error -match glob -result {only 2 phases, fewer than the 25*}

test phase-from-25-1 {the criterion starts at cycle 25: a settling before it does not count} -body {
    set phases {}
    for {set k 1} {$k <= 45} {incr k} {
        lappend phases [expr {$k < 25 ? 0.2 : 0.1}]
    }
    format %.1f [phase_error_pct $phases]
} -result 0.0

test phase-slip-30-1 {one slip of a ref cycle at cycle 30 of 45 fails the criterion} -body {
    set phases {}
    for {set k 1} {$k <= 45} {incr k} {
        lappend phases [expr {$k < 30 ? 0.1 : 0.1 + 1.0 / 3.0}]
    }
    expr {[phase_error_pct $phases] > 5.0}
} -result 1

test phase-slip-21-1 {a slip at cycle 21 with the drift that leads to the next fails the criterion} -body {
    set phases [adler_phases 45 21]
    list [format %.2f [phase_error_pct $phases]] [expr {[phase_error_pct $phases] > 5.0}]
} -result {6.55 1}

# lock time

test lock-cycles-1 {phase settling at cycle 30 gives 30} -body {
    set phases {}
    for {set k 1} {$k <= 72} {incr k} {
        lappend phases [expr {$k < 30 ? 0.1 : 0.0}]
    }
    lock_cycles $phases
} -result 30

test lock-cycles-2 {a phase drifting 1% a cycle is unlocked and reads 71} -body {
    set phases {}
    for {set k 1} {$k <= 72} {incr k} {
        lappend phases [expr {0.01 * $k}]
    }
    lock_cycles $phases
} -result 71

test lock-cycles-3 {settling after the 70th cycle reads 71} -body {
    set phases {}
    for {set k 1} {$k <= 80} {incr k} {
        lappend phases [expr {$k < 75 ? 0.5 : 0.0}]
    }
    lock_cycles $phases
} -result 71

test lock-cycles-4 {an excursion from either side restarts the count} -body {
    set above {}
    set below {}
    for {set k 1} {$k <= 72} {incr k} {
        lappend above [expr {$k == 40 ? 0.03 : 0.0}]
        lappend below [expr {$k == 40 ? -0.03 : 0.0}]
    }
    list [lock_cycles $above] [lock_cycles $below]
} -result {41 41}

# stopped clocks

test running-1 {a run whose clk stops early fails} -body {
    check_running [series 0 1 70] 0.5 100 1.0 45
} -returnCodes error -match glob -result {clock stopped: last edge*}

test running-2 {the cycles asked for, less two, are needed after the enable} -body {
    list [llength [check_running [series 0.5 1 43] 0 43 1.0 45]] \
        [catch {check_running [series 0.5 1 42] 0 42 1.0 45} message] $message
} -result {43 1 {clock stopped: 42 output cycles after the injection enable, 43 needed}}

# supply current

test average-1 {the mean of a ramp over part of it} -body {
    average {0 1} {0 1} 0.25 0.75
} -result 0.5

test average-2 {a window off the data fails} -body {
    average {0 1} {0 1} 0.5 2
} -returnCodes error -match glob -result {averaging window*outside the data}

# whole lock bench

test lock-bench-1 {a locked run: small error, lock time, duty, supply} -body {
    set figures [lock_of locked]
    list [expr {[dict get $figures phase_error_pct] < 0.5}] \
        [expr {[dict get $figures lock_cycles] <= 15}] \
        [format %.1f [dict get $figures duty_pct]] \
        [format %.1f [dict get $figures idd_ua]] \
        [format %.3f [dict get $figures free_mhz]]
} -result {1 1 50.0 100.0 8.000}

test lock-bench-2 {duty of a locked run follows the clock, 40% reads 40} -body {
    format %.1f [dict get [lock_of locked 0.4] duty_pct]
} -result 40.0

test lock-bench-3 {a dead injection path at 1% detuning is unlocked} -body {
    set figures [lock_of dead]
    list [expr {[dict get $figures phase_error_pct] > 15}] [dict get $figures lock_cycles] \
        [dict exists $figures duty_pct]
} -result {1 71 0}

test lock-bench-4 {a flat clk gives no figure} -body {
    lock_of flat
} -returnCodes error -match glob -result {clock stopped*}

test lock-bench-5 {a clk that stops at the injection enable gives no figure} -body {
    lock_of stopped
} -returnCodes error -match glob -result {clock stopped*}

test lock-bench-6 {a clk at half rate after the enable gives no figure} -body {
    lock_of half
} -returnCodes error -match glob -result {clock stopped: * output cycles*}

test lock-bench-7 {a 45-cycle run gives its figures} -body {
    set figures [lock_of locked 0.5 12 45]
    list [expr {[dict get $figures phase_error_pct] < 0.5}] [format %.1f [dict get $figures duty_pct]]
} -result {1 50.0}

test lock-bench-8 {a 45-cycle run whose clk stops three cycles early gives no figure} -body {
    lassign [lock_case locked 0.5 12 42] table enable stop
    lock_figures $table 3 $enable $stop 1.8 125e-9 45 0.525e-6
} -returnCodes error -match glob -result {clock stopped: * output cycles after the injection enable, 43 needed}

test lock-bench-9 {a steady free stretch has no spread} -body {
    format %.3f [dict get [lock_of locked] free_spread_pct]
} -result 0.000

# free-running bench

test freerun-1 {start-up ends with the first period within 10% of the settled one} -body {
    set rises {0.2e-6 0.5e-6 0.64e-6 0.765e-6 0.89e-6 1.015e-6 1.14e-6 1.265e-6}
    set falls {}
    foreach earlier [lrange $rises 0 end-1] later [lrange $rises 1 end] {
        lappend falls [expr {($earlier + $later) / 2}]
    }
    set table [lock_table [clock_points $rises $falls 1.8] {{0 0}} 1.3e-6 -50e-6]
    set figures [freerun_figures $table 0.1e-6 1.8]
    list [format %.3f [dict get $figures freq_mhz]] [format %.1f [dict get $figures start_ns]] \
        [format %.1f [dict get $figures duty_pct]] [format %.1f [dict get $figures idd_ua]]
} -result {8.000 665.0 50.0 50.0}

# free-running table with en rising at en_rise
proc en_table {en_rise rises idle running stop} {
    set falls {}
    foreach earlier [lrange $rises 0 end-1] later [lrange $rises 1 end] {
        lappend falls [expr {($earlier + $later) / 2}]
    }
    set en {{0 0}}
    if {$en_rise < $stop} {
        lappend en [list [expr {$en_rise - 0.1e-9}] 0] [list [expr {$en_rise + 0.1e-9}] 1.8]
    }
    set table [lock_table [clock_points $rises $falls 1.8] $en $stop 0]
    set supply {}
    foreach time [dict get $table time] {
        lappend supply [expr {$time < $en_rise ? $idle : $running}]
    }
    dict set table v(en) [dict get $table v(ref)]
    dict set table i(vdd) $supply
    return $table
}

test en-start-1 {start-up counts from en, not from the supply ramp} -body {
    set rises [concat 1.45e-6 [series 1.6e-6 125e-9 7]]
    set table [en_table 1.3e-6 $rises -40e-9 -90e-6 2.5e-6]
    set figures [en_start_figures $table 0.1e-6 1.8]
    list [format %.1f [dict get $figures en_start_ns]] [format %.3f [dict get $figures idd_en_low_ua]] \
        [format %.3f [dict get $figures freq_mhz]]
} -result {425.0 0.040 8.000}

test en-start-2 {en low for less than 1 us after the ramp fails} -body {
    set table [en_table 0.8e-6 [series 1.0e-6 125e-9 9] -40e-9 -90e-6 2.5e-6]
    en_start_figures $table 0.1e-6 1.8
} -returnCodes error -match glob -result {en low for 700 ns*}

test en-start-3 {en that never rises fails} -body {
    set table [en_table 3e-6 {} -40e-9 -90e-6 2.5e-6]
    en_start_figures $table 0.1e-6 1.8
} -returnCodes error -match glob -result {en never rises*}

test en-start-4 {a clock running while en is low fails} -body {
    set table [en_table 1.3e-6 [series 0.5e-6 125e-9 14] -40e-9 -90e-6 2.5e-6]
    en_start_figures $table 0.1e-6 1.8
} -returnCodes error -match glob -result {clk rises at 500 ns while en is low}

# jitter estimate

test jitter-white-1 {1 mV at each threshold at 10 mV/ns is 245 ps of white jitter} -body {
    format %.0f [jitter_ps [jitter_terms 1e-3 1e-3 0 0 1e7 0 125e-9 10e-6]]
} -result 245

test jitter-slow-1 {1 mV of slow noise at each threshold is 283 ps} -body {
    format %.0f [jitter_ps [jitter_terms 0 0 1e-3 1e-3 1e7 0 125e-9 10e-6]]
} -result 283

test jitter-worse-1 {the worse threshold takes the factor 4 in either order} -body {
    list [format %.1f [jitter_ps [jitter_terms 1e-3 2e-3 0 0 1e7 0 125e-9 10e-6]]] \
        [format %.1f [jitter_ps [jitter_terms 2e-3 1e-3 0 0 1e7 0 125e-9 10e-6]]]
} -result {424.3 424.3}

test jitter-pump-1 {pump noise of 2e-24 A^2/Hz over 125 ns at 10 uA is 35.4 ps} -body {
    format %.1f [jitter_ps [jitter_terms 0 0 0 0 1e7 2e-24 125e-9 10e-6]]
} -result 35.4

test jitter-sum-1 {the terms add in power} -body {
    format %.0f [jitter_ps [jitter_terms 1e-3 1e-3 1e-3 1e-3 1e7 0 125e-9 10e-6]]
} -result 374

test noise-band-1 {a band reaching below the analysis fails} -body {
    format %.4f [expr {1e3 * [integrate_psd {1 1e3 1e6 1e7} {1e-6 1e-6 1e-6 1e-6} 0 1e6]}]
} -returnCodes error -match glob -result {noise band*outside*}

test noise-band-2 {1 uV/sqrt(Hz) from 1 Hz to 1 MHz is 1 mV rms} -body {
    format %.4f [expr {1e3 * [integrate_psd {1 1e3 1e6 1e7} {1e-6 1e-6 1e-6 1e-6} 1 1e6]}]
} -result 1.0000

test noise-band-3 {a density falling as 1/sqrt(f) integrates to its logarithm} -body {
    set frequencies {}
    set densities {}
    for {set k 0} {$k <= 600} {incr k} {
        set f [expr {10 ** (3 + $k / 100.0)}]
        lappend frequencies $f
        lappend densities [expr {1e-6 / sqrt($f)}]
    }
    format %.3f [expr {1e6 * [integrate_psd $frequencies $densities 1e3 1e9] / sqrt(log(1e6))}]
} -result 1.000

# wrdata input

test wrdata-1 {a wrdata file is read by column name} -setup {
    set path [tcltest::makeFile " time v(clk)\n 0.0e+00 0.0\n 1.0e-09 1.8\n 2.0e-09 0.9\n" ok.dat]
} -body {
    column [read_wrdata $path] v(clk)
} -cleanup {
    tcltest::removeFile ok.dat
} -result {0.0 1.8 0.9}

test wrdata-missing-1 {a missing file fails with its name} -body {
    read_wrdata /nonexistent/lock.dat
} -returnCodes error -result {wrdata file /nonexistent/lock.dat is missing}

test wrdata-empty-1 {an empty file fails} -setup {
    set path [tcltest::makeFile "" empty.dat]
} -body {
    read_wrdata $path
} -cleanup {
    tcltest::removeFile empty.dat
} -returnCodes error -match glob -result {*holds no data}

test wrdata-garbled-1 {a garbled line fails with its number} -setup {
    set path [tcltest::makeFile " time v(clk)\n 0.0 0.0\n 1.0e-09 1.8x\n 2.0e-09 0.9\n" bad.dat]
} -body {
    read_wrdata $path
} -cleanup {
    tcltest::removeFile bad.dat
} -returnCodes error -match glob -result {*line 3: '1.8x' is not a number}

test wrdata-short-1 {a line with a missing field fails} -setup {
    set path [tcltest::makeFile " time v(clk)\n 0.0 0.0\n 1.0e-09\n 2.0e-09 0.9\n" short.dat]
} -body {
    read_wrdata $path
} -cleanup {
    tcltest::removeFile short.dat
} -returnCodes error -match glob -result {*line 3: expected 2 fields, got 1}

test column-1 {a missing column fails and names the ones there} -body {
    column [dict create time {0 1}] v(ref)
} -returnCodes error -result {no column 'v(ref)' (have: time)}

# lock detector beside the transistors

# clk of 125 ns, enable at 1.5 us, lock high over each span of output cycles
proc detect_case {lock_spans {cycles 152}} {
    set period 125e-9
    set enable 1.5e-6
    set rises [series 0.5e-6 $period [expr {8 + $cycles}]]
    set falls {}
    foreach time $rises {
        lappend falls [expr {$time + $period / 2}]
    }
    set lock_rises {}
    set lock_falls {}
    foreach span $lock_spans {
        lassign $span first last
        lappend lock_rises [expr {$enable + $first * $period + 2e-9}]
        if {$last ne ""} {
            lappend lock_falls [expr {$enable + $last * $period + 2e-9}]
        }
    }
    set stop [expr {[lindex $rises end] + $period / 4}]
    set table [lock_table [clock_points $rises $falls 1.8] [clock_points $lock_rises $lock_falls 1.8] $stop 0]
    dict set table v(lock) [dict get $table v(ref)]
    return [list $table $enable $stop]
}

proc detect_of {lock_spans args} {
    lassign [detect_case $lock_spans {*}$args] table enable stop
    dict create {*}[lock_detect_figures $table $enable $stop 1.8 125e-9]
}

test lock-detect-1 {the edge before lock rises is its cycle} -body {
    dict get [detect_of {{114 {}}}] lock_cycle
} -result 114

test lock-detect-2 {lock that never rises reads one past the run} -body {
    detect_of {}
} -result {lock_cycle 151 lock_falls 0}

test lock-detect-3 {each fall after the rise is counted} -body {
    dict get [detect_of {{100 110} {120 130} {140 {}}}] lock_falls
} -result 2

test lock-detect-4 {a rise after cycle 150 is not a rise} -body {
    dict get [detect_of {{151 {}}} 160] lock_cycle
} -result 151

test lock-detect-5 {lock high at the enable fails} -body {
    detect_of {{-2 {}}}
} -returnCodes error -match glob -result {lock is * at the injection enable*}

test lock-detect-6 {fewer than 150 cycles fail} -body {
    detect_of {{114 {}}} 120
} -returnCodes error -match glob -result {clock stopped*}

# free pass of a lock deck

test free-pass-1 {six numbers come back in order} -setup {
    set path [file join [tcltest::temporaryDirectory] free_pass.txt]
    set channel [open $path w]
    puts $channel "1.28e-07 1.5e-06 3 1.8 45 8.2e-07"
    close $channel
} -body {
    read_free_pass $path
} -cleanup {
    file delete $path
} -result {1.28e-07 1.5e-06 3 1.8 45 8.2e-07}

test free-pass-2 {a missing file fails} -body {
    read_free_pass [file join [tcltest::temporaryDirectory] no_free_pass.txt]
} -returnCodes error -match glob -result {*is missing*}

test free-pass-3 {a garbled line fails} -setup {
    set path [file join [tcltest::temporaryDirectory] free_pass.txt]
    set channel [open $path w]
    puts $channel "1.28e-07 1.5e-06 three 1.8 45 8.2e-07"
    close $channel
} -body {
    read_free_pass $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*does not hold*}

package require Tcl 8.6
package provide ilro::measure 1.0

namespace eval ilro::measure {
    namespace export read_wrdata column edges periods mean duty_pct \
        ref_phase phase_error_pct lock_cycles check_running average \
        integrate_psd jitter_terms jitter_ps settled_period start_time \
        lock_figures lock_run_figures read_free_pass freerun_figures en_start_figures \
        lock_detect_figures
}

# wrdata files

# read a wr_singlescale, wr_vecnames file
proc ilro::measure::read_wrdata {path} {
    if {![file exists $path]} {
        error "wrdata file $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines [split [string trim $text] \n]
    if {[llength $lines] < 3} {
        error "wrdata file $path holds no data"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set width [llength $names]
    foreach name $names {
        dict set table $name {}
    }
    set number {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$}
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "wrdata file $path, line $row: expected $width fields, got [llength $fields]"
        }
        foreach name $names field $fields {
            if {![regexp $number $field]} {
                error "wrdata file $path, line $row: '$field' is not a number"
            }
            dict lappend table $name [expr {double($field)}]
        }
    }
    return $table
}

proc ilro::measure::column {table name} {
    if {![dict exists $table $name]} {
        error "no column '$name' (have: [join [dict keys $table] {, }])"
    }
    return [dict get $table $name]
}

# edges

# a crossing counts only after the signal was hysteresis beyond level on the other side,
# so ringing on an edge counts once
proc ilro::measure::edges {times values level direction {hysteresis 0.0}} {
    if {$direction ni {rise fall}} {
        error "direction must be rise or fall, not '$direction'"
    }
    if {[llength $times] != [llength $values]} {
        error "times and values differ in length"
    }
    set sign [expr {$direction eq "rise" ? 1.0 : -1.0}]
    set result {}
    set armed 0
    set previous_time {}
    set previous_value {}
    foreach time $times value $values {
        set relative [expr {$sign * ($value - $level)}]
        if {$relative < -$hysteresis} {
            set armed 1
        }
        if {$armed && $previous_value ne {} && $relative >= 0.0} {
            set before [expr {$sign * ($previous_value - $level)}]
            if {$before < 0.0} {
                set fraction [expr {-$before / ($relative - $before)}]
                lappend result [expr {$previous_time + $fraction * ($time - $previous_time)}]
                set armed 0
            }
        }
        set previous_time $time
        set previous_value $value
    }
    return $result
}

proc ilro::measure::periods {edge_times} {
    set result {}
    foreach earlier [lrange $edge_times 0 end-1] later [lrange $edge_times 1 end] {
        lappend result [expr {$later - $earlier}]
    }
    return $result
}

proc ilro::measure::mean {values} {
    if {[llength $values] == 0} {
        error "mean of an empty list"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

proc ilro::measure::duty_pct {rising falling} {
    set duties {}
    foreach start [lrange $rising 0 end-1] stop [lrange $rising 1 end] {
        set inside {}
        foreach time $falling {
            if {$time > $start && $time < $stop} {
                lappend inside $time
            }
        }
        if {[llength $inside] != 1} {
            error "cycle from $start to $stop has [llength $inside] falling edges"
        }
        lappend duties [expr {100.0 * ([lindex $inside 0] - $start) / ($stop - $start)}]
    }
    if {[llength $duties] == 0} {
        error "no whole cycle to take a duty cycle from"
    }
    return [mean $duties]
}

# phase against the divided reference

# in output periods, unwrapped, dropping clk edges outside the ref span
proc ilro::measure::ref_phase {clk_edges ref_edges harmonic} {
    if {$harmonic < 1} {
        error "harmonic must be 1 or more, not $harmonic"
    }
    if {[llength $ref_edges] < 2} {
        error "fewer than two ref edges"
    }
    set result {}
    set index 0
    set last [expr {[llength $ref_edges] - 1}]
    set count 0
    foreach time $clk_edges {
        if {$time < [lindex $ref_edges 0] || $time >= [lindex $ref_edges end]} {
            continue
        }
        while {$index < $last - 1 && [lindex $ref_edges [expr {$index + 1}]] <= $time} {
            incr index
        }
        set left [lindex $ref_edges $index]
        set right [lindex $ref_edges [expr {$index + 1}]]
        set position [expr {$index + ($time - $left) / ($right - $left)}]
        lappend result [expr {$position / double($harmonic) - $count}]
        incr count
    }
    return $result
}

proc ilro::measure::spread_pct {phases} {
    return [expr {100.0 * ([tcl::mathfunc::max {*}$phases] - [tcl::mathfunc::min {*}$phases])}]
}

# judged from cycle first to the end, so that a slip anywhere after the lock time counts
proc ilro::measure::phase_error_pct {phases {first 25}} {
    if {$first < 1} {
        error "the first judged cycle must be 1 or more, not $first"
    }
    if {[llength $phases] < $first} {
        error "only [llength $phases] phases, fewer than the $first that the criterion starts at"
    }
    return [spread_pct [lrange $phases [expr {$first - 1}] end]]
}

# unlocked, or settled after limit cycles, gives limit + 1
proc ilro::measure::lock_cycles {phases {band_pct 5.0} {lock_limit_pct 5.0} {limit 70}} {
    if {[llength $phases] < 20} {
        error "only [llength $phases] phases, fewer than 20"
    }
    if {[spread_pct [lrange $phases end-19 end]] > $lock_limit_pct} {
        return [expr {$limit + 1}]
    }
    set centre [mean [lrange $phases end-9 end]]
    set half [expr {$band_pct / 200.0}]
    set first [llength $phases]
    for {set k [expr {[llength $phases] - 1}]} {$k >= 0} {incr k -1} {
        if {abs([lindex $phases $k] - $centre) > $half} {
            break
        }
        set first $k
    }
    set cycles [expr {$first + 1}]
    if {$first == [llength $phases] || $cycles > $limit} {
        return [expr {$limit + 1}]
    }
    return $cycles
}

# cycles is what the run asked for
proc ilro::measure::check_running {clk_edges enable_time end_time period cycles {max_gap 1.5}} {
    set after {}
    foreach time $clk_edges {
        if {$time > $enable_time} {
            lappend after $time
        }
    }
    set needed [expr {$cycles - 2}]
    if {[llength $after] < $needed} {
        error "clock stopped: [llength $after] output cycles after the injection enable, $needed needed"
    }
    set gap [expr {($end_time - [lindex $after end]) / $period}]
    if {$gap > $max_gap} {
        error [format "clock stopped: last edge %.2f periods before the end, at most %.1f allowed" $gap $max_gap]
    }
    return $after
}

proc ilro::measure::average {times values start stop} {
    if {$stop <= $start} {
        error "empty averaging window from $start to $stop"
    }
    if {$start < [lindex $times 0] || $stop > [lindex $times end]} {
        error "averaging window from $start to $stop lies outside the data"
    }
    set area 0.0
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] \
            v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
        if {$t1 <= $start || $t0 >= $stop || $t1 <= $t0} {
            continue
        }
        set slope [expr {($v1 - $v0) / ($t1 - $t0)}]
        set a [expr {max($t0, $start)}]
        set b [expr {min($t1, $stop)}]
        set va [expr {$v0 + $slope * ($a - $t0)}]
        set vb [expr {$v0 + $slope * ($b - $t0)}]
        set area [expr {$area + 0.5 * ($va + $vb) * ($b - $a)}]
    }
    return [expr {$area / ($stop - $start)}]
}

# free-running period and start-up

proc ilro::measure::settled_period {edge_times {count 4}} {
    set all [periods $edge_times]
    if {[llength $all] < $count} {
        error "only [llength $all] periods, $count needed for a settled period"
    }
    return [mean [lrange $all end-[expr {$count - 1}] end]]
}

proc ilro::measure::start_time {edge_times ramp_end settled {tolerance 0.1}} {
    foreach earlier [lrange $edge_times 0 end-1] later [lrange $edge_times 1 end] {
        if {$earlier < $ramp_end} {
            continue
        }
        if {abs(($later - $earlier) - $settled) <= $tolerance * $settled} {
            return [expr {$later - $ramp_end}]
        }
    }
    error "no period after the ramp within [expr {100 * $tolerance}]% of the settled period"
}

# jitter estimate from .noise

proc ilro::measure::integrate_psd {frequencies densities low high} {
    if {$high <= $low} {
        error "empty noise band from $low to $high Hz"
    }
    if {$low < [lindex $frequencies 0] || $high > [lindex $frequencies end]} {
        error "noise band from $low to $high Hz lies outside the analysis"
    }
    set powers {}
    foreach density $densities {
        lappend powers [expr {$density * $density}]
    }
    return [expr {sqrt([average $frequencies $powers $low $high] * ($high - $low))}]
}

# white trip noise counts 2 a^2 + 4 b^2 (b the worse threshold), because an overshoot lengthens two half periods
proc ilro::measure::jitter_terms {white_lo white_hi slow_lo slow_hi slope current_psd period icp} {
    if {$slope <= 0.0 || $icp <= 0.0 || $period <= 0.0} {
        error "slope, period and pump current must be positive"
    }
    set worse [expr {max($white_lo, $white_hi)}]
    set better [expr {min($white_lo, $white_hi)}]
    set white [expr {(2.0 * $better**2 + 4.0 * $worse**2) / $slope**2}]
    set slow [expr {4.0 * ($slow_lo**2 + $slow_hi**2) / $slope**2}]
    set pump [expr {$current_psd * $period / (2.0 * $icp**2)}]
    return [dict create white $white slow $slow pump $pump]
}

proc ilro::measure::jitter_ps {terms} {
    set total 0.0
    foreach name {white slow pump} {
        if {![dict exists $terms $name]} {
            error "jitter term '$name' is missing"
        }
        set total [expr {$total + [dict get $terms $name]}]
    }
    return [expr {1e12 * sqrt($total)}]
}

# bench figures

# lock bench

# the reference starts at the enable, so cycle 1 is the first clk rise after its first edge
proc ilro::measure::lock_figures {table harmonic enable_time end_time vdd free_period cycles first_edge} {
    set times [column $table time]
    set level [expr {$vdd / 2.0}]
    set hysteresis [expr {$vdd / 10.0}]
    set clk_rising [edges $times [column $table v(clk)] $level rise $hysteresis]
    set clk_falling [edges $times [column $table v(clk)] $level fall $hysteresis]
    set ref_rising [edges $times [column $table v(ref)] $level rise $hysteresis]

    # free periods before the enable
    set free_edges {}
    foreach time $clk_rising {
        if {$time >= $first_edge - 0.25 * $free_period && $time < $enable_time && [llength $free_edges] < 5} {
            lappend free_edges $time
        }
    }
    if {[llength $free_edges] < 5} {
        error "clock stopped: [llength $free_edges] edges from the free measurement to the enable, 5 needed"
    }
    set free_periods [periods $free_edges]
    set free_spread [expr {100.0 * ([tcl::mathfunc::max {*}$free_periods] - [tcl::mathfunc::min {*}$free_periods]) \
        / [mean $free_periods]}]

    # locked stretch
    set new_ref {}
    foreach time $ref_rising {
        if {$time >= $enable_time} {
            lappend new_ref $time
        }
    }
    if {[llength $new_ref] < 2} {
        error "fewer than two ref edges after the enable"
    }
    set start [lindex $new_ref 0]
    set ref_period [mean [periods $new_ref]]
    set after [check_running $clk_rising $start $end_time [expr {$harmonic * $ref_period}] $cycles]
    set phases [ref_phase $after $new_ref $harmonic]
    set error_pct [phase_error_pct $phases]
    set figures [dict create \
        free_mhz [expr {1e-6 / $free_period}] \
        free_spread_pct $free_spread \
        phase_error_pct $error_pct \
        lock_cycles [lock_cycles $phases]]

    # duty and supply over the judged cycles
    set window [lrange $after 24 end]
    if {$error_pct <= 5.0} {
        dict set figures duty_pct [duty_pct $window $clk_falling]
    }
    set supply [average $times [column $table i(vdd)] [lindex $window 0] [lindex $window end]]
    dict set figures idd_ua [expr {-1e6 * $supply}]
    return $figures
}

proc ilro::measure::read_free_pass {path} {
    if {![file exists $path]} {
        error "$path is missing: the free run before the enable did not finish"
    }
    set channel [open $path r]
    set fields [regexp -all -inline {\S+} [read $channel]]
    close $channel
    if {[llength $fields] != 6 || ![tcl::mathop::& {*}[lmap field $fields {string is double -strict $field}]]} {
        error "$path does not hold a period, an enable time, a harmonic, a supply, a cycle count and an edge: '$fields'"
    }
    return $fields
}

proc ilro::measure::lock_run_figures {directory} {
    lassign [read_free_pass [file join $directory lock_free.txt]] free_period enable_time harmonic vdd cycles first_edge
    set table [read_wrdata [file join $directory lock.dat]]
    set end_time [lindex [column $table time] end]
    return [lock_figures $table [expr {round($harmonic)}] $enable_time $end_time $vdd $free_period \
        [expr {round($cycles)}] $first_edge]
}

# free-running bench
proc ilro::measure::freerun_figures {table ramp_end vdd} {
    set times [column $table time]
    set level [expr {$vdd / 2.0}]
    set hysteresis [expr {$vdd / 10.0}]
    set rising [edges $times [column $table v(clk)] $level rise $hysteresis]
    set falling [edges $times [column $table v(clk)] $level fall $hysteresis]
    set period [settled_period $rising 4]
    set window [lrange $rising end-4 end]
    set supply [average $times [column $table i(vdd)] [lindex $window 0] [lindex $window end]]
    return [dict create \
        freq_mhz [expr {1e-6 / $period}] \
        duty_pct [duty_pct $window $falling] \
        idd_ua [expr {-1e6 * $supply}] \
        start_ns [expr {1e9 * [start_time $rising $ramp_end $period]}]]
}

proc ilro::measure::en_start_figures {table ramp_end vdd {low_min 1e-6}} {
    set times [column $table time]
    set level [expr {$vdd / 2.0}]
    set hysteresis [expr {$vdd / 10.0}]
    set en_edges [edges $times [column $table v(en)] $level rise $hysteresis]
    set en_rise {}
    foreach time $en_edges {
        if {$time > $ramp_end} {
            set en_rise $time
            break
        }
    }
    if {$en_rise eq ""} {
        error "en never rises after the supply ramp"
    }
    if {$en_rise - $ramp_end < $low_min} {
        error [format "en low for %.0f ns after the ramp, at least %.0f ns needed" \
            [expr {1e9 * ($en_rise - $ramp_end)}] [expr {1e9 * $low_min}]]
    }
    set rising [edges $times [column $table v(clk)] $level rise $hysteresis]
    foreach time $rising {
        if {$time < $en_rise} {
            error [format "clk rises at %.0f ns while en is low" [expr {1e9 * $time}]]
        }
    }
    set period [settled_period $rising 4]
    set off [average $times [column $table i(vdd)] [expr {$en_rise - $low_min / 2}] [expr {$en_rise - 50e-9}]]
    return [dict create \
        freq_mhz [expr {1e-6 / $period}] \
        en_start_ns [expr {1e9 * [start_time $rising $en_rise $period]}] \
        idd_en_low_ua [expr {-1e6 * $off}]]
}

# lock detector beside the transistors

# take the last clk edge before the lock rise, because the bridges delay lock by about 2 ns
proc ilro::measure::lock_detect_figures {table enable_time end_time vdd period {cycles 150}} {
    set times [column $table time]
    set level [expr {$vdd / 2.0}]
    set hysteresis [expr {$vdd / 10.0}]
    set clk_rising [edges $times [column $table v(clk)] $level rise $hysteresis]
    set after [lrange [check_running $clk_rising $enable_time $end_time $period $cycles] 0 [expr {$cycles - 1}]]
    set window_end [lindex $after end]

    set lock [column $table v(lock)]
    set at_enable [sample_at $times $lock $enable_time]
    if {$at_enable > $level} {
        error [format "lock is %.3g V at the injection enable, while reset was held" $at_enable]
    }

    set rises {}
    foreach time [edges $times $lock $level rise] {
        if {$time > $enable_time && $time <= $window_end} {
            lappend rises $time
        }
    }
    if {[llength $rises] == 0} {
        return [dict create lock_cycle [expr {$cycles + 1}] lock_falls 0]
    }
    set first_rise [lindex $rises 0]
    set lock_cycle 0
    foreach time $after {
        if {$time < $first_rise} {
            incr lock_cycle
        }
    }
    set falls 0
    foreach time [edges $times $lock $level fall] {
        if {$time > $first_rise && $time <= $window_end} {
            incr falls
        }
    }
    return [dict create lock_cycle $lock_cycle lock_falls $falls]
}

proc ilro::measure::sample_at {times values time} {
    set result {}
    foreach sample_time $times value $values {
        if {$sample_time > $time} {
            break
        }
        set result $value
    }
    if {$result eq ""} {
        error "no sample at or before [expr {1e9 * $time}] ns"
    }
    return $result
}

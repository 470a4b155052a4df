lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require ilro::measure

namespace eval pins {
    namespace import ::ilro::measure::read_wrdata ::ilro::measure::column \
        ::ilro::measure::edges ::ilro::measure::periods ::ilro::measure::mean
}

# waveform helpers

proc pins::value_at {times values time} {
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error [format "%.3f ns lies outside the record" [expr {1e9 * $time}]]
    }
    set index [lsearch -bisect -real $times $time]
    set t0 [lindex $times $index]
    set v0 [lindex $values $index]
    if {$index == [llength $times] - 1 || $t0 == $time} {
        return $v0
    }
    set t1 [lindex $times $index+1]
    set v1 [lindex $values $index+1]
    return [expr {$v0 + ($v1 - $v0) * double($time - $t0) / ($t1 - $t0)}]
}

# trapezoidal integral from start to stop, the ends interpolated
proc pins::integral {times values start stop} {
    if {$stop <= $start} {
        error "empty window from $start to $stop"
    }
    if {$start < [lindex $times 0] || $stop > [lindex $times end]} {
        error [format "window from %.3f to %.3f ns lies outside the record" \
            [expr {1e9 * $start}] [expr {1e9 * $stop}]]
    }
    set first [lsearch -bisect -real $times $start]
    set last [lsearch -bisect -real $times $stop]
    set previous_time $start
    set previous_value [value_at $times $values $start]
    set area 0.0
    for {set index [expr {$first + 1}]} {$index <= $last} {incr index} {
        set time [lindex $times $index]
        set value [lindex $values $index]
        set area [expr {$area + 0.5 * ($value + $previous_value) * ($time - $previous_time)}]
        set previous_time $time
        set previous_value $value
    }
    set value [value_at $times $values $stop]
    return [expr {$area + 0.5 * ($value + $previous_value) * ($stop - $previous_time)}]
}

proc pins::peak {times values start stop} {
    set first [lsearch -bisect -real $times $start]
    set last [lsearch -bisect -real $times $stop]
    if {$first < 0 || $last <= $first} {
        error [format "no samples from %.3f to %.3f ns" [expr {1e9 * $start}] [expr {1e9 * $stop}]]
    }
    return [tcl::mathfunc::max {*}[lrange $values $first $last]]
}

proc pins::within {edge_times start stop} {
    set result {}
    foreach time $edge_times {
        if {$time >= $start && $time <= $stop} {
            lappend result $time
        }
    }
    return $result
}

# Crossings of vdd/2 after start, each as a list of time, rise or fall, and
# fast or slow by the slope there; a source edge of 1 ns is fast, a ramp of
# 100 ns slow.
proc pins::pin_events {times values vdd start} {
    set level [expr {$vdd / 2.0}]
    set events {}
    foreach direction {rise fall} {
        foreach time [edges $times $values $level $direction [expr {$vdd / 10.0}]] {
            if {$time < $start} {
                continue
            }
            set before [value_at $times $values [expr {$time - 0.2e-9}]]
            set after [value_at $times $values [expr {$time + 0.2e-9}]]
            set slope [expr {abs($after - $before) / 0.4e-9}]
            set speed [expr {$slope > 0.2 * $vdd / 1e-9 ? "fast" : "slow"}]
            lappend events [list $time $direction $speed]
        }
    }
    return [lsort -real -index 0 $events]
}

proc pins::expect_events {name events pattern} {
    set seen {}
    foreach event $events {
        lappend seen "[lindex $event 2] [lindex $event 1]"
    }
    if {$seen ne $pattern} {
        error "$name: edges '[join $seen {, }]', expected '[join $pattern {, }]'"
    }
}

# Charge into a pin from 1 ns before a fast edge at time to 10 ns after it; the source's
# current is negative while it drives charge into the pin. The charge to 15 ns must agree within
# 10%, because the running circuit keeps coupling a little charge back through the gates.
proc pins::edge_charge {name times currents time direction} {
    set sign [expr {$direction eq "rise" ? -1.0 : 1.0}]
    set charges {}
    foreach window {10e-9 15e-9} {
        lappend charges [expr {$sign * [integral $times $currents [expr {$time - 1e-9}] [expr {$time + $window}]]}]
    }
    lassign $charges charge later
    if {$charge <= 0.0 || abs($later - $charge) > 0.1 * $charge} {
        error [format "%s %s at %.2f ns: %.4g C in 10 ns and %.4g C in 15 ns, not a settled charge" \
            $name $direction [expr {1e9 * $time}] $charge $later]
    }
    return $charge
}

# Pin level at which an inverting first stage crosses vdd/2, on a ramp of the
# pin whose middle is at time.
proc pins::threshold {name times pin stage vdd time direction} {
    set opposite [expr {$direction eq "rise" ? "fall" : "rise"}]
    set crossings [within [edges $times $stage [expr {$vdd / 2.0}] $opposite] \
        [expr {$time - 180e-9}] [expr {$time + 180e-9}]]
    if {[llength $crossings] != 1} {
        error [format "%s: %d crossings of its first stage on the %s ramp at %.1f ns, one expected" \
            $name [llength $crossings] $direction [expr {1e9 * $time}] ]
    }
    return [value_at $times $pin [lindex $crossings 0]]
}

# where a ramp whose middle is at time leaves its rail
proc pins::ramp_start {times values vdd direction time} {
    set level [expr {$direction eq "rise" ? 0.02 * $vdd : 0.98 * $vdd}]
    set starts [within [edges $times $values $level $direction] [expr {$time - 400e-9}] $time]
    if {[llength $starts] == 0} {
        error [format "no start of the ramp through %.1f ns" [expr {1e9 * $time}]]
    }
    return [lindex $starts end]
}

# 10-90% times of every clk edge of the given direction from start to stop
proc pins::transition_times {times values vdd direction start stop} {
    set low [expr {0.1 * $vdd}]
    set high [expr {0.9 * $vdd}]
    set hysteresis [expr {0.05 * $vdd}]
    if {$direction eq "rise"} {
        set from [edges $times $values $low rise $hysteresis]
        set to [edges $times $values $high rise $hysteresis]
    } else {
        set from [edges $times $values $high fall $hysteresis]
        set to [edges $times $values $low fall $hysteresis]
    }
    set result {}
    foreach begin [within $from $start $stop] {
        foreach end $to {
            if {$end > $begin} {
                if {$end - $begin < 5e-9} {
                    lappend result [expr {$end - $begin}]
                }
                break
            }
        }
    }
    return $result
}

# least-squares slope of ln(current) against voltage
proc pins::log_slope {voltages currents} {
    set logs [lmap current $currents {expr {log($current)}}]
    set mean_v [mean $voltages]
    set mean_l [mean $logs]
    set product 0.0
    set square 0.0
    foreach v $voltages l $logs {
        set product [expr {$product + ($v - $mean_v) * ($l - $mean_l)}]
        set square [expr {$square + ($v - $mean_v)**2}]
    }
    if {$square == 0.0} {
        error "no spread in voltage for a slope"
    }
    return [expr {$product / $square}]
}

proc pins::figures {table} {
    set times [column $table time]
    set supply [column $table v(vdd)]
    set vdd [lindex $supply end]
    set half [expr {$vdd / 2.0}]
    set ramp_end {}
    foreach time $times value $supply {
        if {$value >= 0.999 * $vdd} {
            set ramp_end $time
            break
        }
    }

    # edges of every pin after the supply ramp
    foreach pin {en ref inj0 inj1 inj2} {
        set events($pin) [pin_events $times [column $table v($pin)] $vdd $ramp_end]
    }
    expect_events en $events(en) {{fast rise} {fast fall} {slow rise} {slow fall}}
    expect_events inj0 $events(inj0) {{fast rise} {fast fall} {slow rise} {slow fall}}
    expect_events inj1 $events(inj1) {{slow fall} {slow rise} {fast fall} {fast rise} {fast fall} {fast rise}}
    expect_events inj2 $events(inj2) {{fast rise} {fast fall} {slow rise} {slow fall}}
    set burst [lrange $events(ref) 0 end-2]
    expect_events ref [lrange $events(ref) end-1 end] {{slow rise} {slow fall}}
    foreach event $burst {
        if {[lindex $event 2] ne "fast"} {
            error "ref: a slow edge inside the burst"
        }
    }
    if {[llength $burst] < 20} {
        error "ref: [llength $burst] edges in the burst, at least 20 expected"
    }
    lassign [lindex $events(en) 0] en_rise
    lassign [lindex $events(en) 1] en_fall
    lassign [lindex $events(en) 2] en_ramp
    lassign [lindex $burst 0] burst_start

    # input capacitance, the larger of the rising and falling edges; ref's from its ninth edge
    # on, once the idle timer has turned the injection on
    set current(en) [column $table i(ven)]
    set current(ref) [column $table i(vrefrun)]
    foreach pin {inj0 inj1 inj2} {
        set current($pin) [column $table i(v$pin)]
    }
    set result [dict create]
    foreach pin {ref en inj0 inj1 inj2} {
        set rise {}
        set fall {}
        foreach event [expr {$pin eq "ref" ? [lrange $burst 8 end] : $events($pin)}] {
            lassign $event time direction speed
            if {$speed eq "fast"} {
                lappend $direction [edge_charge $pin $times $current($pin) $time $direction]
            }
        }
        set charge [expr {max([mean $rise], [mean $fall])}]
        dict set result cin_${pin}_ff [expr {1e15 * $charge / $vdd}]
    }

    # switching threshold of each first stage, the mean of the rising and falling ramps
    set stage(ref) v(xosc.xinj.n1)
    set stage(en) v(xosc.xbias.enb)
    foreach pin {inj0 inj1 inj2} {
        set stage($pin) v(xosc.xinj.onb)
    }
    foreach pin {ref en inj0 inj1 inj2} {
        set levels {}
        foreach event $events($pin) {
            lassign $event time direction speed
            if {$speed eq "slow"} {
                lappend levels [threshold $pin $times [column $table v($pin)] \
                    [column $table $stage($pin)] $vdd $time $direction]
            }
        }
        # the mean cancels the stage's lag behind the ramp, 0.12 V between the two at ss
        if {abs([lindex $levels 0] - [lindex $levels 1]) > 0.15 * $vdd} {
            error [format "%s: thresholds of %.3f V rising and %.3f V falling, the ramp is too fast" \
                $pin {*}$levels]
        }
        dict set result vt_${pin}_v [mean $levels]
    }

    # Injection current with each inj pin held at 0.7 vdd before its falling ramp, against its
    # level at vdd just before that, from the source mirror's diode gate pg. The pins alone carry
    # 1, 2 and 4 units, whose three levels of pg give the diode's slope in ln(I) per volt.
    set pg [column $table v(xosc.xinj.pg)]
    set units {inj0 1 inj1 2 inj2 4}
    foreach pin {inj0 inj1 inj2} {
        set values [column $table v($pin)]
        foreach event $events($pin) {
            lassign $event time direction speed
            if {$speed ne "slow" || $direction ne "fall"} {
                continue
            }
            set step [within [edges $times $values [expr {0.85 * $vdd}] fall] [expr {$time - 400e-9}] $time]
            set ramp [within [edges $times $values [expr {0.69 * $vdd}] fall] [expr {$time - 400e-9}] $time]
            if {[llength $step] != 1 || [llength $ramp] != 1} {
                error "$pin: no hold at 0.7 vdd before its falling ramp"
            }
            set held [expr {[lindex $ramp 0] - 10e-9}]
            if {abs([value_at $times $values $held] - 0.7 * $vdd) > 0.01 * $vdd} {
                error "$pin: not at 0.7 vdd before its falling ramp"
            }
            set full($pin) [value_at $times $pg [expr {[lindex $step 0] - 5e-9}]]
            set reduced($pin) [value_at $times $pg $held]
        }
    }
    set slope [log_slope [lmap pin {inj0 inj1 inj2} {expr {$vdd - $full($pin)}}] \
        [lmap pin {inj0 inj1 inj2} {dict get $units $pin}]]
    if {$slope <= 0.0} {
        error "the source mirror's diode does not open with the code"
    }
    foreach pin {inj0 inj1 inj2} {
        dict set result ${pin}_vih_current_pct [expr {100.0 * exp($slope * ($full($pin) - $reduced($pin)))}]
    }

    # clk while en is low, at power-up and after en falls
    set clk [column $table v(clk)]
    set low_start [peak $times $clk [expr {$ramp_end + 50e-9}] $en_rise]
    set en_ramp_start [ramp_start $times [column $table v(en)] $vdd rise $en_ramp]
    set low_end [peak $times $clk [expr {$en_fall + 50e-9}] $en_ramp_start]
    dict set result clk_en_low_max_mv [expr {1e3 * max($low_start, $low_end)}]

    # first clk edge and periods after en rises, before ref starts
    set rising [within [edges $times $clk $half rise [expr {$vdd / 10.0}]] $en_rise $burst_start]
    if {[llength $rising] < 7} {
        error "[llength $rising] clk edges between en rising and the ref burst, 7 needed"
    }
    dict set result en_first_edge_ns [expr {1e9 * ([lindex $rising 0] - $en_rise)}]
    set count 0
    foreach period [lrange [periods $rising] 0 4] {
        dict set result en_period[incr count]_ns [expr {1e9 * $period}]
    }

    # clk edges once settled, over the last three periods before ref starts
    set start [lindex $rising end-3]
    foreach direction {rise fall} {
        set durations [transition_times $times $clk $vdd $direction $start $burst_start]
        if {[llength $durations] < 2} {
            error "[llength $durations] clk ${direction}s to time, at least 2 expected"
        }
        dict set result clk_${direction}_ns [expr {1e9 * [mean $durations]}]
    }
    return $result
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set table [pins::read_wrdata [file join $::env(SIGNOFF_DIR) pins.dat]]
    dict for {name value} [pins::figures $table] {
        puts [format "%s = %.6g" $name $value]
    }
}

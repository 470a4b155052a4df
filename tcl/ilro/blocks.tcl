package require Tcl 8.6
package provide ilro::blocks 1.0
package require ilro::measure

namespace eval ilro::blocks {
    namespace export deck_text figures require start_deck finish_deck model_parameters \
        lag_from_shifts start_lock_run finish_lock_runs
}

# decks of the benches, run again under a command bench

# Header and netlist go first, because ngspice keeps the first definition of a subcircuit, and
# parameters last, because the last .param wins.
proc ilro::blocks::deck_text {path header netlist root {parameters {}}} {
    if {![file exists $path]} {
        error "bench deck $path is missing"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set title [lindex $lines 0]
    if {[string trim $title] eq "" || [string match {[.*]*} [string trim $title]]} {
        error "bench deck $path has no title line"
    }
    set body {}
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\s*\.include\s+(\S+)} $line -> file] && [file pathtype $file] eq "relative"} {
            set line ".include [file join $root $file]"
        }
        if {[regexp -nocase {^\s*\.end\s*$} $line]} {
            continue
        }
        lappend body $line
    }
    set text [list $title ".include $header" ".include $netlist" {*}$body]
    dict for {name value} $parameters {
        lappend text ".param $name=$value"
    }
    lappend text .end
    return [join $text \n]\n
}

# an echo of a vector never set reads as a name, and is an error
proc ilro::blocks::figures {text} {
    set result [dict create]
    set number {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$}
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            continue
        }
        if {![regexp $number $value]} {
            error "figure $name is '$value', not a number"
        }
        dict set result $name [expr {double($value)}]
    }
    return $result
}

proc ilro::blocks::require {figures names what} {
    set missing {}
    foreach name $names {
        if {![dict exists $figures $name]} {
            lappend missing $name
        }
    }
    if {[llength $missing] > 0} {
        error "$what printed no [join $missing {, }]"
    }
    return [lmap name $names {dict get $figures $name}]
}

# in the background; the exit status lands in the file status
proc ilro::blocks::start_deck {directory name text} {
    set folder [file join $directory $name]
    file mkdir $folder
    set channel [open [file join $folder $name.sp] w]
    puts -nonewline $channel $text
    close $channel
    file delete [file join $folder status]
    exec sh -c {cd "$1" && ngspice -b "$2.sp" > run.log 2>&1; echo $? > status} sh $folder $name &
    return $folder
}

proc ilro::blocks::finish_deck {folder} {
    set status [file join $folder status]
    while {![file exists $status] || [file size $status] == 0} {
        after 1000
    }
    set channel [open $status r]
    set code [string trim [read $channel]]
    close $channel
    set channel [open [file join $folder run.log] r]
    set output [read $channel]
    close $channel
    if {$code ne "0"} {
        error "ngspice exited with $code in $folder"
    }
    foreach line [split $output \n] {
        if {[regexp {^\s*(Error|ERROR|Fatal|error:)|simulation\(s\) aborted|Timestep too small|Unable to open} $line]} {
            error "ngspice in $folder: $line"
        }
    }
    return $output
}

# block parameters of the model

# The capacitance on vc comes from vc's slopes in the whole loop, so it holds every load on vc.
proc ilro::blocks::model_parameters {directory header netlist root {harmonics {1 3 5}}} {
    set start [list apply {{directory header netlist root name deck parameters} {
        set text [ilro::blocks::deck_text [file join $root $deck] $header $netlist $root $parameters]
        return [ilro::blocks::start_deck $directory $name $text]
    }} $directory $header $netlist $root]
    set finish {apply {{folder} {ilro::blocks::figures [ilro::blocks::finish_deck $folder]}}}

    # pump, comparators and the whole loop side by side
    set pump_run [{*}$start cp bench/blocks/cp.sp {model_only 1}]
    set trip_run [{*}$start comp_trip bench/blocks/comp_trip.sp {model_only 1}]
    set loop_run [{*}$start loop_delay bench/blocks/loop_delay.sp {}]
    set lag_run [{*}$start comp_lag bench/blocks/comp_lag.sp {}]

    # charge pump over the swing
    set pump [{*}$finish $pump_run]
    set source [require $pump {source_lo_ua source_mid_ua source_hi_ua} "the cp bench"]
    set sink [require $pump {sink_lo_ua sink_mid_ua sink_hi_ua} "the cp bench"]
    set i_up [expr {1e-6 * ([tcl::mathop::+ {*}$source] / 3.0)}]
    set i_dn [expr {1e-6 * ([tcl::mathop::+ {*}$sink] / 3.0)}]

    # comparator trip points
    set trips [{*}$finish $trip_run]
    lassign [require $trips {vtrip_hi_v vtrip_lo_v} "the comp_trip bench"] v_th_h v_th_l

    # whole loop: delays, period and slopes of vc
    set loop [{*}$finish $loop_run]
    lassign [require $loop {loop_delay_hi_ns loop_delay_lo_ns period_ns slope_up_v_per_us slope_down_v_per_us} \
        "the loop_delay bench"] delay_hi delay_lo period slope_up slope_down
    foreach value [list $period $slope_up $slope_down] {
        if {$value <= 0} {
            error "the loop_delay bench gave a period or slope of $value"
        }
    }
    set c [expr {0.5 * ($i_up / (1e6 * $slope_up) + $i_dn / (1e6 * $slope_down))}]
    set f_free [expr {1e9 / $period}]

    # comparator input lags, and the rest of the loop delay as a fixed delay
    set lag [{*}$finish $lag_run]
    lassign [require $lag {shift_hi_0_ns shift_hi_2_ns shift_lo_0_ns shift_lo_2_ns} "the comp_lag bench"] \
        hi_0 hi_2 lo_0 lo_2
    set tau_c_h [expr {1e-9 * [lag_from_shifts 2.0 $hi_0 $hi_2]}]
    set tau_c_l [expr {1e-9 * [lag_from_shifts 2.0 $lo_0 $lo_2]}]
    set t_d_h [expr {1e-9 * $delay_hi - $tau_c_h}]
    set t_d_l [expr {1e-9 * $delay_lo - $tau_c_l}]
    if {$t_d_h < 0 || $t_d_l < 0} {
        error "a comparator's input lag exceeds the loop delay: fixed delays $t_d_h s and $t_d_l s"
    }

    set common [dict create i_up $i_up i_dn $i_dn v_th_h $v_th_h v_th_l $v_th_l c $c \
        t_d_h $t_d_h t_d_l $t_d_l tau_c_h $tau_c_h tau_c_l $tau_c_l i_unit 0.625e-6 shape 0]
    set result [dict create f_free $f_free]

    # transconductor at each harmonic's input frequency
    set runs {}
    foreach harmonic $harmonics {
        lappend runs [{*}$start inj_h$harmonic bench/blocks/inj.sp [dict create fref [expr {$harmonic * $f_free}] code 2 model_only 1]]
    }
    foreach harmonic $harmonics run $runs {
        lassign [require [{*}$finish $run] {charge_pct iavg_ua} "the inj bench"] charge iavg
        dict set result $harmonic [dict merge $common [dict create q_half [expr {$charge / 100.0}] i_err [expr {1e-6 * $iavg}]]]
    }
    return $result
}

# On a ramp a step t after the crossing moves the decision by 1 - exp(t/tau - 1) of its own.
proc ilro::blocks::lag_from_shifts {offset shift_0 shift_t} {
    if {$offset <= 0} {
        error "the offset of the second step must be positive, not $offset"
    }
    if {$shift_0 <= 0} {
        error "a step at the crossing moved the decision by $shift_0 ns, not forward"
    }
    set ratio [expr {double($shift_t) / $shift_0}]
    set share [expr {1.0 - exp(-1.0)}]
    if {$ratio <= 0.0} {
        error "a step $offset ns after the crossing moved the decision by $shift_t ns, so the lag is not measured"
    }
    if {$ratio >= 1.0} {
        error "a step $offset ns after the crossing moved the decision as much as one at it"
    }
    return [expr {$offset / (1.0 + log(1.0 - $ratio * $share))}]
}

# lock runs

proc ilro::blocks::start_lock_run {directory name header netlist root harmonic detune {cycles 72}} {
    set text [deck_text [file join $root bench/lock.sp] $header $netlist $root \
        [dict create harmonic $harmonic detune_pct [format %.6f $detune] cycles $cycles]]
    return [start_deck $directory $name $text]
}

# locked and free spread of each folder; a run that stopped decides nothing
proc ilro::blocks::finish_lock_runs {folders} {
    set results {}
    foreach folder $folders {
        finish_deck $folder
        set figures [ilro::measure::lock_run_figures $folder]
        lappend results [list [expr {[dict get $figures phase_error_pct] <= 5.0}] [dict get $figures free_spread_pct]]
    }
    return $results
}

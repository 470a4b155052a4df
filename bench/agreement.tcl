lappend auto_path [file join [pwd] tcl]
package require ilro::blocks
package require ilro::model

set directory $::env(SIGNOFF_DIR)
set header $::env(SIGNOFF_HEADER)
set netlist $::env(SIGNOFF_NETLIST)
set root [pwd]

# model's half-range at 3x on each side
set parameters [ilro::blocks::model_parameters $directory $header $netlist $root {3}]
set range [ilro::model::half_range [dict get $parameters 3] 3 2 $directory]
set model(high) [dict get $range high_pct]
set model(low) [dict get $range low_pct]
foreach side {high low} {
    if {$model($side) <= 0} {
        error "the model gives no lock range on the $side side at 3x"
    }
    set seen($side) {}
}
set sign(high) 1.0
set sign(low) -1.0
set runs_left 6

# lock runs, recorded in seen(side) as detuning, verdict and spread
proc run_batch {runs} {
    global directory header netlist root sign seen runs_left
    set folders {}
    foreach run $runs {
        lassign $run side detune
        set name [format "lock_%s_%.4f" $side $detune]
        lappend folders [ilro::blocks::start_lock_run $directory $name $header $netlist $root 3 [expr {$sign($side) * $detune}]]
    }
    incr runs_left -[llength $runs]
    foreach run $runs result [ilro::blocks::finish_lock_runs $folders] {
        lassign $run side detune
        lassign $result verdict spread
        lappend seen($side) [list $detune $verdict $spread]
        puts "run $side [format %.4f $detune] % [expr {$verdict ? {locked} : {unlocked}}], free spread [format %.3f $spread] %"
    }
}

# bracket [locked, unlocked) of a side, or an error where it is undecided
proc bracket {side} {
    global seen
    set locked {}
    set unlocked {}
    foreach entry $seen($side) {
        lassign $entry detune verdict
        if {$verdict} {
            lappend locked $detune
        } else {
            lappend unlocked $detune
        }
    }
    if {[llength $locked] == 0 || [llength $unlocked] == 0} {
        error "the $side side is undecided: locked at {$locked}, unlocked at {$unlocked}"
    }
    set d1 [tcl::mathfunc::max {*}$locked]
    set d2 [tcl::mathfunc::min {*}$unlocked]
    if {$d1 >= $d2} {
        error "the $side side locked at $d1% beyond an unlocked run at $d2%"
    }
    return [list $d1 $d2]
}

proc largest_spread {side} {
    global seen
    return [tcl::mathfunc::max {*}[lmap entry $seen($side) {lindex $entry 2}]]
}

# proven model error
# widen the bracket by the largest free spread, because each run's detuning is uncertain by it
proc proven_error {side} {
    global model
    lassign [bracket $side] d1 d2
    set spread [largest_spread $side]
    set low [expr {$d1 - $spread}]
    if {$low <= 0} {
        error "the $side side's free spread of $spread% exceeds its locked detuning of $d1%"
    }
    return [expr {100.0 * max($model($side) / $low - 1.0, 1.0 - $model($side) / ($d2 + $spread))}]
}

# both ends on both sides, hm/1.1 to lock and hm/0.9 not to
set runs {}
foreach side {high low} {
    lappend runs [list $side [expr {$model($side) / 1.1}]] [list $side [expr {$model($side) / 0.9}]]
}
run_batch $runs

# move a failed end out to hm/1.2 or hm/0.8
# stop on a side whose ends held, because halving cannot beat their 10%
set runs {}
foreach side {high low} {
    lassign [lindex $seen($side) 0] inner inner_locked
    lassign [lindex $seen($side) 1] outer outer_locked
    if {!$inner_locked} {
        lappend runs [list $side [expr {$model($side) / 1.2}]]
    } elseif {$outer_locked} {
        lappend runs [list $side [expr {$model($side) / 0.8}]]
    }
}
if {[llength $runs] > 0} {
    run_batch $runs
}

# with a run left, halve the bracket of a moved side whose proof is weakest
set worst_side {}
set worst_error 0.0
foreach side {high low} {
    if {[llength $seen($side)] > 2 && ![catch {proven_error $side} error] && $error > $worst_error} {
        set worst_side $side
        set worst_error $error
    }
}
if {$runs_left > 0 && $worst_side ne ""} {
    lassign [bracket $worst_side] d1 d2
    run_batch [list [list $worst_side [expr {0.5 * ($d1 + $d2)}]]]
}

# brackets and the error they prove
set worst 0.0
foreach side {high low} {
    lassign [bracket $side] d1 d2
    set error [proven_error $side]
    set spread [largest_spread $side]
    puts [format "model_%s_pct = %.6g" $side $model($side)]
    puts [format "bracket_%s_from_pct = %.6g" $side $d1]
    puts [format "bracket_%s_to_pct = %.6g" $side $d2]
    puts [format "free_spread_%s_pct = %.6g" $side $spread]
    puts [format "error_%s_pct = %.6g" $side $error]
    set worst [expr {max($worst, $error)}]
}
puts [format "error_pct = %.6g" $worst]

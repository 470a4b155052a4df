lappend auto_path [file join [pwd] tcl]
package require ilro::blocks
package require ilro::model

set directory $::env(SIGNOFF_DIR)
set header $::env(SIGNOFF_HEADER)
set netlist $::env(SIGNOFF_NETLIST)
set root [pwd]

# model's half-range at 3x on each side
set parameters [ilro::blocks::model_parameters $directory $header $netlist $root {3}]
set range [ilro::model::half_range [dict get $parameters 3] 3]
set model(high) [dict get $range high_pct]
set model(low) [dict get $range low_pct]
foreach side {high low} {
    if {$model($side) <= 0} {
        error "the model gives no lock range on the $side side at 3x"
    }
}
set sign(high) 1.0
set sign(low) -1.0

# Detuning in percent, positive on either side. The ends go at hm/1.1,
# which should lock, and hm/0.9, which should not; locked and unlocked are
# the largest detuning seen to lock and the smallest seen not to. Each run's
# detuning and verdict go into seen(side).
proc run_batch {runs} {
    global directory header netlist root sign seen
    set folders {}
    foreach run $runs {
        lassign $run side detune
        set name [format "lock_%s_%.4f" $side $detune]
        lappend folders [ilro::blocks::start_lock_run $directory $name $header $netlist $root 3 [expr {$sign($side) * $detune}]]
    }
    foreach run $runs verdict [ilro::blocks::finish_lock_runs $folders] {
        lassign $run side detune
        lappend seen($side) [list $detune $verdict]
        puts "run $side [format %.4f $detune] % [expr {$verdict ? {locked} : {unlocked}}]"
    }
}

# both ends on both sides
set runs {}
foreach side {high low} {
    lappend runs [list $side [expr {$model($side) / 1.1}]] [list $side [expr {$model($side) / 0.9}]]
}
run_batch $runs

# with the run left on each side, move a failed end out or halve the bracket
set runs {}
foreach side {high low} {
    lassign [lindex $seen($side) 0] inner inner_locked
    lassign [lindex $seen($side) 1] outer outer_locked
    if {!$inner_locked} {
        lappend runs [list $side [expr {$model($side) / 1.2}]]
    } elseif {$outer_locked} {
        lappend runs [list $side [expr {$model($side) / 0.8}]]
    } else {
        lappend runs [list $side [expr {0.5 * ($inner + $outer)}]]
    }
}
run_batch $runs

# bracket and the error it proves, relative to the transistors
set worst 0.0
foreach side {high low} {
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
    set error [expr {100.0 * max($model($side) / $d1 - 1.0, 1.0 - $model($side) / $d2)}]
    puts [format "model_%s_pct = %.6g" $side $model($side)]
    puts [format "bracket_%s_from_pct = %.6g" $side $d1]
    puts [format "bracket_%s_to_pct = %.6g" $side $d2]
    puts [format "error_%s_pct = %.6g" $side $error]
    set worst [expr {max($worst, $error)}]
}
puts [format "error_pct = %.6g" $worst]

package require Tcl 8.6
package require ilro::measure
package provide ilro::model 1.0

namespace eval ilro::model {
    namespace export free_times free_frequency phase_error half_range read_run
    variable sources [file normalize [file join [file dirname [info script]] .. .. model]]
    variable iverilog iverilog
    variable vvp vvp
    variable defines {}
    variable names {i_up i_dn v_th_h v_th_l c t_d_h t_d_l i_unit q_half i_err tau_c_h tau_c_l shape}
    variable defaults {tau_c_h 0.0 tau_c_l 0.0}
    variable en_time 10e-9
    variable lock_cycles 72
    variable images 0
}

# compile and run

proc ilro::model::checked {params} {
    variable names
    variable defaults
    set params [dict merge $defaults $params]
    foreach name $names {
        if {![dict exists $params $name]} {
            error "model parameter '$name' is missing"
        }
        if {![string is double -strict [dict get $params $name]]} {
            error "model parameter '$name' is not a number: '[dict get $params $name]'"
        }
    }
    foreach name [dict keys $params] {
        if {$name ni $names} {
            error "unknown model parameter '$name'"
        }
    }
    if {[dict get $params shape] ni {0 1}} {
        error "model parameter shape must be 0 (square) or 1 (sinusoid)"
    }
    foreach name {i_up i_dn c} {
        if {[dict get $params $name] <= 0} {
            error "model parameter '$name' must be positive"
        }
    }
    if {[dict get $params v_th_h] <= [dict get $params v_th_l]} {
        error "model thresholds must have v_th_h above v_th_l"
    }
    return [lmap name $names {dict get $params $name}]
}

proc ilro::model::run_folder {directory} {
    if {$directory eq ""} {
        error "the model needs its run's own folder, and none was given"
    }
    if {![file isdirectory $directory]} {
        error "model run folder $directory does not exist"
    }
    return $directory
}

# Every call compiles afresh, so that an edit of the model source is always seen. iverilog's
# scratch files go into the run folder too.
proc ilro::model::compile {params directory} {
    variable sources
    variable iverilog
    variable defines
    variable names
    variable images
    set values [checked $params]
    set directory [run_folder $directory]
    set image [file join $directory model_[incr images].vvp]
    file delete $image
    set command [list env TMPDIR=$directory $iverilog -g2012 -o $image]
    foreach define $defines {
        lappend command -D$define
    }
    foreach name $names value $values {
        lappend command -Pilro_model_run.$name=$value
    }
    lappend command [file join $sources ilro_model.sv] [file join $sources ilro_model_run.sv]
    if {[catch {exec {*}$command 2>@1} message]} {
        file delete $image
        error "iverilog failed on the model: $message"
    }
    if {![file exists $image]} {
        error "iverilog wrote no image for the model"
    }
    return $image
}

proc ilro::model::run {image directory f_in t_inj t_stop code} {
    variable vvp
    variable en_time
    set output [file join [run_folder $directory] [file rootname [file tail $image]].out]
    file delete $output
    set command [list $vvp -n $image +f_in=$f_in +t_en=$en_time +t_inj=$t_inj \
        +t_stop=$t_stop +code=$code +out=$output]
    if {[catch {exec {*}$command 2>@1} message]} {
        error "vvp failed on the model: $message"
    }
    if {[string trim $message] ne ""} {
        error "vvp printed more than the model's output: $message"
    }
    return [read_run $output]
}

# times and edge lists of a run
proc ilro::model::read_run {path} {
    if {![file exists $path]} {
        error "model output $path is missing"
    }
    set channel [open $path r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    set result [dict create ref_rise {} clk_rise {} clk_fall {}]
    set number {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$}
    set row 0
    foreach line $lines {
        incr row
        if {[dict exists $result end]} {
            error "model output $path, line $row: text after the end"
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2 || ![regexp $number [lindex $fields 1]]} {
            error "model output $path, line $row: cannot parse '$line'"
        }
        lassign $fields name value
        switch -- $name {
            ref_rise - clk_rise - clk_fall {
                dict lappend result $name [expr {double($value)}]
            }
            t_nat - en - inj - end {
                if {[dict exists $result $name]} {
                    error "model output $path, line $row: second '$name'"
                }
                dict set result $name [expr {double($value)}]
            }
            default {
                error "model output $path, line $row: unknown name '$name'"
            }
        }
    }
    foreach name {t_nat en inj end} {
        if {![dict exists $result $name]} {
            error "model output $path has no '$name' line: the run did not finish"
        }
    }
    return $result
}

# figures

proc ilro::model::free_times {params directory} {
    return [settled_times [compile $params $directory] $directory $params]
}

proc ilro::model::free_frequency {params directory} {
    return [expr {1.0 / [dict get [free_times $params $directory] period]}]
}

# last of twelve free cycles
proc ilro::model::settled_times {image directory params} {
    variable en_time
    set t_stop [expr {$en_time + 12.0 * [natural_period $params]}]
    set result [run $image $directory 0 $t_stop $t_stop 0]
    set rising [dict get $result clk_rise]
    set falling [dict get $result clk_fall]
    if {[llength $rising] < 6} {
        error "model clock stopped: [llength $rising] rising edges in 12 expected periods"
    }
    set period [ilro::measure::settled_period $rising 4]
    set start [lindex $rising end-1]
    set fall {}
    foreach time $falling {
        if {$time > $start} {
            set fall $time
            break
        }
    }
    if {$fall eq "" || $fall >= [lindex $rising end]} {
        error "model clock has no falling edge in its last cycle"
    }
    return [dict create period $period high [expr {$fall - $start}] \
        low [expr {[lindex $rising end] - $fall}] t_nat [dict get $result t_nat]]
}

# only sizes the runs
proc ilro::model::natural_period {params} {
    dict with params {
        set delta [expr {$v_th_h - $v_th_l}]
        return [expr {($c * $delta + $i_dn * $t_d_l) / $i_up + $t_d_h \
            + ($c * $delta + $i_up * $t_d_h) / $i_dn + $t_d_l}]
    }
}

# judged as on the lock bench
proc ilro::model::lock_run {image directory f_in harmonic code period} {
    variable en_time
    variable lock_cycles
    set t_inj [expr {$en_time + 10.0 * $period}]
    set output_period [expr {$harmonic / double($f_in)}]
    set t_stop [expr {$t_inj + $lock_cycles * $output_period + 20e-9}]
    set result [run $image $directory $f_in $t_inj $t_stop $code]
    set rising [dict get $result clk_rise]
    if {[catch {ilro::measure::check_running $rising $t_inj $t_stop $output_period $lock_cycles} after]} {
        # far above the free frequency a clk still running slower than ref/N is unlocked
        set free_cycles [expr {int(($t_stop - $t_inj) / $period)}]
        if {[catch {ilro::measure::check_running $rising $t_inj $t_stop $period $free_cycles}]} {
            error $after
        }
        if {[llength $rising] < 2 || ([lindex $rising end] - [lindex $rising end-1]) <= 1.001 * $output_period} {
            error $after
        }
        return [dict create slower 1]
    }
    set phases [ilro::measure::ref_phase $after [dict get $result ref_rise] $harmonic]
    return [dict create slower 0 phase_error_pct [ilro::measure::phase_error_pct $phases] phases $phases]
}

proc ilro::model::phase_error {params f_in harmonic code directory} {
    if {$f_in <= 0} {
        error "input frequency must be positive, not $f_in"
    }
    set image [compile $params $directory]
    set figures [lock_run $image $directory $f_in $harmonic $code [natural_period $params]]
    if {[dict get $figures slower]} {
        error "clk runs slower than ref/$harmonic and holds too few cycles for a phase error"
    }
    return [dict get $figures phase_error_pct]
}

# bisection each side, one image
proc ilro::model::half_range {params harmonic code directory {resolution 0.01}} {
    set image [compile $params $directory]
    set f_nat [expr {1.0 / [dict get [settled_times $image $directory $params] period]}]
    set centre [expr {$harmonic * $f_nat}]
    set period [expr {1.0 / $f_nat}]

    # first guess from alpha/N for a square, 2 alpha/(pi N) for a sinusoid
    set amplitude [expr {$code * [dict get $params i_unit]}]
    set alpha [expr {$amplitude / (0.5 * ([dict get $params i_up] + [dict get $params i_dn]))}]
    if {[dict get $params shape] == 0} {
        set alpha [expr {$alpha * [dict get $params q_half]}]
    } else {
        set alpha [expr {2.0 * $alpha / acos(-1)}]
    }
    set guess [expr {1.5 * 100.0 * $alpha / $harmonic + 10 * $resolution}]

    foreach side {-1 1} name {low_pct high_pct} {
        set locked 0.0
        set unlocked $guess
        set tries 0
        while {[locks $image $directory [expr {$centre * (1 + $side * $unlocked / 100.0)}] \
                $harmonic $code $period]} {
            set locked $unlocked
            set unlocked [expr {2.0 * $unlocked}]
            if {[incr tries] > 4 || $unlocked >= 100.0} {
                error "model still locks at $side x $locked% detuning: no edge of lock found"
            }
        }
        while {$unlocked - $locked > $resolution} {
            set middle [expr {0.5 * ($locked + $unlocked)}]
            if {[locks $image $directory [expr {$centre * (1 + $side * $middle / 100.0)}] \
                    $harmonic $code $period]} {
                set locked $middle
            } else {
                set unlocked $middle
            }
        }
        dict set result $name $locked
    }
    set half [expr {min([dict get $result low_pct], [dict get $result high_pct])}]
    dict set result half_pct $half
    dict set result half_hz [expr {$half / 100.0 * $centre}]
    return $result
}

proc ilro::model::locks {image directory f_in harmonic code period} {
    set figures [lock_run $image $directory $f_in $harmonic $code $period]
    if {[dict get $figures slower]} {
        return 0
    }
    return [expr {[dict get $figures phase_error_pct] <= 5.0}]
}

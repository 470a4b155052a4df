package require tcltest 2.5
package require ilro::model
namespace import -force tcltest::test

# run folder, removed at the end
close [file tempfile model_folder ilro_model_test]
file delete $model_folder
file mkdir $model_folder
set model_cases [file join [file dirname [file normalize [info script]]] cases]

# 10 uA pump, 1 pF, 0.6 V swing, square injection
set square {i_up 10e-6 i_dn 10e-6 v_th_h 1.2 v_th_l 0.6 c 1e-12 t_d_h 3e-9 t_d_l 5e-9
    i_unit 0.625e-6 q_half 1.0 i_err 0.0 shape 0}

proc with {params args} {
    foreach {name value} $args {
        dict set params $name $value
    }
    return $params
}

proc relative {value expected} {
    expr {abs($value - $expected) / abs($expected)}
}

# locked phase, fraction of a period
proc locked_phase {params f_in harmonic} {
    set directory $::model_folder
    set image [ilro::model::compile $params $directory]
    set period [ilro::model::natural_period $params]
    set phases [dict get [ilro::model::lock_run $image $directory $f_in $harmonic 2 $period] phases]
    set mean [ilro::measure::mean [lrange $phases end-9 end]]
    return [expr {$mean - floor($mean)}]
}

# distance on the unit circle
proc circular {a b} {
    set distance [expr {abs($a - $b) - floor(abs($a - $b))}]
    return [expr {min($distance, 1.0 - $distance)}]
}

# free-running

test model-free-period-1 {free period is 2 C dV/I + 2 (t_d_h + t_d_l) with equal currents} -body {
    set period [dict get [ilro::model::free_times $square $model_folder] period]
    set expected [expr {2 * 1e-12 * 0.6 / 10e-6 + 2 * (3e-9 + 5e-9)}]
    expr {[relative $period $expected] <= 0.001}
} -result 1

test model-free-up-1 {charge time follows i_up and discharge time i_dn, i_up larger} -body {
    set params [with $square i_up 20e-6 i_dn 10e-6]
    set times [ilro::model::free_times $params $model_folder]
    set high [expr {(1e-12 * 0.6 + 10e-6 * 5e-9) / 20e-6 + 3e-9}]
    set low [expr {(1e-12 * 0.6 + 20e-6 * 3e-9) / 10e-6 + 5e-9}]
    list [expr {[relative [dict get $times high] $high] <= 0.001}] \
        [expr {[relative [dict get $times low] $low] <= 0.001}]
} -result {1 1}

test model-free-down-1 {charge time follows i_up and discharge time i_dn, i_dn larger} -body {
    set params [with $square i_up 10e-6 i_dn 20e-6]
    set times [ilro::model::free_times $params $model_folder]
    set high [expr {(1e-12 * 0.6 + 20e-6 * 5e-9) / 10e-6 + 3e-9}]
    set low [expr {(1e-12 * 0.6 + 10e-6 * 3e-9) / 20e-6 + 5e-9}]
    list [expr {[relative [dict get $times high] $high] <= 0.001}] \
        [expr {[relative [dict get $times low] $low] <= 0.001}]
} -result {1 1}

test model-start-1 {first charge runs from vc = 0, so the first high time is long} -body {
    set directory $model_folder
    set image [ilro::model::compile $square $directory]
    set result [ilro::model::run $image $directory 0 1e-6 1e-6 0]
    set first_rise [lindex [dict get $result clk_rise] 0]
    set first_fall [lindex [dict get $result clk_fall] 0]
    list [expr {abs($first_rise - [dict get $result en]) < 1e-15}] \
        [expr {[relative [expr {$first_fall - $first_rise}] [expr {1e-12 * 1.2 / 10e-6 + 3e-9}]] <= 0.001}]
} -result {1 1}

# comparator input lag

test model-lag-1 {a comparator input lag tau_c adds tau_c at each threshold} -body {
    set params [with $square tau_c_h 2e-9 tau_c_l 2e-9]
    set period [dict get [ilro::model::free_times $params $model_folder] period]
    set expected [expr {2 * 1e-12 * 0.6 / 10e-6 + 2 * (3e-9 + 5e-9 + 2e-9 + 2e-9)}]
    expr {[relative $period $expected] <= 0.001}
} -result 1

test model-lag-2 {each comparator's lag adds to its own threshold, i_up larger} -body {
    set params [with $square i_up 20e-6 i_dn 10e-6 tau_c_h 4e-9 tau_c_l 1e-9]
    set times [ilro::model::free_times $params $model_folder]
    set high [expr {(1e-12 * 0.6 + 10e-6 * (5e-9 + 1e-9)) / 20e-6 + 3e-9 + 4e-9}]
    set low [expr {(1e-12 * 0.6 + 20e-6 * (3e-9 + 4e-9)) / 10e-6 + 5e-9 + 1e-9}]
    list [expr {[relative [dict get $times high] $high] <= 0.001}] \
        [expr {[relative [dict get $times low] $low] <= 0.001}]
} -result {1 1}

test model-lag-3 {the sinusoid takes no comparator lag} -body {
    ilro::model::free_times [with $square shape 1 tau_c_h 1e-9] $model_folder
} -returnCodes error -match glob -result {*}

# injection

test model-far-above-1 {far above the free frequency a running clk is not locked, not an error} -body {
    set directory $model_folder
    set image [ilro::model::compile $square $directory]
    set f_nat [ilro::model::free_frequency $square $directory]
    ilro::model::locks $image $directory [expr {1.3 * $f_nat}] 1 2 [expr {1.0 / $f_nat}]
} -result 0

test model-lock-cycles-1 {a lock run keeps the 72 output cycles after the code is switched on} -body {
    set image [ilro::model::compile $square $model_folder]
    set period [ilro::model::natural_period $square]
    set f_in [expr {3 * 1.01 / $period}]
    set phases [dict get [ilro::model::lock_run $image $model_folder $f_in 3 2 $period] phases]
    expr {[llength $phases] >= 70 && [llength $phases] <= 72}
} -result 1

test model-code-zero-1 {code 0 never locks at 1% detuning, 1x and 3x, either side} -body {
    set f_nat [ilro::model::free_frequency $square $model_folder]
    set errors {}
    foreach harmonic {1 3} {
        foreach detune {-1 1} {
            set f_in [expr {$harmonic * $f_nat * (1 + $detune / 100.0)}]
            lappend errors [ilro::model::phase_error $square $f_in $harmonic 0 $model_folder]
        }
    }
    expr {[tcl::mathfunc::min {*}$errors] > 5.0}
} -result 1

test model-code-two-1 {code 2 locks at 3x and 1% detuning} -body {
    set f_nat [ilro::model::free_frequency $square $model_folder]
    expr {[ilro::model::phase_error $square [expr {3 * $f_nat * 1.01}] 3 2 $model_folder] <= 5.0}
} -result 1

# a sign error or a swapped ref edge moves the locked phase by half a period
test model-sign-1 {locked phase at 0.8 alpha above and below the free frequency, 1x} -body {
    set f_nat [ilro::model::free_frequency $square $model_folder]
    set above [locked_phase $square [expr {$f_nat * 1.10}] 1]
    set below [locked_phase $square [expr {$f_nat * 0.90}] 1]
    list [expr {[circular $above 0.0] < 0.1}] [expr {[circular $below 0.5] < 0.1}]
} -result {1 1}

# 2% covers the bisection step and the edge blur of a 72-cycle run
test model-half-range-1 {square half-range at 1x is alpha/T_nat within 2%} -body {
    set f_nat [ilro::model::free_frequency $square $model_folder]
    set range [ilro::model::half_range $square 1 2 $model_folder]
    set expected [expr {0.125 * $f_nat}]
    list [expr {[relative [dict get $range half_hz] $expected] <= 0.02}] \
        [expr {[relative [dict get $range low_pct] 12.5] <= 0.02}] \
        [expr {[relative [dict get $range high_pct] 12.5] <= 0.02}]
} -result {1 1 1}

test model-half-range-2 {square half-range at 1x is alpha/T_nat within 2%, equal loop delays} -body {
    set params [with $square t_d_h 4e-9 t_d_l 4e-9]
    set f_nat [ilro::model::free_frequency $params $model_folder]
    set range [ilro::model::half_range $params 1 2 $model_folder]
    set expected [expr {0.125 * $f_nat}]
    list [expr {[relative [dict get $range half_hz] $expected] <= 0.02}] \
        [expr {[relative [dict get $range low_pct] 12.5] <= 0.02}] \
        [expr {[relative [dict get $range high_pct] 12.5] <= 0.02}]
} -result {1 1 1}

test model-q-half-1 {half the charge per half period halves the square half-range at 1x} -body {
    set full [dict get [ilro::model::half_range $square 1 2 $model_folder] half_hz]
    set half [dict get [ilro::model::half_range [with $square q_half 0.5] 1 2 $model_folder] half_hz]
    expr {[relative [expr {$half / $full}] 0.5] <= 0.02}
} -result 1

# numerical steps

# halved steps and tolerance, coarser time
test model-steps-1 {published case figures do not depend on the solver's steps} -body {
    set published {i_up 25e-6 i_dn 25e-6 v_th_h 2.75 v_th_l 0.65 c 1e-12 t_d_h 4.125e-9
        t_d_l 4.125e-9 i_unit 1.5e-6 q_half 1.0 i_err 0.0 shape 1}
    set worst 0.0
    set rows {}
    foreach defines {{} {ILRO_MODEL_STEPS=64 ILRO_MODEL_TOL=5e-16} {ILRO_MODEL_PRECISION=10fs}} {
        set ilro::model::defines $defines
        set f_nat [ilro::model::free_frequency $published $model_folder]
        lappend rows [list \
            [expr {100.0 * $f_nat * [ilro::model::natural_period $published]}] \
            [ilro::model::phase_error $published 16.2e6 3 2 $model_folder] \
            [ilro::model::phase_error $published 27e6 5 2 $model_folder] \
            [ilro::model::phase_error $published [expr {2 * $f_nat * 1.01}] 2 2 $model_folder] \
            [dict get [ilro::model::half_range $published 3 2 $model_folder] half_pct]]
    }
    set ilro::model::defines {}
    foreach row [lrange $rows 1 end] {
        foreach value $row reference [lindex $rows 0] {
            set worst [expr {max($worst, abs($value - $reference))}]
        }
    }
    expr {$worst <= 0.05}
} -cleanup {
    set ilro::model::defines {}
} -result 1

# run folder

test model-folder-1 {the model runs only in a folder that it is given} -body {
    ilro::model::free_frequency $square ""
} -returnCodes error -result {the model needs its run's own folder, and none was given}

test model-folder-2 {a run folder that does not exist is an error} -body {
    ilro::model::free_frequency $square [file join $model_folder no_such_folder]
} -returnCodes error -match glob -result {*does not exist}

test model-fresh-source-1 {an edit of the model source changes the period in the same run folder} -setup {
    set original $ilro::model::sources
    set copy [file join $model_folder edited_model]
    file mkdir $copy
    foreach name {ilro_model.sv ilro_model_run.sv} {
        file copy -force [file join $original $name] $copy
    }
    set ilro::model::sources $copy
} -body {
    set before [dict get [ilro::model::free_times $square $model_folder] period]

    # twice the loop delay at the upper threshold, 3 ns more hold and 3 ns more overshoot
    set path [file join $copy ilro_model.sv]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set edited [string map {{hold(t_d_h);} {hold(2.0 * t_d_h);}} $text]
    set channel [open $path w]
    puts -nonewline $channel $edited
    close $channel

    set after [dict get [ilro::model::free_times $square $model_folder] period]
    list [expr {$edited ne $text}] [expr {[relative [expr {$after - $before}] 6e-9] <= 0.01}]
} -cleanup {
    set ilro::model::sources $original
} -result {1 1}

# failures

test model-output-missing-1 {a missing model output is an error} -body {
    ilro::model::read_run [file join $model_cases no_such_file.out]
} -returnCodes error -match glob -result {*is missing*}

test model-output-garbled-1 {a garbled model output is an error} -body {
    ilro::model::read_run [file join $model_cases model_garbled.out]
} -returnCodes error -match glob -result {*cannot parse*}

test model-output-truncated-1 {a model output without its end line is an error} -body {
    ilro::model::read_run [file join $model_cases model_truncated.out]
} -returnCodes error -match glob -result {*did not finish*}

test model-tool-missing-1 {a missing simulator is an error, not a figure} -body {
    set ilro::model::iverilog iverilog-is-missing
    ilro::model::free_frequency $square $model_folder
} -cleanup {
    set ilro::model::iverilog iverilog
} -returnCodes error -match glob -result {iverilog failed*}

test model-params-1 {a missing model parameter is an error} -body {
    ilro::model::free_frequency [dict remove $square i_dn] $model_folder
} -returnCodes error -result {model parameter 'i_dn' is missing}

file delete -force $model_folder

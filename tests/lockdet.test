package require tcltest 2.5
package require ilro::logic
namespace import -force tcltest::test

# bench output

set passing "cases 2
note free-running period 132.000 ns
case locked_1x pass
case slip_1x_fast pass
failures 0"

set failing "cases 2
miss slip_1x_fast lock rose at cycle 313 on a slipping clk
case locked_1x pass
case slip_1x_fast fail
failures 1"

test lockdet-1.1 {a clean run gives no failures and every verdict} -body {
    set result [ilro::logic::parse_bench $passing]
    list [dict get $result failures] [dict get $result cases]
} -result {0 {locked_1x pass slip_1x_fast pass}}

test lockdet-1.2 {a miss is counted against its case} -body {
    set result [ilro::logic::parse_bench $failing]
    list [dict get $result failures] [dict get $result misses]
} -result {1 {{slip_1x_fast {lock rose at cycle 313 on a slipping clk}}}}

test lockdet-1.3 {empty output is an error} -body {
    ilro::logic::parse_bench "\n  \n"
} -returnCodes error -result {the bench printed nothing}

test lockdet-1.4 {a garbled line is an error} -body {
    ilro::logic::parse_bench [string map {"case locked_1x pass" "case locked_1x pas"} $passing]
} -returnCodes error -match glob -result {*not understood*}

test lockdet-1.5 {output cut short before the failures line is an error} -body {
    ilro::logic::parse_bench [join [lrange [split $passing \n] 0 end-1] \n]
} -returnCodes error -result {the bench output has no failures line}

test lockdet-1.6 {a missing case is an error} -body {
    ilro::logic::parse_bench [string map {"case slip_1x_fast pass\n" ""} $passing]
} -returnCodes error -result {the bench reported 1 cases of 2}

test lockdet-1.7 {a failure count that disagrees with the misses is an error} -body {
    ilro::logic::parse_bench [string map {"failures 1" "failures 0"} $failing]
} -returnCodes error -result {the bench counted 0 failures but listed 1}

test lockdet-1.8 {a failed case with no miss is an error} -body {
    ilro::logic::parse_bench [string map {"slip_1x_fast pass" "slip_1x_fast fail"} $passing]
} -returnCodes error -result {case slip_1x_fast failed with no miss listed}

test lockdet-1.9 {an equals sign in a note is an error} -body {
    ilro::logic::parse_bench [string map {"132.000 ns" "= 132.000 ns"} $passing]
} -returnCodes error -match glob -result {*holds '='*}

test lockdet-1.10 {a simulator message is not taken as output} -body {
    ilro::logic::parse_bench "$passing\nlockdet_tb.sv:12: \$finish called at 0 (1fs)"
} -returnCodes error -match glob -result {*follows the failures line*}

# reset test output

test lockdet-2.1 {counts of the reset test} -body {
    ilro::logic::parse_reset "sampled 35000\nunknown 3\n"
} -result {sampled 35000 unknown 3}

test lockdet-2.2 {empty output of the reset test is an error} -body {
    ilro::logic::parse_reset ""
} -returnCodes error -result {the reset test printed no sampled count}

test lockdet-2.3 {no samples is an error} -body {
    ilro::logic::parse_reset "sampled 0\nunknown 0"
} -returnCodes error -result {the reset test sampled nothing}

test lockdet-2.4 {a garbled reset line is an error} -body {
    ilro::logic::parse_reset "sampled 35000\nunknown x"
} -returnCodes error -match glob -result {*not understood*}

# listed misses

set two_misses "cases 2
miss edge_3x_outside_sine lock held through the slip at cycle 237
miss edge_3x_outside_sine only 1 slips in 6000 cycles, too few to show the rule
case locked_1x pass
case edge_3x_outside_sine fail
failures 2"

set slip_listed {edge_3x_outside_sine {lock held through the slip at cycle *} {one slip hidden}}

test lockdet-2.5 {a listed miss excuses only the text it names} -body {
    set sorted [ilro::logic::sort_misses [ilro::logic::parse_bench $two_misses] $slip_listed]
    list [dict get $sorted failures] [dict get $sorted listed] [dict get $sorted states]
} -result {{{edge_3x_outside_sine {only 1 slips in 6000 cycles, too few to show the rule}}} {{edge_3x_outside_sine {lock held through the slip at cycle 237}}} listed}

test lockdet-2.6 {a listed miss of a case that passed is marked passed} -body {
    set sorted [ilro::logic::sort_misses [ilro::logic::parse_bench $passing] {locked_1x {lock fell*} {reason}}]
    list [dict get $sorted failures] [dict get $sorted states]
} -result {{} passed}

test lockdet-2.7 {a listed miss whose text did not occur is marked absent} -body {
    set sorted [ilro::logic::sort_misses [ilro::logic::parse_bench $failing] {slip_1x_fast {lock fell*} {reason}}]
    list [llength [dict get $sorted failures]] [dict get $sorted states]
} -result {1 absent}

test lockdet-2.8 {two entries of one case are counted apart} -body {
    set sorted [ilro::logic::sort_misses [ilro::logic::parse_bench $two_misses] \
        [concat $slip_listed {edge_3x_outside_sine {only * slips*} {too few}}]]
    list [llength [dict get $sorted failures]] [dict get $sorted counts]
} -result {0 {1 1}}

test lockdet-2.9 {a listed miss that is not a case is an error} -body {
    ilro::logic::sort_misses [ilro::logic::parse_bench $passing] {no_case {*} {reason}}
} -returnCodes error -result {listed miss no_case is not a case of the bench}

test lockdet-2.10 {listed misses that are not triples are an error} -body {
    ilro::logic::sort_misses [ilro::logic::parse_bench $passing] {locked_1x {*}}
} -returnCodes error -match glob -result {*not triples*}

# simulation, in a folder of its own removed at the end

close [file tempfile scratch lockdet_test]
file delete $scratch
file mkdir $scratch
set project [file dirname [file dirname [file normalize [info script]]]]

proc write_source {name text} {
    set channel [open [file join $::scratch $name] w]
    puts -nonewline $channel $text
    close $channel
}

test lockdet-3.1 {a missing source is an error} -body {
    ilro::logic::simulate $scratch [file join $scratch run] missing {no_such_file.sv} top
} -returnCodes error -result {no_such_file.sv is missing}

test lockdet-3.2 {a source that does not compile is an error} -setup {
    write_source broken.sv "module broken (;\nendmodule\n"
} -body {
    ilro::logic::simulate $scratch [file join $scratch run] broken {broken.sv} broken
} -returnCodes error -match glob -result {iverilog failed on broken*}

test lockdet-3.3 {a simulation that prints nothing is an error} -setup {
    write_source quiet.sv "module quiet;\nendmodule\n"
} -body {
    ilro::logic::simulate $scratch [file join $scratch run] quiet {quiet.sv} quiet
} -returnCodes error -result {the quiet simulation printed nothing}

test lockdet-3.4 {a simulation that ends in an error is an error} -setup {
    write_source fatal.sv "module fatal;\ninitial \$fatal(1, \"stopped\");\nendmodule\n"
} -body {
    ilro::logic::simulate $scratch [file join $scratch run] fatal {fatal.sv} fatal
} -returnCodes error -match glob -result {vvp failed on fatal*}

test lockdet-3.5 {plusargs reach the simulation} -setup {
    write_source echo.sv "module echo;\nstring word;\ninitial begin\nif (\$value\$plusargs(\"word=%s\", word)) \$display(\"%s\", word);\nend\nendmodule\n"
} -body {
    ilro::logic::simulate $scratch [file join $scratch run] echo {echo.sv} echo {+word=heard}
} -result heard

# the +-1 allowance, offset sweeps on copies of the detector as built and exact-count

set sweeps {offset_sweep_1x offset_sweep_3x offset_sweep_5x}

proc sweep_verdicts {patch} {
    set copy [file join $::scratch [file rootname [file tail $patch]]]
    file delete -force $copy
    foreach source {rtl/ilro_lockdet.sv model/ilro_model.sv bench/lockdet/lockdet_tb.sv} {
        file mkdir [file join $copy [file dirname $source]]
        file copy [file join $::project $source] [file join $copy $source]
    }
    if {$patch ne ""} {
        exec patch -s -d $copy -p1 -i [file join $::project $patch]
    }
    set output [ilro::logic::simulate $copy [file join $copy run] lockdet \
        {rtl/ilro_lockdet.sv model/ilro_model.sv bench/lockdet/lockdet_tb.sv} lockdet_tb \
        [list +cases=[join $::sweeps ,]]]
    dict get [ilro::logic::parse_bench $output] cases
}

test lockdet-4.1 {the detector as built holds lock through every offset sweep} -body {
    sweep_verdicts ""
} -result {offset_sweep_1x pass offset_sweep_3x pass offset_sweep_5x pass}

test lockdet-4.2 {an exact-count detector fails every offset sweep} -body {
    sweep_verdicts tests/faults/lockdet_exact_count.patch
} -result {offset_sweep_1x fail offset_sweep_3x fail offset_sweep_5x fail}

file delete -force $scratch

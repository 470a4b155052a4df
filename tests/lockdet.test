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

# simulation

set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] lockdet_test_[pid]]
file mkdir $scratch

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

file delete -force $scratch

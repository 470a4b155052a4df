# slack and gray bus skew at each Liberty corner

set results $::env(RESULTS_DIR)

define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
    foreach library $::env([string toupper $corner]_LIB_FILES) {
        read_liberty -corner $corner $library
    }
}
read_db [file join $results 6_final.odb]
read_sdc $::env(SDC_FILE)
foreach corner $::env(CORNERS) {
    read_spef -corner $corner [file join $results 6_final.spef]
}
set_propagated_clock [all_clocks]

# an unconstrained corner reports infinite slack, which must not pass as met
foreach corner $::env(CORNERS) {
    foreach check {max min} {
        set slack [worst_slack -$check -corner $corner]
        if {![string is double -strict $slack] || abs($slack) > 1e6} {
            puts "corner_slack: no $check path at corner $corner ($slack)"
            exit 1
        }
        puts [format "corner_slack %s %s %.4f" $corner $check $slack]
    }
}

# the only timed paths between the clocks are the gray bus setup paths
set bus_pins [lsort [lmap pin [get_pins {gray_meta*/D}] {get_full_name $pin}]]
if {[llength $bus_pins] != 8} {
    puts "corner_slack: [llength $bus_pins] gray bus flops, not 8"
    exit 1
}
foreach {from to} {ref_clk clk clk ref_clk} {
    foreach check {max min} {
        set ends {}
        foreach path_end [find_timing_paths -from [get_clocks $from] -to [get_clocks $to] -path_delay $check \
                              -group_path_count 1000 -endpoint_path_count 1] {
            lappend ends [get_full_name [$path_end pin]]
        }
        set expected [expr {$from eq "ref_clk" && $check eq "max" ? $bus_pins : {}}]
        if {[lsort $ends] ne $expected} {
            puts "corner_slack: $check paths from $from to $to end at {$ends}, where only the gray bus setup paths may cross"
            exit 1
        }
    }
}

# a pin's arrival as {early late} for one clock edge, from report_arrival
proc arrival {corner pin clock} {
    sta::redirect_string_begin
    report_arrival -scene $corner -digits 4 $pin
    set text [sta::redirect_string_end]
    set times {}
    foreach line [split $text \n] {
        if {[regexp "^\\($clock \\^\\) r (\\S+):(\\S+) f (\\S+):(\\S+)$" [string trim $line] -> rise_early rise_late fall_early fall_late]} {
            foreach value [list $rise_early $rise_late $fall_early $fall_late] {
                if {$value ne "---" && ![string is double -strict $value]} {
                    puts "corner_slack: arrival at $pin reads '$line'"
                    exit 1
                }
            }
            set early [lsearch -all -inline -not -exact [list $rise_early $fall_early] ---]
            set late [lsearch -all -inline -not -exact [list $rise_late $fall_late] ---]
            if {[llength $early] > 0 && [llength $late] > 0} {
                set times [list [tcl::mathfunc::min {*}$early] [tcl::mathfunc::max {*}$late]]
            }
        }
    }
    if {$times eq {}} {
        puts "corner_slack: no $clock arrival at $pin at corner $corner"
        exit 1
    }
    return $times
}

# bus skew: each bit's arrival less its own flop's clock, early against late
foreach corner $::env(CORNERS) {
    set earliest {}
    set latest {}
    foreach pin $bus_pins {
        set clock_pin [string range $pin 0 end-1]CLK
        lassign [arrival $corner $pin ref_clk] data_early data_late
        lassign [arrival $corner $clock_pin clk] clock_early clock_late
        lappend earliest [expr {$data_early - $clock_late}]
        lappend latest [expr {$data_late - $clock_early}]
    }
    set skew [expr {[tcl::mathfunc::max {*}$latest] - [tcl::mathfunc::min {*}$earliest]}]
    puts [format "corner_slack %s gray_skew %.4f" $corner $skew]
}
exit 0

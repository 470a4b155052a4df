set root [file normalize [file join [file dirname [info script]] ..]]

if {[info exists ::env(SIGNOFF_DIR)]} {
    set run_dir $::env(SIGNOFF_DIR)
} elseif {$argc == 1} {
    set run_dir [lindex $argv 0]
} else {
    puts stderr "usage: tclsh bench/flow.tcl RUN_FOLDER (under signoff, SIGNOFF_DIR is the run folder)"
    exit 2
}
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "flow: $name is not set"
        exit 1
    }
}
set flow_home $::env(FLOW_HOME)
set run_dir [file normalize $run_dir]
set work [file join $run_dir orfs]
set config [file join $root flow config.mk]
set log [file join $run_dir flow.log]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc read_text {path} {
    if {![file exists $path]} {
        fail "$path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# the flow's make output goes to flow.log, because the bench's output is read for figures
proc run_logged {title command} {
    set channel [open $::log a]
    puts $channel "== $title"
    close $channel
    if {[catch {exec {*}$command >>& $::log} message]} {
        puts stderr [exec tail -n 30 $::log]
        fail "$title failed: see $::log"
    }
}

# a fresh work folder, so that no stale result of an earlier run is reused
file delete -force $work
file mkdir $run_dir
file delete $log
set start [clock seconds]

set make_args [list DESIGN_CONFIG=$config FLOW_HOME=$flow_home WORK_HOME=$work NUM_CORES=2]
run_logged "stock flow" [list make -C $flow_home {*}$make_args]

set results [file join $work results sky130hd ilro_lockdet base]
set logs [file join $work logs sky130hd ilro_lockdet base]
foreach name {6_final.odb 6_final.spef 6_final.gds} {
    if {![file exists [file join $results $name]]} {
        fail "[file join $results $name] is missing"
    }
}

# the derate must have reached the flow's own timing, not only this report
if {![regexp {set_timing_derate} [read_text [file join $results 6_final.sdc]]]} {
    fail "6_final.sdc has no set_timing_derate: the flow repaired without the derate"
}

# router violations, from the detailed route's metrics
set route_metrics [read_text [file join $logs 5_2_route.json]]
if {![regexp {"detailedroute__route__drc_errors":\s*(\d+)} $route_metrics -> route_violations]} {
    fail "5_2_route.json has no detailedroute__route__drc_errors"
}

# slack and gray bus skew at each corner on the final layout
set env(RESULTS_DIR) $results
set env(SDC_FILE) [file join $root flow constraint.sdc]
set env(CORNERS) {slow fast}
set library_dir [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
set env(SLOW_LIB_FILES) [file join $library_dir sky130_fd_sc_hd__ss_n40C_1v60.lib]
set env(FAST_LIB_FILES) [file join $library_dir sky130_fd_sc_hd__ff_n40C_1v95.lib]
set slack_log [file join $run_dir corner_slack.log]
if {[catch {exec openroad -no_init -threads 2 -exit [file join $root flow corner_slack.tcl] > $slack_log 2>@1}]} {
    puts stderr [exec tail -n 20 $slack_log]
    fail "corner slack script failed: see $slack_log"
}
set slacks [dict create]
foreach line [split [read_text $slack_log] \n] {
    if {[regexp {^corner_slack (\w+) (max|min|gray_skew) (\S+)$} $line -> corner check value]} {
        dict set slacks $corner $check $value
    }
}
foreach corner $env(CORNERS) {
    foreach check {max min gray_skew} {
        if {![dict exists $slacks $corner $check] || ![string is double -strict [dict get $slacks $corner $check]]} {
            fail "no $check figure for corner $corner in $slack_log"
        }
    }
}

set setup [tcl::mathfunc::min {*}[lmap corner $env(CORNERS) {dict get $slacks $corner max}]]
set hold [tcl::mathfunc::min {*}[lmap corner $env(CORNERS) {dict get $slacks $corner min}]]
set skew [tcl::mathfunc::max {*}[lmap corner $env(CORNERS) {dict get $slacks $corner gray_skew}]]

puts stderr [format "flow: %d s; slack setup/hold slow %s/%s, fast %s/%s ns; gray skew slow %s, fast %s ns" \
    [expr {[clock seconds] - $start}] \
    [dict get $slacks slow max] [dict get $slacks slow min] \
    [dict get $slacks fast max] [dict get $slacks fast min] \
    [dict get $slacks slow gray_skew] [dict get $slacks fast gray_skew]]
puts "route_violations = $route_violations"
puts [format "setup_slack_ns = %.4f" $setup]
puts [format "hold_slack_ns = %.4f" $hold]
puts [format "gray_skew_ns = %.4f" $skew]

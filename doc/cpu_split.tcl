set measured {}
if {[lindex $argv 0] eq "--total"} {
    set measured [lindex $argv 1]
    set argv [lrange $argv 2 end]
    if {![string is double -strict $measured] || $measured <= 0} {
        puts stderr "cpu_split: --total takes the measured CPU minutes, not '$measured'"
        exit 2
    }
}
if {[llength $argv] < 1} {
    puts stderr "usage: tclsh doc/cpu_split.tcl ?--total CPU_MINUTES? RUN_FOLDER ..."
    exit 2
}

# Wall time of each one-thread run stands in for its CPU time, an upper bound where runs
# share a core; with --total each bench's share of the summed wall time is scaled to the
# measured CPU time.

proc span {start_file end_file} {
    return [list [file mtime $start_file] [file mtime $end_file]]
}

# inner decks of a command bench: NAME.sp and its run.log in a folder of their own
proc inner_spans {folder} {
    set spans {}
    foreach log [glob -nocomplain -directory $folder -type f */run.log] {
        set deck [glob -nocomplain -directory [file dirname $log] -type f *.sp]
        if {[llength $deck] == 1} {
            lappend spans [span [lindex $deck 0] $log]
        }
    }
    return $spans
}

proc union_length {spans} {
    set total 0
    set reach -1
    foreach interval [lsort -integer -index 0 $spans] {
        lassign $interval start stop
        if {$start > $reach} {
            incr total [expr {$stop - $start}]
            set reach $stop
        } elseif {$stop > $reach} {
            incr total [expr {$stop - $reach}]
            set reach $stop
        }
    }
    return $total
}

proc seconds_of {spans} {
    set total 0
    foreach interval $spans {
        incr total [expr {[lindex $interval 1] - [lindex $interval 0]}]
    }
    return $total
}

# seconds by bench of one sign-off run folder, faults under their own names
proc split_run {folder prefix} {
    global seconds
    foreach command [glob -nocomplain -directory $folder -type f spec/*/*/*.log.cmd] {
        set log [string range $command 0 end-4]
        if {![file exists $log]} {
            puts stderr "cpu_split: $log is missing"
            exit 1
        }
        set bench $prefix[lindex [file split $command] end-2]
        set point [file dirname $command]
        set own [expr {[file mtime $log] - [file mtime $command]}]
        if {[file tail $command] eq "command.log.cmd"} {
            set inner [inner_spans $point]
            set own [expr {[seconds_of $inner] + max(0, $own - [union_length $inner])}]
        }
        dict incr seconds $bench $own
    }
    foreach fault [glob -nocomplain -directory $folder -type d faults/*/run] {
        split_run $fault "fault [lindex [file split $fault] end-1]: "
    }
}

set seconds [dict create]
foreach folder $argv {
    if {![file isdirectory [file join $folder spec]]} {
        puts stderr "cpu_split: $folder holds no spec folder"
        exit 1
    }
    split_run $folder ""
}
set total 0
dict for {bench value} $seconds {
    incr total $value
}
if {$total == 0} {
    puts stderr "cpu_split: no timed run under $argv"
    exit 1
}
set scale [expr {$measured eq "" ? 1.0 : 60.0 * $measured / $total}]
puts [format "%-45s %12s %16s" bench "wall sum" [expr {$measured eq "" ? "" : "scaled to total"}]]
foreach bench [lsort [dict keys $seconds]] {
    set value [dict get $seconds $bench]
    puts [format "%-45s %8.1f min %12s" $bench [expr {$value / 60.0}] \
        [expr {$measured eq "" ? "" : [format "%.1f min" [expr {$scale * $value / 60.0}]]}]]
}
puts [format "%-45s %8.1f min %12s" "all simulations" [expr {$total / 60.0}] \
    [expr {$measured eq "" ? "" : [format "%.1f min" $measured]}]]

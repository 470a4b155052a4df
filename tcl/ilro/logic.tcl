package require Tcl 8.6
package provide ilro::logic 1.0

namespace eval ilro::logic {
    namespace export run_directory simulate parse_bench parse_reset sort_misses
}

# Icarus

proc ilro::logic::run_directory {arguments script} {
    if {[llength $arguments] == 1} {
        return [lindex $arguments 0]
    }
    if {[info exists ::env(SIGNOFF_DIR)]} {
        return $::env(SIGNOFF_DIR)
    }
    puts stderr "usage: tclsh $script DIRECTORY (or SIGNOFF_DIR set)"
    exit 2
}

# sources relative to root, plusargs to vvp
proc ilro::logic::simulate {root directory name sources top {plusargs {}}} {
    set paths {}
    foreach source $sources {
        set path [file join $root $source]
        if {![file exists $path]} {
            error "$source is missing"
        }
        lappend paths $path
    }
    file mkdir $directory
    set program [file join $directory $name.vvp]
    file delete $program

    if {[catch {exec iverilog -g2012 -o $program -s $top {*}$paths 2>@1} message]} {
        error "iverilog failed on $name: $message"
    }
    if {$message ne ""} {
        puts stderr $message
    }
    if {[catch {exec vvp -n $program {*}$plusargs 2>@1} output]} {
        error "vvp failed on $name: $output"
    }
    if {[string trim $output] eq ""} {
        error "the $name simulation printed nothing"
    }
    return $output
}

# bench output

# cases first, then notes, misses and verdicts, failures last
proc ilro::logic::parse_bench {text} {
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line ne ""} {
            lappend lines $line
        }
    }
    if {[llength $lines] == 0} {
        error "the bench printed nothing"
    }
    set planned -1
    set failures -1
    set cases {}
    set misses {}
    set notes {}
    set number 0
    foreach line $lines {
        incr number
        # a line with an equals sign would be read as a figure
        if {[string first = $line] >= 0} {
            error "line $number of the bench output holds '=': $line"
        }
        if {$failures >= 0} {
            error "line $number follows the failures line: $line"
        }
        if {$number == 1} {
            if {![regexp {^cases (\d+)$} $line -> planned]} {
                error "the bench output does not begin with the number of cases: $line"
            }
            continue
        }
        if {[regexp {^note \S} $line]} {
            lappend notes [string range $line 5 end]
        } elseif {[regexp {^miss (\S+) (\S.*)$} $line -> name what]} {
            lappend misses [list $name $what]
        } elseif {[regexp {^case (\S+) (pass|fail)$} $line -> name verdict]} {
            if {[dict exists $cases $name]} {
                error "case $name is reported twice"
            }
            dict set cases $name $verdict
        } elseif {[regexp {^failures (\d+)$} $line -> failures]} {
        } else {
            error "line $number of the bench output is not understood: $line"
        }
    }
    if {$failures < 0} {
        error "the bench output has no failures line"
    }
    if {[dict size $cases] != $planned} {
        error "the bench reported [dict size $cases] cases of $planned"
    }
    if {[llength $misses] != $failures} {
        error "the bench counted $failures failures but listed [llength $misses]"
    }
    set missed {}
    foreach entry $misses {
        set name [lindex $entry 0]
        if {![dict exists $cases $name] || [dict get $cases $name] ne "fail"} {
            error "a miss names case $name, which has no fail verdict"
        }
        dict set missed $name 1
    }
    dict for {name verdict} $cases {
        if {$verdict eq "fail" && ![dict exists $missed $name]} {
            error "case $name failed with no miss listed"
        }
    }
    return [dict create failures $failures cases $cases misses $misses notes $notes]
}

# listed misses: case, a glob of the miss text it excuses, reason
proc ilro::logic::sort_misses {result listed} {
    if {[llength $listed] % 3 != 0} {
        error "the listed misses are not triples of case, text and reason"
    }
    set cases [dict get $result cases]
    set entries {}
    foreach {name pattern reason} $listed {
        if {![dict exists $cases $name]} {
            error "listed miss $name is not a case of the bench"
        }
        lappend entries [list $name $pattern]
    }

    # each miss goes to the first entry of its case whose text matches
    set failures {}
    set excused {}
    set counts [lrepeat [llength $entries] 0]
    foreach miss [dict get $result misses] {
        lassign $miss name text
        set found -1
        set index 0
        foreach entry $entries {
            lassign $entry listed_name pattern
            if {$listed_name eq $name && [string match $pattern $text]} {
                set found $index
                break
            }
            incr index
        }
        if {$found < 0} {
            lappend failures $miss
        } else {
            lappend excused $miss
            lset counts $found [expr {[lindex $counts $found] + 1}]
        }
    }

    set states {}
    foreach entry $entries count $counts {
        if {[dict get $cases [lindex $entry 0]] eq "pass"} {
            lappend states passed
        } elseif {$count == 0} {
            lappend states absent
        } else {
            lappend states listed
        }
    }
    return [dict create failures $failures listed $excused counts $counts states $states]
}

proc ilro::logic::parse_reset {text} {
    set result {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {![regexp {^(sampled|unknown) (\d+)$} $line -> name value]} {
            error "the reset test printed a line that is not understood: $line"
        }
        if {[dict exists $result $name]} {
            error "the reset test printed $name twice"
        }
        dict set result $name $value
    }
    foreach name {sampled unknown} {
        if {![dict exists $result $name]} {
            error "the reset test printed no $name count"
        }
    }
    if {[dict get $result sampled] == 0} {
        error "the reset test sampled nothing"
    }
    return $result
}

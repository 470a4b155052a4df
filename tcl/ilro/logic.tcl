package require Tcl 8.6
package provide ilro::logic 1.0

namespace eval ilro::logic {
    namespace export run_directory simulate parse_bench parse_reset
}

# Icarus

# The run folder of a bench script: its one argument, else signoff's
# SIGNOFF_DIR. Without either the script prints its usage and exits with 2.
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

# Compiles the sources (relative to root) with top as the root module in
# directory and runs the result there. Returns what the simulation printed.
proc ilro::logic::simulate {root directory name sources top} {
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
    if {[catch {exec vvp -n $program 2>@1} output]} {
        error "vvp failed on $name: $output"
    }
    if {[string trim $output] eq ""} {
        error "the $name simulation printed nothing"
    }
    return $output
}

# bench output

# Reads the lines of the detector's bench: "cases N" first, then "note TEXT",
# "miss CASE TEXT" and "case NAME pass|fail" lines, and "failures N" last.
# Every miss is one failure and belongs to a case that failed. Returns a dict
# with failures, cases (name and verdict, in order), misses and notes.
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

# Reads the reset test's "sampled N" and "unknown N" lines, nothing else.
# Returns a dict with sampled and unknown.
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

if {[llength $argv] != 4} {
    puts stderr "usage: tclsh doc/characterize.tcl PINS_RUN SUPPLY_RUN TEMPERATURE_RUN IREF_RUN"
    exit 2
}
lassign $argv pins_run supply_run temperature_run iref_run

set corners {tt_027C_1v80 ss_n40C_1v62 ff_105C_1v98}
set drawn {ilro_cp ilro_cap ilro_comp}
set pin_figures {
    cin_ref_ff cin_en_ff cin_inj0_ff cin_inj1_ff cin_inj2_ff
    vt_ref_v vt_en_v vt_inj0_v vt_inj1_v vt_inj2_v
    inj0_vih_current_pct inj1_vih_current_pct inj2_vih_current_pct
    clk_en_low_max_mv en_first_edge_ns
    en_period1_ns en_period2_ns en_period3_ns en_period4_ns en_period5_ns
    clk_rise_ns clk_fall_ns
}
set freerun_figures {freq_mhz duty_pct idd_ua start_ns}

# logic levels as fractions of vdd
set vil 0.3
set vih 0.7

proc read_text {path} {
    if {![file isfile $path]} {
        error "$path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# every line 'name = number', each expected name once and no other line
proc run_figures {folder names} {
    set path [file join $folder post.log]
    set figures [dict create]
    foreach line [split [string trim [read_text $path]] \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value] || ![string is double -strict $value]} {
            error "$path: unreadable line '$line'"
        }
        if {[dict exists $figures $name]} {
            error "$path: $name twice"
        }
        dict set figures $name $value
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "$path: no figure $name"
        }
    }
    if {[dict size $figures] != [llength $names]} {
        error "$path: [dict size $figures] figures, [llength $names] expected"
    }
    return $figures
}

# the drawn cells must have been simulated as extracted
proc check_netlist {folder} {
    set text [read_text [file join $folder cells.spice]]
    foreach cell $::drawn {
        if {[string first "* $cell, extracted by Magic" $text] < 0} {
            error "[file join $folder cells.spice]: $cell is not the extracted layout"
        }
    }
}

# the supply, temperature and parameters that signoff put in the run's header
proc run_settings {folder} {
    set settings [dict create]
    foreach line [split [read_text [file join $folder run.sp]] \n] {
        if {[string match ".include cells.spice" $line]} {
            break
        }
        if {[regexp {^\.temp (\S+)$} $line -> value]} {
            dict set settings temp $value
        } elseif {[regexp {^\.param (\w+)=(\S+)$} $line -> name value]} {
            dict set settings $name $value
        }
    }
    return $settings
}

proc run_folder {run bench point} {
    set folder [file join $run spec $bench $point]
    if {![file isdirectory $folder]} {
        error "$folder is missing"
    }
    return $folder
}

# least-squares slope of y against x
proc slope {xs ys} {
    set count [llength $xs]
    set mean_x [expr {[tcl::mathop::+ {*}$xs] / double($count)}]
    set mean_y [expr {[tcl::mathop::+ {*}$ys] / double($count)}]
    set product 0.0
    set square 0.0
    foreach x $xs y $ys {
        set product [expr {$product + ($x - $mean_x) * ($y - $mean_y)}]
        set square [expr {$square + ($x - $mean_x)**2}]
    }
    return [expr {$product / $square}]
}

# frequency at each point of a sweep of one setting, with the others at nominal
proc sweep {run setting points nominal} {
    set folders [glob -nocomplain -type d [file join $run spec freerun *]]
    if {[llength $folders] != [llength $points]} {
        error "$run holds [llength $folders] freerun runs, [llength $points] expected"
    }
    set frequencies [dict create]
    foreach folder $folders {
        check_netlist $folder
        set settings [run_settings $folder]
        foreach {name value} [list vdd 1.8 temp 27 iref_ua 10] {
            if {$name ne $setting && [dict exists $settings $name] && [dict get $settings $name] != $value} {
                error "$folder: $name is [dict get $settings $name], not $value"
            }
        }
        if {![dict exists $settings $setting]} {
            error "$folder: no $setting in the run's header"
        }
        set figures [run_figures $folder $::freerun_figures]
        dict set frequencies [expr {double([dict get $settings $setting])}] [dict get $figures freq_mhz]
    }
    set xs {}
    set ys {}
    foreach point $points {
        if {![dict exists $frequencies [expr {double($point)}]]} {
            error "$run: no run at $setting = $point"
        }
        lappend xs $point
        lappend ys [dict get $frequencies [expr {double($point)}]]
    }
    set centre [dict get $frequencies [expr {double($nominal)}]]
    return [list $ys [expr {[slope $xs $ys] / $centre}] $centre]
}

# reStructuredText simple table
proc table {header rows} {
    set widths {}
    foreach cell $header {
        lappend widths [string length $cell]
    }
    foreach row $rows {
        set index 0
        foreach cell $row {
            lset widths $index [expr {max([lindex $widths $index], [string length $cell])}]
            incr index
        }
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    set lines [list $rule]
    foreach row [concat [list $header] [list {}] $rows] {
        if {$row eq {}} {
            lappend lines $rule
            continue
        }
        lappend lines [string trimright [join [lmap cell $row width $widths {format "%-*s" $width $cell}] "  "]]
    }
    lappend lines $rule
    return [join $lines \n]
}

# pins at the three corners
foreach corner $corners {
    set folder [run_folder $pins_run pins $corner]
    check_netlist $folder
    set pins($corner) [run_figures $folder $pin_figures]
    set supply($corner) [dict get [run_settings $folder] vdd]
}

proc row {label unit name format} {
    set row [list $label $unit]
    foreach corner $::corners {
        lappend row [format $format [dict get $::pins($corner) $name]]
    }
    return $row
}

set rows {}
foreach pin {ref en inj0 inj1 inj2} {
    lappend rows [row "Input capacitance, $pin" fF cin_${pin}_ff %.2f]
}
foreach pin {ref en inj0 inj1 inj2} {
    lappend rows [row "Switching threshold, $pin" V vt_${pin}_v %.3f]
}
set row [list "Injection current with inj at 0.7 vdd, least of the three pins" "% of that at vdd"]
foreach corner $corners {
    set least [tcl::mathfunc::min {*}[lmap pin {inj0 inj1 inj2} {dict get $pins($corner) ${pin}_vih_current_pct}]]
    lappend row [format %.1f $least]
}
lappend rows $row
lappend rows [row "clk rise time, 10% to 90%" ns clk_rise_ns %.3f]
lappend rows [row "clk fall time, 90% to 10%" ns clk_fall_ns %.3f]
lappend rows [row "clk while en is low, highest" mV clk_en_low_max_mv %.3f]
lappend rows [row "First clk rise after en rises" ns en_first_edge_ns %.1f]
set row [list "Periods after the first clk rise" ns]
foreach corner $corners {
    lappend row [join [lmap index {1 2 3 4 5} {format %.1f [dict get $pins($corner) en_period${index}_ns]}] ", "]
}
lappend rows $row
set pin_table [table [concat {Figure Unit} $corners] $rows]

# logic levels with their margin to the thresholds
set rows {}
foreach pin {ref en inj0 inj1 inj2} {
    set levels {}
    set margin {}
    foreach corner $corners {
        set level [dict get $pins($corner) vt_${pin}_v]
        set vdd $supply($corner)
        lappend levels $level
        lappend margin [expr {min($level - $vil * $vdd, $vih * $vdd - $level)}]
    }
    set margin [tcl::mathfunc::min {*}$margin]
    if {$margin <= 0.0} {
        error "$pin: a threshold lies outside $vil vdd to $vih vdd"
    }
    lappend rows [list $pin [format "%.3f to %.3f" [tcl::mathfunc::min {*}$levels] [tcl::mathfunc::max {*}$levels]] \
        "$vil vdd" "$vih vdd" [format %.0f [expr {1e3 * $margin}]]]
}
set level_table [table {Pin "Threshold (V)" "VIL, at most" "VIH, at least" "Margin (mV)"} $rows]

# frequency sensitivities at the typical corner
set rows {}
foreach {label run setting points nominal unit scale} {
    Supply supply_run vdd {1.62 1.8 1.98} 1.8 %/V 100.0
    Temperature temperature_run temp {-40 27 105} 27 ppm/C 1e6
    iref iref_run iref_ua {9 10 11} 10 "% per % of iref" 1.0
} {
    lassign [sweep [set $run] $setting $points $nominal] frequencies relative
    if {$setting eq "iref_ua"} {
        set relative [expr {$relative * $nominal}]
    }
    lappend rows [list $label [join $points ", "] [join [lmap f $frequencies {format %.3f $f}] ", "] \
        [format "%.3g %s" [expr {$scale * $relative}] $unit]]
}
set sensitivity_table [table {Quantity "Points" "Frequency (MHz)" "Least-squares slope"} $rows]

puts ".. generated by doc/characterize.tcl from [join $argv {, }]"
puts ""
puts $pin_table
puts ""
puts $level_table
puts ""
puts $sensitivity_table

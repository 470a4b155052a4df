set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require json
package require csv
package require ilro::blocks

if {[llength $argv] != 1 || [lindex $argv 0] ni {write check}} {
    puts stderr "usage: tclsh doc/results.tcl write|check"
    exit 2
}
set mode [lindex $argv 0]
set runs [file join $root build signoff]
set generator doc/results.tcl

proc fail {message} {
    puts stderr "results: $message"
    exit 1
}

proc read_file {path} {
    if {![file exists $path]} {
        fail "$path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# three significant figures, without an exponent where one is not needed
proc sig3 {value} {
    if {$value == 0} {
        return 0
    }
    set size [expr {abs($value)}]
    if {$value == round($value) && $size < 1e5} {
        return [format %.0f $value]
    }
    if {$size < 1e-3 || $size >= 1e5} {
        return [format %.2e $value]
    }
    set decimals [expr {2 - int(floor(log10($size)))}]
    if {$decimals <= 0} {
        set step [expr {10.0 ** (-$decimals)}]
        return [format %.0f [expr {round($value / $step) * $step}]]
    }
    set text [format %.${decimals}f $value]
    if {abs([scan $text %f]) >= 10.0 ** (3 - $decimals)} {
        set text [format %.[expr {$decimals - 1}]f $value]
    }
    return $text
}

# rows of a configuration

# name, about, unit and stretch of every [[spec]] in the files, in order
proc spec_rows {paths} {
    set rows {}
    foreach path $paths {
        set current {}
        foreach line [split [read_file $path] \n] {
            if {[regexp {^\s*\[\[(\w+)\]\]} $line -> table]} {
                if {[dict exists $current name]} {
                    lappend rows $current
                }
                set current [expr {$table eq "spec" ? [dict create about "" unit "" stretch 0] : {}}]
                continue
            }
            if {[regexp {^\s*\[} $line]} {
                if {[dict exists $current name]} {
                    lappend rows $current
                }
                set current {}
                continue
            }
            if {$current eq ""} {
                continue
            }
            if {[regexp {^\s*(name|about|unit|figure|statistic|cell)\s*=\s*"([^"]*)"} $line -> key value]} {
                dict set current $key $value
            } elseif {[regexp {^\s*stretch\s*=\s*true} $line]} {
                dict set current stretch 1
            }
        }
        if {[dict exists $current name]} {
            lappend rows $current
        }
    }
    return $rows
}

# report.json, the values by row and each run's extracted cells
proc load_run {name config_paths} {
    global runs
    set folder [file join $runs $name]
    set report [json::json2dict [read_file [file join $folder report.json]]]
    if {![dict exists $report checks spec items]} {
        fail "$folder/report.json has no spec check"
    }
    set items [dict create]
    foreach item [dict get $report checks spec items] {
        dict set items [dict get $item name] $item
    }
    set values [dict create]
    set lines [split [string trim [read_file [file join $folder spec values.csv]]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        fail "$folder/spec/values.csv does not begin with its header"
    }
    foreach line [lrange $lines 1 end] {
        set fields [csv::split $line]
        if {[llength $fields] != 5 || ![string is double -strict [lindex $fields 2]]} {
            fail "$folder/spec/values.csv: cannot read '$line'"
        }
        dict lappend values [lindex $fields 0] [list [lindex $fields 1] [lindex $fields 2]]
    }
    return [dict create name $name folder $folder report $report items $items values $values \
        rows [spec_rows $config_paths]]
}

# a run of signoff/ilro.toml that simulated the drawn cells as schematics is no result of the
# drawn core
proc check_extracted {run cells} {
    set found {}
    foreach bench {lock freerun jitter lock_detect model agreement} {
        lappend found {*}[glob -nocomplain [file join [dict get $run folder] spec $bench * cells.spice]]
    }
    if {[llength $found] == 0} {
        fail "no cells.spice under [dict get $run folder]/spec"
    }
    foreach path $found {
        set text [read_file $path]
        foreach cell $cells {
            if {![string match "*\n* $cell, extracted by Magic*" "\n$text"]} {
                fail "$path does not hold $cell as extracted"
            }
        }
    }
}

proc source_of {figure} {
    switch -- [lindex [split $figure .] 0] {
        lock - freerun - jitter { return "transistors, drawn core extracted" }
        lock_detect { return "transistors and RTL, d_cosim" }
        model { return "model on the corner's block figures" }
        agreement { return "model against transistors" }
        published { return "model, published case" }
        lockdet { return "Icarus, RTL around the model" }
        lockdet_reset { return "Icarus, RTL" }
        flow { return "stock OpenROAD flow" }
        default { return "drawn cell, extracted" }
    }
}

proc limit_of {item} {
    if {![regexp {\(((?:at least|at most)[^)]*)\)} [dict get $item text] -> limit]} {
        fail "no limit in '[dict get $item text]'"
    }
    return $limit
}

proc corner_of {where} {
    set corner [lindex [split $where " ,"] 0]
    set short [lindex [split $corner _] 0]
    return [string trim "$short[string range $where [string length $corner] end]"]
}

# a stretch row is reported among the notes, as "stretch row NAME, STATE: TEXT"
proc stretch_item {run name} {
    set notes [expr {[dict exists $run report checks spec notes] ? [dict get $run report checks spec notes] : {}}]
    foreach note $notes {
        if {[regexp "^stretch row $name, (\[^:\]+): (.*)\$" $note -> state text]} {
            set status [expr {[string match "met*" $state] ? "pass" : "missed"}]
            return [dict create name $name status $status text $text]
        }
    }
    fail "row $name has no item or stretch note in [dict get $run folder]/report.json"
}

# judged figure, its place, and the range over runs, of one row
proc row_result {run row} {
    set name [dict get $row name]
    set items [dict get $run items]
    if {[dict exists $items $name]} {
        set item [dict get $items $name]
    } else {
        set item [stretch_item $run $name]
    }
    set figures [dict get $run report figures]
    if {![dict exists $figures spec.$name]} {
        fail "row $name has no figure in [dict get $run folder]/report.json"
    }
    if {![dict exists [dict get $run values] $name]} {
        fail "row $name has no values in [dict get $run folder]/spec/values.csv"
    }
    set values [dict get $run values $name]
    set numbers [lmap entry $values {lindex $entry 1}]
    set where ""
    regexp {\) at ([^;]*)} [dict get $item text] -> where
    set typical {}
    foreach entry $values {
        set place [lindex $entry 0]
        if {[lindex [split $place " ,"] 0] eq "tt_027C_1v80" && ![string match "*sample*" $place]} {
            lappend typical [lindex $entry 1]
        }
    }
    return [dict create name $name status [dict get $item status] limit [limit_of $item] \
        value [dict get $figures spec.$name] where [corner_of [string trim $where]] \
        least [tcl::mathfunc::min {*}$numbers] greatest [tcl::mathfunc::max {*}$numbers] \
        count [llength $numbers] typical $typical statistic [dict exists $row statistic]]
}

proc status_word {result row} {
    set word [dict get $result status]
    if {[dict get $row stretch]} {
        append word " (stretch, gates nothing)"
    }
    return $word
}

proc with_unit {value unit} {
    return [string trim "[sig3 $value] $unit"]
}

# tables

proc range_text {result row unit} {
    set samples ""
    regexp {of (\d+) samples} [dict get $result where] -> samples
    if {[dict get $result statistic]} {
        if {[dict get $row statistic] eq "3sigma"} {
            return "mean - 3 sigma to mean + 3 sigma: [sig3 [dict get $result least]] to [with_unit [dict get $result greatest] $unit], $samples samples"
        }
        return "$samples samples"
    }
    set count [dict get $result count]
    return "[sig3 [dict get $result least]] to [with_unit [dict get $result greatest] $unit], $count [expr {$count == 1 ? {run} : {runs}}]"
}

proc readme_table {runs_loaded} {
    set lines {}
    lappend lines "| Row | Limit | Judged figure | Runs, least to greatest | Status | Source |"
    lappend lines "|---|---|---|---|---|---|"
    foreach run $runs_loaded {
        foreach row [dict get $run rows] {
            set result [row_result $run $row]
            set unit [dict get $row unit]
            set judged [with_unit [dict get $result value] $unit]
            if {[dict get $result where] ne ""} {
                append judged " ([dict get $result where])"
            }
            set range [range_text $result $row $unit]
            lappend lines "| [dict get $row name] | [string trim "[dict get $result limit] $unit"] | $judged | $range | [status_word $result $row] | [source_of [dict get $row figure]] |"
        }
    }
    return $lines
}

proc rst_table {runs_loaded} {
    set lines {}
    lappend lines ".. list-table::" "   :header-rows: 1" "   :widths: 30 10 10 10 16 24" ""
    foreach heading {Parameter Min Typ Max Limit Source} {
        lappend lines [expr {$heading eq "Parameter" ? "   * - $heading" : "     - $heading"}]
    }
    foreach run $runs_loaded {
        foreach row [dict get $run rows] {
            set result [row_result $run $row]
            set unit [dict get $row unit]
            set about [dict get $row about]
            if {[dict get $row stretch]} {
                append about " (stretch)"
            }
            if {[dict get $result statistic]} {
                set least [with_unit [dict get $result value] $unit]
                set typical "[dict get $row statistic] of [dict get $result count] samples"
                set greatest ""
            } else {
                set least [with_unit [dict get $result least] $unit]
                set greatest [with_unit [dict get $result greatest] $unit]
                set typical [dict get $result typical]
                if {[llength $typical] == 0} {
                    set typical ""
                } elseif {[llength $typical] == 1} {
                    set typical [with_unit $typical $unit]
                } else {
                    set typical "[sig3 [tcl::mathfunc::min {*}$typical]] to [with_unit [tcl::mathfunc::max {*}$typical] $unit]"
                }
            }
            lappend lines "   * - $about ([dict get $row name])" [string trimright "     - $least"] \
                [string trimright "     - $typical"] [string trimright "     - $greatest"] \
                "     - [dict get $result limit] $unit" "     - [source_of [dict get $row figure]]"
        }
    }
    return $lines
}

# what one run of a bench printed, from its post or command log
proc point_figures {run bench point} {
    set folder [file join [dict get $run folder] spec $bench $point]
    foreach name {post.log command.log} {
        set path [file join $folder $name]
        if {[file exists $path]} {
            return [ilro::blocks::figures [read_file $path]]
        }
    }
    fail "$folder holds no post.log or command.log"
}

proc figure_of {figures name where} {
    if {![dict exists $figures $name]} {
        fail "$where printed no $name"
    }
    return [dict get $figures $name]
}

set corners {tt_027C_1v80 {tt, 27 C, 1.80 V} ss_n40C_1v62 {ss, -40 C, 1.62 V} ff_105C_1v98 {ff, 105 C, 1.98 V}}

# supply current and start-up at each corner
proc corner_lines {run} {
    global corners
    set lines [list ".. list-table::" "   :header-rows: 1" "" "   * - Corner" "     - Free running" \
        "     - Locked at 3x, 1%" "     - en low" "     - Start-up from the supply ramp" "     - Start-up from en"]
    foreach {corner label} $corners {
        set free [point_figures $run freerun $corner]
        set enable [point_figures $run freerun ${corner}_en_rise_1.2e-06]
        set locked [point_figures $run lock ${corner}_detune_pct_1_harmonic_3]
        lappend lines "   * - $label" \
            "     - [sig3 [figure_of $free idd_ua freerun]] uA" \
            "     - [sig3 [figure_of $locked idd_ua lock]] uA" \
            "     - [sig3 [figure_of $enable idd_en_low_ua freerun]] uA" \
            "     - [sig3 [figure_of $free start_ns freerun]] ns" \
            "     - [sig3 [figure_of $enable en_start_ns freerun]] ns"
    }
    return $lines
}

# the model's half-ranges and the transistors' 3x brackets at each corner
proc range_lines {run} {
    global corners
    set lines [list ".. list-table::" "   :header-rows: 1" "" "   * - Corner" "     - 1x, model" \
        "     - 3x, model" "     - 5x, model" "     - 3x, transistors, high side" \
        "     - 3x, transistors, low side" "     - Error proven"]
    foreach {corner label} $corners {
        set model [point_figures $run model $corner]
        set agreement [point_figures $run agreement $corner]
        set row [list "   * - $label"]
        foreach harmonic {1 3 5} {
            lappend row "     - [sig3 [figure_of $model half_range_h${harmonic}_pct model]]%"
        }
        foreach side {high low} {
            set from [figure_of $agreement bracket_${side}_from_pct agreement]
            set to [figure_of $agreement bracket_${side}_to_pct agreement]
            set spread [figure_of $agreement free_spread_${side}_pct agreement]
            lappend row "     - [sig3 $from]% to [sig3 $to]% (free spread [sig3 $spread]%)"
        }
        lappend row "     - [sig3 [figure_of $agreement error_pct agreement]]%"
        lappend lines {*}$row
    }
    return $lines
}

# drawn cells, their area and wiring from the analog configuration
proc cells_lines {run markdown} {
    set figures [dict get $run report figures]
    set cells {}
    dict for {name value} $figures {
        if {[regexp {^(\w+)\.area_um2$} $name -> cell]} {
            lappend cells $cell
        }
    }
    if {[llength $cells] == 0} {
        fail "no cell areas in [dict get $run folder]/report.json"
    }
    set lines {}
    if {$markdown} {
        lappend lines "| Cell | Area | Extracted wiring | Row on its own bench |" "|---|---|---|---|"
    } else {
        lappend lines ".. list-table::" "   :header-rows: 1" "" "   * - Cell" "     - Area" "     - Extracted wiring" "     - Row on its own bench"
    }
    foreach cell [lsort $cells] {
        set rows {}
        foreach row [dict get $run rows] {
            if {[dict exists $row cell] && [dict get $row cell] eq $cell} {
                lappend rows "[dict get $row name]: [dict get $row about]"
            }
        }
        set area "[sig3 [dict get $figures $cell.area_um2]] um2"
        set wiring [expr {[dict exists $figures $cell.wiring_fF] ? "[sig3 [dict get $figures $cell.wiring_fF]] fF" : ""}]
        if {$markdown} {
            lappend lines "| $cell | $area | $wiring | [join $rows {; }] |"
        } else {
            lappend lines "   * - $cell" "     - $area" "     - $wiring" "     - [join $rows {; }]"
        }
    }
    return $lines
}

# the marked block of a file, replaced
proc replace_block {text begin end lines} {
    set first [string first $begin $text]
    set last [string first $end $text]
    if {$first < 0 || $last < $first} {
        fail "markers '$begin' and '$end' are missing"
    }
    set head [string range $text 0 [expr {$first + [string length $begin] - 1}]]
    set tail [string range $text $last end]
    return "$head\n[join $lines \n]\n$tail"
}

set ilro [load_run ilro [list [file join $root signoff ilro.limits.toml] [file join $root signoff ilro.toml]]]
set core [load_run ilro_core [list [file join $root signoff ilro_core.toml]]]
check_extracted $ilro {ilro_cp ilro_cap ilro_comp}
set loaded [list $ilro $core]

set note "Generated by \`$generator\` from the sign-off run of this tree (\`build/signoff/ilro\` and \`build/signoff/ilro_core\`); \`make check\` writes it again after its runs and fails where it differs."
set readme_lines [list "" $note "" {*}[readme_table $loaded] ""]
set rst_lines [list "" [string map {` ``} $note] "" {*}[rst_table $loaded] ""]

set cells_note "Generated by \`$generator\` from the sign-off run of \`signoff/ilro_core.toml\`."
set readme_cells [list "" $cells_note "" {*}[cells_lines $core 1] ""]
set rst_cells [list "" [string map {` ``} $cells_note] "" {*}[cells_lines $core 0] ""]

set run_note [string map {` ``} "Generated by \`$generator\` from the sign-off run of \`signoff/ilro.toml\`."]
set rst_corners [list "" $run_note "" {*}[corner_lines $ilro] ""]
set rst_ranges [list "" $run_note "" {*}[range_lines $ilro] ""]

set blocks [list \
    doc/datasheet.rst ".. generated by $generator: corners" ".. end of generated corners" $rst_corners \
    doc/datasheet.rst ".. generated by $generator: lock ranges" ".. end of generated lock ranges" $rst_ranges \
    README.md "<!-- generated by $generator: results -->" "<!-- end of generated results -->" $readme_lines \
    README.md "<!-- generated by $generator: cells -->" "<!-- end of generated cells -->" $readme_cells \
    doc/datasheet.rst ".. generated by $generator: characteristics" ".. end of generated characteristics" $rst_lines \
    doc/datasheet.rst ".. generated by $generator: cells" ".. end of generated cells" $rst_cells]
set texts [dict create]
foreach {path begin end lines} $blocks {
    if {![dict exists $texts $path]} {
        dict set texts $path [read_file [file join $root $path]]
    }
    dict set texts $path [replace_block [dict get $texts $path] $begin $end $lines]
}

set changed 0
dict for {path new} $texts {
    set full [file join $root $path]
    set old [read_file $full]
    if {$new eq $old} {
        continue
    }
    if {$mode eq "write"} {
        set channel [open $full w]
        puts -nonewline $channel $new
        close $channel
        puts "results: $path written"
    } else {
        puts stderr "results: the generated tables of $path differ from this run"
        set changed 1
    }
}
exit $changed

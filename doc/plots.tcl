set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require ilro::measure
package require ilro::model
package require ilro::blocks

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh doc/plots.tcl SWEEP_FOLDER SIGNOFF_FOLDER"
    exit 2
}
lassign $argv sweep signoff
foreach folder [list $sweep $signoff] {
    if {![file isdirectory $folder]} {
        puts stderr "run folder $folder does not exist"
        exit 2
    }
}
set doc [file join $root doc]

# work folder inside the sweep's run
set scratch [file join $sweep plots]
file delete -force $scratch
file mkdir $scratch

proc write_data {path rows} {
    set channel [open $path w]
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
}

proc gnuplot {script} {
    set channel [open |[list gnuplot 2>@1] w]
    puts $channel "set terminal pngcairo size 640,400 font 'sans,10'"
    puts $channel $script
    close $channel
}

proc only_folder {pattern} {
    set found [glob -nocomplain -type d $pattern]
    if {[llength $found] != 1} {
        error "expected one run folder matching $pattern, found [llength $found]"
    }
    return [lindex $found 0]
}

proc figures_of {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [ilro::blocks::figures $text]
}

# frequency over supply and temperature, typical process
set temperatures {-40 27 105}
set supplies {1.62 1.8 1.98}
foreach temperature $temperatures {
    set rows {}
    foreach supply $supplies {
        set folder [only_folder [file join $sweep spec freerun tt_027C_1v80_temp_${temperature}.0_vdd_$supply]]
        set table [ilro::measure::read_wrdata [file join $folder freerun.dat]]
        set figures [ilro::measure::freerun_figures $table 100e-9 $supply]
        lappend rows [list $supply [dict get $figures freq_mhz]]
    }
    write_data [file join $scratch frequency_$temperature.dat] $rows
}
gnuplot [string map [list @out [file join $doc frequency.png] @dir $scratch] {
set output '@out'
set xlabel 'supply (V)'
set ylabel 'free-running frequency (MHz)'
set yrange [6:10]
set grid
set key top right
plot '@dir/frequency_-40.dat' using 1:2 with linespoints title '-40 C', \
     '@dir/frequency_27.dat' using 1:2 with linespoints title '27 C', \
     '@dir/frequency_105.dat' using 1:2 with linespoints title '105 C'
}]

# lock half-range against injection code, model at the typical corner
source [only_folder [file join $signoff spec model tt_027C_1v80]]/parameters.tcl
foreach harmonic {1 3 5} {
    set rows {}
    for {set code 1} {$code <= 7} {incr code} {
        set range [ilro::model::half_range [dict get $parameters $harmonic] $harmonic $code $scratch]
        lappend rows [list $code [dict get $range low_pct] [dict get $range high_pct]]
    }
    write_data [file join $scratch half_range_$harmonic.dat] $rows
}

# transistors' brackets at code 2, 3x, from the agreement bench
set agreement [figures_of [file join [only_folder [file join $signoff spec agreement tt_027C_1v80]] command.log]]
set rows {}
foreach side {high low} offset {-0.08 0.08} {
    set from [dict get $agreement bracket_${side}_from_pct]
    set to [dict get $agreement bracket_${side}_to_pct]
    lappend rows [list [expr {2 + $offset}] [expr {0.5 * ($from + $to)}] $from $to]
}
write_data [file join $scratch brackets.dat] $rows
gnuplot [string map [list @out [file join $doc half_range.png] @dir $scratch] {
set output '@out'
set xlabel 'injection code (Itail = code x ICP/16)'
set ylabel 'lock half-range (% of input frequency)'
set logscale y
set yrange [0.5:60]
set ytics (0.5, 1, 2, 5, 10, 20, 50)
set xrange [0.5:7.5]
set grid
set key top left
plot '@dir/half_range_1.dat' using 1:(($2+$3)/2) with linespoints title 'model, 1x', \
     '@dir/half_range_3.dat' using 1:(($2+$3)/2) with linespoints title 'model, 3x', \
     '@dir/half_range_5.dat' using 1:(($2+$3)/2) with linespoints title 'model, 5x', \
     '@dir/brackets.dat' using 1:2:3:4 with yerrorbars pointtype 7 title 'transistors, 3x, bracket'
}]

# lock transient at 3x beside the detector
set folder [only_folder [file join $signoff spec lock_detect tt_027C_1v80*]]
set table [ilro::measure::read_wrdata [file join $folder lock_detect.dat]]
set times [ilro::measure::column $table time]
lassign [ilro::measure::read_free_pass [file join $folder lock_detect_free.txt]] period enable harmonic vdd
set clk [ilro::measure::edges $times [ilro::measure::column $table v(clk)] [expr {$vdd / 2}] rise [expr {$vdd / 10}]]
set ref [ilro::measure::edges $times [ilro::measure::column $table v(ref)] [expr {$vdd / 2}] rise [expr {$vdd / 10}]]
set after {}
foreach time $clk {
    if {$time > $enable} {
        lappend after $time
    }
}
set phases [ilro::measure::ref_phase $after $ref 3]
set centre [ilro::measure::mean [lrange $phases end-9 end]]
set lock [ilro::measure::column $table v(lock)]
set rows {}
set cycle 0
foreach time $after phase $phases {
    incr cycle
    if {$phase eq ""} {
        break
    }
    set index [lsearch -bisect -real $times $time]
    lappend rows [list $cycle [expr {100.0 * ($phase - $centre)}] [expr {[lindex $lock $index] > $vdd / 2.0}]]
}
write_data [file join $scratch lock_transient.dat] $rows
gnuplot [string map [list @out [file join $doc lock_transient.png] @dir $scratch] {
set output '@out'
set xlabel 'output cycle after the injection enable'
set ylabel 'phase against ref/3 (% of a period)'
set y2label 'lock'
set y2range [-0.1:1.5]
set y2tics 0,1,1
set grid
set key top right
plot '@dir/lock_transient.dat' using 1:2 with linespoints title 'phase, 3x, 1% detuning', \
     '@dir/lock_transient.dat' using 1:3 axes x1y2 with steps linewidth 2 title 'lock'
}]

# sizes from ip/ilro_cp.spice, widths as totals over the fingers
set sink_w 12
set sink_l 6
set sink_nf 16
set sink_cascode_w 8
set sink_cascode_l 1
set sink_cascode_nf 16
set source_w 24
set source_l 8
set source_nf 8
set source_cascode_w 32
set source_cascode_l 1
set source_cascode_nf 16
set switch_nw 1
set switch_nl 0.15
set switch_pw 1
set switch_pl 0.35
set hold_w 0.42
set hold_l 0.5
set enable_nw 0.42
set enable_pw 0.84
set enable_l 0.15

# floorplan
set channel_pitch 0.6
set region_gap 2.0
set column_gap 3.0
set device_gap 0.6
set spine_offset 1.5
set track 0.8
set rail_width 0.6

# generator geometry
set finger_extra [expr {2 * [dict get $sky130::ruleset gate_to_diffcont]}]
set gate_row [dict get $sky130::ruleset gate_to_polycont]
set contact_shift [expr {([dict get $sky130::ruleset gate_to_polycont] + [dict get $sky130::ruleset contact_size] / 2.0 \
    + [dict get $sky130::ruleset poly_surround] - [dict get $sky130::ruleset gate_extension]) / 2.0}]
set ring_margin 0.265

cellname rename (UNNAMED) ilro_cp
load ilro_cp

# placement and wiring helpers
proc place {name device x y args} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::$device $name {*}$args
    return [bounds $name]
}
proc bounds {name} {
    select cell $name
    set bbox [sky130::getbox]
    select clear
    return $bbox
}
proc shift {name dx dy} {
    select cell $name
    move e ${dx}um
    move n ${dy}um
    select clear
    return [bounds $name]
}
proc rect {layer x0 y0 x1 y1} {
    box [expr {min($x0, $x1)}]um [expr {min($y0, $y1)}]um [expr {max($x0, $x1)}]um [expr {max($y0, $y1)}]um
    paint $layer
}
proc hwire {layer y x0 x1 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x0, $x1) - $half}] [expr {$y - $half}] [expr {max($x0, $x1) + $half}] [expr {$y + $half}]
}
proc vwire {layer x y0 y1 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y0, $y1) - $half}] [expr {$x + $half}] [expr {max($y0, $y1) + $half}]
}
proc via {type x y {shape tall}} {
    # each cut sized so that both metals reach 0.085 um past it in one direction
    switch $type/$shape {
        via1/tall {set size {0.26 0.32}}
        via1/wide {set size {0.32 0.26}}
        via2/wide {set size {0.37 0.33}}
    }
    lassign $size width height
    rect $type [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}
proc port {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}

# positions inside a placed device, counted from the left
proc strip_x {bbox l nf k} {
    global finger_extra
    set centre [expr {([lindex $bbox 0] + [lindex $bbox 2]) / 2.0}]
    return [expr {$centre + ($k - $nf / 2.0) * ($l + $finger_extra)}]
}
proc gate_x {bbox l nf k} {
    return [expr {[strip_x $bbox $l $nf $k] + ($l + $::finger_extra) / 2.0}]
}
proc diff_y {bbox contacts} {
    global contact_shift
    set centre [expr {([lindex $bbox 1] + [lindex $bbox 3]) / 2.0}]
    switch $contacts {
        bottom {return [expr {$centre + $contact_shift}]}
        top {return [expr {$centre - $contact_shift}]}
        default {return $centre}
    }
}
proc gate_y {bbox contacts w side} {
    set sign [expr {$side eq "top" ? 1 : -1}]
    return [expr {[diff_y $bbox $contacts] + $sign * ($w / 2.0 + $::gate_row)}]
}
proc ring_x {bbox} {
    return [expr {[lindex $bbox 0] + $::ring_margin}]
}
proc centre_y {bbox} {
    return [expr {([lindex $bbox 1] + [lindex $bbox 3]) / 2.0}]
}

# mirror row, dummies and fingers in one diffusion
# rail strips at both ends, so the strapped dummies sit wholly on the rail
proc mirror_wires {bbox w l nf rail_y out_y} {
    set total [expr {$nf + 2}]
    set gy [gate_y $bbox bottom $w bottom]
    set top [expr {[diff_y $bbox bottom] + $w / 2.0}]
    foreach k [list 0 $total] finger [list 0 [expr {$total - 1}]] {
        set x [strip_x $bbox $l $total $k]
        vwire metal1 $x $gy $top 0.23
        rect metal1 $x [expr {$gy - 0.115}] [gate_x $bbox $l $total $finger] [expr {$gy + 0.115}]
    }
    for {set k 0} {$k <= $total} {incr k} {
        set x [strip_x $bbox $l $total $k]
        if {$k == 0 || $k == $total || $k % 2 == 1} {
            vwire metal1 $x $top $rail_y 0.23
            via via1 $x $rail_y
        } else {
            vwire metal1 $x $top $out_y 0.23
        }
    }
    hwire metal1 $gy [gate_x $bbox $l $total 1] [gate_x $bbox $l $total $nf] 0.23
    return $gy
}

# cascode row, outer strips to the mirror and inner ones to the output
proc cascode_wires {bbox w l nf mid_y out_y} {
    set gy [gate_y $bbox top $w top]
    set bottom [expr {[diff_y $bbox top] - $w / 2.0}]
    for {set k 0} {$k <= $nf} {incr k} {
        set x [strip_x $bbox $l $nf $k]
        if {$k % 2 == 0} {
            vwire metal1 $x $bottom $mid_y 0.23
        } else {
            vwire metal1 $x $bottom $out_y 0.23
            via via1 $x $out_y
        }
    }
    hwire metal1 $gy [gate_x $bbox $l $nf 0] [gate_x $bbox $l $nf [expr {$nf - 1}]] 0.23
    return $gy
}

# sink mirror row
set sink_finger [expr {double($sink_w) / $sink_nf}]
set sink_row [place xmnb sky130_fd_pr__nfet_01v8 0 0 \
    w $sink_finger l $sink_l nf [expr {$sink_nf + 2}] guard 1 topc 0 botc 1 viagl 100]
set sink_rail [expr {[lindex $sink_row 3] + 0.3}]
set sink_mid [expr {$sink_rail + $channel_pitch}]
set sink_out [expr {$sink_mid + $channel_pitch}]

# sink cascode row
set sink_cascode_finger [expr {double($sink_cascode_w) / $sink_cascode_nf}]
set sink_cascode [place xmnc sky130_fd_pr__nfet_01v8 0 [expr {$sink_out + 0.3 + $ring_margin}] \
    w $sink_cascode_finger l $sink_cascode_l nf $sink_cascode_nf guard 1 topc 1 botc 0 viagl 100]

# source rows, placed high until the column is known
set source_finger [expr {double($source_w) / $source_nf}]
set source_row [place xmpb sky130_fd_pr__pfet_01v8_lvt 0 1000 \
    w $source_finger l $source_l nf [expr {$source_nf + 2}] guard 1 topc 0 botc 1 viagl 100]
set source_cascode_finger [expr {double($source_cascode_w) / $source_cascode_nf}]
set source_cascode [place xmpc sky130_fd_pr__pfet_01v8_lvt 0 1000 \
    w $source_cascode_finger l $source_cascode_l nf $source_cascode_nf guard 1 topc 1 botc 0 viagl 100]

# switch column, nmos: sink switches centred on the sink output, then hold and enable
set column_x [expr {max([lindex $sink_row 2], [lindex $sink_cascode 2], [lindex $source_row 2], [lindex $source_cascode 2]) \
    + $column_gap}]
set switch_n [place xmnsw sky130_fd_pr__nfet_01v8 $column_x 0 w $switch_nw l $switch_nl guard 1 viagl 100]
set switch_n [shift xmnsw 0 [expr {$sink_out - [diff_y $switch_n both]}]]
set dump_n [place xmnsd sky130_fd_pr__nfet_01v8 $column_x [expr {[lindex $switch_n 3] + $device_gap + $ring_margin}] \
    w $switch_nw l $switch_nl guard 1 viagl 100]
set hold [place xmhold sky130_fd_pr__nfet_01v8 $column_x [expr {[lindex $dump_n 3] + $device_gap + $ring_margin}] \
    w $hold_w l $hold_l guard 1 viagl 100]
set enable_n [place xmie sky130_fd_pr__nfet_01v8 $column_x [expr {[lindex $hold 3] + $device_gap + $ring_margin}] \
    w $enable_nw l $enable_l guard 1 viagl 100]

# source rows in place
set source_bottom [expr {max([lindex $sink_cascode 3], [lindex $enable_n 3]) + $region_gap}]
set lift [expr {$source_bottom - [lindex $source_row 1]}]
set source_row [shift xmpb 0 $lift]
set source_rail [expr {[lindex $source_row 3] + 0.3}]
set source_mid [expr {$source_rail + $channel_pitch}]
set source_out [expr {$source_mid + $channel_pitch}]
set source_cascode [shift xmpc 0 [expr {$source_out + 0.3 - [lindex $source_cascode 1]}]]

# switch column, pmos: source switches centred on the source output, then enable
set switch_p [place xmpsw sky130_fd_pr__pfet_01v8_lvt $column_x 0 w $switch_pw l $switch_pl guard 1 viagl 100]
set switch_p [shift xmpsw 0 [expr {$source_out - [diff_y $switch_p both]}]]
set dump_p [place xmpsd sky130_fd_pr__pfet_01v8_lvt $column_x [expr {[lindex $switch_p 3] + $device_gap + $ring_margin}] \
    w $switch_pw l $switch_pl guard 1 viagl 100]
set enable_p [place xmip sky130_fd_pr__pfet_01v8 $column_x [expr {[lindex $dump_p 3] + $device_gap + $ring_margin}] \
    w $enable_pw l $enable_l guard 1 viagl 100]

# extent, rails and tracks
set cell_bottom [expr {-$rail_width - 1.0}]
set cell_top [expr {max([lindex $source_cascode 3], [lindex $enable_p 3]) + 1.0 + $rail_width}]
set spine_x [expr {-$spine_offset}]
set column_right [expr {max([lindex $switch_n 2], [lindex $dump_n 2], [lindex $hold 2], [lindex $enable_n 2], \
    [lindex $switch_p 2], [lindex $dump_p 2], [lindex $enable_p 2])}]
foreach net {vc dn up enb en vdd vss} {
    set track_x($net) [expr {$column_right + 0.5 + $track * [llength [array names track_x]]}]
}
set vss_y [expr {$cell_bottom + $rail_width / 2.0}]
set vdd_y [expr {$cell_top - $rail_width / 2.0}]
hwire metal2 $vss_y $spine_x $track_x(vss) $rail_width
hwire metal2 $vdd_y $spine_x $track_x(vss) $rail_width

# one nwell over the whole pmos region, so that no notch is left between the devices' wells
rect nwell [lindex $source_row 0] [expr {min([lindex $source_row 1], [lindex $switch_p 1])}] \
    [expr {max([lindex $enable_p 2], [lindex $dump_p 2], [lindex $switch_p 2])}] \
    [expr {max([lindex $source_cascode 3], [lindex $enable_p 3])}]

# sink stack wiring
set nb_y [mirror_wires $sink_row $sink_finger $sink_l $sink_nf $sink_rail $sink_mid]
set nc_y [cascode_wires $sink_cascode $sink_cascode_finger $sink_cascode_l $sink_cascode_nf $sink_mid $sink_out]
set mid_left [expr {min([strip_x $sink_row $sink_l [expr {$sink_nf + 2}] 2], \
    [strip_x $sink_cascode $sink_cascode_l $sink_cascode_nf 0])}]
set mid_right [expr {max([strip_x $sink_row $sink_l [expr {$sink_nf + 2}] $sink_nf], \
    [strip_x $sink_cascode $sink_cascode_l $sink_cascode_nf $sink_cascode_nf])}]
hwire metal1 $sink_mid $mid_left $mid_right 0.3
hwire metal2 $sink_rail $spine_x [strip_x $sink_row $sink_l [expr {$sink_nf + 2}] [expr {$sink_nf + 2}]] 0.3

# source stack wiring
set pb_y [mirror_wires $source_row $source_finger $source_l $source_nf $source_rail $source_mid]
set pc_y [cascode_wires $source_cascode $source_cascode_finger $source_cascode_l $source_cascode_nf $source_mid $source_out]
set mid_left [expr {min([strip_x $source_row $source_l [expr {$source_nf + 2}] 2], \
    [strip_x $source_cascode $source_cascode_l $source_cascode_nf 0])}]
set mid_right [expr {max([strip_x $source_row $source_l [expr {$source_nf + 2}] $source_nf], \
    [strip_x $source_cascode $source_cascode_l $source_cascode_nf $source_cascode_nf])}]
hwire metal1 $source_mid $mid_left $mid_right 0.3
hwire metal2 $source_rail $spine_x [strip_x $source_row $source_l [expr {$source_nf + 2}] [expr {$source_nf + 2}]] 0.3

# mirror gates leave on metal2 over the right dummy, cascode gates on their own metal1
set gate_end [expr {$column_x - 1.0}]
foreach row [list $sink_row $source_row] l [list $sink_l $source_l] nf [list $sink_nf $source_nf] gy [list $nb_y $pb_y] {
    set x [gate_x $row $l [expr {$nf + 2}] $nf]
    via via1 $x $gy wide
    hwire metal2 $gy $x $gate_end 0.3
}
hwire metal1 $nc_y [gate_x $sink_cascode $sink_cascode_l $sink_cascode_nf [expr {$sink_cascode_nf - 1}]] $gate_end 0.23
hwire metal1 $pc_y [gate_x $source_cascode $source_cascode_l $source_cascode_nf [expr {$source_cascode_nf - 1}]] $gate_end 0.23

# rings of the stacks to the spines
vwire metal2 $spine_x $vss_y [centre_y $sink_cascode] 0.4
vwire metal2 $spine_x $vdd_y [centre_y $source_row] 0.4
foreach row [list $sink_row $sink_cascode $source_row $source_cascode] {
    set y [centre_y $row]
    hwire metal1 $y $spine_x [ring_x $row] 0.3
    via via1 $spine_x $y
}

# rings of the column to the rails, and the sources tied to them
set ring_column [ring_x $switch_n]
vwire metal1 $ring_column $vss_y [centre_y $enable_n] 0.23
via via1 $ring_column $vss_y
vwire metal1 $ring_column $vdd_y [centre_y $switch_p] 0.23
via via1 $ring_column $vdd_y
foreach device [list $hold $enable_n $enable_p] l [list $hold_l $enable_l $enable_l] {
    hwire metal1 [diff_y $device both] $ring_column [strip_x $device $l 1 0] 0.23
}

# pump outputs to the switches
set x [strip_x $switch_n $switch_nl 1 0]
hwire metal2 $sink_out [strip_x $sink_cascode $sink_cascode_l $sink_cascode_nf 1] $x 0.26
vwire metal2 $x $sink_out [diff_y $dump_n both] 0.26
via via1 $x $sink_out
via via1 $x [diff_y $dump_n both]
set x [strip_x $switch_p $switch_pl 1 0]
hwire metal2 $source_out [strip_x $source_cascode $source_cascode_l $source_cascode_nf 1] $x 0.26
vwire metal2 $x $source_out [diff_y $dump_p both] 0.26
via via1 $x $source_out
via via1 $x [diff_y $dump_p both]

# column pins to their tracks
proc to_track {net x y shape} {
    via via1 $x $y $shape
    hwire metal2 $y $x $::track_x($net) 0.26
    via via2 $::track_x($net) $y wide
    lappend ::track_ends($net) $y
}
foreach device [list $switch_n $dump_n $hold $enable_n $switch_p $dump_p $enable_p] \
        w [list $switch_nw $switch_nw $hold_w $enable_nw $switch_pw $switch_pw $enable_pw] \
        l [list $switch_nl $switch_nl $hold_l $enable_l $switch_pl $switch_pl $enable_l] \
        drain {vc vdd vc enb vc vss enb} gate {dn up enb en dn up en} side {bottom top top top bottom top top} {
    to_track $drain [strip_x $device $l 1 1] [diff_y $device both] tall
    to_track $gate [gate_x $device $l 1 0] [gate_y $device both $w $side] wide
    # the contact rows alone are under the minimum metal1 area
    foreach row {top bottom} {
        hwire metal1 [gate_y $device both $w $row] [expr {[gate_x $device $l 1 0] - 0.135}] [expr {[gate_x $device $l 1 0] + 0.135}] 0.23
    }
}
lappend track_ends(vdd) $vdd_y
lappend track_ends(vss) $vss_y
foreach net [array names track_ends] {
    vwire metal3 $track_x($net) [tcl::mathfunc::min {*}$track_ends($net)] [tcl::mathfunc::max {*}$track_ends($net)] 0.4
}
via via2 $track_x(vdd) $vdd_y wide
via via2 $track_x(vss) $vss_y wide

# ports
port vss metal2 $spine_x $vss_y
port vdd metal2 $spine_x $vdd_y
port nb metal2 $gate_end $nb_y
port pb metal2 $gate_end $pb_y
port nc metal1 $gate_end $nc_y
port pc metal1 $gate_end $pc_y
foreach net {vc dn up en} {
    set ends $track_ends($net)
    port $net metal3 $track_x($net) [expr {([tcl::mathfunc::min {*}$ends] + [tcl::mathfunc::max {*}$ends]) / 2.0}]
}

file mkdir build/gds
gds write build/gds/ilro_cp.gds
quit -noprompt

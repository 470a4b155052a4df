# sizes from ip/ilro_comp.spice, widths as totals over the fingers
set pair_nw 4
set pair_nl 0.3
set pair_nnf 2
set pair_pw 12
set pair_pl 0.5
set pair_pnf 2
set load_nw 0.5
set load_nl 1
set load_nnf 1
set load_pw 1
set load_pl 1
set load_pnf 1
set gain_pxw 2
set gain_pyw 1
set gain_pl 1
set gain_pxnf 2
set gain_pynf 1
set gain_nxw 1
set gain_nyw 0.5
set gain_nl 1
set gain_nxnf 2
set gain_nynf 1
set tail_nw 2
set tail_nl 2
set tail_pw 3
set tail_pl 2
set enable_nw 0.42
set enable_pw 0.84
set enable_l 0.15
set off_w 0.42
set off_l 0.15
set inverter1_nw 0.42
set inverter1_pw 0.42
set inverter2_nw 0.84
set inverter2_pw 1.68
set inverter_l 0.15

# floorplan
set track_pitch 0.8
set track_margin 0.4
set track_width 0.26
set riser_width 0.4
set trunk_pitch 0.8
set trunk_gap 1.0
set device_gap 0.6

# generator geometry
set finger_extra [expr {2 * [dict get $sky130::ruleset gate_to_diffcont]}]
set gate_row [dict get $sky130::ruleset gate_to_polycont]
set contact_shift [expr {([dict get $sky130::ruleset gate_to_polycont] + [dict get $sky130::ruleset contact_size] / 2.0 \
    + [dict get $sky130::ruleset poly_surround] - [dict get $sky130::ruleset gate_extension]) / 2.0}]
set ring_margin 0.265

cellname rename (UNNAMED) ilro_comp
load ilro_comp

# drawing helpers
proc bounds {name} {
    select cell $name
    set bbox [sky130::getbox]
    select clear
    return $bbox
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
proc via {type x y} {
    # each cut sized so that both metals reach 0.085 um past it along the track
    switch $type {
        via1 {set size {0.32 0.26}}
        via2 {set size {0.37 0.33}}
    }
    lassign $size width height
    rect $type [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}
proc port {name layer x y} {
    set half [expr {$::track_width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    label $name c $layer
}

# positions inside a placed device, counted from the left
proc strip_x {bbox l nf k} {
    set centre [expr {([lindex $bbox 0] + [lindex $bbox 2]) / 2.0}]
    return [expr {$centre + ($k - $nf / 2.0) * ($l + $::finger_extra)}]
}
proc gate_x {bbox l nf k} {
    return [expr {[strip_x $bbox $l $nf $k] + ($l + $::finger_extra) / 2.0}]
}
proc diff_y {bbox contacts} {
    set centre [expr {([lindex $bbox 1] + [lindex $bbox 3]) / 2.0}]
    return [expr {$contacts eq "bottom" ? $centre + $::contact_shift : $centre - $::contact_shift}]
}
proc gate_y {bbox contacts w} {
    set sign [expr {$contacts eq "top" ? 1 : -1}]
    return [expr {[diff_y $bbox $contacts] + $sign * ($w / 2.0 + $::gate_row)}]
}

# positions by device name
proc pin_x {name k} {
    lassign $::device($name) bbox w l nf
    return [strip_x $bbox $l $nf $k]
}
proc gate_pin_x {name} {
    lassign $::device($name) bbox w l nf
    return [gate_x $bbox $l $nf [expr {$nf / 2}]]
}

# rows
# give set-aside devices their own ring, because unequal rings sharing a side put their contacts too close
proc row {number y gates} {
    set ::row_number $number
    set ::row_y $y
    set ::row_x 0
    set ::row_gates $gates
    set ::row_names($number) {}
}
proc put {name device w l nf {gates ""} args} {
    if {$gates eq ""} {
        set gates $::row_gates
    }
    box ${::row_x}um ${::row_y}um ${::row_x}um ${::row_y}um
    magic::gencell sky130::sky130_fd_pr__$device $name w [expr {double($w) / $nf}] l $l nf $nf guard 1 \
        topc [expr {$gates eq "top"}] botc [expr {$gates eq "bottom"}] {*}$args
    set bbox [bounds $name]
    set ::device($name) [list $bbox [expr {double($w) / $nf}] $l $nf $gates $::row_number]
    lappend ::row_names($::row_number) $name
    set ::row_x [expr {[lindex $bbox 2] - $::ring_margin}]
}
proc aside {name device w l {gates ""}} {
    set ::row_x [expr {$::row_x + 2 * $::ring_margin + $::device_gap}]
    put $name $device $w $l 1 $gates viagl 100
}
proc row_boxes {number} {
    return [lmap name $::row_names($number) {lindex $::device($name) 0}]
}
proc row_top {number} {
    return [tcl::mathfunc::max {*}[lmap bbox [row_boxes $number] {lindex $bbox 3}]]
}

# centre the matched devices so that shared nets rise straight
proc centre {first last} {
    set dx [expr {-([lindex $::device($first) 0 0] + [lindex $::device($last) 0 2]) / 2.0}]
    set dx [expr {round($dx / 0.005) * 0.005}]
    foreach name $::row_names($::row_number) {
        select cell $name
        if {$dx < 0} {
            move w [expr {-$dx}]um
        } else {
            move e ${dx}um
        }
        select clear
        lset ::device($name) 0 [bounds $name]
    }
}

# channel k lies between rows k and k + 1, "-" for an empty track
# row-below nets go lowest, row-above nets highest
proc channel {number bottom nets} {
    set y [expr {$bottom + $::track_margin}]
    foreach net $nets {
        if {$net ne "-"} {
            set ::track($number,$net) $y
        }
        set y [expr {$y + $::track_pitch}]
    }
    return [expr {$y - $::track_pitch + $::track_margin + $::ring_margin}]
}
proc to_track {number net x from} {
    set y $::track($number,$net)
    vwire metal1 $x $from $y 0.23
    lappend ::pins($number,$net) $x
}

# channels of a device's strips and of its gates
proc strip_channel {name} {
    lassign $::device($name) bbox w l nf gates number
    return [expr {$gates eq "top" ? $number - 1 : $number}]
}
proc gate_channel {name} {
    lassign $::device($name) bbox w l nf gates number
    return [expr {$gates eq "top" ? $number : $number - 1}]
}

# strips alternate the left and right nets, gates join on a bar
proc connect {name left right gate} {
    lassign $::device($name) bbox w l nf gates
    set edge [expr {[diff_y $bbox $gates] + ($gates eq "top" ? -1 : 1) * $w / 2.0}]
    for {set k 0} {$k <= $nf} {incr k} {
        set net [expr {$k % 2 ? $right : $left}]
        if {$net ne ""} {
            to_track [strip_channel $name] $net [strip_x $bbox $l $nf $k] $edge
        }
    }
    set gy [gate_y $bbox $gates $w]
    hwire metal1 $gy [gate_x $bbox $l $nf 0] [gate_x $bbox $l $nf [expr {$nf - 1}]] 0.23
    if {$gate ne ""} {
        to_track [gate_channel $name] $gate [gate_pin_x $name] $gy
    }
}

# gate bar across neighbouring devices
proc bar {first last} {
    lassign $::device($first) bbox w l nf gates
    set gy [gate_y $bbox $gates $w]
    lassign $::device($last) bbox_last w_last l_last nf_last
    hwire metal1 $gy [gate_x $bbox $l $nf 0] [gate_x $bbox_last $l_last $nf_last [expr {$nf_last - 1}]] 0.23
}

# diode strap from strip k to the nearest gate contact
proc strap {name k} {
    lassign $::device($name) bbox w l nf gates
    set x [strip_x $bbox $l $nf $k]
    set gy [gate_y $bbox $gates $w]
    vwire metal1 $x [diff_y $bbox $gates] $gy 0.23
    hwire metal1 $gy $x [gate_x $bbox $l $nf [expr {min($k, $nf - 1)}]] 0.23
}

# dummy, one metal1 plate over gate and strips to the rail
proc dummy {name rail} {
    lassign $::device($name) bbox w l nf gates
    connect $name $rail $rail ""
    set gy [gate_y $bbox $gates $w]
    set far [expr {[diff_y $bbox $gates] + ($gates eq "top" ? -1 : 1) * $w / 2.0}]
    rect metal1 [expr {[strip_x $bbox $l $nf 0] - 0.115}] [expr {$gy + ($gates eq "top" ? 0.115 : -0.115)}] \
        [expr {[strip_x $bbox $l $nf $nf] + 0.115}] $far
}

# ring tie on the left side of the first device
proc ring_tie {name rail} {
    lassign $::device($name) bbox
    set x [expr {[lindex $bbox 0] + $::ring_margin}]
    to_track [strip_channel $name] $rail $x [expr {([lindex $bbox 1] + [lindex $bbox 3]) / 2.0}]
}

# channel 0
set y [channel 0 0 {inp inm pb}]

# row 1: pmos pair as the quad 1 2 2 1 between dummies, tail beside it
set pair_pfinger [expr {double($pair_pw) / $pair_pnf}]
row 1 $y bottom
put xmd1l pfet_01v8_lvt $pair_pfinger $pair_pl 1 "" viagl 100
put xmp1_a pfet_01v8_lvt [expr {$pair_pw / 2.0}] $pair_pl [expr {$pair_pnf / 2}]
put xmp2_a pfet_01v8_lvt [expr {$pair_pw / 2.0}] $pair_pl [expr {$pair_pnf / 2}]
put xmp2_b pfet_01v8_lvt [expr {$pair_pw / 2.0}] $pair_pl [expr {$pair_pnf / 2}]
put xmp1_b pfet_01v8_lvt [expr {$pair_pw / 2.0}] $pair_pl [expr {$pair_pnf / 2}]
put xmd1r pfet_01v8_lvt $pair_pfinger $pair_pl 1
aside xmtp pfet_01v8_lvt $tail_pw $tail_pl
centre xmd1l xmd1r

set y [channel 1 [row_top 1] {tp c vdd d}]

# row 2: nmos loads, a d c b between dummies, each mirror's diode beside the device it drives
row 2 $y bottom
put xmd2l nfet_01v8 $load_nw $load_nl 1 "" viagl 100
put xmna nfet_01v8 $load_nw $load_nl $load_nnf
put xmnd nfet_01v8 $load_nw $load_nl $load_nnf
put xmnc nfet_01v8 $load_nw $load_nl $load_nnf
put xmnb nfet_01v8 $load_nw $load_nl $load_nnf
put xmd2r nfet_01v8 $load_nw $load_nl 1
centre xmd2l xmd2r

set y [channel 2 [row_top 2] {b vss a tn}]

# row 3: nmos pair as the quad 1 2 2 1 between dummies, tail beside it
set pair_nfinger [expr {double($pair_nw) / $pair_nnf}]
row 3 $y top
put xmd3l nfet_01v8_lvt $pair_nfinger $pair_nl 1 "" viagl 100
put xmn1_a nfet_01v8_lvt [expr {$pair_nw / 2.0}] $pair_nl [expr {$pair_nnf / 2}]
put xmn2_a nfet_01v8_lvt [expr {$pair_nw / 2.0}] $pair_nl [expr {$pair_nnf / 2}]
put xmn2_b nfet_01v8_lvt [expr {$pair_nw / 2.0}] $pair_nl [expr {$pair_nnf / 2}]
put xmn1_b nfet_01v8_lvt [expr {$pair_nw / 2.0}] $pair_nl [expr {$pair_nnf / 2}]
put xmd3r nfet_01v8_lvt $pair_nfinger $pair_nl 1
aside xmtn nfet_01v8 $tail_nw $tail_nl
centre xmd3l xmd3r

set y [channel 3 [row_top 3] {inp inm nb vdd}]

# row 4: pmos loads, a b between dummies
row 4 $y top
put xmd4l pfet_01v8_lvt $load_pw $load_pl 1 "" viagl 100
put xmpa pfet_01v8_lvt $load_pw $load_pl $load_pnf
put xmpb pfet_01v8_lvt $load_pw $load_pl $load_pnf
put xmd4r pfet_01v8_lvt $load_pw $load_pl 1
centre xmd4l xmd4r

set y [channel 4 [row_top 4] {a b vdd xb en}]

# row 5: pmos gain mirror, x y x between dummies, enable and output inverters beside it
set gain_pfinger [expr {double($gain_pxw) / $gain_pxnf}]
row 5 $y bottom
put xmd5l pfet_01v8_lvt $gain_pfinger $gain_pl 1 "" viagl 100
put xmpx_a pfet_01v8_lvt [expr {$gain_pxw / 2.0}] $gain_pl [expr {$gain_pxnf / 2}]
put xmpy pfet_01v8_lvt $gain_pyw $gain_pl $gain_pynf
put xmpx_b pfet_01v8_lvt [expr {$gain_pxw / 2.0}] $gain_pl [expr {$gain_pxnf / 2}]
put xmd5r pfet_01v8_lvt $gain_pfinger $gain_pl 1
aside xmi1p pfet_01v8 $inverter1_pw $inverter_l top
aside xmi2p pfet_01v8 $inverter2_pw $inverter_l
aside xmip pfet_01v8 $enable_pw $enable_l
centre xmd5l xmd5r

set y [channel 5 [row_top 5] {vdd out enb y - x vss}]

# row 6: nmos gain mirror, x y x between dummies, off switch, inverters and enable beside it
set gain_nfinger [expr {double($gain_nxw) / $gain_nxnf}]
row 6 $y top
put xmd6l nfet_01v8 $gain_nfinger $gain_nl 1 "" viagl 100
put xmnx_a nfet_01v8 [expr {$gain_nxw / 2.0}] $gain_nl [expr {$gain_nxnf / 2}]
put xmny nfet_01v8 $gain_nyw $gain_nl $gain_nynf
put xmnx_b nfet_01v8 [expr {$gain_nxw / 2.0}] $gain_nl [expr {$gain_nxnf / 2}]
put xmd6r nfet_01v8 $gain_nfinger $gain_nl 1
aside xmoff nfet_01v8 $off_w $off_l
aside xmi1n nfet_01v8 $inverter1_nw $inverter_l bottom
aside xmi2n nfet_01v8 $inverter2_nw $inverter_l
aside xmie nfet_01v8 $enable_nw $enable_l
centre xmd6l xmd6r

channel 6 [row_top 6] {vss xb enb en}

# one nwell over each group of pmos rows
foreach rows {{1} {4 5}} {
    set boxes [concat {*}[lmap number $rows {row_boxes $number}]]
    rect nwell [tcl::mathfunc::min {*}[lmap bbox $boxes {lindex $bbox 0}]] [tcl::mathfunc::min {*}[lmap bbox $boxes {lindex $bbox 1}]] \
        [tcl::mathfunc::max {*}[lmap bbox $boxes {lindex $bbox 2}]] [tcl::mathfunc::max {*}[lmap bbox $boxes {lindex $bbox 3}]]
}

# row 1 wiring
dummy xmd1l vdd
ring_tie xmd1l vdd
connect xmp1_a c tp inp
connect xmp2_a tp d inm
connect xmp2_b d tp inm
connect xmp1_b tp c inp
dummy xmd1r vdd
ring_tie xmtp vdd
connect xmtp tp vdd pb

# row 2 wiring
dummy xmd2l vss
ring_tie xmd2l vss
connect xmna vss a d
connect xmnd vss "" ""
bar xmna xmnd
strap xmnd 1
connect xmnc "" vss ""
connect xmnb b vss c
bar xmnc xmnb
strap xmnc 0
dummy xmd2r vss

# row 3 wiring
dummy xmd3l vss
ring_tie xmd3l vss
connect xmn1_a a tn inp
connect xmn2_a tn b inm
connect xmn2_b b tn inm
connect xmn1_b tn a inp
dummy xmd3r vss
ring_tie xmtn vss
connect xmtn tn vss nb

# row 4 wiring
dummy xmd4l vdd
ring_tie xmd4l vdd
connect xmpa vdd "" a
strap xmpa 1
connect xmpb "" vdd b
strap xmpb 0
dummy xmd4r vdd

# row 5 wiring
dummy xmd5l vdd
ring_tie xmd5l vdd
connect xmpx_a vdd x a
connect xmpy vdd y b
connect xmpx_b x vdd a
dummy xmd5r vdd
ring_tie xmi1p vdd
connect xmi1p xb vdd x
ring_tie xmi2p vdd
connect xmi2p out vdd xb
ring_tie xmip vdd
connect xmip enb vdd en

# row 6 wiring
dummy xmd6l vss
ring_tie xmd6l vss
connect xmnx_a vss x ""
connect xmny vss y ""
connect xmnx_b x vss ""
bar xmnx_a xmnx_b
strap xmny 1
dummy xmd6r vss
ring_tie xmoff vss
connect xmoff x vss enb
ring_tie xmi1n vss
connect xmi1n xb vss x
ring_tie xmi2n vss
connect xmi2n vss out xb
ring_tie xmie vss
connect xmie enb vss en

# risers, supply trunks on the left
# keep inp and inm apart and off the pair outputs, because first-stage gain multiplies their coupling
set riser_x(inp) [expr {([pin_x xmd1l 1] + [pin_x xmp1_a 0]) / 2.0}]
set riser_x(inm) 0
set riser_x(a) [expr {([gate_pin_x xmpx_a] + [gate_pin_x xmpa]) / 2.0}]
set riser_x(b) [expr {([gate_pin_x xmpx_b] + [gate_pin_x xmpb]) / 2.0}]
set riser_x(xb) [expr {([lindex $device(xmi1p) 0 2] + [lindex $device(xmi2p) 0 0]) / 2.0}]
set riser_x(enb) [expr {([lindex $device(xmi2p) 0 2] + [lindex $device(xmip) 0 0]) / 2.0}]
set riser_x(en) [expr {([lindex $device(xmip) 0 2] + [lindex $device(xmie) 0 0]) / 2.0}]
set left [tcl::mathfunc::min {*}[lmap name [array names device] {lindex $device($name) 0 0}]]
set riser_x(vss) [expr {$left - $trunk_gap}]
set riser_x(vdd) [expr {$left - $trunk_gap - $trunk_pitch}]

# tracks and risers
# pins closer than the metal1 spacing share one pad and via
foreach key [lsort [array names pins]] {
    lassign [split $key ,] number net
    set y $track($key)
    set xs $pins($key)
    set last ""
    foreach x [lsort -real $xs] {
        if {$last ne "" && $x - $last < 0.46} {
            rect metal1 [expr {$last - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
        } else {
            via via1 $x $y
        }
        set last $x
    }
    if {[info exists riser_x($net)]} {
        lappend xs $riser_x($net)
        via via2 $riser_x($net) $y
        lappend riser_ends($net) $y
    }
    hwire metal2 $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $track_width
}
foreach net [array names riser_ends] {
    vwire metal3 $riser_x($net) [tcl::mathfunc::min {*}$riser_ends($net)] [tcl::mathfunc::max {*}$riser_ends($net)] $riser_width
}

# ports
proc riser_middle {net} {
    return [expr {([tcl::mathfunc::min {*}$::riser_ends($net)] + [tcl::mathfunc::max {*}$::riser_ends($net)]) / 2.0}]
}
foreach net {vdd vss en inp inm} {
    port $net metal3 $riser_x($net) [riser_middle $net]
}
port out metal2 [tcl::mathfunc::min {*}$pins(5,out)] $track(5,out)
port nb metal2 [tcl::mathfunc::min {*}$pins(3,nb)] $track(3,nb)
port pb metal2 [tcl::mathfunc::min {*}$pins(0,pb)] $track(0,pb)

file mkdir build/gds
gds write build/gds/ilro_comp.gds
quit -noprompt

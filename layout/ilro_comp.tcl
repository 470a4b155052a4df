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
set track_pitch 0.5
set track_margin 0.4
set trunk_pitch 0.8
set trunk_gap 1.0
set track_width 0.34
set device_gap 0.6

# generator geometry: finger pitch beyond l, gate contact row beyond the diffusion edge, the
# shift of the diffusion off the ring's centre when only one contact row is drawn, and the
# margin of the bounding box around the ring's centre line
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
    # each cut sized so that both metals reach 0.085 um past it in one direction
    switch $type {
        via1 {set size {0.26 0.32}}
        via2 {set size {0.37 0.33}}
    }
    lassign $size width height
    rect $type [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}
proc port {name layer x y} {
    rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    label $name c $layer
}

# positions inside a placed device: strip k and finger k counted from the left, diffusion
# centre on the side of the contact row, gate contact row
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

# rows: matched devices abut left to right and share the sides of their guard rings. the devices
# set aside get rings of their own, because two rings of unequal height that share a side put
# their contacts too close. every device of a row has its gate contacts on the row's gate side,
# and its strips leave by the other side.
proc row {number y gates} {
    set ::row_number $number
    set ::row_y $y
    set ::row_x 0
    set ::row_gates $gates
}
proc put {name device w l nf args} {
    set gates $::row_gates
    box ${::row_x}um ${::row_y}um ${::row_x}um ${::row_y}um
    magic::gencell sky130::sky130_fd_pr__$device $name w [expr {double($w) / $nf}] l $l nf $nf guard 1 \
        topc [expr {$gates eq "top"}] botc [expr {$gates eq "bottom"}] {*}$args
    set bbox [bounds $name]
    set ::device($name) [list $bbox [expr {double($w) / $nf}] $l $nf $gates $::row_number]
    lappend ::row_boxes($::row_number) $bbox
    set ::row_x [expr {[lindex $bbox 2] - $::ring_margin}]
}
proc aside {name device w l} {
    set ::row_x [expr {$::row_x + 2 * $::ring_margin + $::device_gap}]
    put $name $device $w $l 1 viagl 100
}
proc row_top {number} {
    return [tcl::mathfunc::max {*}[lmap bbox $::row_boxes($number) {lindex $bbox 3}]]
}

# channels: channel k runs between rows k and k + 1, with tracks for the strips or gates of
# the row below, then for the row above, so that wires from the two rows never meet in metal1
proc channel {number bottom lower upper} {
    set y [expr {$bottom + $::track_margin}]
    foreach side {lower upper} nets [list $lower $upper] {
        foreach net $nets {
            set ::track($number,$side,$net) $y
            set y [expr {$y + $::track_pitch}]
        }
    }
    return [expr {$y - $::track_pitch + $::track_margin + $::ring_margin}]
}
proc to_track {number side net x from} {
    set y $::track($number,$side,$net)
    vwire metal1 $x $from $y 0.23
    via via1 $x $y
    lappend ::pins($number,$side,$net) $x
}

# strips alternate between the left and right nets from the left, and the gates meet on a bar
proc connect {name left right gate} {
    lassign $::device($name) bbox w l nf gates number
    if {$gates eq "top"} {
        set strips [list [expr {$number - 1}] upper]
        set gate_channel [list $number lower]
        set edge [expr {[diff_y $bbox top] - $w / 2.0}]
    } else {
        set strips [list $number lower]
        set gate_channel [list [expr {$number - 1}] upper]
        set edge [expr {[diff_y $bbox bottom] + $w / 2.0}]
    }
    for {set k 0} {$k <= $nf} {incr k} {
        to_track {*}$strips [expr {$k % 2 ? $right : $left}] [strip_x $bbox $l $nf $k] $edge
    }
    set gy [gate_y $bbox $gates $w]
    hwire metal1 $gy [gate_x $bbox $l $nf 0] [gate_x $bbox $l $nf [expr {$nf - 1}]] 0.23
    if {$gate ne ""} {
        to_track {*}$gate_channel $gate [gate_x $bbox $l $nf [expr {$nf / 2}]] $gy
    }
}

# a dummy is one plate of metal1 over its gate contact and both strips, taken to the rail
proc dummy {name rail} {
    lassign $::device($name) bbox w l nf gates
    connect $name $rail $rail ""
    set gy [gate_y $bbox $gates $w]
    set far [expr {[diff_y $bbox $gates] + ($gates eq "top" ? -1 : 1) * $w / 2.0}]
    rect metal1 [expr {[strip_x $bbox $l $nf 0] - 0.115}] [expr {$gy + ($gates eq "top" ? 0.115 : -0.115)}] \
        [expr {[strip_x $bbox $l $nf $nf] + 0.115}] $far
}

# a ring, through the metal1 on the left side of its first device
proc ring_tie {name rail} {
    lassign $::device($name) bbox w l nf gates number
    set x [expr {[lindex $bbox 0] + $::ring_margin}]
    set y [expr {([lindex $bbox 1] + [lindex $bbox 3]) / 2.0}]
    if {$gates eq "top"} {
        to_track [expr {$number - 1}] upper $rail $x $y
    } else {
        to_track $number lower $rail $x $y
    }
}

# channel 0
set y [channel 0 0 {} {vss x y}]

# row 1: nmos gain mirror, x y x between dummies, off switch beside it
set gain_nfinger [expr {double($gain_nxw) / $gain_nxnf}]
row 1 $y top
put xmd1l nfet_01v8 $gain_nfinger $gain_nl 1 viagl 100
put xmnx_a nfet_01v8 [expr {$gain_nxw / 2.0}] $gain_nl [expr {$gain_nxnf / 2}]
put xmny nfet_01v8 $gain_nyw $gain_nl $gain_nynf
put xmnx_b nfet_01v8 [expr {$gain_nxw / 2.0}] $gain_nl [expr {$gain_nxnf / 2}]
put xmd1r nfet_01v8 $gain_nfinger $gain_nl 1
aside xmoff nfet_01v8 $off_w $off_l

set y [channel 1 [row_top 1] {y enb} {d c en x xb}]

# row 2: nmos loads, a c d b between dummies, enable and output inverters beside them
row 2 $y bottom
put xmd2l nfet_01v8 $load_nw $load_nl 1 viagl 100
put xmna nfet_01v8 $load_nw $load_nl $load_nnf
put xmnc nfet_01v8 $load_nw $load_nl $load_nnf
put xmnd nfet_01v8 $load_nw $load_nl $load_nnf
put xmnb nfet_01v8 $load_nw $load_nl $load_nnf
put xmd2r nfet_01v8 $load_nw $load_nl 1
aside xmie nfet_01v8 $enable_nw $enable_l
aside xmi1n nfet_01v8 $inverter1_nw $inverter_l
aside xmi2n nfet_01v8 $inverter2_nw $inverter_l

set y [channel 2 [row_top 2] {vss a c d b enb xb out} {a tn b vss}]

# row 3: nmos pair as the quad 1 2 2 1 between dummies, tail beside it
set pair_nfinger [expr {double($pair_nw) / $pair_nnf}]
row 3 $y top
put xmd3l nfet_01v8_lvt $pair_nfinger $pair_nl 1 viagl 100
put xmn1_a nfet_01v8_lvt [expr {$pair_nw / 2.0}] $pair_nl [expr {$pair_nnf / 2}]
put xmn2_a nfet_01v8_lvt [expr {$pair_nw / 2.0}] $pair_nl [expr {$pair_nnf / 2}]
put xmn2_b nfet_01v8_lvt [expr {$pair_nw / 2.0}] $pair_nl [expr {$pair_nnf / 2}]
put xmn1_b nfet_01v8_lvt [expr {$pair_nw / 2.0}] $pair_nl [expr {$pair_nnf / 2}]
put xmd3r nfet_01v8_lvt $pair_nfinger $pair_nl 1
aside xmtn nfet_01v8 $tail_nw $tail_nl

set y [channel 3 [row_top 3] {nb inp inm} {inm inp pb}]

# row 4: pmos pair as the quad 1 2 2 1 between dummies, tail beside it
set pair_pfinger [expr {double($pair_pw) / $pair_pnf}]
row 4 $y bottom
put xmd4l pfet_01v8_lvt $pair_pfinger $pair_pl 1 viagl 100
put xmp1_a pfet_01v8_lvt [expr {$pair_pw / 2.0}] $pair_pl [expr {$pair_pnf / 2}]
put xmp2_a pfet_01v8_lvt [expr {$pair_pw / 2.0}] $pair_pl [expr {$pair_pnf / 2}]
put xmp2_b pfet_01v8_lvt [expr {$pair_pw / 2.0}] $pair_pl [expr {$pair_pnf / 2}]
put xmp1_b pfet_01v8_lvt [expr {$pair_pw / 2.0}] $pair_pl [expr {$pair_pnf / 2}]
put xmd4r pfet_01v8_lvt $pair_pfinger $pair_pl 1
aside xmtp pfet_01v8_lvt $tail_pw $tail_pl

set y [channel 4 [row_top 4] {c tp d vdd} {a b vdd enb xb out}]

# row 5: pmos loads, a b between dummies, enable and output inverters beside them
row 5 $y top
put xmd5l pfet_01v8_lvt $load_pw $load_pl 1 viagl 100
put xmpa pfet_01v8_lvt $load_pw $load_pl $load_pnf
put xmpb pfet_01v8_lvt $load_pw $load_pl $load_pnf
put xmd5r pfet_01v8_lvt $load_pw $load_pl 1
aside xmip pfet_01v8 $enable_pw $enable_l
aside xmi1p pfet_01v8 $inverter1_pw $inverter_l
aside xmi2p pfet_01v8 $inverter2_pw $inverter_l

set y [channel 5 [row_top 5] {a b en x xb} {a b}]

# row 6: pmos gain mirror, x y x between dummies
set gain_pfinger [expr {double($gain_pxw) / $gain_pxnf}]
row 6 $y bottom
put xmd6l pfet_01v8_lvt $gain_pfinger $gain_pl 1 viagl 100
put xmpx_a pfet_01v8_lvt [expr {$gain_pxw / 2.0}] $gain_pl [expr {$gain_pxnf / 2}]
put xmpy pfet_01v8_lvt $gain_pyw $gain_pl $gain_pynf
put xmpx_b pfet_01v8_lvt [expr {$gain_pxw / 2.0}] $gain_pl [expr {$gain_pxnf / 2}]
put xmd6r pfet_01v8_lvt $gain_pfinger $gain_pl 1

channel 6 [row_top 6] {vdd x y} {}

# one nwell over the pmos rows and their channels
set pmos_boxes [concat $row_boxes(4) $row_boxes(5) $row_boxes(6)]
rect nwell [tcl::mathfunc::min {*}[lmap bbox $pmos_boxes {lindex $bbox 0}]] [lindex [lindex $row_boxes(4) 0] 1] \
    [tcl::mathfunc::max {*}[lmap bbox $pmos_boxes {lindex $bbox 2}]] [row_top 6]

# row 1 wiring
dummy xmd1l vss
ring_tie xmd1l vss
connect xmnx_a vss x y
connect xmny vss y y
connect xmnx_b x vss y
dummy xmd1r vss
ring_tie xmoff vss
connect xmoff x vss enb

# row 2 wiring
dummy xmd2l vss
ring_tie xmd2l vss
connect xmna vss a d
connect xmnc vss c c
connect xmnd d vss d
connect xmnb b vss c
dummy xmd2r vss
ring_tie xmie vss
connect xmie enb vss en
ring_tie xmi1n vss
connect xmi1n xb vss x
ring_tie xmi2n vss
connect xmi2n out vss xb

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
connect xmp1_a c tp inp
connect xmp2_a tp d inm
connect xmp2_b d tp inm
connect xmp1_b tp c inp
dummy xmd4r vdd
ring_tie xmtp vdd
connect xmtp tp vdd pb

# row 5 wiring
dummy xmd5l vdd
ring_tie xmd5l vdd
connect xmpa vdd a a
connect xmpb b vdd b
dummy xmd5r vdd
ring_tie xmip vdd
connect xmip enb vdd en
ring_tie xmi1p vdd
connect xmi1p xb vdd x
ring_tie xmi2p vdd
connect xmi2p out vdd xb

# row 6 wiring
dummy xmd6l vdd
ring_tie xmd6l vdd
connect xmpx_a vdd x a
connect xmpy vdd y b
connect xmpx_b x vdd a
dummy xmd6r vdd

# trunks: the inputs on the left beside the pairs, every other net that spans channels over the
# devices beside the matched rows
set all_boxes [concat {*}[lmap number {1 2 3 4 5 6} {set row_boxes($number)}]]
set left [expr {[tcl::mathfunc::min {*}[lmap bbox $all_boxes {lindex $bbox 0}]] - $trunk_gap}]
set right [expr {[tcl::mathfunc::max {*}[lmap name {xmd1r xmd2r xmd3r xmd4r xmd5r xmd6r} {lindex $device($name) 0 2}]] + $trunk_gap}]
foreach net {inp inm} {
    set trunk_x($net) $left
    set left [expr {$left - $trunk_pitch}]
}
foreach net {vss vdd en out x xb y a b c d enb} {
    set trunk_x($net) $right
    set right [expr {$right + $trunk_pitch}]
}

# tracks from their pins to the trunk, and the trunk through them. a track as tall as the via
# pads leaves no notch where two pads of its net sit close together
foreach key [lsort [array names pins]] {
    lassign [split $key ,] number side net
    set y $track($key)
    set xs $pins($key)
    if {[info exists trunk_x($net)]} {
        lappend xs $trunk_x($net)
        via via2 $trunk_x($net) $y
        lappend trunk_ends($net) $y
    }
    hwire metal2 $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $track_width
}
foreach net [array names trunk_ends] {
    vwire metal3 $trunk_x($net) [tcl::mathfunc::min {*}$trunk_ends($net)] [tcl::mathfunc::max {*}$trunk_ends($net)] 0.4
}

# ports
proc trunk_middle {net} {
    return [expr {([tcl::mathfunc::min {*}$::trunk_ends($net)] + [tcl::mathfunc::max {*}$::trunk_ends($net)]) / 2.0}]
}
foreach net {vdd vss en out inp inm} {
    port $net metal3 $trunk_x($net) [trunk_middle $net]
}
port nb metal2 [tcl::mathfunc::min {*}$pins(3,lower,nb)] $track(3,lower,nb)
port pb metal2 [tcl::mathfunc::min {*}$pins(3,upper,pb)] $track(3,upper,pb)

file mkdir build/gds
gds write build/gds/ilro_comp.gds
quit -noprompt

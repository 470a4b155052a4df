package require tcltest 2.5
package require ilro::blocks
namespace import -force tcltest::test

set cases [file join [file dirname [file normalize [info script]]] cases]

# deck text

test deck-1 {header and netlist come first, the title stays on top} -body {
    set lines [split [ilro::blocks::deck_text [file join $cases block_deck.sp] /h/header.spice /n/cells.spice /root] \n]
    lrange $lines 0 2
} -result {{ilro test deck for the block runner} {.include /h/header.spice} {.include /n/cells.spice}}

test deck-2 {relative includes are taken from the root} -body {
    set text [ilro::blocks::deck_text [file join $cases block_deck.sp] /h/header.spice /n/cells.spice /root]
    regexp -line {^\.include /root/ip/ilro\.spice$} $text
} -result 1

test deck-3 {parameters follow the body, and the deck ends once} -body {
    set text [ilro::blocks::deck_text [file join $cases block_deck.sp] h n /root {fref 24e6}]
    set lines [split [string trim $text] \n]
    list [lrange $lines end-1 end] [regexp -all -line {^\.end$} $text]
} -result {{{.param fref=24e6} .end} 1}

test deck-4 {a missing deck fails} -body {
    ilro::blocks::deck_text [file join $cases no_such_deck.sp] h n /root
} -returnCodes error -match glob -result {*is missing}

test deck-5 {a deck without a title line fails} -setup {
    set path [file join [tcltest::temporaryDirectory] untitled.sp]
    set channel [open $path w]
    puts $channel ".include x.spice\n.end"
    close $channel
} -body {
    ilro::blocks::deck_text $path h n /root
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*no title line}

# printed figures

test figures-1 {name = number lines, other lines ignored} -body {
    ilro::blocks::figures "Circuit: x\nsource_mid_ua = 10.05\nnote: text\ncharge_pct = -9.9e1\n"
} -result {source_mid_ua 10.05 charge_pct -99.0}

test figures-2 {a figure that is not a number fails} -body {
    ilro::blocks::figures "period_ns = period\n"
} -returnCodes error -match glob -result {*not a number}

test require-1 {figures come back in the order asked} -body {
    ilro::blocks::require {b 2.0 a 1.0} {a b} "bench"
} -result {1.0 2.0}

test require-2 {a missing figure fails} -body {
    ilro::blocks::require {a 1.0} {a vtrip_hi_v} "the comp_trip bench"
} -returnCodes error -result {the comp_trip bench printed no vtrip_hi_v}


# comparator input lag

proc lag_shift {tau offset} {
    expr {1.0 - exp($offset / $tau - 1.0)}
}

test lag-1 {shifts of a first-order lag of 3 ns give back 3 ns} -body {
    set tau [ilro::blocks::lag_from_shifts 2.0 [lag_shift 3.0 0.0] [lag_shift 3.0 2.0]]
    expr {abs($tau - 3.0) < 1e-9}
} -result 1

test lag-2 {a longer lag keeps more of the late step, in both orders} -body {
    set short [ilro::blocks::lag_from_shifts 2.0 [lag_shift 2.5 0.0] [lag_shift 2.5 2.0]]
    set long [ilro::blocks::lag_from_shifts 2.0 [lag_shift 5.0 0.0] [lag_shift 5.0 2.0]]
    list [expr {abs($short - 2.5) < 1e-9}] [expr {abs($long - 5.0) < 1e-9}]
} -result {1 1}

test lag-3 {a late step that moves nothing fails, in place of a bound} -body {
    ilro::blocks::lag_from_shifts 2.0 0.3 0.0
} -returnCodes error -match glob -result {*moved the decision by 0.0 ns, so the lag is not measured}

test lag-6 {a late step that moves the decision back fails} -body {
    ilro::blocks::lag_from_shifts 2.0 0.3 -0.05
} -returnCodes error -match glob -result {*so the lag is not measured}

test lag-4 {a step at the crossing that moves nothing fails} -body {
    ilro::blocks::lag_from_shifts 2.0 0.0 0.1
} -returnCodes error -match glob -result {*not forward}

test lag-5 {a late step that moves as much as an early one fails} -body {
    ilro::blocks::lag_from_shifts 2.0 0.3 0.3
} -returnCodes error -match glob -result {*as much as one at it}

# decks that the model runs with model_only

set decks [file join [file dirname [file dirname [file normalize [info script]]]] bench blocks]

test model-only-1 {each deck that the model runs with model_only reads it through a carrier source} -body {
    lmap deck {cp comp_trip inj} {
        set channel [open [file join $decks $deck.sp] r]
        set text [read $channel]
        close $channel
        list $deck [regexp -line {^\.param .*\mmodel_only=0\M} $text] \
            [regexp -line {^vmodel_only_carrier model_only_node 0 \{model_only\}$} $text] \
            [regexp -line {^let model_only = @vmodel_only_carrier\[dc\]$} $text]
    }
} -result {{cp 1 1 1} {comp_trip 1 1 1} {inj 1 1 1}}

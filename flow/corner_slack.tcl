# worst setup and hold slack of the final layout at each Liberty corner, with the source SDC

set results $::env(RESULTS_DIR)

define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
    foreach library $::env([string toupper $corner]_LIB_FILES) {
        read_liberty -corner $corner $library
    }
}
read_db [file join $results 6_final.odb]
read_sdc $::env(SDC_FILE)
foreach corner $::env(CORNERS) {
    read_spef -corner $corner [file join $results 6_final.spef]
}
set_propagated_clock [all_clocks]

# an unconstrained corner reports infinite slack, which must not pass as met
foreach corner $::env(CORNERS) {
    foreach check {max min} {
        set slack [worst_slack -$check -corner $corner]
        if {![string is double -strict $slack] || abs($slack) > 1e6} {
            puts "corner_slack: no $check path at corner $corner ($slack)"
            exit 1
        }
        puts [format "corner_slack %s %s %.4f" $corner $check $slack]
    }
}
exit 0

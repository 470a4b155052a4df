package ifneeded ilro::measure 1.0 [list source [file join $dir measure.tcl]]
package ifneeded ilro::blocks 1.0 [list source [file join $dir blocks.tcl]]
package ifneeded ilro::model 1.0 [list source [file join $dir model.tcl]]
package ifneeded ilro::logic 1.0 [list source [file join $dir logic.tcl]]

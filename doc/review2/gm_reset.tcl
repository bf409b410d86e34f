#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# gm_reset.tcl: pair gm at the reset point over temperature
# ---------------------------------------------------------------------------
# Runs gm_reset.sp at the tt, ss and ff process corners; each run sweeps the
# supply and temperature itself, so only the process of the corner counts.

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root lib vitalnoise ngspice.tcl]

set netlists [list [file join $root cells sky130 vn_latch.spice] \
                   [file join $root cells sky130 vn_bias.spice]]
puts "process supply temp gm_pair gm_load i_pair vth_p vth_n vsg v_tail v_reset v_in"
foreach corner {tt ss_lv_cold ff_hv_hot} {
    set dir [file join $root build review2 gm $corner]
    vitalnoise::run_deck sky130 $corner [file join [file dirname [info script]] gm_reset.sp] \
        $netlists $dir
    set process [dict get [vitalnoise::corner sky130 $corner] process]
    foreach line [split [vitalnoise::read_file [file join $dir run.log]] \n] {
        if {[regexp {^row (.*)} $line -> values]} {puts "$process $values"}
    }
}

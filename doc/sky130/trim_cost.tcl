#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# trim_cost.tcl: cost of vn_trim in a noisy decision
# ---------------------------------------------------------------------------
# 200 decisions at tt with the windowed noise source, one ngspice thread,
# model load included, with and without vn_trim at the outputs. The trim
# sits at code 0 with TS low, so that the offsets of the run stay where the
# latch alone has them. Usage: trim_cost.tcl extracted|schematic

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root lib vitalnoise vitalnoise.tcl]

set kit  sky130
set form [lindex $argv 0]
switch -- $form {
    extracted {set folder [file join $root build extracted]}
    schematic {set folder [file join $root cells $kit]}
    default   {error "trim_cost: give extracted or schematic, not '$form'"}
}
foreach cell {vn_latch vn_bias vn_trim} {
    set path($cell) [file join $folder $cell.spice]
    if {![file readable $path($cell)]} {error "trim_cost: $path($cell) is missing"}
}
set work [file join $root build $kit trim_cost $form]

# noise of the latch at tt, from the committed cells
set predicted [vitalnoise::noise::read_predicted $kit [file join $root build $kit sizes.tcl]]
set schematic [lmap c {vn_latch vn_bias} {file join $root cells $kit $c.spice}]
set n [vitalnoise::noise::sigma_n $kit tt $schematic [file join $work noise] $predicted]
set values [vitalnoise::sources::values [dict get $n white_density] [dict get $n flicker_density] \
    [vitalnoise::noise::f_low $kit] 1e7 1e-9]
dict set values ktc_sigma [dict get $n ktc]
dict set values period 200e-9
set sigma [dict get $n sigma_n]
set offsets [lmap k {-1.5 -0.5 0.5 1.5} {expr {$k * $sigma}}]

# the trim and its code
set pins {}
for {set k 7} {$k >= 0} {incr k -1} {lappend pins T$k}
set trim [list "xtrim VDD 0 VBP VBC [join $pins] TS OUTP OUTM vn_trim" "vcode T0 0 0"]
foreach pin [lrange $pins 0 end-1] {lappend trim "r$pin $pin T0 1"}
lappend trim "rts TS T0 1"

set cost {}
foreach {name netlists extra} [list \
        alone [list $path(vn_latch) $path(vn_bias)] {} \
        trim  [list $path(vn_latch) $path(vn_bias) $path(vn_trim)] $trim] {
    set r [vitalnoise::sources::decisions $kit tt $netlists $values $offsets 50 1 \
        [file join $work $name] "" windowed $extra]
    dict set cost $name [dict get $r per_decision]
    puts [format "trim_cost %s %s: %.4f s a decision, shares %s" $form $name \
        [dict get $r per_decision] [lmap {x p} [dict get $r shares] {set p}]]
}
set devices [llength [lsearch -all -regexp [split [vitalnoise::read_file $path(vn_trim)] \n] {^[XxMm]}]]
puts [format "trim_cost %s: vn_trim has %d devices and adds %.4f s a decision (%.0f %%)" $form $devices \
    [expr {[dict get $cost trim] - [dict get $cost alone]}] \
    [expr {100 * ([dict get $cost trim] / [dict get $cost alone] - 1)}]]

# ---------------------------------------------------------------------------
# reset.test: the latch resets between decisions at the cold corners
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib vitalnoise ngspice.tcl]

set latch     [file join $root cells sky130 vn_latch.spice]
set bias      [file join $root cells sky130 vn_bias.spice]
set extracted [file join $root build extracted]
set weak      [file join $root tests cases reset vn_latch_weak_reset.spice]
set bench     [file join $root benches reset.sp]
set work      [file join $root build tests reset]

# Sign of each decision of benches/reset.sp; "?" for an output that has
# not resolved to 0.3 V
proc decisions {corner netlists run} {
    global bench work
    set figures [vitalnoise::run_deck sky130 $corner $bench $netlists [file join $work $run]]
    lmap k {1 2 3 4 5 6} {
        set d [dict get $figures d$k]
        expr {$d > 0.3 ? "+" : ($d < -0.3 ? "-" : "?")}
    }
}

# ---------------------------------------------------------------------------
# Drawn sizes
# ---------------------------------------------------------------------------

test reset-1.1 {schematic follows +-2 mV at ss_lv_cold} -body {
    decisions ss_lv_cold [list $latch $bias] schematic_ss_lv_cold
} -result {+ - + - + -}

test reset-1.2 {schematic follows +-2 mV at sf_lv_cold} -body {
    decisions sf_lv_cold [list $latch $bias] schematic_sf_lv_cold
} -result {+ - + - + -}

test reset-1.3 {extracted cells follow +-2 mV at ss_lv_cold} -body {
    decisions ss_lv_cold [list [file join $extracted vn_latch.spice] \
        [file join $extracted vn_bias.spice]] extracted_ss_lv_cold
} -result {+ - + - + -}

# ---------------------------------------------------------------------------
# Check of the check
# ---------------------------------------------------------------------------

# A 1 um reset switch holds the previous bit at ss_lv_cold
test reset-2.1 {a weak reset switch does not follow the input} -body {
    expr {[decisions ss_lv_cold [list $weak $bias] weak_ss_lv_cold] ne {+ - + - + -}}
} -result 1

test reset-2.2 {a missing netlist is an error} -body {
    decisions ss_lv_cold [list [file join $work no_such_latch.spice] $bias] missing
} -returnCodes error -match glob -result {*no_such_latch.spice is missing}

cleanupTests

# ---------------------------------------------------------------------------
# ngspice.test: kit loading and ngspice runs fail loudly
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib vitalnoise ngspice.tcl]
set work [file join $root build tests ngspice]
set cases [file join $root tests cases ngspice]

test ngspice-1.1 {corners come from the locked limits} -body {
    lmap c [vitalnoise::corners sky130] {dict get $c name}
} -result {tt tt_lv ss_lv_cold ss_lv_hot sf_lv_cold ff_hv_hot}

test ngspice-1.2 {an unknown kit is an error} -body {
    vitalnoise::corners nokit
} -returnCodes error -result {unknown kit 'nokit': no kits/nokit.tcl}

test ngspice-1.3 {an unknown corner is an error} -body {
    vitalnoise::corner sky130 ss_hv_cold
} -returnCodes error -result {sky130: no corner 'ss_hv_cold' in the locked limits}

test ngspice-2.1 {a plain deck gives its printed figures} -body {
    set r [vitalnoise::run_deck sky130 tt [file join $cases divider.sp] {} [file join $work good]]
    format %.3f [dict get $r v_mid]
} -result 0.900

test ngspice-2.2 {a failed measure is an error} -body {
    vitalnoise::run_deck sky130 tt [file join $cases failed_measure.sp] {} [file join $work measure]
} -returnCodes error -match glob -result {*failed*}

test ngspice-2.3 {a deck that ngspice cannot parse is an error} -body {
    vitalnoise::run_deck sky130 tt [file join $cases garbled.sp] {} [file join $work garbled]
} -returnCodes error -match glob -result {ngspice*}

test ngspice-2.4 {a missing deck is an error} -body {
    vitalnoise::run_deck sky130 tt [file join $cases no_such_deck.sp] {} [file join $work missing]
} -returnCodes error -match glob -result {deck * is missing}

cleanupTests

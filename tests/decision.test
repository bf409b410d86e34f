# ---------------------------------------------------------------------------
# decision.test: decision bench against a hand estimate
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib vitalnoise ngspice.tcl]
source [file join $root tests cases decision hand.tcl]

set netlists [list [file join $root cells sky130 vn_latch.spice] \
                   [file join $root cells sky130 vn_bias.spice]]
set work [file join $root build tests decision]

proc within {value reference tolerance} {
    expr {abs($value / $reference - 1.0) <= $tolerance}
}

# The hand figures of the case file are taken from this operating point;
# a change of sizes must be carried into the case file.
test decision-1.1 {operating point of the hand estimate is current} -body {
    set op [vitalnoise::run_deck sky130 tt [file join $root tests cases decision op.sp] \
        $netlists [file join $work op]]
    list [within [dict get $op gm_n] $hand(gm_n) 0.05] \
         [within [dict get $op gm_p] $hand(gm_p) 0.05] \
         [within [dict get $op g_out] $hand(g_out) 0.20]
} -result {1 1 1}

# 25 % catches a doubled or halved capacitance or gm, and a time taken from
# the rising clock edge, which adds half a period
test decision-1.2 {decision time at tt within 25 % of the hand estimate} -body {
    set figures [vitalnoise::run_deck sky130 tt [file join $root benches decision.sp] \
        $netlists [file join $work tt] {vin_diff 10e-6}]
    set t [dict get $figures t_decide_ns]
    set h [hand_decision_ns]
    if {![within $t $h 0.25]} {
        error "bench $t ns, hand estimate $h ns"
    }
    return ok
} -result ok

cleanupTests

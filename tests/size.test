# ---------------------------------------------------------------------------
# size.test: sizer relations, limits and its second paths
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib vitalnoise vitalnoise.tcl]
set work [file join $root build tests size]
file delete -force $work

proc near {a b tolerance} {
    expr {abs($a / $b - 1) <= $tolerance}
}

# ---------------------------------------------------------------------------
# Relations against hand values
# ---------------------------------------------------------------------------
# Hand values worked on paper for the figures given in each test.

test size-1.1 {offset of eq. (9): 2 mV and 1.5 mV of Vth, 1 % and 2 % of beta} -body {
    set v [vitalnoise::size::offset_sigma 2e-3 0.01 1.5e-3 0.02 30e-6 40e-6 2e-6]
    near $v 4.5216e-3 1e-4
} -result 1

test size-1.2 {offset: the loads count by gm_load / gm_pair, not its inverse} -body {
    set forward [vitalnoise::size::offset_sigma 0 0 1e-3 0 30e-6 40e-6 2e-6]
    set reverse [vitalnoise::size::offset_sigma 0 0 1e-3 0 40e-6 30e-6 2e-6]
    list [near $forward [expr {sqrt(2) * 4 / 3.0 * 1e-3}] 1e-9] \
        [near $reverse [expr {sqrt(2) * 3 / 4.0 * 1e-3}] 1e-9]
} -result {1 1}

test size-1.3 {white density of eq. (12) at 27 C, gamma 2/3, gm 30 uS and 40 uS} -body {
    set paper [vitalnoise::size::paper_density 27 [expr {2 / 3.0}] 30e-6 40e-6 0 0 1]
    near $paper 1.7190e-15 1e-4
} -result 1

test size-1.4 {the tables' form of eq. (12) equals the paper's for 4 kT gamma gm} -body {
    set k 1.380649e-23
    set s [expr {4 * $k * 300.15 * 2 / 3.0}]
    lassign [vitalnoise::size::input_density [expr {$s * 30e-6}] [expr {$s * 40e-6}] 2e-18 1e-18 30e-6] \
        white flicker
    list [near $white [vitalnoise::size::paper_density 27 [expr {2 / 3.0}] 30e-6 40e-6 0 0 1] 1e-9] \
        [near $flicker [expr {2 * 3e-18 / 9e-10}] 1e-9]
} -result {1 1}

test size-1.5 {decision time of 50 fF, gm 40 uS less 1 uS, 10 uV in, 0.3 V out} -body {
    lassign [vitalnoise::size::decision_time 50e-15 40e-6 1e-6 30e-6 0.3 1e-5] tau t
    list [near $tau 1.2821e-9 1e-4] [near $t 13.553e-9 1e-4]
} -result {1 1}

test size-1.6 {loads that do not overcome the output conductance never decide} -body {
    vitalnoise::size::decision_time 50e-15 10e-6 12e-6 30e-6 0.3 1e-5
} -result {Inf Inf}

test size-1.7 {sigma_n: white over 1/(4 tau), 1/f from 2.5 kHz, kT/C referred by g / gm} -body {
    set n [vitalnoise::size::sigma_n 1e-15 1e-12 1e-9 2500 100e-15 40e-6 30e-6 27]
    lmap {name value} {sigma 6.3036e-4 thermal 5.0e-4 flicker 3.3931e-6 ktc 3.8385e-4} {
        near [dict get $n $name] $value 1e-4
    }
} -result {1 1 1 1}

test size-1.8 {sigma_n: a 1/f density that falls as f^-0.5 integrates as a power} -body {
    set n [vitalnoise::size::sigma_n 0 1e-12 1e-9 2500 1.0 40e-6 30e-6 27 0.5]
    list [near [dict get $n flicker] 1.7755e-4 1e-4] [expr {[dict get $n ktc] < 1e-9}]
} -result {1 1}

# ---------------------------------------------------------------------------
# Limits and inputs
# ---------------------------------------------------------------------------

test size-2.1 {targets come from the locked limits} -body {
    set limits [vitalnoise::limits sky130]
    list [dict get [vitalnoise::size::spec $limits decision_time] max] \
        [dict get [vitalnoise::size::spec $limits trimmed_yield] at ratio_max]
} -result {100 0.4}

test size-2.2 {a spec row that the limits lack is an error} -body {
    vitalnoise::size::spec [vitalnoise::limits sky130] no_such_row
} -returnCodes error -result {size: no spec row 'no_such_row' in the locked limits}

test size-2.3 {an unknown kit is an error} -body {
    vitalnoise::size::main nokit
} -returnCodes error -result {unknown kit 'nokit': no kits/nokit.tcl}

test size-2.4 {a kit without design inputs is an error} -body {
    vitalnoise::size::design sg13g2
} -returnCodes error -result {size: no design inputs for kit 'sg13g2'}

test size-2.5 {a finger correction that was not measured is an error} -body {
    vitalnoise::size::shift sky130 tt no_such_role
} -returnCodes error -result {size: no finger correction for no_such_role at tt}

# ---------------------------------------------------------------------------
# Emitted netlists
# ---------------------------------------------------------------------------

set sizes_file [file join $root build sky130 sizes.tcl]

proc sized {} {
    global sizes_file
    if {![file readable $sizes_file]} {error "$sizes_file is missing; make size writes it"}
    set arrays [vitalnoise::size::read_arrays $sizes_file]
    lmap name {sizes predicted trim} {dict get $arrays $name}
}

test size-3.1 {the netlists written from the sizes are the committed ones} -body {
    lassign [sized] sizes
    list [string equal [vitalnoise::size::latch_netlist sky130 $sizes] \
            [string trimright [vitalnoise::read_file [file join $root cells sky130 vn_latch.spice]]]] \
        [string equal [vitalnoise::size::bias_netlist sky130 $sizes] \
            [string trimright [vitalnoise::read_file [file join $root cells sky130 vn_bias.spice]]]]
} -result {1 1}

test size-3.2 {no subcircuit of the project carries m=} -body {
    lassign [sized] sizes
    regexp -nocase {\s(m|mult|nf)=} [vitalnoise::size::latch_netlist sky130 $sizes][vitalnoise::size::bias_netlist sky130 $sizes]
} -result 0

# ---------------------------------------------------------------------------
# Second paths
# ---------------------------------------------------------------------------

test size-4.1 {decision time at tt within 25 % of the extracted decision bench} -body {
    lassign [sized] sizes predicted
    set netlists [lmap c {vn_latch vn_bias} {file join $root build extracted $c.spice}]
    set r [vitalnoise::run_deck sky130 tt [file join $root benches decision.sp] $netlists \
        [file join $work decision]]
    set bench [dict get $r t_decide_ns]
    array set p $predicted
    set sizer [expr {1e9 * $p(tt.t_decide)}]
    puts [format "size-4.1 decision time at tt: sizer %.1f ns, extracted bench %.1f ns" $sizer $bench]
    near $sizer $bench 0.25
} -result 1

test size-4.2 {sigma_os at tt within 25 % of a 16-sample mismatch run of the pair and loads} -body {
    lassign [sized] sizes predicted
    array set p $predicted
    set run [vitalnoise::size::offset_run sky130 tt $sizes [expr {$p(tt.gm_load) / $p(tt.gm_pair)}] \
        [expr {$p(tt.i_tail) / 2}] {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16} [file join $work offset]]
    puts [format "size-4.2 sigma_os at tt: sizer %.2f mV, 16 samples %.2f mV (pair %.2f mV, loads %.2f mV)" \
        [expr {1e3 * $p(tt.sigma_os)}] [expr {1e3 * [dict get $run sigma_os]}] \
        [expr {1e3 * [dict get $run pair]}] [expr {1e3 * [dict get $run load]}]]
    near $p(tt.sigma_os) [dict get $run sigma_os] 0.25
} -result 1

test size-4.3 {the 25 % band by its edges} -body {
    list [near 1.249 1.0 0.25] [near 1.251 1.0 0.25] [near 0.751 1.0 0.25] [near 0.749 1.0 0.25]
} -result {1 0 1 0}

cleanupTests

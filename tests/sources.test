# ---------------------------------------------------------------------------
# sources.test: transient noise sources against .noise
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib vitalnoise vitalnoise.tcl]
set work [file join $root build tests sources]
file delete -force $work
set netlists [lmap c {vn_latch vn_bias} {file join $root cells sky130 $c.spice}]

proc near {a b tolerance} {
    expr {abs($a / $b - 1) <= $tolerance}
}

# ---------------------------------------------------------------------------
# Source values
# ---------------------------------------------------------------------------

test sources-1.1 {white: 4e-15 V^2/Hz at a step of 0.25 ns is 2.828 mV rms} -body {
    set v [vitalnoise::sources::values 4e-15 0 1e5 1e8 0.25e-9]
    list [near [dict get $v white_sigma] 2.8284e-3 1e-4] [llength [dict get $v sections]]
} -result {1 0}

test sources-1.2 {the 1/f bank follows K / f within 1.5 dB over its inner decades} -body {
    set v [vitalnoise::sources::values 0 1e-9 1e3 1e8 0.25e-9]
    set worst 0.0
    foreach f {1e4 3e4 1e5 3e5 1e6 3e6 1e7} {
        set db [expr {10 * log10([vitalnoise::sources::density $v $f] / (1e-9 / $f))}]
        set worst [expr {max($worst, abs($db))}]
    }
    list [llength [dict get $v sections]] [expr {$worst < 1.5}]
} -result {6 1}

test sources-1.3 {the white density comes back from the values} -body {
    set v [vitalnoise::sources::values 3e-15 0 1e5 1e8 0.2e-9]
    near [vitalnoise::sources::density $v 1e6] 3e-15 1e-9
} -result 1

test sources-1.4 {garbled or missing values fail} -body {
    lmap args {{x 0 1e5 1e8 1e-9} {1e-15 -1 1e5 1e8 1e-9} {1e-15 0 1e8 1e5 1e-9} {1e-15 0 1e5 1e8 0}} {
        catch {vitalnoise::sources::values {*}$args} message
        set message
    }
} -result {{sources: white 'x' is not a number of zero or more} {sources: flicker '-1' is not a number of zero or more} {sources: need ts > 0 and 0 < f_low < f_high (ts 1e-9, f_low 1e8, f_high 1e5)} {sources: need ts > 0 and 0 < f_low < f_high (ts 0, f_low 1e5, f_high 1e8)}}

test sources-1.5 {an unknown form fails} -body {
    vitalnoise::sources::lines [vitalnoise::sources::values 1e-15 0 1e5 1e8 1e-9] nin pink
} -returnCodes error -result {sources: unknown form 'pink', trrandom or trnoise}

test sources-1.6 {the static band by its edges, and twice the power fails} -body {
    list [vitalnoise::sources::static_within 1.42] [vitalnoise::sources::static_within 1.44] \
        [vitalnoise::sources::static_within 0.70] [vitalnoise::sources::static_within 0.69] \
        [vitalnoise::sources::static_within 2.0] [vitalnoise::sources::static_within 0.5] \
        [catch {vitalnoise::sources::static_within nan}]
} -result {1 0 1 0 0 0 1}

# ---------------------------------------------------------------------------
# Static check: reset held, transient variance against .noise
# ---------------------------------------------------------------------------

# trnoise does not repeat between runs, so its ratio is printed as a score
# and only the repeatable trrandom form is held to the band
foreach corner {tt ss_lv_cold} {
    foreach form {trrandom trnoise} {
        test sources-2.$corner.$form "static check at $corner, $form" -body {
            set r [vitalnoise::sources::static_check sky130 $corner $netlists $form \
                [file join $work $corner]]
            puts [format "sources-2 %s %s: white %.3g V^2/Hz, 1/f %.3g V^2/Hz at 1 Hz,\
                variance %.4g V^2 transient, %.4g V^2 .noise, ratio %.3f" $corner $form \
                [dict get $r white] [dict get $r flicker] [dict get $r transient] [dict get $r noise] \
                [dict get $r ratio]]
            if {$form eq "trnoise"} {
                expr {[dict get $r ratio] > 0}
            } else {
                vitalnoise::sources::static_within [dict get $r ratio]
            }
        } -result 1
    }
}

test sources-3.1 {a missing netlist fails the static check} -body {
    vitalnoise::sources::static_check sky130 tt [list [file join $root no_such.spice]] trrandom \
        [file join $work missing]
} -returnCodes error -match glob -result {ngspice*}

test sources-3.2 {a corner outside the locked limits fails} -body {
    vitalnoise::sources::static_check sky130 nocorner $netlists trrandom [file join $work nocorner]
} -returnCodes error -result {sky130: no corner 'nocorner' in the locked limits}

# ---------------------------------------------------------------------------
# Merged fingers
# ---------------------------------------------------------------------------

test sources-3.3 {fingers merge into one instance with m} -body {
    vitalnoise::sources::merge_fingers "* cell\nXMP8a d g s b pch w=1 l=1\nXMP8b d g s b pch w=1 l=1\nXMN6 a b c d nch w=2 l=1"
} -result "* cell\nXMP8 d g s b pch w=1 l=1 m=2\nXMN6 a b c d nch w=2 l=1"

test sources-3.4 {fingers that differ do not merge} -body {
    vitalnoise::sources::merge_fingers "XMP8a d g s b pch w=1 l=1\nXMP8b d g s b pch w=2 l=1"
} -returnCodes error -result {merge: finger MP8b differs from the first finger}

test sources-3.5 {merged cells decide as the fingered ones at tt} -body {
    set merged {}
    foreach n $netlists {
        set path [file join $work merged [file tail $n]]
        file mkdir [file dirname $path]
        vitalnoise::write_file $path [vitalnoise::sources::merge_fingers [vitalnoise::read_file $n]]
        lappend merged $path
    }
    set bench [file join $root benches decision.sp]
    set a [dict get [vitalnoise::run_deck sky130 tt $bench $netlists [file join $work fingered]] t_decide_ns]
    set b [dict get [vitalnoise::run_deck sky130 tt $bench $merged [file join $work merged run]] t_decide_ns]
    puts [format "sources-3.5 decision time at tt: fingered %.4f ns, merged %.4f ns" $a $b]
    near $a $b 1e-4
} -result 1

# ---------------------------------------------------------------------------
# Second path of sigma_n: the slope of P1 at tt
# ---------------------------------------------------------------------------

test sources-4.1 {the P1 fit gives back a known sigma and offset} -body {
    set shares {}
    foreach x {-1e-3 -0.33e-3 0.33e-3 1e-3} {
        lappend shares $x [vitalnoise::trim::phi [expr {($x - 0.1e-3) / 0.6e-3}]]
    }
    set fit [vitalnoise::sources::fit_p1 $shares 50 0.5e-3]
    list [near [dict get $fit sigma] 0.6e-3 0.01] [near [dict get $fit vos] 0.1e-3 0.05]
} -result {1 1}

test sources-4.2 {fitted sigma_n at tt within 25 % of the .noise prediction} -body {
    set predicted [vitalnoise::noise::read_predicted sky130 [file join $root build sky130 sizes.tcl]]
    set n [vitalnoise::noise::sigma_n sky130 tt $netlists [file join $work slope noise] $predicted]
    set row [lmap key {corner sigma_n thermal flicker ktc white_density flicker_density} {dict get $n $key}]
    set r [vitalnoise::sources::slope_run sky130 $netlists $row 50 1 [file join $work slope run]]
    puts [format "sources-4.2 tt: P1 fit sigma_n %.3f mV, offset %+.3f mV, .noise %.3f mV;\
        shares %s; %.3f s a decision" [expr {1e3 * [dict get $r sigma]}] [expr {1e3 * [dict get $r vos]}] \
        [expr {1e3 * [dict get $r predicted]}] [lmap {x p} [dict get $r shares] {set p}] \
        [dict get $r per_decision]]
    near [dict get $r sigma] [dict get $r predicted] 0.25
} -result 1

test sources-4.3 {windowed sources on the extracted cells: fit within 25 %, and their cost} -body {
    set predicted [vitalnoise::noise::read_predicted sky130 [file join $root build sky130 sizes.tcl]]
    set n [vitalnoise::noise::sigma_n sky130 tt $netlists [file join $work window noise] $predicted]
    set row [lmap key {corner sigma_n thermal flicker ktc white_density flicker_density} {dict get $n $key}]
    set extracted [lmap c {vn_latch vn_bias} {file join $root build extracted $c.spice}]
    set r [vitalnoise::sources::slope_run sky130 $extracted $row 50 1 [file join $work window run] windowed]
    puts [format "sources-4.3 tt, extracted, windowed: P1 fit sigma_n %.3f mV, offset %+.3f mV,\
        .noise %.3f mV; %.3f s a decision" [expr {1e3 * [dict get $r sigma]}] \
        [expr {1e3 * [dict get $r vos]}] [expr {1e3 * [dict get $r predicted]}] [dict get $r per_decision]]
    near [dict get $r sigma] [dict get $r predicted] 0.25
} -result 1

test sources-4.4 {the windowed source is zero outside its windows and repeats} -body {
    set v [vitalnoise::sources::values 3e-15 1e-10 2.5e3 1e7 1e-9]
    dict set v ktc_sigma 0.3e-3
    set a [vitalnoise::sources::windowed_pwl $v 200e-9 2 5e-9 15e-9 1]
    set b [vitalnoise::sources::windowed_pwl $v 200e-9 2 5e-9 15e-9 1]
    regexp {pwl\((.*)\)} $a -> points
    set outside 1
    foreach {t x} $points {
        set phase [expr {fmod($t, 200e-9)}]
        if {($phase < 94.9e-9 || $phase > 115.1e-9) && $x != 0} {set outside 0}
    }
    list [string equal $a $b] $outside [expr {[llength $points] / 2}]
} -result {1 1 85}

cleanupTests

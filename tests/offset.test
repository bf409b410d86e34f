# ---------------------------------------------------------------------------
# offset.test: systematic offset of the drawn latch
# ---------------------------------------------------------------------------
# The offset that the layout adds must stay under 50 uV, a tenth of the
# smallest sigma_n expected (0.5 mV). An asymmetric clock route gave 142 uV.
# The same holds with vn_trim at a zero code in either sign, where the bus
# that TS joins to one output must be matched on the other.

package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib vitalnoise ngspice.tcl]
source [file join $root tests listed.tcl]

set bench     [file join $root benches offset.sp]
set zero      [file join $root benches trim_zero.sp]
set memory    [file join $root benches trim_memory.sp]
set bias      [file join $root cells sky130 vn_bias.spice]
set extracted [file join $root build extracted]
set work      [file join $root build tests offset]
set limit_uv  50.0

proc offset_uv {corner netlists run {params {}}} {
    global bench work
    dict get [vitalnoise::run_deck sky130 $corner $bench $netlists [file join $work $run] $params] vos_uv
}

proc zero_uv {corner netlists run sign} {
    global zero work
    dict get [vitalnoise::run_deck sky130 $corner $zero $netlists [file join $work $run] \
        [dict create code_sign $sign]] vos_uv
}

# Balancing input of the second decision after a first one forced by PRIOR
proc memory_uv {corner netlists run prior code} {
    global memory work
    set params [dict create prior $prior]
    for {set k 0} {$k < 8} {incr k} {dict set params t$k [expr {([lindex $code 0] >> $k) & 1}]}
    dict set params ts [lindex $code 1]
    dict get [vitalnoise::run_deck sky130 $corner $memory $netlists [file join $work $run] $params] vos_uv
}

proc offset_ok {vos_uv} {
    global limit_uv
    expr {abs($vos_uv) <= $limit_uv}
}

# The schematic latch renamed, under the skew wrapper of tests/cases/offset
proc skewed {} {
    global root work
    file mkdir $work
    set core [file join $work vn_latch_core.spice]
    set text [vitalnoise::read_file [file join $root cells sky130 vn_latch.spice]]
    set text [regsub -all -line {^(\.subckt|\.ends) vn_latch\M} $text {\1 vn_latch_core}]
    set fd [open $core w]
    puts $fd $text
    close $fd
    list $core [file join $root tests cases offset skew.spice]
}

# ---------------------------------------------------------------------------
# Drawn latch
# ---------------------------------------------------------------------------

foreach corner {tt ss_lv_cold} {
    test offset-1.$corner "extracted latch within 50 uV at $corner" -body {
        set vos [offset_uv $corner [list [file join $extracted vn_latch.spice] \
            [file join $extracted vn_bias.spice]] extracted_$corner]
        puts "offset of the extracted latch at $corner: [format %.1f $vos] uV"
        if {![offset_ok $vos]} {error "offset $vos uV"}
        return ok
    } -result ok
}

# ---------------------------------------------------------------------------
# Check of the check, at its limit
# ---------------------------------------------------------------------------

test offset-2.1 {a 45 uV input offset is measured and passes} -body {
    set vos [offset_uv tt [concat [skewed] [list $bias]] skew45 {skew 45e-6}]
    list [expr {abs($vos - 45.0) < 1.0}] [offset_ok $vos]
} -result {1 1}

test offset-2.2 {a 55 uV input offset fails} -body {
    set vos [offset_uv tt [concat [skewed] [list $bias]] skew55 {skew 55e-6}]
    list [expr {abs($vos - 55.0) < 1.0}] [offset_ok $vos]
} -result {1 0}

test offset-2.3 {a negative offset past the limit fails} -body {
    offset_ok [offset_uv tt [concat [skewed] [list $bias]] skew_neg55 {skew -55e-6}]
} -result 0

# ---------------------------------------------------------------------------
# Drawn latch with the trim at zero
# ---------------------------------------------------------------------------

foreach corner {tt ss_lv_cold} {
    foreach sign {0 1} {
        test offset-3.$corner.$sign "extracted latch and trim, TS $sign, within 50 uV at $corner" -body {
            set vos [zero_uv $corner [lmap c {vn_latch vn_bias vn_trim} {file join $extracted $c.spice}] \
                zero_${corner}_$sign $sign]
            puts "offset of the extracted latch with vn_trim at zero, TS $sign, $corner: [format %.1f $vos] uV"
            if {![offset_ok $vos]} {error "offset $vos uV"}
            return ok
        } -result ok
    }
}

# The schematic trim without the matching bus SX and its keeper, so that S
# and its keeper load one output alone; the latch is then offset beyond
# the bisection's 5 mV
test offset-3.4 {a trim without the bus SX fails at tt} -body {
    file mkdir $work
    set lines {}
    foreach line [split [vitalnoise::read_file [file join $root cells sky130 vn_trim.spice]] \n] {
        if {[regexp {^XM(X|KX)} $line]} continue
        lappend lines $line
    }
    if {[llength $lines] != [llength [split [vitalnoise::read_file [file join $root cells sky130 vn_trim.spice]] \n]] - 11} {
        error "the trim netlist does not hold the eleven devices of SX and its keeper"
    }
    set trim [file join $work vn_trim_no_sx.spice]
    vitalnoise::write_file $trim [join $lines \n]
    set netlists [list [file join $root cells sky130 vn_latch.spice] $bias $trim]
    set high [zero_uv tt $netlists no_sx_1 1]
    set low  [zero_uv tt $netlists no_sx_0 0]
    puts "offset of the schematic latch with a trim without SX at tt: TS 1 [format %.1f $high] uV,\
        TS 0 [format %.1f $low] uV"
    list [offset_ok $high] [offset_ok $low] [expr {$high < 0 && $low > 0}]
} -result {0 0 1}

# ---------------------------------------------------------------------------
# Memory of the previous decision
# ---------------------------------------------------------------------------
# A node of the trim that follows an output through a decision and is not
# restored by the next release shifts the balance toward repeating the bit.
# The shift between a first decision forced high and one forced low must
# stay within the same 50 uV; at P1 near one half it makes the lag-1
# autocorrelation about 0.4 times the shift over sigma_n.

foreach corner {tt ss_lv_cold} {
    foreach {name code} {zero {0 0} code16 {16 1}} {
        test offset-4.$corner.$name "extracted latch and trim at code $code, memory within 50 uV at $corner" -body {
            set netlists [lmap c {vn_latch vn_bias vn_trim} {file join $extracted $c.spice}]
            set high [memory_uv $corner $netlists memory_${corner}_${name}_high 5e-3 $code]
            set low  [memory_uv $corner $netlists memory_${corner}_${name}_low -5e-3 $code]
            set shift [expr {$low - $high}]
            set detail [format "balance %.1f uV after a high decision, %.1f uV after a low one,\
                shift %.1f uV against 50 uV" $high $low $shift]
            puts "memory of the extracted latch and trim at $corner, code $code: $detail"
            listed_miss vitalnoise:trim:memory:$corner:$name [offset_ok $shift] $detail
        } -result 1
    }
}

test offset-4.latch {the latch alone keeps no memory at tt} -body {
    global root extracted work
    set deck [vitalnoise::read_file $memory]
    regsub -line {^xtrim .*$} $deck "" deck
    regsub -all -line {^vt[0-7s] .*$} $deck "" deck
    file mkdir $work
    set alone [file join $work trim_memory_alone.sp]
    vitalnoise::write_file $alone $deck
    set netlists [lmap c {vn_latch vn_bias} {file join $extracted $c.spice}]
    set high [dict get [vitalnoise::run_deck sky130 tt $alone $netlists [file join $work alone_high] \
        {prior 5e-3}] vos_uv]
    set low [dict get [vitalnoise::run_deck sky130 tt $alone $netlists [file join $work alone_low] \
        {prior -5e-3}] vos_uv]
    puts [format "memory of the extracted latch alone at tt: shift %.1f uV" [expr {$low - $high}]]
    offset_ok [expr {$low - $high}]
} -result 1

cleanupTests

# ---------------------------------------------------------------------------
# offset.test: systematic offset of the drawn latch
# ---------------------------------------------------------------------------
# The offset that the layout adds must stay under 50 uV, a tenth of the
# smallest sigma_n expected (0.5 mV). An asymmetric clock route gave 142 uV.

package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib vitalnoise ngspice.tcl]

set bench     [file join $root benches offset.sp]
set bias      [file join $root cells sky130 vn_bias.spice]
set extracted [file join $root build extracted]
set work      [file join $root build tests offset]
set limit_uv  50.0

proc offset_uv {corner netlists run {params {}}} {
    global bench work
    dict get [vitalnoise::run_deck sky130 $corner $bench $netlists [file join $work $run] $params] vos_uv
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

cleanupTests

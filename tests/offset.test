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
source [file join $root lib vitalnoise vitalnoise.tcl]
source [file join $root tests listed.tcl]

set bench     [file join $root benches offset.sp]
set zero      [file join $root benches trim_zero.sp]
set balance   [file join $root benches trim_balance.sp]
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

# The schematic trim without the matching bus SX and the clamps that join
# it to S, so that S loads one output alone
test offset-3.4 {a trim without the bus SX fails at tt} -body {
    file mkdir $work
    set schematic [file join $root cells sky130 vn_trim.spice]
    set nbits [vitalnoise::trim_netlist_bits [list $schematic]]
    set lines {}
    foreach line [split [vitalnoise::read_file $schematic] \n] {
        if {[regexp {^XM(X|L)} $line]} continue
        lappend lines $line
    }
    if {[llength $lines] != [llength [split [vitalnoise::read_file $schematic] \n]] - $nbits - 4} {
        error "the trim netlist does not hold the [expr {$nbits + 2}] devices of SX and the two clamps"
    }
    set trim [file join $work vn_trim_no_sx.spice]
    vitalnoise::write_file $trim [join $lines \n]
    set netlists [list [file join $root cells sky130 vn_latch.spice] $bias $trim]
    set high [zero_uv tt $netlists no_sx_1 1]
    set low  [zero_uv tt $netlists no_sx_0 0]
    puts "offset of the schematic latch with a trim without SX at tt: TS 1 [format %.1f $high] uV,\
        TS 0 [format %.1f $low] uV"
    list [offset_ok $high] [offset_ok $low]
} -result {0 0}

# ---------------------------------------------------------------------------
# Memory of the previous decisions
# ---------------------------------------------------------------------------
# A node of the trim that follows an output through a decision and is not
# restored by the next release shifts the balance toward repeating the bit.
# The shift between six priors forced high and six forced low must stay
# within 50 uV; at P1 near one half it makes the lag-1 autocorrelation
# about 0.4 times the shift over sigma_n. Full scale of both signs at three
# corners and two inner codes at ss_lv_cold run here; bin/vitalnoise memory
# runs every code of both signs at every corner. The codes follow the bit
# count of the sizes.

proc memory_cases {} {
    global root
    set sizes [file join $root build sky130 sizes.tcl]
    set nbits [dict get [vitalnoise::dac::read_sizes sky130 $sizes {}] trim trim_nbits]
    set full [vitalnoise::dac::full_code $nbits]
    set cases {}
    foreach corner {ss_lv_cold tt_lv ff_hv_hot} {
        foreach sign {1 0} {lappend cases [list $corner $full $sign]}
    }
    lappend cases {ss_lv_cold 16 1} [list ss_lv_cold [vitalnoise::dac::msb_code $nbits] 1]
}

# A sizes file that can't be read leaves no cases, and fails here
if {[catch {memory_cases} memory_cases]} {
    test offset-4.sizes {the memory cases follow the bit count of the sizes} -body {
        error $memory_cases
    } -result ok
    set memory_cases {}
}

# Every case at once, side by side, on the extracted cells
proc memory_results {} {
    global memory_cache memory_cases extracted work root
    if {![info exists memory_cache]} {
        set sizes [file join $root build sky130 sizes.tcl]
        set inputs [vitalnoise::dac::read_sizes sky130 $sizes {ss_lv_cold tt_lv ff_hv_hot}]
        set netlists [lmap c {vn_latch vn_bias vn_trim} {file join $extracted $c.spice}]
        set memory_cache [vitalnoise::memory::measure sky130 $inputs $memory_cases $netlists \
            [file join $work memory]]
    }
    return $memory_cache
}

foreach case $memory_cases {
    lassign $case corner code sign
    test offset-4.$corner.$code.ts$sign "extracted latch and trim at code $code, TS $sign, memory\
            after six priors within 50 uV at $corner" -body {
        set figures [dict get [memory_results] $case]
        set line [vitalnoise::memory::line $case $figures]
        puts $line
        listed_miss [vitalnoise::memory::key {*}$case] [dict get $figures met] $line
    } -result 1
}

# The balance deck without the trim: the latch and bias alone
test offset-4.latch {the latch alone keeps no memory at tt} -body {
    global root extracted work balance
    set deck [vitalnoise::read_file $balance]
    if {![regsub {\n\* begin trim bits\n.*\n\* end trim bits\n} $deck "\n" deck]} {
        error "$balance holds no trim bits block"
    }
    regsub -all -line {^v(code|ts) .*$} $deck "" deck
    file mkdir $work
    set alone [file join $work trim_balance_alone.sp]
    vitalnoise::write_file $alone $deck
    set netlists [lmap c {vn_latch vn_bias} {file join $extracted $c.spice}]
    set result {}
    foreach {name prior} {high 5e-3 low -5e-3} {
        lappend result [dict get [vitalnoise::run_deck sky130 tt $alone $netlists \
            [file join $work alone_$name] [dict create prior $prior center 0 span 2e-4 \
            halvings 8]] balance_uv]
    }
    lassign $result high low
    puts [format "memory of the extracted latch alone at tt: shift %.1f uV" [expr {$low - $high}]]
    offset_ok [expr {$low - $high}]
} -result 1

# ---------------------------------------------------------------------------
# Check of the memory check
# ---------------------------------------------------------------------------

test offset-5.1 {a shift at the limit passes, just past it fails, in both orders} -body {
    lmap pair {{0.0 50e-6} {0.0 50.1e-6} {50e-6 0.0} {50.1e-6 0.0} {-1e-3 -0.951e-3}} {
        lindex [vitalnoise::memory::judge_shift {*}$pair] 1
    }
} -result {1 0 1 0 1}

test offset-5.2 {the shift is the balance after low priors less that after high ones} -body {
    format %.1f [expr {1e6 * [lindex [vitalnoise::memory::judge_shift -30.0e-3 -29.98e-3] 0]}]
} -result 20.0

test offset-5.3 {a garbled or missing balance fails} -body {
    list [catch {vitalnoise::memory::judge_shift x 0.0} a] $a \
        [catch {vitalnoise::memory::judge_shift 0.0 {}} b] $b \
        [catch {vitalnoise::memory::balance [file join $work no_such_run]} c] [string match *missing $c]
} -result {1 {memory: balance 'x' is not a number} 1 {memory: balance '' is not a number} 1 1}

test offset-5.4 {the predicted balance takes the sign of TS, the gain and gm} -body {
    set inputs {trim {trim_lsb_current 4e-9} corners {tt {gain 1.1 gm_pair 4e-5}}}
    list [format %.4f [expr {1e3 * [vitalnoise::memory::predicted $inputs tt 100 1]}]] \
        [format %.4f [expr {1e3 * [vitalnoise::memory::predicted $inputs tt 100 0]}]] \
        [format %.4f [expr {1e3 * [vitalnoise::memory::span 1e-3]}]] \
        [format %.4f [expr {1e3 * [vitalnoise::memory::span -20e-3]}]]
} -result {-11.0000 11.0000 0.6000 3.0000}

test offset-5.7 {the halvings bring a window to a step of at most 2 uV, and no finer} -body {
    set result {}
    foreach span {150e-6 0.6e-3 7e-3} {
        set n [vitalnoise::memory::halvings $span]
        lappend result $n [expr {2.0 * $span / 2 ** $n <= 2e-6 && 2.0 * $span / 2 ** ($n - 1) > 2e-6}]
    }
    lappend result [catch {vitalnoise::memory::halvings 0.0}]
} -result {8 1 10 1 13 1 1}

test offset-5.5 {a bisection whose balance lies outside its window fails} -body {
    set netlists [lmap c {vn_latch vn_bias} {file join $root cells sky130 $c.spice}]
    lappend netlists [file join $root build sky130 cells vn_trim.spice]
    vitalnoise::run_deck sky130 tt $balance $netlists [file join $work outside] \
        {code 16 ts 1 kpri 1 center 1e-3 span 0.5e-3 halvings 3}
} -returnCodes error -match glob -result {ngspice: * trim_balance: error, the balance lies under the window}

test offset-5.8 {the table's codes follow the bit count} -body {
    lmap nbits {8 7 5 4} {vitalnoise::memory::codes $nbits}
} -result {{0 16 128 255} {0 16 64 127} {0 16 31} {0 8 15}}

test offset-5.9 {a missing or garbled bit count fails} -body {
    lmap nbits {{} 7.5 seven 11} {
        catch {vitalnoise::memory::codes $nbits} message
        set message
    }
} -result {{dac: trim: '' is not a bit count of 2 to 10} {dac: trim: '7.5' is not a bit count of 2 to 10} {dac: trim: 'seven' is not a bit count of 2 to 10} {dac: trim: '11' is not a bit count of 2 to 10}}

# Sizes of 7 bits against the extracted trim of 8, and a code past full
# scale: both stop before any run
test offset-5.10 {a trim of other bits than the sizes, or a code past full scale, fails} -body {
    set netlists [lmap c {vn_latch vn_bias vn_trim} {file join $extracted $c.spice}]
    set nbits [vitalnoise::trim_netlist_bits $netlists]
    set other [expr {$nbits == 7 ? 8 : 7}]
    set inputs [dict create trim [dict create trim_nbits $other]]
    list [catch {vitalnoise::memory::measure sky130 $inputs {{tt 16 1}} $netlists \
            [file join $work mismatched]} a] \
        [expr {$a eq "memory: the sizes give $other bits and the vn_trim netlist $nbits"}] \
        [catch {vitalnoise::memory::measure sky130 [dict create trim [dict create trim_nbits $nbits]] \
            [list [list tt [expr {1 << $nbits}] 1]] $netlists [file join $work past]} b] \
        [string match "memory: code '[expr {1 << $nbits}]' of case * is not one of 0 to *" $b]
} -result {1 1 1 1}

test offset-5.6 {the table puts each case under its corner and marks one not run} -body {
    set result [dict create {tt 16 1} {shift 2e-6} {tt 16 0} {shift -1.5e-6} {ff 16 1} {shift 3e-6}]
    lrange [vitalnoise::memory::table $result {tt ff} {16} T] 4 end
} -result {{   * - Code, sign} {     - tt (uV)} {     - ff (uV)} {   * - 16, TS 1} {     - 2.0} {     - 3.0} {   * - 16, TS 0} {     - -1.5} {     - -}}

cleanupTests

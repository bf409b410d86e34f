# ---------------------------------------------------------------------------
# memory.tcl: shift of the balance after forced priors
# ---------------------------------------------------------------------------

namespace eval vitalnoise::memory {
    # priors and their input; the bisections: the first around the predicted
    # balance, the second around the first's result, each down to a step of
    # resolution. A finer step can land within nanovolts of the balance,
    # where the latch does not decide within the period.
    variable priors       6
    variable prior        5e-3
    variable window       0.15
    variable window_floor 0.6e-3
    variable narrow       150e-6
    variable resolution   2e-6

    # the shift allowed between priors forced high and forced low
    variable limit 50e-6

    # inner code of the full table, under the MSB
    variable inner 16
}

# ---------------------------------------------------------------------------
# Cases
# ---------------------------------------------------------------------------

# Codes of the full table for a trim of NBITS: 0, the inner code where it
# lies under the MSB, the MSB alone and full scale
proc vitalnoise::memory::codes {nbits} {
    variable inner
    set msb [vitalnoise::dac::msb_code $nbits]
    set codes {0}
    if {$inner < $msb} {lappend codes $inner}
    lappend codes $msb [vitalnoise::dac::full_code $nbits]
}

# Key of a case in signoff/pending
proc vitalnoise::memory::key {corner code sign} {
    format "vitalnoise:trim:memory:%s:%d:ts%d" $corner $code $sign
}

# Balance that the sizer predicts for CODE of sign TS at CORNER: the code's
# current over gm_pair times the trim's gain, negative when TS feeds OUTP
proc vitalnoise::memory::predicted {inputs corner code sign} {
    set trim [dict get $inputs trim]
    set volts [expr {$code * [dict get $trim trim_lsb_current] \
        * [dict get $inputs corners $corner gain] / [dict get $inputs corners $corner gm_pair]}]
    expr {$sign ? -$volts : $volts}
}

# Half-width of the first bisection's window
proc vitalnoise::memory::span {balance} {
    variable window
    variable window_floor
    expr {max($window_floor, $window * abs($balance))}
}

# Halvings that bring a window of +-SPAN down to the resolution
proc vitalnoise::memory::halvings {span} {
    variable resolution
    if {!($span > 0.0)} {error "memory: window '$span' is not positive"}
    expr {max(1, int(ceil(log(2.0 * $span / $resolution) / log(2.0))))}
}

# Shift of one case from its two balances, in volts, and whether it is met
proc vitalnoise::memory::judge_shift {high low} {
    variable limit
    foreach value [list $high $low] {
        if {![string is double -strict $value]} {error "memory: balance '$value' is not a number"}
    }
    set shift [expr {$low - $high}]
    list $shift [expr {abs($shift) <= $limit}]
}

# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

# The balance deck of one bisection
proc vitalnoise::memory::deck {kit corner netlists code sign prior center span halvings} {
    variable priors
    vitalnoise::compose_deck $kit $corner [file join $vitalnoise::root benches trim_balance.sp] \
        $netlists [dict create code $code ts $sign kpri $priors prior $prior center $center \
        span $span halvings $halvings]
}

proc vitalnoise::memory::balance {dir} {
    set log [file join $dir run.log]
    if {![file readable $log]} {error "memory: $log is missing"}
    set r [vitalnoise::log_figures $log]
    if {![dict exists $r balance_uv]} {error "memory: no balance_uv in $log"}
    expr {1e-6 * [dict get $r balance_uv]}
}

# Every case {corner code sign} with the netlists, into OUT: the balance
# after priors forced high is bisected around the prediction, then the
# balance after priors forced low around it. Returns a dict by case of
# high, low, shift, met and run.
proc vitalnoise::memory::measure {kit inputs cases netlists out {jobs ""}} {
    variable prior
    variable narrow
    if {$jobs eq ""} {set jobs [vitalnoise::cores]}
    if {![llength $cases]} {error "memory: no cases"}
    set full [vitalnoise::dac::full_code [vitalnoise::trim_bits_match \
        [dict get $inputs trim trim_nbits] $netlists memory]]
    foreach case $cases {
        set code [lindex $case 1]
        if {![string is digit -strict $code] || $code > $full} {
            error "memory: code '$code' of case '$case' is not one of 0 to $full"
        }
    }

    set queue {}
    foreach case $cases {
        lassign $case corner code sign
        set center [predicted $inputs $corner $code $sign]
        set dir [file join $out $corner ${code}_ts$sign high]
        file mkdir $dir
        set span [span $center]
        vitalnoise::write_file [file join $dir run.sp] [deck $kit $corner $netlists $code $sign \
            $prior $center $span [halvings $span]]
        lappend queue $case/high [list spice $kit $dir]
    }
    vitalnoise::dac::run_jobs $queue $jobs

    set queue {}
    foreach case $cases {
        lassign $case corner code sign
        set high [balance [file join $out $corner ${code}_ts$sign high]]
        set dir [file join $out $corner ${code}_ts$sign low]
        file mkdir $dir
        vitalnoise::write_file [file join $dir run.sp] [deck $kit $corner $netlists $code $sign \
            [expr {-$prior}] $high $narrow [halvings $narrow]]
        lappend queue $case/low [list spice $kit $dir]
    }
    vitalnoise::dac::run_jobs $queue $jobs

    set result [dict create]
    foreach case $cases {
        lassign $case corner code sign
        set dir [file join $out $corner ${code}_ts$sign]
        set high [balance [file join $dir high]]
        set low [balance [file join $dir low]]
        lassign [judge_shift $high $low] shift met
        dict set result $case [dict create high $high low $low shift $shift met $met \
            run [vitalnoise::dac::relative $dir]]
    }
    return $result
}

# ---------------------------------------------------------------------------
# Table
# ---------------------------------------------------------------------------

# One line a case for the log
proc vitalnoise::memory::line {case figures} {
    lassign $case corner code sign
    format "memory %-11s code %3d TS %d: balance %9.1f uV after priors high, %9.1f uV after\
        priors low, shift %6.1f uV" $corner $code $sign [expr {1e6 * [dict get $figures high]}] \
        [expr {1e6 * [dict get $figures low]}] [expr {1e6 * [dict get $figures shift]}]
}

# The shift of every code and sign at every corner as an RST table
proc vitalnoise::memory::table {result corners codes title} {
    variable limit
    set rows {}
    foreach code $codes {
        foreach sign {1 0} {
            set row [list "$code, TS $sign"]
            foreach corner $corners {
                set case [list $corner $code $sign]
                if {![dict exists $result $case]} {
                    lappend row "-"
                    continue
                }
                lappend row [format %.1f [expr {1e6 * [dict get $result $case shift]}]]
            }
            lappend rows $row
        }
    }
    vitalnoise::size::rst_table $title [concat [list "Code, sign"] \
        [lmap c $corners {format "%s (uV)" $c}]] $rows
}

# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

# Every code and sign at every corner on the extracted cells
proc vitalnoise::memory::main {kit} {
    variable priors
    variable limit
    vitalnoise::load_kit $kit
    if {$kit ne "sky130"} {error "memory $kit: vn_trim is generated for sky130 only"}
    set out [file join $vitalnoise::root build $kit memory]
    file delete -force $out
    file mkdir $out
    set sizes [file join $vitalnoise::root build $kit sizes.tcl]
    set corners [lmap c [vitalnoise::corners $kit] {dict get $c name}]
    set inputs [vitalnoise::dac::read_sizes $kit $sizes $corners]
    set extracted [file join $vitalnoise::root build extracted]
    set netlists [lmap cell {vn_latch vn_bias vn_trim} {file join $extracted $cell.spice}]
    foreach netlist $netlists {
        if {![file readable $netlist]} {
            error "memory $kit: $netlist is missing; make extracted writes it"
        }
    }
    set codes [codes [dict get $inputs trim trim_nbits]]
    set cases {}
    foreach corner $corners {
        foreach code $codes {
            foreach sign {1 0} {lappend cases [list $corner $code $sign]}
        }
    }
    puts "memory $kit: [llength $cases] cases, each two bisections after $priors priors"
    set start [clock seconds]
    set result [measure $kit $inputs $cases $netlists $out]
    set seconds [expr {[clock seconds] - $start}]

    set date [clock format [clock seconds] -format %Y-%m-%d]
    set lines [list ".. memory.rst: generated by bin/vitalnoise memory $kit\
        (lib/vitalnoise/memory.tcl); do not edit" "" \
        "Table 3b gives the shift of the balancing input between $priors priors forced high and\
        $priors forced low, on the extracted latch, bias and trim with 20 fF on each output, from a\
        run of ``bin/vitalnoise memory $kit`` ($seconds s) on $date (build/$kit/memory). The limit\
        is [format %.0f [expr {1e6 * $limit}]] uV."]
    lappend lines {*}[table $result $corners $codes \
        "Table 3b. Memory after $priors priors, extracted cells"]
    vitalnoise::write_file [file join $out memory.rst] [join $lines \n]

    set rows [vitalnoise::pending_rows]
    set problems {}
    dict for {case figures} $result {
        puts [line $case $figures]
        set key [key {*}$case]
        set listed [expr {$key in $rows}]
        if {[dict get $figures met] && $listed} {
            lappend problems "$key is met; remove its row from signoff/pending"
        } elseif {![dict get $figures met] && !$listed} {
            lappend problems "[line $case $figures], over [format %.0f [expr {1e6 * $limit}]] uV"
        } elseif {![dict get $figures met]} {
            puts "listed miss $key"
        }
    }
    puts "memory $kit: wrote [file join build $kit memory memory.rst]"
    if {[llength $problems]} {
        error "memory $kit: [llength $problems] cases outside the limit or wrongly listed:\n \
            [join $problems "\n  "]"
    }
}

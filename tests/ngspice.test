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

# ---------------------------------------------------------------------------
# Trim bits block
# ---------------------------------------------------------------------------

# A stand-in vn_trim of NBITS whose OUTP carries the code of its pins
proc stub_trim {nbits {pins ""}} {
    global work
    file mkdir $work
    if {$pins eq ""} {set pins [vitalnoise::trim_pins $nbits]}
    set sum [join [lmap pin $pins {format "v(%s)*%d" $pin [expr {1 << [string range $pin 1 end]}]}] +]
    set path [file join $work vn_trim_[join $pins _].spice]
    vitalnoise::write_file $path [join [list "* stand-in trim of $nbits bits" \
        ".subckt vn_trim VDD VSS VBP VBC $pins TS OUTP OUTM" \
        "bcode OUTP VSS V=($sum)/v(VDD)" "rm OUTM VSS 1k" ".ends vn_trim"] \n]
    return $path
}

# The lines of the block of DECK composed with NETLISTS
proc trim_block_of {deck netlists} {
    set lines [split [vitalnoise::compose_deck sky130 tt $deck $netlists] \n]
    set first [lsearch -exact $lines "* begin trim bits"]
    set last [lsearch -exact $lines "* end trim bits"]
    lrange $lines $first+1 $last-1
}

# A deck of the field with its block changed by SCRIPT, on the lines
proc garbled_deck {name script} {
    global cases work
    set lines [split [vitalnoise::read_file [file join $cases trim_code.sp]] \n]
    set lines [apply [list lines $script] $lines]
    set path [file join $work $name.sp]
    vitalnoise::write_file $path [join $lines \n]
    return $path
}

test ngspice-3.1 {the block is written for 8 and for 7 bits, the bench's own nodes kept} -body {
    set deck [file join $root benches trim_dac.sp]
    lmap nbits {8 7} {
        set block [trim_block_of $deck [list [stub_trim $nbits]]]
        list [lindex $block 0] [lindex $block 1] [llength $block] [lindex $block end]
    }
} -result {{{xtrim  VDD 0 VBP VBC T7 T6 T5 T4 T3 T2 T1 T0 TS DOP DOM vn_trim} {vtop   TOPV 0 255} 10 {bt0    T0   0 V=v(VDD)*(floor((v(CODE)+0.5)/1)-2*floor((v(CODE)+0.5)/2))}} {{xtrim  VDD 0 VBP VBC T6 T5 T4 T3 T2 T1 T0 TS DOP DOM vn_trim} {vtop   TOPV 0 127} 9 {bt0    T0   0 V=v(VDD)*(floor((v(CODE)+0.5)/1)-2*floor((v(CODE)+0.5)/2))}}}

test ngspice-3.2 {the pins carry the code and TOPV full scale, at 8, 7, 2 and 10 bits} -body {
    set deck [file join $cases trim_code.sp]
    set result {}
    foreach {nbits code} {8 173 8 255 7 93 7 127 7 64 2 2 10 1001} {
        set r [vitalnoise::run_deck sky130 tt $deck [list [stub_trim $nbits]] \
            [file join $work code_${nbits}_$code] [dict create code $code]]
        lappend result [format "%.3f %.0f" [dict get $r code_read] [dict get $r top_read]]
    }
    set result
} -result {{173.000 255} {255.000 255} {93.000 127} {127.000 127} {64.000 127} {2.000 3} {1001.000 1023}}

test ngspice-3.3 {the bit count is read from the .subckt line, continued or not} -body {
    file mkdir $work
    set continued [file join $work vn_trim_continued.spice]
    vitalnoise::write_file $continued ".subckt vn_trim VDD VSS VBP VBC T6 T5 T4\n+ T3 T2 T1 T0\n+ TS OUTP OUTM\n.ends"
    list [vitalnoise::trim_netlist_bits [list [stub_trim 8]]] \
        [vitalnoise::trim_netlist_bits [list [file join $cases divider.sp] $continued]] \
        [vitalnoise::trim_netlist_bits [list [file join $cases divider.sp]]]
} -result {8 7 {}}

test ngspice-3.4 {code pins out of order, too few, too many or defined twice fail} -body {
    lmap netlists [list [list [stub_trim 8 {T7 T5 T6 T4 T3 T2 T1 T0}]] [list [stub_trim 1]] \
            [list [stub_trim 11]] [list [stub_trim 8] [stub_trim 7]]] {
        catch {vitalnoise::trim_netlist_bits $netlists} message
        regsub -all {\S*/} $message {} message
        set message
    }
} -result {{vn_trim_T7_T5_T6_T4_T3_T2_T1_T0.spice: vn_trim's code pins 'T7 T5 T6 T4 T3 T2 T1 T0' do not run from T7 down to T0} {vn_trim_T0.spice: vn_trim's code pins: '1' is not a bit count of 2 to 10} {vn_trim_T10_T9_T8_T7_T6_T5_T4_T3_T2_T1_T0.spice: vn_trim's code pins: '11' is not a bit count of 2 to 10} {vn_trim_T6_T5_T4_T3_T2_T1_T0.spice: vn_trim is defined twice}}

test ngspice-3.5 {a missing, garbled or out of range bit count fails} -body {
    lmap value {"" x 8.0 08 1 11 -7 7} {
        list [catch {vitalnoise::trim_bit_count $value t} message] $message
    }
} -result {{1 {t: '' is not a bit count of 2 to 10}} {1 {t: 'x' is not a bit count of 2 to 10}} {1 {t: '8.0' is not a bit count of 2 to 10}} {1 {t: '08' is not a bit count of 2 to 10}} {1 {t: '1' is not a bit count of 2 to 10}} {1 {t: '11' is not a bit count of 2 to 10}} {1 {t: '-7' is not a bit count of 2 to 10}} {0 7}}

test ngspice-3.6 {sizes and netlist of different bit counts, or no vn_trim, fail} -body {
    list [vitalnoise::trim_bits_match 7 [list [stub_trim 7]] t] \
        [catch {vitalnoise::trim_bits_match 7 [list [stub_trim 8]] t} a] $a \
        [catch {vitalnoise::trim_bits_match 8 [list [file join $cases divider.sp]] t} b] $b \
        [catch {vitalnoise::trim_bits_match {} [list [stub_trim 8]] t} c] $c
} -result {7 1 {t: the sizes give 7 bits and the vn_trim netlist 8} 1 {t: no netlist defines vn_trim} 1 {t: trim(trim_nbits): '' is not a bit count of 2 to 10}}

test ngspice-3.7 {a deck with the block and no vn_trim among the netlists fails} -body {
    vitalnoise::compose_deck sky130 tt [file join $cases trim_code.sp] {}
} -returnCodes error -result {trim_code.sp: the deck drives the bits of vn_trim, and no netlist defines vn_trim}

test ngspice-3.8 {a block without its end, without xtrim, with a stray line or twice fails} -body {
    set variants {
        no_end    {lsearch -all -inline -not -exact $lines "* end trim bits"}
        no_xtrim  {lsearch -all -inline -not -regexp $lines {^xtrim}}
        stray     {linsert $lines [lsearch -exact $lines "* end trim bits"] "rx T0 0 1"}
        two       {set i [lsearch -exact $lines "* begin trim bits"]
                   set j [lsearch -exact $lines "* end trim bits"]
                   concat [lrange $lines 0 $j] [lrange $lines $i $j] [lrange $lines $j+1 end]}
        no_pins   {lmap line $lines {regsub {T7.*T0 } $line {}}}
        not_trim  {lmap line $lines {regsub {vn_trim$} $line {vn_trimx}}}
    }
    lmap {name script} $variants {
        catch {vitalnoise::compose_deck sky130 tt [garbled_deck $name $script] [list [stub_trim 8]]} message
        set message
    }
} -result {{no_end.sp: the trim bits block has no end} {no_xtrim.sp: the trim bits block has no xtrim line} {stray.sp: 'rx T0 0 1' in the trim bits block is not xtrim, vtop or a bit source} {two.sp: 2 trim bits blocks; a deck holds one} {no_pins.sp: 'xtrim  VDD 0 0 0 TS OUTP OUTM vn_trim' holds no run of code pins, or more than one} {not_trim.sp: 'xtrim  VDD 0 0 0 T7 T6 T5 T4 T3 T2 T1 T0 TS OUTP OUTM vn_trimx' does not instantiate vn_trim}}

test ngspice-3.9 {a deck without the block is composed as it stands} -body {
    set deck [file join $cases divider.sp]
    set lines [split [vitalnoise::compose_deck sky130 tt $deck [list [stub_trim 7]]] \n]
    expr {[lsearch -exact $lines "r2 MID 0 10k"] > 0 && [lsearch -glob $lines "*trim bits*"] < 0}
} -result 1

cleanupTests

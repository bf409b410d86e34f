# ---------------------------------------------------------------------------
# dac.test: figures of the trim DAC characterisation
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib vitalnoise vitalnoise.tcl]
set work  [file join $root build tests dac]
set cases [file join $root tests cases dac]
file delete -force $work
file mkdir $work

proc case_text {name} {
    vitalnoise::read_file [file join $::cases $name]
}

proc transfer_case {name {count 8}} {
    vitalnoise::dac::parse_transfer [case_text $name] $name $count
}

proc bits_case {name} {
    vitalnoise::dac::parse_bits [case_text $name] $name [vitalnoise::dac::bit_codes 8]
}

proc sample_case {name} {
    vitalnoise::dac::sample_figures [bits_case $name] 8
}

# A figure to four places, without the sign of a rounded zero
proc places {x} {
    string map {-0.0000 0.0000} [format %.4f $x]
}

# Figures of a dict rounded, the named ones in order
proc rounded {figures names {form %.4f}} {
    lmap name $names {string map {-0.0000 0.0000} [format $form [dict get $figures $name]]}
}

# Selected current of one sign of the good transfer
proc selected {sign} {
    set table [transfer_case transfer_good.txt]
    lmap row [dict get $table $sign] {lindex $row [expr {$sign ? 0 : 1}]}
}

# ---------------------------------------------------------------------------
# Transfer against worked figures
# ---------------------------------------------------------------------------
# TS = 1 steps 1, 0.75, 1.5, 0.375, 1.375, 1, 1 nA: LSB 1 nA, DNL 0, -0.25,
# 0.5, -0.625, 0.375, 0, 0; INL 0, -0.25, 0.25, -0.375, 0, 0, 0.
# TS = 0 steps 1, 1.75, 0.5, 1, 1.25, 0.5, 1 nA: DNL 0, 0.75, -0.5, 0,
# 0.25, -0.5, 0; INL 0, 0.75, 0.25, 0.25, 0.5, 0, 0.

test dac-1.1 {LSB, full scale and DNL of a made-up transfer} -body {
    set f [vitalnoise::dac::transfer_figures [selected 1]]
    list [format %.4f [expr {1e9 * [dict get $f lsb]}]] \
        [format %.4f [expr {1e9 * [dict get $f full_scale]}]] \
        [lmap d [dict get $f dnl] {places $d}]
} -result {1.0000 7.0000 {0.0000 -0.2500 0.5000 -0.6250 0.3750 0.0000 0.0000}}

test dac-1.2 {worst DNL negative after a larger positive step, and the largest gap} -body {
    set f [vitalnoise::dac::transfer_figures [selected 1]]
    rounded $f {dnl_worst dnl_worst_code gap gap_code step_least step_least_code inl_worst
        inl_worst_code}
} -result {-0.6250 4.0000 0.5000 3.0000 -0.6250 4.0000 -0.3750 4.0000}

test dac-1.3 {worst DNL positive before the negative steps; the first of equal steps} -body {
    set f [vitalnoise::dac::transfer_figures [selected 0]]
    rounded $f {dnl_worst dnl_worst_code gap gap_code step_least step_least_code inl_worst
        inl_worst_code}
} -result {0.7500 2.0000 0.7500 2.0000 -0.5000 3.0000 0.7500 2.0000}

test dac-1.4 {the largest current into the unselected output, by magnitude} -body {
    set table [transfer_case transfer_good.txt]
    list [vitalnoise::dac::unselected [lmap row [dict get $table 1] {lindex $row 1}]] \
        [vitalnoise::dac::unselected [lmap row [dict get $table 0] {lindex $row 0}]]
} -result {-3.0E-12 4.0E-12}

# I(OUTP) and I(OUTM) at code 0 are 0 and 1 pA at TS = 1, 1 and 0 pA at
# TS = 0: a step of -2 pA, or -0.002 LSB
test dac-1.5 {the step from code -0 to +0, in LSB} -body {
    places [expr {1e3 * [vitalnoise::dac::zero_step [transfer_case transfer_good.txt] 1e-9]}]
} -result -2.0000

test dac-1.6 {a transfer that falls from code 0 to full scale fails} -body {
    vitalnoise::dac::transfer_figures [lreverse [selected 1]]
} -returnCodes error -match glob -result {transfer: end-point LSB -1e-09 A is not positive}

test dac-1.7 {a transfer of two codes fails} -body {
    vitalnoise::dac::transfer_figures {0 1e-9}
} -returnCodes error -result {a transfer of 2 codes}

# ---------------------------------------------------------------------------
# Picks of the largest
# ---------------------------------------------------------------------------

test dac-2.1 {the largest and the largest magnitude, in both orders} -body {
    list [vitalnoise::dac::extreme {1 -3 2}] [vitalnoise::dac::extreme {2 -3 1}] \
        [vitalnoise::dac::extreme {1 -3 2} -magnitude] [vitalnoise::dac::extreme {2 -3 1} -magnitude] \
        [vitalnoise::dac::extreme {-1 3 -2} -magnitude] [vitalnoise::dac::extreme {-2 3 -1} -magnitude]
} -result {{2 2} {0 2} {1 -3} {1 -3} {1 3} {1 3}}

test dac-2.2 {of equal magnitudes the first is taken} -body {
    list [vitalnoise::dac::extreme {3 -3} -magnitude] [vitalnoise::dac::extreme {-3 3} -magnitude]
} -result {{0 3} {0 -3}}

test dac-2.3 {no values and an unknown option fail} -body {
    list [catch {vitalnoise::dac::extreme {}} a] $a [catch {vitalnoise::dac::extreme {1} -abs} b] $b
} -result {1 {extreme of no values} 1 {extreme: unknown option '-abs'}}

test dac-2.4 {mean, sample sigma and rms of 1, 2, 3, 4} -body {
    rounded [vitalnoise::dac::spread {1 2 3 4}] {mean sigma rms} %.6f
} -result {2.500000 1.290994 2.738613}

test dac-2.5 {a spread of one value fails} -body {
    vitalnoise::dac::spread {1.0}
} -returnCodes error -result {spread of 1 values; two or more are needed}

test dac-2.6 {numbers as ngspice prints them pass, others do not} -body {
    lmap text {1.0E-09 -3 .5 +2.5e+3 NaN Inf -Inf 1e400 0x10 "" 1.0E-0x 12nA} {
        vitalnoise::dac::is_number $text
    }
} -result {1 1 1 1 0 0 0 0 0 0 0 0}

# ---------------------------------------------------------------------------
# Mismatch samples against worked figures
# ---------------------------------------------------------------------------
# Code 0 carries 0.5 nA and full scale 255.5 nA: the LSB is 1 nA. Sample A
# has bits 1 2 4 8 16 32 63 129 nA and I(127) 126.5 nA: MSB step 3 LSB,
# steps 1 1 1 1 1 1 0 3, largest gap 2 at code 128. Sample B has bits
# 1 2 4 8 16 35 60 129 nA and I(127) 126.75 nA: MSB step 2.75 LSB, steps
# 1 1 1 1 1 4 -6 3, largest gap 3 at code 32, and I(127) 0.25 LSB over
# the sum of bits 0 to 6.

test dac-3.1 {a sample whose largest step is the MSB's, after smaller ones} -body {
    set s [sample_case bits_msb_gap.txt]
    list {*}[rounded $s {msb_error gap gap_code additivity}] \
        [format %.4f [expr {1e9 * [dict get $s lsb]}]] \
        [lmap b [dict get $s bits] {format %.2f [expr {1e9 * $b}]}]
} -result {2.0000 2.0000 128.0000 0.0000 1.0000 {1.00 2.00 4.00 8.00 16.00 32.00 63.00 129.00}}

test dac-3.2 {a sample whose largest step lies before a smaller MSB step} -body {
    rounded [sample_case bits_low_gap.txt] {msb_error gap gap_code additivity}
} -result {1.7500 3.0000 32.0000 0.2500}

test dac-3.3 {mean, sigma and largest gap of two samples, in both orders} -body {
    set a [sample_case bits_msb_gap.txt]
    set b [sample_case bits_low_gap.txt]
    lmap samples [list [list $a $b] [list $b $a]] {
        set m [vitalnoise::dac::mismatch_figures $samples 0.25 0.3]
        concat [rounded $m {msb_mean msb_sigma msb_rms ratio met gap_mean gap_largest}] \
            [format %.4f [expr {1e9 * [lindex [dict get $m bit_mean] 5]}]] \
            [format %.6f [lindex [dict get $m bit_sigma] 5]]
    }
} -result {{1.8750 0.1768 1.8792 0.7071 1.0000 2.5000 3.0000 33.5000 0.063323} {1.8750 0.1768 1.8792 0.7071 1.0000 2.5000 3.0000 33.5000 0.063323}}

# The sigma of dac-3.3 is 0.25 / sqrt(2); predictions that put it just
# inside and just outside 30 %
test dac-3.4 {the MSB step sigma just past the 30 % band fails, just inside passes} -body {
    set samples [list [sample_case bits_msb_gap.txt] [sample_case bits_low_gap.txt]]
    set sigma [expr {0.25 / sqrt(2.0)}]
    lmap ratio {1.301 1.299 0.699 0.701} {
        dict get [vitalnoise::dac::mismatch_figures $samples [expr {$sigma / $ratio}] 0.3] met
    }
} -result {0 1 0 1}

test dac-3.5 {the band check on its own, both sides} -body {
    lmap value {2.6026 2.5974 1.3974 1.4026} {
        vitalnoise::dac::within_band $value 2.0 0.3
    }
} -result {0 1 0 1}

test dac-3.6 {a bit that carries less than code 0 fails} -body {
    sample_case bits_negative_bit.txt
} -returnCodes error -result {sample: bit 3 carries -2.5e-10 A over code 0}

test dac-3.7 {one sample and a prediction of zero fail} -body {
    set a [sample_case bits_msb_gap.txt]
    list [catch {vitalnoise::dac::mismatch_figures [list $a] 2.5 0.3} one] $one \
        [catch {vitalnoise::dac::mismatch_figures [list $a $a] 0 0.3} zero] $zero
} -result {1 {mismatch: 1 samples} 1 {mismatch: predicted MSB step error 0 is not positive}}

# ---------------------------------------------------------------------------
# Codes of the bit count
# ---------------------------------------------------------------------------

test dac-11.1 {the bits deck's codes, MSB and full scale at 8 and 7 bits} -body {
    lmap nbits {8 7} {
        list [vitalnoise::dac::bit_codes $nbits] [vitalnoise::dac::msb_code $nbits] \
            [vitalnoise::dac::full_code $nbits]
    }
} -result {{{0 1 2 4 8 16 32 64 128 127 255} 128 255} {{0 1 2 4 8 16 32 64 63 127} 64 127}}

test dac-11.2 {with two bits the code under the MSB stands once} -body {
    vitalnoise::dac::bit_codes 2
} -result {0 1 2 3}

test dac-11.3 {a missing or garbled bit count fails} -body {
    lmap nbits {{} 8.0 eight 1 11} {
        catch {vitalnoise::dac::bit_codes $nbits} message
        set message
    }
} -result {{dac: trim: '' is not a bit count of 2 to 10} {dac: trim: '8.0' is not a bit count of 2 to 10} {dac: trim: 'eight' is not a bit count of 2 to 10} {dac: trim: '1' is not a bit count of 2 to 10} {dac: trim: '11' is not a bit count of 2 to 10}}

# Seven bits of 1 2 4 8 16 33 63 nA over 0.5 nA at code 0, I(63) 64 nA
# and full scale 127.5 nA: an LSB of 1 nA, I(63) half an LSB under the sum
# of bits 0 to 5, a step of -0.5 LSB into code 64, and steps 1 1 1 1 1 2 -1
# with the largest gap at code 32
test dac-11.4 {a sample of 7 bits, read with the 7-bit codes} -body {
    set text [join [list "bits 0 0.5e-9 0" "bits 1 1.5e-9 0" "bits 2 2.5e-9 0" "bits 4 4.5e-9 0" \
        "bits 8 8.5e-9 0" "bits 16 16.5e-9 0" "bits 32 33.5e-9 0" "bits 64 63.5e-9 0" \
        "bits 63 64.0e-9 0" "bits 127 127.5e-9 0"] \n]
    set s [vitalnoise::dac::sample_figures [vitalnoise::dac::parse_bits $text seven \
        [vitalnoise::dac::bit_codes 7]] 7]
    concat [rounded $s {msb_error gap gap_code additivity}] \
        [format %.4f [expr {1e9 * [dict get $s lsb]}]]
} -result {-1.5000 1.0000 32.0000 -0.5000 1.0000}

test dac-11.5 {a sample read with another bit count fails} -body {
    list [catch {vitalnoise::dac::parse_bits [case_text bits_msb_gap.txt] bits_msb_gap.txt \
        [vitalnoise::dac::bit_codes 7]} a] $a \
        [catch {vitalnoise::dac::sample_figures [bits_case bits_msb_gap.txt] 9} b] $b
} -result {1 {bits_msb_gap.txt line 10: code '128' is not one of 0, 1, 2, 4, 8, 16, 32, 64, 63, 127} 1 {sample: no current at code 511}}

# ---------------------------------------------------------------------------
# Bench output that must fail
# ---------------------------------------------------------------------------

test dac-4.1 {the good transfer gives both signs of 8 codes} -body {
    set table [transfer_case transfer_good.txt]
    list [dict keys $table] [llength [dict get $table 1]] [llength [dict get $table 0]] \
        [lindex [dict get $table 0] 2]
} -result {{1 0} 8 8 {1.5E-12 2.75E-09 0.6153 0.6151}}

test dac-4.2 {a missing code fails} -body {
    transfer_case transfer_missing_code.txt
} -returnCodes error -result {transfer_missing_code.txt: 15 codes where both signs of 8 make 16}

test dac-4.3 {a code printed twice fails} -body {
    transfer_case transfer_duplicate.txt
} -returnCodes error -result {transfer_duplicate.txt line 6: sign 1 code 3 printed twice}

test dac-4.4 {a value that is not a number fails} -body {
    transfer_case transfer_not_a_number.txt
} -returnCodes error -result {transfer_not_a_number.txt line 4: '1.75E-0x' is not a number}

test dac-4.5 {a line cut short fails} -body {
    transfer_case transfer_short_line.txt
} -returnCodes error -result {transfer_short_line.txt line 17: 'dac 0 6 1.0E-12 6.0E-09 0.6153' is not dac SIGN CODE IP IM VP VM}

test dac-4.6 {a code past the bits fails} -body {
    transfer_case transfer_code_over.txt
} -returnCodes error -result {transfer_code_over.txt line 11: code '8' is not one of 0 to 7}

test dac-4.7 {a file without dac lines fails} -body {
    transfer_case transfer_empty.txt
} -returnCodes error -result {transfer_empty.txt: 0 codes where both signs of 8 make 16}

test dac-4.8 {the good transfer read as the bench's 256 codes fails on the count} -body {
    transfer_case transfer_good.txt 256
} -returnCodes error -result {transfer_good.txt: 16 codes where both signs of 256 make 512}

test dac-4.9 {a bits run less one code fails} -body {
    bits_case bits_missing_code.txt
} -returnCodes error -result {bits_missing_code.txt: no line for code 64}

test dac-4.10 {a bits run with nan fails} -body {
    bits_case bits_not_a_number.txt
} -returnCodes error -result {bits_not_a_number.txt line 6: 'nan' is not a number}

test dac-4.11 {a bits run with a code the deck does not set fails} -body {
    bits_case bits_unknown_code.txt
} -returnCodes error -result {bits_unknown_code.txt line 13: code '3' is not one of 0, 1, 2, 4, 8, 16, 32, 64, 128, 127, 255}

test dac-4.12 {an empty bits run fails} -body {
    bits_case bits_empty.txt
} -returnCodes error -result {bits_empty.txt: no line for code 0}

test dac-4.13 {a run that wrote no output file fails} -body {
    vitalnoise::dac::lines [file join $work nothing] trim_dac.txt
} -returnCodes error -match glob -result {dac: */nothing/trim_dac.txt is missing; the bench printed nothing*}

# ---------------------------------------------------------------------------
# Sizes file
# ---------------------------------------------------------------------------

# The good case, and variants of it written into the work folder: each
# drops or garbles the lines that match its pattern
proc sizes_case {name} {
    set good [file join $::cases sizes_good.tcl]
    set variants {
        missing_key     {{^\s*trim_dnl_msb_rms\s} drop}
        not_a_number    {{^(\s*ss_lv_cold\.gm_pair\s+\S+)$} {\1S}}
        no_range_corner {{^\s*sf_lv_cold\.} drop}
        no_gain         {{^\s*trim_gain\s} drop}
        gain_short      {{ss_lv_cold \{full 1.12 mid 1.07 top 1.17\} } {}}
        gain_no_mid     {{mid 1.07 } {}}
        gain_garbled    {{full 1.12 mid} {full x mid}}
        gain_negative   {{full 1.12 mid} {full -1.12 mid}}
        no_spreads      {{^\s*trim_reference_spreads\s} drop}
        spread_short    {{ss_lv_cold 0.05 } {}}
        no_nbits        {{^\s*trim_nbits\s} drop}
        nbits_garbled   {{^(\s*trim_nbits\s+)8$} {\1eight}}
        nbits_fraction  {{^(\s*trim_nbits\s+)8$} {\18.5}}
        nbits_over      {{^(\s*trim_nbits\s+)8$} {\111}}
        nbits_seven     {{^(\s*trim_nbits\s+)8$} {\17}}
    }
    if {$name eq "good" || ![dict exists $variants $name]} {
        set path [file join $::cases sizes_$name.tcl]
    } else {
        lassign [dict get $variants $name] pattern change
        set lines {}
        foreach line [split [vitalnoise::read_file $good] \n] {
            if {[regexp $pattern $line]} {
                if {$change eq "drop"} continue
                regsub $pattern $line $change line
            }
            lappend lines $line
        }
        set path [file join $::work sizes_$name.tcl]
        vitalnoise::write_file $path [join $lines \n]
    }
    vitalnoise::dac::read_sizes sky130 $path {tt ss_lv_cold}
}

test dac-5.1 {the good sizes give the trim and the corners with the range corner} -body {
    set inputs [sizes_case good]
    list [dict keys [dict get $inputs corners]] [dict get $inputs corners ss_lv_cold gm_pair] \
        [dict get $inputs trim trim_dnl_msb_rms]
} -result {{sf_lv_cold ss_lv_cold tt} 4.0e-05 2.5}

test dac-5.2 {a missing trim figure fails} -body {
    sizes_case missing_key
} -returnCodes error -match glob -result {dac sky130: *sizes_missing_key.tcl: trim(trim_dnl_msb_rms) is missing}

test dac-5.3 {a garbled prediction fails} -body {
    sizes_case not_a_number
} -returnCodes error -match glob -result {dac sky130: *sizes_not_a_number.tcl: predicted(ss_lv_cold.gm_pair): '4.0e-05S' is not a number}

test dac-5.4 {a range corner without predictions fails} -body {
    sizes_case no_range_corner
} -returnCodes error -match glob -result {dac sky130: *: predicted(sf_lv_cold.gm_pair) is missing}

test dac-5.5 {a missing sizes file fails} -body {
    sizes_case no_such
} -returnCodes error -match glob -result {dac sky130: sizes file * is missing; vitalnoise size sky130 writes it}

test dac-5.6 {the good sizes give each corner's gains and reference spread} -body {
    set inputs [sizes_case good]
    lmap c {tt ss_lv_cold sf_lv_cold} {
        lmap name {gain gain_mid spread} {dict get $inputs corners $c $name}
    }
} -result {{1.1 1.05 0.04} {1.12 1.07 0.05} {1.08 1.04 0.05}}

test dac-5.7 {a missing, short, partial, garbled or negative gain fails} -body {
    lmap name {no_gain gain_short gain_no_mid gain_garbled gain_negative} {
        catch {sizes_case $name} message
        regsub {^dac sky130: \S+: } $message {} message
        set message
    }
} -result {{trim(trim_gain) is missing} {trim(trim_gain) has no ss_lv_cold} {trim(trim_gain) at ss_lv_cold has no mid gain} {trim(trim_gain) full at ss_lv_cold: 'x' is not a number} {trim(trim_gain) full at ss_lv_cold, -1.12, is not positive}}

test dac-5.8 {missing reference spreads, or one corner's, fail} -body {
    lmap name {no_spreads spread_short} {
        catch {sizes_case $name} message
        regsub {^dac sky130: \S+: } $message {} message
        set message
    }
} -result {{trim(trim_reference_spreads) is missing} {trim(trim_reference_spreads) has no ss_lv_cold}}

test dac-5.9 {the bit count is read as given, 8 or 7} -body {
    list [dict get [sizes_case good] trim trim_nbits] [dict get [sizes_case nbits_seven] trim trim_nbits]
} -result {8 7}

test dac-5.10 {a missing, garbled, fractional or too large bit count fails} -body {
    lmap name {no_nbits nbits_garbled nbits_fraction nbits_over} {
        catch {sizes_case $name} message
        regsub {^dac sky130: \S+: } $message {} message
        set message
    }
} -result {{trim(trim_nbits) is missing} {trim(trim_nbits): 'eight' is not a number} {trim(trim_nbits): '8.5' is not a bit count of 2 to 10} {trim(trim_nbits): '11' is not a bit count of 2 to 10}}

# ---------------------------------------------------------------------------
# Loop shares
# ---------------------------------------------------------------------------

test dac-6.1 {the 1 % target: just past fails, at and just inside pass} -body {
    lmap share {0.0101 0.01 0.0099} {vitalnoise::dac::miss_met $share 0.01}
} -result {0 1 1}

test dac-6.2 {runs combine by draws; the worst ratios are the largest in both orders} -body {
    set a {draws 10 miss_acq 0.1 miss 0.0 worst_acq 0.5 worst 0.3}
    set b {draws 30 miss_acq 0.2 miss 0.1 worst_acq 0.45 worst 0.6}
    lmap runs [list [list $a $b] [list $b $a]] {
        rounded [vitalnoise::dac::combine_shares $runs] {draws miss_acq miss worst_acq worst}
    }
} -result {{40.0000 0.1750 0.0750 0.5000 0.6000} {40.0000 0.1750 0.0750 0.5000 0.6000}}

test dac-6.3 {garbled loop output fails} -body {
    set good {draws 10 miss_acq 0.1 miss 0.0 worst_acq 0.5 worst 0.3}
    lmap shares [list "" "draws 10 miss_acq" [dict remove $good worst] \
            [dict replace $good miss x] [dict replace $good draws 0] \
            [dict replace $good draws 2.5] [dict replace $good miss_acq 1.5]] {
        catch {vitalnoise::dac::check_shares $shares run} message
        set message
    }
} -result {{run: no draws in ''} {run: 'draws 10 miss_acq' is not a dict of shares} {run: no worst in 'draws 10 miss_acq 0.1 miss 0.0 worst_acq 0.5'} {run: miss 'x' is not a number} {run: draws '0' is not a positive count} {run: draws '2.5' is not a positive count} {run: miss_acq 1.5 is outside 0 to 1}}

test dac-6.4 {offsets are dealt to the samples as the window model deals them} -body {
    vitalnoise::dac::deal {a b c d e} 2
} -result {{a c e} {b d}}

test dac-6.5 {offsets beyond their sample's full scale and the limit} -body {
    vitalnoise::dac::beyond_reach {1 -3 2.5 -3.5} {2 3} 0.25
} -result 0.5

test dac-6.6 {weights are the bit currents over gm, bit 0 first; a bit of zero fails} -body {
    set path [vitalnoise::dac::write_weights [file join $work weights.txt] {1e-9 2e-9} 1e-5]
    list [lmap line [split [string trim [vitalnoise::read_file $path]] \n] {format %.6g $line}] \
        [catch {vitalnoise::dac::write_weights [file join $work bad.txt] {1e-9 0.0} 1e-5} message] \
        $message
} -result {{0.0001 0.0002} 1 {weights: bit current 0.0 is not positive}}

# ---------------------------------------------------------------------------
# Gain in the deciding latch
# ---------------------------------------------------------------------------

test dac-10.1 {the bisected balance against the static trim times the gain} -body {
    rounded [vitalnoise::dac::gain_figures 22e-3 20e-3 1.05] {predicted measured ratio met} %.6f
} -result {0.021000 1.100000 1.047619 0.000000}

test dac-10.2 {the 3 % band: just inside its edges the gain passes, just past them it fails} -body {
    lmap balance {1.0299e-3 1.0301e-3 0.9701e-3 0.9699e-3} {
        dict get [vitalnoise::dac::gain_figures $balance 1.0e-3 1.0] met
    }
} -result {1 0 1 0}

test dac-10.3 {a gain taken as one misses a trim 6 % stronger than its current over gm} -body {
    dict get [vitalnoise::dac::gain_figures 1.06e-3 1.0e-3 1.0] met
} -result 0

test dac-10.4 {a garbled balance, a static trim of zero or a negative gain fails} -body {
    lmap arguments {{x 1e-3 1.0} {1e-3 0.0 1.0} {1e-3 1e-3 -1.1}} {
        catch {vitalnoise::dac::gain_figures {*}$arguments}
    }
} -result {1 1 1}

test dac-10.5 {the loop's gm is gm_pair over the gain} -body {
    format %.4g [vitalnoise::dac::loop_gm {corners {tt {gm_pair 3.3e-5 gain 1.1}}} tt]
} -result 3e-05

# ---------------------------------------------------------------------------
# Verdict
# ---------------------------------------------------------------------------

proc verdict {full_high full_low msb_met loop_met agree {gm 3.8e-5} {gain_met 1} {gain 1.0}
        {spread 0.05}} {
    set inputs [dict create trim {trim_full_scale_current 1.0e-6} corners [dict create \
        sf_lv_cold [dict create sigma_os 6.0e-3 gm_pair $gm gain $gain] tt [dict create spread 0.05]]]
    set transfer [dict create sf_lv_cold [dict create gm $gm 1 [dict create full_scale $full_high] \
        0 [dict create full_scale $full_low]]]
    set gains [dict create sf_lv_cold [dict create met $gain_met balance 20e-3 code 128 \
        predicted 21e-3 gain 1.1 ratio 0.9524]]
    set mismatch [dict create tt [dict create met $msb_met msb_sigma 1.0 predicted 2.0 ratio 0.5 \
        full_scale_sigma $spread]]
    set loop [dict create tt [dict create met $loop_met agree $agree \
        rtl {miss_acq 0.02 miss 0.012} model {miss_acq 0.021 miss 0.011}]]
    vitalnoise::dac::failures $inputs $transfer $gains $mismatch $loop sf_lv_cold
}

test dac-7.1 {every figure within its limit gives no failure} -body {
    verdict 1.049e-6 0.951e-6 1 1 1
} -result {}

test dac-7.2 {a full scale just past 5 % fails on either sign} -body {
    list [llength [verdict 1.051e-6 1.0e-6 1 1 1]] [llength [verdict 1.0e-6 0.949e-6 1 1 1]] \
        [lindex [verdict 1.0e-6 0.949e-6 1 1 1] 0]
} -result {1 1 {sf_lv_cold TS=0: full scale 0.9490 uA, the sizer's 1.0000 uA, off by more than 5 %}}

test dac-7.3 {the MSB sigma, the miss share and the second path each fail alone} -body {
    list [verdict 1.0e-6 1.0e-6 0 1 1] [verdict 1.0e-6 1.0e-6 1 0 1] [verdict 1.0e-6 1.0e-6 1 1 0]
} -result {{{tt: MSB step error sigma 1.000 LSB against the sizer's 2.000 LSB (ratio 0.50)}} {{tt: RTL loop misses 1.20 % of draws after tracking, over 1 %}} {{tt: RTL misses 0.0200 and 0.0120, window model 0.0210 and 0.0110, beyond the binomial tolerance}}}

# 4 x 6 mV + 50 uV = 24.05 mV needed; the lesser sign's full scale over gm counts
test dac-7.4 {a range just short of 4 sigma_os and the systematic offset fails, on either sign} -body {
    set gm [expr {1.0e-6 / 24.05e-3}]
    list [verdict 1.001e-6 1.0005e-6 1 1 1 $gm] [llength [verdict 0.999e-6 1.0005e-6 1 1 1 $gm]] \
        [llength [verdict 1.0005e-6 0.999e-6 1 1 1 $gm]] [lindex [verdict 0.999e-6 1.0005e-6 1 1 1 $gm] 0]
} -result {{} 1 1 {sf_lv_cold: range 24.03 mV at the input, under the 24.05 mV that 4 sigma_os and the systematic offset need}}

# The same range is met with a gain of 1.1 and short of it under 1, the
# balance being the current over gm times the gain
test dac-7.6 {the range counts the trim's gain} -body {
    set gm [expr {1.0e-6 / 24.05e-3}]
    list [llength [verdict 0.95e-6 0.95e-6 1 1 1 $gm 1 1.1]] \
        [llength [verdict 1.001e-6 1.001e-6 1 1 1 $gm 1 0.99]]
} -result {0 1}

test dac-7.7 {a gain outside its band fails alone} -body {
    verdict 1.0e-6 1.0e-6 1 1 1 3.8e-5 0
} -result {{sf_lv_cold: balance 20.000 mV bisected at code 128, 21.000 mV predicted from the sizer's gain 1.100 (ratio 0.9524, band 3 %)}}

# against the sizer's 5 %, the band is 3.25 % to 6.75 %
test dac-7.8 {a full-scale spread just past the 35 % band fails, on either side} -body {
    set gm 3.8e-5
    list [llength [verdict 1.0e-6 1.0e-6 1 1 1 $gm 1 1.0 0.0674]] \
        [llength [verdict 1.0e-6 1.0e-6 1 1 1 $gm 1 1.0 0.0676]] \
        [llength [verdict 1.0e-6 1.0e-6 1 1 1 $gm 1 1.0 0.0326]] \
        [llength [verdict 1.0e-6 1.0e-6 1 1 1 $gm 1 1.0 0.0324]]
} -result {0 1 0 1}

test dac-7.5 {a listed miss passes, an unlisted one fails, a listed figure that is met fails} -body {
    set verdicts {{k:a 0 {a misses}} {k:b 0 {b misses}} {k:c 1 {c is met}} {k:d 1 {d is met}}}
    vitalnoise::dac::judge $verdicts {k:a k:c}
} -output "listed miss k:a: a misses\n" -result {{b misses} {k:c is met; remove its row from signoff/pending}}

# ---------------------------------------------------------------------------
# Results file
# ---------------------------------------------------------------------------

test dac-8.1 {the results file reads back as an array} -body {
    set record [dict create run build/x gm 1e-5 zero_step -0.002]
    foreach sign {1 0} {
        dict set record $sign [dict merge [vitalnoise::dac::transfer_figures [selected $sign]] \
            [dict create unselected 1e-12 currents [selected $sign]]]
    }
    set samples [list [dict merge {seed 1} [sample_case bits_msb_gap.txt]] \
        [dict merge {seed 2} [sample_case bits_low_gap.txt]]]
    set mismatch [dict merge [vitalnoise::dac::mismatch_figures $samples 0.25 0.3] \
        [dict create samples $samples run build/y]]
    set loop [dict create rtl {draws 10 miss_acq 0.1 miss 0.0 worst_acq 0.5 worst 0.3} \
        model {draws 80 miss_acq 0.1 miss 0.0 worst_acq 0.5 worst 0.3} per_sample {0.0 0.0} \
        beyond 0.0 lsb 1e-4 sigma 5e-4 gain 1.1 span 7e-4 agree 1 met 1 run build/z]
    set gain [vitalnoise::dac::gain_figures 20e-3 18e-3 1.1]
    set text [vitalnoise::dac::results_file sky130 [dict create tt $record] [dict create tt $gain] \
        [dict create tt $mismatch] [dict create tt $loop] {transfer 1.0 mismatch 2.0 loop 3.0}]
    set interp [interp create -safe]
    $interp eval $text
    array set dac [$interp eval {array get dac}]
    interp delete $interp
    list [string match "# results.tcl: generated by bin/vitalnoise dac sky130*" $text] \
        $dac(tt.transfer.ts1.lsb) $dac(tt.transfer.ts0.gap_code) $dac(tt.mismatch.sample_gap_code) \
        $dac(tt.loop.rtl.draws) $dac(time.loop) $dac(tt.gain.met)
} -result {1 1e-09 2 {128 32} 10 3 1}

# ---------------------------------------------------------------------------
# Jobs and the real bench
# ---------------------------------------------------------------------------

proc spice_job {name deck} {
    set dir [file join $::work jobs $name]
    file mkdir $dir
    file copy -force [file join $::root tests cases ngspice $deck] [file join $dir run.sp]
    list $name [list spice sky130 $dir]
}

test dac-9.1 {a failed job among good ones fails the run and is named} -body {
    vitalnoise::dac::run_jobs [concat [spice_job good divider.sp] [spice_job garbled garbled.sp] \
        [spice_job again divider.sp]] 3
} -returnCodes error -match glob -result "dac: 1 of 3 jobs failed:\n  garbled: vitalnoise: ngspice*"

test dac-9.2 {an unknown job kind fails} -body {
    vitalnoise::dac::run_jobs {odd {sort of}} 1
} -returnCodes error -result "dac: 1 of 1 jobs failed:\n  odd: vitalnoise: dac-worker: unknown job 'sort'"

# The bits bench at tt on the sized cells: nominal, and seed 1 twice. The
# bits add to within half an LSB; the switches leave about 0.2 LSB.
test dac-9.3 {the bits bench at tt runs, its bits add and a seed repeats} -body {
    set deck [file join $root benches trim_dac_bits.sp]
    set netlists [list [file join $root cells sky130 vn_bias.spice] \
        [file join $root cells sky130 vn_latch.spice] [file join $root build sky130 cells vn_trim.spice]]
    set nbits [vitalnoise::trim_bits_match [dict get [vitalnoise::dac::read_sizes sky130 \
        [file join $root build sky130 sizes.tcl] tt] trim trim_nbits] $netlists dac-9.3]
    set queue {}
    foreach {name seed} {nominal "" first 1 again 1} {
        set dir [file join $work bench $name]
        vitalnoise::dac::prepare $dir [vitalnoise::compose_deck sky130 tt $deck $netlists {} $seed] \
            trim_dac_bits.txt
        lappend queue $name [list spice sky130 $dir]
    }
    vitalnoise::dac::run_jobs $queue 3
    foreach name {nominal first again} {
        set currents($name) [vitalnoise::dac::parse_bits \
            {*}[vitalnoise::dac::lines [file join $work bench $name] trim_dac_bits.txt] \
            [vitalnoise::dac::bit_codes $nbits]]
    }
    set sample [vitalnoise::dac::sample_figures $currents(nominal) $nbits]
    set bits [dict get $sample bits]
    set rising [expr {[lsort -real $bits] eq $bits}]
    list $rising [expr {abs([dict get $sample additivity]) < 0.5}] \
        [expr {$currents(first) eq $currents(again)}] [expr {$currents(first) ne $currents(nominal)}]
} -result {1 1 1 1}

# The sized trim written again for 8 and for 7 bits, each shunt a unit, so
# that both counts run whichever the sizer chose: every code of the bits
# deck once, the bits rising and full scale over every other code. With
# unit shunts the MSB lies under the code below it, so that is not held.
test dac-9.4 {the bits bench drives a trim of 8 bits and one of 7} -body {
    set deck [file join $root benches trim_dac_bits.sp]
    set arrays [vitalnoise::size::read_arrays [file join $root build sky130 sizes.tcl]]
    set trim [dict get $arrays trim]
    set queue {}
    foreach nbits {8 7} {
        dict set trim trim_nbits $nbits
        dict set trim trim_shunt_w [lrepeat $nbits [dict get $trim trim_unit_w]]
        set dir [file join $work bench bits$nbits]
        file mkdir $dir
        set cell [file join $dir vn_trim.spice]
        vitalnoise::write_file $cell [vitalnoise::size::trim_netlist sky130 [dict get $arrays sizes] $trim]
        set netlists [list [file join $root cells sky130 vn_bias.spice] \
            [file join $root cells sky130 vn_latch.spice] $cell]
        vitalnoise::dac::prepare $dir [vitalnoise::compose_deck sky130 tt $deck $netlists] \
            trim_dac_bits.txt
        lappend queue bits$nbits [list spice sky130 $dir]
    }
    vitalnoise::dac::run_jobs $queue 2
    lmap nbits {8 7} {
        set measured [vitalnoise::dac::parse_bits \
            {*}[vitalnoise::dac::lines [file join $work bench bits$nbits] trim_dac_bits.txt] \
            [vitalnoise::dac::bit_codes $nbits]]
        set bits [dict get [vitalnoise::dac::sample_figures $measured $nbits] bits]
        set top [dict get $measured [vitalnoise::dac::full_code $nbits]]
        list [llength $bits] [expr {[lsort -real $bits] eq $bits}] \
            [expr {[lindex [lsort -real [dict values $measured]] end] == $top}]
    }
} -result {{8 1 1} {7 1 1}}

cleanupTests

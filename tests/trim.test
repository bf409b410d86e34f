# ---------------------------------------------------------------------------
# trim.test: trim loop statistics, DAC ladder and trim choice
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib vitalnoise loop.tcl]
set work [file join $root build tests trim]
file delete -force $work
file mkdir $work

proc near {a b {tolerance 1e-12}} {
    expr {abs($a - $b) <= $tolerance}
}

proc binary_weights {nbits lsb} {
    set weights {}
    for {set k 0} {$k < $nbits} {incr k} {
        lappend weights [expr {$lsb * (1 << $k)}]
    }
    return $weights
}

# Phi(0.5) from a table, and its complement
set p_half 0.691462461274013
set q_half [expr {1.0 - $p_half}]

# SKY130 at ss_lv_cold
set sky130 [dict create \
    sigma_n  0.5e-3 \
    corners  {ss_lv_cold {sigma_os 7.9e-3 systematic 0.05e-3 gm 37e-6}} \
    avt      5.856e-3 \
    abeta    0.0 \
    gm_id    20]

# A short choice: without tracking windows the acquisition misses decide
set short [dict merge $sky130 [dict create unit_mismatch 0.01 draws 200 dac_samples 4 \
    tracking 0]]

proc choice_error {args} {
    global short
    catch {vitalnoise::trim::choose [dict merge $short [dict create {*}$args]]} message
    return $message
}

# ---------------------------------------------------------------------------
# Closed forms by hand
# ---------------------------------------------------------------------------

test trim-1.1 {one decision reads the wrong sign with 1 - Phi(x)} -body {
    list [near [vitalnoise::trim::window_error 0.5 1] $q_half] \
        [near [vitalnoise::trim::window_error -0.5 1] $q_half]
} -result {1 1}

test trim-1.2 {three decisions: at most one of three is wrong} -body {
    set hand [expr {$q_half ** 3 + 3 * $p_half * $q_half ** 2}]
    list [near [vitalnoise::trim::window_error 0.5 3] $hand] \
        [near [vitalnoise::trim::window_error -0.5 3] $hand]
} -result {1 1}

test trim-1.3 {two decisions: a tie counts as a zeros window} -body {
    list [near [vitalnoise::trim::window_error 0.5 2] [expr {1.0 - $p_half ** 2}]] \
        [near [vitalnoise::trim::window_error -0.5 2] [expr {$q_half ** 2}]]
} -result {1 1}

test trim-1.4 {tracking moves of three decisions with a dead band of one} -body {
    # up above 2 ones, down below 1
    set moves [vitalnoise::trim::window_moves 0.5 3 1]
    list [near [dict get $moves up] [expr {$p_half ** 3}]] \
        [near [dict get $moves down] [expr {$q_half ** 3}]] \
        [near [dict get $moves hold] [expr {3 * $p_half * $q_half * ($p_half + $q_half)}]]
} -result {1 1 1}

test trim-1.5 {tracking moves of one decision without a dead band} -body {
    set moves [vitalnoise::trim::window_moves -0.5 1 0]
    list [near [dict get $moves up] $q_half] [near [dict get $moves down] $p_half] \
        [near [dict get $moves hold] 0.0]
} -result {1 1 1}

test trim-1.6 {a residual of zero has no wrong sign} -body {
    vitalnoise::trim::window_error 0.0 127
} -returnCodes error -result {window error at a residual of zero}

test trim-1.7 {the tails of a long window against a plain sum} -body {
    # every term of the sum, from its logarithm
    set result {}
    foreach {w k p} {511 255 0.52 511 230 0.52 127 63 0.3 127 90 0.6} {
        set sum 0.0
        set log_choose [vitalnoise::trim::log_choose $w]
        for {set j 0} {$j <= $k} {incr j} {
            set sum [expr {$sum + exp([lindex $log_choose $j] + $j * log($p) \
                + ($w - $j) * log(1.0 - $p))}]
        }
        lassign [vitalnoise::trim::tails $w $k $p [expr {1.0 - $p}]] below above
        lappend result [expr {abs($below - $sum) <= 1e-12 * max($sum, 1e-300) + 1e-14}]
    }
    return $result
} -result {1 1 1 1}

# ---------------------------------------------------------------------------
# Closed forms against draws
# ---------------------------------------------------------------------------
# At 0.05 sigma_n a window of 127 reads the wrong sign about one time in
# three; 2000 windows hold that to 0.04.

set window_x     0.05
set window_count 2000

# Windows of Bernoulli decisions from the generator
proc bernoulli_wrong {x w windows seed} {
    set p [vitalnoise::trim::phi $x]
    set state [vitalnoise::trim::stream $seed 0]
    set wrong 0
    for {set m 0} {$m < $windows} {incr m} {
        set ones 0
        for {set k 0} {$k < $w} {incr k} {
            if {[vitalnoise::trim::uniform state] < $p} {incr ones}
        }
        if {2 * $ones <= $w} {incr wrong}
    }
    expr {double($wrong) / $windows}
}

# Sign windows of the loop model; TS high at a positive offset is wrong
proc model_wrong {x w windows seed} {
    set loop [dict create nbits 2 w $w d 0 windows 0]
    set sigma 1e-3
    set wrong 0
    for {set m 0} {$m < $windows} {incr m} {
        set state [vitalnoise::trim::stream $seed $m]
        set result [vitalnoise::trim::run $loop [expr {$x * $sigma}] $sigma {1.0 2.0} state]
        incr wrong [dict get $result ts_acq]
    }
    set share [expr {double($wrong) / $windows}]
    expr {$x > 0 ? $share : 1.0 - $share}
}

test trim-2.1 {Bernoulli windows match the closed form} -body {
    set measured [bernoulli_wrong $window_x 127 $window_count 3]
    set expected [vitalnoise::trim::window_error $window_x 127]
    puts [format "trim-2.1 Bernoulli windows of 127 at %.2f sigma_n: wrong share %.4f, closed\
        form %.4f, tolerance %.4f" $window_x $measured $expected \
        [vitalnoise::trim::binomial_tolerance $expected $window_count]]
    vitalnoise::trim::binomial_agrees $measured $expected $window_count
} -result 1

test trim-2.2 {the loop model's sign windows match the closed form} -body {
    set measured [model_wrong $window_x 127 $window_count 4]
    set expected [vitalnoise::trim::window_error $window_x 127]
    puts [format "trim-2.2 sign windows of the model at %.2f sigma_n: wrong share %.4f,\
        closed form %.4f" $window_x $measured $expected]
    vitalnoise::trim::binomial_agrees $measured $expected $window_count
} -result 1

test trim-2.3 {the model's sign windows at the opposite sign fail the comparison} -body {
    set measured [model_wrong [expr {-$window_x}] 127 500 5]
    vitalnoise::trim::binomial_agrees [expr {1.0 - $measured}] \
        [vitalnoise::trim::window_error $window_x 127] 500
} -result 0

test trim-2.4 {the model's tracking moves from a loaded code match the closed form} -body {
    # from code 0 a step up gives +1 and a step down -1
    set sigma 1e-3
    set loop [dict create nbits 4 w 127 d 12 windows 1 load 0]
    set weights [binary_weights 4 [expr {0.2 * $sigma}]]
    set counts [dict create 1 0 0 0 -1 0]
    for {set m 0} {$m < $window_count} {incr m} {
        set state [vitalnoise::trim::stream 6 $m]
        set result [vitalnoise::trim::run $loop [expr {0.1 * $sigma}] $sigma $weights state]
        dict incr counts [dict get $result code]
    }
    set moves [vitalnoise::trim::window_moves 0.1 127 12]
    lmap {code name} {1 up 0 hold -1 down} {
        vitalnoise::trim::binomial_agrees [expr {double([dict get $counts $code]) / $window_count}] \
            [dict get $moves $name] $window_count
    }
} -result {1 1 1}

# ---------------------------------------------------------------------------
# Generator
# ---------------------------------------------------------------------------

test trim-3.1 {the generator is minstd: state 399268537 after 10000 steps from 1} -body {
    set state 1
    for {set i 0} {$i < 10000} {incr i} {vitalnoise::trim::uniform state}
    set state
} -result 399268537

test trim-3.2 {a stream repeats, another stream or seed differs} -body {
    set first [vitalnoise::trim::stream 1 5]
    set again [vitalnoise::trim::stream 1 5]
    list [expr {$first == $again}] [expr {$first != [vitalnoise::trim::stream 1 6]}] \
        [expr {$first != [vitalnoise::trim::stream 2 5]}]
} -result {1 1 1}

test trim-3.3 {a stream jumps ahead by its length} -body {
    set state [vitalnoise::trim::stream 1 0]
    for {set i 0} {$i < $vitalnoise::trim::stream_length} {incr i} {
        vitalnoise::trim::uniform state
    }
    expr {$state == [vitalnoise::trim::stream 1 1]}
} -result 1

test trim-3.4 {a seed that is not a positive integer fails} -body {
    lmap seed {0 -3 1.5 x} {catch {vitalnoise::trim::stream $seed 0}}
} -result {1 1 1 1}

# ---------------------------------------------------------------------------
# Dead band
# ---------------------------------------------------------------------------

test trim-4.1 {the dead band limits of W 127 and an LSB of 0.2 sigma_n by hand} -body {
    # Phi(0.1) = 0.539827837277029, Phi(0.4) = 0.655421741610324
    set spread [expr {0.5 * sqrt(127)}]
    lassign [vitalnoise::trim::dead_band_limits 127 0.2 0.4] low high
    list [near $low [expr {127 * 0.039827837277029 + $spread}] 1e-9] \
        [near $high [expr {127 * 0.155421741610324 - $spread}] 1e-9] \
        [vitalnoise::trim::dead_band 127 0.2 0.4]
} -result {1 1 12}

test trim-4.2 {the dead band rule just past each limit} -body {
    lassign [vitalnoise::trim::dead_band_limits 127 0.2 0.4] low high
    lmap d [list [expr {$low - 1e-9}] [expr {$low + 1e-9}] [expr {$high - 1e-9}] \
        [expr {$high + 1e-9}]] {
        vitalnoise::trim::dead_band_fits $d 127 0.2 0.4
    }
} -result {0 1 1 0}

# At W 127 a whole D of 14 holds LSB/2 up to an LSB of about 0.3315 sigma_n
test trim-4.3 {a whole dead band exists on one side of its LSB limit only} -body {
    list [vitalnoise::trim::dead_band 127 0.33 0.4] [vitalnoise::trim::dead_band 127 0.335 0.4]
} -result {14 {}}

test trim-4.4 {no dead band fits W 63, nor a window of one decision} -body {
    list [vitalnoise::trim::dead_band 63 0.15 0.4] [vitalnoise::trim::dead_band 1 0.2 0.4]
} -result {{} {}}

# ---------------------------------------------------------------------------
# Loop model against the RTL, noise silent
# ---------------------------------------------------------------------------
# Decisions are deterministic with sigma zero, so codes must be equal. The
# model gets the offset that the RTL reads from its plusarg.

set silent [dict create nbits 9 w 15 d 3 lsb 0.1e-3 windows 3]
set silent_offsets {0.0 0.3 -0.3 1.7 -1.7 100.3 -255.6 256.2 -400.9 510.4 -511.6 600.0}

proc silent_compare {weights_file weights {extra {}}} {
    global silent silent_offsets
    set image [rtl::compile_loop trim_silent $silent]
    set loop [dict merge [dict remove $silent lsb] $extra]
    set result {}
    foreach offset $silent_offsets {
        set args [rtl::loop_args $silent $offset 0 1 [dict get $silent windows] $weights_file]
        if {[dict exists $extra load]} {lappend args +load_code=[dict get $extra load]}
        set figures [rtl::run $image {*}$args]
        set vos [expr {double([string range [lsearch -inline $args +vos=*] 5 end])}]
        set state 1
        set model [vitalnoise::trim::run $loop $vos 0.0 $weights state]
        foreach name {code_acq code} {
            if {[rtl::figure $figures $name] != [dict get $model $name]} {
                lappend result "offset $offset LSB: $name [rtl::figure $figures $name] in\
                    the RTL, [dict get $model $name] in the model"
            }
        }
        if {abs([rtl::figure $figures residual] - [dict get $model residual]) > 1e-10} {
            lappend result "offset $offset LSB: residual differs"
        }
    }
    join $result \n
}

test trim-5.1 {noise silent, binary DAC: model and RTL codes are equal} -body {
    silent_compare "" [binary_weights 9 [dict get $silent lsb]]
} -result {}

test trim-5.2 {noise silent, a mismatched ladder: model and RTL codes are equal} -body {
    set weights [lindex [vitalnoise::trim::dac_samples 9 [dict get $silent lsb] 0.05 1 7] 0]
    set file [file join $work weights_ladder.txt]
    set channel [open $file w]
    foreach weight $weights {puts $channel [format %.17g $weight]}
    close $channel
    silent_compare $file $weights
} -result {}

test trim-5.3 {noise silent, tracking from a loaded code: model and RTL codes are equal} -body {
    silent_compare "" [binary_weights 9 [dict get $silent lsb]] {load -37}
} -result {}

test trim-5.4 {noise silent, the model acquires within one LSB at code thresholds} -body {
    set loop [dict create nbits 9 w 127 d 12 windows 0]
    set weights [binary_weights 9 1.0]
    set errors {}
    foreach k {1 2 3 128 255 256 257 384 510} {
        foreach offset [list [expr {$k - 0.01}] [expr {$k + 0.01}] [expr {0.01 - $k}] \
                [expr {-0.01 - $k}]] {
            set state 1
            set model [vitalnoise::trim::run $loop $offset 0.0 $weights state]
            if {abs([dict get $model residual_acq]) > 1.0} {lappend errors $offset}
        }
    }
    return $errors
} -result {}

# ---------------------------------------------------------------------------
# DAC ladder
# ---------------------------------------------------------------------------

test trim-6.1 {a ladder without errors halves at every node} -body {
    vitalnoise::trim::ladder_currents 4 [lrepeat 11 0.0]
} -result {0.0625 0.125 0.25 0.5}

test trim-6.2 {a two-bit ladder with the MSB shunt 10 % strong, by hand} -body {
    # node 1 sees 1.1 in its shunt against 1 through the rest: 1.1/2.1, then half of 1/2.1
    lassign [vitalnoise::trim::ladder_currents 2 {0.0 0.1 0.0 0.0 0.0}] bit0 bit1
    list [near $bit1 [expr {1.1 / 2.1}]] [near $bit0 [expr {0.5 / 2.1}]]
} -result {1 1}

test trim-6.3 {the wrong count of unit errors fails} -body {
    vitalnoise::trim::ladder_currents 3 {0 0 0 0 0 0 0}
} -returnCodes error -result {trim: 7 unit errors where a ladder of 3 bits has 8}

test trim-6.4 {code steps of a binary DAC and of one with an MSB gap} -body {
    list [vitalnoise::trim::code_steps {1.0 2.0 4.0} 1.0] \
        [vitalnoise::trim::code_steps {1.0 2.0 5.5} 1.0]
} -result {{1.0 1.0 1.0} {1.0 1.0 2.5}}

test trim-6.5 {gaps and MSB steps vanish without mismatch and grow with it} -body {
    set none  [vitalnoise::trim::dac_statistics 8 0.0 50 1]
    set small [vitalnoise::trim::dac_statistics 8 0.001 50 1]
    set twice [vitalnoise::trim::dac_statistics 8 0.002 50 1]
    list [dict get $none gap_p95] [dict get $none dnl_msb_rms] \
        [expr {abs([dict get $twice dnl_msb_rms] / [dict get $small dnl_msb_rms] - 2) < 0.01}]
} -result {0.0 0.0 1}

test trim-6.6 {a unit's sigma from the kit's matching, by hand} -body {
    list [near [vitalnoise::trim::unit_sigma 5.856e-3 0.0 20 8 8] 0.01464] \
        [near [vitalnoise::trim::unit_sigma 5.856e-3 0.01 20 8 8] \
            [expr {sqrt(0.01464 ** 2 + 0.00125 ** 2)}]]
} -result {1 1}

# ---------------------------------------------------------------------------
# Choice
# ---------------------------------------------------------------------------

proc row {w lsb_ratio meets} {
    dict create w $w lsb_ratio $lsb_ratio meets $meets
}

proc picked {rows} {
    set best [vitalnoise::trim::pick $rows]
    if {$best eq ""} {return ""}
    list [dict get $best w] [dict get $best lsb_ratio]
}

test trim-7.1 {the pick takes the smallest W, then the largest LSB, in both orders} -body {
    set rows [list [row 255 0.3 1] [row 127 0.2 1] [row 127 0.25 1] [row 63 0.3 0] \
        [row 127 0.3 0]]
    list [picked $rows] [picked [lreverse $rows]]
} -result {{127 0.25} {127 0.25}}

test trim-7.2 {the pick between two LSB at one W, and two W at one LSB, in both orders} -body {
    list [picked [list [row 127 0.2 1] [row 127 0.15 1]]] \
        [picked [list [row 127 0.15 1] [row 127 0.2 1]]] \
        [picked [list [row 255 0.2 1] [row 127 0.2 1]]] \
        [picked [list [row 127 0.2 1] [row 255 0.2 1]]]
} -result {{127 0.2} {127 0.2} {127 0.2} {127 0.2}}

test trim-7.3 {nothing is picked when no row meets the target} -body {
    picked [list [row 127 0.3 0] [row 255 0.2 0]]
} -result {}

test trim-7.4 {the choice over unequal candidates in both orders} -body {
    set forward [vitalnoise::trim::choose [dict merge $short \
        {lsb_ratios {0.3 0.15} window_sizes {127 255}}]]
    set backward [vitalnoise::trim::choose [dict merge $short \
        {lsb_ratios {0.15 0.3} window_sizes {255 127}}]]
    set first [lindex [dict get $forward rows] 0]
    list [llength [dict get $forward rows]] [dict get $first meets] \
        [picked [list [dict get $forward chosen]]] [picked [list [dict get $backward chosen]]]
} -result {4 0 {127 0.15} {127 0.15}}

test trim-7.5 {the range-critical corner is the one needing the most current, in both orders} -body {
    set a {sigma_os 7.9e-3 systematic 0.05e-3 gm 37e-6}
    set b {sigma_os 8.5e-3 systematic 0.0 gm 30e-6}
    set c {sigma_os 8.5e-3 systematic 0.0 gm 34.5e-6}
    lmap corners [list [list a $a b $b] [list b $b a $a] [list a $a c $c] [list c $c a $a]] {
        set spec [vitalnoise::trim::spec [dict merge $short [list corners $corners]]]
        dict get [vitalnoise::trim::range_corner $spec] corner
    }
} -result {a a c c}

test trim-7.6 {code bits just past a power of two} -body {
    list [vitalnoise::trim::code_bits 255.0 1.0] [vitalnoise::trim::code_bits 255.000001 1.0] \
        [vitalnoise::trim::code_bits 0.5 1.0]
} -result {8 9 2}

test trim-7.7 {the unit choice takes the smallest unit that meets, in both orders} -body {
    set loop_row [dict create nbits 8 w 127 d 14 lsb 0.15e-3]
    set spec [dict merge $sky130 [dict create unit_mismatch 0.0 draws 200 dac_samples 4 \
        gap_samples 50 unit_target 0.02]]
    lmap units {{{8 8} {0.42 1} {16 16}} {{16 16} {0.42 1} {8 8}}} {
        set unit [vitalnoise::trim::choose_unit [dict merge $spec [list units $units]] $loop_row]
        list [lmap r [dict get $unit rows] {dict get $r meets}] \
            [dict get $unit chosen w] [dict get $unit chosen l]
    }
} -result {{{0 1 1} 8 8} {{0 1 1} 8 8}}

test trim-7.8 {a short sizing gives the loop, the unit and the values for sizes.tcl} -body {
    set result [vitalnoise::trim::size [dict merge $sky130 [dict create draws 200 \
        dac_samples 4 gap_samples 50 tracking 10 lsb_ratios {0.3 0.15} window_sizes {127 255} \
        units {{0.42 1} {8 8}} unit_target 0.02]]]
    set sizes [dict get $result sizes]
    list [dict get $sizes trim_range_corner] [dict get $sizes trim_nbits] \
        [dict get $sizes trim_w] [dict get $sizes trim_unit_w] [dict get $sizes trim_unit_l] \
        [near [dict get $sizes trim_full_scale_current] [expr {(4 * 7.9e-3 + 0.05e-3) * 37e-6}] \
            1e-15]
} -result {ss_lv_cold 8 127 8 8 1}

# ---------------------------------------------------------------------------
# Bad input
# ---------------------------------------------------------------------------

test trim-8.1 {a sigma_n that is not a number fails} -body {
    list [choice_error sigma_n 0.5mV] [choice_error sigma_n -1e-3] [choice_error sigma_n 0]
} -result {{trim: sigma_n '0.5mV' is not a positive number} {trim: sigma_n '-1e-3' is not a positive number} {trim: sigma_n '0' is not a positive number}}

test trim-8.2 {a negative or fractional W fails} -body {
    list [choice_error window_sizes {127 -5}] [choice_error window_sizes {127.5}]
} -result {{trim: window size '-5' is not an integer of 1 or more} {trim: window size '127.5' is not an integer of 1 or more}}

test trim-8.3 {empty candidate lists fail} -body {
    list [choice_error lsb_ratios {}] [choice_error window_sizes {}] [choice_error corners {}]
} -result {{trim: lsb_ratios is empty} {trim: window_sizes is empty} {trim: corners is empty or not a dict}}

test trim-8.4 {a missing or garbled corner field fails} -body {
    list [choice_error corners {cold {sigma_os 7.9e-3 systematic 0}}] \
        [choice_error corners {cold {sigma_os 7.9e-3 systematic x gm 37e-6}}] \
        [choice_error lsb_ratios {0.3 zero}]
} -result {{trim: corner cold has no gm} {trim: cold systematic 'x' is not a number} {trim: LSB ratio 'zero' is not a positive number}}

test trim-8.5 {a missing spec field, a spec that is not a dict and bad mismatch fail} -body {
    list [catch {vitalnoise::trim::choose [dict remove $short sigma_n]} message] $message \
        [catch {vitalnoise::trim::choose {sigma_n}} message] $message \
        [choice_error unit_mismatch no_such_command] [choice_error unit_mismatch -0.01]
} -result {1 {trim: the spec has no sigma_n} 1 {trim: the spec is not a dict} {trim: unit_mismatch 'no_such_command' is neither a number nor a command} {trim: unit_mismatch -0.01 is negative}}

test trim-8.6 {bad input to the loop model fails} -body {
    set loop {nbits 3 w 15 d 3 windows 2}
    set state 1
    lmap args [list \
        [list $loop 1e-3 1e-3 {1e-4 2e-4} state] \
        [list $loop 1mV 1e-3 {1e-4 2e-4 4e-4} state] \
        [list $loop 1e-3 -1e-3 {1e-4 2e-4 4e-4} state] \
        [list {nbits 3 w 15 d 8 windows 2} 1e-3 1e-3 {1e-4 2e-4 4e-4} state] \
        [list {nbits 3 w -15 d 0 windows 2} 1e-3 1e-3 {1e-4 2e-4 4e-4} state] \
        [list {nbits 3 w 15 d 3} 1e-3 1e-3 {1e-4 2e-4 4e-4} state] \
        [list {nbits 3 w 15 d 3 windows 2 load 8} 1e-3 1e-3 {1e-4 2e-4 4e-4} state]] {
        catch {vitalnoise::trim::run {*}$args} message
        set message
    }
} -result {{trim: 2 bit weights where nbits is 3} {trim: offset '1mV' is not a number} {trim: sigma '-1e-3' is not a number of zero or more} {trim: loop d 8 is outside 0 to (w - 1) / 2} {trim: loop w -15 is not a positive count} {trim: loop has no 'windows'} {trim: loop load '8' is not a code within +-7}}

test trim-8.7 {a unit list that is empty or garbled fails} -body {
    set spec [dict merge $short {units {}}]
    set loop_row [dict create nbits 8 w 127 d 14 lsb 0.15e-3]
    list [catch {vitalnoise::trim::choose_unit $spec $loop_row} message] $message \
        [catch {vitalnoise::trim::choose_unit [dict merge $spec {units {{8 x}}}] $loop_row} \
            message] $message \
        [catch {vitalnoise::trim::choose_unit [dict remove $spec avt] $loop_row} message] $message
} -result {1 {trim: units is empty} 1 {trim: unit length 'x' is not a positive number} 1 {trim: the spec has no avt}}

proc sizing_error {args} {
    global sky130
    catch {vitalnoise::trim::size [dict merge $sky130 [dict create draws 200 dac_samples 4 \
        gap_samples 50 tracking 10 lsb_ratios {0.3} window_sizes {127} {*}$args]]} message
    return $message
}

test trim-8.8 {a sizing where no loop or no unit meets its target fails and says so} -body {
    list [sizing_error units {{0.42 1}}] \
        [sizing_error units {{0.42 1} {0.42 4}} target 0.5 unit_target 0.01]
} -result {{trim: no LSB of 0.3 sigma_n with W of 127 keeps misses within 0.01 at the unit of 0.42 x 1 um} {trim: no unit keeps misses of the loop at LSB 0.3 sigma_n, W 127 within 0.01}}

test trim-8.9 {a target under one draw fails, one of exactly one draw runs} -body {
    list [choice_error target 0.0049] [choice_error unit_target 0.0049] \
        [dict exists [vitalnoise::trim::spec [dict merge $short {target 0.005}]] draws]
} -result {{trim: target 0.0049 is below one draw in 200} {trim: unit_target 0.0049 is below one draw in 200} 1}

# ---------------------------------------------------------------------------
# Unit mismatch at each unit's own current
# ---------------------------------------------------------------------------

# gm/ID of 10 up to 1.5 nA and 20 above, as a table lookup would give
proc step_gm_id {w l current} {
    expr {$current <= 1.5e-9 ? 10.0 : 20.0}
}

proc negative_gm_id {w l current} {
    return -1
}

test trim-9.1 {unit currents of a 3-bit ladder, shunts, series units and termination} -body {
    lmap i [vitalnoise::trim::unit_currents 3 8e-9] {format %.1f [expr {$i * 1e9}]}
} -result {1.0 2.0 4.0 1.0 1.0 2.0 2.0 1.0}

test trim-9.2 {each unit's sigma follows its own gm/ID} -body {
    set spec [dict merge $sky130 [dict create gm_id step_gm_id]]
    set sigmas [vitalnoise::trim::ladder_sigmas $spec 8 8 3 1e-9]
    set low  [expr {10.0 * 5.856e-3 / 8.0}]
    set high [expr {20.0 * 5.856e-3 / 8.0}]
    lmap s $sigmas {expr {abs($s - $high) < 1e-12 ? "h" : (abs($s - $low) < 1e-12 ? "l" : $s)}}
} -result {l h h l l h h l}

test trim-9.3 {one sigma for all units gives the same DAC samples as a list of it} -body {
    set a [vitalnoise::trim::dac_samples 4 1.0 0.02 3 5]
    set b [vitalnoise::trim::dac_samples 4 1.0 [lrepeat 11 0.02] 3 5]
    expr {$a eq $b}
} -result 1

test trim-9.4 {a sigma list of the wrong length, a bad gm/ID command and its bad value fail} -body {
    list [catch {vitalnoise::trim::dac_samples 4 1.0 {0.02 0.02} 1 5} m1] $m1 \
        [catch {vitalnoise::trim::check_device [dict merge $sky130 {units {{8 8}} gm_id no_such_command}]} m2] $m2 \
        [catch {vitalnoise::trim::gm_id_at [dict merge $sky130 {gm_id negative_gm_id}] 8 8 1e-9} m3] $m3
} -result {1 {trim: 2 unit sigmas where a ladder of 4 bits has 11 units} 1 {trim: gm_id 'no_such_command' is neither a number nor a command} 1 {trim: gm_id gave '-1' at 1e-09 A}}

cleanupTests

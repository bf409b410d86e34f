# ---------------------------------------------------------------------------
# trim.tcl: trim loop statistics, DAC ladder and trim sizing
# ---------------------------------------------------------------------------
# Voltages are referred to the pair's input, in volts. Codes are signed:
# TS high gives a negative trim voltage.

package require math::special

namespace eval vitalnoise::trim {

    # Lehmer generator (minstd, multiplier 48271). Each draw takes its own
    # stream of stream_length uniforms, reached by jumping ahead.
    variable modulus       2147483647
    variable multiplier    48271
    variable stream_length 4096
    variable region        131072

    # choice defaults
    variable defaults [dict create \
        lsb_ratios   {0.3 0.25 0.2 0.15} \
        window_sizes {63 127 255 511} \
        coverage     4.0 \
        ratio_max    0.4 \
        target       0.01 \
        unit_target  0.005 \
        draws        2000 \
        dac_samples  20 \
        gap_samples  500 \
        tracking     40 \
        seed         1 \
        abeta        0.0 \
        units        {{0.42 1} {0.42 4} {1 4} {1 8} {2 8} {4 8} {8 8} {16 8} {8 16}}]
}

# ---------------------------------------------------------------------------
# Closed forms
# ---------------------------------------------------------------------------

proc vitalnoise::trim::phi {x} {
    expr {0.5 * (1.0 + [math::special::erf [expr {$x / sqrt(2.0)}]])}
}

# P(one decision is 1) and its complement, each to full precision
proc vitalnoise::trim::decision_odds {x} {
    if {$x >= 0.0} {
        set q [expr {0.5 * [math::special::erfc [expr {$x / sqrt(2.0)}]]}]
        return [list [expr {1.0 - $q}] $q]
    }
    set p [expr {0.5 * [math::special::erfc [expr {-$x / sqrt(2.0)}]]}]
    list $p [expr {1.0 - $p}]
}

# log C(W,k) for k = 0..W, kept per W
proc vitalnoise::trim::log_choose {w} {
    variable log_choose_cache
    if {![info exists log_choose_cache($w)]} {
        set values [list 0.0]
        set sum 0.0
        for {set k 1} {$k <= $w} {incr k} {
            set sum [expr {$sum + log(double($w - $k + 1) / $k)}]
            lappend values $sum
        }
        set log_choose_cache($w) $values
    }
    return $log_choose_cache($w)
}

# P(count <= K) and P(count > K) for a count of W decisions, each 1 with
# probability P (Q = 1 - P). The tail away from the mean is summed from K
# outward until its terms vanish, and the other is its complement.
proc vitalnoise::trim::tails {w k p q} {
    if {$k < 0} {return {0.0 1.0}}
    if {$k >= $w} {return {1.0 0.0}}
    if {$p <= 0.0} {return {1.0 0.0}}
    if {$q <= 0.0} {return {0.0 1.0}}

    set lp [expr {log($p)}]
    set lq [expr {log($q)}]
    set lnc [log_choose $w]

    if {$k < $w * $p} {
        set j $k
        set term [expr {exp([lindex $lnc $j] + $j * $lp + ($w - $j) * $lq)}]
        set sum $term
        set ratio [expr {$q / $p}]
        while {$j > 0 && $term > 1e-18 * $sum} {
            set term [expr {$term * $j / ($w - $j + 1) * $ratio}]
            set sum [expr {$sum + $term}]
            incr j -1
        }
        set sum [expr {min($sum, 1.0)}]
        return [list $sum [expr {1.0 - $sum}]]
    }

    set j [expr {$k + 1}]
    set term [expr {exp([lindex $lnc $j] + $j * $lp + ($w - $j) * $lq)}]
    set sum $term
    set ratio [expr {$p / $q}]
    while {$j < $w && $term > 1e-18 * $sum} {
        set term [expr {$term * ($w - $j) / ($j + 1) * $ratio}]
        set sum [expr {$sum + $term}]
        incr j
    }
    set sum [expr {min($sum, 1.0)}]
    list [expr {1.0 - $sum}] $sum
}

# Thresholds of trim_search.v on the ones count of a window: a count above
# half reads the positive side, above up steps up, below down steps down
proc vitalnoise::trim::thresholds {w d} {
    list [expr {$w / 2}] [expr {($w + 2 * $d) / 2}] [expr {($w - 2 * $d + 1) / 2}]
}

# Probability that a window of W decisions at residual X (in sigma_n) reads
# the wrong sign. A tie counts as a zeros window.
proc vitalnoise::trim::window_error {x w} {
    if {$x == 0.0} {error "window error at a residual of zero"}
    lassign [decision_odds $x] p q
    lassign [tails $w [expr {$w / 2}] $p $q] below above
    expr {$x > 0.0 ? $below : $above}
}

# Tracking window at residual X: the probabilities of a step up, a hold and
# a step down with dead band D
proc vitalnoise::trim::window_moves {x w d} {
    lassign [thresholds $w $d] half up down
    lassign [decision_odds $x] p q
    set step_up   [lindex [tails $w $up $p $q] 1]
    set step_down [lindex [tails $w [expr {$down - 1}] $p $q] 0]
    dict create up $step_up hold [expr {1.0 - $step_up - $step_down}] down $step_down
}

# A measured share of COUNT trials against its expected probability, within
# four binomial standard errors
proc vitalnoise::trim::binomial_tolerance {expected count} {
    expr {4.0 * sqrt($expected * (1.0 - $expected) / $count)}
}

proc vitalnoise::trim::binomial_agrees {measured expected count} {
    expr {abs($measured - $expected) <= [binomial_tolerance $expected $count]}
}

proc vitalnoise::trim::within_ratio {ratio limit} {
    expr {$ratio <= $limit}
}

# ---------------------------------------------------------------------------
# Dead band
# ---------------------------------------------------------------------------
# A code within LSB/2 of balance must be held and one RATIO_MAX sigma_n
# away must be left, each by one spread of the count, sqrt(W)/2:
#
#   W (Phi(LSB / 2 sigma_n) - 1/2) + sqrt(W)/2 <= D <= W (Phi(ratio_max) - 1/2) - sqrt(W)/2

proc vitalnoise::trim::dead_band_limits {w lsb_ratio ratio_max} {
    set spread [expr {0.5 * sqrt($w)}]
    list [expr {$w * ([phi [expr {0.5 * $lsb_ratio}]] - 0.5) + $spread}] \
        [expr {$w * ([phi $ratio_max] - 0.5) - $spread}]
}

proc vitalnoise::trim::dead_band_fits {d w lsb_ratio ratio_max} {
    lassign [dead_band_limits $w $lsb_ratio $ratio_max] low high
    expr {$d >= $low && $d <= $high && $d >= 0 && 2 * $d < $w}
}

# The whole D nearest the middle of its limits, or "" when none fits
proc vitalnoise::trim::dead_band {w lsb_ratio ratio_max} {
    lassign [dead_band_limits $w $lsb_ratio $ratio_max] low high
    set first [expr {max(0, int(ceil($low)))}]
    set last  [expr {min(int(floor($high)), ($w - 1) / 2)}]
    if {$first > $last} {return ""}
    set d [expr {int(floor(0.5 * ($low + $high) + 0.5))}]
    expr {min(max($d, $first), $last)}
}

# ---------------------------------------------------------------------------
# Generator
# ---------------------------------------------------------------------------

proc vitalnoise::trim::power_mod {base exponent} {
    variable modulus
    set result 1
    set base [expr {$base % $modulus}]
    while {$exponent > 0} {
        if {$exponent & 1} {set result [expr {$result * $base % $modulus}]}
        set base [expr {$base * $base % $modulus}]
        set exponent [expr {$exponent >> 1}]
    }
    return $result
}

# Start state of stream INDEX of SEED. Streams of one seed never overlap;
# a seed picks its start on the cycle.
proc vitalnoise::trim::stream {seed index} {
    variable modulus
    variable multiplier
    variable stream_length
    if {![string is entier -strict $seed] || $seed < 1} {
        error "trim: seed '$seed' is not a positive integer"
    }
    set start [power_mod $multiplier [expr {$seed * 1000003}]]
    set jump  [power_mod $multiplier [expr {$stream_length * $index}]]
    expr {$start * $jump % $modulus}
}

# Uniform on (0, 1); STATE_VAR holds the state
proc vitalnoise::trim::uniform {state_var} {
    upvar 1 $state_var state
    set state [expr {48271 * $state % 2147483647}]
    expr {$state / 2147483647.0}
}

proc vitalnoise::trim::normal {state_var} {
    upvar 1 $state_var state
    set u [uniform state]
    set v [uniform state]
    expr {sqrt(-2.0 * log($u)) * cos(6.283185307179586 * $v)}
}

# ---------------------------------------------------------------------------
# Loop model
# ---------------------------------------------------------------------------
# One window is one draw of its ones count by inverse CDF from one uniform.
# Only the count's place against the thresholds matters, so it is found by
# comparing the uniform with the binomial CDF there.

proc vitalnoise::trim::check_loop {loop} {
    foreach name {nbits w d windows} {
        if {![dict exists $loop $name]} {error "trim: loop has no '$name'"}
        set value [dict get $loop $name]
        if {![string is entier -strict $value]} {
            error "trim: loop $name '$value' is not an integer"
        }
    }
    dict with loop {}
    if {$nbits < 2 || $nbits > 30} {error "trim: loop nbits $nbits is outside 2 to 30"}
    if {$w < 1} {error "trim: loop w $w is not a positive count"}
    if {$d < 0 || 2 * $d >= $w} {error "trim: loop d $d is outside 0 to (w - 1) / 2"}
    if {$windows < 0} {error "trim: loop windows $windows is negative"}
    if {[dict exists $loop load]} {
        set load [dict get $loop load]
        set full [expr {(1 << $nbits) - 1}]
        if {![string is entier -strict $load] || abs($load) > $full} {
            error "trim: loop load '$load' is not a code within +-$full"
        }
    }
}

# Acquisition and tracking of trim_search.v at a fixed OFFSET, with bit
# voltages WEIGHTS (bit 0 first) and noise SIGMA (zero decides on the sign
# of the residual, a residual of zero as 0). STATE_VAR holds the generator.
# A load in LOOP replaces acquisition, as LOAD does.
proc vitalnoise::trim::run {loop offset sigma weights state_var} {
    upvar 1 $state_var state
    check_loop $loop
    if {![string is double -strict $offset]} {error "trim: offset '$offset' is not a number"}
    if {![string is double -strict $sigma] || $sigma < 0.0} {
        error "trim: sigma '$sigma' is not a number of zero or more"
    }
    set nbits [dict get $loop nbits]
    set w     [dict get $loop w]
    set d     [dict get $loop d]
    if {[llength $weights] != $nbits} {
        error "trim: [llength $weights] bit weights where nbits is $nbits"
    }
    lassign [thresholds $w $d] half up down
    set full [expr {(1 << $nbits) - 1}]
    set top  [expr {1 << ($nbits - 1)}]

    # a loaded code, or the sign window at code zero
    if {[dict exists $loop load]} {
        set load [dict get $loop load]
        set ts [expr {$load < 0}]
        set t [expr {abs($load)}]
        set trial 0
    } else {
        set more [expr {[uniform state] > [window_cdf $w $half $offset $sigma]}]
        set ts [expr {!$more}]
        set t $top
        set trial $top
    }

    # magnitude, MSB first
    while {$trial} {
        set residual [expr {$offset - [trim_voltage $weights $t $ts]}]
        set more [expr {[uniform state] > [window_cdf $w $half $residual $sigma]}]
        set kept [expr {$more == !$ts ? $t : ($t & ~$trial)}]
        if {$trial & 1} {
            set t $kept
            break
        }
        set t [expr {$kept | ($trial >> 1)}]
        set trial [expr {$trial >> 1}]
    }
    set code_acq [expr {$ts ? -$t : $t}]
    set ts_acq $ts
    set residual_acq [expr {$offset - [trim_voltage $weights $t $ts]}]

    # tracking: the CDF at both thresholds is kept per code
    for {set i 0} {$i < [dict get $loop windows]} {incr i} {
        set key $ts,$t
        if {![info exists cdf($key)]} {
            set residual [expr {$offset - [trim_voltage $weights $t $ts]}]
            set cdf($key) [list [window_cdf $w $up $residual $sigma] \
                [window_cdf $w [expr {$down - 1}] $residual $sigma]]
        }
        lassign $cdf($key) at_up below_down
        set u [uniform state]
        set step_up   [expr {$u > $at_up}]
        set step_down [expr {$u <= $below_down}]
        if {!$step_up && !$step_down} continue

        if {($step_up && !$ts) || ($step_down && $ts)} {
            if {$t != $full} {incr t}
        } elseif {$t == 0} {
            set ts [expr {!$ts}]
            set t 1
        } else {
            if {$t == 1} {set ts 0}
            incr t -1
        }
    }

    dict create code_acq $code_acq ts_acq $ts_acq residual_acq $residual_acq \
        code [expr {$ts ? -$t : $t}] ts $ts \
        residual [expr {$offset - [trim_voltage $weights $t $ts]}]
}

proc vitalnoise::trim::trim_voltage {weights t ts} {
    set sum 0.0
    set k 0
    foreach weight $weights {
        if {($t >> $k) & 1} {set sum [expr {$sum + $weight}]}
        incr k
    }
    expr {$ts ? -$sum : $sum}
}

# P(ones count <= K) of a window at RESIDUAL
proc vitalnoise::trim::window_cdf {w k residual sigma} {
    if {$sigma == 0.0} {
        if {$k < 0} {return 0.0}
        if {$k >= $w} {return 1.0}
        return [expr {$residual > 0.0 ? 0.0 : 1.0}]
    }
    lassign [decision_odds [expr {$residual / $sigma}]] p q
    lindex [tails $w $k $p $q] 0
}

# Share of draws beyond RATIO_MAX after acquisition and after tracking.
# Draw i runs at offset i with bit weights SAMPLES i modulo their count,
# on stream i of SEED.
proc vitalnoise::trim::miss_shares {loop sigma offsets samples seed ratio_max} {
    if {![string is double -strict $sigma] || $sigma <= 0.0} {
        error "trim: sigma '$sigma' is not a positive number"
    }
    if {![llength $offsets]} {error "trim: no offsets to draw"}
    if {![llength $samples]} {error "trim: no DAC samples"}
    variable region
    variable stream_length
    if {[llength $offsets] > $region} {error "trim: more than $region draws"}
    check_loop $loop
    if {[dict get $loop nbits] + 1 + [dict get $loop windows] > $stream_length} {
        error "trim: a draw of more than $stream_length windows"
    }

    set draws 0
    set misses_acq 0
    set misses 0
    set worst_acq 0.0
    set worst 0.0
    set count [llength $samples]
    foreach offset $offsets {
        set state [stream $seed $draws]
        set result [run $loop $offset $sigma [lindex $samples [expr {$draws % $count}]] state]
        set ratio_acq [expr {abs([dict get $result residual_acq]) / $sigma}]
        set ratio     [expr {abs([dict get $result residual]) / $sigma}]
        if {![within_ratio $ratio_acq $ratio_max]} {incr misses_acq}
        if {![within_ratio $ratio $ratio_max]} {incr misses}
        set worst_acq [expr {max($worst_acq, $ratio_acq)}]
        set worst     [expr {max($worst, $ratio)}]
        incr draws
    }
    dict create draws $draws \
        miss_acq [expr {double($misses_acq) / $draws}] \
        miss [expr {double($misses) / $draws}] \
        worst_acq $worst_acq worst $worst
}

# COUNT offsets spread uniformly over +-SPAN
proc vitalnoise::trim::uniform_offsets {count span seed} {
    variable region
    set offsets {}
    for {set i 0} {$i < $count} {incr i} {
        set state [stream $seed [expr {$region + $i}]]
        lappend offsets [expr {(2.0 * [uniform state] - 1.0) * $span}]
    }
    return $offsets
}

# ---------------------------------------------------------------------------
# DAC ladder
# ---------------------------------------------------------------------------
# M-2M current divider. Node k feeds bit k through one unit (the shunt) and
# node k-1 through two units in parallel (the series element); node 0 also
# feeds the terminating unit, whose current is dumped. Nominally the ladder
# below each node conducts like one unit, as the shunt does, so the current
# halves at each node and the reference is 2^nbits LSB. An error of the
# reference scales every bit alike and is left out.
#
# A unit is a conductance of 1 + e. In weak inversion a threshold shift dV
# scales a device's current by exp(-dV gm/ID), so e has a sigma of
# sqrt((gm/ID sigma_vth)^2 + sigma_beta^2) and the network stays linear.

proc vitalnoise::trim::ladder_units {nbits} {
    expr {3 * $nbits - 1}
}

# Bit currents as shares of the reference, bit 0 first. ERRORS holds the
# units' relative errors: shunts of bits 0..n-1, then the two units of each
# series element 1..n-1, then the termination.
proc vitalnoise::trim::ladder_currents {nbits errors} {
    if {[llength $errors] != [ladder_units $nbits]} {
        error "trim: [llength $errors] unit errors where a ladder of $nbits bits has\
            [ladder_units $nbits]"
    }
    set shunts [lrange $errors 0 $nbits-1]
    set termination [lindex $errors end]

    # conductance to the output at each node, from the LSB end
    set node [expr {2.0 + [lindex $shunts 0] + $termination}]
    set nodes [list $node]
    for {set k 1} {$k < $nbits} {incr k} {
        set i [expr {$nbits + 2 * ($k - 1)}]
        set g [expr {2.0 + [lindex $errors $i] + [lindex $errors $i+1]}]
        set node [expr {1.0 + [lindex $shunts $k] + $g * $node / ($g + $node)}]
        lappend nodes $node
    }

    # division from the MSB node down
    set feed 1.0
    set currents [lrepeat $nbits 0.0]
    for {set k [expr {$nbits - 1}]} {$k >= 0} {incr k -1} {
        set bit [expr {$feed * (1.0 + [lindex $shunts $k]) / [lindex $nodes $k]}]
        lset currents $k $bit
        set feed [expr {$feed - $bit}]
    }
    return $currents
}

# Standard normal unit errors of DAC sample INDEX, the same for every
# sigma and width so that candidates meet the same chips
proc vitalnoise::trim::unit_normals {nbits seed index} {
    variable region
    set state [stream $seed [expr {2 * $region + $index}]]
    set values {}
    for {set i 0} {$i < [ladder_units $nbits]} {incr i} {
        lappend values [normal state]
    }
    return $values
}

# Bit voltages of COUNT DAC samples with unit sigma SIGMA_U (one for all
# units, or one a unit in the order of ladder_currents) at an LSB of LSB
# volts
proc vitalnoise::trim::dac_samples {nbits lsb sigma_u count seed} {
    set sigmas [unit_list $nbits $sigma_u]
    set reference [expr {$lsb * (1 << $nbits)}]
    set samples {}
    for {set i 0} {$i < $count} {incr i} {
        set errors [lmap z [unit_normals $nbits $seed $i] s $sigmas {expr {$s * $z}}]
        lappend samples [lmap share [ladder_currents $nbits $errors] {
            expr {$share * $reference}
        }]
    }
    return $samples
}

# Code step where bit k turns on and the bits below it off, in LSB, bit 0
# first; a binary DAC has only these nbits distinct steps
proc vitalnoise::trim::code_steps {weights lsb} {
    set below 0.0
    set steps {}
    foreach weight $weights {
        lappend steps [expr {($weight - $below) / $lsb}]
        set below [expr {$below + $weight}]
    }
    return $steps
}

# Largest gap (largest step less one LSB): mean and 95th percentile over
# the samples; the MSB step's error as an rms; each bit's relative error
proc vitalnoise::trim::dac_statistics {nbits sigma_u count seed} {
    if {![string is entier -strict $count] || $count < 1} {
        error "trim: DAC sample count '$count' is not a positive integer"
    }
    set samples [dac_samples $nbits 1.0 $sigma_u $count $seed]
    set gaps {}
    set msb_sum 0.0
    set bit_sums [lrepeat $nbits 0.0]
    foreach weights $samples {
        set steps [code_steps $weights 1.0]
        lappend gaps [expr {[tcl::mathfunc::max {*}$steps] - 1.0}]
        set msb_sum [expr {$msb_sum + ([lindex $steps end] - 1.0) ** 2}]
        for {set k 0} {$k < $nbits} {incr k} {
            set error [expr {[lindex $weights $k] / double(1 << $k) - 1.0}]
            lset bit_sums $k [expr {[lindex $bit_sums $k] + $error ** 2}]
        }
    }
    set sorted [lsort -real $gaps]
    set p95 [lindex $sorted [expr {int(ceil(0.95 * $count)) - 1}]]
    set mean [expr {[tcl::mathop::+ {*}$gaps] / $count}]
    dict create gap_mean $mean gap_p95 $p95 \
        dnl_msb_rms [expr {sqrt($msb_sum / $count)}] \
        bit_error_rms [lmap sum $bit_sums {expr {sqrt($sum / $count)}}]
}

# Relative current sigma of one unit of W x L um
proc vitalnoise::trim::unit_sigma {avt abeta gm_id w l} {
    set area [expr {$w * $l}]
    expr {sqrt(($gm_id * $avt / sqrt($area)) ** 2 + ($abeta / sqrt($area)) ** 2)}
}

# One sigma a unit: SIGMA is one for all units or already a list of them
proc vitalnoise::trim::unit_list {nbits sigma} {
    set count [ladder_units $nbits]
    if {[llength $sigma] == 1} {return [lrepeat $count $sigma]}
    if {[llength $sigma] != $count} {
        error "trim: [llength $sigma] unit sigmas where a ladder of $nbits bits has $count units"
    }
    return $sigma
}

# Nominal current of each unit, in the order of ladder_currents, for a
# reference of REFERENCE amperes: a shunt carries its bit, each unit of a
# series element half of the bit above its lower node, the termination an LSB
proc vitalnoise::trim::unit_currents {nbits reference} {
    set lsb [expr {$reference / double(1 << $nbits)}]
    set currents {}
    for {set k 0} {$k < $nbits} {incr k} {lappend currents [expr {$lsb * (1 << $k)}]}
    for {set k 1} {$k < $nbits} {incr k} {
        lappend currents [expr {$lsb * (1 << $k) / 2.0}] [expr {$lsb * (1 << $k) / 2.0}]
    }
    lappend currents $lsb
}

# gm/ID of a W x L unit at CURRENT: the spec's gm_id is a number, or a
# command that is given w, l and the current
proc vitalnoise::trim::gm_id_at {spec w l current} {
    set gm_id [dict get $spec gm_id]
    if {[llength $gm_id] == 1 && [string is double -strict $gm_id]} {return $gm_id}
    set value [uplevel #0 [list {*}$gm_id $w $l $current]]
    if {![string is double -strict $value] || !($value > 0.0)} {
        error "trim: gm_id gave '$value' at [format %.3g $current] A"
    }
    return $value
}

# Sigma of every unit of a W x L ladder of NBITS bits at an LSB current of
# LSB_CURRENT, each at its own gm/ID
proc vitalnoise::trim::ladder_sigmas {spec w l nbits lsb_current} {
    variable gm_id_cache
    set sigmas {}
    foreach current [unit_currents $nbits [expr {$lsb_current * (1 << $nbits)}]] {
        set key [list [dict get $spec gm_id] $w $l [format %.6g $current]]
        if {![info exists gm_id_cache($key)]} {
            set gm_id_cache($key) [gm_id_at $spec $w $l $current]
        }
        lappend sigmas [unit_sigma [dict get $spec avt] [dict get $spec abeta] $gm_id_cache($key) $w $l]
    }
    return $sigmas
}

# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------

proc vitalnoise::trim::positive {name value} {
    if {![string is double -strict $value] || !($value > 0.0) || $value == Inf} {
        error "trim: $name '$value' is not a positive number"
    }
}

proc vitalnoise::trim::count {name value {least 1}} {
    if {![string is entier -strict $value] || $value < $least} {
        error "trim: $name '$value' is not an integer of $least or more"
    }
}

# The spec with defaults filled in, every field checked
proc vitalnoise::trim::spec {given} {
    variable defaults
    if {[catch {dict size $given}]} {error "trim: the spec is not a dict"}
    set spec [dict merge $defaults $given]
    foreach name {sigma_n corners unit_mismatch} {
        if {![dict exists $spec $name]} {error "trim: the spec has no $name"}
    }

    positive sigma_n [dict get $spec sigma_n]
    foreach name {coverage ratio_max target unit_target} {
        positive $name [dict get $spec $name]
    }
    foreach name {target unit_target} {
        if {[dict get $spec $name] >= 1.0} {
            error "trim: $name [dict get $spec $name] is not below 1"
        }
    }
    foreach name {draws dac_samples gap_samples seed} {
        count $name [dict get $spec $name]
    }
    count tracking [dict get $spec tracking] 0

    # a target under one draw would be met by any run without a miss
    foreach name {target unit_target} {
        set value [dict get $spec $name]
        if {$value * [dict get $spec draws] < 1.0 * (1.0 - 1e-12)} {
            error "trim: $name $value is below one draw in [dict get $spec draws]"
        }
    }

    if {![llength [dict get $spec lsb_ratios]]} {error "trim: lsb_ratios is empty"}
    foreach ratio [dict get $spec lsb_ratios] {positive "LSB ratio" $ratio}
    if {![llength [dict get $spec window_sizes]]} {error "trim: window_sizes is empty"}
    foreach w [dict get $spec window_sizes] {count "window size" $w}

    set corners [dict get $spec corners]
    if {[catch {dict size $corners} size] || $size == 0} {
        error "trim: corners is empty or not a dict"
    }
    dict for {name corner} $corners {
        if {[catch {dict size $corner}]} {error "trim: corner $name is not a dict"}
        foreach field {sigma_os systematic gm} {
            if {![dict exists $corner $field]} {error "trim: corner $name has no $field"}
        }
        positive "$name sigma_os" [dict get $corner sigma_os]
        positive "$name gm" [dict get $corner gm]
        set systematic [dict get $corner systematic]
        if {![string is double -strict $systematic]} {
            error "trim: $name systematic '$systematic' is not a number"
        }
    }

    set mismatch [dict get $spec unit_mismatch]
    if {![llength $mismatch]} {error "trim: unit_mismatch is empty"}
    if {[llength $mismatch] == 1 && [string is double -strict $mismatch]} {
        if {$mismatch < 0.0} {error "trim: unit_mismatch $mismatch is negative"}
    } elseif {![llength [info commands [lindex $mismatch 0]]]} {
        error "trim: unit_mismatch '$mismatch' is neither a number nor a command"
    }
    return $spec
}

# Kit mismatch and unit candidates
proc vitalnoise::trim::check_device {spec} {
    foreach name {avt gm_id} {
        if {![dict exists $spec $name]} {error "trim: the spec has no $name"}
    }
    positive avt [dict get $spec avt]
    set gm_id [dict get $spec gm_id]
    if {!([llength $gm_id] == 1 && [string is double -strict $gm_id])} {
        if {![llength [info commands [lindex $gm_id 0]]]} {
            error "trim: gm_id '$gm_id' is neither a number nor a command"
        }
    } else {
        positive gm_id $gm_id
    }
    set abeta [dict get $spec abeta]
    if {![string is double -strict $abeta] || $abeta < 0.0} {
        error "trim: abeta '$abeta' is not a number of zero or more"
    }
    set units [dict get $spec units]
    if {![llength $units]} {error "trim: units is empty"}
    foreach unit $units {
        if {[llength $unit] != 2} {error "trim: unit '$unit' is not a width and a length"}
        lassign $unit w l
        positive "unit width" $w
        positive "unit length" $l
    }
}

# Relative sigma of the units of a ladder of NBITS bits at an LSB current
# of CURRENT amperes: one for all units, or a list of one a unit
proc vitalnoise::trim::unit_mismatch {spec current nbits} {
    set mismatch [dict get $spec unit_mismatch]
    if {[llength $mismatch] == 1 && [string is double -strict $mismatch]} {
        return $mismatch
    }
    set sigma [uplevel #0 [list {*}$mismatch $nbits $current]]
    foreach s $sigma {
        if {![string is double -strict $s] || $s < 0.0} {
            error "trim: unit_mismatch gave '$sigma' at [format %.3g $current] A"
        }
    }
    unit_list $nbits $sigma
}

# ---------------------------------------------------------------------------
# Choice of LSB, W and D
# ---------------------------------------------------------------------------

# The range-critical corner: the one that needs the largest full-scale
# current, 4 sigma plus the systematic part times gm of the pair. The range
# in volts is that corner's.
proc vitalnoise::trim::range_corner {spec} {
    set best ""
    dict for {name corner} [dict get $spec corners] {
        dict with corner {}
        set range [expr {[dict get $spec coverage] * $sigma_os + abs($systematic)}]
        set current [expr {$range * $gm}]
        if {$best eq "" || $current > [dict get $best range_current]} {
            set best [dict create corner $name range $range gm $gm range_current $current]
        }
    }
    return $best
}

# Magnitude bits that cover RANGE in steps of LSB, at least two
proc vitalnoise::trim::code_bits {range lsb} {
    set bits 1
    while {(1 << $bits) - 1 < $range / $lsb} {incr bits}
    expr {max(2, $bits)}
}

# Every candidate's row, then the cheapest that meets the target
proc vitalnoise::trim::choose {given} {
    set spec [spec $given]
    set sigma [dict get $spec sigma_n]
    set ratio_max [dict get $spec ratio_max]
    set seed [dict get $spec seed]
    set critical [range_corner $spec]
    set range [dict get $critical range]
    set gm [dict get $critical gm]
    set offsets [uniform_offsets [dict get $spec draws] $range $seed]

    # The candidate LSB sets the bit count; full scale is then the range, so
    # the LSB in use is at most the candidate.
    set rows {}
    foreach lsb_ratio [dict get $spec lsb_ratios] {
        set nbits [code_bits $range [expr {$lsb_ratio * $sigma}]]
        set lsb [expr {$range / ((1 << $nbits) - 1)}]
        set lsb_sigma [expr {$lsb / $sigma}]
        set unit_current [expr {$lsb * $gm}]
        set sigma_u [unit_mismatch $spec $unit_current $nbits]
        set samples [dac_samples $nbits $lsb $sigma_u [dict get $spec dac_samples] $seed]

        foreach w [dict get $spec window_sizes] {
            lassign [dead_band_limits $w $lsb_sigma $ratio_max] d_min d_max
            set d [dead_band $w $lsb_sigma $ratio_max]
            set row [dict create lsb_ratio $lsb_ratio lsb $lsb lsb_sigma $lsb_sigma \
                nbits $nbits w $w d $d d_min $d_min d_max $d_max unit_current $unit_current \
                sigma_u $sigma_u full_scale_current [dict get $critical range_current]]
            if {$d eq ""} {
                dict set row draws 0
                dict set row miss_acq ""
                dict set row miss ""
                dict set row meets 0
                dict set row reason "no dead band fits"
                lappend rows $row
                continue
            }
            set loop [dict create nbits $nbits w $w d $d windows [dict get $spec tracking]]
            set shares [miss_shares $loop $sigma $offsets $samples $seed $ratio_max]
            set miss [dict get $shares miss]
            set meets [expr {$miss <= [dict get $spec target]}]
            lappend rows [dict merge $row [dict create draws [dict get $shares draws] \
                miss_acq [dict get $shares miss_acq] miss $miss meets $meets \
                reason [expr {$meets ? "" : "misses over target"}]]]
        }
    }

    dict create corner [dict get $critical corner] range $range gm $gm \
        range_current [dict get $critical range_current] rows $rows chosen [pick $rows]
}

# The cheapest row that meets the target: the smallest W, then the largest
# LSB; "" when none does
proc vitalnoise::trim::pick {rows} {
    set best ""
    foreach row $rows {
        if {![dict get $row meets]} continue
        if {$best eq ""} {
            set best $row
            continue
        }
        set w [dict get $row w]
        set best_w [dict get $best w]
        set coarser [expr {[dict get $row lsb_ratio] > [dict get $best lsb_ratio]}]
        if {$w < $best_w || ($w == $best_w && $coarser)} {
            set best $row
        }
    }
    return $best
}

# ---------------------------------------------------------------------------
# Choice of the unit
# ---------------------------------------------------------------------------

# Each unit candidate at the chosen loop ROW, and the smallest whose misses
# stay within unit_target
proc vitalnoise::trim::choose_unit {given row} {
    set spec [spec $given]
    check_device $spec
    set abeta [dict get $spec abeta]
    set units [dict get $spec units]

    set sigma [dict get $spec sigma_n]
    set seed [dict get $spec seed]
    set ratio_max [dict get $spec ratio_max]
    set critical [range_corner $spec]
    set range [dict get $critical range]
    set offsets [uniform_offsets [dict get $spec draws] $range $seed]
    set nbits [dict get $row nbits]
    set lsb [dict get $row lsb]
    set unit_current [expr {$lsb * [dict get $critical gm]}]
    set loop [dict create nbits $nbits w [dict get $row w] d [dict get $row d] \
        windows [dict get $spec tracking]]

    set rows {}
    foreach unit [lsort -command unit_order $units] {
        lassign $unit w l
        set sigma_u [ladder_sigmas $spec $w $l $nbits $unit_current]
        set samples [dac_samples $nbits $lsb $sigma_u [dict get $spec dac_samples] $seed]
        set shares [miss_shares $loop $sigma $offsets $samples $seed $ratio_max]
        set stats [dac_statistics $nbits $sigma_u [dict get $spec gap_samples] $seed]
        set miss [dict get $shares miss]
        lappend rows [dict merge [dict create w $w l $l area [expr {$w * $l}] \
            sigma_u $sigma_u dac_area [expr {[ladder_units $nbits] * $w * $l}] \
            miss_acq [dict get $shares miss_acq] miss $miss \
            meets [expr {$miss <= [dict get $spec unit_target]}]] $stats]
    }
    set chosen ""
    foreach unit_row $rows {
        if {[dict get $unit_row meets]} {
            set chosen $unit_row
            break
        }
    }
    dict create rows $rows chosen $chosen
}

# By area, then by length
proc vitalnoise::trim::unit_order {a b} {
    set order [expr {[lindex $a 0] * [lindex $a 1] - [lindex $b 0] * [lindex $b 1]}]
    if {$order != 0} {return [expr {$order < 0 ? -1 : 1}]}
    expr {[lindex $a 1] < [lindex $b 1] ? -1 : ([lindex $a 1] > [lindex $b 1])}
}

# ---------------------------------------------------------------------------
# Trim sizing
# ---------------------------------------------------------------------------
# The loop is chosen with the DAC of the largest unit candidate, and the
# unit then as the smallest that keeps the chosen loop within unit_target.
# A loop that fails with the best DAC would fail with a worse one too.

proc vitalnoise::trim::size {given} {
    set spec [spec [dict merge [dict create unit_mismatch 0.0] $given]]
    check_device $spec
    set units [lsort -command unit_order [dict get $spec units]]
    lassign [lindex $units end] w l
    dict set spec unit_mismatch [list ::vitalnoise::trim::ladder_sigmas $spec $w $l]

    set loop [choose $spec]
    set row [dict get $loop chosen]
    if {$row eq ""} {
        error "trim: no LSB of [join [dict get $spec lsb_ratios] {, }] sigma_n with W of\
            [join [dict get $spec window_sizes] {, }] keeps misses within\
            [dict get $spec target] at the unit of $w x $l um"
    }
    set unit [choose_unit $spec $row]
    if {[dict get $unit chosen] eq ""} {
        error "trim: no unit keeps misses of the loop at LSB [dict get $row lsb_ratio] sigma_n,\
            W [dict get $row w] within [dict get $spec unit_target]"
    }
    dict create loop $loop unit $unit sizes [sizes $loop $unit]
}

# Values for sizes.tcl
proc vitalnoise::trim::sizes {loop unit} {
    set row [dict get $loop chosen]
    set cell [dict get $unit chosen]
    dict create \
        trim_nbits              [dict get $row nbits] \
        trim_w                  [dict get $row w] \
        trim_d                  [dict get $row d] \
        trim_lsb                [dict get $row lsb] \
        trim_lsb_current        [dict get $row unit_current] \
        trim_reference_current  [expr {(1 << [dict get $row nbits]) \
                                     * [dict get $row unit_current]}] \
        trim_full_scale_current [dict get $row full_scale_current] \
        trim_range              [dict get $loop range] \
        trim_range_corner       [dict get $loop corner] \
        trim_unit_w             [dict get $cell w] \
        trim_unit_l             [dict get $cell l] \
        trim_unit_sigma         [tcl::mathfunc::max {*}[dict get $cell sigma_u]] \
        trim_unit_sigma_msb     [lindex [dict get $cell sigma_u] [dict get $row nbits]-1] \
        trim_gap_mean           [dict get $cell gap_mean] \
        trim_gap_p95            [dict get $cell gap_p95]
}

# ---------------------------------------------------------------------------
# sources.tcl: transient noise sources referred to the latch input
# ---------------------------------------------------------------------------
# ngspice devices are silent in .tran. The benches add the latch's input
# noise as one differential source at the input: trrandom white noise, and
# for the 1/f part a bank of first-order sections one a decade, each driven
# by trrandom white noise of its own. trnoise would be simpler but does not
# repeat between runs, so it is written only for interactive use.

namespace eval vitalnoise::sources {
    # bank of the 1/f part: a section a decade from f_low up, and the
    # weight that makes a sum of Lorentzians one a decade follow K / f
    variable lorentz_weight [expr {2.0 * log(10.0) / acos(-1.0)}]
}

# Source values for a white density (V^2/Hz), a 1/f density at 1 Hz
# (V^2/Hz), a band from f_low to f_high and a white step ts (s). A held
# gaussian of variance s^2 and step ts has a density of 2 s^2 ts below
# 1 / ts. Section k has its corner f_k, a step of 1 / (20 f_k) and a
# density of lorentz_weight K / f_k below its corner.
proc vitalnoise::sources::values {white flicker f_low f_high ts} {
    variable lorentz_weight
    foreach {name value} [list white $white flicker $flicker f_low $f_low f_high $f_high ts $ts] {
        if {![string is double -strict $value] || $value < 0} {
            error "sources: $name '$value' is not a number of zero or more"
        }
    }
    if {$ts <= 0 || $f_low <= 0 || $f_high <= $f_low} {
        error "sources: need ts > 0 and 0 < f_low < f_high (ts $ts, f_low $f_low, f_high $f_high)"
    }
    set sections {}
    if {$flicker > 0} {
        for {set f $f_low} {$f <= $f_high * 1.0001} {set f [expr {$f * 10.0}]} {
            set step [expr {min($ts, 1.0 / (20.0 * $f))}]
            set density [expr {$lorentz_weight * $flicker / $f}]
            lappend sections [dict create corner $f step $step \
                sigma [expr {sqrt($density / (2.0 * $step))}]]
        }
    }
    dict create white_sigma [expr {sqrt($white / (2.0 * $ts))}] ts $ts sections $sections \
        white $white flicker $flicker
}

# The density that the values give at f, V^2/Hz, below the white step's
# own roll-off; the second path of values
proc vitalnoise::sources::density {values f} {
    set s [expr {2.0 * [dict get $values white_sigma] ** 2 * [dict get $values ts]}]
    foreach section [dict get $values sections] {
        set low [expr {2.0 * [dict get $section sigma] ** 2 * [dict get $section step]}]
        set s [expr {$s + $low / (1.0 + ($f / [dict get $section corner]) ** 2)}]
    }
    return $s
}

# SPICE lines of the source between node and 0. form trrandom is the gated
# benches' form; trnoise is for interactive runs. With a gate node, the
# source is multiplied by v(gate), a pulse of 0 and 1 that the bench drives.
proc vitalnoise::sources::lines {values node form {gate ""}} {
    set lines [list "* input noise: white [format %.4g [dict get $values white]] V^2/Hz,\
        1/f [format %.4g [dict get $values flicker]] V^2/Hz at 1 Hz"]
    set ts [dict get $values ts]
    set raw ${node}_raw
    switch -- $form {
        trrandom {
            lappend lines [format "vnoisew %s_w 0 dc 0 trrandom(2 %.6g 0 %.6g 0)" $node $ts \
                [dict get $values white_sigma]]
            set terms [list "v(${node}_w)"]

            # MN6's kT/C at release: a value a period, changed in mid-reset
            if {[dict exists $values ktc_sigma] && [dict get $values ktc_sigma] > 0} {
                lappend lines [format "vnoisek %s_k 0 dc 0 trrandom(2 %.6g %.6g %.6g 0)" $node \
                    [dict get $values period] [expr {[dict get $values period] / 4}] \
                    [dict get $values ktc_sigma]]
                lappend terms "v(${node}_k)"
            }
            set k 0
            foreach section [dict get $values sections] {
                # first-order section: R of 1 ohm, C for the corner, noiseless R
                set c [expr {1.0 / (2.0 * acos(-1.0) * [dict get $section corner])}]
                lappend lines \
                    [format "vnoisef%d %s_f%d 0 dc 0 trrandom(2 %.6g 0 %.6g 0)" $k $node $k \
                        [dict get $section step] [dict get $section sigma]] \
                    [format "rnoisef%d %s_f%d %s_g%d 1 noisy=0" $k $node $k $node $k] \
                    [format "cnoisef%d %s_g%d 0 %.6g" $k $node $k $c]
                lappend terms "v(${node}_g$k)"
                incr k
            }
            lappend lines "bnoise $raw 0 v=[join $terms +]"
        }
        trnoise {
            # trnoise's 1/f amplitude is the rms of its 1/f part per sqrt of the
            # density at 1 Hz; alpha 1
            lappend lines [format "vnoise %s 0 dc 0 trnoise(%.6g %.6g 1 %.6g)" $raw \
                [dict get $values white_sigma] $ts [expr {sqrt([dict get $values flicker])}]]
        }
        default {error "sources: unknown form '$form', trrandom or trnoise"}
    }
    if {$gate eq ""} {
        lappend lines "bnoiseout $node 0 v=v($raw)"
    } else {
        lappend lines "bnoiseout $node 0 v=v($raw)*v($gate)"
    }
    return $lines
}

# ---------------------------------------------------------------------------
# Static check
# ---------------------------------------------------------------------------
# Reset held, so the latch is a linear circuit at its reset point. The
# output difference passes a noiseless first-order filter of corner fc.
# .noise gives the output density of the devices less MN6 and the gain from
# the input; the transient gives the variance of the filtered output from
# the sources alone. Both cover the band from 1 / window upward.

proc vitalnoise::sources::static_deck {kit corner netlists kind fc {body {}}} {
    set lines [list "* vitalnoise static noise check: $kit [dict get $corner name] $kind"]
    lappend lines {*}[vitalnoise::header $kit $corner]
    foreach n $netlists {lappend lines ".include [file normalize $n]"}
    set vdd [dict get $corner vdd]
    lappend lines "vdd VDD 0 $vdd" "iref IREF 0 1u" "vclk CLK 0 $vdd" \
        "xbias VDD 0 IREF VIN TAIL VBP VBC vn_bias" \
        "xlatch 0 TAIL INP INM CLK OUTP OUTM TAIL vn_latch" \
        "einp INP VIN nin 0 0.5" "einm INM VIN nin 0 -0.5" \
        "ediff fd 0 OUTP OUTM 1" "rfilter fd ff 1k noisy=0" \
        [format "cfilter ff 0 %.6g" [expr {1.0 / (2.0 * acos(-1.0) * 1e3 * $fc)}]]
    lappend lines {*}$body
    join $lines \n
}

# Density at ff of every device but MN6, and the gain from the input, as
# {f density gain} rows; the sweep and its reading are those of the reset
# noise of noise.tcl
proc vitalnoise::sources::static_noise {kit corner_name netlists fc dir} {
    set corner [vitalnoise::corner $kit $corner_name]
    file mkdir $dir
    set path [file join $dir noise.raw]
    file delete $path
    set sweep [format "dec %s %s %s" $vitalnoise::noise::per_decade $vitalnoise::noise::f_start \
        $vitalnoise::noise::f_stop]
    set body [list "vnin nin 0 dc 0 ac 1" .control "set filetype=binary" \
        "noise v(ff) vnin $sweep 1" "setplot previous" "write noise.raw" .endc .end]
    vitalnoise::write_file [file join $dir run.sp] [static_deck $kit $corner $netlists noise $fc $body]
    vitalnoise::ngspice_batch $kit $dir
    set spectrum [vitalnoise::noise::spectrum $kit $path]
    lmap f [dict get $spectrum frequency] s [dict get $spectrum without_reset] g [dict get $spectrum gain] {
        list $f [expr {$s * $g * $g}] $g
    }
}

# Trapezoid integral of the density between f1 and f2 of {f s gain} rows
proc vitalnoise::sources::integrate {rows f1 f2 {column 1}} {
    set sum 0.0
    foreach a [lrange $rows 0 end-1] b [lrange $rows 1 end] {
        set fa [lindex $a 0]
        set fb [lindex $b 0]
        if {$fb <= $f1 || $fa >= $f2} continue
        set sum [expr {$sum + 0.5 * ([lindex $a $column] + [lindex $b $column]) * ($fb - $fa)}]
    }
    return $sum
}

# Variance of the filtered output from the sources in a transient
proc vitalnoise::sources::static_transient {kit corner_name netlists values form fc window seed dir} {
    set corner [vitalnoise::corner $kit $corner_name]
    file mkdir $dir
    set settle 100e-9
    set stop [expr {$settle + $window}]
    set step [expr {[dict get $values ts] / 4.0}]
    set body [lines $values nin $form]
    lappend body ".option seed=$seed" \
        [format ".tran %.4g %.4g 0 %.4g" $step $stop $step] \
        [format ".meas tran out_avg AVG v(ff) FROM=%.4g TO=%.4g" $settle $stop] \
        [format ".meas tran out_rms RMS v(ff) FROM=%.4g TO=%.4g" $settle $stop] \
        ".end"
    vitalnoise::write_file [file join $dir run.sp] [static_deck $kit $corner $netlists $form $fc $body]
    set r [vitalnoise::run_ngspice $kit $dir]
    foreach n {out_avg out_rms} {
        if {![dict exists $r $n]} {error "ngspice in $dir: no figure $n"}
    }
    expr {[dict get $r out_rms] ** 2 - [dict get $r out_avg] ** 2}
}

# The check: sources sized from the .noise input density (white read at the
# band's low end, where 1/f is below a percent, and 1/f at 1 Hz from the
# low end of the sweep), then the transient variance against the .noise
# integral of the same node. Returns both and their ratio.
proc vitalnoise::sources::static_check {kit corner_name netlists form dir {fc 100e6} {window 1e-6} {seed 1}} {
    set rows [static_noise $kit $corner_name $netlists $fc [file join $dir noise]]
    set input {}
    foreach row $rows {
        lassign $row f s gain
        lappend input [list $f [expr {$s / $gain ** 2}] $gain]
    }
    # white at 10 MHz, 1/f from 100 kHz less the white part
    set white ""
    set low ""
    foreach row $input {
        lassign $row f s
        if {$low eq "" && abs($f / 1e5 - 1) < 1e-6} {set low $s}
        if {$white eq "" && abs($f / 1e7 - 1) < 1e-6} {set white $s}
    }
    if {$white eq "" || $low eq ""} {error "static check: no noise point at 100 kHz or 10 MHz"}
    set flicker [expr {max(0.0, ($low - $white) * 1e5)}]
    set values [values $white $flicker 1e5 1e8 0.25e-9]
    set variance [static_transient $kit $corner_name $netlists $values $form $fc $window $seed \
        [file join $dir $form]]
    set expected [integrate $rows [expr {1.0 / $window}] 1e10]
    dict create white $white flicker $flicker transient $variance noise $expected \
        ratio [expr {$variance / $expected}]
}

# The static check's band on the variance ratio: 1.43 either way, the
# geometric middle between a match and a factor of 2 in power
namespace eval vitalnoise::sources {variable static_band 1.43}

proc vitalnoise::sources::static_within {ratio} {
    variable static_band
    if {![string is double -strict $ratio] || !($ratio > 0)} {
        error "static check: ratio '$ratio' is not a positive number"
    }
    expr {$ratio <= $static_band && $ratio >= 1.0 / $static_band}
}

# ---------------------------------------------------------------------------
# Noisy decisions
# ---------------------------------------------------------------------------
# count cycles at each input offset, the offset switching in the middle of
# a reset phase, with the input source on and 20 fF on each output as in
# the decision bench. Each decision is read as the sign of the output
# difference 2 ns before the end of its decision phase. With window set,
# the source is gated on from window before release to window after it.
# EXTRA holds more instance lines, such as a trim cell and its code.

proc vitalnoise::sources::decision_deck {kit corner netlists values offsets count seed {window ""} {form trrandom} {extra {}}} {
    set vdd [dict get $corner vdd]
    set period 200e-9
    set half [expr {$period / 2}]
    set lines [list "* vitalnoise noisy decisions: $kit [dict get $corner name] seed $seed"]
    lappend lines {*}[vitalnoise::header $kit $corner]
    foreach n $netlists {lappend lines ".include [file normalize $n]"}
    lappend lines "vdd VDD 0 $vdd" "iref IREF 0 1u" \
        [format "vclk CLK 0 pulse(%g 0 %g 0.5n 0.5n %g %g)" $vdd $half [expr {$half - 0.5e-9}] $period] \
        "xbias VDD 0 IREF VIN TAIL VBP VBC vn_bias" \
        "xlatch 0 TAIL INP INM CLK OUTP OUTM TAIL vn_latch" \
        "cloadp OUTP 0 20f" "cloadm OUTM 0 20f" "eoutd outd 0 OUTP OUTM 1" \
        "einp INP VIN din 0 0.5" "einm INM VIN din 0 -0.5" \
        "bdin din 0 v=v(doff)+v(nin)" {*}$extra

    # offset steps
    set points [list 0 [lindex $offsets 0]]
    set cycle 0
    foreach offset $offsets {
        if {$cycle > 0} {
            set t [expr {($cycle - 0.75) * $period}]
            lappend points $t [lindex $points end] [expr {$t + 0.5e-9}] $offset
        }
        incr cycle $count
    }
    lappend lines "vdoff doff 0 pwl([join $points { }])"

    # gate of the source
    set gate ""
    if {$window ne ""} {
        set gate ngate
        lappend lines [format "vgate ngate 0 pulse(0 1 %g 0.1n 0.1n %g %g)" \
            [expr {$half - $window}] [expr {2 * $window}] $period]
    }
    set total [expr {$cycle * $period}]
    if {$form eq "windowed"} {
        # the source is zero outside its windows, where steps may be long
        lappend lines [windowed_pwl $values $period $cycle 5e-9 15e-9 $seed]
        lappend lines [format ".tran 0.1n %g 0 5n" $total]
    } else {
        lappend lines {*}[lines $values nin trrandom $gate] ".option seed=$seed"
        lappend lines [format ".tran 0.1n %g 0 0.25n" $total]
    }
    for {set k 1} {$k <= $cycle} {incr k} {
        lappend lines [format ".meas tran d%d FIND v(outd) AT=%g" $k \
            [expr {$k * $period - 2e-9}]]
    }
    lappend lines .end
    join $lines \n
}

# Share of ones at each offset, and the run's cost a decision
proc vitalnoise::sources::decisions {kit corner_name netlists values offsets count seed dir {window ""} {form trrandom} {extra {}}} {
    set corner [vitalnoise::corner $kit $corner_name]
    file mkdir $dir
    vitalnoise::write_file [file join $dir run.sp] \
        [decision_deck $kit $corner $netlists $values $offsets $count $seed $window $form $extra]
    set start [clock milliseconds]
    set r [vitalnoise::run_ngspice $kit $dir]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    set shares {}
    set k 1
    foreach offset $offsets {
        set ones 0
        for {set i 0} {$i < $count} {incr i} {
            if {![dict exists $r d$k]} {error "ngspice in $dir: no decision d$k"}
            set d [dict get $r d$k]
            if {abs($d) < 0.3} {error "ngspice in $dir: decision d$k at [format %.3f $d] V has not resolved"}
            if {$d > 0} {incr ones}
            incr k
        }
        lappend shares $offset [expr {double($ones) / $count}]
    }
    dict create shares $shares seconds $seconds per_decision [expr {$seconds / ($k - 1)}]
}

# Maximum-likelihood fit of P1(v) = Phi((v - vos) / sigma) to {offset
# share} pairs of count decisions each, by a grid of vos and sigma refined
# three times around the best point
proc vitalnoise::sources::fit_p1 {shares count sigma_guess} {
    if {[llength $shares] < 4} {error "fit: two offsets at least"}
    set vos 0.0
    set sigma $sigma_guess
    set span_v [expr {2.0 * $sigma_guess}]
    set span_s [expr {0.9 * $sigma_guess}]
    for {set round 0} {$round < 4} {incr round} {
        set best ""
        for {set i -20} {$i <= 20} {incr i} {
            set v [expr {$vos + $span_v * $i / 20.0}]
            for {set j -20} {$j <= 20} {incr j} {
                set s [expr {$sigma + $span_s * $j / 20.0}]
                if {$s <= 0} continue
                set ll 0.0
                foreach {x p} $shares {
                    set q [vitalnoise::trim::phi [expr {($x - $v) / $s}]]
                    set q [expr {min(1.0 - 1e-12, max(1e-12, $q))}]
                    set ll [expr {$ll + $count * ($p * log($q) + (1.0 - $p) * log(1.0 - $q))}]
                }
                if {$best eq "" || $ll > [lindex $best 0]} {set best [list $ll $v $s]}
            }
        }
        lassign $best - vos sigma
        set span_v [expr {$span_v / 5.0}]
        set span_s [expr {$span_s / 5.0}]
    }
    dict create vos $vos sigma $sigma
}

# Second path of sigma_n: noisy decisions at four offsets about zero, a
# fit of P1, and the cost a decision. noise is a row of noise::table
# (corner sigma_n thermal flicker ktc white flicker_1hz).
proc vitalnoise::sources::slope_run {kit netlists noise count seed dir {form trrandom}} {
    lassign $noise corner sigma thermal flicker ktc white flicker_1hz
    set values [values $white $flicker_1hz [vitalnoise::noise::f_low $kit] 1e7 1e-9]
    dict set values ktc_sigma $ktc
    dict set values period 200e-9
    set offsets [lmap k {-1.5 -0.5 0.5 1.5} {expr {$k * $sigma}}]
    set r [decisions $kit $corner $netlists $values $offsets $count $seed $dir "" $form]
    set fit [fit_p1 [dict get $r shares] $count $sigma]
    set lines [list "# p1.tsv: written by vitalnoise::sources::slope_run, $kit $corner, seed $seed" \
        [format "# fit: sigma_n %.6g V, offset %.6g V, .noise sigma_n %.6g V, %d decisions an offset" \
            [dict get $fit sigma] [dict get $fit vos] $sigma $count] "offset_v\tshare"]
    foreach {x p} [dict get $r shares] {lappend lines "$x\t$p"}
    vitalnoise::write_file [file join $dir p1.tsv] [join $lines \n]
    dict merge $r $fit [dict create predicted $sigma]
}

# ---------------------------------------------------------------------------
# Merged fingers
# ---------------------------------------------------------------------------
# For a bench without mismatch, the fingers of one device (XMP8a, XMP8b,
# ...) become one instance of the kit's subcircuit with ngspice's instance
# multiplier m. The project's own cells carry no m=; only this bench copy
# does. With mismatch the fingers draw apart, and the merge is not exact.

proc vitalnoise::sources::merge_fingers {text} {
    set out {}
    set groups [dict create]
    foreach line [split $text \n] {
        if {[regexp {^X(\S+?)([a-z])\s+(.*)$} $line -> name letter rest]} {
            if {![dict exists $groups $name]} {
                dict set groups $name [list [llength $out] $rest 0]
                lappend out ""
            }
            lassign [dict get $groups $name] index first count
            if {$rest ne $first} {error "merge: finger $name$letter differs from the first finger"}
            dict set groups $name [list $index $first [expr {$count + 1}]]
        } else {
            lappend out $line
        }
    }
    dict for {name group} $groups {
        lassign $group index rest count
        lset out $index "X$name $rest m=$count"
    }
    join $out \n
}

# ---------------------------------------------------------------------------
# Windowed sources
# ---------------------------------------------------------------------------
# White noise matters only from just before release until the latch has
# decided. The windowed form writes the input source as a PWL that is zero
# outside a window around each release, drawn from the project's seeded
# generator, so that it repeats like trrandom and leaves the simulator free
# to take long steps in the rest of the period. Within the window: white
# noise held for ts, MN6's kT/C held for the window, and the 1/f part as one
# value a window from the bank's sections run as first-order recursions at
# the decision rate.

proc vitalnoise::sources::windowed_pwl {values period count before after seed} {
    set ts [dict get $values ts]
    set state [vitalnoise::trim::stream $seed 11]
    set ktc [expr {[dict exists $values ktc_sigma] ? [dict get $values ktc_sigma] : 0.0}]

    # 1/f sections at the decision rate
    set sections {}
    foreach section [dict get $values sections] {
        set a [expr {exp(-2.0 * acos(-1.0) * [dict get $section corner] * $period)}]
        set variance [expr {2.0 * [dict get $section sigma] ** 2 * [dict get $section step] \
            * acos(-1.0) / 2.0 * [dict get $section corner]}]
        lappend sections [list $a [expr {sqrt($variance)}] [expr {sqrt($variance) * [vitalnoise::trim::normal state]}]]
    }

    set points {0 0}
    set steps [expr {int(round(($before + $after) / $ts))}]
    for {set k 0} {$k < $count} {incr k} {
        set slow [expr {$ktc * [vitalnoise::trim::normal state]}]
        set next {}
        foreach s $sections {
            lassign $s a sigma x
            set x [expr {$a * $x + sqrt(1.0 - $a * $a) * $sigma * [vitalnoise::trim::normal state]}]
            set slow [expr {$slow + $x}]
            lappend next [list $a $sigma $x]
        }
        set sections $next
        set t0 [expr {($k + 0.5) * $period - $before}]
        lappend points [expr {$t0 - 0.01 * $ts}] 0
        for {set j 0} {$j < $steps} {incr j} {
            set v [expr {$slow + [dict get $values white_sigma] * [vitalnoise::trim::normal state]}]
            set t [expr {$t0 + $j * $ts}]
            lappend points [format %.6g $t] [format %.6g $v] [format %.6g [expr {$t + 0.99 * $ts}]] \
                [format %.6g $v]
        }
        lappend points [format %.6g [expr {$t0 + $steps * $ts}]] 0
    }
    return "vnin nin 0 pwl([join $points { }])"
}

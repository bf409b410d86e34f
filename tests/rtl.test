# ---------------------------------------------------------------------------
# rtl.test: trim loop and clock generator in Icarus
# ---------------------------------------------------------------------------
# The loop parameters come from tests/cases/rtl/loop.tcl. Miss shares are
# printed and not held to a bar.

package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib vitalnoise loop.tcl]
source [file join $root tests cases rtl loop.tcl]
source [file join $root tests listed.tcl]
set cases [file join $root tests cases rtl]

set nbits     [dict get $loop nbits]
set w         [dict get $loop w]
set lsb       [dict get $loop lsb]
set sigma     [dict get $loop sigma]
set ratio_max [dict get $loop ratio_max]
set full      [rtl::full_scale $loop]
set acquire   [expr {($nbits + 1) * $w}]

# ---------------------------------------------------------------------------
# Lint
# ---------------------------------------------------------------------------

proc lint {file parameters} {
    global root
    set folder [file join $rtl::build lint]
    file mkdir $folder
    set log [file join $folder [file rootname [file tail $file]].log]
    set command [list verilator --lint-only -Wall -Mdir $folder]
    dict for {key value} $parameters {
        lappend command -G$key=$value
    }
    lappend command [file join $root $file]
    set status [rtl::execute $command $log]
    set text [rtl::slurp $log]
    if {$status != 0 || [regexp -line {^%(Warning|Error)} $text]} {
        error "verilator $file (exit $status): $text"
    }
    return clean
}

test rtl-0.1 {trim_search lints clean in Verilator} -body {
    list [lint rtl/trim_search.v {}] [lint rtl/trim_search.v [rtl::loop_parameters $loop]] \
        [lint rtl/trim_search.v {W 1 D 0}]
} -result {clean clean clean}

test rtl-0.2 {clock_gen lints clean in Verilator} -body {
    list [lint rtl/clock_gen.v {}] \
        [lint rtl/clock_gen.v {DIV 12 HIGH 5 SAMPLE_LEAD 3 PHASE 9}]
} -result {clean clean}

# ---------------------------------------------------------------------------
# Acquisition, noise silent
# ---------------------------------------------------------------------------
# The code is read at the end of acquisition, before tracking can mend a
# short search.

proc acquisition_errors {offsets {case {}}} {
    global loop lsb
    set search [dict merge $loop $case]
    set image [rtl::compile_loop acquire_w[dict get $search w] $search]
    set errors {}
    foreach offset $offsets {
        set figures [rtl::run $image {*}[rtl::loop_args $search $offset 0 1 0]]
        set error [rtl::acquisition_error $offset [rtl::figure $figures code_acq] \
            [rtl::figure $figures residual_acq] $lsb]
        if {$error ne ""} {lappend errors $error}
    }
    join $errors \n
}

# both sides of code thresholds, both signs
set thresholds [list 1 2 3 \
    [expr {1 << ($nbits - 2)}] [expr {(1 << ($nbits - 1)) - 1}] [expr {1 << ($nbits - 1)}] \
    [expr {(1 << ($nbits - 1)) + 1}] [expr {3 << ($nbits - 2)}] [expr {$full - 1}]]
set threshold_offsets {}
foreach k $thresholds {
    foreach offset [list [expr {$k - 0.01}] [expr {$k + 0.01}]] {
        lappend threshold_offsets $offset [expr {-$offset}]
    }
}

test rtl-1.1 {acquisition ends within one LSB just past code thresholds} -body {
    acquisition_errors $threshold_offsets
} -result {}

test rtl-1.2 {acquisition ends within one LSB near zero and near full scale} -body {
    acquisition_errors [list 0.0 0.01 -0.01 0.5 -0.5 0.99 -0.99 \
        [expr {$full - 0.5}] [expr {0.5 - $full}] [expr {$full - 0.01}] [expr {0.01 - $full}]]
} -result {}

test rtl-1.3 {acquisition ends within one LSB over offsets spread across the range} -body {
    acquisition_errors [rtl::uniform_offsets 40 $full 11]
} -result {}

test rtl-1.4 {acquisition with windows of one decision ends within one LSB} -body {
    acquisition_errors $threshold_offsets {w 1 d 0}
} -result {}

# ---------------------------------------------------------------------------
# Check of the acquisition check, at its limit
# ---------------------------------------------------------------------------

test rtl-2.1 {a residual of one LSB and a little fails} -body {
    list [rtl::acquisition_error 5.0 4 [expr {1.001 * $lsb}] $lsb] \
        [rtl::acquisition_error -5.0 -4 [expr {-1.001 * $lsb}] $lsb]
} -result {{acquisition residual over one LSB: offset 5.0000 LSB, code_acq 4, residual 1.0010 LSB} {acquisition residual over one LSB: offset -5.0000 LSB, code_acq -4, residual -1.0010 LSB}}

test rtl-2.2 {a residual of one LSB less a little, and of one LSB, passes} -body {
    list [rtl::acquisition_error 5.0 4 [expr {0.999 * $lsb}] $lsb] \
        [rtl::acquisition_error -5.0 -4 [expr {-0.999 * $lsb}] $lsb] \
        [rtl::acquisition_error 5.0 4 $lsb $lsb]
} -result {{} {} {}}

test rtl-2.3 {the ratio and share checks at their limits} -body {
    list [vitalnoise::trim::within_ratio [expr {$ratio_max + 1e-6}] $ratio_max] \
        [vitalnoise::trim::within_ratio [expr {$ratio_max - 1e-6}] $ratio_max] \
        [rtl::share_ok 1.001] [rtl::share_ok -0.001] [rtl::share_ok nan] \
        [rtl::share_ok 0.0] [rtl::share_ok 1.0]
} -result {0 1 0 0 0 1 1}

# ---------------------------------------------------------------------------
# Miss rate of the noisy loop
# ---------------------------------------------------------------------------

proc report_shares {label shares} {
    global loop lsb sigma ratio_max
    puts [format "%s: %d draws, NBITS %d, W %d, D %d, LSB %.3g sigma_n, %d tracking windows:\
        miss %.4f after acquisition, %.4f after tracking (ratio over %.2f); largest ratio\
        %.3f after acquisition, %.3f after tracking" \
        $label [dict get $shares draws] [dict get $loop nbits] [dict get $loop w] \
        [dict get $loop d] [expr {$lsb / $sigma}] [dict get $loop windows] \
        [dict get $shares miss_acq] [dict get $shares miss] $ratio_max \
        [dict get $shares worst_acq] [dict get $shares worst]]
}

set miss_offsets [rtl::uniform_offsets [dict get $loop draws] $full [dict get $loop seed]]

proc binary_shares {} {
    global binary_cache loop miss_offsets
    if {![info exists binary_cache]} {
        set image [rtl::compile_loop miss $loop]
        set binary_cache [rtl::miss_shares $image $loop $miss_offsets]
    }
    return $binary_cache
}

test rtl-3.1 {miss share of the noisy loop over offsets across the range} -body {
    set shares [binary_shares]
    report_shares "rtl-3.1 binary DAC" $shares
    list [dict get $shares draws] [rtl::share_ok [dict get $shares miss_acq]] \
        [rtl::share_ok [dict get $shares miss]]
} -result [list [dict get $loop draws] 1 1]

# The window model runs each offset of rtl-3.1 eight times, so that its
# share stands for the expected one.
set model_passes 8

proc model_shares {search} {
    global loop lsb sigma ratio_max miss_offsets model_passes
    set offsets {}
    for {set pass 0} {$pass < $model_passes} {incr pass} {
        foreach offset $miss_offsets {lappend offsets [expr {$offset * $lsb}]}
    }
    set weights {}
    for {set k 0} {$k < [dict get $search nbits]} {incr k} {
        lappend weights [expr {$lsb * (1 << $k)}]
    }
    vitalnoise::trim::miss_shares $search $sigma $offsets [list $weights] \
        [dict get $loop seed] $ratio_max
}

proc shares_agree {measured expected} {
    set draws [dict get $measured draws]
    lmap name {miss_acq miss} {
        vitalnoise::trim::binomial_agrees [dict get $measured $name] \
            [dict get $expected $name] $draws
    }
}

test rtl-3.2 {the window model's miss shares agree with the RTL's} -body {
    set measured [binary_shares]
    set expected [model_shares [dict create nbits $nbits w $w d [dict get $loop d] \
        windows [dict get $loop windows]]]
    puts [format "rtl-3.2 window model, %d draws: miss %.4f after acquisition, %.4f after\
        tracking; RTL %.4f and %.4f, tolerance %.4f after acquisition" \
        [dict get $expected draws] [dict get $expected miss_acq] [dict get $expected miss] \
        [dict get $measured miss_acq] [dict get $measured miss] \
        [vitalnoise::trim::binomial_tolerance [dict get $expected miss_acq] \
            [dict get $measured draws]]]
    shares_agree $measured $expected
} -result {1 1}

test rtl-3.3 {a window model of W 15 disagrees with the RTL at W 127} -body {
    set expected [model_shares [dict create nbits $nbits w 15 d 2 windows 0]]
    lindex [shares_agree [binary_shares] $expected] 0
} -result 0

# ---------------------------------------------------------------------------
# One window against the binomial closed form
# ---------------------------------------------------------------------------
# At a residual of 0.05 sigma_n a window of 127 reads the wrong sign about
# one time in three; 2000 windows hold that to 0.04.

set window_x     0.05
set window_count 2000

proc window_run {name x windows} {
    global loop sigma lsb
    set image [rtl::compile window_$name tb_window \
        {tests/rtl/tb_window.v rtl/comparator_model.v} \
        [dict create NBITS [dict get $loop nbits] W [dict get $loop w]]]
    rtl::run $image +windows=$windows +vos=[format %.12e [expr {$x * $sigma}]] \
        +sigma=$sigma +lsb=$lsb +seed=7
}

proc window_figures {} {
    global window_cache window_x window_count
    if {![info exists window_cache]} {
        set window_cache [window_run plain $window_x $window_count]
    }
    return $window_cache
}

# Share of windows whose majority reads the sign opposite to X
proc wrong_share {figures x} {
    set windows [rtl::figure $figures windows]
    set ones    [rtl::figure $figures one_windows]
    expr {double($x > 0 ? $windows - $ones : $ones) / $windows}
}

test rtl-4.1 {share of ones matches Phi(x)} -body {
    set figures [window_figures]
    set decisions [rtl::figure $figures decisions]
    set share [expr {double([rtl::figure $figures ones]) / $decisions}]
    vitalnoise::trim::binomial_agrees $share [vitalnoise::trim::phi $window_x] $decisions
} -result 1

test rtl-4.2 {share of wrong windows matches the binomial sum} -body {
    set figures [window_figures]
    set measured [wrong_share $figures $window_x]
    set expected [vitalnoise::trim::window_error $window_x $w]
    puts [format "rtl-4.2 one window of %d at %.2f sigma_n: wrong share %.4f measured,\
        %.4f closed form, tolerance %.4f" $w $window_x $measured $expected \
        [vitalnoise::trim::binomial_tolerance $expected $window_count]]
    vitalnoise::trim::binomial_agrees $measured $expected $window_count
} -result 1

test rtl-4.3 {a swapped sign of x fails the comparison} -body {
    set figures [window_run swapped [expr {-$window_x}] 500]
    set expected [vitalnoise::trim::window_error $window_x $w]
    vitalnoise::trim::binomial_agrees [wrong_share $figures $window_x] $expected 500
} -result 0

test rtl-4.4 {the tolerance rejects twice and half the error rate} -body {
    set expected [vitalnoise::trim::window_error $window_x $w]
    list [vitalnoise::trim::binomial_agrees [expr {2.0 * $expected}] $expected $window_count] \
        [vitalnoise::trim::binomial_agrees [expr {0.5 * $expected}] $expected $window_count]
} -result {0 0}

test rtl-4.5 {the binomial comparison at its limit} -body {
    set expected [vitalnoise::trim::window_error $window_x $w]
    set tolerance [vitalnoise::trim::binomial_tolerance $expected $window_count]
    lmap factor {1.01 -1.01 0.99 -0.99} {
        vitalnoise::trim::binomial_agrees [expr {$expected + $factor * $tolerance}] $expected \
            $window_count
    }
} -result {0 0 1 1}

test rtl-4.6 {a seed gives the same decisions again, another seed others} -body {
    set first  [window_run seed [expr {-$window_x}] 50]
    set again  [window_run seed [expr {-$window_x}] 50]
    set image [file join $rtl::build window_seed tb_window.vvp]
    set other [rtl::run $image +windows=50 +vos=[format %.12e [expr {-$window_x * $sigma}]] \
        +sigma=$sigma +lsb=$lsb +seed=8]
    list [expr {$first eq $again}] [expr {[dict get $first ones] == [dict get $other ones]}]
} -result {1 0}

# ---------------------------------------------------------------------------
# Tracking
# ---------------------------------------------------------------------------
# One LSB a window is the slew of the loop. A ramp of half an LSB a window
# is followed; a ramp of 1.5 LSB a window (0.3 sigma_n at an LSB of
# 0.2 sigma_n) outruns it and the code moves by one LSB every window.

proc ramp_run {offset ramp_lsb windows args} {
    global loop sigma lsb
    set image [rtl::compile_loop track $loop]
    rtl::run $image {*}[rtl::loop_args $loop $offset $sigma 3 $windows] \
        +vos_ramp=[format %.12e [expr {$ramp_lsb * $lsb}]] {*}$args
}

test rtl-5.1 {the code follows a ramp of half an LSB a window, both ways} -body {
    set result {}
    foreach {offset ramp} {123.37 0.5 -123.37 -0.5} {
        set figures [ramp_run $offset $ramp 40]
        set moved [expr {[rtl::figure $figures code] - [rtl::figure $figures code_acq]}]
        puts [format "rtl-5.1 ramp %+.1f LSB a window over 40 windows: code moved %+d,\
            ratio %.3f at the end, %.3f at worst" $ramp $moved \
            [rtl::figure $figures ratio] [rtl::figure $figures ratio_peak]]
        lappend result [vitalnoise::trim::within_ratio [rtl::figure $figures ratio] $ratio_max] \
            [expr {$moved * $ramp > 0}]
    }
    return $result
} -result {1 1 1 1}

# The first windows after acquisition may hold while the residual is still
# inside the dead band.
proc slew_ok {moved windows} {
    expr {$moved >= $windows - 4 && $moved <= $windows}
}

test rtl-5.2 {a ramp of 1.5 LSB a window moves the code by one LSB a window} -body {
    set figures [ramp_run -40.2 1.5 20]
    set moved [expr {[rtl::figure $figures code] - [rtl::figure $figures code_acq]}]
    puts [format "rtl-5.2 ramp 1.5 LSB a window over 20 windows: code moved %+d,\
        ratio %.3f at the end" $moved [rtl::figure $figures ratio]]
    slew_ok $moved 20
} -result 1

test rtl-5.5 {TRACK follows a ramp of 0.3 sigma_n a window (S2)} -body {
    set figures [ramp_run -40.2 [expr {0.3 * $sigma / $lsb}] 20]
    set ratio [rtl::figure $figures ratio]
    listed_miss vitalnoise:rtl:track_ramp [vitalnoise::trim::within_ratio $ratio $ratio_max] \
        [format "residual %.2f sigma_n after 20 windows of a 0.3 sigma_n ramp;\
        the loop slews one LSB (%.2f sigma_n) a window" $ratio [expr {$lsb / $sigma}]]
} -result 1

test rtl-5.3 {the slew check at its limits} -body {
    lmap moved {15 16 20 21} {slew_ok $moved 20}
} -result {0 1 1 0}

test rtl-5.4 {TRACK low holds the code while the offset moves} -body {
    set figures [ramp_run 77.7 0.5 20 +track=0]
    list [expr {[rtl::figure $figures code] - [rtl::figure $figures code_acq]}] \
        [format %.3f [expr {([rtl::figure $figures vos] / $lsb) - 77.7}]] \
        [format %.3f [expr {([rtl::figure $figures residual] \
            - [rtl::figure $figures residual_acq]) / $lsb}]]
} -result {0 10.000 10.000}

# ---------------------------------------------------------------------------
# Restart, load, zero and full scale
# ---------------------------------------------------------------------------

proc control_figures {} {
    global control_cache loop lsb
    if {![info exists control_cache]} {
        set image [rtl::compile control tb_control \
            {tests/rtl/tb_control.v rtl/trim_search.v rtl/comparator_model.v} \
            [rtl::loop_parameters $loop]]
        set control_cache [rtl::run $image +vos=0 +sigma=0 +lsb=$lsb +seed=1]
    }
    return $control_cache
}

proc control {args} {
    set figures [control_figures]
    lmap name $args {rtl::figure $figures $name}
}

test rtl-6.1 {RESTART re-runs acquisition from a new offset} -body {
    control first_code first_decisions restart_acquiring restart_code second_code \
        second_decisions
} -result [list 100 $acquire 1 0 -200 $acquire]

test rtl-6.2 {LOAD sets the code, ends acquisition and tracking goes on from it} -body {
    control load_code load_acquiring load_track_code load_mid_code load_mid_acquiring \
        load_mid_step
} -result {-37 0 -57 25 0 24}

test rtl-6.3 {TRACK low freezes the code, TRACK high resumes} -body {
    control frozen_code thawed_code
} -result {-57 -62}

test rtl-6.4 {tracking crosses zero one LSB at a time, both ways} -body {
    control down_code down_steps down_zero_visits up_code up_steps up_zero_visits bad_steps
} -result {-4 10 1 4 10 1 0}

test rtl-6.5 {tracking saturates at full scale without wrapping} -body {
    control full_up_code full_down_code bad_steps
} -result [list $full -$full 0]

test rtl-6.6 {acquisition saturates at full scale for offsets beyond the range} -body {
    set image [rtl::compile_loop control $loop]
    set result {}
    foreach offset [list [expr {1.25 * $full}] [expr {-1.25 * $full}]] {
        set figures [rtl::run $image {*}[rtl::loop_args $loop $offset 0 1 5]]
        lappend result [rtl::figure $figures code_acq] [rtl::figure $figures code]
    }
    return $result
} -result [list $full $full -$full -$full]

# ---------------------------------------------------------------------------
# DAC with a gap at the MSB
# ---------------------------------------------------------------------------

proc gap_weights {} {
    global loop
    rtl::write_weights [file join $rtl::build gap weights_gap.txt] $loop [dict get $loop gap_lsb]
}

test rtl-7.1 {miss share with an MSB gap, offsets across the range} -body {
    set image [rtl::compile_loop gap $loop]
    set offsets [rtl::uniform_offsets [dict get $loop gap_draws] $full \
        [expr {[dict get $loop seed] + 1}]]
    set shares [rtl::miss_shares $image $loop $offsets [gap_weights]]
    report_shares "rtl-7.1 MSB [dict get $loop gap_lsb] LSB over binary" $shares
    list [dict get $shares draws] [rtl::share_ok [dict get $shares miss_acq]] \
        [rtl::share_ok [dict get $shares miss]]
} -result [list [dict get $loop gap_draws] 1 1]

test rtl-7.2 {miss share with an MSB gap, offsets inside the gap} -body {
    set image [rtl::compile_loop gap $loop]
    set low [expr {double((1 << ($nbits - 1)) - 1)}]
    set span [expr {1.0 + [dict get $loop gap_lsb]}]
    set offsets {}
    for {set i 0} {$i < 10} {incr i} {
        set offset [expr {$low + ($i + 0.5) * $span / 10}]
        lappend offsets $offset [expr {-$offset}]
    }
    set shares [rtl::miss_shares $image $loop $offsets [gap_weights]]
    report_shares "rtl-7.2 offsets in the gap" $shares
    list [dict get $shares draws] [rtl::share_ok [dict get $shares miss_acq]] \
        [rtl::share_ok [dict get $shares miss]]
} -result {20 1 1}

test rtl-7.3 {a weights file of binary weights runs as +lsb, bit 0 first} -body {
    set image [rtl::compile_loop gap $loop]
    set file [rtl::write_weights [file join $rtl::build gap weights_binary.txt] $loop 0.0]
    set by_lsb  [rtl::run $image {*}[rtl::loop_args $loop 201.3 $sigma 5 4]]
    set by_file [rtl::run $image {*}[rtl::loop_args $loop 201.3 $sigma 5 4 $file]]
    expr {$by_lsb eq $by_file}
} -result 1

# ---------------------------------------------------------------------------
# Clock generator
# ---------------------------------------------------------------------------
# Four generators a quarter period apart, counted in master cycles from the
# release of reset. Phase 0 first rises after a whole period.

set clock_periods 12

proc clock_run {div high lead} {
    global clock_periods
    set image [rtl::compile clock_gen_$div tb_clock_gen \
        {tests/rtl/tb_clock_gen.v rtl/clock_gen.v} \
        [dict create DIV $div HIGH $high SAMPLE_LEAD $lead PERIODS $clock_periods]]
    rtl::run $image
}

proc clock_expected {div high lead} {
    global clock_periods
    set result {}
    for {set p 0} {$p < 4} {incr p} {
        set rise [expr {$p * $div / 4}]
        if {$rise == 0} {set rise $div}
        lappend result $rise $clock_periods $div $div $high $high $lead $lead 1 1
    }
    return $result
}

proc clock_measured {figures} {
    set result {}
    for {set p 0} {$p < 4} {incr p} {
        foreach name {first_rise rises period_min period_max high_min high_max
                      lead_min lead_max width_min width_max} {
            lappend result [rtl::figure $figures ${name}_$p]
        }
    }
    return $result
}

test rtl-8.1 {clock_gen at DIV 8: period, duty, SAMPLE lead and phases} -body {
    expr {[clock_measured [clock_run 8 4 1]] eq [clock_expected 8 4 1]}
} -result 1

test rtl-8.2 {clock_gen at DIV 12: period, duty, SAMPLE lead and phases} -body {
    expr {[clock_measured [clock_run 12 5 3]] eq [clock_expected 12 5 3]}
} -result 1

test rtl-8.3 {clock_gen reset holds CLK high and SAMPLE low, asynchronously} -body {
    set figures [clock_run 12 5 3]
    lmap name {reset_clk reset_sample async_clk async_sample again_first_rise_0
               again_first_rise_1} {rtl::figure $figures $name}
} -result {1 0 1 0 12 3}

test rtl-8.4 {clock_gen refuses a SAMPLE lead longer than the decision phase} -body {
    clock_run 8 4 5
} -returnCodes error -match glob -result {*clock_gen_parameters_out_of_range*}

# ---------------------------------------------------------------------------
# Bad input to trim_loop
# ---------------------------------------------------------------------------

proc loop_failure {args} {
    global loop
    set image [rtl::compile_loop errors $loop]
    lassign [rtl::run_status $image {*}$args] status text
    if {$status == 0} {error "trim_loop exited 0: $text"}
    return $text
}

proc good_args {args} {
    global loop
    set base [rtl::loop_args $loop 10.3 [dict get $loop sigma] 1 2]
    foreach arg $args {
        set name [lindex [split $arg =] 0]
        set base [lsearch -all -inline -not -glob $base $name=*]
        if {[string match *=* $arg]} {lappend base $arg}
    }
    return $base
}

test rtl-9.1 {the good arguments run} -body {
    set image [rtl::compile_loop errors $loop]
    dict exists [rtl::run $image {*}[good_args]] ratio
} -result 1

test rtl-9.2 {a missing weights file fails} -body {
    loop_failure {*}[good_args +lsb +weights=[file join $cases no_such_weights.txt]]
} -match glob -result {*weights file*no_such_weights.txt' cannot be read*}

test rtl-9.3 {an empty weights file fails} -body {
    loop_failure {*}[good_args +lsb +weights=[file join $cases weights_empty.txt]]
} -match glob -result "*weights_empty.txt' has 0 lines, not $nbits*"

test rtl-9.4 {a weights file with too many lines fails} -body {
    loop_failure {*}[good_args +lsb +weights=[file join $cases weights_long.txt]]
} -match glob -result "*weights_long.txt' has more than $nbits lines*"

test rtl-9.5 {a weights file with a line that is not a number fails} -body {
    loop_failure {*}[good_args +lsb +weights=[file join $cases weights_garbled.txt]]
} -match glob -result {*weights_garbled.txt' line 4 is not a number*}

test rtl-9.6 {a weights file with a unit after the number fails} -body {
    loop_failure {*}[good_args +lsb +weights=[file join $cases weights_unit.txt]]
} -match glob -result {*weights_unit.txt' line 1 is not a number*}

test rtl-9.7 {a weights file with a negative weight fails} -body {
    loop_failure {*}[good_args +lsb +weights=[file join $cases weights_negative.txt]]
} -match glob -result {*weights_negative.txt' line 1 is negative*}

test rtl-9.8 {both +lsb and +weights fail} -body {
    loop_failure {*}[good_args +weights=[file join $cases weights_long.txt]]
} -match glob -result {*give +lsb= or +weights=, not both*}

test rtl-9.9 {a missing required plusarg fails} -body {
    lmap name {+vos +sigma +seed +lsb +windows} {
        string match "*$name= is missing*" [loop_failure {*}[good_args $name]]
    }
} -result {1 1 1 1 1}

test rtl-9.10 {a negative sigma fails} -body {
    loop_failure {*}[good_args +sigma=-0.5e-3]
} -match glob -result {*+sigma=-0.0005 is negative*}

test rtl-9.11 {garbled numbers fail} -body {
    lmap arg {+vos=0.1mV +sigma= +seed=1.5 +seed=z +windows=ten +windows=x +load_code=x
              +track=2} {
        string match "*[lindex [split $arg =] 0]=* is not *" [loop_failure {*}[good_args $arg]]
    }
} -result {1 1 1 1 1 1 1 1}

test rtl-9.12 {a load code outside full scale fails} -body {
    loop_failure {*}[good_args +load_code=[expr {$full + 1}]]
} -match glob -result "*+load_code=[expr {$full + 1}] is outside*"

# ---------------------------------------------------------------------------
# Window thresholds
# ---------------------------------------------------------------------------
# A tracking window holds the code while W/2 - D <= ones <= W/2 + D, with
# W/2 taken as a real number, so at W 127 and D 12 the counts 52 to 75 hold.
# Each case loads half scale on one side and runs one window.

set threshold_cases {upper_edge_ts0 upper_edge_ts1 upper_past_ts0 upper_past_ts1
                     lower_edge_ts0 lower_edge_ts1 lower_past_ts0 lower_past_ts1}

# Lowest and highest ones count of a window that holds the code
proc dead_band_edges {w d} {
    if {![string is integer -strict $w] || ![string is integer -strict $d]
            || $w < 1 || $d < 0 || 2 * $d >= $w} {
        error "no dead band at W '$w', D '$d'"
    }
    set held {}
    for {set ones 0} {$ones <= $w} {incr ones} {
        if {abs(2 * $ones - $w) <= 2 * $d} {lappend held $ones}
    }
    if {$held eq ""} {error "no count holds at W $w, D $d"}
    list [lindex $held 0] [lindex $held end]
}

# Ones, signed step, change of magnitude and TS after the window, by case
proc threshold_expected {w d} {
    lassign [dead_band_edges $w $d] low high
    set above [expr {$high + 1}]
    set below [expr {$low - 1}]
    dict create \
        upper_edge_ts0 [list $high   0  0 0] \
        upper_edge_ts1 [list $high   0  0 1] \
        upper_past_ts0 [list $above  1  1 0] \
        upper_past_ts1 [list $above  1 -1 1] \
        lower_edge_ts0 [list $low    0  0 0] \
        lower_edge_ts1 [list $low    0  0 1] \
        lower_past_ts0 [list $below -1 -1 0] \
        lower_past_ts1 [list $below -1  1 1]
}

# Figures as a correct testbench prints them
proc threshold_perfect {w d} {
    set figures [dict create]
    dict for {case values} [threshold_expected $w $d] {
        foreach name {ones step magnitude ts} value $values {
            dict set figures ${case}_$name $value
        }
    }
    return $figures
}

proc threshold_figures {search} {
    global threshold_cache
    set key [lmap name {nbits w d} {dict get $search $name}]
    if {![info exists threshold_cache($key)]} {
        set image [rtl::compile threshold_[join $key _] tb_threshold \
            {tests/rtl/tb_threshold.v rtl/trim_search.v} [rtl::loop_parameters $search]]
        set threshold_cache($key) [rtl::run $image]
    }
    return $threshold_cache($key)
}

# One line for each case whose figures differ from the expected ones
proc threshold_errors {figures w d cases} {
    set expected [threshold_expected $w $d]
    set errors {}
    foreach case $cases {
        set measured [lmap name {ones step magnitude ts} {rtl::figure $figures ${case}_$name}]
        set wanted [dict get $expected $case]
        if {$measured ne $wanted} {
            lappend errors "window threshold off: $case gave ones, step, magnitude, TS\
                $measured, not $wanted"
        }
    }
    join $errors \n
}

proc loop_thresholds {cases} {
    global loop
    threshold_errors [threshold_figures $loop] [dict get $loop w] [dict get $loop d] $cases
}

test rtl-10.1 {dead-band edges at W 15, W 16 and W 127, as counted by hand} -body {
    list [dead_band_edges 15 2] [dead_band_edges 16 2] [dead_band_edges 16 0] \
        [dead_band_edges 127 12]
} -result {{6 9} {6 10} {8 8} {52 75}}

test rtl-10.2 {the edges refuse a band as wide as the window, no band and garbled input} -body {
    lmap pair {{15 8} {15 -1} {15 0} {x 2} {15 {}} {15 2.5}} {
        catch {dead_band_edges {*}$pair}
    }
} -result {1 1 1 1 1 1}

test rtl-10.3 {the testbench finds the same edges and no code moves inside a window} -body {
    set figures [threshold_figures $loop]
    list [rtl::figure $figures hold_low] [rtl::figure $figures hold_high] \
        [rtl::figure $figures early_changes]
} -result [list {*}[dead_band_edges $w [dict get $loop d]] 0]

test rtl-10.4 {a window on the upper edge holds the code, both signs} -body {
    loop_thresholds {upper_edge_ts0 upper_edge_ts1}
} -result {}

test rtl-10.5 {one count above the upper edge steps up, toward TS low, both signs} -body {
    loop_thresholds {upper_past_ts0 upper_past_ts1}
} -result {}

test rtl-10.6 {a window on the lower edge holds the code, both signs} -body {
    loop_thresholds {lower_edge_ts0 lower_edge_ts1}
} -result {}

test rtl-10.7 {one count below the lower edge steps down, toward TS high, both signs} -body {
    loop_thresholds {lower_past_ts0 lower_past_ts1}
} -result {}

test rtl-10.8 {every edge case at W 15 and at W 16, D 2} -body {
    lmap search {{nbits 4 w 15 d 2} {nbits 4 w 16 d 2}} {
        threshold_errors [threshold_figures $search] [dict get $search w] \
            [dict get $search d] $threshold_cases
    }
} -result {{} {}}

test rtl-10.9 {the threshold check reports a held step, a wrong direction and a moved edge} -body {
    set figures [threshold_perfect 127 12]
    set result [list [threshold_errors $figures 127 12 $threshold_cases]]
    foreach {name value} {upper_past_ts0_step 0 lower_past_ts1_magnitude -1
                          upper_edge_ts1_ones 76} {
        lappend result [threshold_errors [dict replace $figures $name $value] 127 12 \
            $threshold_cases]
    }
    return $result
} -result [list {} \
    {window threshold off: upper_past_ts0 gave ones, step, magnitude, TS 76 0 1 0, not 76 1 1 0} \
    {window threshold off: lower_past_ts1 gave ones, step, magnitude, TS 51 -1 -1 1, not 51 -1 1 1} \
    {window threshold off: upper_edge_ts1 gave ones, step, magnitude, TS 76 0 0 1, not 75 0 0 1}]

test rtl-10.10 {a missing figure fails the threshold check} -body {
    threshold_errors [dict remove [threshold_perfect 127 12] lower_edge_ts0_ts] 127 12 \
        $threshold_cases
} -returnCodes error -result {no line 'lower_edge_ts0_ts = ...' in the output}

cleanupTests

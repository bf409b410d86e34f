# ---------------------------------------------------------------------------
# noise.test: latch noise from .noise against the sizer
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib vitalnoise vitalnoise.tcl]
set work  [file join $root build tests noise]
set cases [file join $root tests cases noise]
file delete -force $work

set bias  [file join $root cells sky130 vn_bias.spice]
set drawn [list [file join $root cells sky130 vn_latch.spice] $bias]

proc near {a b tolerance} {
    expr {abs($a / $b - 1) <= $tolerance}
}

proc not_above {value reference share} {
    expr {$value <= (1.0 + $share) * $reference}
}

# A case latch with the drawn bias
proc latch {name} {
    list [file join $::cases $name.spice] $::bias
}

proc predicted {} {
    vitalnoise::noise::read_predicted sky130 [file join $::root build sky130 sizes.tcl]
}

# The error of a run that must fail, and whether it left a spectrum
proc refused {dir script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    list $message [file exists [file join $dir noise.tsv]] [file exists [file join $dir noise.raw]]
}

# ---------------------------------------------------------------------------
# Window, fit and limits against hand values
# ---------------------------------------------------------------------------

# The sweep stops at 10 GHz, which leaves 0.4 % of S / (4 tau) out for a
# tau of 2.6 ns; the closed form over the sweep holds the trapezoid itself.
test noise-1.1 {the window integral of a white density is S / (4 tau)} -body {
    set frequency [vitalnoise::noise::frequencies]
    set white [lmap f $frequency {expr {3e-15}}]
    set tau 2.6e-9
    set w [expr {2 * acos(-1) * $tau}]
    set v [vitalnoise::noise::window_integral $frequency $white $tau 2500]
    puts [format "noise-1.1 white window integral %.5g V^2, S / (4 tau) %.5g V^2" $v [expr {3e-15 / (4 * $tau)}]]
    list [near $v [expr {3e-15 / (4 * $tau)}] 0.01] \
        [near $v [expr {3e-15 / $w * (atan($w * 10e9) - atan($w * 2500))}] 1e-4]
} -result {1 1}

test noise-1.2 {the window integral of K / f from f_low is K / 2 ln(1 + (f_c / f_low)^2)} -body {
    set frequency [vitalnoise::noise::frequencies]
    set flicker [lmap f $frequency {expr {5e-10 / $f}}]
    set tau 2.6e-9
    set fc [expr {1 / (2 * acos(-1) * $tau)}]
    set v [vitalnoise::noise::window_integral $frequency $flicker $tau 2500]
    near $v [expr {5e-10 / 2 * log(1 + ($fc / 2500) ** 2)}] 0.01
} -result 1

test noise-1.3 {f_low is bit_rate / decisions of raw_bias} -body {
    vitalnoise::noise::f_low sky130
} -result 2500.0

test noise-1.4 {the fit finds a white density, a flicker density and its exponent} -body {
    set frequency [vitalnoise::noise::frequencies]
    set density [lmap f $frequency {expr {3e-15 + 5e-10 * $f ** -0.85}}]
    set gain [lmap f $frequency {expr {$f < 3e8 ? 0.004 : 0.1}}]
    set fit [vitalnoise::noise::fit $frequency $density $gain]
    list [near [dict get $fit white_density] 3e-15 1e-3] [near [dict get $fit flicker_density] 5e-10 1e-3] \
        [format %.3f [dict get $fit exponent]]
} -result {1 1 0.850}

test noise-1.5 {the bands by their edges} -body {
    list [near 1.249 1.0 0.25] [near 1.251 1.0 0.25] [near 0.751 1.0 0.25] [near 0.749 1.0 0.25] \
        [not_above 1.019 1.0 0.02] [not_above 1.021 1.0 0.02]
} -result {1 0 1 0 1 0}

# ---------------------------------------------------------------------------
# Drawn latch against the sizer
# ---------------------------------------------------------------------------

test noise-2.1 {sigma_n at tt within 25 % of the sizer's prediction} -body {
    set p [predicted]
    set n [vitalnoise::noise::sigma_n sky130 tt $drawn [file join $work tt] $p]
    puts [format "noise-2.1 sigma_n at tt: sizer %.3f mV (thermal %.3f, 1/f %.3f, kT/C %.3f),\
        .noise %.3f mV (thermal %.3f, 1/f %.3f, kT/C %.3f)" \
        {*}[lmap k {sigma_n noise_thermal noise_flicker noise_ktc} {expr {1e3 * [dict get $p tt.$k]}}] \
        {*}[lmap k {sigma_n thermal flicker ktc} {expr {1e3 * [dict get $n $k]}}]]
    near [dict get $n sigma_n] [dict get $p tt.sigma_n] 0.25
} -result 1

test noise-2.2 {at tt the fitted densities are within 25 % of the sizer's} -body {
    set p [predicted]
    set r [vitalnoise::noise::reset_noise sky130 tt $drawn [file join $work fit]]
    puts [format "noise-2.2 densities at tt: white %.3g V^2/Hz against %.3g, 1/f at 1 Hz %.3g V^2/Hz\
        against %.3g, exponent %.3f" [dict get $r white_density] [dict get $p tt.white_density] \
        [dict get $r flicker_density] [dict get $p tt.flicker_density] [dict get $r exponent]]
    list [near [dict get $r white_density] [dict get $p tt.white_density] 0.25] \
        [near [dict get $r flicker_density] [dict get $p tt.flicker_density] 0.25]
} -result {1 1}

test noise-2.3 {a 12 um MN6 gives no larger sigma_n than the drawn 6 um at ss_lv_cold} -body {
    set p [predicted]
    set narrow [vitalnoise::noise::sigma_n sky130 ss_lv_cold $drawn [file join $work drawn] $p]
    set wide [vitalnoise::noise::sigma_n sky130 ss_lv_cold [latch vn_latch_wide_reset] \
        [file join $work wide] $p]
    puts [format "noise-2.3 sigma_n at ss_lv_cold: MN6 6 um %.4f mV, 12 um %.4f mV" \
        [expr {1e3 * [dict get $narrow sigma_n]}] [expr {1e3 * [dict get $wide sigma_n]}]]
    not_above [dict get $wide sigma_n] [dict get $narrow sigma_n] 0.02
} -result 1

test noise-2.4 {MN6 left in raises the input density} -body {
    set p [predicted]
    set r [vitalnoise::noise::reset_noise sky130 tt $drawn [file join $work with_reset]]
    set below 0
    foreach with [dict get $r with_reset] without [dict get $r without_reset] {
        if {$with < $without} {incr below}
    }
    set frequency [dict get $r frequency]
    set tau [dict get $p tt.tau]
    set f_low [vitalnoise::noise::f_low sky130]
    set with [vitalnoise::noise::window_integral $frequency [dict get $r with_reset] $tau $f_low]
    set without [vitalnoise::noise::window_integral $frequency [dict get $r without_reset] $tau $f_low]
    puts [format "noise-2.4 window integral at tt: with MN6 %.3g V^2, without %.3g V^2" $with $without]
    list $below [expr {$with > 2 * $without}]
} -result {0 1}

# ---------------------------------------------------------------------------
# Inputs that must fail
# ---------------------------------------------------------------------------

test noise-3.1 {a missing netlist is an error} -body {
    set dir [file join $work missing]
    refused $dir {vitalnoise::noise::sigma_n sky130 tt [list [file join $cases no_such.spice] $bias] $dir [predicted]}
} -match glob -result {{netlist */tests/cases/noise/no_such.spice is missing} 0 0}

test noise-3.2 {a corner outside the locked limits is an error} -body {
    set dir [file join $work nocorner]
    refused $dir {vitalnoise::noise::sigma_n sky130 nocorner $drawn $dir [predicted]}
} -result {{sky130: no corner 'nocorner' in the locked limits} 0 0}

test noise-3.3 {an unknown kit is an error} -body {
    set dir [file join $work nokit]
    refused $dir {vitalnoise::noise::sigma_n nokit tt $drawn $dir [predicted]}
} -result {{unknown kit 'nokit': no kits/nokit.tcl} 0 0}

test noise-3.4 {a model that the kit lacks stops the run with the log line} -body {
    set dir [file join $work no_model]
    refused $dir {vitalnoise::noise::sigma_n sky130 tt [latch vn_latch_no_model] $dir [predicted]}
} -match glob -result {{ngspice: */no_model/run.log line *: Error: unknown subckt: xlatch.xmn6 *} 0 0}

test noise-3.5 {a floating gate stops the run with the log line} -body {
    set dir [file join $work floating]
    refused $dir {vitalnoise::noise::sigma_n sky130 tt [latch vn_latch_floating] $dir [predicted]}
} -match glob -result {{ngspice: */floating/run.log line *: Warning: Dynamic gmin stepping failed} 0 0}

test noise-3.6 {a latch without MN6 lacks a vector that the split needs} -body {
    set dir [file join $work no_reset]
    refused $dir {vitalnoise::noise::sigma_n sky130 tt [latch vn_latch_no_reset] $dir [predicted]}
} -match glob -result {{*/no_reset/noise.raw: no vector onoise.m.xlatch.xmn6.msky130_fd_pr__nfet_01v8} 0 0}

test noise-3.7 {a spectrum without points is an error} -body {
    # the header of a noise spectrum without points, written here since raw
    # files are run output and are not committed
    set path [file join $work no_points.raw]
    file mkdir $work
    vitalnoise::write_file $path [join [list "Title: no_points.raw: a noise spectrum without points" \
        "Plotname: Noise Spectral Density Curves" "Flags: real" "No. Variables: 3" "No. Points: 0" \
        "Variables:" "\t0\tfrequency\tfrequency grid=3" "\t1\tinoise_spectrum\tvoltage-density" \
        "\t2\tonoise_spectrum\tvoltage-density" "Binary:"] \n]
    vitalnoise::noise::spectrum sky130 $path
} -returnCodes error -match glob -result {*no_points.raw: 0 frequencies where the sweep has 101}

test noise-3.8 {a prediction that the sizes lack is an error before any run} -body {
    set dir [file join $work no_tau]
    set p [dict remove [predicted] tt.tau]
    list [refused $dir {vitalnoise::noise::sigma_n sky130 tt $drawn $dir $p}] [file exists $dir]
} -result {{{noise: predicted(tt.tau) is missing} 0 0} 0}

test noise-3.9 {a failed run removes the spectrum of the run before it} -body {
    set dir [file join $work stale]
    vitalnoise::noise::reset_noise sky130 tt $drawn $dir
    set before [file exists [file join $dir noise.tsv]]
    list $before [lrange [refused $dir {vitalnoise::noise::reset_noise sky130 tt [latch vn_latch_no_model] $dir}] 1 2]
} -result {1 {0 0}}

test noise-3.10 {the table of an unknown kit is an error} -body {
    vitalnoise::noise::main nokit
} -returnCodes error -result {unknown kit 'nokit': no kits/nokit.tcl}

cleanupTests

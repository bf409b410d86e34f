# ---------------------------------------------------------------------------
# noise.tcl: latch input noise from ngspice .noise at reset
# ---------------------------------------------------------------------------

namespace eval vitalnoise::noise {
    # log sweep of the .noise run
    variable f_start    1
    variable f_stop     10e9
    variable per_decade 10

    # the device contributions must add up to onoise_spectrum within this
    # share of its square
    variable closure 1e-3

    # the white + 1/f fit takes the frequencies at which |gain| stays within
    # this share of its value at the first one. Above them the input also
    # reaches the outputs through capacitance, and the input-referred
    # density falls below the two terms.
    variable flat_gain 0.02

    # flicker exponents that the fit tries: first, last, step
    variable exponents {0.5 1.5 0.001}
}

# ---------------------------------------------------------------------------
# Deck and run
# ---------------------------------------------------------------------------

# vn_bias and vn_latch tied as in benches/op.sp, the pair gates split
# around VIN by a differential source of 1 V ac
proc vitalnoise::noise::deck {kit corner netlists} {
    variable f_start
    variable f_stop
    variable per_decade
    set vdd [dict get $corner vdd]
    set lines [list "* vitalnoise reset noise: $kit [dict get $corner name]"]
    lappend lines {*}[vitalnoise::header $kit $corner]
    foreach netlist $netlists {
        lappend lines ".include [file normalize $netlist]"
    }
    lappend lines "" \
        "vdd    VDD  0 $vdd" \
        "iref   IREF 0 1u" \
        "vclk   CLK  0 $vdd" \
        "vdiff  DIFF 0 dc 0 ac 1" \
        "einp   INP  VIN DIFF 0 0.5" \
        "einm   INM  VIN DIFF 0 -0.5" \
        "xbias  VDD 0 IREF VIN TAIL VBP VBC vn_bias" \
        "xlatch 0 TAIL INP INM CLK OUTP OUTM TAIL vn_latch" ""

    # one summary point a run makes ngspice keep each device's generators;
    # the spectrum is the plot before the integrated one
    lappend lines .control "set filetype=binary" \
        "noise v(outp,outm) vdiff dec $per_decade $f_start $f_stop 1" \
        "setplot previous" "write noise.raw" .endc .end
    join $lines \n
}

# Frequencies of the sweep, as ngspice steps them
proc vitalnoise::noise::frequencies {} {
    variable f_start
    variable f_stop
    variable per_decade
    set count [expr {int(round(log10($f_stop / $f_start) * $per_decade)) + 1}]
    set values {}
    for {set i 0} {$i < $count} {incr i} {
        lappend values [expr {$f_start * 10.0 ** (double($i) / $per_decade)}]
    }
    return $values
}

# ---------------------------------------------------------------------------
# Spectrum
# ---------------------------------------------------------------------------

# The input-referred densities of a noise raw file, V^2/Hz. Each device's
# output contribution is summed with or without MN6 of the latch and
# referred to the input by |gain|^2, where |gain| is onoise over inoise of
# the same run; the MN6-free sum is also split into flicker and the rest.
proc vitalnoise::noise::spectrum {kit path} {
    variable closure
    set ns [vitalnoise::load_kit $kit]
    set plots [vitalnoise::tables::read_raw $path]
    if {[llength $plots] != 1} {
        error "$path: [llength $plots] plots where one noise spectrum was expected"
    }
    lassign [lindex $plots 0] names rows
    set expected [frequencies]
    if {[llength $rows] != [llength $expected]} {
        error "$path: [llength $rows] frequencies where the sweep has [llength $expected]"
    }

    # vectors of the plot
    foreach name {frequency inoise_spectrum onoise_spectrum} {
        set index($name) [lsearch -exact $names $name]
        if {$index($name) < 0} {error "$path: no vector $name"}
    }
    set reset [${ns}::noise_vector xlatch.xmn6 nmos]
    if {$reset ni $names} {error "$path: no vector $reset"}
    set flicker_name [set ${ns}::flicker]

    # a device is a vector whose generators follow it as name.generator;
    # one without generators counts as white
    set listed [dict create]
    foreach name $names {dict set listed $name 1}
    set devices [dict create]
    set i 0
    foreach name $names {
        if {[string match onoise.* $name]} {
            set dot [string last . $name]
            set parent [string range $name 0 $dot-1]
            if {[dict exists $listed $parent]} {
                set is_flicker [string equal [string range $name $dot+1 end] $flicker_name]
                dict lappend devices $parent [list $i $is_flicker]
            } else {
                dict lappend devices $name
            }
        }
        incr i
    }
    if {![dict size $devices]} {error "$path: no device contributions"}
    set column [dict create]
    set flicker_count 0
    dict for {device generators} $devices {
        dict set column $device [lsearch -exact $names $device]
        incr flicker_count [llength [lsearch -all -index 1 $generators 1]]
    }
    if {!$flicker_count} {error "$path: no $flicker_name generator in any device"}

    set result [dict create]
    foreach row $rows f_expected $expected {
        set f [lindex $row $index(frequency)]
        if {abs($f / $f_expected - 1) > 1e-6} {
            error "$path: a point at $f Hz where the sweep has $f_expected Hz"
        }
        set in [lindex $row $index(inoise_spectrum)]
        set out [lindex $row $index(onoise_spectrum)]
        if {!($in > 0 && $out > 0 && $in < Inf && $out < Inf)} {
            error "$path: at $f Hz the noise is $out V/rtHz at the output and $in V/rtHz at the input"
        }
        set gain2 [expr {($out / $in) ** 2}]

        # device sums, each device's generators held to its total
        set total 0.0
        set thermal 0.0
        set flicker 0.0
        set own 0.0
        dict for {device generators} $devices {
            set value [expr {[lindex $row [dict get $column $device]] ** 2}]
            set total [expr {$total + $value}]
            if {$device eq $reset} {
                set own $value
                continue
            }
            if {![llength $generators]} {
                set thermal [expr {$thermal + $value}]
                continue
            }
            set sum 0.0
            foreach generator $generators {
                lassign $generator j is_flicker
                set g [expr {[lindex $row $j] ** 2}]
                set sum [expr {$sum + $g}]
                if {$is_flicker} {
                    set flicker [expr {$flicker + $g}]
                } else {
                    set thermal [expr {$thermal + $g}]
                }
            }
            if {abs($sum - $value) > $closure * $value} {
                error "$path: at $f Hz the generators of $device do not add up to its total"
            }
        }
        if {abs($total / $out ** 2 - 1) > $closure} {
            error "$path: at $f Hz the devices add up to [format %.4g [expr {sqrt($total)}]] V/rtHz,\
                not the $out V/rtHz of onoise_spectrum"
        }

        dict lappend result frequency $f
        dict lappend result gain [expr {sqrt($gain2)}]
        dict lappend result with_reset [expr {$total / $gain2}]
        dict lappend result without_reset [expr {($total - $own) / $gain2}]
        dict lappend result thermal_part [expr {$thermal / $gain2}]
        dict lappend result flicker_part [expr {$flicker / $gain2}]
    }
    return $result
}

# White + flicker fit of a density, S = white + flicker / f^exponent, with
# each point weighted by its own size. Every exponent of the grid is
# solved for the two densities by least squares, and the best is kept.
proc vitalnoise::noise::fit {frequency density gain} {
    variable flat_gain
    variable exponents

    # the band of flat gain
    set points {}
    set first [lindex $gain 0]
    foreach f $frequency s $density g $gain {
        if {abs($g / $first - 1) > $flat_gain} break
        lappend points $f $s
    }
    if {[llength $points] < 8} {
        error "noise fit: the gain is flat over [expr {[llength $points] / 2}] frequencies only"
    }

    lassign $exponents low high step
    set best ""
    for {set k 0} {$low + $k * $step <= $high + 0.5 * $step} {incr k} {
        set exponent [expr {$low + $k * $step}]
        set a 0.0; set b 0.0; set c 0.0; set p 0.0; set q 0.0
        foreach {f s} $points {
            set x [expr {1.0 / $s}]
            set y [expr {$f ** -$exponent / $s}]
            set a [expr {$a + $x * $x}]
            set b [expr {$b + $x * $y}]
            set c [expr {$c + $y * $y}]
            set p [expr {$p + $x}]
            set q [expr {$q + $y}]
        }
        set det [expr {$a * $c - $b * $b}]
        if {$det <= 0} continue
        set white [expr {($p * $c - $q * $b) / $det}]
        set flicker [expr {($a * $q - $b * $p) / $det}]
        if {$white <= 0 || $flicker <= 0} continue
        set residual 0.0
        foreach {f s} $points {
            set residual [expr {$residual + (($white + $flicker * $f ** -$exponent) / $s - 1) ** 2}]
        }
        if {$best eq "" || $residual < [lindex $best 0]} {
            set best [list $residual $white $flicker $exponent]
        }
    }
    if {$best eq ""} {error "noise fit: no white and flicker density fit the spectrum"}
    lassign $best residual white flicker exponent
    dict create white_density $white flicker_density $flicker exponent $exponent \
        fit_top [lindex $points end-1] fit_rms [expr {sqrt($residual / ([llength $points] / 2))}]
}

# ---------------------------------------------------------------------------
# Reset noise
# ---------------------------------------------------------------------------

# The latch at the reset point: input-referred densities with and without
# MN6 at every frequency of the sweep and the fit of the MN6-free one.
# dir/noise.tsv is written only when every check has passed.
proc vitalnoise::noise::reset_noise {kit corner_name netlists dir} {
    vitalnoise::load_kit $kit
    set corner [vitalnoise::corner $kit $corner_name]
    foreach netlist $netlists {
        if {![file readable $netlist]} {error "netlist $netlist is missing"}
    }
    file mkdir $dir
    set raw [file join $dir noise.raw]
    set table [file join $dir noise.tsv]
    file delete $raw $table

    # a failed run leaves no spectrum behind, only its deck and log
    vitalnoise::write_file [file join $dir run.sp] [deck $kit $corner $netlists]
    try {
        set log [vitalnoise::ngspice_batch $kit $dir]
        if {![file exists $raw]} {error "ngspice wrote no noise spectrum in $dir (see $log)"}
        set result [spectrum $kit $raw]
        set result [dict merge $result [fit [dict get $result frequency] \
            [dict get $result without_reset] [dict get $result gain]]]
    } on error {message options} {
        file delete $raw
        return -options $options $message
    }
    dict set result corner $corner_name

    # spectrum file
    set lines [list "# noise.tsv: latch at the reset point, $kit $corner_name; input-referred, V^2/Hz" \
        [format "# fit without MN6 up to %.3g Hz: white %.4g V^2/Hz, flicker %.4g V^2/Hz at 1 Hz, exponent %.3f" \
            [dict get $result fit_top] [dict get $result white_density] \
            [dict get $result flicker_density] [dict get $result exponent]] \
        "frequency_hz\tgain\twith_reset\twithout_reset\tthermal\tflicker"]
    foreach f [dict get $result frequency] g [dict get $result gain] \
            w [dict get $result with_reset] o [dict get $result without_reset] \
            t [dict get $result thermal_part] l [dict get $result flicker_part] {
        lappend lines [format "%.6g\t%.6g\t%.6g\t%.6g\t%.6g\t%.6g" $f $g $w $o $t $l]
    }
    vitalnoise::write_file $table [join $lines \n]
    return $result
}

# ---------------------------------------------------------------------------
# sigma_n
# ---------------------------------------------------------------------------

# Integral of a density from f_low to the last frequency, weighted by the
# single-pole window 1 / (1 + (2 pi f tau)^2) of the regeneration. The
# trapezoid runs in ln f, where the window of a white density is a sech
# and the steps of the sweep resolve it; it is linear in the density, so
# the parts of a sum integrate to the integral of the sum.
proc vitalnoise::noise::window_integral {frequency density tau f_low} {
    set pi [expr {acos(-1)}]
    if {$f_low < [lindex $frequency 0] || $f_low >= [lindex $frequency end]} {
        error "noise: f_low of $f_low Hz lies outside the sweep"
    }
    set points {}
    foreach f $frequency s $density {
        lappend points [expr {log($f)}] [expr {$s * $f / (1.0 + (2.0 * $pi * $f * $tau) ** 2)}]
    }
    set u_low [expr {log($f_low)}]
    set sum 0.0
    foreach {u0 y0} [lrange $points 0 end-2] {u1 y1} [lrange $points 2 end] {
        if {$u1 <= $u_low} continue
        if {$u0 < $u_low} {
            set y0 [expr {$y0 + ($y1 - $y0) * ($u_low - $u0) / ($u1 - $u0)}]
            set u0 $u_low
        }
        set sum [expr {$sum + 0.5 * ($y0 + $y1) * ($u1 - $u0)}]
    }
    return $sum
}

# One figure of the sizer's predictions, as array get predicted gives them
proc vitalnoise::noise::predicted_figure {predicted corner_name figure} {
    set key $corner_name.$figure
    if {![dict exists $predicted $key]} {error "noise: predicted($key) is missing"}
    set value [dict get $predicted $key]
    if {![string is double -strict $value] || !($value > 0 && $value < Inf)} {
        error "noise: predicted($key) '$value' is not a positive number"
    }
    return $value
}

# Lowest noise frequency of the limits, bit_rate / decisions of raw_bias
proc vitalnoise::noise::f_low {kit} {
    set row [vitalnoise::size::spec [vitalnoise::limits $kit] raw_bias]
    expr {double([dict get $row at bit_rate]) / [dict get $row at decisions]}
}

# sigma_n at the input from the MN6-free density over the regeneration
# window and the kT/C of MN6 at release as the sizer counts it (2 kT / C
# across the outputs, referred by g / gm_pair)
proc vitalnoise::noise::sigma_n {kit corner_name netlists dir predicted} {
    vitalnoise::load_kit $kit
    set corner [vitalnoise::corner $kit $corner_name]
    foreach figure {tau c_extracted gm_pair gm_load g_out} {
        set $figure [predicted_figure $predicted $corner_name $figure]
    }
    set f_low [f_low $kit]
    set spectrum [reset_noise $kit $corner_name $netlists $dir]

    set frequency [dict get $spectrum frequency]
    set total [window_integral $frequency [dict get $spectrum without_reset] $tau $f_low]
    set thermal [window_integral $frequency [dict get $spectrum thermal_part] $tau $f_low]
    set flicker [window_integral $frequency [dict get $spectrum flicker_part] $tau $f_low]
    set g [expr {$gm_load - $g_out}]
    set ktc [expr {2.0 * $vitalnoise::size::boltzmann * ([dict get $corner temp] + 273.15) \
        / $c_extracted * ($g / $gm_pair) ** 2}]

    dict create corner $corner_name sigma_n [expr {sqrt($total + $ktc)}] \
        thermal [expr {sqrt($thermal)}] flicker [expr {sqrt($flicker)}] ktc [expr {sqrt($ktc)}] \
        white_density [dict get $spectrum white_density] \
        flicker_density [dict get $spectrum flicker_density] \
        exponent [dict get $spectrum exponent] tau $tau f_low $f_low
}

# ---------------------------------------------------------------------------
# Table
# ---------------------------------------------------------------------------

# sigma_n and its parts at every corner of the locked limits, one row a
# corner: corner sigma_n thermal flicker ktc white_density flicker_density
proc vitalnoise::noise::table {kit netlists dir predicted} {
    set rows {}
    foreach corner [vitalnoise::corners $kit] {
        set name [dict get $corner name]
        set n [sigma_n $kit $name $netlists [file join $dir $name] $predicted]
        lappend rows [lmap key {corner sigma_n thermal flicker ktc white_density flicker_density} {
            dict get $n $key
        }]
    }
    return $rows
}

# The table of the committed cells with the sizer's figures beside it
proc vitalnoise::noise::main {kit} {
    vitalnoise::load_kit $kit
    set root $vitalnoise::root
    set predicted [read_predicted $kit [file join $root build $kit sizes.tcl]]
    set netlists [lmap cell {vn_latch vn_bias} {file join $root cells $kit $cell.spice}]
    set rows [table $kit $netlists [file join $root build $kit noise] $predicted]

    set lines [list "noise $kit: sigma_n at the input from .noise at the reset point / the sizer"         [format "%-11s %15s %15s %15s %15s %17s %19s" corner "sigma_n (mV)" "thermal (mV)"             "1/f (mV)" "kT/C (mV)" "white (nV/rtHz)" "1/f, 1 Hz (uV/rtHz)"]]
    foreach row $rows {
        lassign $row name sigma thermal flicker ktc white flicker_1hz
        set cells [list $name]
        foreach value [list $sigma $thermal $flicker $ktc] figure {sigma_n noise_thermal noise_flicker noise_ktc} {
            lappend cells [format "%.3f / %.3f" [expr {1e3 * $value}] \
                [expr {1e3 * [predicted_figure $predicted $name $figure]}]]
        }
        lappend cells [format "%.1f / %.1f" [expr {1e9 * sqrt($white)}] \
            [expr {1e9 * sqrt([predicted_figure $predicted $name white_density])}]]
        lappend cells [format "%.2f / %.2f" [expr {1e6 * sqrt($flicker_1hz)}] \
            [expr {1e6 * sqrt([predicted_figure $predicted $name flicker_density])}]]
        lappend lines [format "%-11s %15s %15s %15s %15s %17s %19s" {*}$cells]
    }
    puts [join $lines \n]

    # the transient sources of every corner, both forms
    set dir [file join $root build $kit noise]
    foreach row $rows {
        lassign $row name sigma thermal flicker ktc white flicker_1hz
        set values [vitalnoise::sources::values $white $flicker_1hz [f_low $kit] 1e7 1e-9]
        dict set values ktc_sigma $ktc
        dict set values period 200e-9
        foreach form {trrandom trnoise} {
            set path [file join $dir $name-$form.spice]
            vitalnoise::write_file $path [join [vitalnoise::sources::lines $values nin $form] \n]
        }
        puts [format "noise %s %-11s sources: white %.3f mV rms a 1 ns step, kT/C %.3f mV a period,\
            %d sections of 1/f" $kit $name [expr {1e3 * [dict get $values white_sigma]}] \
            [expr {1e3 * $ktc}] [llength [dict get $values sections]]]
    }
    puts "noise $kit: wrote the sources in [file join build $kit noise]"
    return $rows
}

# The predicted array of a sizes file as a dict
proc vitalnoise::noise::read_predicted {kit file} {
    if {![file readable $file]} {
        error "noise $kit: sizes file $file is missing; vitalnoise size $kit writes it"
    }
    if {[catch {vitalnoise::size::read_arrays $file} arrays]} {
        error "noise $kit: $arrays"
    }
    set predicted [dict get $arrays predicted]
    if {![llength $predicted]} {error "noise $kit: $file holds no predictions"}
    return $predicted
}

# ---------------------------------------------------------------------------
# dac.tcl: transfer, mismatch and loop misses of vn_trim
# ---------------------------------------------------------------------------

namespace eval vitalnoise::dac {
    # corners of the mismatch and loop parts, those of the yield row; the
    # transfer and the gain run at every corner
    variable corners {tt_lv ss_lv_cold}
    variable seeds   {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16}
    variable jobs    [expr {min(6, max(2, [vitalnoise::cores]))}]

    # limits: full scale at the range corner against the sizer's, and the
    # sigma of the MSB step error against the sizer's rms
    variable range_band  0.05
    variable msb_band    0.30
    variable spread_band 0.35

    # the trim's gain in the deciding latch, bisected at the MSB alone,
    # against the sizer's within gain_band; gain_span and gain_halvings set
    # the bisection's window around the prediction and its steps
    variable gain_band     0.03
    variable gain_span     0.25
    variable gain_halvings 11

    # loop runs: draws a corner, shared alike by the samples, and the passes
    # of the window model over the same offsets
    variable draws        3200
    variable offset_seed  1
    variable noise_seed   1
    variable model_passes 8

    variable title "bin/vitalnoise dac"
}

# ---------------------------------------------------------------------------
# Numbers
# ---------------------------------------------------------------------------

# A finite decimal number as ngspice prints it; hex, NaN and Inf are not
proc vitalnoise::dac::is_number {text} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {return 0}
    expr {abs(double($text)) < Inf}
}

proc vitalnoise::dac::need_number {text what} {
    if {![is_number $text]} {error "$what: '$text' is not a number"}
    return $text
}

# Index and value of the largest of VALUES, or of the largest magnitude
# with -magnitude; the first of equal ones
proc vitalnoise::dac::extreme {values {how ""}} {
    if {![llength $values]} {error "extreme of no values"}
    if {$how ni {"" -magnitude}} {error "extreme: unknown option '$how'"}
    set best_index -1
    set best_key 0.0
    set i 0
    foreach value $values {
        set key [expr {$how eq "" ? $value : abs($value)}]
        if {$best_index < 0 || $key > $best_key} {
            set best_index $i
            set best_key $key
        }
        incr i
    }
    list $best_index [lindex $values $best_index]
}

# Mean, sample sigma (n - 1) and rms about zero
proc vitalnoise::dac::spread {values} {
    set count [llength $values]
    if {$count < 2} {error "spread of $count values; two or more are needed"}
    set sum 0.0
    set squares 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
        set squares [expr {$squares + $value ** 2}]
    }
    set mean [expr {$sum / $count}]
    set deviations 0.0
    foreach value $values {
        set deviations [expr {$deviations + ($value - $mean) ** 2}]
    }
    dict create mean $mean sigma [expr {sqrt($deviations / ($count - 1))}] \
        rms [expr {sqrt($squares / $count)}]
}

# ---------------------------------------------------------------------------
# Limits
# ---------------------------------------------------------------------------

proc vitalnoise::dac::within_band {value predicted band} {
    expr {abs($value / $predicted - 1.0) <= $band}
}

proc vitalnoise::dac::miss_met {share target} {
    expr {$share <= $target}
}

# ---------------------------------------------------------------------------
# Codes
# ---------------------------------------------------------------------------

# The MSB alone and full scale of a trim of NBITS
proc vitalnoise::dac::msb_code {nbits} {
    expr {1 << ([vitalnoise::trim_bit_count $nbits "dac: trim"] - 1)}
}

proc vitalnoise::dac::full_code {nbits} {
    expr {(1 << [vitalnoise::trim_bit_count $nbits "dac: trim"]) - 1}
}

# Codes of benches/trim_dac_bits.sp in its order: 0, each bit alone, the
# code under the MSB and full scale. With two bits the code under the MSB
# is bit 0 alone and stands once.
proc vitalnoise::dac::bit_codes {nbits} {
    set msb [msb_code $nbits]
    set codes {0}
    for {set code 1} {$code <= $msb} {incr code $code} {lappend codes $code}
    if {$msb - 1 ni $codes} {lappend codes [expr {$msb - 1}]}
    lappend codes [full_code $nbits]
}

# ---------------------------------------------------------------------------
# Bench output
# ---------------------------------------------------------------------------
# Lines that do not start with the bench's keyword are ngspice's own and
# are left to vitalnoise::ngspice_batch; every keyword line must parse.

# "dac SIGN CODE I(OUTP) I(OUTM) V(OUTP) V(OUTM)" of benches/trim_dac.sp
# as a dict by sign (1, 0) of the rows of codes 0..COUNT-1
proc vitalnoise::dac::parse_transfer {text source count} {
    set rows [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {![regexp {^dac\M} $line]} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 7} {
            error "$source line $number: '$line' is not dac SIGN CODE IP IM VP VM"
        }
        lassign $fields - sign code ip im vp vm
        if {$sign ni {0 1}} {error "$source line $number: sign '$sign' is not 0 or 1"}
        if {![string is digit -strict $code] || $code >= $count} {
            error "$source line $number: code '$code' is not one of 0 to [expr {$count - 1}]"
        }
        set code [scan $code %d]
        foreach value [list $ip $im $vp $vm] {
            need_number $value "$source line $number"
        }
        if {[dict exists $rows $sign $code]} {
            error "$source line $number: sign $sign code $code printed twice"
        }
        dict set rows $sign $code [list $ip $im $vp $vm]
    }

    set found [expr {[dict exists $rows 1] ? [dict size [dict get $rows 1]] : 0}]
    incr found [expr {[dict exists $rows 0] ? [dict size [dict get $rows 0]] : 0}]
    if {$found != 2 * $count} {
        error "$source: $found codes where both signs of $count make [expr {2 * $count}]"
    }
    set table [dict create]
    foreach sign {1 0} {
        for {set code 0} {$code < $count} {incr code} {
            dict lappend table $sign [dict get $rows $sign $code]
        }
    }
    return $table
}

# "bits CODE I(OUTP) I(OUTM)" of benches/trim_dac_bits.sp as a dict of
# I(OUTP) by code; every code of CODES once
proc vitalnoise::dac::parse_bits {text source codes} {
    set currents [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {![regexp {^bits\M} $line]} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 4} {
            error "$source line $number: '$line' is not bits CODE IP IM"
        }
        lassign $fields - code ip im
        if {![string is digit -strict $code] || [scan $code %d] ni $codes} {
            error "$source line $number: code '$code' is not one of [join $codes {, }]"
        }
        set code [scan $code %d]
        need_number $ip "$source line $number"
        need_number $im "$source line $number"
        if {[dict exists $currents $code]} {
            error "$source line $number: code $code printed twice"
        }
        dict set currents $code $ip
    }
    foreach code $codes {
        if {![dict exists $currents $code]} {error "$source: no line for code $code"}
    }
    return $currents
}

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

# End-point figures of one sign's selected current, codes 0 up. DNL of the
# step into code c is at index c - 1; INL is against the end-point line.
proc vitalnoise::dac::transfer_figures {currents} {
    set count [llength $currents]
    if {$count < 3} {error "a transfer of $count codes"}
    foreach value $currents {need_number $value transfer}
    set zero [lindex $currents 0]
    set top  [lindex $currents end]
    set last [expr {$count - 1}]
    set lsb  [expr {($top - $zero) / $last}]
    if {!($lsb > 0.0)} {error "transfer: end-point LSB [format %.4g $lsb] A is not positive"}

    set dnl {}
    set inl {}
    for {set c 1} {$c < $count} {incr c} {
        set step [expr {[lindex $currents $c] - [lindex $currents $c-1]}]
        lappend dnl [expr {$step / $lsb - 1.0}]
        lappend inl [expr {([lindex $currents $c] - $zero) / $lsb - $c}]
    }
    lassign [extreme $dnl -magnitude] worst_index worst
    lassign [extreme $dnl] gap_index gap
    lassign [extreme [lmap d $dnl {expr {-$d}}]] least_index least
    lassign [extreme $inl -magnitude] inl_index inl_worst
    dict create lsb $lsb full_scale [expr {$top - $zero}] zero $zero top $top dnl $dnl \
        dnl_worst $worst dnl_worst_code [expr {$worst_index + 1}] \
        gap $gap gap_code [expr {$gap_index + 1}] \
        step_least [expr {-$least}] step_least_code [expr {$least_index + 1}] \
        inl_worst $inl_worst inl_worst_code [expr {$inl_index + 1}]
}

# Step of I(OUTP) - I(OUTM) from code -0 (TS = 0) to +0 (TS = 1), in LSB;
# zero when neither output draws current at code 0
proc vitalnoise::dac::zero_step {table lsb} {
    set differences {}
    foreach sign {1 0} {
        lassign [lindex [dict get $table $sign] 0] ip im
        need_number $ip "code 0"
        need_number $im "code 0"
        lappend differences [expr {$ip - $im}]
    }
    if {!($lsb > 0.0)} {error "zero step: LSB '$lsb' is not positive"}
    expr {([lindex $differences 0] - [lindex $differences 1]) / $lsb}
}

# Largest current into the output that the sign leaves unselected
proc vitalnoise::dac::unselected {currents} {
    foreach value $currents {need_number $value "unselected output"}
    lindex [extreme $currents -magnitude] 1
}

# One mismatch sample from its bits run: each bit's current over code 0,
# bit 0 first, the end-point LSB, the MSB step error and the largest gap
# of the steps that the bits make alone. A DAC of bits that add has only
# the steps where one bit turns on and the bits below it off.
proc vitalnoise::dac::sample_figures {currents nbits} {
    set top [full_code $nbits]
    set msb [msb_code $nbits]
    foreach code [list 0 $top $msb [expr {$msb - 1}]] {
        if {![dict exists $currents $code]} {error "sample: no current at code $code"}
        need_number [dict get $currents $code] "sample code $code"
    }
    set zero [dict get $currents 0]
    set full_scale [expr {[dict get $currents $top] - $zero}]
    set lsb [expr {$full_scale / $top}]
    if {!($lsb > 0.0)} {error "sample: end-point LSB [format %.4g $lsb] A is not positive"}

    set bits {}
    for {set k 0} {$k < $nbits} {incr k} {
        set code [expr {1 << $k}]
        if {![dict exists $currents $code]} {error "sample: no current at code $code"}
        set bit [expr {[need_number [dict get $currents $code] "sample code $code"] - $zero}]
        if {!($bit > 0.0)} {error "sample: bit $k carries [format %.4g $bit] A over code 0"}
        lappend bits $bit
    }
    set below [expr {[dict get $currents [expr {$msb - 1}]] - $zero}]
    set msb_error [expr {([dict get $currents $msb] - $zero - $below) / $lsb - 1.0}]
    set steps [vitalnoise::trim::code_steps $bits $lsb]
    lassign [extreme $steps] gap_bit largest
    set sum [tcl::mathop::+ {*}[lrange $bits 0 end-1]]
    dict create lsb $lsb full_scale $full_scale bits $bits msb_error $msb_error \
        gap [expr {$largest - 1.0}] gap_code [expr {1 << $gap_bit}] \
        additivity [expr {($below - $sum) / $lsb}]
}

# Mean and sigma of the samples' MSB step error, each bit's mean current
# and relative sigma, the largest gaps and the spread of the full scale
proc vitalnoise::dac::mismatch_figures {samples predicted band} {
    if {[llength $samples] < 2} {error "mismatch: [llength $samples] samples"}
    need_number $predicted "predicted MSB step error"
    if {!($predicted > 0.0)} {error "mismatch: predicted MSB step error $predicted is not positive"}
    set errors [lmap s $samples {dict get $s msb_error}]
    set msb [spread $errors]
    set gaps [lmap s $samples {dict get $s gap}]
    set full [spread [lmap s $samples {dict get $s full_scale}]]
    set bit_mean {}
    set bit_sigma {}
    set nbits [llength [dict get [lindex $samples 0] bits]]
    for {set k 0} {$k < $nbits} {incr k} {
        set bit [spread [lmap s $samples {lindex [dict get $s bits] $k}]]
        lappend bit_mean [dict get $bit mean]
        lappend bit_sigma [expr {[dict get $bit sigma] / [dict get $bit mean]}]
    }
    set sigma [dict get $msb sigma]
    dict create msb_mean [dict get $msb mean] msb_sigma $sigma msb_rms [dict get $msb rms] \
        predicted $predicted ratio [expr {$sigma / $predicted}] \
        met [within_band $sigma $predicted $band] \
        gap_mean [dict get [spread $gaps] mean] gap_largest [lindex [extreme $gaps] 1] \
        full_scale_mean [dict get $full mean] \
        full_scale_sigma [expr {[dict get $full sigma] / [dict get $full mean]}] \
        bit_mean $bit_mean bit_sigma $bit_sigma
}

# Miss shares of several runs as one: draws added, shares weighted by
# draws, worst ratios the largest
proc vitalnoise::dac::combine_shares {runs} {
    if {![llength $runs]} {error "no loop runs to combine"}
    set draws 0
    set acquisition 0.0
    set tracking 0.0
    set worst_acq {}
    set worst {}
    foreach run $runs {
        set run [check_shares $run "loop run"]
        set n [dict get $run draws]
        incr draws $n
        set acquisition [expr {$acquisition + $n * [dict get $run miss_acq]}]
        set tracking [expr {$tracking + $n * [dict get $run miss]}]
        lappend worst_acq [dict get $run worst_acq]
        lappend worst [dict get $run worst]
    }
    dict create draws $draws miss_acq [expr {$acquisition / $draws}] \
        miss [expr {$tracking / $draws}] worst_acq [lindex [extreme $worst_acq] 1] \
        worst [lindex [extreme $worst] 1]
}

# A dict of miss shares with every field a number, draws a positive count
# and shares within 0 and 1
proc vitalnoise::dac::check_shares {shares what} {
    if {[catch {dict size $shares}]} {error "$what: '$shares' is not a dict of shares"}
    foreach name {draws miss_acq miss worst_acq worst} {
        if {![dict exists $shares $name]} {error "$what: no $name in '$shares'"}
        set value [dict get $shares $name]
        if {![is_number $value]} {error "$what: $name '$value' is not a number"}
    }
    set draws [dict get $shares draws]
    if {![string is digit -strict $draws] || $draws < 1} {
        error "$what: draws '$draws' is not a positive count"
    }
    foreach name {miss_acq miss} {
        set share [dict get $shares $name]
        if {$share < 0.0 || $share > 1.0} {error "$what: $name $share is outside 0 to 1"}
    }
    return $shares
}

# Offsets dealt to COUNT samples as draw i to sample i modulo COUNT, as
# vitalnoise::trim::miss_shares deals them
proc vitalnoise::dac::deal {offsets count} {
    if {$count < 1} {error "deal to $count samples"}
    set hands [lrepeat $count {}]
    set i 0
    foreach offset $offsets {
        set k [expr {$i % $count}]
        lset hands $k [concat [lindex $hands $k] [list $offset]]
        incr i
    }
    return $hands
}

# Weights file of trim_loop: bit voltages, bit 0 first, one a line
proc vitalnoise::dac::write_weights {path bits gm} {
    if {!($gm > 0.0)} {error "weights: gm '$gm' is not positive"}
    set lines {}
    foreach bit $bits {
        need_number $bit "weights"
        if {!($bit > 0.0)} {error "weights: bit current $bit is not positive"}
        lappend lines [format %.17g [expr {$bit / $gm}]]
    }
    file mkdir [file dirname $path]
    vitalnoise::write_file $path [join $lines \n]
    return $path
}

# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------

# The trim and the corners' gm_pair and sigma_n from the sizes file, each a
# number; CORNERS are those that need them
proc vitalnoise::dac::read_sizes {kit file corners} {
    if {![file readable $file]} {
        error "dac $kit: sizes file $file is missing; vitalnoise size $kit writes it"
    }
    if {[catch {vitalnoise::size::read_arrays $file} arrays]} {error "dac $kit: $arrays"}
    set trim [dict get $arrays trim]
    set predicted [dict get $arrays predicted]
    foreach key {trim_nbits trim_w trim_d trim_lsb trim_lsb_current trim_full_scale_current
                 trim_range trim_dnl_msb_rms} {
        if {![dict exists $trim $key]} {error "dac $kit: $file: trim($key) is missing"}
        need_number [dict get $trim $key] "dac $kit: $file: trim($key)"
    }
    dict set trim trim_nbits [vitalnoise::trim_bit_count [dict get $trim trim_nbits] \
        "dac $kit: $file: trim(trim_nbits)"]
    if {![dict exists $trim trim_range_corner]} {
        error "dac $kit: $file: trim(trim_range_corner) is missing"
    }
    lappend corners [dict get $trim trim_range_corner]
    foreach key {trim_gain trim_reference_spreads} {
        if {![dict exists $trim $key]} {error "dac $kit: $file: trim($key) is missing"}
        if {[catch {dict size [dict get $trim $key]}]} {
            error "dac $kit: $file: trim($key) is not a list of corners and values"
        }
    }
    set spreads [dict get $trim trim_reference_spreads]
    set gains [dict get $trim trim_gain]
    if {[catch {dict size $gains}]} {error "dac $kit: $file: trim(trim_gain) is not a list of corners and gains"}
    set figures [dict create]
    foreach corner [lsort -unique $corners] {
        if {![dict exists $spreads $corner]} {
            error "dac $kit: $file: trim(trim_reference_spreads) has no $corner"
        }
        set spread [need_number [dict get $spreads $corner] \
            "dac $kit: $file: trim(trim_reference_spreads) at $corner"]
        if {!($spread > 0.0)} {
            error "dac $kit: $file: trim(trim_reference_spreads) at $corner, $spread, is not positive"
        }
        dict set figures $corner spread $spread
        if {![dict exists $gains $corner]} {error "dac $kit: $file: trim(trim_gain) has no $corner"}
        set g [dict get $gains $corner]
        foreach {name key} {full gain mid gain_mid} {
            if {[catch {dict exists $g $name} there] || !$there} {
                error "dac $kit: $file: trim(trim_gain) at $corner has no $name gain"
            }
            set gain [need_number [dict get $g $name] "dac $kit: $file: trim(trim_gain) $name at $corner"]
            if {!($gain > 0.0)} {
                error "dac $kit: $file: trim(trim_gain) $name at $corner, $gain, is not positive"
            }
            dict set figures $corner $key $gain
        }
        foreach name {gm_pair sigma_n sigma_os} {
            set key $corner.$name
            if {![dict exists $predicted $key]} {
                error "dac $kit: $file: predicted($key) is missing"
            }
            set value [need_number [dict get $predicted $key] "dac $kit: $file: predicted($key)"]
            if {!($value > 0.0)} {error "dac $kit: $file: predicted($key) $value is not positive"}
            dict set figures $corner $name $value
        }
    }
    dict create trim $trim corners $figures
}

# ---------------------------------------------------------------------------
# Jobs
# ---------------------------------------------------------------------------
# Each job is a tclsh of its own running "bin/vitalnoise dac-worker"; at
# most JOBS run at a time.

# The output of every job by name, or an error naming every job that failed
proc vitalnoise::dac::run_jobs {jobs {limit 3}} {
    variable pending
    variable outputs
    variable failed
    set script [file join $vitalnoise::root bin vitalnoise]
    set queue $jobs
    set pending 0
    set outputs [dict create]
    set failed {}
    while {[llength $queue] || $pending} {
        while {[llength $queue] && $pending < $limit} {
            set queue [lassign $queue name arguments]
            set fd [open |[list [info nameofexecutable] $script dac-worker {*}$arguments 2>@1] r]
            fconfigure $fd -blocking 0
            fileevent $fd readable [list vitalnoise::dac::collect $fd $name ""]
            incr pending
        }
        vwait vitalnoise::dac::pending
    }
    if {[llength $failed]} {
        error "dac: [llength $failed] of [expr {[llength $jobs] / 2}] jobs failed:\n[join $failed \n]"
    }
    return $outputs
}

proc vitalnoise::dac::collect {fd name text} {
    variable pending
    variable outputs
    variable failed
    append text [read $fd]
    if {![eof $fd]} {
        fileevent $fd readable [list vitalnoise::dac::collect $fd $name $text]
        return
    }
    fconfigure $fd -blocking 1
    if {[catch {close $fd} message]} {
        lappend failed "  $name: [string trim $text]"
    } else {
        dict set outputs $name [string trim $text]
    }
    incr pending -1
}

# One job: an ngspice batch run of DIR/run.sp, or a loop run of the RTL or
# of the window model from a job file
proc vitalnoise::dac::worker {arguments} {
    set arguments [lassign $arguments kind]
    switch -- $kind {
        spice {
            if {[llength $arguments] != 2} {error "dac-worker spice takes KIT DIR"}
            vitalnoise::ngspice_batch {*}$arguments
        }
        rtl {
            set job [read_job [lindex $arguments 0]]
            load_loop
            puts [rtl::miss_shares [dict get $job image] [dict get $job loop] \
                [dict get $job offsets] [dict get $job weights]]
        }
        model {
            set job [read_job [lindex $arguments 0]]
            set loop [dict get $job loop]
            puts [vitalnoise::trim::miss_shares $loop [dict get $loop sigma] \
                [dict get $job offsets] [dict get $job samples] [dict get $loop seed] \
                [dict get $loop ratio_max]]
        }
        default {
            error "dac-worker: unknown job '$kind'"
        }
    }
}

proc vitalnoise::dac::read_job {path} {
    if {![file readable $path]} {error "dac-worker: job file $path is missing"}
    set job [vitalnoise::read_file $path]
    if {[catch {dict size $job}]} {error "dac-worker: $path is not a dict"}
    return $job
}

# The Icarus runner, which needs iverilog; read only by the loop part
proc vitalnoise::dac::load_loop {} {
    if {![namespace exists ::rtl]} {
        uplevel #0 [list source [file join $vitalnoise::root lib vitalnoise loop.tcl]]
    }
}

# ---------------------------------------------------------------------------
# Parts
# ---------------------------------------------------------------------------

# The deck of a run, and its output file cleared: the benches append to it
proc vitalnoise::dac::prepare {dir text output} {
    file mkdir $dir
    file delete [file join $dir $output]
    vitalnoise::write_file [file join $dir run.sp] $text
}

# Text and path of a run's output file, which must be there
proc vitalnoise::dac::lines {dir output} {
    set path [file join $dir $output]
    if {![file readable $path]} {
        error "dac: $path is missing; the bench printed nothing (see [file join $dir run.log])"
    }
    list [vitalnoise::read_file $path] $path
}

# The sizes file and the netlists, copied into OUT/inputs before the first
# run: the sizer may write new ones while the runs go on, and every part
# must see the same cells
proc vitalnoise::dac::snapshot {kit out} {
    set root $vitalnoise::root
    set dir [file join $out inputs]
    file mkdir $dir
    foreach source [list [file join $root build $kit sizes.tcl] \
            [file join $root cells $kit vn_bias.spice] [file join $root cells $kit vn_latch.spice] \
            [file join $root build $kit cells vn_trim.spice]] {
        if {![file readable $source]} {
            error "dac $kit: $source is missing; vitalnoise size $kit writes it"
        }
        file copy -force $source [file join $dir [file tail $source]]
    }
    return $dir
}

proc vitalnoise::dac::netlists {out} {
    lmap cell {vn_bias vn_latch vn_trim} {file join $out inputs $cell.spice}
}

# Both signs of every code at each corner, side by side
proc vitalnoise::dac::transfer_part {kit corners inputs out} {
    variable jobs
    set deck [file join $vitalnoise::root benches trim_dac.sp]
    set queue {}
    foreach corner $corners {
        set dir [file join $out $corner transfer]
        prepare $dir [vitalnoise::compose_deck $kit $corner $deck [netlists $out]] trim_dac.txt
        lappend queue $corner [list spice $kit $dir]
    }
    run_jobs $queue $jobs

    set result [dict create]
    foreach corner $corners {
        set dir [file join $out $corner transfer]
        set table [parse_transfer {*}[lines $dir trim_dac.txt] \
            [expr {[full_code [dict get $inputs trim trim_nbits]] + 1}]]
        set gm [dict get $inputs corners $corner gm_pair]
        set record [dict create run [relative $dir] gm $gm]
        foreach sign {1 0} other {0 1} {
            set rows [dict get $table $sign]
            set selected [lmap row $rows {lindex $row $other}]
            set figures [transfer_figures $selected]
            dict set figures unselected [unselected [lmap row $rows {lindex $row $sign}]]
            dict set figures currents $selected
            dict set record $sign $figures
        }
        dict set record zero_step [zero_step $table [dict get $record 1 lsb]]
        write_transfer [file join $out $corner transfer.tsv] $kit $corner $table
        dict set result $corner $record
    }
    return $result
}

# The balance at the MSB alone, TS high, bisected at each corner after one
# forced prior, against the sizer's MSB gain times that code's current into
# OUTP in reset (the transfer run) over gm_pair
proc vitalnoise::dac::gain_part {kit corners inputs transfer out} {
    variable jobs
    variable gain_span
    variable gain_halvings
    set deck [file join $vitalnoise::root benches trim_balance.sp]
    set gain_code [msb_code [dict get $inputs trim trim_nbits]]
    set queue {}
    set expected [dict create]
    foreach corner $corners {
        set currents [dict get $transfer $corner 1 currents]
        set current [expr {[lindex $currents $gain_code] - [lindex $currents 0]}]
        set static [expr {$current / [dict get $inputs corners $corner gm_pair]}]
        set volts [expr {[dict get $inputs corners $corner gain_mid] * $static}]
        if {!($volts > 0.0)} {error "dac: code $gain_code gives no trim at $corner"}
        dict set expected $corner [list $static $volts]
        set dir [file join $out $corner gain]
        prepare $dir [vitalnoise::compose_deck $kit $corner $deck [netlists $out] [dict create \
            code $gain_code ts 1 kpri 1 center [expr {-$volts}] span [expr {$gain_span * $volts}] \
            halvings $gain_halvings]] run.log
        lappend queue $corner [list spice $kit $dir]
    }
    run_jobs $queue $jobs

    set result [dict create]
    foreach corner $corners {
        set dir [file join $out $corner gain]
        set r [vitalnoise::log_figures [file join $dir run.log]]
        if {![dict exists $r balance_uv]} {error "dac: no balance_uv in [file join $dir run.log]"}
        lassign [dict get $expected $corner] static volts
        dict set result $corner [dict merge [gain_figures [expr {-1e-6 * [dict get $r balance_uv]}] \
            $static [dict get $inputs corners $corner gain_mid]] \
            [dict create code $gain_code run [relative $dir]]]
    }
    return $result
}

# The bisected balance against the static trim times GAIN: the measured
# gain, the ratio to the prediction and whether it lies within gain_band
proc vitalnoise::dac::gain_figures {balance static gain} {
    variable gain_band
    foreach {name value} [list balance $balance static $static gain $gain] {
        need_number $value "gain: $name"
    }
    if {!($static > 0.0) || !($gain > 0.0)} {
        error "gain: static trim $static and gain $gain must be positive"
    }
    set predicted [expr {$gain * $static}]
    set ratio [expr {$balance / $predicted}]
    dict create balance $balance static $static predicted $predicted gain $gain \
        measured [expr {$balance / $static}] ratio $ratio met [within_band $balance $predicted $gain_band]
}

# The bits deck for every seed at each corner
proc vitalnoise::dac::mismatch_part {kit corners inputs out} {
    variable jobs
    variable seeds
    variable msb_band
    set nbits [dict get $inputs trim trim_nbits]
    set deck [file join $vitalnoise::root benches trim_dac_bits.sp]
    set queue {}
    foreach corner $corners {
        foreach seed $seeds {
            set dir [file join $out $corner mismatch seed$seed]
            prepare $dir [vitalnoise::compose_deck $kit $corner $deck [netlists $out] {} $seed] trim_dac_bits.txt
            lappend queue $corner/$seed [list spice $kit $dir]
        }
    }
    run_jobs $queue $jobs

    set predicted [dict get $inputs trim trim_dnl_msb_rms]
    set result [dict create]
    foreach corner $corners {
        set samples {}
        foreach seed $seeds {
            set dir [file join $out $corner mismatch seed$seed]
            set currents [parse_bits {*}[lines $dir trim_dac_bits.txt] [bit_codes $nbits]]
            lappend samples [dict merge [dict create seed $seed] [sample_figures $currents $nbits]]
        }
        set figures [mismatch_figures $samples $predicted $msb_band]
        dict set figures samples $samples
        dict set figures run [relative [file join $out $corner mismatch]]
        write_samples [file join $out $corner mismatch.tsv] $kit $corner $samples
        dict set result $corner $figures
    }
    return $result
}

# Each corner's samples through the RTL loop and the window model, over
# offsets across the corner's range
proc vitalnoise::dac::loop_part {kit corners inputs transfer mismatch ratio_max out} {
    variable jobs
    variable seeds
    variable draws
    variable offset_seed
    variable noise_seed
    variable model_passes
    load_loop
    set trim [dict get $inputs trim]
    set count [llength $seeds]
    if {$draws % $count} {error "dac: $draws draws do not share alike among $count samples"}
    set share [expr {$draws / $count}]
    set full [expr {(1 << [dict get $trim trim_nbits]) - 1}]
    set loop [dict create nbits [dict get $trim trim_nbits] w [dict get $trim trim_w] \
        d [dict get $trim trim_d] windows [dict get $vitalnoise::trim::defaults tracking] \
        ratio_max $ratio_max]
    set image [rtl::compile_loop dac $loop]

    # one RTL job a sample, one model job a corner. rtl::run writes its
    # output beside the image, so each job runs a copy of its own. The
    # currents become voltages through gm_pair over the trim's gain, and
    # the offsets spread over the range that the corner needs.
    set queue {}
    set spread [dict create]
    foreach corner $corners {
        set dir [file join $out $corner loop]
        file mkdir $dir
        set gm [loop_gm $inputs $corner]
        set lsb [expr {[dict get $transfer $corner 1 lsb] / $gm}]
        set offsets [rtl::uniform_offsets $draws [expr {[range_needed $inputs $corner] / $lsb}] \
            $offset_seed]
        dict set spread $corner $offsets
        set hands [deal $offsets $count]
        set corner_loop [dict merge $loop [dict create lsb $lsb \
            sigma [dict get $inputs corners $corner sigma_n]]]
        set samples {}
        set i 0
        foreach sample [dict get $mismatch $corner samples] hand $hands {
            set seed [dict get $sample seed]
            set weights [write_weights [file join $dir weights_seed$seed.txt] \
                [dict get $sample bits] $gm]
            set copy [file join $dir seed$seed [file tail $image]]
            file mkdir [file dirname $copy]
            file copy -force $image $copy
            set job [file join $dir seed$seed rtl.job]
            vitalnoise::write_file $job [dict create image $copy offsets $hand weights $weights \
                loop [dict merge $corner_loop [dict create seed [expr {$noise_seed + $i * $share}]]]]
            lappend queue $corner/rtl/$seed [list rtl $job]
            lappend samples [lmap bit [dict get $sample bits] {expr {$bit / $gm}}]
            incr i
        }
        set volts {}
        for {set pass 0} {$pass < $model_passes} {incr pass} {
            foreach offset $offsets {lappend volts [expr {$offset * $lsb}]}
        }
        set job [file join $dir model.job]
        vitalnoise::write_file $job [dict create offsets $volts samples $samples \
            loop [dict merge $corner_loop [dict create seed $noise_seed]]]
        set queue [linsert $queue 0 $corner/model [list model $job]]
    }
    set outputs [run_jobs $queue $jobs]

    set result [dict create]
    foreach corner $corners {
        set runs {}
        foreach seed $seeds {
            lappend runs [check_shares [dict get $outputs $corner/rtl/$seed] "$corner rtl seed $seed"]
        }
        set rtl [combine_shares $runs]
        set model [check_shares [dict get $outputs $corner/model] "$corner window model"]
        set gm [loop_gm $inputs $corner]
        set sigma [dict get $inputs corners $corner sigma_n]
        set offsets [dict get $spread $corner]
        set lsb [expr {[dict get $transfer $corner 1 lsb] / $gm}]
        set reaches [lmap sample [dict get $mismatch $corner samples] {
            expr {[tcl::mathop::+ {*}[dict get $sample bits]] / $gm}
        }]
        dict set result $corner [dict create rtl $rtl model $model \
            beyond [beyond_reach [lmap o $offsets {expr {$o * $lsb}}] $reaches \
                [expr {$ratio_max * $sigma}]] \
            per_sample [lmap run $runs {dict get $run miss}] \
            lsb $lsb sigma $sigma gain [dict get $inputs corners $corner gain] \
            span [range_needed $inputs $corner] \
            agree [agreement $rtl $model] \
            met [miss_met [dict get $rtl miss] [dict get $vitalnoise::trim::defaults target]] \
            run [relative [file join $out $corner loop]]]
    }
    return $result
}

# gm_pair over the trim's gain: the current that moves the balancing input
# of the deciding latch by one volt
proc vitalnoise::dac::loop_gm {inputs corner} {
    expr {[dict get $inputs corners $corner gm_pair] / [dict get $inputs corners $corner gain]}
}

# Share of OFFSETS, dealt as by deal, that lie beyond their sample's
# full scale REACHES by more than LIMIT: misses whatever the loop does
proc vitalnoise::dac::beyond_reach {offsets reaches limit} {
    if {![llength $offsets]} {error "beyond reach: no offsets"}
    set count [llength $reaches]
    set beyond 0
    set i 0
    foreach offset $offsets {
        if {abs($offset) > [lindex $reaches [expr {$i % $count}]] + $limit} {incr beyond}
        incr i
    }
    expr {double($beyond) / [llength $offsets]}
}

# Whether the RTL's shares lie within the binomial tolerance of the model's
proc vitalnoise::dac::agreement {rtl model} {
    set draws [dict get $rtl draws]
    expr {[vitalnoise::trim::binomial_agrees [dict get $rtl miss_acq] [dict get $model miss_acq] $draws]
          && [vitalnoise::trim::binomial_agrees [dict get $rtl miss] [dict get $model miss] $draws]}
}

# ---------------------------------------------------------------------------
# Verdict
# ---------------------------------------------------------------------------

# Every figure outside its limit, one line each
proc vitalnoise::dac::failures {inputs transfer gain mismatch loop range_corner} {
    set lines {}
    foreach verdict [verdicts $inputs $transfer $gain $mismatch $loop $range_corner] {
        lassign $verdict key met text
        if {!$met} {lappend lines $text}
    }
    return $lines
}

# Range in volts that the corner needs: the sizer's coverage of sigma_os
# plus the systematic offset
proc vitalnoise::dac::range_needed {inputs corner} {
    expr {[dict get $vitalnoise::trim::defaults coverage] \
        * [dict get $inputs corners $corner sigma_os] \
        + abs([dict get [vitalnoise::size::design sky130] systematic])}
}

# Every limit as {key met text}; the key is the row of signoff/pending that
# lists the figure while it is missed
proc vitalnoise::dac::verdicts {inputs transfer gain mismatch loop range_corner} {
    variable range_band
    set trim [dict get $inputs trim]
    set result {}
    set wanted [dict get $trim trim_full_scale_current]
    foreach sign {1 0} {
        set full [dict get $transfer $range_corner $sign full_scale]
        lappend result [list vitalnoise:dac:full_scale:$range_corner \
            [within_band $full $wanted $range_band] \
            [format "%s TS=%d: full scale %.4f uA, the sizer's %.4f uA, off by more\
            than %.0f %%" $range_corner $sign [expr {1e6 * $full}] [expr {1e6 * $wanted}] \
            [expr {100 * $range_band}]]]
    }
    dict for {corner record} $transfer {
        set full [expr {min([dict get $record 1 full_scale], [dict get $record 0 full_scale])}]
        set range [expr {$full / [loop_gm $inputs $corner]}]
        set need [range_needed $inputs $corner]
        lappend result [list vitalnoise:dac:range:$corner [expr {$range >= $need}] \
            [format "%s: range %.2f mV at the input, under the %.2f mV that 4 sigma_os and the\
            systematic offset need" $corner [expr {1e3 * $range}] [expr {1e3 * $need}]]]
    }
    dict for {corner figures} $gain {
        lappend result [list vitalnoise:dac:gain:$corner [dict get $figures met] \
            [format "%s: balance %.3f mV bisected at code %d, %.3f mV predicted from the sizer's\
            gain %.3f (ratio %.4f, band %.0f %%)" $corner [expr {1e3 * [dict get $figures balance]}] \
            [dict get $figures code] [expr {1e3 * [dict get $figures predicted]}] \
            [dict get $figures gain] [dict get $figures ratio] \
            [expr {100 * $vitalnoise::dac::gain_band}]]]
    }
    dict for {corner figures} $mismatch {
        lappend result [list vitalnoise:dac:msb_sigma:$corner [dict get $figures met] \
            [format "%s: MSB step error sigma %.3f LSB against the sizer's %.3f LSB\
            (ratio %.2f)" $corner [dict get $figures msb_sigma] [dict get $figures predicted] \
            [dict get $figures ratio]]]
        set spread [dict get $inputs corners $corner spread]
        lappend result [list vitalnoise:dac:reference_spread:$corner \
            [within_band [dict get $figures full_scale_sigma] $spread $vitalnoise::dac::spread_band] \
            [format "%s: full scale sigma %.2f %% over the samples against the sizer's %.2f %% for\
            the reference copy there, off by more than %.0f %%" $corner \
            [expr {100 * [dict get $figures full_scale_sigma]}] [expr {100 * $spread}] \
            [expr {100 * $vitalnoise::dac::spread_band}]]]
    }
    dict for {corner figures} $loop {
        set target [dict get $vitalnoise::trim::defaults target]
        lappend result [list vitalnoise:dac:loop_miss:$corner [dict get $figures met] \
            [format "%s: RTL loop misses %.2f %% of draws after tracking, over %.0f %%" \
            $corner [expr {100 * [dict get $figures rtl miss]}] [expr {100 * $target}]]]
        lappend result [list vitalnoise:dac:loop_agree:$corner [dict get $figures agree] \
            [format "%s: RTL misses %.4f and %.4f, window model %.4f and %.4f, beyond\
            the binomial tolerance" $corner [dict get $figures rtl miss_acq] \
            [dict get $figures rtl miss] [dict get $figures model miss_acq] \
            [dict get $figures model miss]]]
    }
    return $result
}

# Misses that signoff/pending does not list, and listed rows that are met;
# a listed miss is printed and passes
proc vitalnoise::dac::judge {verdicts rows} {
    set problems {}
    foreach verdict $verdicts {
        lassign $verdict key met text
        set listed [expr {$key in $rows}]
        if {$met && $listed} {
            lappend problems "$key is met; remove its row from signoff/pending"
        } elseif {!$met && $listed} {
            puts "listed miss $key: $text"
        } elseif {!$met} {
            lappend problems $text
        }
    }
    return $problems
}

# ---------------------------------------------------------------------------
# Files
# ---------------------------------------------------------------------------

proc vitalnoise::dac::relative {path} {
    set root [file split $vitalnoise::root]
    set parts [file split [file normalize $path]]
    if {[lrange $parts 0 [llength $root]-1] eq $root} {
        return [file join {*}[lrange $parts [llength $root] end]]
    }
    return $path
}

proc vitalnoise::dac::generator {kit} {
    variable title
    return "generated by $title $kit (lib/vitalnoise/dac.tcl)"
}

proc vitalnoise::dac::write_transfer {path kit corner table} {
    set lines [list "# [file tail $path]: [generator $kit], benches/trim_dac.sp at $corner" \
        [join {code i_outp_ts1 i_outm_ts1 v_outp_ts1 v_outm_ts1 i_outp_ts0 i_outm_ts0
            v_outp_ts0 v_outm_ts0} \t]]
    set code 0
    foreach high [dict get $table 1] low [dict get $table 0] {
        lappend lines [join [concat $code $high $low] \t]
        incr code
    }
    vitalnoise::write_file $path [join $lines \n]
}

proc vitalnoise::dac::write_samples {path kit corner samples} {
    set header [list seed lsb full_scale msb_error gap gap_code additivity]
    for {set k 0} {$k < [llength [dict get [lindex $samples 0] bits]]} {incr k} {
        lappend header bit$k
    }
    set lines [list "# [file tail $path]: [generator $kit], benches/trim_dac_bits.sp at $corner" \
        [join $header \t]]
    foreach sample $samples {
        set row [lmap name [lrange $header 0 6] {dict get $sample $name}]
        lappend lines [join [concat $row [dict get $sample bits]] \t]
    }
    vitalnoise::write_file $path [join $lines \n]
}

# Figures as an array, one key a figure as CORNER.PART.NAME
proc vitalnoise::dac::results_file {kit transfer gain mismatch loop times} {
    set rows {}
    dict for {corner record} $transfer {
        lappend rows $corner.transfer.run [dict get $record run] \
            $corner.transfer.gm_pair [dict get $record gm] \
            $corner.transfer.zero_step [dict get $record zero_step]
        foreach sign {1 0} {
            dict for {name value} [dict get $record $sign] {
                if {$name in {dnl currents}} continue
                lappend rows $corner.transfer.ts$sign.$name $value
            }
        }
    }
    dict for {corner record} $gain {
        dict for {name value} $record {lappend rows $corner.gain.$name $value}
    }
    dict for {corner record} $mismatch {
        dict for {name value} $record {
            if {$name eq "samples"} continue
            lappend rows $corner.mismatch.$name $value
        }
        foreach name {seed msb_error gap gap_code full_scale additivity} {
            lappend rows $corner.mismatch.sample_$name \
                [lmap s [dict get $record samples] {dict get $s $name}]
        }
    }
    dict for {corner record} $loop {
        foreach path {rtl model} {
            dict for {name value} [dict get $record $path] {
                lappend rows $corner.loop.$path.$name $value
            }
        }
        foreach name {per_sample beyond lsb sigma gain span agree met run} {
            lappend rows $corner.loop.$name [dict get $record $name]
        }
    }
    dict for {part seconds} $times {lappend rows time.$part [format %.1f $seconds]}

    set lines [list "# results.tcl: [generator $kit]" "array set dac \{"]
    foreach {key value} $rows {
        if {[llength $value] == 1 && [is_number $value]} {set value [format %.6g $value]}
        lappend lines [format "    %-36s %s" $key [list $value]]
    }
    lappend lines "\}"
    join $lines \n
}

# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

proc vitalnoise::dac::both {figures name scale form} {
    format "$form / $form" [expr {$scale * [dict get $figures 1 $name]}] \
        [expr {$scale * [dict get $figures 0 $name]}]
}

proc vitalnoise::dac::at_code {figures name code} {
    format "%+.2f (%d) / %+.2f (%d)" [dict get $figures 1 $name] [dict get $figures 1 $code] \
        [dict get $figures 0 $name] [dict get $figures 0 $code]
}

proc vitalnoise::dac::report {kit inputs transfer gain mismatch loop ratio_max range_corner date} {
    variable range_band
    variable msb_band
    variable seeds
    variable model_passes
    set trim [dict get $inputs trim]
    set msb [msb_code [dict get $trim trim_nbits]]
    set target [dict get $vitalnoise::trim::defaults target]
    set corners [dict keys $transfer]
    set loop_corners [dict keys $loop]
    set lines [list ".. trim_dac.rst: [generator $kit]; do not edit" ""]

    # transfer
    lappend lines "3.2 Transfer" "~~~~~~~~~~~~" "" \
        "Table 4 gives the transfer of vn_trim from benches/trim_dac.sp, which holds the latch in\
        reset and reads the current into each output at every code of both signs. The figures are\
        end-point figures of each sign and are given for TS = 1 / TS = 0. The step from\
        code -0 to +0 is that of I(OUTP) - I(OUTM) when TS changes at code 0, in the LSB of\
        TS = 1. Each column is one run of\
        ``$vitalnoise::dac::title $kit`` on $date, whose directory is named in the last row.\
        The runs read the sizes file and the cells as copied into build/$kit/dac/inputs at the\
        start. The LSB and the range at the input are the currents over gm_pair of the corner\
        times the sizer's gain there (Table 4a).\
        At the range corner $range_corner the full scale is held within\
        [format %.0f [expr {100 * $range_band}]] % of the sizer's\
        [format %.4f [expr {1e6 * [dict get $trim trim_full_scale_current]}]] uA."
    set rows {}
    set row_specs [list \
        "LSB current (nA)"              {both $f lsb 1e9 %.3f} \
        "LSB at the input (uV)"         {format "%.1f / %.1f" [expr {1e6 * [dict get $f 1 lsb] / $gm}] [expr {1e6 * [dict get $f 0 lsb] / $gm}]} \
        "full scale (uA)"               {both $f full_scale 1e6 %.4f} \
        "range at the input (mV)"       {format "%.2f / %.2f" [expr {1e3 * [dict get $f 1 full_scale] / $gm}] [expr {1e3 * [dict get $f 0 full_scale] / $gm}]} \
        "range needed (mV)"             {format "%.2f" [expr {1e3 * [range_needed $inputs $corner]}]} \
        "worst DNL, LSB (code)"         {at_code $f dnl_worst dnl_worst_code} \
        "largest gap, LSB (code)"       {at_code $f gap gap_code} \
        "least step less one LSB (code)" {at_code $f step_least step_least_code} \
        "worst INL, LSB (code)"         {at_code $f inl_worst inl_worst_code} \
        "code 0 (pA)"                   {both $f zero 1e12 %.1f} \
        "unselected output, largest (pA)" {both $f unselected 1e12 %.2f} \
        "step from code -0 to +0 (LSB)" {format %+.3f [dict get $f zero_step]} \
        "full scale against the sizer"  {range_cell $f $corner $range_corner $trim} \
        "run"                           {dict get $record run}]
    foreach {title script} $row_specs {
        set row [list $title]
        foreach corner $corners {
            set record [dict get $transfer $corner]
            set f $record
            set gm [loop_gm $inputs $corner]
            lappend row [eval $script]
        }
        lappend rows $row
    }
    lappend lines {*}[vitalnoise::size::rst_table "Table 4. Transfer of vn_trim, TS = 1 / TS = 0" \
        [concat Figure $corners] $rows]

    # gain
    lappend lines "" "Table 4a holds the trim in the deciding latch against Table 4: the balancing\
        input at code $msb, TS = 1, bisected after one forced prior by\
        benches/trim_balance.sp, against the code's current of Table 4 over gm_pair times the\
        sizer's MSB gain of that corner. The ratio is held within\
        [format %.0f [expr {100 * $vitalnoise::dac::gain_band}]] %, which a gain taken as one\
        would miss."
    set rows {}
    dict for {corner g} $gain {
        lappend rows [list $corner [format %.3f [expr {1e3 * [dict get $g static]}]] \
            [format %.3f [dict get $g gain]] [format %.3f [expr {1e3 * [dict get $g predicted]}]] \
            [format %.3f [expr {1e3 * [dict get $g balance]}]] [format %.3f [dict get $g measured]] \
            [format %.4f [dict get $g ratio]] [expr {[dict get $g met] ? "met" : "missed"}] \
            [dict get $g run]]
    }
    lappend lines {*}[vitalnoise::size::rst_table "Table 4a. Trim in the deciding latch at code\
        $msb" [list Corner "current / gm (mV)" "sizer's gain" \
            "predicted (mV)" "bisected (mV)" "measured gain" "bisected / predicted" "within band" \
            run] $rows]

    # mismatch
    lappend lines "" "3.3 Mismatch" "~~~~~~~~~~~~" "" \
        "Table 5 gives the step error at the MSB transition, (I($msb) - I([expr {$msb - 1}])) / LSB - 1,\
        over\
        [llength $seeds] mismatch samples (seeds [lindex $seeds 0] to [lindex $seeds end]) of\
        benches/trim_dac_bits.sp at TS = 1. The sample sigma is held within\
        [format %.0f [expr {100 * $msb_band}]] % of the sizer's rms of\
        [format %.2f [dict get $trim trim_dnl_msb_rms]] LSB, whose ladder model has no\
        systematic part. The largest gap of a sample is its largest step less one LSB, from its\
        bit currents."
    set rows {}
    foreach corner [dict keys $mismatch] {
        set m [dict get $mismatch $corner]
        set nominal [lindex [dict get $transfer $corner 1 dnl] [expr {$msb - 1}]]
        lappend rows [list $corner [format %+.2f $nominal] [format %+.2f [dict get $m msb_mean]] \
            [format %.2f [dict get $m msb_sigma]] [format %.2f [dict get $m msb_rms]] \
            [format %.2f [dict get $m ratio]] [expr {[dict get $m met] ? "met" : "missed"}] \
            [format "%.2f / %.2f" [dict get $m gap_mean] [dict get $m gap_largest]] \
            [format %.2f [expr {100 * [dict get $m full_scale_sigma]}]] [dict get $m run]]
    }
    lappend lines {*}[vitalnoise::size::rst_table "Table 5. MSB step error and gaps over the mismatch samples" \
        [list Corner "nominal (LSB)" "mean (LSB)" "sigma (LSB)" "rms (LSB)" \
            "sigma / sizer" "sigma within band" "largest gap, mean / largest (LSB)" \
            "full scale sigma (%)" run] $rows]

    lappend lines "" "Table 6 gives each bit's current alone over code 0: the nominal run of\
        Table 4 at TS = 1, and the mean and relative sigma of the samples of Table 5."
    set rows {}
    for {set k 0} {$k < [dict get $trim trim_nbits]} {incr k} {
        set row [list $k]
        foreach corner [dict keys $mismatch] {
            set currents [dict get $transfer $corner 1 currents]
            set nominal [expr {[lindex $currents [expr {1 << $k}]] - [lindex $currents 0]}]
            set m [dict get $mismatch $corner]
            lappend row [format %.3f [expr {1e9 * $nominal}]] \
                [format %.3f [expr {1e9 * [lindex [dict get $m bit_mean] $k]}]] \
                [format %.2f [expr {100 * [lindex [dict get $m bit_sigma] $k]}]]
        }
        lappend rows $row
    }
    set header [list Bit]
    foreach corner [dict keys $mismatch] {
        lappend header "$corner nominal (nA)" "$corner mean (nA)" "$corner sigma (%)"
    }
    lappend lines {*}[vitalnoise::size::rst_table "Table 6. Bit currents" $header $rows]

    lappend lines "" "Table 7 gives each sample: its MSB step error, its largest gap and the\
        code where that gap lies, its full scale against the nominal run and the share of its\
        loop draws that miss after tracking (Sec. 3.4)."
    set rows {}
    set i 0
    foreach seed $seeds {
        set row [list $seed]
        foreach corner [dict keys $mismatch] {
            set s [lindex [dict get $mismatch $corner samples] $i]
            set nominal [dict get $transfer $corner 1 full_scale]
            lappend row [format %+.2f [dict get $s msb_error]] \
                [format "%.2f (%d)" [dict get $s gap] [dict get $s gap_code]] \
                [format %+.2f [expr {100 * ([dict get $s full_scale] / $nominal - 1.0)}]]
            if {[dict exists $loop $corner]} {
                lappend row [format %.2f [expr {100 * [lindex [dict get $loop $corner per_sample] $i]}]]
            }
        }
        lappend rows $row
        incr i
    }
    set header [list Seed]
    foreach corner [dict keys $mismatch] {
        lappend header "$corner MSB error (LSB)" "$corner largest gap (code)" \
            "$corner full scale (%)"
        if {[dict exists $loop $corner]} {lappend header "$corner misses (%)"}
    }
    lappend lines {*}[vitalnoise::size::rst_table "Table 7. Mismatch samples" $header $rows]

    # loop
    set any [dict get $loop [lindex $loop_corners 0]]
    lappend lines "" "3.4 Loop with the measured DAC" "~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~" "" \
        "Table 8 gives the miss rate of the loop (rtl/trim_loop.v through rtl::miss_shares)\
        when its bit voltages are each sample's bit currents over gm_pair of the corner times\
        the sizer's gain, and the noise is the corner's predicted sigma_n of the latch and bias\
        without vn_trim (Table S3 of doc/sky130/sizing_tables.rst), of which the LSB is a larger\
        share in the assembled source. The offsets are\
        [dict get $any rtl draws] draws spread uniformly over the range that the corner needs,\
        4 sigma_os and the systematic offset (seed\
        $vitalnoise::dac::offset_seed), dealt alike to the samples of Table 5, with\
        [dict get $vitalnoise::trim::defaults tracking] tracking windows. A miss is a residual\
        over $ratio_max sigma_n. The window model of lib/vitalnoise/trim.tcl runs the same\
        offsets and samples $model_passes times as a second path, and the RTL shares must lie\
        within four binomial standard errors of it. The miss after tracking is held to\
        [format %.0f [expr {100 * $target}]] %. Offsets that lie beyond their sample's full\
        scale by more than $ratio_max sigma_n miss whatever the loop does, and their share is\
        given apart."
    set rows {}
    foreach corner $loop_corners {
        set l [dict get $loop $corner]
        lappend rows [list $corner [dict get $l rtl draws] \
            [format %.3f [expr {[dict get $l lsb] / [dict get $l sigma]}]] \
            [format %.2f [expr {1e3 * [dict get $l span]}]] \
            [format "%.2f / %.2f" [expr {100 * [dict get $l rtl miss_acq]}] \
                [expr {100 * [dict get $l model miss_acq]}]] \
            [format "%.2f / %.2f" [expr {100 * [dict get $l rtl miss]}] \
                [expr {100 * [dict get $l model miss]}]] \
            [format "%.2f / %.2f" [dict get $l rtl worst_acq] [dict get $l rtl worst]] \
            [format %.2f [expr {100 * [dict get $l beyond]}]] \
            [expr {[dict get $l agree] ? "yes" : "no"}] \
            [expr {[dict get $l met] ? "met" : "missed"}] [dict get $l run]]
    }
    lappend lines {*}[vitalnoise::size::rst_table "Table 8. Miss rate of the loop with the measured DAC" \
        [list Corner Draws "LSB / sigma_n, in the deciding latch" "offsets within +- (mV)" \
            "after acquisition, RTL / model (%)" "after tracking, RTL / model (%)" \
            "largest residual, acquisition / tracking (sigma_n)" \
            "beyond the sample's full scale (%)" "agree" \
            "after tracking within target" run] $rows]
    join $lines \n
}

proc vitalnoise::dac::range_cell {record corner range_corner trim} {
    variable range_band
    if {$corner ne $range_corner} {return "-"}
    set wanted [dict get $trim trim_full_scale_current]
    set cells {}
    foreach sign {1 0} {
        set ratio [expr {[dict get $record $sign full_scale] / $wanted}]
        lappend cells [format "%.3f %s" $ratio \
            [expr {[within_band [dict get $record $sign full_scale] $wanted $range_band] ? "met" : "missed"}]]
    }
    join $cells " / "
}

# ---------------------------------------------------------------------------
# Entry
# ---------------------------------------------------------------------------

proc vitalnoise::dac::main {kit} {
    variable corners
    vitalnoise::load_kit $kit
    if {$kit ne "sky130"} {error "dac $kit: vn_trim is generated for sky130 only"}
    set out [file join $vitalnoise::root build $kit dac]
    set inputs [read_sizes $kit [file join [snapshot $kit $out] sizes.tcl] \
        [lmap c [vitalnoise::corners $kit] {dict get $c name}]]
    set trim [dict get $inputs trim]
    vitalnoise::trim_bits_match [dict get $trim trim_nbits] [netlists $out] "dac $kit"
    set range_corner [dict get $trim trim_range_corner]
    set transfer_corners [lmap c [vitalnoise::corners $kit] {dict get $c name}]
    set ratio_max [dict get [vitalnoise::size::spec [vitalnoise::limits $kit] trimmed_yield] \
        at ratio_max]
    file mkdir $out
    set date [clock format [clock seconds] -format %Y-%m-%d]

    set start [clock milliseconds]
    set transfer [transfer_part $kit $transfer_corners $inputs $out]
    dict set times transfer [seconds $start]
    puts [format "dac %s: transfer at %s (%.0f s)" $kit [join $transfer_corners {, }] \
        [dict get $times transfer]]

    set start [clock milliseconds]
    set gain [gain_part $kit $transfer_corners $inputs $transfer $out]
    dict set times gain [seconds $start]
    puts [format "dac %s: gain at code %d, bisected at %s (%.0f s)" $kit \
        [msb_code [dict get $trim trim_nbits]] \
        [join $transfer_corners {, }] [dict get $times gain]]

    set start [clock milliseconds]
    set mismatch [mismatch_part $kit $corners $inputs $out]
    dict set times mismatch [seconds $start]
    puts [format "dac %s: mismatch, %d samples at %s (%.0f s)" $kit \
        [llength $vitalnoise::dac::seeds] [join $corners {, }] [dict get $times mismatch]]

    set start [clock milliseconds]
    set loop [loop_part $kit $corners $inputs $transfer $mismatch $ratio_max $out]
    dict set times loop [seconds $start]
    puts [format "dac %s: loop at %s (%.0f s)" $kit [join $corners {, }] [dict get $times loop]]

    vitalnoise::write_file [file join $out results.tcl] \
        [results_file $kit $transfer $gain $mismatch $loop $times]
    vitalnoise::write_file [file join $out trim_dac.rst] \
        [report $kit $inputs $transfer $gain $mismatch $loop $ratio_max $range_corner $date]
    puts [summary $kit $transfer $gain $mismatch $loop]
    puts "dac $kit: wrote [relative $out]/results.tcl and trim_dac.rst"

    set problems [judge [verdicts $inputs $transfer $gain $mismatch $loop $range_corner] \
        [vitalnoise::pending_rows]]
    if {[llength $problems]} {
        error "dac $kit: [llength $problems] figures outside their limits or wrongly listed:\n \
            [join $problems "\n  "]"
    }
}

proc vitalnoise::dac::seconds {start} {
    expr {([clock milliseconds] - $start) / 1000.0}
}

proc vitalnoise::dac::summary {kit transfer gain mismatch loop} {
    set lines [list [format "%-11s %-17s %-19s %-27s %-27s %s" corner "LSB (nA)" \
        "full scale (uA)" "worst DNL (code)" "largest gap (code)" "-0 to +0 (LSB)"]]
    dict for {corner f} $transfer {
        lappend lines [format "%-11s %-17s %-19s %-27s %-27s %+.3f" $corner [both $f lsb 1e9 %.3f] \
            [both $f full_scale 1e6 %.4f] \
            [format "%+.2f (%d) / %+.2f (%d)" [dict get $f 1 dnl_worst] [dict get $f 1 dnl_worst_code] \
                [dict get $f 0 dnl_worst] [dict get $f 0 dnl_worst_code]] \
            [format "%.2f (%d) / %.2f (%d)" [dict get $f 1 gap] [dict get $f 1 gap_code] \
                [dict get $f 0 gap] [dict get $f 0 gap_code]] [dict get $f zero_step]]
    }
    dict for {corner g} $gain {
        lappend lines [format "%-11s gain %.4f bisected at code %d against the sizer's %.4f (ratio %.4f)" \
            $corner [dict get $g measured] [dict get $g code] [dict get $g gain] [dict get $g ratio]]
    }
    dict for {corner m} $mismatch {
        lappend lines [format "%-11s MSB step error mean %+.2f LSB, sigma %.2f LSB against the\
            sizer's %.2f (ratio %.2f); largest gap %.2f LSB mean, %.2f largest" $corner \
            [dict get $m msb_mean] [dict get $m msb_sigma] [dict get $m predicted] \
            [dict get $m ratio] [dict get $m gap_mean] [dict get $m gap_largest]]
    }
    dict for {corner l} $loop {
        lappend lines [format "%-11s loop misses, %d draws: %.2f %% after acquisition, %.2f %%\
            after tracking (RTL); %.2f %% and %.2f %% (window model)" $corner \
            [dict get $l rtl draws] [expr {100 * [dict get $l rtl miss_acq]}] \
            [expr {100 * [dict get $l rtl miss]}] [expr {100 * [dict get $l model miss_acq]}] \
            [expr {100 * [dict get $l model miss]}]]
        lappend lines [format "%-11s %.2f %% of the draws lie beyond their sample's full scale" \
            "" [expr {100 * [dict get $l beyond]}]]
    }
    join $lines \n
}

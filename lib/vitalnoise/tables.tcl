# ---------------------------------------------------------------------------
# tables.tcl: device tables from one ngspice run a corner
# ---------------------------------------------------------------------------
# Every table point is one bias of the reference device. The deck holds one
# instance for each length and body bias of both devices, all on shared
# gate and drain nodes, so that one .noise analysis gives the drain current
# noise of every instance as its own generators, and one DC sweep of the
# gate gives the operating points of all of them.

namespace eval vitalnoise::tables {
    variable columns {l vgs vds vsb id gm gds gmbs cgg cgs cgd cdd vth vdsat sth sfl}
    variable units   {um V V V A S S S F F F F V V A^2/Hz A^2/Hz}

    # white noise is read here, well above every flicker corner of the sweep
    variable white_hz 1e8
}

# ---------------------------------------------------------------------------
# Sweep
# ---------------------------------------------------------------------------

# The gate voltages of a {first last step} triple
proc vitalnoise::tables::steps {triple} {
    lassign $triple first last step
    set count [expr {int(round(($last - $first) / $step)) + 1}]
    set values {}
    for {set i 0} {$i < $count} {incr i} {
        lappend values [expr {$first + $i * $step}]
    }
    return $values
}

proc vitalnoise::tables::sweep {kit} {
    set ns [vitalnoise::load_kit $kit]
    set sweep [set ${ns}::sweep]
    dict set sweep vgs_values [steps [dict get $sweep vgs]]
    return $sweep
}

proc vitalnoise::tables::path {kit corner kind} {
    set ns [vitalnoise::load_kit $kit]
    set name [dict get [set ${ns}::devices] $kind name]
    file join $vitalnoise::root build tables $kit $corner-$name.tsv
}

# Instance name of one length and body bias
proc vitalnoise::tables::instance_name {kind li k} {
    return "x[string index $kind 0]${li}_$k"
}

# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

proc vitalnoise::tables::deck {kit corner {lengths ""}} {
    variable white_hz
    set ns [vitalnoise::load_kit $kit]
    set sweep [sweep $kit]
    if {![llength $lengths]} {set lengths [dict get $sweep lengths]}
    set vsbs [dict get $sweep vsb]
    set vdss [dict get $sweep vds]
    lassign [dict get $sweep vgs] vgs_first vgs_last vgs_step

    set lines [list "* vitalnoise tables: $kit [dict get $corner name]"]
    lappend lines {*}[vitalnoise::header $kit $corner]

    # shared bias: the PMOS nodes mirror the NMOS ones below ground
    lappend lines "vgn gn 0 0" "vdn dn 0 [lindex $vdss 0]" \
        "egp gp 0 gn 0 -1" "edp dpx 0 dn 0 -1" "vdp dpx dp 0"
    set k 0
    foreach vsb $vsbs {
        lappend lines "vbn$k bn$k 0 [expr {-$vsb}]" "vbp$k bp$k 0 $vsb"
        incr k
    }

    # noise output: the sum of both drain currents
    lappend lines "vac ac 0 dc 0 ac 1" "hn on 0 vdn 1" "hp out on vdp 1"

    set noise_vectors {}
    set op_vectors {}
    foreach kind {nmos pmos} {
        set li 0
        foreach l $lengths {
            set k 0
            foreach vsb $vsbs {
                set name [instance_name $kind $li $k]
                set node [string index $kind 0]
                lappend lines [${ns}::instance $name d$node g$node 0 b$node$k $kind $l]
                lappend noise_vectors "\"[${ns}::noise_vector $name $kind]\"" \
                    "\"[${ns}::noise_vector $name $kind [set ${ns}::flicker]]\""
                foreach p [set ${ns}::op_params] {
                    lappend op_vectors "@[${ns}::internal $name $kind]\[$p\]"
                }
                incr k
            }
            incr li
        }
    }

    # both plots go to binary raw files, because looking up a thousand
    # vectors by name costs more than the analyses
    lappend lines .control "set filetype=binary" "set appendwrite"

    # noise at every drain and gate voltage
    foreach vds $vdss {
        lappend lines "alter vdn dc=$vds"
        foreach vgs [dict get $sweep vgs_values] {
            lappend lines "alter vgn dc=$vgs" "noise v(out) vac lin 2 1 $white_hz 1" \
                "setplot previous" "write noise.raw" "destroy all"
        }
    }

    # operating points: one gate sweep at each drain voltage; save takes a
    # limited count of names a line
    for {set first 0} {$first < [llength $op_vectors]} {incr first 100} {
        lappend lines "save [join [lrange $op_vectors $first [expr {$first + 99}]]]"
    }
    foreach vds $vdss {
        lappend lines "alter vdn dc=$vds" "dc vgn $vgs_first $vgs_last $vgs_step" \
            "write op.raw" "destroy all"
    }
    lappend lines "echo \"tables-end\"" .endc .end
    return [join $lines \n]
}

# ---------------------------------------------------------------------------
# Raw files
# ---------------------------------------------------------------------------

# The plots of a binary raw file: a list of {names rows}, where rows holds
# one list of values a point
proc vitalnoise::tables::read_raw {path} {
    if {![file readable $path]} {error "$path is missing"}
    set fd [open $path rb]
    set plots {}
    set names {}
    set line_number 0
    try {
        while {[gets $fd line] >= 0} {
            incr line_number
            if {![regexp {^Title:} $line]} {
                error "$path line $line_number: '[string range $line 0 40]' where a plot should start"
            }
            set count ""
            set points ""
            while {[gets $fd line] >= 0} {
                incr line_number
                regexp {^No\. Variables: (\d+)} $line -> count
                regexp {^No\. Points: (\d+)} $line -> points
                if {$line eq "Variables:"} break
            }
            if {$count eq "" || $points eq ""} {
                error "$path line $line_number: a plot without its size"
            }
            # the vector list is read once and then only compared, since
            # every plot of a run lists the same vectors
            if {[llength $names]} {
                set block [read $fd [string length $listing]]
                if {$block ne $listing} {
                    error "$path: plot [expr {[llength $plots] + 1}] lists other vectors than the first"
                }
            } else {
                set listing ""
                for {set i 0} {$i < $count} {incr i} {
                    if {[gets $fd line] < 0 || ![regexp {^\s+(\d+)\s+(\S+)} $line -> index name] || $index != $i} {
                        error "$path line $line_number: vector $i of $count is missing or garbled"
                    }
                    incr line_number
                    append listing $line \n
                    # the writer wraps some device values in i() or v()
                    regsub {^[iv]\((@.*)\)$} $name {\1} name
                    lappend names $name
                }
            }
            if {[llength $names] != $count} {
                error "$path: plot [expr {[llength $plots] + 1}] has $count vectors, not [llength $names]"
            }
            if {[gets $fd line] < 0 || $line ne "Binary:"} {
                error "$path: plot [expr {[llength $plots] + 1}] has no binary part"
            }
            set bytes [expr {8 * $count * $points}]
            set data [read $fd $bytes]
            if {[string length $data] != $bytes} {
                error "$path: plot [expr {[llength $plots] + 1}] is cut short"
            }
            binary scan $data q* flat
            set rows {}
            for {set p 0} {$p < $points} {incr p} {
                lappend rows [lrange $flat [expr {$p * $count}] [expr {($p + 1) * $count - 1}]]
            }
            lappend plots [list $names $rows]
        }
    } finally {
        close $fd
    }
    if {![llength $plots]} {error "$path holds no plot"}
    return $plots
}

# Noise and operating points of every point from the run's raw files, as
# dicts keyed by "drain index,gate index"
proc vitalnoise::tables::parse {kit dir} {
    variable white_hz
    set ns [vitalnoise::load_kit $kit]
    set sweep [sweep $kit]
    set nd [llength [dict get $sweep vds]]
    set vgs_values [dict get $sweep vgs_values]
    set ng [llength $vgs_values]
    set noise_vectors {}
    set op_vectors {}
    foreach kind {nmos pmos} {
        for {set li 0} {$li < [llength [dict get $sweep lengths]]} {incr li} {
            for {set k 0} {$k < [llength [dict get $sweep vsb]]} {incr k} {
                set name [instance_name $kind $li $k]
                lappend noise_vectors [${ns}::noise_vector $name $kind] \
                    [${ns}::noise_vector $name $kind [set ${ns}::flicker]]
                foreach p [set ${ns}::op_params] {
                    lappend op_vectors "@[${ns}::internal $name $kind]\[$p\]"
                }
            }
        }
    }

    set path [file join $dir noise.raw]
    set plots [read_raw $path]
    if {[llength $plots] != $nd * $ng} {
        error "$path: [llength $plots] noise plots where [expr {$nd * $ng}] were expected"
    }
    set noise [dict create]
    set index {}
    set n 0
    foreach plot $plots {
        lassign $plot names rows
        if {![llength $index]} {
            set index 0
            foreach v $noise_vectors {
                set i [lsearch -all -exact $names $v]
                if {![llength $i]} {error "$path: no vector $v"}
                lappend index $i
            }
        }
        if {[llength $rows] != 2} {error "$path: noise plot $n has [llength $rows] frequencies"}

        # PSP lists its flicker generator twice, once as zero
        set values {}
        foreach row $rows {
            lappend values [lmap i $index {
                tcl::mathfunc::max {*}[lmap j $i {lindex $row $j}]
            }]
        }
        lassign $values low high
        if {[lindex $low 0] != 1 || abs([lindex $high 0] / $white_hz - 1) > 1e-6} {
            error "$path: noise plot $n is at [lindex $low 0] Hz and [lindex $high 0] Hz"
        }
        dict set noise [expr {$n / $ng}],[expr {$n % $ng}] [list [lrange $low 1 end] [lrange $high 1 end]]
        incr n
    }

    set path [file join $dir op.raw]
    set plots [read_raw $path]
    if {[llength $plots] != $nd} {
        error "$path: [llength $plots] sweeps where $nd were expected"
    }
    set op [dict create]
    set index {}
    set j 0
    foreach plot $plots {
        lassign $plot names rows
        if {![llength $index]} {
            set index 0
            foreach v $op_vectors {
                set i [lsearch -exact $names $v]
                if {$i < 0} {error "$path: no vector $v"}
                lappend index $i
            }
        }
        if {[llength $rows] != $ng} {
            error "$path: sweep $j has [llength $rows] points where $ng were expected"
        }
        set i 0
        foreach row $rows {
            set values [lmap x $index {lindex $row $x}]
            if {abs([lindex $values 0] - [lindex $vgs_values $i]) > 1e-6} {
                error "$path: sweep $j point $i is at [lindex $values 0] V, not [lindex $vgs_values $i] V"
            }
            dict set op $j,$i [lrange $values 1 end]
            incr i
        }
        incr j
    }
    list $noise $op
}

# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------

proc vitalnoise::tables::write {kit corner noise op} {
    variable columns
    variable units
    set ns [vitalnoise::load_kit $kit]
    set sweep [sweep $kit]
    set lengths [dict get $sweep lengths]
    set vsbs [dict get $sweep vsb]
    set vdss [dict get $sweep vds]
    set vgs_values [dict get $sweep vgs_values]
    set np [llength [set ${ns}::op_params]]
    set nb [llength $vsbs]
    set name [dict get $corner name]
    set row_format "%g\t%.6g\t%g\t%g[string repeat \t%.6e 12]"
    set written {}

    foreach kind {nmos pmos} offset [list 0 [expr {[llength $lengths] * $nb}]] {
        set device [dict get [set ${ns}::devices] $kind]
        set path [path $kit $name $kind]
        file mkdir [file dirname $path]
        set out [list \
            "# vitalnoise tables (lib/vitalnoise/tables.tcl): kit $kit, corner $name, device [dict get $device model], W = [dict get $sweep w] um, [dict get $corner temp] C" \
            "# [join $units \t]" \
            [join $columns \t]]
        set li 0
        foreach l $lengths {
            set k 0
            foreach vsb $vsbs {
                set d [expr {$offset + $li * $nb + $k}]
                set first [expr {$d * $np}]
                set last [expr {$first + $np - 1}]
                set j 0
                foreach vds $vdss {
                    set i 0
                    foreach vgs $vgs_values {
                        set values [${ns}::columns [lrange [dict get $op $j,$i] $first $last]]
                        lassign [dict get $noise $j,$i] low high
                        lassign [lrange $low [expr {2 * $d}] [expr {2 * $d + 1}]] total_low flicker_low
                        lassign [lrange $high [expr {2 * $d}] [expr {2 * $d + 1}]] total_high flicker_high
                        set sth [expr {$total_high ** 2 - $flicker_high ** 2}]
                        set sfl [expr {$flicker_low ** 2}]
                        if {!($sth > 0) || $total_low < $flicker_low} {
                            error "tables $kit $name [dict get $device name] L=$l VGS=$vgs VDS=$vds VSB=$vsb:\
                                drain noise $total_high A/rtHz with $flicker_high A/rtHz of flicker"
                        }
                        lappend out [format $row_format $l $vgs $vds $vsb {*}$values $sth $sfl]
                        incr i
                    }
                    incr j
                }
                incr k
            }
            incr li
        }
        vitalnoise::write_file $path [join $out \n]
        lappend written $path
    }
    return $written
}

# One corner: deck, run and tables
proc vitalnoise::tables::build_corner {kit corner_name} {
    set corner [vitalnoise::corner $kit $corner_name]
    set dir [file join $vitalnoise::root build tables $kit run $corner_name]
    file delete -force $dir
    file mkdir $dir
    vitalnoise::write_file [file join $dir run.sp] [deck $kit $corner]
    set log [vitalnoise::ngspice_batch $kit $dir]
    if {[string first tables-end [vitalnoise::read_file $log]] < 0} {
        error "$log: the run stopped before its end"
    }
    lassign [parse $kit $dir] noise op
    set written [write $kit $corner $noise $op]

    # the raw files run to hundreds of MB a corner and are read once
    file delete [file join $dir noise.raw] [file join $dir op.raw]
    return $written
}

# The naive build for the benchmark: ngspice started for every length,
# with the models loaded each time; the raw files are not read
proc vitalnoise::tables::run_per_length {kit corner_name} {
    set corner [vitalnoise::corner $kit $corner_name]
    set top [file join $vitalnoise::root build tables $kit naive $corner_name]
    file delete -force $top
    set li 0
    foreach l [dict get [sweep $kit] lengths] {
        set dir [file join $top l$li]
        file mkdir $dir
        vitalnoise::write_file [file join $dir run.sp] [deck $kit $corner [list $l]]
        set log [vitalnoise::ngspice_batch $kit $dir]
        if {[string first tables-end [vitalnoise::read_file $log]] < 0} {
            error "$log: the run stopped before its end"
        }
        file delete [file join $dir noise.raw] [file join $dir op.raw]
        incr li
    }
    return "ran $li decks"
}

# Both builds of every corner, one after the other, with their wall times
proc vitalnoise::tables::benchmark {kit {jobs 0}} {
    set start [clock milliseconds]
    build $kit $jobs
    set once [expr {([clock milliseconds] - $start) / 1000.0}]
    set start [clock milliseconds]
    build $kit $jobs benchmark-corner
    set naive [expr {([clock milliseconds] - $start) / 1000.0}]
    puts [format "benchmark %s: one model load a corner %.0f s, ngspice for every length %.0f s\
        (ngspice only), ratio %.2f" $kit $once $naive [expr {$naive / $once}]]
}

# Every corner of the kit, side by side, each in a tclsh of its own; a
# line a corner as each ends, and an error naming every corner that failed
proc vitalnoise::tables::build {kit {jobs 0} {command tables}} {
    variable pending
    variable failed
    set names [lmap c [vitalnoise::corners $kit] {dict get $c name}]
    if {$jobs <= 0} {set jobs [vitalnoise::cores]}
    set script [file join $vitalnoise::root bin vitalnoise]
    set queue $names
    set pending 0
    set failed {}
    while {[llength $queue] || $pending} {
        while {[llength $queue] && $pending < $jobs} {
            set queue [lassign $queue name]
            if {$command eq "tables"} {
                set arguments [list tables $kit --corner $name]
            } else {
                set arguments [list $command $kit $name]
            }
            set fd [open |[list [info nameofexecutable] $script {*}$arguments 2>@1] r]
            fconfigure $fd -blocking 0
            fileevent $fd readable [list vitalnoise::tables::collect $fd $kit $name [clock milliseconds] ""]
            incr pending
        }
        vwait vitalnoise::tables::pending
    }
    if {[llength $failed]} {
        error "tables $kit: failed at [join $failed {, }]"
    }
}

proc vitalnoise::tables::collect {fd kit name start text} {
    variable pending
    variable failed
    append text [read $fd]
    if {![eof $fd]} {
        fileevent $fd readable [list vitalnoise::tables::collect $fd $kit $name $start $text]
        return
    }
    fconfigure $fd -blocking 1
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    if {[catch {close $fd} message]} {
        puts stderr [string trimright $text]
        puts "tables $kit $name: FAILED after [format %.0f $seconds] s"
        lappend failed $name
    } else {
        puts "tables $kit $name: [string trim $text] ([format %.0f $seconds] s)"
    }
    flush stdout
    incr pending -1
}

# ---------------------------------------------------------------------------
# Second path
# ---------------------------------------------------------------------------
# One reference device simulated alone, with its source at a supply for the
# PMOS, to hold a table point to plain .op, .ac and .noise figures. The
# noise densities come from the output spectrum at 1 Hz, 10 kHz and 100 MHz
# with S(f) = STH + SFL / f^ef, not from the device's own generators.

proc vitalnoise::tables::single_deck {kit corner kind l vgs vds vsb} {
    set ns [vitalnoise::load_kit $kit]
    set type [dict get [set ${ns}::devices] $kind type]
    set supply 1.0
    if {$type eq "n"} {
        lassign [list 0 $vgs $vds [expr {-$vsb}]] vs vg vd vb
    } else {
        lassign [list $supply [expr {$supply - $vgs}] [expr {$supply - $vds}] \
            [expr {$supply + $vsb}]] vs vg vd vb
    }

    set lines [list "* vitalnoise second path: $kit [dict get $corner name] $kind"]
    lappend lines {*}[vitalnoise::header $kit $corner]
    lappend lines "vs s 0 $vs" "vb b 0 $vb"
    foreach {unit gate_ac drain_ac} {a 1 0 b 0 1 c 0 0} {
        lappend lines "vg$unit g$unit 0 dc $vg ac $gate_ac" "vd$unit d$unit 0 dc $vd ac $drain_ac" \
            [${ns}::instance x$unit d$unit g$unit s b $kind $l]
    }
    lappend lines "hn out 0 vdc 1" "vn in 0 dc 0 ac 1" "rn in 0 1"
    lappend lines .control \
        op "let id = abs(i(vdc))" "print id" \
        "ac lin 1 1 1" "let gm = abs(real(i(vda)))" "let gds = abs(real(i(vdb)))" \
        "print gm gds" \
        "ac lin 1 1e6 1e6" "let cgg = abs(imag(i(vga))) / (2 * pi * 1e6)" "print cgg" \
        "noise v(out) vgc dec 4 1 1e8" "setplot previous" \
        "let f1 = frequency\[0\]" "let f2 = frequency\[16\]" "let f3 = frequency\[32\]" \
        "let s1 = onoise_spectrum\[0\]^2" "let s2 = onoise_spectrum\[16\]^2" \
        "let s3 = onoise_spectrum\[32\]^2" \
        "print f1 f2 f3 s1 s2 s3" .endc .end
    join $lines \n
}

# Figures of the device alone at one bias
proc vitalnoise::tables::single {kit corner_name kind l vgs vds vsb dir} {
    set corner [vitalnoise::corner $kit $corner_name]
    file mkdir $dir
    vitalnoise::write_file [file join $dir run.sp] [single_deck $kit $corner $kind $l $vgs $vds $vsb]
    set r [vitalnoise::run_ngspice $kit $dir]
    foreach name {id gm gds cgg f1 f2 f3 s1 s2 s3} {
        if {![dict exists $r $name]} {error "ngspice in $dir: no figure $name"}
    }
    foreach name {f1 f2 f3} expected {1 1e4 1e8} {
        if {abs([dict get $r $name] / $expected - 1) > 1e-6} {
            error "ngspice in $dir: noise point $name at [dict get $r $name] Hz, not $expected Hz"
        }
    }

    # S2 and S3 lie a geometric step apart on the flicker line
    lassign [lmap n {s1 s2 s3} {dict get $r $n}] s1 s2 s3
    set curvature [expr {$s1 + $s3 - 2 * $s2}]
    if {!($curvature > 0)} {error "ngspice in $dir: noise spectrum $s1 $s2 $s3 has no flicker part"}
    set sth [expr {($s1 * $s3 - $s2 * $s2) / $curvature}]

    # flicker exponent from 1 Hz to 10 kHz
    set ef [expr {log10(($s1 - $sth) / ($s2 - $sth)) / 4.0}]
    dict create id [dict get $r id] gm [dict get $r gm] gds [dict get $r gds] \
        cgg [dict get $r cgg] sth $sth sfl [expr {$s1 - $sth}] ef $ef
}

# Table point by gm/ID against the device alone: a dict of the table's
# value, the simulated one and their ratio for each figure, and an error
# naming every figure more than tolerance apart. Simulating the other
# device of the pair at the same point must fail it.
proc vitalnoise::tables::second_path {kit corner kind l gmid vds vsb dir {simulate ""} {tolerance 0.02}} {
    if {$simulate eq ""} {set simulate $kind}
    set point [vitalnoise::lookup::by_gmid $kit $corner $kind $l $gmid $vds $vsb]
    set alone [single $kit $corner $simulate $l [dict get $point vgs] $vds $vsb $dir]
    set result [dict create vgs [dict get $point vgs]]
    set bad {}
    foreach name {id gm gds cgg sth sfl} {
        set table [dict get $point $name]
        set sim [dict get $alone $name]
        set ratio [expr {$table / $sim}]
        dict set result $name [list $table $sim $ratio]
        if {abs($ratio - 1) > $tolerance} {
            lappend bad [format "%s table %.4g simulated %.4g" $name $table $sim]
        }
    }
    if {[llength $bad]} {
        error "$kit $corner $kind L=$l gm/ID=$gmid: [join $bad {, }]"
    }
    return $result
}

# ---------------------------------------------------------------------------
# Mismatch pairs
# ---------------------------------------------------------------------------
# Two diode-connected reference devices of each type at the same current,
# with the models as signoff loads them for a mismatch sample. Returns the
# Vgs difference of the nfet and the pfet pair in V; without a seed the
# nominal models are loaded and both differences must vanish.

proc vitalnoise::tables::pair_deck {kit corner l current seed} {
    set ns [vitalnoise::load_kit $kit]
    set supply [dict get $corner vdd]
    set lines [list "* vitalnoise mismatch pairs: $kit [dict get $corner name] seed $seed"]
    lappend lines {*}[vitalnoise::header $kit $corner $seed]
    lappend lines "vdd vdd 0 $supply"
    foreach side {1 2} {
        lappend lines "in$side vdd gn$side $current" \
            [${ns}::instance xn$side gn$side gn$side 0 0 nmos $l] \
            "ip$side gp$side 0 $current" \
            [${ns}::instance xp$side gp$side gp$side vdd vdd pmos $l]
    }
    lappend lines .control op \
        "let dn = v(gn1) - v(gn2)" "let dp = v(gp1) - v(gp2)" "print dn dp" .endc .end
    join $lines \n
}

proc vitalnoise::tables::pair_difference {kit corner_name l current seed dir} {
    set corner [vitalnoise::corner $kit $corner_name]
    file mkdir $dir
    vitalnoise::write_file [file join $dir run.sp] [pair_deck $kit $corner $l $current $seed]
    set r [vitalnoise::run_ngspice $kit $dir]
    foreach name {dn dp} {
        if {![dict exists $r $name]} {error "ngspice in $dir: no figure $name"}
    }
    dict create nmos [dict get $r dn] pmos [dict get $r dp]
}

# rms Vgs difference of each pair over a list of seeds
proc vitalnoise::tables::pair_spread {kit corner_name l current seeds dir} {
    set sums [dict create nmos 0.0 pmos 0.0]
    foreach seed $seeds {
        set d [pair_difference $kit $corner_name $l $current $seed [file join $dir seed$seed]]
        foreach kind {nmos pmos} {
            dict set sums $kind [expr {[dict get $sums $kind] + [dict get $d $kind] ** 2}]
        }
    }
    dict map {kind sum} $sums {expr {sqrt($sum / [llength $seeds])}}
}

# ---------------------------------------------------------------------------
# Finger widths
# ---------------------------------------------------------------------------
# The tables hold one reference width. A narrow finger has another
# threshold (the kits bin their models by width), so the sizer shifts the
# gate voltage of a lookup by the difference that the model reports for a
# finger against the reference at the same length and bias.

proc vitalnoise::tables::vth_deck {kit corner devices} {
    set ns [vitalnoise::load_kit $kit]
    set w_ref [dict get [set ${ns}::sweep] w]
    set sd [dict get [set ${ns}::sweep] sd]
    set lines [list "* vitalnoise finger thresholds: $kit [dict get $corner name]"]
    lappend lines {*}[vitalnoise::header $kit $corner]
    set prints {}
    set i 0
    foreach device $devices {
        lassign $device kind w l vgs vds vsb
        set sign [expr {[dict get [set ${ns}::devices] $kind type] eq "n" ? 1 : -1}]
        lappend lines "vg$i g$i 0 [expr {$sign * $vgs}]" "vb$i b$i 0 [expr {-$sign * $vsb}]"
        foreach {tag width} [list r $w_ref f $w] {
            set name x$tag$i
            lappend lines "vd$tag$i d$tag$i 0 [expr {$sign * $vds}]"
            set line [${ns}::instance $name d$tag$i g$i 0 b$i $kind $l]
            if {$kit eq "sky130"} {
                regsub -all {\mw=[^ ]+} $line "w=$width" line
                regsub -all {(a[ds])=[^ ]+} $line "\\1=[expr {$width * $sd}]" line
                regsub -all {(p[ds])=[^ ]+} $line "\\1=[expr {2 * ($width + $sd)}]" line
            } else {
                regsub -all {\mw=[^ ]+} $line "w=${width}u" line
            }
            lappend lines $line
            lappend prints "let vth_$tag$i = abs(@[${ns}::internal $name $kind]\[vth\])" \
                "let id_$tag$i = abs(i(vd$tag$i))"
        }
        incr i
    }
    lappend lines .control op {*}$prints
    for {set j 0} {$j < $i} {incr j} {lappend lines "print vth_r$j vth_f$j id_r$j id_f$j"}
    lappend lines .endc .end
    join $lines \n
}

# For each {kind w l vgs vds vsb}: the threshold of a finger of width w
# less that of the reference, and the finger's current over the
# reference's scaled to w, both at that bias
proc vitalnoise::tables::vth_shifts {kit corner_name devices dir} {
    set ns [vitalnoise::load_kit $kit]
    set w_ref [dict get [set ${ns}::sweep] w]
    set corner [vitalnoise::corner $kit $corner_name]
    file mkdir $dir
    vitalnoise::write_file [file join $dir run.sp] [vth_deck $kit $corner $devices]
    set r [vitalnoise::run_ngspice $kit $dir]
    set shifts {}
    set j 0
    foreach device $devices {
        foreach n [list vth_r$j vth_f$j id_r$j id_f$j] {
            if {![dict exists $r $n]} {error "ngspice in $dir: no figure $n"}
        }
        set w [lindex $device 1]
        lappend shifts [list [expr {[dict get $r vth_f$j] - [dict get $r vth_r$j]}] \
            [expr {[dict get $r id_f$j] / ([dict get $r id_r$j] * $w / $w_ref)}]]
        incr j
    }
    return $shifts
}

# ---------------------------------------------------------------------------
# check.tcl: emitted cells held to the sizer's predictions
# ---------------------------------------------------------------------------

namespace eval vitalnoise::check {

    # Tolerance of each predicted figure at every corner: relative to the
    # prediction or absolute in the figure's unit (A, V, S, thermal voltages)
    # MN6 conducts near its threshold at ss_lv_cold, where 4 mV of reset
    # level moves its conductance by about 15 %; hence its wider band
    variable tolerances {
        i_ref        relative  0.10
        i_vin        relative  0.10
        i_tail       relative  0.10
        gm_pair      relative  0.15
        gm_load      relative  0.15
        g_reset      relative  0.25
        reset_ratio  relative  0.25
        v_in         absolute  0.030
        v_tail       absolute  0.030
        v_reset      absolute  0.030
        margin_mp1   absolute  1.5
        margin_mp2   absolute  1.5
        margin_mp3   absolute  1.5
        margin_mp4   absolute  1.5
        margin_mp5   absolute  1.5
        margin_mp6   absolute  1.5
        margin_mp8   absolute  1.5
    }

    # Least simulated value of a figure at the corners named
    variable floors {
        margin_*     {ss_lv_cold sf_lv_cold}  4.0
        reset_ratio  all                      1.1
    }

    # Devices of the cells: kind, cell, finger-count key and the ratio that
    # multiplies it (- for one unfingered instance), width and length keys
    # of one finger
    variable devices {
        MP8  pmos  vn_latch  latch.fingers         -           latch.finger_w         latch.l
        MP9  pmos  vn_latch  latch.fingers         -           latch.finger_w         latch.l
        MN4  nmos  vn_latch  latch.load_fingers    -           latch.load_finger_w    latch.load_l
        MN5  nmos  vn_latch  latch.load_fingers    -           latch.load_finger_w    latch.load_l
        MN6  nmos  vn_latch  -                     -           latch.reset_w          latch.reset_l
        MP1  pmos  vn_bias   bias.mirror_fingers   -           bias.mirror_finger_w   bias.mirror_l
        MP2  pmos  vn_bias   bias.mirror_fingers   vin_ratio   bias.mirror_finger_w   bias.mirror_l
        MP3  pmos  vn_bias   bias.mirror_fingers   tail_ratio  bias.mirror_finger_w   bias.mirror_l
        MP4  pmos  vn_bias   bias.cascode_fingers  -           bias.cascode_finger_w  bias.cascode_l
        MP5  pmos  vn_bias   bias.cascode_fingers  vin_ratio   bias.cascode_finger_w  bias.cascode_l
        MP6  pmos  vn_bias   bias.cascode_fingers  tail_ratio  bias.cascode_finger_w  bias.cascode_l
        MN3  nmos  vn_bias   -                     -           bias.mn3_w             bias.mn3_l
        MN7  nmos  vn_bias   -                     -           bias.mn7_w             bias.mn7_l
        MN8  nmos  vn_bias   -                     -           bias.mn8_w             bias.mn8_l
    }

    # Mirror ratios of the design, taken when the sizes file leaves them out
    variable ratios {
        vin_ratio   1
        tail_ratio  4
    }

    # Widths and lengths of the netlists against the sizes, in um; the
    # netlists carry four decimals
    variable size_tolerance 1e-4

    # Alternating-input run: decisions expected from benches/reset.sp and
    # the output difference (V) that counts as decided
    variable pattern  {+ - + - + -}
    variable resolved 0.3
}

# ---------------------------------------------------------------------------
# Sizes file
# ---------------------------------------------------------------------------

proc vitalnoise::check::number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

proc vitalnoise::check::figures {} {
    variable tolerances
    lmap {figure kind tolerance} $tolerances {set figure}
}

proc vitalnoise::check::size_keys {} {
    variable devices
    set keys {}
    foreach {name kind cell count ratio w l} $devices {
        foreach key [list $count $w $l] {
            if {$key ne "-" && $key ni $keys} {lappend keys $key}
        }
    }
    return $keys
}

# The sizes and the predictions of every corner, as a dict of two dicts
# (sizes by key, predicted by corner and figure). The file is generated Tcl
# and only its arrays are wanted, so it runs in a safe interpreter of its
# own in which every command but array is hidden. A loop or a stray
# command is then an error, never a hang or a side effect.
proc vitalnoise::check::read_sizes {kit file} {
    variable ratios
    if {![file readable $file]} {
        error "check $kit: sizes file $file is missing; vitalnoise size $kit writes it"
    }
    if {[catch {vitalnoise::size::read_arrays $file} arrays]} {
        error "check $kit: $arrays"
    }
    set sizes     [dict get $arrays sizes]
    set predicted [dict get $arrays predicted]

    set result [dict create sizes $ratios predicted {}]
    foreach key [concat [size_keys] [dict keys $ratios]] {
        if {![dict exists $sizes $key]} {
            if {[dict exists $ratios $key]} continue
            error "check $kit: $file: sizes($key) is missing"
        }
        set value [dict get $sizes $key]
        if {![number $value]} {
            error "check $kit: $file: sizes($key) '$value' is not a number"
        }
        set count [expr {[string match *fingers $key] || [dict exists $ratios $key]}]
        if {$count && !([string is integer -strict $value] && $value > 0)} {
            error "check $kit: $file: sizes($key) '$value' is not a finger count"
        }
        dict set result sizes $key $value
    }
    foreach corner [vitalnoise::corners $kit] {
        set name [dict get $corner name]
        foreach figure [figures] {
            set key $name.$figure
            if {![dict exists $predicted $key]} {
                error "check $kit: $file: predicted($key) is missing"
            }
            set value [dict get $predicted $key]
            if {![number $value]} {
                error "check $kit: $file: predicted($key) '$value' is not a number"
            }
            dict set result predicted $name $figure $value
        }
    }
    return $result
}

# ---------------------------------------------------------------------------
# Netlists against the sizes
# ---------------------------------------------------------------------------

# Instance names of one device: one letter a finger, as the cells are
# drawn, and none for a device of one finger
proc vitalnoise::check::instances {sizes name} {
    variable devices
    foreach {device kind cell count ratio w l} $devices {
        if {$device ne $name} continue
        set fingers [expr {$count eq "-" ? 1 : [dict get $sizes $count]}]
        if {$ratio ne "-"} {set fingers [expr {$fingers * [dict get $sizes $ratio]}]}
        if {$fingers == 1} {return [list X$name]}
        set letters abcdefghijklmnopqrstuvwxyz
        if {$fingers > [string length $letters]} {
            error "$name has $fingers fingers, more than one letter each can name"
        }
        return [lmap letter [split [string range $letters 0 $fingers-1] ""] {string cat X$name $letter}]
    }
    error "no device $name in the cells"
}

# Instances of every subcircuit in the netlists: a dict by cell of dicts by
# lower-case instance name, each holding model and parameters
proc vitalnoise::check::read_netlists {netlists} {
    set cells [dict create]
    foreach file $netlists {
        if {![file readable $file]} {error "netlist $file is missing"}
        set lines {}
        foreach line [split [vitalnoise::read_file $file] \n] {
            if {[string match +* $line] && [llength $lines]} {
                lset lines end "[lindex $lines end] [string range $line 1 end]"
            } else {
                lappend lines $line
            }
        }
        set cell ""
        foreach line $lines {
            regsub -all {\s*=\s*} [string trim $line] = line
            set words [split [regsub -all {\s+} $line " "] " "]
            set first [string tolower [lindex $words 0]]
            if {$first eq ".subckt"} {
                set cell [lindex $words 1]
                dict set cells $cell {}
            } elseif {$first eq ".ends"} {
                set cell ""
            } elseif {$cell ne "" && [string match x* $first]} {
                set params [dict create]
                set model ""
                foreach word [lrange $words 1 end] {
                    if {[regexp {^([^=]+)=(.*)$} $word -> key value]} {
                        dict set params [string tolower $key] $value
                    } else {
                        set model $word
                    }
                }
                set instance [dict create name [lindex $words 0] model $model params $params]
                dict set cells $cell $first $instance
            }
        }
    }
    return $cells
}

# Every difference between the netlists and the sizes, one line each
proc vitalnoise::check::netlist_mismatches {kit sizes netlists} {
    variable devices
    set ns [vitalnoise::load_kit $kit]
    set cells [read_netlists $netlists]
    foreach cell {vn_latch vn_bias} {
        if {![dict exists $cells $cell]} {
            return [list "no subcircuit $cell in [join $netlists {, }]"]
        }
    }
    set found {}
    variable size_tolerance
    foreach {name kind cell count ratio w_key l_key} $devices {
        set model [dict get [set ${ns}::devices] $kind model]
        set expected [instances $sizes $name]
        foreach instance $expected {
            set key [string tolower $instance]
            if {![dict exists $cells $cell $key]} {
                lappend found "$cell: $instance is missing"
                continue
            }
            set device [dict get $cells $cell $key]
            if {[dict get $device model] ne $model} {
                lappend found "$cell: $instance is [dict get $device model], not $model"
            }
            set params [dict get $device params]
            foreach {param size_key} [list w $w_key l $l_key] {
                set want [dict get $sizes $size_key]
                if {![dict exists $params $param]} {
                    lappend found "$cell: $instance has no $param"
                    continue
                }
                set have [dict get $params $param]
                if {![number $have]} {
                    lappend found "$cell: $instance $param=$have is not a plain number in um"
                } elseif {abs($have - $want) > $size_tolerance} {
                    lappend found "$cell: $instance $param=$have where $size_key is $want"
                }
            }
            foreach param {m mult nf} {
                if {[dict exists $params $param]} {
                    lappend found "$cell: $instance carries $param=[dict get $params $param]"
                }
            }
        }
        set known [string tolower $expected]
        dict for {key device} [dict get $cells $cell] {
            if {[regexp "^x[string tolower $name]\[a-z\]?$" $key] && $key ni $known} {
                set spare [dict get $device name]
                lappend found "$cell: $spare is beyond the [llength $expected] instances of $name"
            }
        }
    }

    # instances that the sizes do not describe
    set names [lmap {name kind cell count ratio w l} $devices {string tolower $name}]
    foreach cell {vn_latch vn_bias} {
        if {![dict exists $cells $cell]} continue
        dict for {key device} [dict get $cells $cell] {
            if {![regexp {^x(m[np][0-9]+)[a-z]?$} $key -> name] || $name ni $names} {
                lappend found "$cell: [dict get $device name] is not a device of the sizes"
            }
        }
    }
    return $found
}

# ---------------------------------------------------------------------------
# Operating point
# ---------------------------------------------------------------------------

# The deck of the reset point, with every figure summed over the fingers
# that the sizes give
proc vitalnoise::check::op_deck {kit sizes} {
    set ns [vitalnoise::load_kit $kit]
    set at [dict create]
    foreach name {MP1 MP2 MP3 MP4 MP5 MP6 MP8 MN4 MN6} {
        set kind [expr {[string match MP* $name] ? "pmos" : "nmos"}]
        set top [expr {$name in {MP8 MN4 MN6} ? "xlatch" : "xbias"}]
        dict set at $name [lmap instance [instances $sizes $name] {
            string cat @ [${ns}::internal $top.$instance $kind]
        }]
    }

    set lines {
        {* op: reset point of the sized cells}
        {}
        {.param vdd=1.8}
        {}
        {vdd    VDD   0 {vdd}}
        {iref   IREF  0 1u}
        {vclk   CLK   0 {vdd}}
        {xbias  VDD 0 IREF VIN TAIL VBP VBC vn_bias}
        {xlatch 0 TAIL VIN VIN CLK OUTP OUTM TAIL vn_latch}
        {btemp  TEMPC 0 V=temper}
        {}
        {.control}
        {op}
        {let vt = 1.380649e-23 * (v(tempc) + 273.15) / 1.602177e-19}
    }

    # currents and conductances over the fingers
    foreach {figure name param} {
        i_ref   MP1 id
        i_vin   MP5 id
        i_tail  MP6 id
        gm_pair MP8 gm
        gm_load MN4 gm
        g_reset MN6 gds
    } {
        lappend lines "let $figure = 0"
        foreach device [dict get $at $name] {
            lappend lines "let $figure = $figure + $device\[$param\]"
        }
    }
    lappend lines {let reset_ratio = 2 * g_reset / gm_load}
    lappend lines {let v_in = v(vin)} {let v_tail = v(tail)} {let v_reset = v(outp)}

    # saturation margins in thermal voltages
    foreach {name source drain} {
        mp1 v(vdd)      v(xbias.x1)
        mp2 v(vdd)      v(xbias.x2)
        mp3 v(vdd)      v(xbias.x3)
        mp4 v(xbias.x1) v(vbp)
        mp5 v(xbias.x2) v(vin)
        mp6 v(xbias.x3) v(tail)
        mp8 v(tail)     v(outm)
    } {
        set device [lindex [dict get $at [string toupper $name]] 0]
        lappend lines "let margin_$name = ($source - $drain - $device\[vdsat\]) / vt"
    }

    foreach figure [figures] {lappend lines "print $figure"}
    lappend lines .endc {} .end
    join $lines \n
}

# The predicted figures simulated at one corner
proc vitalnoise::check::operating_point {kit corner sizes netlists dir} {
    file mkdir $dir
    set deck [file join $dir op.sp]
    vitalnoise::write_file $deck [op_deck $kit $sizes]
    set figures [vitalnoise::run_deck $kit $corner $deck $netlists $dir]
    set result [dict create]
    foreach figure [figures] {
        if {![dict exists $figures $figure]} {
            error "check $kit: $deck at $corner printed no $figure (see [file join $dir run.log])"
        }
        dict set result $figure [dict get $figures $figure]
    }
    return $result
}

# ---------------------------------------------------------------------------
# Comparison
# ---------------------------------------------------------------------------

# Figures out of tolerance or below their floor, as a list of
# {corner figure predicted simulated limit}. Both arguments are dicts by
# corner of dicts by figure; the corners are those simulated.
proc vitalnoise::check::compare {predicted simulated} {
    variable tolerances
    variable floors
    set found {}
    dict for {corner figures} $simulated {
        foreach {figure kind tolerance} $tolerances {
            if {![dict exists $predicted $corner $figure]} {
                error "compare: no predicted $figure at $corner"
            }
            if {![dict exists $figures $figure]} {
                error "compare: no simulated $figure at $corner"
            }
            set p [dict get $predicted $corner $figure]
            set s [dict get $figures $figure]
            if {$kind eq "relative"} {
                if {abs($s - $p) > $tolerance * abs($p)} {
                    set percent [format %g [expr {$tolerance * 100}]]
                    lappend found [list $corner $figure $p $s "beyond $percent %"]
                }
            } elseif {abs($s - $p) > $tolerance} {
                lappend found [list $corner $figure $p $s "beyond $tolerance"]
            }
            foreach {pattern corners least} $floors {
                if {[string match $pattern $figure] && ($corners eq "all" || $corner in $corners)
                        && $s < $least} {
                    lappend found [list $corner $figure $p $s "below $least"]
                }
            }
        }
    }
    return $found
}

proc vitalnoise::check::describe {record} {
    lassign $record corner figure predicted simulated limit
    format "%-11s %-12s predicted %-12.5g simulated %-12.5g (%s)" \
        $corner $figure $predicted $simulated $limit
}

# ---------------------------------------------------------------------------
# Alternating input
# ---------------------------------------------------------------------------

# Sign of each decision of benches/reset.sp at one corner; "?" for an
# output that has not resolved
proc vitalnoise::check::decisions {kit corner netlists dir} {
    variable pattern
    variable resolved
    set bench [file join $vitalnoise::root benches reset.sp]
    set figures [vitalnoise::run_deck $kit $corner $bench $netlists $dir]
    set signs {}
    for {set k 1} {$k <= [llength $pattern]} {incr k} {
        if {![dict exists $figures d$k]} {
            error "check $kit: benches/reset.sp at $corner printed no d$k (see [file join $dir run.log])"
        }
        set d [dict get $figures d$k]
        lappend signs [expr {$d > $resolved ? "+" : ($d < -$resolved ? "-" : "?")}]
    }
    return $signs
}

# ---------------------------------------------------------------------------
# Entry
# ---------------------------------------------------------------------------

proc vitalnoise::check::defaults {kit} {
    set root $vitalnoise::root
    set cells [file join $root cells $kit]
    dict create \
        sizes    [file join $root build $kit sizes.tcl] \
        netlists [list [file join $cells vn_latch.spice] [file join $cells vn_bias.spice]] \
        work     [file join $root build $kit check]
}

# Every corner of the kit: operating point against the predictions, then
# the alternating input. The table is printed before any failure is raised.
proc vitalnoise::check::main {kit {sizes_file ""} {netlists ""} {work ""}} {
    vitalnoise::load_kit $kit
    if {$kit ne "sky130"} {
        error "check $kit: no cells are drawn for $kit; only sky130 can be checked"
    }
    set defaults [defaults $kit]
    foreach name {sizes_file netlists work} key {sizes netlists work} {
        if {[set $name] eq ""} {set $name [dict get $defaults $key]}
    }

    set read [read_sizes $kit $sizes_file]
    set sizes [dict get $read sizes]
    set predicted [dict get $read predicted]
    set mismatches [netlist_mismatches $kit $sizes $netlists]
    if {[llength $mismatches]} {
        error "check $kit: the netlists differ from $sizes_file:\n  [join $mismatches "\n  "]"
    }

    # operating point and alternating input at every corner
    set simulated [dict create]
    set signs [dict create]
    foreach corner [lmap c [vitalnoise::corners $kit] {dict get $c name}] {
        set dir [file join $work $corner]
        dict set simulated $corner [operating_point $kit $corner $sizes $netlists [file join $dir op]]
        dict set signs $corner [decisions $kit $corner $netlists [file join $dir reset]]
    }

    set table [result_table $kit $predicted $simulated $signs]
    puts $table
    verdict $kit $sizes_file [compare $predicted $simulated] $signs
    return $table
}

# Error listing every figure out of tolerance and every decision pattern
# that does not follow the input
proc vitalnoise::check::verdict {kit sizes_file records signs} {
    variable pattern
    set failures [lmap record $records {describe $record}]
    dict for {corner got} $signs {
        if {$got ne $pattern} {
            lappend failures [format "%-11s decisions %s where %s was expected" $corner $got $pattern]
        }
    }
    if {[llength $failures]} {
        error "check $kit: failed against $sizes_file:\n  [join $failures "\n  "]"
    }
}

# One line a corner, predicted / simulated
proc vitalnoise::check::result_table {kit predicted simulated signs} {
    set columns {
        "i_tail uA"    i_tail       1e6  %.2f
        "v_tail V"     v_tail       1    %.3f
        "v_reset V"    v_reset      1    %.3f
        "gm_load uS"   gm_load      1e6  %.1f
        "g_reset uS"   g_reset      1e6  %.1f
        "2g/gm"        reset_ratio  1    %.2f
    }
    set head [format %-11s corner]
    foreach {title figure scale form} $columns {append head [format " %-17s" $title]}
    append head [format " %-13s %s" "least margin" decisions]
    set lines [list "check $kit, predicted / simulated" $head]
    dict for {corner figures} $simulated {
        set line [format %-11s $corner]
        foreach {title figure scale form} $columns {
            set p [format $form [expr {[dict get $predicted $corner $figure] * $scale}]]
            set s [format $form [expr {[dict get $figures $figure] * $scale}]]
            append line [format " %-17s" "$p / $s"]
        }
        set least {}
        foreach source [list [dict get $predicted $corner] $figures] {
            lappend least [format %.1f [tcl::mathfunc::min {*}[dict values \
                [dict filter $source key margin_*]]]]
        }
        append line [format " %-13s %s" [join $least " / "] [dict get $signs $corner]]
        lappend lines $line
    }
    join $lines \n
}

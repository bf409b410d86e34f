#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# make_sizes.tcl: sizes files of check.test from benches/op.sp
# ---------------------------------------------------------------------------
# The predictions are benches/op.sp on cells/sky130 at every corner, not
# the check's own deck, so that the good case also tests that deck. The
# reference current is the supply current less the VIN branch and the tail.

set root [file normalize [file join [file dirname [info script]] .. .. ..]]
source [file join $root lib vitalnoise ngspice.tcl]
set here [file join $root tests cases check]
set work [file join $root build tests check make]

# Drawn sizes of cells/sky130
set sizes {
    latch.finger_w         1.25
    latch.l                0.5
    latch.fingers          4
    latch.load_finger_w    1.25
    latch.load_l           0.5
    latch.load_fingers     4
    latch.reset_w          6.0
    latch.reset_l          0.15
    bias.mirror_finger_w   4.0
    bias.mirror_l          1.0
    bias.mirror_fingers    2
    bias.cascode_finger_w  5.0
    bias.cascode_l         0.5
    bias.cascode_fingers   4
    bias.mn7_w             0.42
    bias.mn7_l             8.0
    bias.mn8_w             0.42
    bias.mn8_l             0.5
    bias.mn3_w             1.0
    bias.mn3_l             2.0
}

# Figures of the sizer and the names benches/op.sp prints them under
set figures {
    i_ref        -
    i_vin        i_vin
    i_tail       i_tail
    v_in         v_in
    v_tail       v_tail
    v_reset      v_reset
    gm_pair      gm_pair
    gm_load      gm_load
    g_reset      g_reset
    reset_ratio  reset_ratio
    margin_mp1   m_mp1
    margin_mp2   m_mp2
    margin_mp3   m_mp3
    margin_mp4   m_mp4
    margin_mp5   m_mp5
    margin_mp6   m_mp6
    margin_mp8   m_mp8
}

# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

set netlists [list [file join $root cells sky130 vn_latch.spice] \
                   [file join $root cells sky130 vn_bias.spice]]
set predicted {}
foreach corner [lmap c [vitalnoise::corners sky130] {dict get $c name}] {
    set op [vitalnoise::run_deck sky130 $corner [file join $root benches op.sp] $netlists \
        [file join $work $corner]]
    dict set op - [expr {[dict get $op i_dd] - [dict get $op i_vin] - [dict get $op i_tail]}]
    foreach {figure printed} $figures {
        lappend predicted $corner.$figure [format %.6e [dict get $op $printed]]
    }
}

# ---------------------------------------------------------------------------
# Files
# ---------------------------------------------------------------------------

proc array_text {name pairs} {
    set lines [list "array set $name \{"]
    foreach {key value} $pairs {lappend lines [format "    %-24s %s" $key $value]}
    lappend lines "\}"
    join $lines \n
}

proc case_text {note pairs_sizes pairs_predicted} {
    set text [list "# made by tclsh tests/cases/check/make_sizes.tcl: benches/op.sp on cells/sky130 at every corner"]
    if {$note ne ""} {lappend text "# $note"}
    lappend text [array_text sizes $pairs_sizes] [array_text predicted $pairs_predicted]
    join $text \n
}

proc write_case {file note pairs_sizes pairs_predicted} {
    vitalnoise::write_file [file join $::here $file] [case_text $note $pairs_sizes $pairs_predicted]
}

write_case sizes_good.tcl "" $sizes $predicted

set garbled $predicted
dict set garbled ss_lv_cold.gm_load 4.7431e-05uS
write_case sizes_garbled.tcl "planted: ss_lv_cold.gm_load is not a number" $sizes $garbled

write_case sizes_missing_key.tcl "planted: no sf_lv_cold.margin_mp3" \
    $sizes [dict remove $predicted sf_lv_cold.margin_mp3]

set fingers $sizes
dict set fingers bias.cascode_fingers 2.5
write_case sizes_half_finger.tcl "planted: bias.cascode_fingers is not a count" $fingers $predicted

# A file cut inside the predictions, as by a full disk
set text [case_text "planted: cut short before ss_lv_hot" $sizes $predicted]
vitalnoise::write_file [file join $here sizes_truncated.tcl] \
    [string range $text 0 [string first ss_lv_hot.i_ref $text]-1]

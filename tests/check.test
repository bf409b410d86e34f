# ---------------------------------------------------------------------------
# check.test: sized cells held to the sizer's predictions
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib vitalnoise vitalnoise.tcl]
set work  [file join $root build tests check]
set cases [file join $root tests cases check]
file delete -force $work

set latch    [file join $root cells sky130 vn_latch.spice]
set bias     [file join $root cells sky130 vn_bias.spice]
set weak     [file join $root tests cases reset vn_latch_weak_reset.spice]
set netlists [list $latch $bias]

proc case {name} {
    vitalnoise::check::read_sizes sky130 [file join $::cases sizes_$name.tcl]
}

set good      [case good]
set sizes     [dict get $good sizes]
set predicted [dict get $good predicted]

# Records of compare at one corner, with one figure of both the prediction
# and the simulation set to the values given
proc nudged {corner figure p s} {
    set predict [dict create $corner [dict get $::predicted $corner]]
    dict set predict $corner $figure $p
    set simulate [dict get $predict $corner]
    dict set simulate $figure $s
    vitalnoise::check::compare $predict [dict create $corner $simulate]
}

proc at {corner figure} {
    dict get $::predicted $corner $figure
}

# ---------------------------------------------------------------------------
# Sizes file
# ---------------------------------------------------------------------------

test check-1.1 {the good file holds every figure of every corner; the mirror ratios default} -body {
    list [dict size $sizes] [dict keys $predicted] \
        [lsort -unique [lmap {corner figures} $predicted {dict size $figures}]]
} -result {22 {tt tt_lv ss_lv_cold ss_lv_hot sf_lv_cold ff_hv_hot} 17}

test check-1.2 {a missing sizes file is an error} -body {
    case no_such
} -returnCodes error -match glob \
  -result {check sky130: sizes file */sizes_no_such.tcl is missing; vitalnoise size sky130 writes it}

test check-1.3 {a value that is not a number names file and key} -body {
    case garbled
} -returnCodes error -match glob \
  -result {check sky130: */sizes_garbled.tcl: predicted(ss_lv_cold.gm_load) '4.7431e-05uS' is not a number}

test check-1.4 {a missing key of one corner names file and key} -body {
    case missing_key
} -returnCodes error -match glob \
  -result {check sky130: */sizes_missing_key.tcl: predicted(sf_lv_cold.margin_mp3) is missing}

test check-1.5 {a finger count must be a whole number} -body {
    case half_finger
} -returnCodes error -match glob \
  -result {check sky130: */sizes_half_finger.tcl: sizes(bias.cascode_fingers) '2.5' is not a finger count}

test check-1.6 {a file cut short is an error} -body {
    case truncated
} -returnCodes error -match glob -result {check sky130: */sizes_truncated.tcl cannot be read: missing close-brace}

test check-1.7 {a file that runs anything but array set is an error} -body {
    case loop
} -returnCodes error -match glob -result {check sky130: */sizes_loop.tcl cannot be read: invalid command name "while"}

# ---------------------------------------------------------------------------
# Tolerances and floors
# ---------------------------------------------------------------------------

test check-2.1 {the predictions compared with themselves pass} -body {
    vitalnoise::check::compare $predicted $predicted
} -result {}

# One figure of each kind just inside and just outside its tolerance
foreach {n figure inside outside} {
    2  i_tail      {$p * 1.099}  {$p * 1.101}
    3  gm_load     {$p * 0.851}  {$p * 0.849}
    4  reset_ratio {$p * 1.249}  {$p * 1.251}
    5  v_tail      {$p + 0.029}  {$p + 0.031}
    6  margin_mp8  {$p - 1.49}   {$p - 1.51}
} {
    test check-2.$n.1 "$figure just inside its tolerance passes" -body {
        set p [at tt $figure]
        nudged tt $figure $p [expr $inside]
    } -result {}
    test check-2.$n.2 "$figure just outside its tolerance fails" -body {
        set p [at tt $figure]
        lmap record [nudged tt $figure $p [expr $outside]] {lrange $record 0 1}
    } -result [list [list tt $figure]]
}

test check-2.7 {a margin below 4 at sf_lv_cold fails though predicted} -body {
    list [nudged sf_lv_cold margin_mp3 4.01 4.01] [nudged sf_lv_cold margin_mp3 3.99 3.99]
} -result {{} {{sf_lv_cold margin_mp3 3.99 3.99 {below 4.0}}}}

test check-2.8 {a margin below 4 at ss_lv_cold fails, at tt it does not} -body {
    list [nudged ss_lv_cold margin_mp1 3.99 3.99] [nudged tt margin_mp1 3.0 3.0]
} -result {{{ss_lv_cold margin_mp1 3.99 3.99 {below 4.0}}} {}}

test check-2.9 {a reset ratio below 1.1 fails at any corner} -body {
    list [nudged tt_lv reset_ratio 1.11 1.11] [nudged tt_lv reset_ratio 1.09 1.09]
} -result {{} {{tt_lv reset_ratio 1.09 1.09 {below 1.1}}}}

test check-2.10 {a figure missing from the simulation is an error} -body {
    vitalnoise::check::compare $predicted [dict create tt [dict remove [dict get $predicted tt] g_reset]]
} -returnCodes error -result {compare: no simulated g_reset at tt}

test check-2.11 {the error lists each corner, figure, prediction and simulation} -body {
    vitalnoise::check::verdict sky130 sizes.tcl \
        [concat [nudged tt i_tail 4e-6 4.5e-6] [nudged sf_lv_cold margin_mp3 4.3 3.5]] \
        {tt {+ - + - + -} ss_lv_cold {+ - + + - +}}
} -returnCodes error -result [join {
    {check sky130: failed against sizes.tcl:}
    {  tt          i_tail       predicted 4e-06        simulated 4.5e-06      (beyond 10 %)}
    {  sf_lv_cold  margin_mp3   predicted 4.3          simulated 3.5          (below 4.0)}
    {  ss_lv_cold  decisions + - + + - + where + - + - + - was expected}
} \n]

# ---------------------------------------------------------------------------
# Netlists and kits
# ---------------------------------------------------------------------------

test check-3.1 {the drawn netlists follow the good sizes} -body {
    vitalnoise::check::netlist_mismatches sky130 $sizes $netlists
} -result {}

test check-3.2 {a 1 um reset switch differs from the sizes} -body {
    vitalnoise::check::netlist_mismatches sky130 $sizes [list $weak $bias]
} -result {{vn_latch: XMN6 w=1 where latch.reset_w is 6.0}}

test check-3.3 {finger counts one above and one below the netlists} -body {
    list [vitalnoise::check::netlist_mismatches sky130 [dict replace $sizes latch.fingers 5] $netlists] \
         [vitalnoise::check::netlist_mismatches sky130 [dict replace $sizes latch.load_fingers 3] $netlists]
} -result {{{vn_latch: XMP8e is missing} {vn_latch: XMP9e is missing}} {{vn_latch: XMN4d is beyond the 3 instances of MN4} {vn_latch: XMN5d is beyond the 3 instances of MN5}}}

test check-3.4 {a tail ratio of 2 leaves half of MP3 and MP6 over} -body {
    set found [vitalnoise::check::netlist_mismatches sky130 [dict replace $sizes tail_ratio 2] $netlists]
    list [llength $found] [lindex $found 0] [lindex $found end]
} -result {12 {vn_bias: XMP3e is beyond the 4 instances of MP3} {vn_bias: XMP6p is beyond the 8 instances of MP6}}

test check-3.5 {a width just past the netlists' four decimals differs} -body {
    list [vitalnoise::check::netlist_mismatches sky130 [dict replace $sizes latch.reset_w 6.00009] $netlists] \
         [vitalnoise::check::netlist_mismatches sky130 [dict replace $sizes latch.reset_w 6.00011] $netlists]
} -result {{} {{vn_latch: XMN6 w=6 where latch.reset_w is 6.00011}}}

test check-3.6 {a missing netlist is an error} -body {
    vitalnoise::check::netlist_mismatches sky130 $sizes [list [file join $work no_such_latch.spice] $bias]
} -returnCodes error -match glob -result {netlist */no_such_latch.spice is missing}

test check-3.7 {the check stops on netlists that differ from the sizes} -body {
    vitalnoise::check::main sky130 [file join $cases sizes_good.tcl] [list $weak $bias] [file join $work weak]
} -returnCodes error -match glob -result "check sky130: the netlists differ from */sizes_good.tcl:\n  vn_latch: XMN6 w=1 *"

test check-3.8 {an unknown kit is an error} -body {
    vitalnoise::check::main nokit
} -returnCodes error -result {unknown kit 'nokit': no kits/nokit.tcl}

test check-3.9 {sg13g2 has no cells to check yet} -body {
    vitalnoise::check::main sg13g2
} -returnCodes error -result {check sg13g2: no cells are drawn for sg13g2; only sky130 can be checked}

# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

test check-4.1 {the drawn cells meet the good sizes at every corner} -body {
    set table [vitalnoise::check::main sky130 [file join $cases sizes_good.tcl] $netlists \
        [file join $work full]]
    lmap line [lrange [split $table \n] 2 end] {
        list [lindex $line 0] [lrange $line end-5 end]
    }
} -output "check sky130, predicted / simulated\n*" -match glob -result [lmap corner [dict keys $predicted] {
    list $corner {+ - + - + -}
}]

test check-4.2 {a 1 um reset switch fails the alternating input at ss_lv_cold} -body {
    set signs [vitalnoise::check::decisions sky130 ss_lv_cold [list $weak $bias] [file join $work weak reset]]
    vitalnoise::check::verdict sky130 sizes.tcl {} [dict create ss_lv_cold $signs]
} -returnCodes error -match regexp \
  -result {^check sky130: failed against sizes.tcl:\n  ss_lv_cold  decisions [-+?]( [-+?]){5} where \+ - \+ - \+ - was expected$}

test check-4.3 {a mispredicted reset conductance fails on simulated figures} -body {
    set simulated [vitalnoise::check::operating_point sky130 ss_lv_cold $sizes $netlists \
        [file join $work off op]]
    set off [dict create ss_lv_cold [dict get $predicted ss_lv_cold]]
    dict set off ss_lv_cold g_reset [expr {[at ss_lv_cold g_reset] * 1.4}]
    lmap record [vitalnoise::check::compare $off [dict create ss_lv_cold $simulated]] {
        lrange $record 0 1
    }
} -result {{ss_lv_cold g_reset}}

cleanupTests

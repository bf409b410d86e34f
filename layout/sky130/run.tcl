# ---------------------------------------------------------------------------
# run.tcl: headless driver for the Magic layout generators
# ---------------------------------------------------------------------------
# Magic reports a script error and carries on, so the generator runs under
# catch and any error ends Magic with a non-zero status.

set here  [file dirname [file normalize [info script]]]
set cell  $env(VN_CELL)
set build [expr {[info exists env(VN_BUILD)] ? $env(VN_BUILD) : "build/sky130"}]

if {[catch {
    source $here/draw.tcl
    source [file join $build sizes.tcl]
    foreach {key drawn} {latch.fingers 4 latch.load_fingers 4 bias.mirror_fingers 2 \
            bias.cascode_fingers 4 tail_ratio 4 vin_ratio 1} {
        if {$sizes($key) != $drawn} {
            error "$key is $sizes($key); the generators draw $drawn"
        }
    }
    if {$cell eq "vn_trim"} {
        if {$trim(trim_nbits) ni {7 8} || [llength $trim(trim_shunt_w)] != $trim(trim_nbits)} {
            error "trim_nbits is $trim(trim_nbits) with [llength $trim(trim_shunt_w)] shunts;\
                vn_trim draws 7 or 8 bits"
        }
    }
    drc off
    snap internal
    cellname rename (UNNAMED) $cell
    load $cell
    source [file join $here $cell.tcl]
} message]} {
    puts stderr "layout $cell: $message"
    puts stderr $::errorInfo
    exit 1
}
exit 0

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
    source $here/sizes.tcl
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

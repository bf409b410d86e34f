# ---------------------------------------------------------------------------
# run.tcl: headless driver for the Magic layout generators
# ---------------------------------------------------------------------------
# Magic reports a script error and carries on, so the generator runs under
# catch and any error ends Magic with a non-zero status.

set generator [file join [file dirname [file normalize [info script]]] $env(VN_CELL).tcl]
if {[catch {source $generator} message]} {
    puts stderr "layout $env(VN_CELL): $message"
    puts stderr $::errorInfo
    exit 1
}
exit 0

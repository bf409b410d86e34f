# ---------------------------------------------------------------------------
# guard_ring.test: guard ring rule on good and broken rings
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::guard_ring {

    # ------------------------------------------------------------------------
    # Paths
    # ------------------------------------------------------------------------

    variable root  [file normalize [file join [file dirname [info script]] ..]]
    variable rule  [file join $root rules sky130 guard_ring.drc]
    variable cases [file join $root tests cases guard_ring make_cases.py]
    variable build [file join $root build tests guard_ring]

    variable python /opt/eda/bin/python3
    if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} {
        set python $::env(PYTHON_EXE)
    }

    # ------------------------------------------------------------------------
    # Helpers
    # ------------------------------------------------------------------------

    # Run the rule on one layout, giving its exit status and stdout
    proc run {gds cell} {
        variable rule
        variable build

        set log [file join $build $cell.log]
        set command [list klayout -b -r $rule -rd gds=$gds -rd cell=$cell \
                         -rd report=[file join $build $cell.lyrdb]]
        set status 0
        if {[catch {exec {*}$command >$log 2>[file join $build $cell.err]} message options]} {
            set code [dict get $options -errorcode]
            if {[lindex $code 0] ne "CHILDSTATUS"} {
                return [list error $message]
            }
            set status [lindex $code 2]
        }

        set channel [open $log]
        set output [string trimright [read $channel]]
        close $channel
        return [list $status $output]
    }

    proc case {name} {
        variable build
        return [run [file join $build $name.gds] $name]
    }

    # ------------------------------------------------------------------------
    # Case layouts
    # ------------------------------------------------------------------------

    test guard_ring-0.1 {test layouts are written} -body {
        file mkdir $build
        file delete {*}[glob -nocomplain -directory $build *.gds]
        exec -ignorestderr $python $cases $build
        llength [glob -nocomplain -directory $build *.gds]
    } -result 10

    # ------------------------------------------------------------------------
    # Good rings
    # ------------------------------------------------------------------------

    test guard_ring-1.1 {closed P+ ring 0.34 um wide around an NMOS passes} -body {
        case p_ring_ok
    } -result {0 {guard_ring p_ring_ok: clean}}

    test guard_ring-1.2 {closed N+ ring in nwell around a PMOS passes} -body {
        case n_ring_ok
    } -result {0 {guard_ring n_ring_ok: clean}}

    # ------------------------------------------------------------------------
    # Broken rings
    # ------------------------------------------------------------------------

    test guard_ring-2.1 {P+ ring with a 0.005 um gap fails} -body {
        case p_ring_gap
    } -result [list 1 "guard_ring p_ring_gap: 1 violations\n  NMOS gate outside a closed P+ ring: 1"]

    test guard_ring-2.2 {P+ ring 0.335 um wide fails} -body {
        case p_ring_narrow
    } -result [list 1 "guard_ring p_ring_narrow: 4 violations\n  P+ ring narrower than 0.34 um: 4"]

    test guard_ring-2.3 {N+ ring 0.335 um wide fails} -body {
        case n_ring_narrow
    } -result [list 1 "guard_ring n_ring_narrow: 4 violations\n  N+ ring narrower than 0.34 um: 4"]

    test guard_ring-2.4 {P+ ring without licon fails} -body {
        case p_ring_no_licon
    } -result [list 1 "guard_ring p_ring_no_licon: 1 violations\n  P+ ring without licon: 1"]

    test guard_ring-2.5 {NMOS inside an N+ ring only fails} -body {
        case wrong_ring
    } -result [list 1 "guard_ring wrong_ring: 1 violations\n  NMOS gate outside a closed P+ ring: 1"]

    test guard_ring-2.6 {second NMOS outside the ring fails} -body {
        case two_devices
    } -result [list 1 "guard_ring two_devices: 1 violations\n  NMOS gate outside a closed P+ ring: 1"]

    # ------------------------------------------------------------------------
    # Inputs that cannot be checked
    # ------------------------------------------------------------------------

    test guard_ring-3.1 {missing GDS fails} -setup {
        file delete [file join $build missing.gds]
    } -body {
        case missing
    } -match glob -result {2 {guard_ring missing: not checked, cannot read */missing.gds}}

    test guard_ring-3.2 {text file named as GDS fails} -body {
        case garbled
    } -match glob -result {2 {guard_ring garbled: not checked, *unknown format*}}

    test guard_ring-3.3 {wrong top cell name fails} -body {
        run [file join $build p_ring_ok.gds] no_such_cell
    } -match glob -result {2 {guard_ring no_such_cell: not checked, *not found*}}

    test guard_ring-3.4 {ring without any transistor fails} -body {
        case no_gate
    } -result {2 {guard_ring no_gate: not checked, no transistor gate in no_gate}}
}

cleanupTests

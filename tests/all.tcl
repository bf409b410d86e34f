#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# all.tcl: runs every tcltest file under tests/
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

# Each file runs in its own tclsh; a file that fails, errors or writes to
# stderr makes the run fail.
configure -testdir [file normalize [file dirname [info script]]] {*}$argv
exit [runAllTests]

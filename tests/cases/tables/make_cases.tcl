#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# make_cases.tcl: small device tables for the lookup tests
# ---------------------------------------------------------------------------
# The values follow closed forms, so that the tests can check lookups by
# hand: ID = 10 uA (VGS - 0.2)^2 / 0.01 x 0.5 / L x (1 + 0.1 VDS) x
# (1 - 0.2 VSB), gm = 2 ID / (VGS - 0.2). peak.tsv bends gm/ID at the
# lowest VGS down to 8, as in weak inversion.

set dir [file dirname [file normalize [info script]]]
set columns {l vgs vds vsb id gm gds gmbs cgg cgs cgd cdd vth vdsat sth sfl}
set units   {um V V V A S S S F F F F V V A^2/Hz A^2/Hz}

proc title {name} {
    return "# vitalnoise tables (tests/cases/tables/make_cases.tcl): kit sky130, corner tt, device $name, W = 5.0 um, 27 C"
}

proc rows {{peak 0}} {
    set rows {}
    foreach l {0.5 1.0} {
        foreach vsb {0 0.3} {
            foreach vds {0.3 0.6} {
                foreach vgs {0.3 0.4 0.5 0.6} {
                    set od [expr {$vgs - 0.2}]
                    set id [expr {1e-5 * $od ** 2 / 0.01 * 0.5 / $l * (1 + 0.1 * $vds) * (1 - 0.2 * $vsb)}]
                    set gmid [expr {$peak && $vgs == 0.3 ? 8.0 : 2 / $od}]
                    set gm [expr {$gmid * $id}]
                    set cgg [expr {1e-14 * $l / 0.5}]
                    lappend rows [format "%g\t%g\t%g\t%g[string repeat \t%.6e 12]" $l $vgs $vds $vsb \
                        $id $gm [expr {0.01 * $id}] [expr {0.2 * $gm}] $cgg [expr {0.7 * $cgg}] \
                        [expr {0.1 * $cgg}] [expr {0.3 * $cgg}] [expr {0.2 + 0.1 * $vsb}] $od \
                        [expr {1.1e-20 * $gm}] [expr {1e-18 * 0.5 / $l}]]
                }
            }
        }
    }
    return $rows
}

proc save {name lines} {
    global dir
    set fd [open [file join $dir $name] w]
    puts $fd [join $lines \n]
    close $fd
}

set head [list [title test_nmos] "# [join $units \t]" [join $columns \t]]
set body [rows]
save good.tsv [concat $head $body]
save peak.tsv [concat $head [rows 1]]

# broken copies of good.tsv
save truncated.tsv [concat $head [lrange $body 0 end-3]]
save garbled.tsv [concat $head [lreplace $body 9 9 [string map {0.4 0.4x} [lindex $body 9]]]]
save not_a_number.tsv [concat $head [lreplace $body 5 5 [regsub {\t[^\t]+$} [lindex $body 5] "\tnan"]]]
save short_row.tsv [concat $head [lreplace $body 7 7 [regsub {\t[^\t]+$} [lindex $body 7] ""]]]
save missing_column.tsv [concat [lrange $head 0 1] \
    [list [join [lrange $columns 0 end-1] \t]] [lmap row $body {regsub {\t[^\t]+$} $row ""}]]
save out_of_order.tsv [concat $head [lreplace $body 2 3 [lindex $body 3] [lindex $body 2]]]
save no_title.tsv [concat [list "# made by tests/cases/tables/make_cases.tcl: a table without the vitalnoise title"] \
    [lrange $head 1 end] $body]

# ---------------------------------------------------------------------------
# listed.tcl: test cases that miss and stand in signoff/pending
# ---------------------------------------------------------------------------
# A case that misses passes only while its row is listed, with the reason
# printed; a case that is met fails while its row is still listed, so that
# the row is removed.

proc pending_rows {} {
    global pending_root
    vitalnoise::pending_rows $pending_root
}
set pending_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $pending_root lib vitalnoise ngspice.tcl]

proc listed_miss {key met detail} {
    set listed [expr {$key in [pending_rows]}]
    if {$met} {
        if {$listed} {error "$key is met ($detail); remove its row from signoff/pending"}
        return 1
    }
    if {!$listed} {error "$key misses ($detail) and has no row in signoff/pending"}
    puts "listed miss $key: $detail"
    return 1
}

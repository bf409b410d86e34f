# ---------------------------------------------------------------------------
# listed.test: missed cases pass only while listed
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests listed.tcl]
set pending_root [file join $root tests cases listed]

test listed-1.1 {the rows of a pending list} -body {
    pending_rows
} -result {vitalnoise:case:listed vitalnoise:case:indented}

test listed-1.2 {a listed miss passes and says so} -body {
    listed_miss vitalnoise:case:listed 0 "0.5 over 0.4"
} -output "listed miss vitalnoise:case:listed: 0.5 over 0.4\n" -result 1

test listed-1.3 {a miss without a row fails} -body {
    listed_miss vitalnoise:case:other 0 "0.5 over 0.4"
} -returnCodes error -result {vitalnoise:case:other misses (0.5 over 0.4) and has no row in signoff/pending}

test listed-1.4 {a met case with a row left fails} -body {
    listed_miss vitalnoise:case:indented 1 "0.3 within 0.4"
} -returnCodes error -result {vitalnoise:case:indented is met (0.3 within 0.4); remove its row from signoff/pending}

test listed-1.5 {a met case without a row passes} -body {
    listed_miss vitalnoise:case:other 1 "0.3 within 0.4"
} -result 1

test listed-1.6 {a missing pending list fails} -body {
    set pending_root [file join $root tests cases no_such_folder]
    listed_miss vitalnoise:case:listed 0 "0.5 over 0.4"
} -returnCodes error -match glob -result {couldn't open *}

cleanupTests

# ---------------------------------------------------------------------------
# layout.test: guard ring rule on the drawn SKY130 cells
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set rule [file join $root rules sky130 guard_ring.drc]
set work [file join $root build tests layout]
file mkdir $work

foreach cell {vn_latch vn_bias vn_trim} {
    test layout-$cell {closed, wide and contacted guard rings} -body {
        set gds [file join $root build sky130 gds $cell.gds]
        exec klayout -b -r $rule -rd gds=$gds -rd cell=$cell \
            -rd report=[file join $work $cell.lyrdb] 2>@1
    } -result "guard_ring $cell: clean"
}

cleanupTests

# ---------------------------------------------------------------------------
# vn_latch.tcl: Magic generator for the metastable latch
# ---------------------------------------------------------------------------
# Sourced by run.tcl, which opens the cell.

# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------
# Pair (PMOS) above, loads (NMOS) and reset switch below. Each matched pair
# is a cross-quad: row 1 ABBA, row 2 BAAB, row 2 being row 1 turned by 180
# degrees with the two devices exchanged. Every net of one half therefore
# has the same wiring as its image in the other half. Pair and loads have
# their own finger width and length, and each ring is fitted to its rows.

set nf      6                            ;# dummy, A, B, B, A, dummy
set spine_x 0.86                         ;# OUTM at -x, OUTP at +x

# clearances
set diff_gap 0.27                        ;# diffusion to tap
set m1_gap   0.14
set well_gap 0.13                        ;# P+ tap to n-well

# Left edge of a row of gate length l, centred on the axis
proc row_x0 {l} {
    expr {-($::nf * $l + ($::nf + 1) * $vn::sd) / 2.0}
}

# pair and load rows, each ring fitted to its rows
set pair_w      $sizes(latch.finger_w)
set pair_l      $sizes(latch.l)
set pair_x0     [row_x0 $pair_l]
set pair_ring_x [expr {-$pair_x0 + $diff_gap}]   ;# inner edge
set pair_ring_o [expr {$pair_ring_x + $vn::ring_w}]
set side_x      [expr {$pair_ring_x + $vn::ring_w / 2}]

set load_w      $sizes(latch.load_finger_w)
set load_l      $sizes(latch.load_l)
set load_x0     [row_x0 $load_l]
set load_ring_x [expr {-$load_x0 + $diff_gap}]
set load_ring_o [expr {$load_ring_x + $vn::ring_w}]

# pair: local y = 0 at the bottom of row 1
set p_t1    [expr {$pair_w + 0.95}]      ;# sources
set p_t2    [expr {$pair_w + 1.45}]      ;# A gates
set p_t3    [expr {$pair_w + 1.95}]      ;# B gates
set p_u     -0.55                        ;# A drains
set p_l     -1.05                        ;# B drains
set p_mid   -1.30
set p_top   [expr {$p_t3 + 0.16 + $m1_gap}]
set p_bot   [expr {2 * $p_mid - $p_top}]

# loads: local y = 0 at the bottom of row 1
set n_u     -0.95
set n_l     -1.45
set n_mid   -1.70
set n_top   [expr {$load_w + $diff_gap}]
set n_bar   [expr {2 * $n_mid - $n_top - $vn::ring_w / 2}]

# reset switch: one finger on the axis, below the bar, with its clock track
# underneath. Above the switch the clock would couple to the nearest load
# gates, which belong to one output only.
set r_w     $sizes(latch.reset_w)
set r_l     $sizes(latch.reset_l)
set r_top   [expr {$n_bar - $vn::ring_w / 2 - $diff_gap}]
set r_bot   [expr {$r_top - $r_w}]
set r_y     [expr {($r_top + $r_bot) / 2.0}]
set r_via   0.60
set clk_y   [expr {$r_bot - 0.60}]
set n_bot   [expr {$clk_y - 0.16 - $m1_gap}]

set pair_y  [expr {$n_top + $vn::ring_w + $well_gap + 0.18 - $p_bot + $vn::ring_w}]

# ---------------------------------------------------------------------------
# Pair half: row 1 and its channels
# ---------------------------------------------------------------------------

proc pair_half {} {
    upvar #0 pair_w w pair_l l nf nf pair_x0 x0 side_x side_x
    upvar #0 p_t1 t1 p_t2 t2 p_t3 t3 p_u u p_l lo p_mid mid
    set r [vn::row p $x0 $w $l $nf]
    lassign [dict get $r gate] g0 g1 g2 g3 g4 g5
    lassign [dict get $r column] c0 c1 c2 c3 c4 c5 c6

    vn::dummy_tie $g0 $l $c0 $c1 $w 1
    vn::dummy_tie $g5 $l $c5 $c6 $w 1

    foreach g [list $g1 $g4] {vn::gate_stub $g $l $w 1 $t2}
    foreach g [list $g2 $g3] {vn::gate_stub $g $l $w 1 $t3}
    foreach c [list $c2 $c4] {vn::column_stub $c $w $t1}
    foreach c [list $c1 $c5] {vn::column_stub $c $w $u}
    vn::column_stub $c3 $w $lo

    vn::track $t1 [expr {$c2 - 0.16}] [expr {$c4 + 0.16}]
    # both gate tracks span the block, so that each output spine crosses both
    vn::track $t2 [expr {-$side_x - 0.17}] [expr {$side_x + 0.17}]
    vn::track $t3 [expr {-$side_x - 0.17}] [expr {$side_x + 0.17}]
    vn::track $u [expr {$c1 - 0.16}] [expr {$c5 + 0.16}]
    vn::track $lo [expr {$c1 - 0.16}] [expr {$c5 + 0.16}]

    # tail and gate risers, continued by the other half
    vn::via2 0 $t1
    vn::riser 0 $mid $t1
    vn::via2 [expr {-$side_x}] $t2
    vn::riser [expr {-$side_x}] $mid $t2
    vn::via2 $side_x $t3
    vn::riser $side_x $mid $t3
}

# ---------------------------------------------------------------------------
# Load half: row 1 and its channel
# ---------------------------------------------------------------------------

proc load_half {} {
    upvar #0 load_w w load_l l nf nf load_x0 x0 n_u u n_l lo n_top top
    set r [vn::row n $x0 $w $l $nf]
    lassign [dict get $r gate] g0 g1 g2 g3 g4 g5
    lassign [dict get $r column] c0 c1 c2 c3 c4 c5 c6

    vn::dummy_tie $g0 $l $c0 $c1 $w -1
    vn::dummy_tie $g5 $l $c5 $c6 $w -1

    # A drains on u, B drains on lo; each gate goes to the other drain
    foreach g [list $g1 $g4] {vn::gate_stub $g $l 0 -1 $lo}
    foreach g [list $g2 $g3] {vn::gate_stub $g $l 0 -1 $u}
    foreach c [list $c1 $c5] {vn::column_stub $c $w $u}
    vn::column_stub $c3 $w $lo
    foreach c [list $c2 $c4] {vn::column_tie $c $w [expr {$top + 0.17}]}

    vn::track $u [expr {$c1 - 0.16}] [expr {$c5 + 0.16}]
    vn::track $lo [expr {$c1 - 0.16}] [expr {$c5 + 0.16}]
}

# ---------------------------------------------------------------------------
# Pair
# ---------------------------------------------------------------------------

vn::placed 0 $pair_y 1 1 {
    pair_half
    vn::placed 0 [expr {2 * $p_mid}] -1 -1 {pair_half}

    vn::ring n [expr {-$pair_ring_o}] [expr {$p_bot - $vn::ring_w}] \
        $pair_ring_o [expr {$p_top + $vn::ring_w}]
    vn::rect nwell [expr {-$pair_ring_o - 0.18}] [expr {$p_bot - $vn::ring_w - 0.18}] \
        [expr {$pair_ring_o + 0.18}] [expr {$p_top + $vn::ring_w + 0.18}]

    vn::pin TAIL metal3 -0.2 [expr {$p_mid - 0.2}] 0.2 [expr {$p_mid + 0.2}]
    vn::pin INP metal3 [expr {-$side_x - 0.2}] [expr {$p_mid - 0.2}] \
        [expr {-$side_x + 0.2}] [expr {$p_mid + 0.2}]
    vn::pin INM metal3 [expr {$side_x - 0.2}] [expr {$p_mid - 0.2}] \
        [expr {$side_x + 0.2}] [expr {$p_mid + 0.2}]
    vn::pin NW metal1 [expr {-$pair_ring_o}] [expr {$p_mid - 0.2}] [expr {-$pair_ring_x}] \
        [expr {$p_mid + 0.2}]
}

# ---------------------------------------------------------------------------
# Loads and reset switch
# ---------------------------------------------------------------------------

load_half
vn::placed 0 [expr {2 * $n_mid}] -1 -1 {load_half}

# reset switch: OUTM on the left, OUTP on the right, gate on the axis
vn::placed 0 $r_bot 1 1 {
    set r [vn::row n [expr {-$r_l / 2.0 - $vn::sd}] $r_w $r_l 1]
    vn::gate_stub 0 $r_l 0 -1 [expr {$clk_y - $r_bot}]
    foreach cx [dict get $r column] side {-1 1} {
        vn::mcon_strip $cx [expr {$vn::cont_in + 0.02}] [expr {$r_w - $vn::cont_in - 0.02}]
        set ym [expr {$r_w / 2.0}]
        vn::rect metal1 $cx [expr {$ym - 0.16}] [expr {$side * $r_via}] [expr {$ym + 0.16}]
        vn::via1 [expr {$side * $r_via}] $ym
        vn::rect metal2 [expr {$side * $r_via}] [expr {$ym - 0.16}] \
            [expr {$side * $spine_x}] [expr {$ym + 0.16}]
    }
}
vn::track $clk_y -0.3 0.3

vn::ring p [expr {-$load_ring_o}] [expr {$n_bot - $vn::ring_w}] \
    $load_ring_o [expr {$n_top + $vn::ring_w}]
vn::bar p [expr {-$load_ring_o}] $load_ring_o $n_bar

vn::pin CLK metal2 -0.3 [expr {$clk_y - 0.16}] 0.3 [expr {$clk_y + 0.16}]
vn::pin VSS metal1 [expr {-$load_ring_o}] [expr {$n_bar + 0.6}] \
    [expr {-$load_ring_x}] [expr {$n_bar + 1.0}]

# ---------------------------------------------------------------------------
# Output spines
# ---------------------------------------------------------------------------
# Both spines run over the whole pair, down to the reset switch. Over the
# pair each spine then passes both halves, whose gate stubs differ in length,
# and crosses two drain tracks of the other output.

vn::riser [expr {-$spine_x}] [expr {$r_y - 0.17}] [expr {$pair_y + $p_t3 + 0.17}]
vn::riser $spine_x [expr {$r_y - 0.17}] [expr {$pair_y + $p_t3 + 0.17}]
foreach y [list [expr {$pair_y + $p_u}] [expr {$pair_y + 2 * $p_mid - $p_l}] \
               $n_u [expr {2 * $n_mid - $n_l}] $r_y] {
    vn::via2 [expr {-$spine_x}] $y
}
foreach y [list [expr {$pair_y + $p_l}] [expr {$pair_y + 2 * $p_mid - $p_u}] \
               $n_l [expr {2 * $n_mid - $n_u}] $r_y] {
    vn::via2 $spine_x $y
}

set gap_y [expr {($n_top + $vn::ring_w + $pair_y + $p_bot - $vn::ring_w) / 2.0}]
vn::pin OUTM metal3 [expr {-$spine_x - 0.2}] [expr {$gap_y - 0.2}] [expr {-$spine_x + 0.2}] [expr {$gap_y + 0.2}]
vn::pin OUTP metal3 [expr {$spine_x - 0.2}] [expr {$gap_y - 0.2}] [expr {$spine_x + 0.2}] [expr {$gap_y + 0.2}]

vn::finish vn_latch $build

# ---------------------------------------------------------------------------
# vn_bias.tcl: Magic generator for the bias cell
# ---------------------------------------------------------------------------
# Sourced by run.tcl, which opens the cell.

# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------
# PMOS in one n-well inside an N+ ring: the mirror row at the bottom with
# its sources tied to the ring, the cascode row above it, and the channel
# between them carrying X1, X2, X3 and both gate nets. The three triode
# NMOS sit above the well, inside a P+ ring.

set m_w     $sizes(bias.mirror_finger_w)
set m_l     $sizes(bias.mirror_l)
set c_w     $sizes(bias.cascode_finger_w)
set c_l     $sizes(bias.cascode_l)

# mirror fingers, left to right, between a dummy at each end
set m_order {3 3 1 1 3 3 3 3 2 2 3 3}
set m_nf    [expr {[llength $m_order] + 2}]
set m_pitch [expr {$m_l + $vn::sd}]
set m_x0    [expr {-(2 * $vn::sd + $m_nf * $m_l + ($m_nf - 1) * $vn::sd) / 2.0}]

# cascode islands: name, fingers, source track, drain track
set islands {
    6 8 x3 tail
    4 4 x1 vbp_top
    5 4 x2 vin
    6 8 x3 tail
}
set gap     0.60

# middle channel, above the mirror row
set y_vbp   [expr {$m_w + 0.95}]
set y_x1    [expr {$m_w + 1.45}]
set y_x2    [expr {$m_w + 1.95}]
set y_x3    [expr {$m_w + 2.45}]
set y_vbc   [expr {$m_w + 2.95}]
set c_y0    [expr {$y_vbc + 0.95}]

# top channel, above the cascode row
set y_tail  [expr {$c_y0 + $c_w + 0.95}]
set track(tail)    $y_tail
set track(vbp_top) [expr {$y_tail + 0.50}]
set track(vin)     [expr {$y_tail + 1.00}]
set track(x1)      $y_x1
set track(x2)      $y_x2
set track(x3)      $y_x3

set p_top   [expr {$track(vin) + 0.16 + 0.30}]
set p_bot   -0.85

# risers
set x_vbp   -4.40
set x_vbc    4.40
set x_vin    2.20
set x_vdd   -2.20

# ---------------------------------------------------------------------------
# Mirror row
# ---------------------------------------------------------------------------

set r [vn::row p $m_x0 $m_w $m_l $m_nf]
set m_gates [dict get $r gate]
set m_cols  [dict get $r column]

vn::dummy_tie [lindex $m_gates 0] $m_l [lindex $m_cols 0] [lindex $m_cols 1] $m_w -1
vn::dummy_tie [lindex $m_gates end] $m_l [lindex $m_cols end-1] [lindex $m_cols end] $m_w -1

# sources and drains: finger k lies between columns k and k+1; each unit
# shares its drain between its two fingers
set ring_mid [expr {$p_bot - $vn::ring_w / 2}]
foreach j {0 1} {vn::column_tie [lindex $m_cols $j] $m_w $ring_mid}
foreach j [list [expr {$m_nf - 1}] $m_nf] {vn::column_tie [lindex $m_cols $j] $m_w $ring_mid}
for {set k 0} {$k < [llength $m_order]} {incr k 2} {
    set device [lindex $m_order $k]
    set source [lindex $m_cols [expr {$k + 1}]]
    set drain  [lindex $m_cols [expr {$k + 2}]]
    vn::column_tie $source $m_w $ring_mid
    vn::column_stub $drain $m_w $track(x$device)
}
vn::column_tie [lindex $m_cols end-1] $m_w $ring_mid

# gates on one strap, contacted at four symmetric fingers
set g1  [lindex $m_gates 1]
set g12 [lindex $m_gates end-1]
vn::gate_strap [expr {$g1 - $m_l / 2.0}] [expr {$g12 + $m_l / 2.0}] $m_l $m_w 1 \
    [list $g1 [lindex $m_gates 5] [lindex $m_gates 8] $g12] $y_vbp

# ---------------------------------------------------------------------------
# Cascode row
# ---------------------------------------------------------------------------

set widths {}
foreach {name nf src drn} $islands {
    lappend widths [expr {2 * $vn::sd + $nf * $c_l + ($nf - 1) * $vn::sd}]
}
set total [expr {[tcl::mathop::+ {*}$widths] + $gap * ([llength $widths] - 1)}]
set x [expr {-$total / 2.0}]
set extent(x1) {}
set extent(x2) {}
set extent(x3) {}
set extent(tail) {}
set extent(vbp_top) {}
set extent(vin) {}
set extent(vbc) {}

vn::placed 0 $c_y0 1 1 {
    foreach {name nf src drn} $islands width $widths {
        set r [vn::row p $x $c_w $c_l $nf]
        set gates [dict get $r gate]
        set cols  [dict get $r column]
        foreach cx $cols j [lrange {0 1 2 3 4 5 6 7 8} 0 $nf] {
            if {$j % 2 == 0} {
                vn::column_stub $cx $c_w [expr {$track($src) - $c_y0}]
                lappend extent($src) $cx
            } else {
                vn::column_stub $cx $c_w [expr {$track($drn) - $c_y0}]
                lappend extent($drn) $cx
            }
        }
        set ga [lindex $gates 0]
        set gb [lindex $gates end]
        vn::gate_strap [expr {$ga - $c_l / 2.0}] [expr {$gb + $c_l / 2.0}] $c_l 0 -1 \
            [list $ga $gb] [expr {$y_vbc - $c_y0}]
        lappend extent(vbc) $ga $gb
        set x [expr {$x + $width + $gap}]
    }
}

# ---------------------------------------------------------------------------
# Channel tracks and risers
# ---------------------------------------------------------------------------

# Track from the leftmost to the rightmost via over xs
proc span {xs} {
    list [expr {[tcl::mathfunc::min {*}$xs] - 0.23}] [expr {[tcl::mathfunc::max {*}$xs] + 0.23}]
}

foreach device {1 2 3} {
    set xs $extent(x$device)
    for {set k 0} {$k < [llength $m_order]} {incr k 2} {
        if {[lindex $m_order $k] == $device} {lappend xs [lindex $m_cols [expr {$k + 2}]]}
    }
    vn::track $track(x$device) {*}[span $xs]
}
vn::track $y_vbp {*}[span [list $g1 $g12 $x_vbp]]
vn::track $y_vbc {*}[span [concat $extent(vbc) $x_vbc]]
vn::track $track(tail) {*}[span $extent(tail)]
vn::track $track(vbp_top) {*}[span [concat $extent(vbp_top) $x_vbp]]
vn::track $track(vin) {*}[span [concat $extent(vin) $x_vin]]

set ring_o  [expr {max(-$m_x0, $total / 2.0) + 0.50 + $vn::ring_w}]
set p_ring_top [expr {$p_top + $vn::ring_w}]
vn::ring n [expr {-$ring_o}] [expr {$p_bot - $vn::ring_w}] $ring_o $p_ring_top
vn::rect nwell [expr {-$ring_o - 0.18}] [expr {$p_bot - $vn::ring_w - 0.18}] \
    [expr {$ring_o + 0.18}] [expr {$p_ring_top + 0.18}]

# ---------------------------------------------------------------------------
# Triode NMOS: MN7 and MN8 in series, MN3 beside them
# ---------------------------------------------------------------------------

set q_ring_bot [expr {$p_ring_top + 0.18 + 0.63}]
set t1      [expr {$q_ring_bot + $vn::ring_w + 0.46}]   ;# VBP, IREF and VIN pieces
set t2      [expr {$t1 + 0.50}]                          ;# VBC piece
set n_y0    [expr {$t2 + 0.55}]
set n7_w    $sizes(bias.mn7_w)
set n3_w    $sizes(bias.mn3_w)
set y_vdd   [expr {$n_y0 + max($n7_w, $n3_w) + 0.95}]
set q_top   [expr {$y_vdd + 0.16 + 0.30}]

vn::placed 0 $n_y0 1 1 {
    set r [vn::row n -9.50 $n7_w [list $sizes(bias.mn7_l) $sizes(bias.mn8_l)] 2]
    lassign [dict get $r column] c_vbp c_vbc c_iref
    lassign [dict get $r gate] g7 g8
    foreach g [list $g7 $g8] gl [list $sizes(bias.mn7_l) $sizes(bias.mn8_l)] {
        vn::gate_stub $g $gl $n7_w 1 [expr {$y_vdd - $n_y0}]
    }
    vn::column_stub $c_vbp $n7_w [expr {$t1 - $n_y0}]
    vn::column_stub $c_iref $n7_w [expr {$t1 - $n_y0}]
    vn::column_stub $c_vbc $n7_w [expr {$t2 - $n_y0}]

    set r [vn::row n 3.00 $n3_w $sizes(bias.mn3_l) 1]
    lassign [dict get $r column] c_vin c_vss
    set g3 [lindex [dict get $r gate] 0]
    vn::gate_stub $g3 $sizes(bias.mn3_l) $n3_w 1 [expr {$y_vdd - $n_y0}]
    vn::column_stub $c_vin $n3_w [expr {$t1 - $n_y0}]
    vn::column_tie $c_vss $n3_w [expr {$q_ring_bot + $vn::ring_w / 2 - $n_y0}]
}

vn::track $t1 [expr {$c_vbp - 0.16}] [expr {$x_vbp + 0.23}]
vn::track $t1 [expr {$c_iref - 0.16}] [expr {$c_iref + 0.16}]
vn::track $t1 [expr {$x_vin - 0.23}] [expr {$c_vin + 0.16}]
vn::track $t2 [expr {$c_vbc - 0.16}] [expr {$x_vbc + 0.23}]
vn::track $y_vdd [expr {$g7 - 0.16}] [expr {$g3 + 0.16}]

vn::ring p [expr {-$ring_o}] $q_ring_bot $ring_o [expr {$q_top + $vn::ring_w}]

# VDD for the NMOS gates, from the N+ ring on metal2
vn::via1 $x_vdd [expr {$p_ring_top - $vn::ring_w / 2}]
vn::rect metal2 [expr {$x_vdd - 0.16}] [expr {$p_ring_top - $vn::ring_w / 2}] \
    [expr {$x_vdd + 0.16}] $y_vdd

# risers
vn::riser $x_vbp [expr {$y_vbp - 0.17}] [expr {$t1 + 0.17}]
foreach y [list $y_vbp $track(vbp_top) $t1] {vn::via2 $x_vbp $y}
vn::riser $x_vbc [expr {$y_vbc - 0.17}] [expr {$t2 + 0.17}]
foreach y [list $y_vbc $t2] {vn::via2 $x_vbc $y}
vn::riser $x_vin [expr {$track(vin) - 0.17}] [expr {$t1 + 0.17}]
foreach y [list $track(vin) $t1] {vn::via2 $x_vin $y}

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------

set y_gap [expr {($p_ring_top + $q_ring_bot) / 2.0}]
vn::pin VBP metal3 [expr {$x_vbp - 0.2}] [expr {$y_gap - 0.2}] [expr {$x_vbp + 0.2}] [expr {$y_gap + 0.2}]
vn::pin VBC metal3 [expr {$x_vbc - 0.2}] [expr {$y_gap - 0.2}] [expr {$x_vbc + 0.2}] [expr {$y_gap + 0.2}]
vn::pin VIN metal3 [expr {$x_vin - 0.2}] [expr {$y_gap - 0.2}] [expr {$x_vin + 0.2}] [expr {$y_gap + 0.2}]
vn::pin TAIL metal2 -0.3 [expr {$y_tail - 0.16}] 0.3 [expr {$y_tail + 0.16}]
vn::pin IREF metal2 [expr {$c_iref - 0.16}] [expr {$t1 - 0.16}] [expr {$c_iref + 0.16}] [expr {$t1 + 0.16}]
vn::pin VDD metal1 [expr {-$ring_o}] 2.0 [expr {-$ring_o + $vn::ring_w}] 2.4
vn::pin VSS metal1 [expr {-$ring_o}] [expr {$q_top - 0.2}] [expr {-$ring_o + $vn::ring_w}] [expr {$q_top + 0.2}]

vn::finish vn_bias $build

# ---------------------------------------------------------------------------
# draw.tcl: Magic drawing procedures for the SKY130 cells
# ---------------------------------------------------------------------------
# Coordinates are in microns and snap to the 5 nm manufacturing grid. Every
# shape goes through the current transform, so a half-cell can be drawn once
# and placed again rotated by 180 degrees with its nets exchanged.

namespace eval vn {
    # transform: x0 y0 sx sy (x' = x0 + sx*x, y' = y0 + sy*y)
    variable tf {0 0 1 1}

    # device rows
    variable sd        0.36   ;# diffusion between gates, and at row ends
    variable cont      0.17   ;# licon, mcon
    variable cont_in   0.06   ;# contact inset from the diffusion edge
    variable endcap    0.13   ;# poly past diffusion
    variable head_gap  0.25   ;# diffusion edge to poly pad
    variable pad       0.33   ;# poly pad around a gate contact

    # routing
    variable m1_w      0.23
    variable via1_w    0.26
    variable pad1_w    0.32   ;# metal1 and metal2 around via1
    variable via2_w    0.28
    variable pad2_w    0.45   ;# metal2 around via2, along the track
    variable pad3_w    0.34   ;# metal3 around via2
    variable m3_w      0.40

    # guard ring
    variable ring_w    0.34
}

# ---------------------------------------------------------------------------
# Primitives
# ---------------------------------------------------------------------------

proc vn::snap {v} {
    return [format %.3f [expr {round($v / 0.005) * 0.005}]]
}

proc vn::xy {x y} {
    variable tf
    lassign $tf x0 y0 sx sy
    return [list [expr {$x0 + $sx * $x}] [expr {$y0 + $sy * $y}]]
}

# Run body with the transform composed with (x0 y0 sx sy)
proc vn::placed {x0 y0 sx sy body} {
    variable tf
    set saved $tf
    lassign [xy $x0 $y0] nx ny
    lassign $tf - - ox oy
    set tf [list $nx $ny [expr {$ox * $sx}] [expr {$oy * $sy}]]
    set code [catch {uplevel 1 $body} result]
    set tf $saved
    return -code $code $result
}

proc vn::box_at {x1 y1 x2 y2} {
    lassign [xy $x1 $y1] ax ay
    lassign [xy $x2 $y2] bx by
    set lx [snap [expr {min($ax, $bx)}]]
    set ly [snap [expr {min($ay, $by)}]]
    set ux [snap [expr {max($ax, $bx)}]]
    set uy [snap [expr {max($ay, $by)}]]
    box ${lx}um ${ly}um ${ux}um ${uy}um
}

proc vn::rect {layer x1 y1 x2 y2} {
    box_at $x1 $y1 $x2 $y2
    paint $layer
}

# Centred square or rectangle
proc vn::crect {layer x y w {h ""}} {
    if {$h eq ""} {set h $w}
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] \
        [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

# Port label on a metal rectangle
proc vn::pin {name layer x1 y1 x2 y2} {
    box_at $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# ---------------------------------------------------------------------------
# Contacts and vias
# ---------------------------------------------------------------------------

# li to metal1 along a vertical strip
proc vn::mcon_strip {x y1 y2} {
    variable cont
    variable m1_w
    rect mcon [expr {$x - $cont / 2}] $y1 [expr {$x + $cont / 2}] $y2
    rect metal1 [expr {$x - $m1_w / 2}] [expr {$y1 - 0.06}] \
        [expr {$x + $m1_w / 2}] [expr {$y2 + 0.06}]
}

proc vn::via1 {x y} {
    variable via1_w
    variable pad1_w
    crect metal1 $x $y $pad1_w
    crect metal2 $x $y $pad1_w
    crect via1 $x $y $via1_w
}

proc vn::via2 {x y} {
    variable via2_w
    variable pad2_w
    variable pad3_w
    variable pad1_w
    crect metal2 $x $y $pad2_w $pad1_w
    crect metal3 $x $y $pad3_w
    crect via2 $x $y $via2_w
}

# Vertical metal1 from y1 to a via1 on the track at y2
proc vn::stub {x y1 y2} {
    variable m1_w
    rect metal1 [expr {$x - $m1_w / 2}] $y1 [expr {$x + $m1_w / 2}] $y2
    via1 $x $y2
}

# Horizontal metal2 track
proc vn::track {y x1 x2} {
    variable pad1_w
    rect metal2 $x1 [expr {$y - $pad1_w / 2}] $x2 [expr {$y + $pad1_w / 2}]
}

# Vertical metal3 line
proc vn::riser {x y1 y2} {
    variable m3_w
    rect metal3 [expr {$x - $m3_w / 2}] $y1 [expr {$x + $m3_w / 2}] $y2
}

# ---------------------------------------------------------------------------
# Transistor rows
# ---------------------------------------------------------------------------

# A row of ng gates on one diffusion strip, bottom edge at y = 0, left edge
# at x = x0. l is one length for all gates or a list of lengths. Every
# source and drain is contacted. Returns a dict with the gate centres (gate)
# and the diffusion column centres (column).
proc vn::row {kind x0 w l ng} {
    variable sd
    variable cont
    variable cont_in
    variable endcap
    if {$kind eq "n"} {
        set diff ndiff
        set diffc ndiffc
    } else {
        set diff pdiff
        set diffc pdiffc
    }
    if {[llength $l] == 1} {set l [lrepeat $ng $l]}

    set gates {}
    set columns [list [expr {$x0 + $sd / 2.0}]]
    set x [expr {$x0 + $sd}]
    foreach gl $l {
        rect poly $x [expr {-$endcap}] [expr {$x + $gl}] [expr {$w + $endcap}]
        lappend gates [expr {$x + $gl / 2.0}]
        set x [expr {$x + $gl + $sd}]
        lappend columns [expr {$x - $sd / 2.0}]
    }
    rect $diff $x0 0 $x $w

    foreach cx $columns {
        rect $diffc [expr {$cx - $cont / 2}] $cont_in [expr {$cx + $cont / 2}] \
            [expr {$w - $cont_in}]
        rect li [expr {$cx - $cont / 2}] [expr {$cont_in - 0.08}] \
            [expr {$cx + $cont / 2}] [expr {$w - $cont_in + 0.08}]
    }
    return [dict create gate $gates column $columns right $x]
}

# Poly strap joining the gates from xa to xb beyond the diffusion edge at
# y = edge (dir 1 above, -1 below), with a contact and via1 stub to a track
# at yt over each gate centre in contacts.
proc vn::gate_strap {xa xb l edge dir contacts yt} {
    variable head_gap
    variable pad
    variable cont
    set y1 [expr {$edge + $dir * $head_gap}]
    set y2 [expr {$edge + $dir * ($head_gap + $pad)}]
    set yc [expr {($y1 + $y2) / 2.0}]
    rect poly $xa $y1 $xb $y2
    for {set x [expr {$xa + $l / 2.0}]} {$x < $xb} {set x [expr {$x + $l + $vn::sd}]} {
        rect poly [expr {$x - $l / 2.0}] $edge [expr {$x + $l / 2.0}] $y1
    }
    foreach gx $contacts {
        crect pc $gx $yc $cont
        rect li [expr {$gx - 0.095}] $y1 [expr {$gx + 0.095}] $y2
        crect mcon $gx $yc $cont
        stub $gx [expr {$yc - $dir * ($cont / 2 + 0.06)}] $yt
    }
}

# Poly pad and contact beyond the diffusion edge at y = edge, pointing to
# +y (dir 1) or -y (dir -1). Returns the y of the contact centre.
proc vn::gate_head {gx l edge dir} {
    variable head_gap
    variable pad
    variable cont
    set pw [expr {max($l, $pad)}]
    set y0 $edge
    set y1 [expr {$edge + $dir * $head_gap}]
    set y2 [expr {$edge + $dir * ($head_gap + $pad)}]
    set yc [expr {($y1 + $y2) / 2.0}]
    rect poly [expr {$gx - $l / 2.0}] $y0 [expr {$gx + $l / 2.0}] $y1
    rect poly [expr {$gx - $pw / 2.0}] $y1 [expr {$gx + $pw / 2.0}] $y2
    crect pc $gx $yc $cont
    rect li [expr {$gx - 0.095}] $y1 [expr {$gx + 0.095}] $y2
    return $yc
}

# Gate contact carried up to metal1 and a via1 on a track at yt
proc vn::gate_stub {gx l edge dir yt} {
    variable cont
    set yc [gate_head $gx $l $edge $dir]
    crect mcon $gx $yc $cont
    set ye [expr {$yc - $dir * ($cont / 2 + 0.06)}]
    stub $gx $ye $yt
}

# Diffusion column carried to metal1 and a via1 on a track at yt
proc vn::column_stub {cx w yt} {
    variable cont_in
    variable cont
    set y1 [expr {$cont_in + 0.02}]
    set y2 [expr {$w - $cont_in - 0.02}]
    mcon_strip $cx $y1 $y2
    if {$yt > $w} {
        stub $cx $y1 $yt
    } else {
        stub $cx $y2 $yt
    }
}

# Diffusion column carried on metal1 straight to y (a ring or bar)
proc vn::column_tie {cx w y} {
    variable cont_in
    variable m1_w
    set y1 [expr {$cont_in + 0.02}]
    set y2 [expr {$w - $cont_in - 0.02}]
    mcon_strip $cx $y1 $y2
    rect metal1 [expr {$cx - $m1_w / 2}] [expr {min($y1, $y)}] \
        [expr {$cx + $m1_w / 2}] [expr {max($y2, $y)}]
}

# Dummy gate tied to the two columns beside it through local interconnect
proc vn::dummy_tie {gx l cl cr w dir} {
    variable head_gap
    variable pad
    variable cont
    variable cont_in
    if {$dir > 0} {
        set edge $w
        set inner [expr {$w - $cont_in}]
    } else {
        set edge 0
        set inner $cont_in
    }
    gate_head $gx $l $edge $dir
    set y1 [expr {$edge + $dir * $head_gap}]
    set y2 [expr {$edge + $dir * ($head_gap + $pad)}]
    rect li [expr {$cl - $cont / 2}] $y1 [expr {$cr + $cont / 2}] $y2
    foreach cx [list $cl $cr] {
        rect li [expr {$cx - $cont / 2}] $inner [expr {$cx + $cont / 2}] $y1
    }
}

# ---------------------------------------------------------------------------
# Guard rings
# ---------------------------------------------------------------------------

# Closed tap ring with licon, li, mcon and metal1 all round; the outer
# boundary is (x1 y1 x2 y2). kind p gives a P+ ring, n an N+ ring.
proc vn::ring {kind x1 y1 x2 y2} {
    variable ring_w
    variable cont
    if {$kind eq "n"} {
        set tap nsubdiff
        set tapc nsubdiffc
    } else {
        set tap psubdiff
        set tapc psubdiffc
    }
    set w $ring_w
    set sides [list \
        [list $x1 $y1 $x2 [expr {$y1 + $w}]] \
        [list $x1 [expr {$y2 - $w}] $x2 $y2] \
        [list $x1 $y1 [expr {$x1 + $w}] $y2] \
        [list [expr {$x2 - $w}] $y1 $x2 $y2]]
    foreach s $sides {
        rect $tap {*}$s
        rect li {*}$s
        rect metal1 {*}$s
    }
    ring_cuts $tapc $x1 $y1 $x2 $y2
}

# Straight tap bar across a ring, same stack as the ring
proc vn::bar {kind x1 x2 yc} {
    variable ring_w
    set tap [expr {$kind eq "n" ? "nsubdiff" : "psubdiff"}]
    set tapc [expr {$kind eq "n" ? "nsubdiffc" : "psubdiffc"}]
    set y1 [expr {$yc - $ring_w / 2}]
    set y2 [expr {$yc + $ring_w / 2}]
    rect $tap $x1 $y1 $x2 $y2
    rect li $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
    set h [expr {($ring_w - 0.17) / 2}]
    set a [expr {$x1 + $ring_w + 0.12}]
    set b [expr {$x2 - $ring_w - 0.12}]
    rect $tapc $a [expr {$y1 + $h}] $b [expr {$y2 - $h}]
    rect mcon $a [expr {$y1 + $h}] $b [expr {$y2 - $h}]
}

proc vn::ring_cuts {tapc x1 y1 x2 y2} {
    variable ring_w
    set h [expr {($ring_w - 0.17) / 2}]
    # Cuts stop short of the corners: a tap must overlap its contact by
    # 0.12 um in one direction, which the 0.34 um ring gives only lengthwise.
    set a [expr {$x1 + $ring_w + 0.12}]
    set b [expr {$x2 - $ring_w - 0.12}]
    set c [expr {$y1 + 0.12}]
    set d [expr {$y2 - 0.12}]
    foreach s [list \
        [list $a [expr {$y1 + $h}] $b [expr {$y1 + $h + 0.17}]] \
        [list $a [expr {$y2 - $h - 0.17}] $b [expr {$y2 - $h}]] \
        [list [expr {$x1 + $h}] $c [expr {$x1 + $h + 0.17}] $d] \
        [list [expr {$x2 - $h - 0.17}] $c [expr {$x2 - $h}] $d]] {
        rect $tapc {*}$s
        rect mcon {*}$s
    }
}

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

# Check, save and write GDS; exits non-zero on a DRC error
proc vn::finish {cell dir} {
    select top cell
    drc on
    drc check
    drc catchup
    set count [drc list count total]
    if {$count eq ""} {set count 0}
    file mkdir $dir/gds
    gds write $dir/gds/$cell.gds
    puts "layout $cell: $count Magic DRC errors"
    if {$count != 0} {
        foreach {why boxes} [drc listall why] {
            puts "  $why: [llength $boxes]"
            foreach b [lrange $boxes 0 3] {
                puts "    [lmap v $b {format %.3f [expr {$v * 0.005}]}]"
            }
        }
        error "$count Magic DRC errors"
    }
}

# ---------------------------------------------------------------------------
# vn_trim.tcl: Magic generator for the trim DAC
# ---------------------------------------------------------------------------
# Sourced by run.tcl, which opens the cell.

# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------
# The ladder units stand in two rows, A above and B below a channel that
# holds their gate heads and the VSS bus. Row B is row A turned by 180
# degrees about a point xc left of x = 0, with every device replaced by its
# image, so the two units of each series pair are point-symmetric and the
# MSB's units face each other at the centre. Each unit has its own
# diffusion, or shares one column with the next unit of its chain. MS1 and
# MS0 stand one above the other in the place of row B that faces MT, on one
# poly gate. A row ends in a short dummy gate on its own diffusion, tied to
# VDD. Routing runs on metal2 tracks over the rows and metal3 risers join
# the two rows. With 8 bits the reference and its cascode fill row B under
# the stacked shunts. With 7 bits they take the first place of row A,
# which only the track of the cascode drain crosses.
#
# Everything on the buses S and SX sits at the right end. The bit slices
# follow the array, one at the height of each D track, with the dump
# device and the TS inverter on the channel and the inverter NMOS in a P+
# ring outside the well. The NMOS sign switches and clamps stand in a
# second P+ ring beyond it. MQP and MXP share their OUTP column above the
# channel and MQM and MXM are their image below, with S and SX as two
# vertical lines through both rows. MLS and MLX lie between the rows, each
# the other turned by 180 degrees about the output column with S and SX
# exchanged. Where the cell is too short for them, the sign switches and
# clamps are split into equal copies side by side.
#
# A sign switch joins its whole bus to an output, so SX must carry the
# wiring capacitance of S. The S riser crosses the D tracks and faces the N
# track ends. That coupling is kept on S alone, because it shortens the
# memory of the trim at full scale and the same coupling on SX lengthens
# it. SX takes its share from static nets instead. Its jumper starts at
# the S riser, as the S jumper does, and its riser is wider and runs on
# past the slices towards the N+ ring.

set nbits   $trim(trim_nbits)
set u_w     $trim(trim_unit_w)
set u_l     $trim(trim_unit_l)
set s_ws    $trim(trim_shunt_w)
set sw_w    $trim(trim_switch_w)
set sw_l    $trim(trim_switch_l)
set q_w     $trim(trim_sign_w)
set q_l     $trim(trim_sign_l)
set clamp_w $trim(trim_clamp_w)
set clamp_l $trim(trim_clamp_l)
set dump_w  $trim(trim_dump_w)
set dump_l  $trim(trim_dump_l)
set i_wn    $trim(trim_inverter_wn)
set i_wp    $trim(trim_inverter_wp)
set i_l     $trim(trim_inverter_l)
set r_w     $trim(trim_reference_finger_w)
set r_l     $sizes(bias.mirror_l)
set c_w     $sizes(bias.cascode_finger_w)
set c_l     $sizes(bias.cascode_l)

if {$nbits ni {7 8} || [llength $s_ws] != $nbits} {
    error "vn_trim draws 7 or 8 bits with a shunt each"
}
if {$u_w < 8.0 || $sw_w > 0.5 || $dump_w > 1.0 || $dump_l != 0.15} {
    error "the trim floorplan needs units of 8 um or more, bit switches of 0.5 um\
        or less and a dump device of 1 um or less at 0.15 um"
}

# Tracks lie within the unit's height; a narrower shunt reaches its tracks
# on metal1 above its diffusion.
set w_max   [tcl::mathfunc::max $u_w {*}$s_ws]

# rows: each island is net, device, net [, device, net]; the stack holds
# the lower shunt, then the upper one, outer column first
if {$nbits == 8} {
    set row_a {
        {VDD dummy VDD}
        {N1 MA2a N2 MA3a N3}
        {D3 MS3 N3}
        {N5 MA6a N6 MA7a N7}
        {N7 MS7 D7}
        {N5 MS5 D5}
        {N5 MA5a N4 MA4a N3}
        {N1 MA1a N0}
        {N0 MT SD}
        {VDD dummy VDD}
    }
    set row_b {
        {VDD dummy VDD}
        {stack N1 MS1 D1 N0 MS0 D0}
        {N1 MA2b N2 MA3b N3}
        {D2 MS2 N2}
        {N5 MA6b N6 MA7b N7}
        {N6 MS6 D6}
        {N4 MS4 D4}
        {N5 MA5b N4 MA4b N3}
        {N1 MA1b N0}
        {VDD dummy VDD}
    }
} else {
    set row_a {
        {VDD dummy VDD}
        {reference}
        {N2 MA3a N3 MA4a N4}
        {N4 MA5a N5 MA6a N6}
        {N5 MS5 D5}
        {N0 MA1a N1 MA2a N2}
        {N3 MS3 D3}
        {N0 MT SD}
        {VDD dummy VDD}
    }
    set row_b {
        {VDD dummy VDD}
        {stack N1 MS1 D1 N0 MS0 D0}
        {N6 MS6 D6}
        {N2 MA3b N3 MA4b N4}
        {N4 MA5b N5 MA6b N6}
        {N4 MS4 D4}
        {N0 MA1b N1 MA2b N2}
        {N2 MS2 D2}
        {VDD dummy VDD}
    }
}
set n_top   N[expr {$nbits - 1}]          ;# cascode drain

set d_l     2.0                           ;# dummy gate length
set gap     0.27                          ;# diffusion between islands
set ch      0.95                          ;# half the channel
set edge    0.29                          ;# diffusion to guard ring

# Bit slices at the right: odd bits over row A, even bits over row B, MSB
# nearest the channel, and the TS inverter on the channel. Rows of 16 um
# space the slices 3.5 um apart. Shorter rows spread them over the row at
# 1.8 um or more, with the TS inverter, jumpers and dump device closer to
# the channel. The SX riser of short rows is matched to S at 8 um units.
set slice_a {}
set slice_b {}
for {set k [expr {$nbits - 1}]} {$k >= 0} {incr k -1} {
    if {$k % 2} {lappend slice_a $k} else {lappend slice_b $k}
}
set y_dvia  [expr {$sw_w / 2}]            ;# D via on the switch diffusion

# right end heights: tracks in row coordinates, the rest from the centre line
#   y_tsr    TS track
#   d_a d_b  first D track of row A and of row B
#   pitch    D track spacing
#   sd_off   SD track past the first D track of row A
#   y_jump   S jumper; SX at -y_jump
#   y_md     bottom of the dump device
#   sx_past  SX riser past its end vias
#   sx_w     SX riser width, grown away from SD
if {$u_w >= 16.0} {
    lassign {1.0   3.0  3.0  3.5  1.5  2.60  -2.75  3.325  0.60} \
        y_tsr d_a d_b pitch sd_off y_jump y_md sx_past sx_w
} else {
    lassign {0.85  2.5  2.6  1.8  1.2  2.30  -2.40  0.60   1.095} \
        y_tsr d_a d_b pitch sd_off y_jump y_md sx_past sx_w
    set spread [expr {floor(($u_w - $d_b) / ([llength $slice_b] - 1) * 20) / 20.0}]
    set pitch [expr {min(3.5, max($pitch, $spread))}]
}

# fixed tracks, in row coordinates (y above the row's channel edge); TS
# runs only at the right end, and its place stays free over the array
set fixed(A) [list TS $y_tsr]
set fixed(B) [list $n_top 2.0]
foreach row {A B} d0 [list $d_a $d_b] slices [list $slice_a $slice_b] {
    set i 0
    foreach k $slices {
        lappend fixed($row) D$k [expr {$d0 + $i * $pitch}]
        incr i
    }
}
lappend fixed(A) SD [expr {$d_a + $sd_off}]
set y_tsb   [expr {$ch + $y_tsr - $sw_w - 0.83}]  ;# TSB line

# The N+ ring clears the outermost slices by 0.25 um
set ring_y  [expr {$ch + $w_max + $edge}] ;# inner edge of the N+ ring, y
set d [dict get $fixed(A) D[lindex $slice_a end]]
set ring_y  [expr {max($ring_y, $ch + $d - $y_dvia + 1.32)}]
set d [dict get $fixed(B) D[lindex $slice_b end]]
set ring_y  [expr {max($ring_y, $ch + $d + $y_dvia + 0.83)}]
set ring_y  [vn::snap $ring_y]

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

proc width_of {device} {
    global u_w s_ws
    if {[string match MS* $device]} {
        return [lindex $s_ws [string range $device 2 end]]
    }
    return $u_w
}

proc island_width {island} {
    global u_l d_l
    if {[lindex $island 0] in {stack reference}} {
        return [expr {2 * $vn::sd + $u_l}]
    }
    set l [expr {[lindex $island 1] eq "dummy" ? $d_l : $u_l}]
    set ng [expr {([llength $island] - 1) / 2}]
    expr {($ng + 1) * $vn::sd + $ng * $l}
}

# Metal1 line 0.23 um wide from (x1 y1) to (x2 y2), one of them straight,
# reaching 0.145 um past both ends to enclose a contact there
proc wire1 {x1 y1 x2 y2} {
    set e 0.145
    set h 0.115
    if {$y1 == $y2} {
        vn::rect metal1 [expr {min($x1, $x2) - $e}] [expr {$y1 - $h}] \
            [expr {max($x1, $x2) + $e}] [expr {$y1 + $h}]
    } else {
        vn::rect metal1 [expr {$x1 - $h}] [expr {min($y1, $y2) - $e}] \
            [expr {$x1 + $h}] [expr {max($y1, $y2) + $e}]
    }
}

proc stack {x y} {
    vn::via1 $x $y
    vn::via2 $x $y
}

proc mcon {x y} {
    vn::crect mcon $x $y $vn::cont
}

# ---------------------------------------------------------------------------
# Track assignment
# ---------------------------------------------------------------------------
# Fixed tracks first, then the vias of the stacked shunts, then the N nets
# on the free places of a 0.5 um grid.

proc row_y {row y} {
    global ch
    expr {$row eq "A" ? $ch + $y : -$ch - $y}
}

# Places of the 0.5 um grid from lo to hi that no y of taken comes within
# 0.5 um of, in row coordinates; the pads beside the array do not reach in
# here
proc free_slots {taken lo hi} {
    set free {}
    for {set y [expr {ceil($lo * 2) / 2.0}]} {$y <= $hi} {set y [expr {$y + 0.5}]} {
        set clear 1
        foreach u $taken {
            if {abs($u - $y) < 0.499} {set clear 0}
        }
        if {$clear} {lappend free $y}
    }
    return $free
}

foreach row {A B} {
    set taken($row) {}
    foreach {net y} $fixed($row) {
        set track($row,$net) $y
        lappend taken($row) $y
    }
}

# The lower and upper shunt of the stack share one poly gate from the
# channel. The lower one reaches its D track over row A on a metal3 riser
# from s_d1, as high on it as the tracks allow, and the upper one its N
# track on a second riser from s_n0, past the lower one.
lassign [lsearch -inline -index 0 $row_b stack] - - lower - - upper -
set w_lo    [width_of $lower]
set w_hi    [width_of $upper]
set s_d1    [lindex [free_slots $taken(B) 0.5 [expr {$w_lo - 0.4}]] end]
if {$s_d1 eq ""} {error "row B: no free place for the via of the lower shunt"}
lappend taken(B) $s_d1
set s_n0    [lindex [free_slots $taken(B) [expr {$w_lo + 0.75}] [expr {$track(B,D0) - 1.0}]] 0]
if {$s_n0 eq ""} {error "row B: no free place for the via of the upper shunt"}
lappend taken(B) $s_n0
set s_hi    [vn::snap [expr {max($w_lo + 0.4, $s_n0 - $w_hi / 2.0)}]]
if {$s_hi + $w_hi + 0.5 > $track(B,D0)} {error "the stacked shunts reach the D0 track"}

# The track of the cascode drain passes over a reference in its own place,
# so it keeps off the heights of the reference's metal2 and is placed first
set ref_ys  {}
if {[lsearch -index 0 $row_a reference] >= 0} {
    set y_far [expr {$ring_y - $edge - $ch}]
    foreach offset [list 0.5 1.2 [expr {$r_w + 0.415}] [expr {$c_w + 0.415}]] {
        lappend ref_ys [expr {$y_far - $offset}]
    }
}

foreach row {A B} {
    set order {}
    for {set k 0} {$k < $nbits} {incr k} {lappend order $k}
    if {$row eq "A" && [llength $ref_ys]} {
        set order [linsert [lrange $order 0 end-1] 0 [expr {$nbits - 1}]]
    }
    foreach k $order {
        if {[info exists track($row,N$k)]} continue
        set taken_k $taken($row)
        if {$row eq "A" && "N$k" eq $n_top} {lappend taken_k {*}$ref_ys}
        set y [lindex [free_slots $taken_k 0.5 [expr {$u_w - 0.5}]] 0]
        if {$y eq ""} {error "row $row: no track left for N$k"}
        set track($row,N$k) $y
        lappend taken($row) $y
    }
}

# ---------------------------------------------------------------------------
# Ladder rows
# ---------------------------------------------------------------------------
# Drawn in row coordinates: x from the row's start, diffusion from y = 0
# up, gate heads below. Row B starts one place further out, so that its
# islands after the stack face those of row A from the first unit on.
# Dummies tie source, drain and gate together and reach the ring through
# local interconnect.

set place   [expr {[island_width {N0 MT SD}] + $gap}]
set row_w   [expr {-$gap}]
foreach island $row_a {set row_w [expr {$row_w + [island_width $island] + $gap}]}
set row_half [expr {$row_w / 2.0}]
set xc      [expr {-$place / 2.0}]        ;# centre of the series pairs

# Leftmost x at which a row's net comes up to its track
proc note_reach {row net cx} {
    global reach
    set x [lindex [vn::xy $cx 0] 0]
    if {![info exists reach($row,$net)] || $x < $reach($row,$net)} {
        set reach($row,$net) $x
    }
}

proc shunt_stack {x nets} {
    global u_l w_lo w_hi s_d1 s_n0 s_hi track ch
    lassign $nets n1 - d1 n0 - d0
    set r [vn::row p $x $w_lo $u_l 1]
    lassign [dict get $r column] cl cr
    note_reach A $d1 $cr
    note_reach B $d0 $cr
    set gx [lindex [dict get $r gate] 0]
    vn::gate_head $gx $u_l 0 -1
    mcon $gx -0.415
    vn::rect poly [expr {$gx - $u_l / 2}] $w_lo [expr {$gx + $u_l / 2}] $s_hi
    vn::column_stub $cl $w_lo $track(B,$n1)
    vn::mcon_strip $cr 0.08 [expr {$w_lo - 0.08}]
    stack $cr $s_d1
    set y_a [expr {-2 * $ch - $track(A,$d1)}]
    vn::riser $cr [expr {$y_a - 0.17}] [expr {$s_d1 + 0.17}]
    vn::via2 $cr $y_a

    vn::placed 0 $s_hi 1 1 {vn::row p $x $w_hi $u_l 1}
    vn::mcon_strip $cl [expr {$s_hi + 0.08}] [expr {$s_hi + $w_hi - 0.08}]
    stack $cl $s_n0
    vn::riser $cl [expr {$track(B,$n0) - 0.17}] [expr {$s_n0 + 0.17}]
    vn::via2 $cl $track(B,$n0)
    vn::placed 0 $s_hi 1 1 {vn::column_stub $cr $w_hi [expr {$track(B,$d0) - $s_hi}]}
}

proc ladder_row {row x islands} {
    global u_l d_l gap ring_y ch track x_hole
    foreach island $islands {
        set next [expr {$x + [island_width $island] + $gap}]
        switch [lindex $island 0] {
            stack {
                shunt_stack $x [lrange $island 1 end]
                set x $next
                continue
            }
            reference {
                set x_hole [tcl::mathfunc::min {*}[lmap v [list $x [expr {$next - $gap}]] \
                    {lindex [vn::xy $v 0] 0}]]
                set x $next
                continue
            }
        }
        set nets    [lmap {n d} [concat $island {{}}] {set n}]
        set devices [lrange [lmap {n d} [concat $island {{}}] {set d}] 0 end-1]
        set w       [width_of [lindex $devices 0]]

        if {[lindex $devices 0] eq "dummy"} {
            set r [vn::row p $x $w $d_l 1]
            lassign [dict get $r column] cl cr
            vn::dummy_tie [lindex [dict get $r gate] 0] $d_l $cl $cr $w -1
            foreach cx [list $cl $cr] {
                vn::rect li [expr {$cx - 0.085}] [expr {$w - 0.1}] [expr {$cx + 0.085}] \
                    [expr {$ring_y - $ch + 0.17}]
            }
        } else {
            set r [vn::row p $x $w $u_l [llength $devices]]
            foreach gx [dict get $r gate] {
                vn::gate_head $gx $u_l 0 -1
                mcon $gx -0.415
            }
            foreach cx [dict get $r column] net $nets {
                vn::column_stub $cx $w $track($row,$net)
                note_reach $row $net $cx
            }
        }
        set x $next
    }
}

vn::placed 0 $ch 1 1 {ladder_row A [expr {-$row_half}] $row_a}
vn::placed [expr {2 * $xc}] [expr {-$ch}] -1 -1 {ladder_row B [expr {-$row_half - $place}] $row_b}

# ---------------------------------------------------------------------------
# Right end
# ---------------------------------------------------------------------------

set xs0     [expr {$row_half + 0.30}]      ;# left edge of the bit slices
set xi      1.80                           ;# SX dummy and inverter PMOS
set xn      5.44                           ;# inverter NMOS
set n_ring  [expr {$xs0 + 4.44}]           ;# outer right edge of the N+ ring
set p_ring1 [expr {$n_ring + 0.36}]
set p_ring2 [expr {$xs0 + 6.95}]           ;# side shared by the two P+ rings
set n_left  [expr {-$row_half - $edge - $vn::ring_w}]  ;# outer left edge
set x_span  [expr {$row_half + 0.10}]      ;# N tracks reach +-x_span
set ring_top [expr {$ring_y + $vn::ring_w}]
set cell_y  [expr {$ring_top + 0.18}]
set p_inner [expr {$cell_y - 0.125 - $vn::ring_w}]  ;# inner edge of the P+ rings, y

set x_s     [expr {$xs0 + 0.18}]           ;# S riser of the slices
set x_sd    [expr {$xs0 + 1.20}]           ;# SD riser
set x_sx    [expr {$xs0 + $xi + 0.18}]     ;# SX riser
set x_tsr   [expr {$p_ring2 - 0.17}]       ;# TS riser, over the shared side
set x_tsbr  [expr {$x_tsr + 0.70}]         ;# TSB riser
set y_ts    [row_y A $track(A,TS)]
set y_sd    [row_y A $track(A,SD)]

# Sign rows across x: S line, output column, SX line. The clamps reach one
# column past the S line below the channel and past the SX line above it.
set clamp_pitch [expr {$vn::sd + $clamp_l}]
set x_q         [expr {$p_ring2 + $edge + $clamp_pitch}]  ;# left edge of the sign rows
set line_s      [expr {$x_q + $vn::sd / 2}]
set column_out  [expr {$line_s + $vn::sd + $q_l}]
set line_sx     [expr {$column_out + $vn::sd + $q_l}]
set copy_dx     2.10                       ;# pitch of the sign and clamp copies

# and along y: clamps from y_c0 out, sign rows from y_b to y_t, their
# heads 1.12 um past y_t. The fewest copies that fit inside the P+ ring
# are drawn, as long as each clamp still holds a jumper's via.
set y_c0    0.70
if {$clamp_l > $vn::sd + 2 * $q_l} {
    error "a clamp length of $clamp_l um does not fit between the S and SX lines"
}
for {set copies 1} {$copies <= 3} {incr copies} {
    set q_fw    [vn::snap [expr {$q_w / $copies}]]            ;# sign switch finger
    set c_fw    [vn::snap [expr {$clamp_w / 2.0 / $copies}]]  ;# clamp finger
    set y_b     [expr {$y_c0 + $c_fw + 0.50}]
    set y_t     [expr {$y_b + $q_fw}]
    if {$y_c0 + $c_fw < $y_jump + 0.30} {
        error "sign switches of $q_w um and clamps of $clamp_w um do not fit inside\
            the P+ ring, which is [format %.2f [expr {2 * $p_inner}]] um tall, in copies\
            whose clamp fingers reach the jumpers ([expr {$y_jump + 0.30 - $y_c0}] um)"
    }
    if {$y_t + 1.12 + $edge <= $p_inner} break
}
if {$copies > 3} {
    error "sign switches of $q_w um and clamps of $clamp_w um do not fit in three\
        copies inside the P+ ring, which is [format %.2f [expr {2 * $p_inner}]] um tall"
}
if {abs($copies * $q_fw - $q_w) > 1e-6 || abs(2 * $copies * $c_fw - $clamp_w) > 1e-6} {
    error "sign switches of $q_w um and clamps of $clamp_w um do not split into\
        $copies copies on the 5 nm grid"
}
set q_ring      [expr {$line_sx + ($copies - 1) * $copy_dx + $clamp_pitch + $vn::sd / 2 \
                     + $edge + $vn::ring_w}]  ;# outer right edge

# Via2 with its metal2 stretched along y, for a via between two close columns
proc via2_tall {x y} {
    vn::crect metal2 $x $y 0.32 0.45
    vn::crect metal3 $x $y $vn::pad3_w
    vn::crect via2 $x $y $vn::via2_w
}

# ---------------------------------------------------------------------------
# Sign switches
# ---------------------------------------------------------------------------
# MQP and MXP on one diffusion, gates TS and TSB, with OUTP between them.
# Both heads point away from the channel, the second one further out to
# clear the first; each gate line runs left past both risers and takes a
# via to its own. MQM and MXM are the image below with the gate nets
# exchanged, which leaves the lines of both outputs alike.

proc sign_row {dx to0 to1} {
    global q_fw q_l x_q y_b x_tsr
    vn::placed $dx $y_b 1 1 {
        set r [vn::row n $x_q $q_fw $q_l 2]
        foreach cx [dict get $r column] {
            vn::mcon_strip $cx 0.08 [expr {$q_fw - 0.08}]
        }
        lassign [dict get $r gate] g0 g1
        vn::rect poly [expr {$g1 - $q_l / 2}] $q_fw [expr {$g1 + $q_l / 2}] [expr {$q_fw + 0.54}]
        foreach g [list $g0 $g1] edge [list $q_fw [expr {$q_fw + 0.54}]] to [list $to0 $to1] {
            set yc [vn::gate_head $g $q_l $edge 1]
            mcon $g $yc
            vn::via1 $g $yc
            vn::track $yc [expr {$x_tsr - $dx - 0.225}] [expr {$g + 0.16}]
            vn::via2 [expr {$to - $dx}] $yc
        }
        vn::via1 [lindex [dict get $r column] 1] [expr {$q_fw / 2}]
    }
}

# copies, outputs joined on metal2
set y_out [expr {$y_b + $q_fw / 2}]
for {set i 0} {$i < $copies} {incr i} {
    set dx [expr {$i * $copy_dx}]
    sign_row $dx $x_tsr $x_tsbr
    vn::placed 0 0 1 -1 {sign_row $dx $x_tsbr $x_tsr}
}
foreach y [list $y_out [expr {-$y_out}]] {
    vn::rect metal2 [expr {$column_out - 0.16}] [expr {$y - 0.16}] \
        [expr {$column_out + ($copies - 1) * $copy_dx + 0.16}] [expr {$y + 0.16}]
}

foreach x [list $x_tsr $x_tsbr] {
    vn::riser $x [expr {-$y_t - 1.125}] [expr {$y_t + 1.125}]
}

# S and SX lines through both rows
for {set i 0} {$i < $copies} {incr i} {
    foreach x [list $line_s $line_sx] {
        set x [expr {$x + $i * $copy_dx}]
        vn::rect metal1 [expr {$x - 0.115}] [expr {0.02 - $y_t}] [expr {$x + 0.115}] [expr {$y_t - 0.02}]
    }
}

# ---------------------------------------------------------------------------
# Clamps
# ---------------------------------------------------------------------------
# MLS sits above the channel with its middle column on the SX line and S
# on its outer columns, in two fingers of half the copy's width. Its gates are
# strapped on the channel side and contacted under the S line. MLX is the
# same drawing turned about the output column on the channel.

proc clamp {} {
    global c_fw clamp_l clamp_pitch y_c0 line_s line_sx
    set w $c_fw
    set l $clamp_l
    vn::placed 0 $y_c0 1 1 {
        set r [vn::row n [expr {$line_sx - $clamp_pitch - $vn::sd / 2}] $w $l 2]
        foreach cx [dict get $r column] {
            vn::mcon_strip $cx 0.08 [expr {$w - 0.08}]
        }
        lassign [dict get $r gate] g0 g1
        foreach g [list $g0 $g1] {
            vn::rect poly [expr {$g - $l / 2}] -0.25 [expr {$g + $l / 2}] 0
        }
        vn::rect poly [expr {$line_s - 0.165}] -0.58 [expr {$g1 + $l / 2}] -0.25
        vn::crect pc $line_s -0.415 $vn::cont
        vn::rect li [expr {$line_s - 0.095}] -0.58 [expr {$line_s + 0.095}] -0.25
        mcon $line_s -0.415
        vn::rect metal1 [expr {$line_s - 0.115}] 0.02 [expr {$line_sx - $clamp_pitch + 0.115}] [expr {$w - 0.02}]
    }
}

for {set i 0} {$i < $copies} {incr i} {
    set dx [expr {$i * $copy_dx}]
    vn::placed $dx 0 1 1 {clamp}
    vn::placed [expr {2 * $column_out + $dx}] 0 -1 -1 {clamp}
}

# S and SX jumpers from the slice risers; each joins its lines and the
# clamp columns beyond the other line
set dx_last [expr {($copies - 1) * $copy_dx}]
vn::via2 $x_s $y_jump
vn::track $y_jump [expr {$x_s - 0.225}] [expr {$line_sx + $dx_last + $clamp_pitch + 0.16}]
vn::via2 $x_sx [expr {-$y_jump}]
vn::track [expr {-$y_jump}] [expr {$x_s - 0.225}] [expr {$line_sx + $dx_last + 0.16}]
for {set i 0} {$i < $copies} {incr i} {
    set dx [expr {$i * $copy_dx}]
    foreach x [list $line_s [expr {$line_sx + $clamp_pitch}]] {
        vn::via1 [expr {$x + $dx}] $y_jump
    }
    foreach x [list [expr {$line_s - $clamp_pitch}] $line_sx] {
        vn::via1 [expr {$x + $dx}] [expr {-$y_jump}]
    }
}

# ---------------------------------------------------------------------------
# Bit slices
# ---------------------------------------------------------------------------
# Slice coordinates: y = 0 at the bottom of the switch diffusion. MWk and
# MDk share the Dk column, which takes the D track on the diffusion; S
# leaves upward on metal1 to clear it. T<k> runs on metal1 from the MDk
# head to the inverter gates and TkB from the MWk head to the inverter
# drains. Both cross the rings on metal2.

# SX dummy MXk (when dummy is 1) and inverter PMOS on their own islands,
# inverter NMOS past the rings. The dummy gate and the PMOS source reach
# the N+ ring on local interconnect below the devices; the far side of the
# dummy crosses to the P+ ring on metal2.
proc inverter {dummy} {
    global xi xn i_wp i_wn i_l xs0 n_ring p_ring1 p_ring2 sw_w sw_l y_dvia
    set xp [expr {$xi + 1.14}]
    set li_x [expr {$xp + 0.095}]
    if {$dummy} {
        set x_p [expr {$p_ring1 - $xs0 + $vn::ring_w / 2}]
        vn::row p $xi $sw_w $sw_l 1
        vn::gate_head [expr {$xi + 0.435}] $sw_l 0 -1
        vn::mcon_strip [expr {$xi + 0.18}] 0.08 [expr {$sw_w - 0.08}]
        vn::via1 [expr {$xi + 0.18}] $y_dvia
        via2_tall [expr {$xi + 0.18}] $y_dvia
        vn::mcon_strip [expr {$xi + 0.69}] 0.08 [expr {$sw_w - 0.08}]
        vn::via1 [expr {$xi + 0.69}] $y_dvia
        vn::track $y_dvia [expr {$xi + 0.53}] [expr {$x_p + 0.16}]
        vn::via1 $x_p $y_dvia
        set li_x [expr {$xi + 0.34}]
    }
    vn::row p $xp $i_wp $i_l 1
    vn::gate_head [expr {$xp + 0.435}] $i_l $i_wp 1
    mcon [expr {$xp + 0.435}] [expr {$i_wp + 0.415}]
    vn::mcon_strip [expr {$xp + 0.69}] 0.08 [expr {$i_wp - 0.08}]
    vn::rect li [expr {$xp + 0.095}] -0.3 [expr {$xp + 0.265}] 0
    vn::rect li $li_x -0.58 [expr {$n_ring - $xs0 - 0.1}] -0.25

    vn::row n $xn $i_wn $i_l 1
    vn::gate_head [expr {$xn + 0.435}] $i_l $i_wn 1
    mcon [expr {$xn + 0.435}] [expr {$i_wn + 0.415}]
    vn::mcon_strip [expr {$xn + 0.18}] 0.08 [expr {$i_wn - 0.08}]
    vn::mcon_strip [expr {$xn + 0.69}] 0.08 [expr {$i_wn - 0.08}]
    vn::rect metal1 [expr {$xn + 0.575}] 0.02 [expr {$p_ring2 - $xs0 - 0.17}] [expr {$i_wn - 0.02}]

    # gates up to y_g, drains down to y_d, each with a via1 there
    set y_g [expr {$sw_w + 0.415}]
    set y_d -0.415
    foreach xg [list [expr {$xp + 0.435}] [expr {$xn + 0.435}]] \
            xd [list [expr {$xp + 0.69}] [expr {$xn + 0.18}]] {
        wire1 $xg [expr {$i_wp + 0.415}] $xg $y_g
        vn::via1 $xg $y_g
        wire1 $xd 0.2 $xd $y_d
        vn::via1 $xd $y_d
    }
    vn::track $y_d [expr {$xp + 0.53}] [expr {$xn + 0.34}]
}

proc bit_slice {k} {
    global sw_w sw_l xi xn y_dvia
    vn::row p 0 $sw_w $sw_l 2
    vn::gate_head 0.435 $sw_l 0 -1
    mcon 0.435 -0.415
    vn::gate_head 0.945 $sw_l $sw_w 1
    mcon 0.945 [expr {$sw_w + 0.415}]
    foreach cx {0.18 0.69 1.2} {
        vn::mcon_strip $cx 0.08 [expr {$sw_w - 0.08}]
    }
    vn::rect metal1 0.065 0.02 0.295 0.9
    stack 0.18 0.9
    vn::via1 0.69 $y_dvia
    vn::via1 1.2 $y_dvia
    via2_tall 1.2 $y_dvia

    inverter 1
    set y_g [expr {$sw_w + 0.415}]
    wire1 0.945 $y_g [expr {$xi + 1.575}] $y_g
    wire1 0.435 -0.415 [expr {$xi + 1.83}] -0.415
    vn::track $y_g [expr {$xi + 1.415}] [expr {$xn + 0.595}]
    vn::pin T$k metal2 [expr {$xn + 0.1}] [expr {$y_g - 0.16}] [expr {$xn + 0.5}] [expr {$y_g + 0.16}]
}

set ys_a {}
set ys_b {}
foreach k $slice_a {
    set y0 [expr {[row_y A $track(A,D$k)] - $y_dvia}]
    lappend ys_a $y0
    vn::placed $xs0 $y0 1 1 [list bit_slice $k]
}
foreach k $slice_b {
    set y0 [expr {[row_y B $track(B,D$k)] - $y_dvia}]
    lappend ys_b $y0
    vn::placed $xs0 $y0 1 1 [list bit_slice $k]
}

# TS inverter on the channel, with TS and TSB on their lines on to the
# risers of the sign switches
set y_sign [expr {$y_ts - $sw_w - 0.415}]
vn::placed $xs0 $y_sign 1 1 {inverter 0}
vn::track $y_tsb [expr {$xs0 + $xn + 0.02}] [expr {$x_tsbr + 0.225}]
vn::via2 $x_tsbr $y_tsb
vn::track $y_ts [expr {$xs0 + $xi + 1.415}] [expr {$x_tsr + 0.225}]
vn::via2 $x_tsr $y_ts
vn::pin TS metal2 [expr {$xs0 + $xn + 0.1}] [expr {$y_ts - 0.16}] \
    [expr {$xs0 + $xn + 0.5}] [expr {$y_ts + 0.16}]

# Dump device on the channel between the slices, its source on the SD
# riser and its gate and drain up to the VSS line. The source via sits
# high on the diffusion to clear the SX jumper.
vn::placed [expr {$xs0 + 0.51}] $y_md 1 1 {
    vn::row p 0 $dump_w $dump_l 1
    vn::gate_head 0.435 $dump_l $dump_w 1
    mcon 0.435 [expr {$dump_w + 0.415}]
    vn::mcon_strip 0.18 0.08 [expr {$dump_w - 0.08}]
    vn::mcon_strip 0.69 0.08 [expr {$dump_w - 0.08}]
    vn::rect metal1 0.065 [expr {$dump_w + 0.27}] 0.58 [expr {$dump_w + 0.56}]
    vn::rect metal1 0.065 0.02 0.295 [expr {-$y_md + 0.16}]
    vn::via1 0.18 [expr {-$y_md}]
    vn::via1 0.69 [expr {$dump_w - 0.25}]
    via2_tall 0.69 [expr {$dump_w - 0.25}]
}

# S, SD and SX risers over the slices
set y0_lo [tcl::mathfunc::min {*}$ys_a {*}$ys_b]
set y0_hi [tcl::mathfunc::max {*}$ys_a {*}$ys_b]
vn::riser $x_s [expr {$y0_lo + 0.9 - 0.17}] [expr {$y0_hi + 0.9 + 0.17}]
vn::riser $x_sd [expr {$y0_lo + $y_dvia - 0.225}] [expr {$y0_hi + $y_dvia + 0.225}]
vn::via2 $x_sd $y_sd

set y_sxlo  [expr {$y0_lo + $y_dvia - 0.225 - $sx_past}]
set y_sxhi  [expr {$y0_hi + $y_dvia + 0.225 + $sx_past}]
if {$y_sxhi > $ring_y - 0.2 || $y_sxlo < 0.2 - $ring_y} {
    error "the SX riser reaches the N+ ring"
}
set x_sxl   [expr {$x_sx - $vn::m3_w / 2}]
vn::rect metal3 $x_sxl $y_sxlo [expr {$x_sxl + $sx_w}] $y_sxhi

# ---------------------------------------------------------------------------
# Reference and cascode
# ---------------------------------------------------------------------------
# Side by side on the ring: MR with its sources on the ring, then MC, gates
# towards the channel. XR joins their middle columns and the cascode drain
# the outer MC columns on metal2; the drain rises on metal3 to its N
# track. They sit under the stacked shunts, or in their own place at the
# left end of row A, drawn there in the image of row B's frame (sy = -1).

if {[info exists x_hole]} {
    set ref_row A
    set sy      -1
    set top     [expr {-$ch}]
    set crossing [list A,$n_top]
} else {
    set ref_row B
    set sy      1
    set x_hole  [expr {$row_half - [island_width {VDD dummy VDD}] - $place}]  ;# left edge of the stack
    set top     [expr {-$ch - $s_hi - $w_hi - 0.13}]
    set crossing [array names track B,*]
}
set r_wd    [expr {2 * $r_l + 3 * $vn::sd}]
set c_wd    [expr {2 * $c_l + 3 * $vn::sd}]
set r_x0    [expr {$x_hole + 0.6}]
set c_x0    [expr {$r_x0 + $r_wd + 0.6}]
set r_bot   [expr {$edge - $ring_y}]
set y_xr    [expr {$r_bot + 0.5}]
set y_mc    [expr {$r_bot + 1.2}]
set y_n7    [expr {$sy * [row_y $ref_row $track($ref_row,$n_top)]}]
if {$c_x0 + $c_wd > $x_hole + $place - $gap - 0.6 ||
        $r_bot + max($r_w, $c_w) + 0.9 > $top} {
    error "the reference and cascode do not fit in their place"
}
foreach name $crossing {
    foreach y [list $y_xr $y_mc [expr {$r_bot + $r_w + 0.415}] [expr {$r_bot + $c_w + 0.415}]] {
        if {abs($sy * [row_y $ref_row $track($name)] - $y) < 0.5} {
            error "the reference and cascode wiring meets the $name track"
        }
    }
}

# gate strap above a two-gate row of width w and length l, with its
# contact, via and port on the first gate
proc strap_up {g0 g1 l w port} {
    set t [expr {$w + 0.25}]
    vn::rect poly [expr {$g0 - $l / 2}] $t [expr {$g1 + $l / 2}] [expr {$t + 0.33}]
    foreach g [list $g0 $g1] {
        vn::rect poly [expr {$g - $l / 2}] $w [expr {$g + $l / 2}] $t
    }
    set yc [expr {$t + 0.165}]
    vn::crect pc $g0 $yc $vn::cont
    vn::rect li [expr {$g0 - 0.095}] $t [expr {$g0 + 0.095}] [expr {$t + 0.33}]
    mcon $g0 $yc
    vn::via1 $g0 $yc
    vn::pin $port metal2 [expr {$g0 - 0.16}] [expr {$yc - 0.16}] [expr {$g0 + 0.16}] [expr {$yc + 0.16}]
}

# reference mirror and cascode
vn::placed 0 0 1 $sy {
    vn::placed $r_x0 $r_bot 1 1 {
        set r [vn::row p 0 $r_w $r_l 2]
        lassign [dict get $r column] c0 c1 c2
        strap_up {*}[dict get $r gate] $r_l $r_w VBP
        vn::mcon_strip $c1 0.08 [expr {$r_w - 0.08}]
        vn::via1 $c1 [expr {$y_xr - $r_bot}]
        foreach c [list $c0 $c2] {
            vn::rect li [expr {$c - 0.085}] [expr {-$edge - 0.1}] [expr {$c + 0.085}] 0
        }
    }

    # cascode
    vn::placed $c_x0 $r_bot 1 1 {
        set r [vn::row p 0 $c_w $c_l 2]
        lassign [dict get $r column] c0 c1 c2
        strap_up {*}[dict get $r gate] $c_l $c_w VBC
        foreach c [list $c0 $c1 $c2] {
            vn::mcon_strip $c 0.08 [expr {$c_w - 0.08}]
        }
        vn::via1 $c1 [expr {$y_xr - $r_bot}]
        vn::via1 $c0 [expr {$y_mc - $r_bot}]
        vn::via1 $c2 [expr {$y_mc - $r_bot}]
        vn::track [expr {$y_mc - $r_bot}] [expr {$c0 - 0.16}] [expr {$c2 + 0.16}]
        vn::via2 $c0 [expr {$y_mc - $r_bot}]
        vn::riser $c0 [expr {$y_mc - $r_bot - 0.17}] [expr {$y_n7 - $r_bot + 0.17}]
        vn::via2 $c0 [expr {$y_n7 - $r_bot}]
    }
    vn::track $y_xr [expr {$r_x0 + $vn::sd + $r_l + $vn::sd / 2 - 0.16}] \
        [expr {$c_x0 + $vn::sd + $c_l + $vn::sd / 2 + 0.16}]
}

# ---------------------------------------------------------------------------
# Tracks and risers
# ---------------------------------------------------------------------------
# D and SD tracks start at their first column; the N tracks span the array,
# past the reference's place only where the cascode drain meets its track.

foreach row {A B} {
    foreach name [array names track $row,*] {
        set net [lindex [split $name ,] 1]
        set y [row_y $row $track($name)]
        set x1 [expr {-$x_span}]
        if {$row eq $ref_row && $sy < 0} {
            set x1 [expr {$net eq $n_top ? $c_x0 + $vn::sd / 2 - 0.225 : $x_hole + $place - $gap}]
        }
        switch -glob $net {
            D*      {vn::track $y [expr {$reach($name) - 0.16}] [expr {$xs0 + 0.85}]}
            SD      {vn::track $y [expr {$reach($name) - 0.16}] [expr {$x_sd + 0.23}]}
            TS      {}
            default {vn::track $y $x1 $x_span}
        }
    }
}

for {set k 0} {$k < $nbits} {incr k} {
    set x  [expr {3.0 * ($k - ($nbits - 1) / 2.0)}]
    set ya [row_y A $track(A,N$k)]
    set yb [row_y B $track(B,N$k)]
    vn::riser $x [expr {$yb - 0.17}] [expr {$ya + 0.17}]
    vn::via2 $x $ya
    vn::via2 $x $yb
}

# ---------------------------------------------------------------------------
# VSS bus, rings and ports
# ---------------------------------------------------------------------------
# The bus runs on metal1 over the gate heads and on metal2 from the right
# end of the array across the N+ ring to the P+ ring. Under it an N+ tap
# stripe, joined to the ring's left side, holds every PMOS diffusion of
# the array within the 15 um of LU.3.

set vss_h [expr {$ch - 0.415 + 0.145}]
vn::rect metal1 [expr {-$row_half + 0.2}] [expr {-$vss_h}] [expr {$row_half - 0.2}] $vss_h
vn::via1 [expr {$row_half - 0.4}] 0
vn::track 0 [expr {$row_half - 0.56}] [expr {$p_ring1 + 0.33}]
vn::via1 [expr {$p_ring1 + 0.17}] 0

# The P+ implant reaches 0.125 um past its ring, the well 0.18 um past the
# N+ ring.
set cell_l   [expr {$n_left - 0.18}]
set cell_r   [expr {$q_ring + 0.125}]
vn::ring n $n_left [expr {-$ring_top}] $n_ring $ring_top
vn::rect nwell $cell_l [expr {-$cell_y}] [expr {$n_ring + 0.18}] $cell_y
vn::ring p $p_ring1 [expr {-$cell_y + 0.125}] $p_ring2 [expr {$cell_y - 0.125}]
vn::ring p [expr {$p_ring2 - $vn::ring_w}] [expr {-$cell_y + 0.125}] $q_ring [expr {$cell_y - 0.125}]

set tap_r $row_half
vn::rect nsubdiff $n_left -0.17 $tap_r 0.17
vn::rect li $n_left -0.17 $tap_r 0.17
vn::rect nsubdiffc [expr {$n_left + $vn::ring_w + 0.12}] -0.085 [expr {$tap_r - 0.12}] 0.085

set y_vdd [expr {max(-10.0, 0.5 - $ring_y)}]
vn::pin VDD metal1 $n_left $y_vdd [expr {$n_left + $vn::ring_w}] [expr {$y_vdd + 0.4}]
vn::pin VSS metal1 [expr {-$row_half + 0.2}] -0.2 [expr {-$row_half + 0.6}] 0.2
foreach name {OUTP OUTM} y [list $y_out [expr {-$y_out}]] {
    vn::crect metal2 $column_out $y $vn::pad1_w 1.0
    vn::pin $name metal2 [expr {$column_out - 0.16}] [expr {$y - 0.5}] [expr {$column_out + 0.16}] [expr {$y + 0.5}]
}

puts [format "layout vn_trim: box %.3f x %.3f um, %.0f um2" [expr {$cell_r - $cell_l}] [expr {2 * $cell_y}] \
    [expr {2 * ($cell_r - $cell_l) * $cell_y}]]

vn::finish vn_trim $build

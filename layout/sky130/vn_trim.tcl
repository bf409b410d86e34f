# ---------------------------------------------------------------------------
# vn_trim.tcl: Magic generator for the trim DAC
# ---------------------------------------------------------------------------
# Sourced by run.tcl, which opens the cell.

# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------
# The ladder units stand in two rows, A above and B below a channel that
# holds their gate heads and the VSS bus. Row B is row A turned by 180
# degrees about the origin with every device replaced by its image, so the
# two units of each series pair are point-symmetric about the array centre.
# Each unit has its own diffusion, or shares one column with the next unit
# of its chain, and every row ends in a dummy tied to VDD. Routing runs on
# metal2 tracks over the rows, which all span the array, and metal3 risers
# join the two rows. The sign switches sit just past both ends of the
# array, mirrored about the y axis, each sharing its output column with the
# replica switch of the bus SX. The reference, its cascode and the dump
# device fill the left end; the bit switches, the SX dummies and the
# inverters, one slice a bit, fill the right end, with the inverter NMOS in
# a P+ ring outside the well.

set u_w     $trim(trim_unit_w)
set u_l     $trim(trim_unit_l)
set s_ws    $trim(trim_shunt_w)
set sw_w    $trim(trim_switch_w)
set sw_l    $trim(trim_switch_l)
set q_w     $trim(trim_sign_w)
set q_l     $trim(trim_sign_l)
set i_wn    $trim(trim_inverter_wn)
set i_wp    $trim(trim_inverter_wp)
set i_l     $trim(trim_inverter_l)
set r_w     $trim(trim_reference_finger_w)
set r_l     $sizes(bias.mirror_l)
set c_w     $sizes(bias.cascode_finger_w)
set c_l     $sizes(bias.cascode_l)

# Tracks lie within the unit's height; a narrower shunt reaches its tracks
# on metal1 above its diffusion.
set w_max   [tcl::mathfunc::max $u_w {*}$s_ws]
if {$u_w < 15.0 || $q_w < 3.5} {
    error "the trim floorplan needs units of 15 um or more and sign switches of 3.5 um or more"
}

# rows: each island is net, device, net [, device, net]
set row_a {
    {VDD dummy VDD}
    {D1 MS1 N1}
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
    {D0 MS0 N0}
    {N1 MA2b N2 MA3b N3}
    {D2 MS2 N2}
    {N5 MA6b N6 MA7b N7}
    {N6 MS6 D6}
    {N4 MS4 D4}
    {N5 MA5b N4 MA4b N3}
    {N1 MA1b N0}
    {VDD dummy VDD}
    {VDD dummy VDD}
}

set gap     0.27                          ;# diffusion between islands
set ch      0.95                          ;# half the channel
set edge    0.30                          ;# diffusion to guard ring
set ring_y  [expr {$ch + $w_max + $edge}] ;# inner edge of the N+ ring, y

# bit slices at the right: bits 7 5 3 1 over row A, 6 4 2 0 over row B,
# and the TS inverter on the channel
set slice_a {7 5 3 1}
set slice_b {6 4 2 0}
set y_dvia  1.00                          ;# D via above the switch diffusion

# fixed tracks, in row coordinates (y above the row's channel edge)
set fixed(A) {TS 1.0 TSB 2.0 D7 3.0 SD 4.5 D5 6.5 D3 10.0 D1 13.5}
set fixed(B) {N7 2.0 D6 3.0 S 4.5 SX 5.0 D4 6.5 D2 10.0 D0 13.5}
set y_out   [expr {-$ch - 3.5}]           ;# OUTP and OUTM pads
set q_top   [expr {-$ch - 1.6}]           ;# top of the sign switches
set y_tsb   [expr {$ch + [dict get $fixed(A) TS] - $sw_w - 0.83}]  ;# TSB line
set y_qx    [expr {$q_top - $q_w - 0.415}]                        ;# MX gate contacts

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
    global u_l
    set ng [expr {([llength $island] - 1) / 2}]
    expr {($ng + 1) * $vn::sd + $ng * $u_l}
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
# Fixed tracks first, the N nets on the free places of a 0.5 um grid. A
# place must clear the TSB line, the output pads and the replica gate
# contacts, which lie at the height of row B beside the array.

proc row_y {row y} {
    global ch
    expr {$row eq "A" ? $ch + $y : -$ch - $y}
}

foreach row {A B} {
    set used {}
    foreach {net y} $fixed($row) {
        set track($row,$net) $y
        lappend used [row_y $row $y]
    }
    if {$row eq "B"} {lappend used $y_tsb $y_out $y_qx}
    set slot 0.5
    for {set k 0} {$k < 8} {incr k} {
        if {[info exists track($row,N$k)]} continue
        while 1 {
            set y [row_y $row $slot]
            set clear 1
            foreach u $used {
                if {abs($u - $y) < 0.499} {set clear 0}
            }
            if {$clear} break
            set slot [expr {$slot + 0.5}]
        }
        if {$slot > $u_w - 0.5} {error "row $row: no track left for N$k"}
        set track($row,N$k) $slot
        lappend used $y
    }
}

# ---------------------------------------------------------------------------
# Ladder rows
# ---------------------------------------------------------------------------
# Drawn in row coordinates: x from -row_half, diffusion from y = 0 up,
# gate heads below. Dummies tie source, drain and gate together and reach
# the ring through local interconnect.

set row_w [expr {-$gap}]
foreach island $row_a {set row_w [expr {$row_w + [island_width $island] + $gap}]}
set row_half [expr {$row_w / 2.0}]

proc ladder_row {row islands} {
    global u_l gap row_half w_max edge track
    set x [expr {-$row_half}]
    foreach island $islands {
        set nets    [lmap {n d} [concat $island {{}}] {set n}]
        set devices [lrange [lmap {n d} [concat $island {{}}] {set d}] 0 end-1]
        set w       [width_of [lindex $devices 0]]
        set r [vn::row p $x $w $u_l [llength $devices]]
        set gates [dict get $r gate]
        set cols  [dict get $r column]

        if {[lindex $devices 0] eq "dummy"} {
            lassign $cols cl cr
            vn::dummy_tie [lindex $gates 0] $u_l $cl $cr $w -1
            foreach cx $cols {
                vn::rect li [expr {$cx - 0.085}] [expr {$w - 0.1}] [expr {$cx + 0.085}] \
                    [expr {$w_max + $edge + 0.17}]
            }
        } else {
            foreach gx $gates {
                vn::gate_head $gx $u_l 0 -1
                mcon $gx -0.415
            }
            foreach cx $cols net $nets {
                vn::column_stub $cx $w $track($row,$net)
            }
        }
        set x [expr {$x + [island_width $island] + $gap}]
    }
}

vn::placed 0 $ch 1 1 {ladder_row A $row_a}
vn::placed 0 [expr {-$ch}] -1 -1 {ladder_row B $row_b}

# ---------------------------------------------------------------------------
# Columns beside the array
# ---------------------------------------------------------------------------

set x_q     [expr {$row_half + 0.57}]      ;# inner edge of a sign switch
set x_span  [expr {$x_q + 1.38 + 0.20}]    ;# every track reaches +-x_span
set xs0     [expr {$x_q + 1.83}]           ;# left edge of the bit slices
set xi      1.80                           ;# SX dummy and inverter PMOS
set xn      5.89                           ;# inverter NMOS
set n_ring  [expr {$xs0 + 4.44}]           ;# outer right edge of the N+ ring
set p_ring1 [expr {$n_ring + 0.81}]
set p_ring2 [expr {$xs0 + 7.40}]
set x_lb    [expr {-$x_q - 1.98}]          ;# right edge of the left block

set x_s     [expr {$xs0 + 0.18}]           ;# S bus
set x_sd    [expr {$xs0 + 1.20}]           ;# SD bus
set x_sx    [expr {$xs0 + $xi + 0.18}]     ;# SX bus
set y_ts    [row_y A $track(A,TS)]
set y_s     [row_y B $track(B,S)]
set y_sd    [row_y A $track(A,SD)]
set y_sx    [row_y B $track(B,SX)]
set y_tsbt  [row_y A $track(A,TSB)]

# ---------------------------------------------------------------------------
# Sign switches
# ---------------------------------------------------------------------------
# MQP and MXP right, MQM and MXM left, drawn once and mirrored: S column,
# sign switch, output column, replica switch, SX column. The sign switch
# gate rises from above, the replica gate from below, each on metal3 to the
# TS and TSB tracks over row A.

set q_bot [expr {$q_top - $q_w}]

proc sign_switch {} {
    global q_w q_l q_bot q_top y_s y_sx y_out y_tsb y_qx y_ts y_tsbt
    vn::row p 0 $q_w $q_l 2
    vn::gate_stub 0.435 $q_l $q_w 1 [expr {$y_tsb - $q_bot}]
    vn::gate_head 0.945 $q_l 0 -1
    set y_top [expr {max($y_ts, $y_tsbt) + 0.17 - $q_bot}]
    set y_g1  [expr {$y_tsb - $q_bot}]
    set y_g2  [expr {$y_qx - $q_bot}]
    mcon 0.945 $y_g2
    stack 0.945 $y_g2
    vn::riser 0.945 [expr {$y_g2 - 0.17}] $y_top
    vn::track $y_g1 0.015 0.595
    vn::via2 0.035 $y_g1
    vn::riser 0.035 [expr {$y_g1 - 0.17}] $y_top
    vn::column_stub 0.18 $q_w [expr {$y_s - $q_bot}]
    vn::column_stub 0.69 $q_w [expr {$y_out - $q_bot}]
    vn::column_stub 1.2 $q_w [expr {$y_sx - $q_bot}]
}

vn::placed $x_q $q_bot 1 1 {sign_switch}
vn::placed [expr {-$x_q}] $q_bot -1 1 {sign_switch}
vn::via2 [expr {$x_q + 0.945}] $y_ts
vn::via2 [expr {$x_q + 0.035}] $y_tsbt
vn::via2 [expr {-$x_q - 0.035}] $y_ts
vn::via2 [expr {-$x_q - 0.945}] $y_tsbt

# ---------------------------------------------------------------------------
# Bit slices
# ---------------------------------------------------------------------------
# Slice coordinates: y = 0 at the bottom of the switch diffusion. MWk and
# MDk share the Dk column; T<k> runs on metal1 from the MDk head to the
# inverter gates and TkB from the MWk head to the inverter drains. Both
# cross the rings on metal2.

# SX dummy MXk (when dummy is 1) and inverter PMOS on their own islands,
# inverter NMOS past the rings. The dummy gate and both VDD columns reach
# the ring on local interconnect below the devices.
proc inverter {dummy} {
    global xi xn i_wp i_wn i_l xs0 n_ring p_ring2 sw_w sw_l
    set xp [expr {$xi + 1.14}]
    set li_x [expr {$xp + 0.095}]
    if {$dummy} {
        vn::row p $xi $sw_w $sw_l 1
        vn::gate_head [expr {$xi + 0.435}] $sw_l 0 -1
        vn::mcon_strip [expr {$xi + 0.18}] 0.08 [expr {$sw_w - 0.08}]
        stack [expr {$xi + 0.18}] 0.35
        vn::rect li [expr {$xi + 0.605}] -0.3 [expr {$xi + 0.775}] 0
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
    stack 0.18 0.35
    stack 1.2 0.35
    vn::via1 0.69 $y_dvia

    inverter 1
    set y_g [expr {$sw_w + 0.415}]
    wire1 0.945 $y_g [expr {$xi + 1.575}] $y_g
    wire1 0.435 -0.415 [expr {$xi + 1.83}] -0.415
    vn::track $y_g [expr {$xi + 1.415}] [expr {$xn + 0.595}]
    vn::pin T$k metal2 [expr {$::n_ring - $::xs0 + 0.1}] [expr {$y_g - 0.16}] \
        [expr {$::p_ring1 - $::xs0 - 0.1}] [expr {$y_g + 0.16}]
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

# TS inverter on the channel: TS arrives on its track, TSB leaves on the
# line that also reaches the MQP gate
set y_sign [expr {$y_ts - $sw_w - 0.415}]
vn::placed $xs0 $y_sign 1 1 {inverter 0}
vn::track $y_tsb [expr {$x_q - 0.19}] [expr {$xs0 + $xi + 1.99}]
vn::pin TS metal2 [expr {$n_ring + 0.1}] [expr {$y_ts - 0.16}] \
    [expr {$p_ring1 - 0.1}] [expr {$y_ts + 0.16}]

# S, SD and SX buses
set bus_lo [expr {[lindex $ys_b end] + 0.35}]
set bus_hi [expr {[lindex $ys_a end] + 0.35}]
vn::riser $x_s [expr {$bus_lo - 0.17}] [expr {$bus_hi + 0.17}]
vn::riser $x_sd [expr {$bus_lo - 0.17}] [expr {$bus_hi + 0.17}]
vn::riser $x_sx [expr {$bus_lo - 0.17}] [expr {$bus_hi + 0.17}]
vn::via2 $x_s $y_s
vn::via2 $x_sd $y_sd
vn::via2 $x_sx $y_sx

# ---------------------------------------------------------------------------
# Left block: reference, cascode and dump device
# ---------------------------------------------------------------------------
# MC below the channel, its N7 columns on the N7 track; MR below MC, the
# two sharing the XR column line. MQD above the channel, its gate and
# source on the VSS bus.

set r_wd    [expr {2 * $r_l + 3 * $vn::sd}]
set r_x0    [expr {$x_lb - $r_wd}]
set c_x0    [expr {$r_x0 + $r_l - $c_l}]
set c_top   [expr {-$ch - 0.55}]
set c_bot   [expr {$c_top - $c_w}]
set r_top   [expr {$c_bot - 1.42}]
set r_bot   [expr {$r_top - $r_w}]
set x_xr    [expr {$r_x0 + $vn::sd + $r_l + $vn::sd / 2}]
if {$r_bot - 0.8 < -$ring_y} {error "the reference and cascode do not fit below the channel"}
set y_n7    [row_y B $track(B,N7)]

# cascode
vn::placed $c_x0 $c_bot 1 1 {
    set r [vn::row p 0 $c_w $c_l 2]
    lassign [dict get $r column] c0 c1 c2
    lassign [dict get $r gate] g0 g1
    vn::rect poly [expr {$g0 - $c_l / 2}] -0.58 [expr {$g1 + $c_l / 2}] -0.25
    foreach g [list $g0 $g1] {
        vn::rect poly [expr {$g - $c_l / 2}] -0.25 [expr {$g + $c_l / 2}] 0
    }
    vn::crect pc $g0 -0.415 $vn::cont
    vn::rect li [expr {$g0 - 0.095}] -0.58 [expr {$g0 + 0.095}] -0.25
    mcon $g0 -0.415
    vn::via1 $g0 -0.415
    vn::pin VBC metal2 [expr {$g0 - 0.16}] -0.575 [expr {$g0 + 0.16}] -0.255
    foreach c [list $c0 $c2] {vn::column_stub $c $c_w [expr {$y_n7 - $c_bot}]}
    vn::mcon_strip $c1 0.08 [expr {$c_w - 0.08}]
}

# reference mirror
vn::placed $r_x0 $r_bot 1 1 {
    set r [vn::row p 0 $r_w $r_l 2]
    lassign [dict get $r column] c0 c1 c2
    lassign [dict get $r gate] g0 g1
    set t [expr {$r_w + 0.25}]
    vn::rect poly [expr {$g0 - $r_l / 2}] $t [expr {$g1 + $r_l / 2}] [expr {$t + 0.33}]
    foreach g [list $g0 $g1] {
        vn::rect poly [expr {$g - $r_l / 2}] $r_w [expr {$g + $r_l / 2}] $t
    }
    set yc [expr {$t + 0.165}]
    vn::crect pc $g0 $yc $vn::cont
    vn::rect li [expr {$g0 - 0.095}] $t [expr {$g0 + 0.095}] [expr {$t + 0.33}]
    mcon $g0 $yc
    vn::via1 $g0 $yc
    vn::pin VBP metal2 [expr {$g0 - 0.16}] [expr {$yc - 0.16}] [expr {$g0 + 0.16}] [expr {$yc + 0.16}]
    vn::mcon_strip $c1 0.08 [expr {$r_w - 0.08}]

    # sources to the ring on local interconnect below the row
    vn::rect li [expr {$c0 - 0.085}] -0.45 [expr {$c0 + 0.085}] 0
    vn::rect li [expr {$c2 - 0.085}] -0.45 [expr {$c2 + 0.085}] 0
    vn::rect li [expr {$c0 - 0.085}] -0.45 [expr {$c2 + 0.085}] -0.28
}
wire1 $x_xr [expr {$r_top - 0.2}] $x_xr [expr {$c_bot + 0.2}]

# dump device
set d_x0  [expr {$x_lb - 0.87}]
set d_bot [expr {$ch + 1.05}]
vn::placed $d_x0 $d_bot 1 1 {
    vn::row p 0 $q_w $q_l 1
    vn::gate_head 0.435 $q_l 0 -1
    mcon 0.435 -0.415
    vn::mcon_strip 0.18 0.08 [expr {$q_w - 0.08}]
    vn::column_stub 0.69 $q_w [expr {$y_sd - $d_bot}]
    vn::rect metal1 0.065 [expr {-$d_bot}] 0.55 -0.25
    vn::rect metal1 0.065 -0.3 0.295 0.1
}

# ---------------------------------------------------------------------------
# Tracks and risers
# ---------------------------------------------------------------------------

foreach row {A B} {
    foreach name [array names track $row,*] {
        set net [lindex [split $name ,] 1]
        set x1 [expr {-$x_span}]
        set x2 $x_span
        switch -glob $net {
            D*  {set x2 [expr {$xs0 + 0.85}]}
            S   {set x2 [expr {$x_s + 0.23}]}
            SX  {set x2 [expr {$x_sx + 0.23}]}
            SD  {set x2 [expr {$x_sd + 0.23}]; set x1 [expr {$d_x0 + 0.53}]}
            TS  {set x2 [expr {$xs0 + $xn + 0.595}]}
            N7  {if {$row eq "B"} {set x1 [expr {$c_x0 + 0.02}]}}
        }
        vn::track [row_y $row $track($name)] $x1 $x2
    }
}

for {set k 0} {$k < 8} {incr k} {
    set x  [expr {-10.5 + 3.0 * $k}]
    set ya [row_y A $track(A,N$k)]
    set yb [row_y B $track(B,N$k)]
    vn::riser $x [expr {$yb - 0.17}] [expr {$ya + 0.17}]
    vn::via2 $x $ya
    vn::via2 $x $yb
}

# ---------------------------------------------------------------------------
# VSS bus, rings and ports
# ---------------------------------------------------------------------------
# The bus runs on metal1 over the gate heads and on metal2 past the sign
# switches at both ends, to MQD on the left and across the N+ ring to the
# P+ ring on the right. Under it an N+ tap stripe, joined to the ring's
# left side, holds every PMOS diffusion within the 15 um of LU.3; it stops
# short of the TS inverter.

set vss_l [expr {$d_x0 - 0.5}]
set vss_h [expr {$ch - 0.415 + 0.145}]
vn::rect metal1 [expr {-$row_half + 0.2}] [expr {-$vss_h}] [expr {$row_half - 0.2}] $vss_h
vn::rect metal1 $vss_l [expr {-$vss_h}] [expr {$x_lb + 0.3}] $vss_h
vn::via1 [expr {$row_half - 0.4}] 0
vn::via1 [expr {-$row_half + 0.4}] 0
vn::via1 [expr {$x_lb + 0.1}] 0
vn::track 0 [expr {$row_half - 0.56}] [expr {$p_ring1 + 0.33}]
vn::track 0 [expr {$x_lb - 0.06}] [expr {-$row_half + 0.56}]
vn::via1 [expr {$p_ring1 + 0.17}] 0

# The P+ implant reaches 0.125 um past its ring, the well 0.18 um past the
# N+ ring; the cell's box is set even about x = 0 from those edges.
set ring_top [expr {$ring_y + $vn::ring_w}]
set cell_x   [expr {$p_ring2 + 0.125}]
set cell_y   [expr {$ring_top + 0.18}]
set n_left   [expr {-$cell_x + 0.18}]
vn::ring n $n_left [expr {-$ring_top}] $n_ring $ring_top
vn::rect nwell [expr {-$cell_x}] [expr {-$cell_y}] [expr {$n_ring + 0.18}] $cell_y
vn::ring p $p_ring1 [expr {-$cell_y + 0.125}] $p_ring2 [expr {$cell_y - 0.125}]

set tap_r [expr {$x_q + 1.38}]
vn::rect nsubdiff $n_left -0.17 $tap_r 0.17
vn::rect li $n_left -0.17 $tap_r 0.17
vn::rect nsubdiffc [expr {$n_left + $vn::ring_w + 0.12}] -0.085 [expr {$tap_r - 0.12}] 0.085

# MR sources reach the ring's left side
vn::rect li [expr {$n_left + 0.1}] [expr {$r_bot - 0.45}] [expr {$r_x0 + 0.1}] [expr {$r_bot - 0.28}]

vn::pin VDD metal1 $n_left -10.0 [expr {$n_left + $vn::ring_w}] -9.6
vn::pin VSS metal1 [expr {$vss_l + 0.1}] -0.3 [expr {$vss_l + 0.5}] 0.3
vn::pin OUTP metal2 [expr {$x_q + 0.53}] [expr {$y_out - 0.16}] [expr {$x_q + 0.85}] [expr {$y_out + 0.16}]
vn::pin OUTM metal2 [expr {-$x_q - 0.85}] [expr {$y_out - 0.16}] [expr {-$x_q - 0.53}] [expr {$y_out + 0.16}]

puts [format "layout vn_trim: box %.3f x %.3f um, %.0f um2" [expr {2 * $cell_x}] [expr {2 * $cell_y}] \
    [expr {4 * $cell_x * $cell_y}]]

vn::finish vn_trim $build

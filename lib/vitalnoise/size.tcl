# ---------------------------------------------------------------------------
# size.tcl: sizing of the latch and bias from the device tables
# ---------------------------------------------------------------------------
# Relations of "A True Random Number Generator with Time Multiplexed Sources
# of Randomness" (Sec. 3.1, eq. (9) to (12)) evaluated with table values, and
# the bias chain at the reset point (CLK high, outputs shorted by MN6).

namespace eval vitalnoise::size {
    variable boltzmann 1.380649e-23
    variable charge    1.602176634e-19

    # start of the paper (Sec. 3.1, Tab. 1)
    variable paper {
        pair_w     5.0
        pair_l     0.5
        load_w     5.0
        load_l     0.5
        i_ref      1.0e-6
        vin_ratio  1
        tail_ratio 4
    }

    # design inputs of each kit. extraction is the ratio of the decision time
    # of the extracted cells to that of the schematic, 2.05 to 2.30 over the
    # corners for the drawn latch (doc/sky130/departures.rst, Sec. 4); it is
    # applied to the output capacitance.
    variable design {
        sky130 {
            fingers           4
            mirror_l          1.0
            cascode_l         0.5
            mirror_widths     {3.0 4.0 5.0 6.0}
            cascode_widths    {3.0 4.0 5.0 6.0}
            mirror_fingers    2
            cascode_fingers   4
            reset_l           0.15
            reset_widths      {1.0 2.0 3.0 4.0 5.0 6.0 7.0 8.0}
            reset_ratio_min   1.1
            reset_shift       0.029
            level_w           0.42
            level_lengths     {4.0 6.0 8.0}
            mn8_l             0.5
            mn3_w             1.0
            mn3_lengths       {0.5 1.0 2.0 4.0}
            vin_max           0.020
            margin_min        4.0
            margin_guard      0.25
            headroom_corners  {ss_lv_cold sf_lv_cold}
            c_bench           20e-15
            extraction        2.2
            v_resolve         0.3
            v_decide          10e-6
            systematic        50e-6
            trim_units        {{16 8}}
            trim_min_w        0.42
            trim_switch       {0.42 0.15}
            trim_sign_l       0.15
            trim_sign_drop    1.0
            trim_sign_max     12.0
            trim_dump         {1.0 0.15}
            trim_clamp        {8.0 0.15}
            trim_inverter     {0.42 0.42 0.15}
            trim_ref_coverage 2.0
            trim_gain_span    0.3
            trim_gain_halvings 11
        }
    }
}

proc vitalnoise::size::design {kit} {
    variable design
    if {![dict exists $design $kit]} {error "size: no design inputs for kit '$kit'"}
    dict get $design $kit
}

proc vitalnoise::size::thermal_voltage {corner} {
    variable boltzmann
    variable charge
    expr {$boltzmann * ([dict get $corner temp] + 273.15) / $charge}
}

# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------

# Fingers against the tables' reference width. A saturated device takes
# the model's threshold difference as a shift of its gate voltage; a device
# in triode, whose current the narrow-width mobility also moves, takes the
# ratio of currents at its bias. Each role is one {role kind finger l mode
# vgs vds vsb}; one ngspice run a corner measures all of them.
proc vitalnoise::size::prepare_shifts {kit corner_name roles} {
    variable shift
    variable measured
    set missing {}
    foreach r $roles {
        set bias [lmap v [lrange $r 5 7] {format %.3f $v}]
        set key [join [list $kit $corner_name {*}[lrange $r 1 3] {*}$bias] ,]
        if {![info exists measured($key)]} {lappend missing $r $key}
    }
    if {[llength $missing]} {
        set dir [file join $vitalnoise::root build $kit size shifts $corner_name]
        set devices [lmap {r key} $missing {concat [lrange $r 1 3] [lrange $r 5 7]}]
        set values [vitalnoise::tables::vth_shifts $kit $corner_name $devices $dir]
        foreach {r key} $missing v $values {set measured($key) $v}
    }
    foreach r $roles {
        lassign $r role kind finger l mode
        set bias [lmap v [lrange $r 5 7] {format %.3f $v}]
        set key [join [list $kit $corner_name {*}[lrange $r 1 3] {*}$bias] ,]
        set shift($kit,$corner_name,$role) [list $kind $finger $l $mode {*}$measured($key)]
    }
}

proc vitalnoise::size::shift {kit corner_name role} {
    variable shift
    if {![info exists shift($kit,$corner_name,$role)]} {
        error "size: no finger correction for $role at $corner_name"
    }
    return $shift($kit,$corner_name,$role)
}

# Table point of a device of total width w by its gate voltage; with a
# role, corrected for the role's finger width
proc vitalnoise::size::device {kit corner kind w l vgs vds vsb {role ""}} {
    set name [dict get $corner name]
    set dv 0.0
    set factor 1.0
    if {$role ne ""} {
        lassign [shift $kit $name $role] rkind finger rl mode rdv rfactor
        if {$rkind ne $kind || $rl != $l} {
            error "size: $role is a $rkind of L = $rl, not a $kind of L = $l"
        }
        if {$mode eq "vth"} {set dv $rdv} else {set factor $rfactor}
    }
    set p [vitalnoise::lookup::at $kit $name $kind $l [expr {$vgs - $dv}] $vds $vsb]
    dict set p vgs $vgs
    dict set p vth [expr {[dict get $p vth] + $dv}]
    foreach c {id gm gds gmbs sth sfl} {dict set p $c [expr {$factor * [dict get $p $c]}]}
    vitalnoise::lookup::scale $p $w
}

# Table point of a device of total width w carrying the current id; vds
# "diode" ties the drain to the gate. Bisection on VGS over the sweep.
proc vitalnoise::size::at_current {kit corner kind w l id vds vsb {finger ""}} {
    set ns [vitalnoise::load_kit $kit]
    lassign [dict get [set ${ns}::sweep] vgs] low high
    set f {{kit corner kind w l vgs vds vsb finger} {
        if {$vds eq "diode"} {set vds $vgs}
        vitalnoise::size::device $kit $corner $kind $w $l $vgs $vds $vsb $finger
    }}
    set dv 0.0
    if {$finger ne ""} {
        lassign [shift $kit [dict get $corner name] $finger] - - - mode rdv
        if {$mode eq "vth"} {set dv $rdv}
    }
    set low [expr {max($low, 0.05) + max($dv, 0.0)}]
    set high [expr {$high + min($dv, 0.0)}]
    set p [apply $f $kit $corner $kind $w $l $high $vds $vsb $finger]
    if {[dict get $p id] < $id} {
        error "size: $kind W=$w L=$l cannot carry [format %.3g $id] A at [dict get $corner name]"
    }
    for {set i 0} {$i < 40} {incr i} {
        set mid [expr {0.5 * ($low + $high)}]
        set p [apply $f $kit $corner $kind $w $l $mid $vds $vsb $finger]
        if {[dict get $p id] < $id} {set low $mid} else {set high $mid}
    }
    return $p
}

# Drain voltage at which a device in triode carries id (bisection on VDS)
proc vitalnoise::size::triode_drop {kit corner kind w l vgs id vsb {finger ""}} {
    set ns [vitalnoise::load_kit $kit]
    set grid [dict get [set ${ns}::sweep] vds]
    set low [lindex $grid 0]
    set high [lindex $grid end]
    set p [device $kit $corner $kind $w $l $vgs $low $vsb $finger]
    if {[dict get $p id] > $id} {
        # below the first grid point the channel is a plain conductance
        return [expr {$low * $id / [dict get $p id]}]
    }
    for {set i 0} {$i < 40} {incr i} {
        set mid [expr {0.5 * ($low + $high)}]
        set p [device $kit $corner $kind $w $l $vgs $mid $vsb $finger]
        if {[dict get $p id] < $id} {set low $mid} else {set high $mid}
    }
    expr {0.5 * ($low + $high)}
}

# ---------------------------------------------------------------------------
# Relations
# ---------------------------------------------------------------------------

# Input offset, eq. (9) taken statistically: the sigma of the pair's and
# the loads' threshold differences, the loads referred to the input by
# gm_load / gm_pair, and both current-factor differences by ID / gm_pair.
# Arguments are the sigmas of one device.
proc vitalnoise::size::offset_sigma {pair_vth pair_beta load_vth load_beta gm_pair gm_load id} {
    set n [expr {$gm_load / $gm_pair}]
    set v [expr {$id / $gm_pair}]
    expr {sqrt(2.0 * ($pair_vth ** 2 + ($n * $load_vth) ** 2 \
        + ($v * $pair_beta) ** 2 + ($v * $load_beta) ** 2))}
}

# Input-referred density of eq. (12) in the paper's form, V^2/Hz: gamma,
# the mobility ratio as gm_load / gm_pair, and Kf / (W L Cox^2) of each side
proc vitalnoise::size::paper_density {temp gamma gm_pair gm_load flicker_pair flicker_load f} {
    variable boltzmann
    set kelvin [expr {$temp + 273.15}]
    expr {2.0 * (4.0 * $boltzmann * $kelvin * $gamma / $gm_pair * (1.0 + $gm_load / $gm_pair) \
        + ($flicker_pair + $flicker_load) / $f)}
}

# The same density from the tables' drain-current noise of one pair device
# and one load, V^2/Hz: white part and 1/f part at 1 Hz
proc vitalnoise::size::input_density {sth_pair sth_load sfl_pair sfl_load gm_pair} {
    set g2 [expr {double($gm_pair) ** 2}]
    list [expr {2.0 * ($sth_pair + $sth_load) / $g2}] [expr {2.0 * ($sfl_pair + $sfl_load) / $g2}]
}

# Regeneration: tau = C / g with g = gm_load - g_out, and the time from
# release until the outputs part by v_resolve under an input v_in,
# tau ln(v_resolve g / (gm_pair v_in) + 1)
proc vitalnoise::size::decision_time {c gm_load g_out gm_pair v_resolve v_in} {
    # loads that cannot overcome the output conductance never decide
    set g [expr {$gm_load - $g_out}]
    if {$g <= 0} {return [list Inf Inf]}
    set tau [expr {$c / $g}]
    list $tau [expr {$tau * log($v_resolve * $g / ($gm_pair * $v_in) + 1.0)}]
}

# sigma_n at the input: white noise over the regeneration's noise
# bandwidth 1 / (4 tau), 1/f noise from f_low up to that bandwidth, and the
# kT/C that MN6 leaves on the outputs at release (2 kT / C across the
# outputs), referred to the input by g / gm_pair. MN6's channel noise is
# not counted, because the switch is off while the bit is decided.
proc vitalnoise::size::sigma_n {white flicker tau f_low c g gm_pair temp {ef 1.0}} {
    variable boltzmann
    set band [expr {$tau == Inf ? 0.0 : 1.0 / (4.0 * $tau)}]
    set thermal [expr {$white * $band}]

    # the 1/f part falls as f^-ef
    if {$band <= $f_low} {
        set one_over_f 0.0
    } elseif {abs($ef - 1.0) < 1e-9} {
        set one_over_f [expr {$flicker * log($band / $f_low)}]
    } else {
        set one_over_f [expr {$flicker * ($band ** (1.0 - $ef) - $f_low ** (1.0 - $ef)) / (1.0 - $ef)}]
    }
    set ktc [expr {2.0 * $boltzmann * ($temp + 273.15) / $c * ($g / $gm_pair) ** 2}]
    dict create sigma [expr {sqrt($thermal + $one_over_f + $ktc)}] \
        thermal [expr {sqrt($thermal)}] flicker [expr {sqrt($one_over_f)}] ktc [expr {sqrt($ktc)}] \
        band $band
}

# VBC below VBP at which MN7 (gate at VDD, source at VBC, body at VSS)
# carries i_ref; its current falls as VBC rises
proc vitalnoise::size::level_shift {kit corner w l vbp i_ref} {
    set vdd [dict get $corner vdd]
    set low 0.0
    set high [expr {$vbp - 0.001}]
    for {set i 0} {$i < 40} {incr i} {
        set vbc [expr {0.5 * ($low + $high)}]
        set p [device $kit $corner nmos $w $l [expr {$vdd - $vbc}] [expr {$vbp - $vbc}] $vbc mn7]
        if {[dict get $p id] > $i_ref} {set low $vbc} else {set high $vbc}
    }
    if {$low == 0.0} {error "size: MN7 cannot carry [format %.3g $i_ref] A at [dict get $corner name]"}
    expr {0.5 * ($low + $high)}
}

# ---------------------------------------------------------------------------
# Bias chain
# ---------------------------------------------------------------------------
# From the reference branch down: MP1 at 1 uA sets VBP, MN7 in triode
# drops VBC below it, the cascodes sit one Vsg above VBC, and the tail node
# lies one pair Vsg above VIN. Margins are Vds - Vdsat in thermal voltages.

proc vitalnoise::size::operating_point {kit corner_name sizes} {
    set corner [vitalnoise::corner $kit $corner_name]
    set vdd [dict get $corner vdd]
    set vt [thermal_voltage $corner]
    set i_ref [dict get $sizes i_ref]
    set w1 [expr {[dict get $sizes bias.mirror_fingers] * [dict get $sizes bias.mirror_finger_w]}]
    set l1 [dict get $sizes bias.mirror_l]
    set w4 [expr {[dict get $sizes bias.cascode_fingers] * [dict get $sizes bias.cascode_finger_w]}]
    set l4 [dict get $sizes bias.cascode_l]
    set ratio [dict get $sizes tail_ratio]
    set wp [expr {[dict get $sizes latch.fingers] * [dict get $sizes latch.finger_w]}]
    set lp [dict get $sizes latch.l]
    set wn [expr {[dict get $sizes latch.load_fingers] * [dict get $sizes latch.load_finger_w]}]
    set ln [dict get $sizes latch.load_l]
    set fp [dict get $sizes latch.finger_w]
    set fn [dict get $sizes latch.load_finger_w]
    set f1 [dict get $sizes bias.mirror_finger_w]
    set f4 [dict get $sizes bias.cascode_finger_w]
    set w7 [dict get $sizes bias.mn7_w]
    set l7 [dict get $sizes bias.mn7_l]
    set w3 [dict get $sizes bias.mn3_w]
    set l3 [dict get $sizes bias.mn3_l]
    set w6 [dict get $sizes latch.reset_w]
    set l6 [dict get $sizes latch.reset_l]
    prepare_shifts $kit $corner_name [list \
        [list pair    pmos $fp $lp vth     0.9 0.3 0] \
        [list load    nmos $fn $ln vth     0.65 0.65 0] \
        [list mirror  pmos $f1 $l1 vth     1.0 0.3 0] \
        [list cascode pmos $f4 $l4 vth     1.0 0.3 0.3] \
        [list mn7     nmos $w7 $l7 current [expr {$vdd - 0.7}] 0.15 0.7] \
        [list mn3     nmos $w3 $l3 current $vdd 0.01 0]]

    # reference branch, iterated on the drop across MP1
    set vsd1 0.3
    for {set k 0} {$k < 6} {incr k} {
        set mp1 [at_current $kit $corner pmos $w1 $l1 $i_ref $vsd1 0 mirror]
        set vbp [expr {$vdd - [dict get $mp1 vgs]}]
        set vbc [level_shift $kit $corner $w7 $l7 $vbp $i_ref]
        if {$k == 1} {
            # MN7 again at the bias just found, as MN6 below
            prepare_shifts $kit $corner_name [list \
                [list mn7 nmos $w7 $l7 current [expr {$vdd - $vbc}] [expr {$vbp - $vbc}] $vbc]]
            set vbc [level_shift $kit $corner $w7 $l7 $vbp $i_ref]
        }
        set mp4 [at_current $kit $corner pmos $w4 $l4 $i_ref [expr {$vdd - $vsd1 - $vbp}] $vsd1 cascode]
        set x1 [expr {$vbc + [dict get $mp4 vgs]}]
        set vsd1 [expr {$vdd - $x1}]
    }
    set mp1 [at_current $kit $corner pmos $w1 $l1 $i_ref $vsd1 0 mirror]

    # outputs at the reset point: both loads diode-connected through MN6
    set reset_level {{kit corner wn ln current fn} {
        vitalnoise::size::at_current $kit $corner nmos $wn $ln $current diode 0 $fn
    }}

    # VIN branch: MN3 in triode with its gate at VDD
    set i_vin [expr {$i_ref * [dict get $sizes vin_ratio]}]
    set v_in [triode_drop $kit $corner nmos $w3 $l3 $vdd $i_vin 0 mn3]

    # tail: MP3 and MP6 are ratio times MP1 and MP4, iterated on the tail node
    set vsd3 $vsd1
    set v_tail [expr {$vdd - 0.5}]
    for {set k 0} {$k < 6} {incr k} {
        set mp3 [device $kit $corner pmos $w1 $l1 [dict get $mp1 vgs] $vsd3 0 mirror]
        set i_tail [expr {$ratio * [dict get $mp3 id]}]
        set load [apply $reset_level $kit $corner $wn $ln [expr {$i_tail / 2}] load]
        set v_reset [dict get $load vgs]
        set pair [at_current $kit $corner pmos $wp $lp [expr {$i_tail / 2}] \
            [expr {max(0.01, $v_tail - $v_reset)}] 0 pair]
        set v_tail [expr {$v_in + [dict get $pair vgs]}]
        set mp6 [at_current $kit $corner pmos $w4 $l4 [expr {$i_tail / $ratio}] \
            [expr {max(0.01, $vdd - $vsd3 - $v_tail)}] $vsd3 cascode]
        set x3 [expr {$vbc + [dict get $mp6 vgs]}]
        set vsd3 [expr {$vdd - $x3}]
    }

    # VIN branch cascode and mirror
    set mp2 $mp1
    set mp5 [at_current $kit $corner pmos $w4 $l4 $i_vin [expr {$x1 - $v_in}] $vsd1 cascode]

    # reset switch at the reset level, body at VSS; it conducts near its
    # threshold, so its correction is measured at this very bias
    prepare_shifts $kit $corner_name [list \
        [list mn6 nmos $w6 $l6 current [expr {$vdd - $v_reset}] 0.01 $v_reset]]
    set mn6 [device $kit $corner nmos $w6 $l6 [expr {$vdd - $v_reset}] 0.01 $v_reset mn6]
    set mn6b [device $kit $corner nmos $w6 $l6 [expr {$vdd - $v_reset}] 0.025 $v_reset mn6]

    # MN6 sits at VDS = 0, below the table's first drain voltage; near its
    # threshold gds falls as exp(-VDS / Vt), so it is extrapolated that way
    set g1 [dict get $mn6 gds]
    set g2 [dict get $mn6b gds]
    set g_reset [expr {$g1 * max(1.0, $g1 / $g2) ** (0.01 / 0.015)}]

    set margin {{vds vdsat vt} {expr {($vds - $vdsat) / $vt}}}
    dict create \
        vdd $vdd vt $vt i_ref $i_ref i_vin $i_vin i_tail $i_tail \
        v_in $v_in v_tail $v_tail v_reset $v_reset v_bp $vbp v_bc $vbc x1 $x1 x3 $x3 \
        gm_pair [dict get $pair gm] gm_load [dict get $load gm] \
        g_out [expr {[dict get $load gds] + [dict get $pair gds]}] \
        g_reset $g_reset reset_ratio [expr {2.0 * $g_reset / [dict get $load gm]}] \
        margin_mp1 [apply $margin $vsd1 [dict get $mp1 vdsat] $vt] \
        margin_mp2 [apply $margin $vsd1 [dict get $mp2 vdsat] $vt] \
        margin_mp3 [apply $margin $vsd3 [dict get $mp3 vdsat] $vt] \
        margin_mp4 [apply $margin [expr {$x1 - $vbp}] [dict get $mp4 vdsat] $vt] \
        margin_mp5 [apply $margin [expr {$x1 - $v_in}] [dict get $mp5 vdsat] $vt] \
        margin_mp6 [apply $margin [expr {$x3 - $v_tail}] [dict get $mp6 vdsat] $vt] \
        margin_mp8 [apply $margin [expr {$v_tail - $v_reset}] [dict get $pair vdsat] $vt] \
        pair $pair load $load mn6 $mn6 mp1 $mp1 mp4 $mp4
}

# ---------------------------------------------------------------------------
# Limits
# ---------------------------------------------------------------------------

# One spec row of the limits by name
proc vitalnoise::size::spec {limits name} {
    foreach row [dict get $limits spec] {
        if {[dict get $row name] eq $name} {return $row}
    }
    error "size: no spec row '$name' in the locked limits"
}

# ---------------------------------------------------------------------------
# Latch figures
# ---------------------------------------------------------------------------
# At one corner, from the operating point: offset (eq. (9)), input noise
# density (eq. (12)), regeneration and decision time, and sigma_n.

proc vitalnoise::size::latch_figures {kit corner_name sizes op targets} {
    set ns [vitalnoise::load_kit $kit]
    set corner [vitalnoise::corner $kit $corner_name]
    set d [design $kit]
    set pair [dict get $op pair]
    set load [dict get $op load]
    set mn6 [dict get $op mn6]
    set wp [expr {[dict get $sizes latch.fingers] * [dict get $sizes latch.finger_w]}]
    set wn [expr {[dict get $sizes latch.load_fingers] * [dict get $sizes latch.load_finger_w]}]

    # offset of the pair and loads
    set mp [${ns}::mismatch pmos $wp [dict get $sizes latch.l]]
    set mn [${ns}::mismatch nmos $wn [dict get $sizes latch.load_l]]
    set sigma_os [offset_sigma [dict get $mp vth] [dict get $mp beta] [dict get $mn vth] \
        [dict get $mn beta] [dict get $op gm_pair] [dict get $op gm_load] [dict get $pair id]]

    # capacitance of one output in the differential mode: load drain and
    # the opposite load's gate, the load's gate-drain twice, the pair's
    # drain, MN6 and the bench load; extraction adds wiring and dummies
    set c_devices [expr {[dict get $load cdd] + [dict get $load cgg] + [dict get $load cgd] \
        + [dict get $pair cdd] + [dict get $pair cgd] + [dict get $mn6 cdd]}]
    set c_schematic [expr {$c_devices + [dict get $d c_bench]}]
    set c_extracted [expr {$c_schematic * [dict get $d extraction]}]
    set g [expr {[dict get $op gm_load] - [dict get $op g_out]}]
    lassign [decision_time $c_extracted [dict get $op gm_load] [dict get $op g_out] \
        [dict get $op gm_pair] [dict get $d v_resolve] [dict get $targets v_decide]] tau t_decide

    # input noise and sigma_n, MN6 left out
    lassign [input_density [dict get $pair sth] [dict get $load sth] [dict get $pair sfl] \
        [dict get $load sfl] [dict get $op gm_pair]] white flicker
    # flicker exponent of each device alone at its bias, weighted by its share
    set dir [file join $vitalnoise::root build $kit size exponent $corner_name]
    set ef_pair [dict get [vitalnoise::tables::single $kit $corner_name pmos [dict get $sizes latch.l] \
        [dict get $pair vgs] [expr {[dict get $op v_tail] - [dict get $op v_reset]}] 0 \
        [file join $dir pair]] ef]
    set ef_load [dict get [vitalnoise::tables::single $kit $corner_name nmos \
        [dict get $sizes latch.load_l] [dict get $load vgs] [dict get $load vgs] 0 \
        [file join $dir load]] ef]
    set ef [expr {([dict get $pair sfl] * $ef_pair + [dict get $load sfl] * $ef_load) \
        / ([dict get $pair sfl] + [dict get $load sfl])}]
    set noise [sigma_n $white $flicker $tau [dict get $targets f_low] $c_extracted $g \
        [dict get $op gm_pair] [dict get $corner temp] $ef]

    lassign [decision_time $c_schematic [dict get $op gm_load] [dict get $op g_out] \
        [dict get $op gm_pair] [dict get $d v_resolve] [dict get $targets v_decide]] - t_schematic
    dict create sigma_os $sigma_os sigma_n [dict get $noise sigma] t_schematic $t_schematic \
        flicker_exponent $ef \
        noise_thermal [dict get $noise thermal] noise_flicker [dict get $noise flicker] \
        noise_ktc [dict get $noise ktc] band [dict get $noise band] \
        white_density $white flicker_density $flicker \
        c_devices $c_devices c_schematic $c_schematic c_extracted $c_extracted \
        tau $tau t_decide $t_decide
}

# ---------------------------------------------------------------------------
# Sizing
# ---------------------------------------------------------------------------

# Conductance of a reset switch of width w at VDS = 0 with its gate
# lowered by dv, as in operating_point
proc vitalnoise::size::reset_conductance {kit corner_name w l v_reset dv} {
    set corner [vitalnoise::corner $kit $corner_name]
    set vgs [expr {[dict get $corner vdd] - $v_reset - $dv}]
    prepare_shifts $kit $corner_name [list [list mn6 nmos $w $l current $vgs 0.01 $v_reset]]
    set g1 [dict get [device $kit $corner nmos $w $l $vgs 0.01 $v_reset mn6] gds]
    set g2 [dict get [device $kit $corner nmos $w $l $vgs 0.025 $v_reset mn6] gds]
    expr {$g1 * max(1.0, $g1 / $g2) ** (0.01 / 0.015)}
}

# Smallest candidate whose figure passes; the list of every candidate's
# figure is kept for the report
proc vitalnoise::size::first_passing {candidates script} {
    set tried {}
    foreach c $candidates {
        set figure [uplevel 1 [list apply [list candidate $script] $c]]
        lappend tried $c $figure
        if {[lindex $figure 0]} {return [list $c $tried]}
    }
    return [list "" $tried]
}

proc vitalnoise::size::size {kit} {
    variable paper
    set d [design $kit]
    set limits [vitalnoise::limits $kit]
    set corners [lmap c [vitalnoise::corners $kit] {dict get $c name}]

    # targets from the locked limits
    set decision [spec $limits decision_time]
    set bias_row [spec $limits raw_bias]
    set trim_row [spec $limits trimmed_yield]
    set targets [dict create \
        t_decide_max [expr {[dict get $decision max] * 1e-9}] \
        v_decide     [dict get $decision at vin_diff] \
        bit_rate     [dict get $bias_row at bit_rate] \
        decisions    [dict get $bias_row at decisions] \
        ratio_max    [dict get $trim_row at ratio_max] \
        trim_corners [dict get $trim_row corners]]
    dict set targets f_low [vitalnoise::noise::f_low $kit]

    # start: the paper's pair, loads and currents, the kit's finger plan
    set fingers [dict get $d fingers]
    set sizes [dict create \
        i_ref [dict get $paper i_ref] vin_ratio [dict get $paper vin_ratio] \
        tail_ratio [dict get $paper tail_ratio] \
        latch.fingers $fingers latch.finger_w [expr {[dict get $paper pair_w] / $fingers}] \
        latch.l [dict get $paper pair_l] \
        latch.load_fingers $fingers latch.load_finger_w [expr {[dict get $paper load_w] / $fingers}] \
        latch.load_l [dict get $paper load_l] \
        latch.reset_w [lindex [dict get $d reset_widths] end] latch.reset_l [dict get $d reset_l] \
        bias.mirror_fingers [dict get $d mirror_fingers] bias.mirror_l [dict get $d mirror_l] \
        bias.mirror_finger_w [lindex [dict get $d mirror_widths] 0] \
        bias.cascode_fingers [dict get $d cascode_fingers] bias.cascode_l [dict get $d cascode_l] \
        bias.cascode_finger_w [lindex [dict get $d cascode_widths] end] \
        bias.mn7_w [dict get $d level_w] bias.mn7_l [lindex [dict get $d level_lengths] end] \
        bias.mn8_w [dict get $d level_w] bias.mn8_l [dict get $d mn8_l] \
        bias.mn3_w [dict get $d mn3_w] bias.mn3_l [lindex [dict get $d mn3_lengths] 0]]
    set report [dict create]

    # MN3 in triode: the longest with VIN at most vin_max at every corner,
    # which leaves the pair's sources as low as the plan's 20 mV allows
    set vins {}
    foreach l [dict get $d mn3_lengths] {
        set worst 0.0
        foreach c $corners {
            set corner [vitalnoise::corner $kit $c]
            prepare_shifts $kit $c [list [list mn3 nmos [dict get $d mn3_w] $l current \
                [dict get $corner vdd] 0.01 0]]
            set v [triode_drop $kit $corner nmos [dict get $d mn3_w] $l [dict get $corner vdd] \
                [expr {[dict get $sizes i_ref] * [dict get $sizes vin_ratio]}] 0 mn3]
            set worst [expr {max($worst, $v)}]
        }
        lappend vins $l $worst
        if {$worst <= [dict get $d vin_max]} {dict set sizes bias.mn3_l $l}
    }
    dict set report mn3 $vins

    # mirror unit, cascode unit and MN7 together: of the combinations that
    # leave margin_min and the prediction's guard on every saturated device
    # at the headroom corners, the one of least mirror and cascode area
    # (both are twelve units of W x L = W x 1 um and 2W x 0.5 um), then of
    # most margin
    set grid {}
    set best ""
    set fallback ""
    foreach wm [dict get $d mirror_widths] {
        foreach wc [dict get $d cascode_widths] {
            foreach l [dict get $d level_lengths] {
                dict set sizes bias.mirror_finger_w $wm
                dict set sizes bias.cascode_finger_w $wc
                dict set sizes bias.mn7_l $l
                set least 1e9
                foreach c [dict get $d headroom_corners] {
                    if {[catch {operating_point $kit $c $sizes} op]} {
                        set least -1e9
                        break
                    }
                    foreach m {mp1 mp2 mp3 mp4 mp5 mp6 mp8} {
                        set least [expr {min($least, [dict get $op margin_$m])}]
                    }
                }
                lappend grid [list $wm $wc $l $least]
                if {$fallback eq "" || $least > [lindex $fallback 4]} {
                    set fallback [list [expr {$wm + $wc}] $wm $wc $l $least]
                }
                if {$least < [dict get $d margin_min] + [dict get $d margin_guard]} continue
                set area [expr {$wm + $wc}]
                if {$best eq "" || $area < [lindex $best 0]
                        || ($area == [lindex $best 0] && $least > [lindex $best 4])} {
                    set best [list $area $wm $wc $l $least]
                }
            }
        }
    }
    # without a combination that meets the margin, the one of most margin
    # is taken and the shortfall reported; vitalnoise check holds the
    # simulated margins to the floor
    if {$best eq ""} {
        if {$fallback eq "" || [lindex $fallback 4] <= -1e9} {
            error "size: no mirror, cascode and MN7 bias the chain at\
                [join [dict get $d headroom_corners] { and }]"
        }
        set best $fallback
        dict lappend report shortfall [format "least margin %.2f thermal voltages at %s" \
            [lindex $best 4] [join [dict get $d headroom_corners] { and }]]
    }
    lassign $best - wm wc l
    dict set sizes bias.mirror_finger_w $wm
    dict set sizes bias.cascode_finger_w $wc
    dict set sizes bias.mn7_l $l
    dict set report mirror $grid

    # MN6 at ss_lv_cold, body at VSS: twice its conductance at least
    # reset_ratio_min times the load gm after a threshold shift of
    # reset_shift
    set cold [lindex [dict get $d headroom_corners] 0]
    set op [operating_point $kit $cold $sizes]
    set v_reset [dict get $op v_reset]
    set gm_load [dict get $op gm_load]
    lassign [first_passing [dict get $d reset_widths] [format {
        set g [vitalnoise::size::reset_conductance %s %s $candidate %s %s %s]
        set ratio [expr {2.0 * $g / %s}]
        list [expr {$ratio >= %s}] $ratio
    } $kit $cold [dict get $d reset_l] $v_reset [dict get $d reset_shift] $gm_load \
        [dict get $d reset_ratio_min]]] chosen tried
    if {$chosen eq ""} {
        set chosen [lindex [dict get $d reset_widths] end]
        dict lappend report shortfall "MN6 of [number $chosen] um does not reach the reset ratio at $cold"
    }
    dict set sizes latch.reset_w $chosen
    dict set report mn6 $tried

    # every corner with the final sizes
    set figures [dict create]
    foreach c $corners {
        set op [operating_point $kit $c $sizes]
        dict set figures $c [dict merge $op [latch_figures $kit $c $sizes $op $targets]]
    }
    list $sizes $figures $report $targets
}

# ---------------------------------------------------------------------------
# Netlists and sizes file
# ---------------------------------------------------------------------------
# Each finger is an instance of its own, lettered a, b, c, as the layout
# draws them.

proc vitalnoise::size::fingers {name count d g s b model w l} {
    set lines {}
    for {set i 0} {$i < $count} {incr i} {
        set suffix [expr {$count == 1 ? "" : [format %c [expr {97 + $i}]]}]
        lappend lines [format "X%s%s %s %s %s %s %s w=%s l=%s" $name $suffix $d $g $s $b $model \
            [number $w] [number $l]]
    }
    return $lines
}

# A size as the netlists write it: no trailing zeros beyond one decimal
proc vitalnoise::size::number {x} {
    set text [format %.4f $x]
    regsub {0+$} $text "" text
    regsub {\.$} $text "" text
    return $text
}

proc vitalnoise::size::latch_netlist {kit sizes} {
    set ns [vitalnoise::load_kit $kit]
    set p [dict get [set ${ns}::devices] pmos model]
    set n [dict get [set ${ns}::devices] nmos model]
    set fp [dict get $sizes latch.fingers]
    set fn [dict get $sizes latch.load_fingers]
    set lines [list \
        "* vn_latch: generated by bin/vitalnoise size $kit (lib/vitalnoise/size.tcl); do not edit" \
        "* metastable latch, PMOS pair and cross-coupled NMOS loads" \
        ".subckt vn_latch VSS TAIL INP INM CLK OUTP OUTM NW"]
    lappend lines {*}[fingers MP8 $fp OUTM INP TAIL NW $p [dict get $sizes latch.finger_w] [dict get $sizes latch.l]]
    lappend lines {*}[fingers MP9 $fp OUTP INM TAIL NW $p [dict get $sizes latch.finger_w] [dict get $sizes latch.l]]
    lappend lines {*}[fingers MN4 $fn OUTM OUTP VSS VSS $n [dict get $sizes latch.load_finger_w] [dict get $sizes latch.load_l]]
    lappend lines {*}[fingers MN5 $fn OUTP OUTM VSS VSS $n [dict get $sizes latch.load_finger_w] [dict get $sizes latch.load_l]]
    lappend lines {*}[fingers MN6 1 OUTP CLK OUTM VSS $n [dict get $sizes latch.reset_w] [dict get $sizes latch.reset_l]]
    lappend lines ".ends vn_latch"
    join $lines \n
}

proc vitalnoise::size::bias_netlist {kit sizes} {
    set ns [vitalnoise::load_kit $kit]
    set p [dict get [set ${ns}::devices] pmos model]
    set n [dict get [set ${ns}::devices] nmos model]
    set fm [dict get $sizes bias.mirror_fingers]
    set fc [dict get $sizes bias.cascode_fingers]
    set ratio [dict get $sizes tail_ratio]
    set wm [dict get $sizes bias.mirror_finger_w]
    set lm [dict get $sizes bias.mirror_l]
    set wc [dict get $sizes bias.cascode_finger_w]
    set lc [dict get $sizes bias.cascode_l]
    set lines [list \
        "* vn_bias: generated by bin/vitalnoise size $kit (lib/vitalnoise/size.tcl); do not edit" \
        "* cascoded reference mirror and input-node device; MN7 drops VBP to VBC" \
        "* for the wide-swing cascode, MN8 keeps VBC off the IREF pin" \
        ".subckt vn_bias VDD VSS IREF VIN TAIL VBP VBC"]
    lappend lines {*}[fingers MP1 $fm X1 VBP VDD VDD $p $wm $lm]
    lappend lines {*}[fingers MP4 $fc VBP VBC X1 VDD $p $wc $lc]
    lappend lines {*}[fingers MN7 1 VBP VDD VBC VSS $n [dict get $sizes bias.mn7_w] [dict get $sizes bias.mn7_l]]
    lappend lines {*}[fingers MN8 1 VBC VDD IREF VSS $n [dict get $sizes bias.mn8_w] [dict get $sizes bias.mn8_l]]
    lappend lines {*}[fingers MP2 [expr {$fm * [dict get $sizes vin_ratio]}] X2 VBP VDD VDD $p $wm $lm]
    lappend lines {*}[fingers MP5 [expr {$fc * [dict get $sizes vin_ratio]}] VIN VBC X2 VDD $p $wc $lc]
    lappend lines {*}[fingers MN3 1 VIN VDD VSS VSS $n [dict get $sizes bias.mn3_w] [dict get $sizes bias.mn3_l]]
    lappend lines {*}[fingers MP3 [expr {$fm * $ratio}] X3 VBP VDD VDD $p $wm $lm]
    lappend lines {*}[fingers MP6 [expr {$fc * $ratio}] TAIL VBC X3 VDD $p $wc $lc]
    lappend lines ".ends vn_bias"
    join $lines \n
}

# vn_trim: the M-2M ladder of lib/vitalnoise/trim.tcl in PMOS units with
# their gates at VSS, fed by a copy of the reference mirror (gate VBP) and
# its cascode (gate VBC). Node k feeds bit k through its shunt unit and
# node k-1 through two units in parallel; node 0 feeds the termination,
# which is dumped. Bit k's current goes to the bus S when T<k> is 1 and to
# the dump bus SD otherwise; S goes to OUTP when TS is 1 and to OUTM
# otherwise. SD reaches VSS through a PMOS diode, so that a bit's drain
# sits well below its node on either path.
#
# SX copies the capacitance of S with switches that are always off, and
# the output that S does not feed is joined to SX, so both outputs are
# loaded alike whatever TS is. Without SX the bus alone offset the latch
# by +-0.23 mV at tt with the code at zero. The far side of SX's switches
# is at VSS, well below SX, because from VDD they leaked 0.7 nA into that
# output at tt.
#
# The sign switches are NMOS with the gate at VDD when on: in reset they
# hold S near the reset level, under the ladder's lowest node. A PMOS
# switch, gate at 0 V, held S one PMOS Vsg up (1.05 V at ss_lv_cold at
# full scale, 86 mV under node 0) and let it follow a rising output to
# the tail node, which took the fed shunts out of saturation; the ladder's
# nodes, about 1 pF at a few nA, then carried each decision into the next
# (721 uV at full scale at ss_lv_cold). The NMOS diodes MLS (S to SX) and
# MLX (SX to S) clamp the bus of the output that rises to one Vgs over the
# bus of the output that falls, so that every shunt stays saturated; at
# 1.5 V the switch cuts off and MLS takes the DAC's current, at 1.8 V and
# more the diodes also carry part of the latch's high-side current. In
# reset both buses sit at the reset level and the diodes are off. Diodes
# to VSS in their place conducted at the reset level, and with the
# switch's drop that took 11 % of the full scale at ss_lv_cold.
proc vitalnoise::size::trim_netlist {kit sizes trim} {
    set ns [vitalnoise::load_kit $kit]
    set p [dict get [set ${ns}::devices] pmos model]
    set n [dict get [set ${ns}::devices] nmos model]
    set bits [dict get $trim trim_nbits]
    set uw [dict get $trim trim_unit_w]
    set ul [dict get $trim trim_unit_l]
    set fm [dict get $sizes bias.mirror_fingers]
    set wr [dict get $trim trim_reference_finger_w]
    set shunts [dict get $trim trim_shunt_w]
    if {[llength $shunts] != $bits} {
        error "size $kit: [llength $shunts] shunt widths for a DAC of $bits bits"
    }
    foreach name {switch_w switch_l sign_w sign_l dump_w dump_l clamp_w clamp_l inverter_wn inverter_wp
            inverter_l} {
        set $name [dict get $trim trim_$name]
    }
    set pins [vitalnoise::trim_pins $bits]
    set top N[expr {$bits - 1}]
    set lines [list \
        "* vn_trim: generated by bin/vitalnoise size $kit (lib/vitalnoise/size.tcl); do not edit" \
        "* sign-magnitude M-2M current DAC of $bits bits; TS = 1 feeds OUTP, TS = 0 feeds OUTM" \
        ".subckt vn_trim VDD VSS VBP VBC [join $pins] TS OUTP OUTM"]

    # reference copy and ladder
    lappend lines {*}[fingers MR $fm XR VBP VDD VDD $p $wr [dict get $sizes bias.mirror_l]]
    lappend lines {*}[fingers MC $fm $top VBC XR VDD $p [dict get $sizes bias.cascode_finger_w] \
        [dict get $sizes bias.cascode_l]]
    for {set k [expr {$bits - 1}]} {$k >= 0} {incr k -1} {
        lappend lines {*}[fingers MS$k 1 D$k VSS N$k VDD $p [lindex $shunts $k] $ul]
        if {$k > 0} {
            lappend lines {*}[fingers MA$k 2 N[expr {$k - 1}] VSS N$k VDD $p $uw $ul]
        }
    }
    lappend lines {*}[fingers MT 1 SD VSS N0 VDD $p $uw $ul]

    # bit switches and their inverters
    for {set k [expr {$bits - 1}]} {$k >= 0} {incr k -1} {
        lappend lines {*}[fingers MW$k 1 S T${k}B D$k VDD $p $switch_w $switch_l]
        lappend lines {*}[fingers MD$k 1 SD T$k D$k VDD $p $switch_w $switch_l]
        lappend lines {*}[fingers MIP$k 1 T${k}B T$k VDD VDD $p $inverter_wp $inverter_l]
        lappend lines {*}[fingers MIN$k 1 T${k}B T$k VSS VSS $n $inverter_wn $inverter_l]
    }

    # sign switches, dump and clamps
    lappend lines {*}[fingers MQP 1 S TS OUTP VSS $n $sign_w $sign_l]
    lappend lines {*}[fingers MQM 1 S TSB OUTM VSS $n $sign_w $sign_l]
    lappend lines {*}[fingers MQD 1 VSS VSS SD VDD $p $dump_w $dump_l]
    lappend lines {*}[fingers MLS 1 S S SX VSS $n $clamp_w $clamp_l]

    # matching bus
    lappend lines {*}[fingers MXP 1 SX TSB OUTP VSS $n $sign_w $sign_l]
    lappend lines {*}[fingers MXM 1 SX TS OUTM VSS $n $sign_w $sign_l]
    lappend lines {*}[fingers MLX 1 SX SX S VSS $n $clamp_w $clamp_l]
    for {set k [expr {$bits - 1}]} {$k >= 0} {incr k -1} {
        lappend lines {*}[fingers MX$k 1 SX VDD VSS VDD $p $switch_w $switch_l]
    }
    lappend lines {*}[fingers MIPS 1 TSB TS VDD VDD $p $inverter_wp $inverter_l]
    lappend lines {*}[fingers MINS 1 TSB TS VSS VSS $n $inverter_wn $inverter_l]
    lappend lines ".ends vn_trim"
    join $lines \n
}

# The arrays of a sizes file as a dict of sizes, predicted and trim. The
# file is generated Tcl and runs in a safe interpreter in which only array
# is left, so that a stray command fails instead of running.
proc vitalnoise::size::read_arrays {file} {
    set interp [interp create -safe]
    foreach command [$interp eval {info commands}] {
        if {$command ne "array"} {$interp hide $command}
    }
    try {
        if {[catch {$interp eval [vitalnoise::read_file $file]} message]} {
            error "$file cannot be read: $message"
        }
        set result [dict create]
        foreach name {sizes predicted trim} {
            dict set result $name [$interp eval [list array get $name]]
        }
    } finally {
        interp delete $interp
    }
    return $result
}

# build/KIT/sizes.tcl: sizes for the layout generators, the predicted
# operating point and latch figures of each corner, and the trim
proc vitalnoise::size::sizes_file {kit sizes figures trim} {
    set lines [list "# sizes.tcl: generated by bin/vitalnoise size $kit (lib/vitalnoise/size.tcl)" \
        "array set sizes \{"]
    dict for {k v} $sizes {lappend lines [format "    %-24s %s" $k $v]}
    lappend lines "\}" "" "array set predicted \{"
    set keys {i_ref i_vin i_tail v_in v_tail v_reset v_bp v_bc gm_pair gm_load g_out g_reset
        reset_ratio margin_mp1 margin_mp2 margin_mp3 margin_mp4 margin_mp5 margin_mp6 margin_mp8
        sigma_os sigma_n noise_thermal noise_flicker noise_ktc white_density flicker_density
        flicker_exponent
        c_schematic c_extracted tau t_schematic t_decide}
    dict for {corner f} $figures {
        foreach k $keys {lappend lines [format "    %-24s %.6g" $corner.$k [dict get $f $k]]}
    }
    lappend lines "\}" "" "array set trim \{"
    dict for {k v} $trim {lappend lines [format "    %-24s %s" $k [list $v]]}
    lappend lines "\}"
    join $lines \n
}

# ---------------------------------------------------------------------------
# Trade of the pair
# ---------------------------------------------------------------------------
# sigma_os and sigma_n at tt against the pair's width and length, the loads
# and currents held, as the paper's Tab. 1 weighs them. The pair is taken
# at the tables' reference width, without finger corrections.

proc vitalnoise::size::pair_trade {kit sizes op targets widths lengths} {
    set corner_name tt
    set corner [vitalnoise::corner $kit $corner_name]
    set rows {}
    foreach l $lengths {
        foreach w $widths {
            set vds [expr {[dict get $op v_tail] - [dict get $op v_reset]}]
            if {$vds <= 0} {
                puts "size $kit: pair trade: no drain voltage for the pair at tt ($vds V)"
                lappend rows [list $w $l - - -]
                continue
            }
            set pair [at_current $kit $corner pmos $w $l [expr {[dict get $op i_tail] / 2}] $vds 0]
            set variant [dict merge $op [dict create pair $pair gm_pair [dict get $pair gm] \
                g_out [expr {[dict get [dict get $op load] gds] + [dict get $pair gds]}]]]
            set s [dict merge $sizes [dict create latch.fingers 1 latch.finger_w $w latch.l $l]]
            set f [latch_figures $kit $corner_name $s $variant $targets]
            lappend rows [list $w $l [dict get $f sigma_os] [dict get $f sigma_n] [dict get $f t_decide]]
        }
    }
    return $rows
}

# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

proc vitalnoise::size::main {kit} {
    vitalnoise::load_kit $kit
    design $kit
    lassign [size $kit] sizes figures report targets
    # trim: a first pass at a gain of one gives the netlist in which the
    # gain is bisected, and the second pass sizes with it. The gain is a
    # ratio at full scale, so the first pass's ladder is left uncorrected.
    variable trim_shortfall {}
    set first [trim_sizing $kit $sizes $figures $targets]
    set first [trim_switches $kit $sizes $figures $first]
    lassign [trim_gain $kit $sizes $figures $first] gains gain_rows
    set trim [trim_sizing $kit $sizes $figures $targets $gains \
        [dict get $first trim_reference_finger_w]]
    set trim [trim_switches $kit $sizes $figures $trim]
    set trim [trim_correct $kit $sizes $trim {ss_lv_cold} [dict get $trim trim_range_corner] \
        0.1 0.005 8]
    set correction [dict get $trim trim_correction]
    set trim [dict remove $trim trim_correction]

    # the gain of the emitted netlist, which the dac command holds to a
    # bisection of its own; the sizing above used the first pass's
    lassign [trim_gain $kit $sizes $figures $trim] final_gains final_rows
    dict set trim trim_gain_sized [dict get $trim trim_gain]
    dict set trim trim_gain [dict get $final_gains]
    set gain_rows [lmap sized $gain_rows emitted $final_rows {
        if {$sized eq "" || $emitted eq ""} continue
        concat $sized [lrange $emitted 1 end]
    }]

    set build [file join $vitalnoise::root build $kit]
    file mkdir [file join $build cells] [file join $build sizing]
    vitalnoise::write_file [file join $build sizes.tcl] [sizes_file $kit $sizes $figures $trim]
    vitalnoise::write_file [file join $build cells vn_latch.spice] [latch_netlist $kit $sizes]
    vitalnoise::write_file [file join $build cells vn_bias.spice] [bias_netlist $kit $sizes]
    vitalnoise::write_file [file join $build cells vn_trim.spice] [trim_netlist $kit $sizes $trim]

    set trade [pair_trade $kit $sizes [dict get $figures tt] $targets \
        {1.25 2.5 5.0 10.0 20.0} {0.25 0.35 0.5 1.0 2.0}]
    set lines [list "# trade.tsv: generated by bin/vitalnoise size $kit; pair at tt, loads held" \
        "w_um\tl_um\tsigma_os_v\tsigma_n_v\tt_decide_s"]
    foreach row $trade {lappend lines [join $row \t]}
    vitalnoise::write_file [file join $build sizing trade.tsv] [join $lines \n]
    vitalnoise::write_file [file join $build sizing report.tcl] \
        [list array set report [list sizes $sizes figures $figures report $report \
            targets $targets trim $trim correction $correction gain $gain_rows]]
    write_report $kit $sizes $figures $report $targets $trim $correction $gain_rows \
        [file join $build sizing tables.rst]

    foreach c [dict keys $figures] {
        set f [dict get $figures $c]
        puts [format "size %s %-11s tail %.2f uA  sigma_os %.2f mV  sigma_n %.3f mV  t_decide %.1f ns\
            least margin %.1f Vt  reset ratio %.2f" $kit $c [expr {1e6 * [dict get $f i_tail]}] \
            [expr {1e3 * [dict get $f sigma_os]}] [expr {1e3 * [dict get $f sigma_n]}] \
            [expr {1e9 * [dict get $f t_decide]}] \
            [tcl::mathfunc::min {*}[lmap m {mp1 mp2 mp3 mp4 mp5 mp6 mp8} {dict get $f margin_$m}]] \
            [dict get $f reset_ratio]]
    }
    dict for {c f} $figures {
        if {[dict get $f t_decide] > [dict get $targets t_decide_max]} {
            dict lappend report shortfall [format "decision time %s ns at %s" \
                [expr {[dict get $f t_decide] == Inf ? "Inf" : 1e9 * [dict get $f t_decide]}] $c]
        }
    }
    foreach line $trim_shortfall {dict lappend report shortfall $line}
    if {[dict exists $report shortfall]} {
        foreach line [dict get $report shortfall] {puts "size $kit: short of a rule: $line"}
    }
    puts "size $kit: wrote [file join build $kit sizes.tcl] and the netlists in [file join build $kit cells]"
}

# ---------------------------------------------------------------------------
# Report tables
# ---------------------------------------------------------------------------

proc vitalnoise::size::rst_table {title header rows} {
    set lines [list "" ".. list-table:: $title" "   :header-rows: 1" ""]
    foreach row [linsert $rows 0 $header] {
        set first 1
        foreach cell $row {
            lappend lines [expr {$first ? "   * - $cell" : "     - $cell"}]
            set first 0
        }
    }
    return $lines
}

proc vitalnoise::size::write_report {kit sizes figures report targets trim correction gain_rows path} {
    set lines [list ".. generated by bin/vitalnoise size $kit (lib/vitalnoise/size.tcl); do not edit"]
    set s $sizes
    set um {{w l} {format "%s um / %s um" [vitalnoise::size::number $w] [vitalnoise::size::number $l]}}

    # devices
    set rows [list \
        [list "MP8, MP9 (pair)" "5 um / 0.5 um" [apply $um [expr {[dict get $s latch.fingers] * [dict get $s latch.finger_w]}] [dict get $s latch.l]] "[dict get $s latch.fingers] x [number [dict get $s latch.finger_w]] um"] \
        [list "MN4, MN5 (loads)" "5 um / 0.5 um" [apply $um [expr {[dict get $s latch.load_fingers] * [dict get $s latch.load_finger_w]}] [dict get $s latch.load_l]] "[dict get $s latch.load_fingers] x [number [dict get $s latch.load_finger_w]] um"] \
        [list "MN6 (reset)" "not stated" [apply $um [dict get $s latch.reset_w] [dict get $s latch.reset_l]] 1] \
        [list "MP1, MP2 (mirror)" "not stated" [apply $um [expr {[dict get $s bias.mirror_fingers] * [dict get $s bias.mirror_finger_w]}] [dict get $s bias.mirror_l]] "[dict get $s bias.mirror_fingers] x [number [dict get $s bias.mirror_finger_w]] um"] \
        [list "MP3 (tail mirror)" "4 x MP1" [apply $um [expr {[dict get $s tail_ratio] * [dict get $s bias.mirror_fingers] * [dict get $s bias.mirror_finger_w]}] [dict get $s bias.mirror_l]] "[expr {[dict get $s tail_ratio] * [dict get $s bias.mirror_fingers]}] x [number [dict get $s bias.mirror_finger_w]] um"] \
        [list "MP4, MP5 (cascodes)" "not stated" [apply $um [expr {[dict get $s bias.cascode_fingers] * [dict get $s bias.cascode_finger_w]}] [dict get $s bias.cascode_l]] "[dict get $s bias.cascode_fingers] x [number [dict get $s bias.cascode_finger_w]] um"] \
        [list "MP6 (tail cascode)" "4 x MP4" [apply $um [expr {[dict get $s tail_ratio] * [dict get $s bias.cascode_fingers] * [dict get $s bias.cascode_finger_w]}] [dict get $s bias.cascode_l]] "[expr {[dict get $s tail_ratio] * [dict get $s bias.cascode_fingers]}] x [number [dict get $s bias.cascode_finger_w]] um"] \
        [list "MN3 (input node)" "diode" "[apply $um [dict get $s bias.mn3_w] [dict get $s bias.mn3_l]], triode" 1] \
        [list "MN7 (level shift)" "none" "[apply $um [dict get $s bias.mn7_w] [dict get $s bias.mn7_l]], triode" 1] \
        [list "MN8 (pin separation)" "none" "[apply $um [dict get $s bias.mn8_w] [dict get $s bias.mn8_l]], triode" 1]]
    lappend lines "" "Table S1 lists every device against the paper." \
        {*}[rst_table "Table S1. Devices" {Device Paper Sized Fingers} $rows]

    # corners
    set rows {}
    dict for {c f} $figures {
        set least 1e9
        foreach m {mp1 mp2 mp3 mp4 mp5 mp6 mp8} {
            if {[dict get $f margin_$m] < $least} {set least [dict get $f margin_$m]; set which [string toupper $m]}
        }
        lappend rows [list $c [format %.2f [expr {1e6 * [dict get $f i_tail]}]] \
            [format %.1f [expr {1e3 * [dict get $f v_in]}]] [format %.3f [dict get $f v_tail]] \
            [format %.3f [dict get $f v_reset]] [format %.1f [expr {1e6 * [dict get $f gm_pair]}]] \
            [format %.1f [expr {1e6 * [dict get $f gm_load]}]] [format %.2f [dict get $f reset_ratio]] \
            [format "%.1f (%s)" $least $which]]
    }
    lappend lines "" "Table S2 gives the predicted operating point at the reset point of every corner." \
        {*}[rst_table "Table S2. Predicted operating point" \
            {Corner "Tail (uA)" "VIN (mV)" "Tail node (V)" "Reset level (V)" "gm pair (uS)" \
                "gm load (uS)" "2 g(MN6) / gm" "Least margin (Vt)"} $rows]

    set rows {}
    dict for {c f} $figures {
        lappend rows [list $c [format %.2f [expr {1e3 * [dict get $f sigma_os]}]] \
            [format %.3f [expr {1e3 * [dict get $f sigma_n]}]] \
            [format %.3f [expr {1e3 * [dict get $f noise_thermal]}]] \
            [format %.3f [expr {1e3 * [dict get $f noise_flicker]}]] \
            [format %.3f [expr {1e3 * [dict get $f noise_ktc]}]] \
            [format %.0f [expr {1e9 * sqrt([dict get $f white_density])}]] \
            [format %.1f [expr {1e15 * [dict get $f c_extracted]}]] \
            [format %.1f [expr {1e9 * [dict get $f t_schematic]}]] \
            [format %.1f [expr {1e9 * [dict get $f t_decide]}]]]
    }
    lappend lines "" "Table S3 gives the predicted offset, noise and decision time of vn_latch and vn_bias\
        with 20 fF on each output, without vn_trim." \
        {*}[rst_table "Table S3. Predicted offset, noise and decision time" \
            {Corner "sigma_os (mV)" "sigma_n (mV)" "thermal (mV)" "1/f (mV)" "kT/C (mV)" \
                "white (nV/rtHz)" "C out, extracted (fF)" "t schematic (ns)" "t extracted (ns)"} $rows]

    # candidates
    set rows {}
    foreach {w r} [dict get $report mn6] {
        lappend rows [list "MN6 W = [number $w] um" [format "2 g / gm = %.2f" [lindex $r 1]]]
    }
    foreach {l v} [dict get $report mn3] {
        lappend rows [list "MN3 L = [number $l] um" [format "VIN at most %.1f mV" [expr {1e3 * $v}]]]
    }
    foreach g [dict get $report mirror] {
        lassign $g wm wc l least
        if {$l != [dict get $s bias.mn7_l]} continue
        lappend rows [list "mirror [number $wm] um, cascode [number $wc] um, MN7 L = [number $l] um" \
            [format "least margin %.2f Vt" $least]]
    }
    lappend lines "" "Table S4 lists the candidates that the sizer weighed, with the figure that decided each." \
        {*}[rst_table "Table S4. Candidates" {Candidate Figure} $rows]

    # trim
    set t $trim
    set rows [list \
        [list "magnitude bits" [dict get $t trim_nbits]] \
        [list "window W, dead band D" "[dict get $t trim_w], [dict get $t trim_d]"] \
        [list "LSB current" [format "%.2f nA" [expr {1e9 * [dict get $t trim_lsb_current]}]]] \
        [list "full-scale current" [format "%.3f uA" [expr {1e6 * [dict get $t trim_full_scale_current]}]]] \
        [list "unit (M-2M ladder)" [format "%s um / %s um, sigma %.2f %%" [dict get $t trim_unit_w] \
            [dict get $t trim_unit_l] [expr {100 * [dict get $t trim_unit_sigma]}]]] \
        [list "ladder gate area" [format "%.0f um2" [dict get $t trim_dac_area]]] \
        [list "largest gap, mean and 95th percentile" [format "%.2f LSB, %.2f LSB" \
            [dict get $t trim_gap_mean] [dict get $t trim_gap_p95]]] \
        [list "DNL at the MSB transition, rms" [format "%.2f LSB" [dict get $t trim_dnl_msb_rms]]] \
        [list "misses after acquisition, after tracking" [format "%.2f %%, %.2f %%" \
            [expr {100 * [dict get $t trim_miss_acquisition]}] [expr {100 * [dict get $t trim_miss_tracking]}]]] \
        [list "reference copy's current spread, margin of the range" [format "%.2f %%, %.2f %%" \
            [expr {100 * [dict get $t trim_reference_spread]}] \
            [expr {100 * [dict get [design $kit] trim_ref_coverage] * [dict get $t trim_reference_spread]}]]] \
        [list "sign switches MQP, MQM, MXP, MXM (NMOS)" [apply $um [dict get $t trim_sign_w] [dict get $t trim_sign_l]]] \
        [list "clamps MLS, MLX (NMOS diodes)" [apply $um [dict get $t trim_clamp_w] [dict get $t trim_clamp_l]]]]
    lappend lines "" "Table S5 gives the trim, sized at [dict get $t trim_range_corner] against a sigma_n of\
        [format %.3f [expr {1e3 * [dict get $t trim_sigma_n]}]] mV: the least of the yield row's corners,\
        referred to the range corner's mean LSB by the pair gm over the gains of Table S8. This sigma_n\
        and the miss rates are those of the latch and bias without vn_trim (Table S3); in the assembled\
        source the LSB is a larger share of sigma_n." \
        {*}[rst_table "Table S5. Trim" {Quantity Value} $rows]
    set rows {}
    dict for {c f} $figures {
        set g [dict get $t trim_gain $c]
        set gm [dict get $f gm_pair]
        set static [expr {[dict get $t trim_lsb_current] / $gm}]
        set need [expr {4 * [dict get $f sigma_os] + [dict get [design $kit] systematic]}]
        set range [expr {[dict get $g full] * [dict get $t trim_full_scale_current] / $gm}]
        lappend rows [list $c [format %.1f [expr {1e6 * $gm}]] [format %.3f [dict get $g full]] \
            [format %.3f [dict get $g top]] [format %.3f [expr {1e3 * [dict get $g full] * $static}]] \
            [format %.3f [expr {[dict get $g full] * $static / [dict get $f sigma_n]}]] \
            [format %.3f [expr {[dict get $g top] * $static / [dict get $f sigma_n]}]] \
            [format %.1f [expr {1e3 * $range}]] [format %.1f [expr {1e3 * $need}]]]
    }
    lappend lines "" "Table S6 gives the trim at every corner in the deciding latch: the currents over the pair\
        gm times the gains of the emitted netlist (Table S8). The mean LSB is the full scale's balance\
        over the codes, the top LSB that of the codes above the MSB. sigma_n is that of the latch and\
        bias without vn_trim (Table S3); in the assembled source the LSB is a larger share of it." \
        {*}[rst_table "Table S6. Trim at every corner" \
            {Corner "gm pair (uS)" "Full-scale gain" "Top gain" "Mean LSB (mV)" "Mean LSB / sigma_n" \
                "Top LSB / sigma_n" "Range (+- mV)" "4 sigma_os + systematic (mV)"} $rows]

    set rows {}
    foreach row $gain_rows {
        set cells [list [lindex $row 0]]
        foreach part [list [lrange $row 1 7] [lrange $row 8 14]] {
            lassign $part full balance gain mid mid_balance mid_gain top
            lappend cells [format %.3f [expr {1e6 * $full}]] [format %.2f [expr {1e3 * $balance}]] \
                [format %.3f $gain] [format %.2f [expr {1e3 * $mid_balance}]] [format %.3f $mid_gain] \
                [format %.3f $top]
        }
        lappend rows $cells
    }
    lappend lines "" "Table S8 gives the trim's gains: the balancing input bisected in the deciding latch\
        (TS high, one forced prior) at full scale and at the MSB alone, against each one's current into\
        OUTP in reset over the predicted pair gm; the top gain is that of the codes between them. The\
        first pass (the gains taken as one, the ladder not corrected) gives the gains that the sizing\
        uses; the emitted netlist gives those of Table S6, which ``vitalnoise dac`` holds to a\
        bisection of its own at the MSB." \
        {*}[rst_table "Table S8. Gains of the trim in the deciding latch" \
            {Corner "First pass: full scale (uA)" "balance (mV)" "gain" "MSB balance (mV)" "MSB gain" \
                "top gain" "Emitted: full scale (uA)" "balance (mV)" "gain" "MSB balance (mV)" \
                "MSB gain" "top gain"} $rows]

    set rows {}
    dict for {c f} $figures {
        lappend rows [list $c [format %.1f [expr {1e3 * [dict get $t trim_sign_drops $c]}]] \
            [format %.2f [expr {[dict get $t trim_sign_drops $c] / [dict get $f vt]}]] \
            [format %.3f [dict get $t trim_clamp_levels $c]]]
    }
    lappend lines "" "Table S9 gives the sign switch's drop at full scale in reset, against the limit of\
        [number [dict get [design $kit] trim_sign_drop]] thermal voltages that sets its width, and the\
        clamp's Vgs at the full scale and half the tail current, which bounds a rising bus over the\
        falling one." \
        {*}[rst_table "Table S9. Sign switch and clamp" \
            {Corner "Switch drop (mV)" "Switch drop (Vt)" "Clamp Vgs (V)"} $rows]

    # ratio correction of vn_trim
    set rows {}
    foreach h $correction {
        set row [list [dict get $h pass]]
        set k 0
        foreach e [dict get $h errors] {
            lappend row [format %+.3f [expr {$e * (1 << $k)}]]
            incr k
        }
        lappend row [format %.3f [expr {1e6 * [dict get $h full_scale]}]]
        lappend rows $row
    }
    set header {Pass}
    for {set k 0} {$k < [dict get $t trim_nbits]} {incr k} {lappend header "bit $k (LSB)"}
    lappend header "full scale at [dict get $t trim_range_corner] (uA)"
    lappend lines "" "Table S7 gives the error of each bit of vn_trim against its binary share, in LSB\
        at ss_lv_cold, for each pass of the width correction (each bit alone\
        into OUTP, latch in reset). The shunt widths that result, bit 0 first, are\
        [join [dict get $t trim_shunt_w] {, }] um, and the reference fingers\
        [dict get $t trim_reference_finger_w] um wide." \
        {*}[rst_table "Table S7. Ratio correction of vn_trim" $header $rows]
    vitalnoise::write_file $path [join $lines \n]
}

# gm/ID of a PMOS unit of W x L at CURRENT, saturated at 0.2 V with 0.3 V
# of source-body bias, as the ladder's shunts sit at 1.5 V. A unit longer
# than the tables is read at their longest length with W scaled alike,
# which keeps its inversion level.
proc vitalnoise::size::trim_gm_id {kit corner_name w l current} {
    set ns [vitalnoise::load_kit $kit]
    set longest [tcl::mathfunc::max {*}[dict get [set ${ns}::sweep] lengths]]
    if {$l > $longest} {
        set w [expr {$w * $longest / $l}]
        set l $longest
    }
    set p [at_current $kit [vitalnoise::corner $kit $corner_name] pmos $w $l $current 0.2 0.3]
    expr {[dict get $p gm] / [dict get $p id]}
}

# Trim from lib/vitalnoise/trim.tcl: the range from sigma_os and the
# systematic offset at every corner, since the pair gm converts it and the
# range-critical corner is the one of most gm; the LSB against sigma_n.
# Each DAC unit's mismatch follows its own gm/ID, read from the tables at
# its current at the coldest corner: the bottom units conduct a few nA in
# weak inversion, the MSB's half a uA in moderate inversion. A single
# weak-inversion gm/ID of 1 / (1.3 Vt) made the MSB step's spread 2.79 LSB
# against 1.37 LSB to 1.64 LSB from 16 mismatch samples of the drawn DAC.
#
# GAINS holds the trim's gains at each corner (trim_gain): the full-scale
# gain divides gm where the range is sized, the top gain where the LSB is
# held to sigma_n. The range grows by trim_ref_coverage sigmas of the
# reference copy's current, which sets every sample's full scale. sigma_n
# is that of the corners of the yield row, referred to the range corner's
# mean LSB.
proc vitalnoise::size::trim_sizing {kit sizes figures targets {gains {}} {wr_now ""}} {
    variable paper
    set ns [vitalnoise::load_kit $kit]
    set d [design $kit]
    set vt 1e9
    dict for {c f} $figures {
        if {[dict get $f vt] < $vt} {
            set vt [dict get $f vt]
            set cold $c
        }
    }
    set grid [set ${ns}::grid]
    if {$wr_now eq ""} {set wr_now [dict get $sizes bias.mirror_finger_w]}
    set spreads {}
    set spread 0.0
    dict for {c f} $figures {
        set s [trim_reference_spread $kit $sizes $c $wr_now]
        lappend spreads $c $s
        set spread [expr {max($spread, $s)}]
    }
    set margin [expr {1.0 + [dict get $d trim_ref_coverage] * $spread}]

    set corners [dict create]
    set effective [dict create]
    set top [dict create]
    dict for {c f} $figures {
        set g [expr {[dict exists $gains $c] ? [dict get $gains $c] : {full 1.0 mid 1.0 top 1.0}}]
        dict for {name value} $g {positive_gain $c $value}
        set gm [expr {[dict get $f gm_pair] / [dict get $g full]}]
        dict set effective $c $gm
        dict set top $c [expr {[dict get $f gm_pair] / [dict get $g top]}]
        dict set corners $c [dict create sigma_os [expr {$margin * [dict get $f sigma_os]}] \
            systematic [expr {$margin * [dict get $d systematic]}] gm $gm]
    }
    set range_corner [dict get [vitalnoise::trim::range_corner [vitalnoise::trim::spec \
        [dict create sigma_n 1.0 corners $corners unit_mismatch 0.0]]] corner]

    # the LSB against sigma_n where a code step is largest, at the top of
    # the range, in the range corner's mean LSB
    set sigma_n 1e9
    foreach c [dict get $targets trim_corners] {
        set referred [expr {[dict get $figures $c sigma_n] * [dict get $top $c] \
            / [dict get $effective $range_corner]}]
        set sigma_n [expr {min($sigma_n, $referred)}]
    }

    set unit [${ns}::mismatch pmos 1.0 1.0]
    set result [vitalnoise::trim::size [dict create sigma_n $sigma_n corners $corners \
        ratio_max [dict get $targets ratio_max] avt [dict get $unit vth] \
        abeta [dict get $unit beta] gm_id [list ::vitalnoise::size::trim_gm_id $kit $cold] \
        units [dict get $d trim_units]]]
    set unit [dict get $result unit chosen]
    # the DAC's reference is a copy of MP1 scaled by its current over IREF
    set ratio [expr {[dict get $result sizes trim_reference_current] / [dict get $paper i_ref]}]
    set wr [expr {$grid * round([dict get $sizes bias.mirror_finger_w] * $ratio / $grid)}]
    lassign [dict get $d trim_switch] switch_w switch_l
    lassign [dict get $d trim_dump] dump_w dump_l
    lassign [dict get $d trim_inverter] inverter_wn inverter_wp inverter_l
    set nbits [dict get $result sizes trim_nbits]
    set gain_list {}
    dict for {c f} $figures {
        lappend gain_list $c [expr {[dict exists $gains $c] ? [dict get $gains $c] : {full 1.0 mid 1.0 top 1.0}}]
    }
    dict merge [dict create trim_sigma_n $sigma_n] [dict get $result sizes] [dict create \
        trim_reference_finger_w [format %.3f $wr] \
        trim_reference_spread $spread trim_reference_spreads $spreads trim_gain $gain_list \
        trim_shunt_w [lrepeat $nbits [dict get $result sizes trim_unit_w]] \
        trim_switch_w $switch_w trim_switch_l $switch_l \
        trim_sign_w "" trim_sign_l [dict get $d trim_sign_l] \
        trim_dump_w $dump_w trim_dump_l $dump_l \
        trim_clamp_w [lindex [dict get $d trim_clamp] 0] trim_clamp_l [lindex [dict get $d trim_clamp] 1] \
        trim_inverter_wn $inverter_wn trim_inverter_wp $inverter_wp trim_inverter_l $inverter_l \
        trim_dnl_msb_rms [dict get $unit dnl_msb_rms] trim_miss_acquisition [dict get $unit miss_acq] \
        trim_miss_tracking [dict get $unit miss] trim_dac_area [dict get $unit dac_area]]
}

proc vitalnoise::size::positive_gain {corner gain} {
    if {![string is double -strict $gain] || !($gain > 0.0) || $gain == Inf} {
        error "size: trim gain '$gain' at $corner is not a positive number"
    }
}

# Relative sigma of the reference copy's current against IREF: MR against
# MP1, both fingered alike, their threshold difference times gm/ID of MR
# at its current at CORNER. Every sample's full scale moves with it; the
# range takes the largest over the corners.
proc vitalnoise::size::trim_reference_spread {kit sizes corner_name wr} {
    variable paper
    set ns [vitalnoise::load_kit $kit]
    set fm [dict get $sizes bias.mirror_fingers]
    set l [dict get $sizes bias.mirror_l]
    set wm [dict get $sizes bias.mirror_finger_w]
    set copy [dict get [${ns}::mismatch pmos [expr {$fm * $wr}] $l] vth]
    set mp1 [dict get [${ns}::mismatch pmos [expr {$fm * $wm}] $l] vth]
    set current [expr {[dict get $paper i_ref] * $wr / $wm}]
    set p [at_current $kit [vitalnoise::corner $kit $corner_name] pmos [expr {$fm * $wr}] $l \
        $current 0.2 0]
    expr {[dict get $p gm] / [dict get $p id] * sqrt($copy ** 2 + $mp1 ** 2)}
}

# ---------------------------------------------------------------------------
# Sign switches and clamps
# ---------------------------------------------------------------------------
# Each sign switch must pass the full scale in reset as a switch and not as
# a follower, with its gate at VDD and its source at the reset level; the
# weakest corner is ss_lv_cold, where about 0.8 V of gate drive meets 0.7 V
# of source-body bias. Near saturation the switch would act as a follower
# and leave the bus a node of high impedance. The width is the least on a
# 0.25 um grid whose drop at full scale is at most trim_sign_drop thermal
# voltages at every corner.
#
# The clamps are a design input. Their figure is the Vgs at which one
# carries the full scale and half the tail current, which bounds the rising
# bus over the falling one.
proc vitalnoise::size::trim_switches {kit sizes figures trim} {
    set d [design $kit]
    set full [dict get $trim trim_full_scale_current]
    set sign_l [dict get $d trim_sign_l]
    lassign [dict get $d trim_clamp] clamp_w clamp_l

    set sign_w 0.25
    while 1 {
        set worst 0.0
        set drops {}
        dict for {c f} $figures {
            set corner [vitalnoise::corner $kit $c]
            set v_reset [dict get $f v_reset]
            set drop [triode_drop $kit $corner nmos $sign_w $sign_l \
                [expr {[dict get $corner vdd] - $v_reset}] $full $v_reset]
            set ratio [expr {$drop / [dict get $f vt]}]
            lappend drops $c $drop
            set worst [expr {max($worst, $ratio)}]
        }
        if {$worst <= [dict get $d trim_sign_drop]} break
        if {$sign_w + 0.25 > [dict get $d trim_sign_max]} {
            variable trim_shortfall
            lappend trim_shortfall [format "a sign switch of %s um drops %.1f Vt at full scale, over\
                %s Vt" [number $sign_w] $worst [number [dict get $d trim_sign_drop]]]
            break
        }
        set sign_w [expr {$sign_w + 0.25}]
    }

    set levels {}
    dict for {c f} $figures {
        set corner [vitalnoise::corner $kit $c]
        set p [at_current $kit $corner nmos $clamp_w $clamp_l \
            [expr {$full + 0.5 * [dict get $f i_tail]}] diode 0]
        lappend levels $c [dict get $p vgs]
    }
    dict merge $trim [dict create trim_sign_w [format %.2f $sign_w] trim_sign_drops $drops \
        trim_clamp_levels $levels]
}

# ---------------------------------------------------------------------------
# Gain of the trim in the deciding latch
# ---------------------------------------------------------------------------
# The balancing input of a deciding latch is larger than the trim current
# over gm of the pair at the reset point: on the first drawn cell by 6 % to
# 14 % at full scale (30.42 mV against 27.94 mV at ss_lv_cold). The pair's
# transfer compresses at tens of millivolts, so the excess grows with the
# code, and the step of one code near full scale is larger still. At every
# corner the bits are measured into OUTP in reset, and the balance is
# bisected after one forced prior at the MSB alone and at full scale. The
# gains are each balance over its current divided by the predicted gm of
# the pair, and the top gain is that of the codes between the two.

proc vitalnoise::size::trim_gain {kit sizes figures trim} {
    set d [design $kit]
    set bits [dict get $trim trim_nbits]
    set full_code [expr {(1 << $bits) - 1}]
    set mid_code [expr {1 << ($bits - 1)}]
    set base [file join $vitalnoise::root build $kit size gain]
    file delete -force $base
    set cells [file join $base cells]
    file mkdir $cells
    vitalnoise::write_file [file join $cells vn_trim.spice] [trim_netlist $kit $sizes $trim]
    vitalnoise::write_file [file join $cells vn_latch.spice] [latch_netlist $kit $sizes]
    vitalnoise::write_file [file join $cells vn_bias.spice] [bias_netlist $kit $sizes]
    set netlists [lmap c {vn_bias vn_latch vn_trim} {file join $cells $c.spice}]
    vitalnoise::write_file [file join $base bits.sp] [trim_bits_deck $bits]

    # bits of each corner, then the balances around their static values
    set queue {}
    dict for {c f} $figures {
        set dir [file join $base $c bits]
        file mkdir $dir
        vitalnoise::write_file [file join $dir run.sp] \
            [vitalnoise::compose_deck $kit $c [file join $base bits.sp] $netlists]
        lappend queue $c/bits [list spice $kit $dir]
    }
    vitalnoise::dac::run_jobs $queue [vitalnoise::cores]
    set static [dict create]
    set queue {}
    dict for {c f} $figures {
        set r [vitalnoise::log_figures [file join $base $c bits run.log]]
        set full 0.0
        for {set k 0} {$k < $bits} {incr k} {
            foreach name [list zero bit$k] {
                if {![dict exists $r $name]} {error "size $kit: trim gain at $c: no $name in $base/$c/bits"}
            }
            set i [expr {[dict get $r bit$k] - [dict get $r zero]}]
            set full [expr {$full + $i}]
        }
        set mid $i
        dict set static $c [dict create full $full mid $mid]
        foreach {name code current} [list full $full_code $full mid $mid_code $mid] {
            set volts [expr {$current / [dict get $f gm_pair]}]
            set dir [file join $base $c $name]
            file mkdir $dir
            vitalnoise::write_file [file join $dir run.sp] [vitalnoise::compose_deck $kit $c \
                [file join $vitalnoise::root benches trim_balance.sp] $netlists [dict create \
                    code $code ts 1 kpri 1 center [expr {-$volts}] \
                    span [expr {[dict get $d trim_gain_span] * $volts}] \
                    halvings [dict get $d trim_gain_halvings]]]
            lappend queue $c/$name [list spice $kit $dir]
        }
    }
    puts "size $kit: bisecting the trim at codes $mid_code and $full_code in the deciding latch at\
        [dict size $figures] corners"

    # A bisection that fails leaves the gains at one and a shortfall, so
    # that the sizing ends and vitalnoise dac holds the result to its own
    # bisection
    if {[catch {vitalnoise::dac::run_jobs $queue [vitalnoise::cores]} message]} {
        variable trim_shortfall
        lappend trim_shortfall "the trim's gain was not bisected, the gains are taken as one:\
            [lindex [split $message \n] 1]"
        set gains [dict create]
        dict for {c f} $figures {dict set gains $c {full 1.0 mid 1.0 top 1.0}}
        return [list $gains {}]
    }

    set gains [dict create]
    set rows {}
    dict for {c f} $figures {
        set gm [dict get $f gm_pair]
        set balance [dict create]
        foreach name {full mid} {
            set r [vitalnoise::log_figures [file join $base $c $name run.log]]
            if {![dict exists $r balance_uv]} {
                error "size $kit: trim gain at $c: no balance in [file join $base $c $name]"
            }
            dict set balance $name [expr {-1e-6 * [dict get $r balance_uv]}]
        }
        set full [dict get $static $c full]
        set mid [dict get $static $c mid]
        set g [gains_of [dict get $balance full] [dict get $balance mid] $full $mid $gm]
        dict for {name value} $g {positive_gain $c $value}
        dict set gains $c $g
        lappend rows [list $c $full [dict get $balance full] [dict get $g full] $mid \
            [dict get $balance mid] [dict get $g mid] [dict get $g top]]
    }
    list $gains $rows
}

# The full-scale, MSB and top gains from the two balances and currents
proc vitalnoise::size::gains_of {full_balance mid_balance full_current mid_current gm} {
    if {!($full_current > $mid_current) || !($mid_current > 0.0) || !($gm > 0.0)} {
        error "size: trim gain needs 0 < MSB current < full scale and a positive gm"
    }
    dict create full [expr {$full_balance * $gm / $full_current}] \
        mid [expr {$mid_balance * $gm / $mid_current}] \
        top [expr {($full_balance - $mid_balance) * $gm / ($full_current - $mid_current)}]
}

# ---------------------------------------------------------------------------
# DAC ratio and reference correction
# ---------------------------------------------------------------------------
# The kit's models do not divide current as the ideal M-2M ladder does: in
# weak inversion a series pair conducts more than its two units, so the lower
# bits come out large (bit 1 over bit 0 is 1.72 at ss_lv_cold where 2 is
# meant, 2.07 at the top) and the MSB step grows to about 7 LSB. Each
# shunt's width is therefore set from the measured bit currents, and the
# reference width so that the full scale meets the range current at the
# range corner. The split moves with temperature, and the MSB step of a
# DAC corrected at one corner is smaller when hotter (about 6 LSB less at
# 85 C than at -40 C), so the correction is made at the coldest trimmed
# corner: the hot corners then overlap, which a sign-only search bears,
# where a correction on the mean of tt_lv and ss_lv_cold left a gap of
# 2.1 LSB at ss_lv_cold.

# Deck of each bit alone into OUTP, latch in reset, written for the sized
# bit count
proc vitalnoise::size::trim_bits_deck {bits} {
    set pins [vitalnoise::trim_pins $bits]
    set lines [list "* vitalnoise trim bits: each bit alone into OUTP, latch in reset" \
        ".param vdd=1.8" "vdd VDD 0 {vdd}" "iref IREF 0 1u" "vclk CLK 0 {vdd}" \
        "xbias VDD 0 IREF VIN TAIL VBP VBC vn_bias" \
        "xlatch 0 TAIL VIN VIN CLK OUTP OUTM TAIL vn_latch" \
        "xtrim VDD 0 VBP VBC [join $pins] TS DOP DOM vn_trim" \
        "vap DOP OUTP 0" "vam DOM OUTM 0" "vts TS 0 {vdd}"]
    for {set k 0} {$k < $bits} {incr k} {
        lappend lines "vc$k C$k 0 0" "bt$k T$k 0 V=v(C$k)*v(VDD)"
    }
    lappend lines .control op "let zero = i(vap)" "print zero"
    for {set k 0} {$k < $bits} {incr k} {
        if {$k > 0} {lappend lines "alter vc[expr {$k - 1}] dc = 0"}
        lappend lines "alter vc$k dc = 1" op "let bit$k = i(vap)" "print bit$k"
    }
    lappend lines .endc .end
    join $lines \n
}

# Bit currents over code 0 (the keeper's), bit 0 first, of the trim in
# TRIM at one corner
proc vitalnoise::size::trim_bits {kit corner_name sizes trim dir} {
    set bits [dict get $trim trim_nbits]
    file mkdir $dir
    vitalnoise::write_file [file join $dir vn_trim.spice] [trim_netlist $kit $sizes $trim]
    vitalnoise::write_file [file join $dir vn_latch.spice] [latch_netlist $kit $sizes]
    vitalnoise::write_file [file join $dir vn_bias.spice] [bias_netlist $kit $sizes]
    vitalnoise::write_file [file join $dir deck.sp] [trim_bits_deck $bits]
    set r [vitalnoise::run_deck $kit $corner_name [file join $dir deck.sp] \
        [lmap c {vn_bias vn_latch vn_trim} {file join $dir $c.spice}] $dir]
    set currents {}
    if {![dict exists $r zero]} {error "size $kit: trim bits at $corner_name: no zero in $dir"}
    for {set k 0} {$k < $bits} {incr k} {
        if {![dict exists $r bit$k]} {error "size $kit: trim bits at $corner_name: no bit$k in $dir"}
        set i [expr {[dict get $r bit$k] - [dict get $r zero]}]
        if {!($i > 0.0)} {error "size $kit: trim bit $k at $corner_name carries $i A"}
        lappend currents $i
    }
    return $currents
}

# Shunt widths and the reference width, corrected until every bit is
# within TOLERANCE LSB of its binary share on the mean of CORNERS and the
# full scale at RANGE_CORNER meets the range current, with at most SPAN
# to spare
proc vitalnoise::size::trim_correct {kit sizes trim corners range_corner tolerance span iterations} {
    set ns [vitalnoise::load_kit $kit]
    set grid [set ${ns}::grid]
    set bits [dict get $trim trim_nbits]
    set base [file join $vitalnoise::root build $kit size trim]
    set history {}
    for {set pass 1} {$pass <= $iterations} {incr pass} {
        set errors [lrepeat $bits 0.0]
        foreach c $corners {
            set currents [trim_bits $kit $c $sizes $trim [file join $base pass$pass $c]]
            set lsb [expr {[tcl::mathop::+ {*}$currents] / ((1 << $bits) - 1)}]
            for {set k 0} {$k < $bits} {incr k} {
                set e [expr {[lindex $currents $k] / ((1 << $k) * $lsb) - 1.0}]
                lset errors $k [expr {[lindex $errors $k] + $e / [llength $corners]}]
            }
        }
        set worst 0.0
        for {set k 0} {$k < $bits} {incr k} {
            set worst [expr {max($worst, abs([lindex $errors $k]) * (1 << $k))}]
        }
        set full [expr {[tcl::mathop::+ {*}[trim_bits $kit $range_corner $sizes $trim \
            [file join $base pass$pass $range_corner]]]}]
        set need [dict get $trim trim_full_scale_current]
        set scale [expr {$need * (1.0 + $span / 2.0) / $full}]
        lappend history [dict create pass $pass errors $errors full_scale $full]
        if {$worst <= $tolerance && $full >= $need && $full <= $need * (1.0 + $span)} {
            dict set trim trim_correction $history
            return $trim
        }

        # a shunt takes about half of its node, so its share moves by half
        # of its width's change
        set widths {}
        set least [dict get [design $kit] trim_min_w]
        foreach w [dict get $trim trim_shunt_w] e $errors {
            set w [expr {$grid * round($w / (1.0 + $e) ** 2 / $grid)}]
            if {$w < $least} {
                error "size $kit: the trim correction takes a shunt to $w um, under the\
                    least width of $least um"
            }
            lappend widths [format %.3f $w]
        }
        dict set trim trim_shunt_w $widths
        dict set trim trim_reference_finger_w [format %.3f \
            [expr {$grid * round([dict get $trim trim_reference_finger_w] * $scale / $grid)}]]
    }
    error "size $kit: trim bits not within $tolerance LSB after $iterations passes\
        (last errors [lmap e [dict get [lindex $history end] errors] {format %.4f $e}])"
}

# ---------------------------------------------------------------------------
# Mismatch run of the pair and loads
# ---------------------------------------------------------------------------
# The second path of sigma_os: each side of the pair and of the loads,
# fingered as drawn, diode-connected at half the tail current, with the
# models as signoff loads them for a mismatch sample. The Vgs differences
# are combined as in offset_sigma, the loads referred by gm_load / gm_pair.

proc vitalnoise::size::offset_deck {kit corner sizes current seed} {
    set ns [vitalnoise::load_kit $kit]
    set p [dict get [set ${ns}::devices] pmos model]
    set n [dict get [set ${ns}::devices] nmos model]
    set lines [list "* vitalnoise offset sample: $kit [dict get $corner name] seed $seed"]
    lappend lines {*}[vitalnoise::header $kit $corner $seed]
    lappend lines "vdd vdd 0 [dict get $corner vdd]"
    foreach side {1 2} {
        lappend lines "ip$side gp$side 0 $current" "in$side vdd gn$side $current"
        lappend lines {*}[fingers MP$side [dict get $sizes latch.fingers] gp$side gp$side vdd vdd $p \
            [dict get $sizes latch.finger_w] [dict get $sizes latch.l]]
        lappend lines {*}[fingers MN$side [dict get $sizes latch.load_fingers] gn$side gn$side 0 0 $n \
            [dict get $sizes latch.load_finger_w] [dict get $sizes latch.load_l]]
    }
    lappend lines .control op "let dp = v(gp1) - v(gp2)" "let dn = v(gn1) - v(gn2)" "print dp dn" \
        .endc .end
    join $lines \n
}

proc vitalnoise::size::offset_run {kit corner_name sizes gm_ratio current seeds dir} {
    set corner [vitalnoise::corner $kit $corner_name]
    set sum_p 0.0
    set sum_n 0.0
    foreach seed $seeds {
        set run [file join $dir seed$seed]
        file mkdir $run
        vitalnoise::write_file [file join $run run.sp] [offset_deck $kit $corner $sizes $current $seed]
        set r [vitalnoise::run_ngspice $kit $run]
        foreach name {dp dn} {
            if {![dict exists $r $name]} {error "ngspice in $run: no figure $name"}
        }
        set sum_p [expr {$sum_p + [dict get $r dp] ** 2}]
        set sum_n [expr {$sum_n + [dict get $r dn] ** 2}]
    }
    set count [llength $seeds]
    set pair [expr {sqrt($sum_p / $count)}]
    set load [expr {sqrt($sum_n / $count)}]
    dict create pair $pair load $load sigma_os [expr {sqrt($pair ** 2 + ($gm_ratio * $load) ** 2)}]
}

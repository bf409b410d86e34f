# ---------------------------------------------------------------------------
# sky130.tcl: SKY130 kit description
# ---------------------------------------------------------------------------

namespace eval ::vitalnoise::kit::sky130 {
    variable limits  signoff/source_sky130.limits.toml
    variable grid    0.005

    # table devices: name, model, instance path and noise vector names
    variable devices {
        nmos {name nfet_01v8 model sky130_fd_pr__nfet_01v8 type n}
        pmos {name pfet_01v8 model sky130_fd_pr__pfet_01v8 type p}
    }

    # table sweep, in um and V; the reference device has one finger
    variable sweep {
        w       5.0
        sd      0.29
        lengths {0.15 0.18 0.25 0.35 0.5 0.7 1.0 1.5 2.0 3.0 4.0 8.0}
        vgs     {0 2.0 0.025}
        vds     {0.01 0.025 0.05 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 1.0 1.2 1.5 2.0}
        vsb     {0 0.3 0.6 0.9 1.2}
    }

    # BSIM4 operating-point values read for each table point
    variable op_params {id gm gds gmbs vth vdsat cgg cgs cgd cdd cgso cgdo capbd}
    variable flicker   1overf
}

# Model lines for one corner, in the sections and order that signoff loads;
# with mismatch set, MC_MM_SWITCH draws a mismatch sample under .option seed
proc ::vitalnoise::kit::sky130::models {corner {mismatch 0}} {
    set root $::env(PDK_ROOT)/sky130A/libs.tech/combined
    set process [dict get $corner process]
    set res [expr {[dict exists $corner res] ? [dict get $corner res] : "nom"}]
    set cap [expr {[dict exists $corner cap] ? [dict get $corner cap] : "nom"}]
    set rescap [format "res_%s__cap_%s" \
        [expr {$res eq "nom" ? "typical" : $res}] [expr {$cap eq "nom" ? "typical" : $cap}]]
    set lines [list ".param MC_MM_SWITCH=[expr {$mismatch ? 1 : 0}]"]
    foreach p {MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1} {
        lappend lines ".param $p"
    }
    foreach f [list \
        continuous/parameters_fet_$process.spice \
        continuous/parameters_res_$res.spice \
        continuous/parameters_cap_$cap.spice \
        continuous/models_global.spice \
        continuous/models_fet.spice \
        continuous/models_bjt.spice \
        continuous/models_diodes.spice \
        continuous/models_resistors.spice \
        continuous/models_capacitors.spice \
        corners/$process.spice \
        corners/$process/specialized_cells.spice \
        rescap/$rescap.spice \
        rescap/${rescap}__lin.spice] {
        if {![file readable $root/$f]} {
            error "sky130 models: $root/$f is missing"
        }
        lappend lines ".include $root/$f"
    }
    return $lines
}

# Start-up lines of ngspice, as signoff writes them for this kit
proc ::vitalnoise::kit::sky130::spiceinit {} {
    return {{set ngbehavior=hsa}}
}

# One reference device of the table deck
proc ::vitalnoise::kit::sky130::instance {name d g s b kind l} {
    variable devices
    variable sweep
    set w  [dict get $sweep w]
    set sd [dict get $sweep sd]
    set model [dict get $devices $kind model]
    format "%s %s %s %s %s %s w=%g l=%g ad=%g as=%g pd=%g ps=%g" $name $d $g $s $b $model \
        $w $l [expr {$w * $sd}] [expr {$w * $sd}] [expr {2 * ($w + $sd)}] [expr {2 * ($w + $sd)}]
}

# Name of a device inside ngspice, for @name[param] and noise vectors
proc ::vitalnoise::kit::sky130::internal {name kind} {
    variable devices
    return "m.[string tolower $name].m[dict get $devices $kind model]"
}

proc ::vitalnoise::kit::sky130::noise_vector {name kind {generator ""}} {
    set v "onoise.[internal $name $kind]"
    if {$generator ne ""} {append v .$generator}
    return $v
}

# Table columns id gm gds gmbs cgg cgs cgd cdd vth vdsat from the values
# of op_params. ngspice's BSIM4 gives the intrinsic
# capacitances as dQ/dV with overlaps and junctions apart: cgs and cgd carry
# the sign of dQg/dVs and dQg/dVd, and cgg leaves out cgso and cgdo.
proc ::vitalnoise::kit::sky130::columns {values} {
    lassign $values id gm gds gmbs vth vdsat cgg cgs cgd cdd cgso cgdo capbd
    list [expr {abs($id)}] [expr {abs($gm)}] [expr {abs($gds)}] [expr {abs($gmbs)}] \
        [expr {$cgg + $cgso + $cgdo}] [expr {$cgso - $cgs}] [expr {$cgdo - $cgd}] \
        [expr {$cdd + $capbd + $cgdo}] [expr {abs($vth)}] [expr {abs($vdsat)}]
}

# Mismatch of one instance of finger width w and length l (um): the sigma
# of its threshold shift in V and of its current factor, from the kit's
# matching constant. The nfet's shift is scaled by the geometry factors of
# its delvto; the kit gives no current-factor mismatch.
proc ::vitalnoise::kit::sky130::mismatch {kind w l} {
    variable avt
    if {![info exists avt]} {
        set file $::env(PDK_ROOT)/sky130A/libs.tech/combined/continuous/models_global.spice
        set text [::vitalnoise::read_file $file]
        foreach {k device} {nmos nfet_01v8 pmos pfet_01v8} {
            if {![regexp "\\msw_mm_vth0_sky130_fd_pr__${device}\\s*=\\s*(\[0-9.eE+-\]+)" $text -> value]} {
                error "sky130 mismatch: no sw_mm_vth0 for $device in $file"
            }
            dict set avt $k [expr {double($value)}]
        }
    }
    if {![dict exists $avt $kind]} {error "sky130 mismatch: no device '$kind'"}
    set sigma [expr {[dict get $avt $kind] / sqrt($w * $l)}]
    if {$kind eq "nmos"} {
        set sigma [expr {$sigma * (0.008 * 8 / $l + 0.992) * (0.035 * 7 / $w + 0.965) \
            * (0.001 * 56 / ($w * $l) + 0.999)}]
    }
    dict create vth $sigma beta 0.0
}

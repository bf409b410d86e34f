# ---------------------------------------------------------------------------
# sg13g2.tcl: SG13G2 kit description
# ---------------------------------------------------------------------------

namespace eval ::vitalnoise::kit::sg13g2 {
    variable limits  signoff/source_sg13g2.limits.toml
    variable grid    0.005

    # table devices: name, model, instance path and noise vector names
    variable devices {
        nmos {name sg13_lv_nmos model sg13_lv_nmos type n}
        pmos {name sg13_lv_pmos model sg13_lv_pmos type p}
    }

    # table sweep, in um and V; junctions are the kit's own for one finger
    variable sweep {
        w       5.0
        lengths {0.13 0.15 0.18 0.25 0.35 0.5 0.7 1.0 1.5 2.0 3.0 4.0 8.0}
        vgs     {0 1.35 0.025}
        vds     {0.01 0.025 0.05 0.1 0.15 0.2 0.3 0.4 0.5 0.6 0.7 0.8 1.0 1.35}
        vsb     {0 0.2 0.4 0.6 0.8}
    }

    # PSP 103 operating-point values read for each table point
    variable op_params {ids gm gds gmb vth vdss cgg cgs cgd cdd cgsol cgdol cjd}
    variable flicker   flicker
}

# Model sections for one corner, as signoff loads them; the diode library
# has no sf or fs section, so those corners take dio_tt
proc ::vitalnoise::kit::sg13g2::models {corner {mismatch 0}} {
    set dir $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
    set process [dict get $corner process]
    set suffix [expr {$mismatch ? "_mismatch" : ""}]
    set lines {}
    foreach {file section} [list \
        cornerMOSlv.lib mos_$process$suffix \
        cornerMOShv.lib mos_$process$suffix \
        cornerRES.lib   res_[rc $corner res]$suffix \
        cornerCAP.lib   cap_[rc $corner cap]$suffix \
        cornerHBT.lib   hbt_[rc $corner hbt]$suffix \
        cornerDIO.lib   dio_[expr {$process in {tt ss ff} ? $process : "tt"}]] {
        if {![file readable $dir/$file]} {
            error "sg13g2 models: $dir/$file is missing"
        }
        lappend lines ".lib $dir/$file $section"
    }
    if {![file readable $dir/sg13g2_bondpad.lib]} {
        error "sg13g2 models: $dir/sg13g2_bondpad.lib is missing"
    }
    lappend lines ".include $dir/sg13g2_bondpad.lib"
    return $lines
}

proc ::vitalnoise::kit::sg13g2::rc {corner key} {
    expr {[dict exists $corner $key] ? [dict get $corner $key] : "typ"}
}

# Start-up lines of ngspice: the kit's compiled models, as signoff loads them
proc ::vitalnoise::kit::sg13g2::spiceinit {} {
    set files [lsort [glob -nocomplain $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi]]
    if {![llength $files]} {
        error "sg13g2: no compiled models under $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi"
    }
    lmap f $files {format "osdi %s" $f}
}

# One reference device of the table deck
proc ::vitalnoise::kit::sg13g2::instance {name d g s b kind l} {
    variable devices
    variable sweep
    format "%s %s %s %s %s %s w=%gu l=%gu" $name $d $g $s $b \
        [dict get $devices $kind model] [dict get $sweep w] $l
}

# Name of a device inside ngspice, for @name[param] and noise vectors
proc ::vitalnoise::kit::sg13g2::internal {name kind} {
    variable devices
    return "n.[string tolower $name].n[dict get $devices $kind model]"
}

proc ::vitalnoise::kit::sg13g2::noise_vector {name kind {generator ""}} {
    set v "onoise_[internal $name $kind]"
    if {$generator ne ""} {append v _$generator}
    return $v
}

# Table columns id gm gds gmbs cgg cgs cgd cdd vth vdsat from the values
# of op_params. PSP gives cgs and cgd as -dQg/dV, and
# leaves the overlaps (cgsol, cgdol) and the drain junction (cjd) apart.
proc ::vitalnoise::kit::sg13g2::columns {values} {
    lassign $values ids gm gds gmb vth vdss cgg cgs cgd cdd cgsol cgdol cjd
    list [expr {abs($ids)}] [expr {abs($gm)}] [expr {abs($gds)}] [expr {abs($gmb)}] \
        [expr {$cgg + $cgsol + $cgdol}] [expr {$cgs + $cgsol}] [expr {$cgd + $cgdol}] \
        [expr {$cdd + $cjd + $cgdol}] [expr {abs($vth)}] [expr {abs($vdss)}]
}

# Mismatch of one instance of finger width w and length l (um): the sigma
# of its threshold shift in V and of its relative current factor, from the
# kit's mismatch parameters (delvto_mm and factuo_mm over sqrt(W L))
proc ::vitalnoise::kit::sg13g2::mismatch {kind w l} {
    variable coefficients
    if {![info exists coefficients]} {
        set file $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib
        set text [::vitalnoise::read_file $file]
        foreach k {nmos pmos} {
            foreach {key name} {vth delvto_mm beta factuo_mm} {
                if {![regexp "sg13g2_lv_${k}_${name}\\s*=\\s*(\[0-9.eE+-\]+)" $text -> value]} {
                    error "sg13g2 mismatch: no sg13g2_lv_${k}_${name} in $file"
                }
                dict set coefficients $k $key [expr {double($value)}]
            }
        }
    }
    if {![dict exists $coefficients $kind]} {error "sg13g2 mismatch: no device '$kind'"}
    set area [expr {sqrt($w * $l)}]
    dict create \
        vth  [expr {[dict get $coefficients $kind vth] / $area}] \
        beta [expr {[dict get $coefficients $kind beta] / $area}]
}

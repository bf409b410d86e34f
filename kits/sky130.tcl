# ---------------------------------------------------------------------------
# sky130.tcl: SKY130 kit description
# ---------------------------------------------------------------------------

namespace eval ::vitalnoise::kit::sky130 {
    variable limits signoff/source_sky130.limits.toml
    variable nmos   sky130_fd_pr__nfet_01v8
    variable pmos   sky130_fd_pr__pfet_01v8
    variable grid   0.005
}

# Model lines for one corner, in the sections and order that signoff loads
proc ::vitalnoise::kit::sky130::models {corner} {
    set root $::env(PDK_ROOT)/sky130A/libs.tech/combined
    set process [dict get $corner process]
    set res [expr {[dict exists $corner res] ? [dict get $corner res] : "nom"}]
    set cap [expr {[dict exists $corner cap] ? [dict get $corner cap] : "nom"}]
    set rescap [format "res_%s__cap_%s" \
        [expr {$res eq "nom" ? "typical" : $res}] [expr {$cap eq "nom" ? "typical" : $cap}]]
    set lines {}
    foreach p {MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1} {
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

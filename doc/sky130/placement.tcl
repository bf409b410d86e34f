#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# placement.tcl: cost of input-referred and per-device noise sources
# ---------------------------------------------------------------------------
# White noise only, 40 decisions at tt on the committed cells, one ngspice
# thread. The per-device form puts a trrandom current source across each of
# MP8, MP9, MN4 and MN5, each carrying half of the input-referred density
# times gm_pair^2, so that both forms give the same input noise.

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root lib vitalnoise vitalnoise.tcl]

set kit      sky130
set corner   [vitalnoise::corner $kit tt]
set netlists [lmap c {vn_latch vn_bias} {file join $root cells $kit $c.spice}]
set predicted [vitalnoise::noise::read_predicted $kit [file join $root build $kit sizes.tcl]]
set white    [dict get $predicted tt.white_density]
set gm       [dict get $predicted tt.gm_pair]
set step     1e-9
set count    40
set work     [file join $root build $kit placement]

proc run {name body} {
    global kit corner netlists count work
    set dir [file join $work $name]
    file mkdir $dir
    set deck [vitalnoise::sources::decision_deck $kit $corner $netlists \
        [vitalnoise::sources::values 0 0 1e5 1e8 1e-9] {0} $count 1]
    # replace the input source by the placement's sources
    set lines {}
    foreach line [split $deck \n] {
        if {[string match "bnoise*" $line] || [string match "vnoise*" $line]} continue
        if {[string match ".option seed*" $line]} {lappend lines {*}$body}
        lappend lines $line
    }
    vitalnoise::write_file [file join $dir run.sp] [join $lines \n]
    set start [clock milliseconds]
    vitalnoise::run_ngspice $kit $dir
    expr {([clock milliseconds] - $start) / 1000.0 / $count}
}

# input-referred: one voltage source at the input
set sigma_v [expr {sqrt($white / (2 * $step))}]
set input [run input [list [format "vnin nin 0 dc 0 trrandom(2 %g 0 %.6g 0)" $step $sigma_v]]]

# per device: a current source across each latch device
set sigma_i [expr {sqrt($white / 2 * $gm * $gm / (2 * $step))}]
set body {}
foreach {name d s} {p8 xlatch.OUTM TAIL p9 xlatch.OUTP TAIL n4 OUTM 0 n5 OUTP 0} {
    regsub {^xlatch\.} $d "" d
    lappend body [format "in%s %s %s dc 0 trrandom(2 %g 0 %.6g 0)" $name $d $s $step $sigma_i]
}
lappend body "vnin nin 0 0"
set device [run device $body]

puts [format "placement at tt, %d decisions, white only: input-referred %.3f s, per device %.3f s a decision" \
    $count $input $device]

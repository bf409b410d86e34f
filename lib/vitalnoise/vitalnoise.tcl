# ---------------------------------------------------------------------------
# vitalnoise.tcl: the tool's package and its subcommands
# ---------------------------------------------------------------------------

set vitalnoise_dir [file dirname [file normalize [info script]]]
foreach part {ngspice tables lookup trim size check noise sources dac memory} {
    source [file join $vitalnoise_dir $part.tcl]
}
unset vitalnoise_dir part

namespace eval vitalnoise {
    variable usage {usage: vitalnoise COMMAND KIT [options]

commands:
  tables KIT [--corner NAME] [--jobs N]
        device tables of both devices at every corner of the locked limits,
        or at one corner, into build/tables/KIT/CORNER-DEVICE.tsv
  benchmark KIT [--jobs N]
        the table build of every corner, then the same sweep with ngspice
        started for every length, with both wall times
  size KIT
        sizes the latch and bias from the tables, writes build/KIT/sizes.tcl,
        the netlists in build/KIT/cells/ and the sizing tables
  check KIT
        the netlists of cells/KIT at every corner against the predictions
        of build/KIT/sizes.tcl, then the alternating input of benches/reset.sp
  noise KIT
        sigma_n at the latch input from .noise at the reset point, for the
        netlists of cells/KIT at every corner, beside build/KIT/sizes.tcl,
        and the transient sources that stand in for it
  dac KIT
        transfer of the trim DAC vn_trim at every corner, and its mismatch
        samples and loop miss rate at tt and ss_lv_cold, into build/KIT/dac/
  memory KIT
        shift of the trim's balance between six priors forced high and six
        forced low, codes 0, 16, 128 and 255 of both signs at every corner,
        on the extracted cells, into build/KIT/memory/
  lookup KIT CORNER DEVICE L GM_ID VDS VSB
        one table point by gm/ID (L in um, DEVICE nmos or pmos)
  help  this text

KIT is a kit described in kits/ (sky130, sg13g2).}
}

# Options of the form --name value after the positional arguments
proc vitalnoise::options {arguments allowed} {
    set positional {}
    set options [dict create]
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        if {[string match --* $word]} {
            set name [string range $word 2 end]
            if {$name ni $allowed} {error "unknown option $word"}
            if {![llength $arguments]} {error "option $word needs a value"}
            set arguments [lassign $arguments value]
            dict set options $name $value
        } else {
            lappend positional $word
        }
    }
    list $positional $options
}

proc vitalnoise::main {argv} {
    variable usage
    set argv [lassign $argv command]
    switch -- $command {
        tables {
            lassign [options $argv {corner jobs}] positional options
            if {[llength $positional] != 1} {error "tables takes one kit\n$usage"}
            set kit [lindex $positional 0]
            load_kit $kit
            if {[dict exists $options corner]} {
                set written [tables::build_corner $kit [dict get $options corner]]
                puts "wrote [join [lmap f $written {file tail $f}] { and }]"
            } else {
                set jobs [expr {[dict exists $options jobs] ? [dict get $options jobs] : 0}]
                if {![string is integer -strict $jobs] || $jobs < 0} {
                    error "--jobs takes a count, not '$jobs'"
                }
                tables::build $kit $jobs
            }
        }
        benchmark {
            lassign [options $argv {jobs}] positional options
            if {[llength $positional] != 1} {error "benchmark takes one kit\n$usage"}
            set jobs [expr {[dict exists $options jobs] ? [dict get $options jobs] : 0}]
            tables::benchmark [lindex $positional 0] $jobs
        }
        benchmark-corner {
            if {[llength $argv] != 2} {error "benchmark-corner takes KIT CORNER"}
            puts [tables::run_per_length {*}$argv]
        }
        size {
            if {[llength $argv] != 1} {error "size takes one kit\n$usage"}
            size::main [lindex $argv 0]
        }
        check {
            if {[llength $argv] != 1} {error "check takes one kit\n$usage"}
            check::main [lindex $argv 0]
        }
        noise {
            if {[llength $argv] != 1} {error "noise takes one kit\n$usage"}
            noise::main [lindex $argv 0]
        }
        dac {
            if {[llength $argv] != 1} {error "dac takes one kit\n$usage"}
            dac::main [lindex $argv 0]
        }
        dac-worker {
            dac::worker $argv
        }
        memory {
            if {[llength $argv] != 1} {error "memory takes one kit\n$usage"}
            memory::main [lindex $argv 0]
        }
        lookup {
            if {[llength $argv] != 7} {error "lookup takes KIT CORNER DEVICE L GM_ID VDS VSB\n$usage"}
            lassign $argv kit corner kind l gmid vds vsb
            dict for {name value} [lookup::by_gmid $kit $corner $kind $l $gmid $vds $vsb] {
                puts [format "%-6s %.6g" $name $value]
            }
        }
        help - -h - --help {
            puts $usage
        }
        "" {
            error "no command\n$usage"
        }
        default {
            error "unknown command '$command'\n$usage"
        }
    }
}

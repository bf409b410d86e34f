# ---------------------------------------------------------------------------
# ngspice.tcl: corners, decks and ngspice runs
# ---------------------------------------------------------------------------

package require json

namespace eval vitalnoise {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}

proc vitalnoise::python {} {
    if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} {
        return $::env(PYTHON_EXE)
    }
    return /usr/bin/python3
}

# ---------------------------------------------------------------------------
# Kits and corners
# ---------------------------------------------------------------------------

proc vitalnoise::load_kit {kit} {
    variable root
    set file [file join $root kits $kit.tcl]
    if {![file readable $file]} {
        error "unknown kit '$kit': no kits/$kit.tcl"
    }
    namespace eval ::vitalnoise::kit {}
    uplevel #0 [list source $file]
    return ::vitalnoise::kit::$kit
}

# The corners of the locked limits, as a list of dicts
proc vitalnoise::corners {kit} {
    variable root
    set ns [load_kit $kit]
    set limits [file join $root [set ${ns}::limits]]
    if {![file readable $limits]} {
        error "$kit: limits file $limits is missing"
    }
    set script {import json, sys, tomllib; print(json.dumps(tomllib.load(open(sys.argv[1], "rb"))["corner"]))}
    if {[catch {exec [python] -c $script $limits} text]} {
        error "$kit: cannot read the corners of $limits: $text"
    }
    return [json::json2dict $text]
}

proc vitalnoise::corner {kit name} {
    foreach corner [corners $kit] {
        if {[dict get $corner name] eq $name} {return $corner}
    }
    error "$kit: no corner '$name' in the locked limits"
}

# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

# Run a plain deck at one corner with the given netlists and parameters, as
# signoff does: models and temperature first, the deck without its .end,
# then the parameters, which override the deck's own defaults. Returns a
# dict of every "name = number" line printed.
proc vitalnoise::run_deck {kit corner_name deck netlists dir {params {}}} {
    set ns [load_kit $kit]
    set corner [corner $kit $corner_name]
    if {![file readable $deck]} {error "deck $deck is missing"}
    foreach netlist $netlists {
        if {![file readable $netlist]} {error "netlist $netlist is missing"}
    }
    file mkdir $dir

    set lines [list "* $corner_name: [file tail $deck]"]
    lappend lines {*}[${ns}::models $corner]
    lappend lines ".temp [dict get $corner temp]"
    foreach netlist $netlists {
        lappend lines ".include [file normalize $netlist]"
    }
    set body [split [read_file $deck] \n]
    foreach line [lrange $body 1 end] {
        if {[string match -nocase ".end" [string trim $line]]} continue
        lappend lines $line
    }
    lappend lines ".param vdd=[dict get $corner vdd]"
    dict for {name value} $params {
        lappend lines ".param $name=$value"
    }
    lappend lines ".end"

    set fd [open [file join $dir run.sp] w]
    puts $fd [join $lines \n]
    close $fd
    return [run_ngspice $dir]
}

proc vitalnoise::read_file {path} {
    set fd [open $path r]
    set text [read $fd]
    close $fd
    return $text
}

# ngspice in batch mode on dir/run.sp, one thread, with the same options as
# signoff's runs. Any error line or failed measure is an error, so a run
# never yields a partial set of figures.
proc vitalnoise::run_ngspice {dir} {
    set fd [open [file join $dir .spiceinit] w]
    puts $fd "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
    close $fd
    set log [file join $dir run.log]
    if {[catch {
        exec /bin/sh -c {cd "$1" && exec ngspice -b run.sp} sh $dir >$log 2>@1
    } message]} {
        error "ngspice failed in $dir: $message (see $log)"
    }
    set figures [dict create]
    foreach line [split [read_file $log] \n] {
        if {[regexp -nocase {(^|\s)error\M|failed} $line]} {
            error "ngspice in $dir: [string trim $line]"
        }
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "ngspice in $dir: $name = $value is not a number"
            }
            dict set figures $name $value
        }
    }
    return $figures
}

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
    if {![regexp {^[a-z][a-z0-9_]*$} $kit]} {
        error "unknown kit '$kit': a kit name is lower-case letters, digits and _"
    }
    set file [file join $root kits $kit.tcl]
    if {![file readable $file]} {
        error "unknown kit '$kit': no kits/$kit.tcl"
    }
    if {![namespace exists ::vitalnoise::kit::$kit]} {
        namespace eval ::vitalnoise::kit {}
        uplevel #0 [list source $file]
    }
    return ::vitalnoise::kit::$kit
}

# The locked limits file as a dict, read once a kit through Python's tomllib
proc vitalnoise::limits {kit} {
    variable root
    variable limits_cache
    if {[info exists limits_cache($kit)]} {return $limits_cache($kit)}
    set ns [load_kit $kit]
    set path [file join $root [set ${ns}::limits]]
    if {![file readable $path]} {
        error "$kit: limits file $path is missing"
    }
    set script {import json, sys, tomllib; print(json.dumps(tomllib.load(open(sys.argv[1], "rb"))))}
    if {[catch {exec [python] -c $script $path} text]} {
        error "$kit: cannot read $path: $text"
    }
    set limits_cache($kit) [json::json2dict $text]
}

# The corners of the locked limits, as a list of dicts
proc vitalnoise::corners {kit} {
    dict get [limits $kit] corner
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
    file mkdir $dir
    write_file [file join $dir run.sp] [compose_deck $kit $corner_name $deck $netlists $params]
    return [run_ngspice $kit $dir]
}

# The text of such a run; with a seed, one mismatch sample
proc vitalnoise::compose_deck {kit corner_name deck netlists {params {}} {seed ""}} {
    set corner [corner $kit $corner_name]
    if {![file readable $deck]} {error "deck $deck is missing"}
    foreach netlist $netlists {
        if {![file readable $netlist]} {error "netlist $netlist is missing"}
    }
    set sample [expr {$seed eq "" ? "" : " seed $seed"}]
    set lines [list "* $corner_name$sample: [file tail $deck]"]
    lappend lines {*}[header $kit $corner $seed]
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
    join $lines \n
}

# Models and temperature of one corner; with a seed, one mismatch sample
proc vitalnoise::header {kit corner {seed ""}} {
    set ns [load_kit $kit]
    set lines [${ns}::models $corner [expr {$seed ne ""}]]
    if {$seed ne ""} {lappend lines ".option seed=$seed"}
    lappend lines ".temp [dict get $corner temp]"
    return $lines
}

proc vitalnoise::read_file {path} {
    set fd [open $path r]
    set text [read $fd]
    close $fd
    return $text
}

proc vitalnoise::write_file {path text} {
    set fd [open $path w]
    puts $fd $text
    close $fd
}

# The start-up file that signoff writes for the kit, one thread a run
proc vitalnoise::spiceinit {kit dir} {
    set ns [load_kit $kit]
    set lines {{set num_threads=1} {set ng_nomodcheck} {set norefvalue} {set numdgt=10}}
    lappend lines {*}[${ns}::spiceinit]
    write_file [file join $dir .spiceinit] [join $lines \n]
}

# ngspice in batch mode on dir/run.sp. Any error line is an error, so a
# run never yields a partial result; the log's path is returned.
proc vitalnoise::ngspice_batch {kit dir} {
    spiceinit $kit $dir
    set log [file join $dir run.log]
    set failed [catch {
        exec /bin/sh -c {cd "$1" && exec ngspice -b run.sp} sh $dir >$log 2>@1
    } message]
    set number 0
    foreach line [split [read_file $log] \n] {
        incr number
        if {[regexp -nocase {(^|\s)error\M|failed|could not find|unknown model|not available} $line]} {
            error "ngspice: $log line $number: [string trim $line]"
        }
    }
    if {$failed} {
        error "ngspice failed in $dir: $message (see $log)"
    }
    return $log
}

# A plain deck's printed figures as a dict; every "name = value" line must
# be a number
proc vitalnoise::run_ngspice {kit dir} {
    log_figures [ngspice_batch $kit $dir]
}

# The "name = value" lines of a batch log as a dict
proc vitalnoise::log_figures {log} {
    set figures [dict create]
    foreach line [split [read_file $log] \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "ngspice in [file dirname $log]: $name = $value is not a number"
            }
            dict set figures $name $value
        }
    }
    return $figures
}

# Keys of the rows of signoff/pending under FOLDER, the project's root by
# default
proc vitalnoise::pending_rows {{folder ""}} {
    if {$folder eq ""} {set folder $vitalnoise::root}
    set fd [open [file join $folder signoff pending] r]
    set rows {}
    foreach line [split [read $fd] \n] {
        if {[regexp {^\s*([^#\s]\S*)} $line -> key]} {lappend rows $key}
    }
    close $fd
    return $rows
}

# Cores that this process may use
proc vitalnoise::cores {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        return 1
    }
    return $count
}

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

# The text of such a run, its trim bits block written for the vn_trim of
# NETLISTS; with a seed, one mismatch sample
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
    set body [lrange [split [read_file $deck] \n] 1 end]
    foreach line [fill_trim_bits $body $netlists [file tail $deck]] {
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

# ---------------------------------------------------------------------------
# Trim bits
# ---------------------------------------------------------------------------
# A bench that drives vn_trim holds its instance and the sources of the
# code pins between "* begin trim bits" and "* end trim bits", written out
# for 8 bits. compose_deck writes that block again for the bits of the
# vn_trim netlist that the run includes, so that a deck always matches the
# cell it instantiates. Each pin Tk is driven to bit k of the voltage at
# CODE times VDD, and TOPV holds the full-scale code for the control block.

namespace eval vitalnoise {
    variable trim_bits_range {2 10}
}

# VALUE as a bit count of vn_trim, or an error naming WHAT
proc vitalnoise::trim_bit_count {value what} {
    variable trim_bits_range
    lassign $trim_bits_range least most
    if {![regexp {^[1-9][0-9]?$} $value] || $value < $least || $value > $most} {
        error "$what: '$value' is not a bit count of $least to $most"
    }
    return $value
}

# Pins T<n-1> down to T0 for N bits
proc vitalnoise::trim_pins {nbits} {
    set pins {}
    for {set k [expr {$nbits - 1}]} {$k >= 0} {incr k -1} {lappend pins T$k}
    return $pins
}

# Bit count of the vn_trim that NETLISTS define, from the code pins of its
# .subckt line; empty when none defines it
proc vitalnoise::trim_netlist_bits {netlists} {
    set found {}
    foreach netlist $netlists {
        if {![file readable $netlist]} {error "netlist $netlist is missing"}

        # continuation lines joined
        set cards {}
        foreach line [split [read_file $netlist] \n] {
            if {[regexp {^\+(.*)$} $line -> rest] && [llength $cards]} {
                lset cards end "[lindex $cards end] $rest"
            } else {
                lappend cards $line
            }
        }

        foreach card $cards {
            if {![regexp -nocase {^\s*\.subckt\s+vn_trim\s+(.*)$} $card -> pins]} continue
            if {$found ne ""} {error "$netlist: vn_trim is defined twice"}
            set code [lsearch -all -inline -regexp [string toupper $pins] {^T[0-9]+$}]
            set nbits [trim_bit_count [llength $code] "$netlist: vn_trim's code pins"]
            if {$code ne [trim_pins $nbits]} {
                error "$netlist: vn_trim's code pins '$code' do not run from T[expr {$nbits - 1}] down to T0"
            }
            set found $nbits
        }
    }
    return $found
}

# NBITS of the sizes, once the vn_trim of NETLISTS has as many bits
proc vitalnoise::trim_bits_match {nbits netlists what} {
    set nbits [trim_bit_count $nbits "$what: trim(trim_nbits)"]
    set drawn [trim_netlist_bits $netlists]
    if {$drawn eq ""} {error "$what: no netlist defines vn_trim"}
    if {$drawn != $nbits} {
        error "$what: the sizes give $nbits bits and the vn_trim netlist $drawn"
    }
    return $nbits
}

# Lines of a deck with its trim bits block written for the vn_trim of
# NETLISTS; a deck without the block is returned as it is
proc vitalnoise::fill_trim_bits {lines netlists source} {
    set result {}
    set block {}
    set inside 0
    set blocks 0
    foreach line $lines {
        set marker [string tolower [string trim $line]]
        if {$marker eq "* begin trim bits"} {
            if {$inside} {error "$source: a trim bits block opens inside another"}
            set inside 1
            set block {}
            lappend result $line
        } elseif {$marker eq "* end trim bits"} {
            if {!$inside} {error "$source: a trim bits block ends that did not begin"}
            set nbits [trim_netlist_bits $netlists]
            if {$nbits eq ""} {
                error "$source: the deck drives the bits of vn_trim, and no netlist defines vn_trim"
            }
            lappend result {*}[trim_bits_block $block $nbits $source] $line
            set inside 0
            incr blocks
        } elseif {$inside} {
            lappend block $line
        } else {
            lappend result $line
        }
    }
    if {$inside} {error "$source: the trim bits block has no end"}
    if {$blocks > 1} {error "$source: $blocks trim bits blocks; a deck holds one"}
    return $result
}

# The block for NBITS: the bench's own xtrim line with its code pins
# rewritten, then TOPV and the bit sources
proc vitalnoise::trim_bits_block {lines nbits source} {
    set nbits [trim_bit_count $nbits "$source: vn_trim"]
    set instance {}
    foreach line $lines {
        if {[regexp -nocase {^\s*xtrim\s} $line]} {
            if {$instance ne ""} {error "$source: the trim bits block holds two xtrim lines"}
            set instance $line
        } elseif {![regexp -nocase {^\s*((bt[0-9]+|vtop)\s.*)?$} $line]} {
            error "$source: '$line' in the trim bits block is not xtrim, vtop or a bit source"
        }
    }
    if {$instance eq ""} {error "$source: the trim bits block has no xtrim line"}
    if {![regexp -nocase {\svn_trim\s*$} $instance]} {
        error "$source: '$instance' does not instantiate vn_trim"
    }
    if {[regsub -all -nocase {(\s)T[0-9]+(\s+T[0-9]+)*(?=\s)} $instance \
            "\\1[trim_pins $nbits]" instance] != 1} {
        error "$source: '$instance' holds no run of code pins, or more than one"
    }

    set result [list $instance [format "%-6s TOPV 0 %d" vtop [expr {(1 << $nbits) - 1}]]]
    for {set k [expr {$nbits - 1}]} {$k >= 0} {incr k -1} {
        set low [expr {1 << $k}]
        lappend result [format "%-6s %-4s 0 V=v(VDD)*(floor((v(CODE)+0.5)/%d)-2*floor((v(CODE)+0.5)/%d))" \
            bt$k T$k $low [expr {2 * $low}]]
    }
    return $result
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

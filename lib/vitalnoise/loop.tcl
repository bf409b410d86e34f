# ---------------------------------------------------------------------------
# loop.tcl: Icarus runs of the trim loop and its comparator
# ---------------------------------------------------------------------------

namespace eval rtl {
    variable root  [file normalize [file join [file dirname [info script]] .. ..]]
    variable build [file join $root build rtl]

    # Icarus 13 of /usr/local/bin before PATH, where /usr/bin may hold an
    # older one; IVERILOG overrides both
    variable iverilog /usr/local/bin/iverilog
    if {![file executable $iverilog]} {set iverilog [lindex [auto_execok iverilog] 0]}
    if {[info exists ::env(IVERILOG)] && $::env(IVERILOG) ne ""} {
        set iverilog $::env(IVERILOG)
    }
    if {$iverilog eq "" || ![file executable $iverilog]} {error "rtl: no iverilog found"}
    variable vvp [file join [file dirname $iverilog] vvp]
}

# closed forms and the window model of the loop
source [file join $rtl::root lib vitalnoise trim.tcl]

# ---------------------------------------------------------------------------
# Icarus
# ---------------------------------------------------------------------------

# Compile TOP from FILES (relative to the root) into build/rtl/NAME/TOP.vvp.
# A warning fails like an error.
proc rtl::compile {name top files {parameters {}}} {
    variable root
    variable build
    variable iverilog

    set folder [file join $build $name]
    file mkdir $folder
    set image [file join $folder $top.vvp]
    set log   [file join $folder $top.compile.log]
    file delete $image

    set command [list $iverilog -g2005 -Wall -s $top -o $image]
    dict for {key value} $parameters {
        lappend command -P $top.$key=$value
    }
    foreach file $files {
        lappend command [file join $root $file]
    }

    set status [execute $command $log]
    set text [string trim [slurp $log]]
    if {$status != 0 || $text ne ""} {
        error "iverilog $top (exit $status): $text"
    }
    return $image
}

# Run IMAGE; give its exit status and its stdout and stderr together
proc rtl::run_status {image args} {
    variable vvp
    set base [file rootname $image]
    set status [execute [list $vvp -N $image {*}$args] $base.out $base.err]
    list $status [string trim "[slurp $base.out]\n[slurp $base.err]"]
}

# Run IMAGE and give its figures as a dict. A non-zero exit, any text on
# stderr and any line that is not "name = number" are errors.
proc rtl::run {image args} {
    variable vvp
    set base [file rootname $image]
    set status [execute [list $vvp -N $image {*}$args] $base.out $base.err]
    set out [slurp $base.out]
    set err [string trim [slurp $base.err]]
    if {$status != 0} {
        error "vvp [file tail $image] (exit $status): [string trim "$out\n$err"]"
    }
    if {$err ne ""} {
        error "vvp [file tail $image] wrote to stderr: $err"
    }

    set figures [dict create]
    foreach line [split [string trimright $out \n] \n] {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$} $line -> name value]
                || ![string is double -strict $value]} {
            error "vvp [file tail $image]: unparsed line '$line'"
        }
        if {[dict exists $figures $name]} {
            error "vvp [file tail $image]: $name printed twice"
        }
        dict set figures $name $value
    }
    return $figures
}

# One figure, which must be there
proc rtl::figure {figures name} {
    if {![dict exists $figures $name]} {
        error "no line '$name = ...' in the output"
    }
    dict get $figures $name
}

proc rtl::execute {command out {err {}}} {
    if {$err eq ""} {
        set redirect [list >& $out]
    } else {
        set redirect [list > $out 2> $err]
    }
    if {[catch {exec {*}$command {*}$redirect} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "[lindex $command 0]: $message"
        }
        return [lindex $code 2]
    }
    return 0
}

proc rtl::slurp {file} {
    if {![file exists $file]} {return ""}
    set channel [open $file]
    set text [read $channel]
    close $channel
    return $text
}

# ---------------------------------------------------------------------------
# Loop runs
# ---------------------------------------------------------------------------

proc rtl::loop_files {} {
    list rtl/trim_loop.v rtl/trim_search.v rtl/comparator_model.v
}

proc rtl::loop_parameters {loop} {
    dict create NBITS [dict get $loop nbits] W [dict get $loop w] D [dict get $loop d]
}

proc rtl::compile_loop {name loop} {
    compile $name trim_loop [loop_files] [loop_parameters $loop]
}

proc rtl::full_scale {loop} {
    expr {(1 << [dict get $loop nbits]) - 1}
}

# Plusargs of one trim_loop run, the offset in LSB. The DAC is binary unless
# a weights file is given.
proc rtl::loop_args {loop offset_lsb sigma seed windows {weights ""}} {
    set vos [expr {$offset_lsb * [dict get $loop lsb]}]
    set args [list +vos=[format %.12e $vos] +sigma=$sigma +seed=$seed +windows=$windows]
    if {$weights eq ""} {
        lappend args +lsb=[dict get $loop lsb]
    } else {
        lappend args +weights=$weights
    }
    return $args
}

# Share of draws beyond ratio_max after acquisition and at the end. OFFSETS
# are in LSB; each draw has its own seed.
proc rtl::miss_shares {image loop offsets {weights ""}} {
    set limit [dict get $loop ratio_max]
    set sigma [dict get $loop sigma]
    set seed  [dict get $loop seed]
    set draws 0
    set acquisition_misses 0
    set misses 0
    set worst_acq 0.0
    set worst 0.0
    foreach offset $offsets {
        set figures [run $image {*}[loop_args $loop $offset $sigma [expr {$seed + $draws}] \
            [dict get $loop windows] $weights]]
        set ratio_acq [figure $figures ratio_acq]
        set ratio     [figure $figures ratio]
        if {![vitalnoise::trim::within_ratio $ratio_acq $limit]} {incr acquisition_misses}
        if {![vitalnoise::trim::within_ratio $ratio $limit]} {incr misses}
        set worst_acq [expr {max($worst_acq, $ratio_acq)}]
        set worst     [expr {max($worst, $ratio)}]
        incr draws
    }
    dict create draws $draws \
        miss_acq [expr {double($acquisition_misses) / $draws}] \
        miss [expr {double($misses) / $draws}] \
        worst_acq $worst_acq worst $worst
}

# Weights file of a binary DAC whose MSB is GAP LSB over binary
proc rtl::write_weights {file loop gap} {
    set nbits [dict get $loop nbits]
    set lsb   [dict get $loop lsb]
    file mkdir [file dirname $file]
    set channel [open $file w]
    for {set k 0} {$k < $nbits} {incr k} {
        set units [expr {double(1 << $k)}]
        if {$k == $nbits - 1} {set units [expr {$units + $gap}]}
        puts $channel [format %.17g [expr {$units * $lsb}]]
    }
    close $channel
    return $file
}

# Offsets in LSB spread uniformly over the range, from a fixed seed
# offsets of the product's generator, which repeats across Tcl versions
proc rtl::uniform_offsets {count span seed} {
    vitalnoise::trim::uniform_offsets $count $span $seed
}

# ---------------------------------------------------------------------------
# Checks
# ---------------------------------------------------------------------------

# Acquisition ends within one LSB of the offset. The residual is printed to
# ten digits, hence the small allowance at exactly one LSB.
proc rtl::acquisition_error {offset_lsb code residual lsb} {
    if {abs($residual) <= $lsb * (1.0 + 1e-7)} {return ""}
    format "acquisition residual over one LSB: offset %.4f LSB, code_acq %d, residual %.4f LSB" \
        $offset_lsb $code [expr {$residual / $lsb}]
}

proc rtl::share_ok {share} {
    expr {[string is double -strict $share] && $share >= 0.0 && $share <= 1.0}
}

# ---------------------------------------------------------------------------
# lookup.tcl: device table reading and interpolation
# ---------------------------------------------------------------------------
# A table is read whole and checked before any value is used. Values come
# from multilinear interpolation on the grid of the sweep: currents,
# conductances and noise densities in their logarithm, the length axis in
# log L, everything else linearly. A point outside the grid is an error.

namespace eval vitalnoise::lookup {
    variable log_columns {id gm gds gmbs sth sfl}
    variable axes        {l vsb vds vgs}
}

# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

# Table name in the cache, read on first use
proc vitalnoise::lookup::table {kit corner kind} {
    variable cache
    if {$kind ni {nmos pmos}} {error "unknown device '$kind': nmos or pmos"}
    set path [vitalnoise::tables::path $kit $corner $kind]
    if {![info exists cache($path)]} {
        vitalnoise::corner $kit $corner
        set cache($path) [read_table $path $kit $corner]
    }
    return $cache($path)
}

proc vitalnoise::lookup::read_table {path {kit ""} {corner ""}} {
    variable axes
    set columns $vitalnoise::tables::columns
    if {![file readable $path]} {
        error "table $path is missing; vitalnoise tables builds it"
    }
    set lines [split [string trimright [vitalnoise::read_file $path] \n] \n]
    set title [lindex $lines 0]
    if {![regexp {^# vitalnoise tables .*kit (\S+), corner (\S+), device (\S+), W = (\S+) um} \
            $title -> file_kit file_corner model w]} {
        error "$path line 1: not a vitalnoise table"
    }
    if {($kit ne "" && $file_kit ne $kit) || ($corner ne "" && $file_corner ne $corner)} {
        error "$path line 1: table of $file_kit $file_corner where $kit $corner was expected"
    }
    set header [split [lindex $lines 2] \t]
    foreach c $columns {
        if {$c ni $header} {error "$path line 3: no column '$c'"}
    }
    if {[llength $header] != [llength $columns]} {
        error "$path line 3: [llength $header] columns where [llength $columns] were expected"
    }
    set order [lmap c $columns {lsearch -exact $header $c}]

    # values by column, and the distinct values of each axis
    set data [dict create]
    foreach c $columns {dict set data $c {}}
    set line_number 3
    foreach line [lrange $lines 3 end] {
        incr line_number
        set fields [split $line \t]
        if {[llength $fields] != [llength $columns]} {
            error "$path line $line_number: [llength $fields] fields where [llength $columns] were expected"
        }
        foreach c $columns i $order {
            set v [lindex $fields $i]
            if {![string is double -strict $v] || [string match -nocase *nan* $v] || [string match -nocase *inf* $v]} {
                error "$path line $line_number: $c '$v' is not a number"
            }
            dict lappend data $c $v
        }
    }
    set grid [dict create]
    foreach axis $axes {
        set seen {}
        foreach v [dict get $data $axis] {
            if {![dict exists $seen $v]} {dict set seen $v 1}
        }
        dict set grid $axis [lsort -real [dict keys $seen]]
    }

    # rows must be the full grid, l slowest and vgs fastest
    set size 1
    foreach axis $axes {set size [expr {$size * [llength [dict get $grid $axis]]}]}
    set rows [llength [dict get $data l]]
    if {$rows != $size} {
        error "$path: $rows rows where the grid of [join [lmap a $axes {llength [dict get $grid $a]}] x] needs $size"
    }
    set n 0
    foreach l [dict get $grid l] {
        foreach vsb [dict get $grid vsb] {
            foreach vds [dict get $grid vds] {
                foreach vgs [dict get $grid vgs] {
                    foreach axis $axes expected [list $l $vsb $vds $vgs] {
                        if {[lindex [dict get $data $axis] $n] != $expected} {
                            error "$path line [expr {$n + 4}]: $axis is [lindex [dict get $data $axis] $n] where $expected was expected"
                        }
                    }
                    incr n
                }
            }
        }
    }
    foreach axis $axes {
        if {[llength [dict get $grid $axis]] < 2} {error "$path: the $axis axis has one value"}
    }
    dict create path $path kit $file_kit corner $file_corner model $model w $w grid $grid data $data
}

# ---------------------------------------------------------------------------
# Interpolation
# ---------------------------------------------------------------------------

# Lower index and weight of the upper neighbour of x on an axis
proc vitalnoise::lookup::bracket {table axis x} {
    set values [dict get $table grid $axis]
    set first [lindex $values 0]
    set last [lindex $values end]
    if {![string is double -strict $x]} {
        error "[dict get $table path]: $axis '$x' is not a number"
    }
    if {$x < $first - 1e-12 || $x > $last + 1e-12} {
        error "[dict get $table path]: $axis = $x is outside the table's $first to $last"
    }
    set n [llength $values]
    for {set i 0} {$i < $n - 2} {incr i} {
        if {$x <= [lindex $values [expr {$i + 1}]]} break
    }
    set a [lindex $values $i]
    set b [lindex $values [expr {$i + 1}]]
    # grid values and x may be integers, which must not divide as such
    if {$axis eq "l"} {
        set t [expr {log(double($x) / $a) / log(double($b) / $a)}]
    } else {
        set t [expr {($x - $a) / double($b - $a)}]
    }
    list $i [expr {min(1.0, max(0.0, $t))}]
}

# Flat index of a grid point
proc vitalnoise::lookup::index {table li k j i} {
    set grid [dict get $table grid]
    set nb [llength [dict get $grid vsb]]
    set nd [llength [dict get $grid vds]]
    set ng [llength [dict get $grid vgs]]
    expr {(($li * $nb + $k) * $nd + $j) * $ng + $i}
}

# Interpolated value of one column from a list of {index weight} pairs
proc vitalnoise::lookup::blend {table column points} {
    variable log_columns
    set values [dict get $table data $column]
    set logarithmic [expr {$column in $log_columns}]
    if {$logarithmic} {
        foreach p $points {
            if {[lindex $values [lindex $p 0]] <= 0} {set logarithmic 0; break}
        }
    }
    set sum 0.0
    foreach p $points {
        lassign $p n w
        if {$w == 0} continue
        set v [lindex $values $n]
        set sum [expr {$sum + $w * ($logarithmic ? log($v) : $v)}]
    }
    expr {$logarithmic ? exp($sum) : $sum}
}

# Grid points and weights around (l, vgs, vds, vsb)
proc vitalnoise::lookup::corners {table l vgs vds vsb} {
    lassign [bracket $table l $l] li tl
    lassign [bracket $table vsb $vsb] k tb
    lassign [bracket $table vds $vds] j td
    lassign [bracket $table vgs $vgs] i tg
    set points {}
    foreach {dl wl} [list 0 [expr {1 - $tl}] 1 $tl] {
        foreach {db wb} [list 0 [expr {1 - $tb}] 1 $tb] {
            foreach {dd wd} [list 0 [expr {1 - $td}] 1 $td] {
                foreach {dg wg} [list 0 [expr {1 - $tg}] 1 $tg] {
                    set w [expr {$wl * $wb * $wd * $wg}]
                    if {$w == 0} continue
                    lappend points [list [index $table [expr {$li + $dl}] [expr {$k + $db}] \
                        [expr {$j + $dd}] [expr {$i + $dg}]] $w]
                }
            }
        }
    }
    return $points
}

# Every column at one bias of the reference device
proc vitalnoise::lookup::at {kit corner kind l vgs vds vsb} {
    point [table $kit $corner $kind] $l $vgs $vds $vsb
}

proc vitalnoise::lookup::by_gmid {kit corner kind l gmid vds vsb} {
    point_by_gmid [table $kit $corner $kind] $l $gmid $vds $vsb
}

proc vitalnoise::lookup::point {table l vgs vds vsb} {
    set points [corners $table $l $vgs $vds $vsb]
    set result [dict create l $l vgs $vgs vds $vds vsb $vsb w [dict get $table w]]
    foreach column [lrange $vitalnoise::tables::columns 4 end] {
        dict set result $column [blend $table $column $points]
    }
    dict set result gmid [expr {[dict get $result gm] / [dict get $result id]}]
    return $result
}

# Every column at the gate voltage that gives gm/ID on the strong-inversion
# side of the first peak below the top of the sweep. The SKY130 pfet's
# curve dips in moderate inversion and rises again deep below threshold;
# that second rise is not used.
proc vitalnoise::lookup::point_by_gmid {table l gmid vds vsb} {
    if {![string is double -strict $gmid] || $gmid <= 0} {
        error "[dict get $table path]: gm/ID '$gmid' is not a positive number"
    }
    set gates [dict get $table grid vgs]
    set curve {}
    foreach vgs $gates {
        set points [corners $table $l $vgs $vds $vsb]
        set gm [blend $table gm $points]
        set id [blend $table id $points]
        lappend curve [expr {$gm > 0 && $id > 0 ? log($gm / $id) : -1e9}]
    }
    set target [expr {log($gmid)}]
    set where "L = $l um, VDS = $vds V, VSB = $vsb V"
    if {$target < [lindex $curve end]} {
        error "[dict get $table path]: gm/ID = $gmid is below the table's least\
            [format %.3g [expr {exp([lindex $curve end])}]] at $where"
    }
    for {set i [expr {[llength $gates] - 1}]} {$i > 0} {incr i -1} {
        set high [lindex $curve $i]
        set low [lindex $curve [expr {$i - 1}]]
        if {$high <= $target && $target <= $low} {
            set a [lindex $gates [expr {$i - 1}]]
            set b [lindex $gates $i]
            set vgs [expr {$low == $high ? $a : $a + ($b - $a) * ($low - $target) / ($low - $high)}]
            return [point $table $l $vgs $vds $vsb]
        }
        if {$low < $high} break
    }
    error "[dict get $table path]: gm/ID = $gmid is above the table's peak at $where"
}

# Scaled to a width W (um): currents, conductances, capacitances and noise
# densities grow with W
proc vitalnoise::lookup::scale {point w} {
    set k [expr {double($w) / [dict get $point w]}]
    foreach column {id gm gds gmbs cgg cgs cgd cdd sth sfl} {
        dict set point $column [expr {$k * [dict get $point $column]}]
    }
    dict set point w $w
    return $point
}

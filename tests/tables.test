# ---------------------------------------------------------------------------
# tables.test: device tables, lookups and their second path
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib vitalnoise vitalnoise.tcl]
set work [file join $root build tests tables]
set cases [file join $root tests cases tables]
file delete -force $work

proc case {name} {
    vitalnoise::lookup::read_table [file join $::cases $name.tsv]
}

proc near {a b {tolerance 1e-6}} {
    expr {abs($a / $b - 1) < $tolerance}
}

proc tool {args} {
    set status [catch {exec [info nameofexecutable] [file join $::root bin vitalnoise] {*}$args} out]
    list $status $out
}

# ---------------------------------------------------------------------------
# Command line and kits
# ---------------------------------------------------------------------------

test tables-1.1 {an unknown kit is an error} -body {
    tool tables nokit
} -result {1 {vitalnoise: unknown kit 'nokit': no kits/nokit.tcl}}

test tables-1.2 {a corner outside the locked limits is an error} -body {
    tool tables sky130 --corner nocorner
} -result {1 {vitalnoise: sky130: no corner 'nocorner' in the locked limits}}

test tables-1.3 {no command prints the usage and fails} -body {
    tool
} -match glob -result {1 {vitalnoise: no command*usage: vitalnoise COMMAND KIT*}}

test tables-1.4 {an unknown command or option is an error} -body {
    list [lindex [tool sizes sky130] 1] [lindex [tool tables sky130 --corners tt] 1]
} -match glob -result {{vitalnoise: unknown command 'sizes'*} {vitalnoise: unknown option --corners}}

test tables-1.5 {both kits name two devices, a grid and their mismatch} -body {
    lmap kit {sky130 sg13g2} {
        set ns [vitalnoise::load_kit $kit]
        list [dict keys [set ${ns}::devices]] [set ${ns}::grid] \
            [expr {[dict get [${ns}::mismatch nmos 5.0 0.5] vth] > 1e-3}]
    }
} -result {{{nmos pmos} 0.005 1} {{nmos pmos} 0.005 1}}

# ---------------------------------------------------------------------------
# Reading tables
# ---------------------------------------------------------------------------

test tables-2.1 {a good table gives its grid} -body {
    dict get [case good] grid
} -result {l {0.5 1} vsb {0 0.3} vds {0.3 0.6} vgs {0.3 0.4 0.5 0.6}}

test tables-2.2 {a missing table is an error} -body {
    case no_such_table
} -returnCodes error -match glob -result {table */no_such_table.tsv is missing; vitalnoise tables builds it}

test tables-2.3 {a table cut short is an error} -body {
    case truncated
} -returnCodes error -match glob -result {*truncated.tsv: 29 rows where the grid of 2x2x2x4 needs 32}

test tables-2.4 {a garbled field names its line} -body {
    case garbled
} -returnCodes error -match glob -result {*garbled.tsv line 13: vgs '0.4x' is not a number}

test tables-2.5 {nan is not a number} -body {
    case not_a_number
} -returnCodes error -match glob -result {*not_a_number.tsv line 9: sfl 'nan' is not a number}

test tables-2.6 {a short row is an error} -body {
    case short_row
} -returnCodes error -match glob -result {*short_row.tsv line 11: 15 fields where 16 were expected}

test tables-2.7 {a missing column is an error} -body {
    case missing_column
} -returnCodes error -match glob -result {*missing_column.tsv line 3: no column 'sfl'}

test tables-2.8 {rows out of grid order are an error} -body {
    case out_of_order
} -returnCodes error -match glob -result {*out_of_order.tsv line 6: vgs is 0.6 where 0.5 was expected}

test tables-2.9 {a file without the title is not a table} -body {
    case no_title
} -returnCodes error -match glob -result {*no_title.tsv line 1: not a vitalnoise table}

# ---------------------------------------------------------------------------
# Lookup
# ---------------------------------------------------------------------------
# Hand values from the closed forms of tests/cases/tables/make_cases.tcl

test tables-3.1 {gm/ID = 10 at L = 0.5 um lands on VGS = 0.4 V} -body {
    set p [vitalnoise::lookup::point_by_gmid [case good] 0.5 10 0.6 0]
    list [format %.6f [dict get $p vgs]] [near [dict get $p id] 4.24e-5] [near [dict get $p gm] 4.24e-4]
} -result {0.400000 1 1}

test tables-3.2 {ID is interpolated in log ID and log L} -body {
    set p [vitalnoise::lookup::point [case good] [expr {sqrt(0.5)}] 0.35 0.6 0]
    near [dict get $p id] [expr {sqrt(1.06e-5 * 4.24e-5) * 0.5 / sqrt(0.5)}]
} -result 1

test tables-3.3 {VDS and VSB are interpolated linearly in log ID} -body {
    set p [vitalnoise::lookup::point [case good] 0.5 0.4 0.45 0.15]
    near [dict get $p id] [expr {4e-5 * sqrt(1.03 * 1.06) * sqrt(1.0 * 0.94)}]
} -result 1

test tables-3.9 {integer grid values and points interpolate as reals} -body {
    set table [dict create path integer.tsv grid [dict create l {1 2 4 8} vgs {0 2}]]
    lassign [vitalnoise::lookup::bracket $table l 3] il tl
    lassign [vitalnoise::lookup::bracket $table vgs 1] iv tv
    list $il [format %.6f $tl] $iv [format %.6f $tv]
} -result {1 0.584963 0 0.500000}

test tables-3.4 {gm/ID above the peak is an error} -body {
    vitalnoise::lookup::point_by_gmid [case good] 0.5 25 0.6 0
} -returnCodes error -match glob -result {*good.tsv: gm/ID = 25 is above the table's peak at L = 0.5 um, VDS = 0.6 V, VSB = 0 V}

test tables-3.5 {gm/ID below the least is an error} -body {
    vitalnoise::lookup::point_by_gmid [case good] 0.5 4 0.6 0
} -returnCodes error -match glob -result {*good.tsv: gm/ID = 4 is below the table's least 5 at *}

test tables-3.6 {a length outside the table is an error} -body {
    vitalnoise::lookup::point [case good] 5 0.4 0.6 0
} -returnCodes error -match glob -result {*good.tsv: l = 5 is outside the table's 0.5 to 1}

test tables-3.7 {a body bias below the table is an error} -body {
    vitalnoise::lookup::point [case good] 0.5 0.4 0.6 -0.1
} -returnCodes error -match glob -result {*good.tsv: vsb = -0.1 is outside the table's 0 to 0.3}

test tables-3.8 {gm/ID on both sides of a peak: the strong-inversion side is taken} -body {
    set p [vitalnoise::lookup::point_by_gmid [case peak] 0.5 9 0.6 0]
    format %.5f [dict get $p vgs]
} -result [format %.5f [expr {0.4 + 0.1 * log(10 / 9.0) / log(10 / (2 / 0.3))}]]

test tables-3.9 {gm/ID above a peak inside the table is an error} -body {
    vitalnoise::lookup::point_by_gmid [case peak] 0.5 12 0.6 0
} -returnCodes error -match glob -result {*peak.tsv: gm/ID = 12 is above the table's peak at *}

test tables-3.10 {widths scale currents, conductances, capacitances and noise} -body {
    set p [vitalnoise::lookup::scale [vitalnoise::lookup::point [case good] 0.5 0.4 0.6 0] 10]
    list [near [dict get $p id] 8.48e-5] [near [dict get $p cgg] 2e-14] [dict get $p vth]
} -result {1 1 0.2}

# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

test tables-4.1 {a missing model stops the run and names the log line} -body {
    vitalnoise::run_deck sky130 tt [file join $cases missing_model.sp] {} [file join $work model]
} -returnCodes error -match regexp -result {^ngspice: .*run.log line [0-9]+: .*}

test tables-4.2 {a raw file cut short is an error} -body {
    set dir [file join $work raw]
    vitalnoise::run_deck sky130 tt [file join $cases raw.sp] {} $dir
    set fd [open [file join $dir out.raw] rb]
    set data [read $fd]
    close $fd
    set fd [open [file join $dir cut.raw] wb]
    puts -nonewline $fd [string range $data 0 end-16]
    close $fd
    list [llength [vitalnoise::tables::read_raw [file join $dir out.raw]]] \
        [catch {vitalnoise::tables::read_raw [file join $dir cut.raw]} message] $message
} -match glob -result {1 1 {*cut.raw: plot 1 is cut short}}

# ---------------------------------------------------------------------------
# Built tables
# ---------------------------------------------------------------------------
# These read build/tables, which make tables writes before make test.

test tables-5.1 {every corner of both kits has both tables, whole} -body {
    set read 0
    foreach kit {sky130 sg13g2} {
        foreach corner [lmap c [vitalnoise::corners $kit] {dict get $c name}] {
            foreach kind {nmos pmos} {
                vitalnoise::lookup::table $kit $corner $kind
                incr read
            }
        }
    }
    set read
} -result 24

foreach kit {sky130 sg13g2} {
    foreach kind {nmos pmos} {
        test tables-6.$kit.$kind "second path: $kit $kind at L = 0.5 um, gm/ID = 15, tt" -body {
            set r [vitalnoise::tables::second_path $kit tt $kind 0.5 15 0.6 0 \
                [file join $work second $kit $kind]]
            lmap name {id gm gds cgg sth sfl} {expr {abs([lindex [dict get $r $name] 2] - 1) <= 0.02}}
        } -result {1 1 1 1 1 1}
    }
    test tables-6.$kit.swapped "second path: $kit's PMOS simulated at the NMOS point fails" -body {
        vitalnoise::tables::second_path $kit tt nmos 0.5 15 0.6 0 [file join $work swapped $kit] pmos
    } -returnCodes error -match glob -result "$kit tt nmos L=0.5 gm/ID=15: id table *"

    test tables-7.$kit "mismatch: $kit moves an nfet and a pfet pair in signoff's configuration" -body {
        set nominal [vitalnoise::tables::pair_difference $kit tt 0.5 2u "" [file join $work pairs $kit nominal]]
        set spread [vitalnoise::tables::pair_spread $kit tt 0.5 2u {1 2 3 4} [file join $work pairs $kit]]
        list [expr {abs([dict get $nominal nmos]) < 1e-6 && abs([dict get $nominal pmos]) < 1e-6}] \
            [expr {[dict get $spread nmos] > 1e-3}] [expr {[dict get $spread pmos] > 0.5e-3}]
    } -result {1 1 1}
}

cleanupTests

# Tests of the device table reader in lib/empis/table.tcl
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases tables]
set auto_path [linsert $auto_path 0 [file join $root lib]]
package require empis

# scratch folder
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    empis-[file rootname [file tail [info script]]]-[pid]]
file mkdir $scratch
configure {*}$argv -tmpdir $scratch

proc finish {} {
    file delete -force $::scratch
    cleanupTests
}

proc write_file {name text} {
    set path [file join $::scratch $name]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc close_to {value expected {tolerance 1e-12}} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# Lines of the hand-written 2 x 2 x 2 table
set small [file join $cases small.tsv]
set small_lines [split [string trimright [viewFile $small] \n] \n]

# Line index of a data row of small.tsv (the first row is 0)
proc row_index {row} {
    expr {$row + 2}
}

# small.tsv with one cell set
proc small_with {name row column value} {
    set lines $::small_lines
    set header [split [lindex $lines 1] \t]
    set fields [split [lindex $lines [row_index $row]] \t]
    lset fields [lsearch -exact $header $column] $value
    lset lines [row_index $row] [join $fields \t]
    write_file $name [join $lines \n]\n
}

# A table on the given grid. The figures command takes vin, vgs and vsb and
# returns {ron cgg cgb ioff_0v25 ioff_0v7 ioff_1v3 ioff_1v4}.
proc make_table {name figures {labels {tt 27 0.35 10}} {vin_grid {0.00 0.70 1.40}}
        {vgs_grid {-0.70 -0.35 0.00 0.35 0.70 1.05 1.40}} {vsb_grid {0.00 0.10 0.35 0.70 1.00}}} {
    set text "# test table\n"
    append text [join [empis::sweep::columns] \t] \n
    foreach vin $vin_grid {
        foreach vgs $vgs_grid {
            foreach vsb $vsb_grid {
                set row [concat $labels [list $vin $vgs $vsb]]
                foreach value [{*}$figures $vin $vgs $vsb] {
                    lappend row [format %.17g $value]
                }
                append text [join $row \t] \n
            }
        }
    }
    write_file $name $text
}

# exponential Ron and leakage, linear capacitances
proc smooth {scale vin vgs vsb} {
    list [expr {$scale * exp(-9.0 * $vgs + 1.5 * $vsb + 0.2 * $vin + 8.0)}] \
        [expr {1e-15 * (1.0 + 0.1 * $vin + 0.8 * $vgs + 0.3 * $vsb)}] \
        [expr {1e-16 * (2.0 - $vgs + 0.5 * $vsb - 0.1 * $vin)}] \
        [expr {$scale * exp(12.5 * $vgs - 4.2 * $vsb - 28.5)}] \
        [expr {$scale * exp(12.0 * $vgs - 4.0 * $vsb - 28.0)}] \
        [expr {$scale * exp(11.0 * $vgs - 3.5 * $vsb + 0.1 * $vin - 27.0)}] \
        [expr {$scale * exp(10.8 * $vgs - 3.4 * $vsb - 26.9)}]
}

# Loading a good table

test table-1.1 {the hand-written table loads with its labels and axes} -body {
    set handle [empis::table::load $small]
    list [empis::table::property $handle corner] [empis::table::property $handle temp_c] \
        [empis::table::property $handle l_um] [empis::table::property $handle w_um] \
        [empis::table::property $handle axis,vin_v] \
        [empis::table::property $handle axis,vgs_v] [empis::table::property $handle axis,vsb_v] \
        [expr {[empis::table::property $handle path] eq $small}]
} -cleanup {
    empis::table::free $handle
} -result {tt 27 0.35 10 {0.0 0.7} {0.0 0.5} {0.0 0.5} 1}

test table-1.2 {an unknown property fails and names the file} -body {
    set handle [empis::table::load $small]
    empis::table::property $handle width
} -cleanup {
    empis::table::free $handle
} -returnCodes error -match glob -result "*/small.tsv: no entry width"

test table-1.3 {a freed handle is no table} -body {
    set handle [empis::table::load $small]
    empis::table::free $handle
    empis::table::lookup $handle cgg_f_um 0 0 0
} -returnCodes error -match glob -result "no table *"

test table-1.4 {a negative cgb is read, because cgb passes through zero} -body {
    set handle [empis::table::load [small_with negative_cgb.tsv 3 cgb_f_um -1.000000e-16]]
    empis::table::lookup $handle cgb_f_um 0.0 0.5 0.5
} -cleanup {
    empis::table::free $handle
} -result -1e-16

# Load errors

test table-2.1 {a missing file fails} -body {
    empis::table::load [file join $scratch none.tsv]
} -returnCodes error -match glob -result "*/none.tsv: no such table"

test table-2.2 {an empty file fails} -body {
    empis::table::load [write_file empty.tsv ""]
} -returnCodes error -match glob -result "*/empty.tsv: empty table"

test table-2.3 {a file with only a comment fails} -body {
    empis::table::load [write_file comment.tsv "# nothing here\n"]
} -returnCodes error -match glob -result "*/comment.tsv: empty table"

test table-2.4 {a header with no rows fails} -body {
    empis::table::load [write_file header.tsv [join [lrange $small_lines 0 1] \n]\n]
} -returnCodes error -match glob -result "*/header.tsv: no rows under the header"

foreach column {w_um cgb_f_um ioff_0v25_a_um ioff_1v4_a_um} {
    test table-2.5.$column "a missing $column column fails" -body {
        set index [lsearch -exact [split [lindex $small_lines 1] \t] $column]
        set lines {}
        foreach line $small_lines {
            set fields [split $line \t]
            if {[string index $line 0] ne "#"} {
                set fields [lreplace $fields $index $index]
            }
            lappend lines [join $fields \t]
        }
        empis::table::load [write_file nocolumn_$column.tsv [join $lines \n]\n]
    } -returnCodes error -match glob -result "*/nocolumn_$column.tsv: no column $column"
}

test table-2.6 {a missing grid row fails} -body {
    empis::table::load [write_file norow.tsv [join [lrange $small_lines 0 end-1] \n]\n]
} -returnCodes error -match glob -result "*/norow.tsv: the grid has no row at vin 0.7, vgs 0.5, vsb 0.5"

test table-2.7 {a row with a missing field fails} -body {
    set lines $small_lines
    lset lines 4 [join [lrange [split [lindex $lines 4] \t] 0 end-1] \t]
    empis::table::load [write_file short.tsv [join $lines \n]\n]
} -returnCodes error -match glob -result "*/short.tsv: line 5 has 13 fields, the header has 14"

set number 0
foreach value {1.0e-15x {} abc Inf -inf NaN nan 1e400} {
    incr number
    test table-2.8.$number "a cell of '$value' fails" -body {
        empis::table::load [small_with garbled$number.tsv 2 cgg_f_um $value]
    } -returnCodes error -match glob -result "*/garbled$number.tsv: line 5: cgg_f_um is '$value', not a number"
}

test table-2.9 {a non-numeric grid value fails} -body {
    empis::table::load [small_with axis.tsv 2 vgs_v 0.5V]
} -returnCodes error -match glob -result "*/axis.tsv: line 5: vgs_v is '0.5V', not a number"

test table-2.10 {a repeated point fails} -body {
    set lines $small_lines
    lset lines 9 [lindex $lines 8]
    empis::table::load [write_file repeat.tsv [join $lines \n]\n]
} -returnCodes error -match glob -result "*/repeat.tsv: line 10 repeats the point vin 0.7, vgs 0.5, vsb 0.0"

test table-2.11 {a repeated point spelled differently fails} -body {
    empis::table::load [small_with spelled.tsv 3 vsb_v 0.0]
} -returnCodes error -match glob -result "*/spelled.tsv: line 6 repeats the point vin 0.0, vgs 0.5, vsb 0.0"

test table-2.12 {rows at -0.00 repeat the rows at 0.00} -body {
    set lines $small_lines
    foreach index {2 3 6 7} {
        set fields [split [lindex $lines $index] \t]
        lset fields 5 -0.00
        lappend lines [join $fields \t]
    }
    empis::table::load [write_file negative_zero.tsv [join $lines \n]\n]
} -returnCodes error -match glob -result "*/negative_zero.tsv: line 11 repeats the point vin 0.0, vgs 0.0, vsb 0.0"

test table-2.13 {a corner that changes between rows fails} -body {
    empis::table::load [small_with corner.tsv 5 corner ss]
} -returnCodes error -match glob -result "*/corner.tsv: line 8: corner is ss, earlier rows have tt"

test table-2.14 {a temperature that changes between rows fails} -body {
    empis::table::load [small_with temp.tsv 7 temp_c 85]
} -returnCodes error -match glob -result "*/temp.tsv: line 10: temp_c is 85, earlier rows have 27"

test table-2.17 {a width that changes between rows fails} -body {
    empis::table::load [small_with width.tsv 4 w_um 0.42]
} -returnCodes error -match glob -result "*/width.tsv: line 7: w_um is 0.42, earlier rows have 10"

set number 0
foreach {column value} {
    ron_ohm_um 0 ron_ohm_um -1.000000e+04 ioff_0v25_a_um -1.000000e-16 ioff_0v7_a_um 0.000000e+00
    ioff_1v3_a_um -2.000000e-12 ioff_1v4_a_um -0.000000e+00
} {
    incr number
    test table-2.15.$number "$column of $value has no logarithm and fails" -body {
        empis::table::load [small_with log$number.tsv 0 $column $value]
    } -returnCodes error -match glob -result "*/log$number.tsv: line 3: $column is $value, which has no logarithm"
}

test table-2.16 {a grid with a single vsb fails} -body {
    set lines [list [lindex $small_lines 1]]
    foreach index {2 4 6 8} {
        lappend lines [lindex $small_lines $index]
    }
    empis::table::load [write_file single.tsv [join $lines \n]\n]
} -returnCodes error -match glob -result "*/single.tsv: vsb_v has a single value, so nothing can be interpolated"

# Interpolation

test table-3.1 {every corner of the grid reads back exactly} -body {
    set handle [empis::table::load $small]
    set missed {}
    foreach line [lrange $small_lines 2 end] {
        set fields [split $line \t]
        lassign [lrange $fields 4 6] vin vgs vsb
        foreach column $empis::table::figures value [lrange $fields 7 end] {
            if {![close_to [empis::table::lookup $handle $column $vin $vgs $vsb] $value]} {
                lappend missed $column $vin $vgs $vsb
            }
        }
    }
    set missed
} -cleanup {
    empis::table::free $handle
} -result {}

test table-3.2 {Ron midway in vgs is the geometric mean, below the linear mean} -body {
    set handle [empis::table::load $small]
    set ron [empis::table::lookup $handle ron_ohm_um 0.35 0.25 0.0]
    list [close_to $ron 1e5] [expr {$ron < (1e6 + 1e4) / 2.0}]
} -cleanup {
    empis::table::free $handle
} -result {1 1}

test table-3.3 {leakage midway in vgs is the geometric mean} -body {
    set handle [empis::table::load $small]
    list [close_to [empis::table::lookup $handle ioff_0v25_a_um 0.0 0.25 0.0] 5e-11] \
        [close_to [empis::table::lookup $handle ioff_0v7_a_um 0.0 0.25 0.0] 1e-10] \
        [close_to [empis::table::lookup $handle ioff_1v3_a_um 0.0 0.25 0.0] 2e-10] \
        [close_to [empis::table::lookup $handle ioff_1v4_a_um 0.0 0.25 0.0] 2.2e-10]
} -cleanup {
    empis::table::free $handle
} -result {1 1 1 1}

test table-3.4 {cgg midway in vgs is the linear mean} -body {
    set handle [empis::table::load $small]
    close_to [empis::table::lookup $handle cgg_f_um 0.0 0.25 0.0] 2e-15
} -cleanup {
    empis::table::free $handle
} -result 1

test table-3.5 {exponential Ron and leakage and linear capacitances are exact off the grid} -body {
    set handle [empis::table::load [make_table smooth.tsv {smooth 1.0}]]
    set missed {}
    foreach point {{0.30 0.123 0.42} {1.10 -0.61 0.05} {0.70 1.37 0.99} {0.01 0.52 0.64}} {
        lassign $point vin vgs vsb
        foreach column $empis::table::figures value [smooth 1.0 $vin $vgs $vsb] {
            if {![close_to [empis::table::lookup $handle $column $vin $vgs $vsb] $value 1e-11]} {
                lappend missed $column $point
            }
        }
    }
    set missed
} -cleanup {
    empis::table::free $handle
} -result {}

test table-3.6 {a point exactly on each edge is inside} -body {
    set handle [empis::table::load $small]
    lmap {point expected} {
        {0.0 0.25 0.25} 1.9e-15 {0.7 0.25 0.25} 1.9e-15
        {0.35 0.0 0.25} 9e-16 {0.35 0.5 0.25} 2.9e-15
        {0.35 0.25 0.0} 2e-15 {0.35 0.25 0.5} 1.8e-15
    } {
        close_to [empis::table::lookup $handle cgg_f_um {*}$point] $expected
    }
} -cleanup {
    empis::table::free $handle
} -result {1 1 1 1 1 1}

set number 0
foreach {axis point} {
    vin_v {-1e-6 0.25 0.25} vin_v {0.700001 0.25 0.25}
    vgs_v {0.35 -1e-6 0.25} vgs_v {0.35 0.500001 0.25}
    vsb_v {0.35 0.25 -1e-6} vsb_v {0.35 0.25 0.500001}
} {
    incr number
    test table-3.7.$number "$axis just past the grid at [list $point] fails" -body {
        set handle [empis::table::load $small]
        empis::table::lookup $handle ron_ohm_um {*}$point
    } -cleanup {
        empis::table::free $handle
    } -returnCodes error -match glob -result "*/small.tsv: $axis of * is outside the grid (*)"
}

test table-3.8 {an unknown figure fails} -body {
    set handle [empis::table::load $small]
    empis::table::lookup $handle ron 0 0 0
} -cleanup {
    empis::table::free $handle
} -returnCodes error -match glob -result "*/small.tsv: no figure ron (known: *)"

test table-3.9 {a non-numeric bias fails} -body {
    set handle [empis::table::load $small]
    empis::table::lookup $handle ron_ohm_um 0 nan 0
} -cleanup {
    empis::table::free $handle
} -returnCodes error -match glob -result "*/small.tsv: vgs_v of 'nan' is not a number"

# Worst table

proc worst_pair {} {
    set ::slow [empis::table::load [make_table slow.tsv {smooth 2.0} {ss 27 0.35 10}]]
    set ::fast [empis::table::load [make_table fast.tsv {smooth 1.0} {ff 27 0.35 10}]]
}

proc worst_corner {handles column sense} {
    lassign [empis::table::worst $handles $column $sense 0.7 0.4 0.2] handle value
    list [empis::table::property $handle corner] [close_to $value [empis::table::lookup $handle $column 0.7 0.4 0.2]]
}

test table-4.1 {largest Ron is the slow table in either order} -setup worst_pair -body {
    list [worst_corner [list $slow $fast] ron_ohm_um largest] [worst_corner [list $fast $slow] ron_ohm_um largest]
} -cleanup {
    empis::table::free $slow
    empis::table::free $fast
} -result {{ss 1} {ss 1}}

test table-4.2 {smallest Ron is the fast table in either order} -setup worst_pair -body {
    list [worst_corner [list $slow $fast] ron_ohm_um smallest] [worst_corner [list $fast $slow] ron_ohm_um smallest]
} -cleanup {
    empis::table::free $slow
    empis::table::free $fast
} -result {{ff 1} {ff 1}}

test table-4.3 {largest leakage is the leakier table in either order, at every drain voltage} -setup worst_pair -body {
    lmap column {ioff_0v25_a_um ioff_0v7_a_um ioff_1v3_a_um ioff_1v4_a_um} {
        list [worst_corner [list $slow $fast] $column largest] [worst_corner [list $fast $slow] $column largest]
    }
} -cleanup {
    empis::table::free $slow
    empis::table::free $fast
} -result {{{ss 1} {ss 1}} {{ss 1} {ss 1}} {{ss 1} {ss 1}} {{ss 1} {ss 1}}}

test table-4.4 {on a tie the earlier table wins, in both senses and orders} -body {
    set first [empis::table::load [make_table tie1.tsv {smooth 1.0} {tt 27 0.35 10}]]
    set second [empis::table::load [make_table tie2.tsv {smooth 1.0} {sf 27 0.35 10}]]
    lmap {handles sense} [list [list $first $second] largest [list $second $first] largest \
            [list $first $second] smallest [list $second $first] smallest] {
        empis::table::property [lindex [empis::table::worst $handles cgg_f_um $sense 0.1 0.2 0.3] 0] corner
    }
} -cleanup {
    empis::table::free $first
    empis::table::free $second
} -result {tt sf tt sf}

test table-4.5 {an empty list fails} -body {
    empis::table::worst {} ron_ohm_um largest 0 0 0
} -returnCodes error -result "no tables to choose from"

test table-4.6 {a bad sense word fails} -body {
    set handle [empis::table::load $small]
    empis::table::worst [list $handle] ron_ohm_um worst 0 0 0
} -cleanup {
    empis::table::free $handle
} -returnCodes error -result "sense must be largest or smallest, not 'worst'"

test table-4.7 {a point outside one table of the set fails} -body {
    set handle [empis::table::load $small]
    set wide [empis::table::load [make_table wide.tsv {smooth 1.0}]]
    empis::table::worst [list $wide $handle] ron_ohm_um largest 1.0 0.2 0.2
} -cleanup {
    empis::table::free $handle
    empis::table::free $wide
} -returnCodes error -match glob -result "*/small.tsv: vin_v of 1.0 is outside the grid (0.0 to 0.7)"

test table-4.8 {pick takes the larger and the smaller of two unequal values in either order} -body {
    list [empis::table::pick largest {a 1.0 b 2.0}] [empis::table::pick largest {b 2.0 a 1.0}] \
        [empis::table::pick smallest {a 2.0 b 1.0}] [empis::table::pick smallest {b 1.0 a 2.0}]
} -result {{b 2.0} {b 2.0} {b 1.0} {b 1.0}}

test table-4.9 {pick fails on a garbled value, an odd list, an empty list and a bad sense} -body {
    lmap case {{largest {a 1.0 b inf}} {largest {a 1.0 b}} {smallest {}} {worst {a 1.0}}} {
        catch {empis::table::pick {*}$case}
    }
} -result {1 1 1 1}

# Table paths and sets

test table-5.1 {table paths} -body {
    list [empis::table::path out nfet_01v8_lvt 0.35 tt 27] [empis::table::path out pfet_01v8_lvt 1.0 ss -40] \
        [empis::table::path out nfet_03v3_nvt 0.90 ff 85]
} -result {out/nfet_01v8_lvt/0.35um_tt_27C.tsv out/pfet_01v8_lvt/1um_ss_-40C.tsv out/nfet_03v3_nvt/0.9um_ff_85C.tsv}

test table-5.2 {table paths of other widths sit in a folder for the width} -body {
    list [empis::table::path out pfet_01v8_lvt 0.35 fs 85 0.42] [empis::table::path out nfet_01v8_lvt 0.5 tt 27 2.50] \
        [empis::table::path out nfet_01v8_lvt 0.5 tt 27 10] [empis::table::path out nfet_01v8_lvt 0.5 tt 27 10.0]
} -result {out/pfet_01v8_lvt/w0.42um/0.35um_fs_85C.tsv out/nfet_01v8_lvt/w2.5um/0.5um_tt_27C.tsv out/nfet_01v8_lvt/0.5um_tt_27C.tsv out/nfet_01v8_lvt/0.5um_tt_27C.tsv}

# Every table of a pfet_01v8_lvt set, labelled with the given width (the
# standard width by default) and written where a set of the path width sits
proc make_set {out length {path_width ""} {label_width ""}} {
    if {$label_width eq ""} {
        set label_width [expr {$path_width eq "" ? 10 : $path_width}]
    }
    foreach corner $empis::kit::corners {
        foreach temp $empis::kit::temperatures {
            set path [empis::table::path $out pfet_01v8_lvt $length $corner $temp $path_width]
            set name [string range $path [string length [file dirname $out]]+1 end]
            make_table $name {smooth 1.0} [list $corner $temp $length $label_width] {0.0 1.4} {0.0 0.7} {0.0 0.5}
        }
    }
}

proc loaded_tables {} {
    llength [info vars ::empis::table::table*]
}

test table-5.3 {a set holds every corner and temperature in order} -body {
    set out [file join $scratch set]
    make_set $out 0.5
    set handles [empis::table::load_set $out pfet_01v8_lvt 0.5]
    lmap handle $handles {
        list [empis::table::property $handle corner] [empis::table::property $handle temp_c]
    }
} -cleanup {
    foreach handle $handles {
        empis::table::free $handle
    }
} -result {{tt -40} {tt 27} {tt 85} {ss -40} {ss 27} {ss 85} {ff -40} {ff 27} {ff 85} {sf -40} {sf 27} {sf 85} {fs -40} {fs 27} {fs 85}}

test table-5.4 {a set with a table missing fails and names it} -body {
    set out [file join $scratch gap]
    make_set $out 0.5
    file delete [empis::table::path $out pfet_01v8_lvt 0.5 sf 85]
    empis::table::load_set $out pfet_01v8_lvt 0.5
} -returnCodes error -match glob -result "*/gap/pfet_01v8_lvt/0.5um_sf_85C.tsv: no such table"

test table-5.5 {a set with a table whose corner differs from its name fails} -body {
    set out [file join $scratch swapped]
    make_set $out 0.5
    set path [empis::table::path $out pfet_01v8_lvt 0.5 ff 27]
    make_table [file join swapped pfet_01v8_lvt [file tail $path]] {smooth 1.0} {ss 27 0.5 10} {0.0 1.4} {0.0 0.7} {0.0 0.5}
    empis::table::load_set $out pfet_01v8_lvt 0.5
} -returnCodes error -match glob -result "*/swapped/pfet_01v8_lvt/0.5um_ff_27C.tsv: holds corner ss, temperature 27 C, L 0.5 um and W 10 um, not ff, 27 C, 0.5 um and 10 um"

test table-5.6 {a set of another width loads from the folder of that width} -body {
    set out [file join $scratch narrow]
    make_set $out 0.35 0.42
    set handles [empis::table::load_set $out pfet_01v8_lvt 0.35 {} {} 0.42]
    list [llength $handles] [lsort -unique [lmap handle $handles {empis::table::property $handle w_um}]] \
        [file tail [file dirname [empis::table::property [lindex $handles 0] path]]]
} -cleanup {
    foreach handle $handles {
        empis::table::free $handle
    }
} -result {15 0.42 w0.42um}

test table-5.7 {a w_um spelled 10.0 matches the standard width} -body {
    set out [file join $scratch spelled_width]
    make_set $out 0.5 "" 10.0
    set handles [empis::table::load_set $out pfet_01v8_lvt 0.5 tt 27]
    empis::table::property [lindex $handles 0] w_um
} -cleanup {
    foreach handle $handles {
        empis::table::free $handle
    }
} -result 10.0

set number 0
foreach {path_width label_width expected} {
    {} 0.42 10  {} 9.999 10  {} 10.001 10  {} abc 10  0.42 10 0.42  0.42 0.421 0.42
} {
    incr number
    test table-5.8.$number "a set at W [expr {$path_width eq "" ? 10 : $path_width}] um whose tables hold w_um $label_width fails" -body {
        set out [file join $scratch mismatch$number]
        make_set $out 0.5 $path_width $label_width
        empis::table::load_set $out pfet_01v8_lvt 0.5 {} {} $path_width
    } -returnCodes error -match glob \
        -result "*/mismatch$number/pfet_01v8_lvt/*0.5um_tt_-40C.tsv: holds corner tt, temperature -40 C, L 0.5 um and W $label_width um, not tt, -40 C, 0.5 um and $expected um"
}

test table-5.9 {a set that fails on its last table leaves no table loaded} -body {
    set out [file join $scratch last]
    make_set $out 0.5
    set path [empis::table::path $out pfet_01v8_lvt 0.5 fs 85]
    make_table [file join last pfet_01v8_lvt [file tail $path]] {smooth 1.0} {fs 85 0.5 0.42} {0.0 1.4} {0.0 0.7} {0.0 0.5}
    set before [loaded_tables]
    list [catch {empis::table::load_set $out pfet_01v8_lvt 0.5} message] \
        [string match "*/last/pfet_01v8_lvt/0.5um_fs_85C.tsv: holds * W 0.42 um, *" $message] \
        [expr {[loaded_tables] - $before}]
} -result {1 1 0}

finish

# Tests of the sweep log parser and of bin/empis sweep end to end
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

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# grid of the hand-made logs
set empis::sweep::vin_grid {0.00 0.70}
set empis::sweep::vsb_grid {0.00 0.50}
set empis::sweep::vgs_first 0.00
set empis::sweep::vgs_last 0.10
set empis::sweep::vgs_step 0.05

set complete [viewFile [file join $cases complete_log.txt]]

# The complete log with one line replaced. An empty replacement drops the
# line, and a replacement of several lines adds lines.
proc log_with {old new} {
    set lines [split $::complete \n]
    set index [lsearch -exact $lines $old]
    if {$index < 0} {
        error "no line '$old' in the complete log"
    }
    if {$new eq ""} {
        set lines [lreplace $lines $index $index]
    } else {
        set lines [lreplace $lines $index $index {*}[split $new \n]]
    }
    join $lines \n
}

proc parse {log {width ""}} {
    empis::sweep::table_text $log nfet_01v8_lvt 0.35 tt 27 $width
}

# The log with one field of a record set. The record is named by its first
# fields with %s in place of vin, and it is changed at each vin given.
proc set_field {log record field value {vins {0.00 0.70}}} {
    set lines [split $log \n]
    foreach vin $vins {
        set prefix "[format $record $vin] "
        set index [lsearch -all -glob $lines $prefix*]
        if {[llength $index] != 1} {
            error "no single record '$prefix' in the log"
        }
        set fields [split [lindex $lines $index] " "]
        lset fields $field $value
        lset lines $index [join $fields " "]
    }
    join $lines \n
}

# Field numbers of the figures in the records
set conductance_field 6
set cgg_field 7
proc leak_field {point} {
    expr {5 + $point}
}

proc rows {text} {
    lrange [split [string trimright $text \n] \n] 2 end
}

proc row {text vin vgs vsb} {
    foreach line [rows $text] {
        if {[lrange [split $line \t] 4 6] eq [list $vin $vgs $vsb]} {
            return [split $line \t]
        }
    }
    error "no row at vin $vin, vgs $vgs, vsb $vsb"
}

# Figure of a row by its column name
proc cell {text vin vgs vsb column} {
    lindex [row $text $vin $vgs $vsb] [lsearch -exact [empis::sweep::columns] $column]
}

# Run bin/empis with env changes {NAME VALUE ...}, where a value of - unsets
# the variable. Returns {status stdout stderr}.
proc run_empis {changes args} {
    global env
    set out [file join $::scratch stdout.txt]
    set err [file join $::scratch stderr.txt]
    set saved {}
    foreach {name value} $changes {
        lappend saved $name [expr {[info exists env($name)] ? [list 1 $env($name)] : {0 {}}}]
        if {$value eq "-"} {
            unset -nocomplain env($name)
        } else {
            set env($name) $value
        }
    }
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $::root bin empis] {*}$args >$out 2>$err} message options]} {
        set status 1
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
        }
    }
    foreach {name state} $saved {
        lassign $state present value
        if {$present} {
            set env($name) $value
        } else {
            unset -nocomplain env($name)
        }
    }
    set result [list $status [viewFile $out] [viewFile $err]]
    file delete $out $err
    return $result
}

# Kit folder with a combined library whose section holds the given includes,
# and the included files {NAME TEXT ...}
proc fake_kit {name section files} {
    set kit [file join $::scratch $name]
    set combined [file join $kit sky130A libs.tech combined]
    set library "* library for the sweep tests\n.lib $section\n.param mc_mm_switch=0\n"
    foreach {file text} $files {
        write_file [file join $combined continuous $file] $text
        append library ".include \"continuous/$file\"\n"
    }
    append library ".endl $section\n"
    write_file [file join $combined sky130.lib.spice] $library
    return $kit
}

proc fet_files {models} {
    list parameters_fet_tt.spice "* no parameters\n" models_global.spice "* no models\n" models_fet.spice $models
}

# Files under a folder whose names match a pattern
proc files_matching {folder pattern} {
    set found {}
    foreach path [glob -nocomplain -directory $folder *] {
        if {[file isdirectory $path]} {
            lappend found {*}[files_matching $path $pattern]
        } elseif {[string match $pattern [file tail $path]]} {
            lappend found $path
        }
    }
    return $found
}

# Parsing a complete log

test sweep-1.1 {a complete log gives the header and the rows in vin, vgs, vsb order} -body {
    set text [parse $complete]
    set lines [split $text \n]
    list [lindex $lines 0] [lindex $lines 1] [lmap line [rows $text] {lrange [split $line \t] 0 6}]
} -result [list "# empis sweep: nfet_01v8_lvt, L 0.35 um, W 10 um, tt, 27 C; generated by bin/empis sweep" \
    [join [empis::sweep::columns] \t] [list \
    {tt 27 0.35 10 0.00 0.00 0.00} {tt 27 0.35 10 0.00 0.00 0.50} \
    {tt 27 0.35 10 0.00 0.05 0.00} {tt 27 0.35 10 0.00 0.05 0.50} \
    {tt 27 0.35 10 0.00 0.10 0.00} {tt 27 0.35 10 0.00 0.10 0.50} \
    {tt 27 0.35 10 0.70 0.00 0.00} {tt 27 0.35 10 0.70 0.00 0.50} \
    {tt 27 0.35 10 0.70 0.05 0.00} {tt 27 0.35 10 0.70 0.05 0.50} \
    {tt 27 0.35 10 0.70 0.10 0.00} {tt 27 0.35 10 0.70 0.10 0.50}]]

# 10 um / 2.5 mS = 4 kohm um, 12.34 fF / 10 um, 3.3 fF / 10 um, then 2.5, 5, 7 and 7.5 pA / 10 um
test sweep-1.2 {one row worked by hand} -body {
    row [parse $complete] 0.00 0.10 0.50
} -result {tt 27 0.35 10 0.00 0.10 0.50 4.000000e+03 1.234000e-15 3.300000e-16 2.500000e-13 5.000000e-13 7.000000e-13 7.500000e-13}

# 10 um / 1 uS = 10 Mohm um
test sweep-1.3 {another row worked by hand} -body {
    row [parse $complete] 0.70 0.00 0.00
} -result {tt 27 0.35 10 0.70 0.00 0.00 1.000000e+07 1.500000e-15 4.000000e-16 1.000000e-12 2.000000e-12 3.000000e-12 3.200000e-12}

test sweep-1.4 {a slightly negative and a tiny conductance are recorded at the ceiling} -body {
    set text [parse $complete]
    list [cell $text 0.00 0.00 0.50 ron_ohm_um] [cell $text 0.70 0.00 0.50 ron_ohm_um]
} -result {1.000000e+21 1.000000e+21}

test sweep-1.5 {a conductance above the ceiling's level is recorded as itself} -body {
    cell [parse $complete] 0.00 0.05 0.50 ron_ohm_um
} -result 9.090909e+20

test sweep-1.6 {a negative zero and a tiny leakage are recorded at the floor} -body {
    set text [parse $complete]
    list [cell $text 0.00 0.00 0.50 ioff_0v25_a_um] [cell $text 0.70 0.00 0.50 ioff_0v25_a_um]
} -result {1.000000e-16 1.000000e-16}

test sweep-1.7 {a sweep bias within 1 uV of the grid is read} -body {
    llength [rows [parse [log_with "empis bias 0.00 0.50 0 0.05 0.1" "empis bias 0.00 0.50 0 0.0500009 0.1"]]]
} -result 12

test sweep-1.8 {an AC run within 1 Hz of 1 MHz is read} -body {
    llength [rows [parse [log_with "empis ac 0.00 0.00 0.05 1E+06 4E-06 1.6E-14 3.8E-15" \
        "empis ac 0.00 0.00 0.05 1000000.9 4E-06 1.6E-14 3.8E-15"]]]
} -result 12

test sweep-1.9 {the columns of a table} -body {
    empis::sweep::columns
} -result {corner temp_c l_um w_um vin_v vgs_v vsb_v ron_ohm_um cgg_f_um cgb_f_um ioff_0v25_a_um ioff_0v7_a_um ioff_1v3_a_um ioff_1v4_a_um}

# Rounding-noise limits of a 10 um device: the conductance limit is 1e-20 S
# and the leakage limit 1e-15 A. Each value is set at both vin levels.

set number 0
foreach {value expected} {
    1.0001E-20 9.999000e+20
    1E-20 1.000000e+21
    9.999E-21 1.000000e+21
    0 1.000000e+21
    -0 1.000000e+21
    -9.999E-21 1.000000e+21
    -1E-20 1.000000e+21
    -1.0001E-20 "conductance at vin 0.00, vsb 0.50, vgs 0.05 is -1.0001E-20, negative beyond the rounding noise"
} {
    incr number
    test sweep-1.10.$number "a conductance of $value S gives [expr {[string is double $expected] ? "Ron $expected" : "an error"}]" -body {
        set text [parse [set_field $complete "empis ac %s 0.50 0.05" $conductance_field $value]]
        lsort -unique [list [cell $text 0.00 0.05 0.50 ron_ohm_um] [cell $text 0.70 0.05 0.50 ron_ohm_um]]
    } -returnCodes [expr {[string is double $expected] ? "ok" : "error"}] -result $expected
}

set number 0
foreach vds {0.25 0.70 1.30 1.40} {
    set column [empis::sweep::leak_column $vds]
    foreach {value expected} {
        1.0001E-15 1.000100e-16
        1E-15 1.000000e-16
        9.999E-16 1.000000e-16
        0 1.000000e-16
        -0 1.000000e-16
        -9.999E-16 1.000000e-16
        -1E-15 1.000000e-16
        -1.0001E-15 error
    } {
        incr number
        if {$expected eq "error"} {
            set expected "leakage at $vds V, vin 0.00, vsb 0.00, vgs 0.05 is $value, negative beyond the rounding noise"
        }
        test sweep-1.11.$number "a leakage of $value A at $vds V gives [expr {[string is double $expected] ? "$expected A/um" : "an error"}]" -body {
            set text [parse [set_field $complete "empis leak $vds %s 0.00" [leak_field 1] $value]]
            lsort -unique [list [cell $text 0.00 0.05 0.00 $column] [cell $text 0.70 0.05 0.00 $column]]
        } -returnCodes [expr {[string is double $expected] ? "ok" : "error"}] -result $expected
    }
}

test sweep-1.12 {a cgg just above zero is read} -body {
    cell [parse [set_field $complete "empis ac %s 0.00 0.05" $cgg_field 1E-25]] 0.70 0.05 0.00 cgg_f_um
} -result 1.000000e-26

# Logs that must fail

test sweep-2.1 {an Error line fails} -body {
    parse [log_with "empis leak 1.30 0.70 0.50 1.5E-12 6E-12 7E-12" \
        "empis leak 1.30 0.70 0.50 1.5E-12 6E-12 7E-12\nError: no such vector i(vsr)"]
} -returnCodes error -result "ngspice: Error: no such vector i(vsr)"

test sweep-2.2 {a log without empis done fails} -body {
    parse [log_with "empis done" ""]
} -returnCodes error -result "the deck stopped before its last line"

test sweep-2.3 {a missing AC point fails} -body {
    parse [log_with "empis ac 0.70 0.50 0.10 1E+06 0.0025 1.234E-14 3.3E-15" ""]
} -returnCodes error -result "no AC point at vin 0.70, vsb 0.50, vgs 0.10"

test sweep-2.4 {a duplicated AC point fails} -body {
    set line "empis ac 0.00 0.50 0.05 1E+06 1.1E-20 1.25E-14 1.9E-15"
    parse [log_with $line $line\n$line]
} -returnCodes error -result "AC point at vin 0.00, vsb 0.50, vgs 0.05 appears twice"

test sweep-2.5 {a duplicated leakage sweep fails} -body {
    set line "empis leak 0.70 0.00 0.50 1E-12 4E-12 5E-12"
    parse [log_with $line $line\n$line]
} -returnCodes error -result "leak0.70 at vin 0.00, vsb 0.50 appears twice"

test sweep-2.6 {a leakage sweep one point short fails} -body {
    parse [log_with "empis leak 0.70 0.70 0.00 2E-11 8E-11 3.2E-10" "empis leak 0.70 0.70 0.00 2E-11 8E-11"]
} -returnCodes error -result "leak0.70 at vin 0.70, vsb 0.00 has 2 points, not 3"

test sweep-2.7 {a leakage sweep one point long fails} -body {
    parse [log_with "empis leak 1.30 0.00 0.00 3E-11 1.2E-10 4.8E-10" "empis leak 1.30 0.00 0.00 3E-11 1.2E-10 4.8E-10 1E-9"]
} -returnCodes error -result "leak1.30 at vin 0.00, vsb 0.00 has 4 points, not 3"

foreach {vds values} {0.25 "1E-11 4E-11 1.6E-10" 0.70 "2E-11 8E-11 3.2E-10" 1.30 "3E-11 1.2E-10 4.8E-10" 1.40 "3.2E-11 1.3E-10 5.2E-10"} {
    test sweep-2.8.$vds "a missing leakage sweep at $vds V fails" -body {
        parse [log_with "empis leak $vds 0.70 0.00 $values" ""]
    } -returnCodes error -result "no leak$vds sweep at vin 0.70, vsb 0.00"
}

test sweep-2.9 {a leakage sweep at the wrong bias fails} -body {
    parse [log_with "empis bias 0.00 0.50 0 0.05 0.1" "empis bias 0.00 0.50 0 0.06 0.1"]
} -returnCodes error -result "the leakage sweep at vin 0.00, vsb 0.50 put vgs at 0.06 where 0.05 was due"

test sweep-2.10 {a leakage sweep just over 1 uV off the grid fails} -body {
    parse [log_with "empis bias 0.00 0.50 0 0.05 0.1" "empis bias 0.00 0.50 0 0.0500011 0.1"]
} -returnCodes error -result "the leakage sweep at vin 0.00, vsb 0.50 put vgs at 0.0500011 where 0.05 was due"

set number 0
foreach {line replacement message} {
    "empis leak 0.70 0.00 0.50 1E-12 4E-12 5E-12" "empis leak 0.70 0.00 0.50 1E-12 4E-12x 5E-12"
        "leakage at 0.70 V, vin 0.00, vsb 0.50, vgs 0.05 is 4E-12x, not a number"
    "empis leak 1.30 0.70 0.00 3E-11 1.2E-10 4.8E-10" "empis leak 1.30 0.70 0.00 3E-11 1.2E-10 -4.8E-10"
        "leakage at 1.30 V, vin 0.70, vsb 0.00, vgs 0.10 is -4.8E-10, negative beyond the rounding noise"
    "empis ac 0.00 0.00 0.05 1E+06 4E-06 1.6E-14 3.8E-15" "empis ac 0.00 0.00 0.05 1E+06 4E-06 0 3.8E-15"
        "cgg at vin 0.00, vsb 0.00, vgs 0.05 is 0, not a positive number"
    "empis ac 0.00 0.00 0.05 1E+06 4E-06 1.6E-14 3.8E-15" "empis ac 0.00 0.00 0.05 1E+06 4E-06 -1E-25 3.8E-15"
        "cgg at vin 0.00, vsb 0.00, vgs 0.05 is -1E-25, not a positive number"
    "empis ac 0.00 0.00 0.05 1E+06 4E-06 1.6E-14 3.8E-15" "empis ac 0.00 0.00 0.05 1E+06 4E-0x6 1.6E-14 3.8E-15"
        "conductance at vin 0.00, vsb 0.00, vgs 0.05 is 4E-0x6, not a number"
    "empis ac 0.00 0.00 0.05 1E+06 4E-06 1.6E-14 3.8E-15" "empis ac 0.00 0.00 0.05 1E+06 4E-06 abc 3.8E-15"
        "cgg at vin 0.00, vsb 0.00, vgs 0.05 is abc, not a number"
    "empis ac 0.00 0.00 0.05 1E+06 4E-06 1.6E-14 3.8E-15" "empis ac 0.00 0.00 0.05 1E+06 4E-06 1.6E-14 3.8E-1S"
        "cgb at vin 0.00, vsb 0.00, vgs 0.05 is 3.8E-1S, not a number"
    "empis bias 0.70 0.00 -1.38778E-17 0.05 0.1" "empis bias 0.70 0.00 -1.38778E-17 0.05 O.1"
        "the leakage sweep at vin 0.70, vsb 0.00 put vgs at O.1 where 0.10 was due"
    "empis ac 0.00 0.00 0.05 1E+06 4E-06 1.6E-14 3.8E-15" "empis ac 0.00 0.00 0.05 1E+06 nan 1.6E-14 3.8E-15"
        "conductance at vin 0.00, vsb 0.00, vgs 0.05 is nan, not a number"
    "empis ac 0.00 0.00 0.05 1E+06 4E-06 1.6E-14 3.8E-15" "empis ac 0.00 0.00 0.05 1E+06 inf 1.6E-14 3.8E-15"
        "conductance at vin 0.00, vsb 0.00, vgs 0.05 is inf, not a number"
    "empis ac 0.00 0.00 0.05 1E+06 4E-06 1.6E-14 3.8E-15" "empis ac 0.00 0.00 0.05 1E+06 -inf 1.6E-14 3.8E-15"
        "conductance at vin 0.00, vsb 0.00, vgs 0.05 is -inf, not a number"
    "empis ac 0.00 0.00 0.05 1E+06 4E-06 1.6E-14 3.8E-15" "empis ac 0.00 0.00 0.05 1E+06 4E-06 1.6E-14 -inf"
        "cgb at vin 0.00, vsb 0.00, vgs 0.05 is -inf, not a number"
    "empis leak 0.70 0.00 0.50 1E-12 4E-12 5E-12" "empis leak 0.70 0.00 0.50 1E-12 1e400 5E-12"
        "leakage at 0.70 V, vin 0.00, vsb 0.50, vgs 0.05 is 1e400, not a number"
    "empis leak 0.25 0.00 0.50 -0 2E-12 2.5E-12" "empis leak 0.25 0.00 0.50 -0 -inf 2.5E-12"
        "leakage at 0.25 V, vin 0.00, vsb 0.50, vgs 0.05 is -inf, not a number"
    "empis leak 1.40 0.70 0.50 1.6E-12 6.5E-12 7.5E-12" "empis leak 1.40 0.70 0.50 1.6E-12 6.5E-12 NaN"
        "leakage at 1.40 V, vin 0.70, vsb 0.50, vgs 0.10 is NaN, not a number"
} {
    incr number
    test sweep-2.11.$number "bad reading: $replacement" -body {
        parse [log_with $line $replacement]
    } -returnCodes error -result $message
}

test sweep-2.12 {a capacitance at 100 kHz fails} -body {
    parse [log_with "empis ac 0.70 0.00 0.05 1E+06 4E-06 1.6E-14 3.8E-15" "empis ac 0.70 0.00 0.05 1E+05 4E-06 1.6E-14 3.8E-15"]
} -returnCodes error -result "capacitance taken at 1E+05 Hz, not 1 MHz"

test sweep-2.13 {a capacitance just over 1 Hz off 1 MHz fails} -body {
    parse [log_with "empis ac 0.70 0.00 0.05 1E+06 4E-06 1.6E-14 3.8E-15" "empis ac 0.70 0.00 0.05 1000001.1 4E-06 1.6E-14 3.8E-15"]
} -returnCodes error -result "capacitance taken at 1000001.1 Hz, not 1 MHz"

test sweep-2.14 {an AC line with a field missing fails} -body {
    parse [log_with "empis ac 0.70 0.00 0.05 1E+06 4E-06 1.6E-14 3.8E-15" "empis ac 0.70 0.00 0.05 1E+06 4E-06 1.6E-14"]
} -returnCodes error -result "garbled AC line: empis ac 0.70 0.00 0.05 1E+06 4E-06 1.6E-14"

test sweep-2.15 {an unknown record fails} -body {
    parse [log_with "empis done" "empis dc 0.70\nempis done"]
} -returnCodes error -result "unknown record 'dc'"

test sweep-2.16 {an AC point off the grid fails} -body {
    parse [log_with "empis done" "empis ac 0.70 0.00 0.15 1E+06 4E-06 1.6E-14 3.8E-15\nempis done"]
} -returnCodes error -result "AC point at vin 0.70, vsb 0.00, vgs 0.15 is off the grid"

test sweep-2.17 {a leakage sweep off the grid fails} -body {
    parse [log_with "empis done" "empis leak 0.70 0.70 0.35 1E-12 4E-12 5E-12\nempis done"]
} -returnCodes error -result "leak0.70 sweep at vin 0.70, vsb 0.35 is off the grid"

foreach {number record} {
    1 "empis leak 0.50 0.00 0.00 2E-11 8E-11 3.2E-10"
    2 "empis leak 0.7 0.00 0.00 2E-11 8E-11 3.2E-10"
    3 "empis leak 1.4 0.00 0.00 2E-11 8E-11 3.2E-10"
} {
    test sweep-2.18.$number "a leakage record at an unknown drain voltage fails: $record" -body {
        parse [log_with "empis done" "$record\nempis done"]
    } -returnCodes error -result "leakage sweep at [lindex $record 2] V, which is not one of 0.25 0.70 1.30 1.40"
}

test sweep-2.19 {a leakage record with no fields fails} -body {
    parse [log_with "empis done" "empis leak\nempis done"]
} -returnCodes error -result "leakage sweep at  V, which is not one of 0.25 0.70 1.30 1.40"

test sweep-2.20 {the old 0.7 V leakage record fails} -body {
    parse [log_with "empis done" "empis leak07 0.00 0.00 2E-11 8E-11 3.2E-10\nempis done"]
} -returnCodes error -result "unknown record 'leak07'"

# Agreement between vin levels, within 2 % of the larger figure

set number 0
foreach {outcome line replacement} {
    read "empis ac 0.70 0.00 0.00 1E+06 1E-06 1.5E-14 4E-15" "empis ac 0.70 0.00 0.00 1E+06 1E-06 1.5285E-14 4E-15"
    fail "empis ac 0.70 0.00 0.00 1E+06 1E-06 1.5E-14 4E-15" "empis ac 0.70 0.00 0.00 1E+06 1E-06 1.5315E-14 4E-15"
    read "empis ac 0.00 0.00 0.00 1E+06 1E-06 1.5E-14 4E-15" "empis ac 0.00 0.00 0.00 1E+06 1E-06 1.5285E-14 4E-15"
    fail "empis ac 0.00 0.00 0.00 1E+06 1E-06 1.5E-14 4E-15" "empis ac 0.00 0.00 0.00 1E+06 1E-06 1.5315E-14 4E-15"
    read "empis ac 0.70 0.00 0.00 1E+06 1E-06 1.5E-14 4E-15" "empis ac 0.70 0.00 0.00 1E+06 1.02E-06 1.5E-14 4E-15"
    fail "empis ac 0.70 0.00 0.00 1E+06 1E-06 1.5E-14 4E-15" "empis ac 0.70 0.00 0.00 1E+06 1.021E-06 1.5E-14 4E-15"
    read "empis ac 0.00 0.00 0.00 1E+06 1E-06 1.5E-14 4E-15" "empis ac 0.00 0.00 0.00 1E+06 1.02E-06 1.5E-14 4E-15"
    fail "empis ac 0.00 0.00 0.00 1E+06 1E-06 1.5E-14 4E-15" "empis ac 0.00 0.00 0.00 1E+06 1.021E-06 1.5E-14 4E-15"
    read "empis leak 0.70 0.70 0.00 2E-11 8E-11 3.2E-10" "empis leak 0.70 0.70 0.00 2.04E-11 8E-11 3.2E-10"
    fail "empis leak 0.70 0.70 0.00 2E-11 8E-11 3.2E-10" "empis leak 0.70 0.70 0.00 2.041E-11 8E-11 3.2E-10"
    read "empis leak 1.30 0.00 0.50 1.5E-12 6E-12 7E-12" "empis leak 1.30 0.00 0.50 1.5E-12 6E-12 7.14E-12"
    fail "empis leak 1.30 0.00 0.50 1.5E-12 6E-12 7E-12" "empis leak 1.30 0.00 0.50 1.5E-12 6E-12 7.15E-12"
    read "empis ac 0.70 0.00 0.00 1E+06 1E-06 1.5E-14 4E-15" "empis ac 0.70 0.00 0.00 1E+06 1E-06 1.5E-14 4.29E-15"
    fail "empis ac 0.70 0.00 0.00 1E+06 1E-06 1.5E-14 4E-15" "empis ac 0.70 0.00 0.00 1E+06 1E-06 1.5E-14 4.31E-15"
    read "empis leak 0.25 0.00 0.00 1E-11 4E-11 1.6E-10" "empis leak 0.25 0.00 0.00 1E-11 4E-11 1.632E-10"
    fail "empis leak 0.25 0.00 0.00 1E-11 4E-11 1.6E-10" "empis leak 0.25 0.00 0.00 1E-11 4E-11 1.634E-10"
    read "empis leak 1.40 0.70 0.50 1.6E-12 6.5E-12 7.5E-12" "empis leak 1.40 0.70 0.50 1.6E-12 6.5E-12 7.65E-12"
    fail "empis leak 1.40 0.70 0.50 1.6E-12 6.5E-12 7.5E-12" "empis leak 1.40 0.70 0.50 1.6E-12 6.5E-12 7.66E-12"
} {
    incr number
    set outcome_result [expr {$outcome eq "read" ? 12 : "*is * at vin 0.00 but * at vin 0.70"}]
    test sweep-3.$number "vin agreement, $outcome: $replacement" -body {
        llength [rows [parse [log_with $line $replacement]]]
    } -returnCodes [expr {$outcome eq "read" ? "ok" : "error"}] -match glob -result $outcome_result
}

test sweep-3.19 {the message of a vin disagreement names the column and both values} -body {
    parse [log_with "empis ac 0.70 0.00 0.00 1E+06 1E-06 1.5E-14 4E-15" "empis ac 0.70 0.00 0.00 1E+06 1E-06 1.5315E-14 4E-15"]
} -returnCodes error -result "cgg_f_um at vgs 0.00, vsb 0.00 is 1.5e-15 at vin 0.00 but 1.5315e-15 at vin 0.70"

test sweep-3.20 {a cgb near zero is held against cgg} -body {
    set log [string map {"0.00 1E+06 1E-06 1.5E-14 4E-15" "0.00 1E+06 1E-06 1.5E-14 1E-17"} $complete]
    set log [string map {"empis ac 0.70 0.00 0.00 1E+06 1E-06 1.5E-14 1E-17" "empis ac 0.70 0.00 0.00 1E+06 1E-06 1.5E-14 -1E-17"} $log]
    lrange [row [parse $log] 0.70 0.00 0.00] 8 9
} -result {1.500000e-15 -1.000000e-18}

# Near the limits two vin levels may differ by the limit on top of 2 %: by
# 1e-16 A/um in leakage and by 1e-21 S/um in conductance. With 3e-16 A/um at
# one level the other may go up to 4.0816e-16 A/um.

set number 0
foreach {outcome first second} {
    read 3E-15 3.9E-15   read 3.9E-15 3E-15
    read 3E-15 4.08E-15  read 4.08E-15 3E-15
    fail 3E-15 4.09E-15  fail 4.09E-15 3E-15
} {
    incr number
    test sweep-3.21.$number "leakage of $first A at vin 0.00 and $second A at vin 0.70: $outcome" -body {
        set log [set_field $complete "empis leak 0.25 %s 0.00" [leak_field 0] $first 0.00]
        set log [set_field $log "empis leak 0.25 %s 0.00" [leak_field 0] $second 0.70]
        set text [parse $log]
        list [cell $text 0.00 0.00 0.00 ioff_0v25_a_um] [cell $text 0.70 0.00 0.00 ioff_0v25_a_um]
    } -returnCodes [expr {$outcome eq "read" ? "ok" : "error"}] -match glob -result [expr {$outcome eq "read"
        ? [list [format %.6e [expr {$first / 10}]] [format %.6e [expr {$second / 10}]]]
        : "ioff_0v25_a_um at vgs 0.00, vsb 0.00 is [expr {$first / 10}] at vin 0.00 but [expr {$second / 10}] at vin 0.70"}]
}

set number 0
foreach {outcome first second} {
    read 3E-20 3.9E-20   read 3.9E-20 3E-20
    read 3E-20 4.08E-20  read 4.08E-20 3E-20
    fail 3E-20 4.09E-20  fail 4.09E-20 3E-20
    read 5E-21 1.9E-20   read 1.9E-20 5E-21
} {
    incr number
    test sweep-3.22.$number "conductance of $first S at vin 0.00 and $second S at vin 0.70: $outcome" -body {
        set log [set_field $complete "empis ac %s 0.00 0.00" $conductance_field $first 0.00]
        set log [set_field $log "empis ac %s 0.00 0.00" $conductance_field $second 0.70]
        set text [parse $log]
        list [cell $text 0.00 0.00 0.00 ron_ohm_um] [cell $text 0.70 0.00 0.00 ron_ohm_um]
    } -returnCodes [expr {$outcome eq "read" ? "ok" : "error"}] -match glob -result [expr {$outcome eq "read"
        ? [lmap conductance [list $first $second] {format %.6e [expr {$conductance > 1e-20 ? 10 / $conductance : 1e21}]}]
        : "ron_ohm_um at vgs 0.00, vsb 0.00 is * at vin 0.00 but * at vin 0.70"}]
}

# Decks and widths

# Run a script with PDK_ROOT set to root
proc with_root {root script} {
    global env
    set saved [array get env PDK_ROOT]
    set env(PDK_ROOT) $root
    set failed [catch {uplevel 1 $script} result options]
    unset env(PDK_ROOT)
    array set env $saved
    return -options $options $result
}

# Instance lines of a deck
proc instances {deck} {
    lsearch -all -inline -regexp [split $deck \n] {^X}
}

test sweep-4.1 {a deck outside the model's L range is not written} -body {
    empis::sweep::deck sky130A nfet_03v3_nvt 0.95 tt 27
} -returnCodes error -result "nfet_03v3_nvt: L of 0.95 um is outside its model range (0.5 um to 0.9 um)"

test sweep-4.1.1 {a deck at L nan is not written} -body {
    empis::sweep::deck sky130A nfet_01v8_lvt nan tt 27
} -returnCodes error -result "nfet_01v8_lvt: L of nan um is outside its model range (0.35 um to 20 um)"

test sweep-4.2 {table paths and deck names at the standard width} -body {
    list [empis::sweep::deck_name pfet_01v8_lvt 1.0 ss -40] [empis::sweep::table_path out nfet_03v3_nvt 0.90 ff 85] \
        [empis::sweep::deck_name pfet_01v8_lvt 1.0 ss -40 10] [empis::sweep::table_path out nfet_03v3_nvt 0.90 ff 85 10.0]
} -result {pfet_01v8_lvt_1um_ss_-40C out/nfet_03v3_nvt/0.9um_ff_85C.tsv pfet_01v8_lvt_1um_ss_-40C out/nfet_03v3_nvt/0.9um_ff_85C.tsv}

test sweep-4.3 {table paths and deck names at other widths} -body {
    list [empis::sweep::deck_name pfet_01v8_lvt 0.35 fs 85 0.42] [empis::sweep::table_path out pfet_01v8_lvt 0.35 fs 85 0.42] \
        [empis::sweep::deck_name nfet_01v8_lvt 0.5 tt 27 100] [empis::sweep::table_path out nfet_01v8_lvt 0.5 tt 27 100.0] \
        [empis::sweep::deck_name nfet_01v8_lvt 0.5 tt 27 10.001]
} -result {pfet_01v8_lvt_0.35um_fs_85C_w0.42um out/pfet_01v8_lvt/w0.42um/0.35um_fs_85C.tsv nfet_01v8_lvt_0.5um_tt_27C_w100um out/nfet_01v8_lvt/w100um/0.5um_tt_27C.tsv nfet_01v8_lvt_0.5um_tt_27C_w10.001um}

foreach device {nfet_01v8_lvt pfet_01v8_lvt nfet_03v3_nvt} {
    foreach width {0.41 100.01 0 -1 abc 0.42x nan} {
        test sweep-4.4.$device.$width "a deck of $device at W $width is not written" -body {
            empis::sweep::deck sky130A $device 0.5 tt 27 $width
        } -returnCodes error -result "$device: W of $width um is outside its model range (0.42 um to 100 um)"
    }
}

set kit [fake_kit deckkit tt [fet_files "* no device\n"]]

test sweep-4.5 {every device of a 10 um deck has drawn diffusion, and there is one leakage copy for each drain voltage} -body {
    set deck [with_root $kit {empis::sweep::deck sky130A nfet_01v8_lvt 0.35 tt 27}]
    list [llength [instances $deck]] \
        [lsort -unique [lmap line [instances $deck] {lrange $line end-5 end}]] \
        [lsearch -all -inline -regexp [split $deck \n] {^Vd\d}] \
        [lsearch -all -inline -regexp [split $deck \n] {echo empis leak}]
} -result [list 7 {{w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58}} \
    {{Vd0v25 d0v25 s dc 0.25} {Vd0v7 d0v7 s dc 0.70} {Vd1v3 d1v3 s dc 1.30} {Vd1v4 d1v4 s dc 1.40}} \
    [list {    echo empis leak 0.25 $vin $vsb $&leak0v25} {    echo empis leak 0.70 $vin $vsb $&leak0v7} \
        {    echo empis leak 1.30 $vin $vsb $&leak1v3} {    echo empis leak 1.40 $vin $vsb $&leak1v4}]]

test sweep-4.6 {the PMOS leakage sources hold the source above the drain} -body {
    set deck [with_root $kit {empis::sweep::deck sky130A pfet_01v8_lvt 0.35 tt 27}]
    lsearch -all -inline -regexp [split $deck \n] {^Vd\d}
} -result {{Vd0v25 s d0v25 dc 0.25} {Vd0v7 s d0v7 dc 0.70} {Vd1v3 s d1v3 dc 1.30} {Vd1v4 s d1v4 dc 1.40}}

foreach {width size} {
    0.42 "w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42"
    100 "w=100 l=0.35 ad=29 as=29 pd=200.58 ps=200.58"
} {
    test sweep-4.7.$width "a deck at W $width um sizes every device and names the width" -body {
        set deck [with_root $kit {empis::sweep::deck sky130A pfet_01v8_lvt 0.35 tt 27 $width}]
        list [lindex [split $deck \n] 0] [llength [instances $deck]] \
            [lsort -unique [lmap line [instances $deck] {lrange $line end-5 end}]]
    } -result [list "* empis sweep: pfet_01v8_lvt, L 0.35 um, W $width um, tt, 27 C" 7 [list $size]]
}

# The complete log read as a 0.42 um device, whose limits are 4.2e-22 S and
# 4.2e-17 A. The readings at vgs 0 and vsb 0.5 are moved under those limits.
set narrow [set_field $complete "empis ac %s 0.50 0.00" $conductance_field -4.1E-22 0.00]
set narrow [set_field $narrow "empis ac %s 0.50 0.00" $conductance_field 4.1E-22 0.70]
set narrow [set_field $narrow "empis leak 0.25 %s 0.50" [leak_field 0] 4.1E-17 0.70]

# 0.42 um / 2.5 mS = 168 ohm um, 12.34 fF / 0.42 um, 3.3 fF / 0.42 um, then 2.5, 5, 7 and 7.5 pA / 0.42 um
test sweep-4.8 {a log read at W 0.42 um gives figures per um of that width} -body {
    set text [parse $narrow 0.42]
    list [lindex [split $text \n] 0] [lsort -unique [lmap line [rows $text] {lindex [split $line \t] 3}]] \
        [row $text 0.00 0.10 0.50] [cell $text 0.00 0.00 0.50 ron_ohm_um] [cell $text 0.70 0.00 0.50 ioff_0v25_a_um]
} -result [list "# empis sweep: nfet_01v8_lvt, L 0.35 um, W 0.42 um, tt, 27 C; generated by bin/empis sweep" 0.42 \
    {tt 27 0.35 0.42 0.00 0.10 0.50 1.680000e+02 2.938095e-14 7.857143e-15 5.952381e-12 1.190476e-11 1.666667e-11 1.785714e-11} \
    1.000000e+21 1.000000e-16]

set number 0
foreach {value expected} {
    4.3E-22 9.767442e+20
    4.1E-22 1.000000e+21
    -4.1E-22 1.000000e+21
    -4.3E-22 "conductance at vin 0.00, vsb 0.50, vgs 0.05 is -4.3E-22, negative beyond the rounding noise"
} {
    incr number
    test sweep-4.9.$number "at W 0.42 um a conductance of $value S gives [expr {[string is double $expected] ? "Ron $expected" : "an error"}]" -body {
        set text [parse [set_field $narrow "empis ac %s 0.50 0.05" $conductance_field $value] 0.42]
        lsort -unique [list [cell $text 0.00 0.05 0.50 ron_ohm_um] [cell $text 0.70 0.05 0.50 ron_ohm_um]]
    } -returnCodes [expr {[string is double $expected] ? "ok" : "error"}] -result $expected
}

set number 0
foreach {value expected} {
    4.3E-17 1.023810e-16
    4.1E-17 1.000000e-16
    -4.1E-17 1.000000e-16
    -4.3E-17 "leakage at 1.40 V, vin 0.00, vsb 0.00, vgs 0.05 is -4.3E-17, negative beyond the rounding noise"
} {
    incr number
    test sweep-4.10.$number "at W 0.42 um a leakage of $value A gives [expr {[string is double $expected] ? "$expected A/um" : "an error"}]" -body {
        set text [parse [set_field $narrow "empis leak 1.40 %s 0.00" [leak_field 1] $value] 0.42]
        lsort -unique [list [cell $text 0.00 0.05 0.00 ioff_1v4_a_um] [cell $text 0.70 0.05 0.00 ioff_1v4_a_um]]
    } -returnCodes [expr {[string is double $expected] ? "ok" : "error"}] -result $expected
}

# bin/empis sweep with a kit that fails

test sweep-5.1 {a deck that fails stops the sweep with its name and log, and leaves no table and no sweep.time} -body {
    set kit [fake_kit nodevice tt [fet_files "* no device\n"]]
    set out [file join $scratch out5.1]
    lassign [run_empis [list PDK_ROOT $kit] sweep -device nfet_01v8_lvt -l 0.35 -corner tt -jobs 1 -out $out] status stdout stderr
    set deck nfet_01v8_lvt_0.35um_tt_-40C
    set log [file join $out run $deck ngspice.log]
    list $status $stdout \
        [expr {[string first "deck $deck failed: ngspice exited with an error" $stderr] >= 0}] \
        [expr {[string first "(log: $log)" $stderr] >= 0}] \
        [file isfile $log] [files_matching $out *.tsv*] [files_matching $out *.tmp*] [files_matching $out sweep.time] \
        [lsort [lmap folder [glob -directory [file join $out run] *] {file exists [file join $folder ngspice.log]}]]
} -result {1 {} 1 1 1 {} {} {} {0 0 1}}

test sweep-5.2 {a log that does not parse stops the sweep and leaves no table} -body {
    set models ".subckt sky130_fd_pr__nfet_01v8_lvt d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0\nRchannel d s -1k\nCgate g s 1p\n.ends\n"
    set kit [fake_kit negative tt [fet_files $models]]
    set out [file join $scratch out5.2]
    lassign [run_empis [list PDK_ROOT $kit] sweep -device nfet_01v8_lvt -l 0.35 -corner tt -temp 27 -jobs 1 -out $out] status stdout stderr
    set deck nfet_01v8_lvt_0.35um_tt_27C
    list $status $stdout \
        [regexp "deck $deck failed: conductance at vin 0.00, vsb 0.00, vgs -0.70 is -\[^ \]+, negative beyond the rounding noise" $stderr] \
        [expr {[string first "(log: [file join $out run $deck ngspice.log])" $stderr] >= 0}] \
        [files_matching $out *.tsv*] [files_matching $out *.tmp*] [files_matching $out sweep.time]
} -result {1 {} 1 1 {} {} {}}

test sweep-5.3 {a library with no tt section fails before any deck runs} -body {
    set kit [fake_kit nosection ss [fet_files "* no device\n"]]
    set out [file join $scratch out5.3]
    lassign [run_empis [list PDK_ROOT $kit] sweep -device nfet_01v8_lvt -l 0.35 -corner tt -temp 27 -out $out] status stdout stderr
    list $status $stdout [regexp {sky130\.lib\.spice: no section \.lib tt} $stderr] \
        [files_matching $out ngspice.log] [files_matching $out *.tsv*]
} -result {1 {} 1 {} {}}

test sweep-5.4 {a section without the FET models fails} -body {
    set kit [fake_kit nofet tt {parameters_fet_tt.spice "* none\n" models_global.spice "* none\n"}]
    lassign [run_empis [list PDK_ROOT $kit] sweep -device nfet_01v8_lvt -l 0.35 -corner tt -temp 27 -out [file join $scratch out5.4]] status stdout stderr
    list $status $stdout [regexp {section tt does not include continuous/models_fet\.spice} $stderr]
} -result {1 {} 1}

test sweep-5.5 {PDK_ROOT unset fails} -body {
    set out [file join $scratch out5.5]
    lassign [run_empis {PDK_ROOT -} sweep -device nfet_01v8_lvt -l 0.35 -corner tt -temp 27 -out $out] status stdout stderr
    list $status $stdout $stderr [file exists $out]
} -result [list 1 {} "empis: PDK_ROOT is not set" 0]

test sweep-5.6 {PDK_ROOT set but empty fails} -body {
    lassign [run_empis {PDK_ROOT {}} sweep -device nfet_01v8_lvt -l 0.35 -corner tt -temp 27 -out [file join $scratch out5.6]] status stdout stderr
    list $status $stdout $stderr
} -result [list 1 {} "empis: PDK_ROOT is not set"]

test sweep-5.7 {PDK_ROOT without the kit fails} -body {
    set empty [file join $scratch empty_root]
    file mkdir $empty
    lassign [run_empis [list PDK_ROOT $empty] sweep -device nfet_01v8_lvt -l 0.35 -corner tt -temp 27 -out [file join $scratch out5.7]] status stdout stderr
    list $status $stdout $stderr
} -result [list 1 {} "empis: [file join $scratch empty_root sky130A libs.tech combined sky130.lib.spice]: no such file"]

# Real decks

testConstraint pdk [expr {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne ""}]

test sweep-6.1 {PDK_ROOT is set for the real decks} -body {
    testConstraint pdk
} -result 1

# Summary line: tables, decks, output folder, wall seconds, core-minutes,
# jobs. Returns the core-minutes, or an error naming the line.
proc summary_minutes {line tables decks out jobs} {
    set pattern "^empis sweep: $tables tables from $decks decks in [string map {. \\.} $out], \\d+\\.\\d s wall, (\\d+\\.\\d\\d) core-minutes of ngspice, $jobs jobs\$"
    if {![regexp $pattern $line -> minutes]} {
        error "not a summary line: $line"
    }
    return $minutes
}

test sweep-6.2 {one real deck prints its progress and summary, writes sweep.time and a full table} -constraints pdk -body {
    set out [file join $scratch real]
    lassign [run_empis {} sweep -device nfet_01v8_lvt -l 0.35 -corner tt -temp 27 -jobs 1 -out $out] status stdout stderr
    set lines [split [string trimright $stdout \n] \n]
    set path [file join $out nfet_01v8_lvt 0.35um_tt_27C.tsv]
    set table [split [string trimright [viewFile $path] \n] \n]
    set handle [empis::table::load $path]
    set minutes [summary_minutes [lindex $lines 1] 1 1 $out 1]
    list $status $stderr [llength $lines] \
        [regexp {^\[1/1\] nfet_01v8_lvt L 0\.35 um tt 27 C \d+\.\d s$} [lindex $lines 0]] \
        [expr {$minutes > 0}] [expr {[viewFile [file join $out sweep.time]] eq [lindex $lines 1]}] \
        [lindex $table 0] [lindex $table 1] [llength [lrange $table 2 end]] \
        [lsort -unique [lmap line [lrange $table 2 end] {llength [split $line \t]}]] \
        [empis::table::property $handle w_um] [files_matching $out *.tmp*] [llength [empis::table::property $handle axis,vgs_v]]
} -cleanup {
    catch {empis::table::free $handle}
} -result [list 0 {} 2 1 1 1 \
    "# empis sweep: nfet_01v8_lvt, L 0.35 um, W 10 um, tt, 27 C; generated by bin/empis sweep" \
    [join [empis::sweep::columns] \t] 1161 14 10 {} 43]

test sweep-6.3 {one real deck at W 0.42 um goes to its own folder and says its width} -constraints pdk -body {
    set out [file join $scratch narrow]
    lassign [run_empis {} sweep -w 0.42 -device pfet_01v8_lvt -l 0.35 -corner fs -temp 85 -jobs 1 -out $out] status stdout stderr
    set lines [split [string trimright $stdout \n] \n]
    set path [file join $out pfet_01v8_lvt w0.42um 0.35um_fs_85C.tsv]
    set table [split [string trimright [viewFile $path] \n] \n]
    set handles [empis::table::load_set $out pfet_01v8_lvt 0.35 fs 85 0.42]
    set minutes [summary_minutes [lindex $lines 1] 1 1 $out 1]
    list $status $stderr [llength $lines] \
        [regexp {^\[1/1\] pfet_01v8_lvt L 0\.35 um W 0\.42 um fs 85 C \d+\.\d s$} [lindex $lines 0]] \
        [expr {$minutes > 0}] [expr {[viewFile [file join $out sweep.time]] eq [lindex $lines 1]}] \
        [lindex $table 0] [llength [lrange $table 2 end]] \
        [lsort -unique [lmap line [lrange $table 2 end] {lindex [split $line \t] 3}]] \
        [empis::table::property [lindex $handles 0] w_um] \
        [lmap folder [glob -directory [file join $out run] *] {file tail $folder}] \
        [glob -nocomplain -tails -directory [file join $out pfet_01v8_lvt] *]
} -cleanup {
    catch {
        foreach handle $handles {
            empis::table::free $handle
        }
    }
} -result [list 0 {} 2 1 1 1 \
    "# empis sweep: pfet_01v8_lvt, L 0.35 um, W 0.42 um, fs, 85 C; generated by bin/empis sweep" \
    1161 0.42 0.42 pfet_01v8_lvt_0.35um_fs_85C_w0.42um w0.42um]

finish

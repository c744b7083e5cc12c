# Tests of the MIM unit table: its decks, its log reader and empis::table::mim_unit
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases mim]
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

# Area-and-edge values of the hand-made tables, ca in F/um2 and dw in um
array set ca {nom 2e-15 low 1.78e-15 high 2.23e-15}
array set dw {nom 0.15 low 0.055 high 0.245}
proc unit {corner side} {
    expr {$::ca($corner) * ($side + $::dw($corner)) ** 2}
}

set units [file join $cases units.tsv]
set unit_lines [split [string trimright [viewFile $units] \n] \n]

# units.tsv with one cell replaced, written to the scratch folder. The row
# is named by its corner and side.
proc units_with {name corner side column value} {
    set lines $::unit_lines
    set header [split [lindex $lines 1] \t]
    set index [lsearch -glob $lines "$corner\t$side\t*"]
    if {$index < 0} {
        error "no row $corner $side in units.tsv"
    }
    set fields [split [lindex $lines $index] \t]
    lset fields [lsearch -exact $header $column] $value
    lset lines $index [join $fields \t]
    write_file [file join $::scratch $name] [join $lines \n]\n
}

# units.tsv with every value of one corner set from a list {side c_f ...}
proc units_corner {name corner pairs} {
    set lines [lrange $::unit_lines 0 1]
    foreach line [lrange $::unit_lines 2 end] {
        if {[lindex [split $line \t] 0] ne $corner} {
            lappend lines $line
        }
    }
    foreach {side value} $pairs {
        lappend lines "$corner\t$side\t$value"
    }
    write_file [file join $::scratch $name] [join $lines \n]\n
}

proc relative {value reference} {
    expr {abs($value / $reference - 1.0)}
}

# The result is a list of numbers, each below the expected limit
customMatch below {apply {{limit values} {
    expr {[llength $values] > 0 && [tcl::mathfunc::max {*}$values] < $limit}
}}}

# Reader on exact tables

test mim-1.1 {a 6.75 um unit at nominal is 2e-15 x 6.9^2 = 95.22 fF} -body {
    set value [empis::table::mim_unit $units nom 6.75]
    list [format %.4f [expr {$value * 1e15}]] [expr {[relative $value 95.22e-15] < 1e-9}]
} -result {95.2200 1}

test mim-1.2 {a 6.75 um unit at low is 1.78e-15 x 6.805^2 = 82.43 fF} -body {
    set value [empis::table::mim_unit $units low 6.75]
    list [format %.2f [expr {$value * 1e15}]] [expr {[relative $value [expr {1.78e-15 * 6.805 ** 2}]] < 1e-9}]
} -result {82.43 1}

test mim-1.3 {a 6.75 um unit at high is 2.23e-15 x 6.995^2} -body {
    relative [empis::table::mim_unit $units high 6.75] [expr {2.23e-15 * 6.995 ** 2}]
} -match below -result 1e-9

test mim-1.4 {the tabulated sides and both ends of the range give the tabulated values} -body {
    lmap {corner side} {nom 4 nom 12 low 4 low 8 high 12} {
        expr {[relative [empis::table::mim_unit $units $corner $side] [unit $corner $side]] < 1e-9}
    }
} -result {1 1 1 1 1}

test mim-1.5 {the rows of a corner may come in any order} -body {
    set reversed [units_corner reversed.tsv nom [list 12 [unit nom 12] 8 [unit nom 8] 4 [unit nom 4]]]
    expr {[relative [empis::table::mim_unit $reversed nom 6.75] 95.22e-15] < 1e-9}
} -result 1

test mim-1.6 {two sides are enough for the fit} -body {
    set two [units_corner two.tsv nom [list 4 [unit nom 4] 12 [unit nom 12]]]
    expr {[relative [empis::table::mim_unit $two nom 6.75] 95.22e-15] < 1e-9}
} -result 1

test mim-1.7 {a side given as 6.750 or 6.75e0 reads the same} -body {
    list [expr {[empis::table::mim_unit $units nom 6.750] == [empis::table::mim_unit $units nom 6.75]}] \
        [expr {[empis::table::mim_unit $units nom 6.75e0] == [empis::table::mim_unit $units nom 6.75]}]
} -result {1 1}

# The fit tolerance. Residuals of +e, -2e and +e on sqrt(C) at 4, 8 and 12
# um sum to zero and have no slope, so the least-squares line stays the
# exact one. For a small e the 8 um unit is then the farthest from it, off
# by (1 - 2e / sqrt(C8))^2 - 1.

proc off_fit {name step} {
    set pairs {}
    foreach side {4 8 12} weight {1 -2 1} {
        lappend pairs $side [format %.12e [expr {(sqrt([unit nom $side]) + $weight * $step) ** 2}]]
    }
    units_corner $name nom $pairs
}

# e that puts the 8 um unit a given fraction below the fit
proc step_for {deviation} {
    expr {sqrt([unit nom 8]) * (1.0 - sqrt(1.0 - $deviation)) / 2.0}
}

test mim-2.1 {a unit 0.099 % off the fit is read} -body {
    set path [off_fit inside.tsv [step_for 0.00099]]
    relative [empis::table::mim_unit $path nom 8] [unit nom 8]
} -match below -result 1e-9

test mim-2.2 {a unit 0.101 % off the fit fails} -body {
    empis::table::mim_unit [off_fit past.tsv [step_for 0.00101]] nom 8
} -returnCodes error -match glob \
    -result "*/past.tsv: the table does not follow the area-and-edge model: at corner nom the 8 um unit is -0.101 % off the fit"

# The unit farthest from the fit is named. With the 8 um unit 1 % high the
# fit misses it by +0.665 % and the 4 um unit by -0.653 %. With e at 2 % of
# sqrt(C8) the 4 um unit is off by +8.010 % and the 8 um unit by -7.84 %.
test mim-2.3 {a table with the nominal 8 um unit 1 % high fails and names that unit, at that corner only} -body {
    set path [file join $cases off_1pct.tsv]
    list [catch {empis::table::mim_unit $path nom 6.75} message] $message \
        [expr {[relative [empis::table::mim_unit $path low 6.75] [unit low 6.75]] < 1e-9}]
} -match glob -result {1 {*/off_1pct.tsv: the table does not follow the area-and-edge model: at corner nom the 8 um unit is +0.665 % off the fit} 1}

test mim-2.4 {where the 4 um unit is the farthest from the fit it is the one named} -body {
    empis::table::mim_unit [off_fit far.tsv [expr {0.02 * sqrt([unit nom 8])}]] nom 6.75
} -returnCodes error -match glob \
    -result "*/far.tsv: the table does not follow the area-and-edge model: at corner nom the 4 um unit is +8.010 % off the fit"

# Tables and arguments that must fail

test mim-3.1 {a missing table fails} -body {
    empis::table::mim_unit [file join $scratch none.tsv] nom 6.75
} -returnCodes error -match glob -result "*/none.tsv: no such table"

test mim-3.2 {a table without its c_f column fails} -body {
    empis::table::mim_unit [file join $cases no_c_f.tsv] nom 6.75
} -returnCodes error -match glob -result "*/no_c_f.tsv: no column c_f"

foreach column {cap_corner side_um} {
    test mim-3.3.$column "a table without its $column column fails" -body {
        set lines $unit_lines
        lset lines 1 [string map [list $column other] [lindex $lines 1]]
        empis::table::mim_unit [write_file [file join $scratch no_$column.tsv] [join $lines \n]\n] nom 6.75
    } -returnCodes error -match glob -result "*/no_$column.tsv: no column $column"
}

test mim-3.4 {an empty table fails} -body {
    empis::table::mim_unit [write_file [file join $scratch empty.tsv] "# nothing\n"] nom 6.75
} -returnCodes error -match glob -result "*/empty.tsv: empty table"

foreach corner {tt typ NOM {}} {
    test mim-3.5.[lindex [list $corner empty] [expr {$corner eq ""}]] "an unknown corner '$corner' fails" -body {
        empis::table::mim_unit $units $corner 6.75
    } -returnCodes error -match glob -result "*/units.tsv: no corner '$corner' (the table has: nom, low, high)"
}

test mim-3.6 {a corner with a single side fails} -body {
    empis::table::mim_unit [file join $cases one_side.tsv] nom 8
} -returnCodes error -match glob -result "*/one_side.tsv: corner nom has 1 side, so no line can be fitted"

test mim-3.7 {a side given twice at a corner fails} -body {
    empis::table::mim_unit [units_corner twice.tsv nom [list 4 [unit nom 4] 8 [unit nom 8] 8.0 [unit nom 8]]] nom 6.75
} -returnCodes error -match glob -result "*/twice.tsv: line 11 repeats the side of 8 um at corner nom"

set number 0
foreach {column value} {
    c_f 1.32845e-13x   c_f abc   c_f nan   c_f inf   c_f 1e400   c_f {}
    c_f 0   c_f -0   c_f -1.32845e-13
    side_um 8um   side_um 0   side_um -8
} {
    incr number
    test mim-3.8.$number "a $column of '$value' fails" -body {
        empis::table::mim_unit [units_with value$number.tsv nom 8 $column $value] nom 6.75
    } -returnCodes error -match glob -result "*/value$number.tsv: line 4: $column is '$value', not a positive number"
}

test mim-3.9 {a bad value at another corner fails as well} -body {
    empis::table::mim_unit [units_with other.tsv high 12 c_f -3.3e-13] nom 6.75
} -returnCodes error -match glob -result "*/other.tsv: line 11: c_f is '-3.3e-13', not a positive number"

test mim-3.10 {a row with a field missing fails} -body {
    set lines $unit_lines
    lset lines 3 "nom\t8"
    empis::table::mim_unit [write_file [file join $scratch short.tsv] [join $lines \n]\n] nom 6.75
} -returnCodes error -match glob -result "*/short.tsv: line 4 has 2 fields, the header has 3"

foreach {side bounds} {3.999 {4 um to 12 um} 12.001 {4 um to 12 um} 0 {4 um to 12 um} -6.75 {4 um to 12 um} 100 {4 um to 12 um}} {
    test mim-3.11.$side "a side of $side um, outside the table, fails" -body {
        empis::table::mim_unit $units nom $side
    } -returnCodes error -match glob -result "*/units.tsv: side of $side um is outside the tabulated sides at corner nom ($bounds)"
}

test mim-3.12 {a side of 12 um is read where the corner ends at 8 um} -body {
    empis::table::mim_unit [units_corner short_range.tsv nom [list 4 [unit nom 4] 8 [unit nom 8]]] nom 12
} -returnCodes error -match glob -result "*/short_range.tsv: side of 12 um is outside the tabulated sides at corner nom (4 um to 8 um)"

foreach side {abc nan inf {}} {
    test mim-3.13.[lindex [list $side empty] [expr {$side eq ""}]] "a side of '$side' fails" -body {
        empis::table::mim_unit $units nom $side
    } -returnCodes error -match glob -result "*/units.tsv: side of '$side' um is not a number"
}

# Capacitor decks and their logs

set complete [join {
    "empis cap 4 1E+06 3.4445E-14"
    "empis cap 8 1E+06 1.32845E-13"
    "empis cap 12 1E+06 2.95245E-13"
    "empis done"
} \n]

proc readings {log} {
    empis::sweep::cap_readings $log cap_mim_m3_1
}

proc log_with {old new} {
    set lines [split $::complete \n]
    set index [lsearch -exact $lines $old]
    if {$index < 0} {
        error "no line '$old' in the log"
    }
    join [lreplace $lines $index $index {*}[expr {$new eq "" ? {} : [split $new \n]}]] \n
}

test mim-4.1 {a complete log gives the readings in the order of the sides} -body {
    readings "noise\n[log_with "empis cap 4 1E+06 3.4445E-14" ""]\nempis cap 4 1E+06 3.4445E-14"
} -result {4 3.4445E-14 8 1.32845E-13 12 2.95245E-13}

test mim-4.2 {the table text of three corners} -body {
    set pairs [readings $complete]
    split [empis::sweep::cap_table_text cap_mim_m3_1 [list nom $pairs low {4 2.9e-14 8 1.2e-13 12 2.6e-13}]] \n
} -result [list "# empis sweep: cap_mim_m3_1, square units (W = L), C from a 1 MHz AC run; generated by bin/empis sweep" \
    "cap_corner\tside_um\tc_f" "nom\t4\t3.444500e-14" "nom\t8\t1.328450e-13" "nom\t12\t2.952450e-13" \
    "low\t4\t2.900000e-14" "low\t8\t1.200000e-13" "low\t12\t2.600000e-13" ""]

test mim-4.3 {a reading within 1 Hz of 1 MHz is read} -body {
    lindex [readings [log_with "empis cap 8 1E+06 1.32845E-13" "empis cap 8 1000000.9 1.32845E-13"]] 3
} -result 1.32845E-13

set number 0
foreach {old new message} {
    "empis done" "" "the deck stopped before its last line"
    "empis cap 8 1E+06 1.32845E-13" "" "no capacitor reading at side 8 um"
    "empis cap 8 1E+06 1.32845E-13" "empis cap 8 1E+06 1.32845E-13\nempis cap 8 1E+06 1.32845E-13"
        "capacitor reading at side 8 um appears twice"
    "empis cap 8 1E+06 1.32845E-13" "empis cap 6 1E+06 1.32845E-13" "capacitor reading at side 6 um, which is not one of 4 8 12"
    "empis cap 8 1E+06 1.32845E-13" "empis cap 8.0 1E+06 1.32845E-13" "capacitor reading at side 8.0 um, which is not one of 4 8 12"
    "empis cap 8 1E+06 1.32845E-13" "empis cap 8 1E+05 1.32845E-13" "capacitance taken at 1E+05 Hz, not 1 MHz"
    "empis cap 8 1E+06 1.32845E-13" "empis cap 8 1000001.1 1.32845E-13" "capacitance taken at 1000001.1 Hz, not 1 MHz"
    "empis cap 8 1E+06 1.32845E-13" "empis cap 8 1E+06 -1.32845E-13" "capacitance at side 8 um is -1.32845E-13, not a positive number"
    "empis cap 8 1E+06 1.32845E-13" "empis cap 8 1E+06 0" "capacitance at side 8 um is 0, not a positive number"
    "empis cap 8 1E+06 1.32845E-13" "empis cap 8 1E+06 nan" "capacitance at side 8 um is nan, not a positive number"
    "empis cap 8 1E+06 1.32845E-13" "empis cap 8 1E+06 1.3284SE-13" "capacitance at side 8 um is 1.3284SE-13, not a positive number"
    "empis cap 8 1E+06 1.32845E-13" "empis cap 8 1.32845E-13" "garbled capacitor line: empis cap 8 1.32845E-13"
    "empis cap 8 1E+06 1.32845E-13" "empis cap 8 1E+06 1.32845E-13 1" "garbled capacitor line: empis cap 8 1E+06 1.32845E-13 1"
    "empis cap 8 1E+06 1.32845E-13" "empis ac 8 1E+06 1.32845E-13" "unknown record 'ac'"
    "empis cap 8 1E+06 1.32845E-13" "Error: no such vector i(vc8)" "ngspice: Error: no such vector i(vc8)"
} {
    incr number
    test mim-4.4.$number "a log that must fail: $message" -body {
        readings [log_with $old $new]
    } -returnCodes error -result $message
}

# Kit with a capacitor library of its own: sections tt, ll and hh with the
# capacitor parameters {section {ca dw} ...} in F/um2 and um
proc fake_kit {name sections {models ""}} {
    set kit [file join $::scratch $name]
    set combined [file join $kit sky130A libs.tech combined]
    if {$models eq ""} {
        set models ".subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1\nc1 c0 c1 {sw_cap_mim_ca*(w+sw_cap_mim_dw)*(l+sw_cap_mim_dw)}\n.ends\n"
    }
    write_file [file join $combined continuous models_global.spice] "* no global models\n"
    write_file [file join $combined continuous models_capacitors.spice] $models
    write_file [file join $combined continuous models_fet.spice] "* no FET models\n"
    set library "* library for tests/mim.test\n"
    foreach {section values} $sections {
        lassign $values ca dw
        set file parameters_cap_$section.spice
        write_file [file join $combined continuous $file] ".param sw_cap_mim_ca=$ca sw_cap_mim_dw=$dw\n"
        append library ".lib $section\n.param mc_mm_switch=0\n" \
            ".include \"continuous/$file\"\n" \
            ".include \"continuous/models_global.spice\"\n" \
            ".include \"continuous/models_fet.spice\"\n" \
            ".include \"continuous/models_capacitors.spice\"\n" \
            ".endl $section\n"
    }
    write_file [file join $combined sky130.lib.spice] $library
    return $kit
}

proc with_root {root script} {
    global env
    set saved [array get env PDK_ROOT]
    set env(PDK_ROOT) $root
    set failed [catch {uplevel 1 $script} result options]
    unset env(PDK_ROOT)
    array set env $saved
    return -options $options $result
}

set kit [fake_kit deckkit {tt {2e-15 0.15} ll {1.78e-15 0.055} hh {2.23e-15 0.245}}]

test mim-5.1 {a deck holds one square unit of each side on its own AC source, one thread and a 1 MHz point} -body {
    set deck [with_root $kit {empis::sweep::cap_deck sky130A cap_mim_m3_1 nom}]
    set lines [split $deck \n]
    list [lindex $lines 0] [lsearch -all -inline -regexp $lines {^[XV]}] \
        [lsearch -all -inline -exact $lines "set num_threads=1"] [lsearch -all -inline -glob $lines "ac *"]
} -result [list "* empis sweep: cap_mim_m3_1, square units of 4, 8, 12 um, nom capacitance" \
    {{Vc4 t4 0 dc 0 ac 1} {Xc4 t4 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4} {Vc8 t8 0 dc 0 ac 1} {Xc8 t8 0 sky130_fd_pr__cap_mim_m3_1 w=8 l=8} {Vc12 t12 0 dc 0 ac 1} {Xc12 t12 0 sky130_fd_pr__cap_mim_m3_1 w=12 l=12}} \
    {{set num_threads=1}} {{ac lin 1 1e6 1e6}}]

test mim-5.2 {the nom, low and high decks load the tt, ll and hh sections without the FET models} -body {
    lmap corner {nom low high} {
        set deck [with_root $kit {empis::sweep::cap_deck sky130A cap_mim_m3_1 $corner}]
        list [lmap line [lsearch -all -inline -glob [split $deck \n] .include*] {file tail [lindex $line 1]}] \
            [lsearch -all -inline -glob [split $deck \n] .param*]
    }
} -result {{{parameters_cap_tt.spice models_global.spice models_capacitors.spice} {{.param mc_mm_switch=0}}} {{parameters_cap_ll.spice models_global.spice models_capacitors.spice} {{.param mc_mm_switch=0}}} {{parameters_cap_hh.spice models_global.spice models_capacitors.spice} {{.param mc_mm_switch=0}}}}

test mim-5.3 {an unknown capacitor corner fails} -body {
    with_root $kit {empis::sweep::cap_deck sky130A cap_mim_m3_1 tt}
} -returnCodes error -result "unknown capacitor corner 'tt' (known: nom, low, high)"

test mim-5.4 {a library without the hh section fails} -body {
    set partial [fake_kit partial {tt {2e-15 0.15} ll {1.78e-15 0.055}}]
    with_root $partial {empis::sweep::cap_deck sky130A cap_mim_m3_1 high}
} -returnCodes error -match glob -result "*/sky130.lib.spice: no section .lib hh"

test mim-5.5 {a section without the capacitor models fails} -body {
    set bare [fake_kit bare {tt {2e-15 0.15}}]
    set library [file join $bare sky130A libs.tech combined sky130.lib.spice]
    write_file $library [string map {".include \"continuous/models_capacitors.spice\"\n" ""} [viewFile $library]]\n
    with_root $bare {empis::sweep::cap_deck sky130A cap_mim_m3_1 nom}
} -returnCodes error -match glob -result "*/sky130.lib.spice: section tt does not include continuous/models_capacitors.spice"

test mim-5.6 {the default selection ends with the three capacitor decks, and a capacitor selection is only those} -body {
    set all [empis::sweep::selection [empis::kit::known_devices] {} $empis::kit::corners $empis::kit::temperatures]
    list [llength $all] [lrange $all end-2 end] [empis::sweep::selection cap_mim_m3_1 {} tt 27] \
        [lmap item [lrange $all end-2 end] {empis::sweep::job_name $item}] \
        [empis::sweep::job_table out [lindex $all end]]
} -result {123 {{cap_mim_m3_1 {} nom {} {}} {cap_mim_m3_1 {} low {} {}} {cap_mim_m3_1 {} high {} {}}} {{cap_mim_m3_1 {} nom {} {}} {cap_mim_m3_1 {} low {} {}} {cap_mim_m3_1 {} high {} {}}} {cap_mim_m3_1_nom cap_mim_m3_1_low cap_mim_m3_1_high} out/cap_mim_m3_1.tsv}

test mim-5.7 {the FET list is unchanged and the capacitor is known besides it} -body {
    list [empis::kit::device_names] [empis::kit::known_devices] [empis::kit::is_capacitor cap_mim_m3_1] \
        [empis::kit::is_capacitor nfet_01v8_lvt]
} -result {{nfet_01v8_lvt pfet_01v8_lvt nfet_03v3_nvt} {nfet_01v8_lvt pfet_01v8_lvt nfet_03v3_nvt cap_mim_m3_1} 1 0}

# bin/empis sweep with the capacitor

# Run bin/empis with PDK_ROOT set to root, or unset for -. Returns {status stdout stderr}.
proc run_empis {root args} {
    global env
    set out [file join $::scratch stdout.txt]
    set err [file join $::scratch stderr.txt]
    set saved [array get env PDK_ROOT]
    unset -nocomplain env(PDK_ROOT)
    if {$root ne "-"} {
        set env(PDK_ROOT) $root
    }
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $::root bin empis] {*}$args >$out 2>$err} message options]} {
        set status 1
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
        }
    }
    unset -nocomplain env(PDK_ROOT)
    array set env $saved
    set result [list $status [viewFile $out] [viewFile $err]]
    file delete $out $err
    return $result
}

foreach {number options named} {
    1 {-corner tt} -corner
    2 {-temp 27} -temp
    3 {-l 0.35} -l
    4 {-w 10} -w
    5 {-corner nom -temp 27} {-corner, -temp}
} {
    test mim-6.$number "$options with the capacitor is a usage error" -body {
        lassign [run_empis - sweep -device cap_mim_m3_1 {*}$options -out [file join $scratch usage]] status stdout stderr
        list $status $stdout [string first "empis: sweep: $named does not apply to cap_mim_m3_1, which is tabulated at its own capacitor corners\nusage: empis sweep" $stderr]
    } -result {2 {} 0}
}

test mim-6.6 {the capacitor alone is accepted and stops at the kit lookup} -body {
    run_empis - sweep -device cap_mim_m3_1 -out [file join $scratch accepted]
} -result {1 {} {empis: PDK_ROOT is not set}}

test mim-6.7 {three decks of the fake kit write one table of the kit's values, with progress and summary} -body {
    set out [file join $scratch fake]
    lassign [run_empis $kit sweep -device cap_mim_m3_1 -jobs 2 -out $out] status stdout stderr
    set lines [split [string trimright $stdout \n] \n]
    set path [file join $out cap_mim_m3_1.tsv]
    list $status $stderr [llength $lines] \
        [lsort [lmap line [lrange $lines 0 2] {lindex [regexp -inline {cap_mim_m3_1 \S+ capacitance} $line] 0}]] \
        [regexp {^\[3/3\] cap_mim_m3_1 (nom|low|high) capacitance \d+\.\d s$} [lindex $lines 2]] \
        [regexp "^empis sweep: 1 tables from 3 decks in [string map {. \\.} $out], \\d+\\.\\d s wall, \\d+\\.\\d\\d core-minutes of ngspice, 2 jobs\$" [lindex $lines 3]] \
        [expr {[viewFile [file join $out sweep.time]] eq [lindex $lines 3]}] \
        [lsort [glob -tails -directory [file join $out run] *]] \
        [lrange [split [viewFile $path] \n] 1 end] \
        [expr {[relative [empis::table::mim_unit $path low 6.75] [unit low 6.75]] < 1e-5}]
} -result [list 0 {} 4 {{cap_mim_m3_1 high capacitance} {cap_mim_m3_1 low capacitance} {cap_mim_m3_1 nom capacitance}} 1 1 1 \
    {cap_mim_m3_1_high cap_mim_m3_1_low cap_mim_m3_1_nom} \
    [list "cap_corner\tside_um\tc_f" "nom\t4\t3.444500e-14" "nom\t8\t1.328450e-13" "nom\t12\t2.952450e-13" \
        "low\t4\t2.926860e-14" "low\t8\t1.154920e-13" "low\t12\t2.586750e-13" \
        "high\t4\t4.018470e-14" "high\t8\t1.515950e-13" "high\t12\t3.343660e-13"] 1]

test mim-6.8 {a corner whose capacitance reads negative stops the sweep and leaves no table} -body {
    set broken [fake_kit negative {tt {2e-15 0.15} ll {-1.78e-15 0.055} hh {2.23e-15 0.245}}]
    set out [file join $scratch negative]
    lassign [run_empis $broken sweep -device cap_mim_m3_1 -jobs 1 -out $out] status stdout stderr
    list $status [string first "empis: deck cap_mim_m3_1_low failed: capacitance at side 4 um is -" $stderr] \
        [expr {[string first "(log: [file join $out run cap_mim_m3_1_low ngspice.log])" $stderr] > 0}] \
        [file exists [file join $out cap_mim_m3_1.tsv]] [file exists [file join $out sweep.time]]
} -result {1 0 1 0 0}

# Real decks

testConstraint pdk [expr {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne ""}]

test mim-7.1 {PDK_ROOT is set for the real decks} -body {
    testConstraint pdk
} -result 1

# 1.78e-15 F/um2 x (6.75 + 0.055 um)^2 and 2e-15 F/um2 x (6.75 + 0.15 um)^2
# from parameters_cap_low and parameters_cap_nom of the kit
test mim-7.2 {the built table gives 82.43 fF at low and 95.22 fF at nominal for a 6.75 um unit, within 0.2 %} -constraints pdk -body {
    set path [file join $root build tables cap_mim_m3_1.tsv]
    list [relative [empis::table::mim_unit $path low 6.75] 82.43e-15] \
        [relative [empis::table::mim_unit $path nom 6.75] 95.22e-15]
} -match below -result 0.002

test mim-7.3 {the kit's decks, run by the sweep, give the same table as build/tables} -constraints pdk -body {
    set out [file join $scratch real]
    lassign [run_empis $env(PDK_ROOT) sweep -device cap_mim_m3_1 -jobs 1 -out $out] status stdout stderr
    list $status $stderr [expr {[viewFile [file join $out cap_mim_m3_1.tsv]] eq [viewFile [file join $root build tables cap_mim_m3_1.tsv]]}]
} -result {0 {} 1}

finish

# Tests of benches/settle.tcl
source [file join [file dirname [file normalize [info script]]] records.tcl]

# The records are clocked at the default point's 250 ns, whatever build/ holds.
set default_point [file join $root designs sampler_0v7 design.tcl]
set other_point [file join $cases sampler_0v8 design.tcl]
set env(EMPIS_DESIGN) $default_point

# Errors of 0.5 V steps from a +0.1 V offset; sample rows as the deck writes them
proc steps {top_error bottom_error {rows 40} args} {
    set step 0.5
    settle_record steps.dat 0.1 [expr {0.6 - $step * $top_error / 100.0}] 0.6 \
        0.1 [expr {-0.4 + $step * $bottom_error / 100.0}] -0.4 $rows {*}$args
}

test settle-1.1 {errors are percent of the measured step} -body {
    set result [run_bench settle.tcl [settle_record gain.dat 0.0 0.2499 0.25 0.0 -0.2497 -0.25]]
    list [close_to [figure $result error_top_pct] 0.04 1e-9] \
        [close_to [figure $result error_bottom_pct] 0.12 1e-9] \
        [close_to [figure $result error_pct] 0.12 1e-9]
} -result {1 1 1}

test settle-1.2 {the residual is percent of the tracked differential input} -body {
    set result [run_bench settle.tcl [steps 0.0 0.0 40 -top 0.003 -bottom -0.005 -input 0.4]]
    list [close_to [figure $result residual_top_pct] 0.003 1e-9] \
        [close_to [figure $result residual_bottom_pct] 0.005 1e-9] \
        [close_to [figure $result error_pct] 0.005 1e-9]
} -result {1 1 1}

test settle-1.3 {the charge moved by the opening is reported and not counted} -body {
    set result [run_bench settle.tcl [steps 0.002 0.001 40 -kick 0.03]]
    list [close_to [figure $result opening_residual_pct] 0.03 1e-9] \
        [close_to [figure $result error_pct] 0.002 1e-9]
} -result {1 1}

test settle-1.4 {the opening charge is taken against that of the period before the step} -body {
    set result [run_bench settle.tcl [steps 0.002 0.001 40 -kick 0.03 -offset 1e-4]]
    close_to [figure $result opening_residual_pct] 0.03 1e-9
} -result 1

test settle-2.1 {a step memory just past 0.01 % reads past it} -body {
    expr {[figure [run_bench settle.tcl [steps 0.0101 0.002]] error_pct] > 0.01}
} -result 1

test settle-2.2 {a step memory just inside 0.01 % reads inside} -body {
    expr {[figure [run_bench settle.tcl [steps 0.0099 0.002]] error_pct] < 0.01}
} -result 1

test settle-2.3 {an overshoot counts like an undershoot} -body {
    set result [run_bench settle.tcl [steps -0.0101 0.002]]
    close_to [figure $result error_top_pct] 0.0101 1e-9
} -result 1

test settle-2.4 {a residual just past 0.01 % reads past it} -body {
    expr {[figure [run_bench settle.tcl [steps 0.0 0.0 40 -bottom 0.0101]] error_pct] > 0.01}
} -result 1

test settle-2.5 {a residual just inside 0.01 % reads inside} -body {
    expr {[figure [run_bench settle.tcl [steps 0.0 0.0 40 -bottom 0.0099]] error_pct] < 0.01}
} -result 1

test settle-2.6 {memory and residual of opposite signs add} -body {
    set result [run_bench settle.tcl [steps 0.006 0.001 40 -top -0.005]]
    close_to [figure $result error_top_pct] 0.011 1e-9
} -result 1

test settle-2.7 {the same with the signs swapped} -body {
    set result [run_bench settle.tcl [steps -0.006 0.001 40 -top 0.005]]
    close_to [figure $result error_top_pct] 0.011 1e-9
} -result 1

test settle-3.1 {the top step is picked when it is worse} -body {
    set result [run_bench settle.tcl [steps 0.008 0.003]]
    list [close_to [figure $result error_pct] 0.008 1e-9] [close_to [figure $result error_bottom_pct] 0.003 1e-9]
} -result {1 1}

test settle-3.2 {the bottom step is picked when it is worse} -body {
    set result [run_bench settle.tcl [steps 0.003 0.008]]
    list [close_to [figure $result error_pct] 0.008 1e-9] [close_to [figure $result error_top_pct] 0.003 1e-9]
} -result {1 1}

test settle-3.4 {the worse step is picked on memory plus residual, top first} -body {
    set result [run_bench settle.tcl [steps 0.004 0.005 40 -top 0.003]]
    close_to [figure $result error_pct] 0.007 1e-9
} -result 1

test settle-3.5 {the worse step is picked on memory plus residual, bottom first} -body {
    set result [run_bench settle.tcl [steps 0.005 0.004 40 -bottom 0.003]]
    close_to [figure $result error_pct] 0.007 1e-9
} -result 1

test settle-3.3 {the data file is taken from SIGNOFF_DIR} -setup {
    file mkdir [file join $scratch run]
    file rename -force [steps 0.005 0.002] [file join $scratch run settle.dat]
    file rename -force [file join $scratch steps_edge.dat] [file join $scratch run settle_edge.dat]
    set env(SIGNOFF_DIR) [file join $scratch run]
} -body {
    close_to [figure [run_bench settle.tcl] error_pct] 0.005 1e-9
} -cleanup {
    unset env(SIGNOFF_DIR)
} -result 1

test settle-4.1 {a missing file fails} -body {
    refused [run_bench settle.tcl [file join $scratch none.dat]] {no such file}
} -result {1 {} 1}

test settle-4.2 {a short file fails} -body {
    refused [run_bench settle.tcl [file join $cases sample_short.dat]] {10 rows, at least 34}
} -result {1 {} 1}

test settle-4.3 {33 rows fail} -body {
    refused [run_bench settle.tcl [settle_record short.dat 0 0.5 0.5 0 -0.5 -0.5 33]] {33 rows}
} -result {1 {} 1}

test settle-4.4 {a garbled field fails} -body {
    refused [run_bench settle.tcl [file join $cases sample_garbled.dat]] {line 4, column sample}
} -result {1 {} 1}

test settle-4.5 {a missing column fails} -body {
    refused [run_bench settle.tcl [file join $cases sample_nocolumn.dat]] {no column 'sample'}
} -result {1 {} 1}

test settle-4.6 {a step that did not happen fails} -body {
    refused [run_bench settle.tcl [settle_record flat.dat 0.1 0.1 0.1 0.1 -0.4 -0.4]] {step is zero}
} -result {1 {} 1}

test settle-4.7 {a step under a tenth of the other fails} -body {
    refused [run_bench settle.tcl [settle_record small.dat 0.1 0.14 0.14 0.1 -0.4 -0.4]] {more than ten times}
} -result {1 {} 1}

test settle-4.8 {two steps the same way fail} -body {
    refused [run_bench settle.tcl [settle_record same.dat 0.1 0.6 0.6 0.1 0.6 0.6]] {the same way}
} -result {1 {} 1}

test settle-4.9 {a row off the clock grid fails} -body {
    set path [steps 0.005 0.002]
    set lines [split [viewFile $path] \n]
    lset lines 10 [format " %.8e  %s" [expr {9.01 * $period}] [lindex [lindex $lines 10] 1]]
    write_file steps.dat [join $lines \n]
    refused [run_bench settle.tcl $path] {row 9 is at}
} -result {1 {} 1}

test settle-5.1 {a record at 500 ns rows passes with the 2 MHz design point} -setup {
    set env(EMPIS_DESIGN) $other_point
    set period 500e-9
} -body {
    close_to [figure [run_bench settle.tcl [steps 0.005 0.002 40 -track_end 240]] error_pct] 0.005 1e-9
} -cleanup {
    set env(EMPIS_DESIGN) $default_point
    set period 250e-9
} -result 1

test settle-5.2 {a record at 250 ns rows fails with the 2 MHz design point} -setup {
    set env(EMPIS_DESIGN) $other_point
} -body {
    refused [run_bench settle.tcl [steps 0.005 0.002]] {row 1 is at 2.5e-07 s, not at 1 clock periods \(5e-07 s\)}
} -cleanup {
    set env(EMPIS_DESIGN) $default_point
} -result {1 {} 1}

test settle-5.3 {a record at 500 ns rows fails with the default design point} -setup {
    set period 500e-9
} -body {
    refused [run_bench settle.tcl [steps 0.005 0.002]] {row 1 is at 5e-07 s, not at 1 clock periods \(2.5e-07 s\)}
} -cleanup {
    set period 250e-9
} -result {1 {} 1}

# A folder with build/sampler/design.tcl as make leaves it, for runs without EMPIS_DESIGN
proc project_folder {point} {
    set folder [file join $::scratch project]
    file delete -force $folder
    file mkdir [file join $folder build sampler]
    if {$point ne ""} {
        file copy $point [file join $folder build sampler design.tcl]
    }
    return $folder
}

test settle-5.4 {without EMPIS_DESIGN the design point is build/sampler/design.tcl under the current folder} -setup {
    set here [pwd]
    cd [project_folder $other_point]
    unset env(EMPIS_DESIGN)
    set period 500e-9
} -body {
    close_to [figure [run_bench settle.tcl [steps 0.005 0.002 40 -track_end 240]] error_pct] 0.005 1e-9
} -cleanup {
    cd $here
    set env(EMPIS_DESIGN) $default_point
    set period 250e-9
} -result 1

test settle-5.5 {without EMPIS_DESIGN and without build/sampler/design.tcl it fails} -setup {
    set here [pwd]
    cd [project_folder ""]
    unset env(EMPIS_DESIGN)
} -body {
    refused [run_bench settle.tcl [steps 0.005 0.002]] {design point build/sampler/design.tcl: no such file}
} -cleanup {
    cd $here
    set env(EMPIS_DESIGN) $default_point
} -result {1 {} 1}

test settle-5.6 {an empty EMPIS_DESIGN counts as unset} -setup {
    set here [pwd]
    cd [project_folder ""]
    set env(EMPIS_DESIGN) ""
} -body {
    refused [run_bench settle.tcl [steps 0.005 0.002]] {design point build/sampler/design.tcl: no such file}
} -cleanup {
    cd $here
    set env(EMPIS_DESIGN) $default_point
} -result {1 {} 1}

# garbled design points
foreach {number name text pattern} [list \
    1 {a missing file} {} {none.tcl: no such file} \
    2 {an unclosed brace} "array set ::design \{\n    vdd 0.7\n    clock_hz 4e6\n" {missing close-brace} \
    3 {an empty file} "" {it sets no array ::design} \
    4 {no clock_hz} "array set ::design {vdd 0.7}\n" {design\(clock_hz\) is not set} \
    5 {no vdd} "array set ::design {clock_hz 4e6}\n" {design\(vdd\) is not set} \
    6 {a clock in MHz} "array set ::design {vdd 0.7 clock_hz 4MHz}\n" {design\(clock_hz\) is '4MHz', not a positive number} \
    7 {a zero clock} "array set ::design {vdd 0.7 clock_hz 0}\n" {design\(clock_hz\) is '0', not a positive number} \
    8 {a negative supply} "array set ::design {vdd -0.7 clock_hz 4e6}\n" {design\(vdd\) is '-0.7', not a positive number} \
    9 {a file that exits} "array set ::design {vdd 0.7 clock_hz 4e6}\nexit 0\n" {invalid command name "exit"}] {
    test settle-6.$number "a design point with $name fails" -setup {
        if {$number == 1} {
            set env(EMPIS_DESIGN) [file join $scratch none.tcl]
        } else {
            set env(EMPIS_DESIGN) [write_file design.tcl $text]
        }
    } -body {
        refused [run_bench settle.tcl [steps 0.005 0.002]] "design point .*$pattern"
    } -cleanup {
        set env(EMPIS_DESIGN) $default_point
    } -result {1 {} 1}
}

test settle-6.10 {a well-formed design point beside the garbled ones passes} -setup {
    set env(EMPIS_DESIGN) [write_file design.tcl "array set ::design {vdd 0.7 clock_hz 4e6 ph1_fall_ns 115 ph2_rise_ns 125}\n"]
} -body {
    close_to [figure [run_bench settle.tcl [steps 0.005 0.002]] error_pct] 0.005 1e-9
} -cleanup {
    set env(EMPIS_DESIGN) $default_point
} -result 1

test settle-6.11 {a design point without the PH1 fall fails} -setup {
    set env(EMPIS_DESIGN) [write_file design.tcl "array set ::design {vdd 0.7 clock_hz 4e6 ph2_rise_ns 125}\n"]
} -body {
    refused [run_bench settle.tcl [steps 0.005 0.002]] {design\(ph1_fall_ns\) is not set}
} -cleanup {
    set env(EMPIS_DESIGN) $default_point
} -result {1 {} 1}

# A sample that moves after the step and settles: offset at row 9 + k of size
# first * ratio**k, reference at row 17
proc decaying {name first ratio {sign 1}} {
    set values {}
    for {set row 0} {$row < 40} {incr row} {
        set settled [expr {$row <= 8 ? 0.1 : $row <= 17 ? 0.6 : $row <= 24 ? 0.1 : -0.4}]
        set offset 0.0
        foreach start {9 25} {
            set k [expr {$row - $start}]
            if {$k >= 0 && $k <= 8} {
                set offset [expr {$sign * $first * $ratio ** $k}]
            }
        }
        lappend values [expr {$settled + $offset}]
    }
    set path [write_clocked $name $values]
    edge_record "[file rootname $name]_edge.dat"
    return $path
}

test settle-7.1 {a sample above its settled value is held against the settled sample} -body {
    set result [run_bench settle.tcl [decaying above.dat 2e-5 0.1]]
    close_to [figure $result error_top_pct] 0.004 1e-9
} -result 1

test settle-7.2 {a sample below its settled value is held against the settled sample} -body {
    set result [run_bench settle.tcl [decaying below.dat 2e-5 0.1 -1]]
    close_to [figure $result error_top_pct] 0.004 1e-9
} -result 1

test settle-7.3 {a sample still moving at the reference fails} -body {
    refused [run_bench settle.tcl [decaying slow.dat 2e-5 0.6]] {top step still moves at row 14}
} -result {1 {} 1}

test settle-7.4 {movement just under a millionth of the step at row 15 passes} -body {
    set path [steps 0.005 0.002]
    set lines [split [viewFile $path] \n]
    lset lines 16 [format " %.8e  %.12e" [expr {15 * $period}] [expr {0.6 + 0.99e-6 * 0.5}]]
    write_file steps.dat [join $lines \n]
    close_to [figure [run_bench settle.tcl $path] error_pct] 0.005 1e-9
} -result 1

test settle-7.5 {movement just over a millionth of the step at row 15 fails} -body {
    set path [steps 0.005 0.002]
    set lines [split [viewFile $path] \n]
    lset lines 16 [format " %.8e  %.12e" [expr {15 * $period}] [expr {0.6 - 1.01e-6 * 0.5}]]
    write_file steps.dat [join $lines \n]
    refused [run_bench settle.tcl $path] {top step still moves at row 15}
} -result {1 {} 1}

test settle-7.6 {movement of the bottom step at row 30 fails} -body {
    set path [steps 0.005 0.002]
    set lines [split [viewFile $path] \n]
    lset lines 31 [format " %.8e  %.12e" [expr {30 * $period}] [expr {-0.4 + 2e-6}]]
    write_file steps.dat [join $lines \n]
    refused [run_bench settle.tcl $path] {bottom step still moves at row 30}
} -result {1 {} 1}

# Charge that the input step couples into the readout of its own period, as in
# the five-unit layout of review case R-6 (about 150 uV), of either sign
foreach {number sign} {1 1 2 -1} {
    test settle-7.[expr {6 + $number}] "an offset in the rows of the step periods is left out (sign $sign)" -body {
        set path [steps 0.004 0.003]
        set lines [split [viewFile $path] \n]
        foreach row {8 17 24} {
            lassign [lindex $lines [expr {$row + 1}]] time value
            lset lines [expr {$row + 1}] [format " %.8e  %.12e" $time [expr {$value + $sign * 1.5e-4}]]
        }
        write_file steps.dat [join $lines \n]
        set result [run_bench settle.tcl $path]
        list [close_to [figure $result error_top_pct] 0.004 1e-9] [close_to [figure $result error_bottom_pct] 0.003 1e-9]
    } -result {1 1}
}

test settle-8.1 {a missing edge record fails} -body {
    set path [steps 0.005 0.002]
    file delete [file join $scratch steps_edge.dat]
    refused [run_bench settle.tcl $path] {steps_edge.dat: no such file}
} -result {1 {} 1}

test settle-8.2 {a garbled edge record fails} -body {
    set path [steps 0.005 0.002]
    set edge [file join $scratch steps_edge.dat]
    set lines [split [viewFile $edge] \n]
    lset lines 2000 [string map {e- x-} [lindex $lines 2000]]
    write_file steps_edge.dat [join $lines \n]
    refused [run_bench settle.tcl $path] {line 2001, column .*is not a number}
} -result {1 {} 1}

test settle-8.3 {an edge record without the residual column fails} -body {
    set path [steps 0.005 0.002]
    set edge [file join $scratch steps_edge.dat]
    write_file steps_edge.dat [string map {residual rest} [viewFile $edge]]
    refused [run_bench settle.tcl $path] {no column 'residual'}
} -result {1 {} 1}

test settle-8.4 {a bottom-plate switch that never opens fails} -body {
    refused [run_bench settle.tcl [steps 0.005 0.002 40 -opening {}]] {does not open between PH1 and PH2 in period 8}
} -result {1 {} 1}

test settle-8.5 {an edge record without the input step fails} -body {
    refused [run_bench settle.tcl [steps 0.005 0.002 40 -input 0.0]] {the top step is missing}
} -result {1 {} 1}

test settle-8.6 {an edge record that ends before the second step fails} -body {
    refused [run_bench settle.tcl [steps 0.005 0.002 40 -periods 20]] {outside the record}
} -result {1 {} 1}

finish

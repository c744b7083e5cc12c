# Tests of benches/settle.tcl
source [file join [file dirname [file normalize [info script]]] records.tcl]

# The records are clocked at the default point's 250 ns, whatever build/ holds.
set default_point [file join $root designs sampler_0v7 design.tcl]
set other_point [file join $cases sampler_0v8 design.tcl]
set env(EMPIS_DESIGN) $default_point

# Errors of 0.5 V steps from a +0.1 V offset; sample rows as the deck writes them
proc steps {top_error bottom_error} {
    set step 0.5
    settle_record steps.dat 0.1 [expr {0.6 - $step * $top_error / 100.0}] 0.6 \
        0.1 [expr {-0.4 + $step * $bottom_error / 100.0}] -0.4
}

test settle-1.1 {errors are percent of the measured step} -body {
    set result [run_bench settle.tcl [settle_record gain.dat 0.0 0.2499 0.25 0.0 -0.2497 -0.25]]
    list [close_to [figure $result error_top_pct] 0.04 1e-9] \
        [close_to [figure $result error_bottom_pct] 0.12 1e-9] \
        [close_to [figure $result error_pct] 0.12 1e-9]
} -result {1 1 1}

test settle-2.1 {an error just past 0.01 % reads past it} -body {
    expr {[figure [run_bench settle.tcl [steps 0.0101 0.002]] error_pct] > 0.01}
} -result 1

test settle-2.2 {an error just inside 0.01 % reads inside} -body {
    expr {[figure [run_bench settle.tcl [steps 0.0099 0.002]] error_pct] < 0.01}
} -result 1

test settle-2.3 {an overshoot counts like an undershoot} -body {
    set result [run_bench settle.tcl [steps -0.0101 0.002]]
    close_to [figure $result error_top_pct] 0.0101 1e-9
} -result 1

test settle-3.1 {the top step is picked when it is worse} -body {
    set result [run_bench settle.tcl [steps 0.008 0.003]]
    list [close_to [figure $result error_pct] 0.008 1e-9] [close_to [figure $result error_bottom_pct] 0.003 1e-9]
} -result {1 1}

test settle-3.2 {the bottom step is picked when it is worse} -body {
    set result [run_bench settle.tcl [steps 0.003 0.008]]
    list [close_to [figure $result error_pct] 0.008 1e-9] [close_to [figure $result error_top_pct] 0.003 1e-9]
} -result {1 1}

test settle-3.3 {the data file is taken from SIGNOFF_DIR} -setup {
    file mkdir [file join $scratch run]
    file rename -force [steps 0.005 0.002] [file join $scratch run settle.dat]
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
    close_to [figure [run_bench settle.tcl [steps 0.005 0.002]] error_pct] 0.005 1e-9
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
    close_to [figure [run_bench settle.tcl [steps 0.005 0.002]] error_pct] 0.005 1e-9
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
    set env(EMPIS_DESIGN) [write_file design.tcl "array set ::design {vdd 0.7 clock_hz 4e6}\n"]
} -body {
    close_to [figure [run_bench settle.tcl [steps 0.005 0.002]] error_pct] 0.005 1e-9
} -cleanup {
    set env(EMPIS_DESIGN) $default_point
} -result 1

finish

# Tests of benches/settle.tcl
source [file join [file dirname [file normalize [info script]]] records.tcl]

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

finish

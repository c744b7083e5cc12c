# Track settling error of the two input steps in settle.dat
source [file join [file dirname [file normalize [info script]]] wrdata.tcl]

wrdata::main {
    set path [wrdata::data_path settle.dat]
    set record [wrdata::read $path {time sample}]
    set rows [wrdata::row_count $record]
    if {$rows < 34} {
        wrdata::fail "$path: $rows rows, at least 34 are needed"
    }
    wrdata::check_clock_rows $path [dict get $record time]

    set samples [dict get $record sample]
    lassign [lmap row {8 9 17} {lindex $samples $row}] s0 s1 sref
    lassign [lmap row {24 25 33} {lindex $samples $row}] s0b s1b srefb
    set top_step [expr {$sref - $s0}]
    set bottom_step [expr {$srefb - $s0b}]

    # step sanity
    if {$top_step == 0 || $bottom_step == 0} {
        wrdata::fail [format "%s: a step is zero (%.6g V up, %.6g V down), so the bench did not step" \
            $path $top_step $bottom_step]
    }
    if {abs($top_step) < 0.1 * abs($bottom_step) || abs($bottom_step) < 0.1 * abs($top_step)} {
        wrdata::fail [format "%s: the steps differ by more than ten times (%.6g V up, %.6g V down)" \
            $path $top_step $bottom_step]
    }
    # A +0.5 V and a -0.5 V step must move the sample in opposite directions
    # whatever the gain, so a same-sign pair means the bench stepped wrongly.
    if {($top_step > 0) == ($bottom_step > 0)} {
        wrdata::fail [format "%s: both steps move the sample the same way (%.6g V up, %.6g V down)" \
            $path $top_step $bottom_step]
    }

    set top [expr {100.0 * abs($s1 - $sref) / abs($top_step)}]
    set bottom [expr {100.0 * abs($s1b - $srefb) / abs($bottom_step)}]
    list error_top_pct $top error_bottom_pct $bottom error_pct [expr {max($top, $bottom)}]
}

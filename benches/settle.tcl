# Track settling error of the two input steps in settle.dat and settle_edge.dat
source [file join [file dirname [file normalize [info script]]] wrdata.tcl]

# The sample must have stopped moving over the rows before the reference, to this
# fraction of the step. It is a hundredth of the settling row's 0.01 %.
set settled_fraction 1e-6

# The sample row before the step, the first after it and the reference, for each step.
# The input steps during the transfer of rows 8, 17 and 24, so that charge coupled from
# the input into the readout lands in those rows, and none of them is used.
set steps {top {7 9 16} bottom {23 25 32}}

wrdata::main {
    set path [wrdata::data_path settle.dat]
    set record [wrdata::read $path {time sample}]
    set rows [wrdata::row_count $record]
    if {$rows < 34} {
        wrdata::fail "$path: $rows rows, at least 34 are needed"
    }
    wrdata::check_clock_rows $path [dict get $record time]
    set samples [dict get $record sample]

    # step memory against the settled sample
    foreach {name indices} $steps {
        lassign $indices before first reference
        set s0 [lindex $samples $before]
        set sref [lindex $samples $reference]
        set step($name) [expr {$sref - $s0}]
        if {$step($name) == 0} {
            wrdata::fail [format "%s: the %s step is zero, so the bench did not step" $path $name]
        }
        foreach row [list [expr {$reference - 2}] [expr {$reference - 1}]] {
            set moved [expr {abs([lindex $samples $row] - $sref) / abs($step($name))}]
            if {$moved > $settled_fraction} {
                wrdata::fail [format "%s: the sample of the %s step still moves at row %d (%.3g of the step from row %d), so row %d is not a settled reference" \
                    $path $name $row $moved $reference $reference]
            }
        }
        set memory($name) [expr {100.0 * abs([lindex $samples $first] - $sref) / abs($step($name))}]
    }

    # step sanity
    if {abs($step(top)) < 0.1 * abs($step(bottom)) || abs($step(bottom)) < 0.1 * abs($step(top))} {
        wrdata::fail [format "%s: the steps differ by more than ten times (%.6g V up, %.6g V down)" \
            $path $step(top) $step(bottom)]
    }
    # A +0.5 V and a -0.5 V step must move the sample in opposite directions
    # whatever the gain, so a same-sign pair means the bench stepped wrongly.
    if {($step(top) > 0) == ($step(bottom) > 0)} {
        wrdata::fail [format "%s: both steps move the sample the same way (%.6g V up, %.6g V down)" \
            $path $step(top) $step(bottom)]
    }

    # residual at the end of the first track after each step
    set edge_path "[file rootname $path]_edge[file extension $path]"
    set edge [wrdata::read $edge_path {time residual opening input}]
    dict with edge {}
    set period $wrdata::period
    set track_end [expr {[wrdata::design_value ph1_fall_ns] * 1e-9}]
    set hold_start [expr {[wrdata::design_value ph2_rise_ns] * 1e-9}]
    foreach {name indices} $steps {
        set track [expr {[lindex $indices 1] - 1}]
        set at [expr {$track * $period + $track_end}]
        set tracked [wrdata::value_at $time $input $at]
        if {abs($tracked) < 0.01} {
            wrdata::fail [format "%s: the differential input is %.6g V at the end of track of period %d, so the %s step is missing" \
                $edge_path $tracked $track $name]
        }
        set end_residual($name) [expr {100.0 * abs([wrdata::value_at $time $residual $at] / $tracked)}]

        # Charge moved by the opening itself, against that of the settled period before
        # the step, for the record only
        set moved {}
        foreach period_index [list $track [lindex $indices 0]] {
            set from [expr {$period_index * $period + $track_end}]
            set opened [wrdata::crossing $time $opening 0.4 fall $from [expr {$period_index * $period + $hold_start}]]
            if {$opened eq ""} {
                wrdata::fail [format "%s: the bottom-plate switch does not open between PH1 and PH2 in period %d" \
                    $edge_path $period_index]
            }
            lappend moved [wrdata::value_at $time $residual $opened]
        }
        set opening_residual($name) [expr {100.0 * abs(([lindex $moved 0] - [lindex $moved 1]) / $tracked)}]
    }

    set top [expr {$memory(top) + $end_residual(top)}]
    set bottom [expr {$memory(bottom) + $end_residual(bottom)}]
    list error_top_pct $top error_bottom_pct $bottom error_pct [expr {max($top, $bottom)}] \
        memory_top_pct $memory(top) memory_bottom_pct $memory(bottom) \
        residual_top_pct $end_residual(top) residual_bottom_pct $end_residual(bottom) \
        opening_residual_pct [expr {max($opening_residual(top), $opening_residual(bottom))}]
}

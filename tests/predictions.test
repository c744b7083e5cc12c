# The predictions of the built design against ngspice, and the planted
# patches that the comparisons must catch
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    empis-[file rootname [file tail [info script]]]-[pid]]
file mkdir $scratch
configure {*}$argv -tmpdir $scratch

proc finish {} {
    file delete -force $::scratch
    cleanupTests
}

set design_path [file join $root build sampler design.tcl]
set sizing [file join $root build sampler]
set netlist [file join $root build netlist sampler.spice]
set tables [file join $root build tables]

# Run a command and return {status stdout stderr}
proc run {args} {
    set out [file join $::scratch out[incr ::runs].txt]
    set err $out.err
    set status 0
    if {[catch {exec {*}$args >$out 2>$err} message options]} {
        set status 1
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
        }
    }
    list $status [viewFile $out] [viewFile $err]
}
set runs 0

# Rows of the printed table, as a dict from "what input" to {error result prediction ngspice}
proc table_rows {text} {
    set rows {}
    foreach line [split $text \n] {
        if {[regexp {^\| (Ron|tau|VGS|VGS slope) \|} $line]} {
            set cells [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
            dict set rows "[lindex $cells 0] [lindex $cells 2]" [list [lindex $cells 5] [lindex $cells end] \
                [lindex $cells 3 0] [lindex $cells 4 0]]
        }
    }
    return $rows
}

# Rows of the printed table in order, as {what input prediction ngspice result}
proc table_cells {text} {
    set rows {}
    foreach line [split $text \n] {
        if {[regexp {^\| (Ron|tau|VGS|VGS slope) \|} $line]} {
            set cells [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
            lappend rows [list [lindex $cells 0] [lindex $cells 2] [lindex $cells 3] [lindex $cells 4] [lindex $cells end]]
        }
    }
    return $rows
}

proc predict {sizing_folder out} {
    run [info nameofexecutable] [file join $::root bin empis] predict -design $::design_path \
        -sizing $sizing_folder -netlist $::netlist -out $out -jobs 3
}

# the built design

foreach path [list $design_path [file join $sizing sizes.tcl] [file join $sizing predictions.tcl] $netlist] {
    if {![file isfile $path]} {
        error "$path is missing (make netlist builds it)"
    }
}
lassign [predict $sizing [file join $scratch built]] built_status built_out built_err
set built [table_rows $built_out]

# The exit status and the message must follow the table whichever rows miss
test predictions-1.0 {empis predict prints nine comparisons and fails exactly when a row does not pass, naming each such row} -body {
    set cells [table_cells $built_out]
    set failing [lmap row $cells {
        if {[lindex $row end] eq "pass"} continue
        lrange $row 0 1
    }]
    set named [lmap row $cells {
        lassign $row what input
        expr {[string first "$what at $input (" $built_err] >= 0}
    }]
    set expected [lmap row $cells {expr {[lindex $row end] ne "pass"}}]
    set message [expr {[llength $failing] == 0 ? $built_err eq ""
        : [string match "empis: [llength $failing] of 9 comparisons did not pass: *" $built_err]}]
    list [llength $cells] [expr {$built_status == ([llength $failing] > 0)}] $message [expr {$named eq $expected}]
} -result {9 1 1 1}

# Each row's own figures against its bound, worked out here from the
# prediction in predictions.tcl and the ngspice figure of the table, which
# must agree with the table's result
set reader [interp create -safe]
$reader eval [viewFile [file join $sizing predictions.tcl]]
set built_predictions [$reader eval {array get ::prediction}]
interp delete $reader

proc held {what input ngspice} {
    switch -- $what {
        Ron {
            set index [lsearch -exact -real [dict get $::built_predictions ron_vin] [lindex $input 0]]
            set predicted [lindex [dict get $::built_predictions ron_ohm] $index]
            set error [expr {$predicted / [lindex $ngspice 0] - 1}]
            set text [format "%.0f Ohm against %s, %+.2f %%, bound 20 %%" $predicted $ngspice [expr {100 * $error}]]
            set pass [expr {abs($error) <= 0.20}]
        }
        tau {
            set predicted [dict get $::built_predictions tau_ns]
            set error [expr {$predicted / [lindex $ngspice 0] - 1}]
            set text [format "%.3f ns against %s, %+.2f %%, bound 20 %%" $predicted $ngspice [expr {100 * $error}]]
            set pass [expr {abs($error) <= 0.20}]
        }
        VGS {
            set index [lsearch -exact -real [dict get $::built_predictions vgs_vin] [lindex $input 0]]
            set predicted [expr {1e3 * [lindex [dict get $::built_predictions vgs_v] $index]}]
            set error [expr {$predicted - [lindex $ngspice 0]}]
            set text [format "%.2f mV against %s, %+.2f mV, bound 10 mV" $predicted $ngspice $error]
            set pass [expr {abs($error) <= 10.0}]
        }
        {VGS slope} {
            lassign [dict get $::built_predictions vgs_vin] first second
            lassign [dict get $::built_predictions vgs_v] at_first at_second
            set predicted [expr {1e3 * ($second > $first ? $at_second - $at_first : $at_first - $at_second)}]
            set text [format "%+.2f mV against %s, same sign" $predicted $ngspice]
            set measured [lindex $ngspice 0]
            set pass [expr {($predicted > 0 ? 1 : $predicted < 0 ? -1 : 0) == ($measured > 0 ? 1 : $measured < 0 ? -1 : 0)}]
        }
    }
    list [expr {$pass ? "pass" : "MISS"}] $text
}

set number 0
foreach {what input} {
    Ron {0.1 V} Ron {0.225 V} Ron {0.35 V} Ron {0.475 V} Ron {0.6 V}
    tau {VCM to 0.6 V} VGS {0.1 V} VGS {0.6 V} {VGS slope} {0.1 V to 0.6 V}
} {
    test predictions-1.[incr number] "$what $input: the prediction holds against ngspice" -body {
        set row [lsearch -inline -exact -index 1 [lsearch -all -inline -exact -index 0 [table_cells $built_out] $what] $input]
        if {$row eq ""} {
            error "no row '$what $input'"
        }
        lassign $row - - - ngspice result
        lassign [held $what $input $ngspice] status text
        if {$status ne $result} {
            error "the table says $result, the figures give $status: $text"
        }
        expr {$status eq "pass" ? "pass" : "$status: $text"}
    } -result pass
}

# planted patches: the patched empis size must give the same sizes and fail
# its comparisons

proc patched_sizing {name} {
    set copy [file join $::scratch copy-$name]
    file mkdir $copy
    file copy [file join $::root bin] [file join $::root lib] $copy
    set status [catch {exec patch -d $copy -p1 --batch --forward -i [file join $::root tests faults $name.patch]} message]
    if {$status} {
        error "$name.patch does not apply: $message"
    }
    set out [file join $::scratch sizing-$name]
    set channel [open |[list [info nameofexecutable] [file join $copy bin empis] size \
        [file join $::root designs sampler_0v7 design.tcl] -tables $::tables -out $out 2>@1] r]
    return [list $channel $out]
}

# the four sizings run at once
set patches {predict_ron_double predict_tau_double predict_vgs_double predict_vgs_charge_double}
foreach name $patches {
    set started($name) [patched_sizing $name]
}
foreach name $patches {
    lassign $started($name) channel out
    set log($name) [read $channel]
    set failed($name) [catch {close $channel} message]
    set folder($name) $out
}

# The patched run must show exactly twice the built prediction against the same
# ngspice figure, and miss
foreach {name keys} {
    predict_ron_double {{Ron 0.1 V} {Ron 0.225 V} {Ron 0.35 V} {Ron 0.475 V} {Ron 0.6 V}}
    predict_tau_double {{tau VCM to 0.6 V}}
    predict_vgs_double {{VGS 0.1 V} {VGS 0.6 V}}
} {
    test predictions-2.$name "$name.patch gives the same sizes and fails its comparison" -body {
        if {$failed($name)} {
            error "the patched empis size failed: $log($name)"
        }
        # the first line names the design point's path, which differs
        set same [expr {[lrange [split [viewFile [file join $folder($name) sizes.tcl]] \n] 1 end]
            eq [lrange [split [viewFile [file join $sizing sizes.tcl]] \n] 1 end]}]
        lassign [predict $folder($name) [file join $::scratch predict-$name]] status stdout stderr
        set rows [table_rows $stdout]
        set results {}
        foreach key $keys {
            lassign [dict get $rows $key] error result prediction measured
            lassign [dict get $::built $key] built_error built_result built_prediction built_measured
            lappend results [list $result [expr {abs($prediction / (2.0 * $built_prediction) - 1.0) < 1e-3}] \
                [expr {$measured == $built_measured}]]
        }
        list $same $status [lsort -unique $results]
    } -result {1 1 {{MISS 1 1}}}
}

# Twice the gate charge in the charge balance must move each VGS prediction
# by more than the 10 mV bound on its own, so that it would miss even where
# the built prediction met ngspice exactly.
test predictions-3.1 {predict_vgs_charge_double.patch gives the same sizes and moves each VGS prediction down by more than the bound} -body {
    set name predict_vgs_charge_double
    if {$failed($name)} {
        error "the patched empis size failed: $log($name)"
    }
    set same [expr {[lrange [split [viewFile [file join $folder($name) sizes.tcl]] \n] 1 end]
        eq [lrange [split [viewFile [file join $sizing sizes.tcl]] \n] 1 end]}]
    lassign [predict $folder($name) [file join $::scratch predict-$name]] status stdout stderr
    set rows [table_rows $stdout]
    set results {}
    foreach key {{VGS 0.1 V} {VGS 0.6 V}} {
        lassign [dict get $rows $key] error result prediction measured
        lassign [dict get $::built $key] built_error built_result built_prediction built_measured
        lappend results [list $result [expr {$built_prediction - $prediction > 10.0}] \
            [expr {abs($prediction - $measured) > 10.0}] [expr {$measured == $built_measured}]]
    }
    list $same $status [lsort -unique $results]
} -result {1 1 {{MISS 1 1 1}}}

finish

# The predictions of the built design against ngspice, and the planted
# factor-of-two patches that each comparison must catch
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

test predictions-1.0 {empis predict runs on the built design and prints nine comparisons} -body {
    list [dict size $built] [string match "*did not pass*" $built_err] [string match "*error*" [string tolower $built_err]]
} -result {9 1 0}

set number 0
foreach key {
    {Ron 0.1 V} {Ron 0.225 V} {Ron 0.35 V} {Ron 0.475 V} {Ron 0.6 V}
    {tau VCM to 0.6 V} {VGS 0.1 V} {VGS 0.6 V} {VGS slope 0.1 V to 0.6 V}
} {
    test predictions-1.[incr number] "$key: the prediction holds against ngspice" -body {
        if {![dict exists $built $key]} {
            error "no row '$key'"
        }
        lindex [dict get $built $key] 1
    } -result pass
}

# planted patches: the patched empis size must give the same sizes and fail
# its comparison by about a factor of two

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

# the three sizings run at once
set patches {predict_ron_double predict_tau_double predict_vgs_double}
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

finish

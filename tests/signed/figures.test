# The noise and current predictions of the built design against the last sign-off run, and
# the planted factor-of-two patches that each comparison must catch (for the current, also
# a factor of two in its largest part alone)
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    empis-signed-[file rootname [file tail [info script]]]-[pid]]
file mkdir $scratch
configure {*}$argv -tmpdir $scratch

proc finish {} {
    file delete -force $::scratch
    cleanupTests
}

set sizing [file join $root build sampler]
set signoff [file join $root build signoff sampler]
set tables [file join $root build tables]

foreach path [list [file join $sizing predictions.tcl] [file join $sizing sizes.tcl] [file join $signoff spec values.csv]] {
    if {![file isfile $path]} {
        error "$path is missing (make signoff builds it)"
    }
}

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

proc figures {sizing_folder} {
    run [info nameofexecutable] [file join $::root bin empis] figures -sizing $sizing_folder \
        -signoff $::signoff -limits [file join $::root signoff sampler.limits.toml] \
        -design [file join $::root build sampler design.tcl] -tables $::tables \
        -out [file join $::scratch figures[incr ::runs].md]
}

# Rows of the printed table as {what corner result}
proc table_rows {text} {
    set rows {}
    foreach line [split $text \n] {
        if {[regexp {^\| (kT/C noise|boost current|2kT/\(OSR Cs\)[^|]*) \| ([^|]+) \|} $line]} {
            set cells [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
            lappend rows [list [lindex $cells 0] [lindex [lindex $cells 1] 0] [lindex $cells end]]
        }
    }
    return $rows
}

# the built design

lassign [figures $sizing] built_status built_out built_err
set built [table_rows $built_out]

test figures-1.1 {the built design's noise at ff_hot and fs_hot, current at fs_hot and hand figure at tt all pass} -body {
    list $built_status [lmap row $built {lrange $row 1 2}]
} -result {0 {{ff_hot pass} {fs_hot pass} {fs_hot pass} {tt pass}}}

# planted patches: the patched empis size must give the same sizes and fail its comparison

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
        [file join $::root build sampler design.tcl] -tables $::tables -out $out 2>@1] r]
    return [list $channel $out]
}

set patches {predict_noise_double predict_current_double predict_leak_part_double}
foreach name $patches {
    set started($name) [patched_sizing $name]
}
foreach name $patches {
    lassign $started($name) channel out
    set log($name) [read $channel]
    set failed($name) [catch {close $channel} message]
    set folder($name) $out
}

foreach {name what} {
    predict_noise_double {kT/C noise}
    predict_current_double {boost current}
    predict_leak_part_double {boost current}
} {
    test figures-2.$name "$name.patch gives the same sizes and fails its comparison" -body {
        if {$failed($name)} {
            error "the patched empis size failed: $log($name)"
        }
        # the first line names the design point's path, which differs
        set same [expr {[lrange [split [viewFile [file join $folder($name) sizes.tcl]] \n] 1 end]
            eq [lrange [split [viewFile [file join $sizing sizes.tcl]] \n] 1 end]}]
        lassign [figures $folder($name)] status stdout stderr
        set results [lsort -unique [lmap row [table_rows $stdout] {
            if {[lindex $row 0] ne $what} continue
            lindex $row 2
        }]]
        list $same $status $results [string match "*comparisons missed*" $stderr]
    } -result {1 1 MISS 1}
}

finish

#!/usr/bin/env tclsh
# Direct ngspice operating points of the clock-driver devices: single
# devices, two-device stacks and the PMOS at the drivers' own widths

source [file join [file dirname [file normalize [info script]]] study.tcl]
source [file join [file dirname [file normalize [info script]]] tgate_direct.tcl]

namespace eval study {
    variable op_vdd 0.7
    variable op_width 10
    variable op_lengths {0.35 0.5 1}

    # PMOS widths of the clock drivers in designs/sampler_0v7/sizes.tcl, and
    # the widths of the narrow tables that the run checks
    variable op_driver_widths {0.42 0.84 1 1.5 3 4 6 8}
    variable op_driver_length 0.35
    variable op_narrow {0.35 {0.42 1} 1 {0.42 1}}

    # {corner temp gate} of each run: off-leakage at fs_hot, drive at the slow cold corners
    variable op_runs {
        {fs 85 off}
        {ss -40 on}
        {sf -40 on}
    }
}

# Circuits of one run as {label device w l stack gate}. The gate is off
# (VGS = 0) or on (|VGS| = VDD).
proc study::op_circuits {gate} {
    variable op_width
    variable op_lengths
    variable op_driver_widths
    variable op_driver_length
    variable op_narrow
    set circuits {}
    foreach device {pfet_01v8_lvt nfet_01v8_lvt} {
        set short [string range $device 0 3]
        foreach length $op_lengths {
            set name [empis::sweep::format_length $length]
            lappend circuits [list ${short}_${name}_single $device $op_width $length 0 $gate]
            lappend circuits [list ${short}_${name}_stack $device $op_width $length 1 $gate]
        }
    }

    # widths
    set sizes {}
    foreach width $op_driver_widths {
        lappend sizes [list $op_driver_length $width]
    }
    foreach {length widths} $op_narrow {
        foreach width $widths {
            if {[list $length $width] ni $sizes} {
                lappend sizes [list $length $width]
            }
        }
    }
    foreach size $sizes {
        lassign $size length width
        lappend circuits [list [narrow_label $length $width] pfet_01v8_lvt $width $length 0 $gate]
    }
    return $circuits
}

proc study::narrow_label {length width} {
    format pfet_%s_w%s [empis::sweep::format_length $length] [empis::sweep::format_length $width]
}

# One deck with every circuit of a run. The NMOS drain and the PMOS source
# sit at VDD, the other end at 0 V, and the drain current is read from the
# source on the drain.
proc study::op_deck {corner temp circuits} {
    variable op_vdd
    set library [empis::kit::library sky130A]
    set lines [list "* driver devices, $corner, $temp C" ".lib $library $corner" ".temp $temp" \
        ".option reltol=1e-6 abstol=1e-15 gmin=1e-18" "" "Vdd vdd 0 dc $op_vdd"]
    set prints {}
    foreach circuit $circuits {
        lassign $circuit label device width length stack gate
        set model [empis::kit::model_name $device]
        set size [size $width $length]
        set polarity [empis::kit::device $device polarity]
        lappend lines "" "* $label"
        if {$polarity eq "n"} {
            set gate_node [dict get {off 0 on vdd} $gate]
            lappend lines "V$label d_$label 0 dc $op_vdd"
            set reading "-i(V$label)"
            if {$stack} {
                lappend lines "X${label}_top d_$label $gate_node m_$label 0 $model $size"
                lappend lines "X${label}_bottom m_$label $gate_node 0 0 $model $size"
            } else {
                lappend lines "X$label d_$label $gate_node 0 0 $model $size"
            }
        } else {
            set gate_node [dict get {off vdd on 0} $gate]
            lappend lines "V$label d_$label 0 dc 0"
            set reading "i(V$label)"
            if {$stack} {
                lappend lines "X${label}_top m_$label $gate_node vdd vdd $model $size"
                lappend lines "X${label}_bottom d_$label $gate_node m_$label vdd $model $size"
            } else {
                lappend lines "X$label d_$label $gate_node vdd vdd $model $size"
            }
        }
        set middle [expr {$stack ? "v(m_$label)" : "0"}]
        lappend prints "let current = $reading" "let middle = $middle" \
            "echo op $label \$&current \$&middle"
    }
    lappend lines "" ".control" "set num_threads=1" "op" {*}$prints "echo op done" ".endc" ".end"
    return "[join $lines \n]\n"
}

proc study::op_parse {log circuits} {
    set done 0
    foreach line [split $log \n] {
        if {![regexp {^op (\S+)(.*)$} $line -> label rest]} {
            continue
        }
        if {$label eq "done"} {
            set done 1
            continue
        }
        set fields [regexp -all -inline {\S+} $rest]
        if {[llength $fields] != 2 || ![number [lindex $fields 0]] || ![number [lindex $fields 1]]} {
            error "garbled line: $line"
        }
        if {[info exists reading($label)]} {
            error "$label appears twice"
        }
        set reading($label) $fields
    }
    if {!$done} {
        error "the deck stopped before its last line"
    }
    set result {}
    foreach circuit $circuits {
        set label [lindex $circuit 0]
        if {![info exists reading($label)]} {
            error "no reading of $label"
        }
        dict set result $label $reading($label)
    }
    return $result
}

# Readings {corner temp} -> label -> {current middle} of every run, all at once
proc study::op_direct {folder} {
    variable op_runs
    set started {}
    foreach run $op_runs {
        lassign $run corner temp gate
        set circuits [op_circuits $gate]
        set path [file join $folder op_${corner}_${temp}C]
        lappend started $run $circuits $path [spice_start $path [op_deck $corner $temp $circuits]]
    }
    set results {}
    set failure ""
    foreach {run circuits path channel} $started {
        if {[catch {op_parse [spice_finish $channel $path] $circuits} readings]} {
            if {$failure eq ""} {
                set failure "[lrange $run 0 1]: $readings"
            }
            continue
        }
        dict set results [lrange $run 0 1] $readings
    }
    if {$failure ne ""} {
        error $failure
    }
    return $results
}

# Figure of a table at |VGS| = vgs, VSB = 0, 0.7 V across
proc study::op_table {tables length corner temp vgs {width ""}} {
    set handle [table $tables pfet_01v8_lvt $length $corner $temp $width]
    set value [empis::table::lookup $handle ioff_0v7_a_um 0 $vgs 0]
    empis::table::free $handle
    return $value
}

proc study::op_report {tables folder} {
    variable op_width
    variable op_vdd
    variable op_lengths
    variable op_driver_widths
    variable op_driver_length
    variable op_narrow
    set runs [op_direct $folder]
    set per [expr {1.0 / $op_width}]

    # single devices and stacks
    set rows {}
    foreach device {pfet_01v8_lvt nfet_01v8_lvt} {
        set short [string range $device 0 3]
        foreach length $op_lengths {
            set name [empis::sweep::format_length $length]
            foreach kind {single stack} {
                set label ${short}_${name}_$kind
                lassign [dict get $runs {fs 85} $label] leak middle
                set drives {}
                foreach corner {ss sf} {
                    lappend drives $corner [lindex [dict get $runs [list $corner -40] $label] 0]
                }
                lassign [least $drives] weakest drive
                set row [list $device $length [expr {$kind eq "single" ? "single" : "stack of 2"}] \
                    [amperes [expr {$leak * $per}]]]
                lappend row [expr {$kind eq "stack" ? [format "%.3f V" $middle] : "-"}]
                foreach {corner value} $drives {
                    lappend row [amperes [expr {$value * $per}]]
                }
                lappend row [format %.3g [expr {$drive / $leak}]] $weakest
                lappend rows $row
            }
        }
    }
    set text "Direct operating points, per µm of each device's width (W = $op_width µm), 0.7 V across.\n\n"
    append text [markdown {Device {L (µm)} Arrangement {Ioff, fs 85 °C} {Middle node} \
        {Ion, ss −40 °C} {Ion, sf −40 °C} {Ion/Ioff} {Weaker corner}} $rows]

    # PMOS at the drivers' widths against the 10 um tables
    set leak_table [op_table $tables $op_driver_length fs 85 0]
    set drive_table [op_table $tables $op_driver_length sf -40 $op_vdd]
    set rows {}
    foreach width [concat $op_driver_widths $op_width] {
        if {$width == $op_width} {
            set label pfet_[empis::sweep::format_length $op_driver_length]_single
        } else {
            set label [narrow_label $op_driver_length $width]
        }
        set leak [expr {[lindex [dict get $runs {fs 85} $label] 0] / $width}]
        set drive [expr {[lindex [dict get $runs {sf -40} $label] 0] / $width}]
        lappend rows [list $width [amperes $leak] [format "%.2f ×" [expr {$leak / $leak_table}]] \
            [amperes $drive] [format "%.2f ×" [expr {$drive / $drive_table}]] \
            [format %.3g [expr {$drive / $leak}]]]
    }
    append text "\npfet_01v8_lvt, L = $op_driver_length µm, direct, per µm, 0.7 V across, against the $op_width µm table\n"
    append text "([amperes $leak_table] at fs 85 °C and VSG = 0, [amperes $drive_table] at sf −40 °C and VSG = $op_vdd V).\n\n"
    append text [markdown {{W (µm)} {Ioff, fs 85 °C} {Against the table} {Ion, sf −40 °C} \
        {Against the table} {Ion/Ioff}} $rows]

    # narrow tables against the direct run
    set rows {}
    foreach {length widths} $op_narrow {
        foreach width $widths {
            set label [narrow_label $length $width]
            foreach {corner temp vgs name} [list fs 85 0 Ioff sf -40 $op_vdd Ion] {
                set tabled [op_table $tables $length $corner $temp $vgs $width]
                set direct [expr {[lindex [dict get $runs [list $corner $temp] $label] 0] / $width}]
                lappend rows [list $length $width "$name, $corner [celsius $temp]" [amperes $tabled] \
                    [amperes $direct] [format %+.1f%% [expr {100 * ($tabled - $direct) / $direct}]]]
            }
        }
    }
    append text "\npfet_01v8_lvt, tables of the drawn width against the direct run, per µm, 0.7 V across.\n\n"
    append text [markdown {{L (µm)} {W (µm)} Figure Table Direct Difference} $rows]
    return $text
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    study::main {
        set options [study::options [lrange $argv 0 end]]
        set folder [file join [dict get $options -out] direct_op]
        puts -nonewline [study::op_report [dict get $options -tables] $folder]
    }
}

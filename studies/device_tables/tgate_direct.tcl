#!/usr/bin/env tclsh
# Direct ngspice sweep of the transmission gate, held against the table curve

source [file join [file dirname [file normalize [info script]]] study.tcl]

namespace eval study {
    # inputs of the comparison at each supply, and its tolerance
    variable tgate_checks {
        1.0 {0.10 0.30 0.50 0.70 0.90}
        0.7 {0.07 0.21 0.35 0.49 0.63}
    }
    variable tgate_tolerance 0.05

    # half of the voltage across the switch
    variable tgate_half_step 0.5e-3
}

# One deck a corner, as the full .lib section loads, with every supply in its
# control loop. Two copies of the gate share the input, one with +0.5 mV and
# one with -0.5 mV across, so that Ron = 1 mV / (I+ - I-) and the
# weak-inversion curvature cancels.
proc study::tgate_deck {corner temp} {
    variable tgate_length
    variable tgate_wn
    variable tgate_wp
    variable tgate_supplies
    variable tgate_step
    variable tgate_half_step

    set library [empis::kit::library sky130A]
    set nfet [empis::kit::model_name nfet_01v8_lvt]
    set pfet [empis::kit::model_name pfet_01v8_lvt]
    set nsize [size $tgate_wn $tgate_length]
    set psize [size $tgate_wp $tgate_length]
    set delta [expr {2 * $tgate_half_step}]
    set lines [list \
        "* transmission gate, Wn $tgate_wn um, Wp $tgate_wp um, L $tgate_length um, $corner, $temp C" \
        ".lib $library $corner" \
        ".temp $temp" \
        ".option reltol=1e-6 abstol=1e-15 gmin=1e-18" \
        "" \
        "Vdd vdd 0 dc [lindex $tgate_supplies 0]" \
        "Vin in 0 dc 0" \
        "Vplus plus in dc $tgate_half_step" \
        "Vminus minus in dc -$tgate_half_step" \
        "" \
        "* gate with +0.5 mV across" \
        "Xnplus plus vdd in 0 $nfet $nsize" \
        "Xpplus plus 0 in vdd $pfet $psize" \
        "" \
        "* gate with -0.5 mV across" \
        "Xnminus minus vdd in 0 $nfet $nsize" \
        "Xpminus minus 0 in vdd $pfet $psize" \
        "" \
        ".control" \
        "set num_threads=1" \
        "foreach vdd $tgate_supplies" \
        "  alter Vdd dc = \$vdd" \
        "  dc Vin 0 \$vdd $tgate_step" \
        "  let ron = $delta / (i(Vminus) - i(Vplus))" \
        "  echo tgate input \$vdd \$&v(in)" \
        "  echo tgate ron \$vdd \$&ron" \
        "  destroy all" \
        "end" \
        "echo tgate done" \
        ".endc" \
        ".end"]
    return "[join $lines \n]\n"
}

# Start ngspice on a deck in its own folder and return the pipe
proc study::spice_start {folder deck} {
    file mkdir $folder
    write_file [file join $folder deck.spice] $deck
    write_file [file join $folder .spiceinit] [empis::sweep::spiceinit]
    set command [list sh -c {cd "$1" && exec ngspice -b deck.spice > ngspice.log 2>&1} study-spice $folder]
    open |$command r
}

# Wait for a run and return its log. A failed exit or an error line fails.
proc study::spice_finish {channel folder} {
    read $channel
    set failed [catch {close $channel} message]
    set path [file join $folder ngspice.log]
    if {![file isfile $path]} {
        error "ngspice wrote no log in $folder ($message)"
    }
    set log [empis::sweep::read_file $path]
    if {$failed} {
        error "ngspice exited with an error ($message), log $path"
    }
    foreach line [split $log \n] {
        if {[regexp {^\s*Error\M} $line] || [regexp {\mError:} $line]} {
            error "ngspice: [string trim $line] (log $path)"
        }
    }
    return $log
}

# Curves {vdd {vin ron ...} ...} from the log of tgate_deck
proc study::tgate_parse {log} {
    variable tgate_supplies
    variable tgate_step
    set done 0
    foreach line [split $log \n] {
        if {![regexp {^tgate (\S+)(.*)$} $line -> kind rest]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $rest]
        switch -- $kind {
            input - ron {
                set values [lassign $fields vdd]
                if {[info exists record($kind,$vdd)]} {
                    error "tgate $kind at $vdd V appears twice"
                }
                foreach value $values {
                    if {![number $value]} {
                        error "tgate $kind at $vdd V has '$value'"
                    }
                }
                set record($kind,$vdd) $values
            }
            done {
                set done 1
            }
            default {
                error "unknown record 'tgate $kind'"
            }
        }
    }
    if {!$done} {
        error "the deck stopped before its last line"
    }
    set curves {}
    foreach vdd $tgate_supplies {
        foreach kind {input ron} {
            if {![info exists record($kind,$vdd)]} {
                error "no $kind record at $vdd V"
            }
        }
        set count [expr {int(round($vdd / $tgate_step)) + 1}]
        if {[llength $record(input,$vdd)] != $count || [llength $record(ron,$vdd)] != $count} {
            error "the sweep at $vdd V has [llength $record(ron,$vdd)] points, not $count"
        }
        set curve {}
        foreach vin $record(input,$vdd) ron $record(ron,$vdd) {
            if {$ron <= 0} {
                error "Ron at $vdd V, vin $vin is $ron"
            }
            lappend curve [format %.3f $vin] $ron
        }
        dict set curves $vdd $curve
    }
    return $curves
}

# Direct curves at several {corner temp}, one ngspice run each, all at once
proc study::tgate_direct {folder points} {
    set runs {}
    foreach point $points {
        lassign $point corner temp
        set run [file join $folder tgate_${corner}_${temp}C]
        lappend runs $point $run [spice_start $run [tgate_deck $corner $temp]]
    }
    set results {}
    set failure ""
    foreach {point run channel} $runs {
        if {[catch {tgate_parse [spice_finish $channel $run]} curves]} {
            if {$failure eq ""} {
                set failure "$point: $curves"
            }
            continue
        }
        dict set results $point $curves
    }
    if {$failure ne ""} {
        error $failure
    }
    return $results
}

# Table curve at the check inputs of one supply
proc study::tgate_table_points {tables corner temp vdd} {
    variable tgate_length
    variable tgate_wn
    variable tgate_wp
    variable tgate_checks
    set nfet [table $tables nfet_01v8_lvt $tgate_length $corner $temp]
    set pfet [table $tables pfet_01v8_lvt $tgate_length $corner $temp]
    set curve [tgate_curve $nfet $pfet $vdd $tgate_wn $tgate_wp [dict get $tgate_checks $vdd]]
    empis::table::free $nfet
    empis::table::free $pfet
    return $curve
}

# The comparison as rows of the note
proc study::tgate_report {tables folder points} {
    variable tgate_checks
    variable tgate_tolerance
    variable tgate_step
    set direct [tgate_direct $folder $points]
    set rows {}
    foreach point $points {
        lassign $point corner temp
        foreach vdd [dict keys $tgate_checks] {
            set table [tgate_table_points $tables $corner $temp $vdd]
            foreach row [compare $table [dict get $direct $point $vdd] $tgate_tolerance] {
                lassign $row vin ron reference error inside
                lappend rows [list "$corner [celsius $temp]" "$vdd V" $vin [ohms $ron] [ohms $reference] \
                    [format %+.1f%% [expr {100 * $error}]] [expr {$inside ? "inside" : "outside"}]]
            }
        }
    }
    set text [markdown {Corner Supply {Vin (V)} {Table} {Direct} Error {5 % limit}} $rows]

    set rows {}
    foreach point $points {
        lassign $point corner temp
        foreach vdd [dict keys $tgate_checks] {
            lassign [peak [dict get $direct $point $vdd]] vin ron
            lappend rows [list "$corner [celsius $temp]" "$vdd V" [ohms $ron] "$vin V"]
        }
    }
    append text "\nPeak of the direct curve ($tgate_step V steps).\n\n"
    append text [markdown {Corner Supply {Peak Ron} {At Vin}} $rows]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    study::main {
        set arguments $argv
        set folder [file join build plots tgate_direct]
        set tables [file join build tables]
        set points {}
        while {[llength $arguments] > 0} {
            set arguments [lassign $arguments option value]
            switch -- $option {
                -tables { set tables $value }
                -run { set folder $value }
                -at { lappend points $value }
                -wp {
                    if {![study::number $value] || $value <= 0} {
                        error "-wp '$value' is not a width in um"
                    }
                    set study::tgate_wp $value
                }
                default {
                    error "usage: tgate_direct.tcl ?-tables DIR? ?-run DIR? ?-wp UM? ?-at {CORNER TEMP}? ..."
                }
            }
        }
        if {$points eq ""} {
            set points {{tt 27}}
        }
        puts -nonewline [study::tgate_report $tables $folder $points]
    }
}

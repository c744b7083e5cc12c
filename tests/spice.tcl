# Independent ngspice runs and comparisons for the table tests
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set auto_path [linsert $auto_path 0 [file join $root lib]]
package require empis

# scratch folder
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    empis-[file rootname [file tail [info script]]]-[pid]]
file mkdir $scratch
configure {*}$argv -tmpdir $scratch

proc finish {} {
    spice::stop_all
    file delete -force $::scratch
    cleanupTests
}

namespace eval spice {
    variable diffusion_um 0.29
    variable options "reltol=1e-6 abstol=1e-15 gmin=1e-18"
    variable ac_volts 1e-3
    variable pi [expr {acos(-1.0)}]
    variable epsilon0 8.8541878128e-12
}

# Comparisons

proc spice::number {value} {
    expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}
}

# 1 when value lies within a relative tolerance of a nonzero reference
proc within {value reference tolerance} {
    foreach name {value reference tolerance} {
        if {![spice::number [set $name]]} {
            error "$name '[set $name]' is not a number"
        }
    }
    if {$reference == 0} {
        error "reference is zero, so no relative error can be taken"
    }
    if {$tolerance < 0} {
        error "tolerance $tolerance is negative"
    }
    expr {abs($value - $reference) <= $tolerance * abs($reference)}
}

# 1 when value and reference, both positive, differ by more than a factor
proc beyond_factor {value reference factor} {
    foreach name {value reference factor} {
        if {![spice::number [set $name]] || [set $name] <= 0} {
            error "$name '[set $name]' is not a positive number"
        }
    }
    if {$factor < 1} {
        error "factor $factor is below 1"
    }
    expr {$value > $factor * $reference || $reference > $factor * $value}
}

proc error_percent {value reference} {
    expr {100.0 * ($value - $reference) / abs($reference)}
}

# within, with both figures and the error written to the test output
proc compare {label value reference tolerance {names {table independent}}} {
    set inside [within $value $reference $tolerance]
    lassign $names value_name reference_name
    puts [format "%s: %s %.6g, %s %.6g, error %+.2f %% (limit %g %%)%s" \
        $label $value_name $value $reference_name $reference [error_percent $value $reference] [expr {100.0 * $tolerance}] \
        [expr {$inside ? "" : ", outside"}]]
    return $inside
}

# beyond_factor, with both figures and their ratio written to the test output
proc apart {label value reference factor {names {table independent}}} {
    set beyond [beyond_factor $value $reference $factor]
    lassign $names value_name reference_name
    puts [format "%s: %s %.6g, %s %.6g, ratio %.4g (apart beyond a factor of %g: %s)" \
        $label $value_name $value $reference_name $reference [expr {double($value) / $reference}] $factor \
        [expr {$beyond ? "yes" : "no"}]]
    return $beyond
}

# Tables

# A table of build/tables, or of another sweep's folder when out is given
proc table_handle {device length corner temp {width ""} {out ""}} {
    if {$out eq ""} {
        set path [empis::table::path [file join $::root build tables] $device $length $corner $temp $width]
        if {![file isfile $path]} {
            error "missing table $path (build it with: tclsh bin/empis sweep -out build/tables)"
        }
    } else {
        set path [empis::table::path $out $device $length $corner $temp $width]
        if {![file isfile $path]} {
            error "missing table $path"
        }
    }
    empis::table::load $path
}

# Table coordinates {vin vgs vsb} of ground-referenced node voltages, in the
# device's own sense
proc spice::coordinates {polarity bias} {
    dict with bias {}
    if {$polarity eq "n"} {
        list $s [expr {$g - $s}] [expr {$s - $b}]
    } else {
        list $s [expr {$s - $g}] [expr {$b - $s}]
    }
}

# Decks

proc spice::instance {index device} {
    return m.x$index.msky130_fd_pr__$device
}

# Instance size. Drawn diffusion is one finger's, as the sweep gives it,
# and none leaves BSIM4 its fixed 1e-14 A junction current.
proc spice::size {width length diffusion} {
    variable diffusion_um
    foreach name {width length} {
        if {![number [set $name]] || [set $name] <= 0} {
            error "$name '[set $name]' is not a size in um"
        }
    }
    switch -- $diffusion {
        drawn {
            set area [format %.6g [expr {$width * $diffusion_um}]]
            set perimeter [format %.6g [expr {2 * ($width + $diffusion_um)}]]
        }
        none {
            set area 0
            set perimeter 0
        }
        default {
            error "diffusion must be drawn or none, not '$diffusion'"
        }
    }
    return "w=$width l=$length ad=$area as=$area pd=$perimeter ps=$perimeter"
}

# Devices of one corner and temperature, each with its own ground-referenced
# gate, source, drain and body sources (vg1, vs1, ... for x1). A device is
# {device length width diffusion points}, sizes in um and diffusion drawn or
# none. A point is {name bias ac frequency}, with bias a dict of g s d b in
# volts and ac one of none, g, d or b. The library is full (the kit's .lib
# statement) or reduced (empis::kit::fet_models).
proc spice::deck {library corner temp devices} {
    variable options
    variable ac_volts

    set lines [list "* table check: $corner, $temp C, $library model load"]
    switch -- $library {
        full {
            lappend lines ".lib [empis::kit::library sky130A] $corner"
        }
        reduced {
            lappend lines [empis::kit::fet_models sky130A $corner]
        }
        default {
            error "library must be full or reduced, not '$library'"
        }
    }
    lappend lines ".temp $temp" ".option $options"
    if {[llength $devices] == 0} {
        error "a deck needs at least one device"
    }

    # devices
    set index 0
    foreach entry $devices {
        incr index
        if {[llength $entry] != 5} {
            error "device $index is '$entry', not {device length width diffusion points}"
        }
        lassign $entry device length width diffusion
        lappend lines "" "* x$index: $device, L $length um, W $width um, diffusion $diffusion"
        foreach terminal {g s d b} {
            lappend lines "v$terminal$index $terminal$index 0 dc 0 ac 0"
        }
        lappend lines "x$index d$index g$index s$index b$index sky130_fd_pr__$device [size $width $length $diffusion]"
    }
    lappend lines "" ".control" "set num_threads=1" "set numdgt=12"

    # points
    set names {}
    set index 0
    foreach entry $devices {
        incr index
        lassign $entry device length width diffusion points
        set instance [instance $index $device]
        set currents [lmap terminal {g s d b} {format v%s%d#branch $terminal $index}]
        set parameters [lmap name {vth id gm gds cgg ibd ibs} {format {@%s[%s]} $instance $name}]
        foreach point $points {
            lassign $point name bias ac frequency
            if {$name in $names} {
                error "point $name appears twice"
            }
            lappend names $name
            if {$ac ni {none g d b}} {
                error "point $name: ac must be none, g, d or b, not '$ac'"
            }
            foreach terminal {g s d b} {
                if {![dict exists $bias $terminal] || ![number [dict get $bias $terminal]]} {
                    error "point $name: no voltage for $terminal"
                }
                lappend lines "alter v$terminal$index dc = [dict get $bias $terminal]" \
                    "alter @v$terminal$index\[acmag\] = [expr {$terminal eq $ac ? $ac_volts : 0}]"
            }
            lappend lines "echo point $name op" "op" "print [join [concat $currents $parameters]]" "destroy all"
            if {$ac ne "none"} {
                lappend lines "echo point $name ac" "ac lin 1 $frequency $frequency" \
                    "print frequency [join $currents]" "destroy all"
            }
        }
    }

    # model card of the first device
    set instance [instance 1 [lindex $devices 0 0]]
    lappend lines "echo showmod begin" "showmod $instance : u0 toxe epsrox lu0 wu0 pu0" "echo showmod end" \
        "echo done" ".endc" ".end"
    return "[join $lines \n]\n"
}

# Runs. Every run is started at once and read when a test first needs it, so
# the ngspice processes overlap.

proc spice::write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc spice::start {name text} {
    variable runs
    set folder [file join $::scratch $name]
    if {[catch {
        file mkdir $folder
        write [file join $folder deck.spice] $text
        write [file join $folder .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\n"
        set channel [open |[list sh -c {cd "$1" && exec ngspice -b deck.spice > ngspice.log 2> ngspice.err} tables $folder] r]
    } message]} {
        fail $name $message
        return
    }
    set runs($name) [list running $channel $folder]
}

# A run that could not be set up fails every test that reads it
proc spice::fail {name message} {
    variable runs
    set runs($name) [list failed "$name: $message"]
}

proc spice::start_deck {name library corner temp devices} {
    variable layouts
    if {[catch {deck $library $corner $temp $devices} text]} {
        fail $name $text
        return
    }
    set layouts($name) [lmap entry $devices {lrange $entry 0 3}]
    start $name $text
}

# Start a command whose output goes to output.log when it ends, for the
# sweep runs
proc spice::start_command {name command} {
    variable runs
    set folder [file join $::scratch $name]
    file mkdir $folder
    if {[catch {open |[concat $command [list 2>@1]] r} channel]} {
        fail $name $channel
        return
    }
    set runs($name) [list running $channel $folder]
}

# Wait for a run; returns its folder, or fails with the reason
proc spice::wait {name} {
    variable runs
    if {![info exists runs($name)]} {
        error "no run $name was started"
    }
    set state [lindex $runs($name) 0]
    if {$state eq "failed"} {
        error [lindex $runs($name) 1]
    }
    if {$state eq "running"} {
        lassign $runs($name) state channel folder
        write [file join $folder output.log] [read $channel]
        if {[catch {close $channel} message]} {
            set runs($name) [list failed "$name exited with an error ($message), see $folder"]
            error [lindex $runs($name) 1]
        }
        set runs($name) [list done $folder]
    }
    lindex $runs($name) end
}

proc spice::stop_all {} {
    variable runs
    foreach name [array names runs] {
        if {[lindex $runs($name) 0] eq "running"} {
            set channel [lindex $runs($name) 1]
            foreach process [pid $channel] {
                catch {exec kill -TERM $process}
            }
            catch {close $channel}
        }
    }
}

# Figures of a finished ngspice run, with the deck's devices as
# {device length width diffusion} in instance order
proc spice::result {name} {
    variable results
    variable layouts
    if {![info exists results($name)]} {
        set folder [wait $name]
        set result [parse [viewFile [file join $folder ngspice.log]] [viewFile [file join $folder ngspice.err]]]
        dict set result devices $layouts($name)
        set results($name) $result
    }
    return $results($name)
}

# Log of the deck above -> dict {points {NAME {instance N op {QUANTITY VALUE
# ...} ac {...}}} model {NAME VALUE ...} bin NAME}. A complex value is
# {re im}, and vg3#branch is kept as vg#branch with instance 3.
# ngspice reports a vector it cannot print only as a warning on stderr and
# still exits 0, so such warnings fail the run.
proc spice::parse {log {errors ""}} {
    foreach line [split $errors \n] {
        if {[regexp -nocase {error|warning|not available|aborted} $line]} {
            error "ngspice stderr: [string trim $line]"
        }
    }
    set points {}
    set model {}
    set bin ""
    set section ""
    set done 0
    set line_number 0
    foreach line [split $log \n] {
        incr line_number
        if {[regexp {^\s*Error\M} $line] || [regexp {\mError:} $line] || [regexp -nocase {aborted} $line]} {
            error "ngspice log line $line_number: [string trim $line]"
        }
        if {[regexp {^point (\S+) (op|ac)$} $line -> point analysis]} {
            if {[dict exists $points $point $analysis]} {
                error "ngspice log line $line_number: point $point $analysis appears twice"
            }
            dict set points $point $analysis {}
            set section [list $point $analysis]
            continue
        }
        if {$line eq "showmod begin"} {
            set section showmod
            continue
        }
        if {$line eq "showmod end"} {
            set section ""
            continue
        }
        if {$line eq "done"} {
            set done 1
            set section ""
            continue
        }
        if {$section eq "showmod"} {
            if {[regexp {^\s*model\s+\S+:(\S+)\s*$} $line -> bin]} {
                continue
            }
            if {[regexp {^\s+(\w+)\s+(\S+)\s*$} $line -> parameter value]} {
                if {![number $value]} {
                    error "ngspice log line $line_number: $parameter is '$value'"
                }
                dict set model $parameter $value
            }
            continue
        }
        if {$section eq "" || ![regexp {^(\S+) = (\S+)$} $line -> quantity value]} {
            continue
        }
        if {![regexp {^(?:frequency|v([gsdb])(\d+)#branch|@m\.x(\d+)\.\S+\[(\w+)\])$} $quantity \
                -> terminal source_index parameter_index parameter]} {
            error "ngspice log line $line_number: unknown quantity '$quantity'"
        }
        if {$terminal ne ""} {
            set quantity v$terminal#branch
        } elseif {$parameter ne ""} {
            set quantity $parameter
        }
        set parts [split $value ,]
        if {[llength $parts] > 2} {
            error "ngspice log line $line_number: $quantity is '$value'"
        }
        foreach part $parts {
            if {![number $part]} {
                error "ngspice log line $line_number: $quantity is '$value'"
            }
        }
        lassign $section point analysis
        set index $source_index$parameter_index
        if {$index ne ""} {
            if {[dict exists $points $point instance] && [dict get $points $point instance] != $index} {
                error "ngspice log line $line_number: point $point mixes instances x[dict get $points $point instance] and x$index"
            }
            dict set points $point instance $index
        }
        dict set points $point $analysis $quantity $parts
    }
    if {!$done} {
        error "the ngspice log stops before the end of the deck"
    }
    dict create points $points model $model bin $bin
}

# One figure of a run: a real value, or {re im} of an AC current
proc spice::figure {result point analysis quantity} {
    if {![dict exists $result points $point $analysis $quantity]} {
        error "no $quantity in the $analysis run of point $point"
    }
    dict get $result points $point $analysis $quantity
}

proc spice::model_parameter {result name} {
    if {![dict exists $result model $name]} {
        error "showmod gave no $name"
    }
    dict get $result model $name
}

# Derived figures, per um of W

# Drawn width of the device that a point ran on
proc spice::width_um {result point} {
    if {![dict exists $result points $point instance]} {
        error "point $point printed no figure of an instance"
    }
    set index [dict get $result points $point instance]
    if {![dict exists $result devices]} {
        error "point $point: the result does not list the devices of its deck"
    }
    set devices [dict get $result devices]
    if {$index < 1 || $index > [llength $devices]} {
        error "point $point ran on x$index, which is not among the [llength $devices] devices of its deck"
    }
    lindex $devices $index-1 2
}

# Ron from 1 mV AC on the drain: |V / I| with I the drain current
proc spice::ron_ohm_um {result point} {
    variable ac_volts
    lassign [figure $result $point ac vd#branch] real imaginary
    set magnitude [expr {hypot($real, $imaginary)}]
    if {$magnitude == 0} {
        error "point $point: no drain current"
    }
    expr {$ac_volts / $magnitude * [width_um $result $point]}
}

# C = Im(I) / (2 pi f V) with I the current into a terminal. The source of
# that terminal carries the current the other way, so its sign is turned.
proc spice::capacitance_f_um {result point terminal} {
    variable ac_volts
    variable pi
    set frequency [lindex [figure $result $point ac frequency] 0]
    lassign [figure $result $point ac v$terminal#branch] real imaginary
    if {$imaginary eq ""} {
        error "point $point: the current of $terminal is not complex"
    }
    expr {-$imaginary / (2.0 * $pi * $frequency * $ac_volts) / [width_um $result $point]}
}

# Current into a terminal at the operating point
proc spice::current_a_um {result point terminal} {
    expr {-[lindex [figure $result $point op v$terminal#branch] 0] / [width_um $result $point]}
}

# NMOS drain current split into the channel (id) and the drain junction
# (-ibd), per um. The two must add up to the terminal current within 1 %,
# because a gate or GIDL current would leave the split undecided.
proc spice::leakage_split {result point} {
    set total [current_a_um $result $point d]
    set width [width_um $result $point]
    set channel [expr {[lindex [figure $result $point op id] 0] / $width}]
    set junction [expr {-[lindex [figure $result $point op ibd] 0] / $width}]
    if {![within [expr {$channel + $junction}] $total 0.01]} {
        error [format "point %s: channel %.6g and junction %.6g A/um do not add up to the drain current %.6g A/um" \
            $point $channel $junction $total]
    }
    set dominant [expr {abs($channel) >= abs($junction) ? "channel" : "junction"}]
    dict create total $total channel $channel junction $junction dominant $dominant
}

# 1 when the channel and the junction each carry at least this fraction of
# the drain current
proc spice::both_carry {split fraction} {
    dict with split {}
    expr {abs($channel) >= $fraction * abs($total) && abs($junction) >= $fraction * abs($total)}
}

proc spice::report_split {label split} {
    dict with split {}
    puts [format "%s: drain %.6g A/um, channel %.6g A/um (%.1f %%), junction %.6g A/um (%.1f %%), %s dominates" \
        $label $total $channel [expr {100.0 * $channel / $total}] $junction [expr {100.0 * $junction / $total}] $dominant]
}

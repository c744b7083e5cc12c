# Device tables: one ngspice deck a device, length, corner and temperature

namespace eval empis::sweep {
    # Standard width of the tables. Narrow devices differ per um because of
    # the kit's width-dependent threshold shift, so -w tabulates a drawn width.
    variable width_um 10

    # Drain and source diffusion 0.29 um long, as the kit's xschem symbols
    # draw a single finger. With no area the model falls back to a fixed
    # 1e-14 A junction current, which would set a false leakage floor.
    variable diffusion_um 0.29

    # The channel sees only terminal differences, so vin adds no information
    # to Ron, cgg, cgb or the leakage. It is kept at three levels that span
    # every node of the sampler (boosted nodes reach 1.3 V), and each deck is
    # checked to give the same figures at all three, which catches a bias
    # source that was referred to ground instead of the source.
    variable vin_grid {0.00 0.70 1.40}
    variable vsb_grid {0.00 0.10 0.20 0.35 0.50 0.60 0.70 0.85 1.00}
    variable vgs_first -0.70
    variable vgs_last 1.40
    variable vgs_step 0.05

    # Figures at different vin must agree this closely (relative)
    variable vin_tolerance 0.02

    # Drain-source voltages of the leakage columns: the main switch in hold
    # (at most 0.25 V between input and VCM), the supply, a boosted node
    # against its rail, and the doubler node at 2 VDD
    variable leak_vds {0.25 0.70 1.30 1.40}

    # Deep in cut-off the channel conductance falls below 1e-21 S per um and
    # the leakage below 1e-16 A per um, where the AC and DC solutions are only
    # rounding noise (the DC currents come in steps of 2^-55 A). Such values
    # are recorded at these limits. A value that is negative by more than the
    # limit is a real fault and stops the deck.
    variable ron_ceiling 1e21
    variable ioff_floor 1e-16

    # AC frequency of the capacitor decks
    variable cap_frequency 1e6
}

# Column names of the tables
proc empis::sweep::columns {} {
    set names {corner temp_c l_um w_um vin_v vgs_v vsb_v ron_ohm_um cgg_f_um cgb_f_um}
    foreach vds $empis::sweep::leak_vds {
        lappend names [leak_column $vds]
    }
    return $names
}

# 0.25 -> ioff_0v25_a_um, 0.70 -> ioff_0v7_a_um
proc empis::sweep::leak_column {vds} {
    return ioff_[string map {. v} [format_length $vds]]_a_um
}

proc empis::sweep::vgs_grid {} {
    variable vgs_first
    variable vgs_last
    variable vgs_step
    set count [expr {int(round(($vgs_last - $vgs_first) / $vgs_step)) + 1}]
    set grid {}
    for {set index 0} {$index < $count} {incr index} {
        lappend grid [format %.2f [expr {$vgs_first + $index * $vgs_step}]]
    }
    return $grid
}

proc empis::sweep::deck_name {device length corner temp {width ""}} {
    set name [format %s_%sum_%s_%sC $device [format_length $length] $corner $temp]
    if {$width ne "" && $width != $empis::sweep::width_um} {
        append name _w[format_length $width]um
    }
    return $name
}

# Tables of the standard width sit in a folder for each device, other widths
# in a subfolder for each width
proc empis::sweep::table_path {out device length corner temp {width ""}} {
    set folder [file join $out $device]
    if {$width ne "" && $width != $empis::sweep::width_um} {
        set folder [file join $folder w[format_length $width]um]
    }
    file join $folder [format %sum_%s_%sC.tsv [format_length $length] $corner $temp]
}

# 0.35 -> 0.35, 1 -> 1, 1.0 -> 1
proc empis::sweep::format_length {length} {
    set text [format %.3f $length]
    set text [string trimright $text 0]
    string trimright $text .
}

# ngspice deck of one table. Source at vin, gate vgs above it and body vsb
# below it, with every voltage taken in the device's own sense (source-gate
# and body-source for the PMOS). Five copies of the device share the bias:
# R has 1 V AC on its drain and its source current gives the channel
# conductance, G has AC on its gate (cgg), B has AC on its body and its gate
# current gives cgb, and one more for each leakage voltage holds it across
# the channel.
proc empis::sweep::deck {kit device length corner temp {width ""}} {
    variable width_um
    variable diffusion_um
    variable leak_vds
    variable vin_grid
    variable vsb_grid
    variable vgs_first
    variable vgs_last
    variable vgs_step

    set polarity [empis::kit::device $device polarity]
    set minimum [empis::kit::device $device min_l]
    set maximum [empis::kit::device $device max_l]
    # written so that NaN fails the range test
    if {!($length >= $minimum && $length <= $maximum)} {
        error "$device: L of $length um is outside its model range ($minimum um to $maximum um)"
    }
    if {$width eq ""} {
        set width $width_um
    }
    check_width $device $width
    set model [empis::kit::model_name $device]
    set area [format %.6g [expr {$width * $diffusion_um}]]
    set perimeter [format %.6g [expr {2 * ($width + $diffusion_um)}]]
    set size "w=[format_length $width] l=[format_length $length] ad=$area as=$area pd=$perimeter ps=$perimeter"

    if {$polarity eq "n"} {
        set gate_source "Vgs g s"
        set body_source "Vsb s b"
        set bias "v(g) - v(s)"
    } else {
        set gate_source "Vgs s g"
        set body_source "Vsb b s"
        set bias "v(s) - v(g)"
    }

    set leak_lines {}
    set leak_lets {}
    foreach vds $leak_vds {
        set tag [string map {. v} [format_length $vds]]
        if {$polarity eq "n"} {
            lappend leak_lines "Vd$tag d$tag s dc $vds"
        } else {
            lappend leak_lines "Vd$tag s d$tag dc $vds"
        }
        lappend leak_lines "Xl$tag d$tag g s b $model $size"
        lappend leak_lets \
            "    let leak$tag = -i(Vd$tag)" \
            "    echo empis leak $vds \$vin \$vsb \$&leak$tag"
    }

    set lines [list "* empis sweep: $device, L $length um, W [format_length $width] um, $corner, $temp C"]
    lappend lines [empis::kit::fet_models $kit $corner]
    lappend lines "" ".temp $temp"

    # gmin would add 1 pS across each junction, as much as the whole
    # off-current of a 10 um device at -40 C, so it is set far below that
    lappend lines ".option reltol=1e-6 abstol=1e-15 gmin=1e-18"
    lappend lines "" \
        "Vin s 0 dc 0" \
        "$gate_source dc 0" \
        "$body_source dc 0" \
        "" \
        "* channel conductance" \
        "Vdr dr s dc 0 ac 1" \
        "Vsr sr s dc 0" \
        "Xr dr g sr b $model $size" \
        "" \
        "* gate capacitance" \
        "Vgg gg g dc 0 ac 1" \
        "Xg s gg s b $model $size" \
        "" \
        "* gate-to-body capacitance" \
        "Vbb bb b dc 0 ac 1" \
        "Vgb gb g dc 0" \
        "Xb s gb s bb $model $size" \
        "" \
        "* leakage" \
        {*}$leak_lines \
        "" \
        ".control" \
        "set num_threads=1" \
        "foreach vin $vin_grid" \
        "  alter Vin dc = \$vin" \
        "  foreach vsb $vsb_grid" \
        "    alter Vsb dc = \$vsb" \
        "    dc Vgs $vgs_first $vgs_last $vgs_step" \
        "    let bias = $bias" \
        "    echo empis bias \$vin \$vsb \$&bias" \
        {*}$leak_lets \
        "    destroy all" \
        "    foreach vgs [vgs_grid]" \
        "      alter Vgs dc = \$vgs" \
        "      ac dec 1 10 1e6" \
        "      let fcap = real(frequency\[5\])" \
        "      let conductance = real(i(Vsr)\[0\])" \
        "      let cgg = -imag(i(Vgg)\[5\]) / (2 * pi * fcap)" \
        "      let cgb = imag(i(Vgb)\[5\]) / (2 * pi * fcap)" \
        "      echo empis ac \$vin \$vsb \$vgs \$&fcap \$&conductance \$&cgg \$&cgb" \
        "      destroy all" \
        "    end" \
        "  end" \
        "end" \
        "echo empis done" \
        ".endc" \
        ".end"
    return "[join $lines \n]\n"
}

# Capacitor decks: one for each capacitor corner, with a square unit of
# each side on its own 1 V AC source

proc empis::sweep::cap_columns {} {
    return {cap_corner side_um c_f}
}

proc empis::sweep::cap_deck_name {device corner} {
    return ${device}_$corner
}

proc empis::sweep::cap_table_path {out device} {
    file join $out $device.tsv
}

proc empis::sweep::cap_deck {kit device corner} {
    variable cap_frequency
    set sides [empis::kit::capacitor $device sides]
    set model [empis::kit::model_name $device]

    set lines [list "* empis sweep: $device, square units of [join $sides {, }] um, $corner capacitance"]
    lappend lines [empis::kit::cap_models $kit $corner]
    lappend lines ""
    set echoes {}
    foreach side $sides {
        set tag [string map {. p} [format_length $side]]
        lappend lines \
            "Vc$tag t$tag 0 dc 0 ac 1" \
            "Xc$tag t$tag 0 $model w=[format_length $side] l=[format_length $side]"
        # ngspice gives the current into the source's plus node, -jwC here
        lappend echoes \
            "let cap$tag = -imag(i(Vc$tag)) / (2 * pi * fcap)" \
            "echo empis cap [format_length $side] \$&fcap \$&cap$tag"
    }
    lappend lines "" \
        ".control" \
        "set num_threads=1" \
        "ac lin 1 $cap_frequency $cap_frequency" \
        "let fcap = real(frequency)" \
        {*}$echoes \
        "echo empis done" \
        ".endc" \
        ".end"
    return "[join $lines \n]\n"
}

# {side capacitance ...} from the log of a capacitor deck, in the order of
# the kit's sides
proc empis::sweep::cap_readings {log device} {
    variable cap_frequency
    set sides [lmap side [empis::kit::capacitor $device sides] {format_length $side}]
    set done 0
    foreach line [split $log \n] {
        if {[regexp {^\s*Error\M} $line] || [regexp {\mError:} $line]} {
            error "ngspice: [string trim $line]"
        }
        if {![regexp {^empis (\S+)(.*)$} $line -> kind rest]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $rest]
        switch -- $kind {
            cap {
                if {[llength $fields] != 3} {
                    error "garbled capacitor line: $line"
                }
                lassign $fields side frequency capacitance
                if {$side ni $sides} {
                    error "capacitor reading at side $side um, which is not one of $sides"
                }
                if {[info exists reading($side)]} {
                    error "capacitor reading at side $side um appears twice"
                }
                if {![number $frequency] || abs($frequency - $cap_frequency) > 1} {
                    error "capacitance taken at $frequency Hz, not 1 MHz"
                }
                if {![number $capacitance] || $capacitance <= 0} {
                    error "capacitance at side $side um is $capacitance, not a positive number"
                }
                set reading($side) $capacitance
            }
            done {
                set done 1
            }
            default {
                error "unknown record '$kind'"
            }
        }
    }
    if {!$done} {
        error "the deck stopped before its last line"
    }
    set pairs {}
    foreach side $sides {
        if {![info exists reading($side)]} {
            error "no capacitor reading at side $side um"
        }
        lappend pairs $side $reading($side)
    }
    return $pairs
}

# Table text from the readings of every corner, {corner {side capacitance ...} ...}
proc empis::sweep::cap_table_text {device corners} {
    set text "# empis sweep: $device, square units (W = L), C from a 1 MHz AC run; generated by bin/empis sweep\n"
    append text [join [cap_columns] \t] \n
    foreach {corner pairs} $corners {
        foreach {side capacitance} $pairs {
            append text [join [list $corner $side [format %.6e $capacitance]] \t] \n
        }
    }
    return $text
}

proc empis::sweep::check_width {device width} {
    set minimum [empis::kit::device $device min_w]
    set maximum [empis::kit::device $device max_w]
    if {![string is double -strict $width] || !($width >= $minimum && $width <= $maximum)} {
        error "$device: W of $width um is outside its model range ($minimum um to $maximum um)"
    }
}

# The kit's models need ngspice's HSPICE compatibility, which also makes W
# and L read in um
proc empis::sweep::spiceinit {} {
    return "set ngbehavior=hsa\nset ng_nomodcheck\n"
}

# Tcl reads inf, and an overflowing figure such as 1e400, as a double, so
# the magnitude is checked as well
proc empis::sweep::number {value} {
    expr {[string is double -strict $value] && $value == $value
        && abs(double($value)) <= 1.7976931348623157e308}
}

# Table text from an ngspice log of the deck above
proc empis::sweep::table_text {log device length corner temp {width ""}} {
    variable width_um
    variable vin_grid
    variable vsb_grid
    variable leak_vds
    variable vin_tolerance
    variable ron_ceiling
    variable ioff_floor

    if {$width eq ""} {
        set width $width_um
    }
    set grid [vgs_grid]
    set count [llength $grid]
    set kinds [list bias]
    foreach vds $leak_vds {
        lappend kinds leak$vds
    }
    set done 0
    foreach line [split $log \n] {
        if {[regexp {^\s*Error\M} $line] || [regexp {\mError:} $line]} {
            error "ngspice: [string trim $line]"
        }
        if {![regexp {^empis (\S+)(.*)$} $line -> kind rest]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $rest]
        switch -- $kind {
            bias - leak {
                if {$kind eq "leak"} {
                    set fields [lassign $fields vds]
                    if {$vds ni $leak_vds} {
                        error "leakage sweep at $vds V, which is not one of $leak_vds"
                    }
                    append kind $vds
                }
                lassign $fields vin vsb
                set values [lrange $fields 2 end]
                if {[llength $values] != $count} {
                    error "$kind at vin $vin, vsb $vsb has [llength $values] points, not $count"
                }
                if {[info exists sweep($kind,$vin,$vsb)]} {
                    error "$kind at vin $vin, vsb $vsb appears twice"
                }
                set sweep($kind,$vin,$vsb) $values
            }
            ac {
                if {[llength $fields] != 7} {
                    error "garbled AC line: $line"
                }
                lassign $fields vin vsb vgs frequency conductance cgg cgb
                if {[info exists small($vin,$vsb,$vgs)]} {
                    error "AC point at vin $vin, vsb $vsb, vgs $vgs appears twice"
                }
                if {![number $frequency] || abs($frequency - 1e6) > 1} {
                    error "capacitance taken at $frequency Hz, not 1 MHz"
                }
                set small($vin,$vsb,$vgs) [list $conductance $cgg $cgb]
            }
            done {
                set done 1
            }
            default {
                error "unknown record '$kind'"
            }
        }
    }
    if {!$done} {
        error "the deck stopped before its last line"
    }

    set conductance_limit [expr {$width / $ron_ceiling}]
    set leak_limit [expr {$ioff_floor * $width}]
    foreach vin $vin_grid {
        foreach vsb $vsb_grid {
            foreach kind $kinds {
                if {![info exists sweep($kind,$vin,$vsb)]} {
                    error "no $kind sweep at vin $vin, vsb $vsb"
                }
            }
            set index 0
            foreach vgs $grid {
                set bias [lindex $sweep(bias,$vin,$vsb) $index]
                if {![number $bias] || abs($bias - $vgs) > 1e-6} {
                    error "the leakage sweep at vin $vin, vsb $vsb put vgs at $bias where $vgs was due"
                }
                if {![info exists small($vin,$vsb,$vgs)]} {
                    error "no AC point at vin $vin, vsb $vsb, vgs $vgs"
                }
                lassign $small($vin,$vsb,$vgs) conductance cgg cgb
                unset small($vin,$vsb,$vgs)
                foreach {name reading} [list conductance $conductance cgg $cgg cgb $cgb] {
                    if {![number $reading]} {
                        error "$name at vin $vin, vsb $vsb, vgs $vgs is $reading, not a number"
                    }
                }
                if {$cgg <= 0} {
                    error "cgg at vin $vin, vsb $vsb, vgs $vgs is $cgg, not a positive number"
                }
                if {$conductance < -$conductance_limit} {
                    error "conductance at vin $vin, vsb $vsb, vgs $vgs is $conductance, negative beyond the rounding noise"
                }
                set figures [list \
                    [expr {$conductance > $conductance_limit ? $width / $conductance : $ron_ceiling}] \
                    [expr {$cgg / $width}] \
                    [expr {$cgb / $width}]]
                foreach vds $leak_vds {
                    set leakage [lindex $sweep(leak$vds,$vin,$vsb) $index]
                    if {![number $leakage]} {
                        error "leakage at $vds V, vin $vin, vsb $vsb, vgs $vgs is $leakage, not a number"
                    }
                    if {$leakage < -$leak_limit} {
                        error "leakage at $vds V, vin $vin, vsb $vsb, vgs $vgs is $leakage, negative beyond the rounding noise"
                    }
                    lappend figures [expr {$leakage > $leak_limit ? $leakage / $width : $ioff_floor}]
                }
                set value($vin,$vgs,$vsb) $figures
                incr index
            }
            foreach kind $kinds {
                unset sweep($kind,$vin,$vsb)
            }
        }
    }

    # records left over lie off the grid
    foreach key [array names small] {
        lassign [split $key ,] vin vsb vgs
        error "AC point at vin $vin, vsb $vsb, vgs $vgs is off the grid"
    }
    foreach key [array names sweep] {
        lassign [split $key ,] kind vin vsb
        error "$kind sweep at vin $vin, vsb $vsb is off the grid"
    }

    # every figure is the same at each vin
    set names [lrange [columns] 7 end]
    set reference [lindex $vin_grid 0]
    foreach vin [lrange $vin_grid 1 end] {
        foreach vgs $grid {
            foreach vsb $vsb_grid {
                foreach a $value($reference,$vgs,$vsb) b $value($vin,$vgs,$vsb) name $names {
                    # values near the rounding noise may differ by the noise
                    set x $a
                    set y $b
                    set slack 0.0
                    if {$name eq "ron_ohm_um"} {
                        set x [expr {1.0 / $a}]
                        set y [expr {1.0 / $b}]
                        set slack [expr {1.0 / $ron_ceiling}]
                    } elseif {[string match ioff_* $name]} {
                        set slack $ioff_floor
                    }
                    set scale [expr {max(abs($x), abs($y))}]
                    if {$name eq "cgb_f_um"} {
                        # cgb passes through zero, so it is held against cgg
                        set scale [lindex $value($reference,$vgs,$vsb) 1]
                    }
                    if {abs($x - $y) > $vin_tolerance * $scale + $slack} {
                        error "$name at vgs $vgs, vsb $vsb is $a at vin $reference but $b at vin $vin"
                    }
                }
            }
        }
    }

    set text "# empis sweep: $device, L $length um, W [format_length $width] um, $corner, $temp C; generated by bin/empis sweep\n"
    append text [join [columns] \t] \n
    foreach vin $vin_grid {
        foreach vgs $grid {
            foreach vsb $vsb_grid {
                set row [list $corner $temp [format_length $length] [format_length $width] $vin $vgs $vsb]
                foreach figure $value($vin,$vgs,$vsb) {
                    lappend row [format %.6e $figure]
                }
                append text [join $row \t] \n
            }
        }
    }
    return $text
}

proc empis::sweep::write_file {path text} {
    file mkdir [file dirname $path]
    set temporary $path.tmp[pid]
    set channel [open $temporary w]
    fconfigure $channel -translation lf
    puts -nonewline $channel $text
    close $channel
    file rename -force $temporary $path
}

proc empis::sweep::read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Every deck that the options select, as {device length corner temp width}.
# A capacitor has a deck for each capacitor corner and no length,
# temperature or width, so those fields are empty and the FET options do not
# apply to it.
proc empis::sweep::selection {devices lengths corners temperatures {width ""}} {
    set jobs {}
    foreach device $devices {
        if {[empis::kit::is_capacitor $device]} {
            foreach corner [empis::kit::cap_corner_names] {
                lappend jobs [list $device {} $corner {} {}]
            }
            continue
        }
        set device_lengths $lengths
        if {$device_lengths eq ""} {
            set device_lengths [empis::kit::device $device lengths]
        }
        foreach length $device_lengths {
            foreach corner $corners {
                foreach temp $temperatures {
                    lappend jobs [list $device $length $corner $temp $width]
                }
            }
        }
    }
    return $jobs
}

# Name, table, deck and progress label of one deck of the selection

proc empis::sweep::job_name {item} {
    lassign $item device length corner temp width
    if {[empis::kit::is_capacitor $device]} {
        return [cap_deck_name $device $corner]
    }
    deck_name $device $length $corner $temp $width
}

proc empis::sweep::job_table {out item} {
    lassign $item device length corner temp width
    if {[empis::kit::is_capacitor $device]} {
        return [cap_table_path $out $device]
    }
    table_path $out $device $length $corner $temp $width
}

proc empis::sweep::job_deck {kit item} {
    lassign $item device length corner temp width
    if {[empis::kit::is_capacitor $device]} {
        return [cap_deck $kit $device $corner]
    }
    deck $kit $device $length $corner $temp $width
}

proc empis::sweep::job_label {item} {
    lassign $item device length corner temp width
    if {[empis::kit::is_capacitor $device]} {
        return "$device $corner capacitance"
    }
    set label "$device L [format_length $length] um"
    if {$width ne "" && $width != $empis::sweep::width_um} {
        append label " W [format_length $width] um"
    }
    append label " $corner $temp C"
}

# Run the decks, at most jobs at a time. Returns the list of tables written.
# A deck that fails stops the sweep: no new deck is started, the running ones
# are stopped, and the error names the deck and its log. The capacitor table
# is written once the decks of all its corners have been read, so a failed
# corner leaves no table.
proc empis::sweep::run {kit selection jobs out {report puts}} {
    variable state
    array unset state
    set state(total) [llength $selection]
    set state(done) 0
    set state(out) $out
    set state(report) $report
    set state(written) {}

    # decks are written first, so a bad option fails before any run
    set folders {}
    foreach item $selection {
        set folder [file join $out run [job_name $item]]
        file delete -force $folder
        file mkdir $folder
        write_file [file join $folder deck.spice] [job_deck $kit $item]
        write_file [file join $folder .spiceinit] [spiceinit]
        lappend folders $folder
        set state(item,$folder) $item
        set table [job_table $out $item]
        if {![info exists state(left,$table)]} {
            set state(left,$table) 0
            set state(parts,$table) {}
        }
        incr state(left,$table)
    }

    empis::jobs::run empis-sweep $folders $jobs [namespace current]::finish
    return $state(written)
}

proc empis::sweep::finish {folder exit seconds} {
    variable state
    set item $state(item,$folder)
    lassign $item device length corner temp width
    set name [job_name $item]
    set log [file join $folder ngspice.log]

    set failed [catch {
        if {$exit ne ""} {
            error "ngspice exited with an error ($exit)"
        }
        set path [job_table $state(out) $item]
        if {[empis::kit::is_capacitor $device]} {
            dict set state(parts,$path) $corner [cap_readings [read_file $log] $device]
            if {[incr state(left,$path) -1] == 0} {
                # corners in the kit's order, whatever order the decks ended in
                set corners {}
                foreach cap_corner [empis::kit::cap_corner_names] {
                    if {[dict exists $state(parts,$path) $cap_corner]} {
                        lappend corners $cap_corner [dict get $state(parts,$path) $cap_corner]
                    }
                }
                write_file $path [cap_table_text $device $corners]
                lappend state(written) $path
            }
        } else {
            write_file $path [table_text [read_file $log] $device $length $corner $temp $width]
            lappend state(written) $path
        }
    } message]
    if {$failed} {
        error "deck $name failed: $message (log: $log)"
    }

    incr state(done)
    {*}$state(report) [format {[%d/%d] %s %.1f s} $state(done) $state(total) [job_label $item] $seconds]
}

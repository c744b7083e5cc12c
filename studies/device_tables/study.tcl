# Procedures shared by the device-table studies

namespace eval study {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    # transmission gate of the Ron curves, widths in um
    variable tgate_length 0.35
    variable tgate_wn 10
    variable tgate_wp 20
    variable tgate_supplies {1.0 0.7}
    variable tgate_step 0.01

    # bootstrapped main switch
    variable boot_vgs 0.6
    variable boot_supply 0.7
}

set auto_path [linsert $auto_path 0 [file join $study::root lib]]
package require empis

# An overflowing figure such as 1e400 reads as Inf, so the magnitude is checked too
interp alias {} study::number {} empis::table::finite

# Pick from a flat list of label value pairs the pair with the greatest (or
# least) value. An earlier pair wins a tie.
proc study::pick {sense pairs} {
    if {$sense ni {greatest least}} {
        error "sense must be greatest or least, not '$sense'"
    }
    empis::table::pick [dict get {greatest largest least smallest} $sense] $pairs
}

proc study::greatest {pairs} {
    pick greatest $pairs
}

proc study::least {pairs} {
    pick least $pairs
}

# Peak of a curve given as a flat list vin ron vin ron ..., as {vin ron}
proc study::peak {curve} {
    pick greatest $curve
}

proc study::inputs {first last step} {
    set count [expr {int(round(($last - $first) / $step)) + 1}]
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        lappend values [format %.3f [expr {$first + $index * $step}]]
    }
    return $values
}

# A table of the standard width, or of another drawn width. A table whose
# labels are not the ones its path names is refused, so that a copy in the
# wrong folder is not read as another device.
proc study::table {tables device length corner temp {width ""}} {
    set path [empis::table::path $tables $device $length $corner $temp $width]
    if {![file isfile $path]} {
        set maker [expr {$width eq "" ? "make tables" : "make plots"}]
        error "missing table $path ($maker builds it)"
    }
    set handle [empis::table::load $path]
    if {$width eq ""} {
        set width $empis::sweep::width_um
    }
    set found {}
    foreach key {corner temp_c l_um w_um} {
        lappend found [empis::table::property $handle $key]
    }
    if {[lindex $found 0] ne $corner || [lindex $found 1] != $temp
            || [lindex $found 2] != $length || [lindex $found 3] != $width} {
        empis::table::free $handle
        error "$path holds [lindex $found 0] [lindex $found 1] C, L [lindex $found 2] um, W [lindex $found 3] um, not $corner $temp C, L $length um, W $width um"
    }
    return $handle
}

# Instance parameters of a direct deck, with the drawn diffusion of the sweep
proc study::size {width length} {
    set diffusion $empis::sweep::diffusion_um
    set area [format %.6g [expr {$width * $diffusion}]]
    set perimeter [format %.6g [expr {2 * ($width + $diffusion)}]]
    format "w=%s l=%s ad=%s as=%s pd=%s ps=%s" [empis::sweep::format_length $width] \
        [empis::sweep::format_length $length] $area $area $perimeter $perimeter
}

# Ron of a transmission gate, gates at VDD and VSS and bodies at VSS and VDD.
# NMOS: VGS = VDD - vin, VSB = vin. PMOS: VSG = vin, VBS = VDD - vin.
proc study::tgate_curve {nfet pfet vdd wn wp inputs} {
    set curve {}
    foreach vin $inputs {
        set ron_n [empis::table::lookup $nfet ron_ohm_um $vin [expr {$vdd - $vin}] $vin]
        set ron_p [empis::table::lookup $pfet ron_ohm_um $vin $vin [expr {$vdd - $vin}]]
        lappend curve $vin [expr {1.0 / ($wn / $ron_n + $wp / $ron_p)}]
    }
    return $curve
}

# Ron of the bootstrapped NMOS at a constant VGS, its body following the
# source (follows) or on VSS (vss)
proc study::boot_curve {nfet vgs wn body inputs} {
    if {$body ni {follows vss}} {
        error "body must be follows or vss, not '$body'"
    }
    set curve {}
    foreach vin $inputs {
        set vsb [expr {$body eq "follows" ? 0.0 : $vin}]
        lappend curve $vin [expr {[empis::table::lookup $nfet ron_ohm_um $vin $vgs $vsb] / $wn}]
    }
    return $curve
}

# The corner and temperature whose gate has the largest peak Ron at one
# supply, as {corner temp vin ron}
proc study::slowest_tgate {tables corners temperatures vdd} {
    variable tgate_length
    variable tgate_wn
    variable tgate_wp
    variable tgate_step
    set inputs [inputs 0 $vdd $tgate_step]
    set peaks {}
    foreach corner $corners {
        foreach temp $temperatures {
            set nfet [table $tables nfet_01v8_lvt $tgate_length $corner $temp]
            set pfet [table $tables pfet_01v8_lvt $tgate_length $corner $temp]
            set curve [tgate_curve $nfet $pfet $vdd $tgate_wn $tgate_wp $inputs]
            empis::table::free $nfet
            empis::table::free $pfet
            lassign [peak $curve] vin ron
            set at([list $corner $temp]) $vin
            lappend peaks [list $corner $temp] $ron
        }
    }
    lassign [greatest $peaks] label ron
    list {*}$label $at($label) $ron
}

# Table curve against a direct one, point by point. Every input of the
# table curve must be in the direct curve. Returns {vin table direct error
# inside} for each input, the error relative to the direct figure.
proc study::compare {table direct tolerance} {
    if {![number $tolerance] || $tolerance < 0} {
        error "tolerance '$tolerance' is not a positive number"
    }
    foreach {name curve} [list table $table direct $direct] {
        if {[llength $curve] == 0 || [llength $curve] % 2} {
            error "the $name curve '$curve' is not a list of vin ron pairs"
        }
        foreach {vin ron} $curve {
            if {![number $vin] || ![number $ron] || $ron <= 0} {
                error "the $name curve has the point '$vin $ron'"
            }
        }
    }
    set rows {}
    foreach {vin ron} $table {
        set found ""
        foreach {input reference} $direct {
            if {abs($input - $vin) < 1e-6} {
                set found $reference
                break
            }
        }
        if {$found eq ""} {
            error "the direct curve has no point at vin $vin"
        }
        set error [expr {($ron - $found) / $found}]
        lappend rows [list $vin $ron $found $error [expr {abs($error) <= $tolerance}]]
    }
    return $rows
}

# Write a file whole or not at all
interp alias {} study::write_file {} empis::sweep::write_file

proc study::markdown {header rows} {
    set text "| [join $header { | }] |\n"
    append text "|[string repeat ---| [llength $header]]\n"
    foreach row $rows {
        append text "| [join $row { | }] |\n"
    }
    return $text
}

# -tables DIR -out DIR of a data script
proc study::options {arguments} {
    set options [dict create -tables [file join build tables] -out [file join build plots]]
    if {[llength $arguments] % 2} {
        error "usage: [file tail $::argv0] ?-tables DIR? ?-out DIR?"
    }
    foreach {option value} $arguments {
        if {![dict exists $options $option]} {
            error "unknown option '$option' (known: -tables, -out)"
        }
        dict set options $option $value
    }
    if {![file isdirectory [dict get $options -tables]]} {
        error "no table folder [dict get $options -tables] (make tables builds it)"
    }
    return $options
}

# Run a data script's body and exit 1 with a message if it fails
proc study::main {body} {
    if {[catch {uplevel #0 $body} message]} {
        puts stderr "[file tail $::argv0]: $message"
        exit 1
    }
    exit 0
}

# Engineering formats of the note
proc study::celsius {temp} {
    return "[string map {- −} $temp] °C"
}

proc study::ohms {value} {
    if {$value >= 1e6} {
        return [format "%.3g MΩ" [expr {$value / 1e6}]]
    }
    if {$value >= 1e3} {
        return [format "%.3g kΩ" [expr {$value / 1e3}]]
    }
    format "%.3g Ω" $value
}

proc study::amperes {value} {
    foreach {scale unit} {1e-6 µA 1e-9 nA 1e-12 pA 1e-15 fA} {
        if {abs($value) >= $scale} {
            return [format "%.3g %s" [expr {$value / $scale}] $unit]
        }
    }
    if {abs($value) >= 1e-18} {
        return [format "%.3g aA" [expr {$value / 1e-18}]]
    }
    return "under 1 aA"
}

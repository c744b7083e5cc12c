#!/usr/bin/env tclsh
# Corner order of the main switch NMOS and of the PMOS leakage, from the tables

source [file join [file dirname [file normalize [info script]]] study.tcl]

namespace eval study {
    variable order_vgs 0.6
    variable order_vsb {0 0.6}
    variable order_temperatures {-40 85}
}

# Figure of one device at one point at every corner, as a flat corner value list
proc study::by_corner {tables device length temp column vgs vsb} {
    set values {}
    foreach corner $empis::kit::corners {
        set handle [table $tables $device $length $corner $temp]
        lappend values $corner [empis::table::lookup $handle $column 0 $vgs $vsb]
        empis::table::free $handle
    }
    return $values
}

study::main {
    set options [study::options $argv]
    set tables [dict get $options -tables]
    set corners $empis::kit::corners

    # NMOS Ron at the boosted bias
    set rows {}
    foreach length [empis::kit::device nfet_01v8_lvt lengths] {
        foreach temp $study::order_temperatures {
            foreach vsb $study::order_vsb {
                set values [study::by_corner $tables nfet_01v8_lvt $length $temp ron_ohm_um $study::order_vgs $vsb]
                set row [list $length [study::celsius $temp] $vsb]
                foreach {corner value} $values {
                    lappend row [format %.1f [expr {$value / 1e3}]]
                }
                lappend row [lindex [study::greatest $values] 0] [lindex [study::least $values] 0]
                lappend rows $row
            }
        }
    }
    set note "nfet_01v8_lvt ron_ohm_um in kΩ·µm at VGS = $study::order_vgs V.\n\n"
    append note [study::markdown [concat {{L (µm)} Temperature {VSB (V)}} $corners {Slowest Fastest}] $rows]

    # PMOS leakage with the gate off
    set rows {}
    foreach length [empis::kit::device pfet_01v8_lvt lengths] {
        foreach temp {85 -40} {
            set values [study::by_corner $tables pfet_01v8_lvt $length $temp ioff_0v7_a_um 0 0]
            set row [list $length [study::celsius $temp]]
            foreach {corner value} $values {
                lappend row [format %.3g $value]
            }
            lappend row [lindex [study::greatest $values] 0]
            lappend rows $row
        }
    }
    append note "\npfet_01v8_lvt ioff_0v7_a_um in A/µm at VSG = 0, VSB = 0.\n\n"
    append note [study::markdown [concat {{L (µm)} Temperature} $corners Leakiest] $rows]

    study::write_file [file join [dict get $options -out] corner_order.md] $note
}

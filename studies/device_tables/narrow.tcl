#!/usr/bin/env tclsh
# Per-um figures of narrow devices against the 10 um tables

source [file join [file dirname [file normalize [info script]]] study.tcl]

namespace eval study {
    # clock-driver PMOS: off-leakage at fs 85 C, drive at sf -40 C, 0.7 V across
    variable narrow_pmos {0.35 {0.42 1} 1 {0.42 1}}
    variable narrow_drive_vgs 0.7

    # main switch NMOS at fs -40 C: the boosted bias, and the bias of DR-1
    # (Vin 0.6 V, VGS 0.595 V) with the body following and on VSS
    variable narrow_nmos_length 0.35
    variable narrow_nmos_widths {0.42 2}
    variable narrow_nmos_points {
        {0 0.6 0}
        {0.6 0.595 0}
        {0.6 0.595 0.6}
    }
}

study::main {
    set options [study::options $argv]
    set tables [dict get $options -tables]
    set standard $empis::sweep::width_um

    # PMOS
    set rows {}
    foreach {length widths} $study::narrow_pmos {
        foreach width [concat $widths $standard] {
            set table_width [expr {$width == $standard ? "" : $width}]
            set handle [study::table $tables pfet_01v8_lvt $length fs 85 $table_width]
            set leak($width) [empis::table::lookup $handle ioff_0v7_a_um 0 0 0]
            empis::table::free $handle
            set handle [study::table $tables pfet_01v8_lvt $length sf -40 $table_width]
            set drive($width) [empis::table::lookup $handle ioff_0v7_a_um 0 $study::narrow_drive_vgs 0]
            empis::table::free $handle
        }
        foreach width [concat $widths $standard] {
            lappend rows [list $length $width [study::amperes $leak($width)] \
                [format "%.2f ×" [expr {$leak($width) / $leak($standard)}]] \
                [study::amperes $drive($width)] \
                [format "%.2f ×" [expr {$drive($width) / $drive($standard)}]] \
                [format %.3g [expr {$drive($width) / $leak($width)}]]]
        }
    }
    set note "pfet_01v8_lvt per µm, 0.7 V across. Ioff at VSG = 0, fs 85 °C. Ion at VSG = $study::narrow_drive_vgs V, sf −40 °C. Against the $standard µm table of the same length.\n\n"
    append note [study::markdown {{L (µm)} {W (µm)} {Ioff, fs 85 °C} {Against 10 µm} \
        {Ion, sf −40 °C} {Against 10 µm} {Ion/Ioff}} $rows]

    # NMOS
    set length $study::narrow_nmos_length
    set widths [concat $study::narrow_nmos_widths $standard]
    foreach width $widths {
        set handle [study::table $tables nfet_01v8_lvt $length fs -40 \
            [expr {$width == $standard ? "" : $width}]]
        foreach point $study::narrow_nmos_points {
            lassign $point vin vgs vsb
            set ron($width,$point) [empis::table::lookup $handle ron_ohm_um $vin $vgs $vsb]
        }
        empis::table::free $handle
    }
    set header {{W (µm)}}
    foreach point $study::narrow_nmos_points {
        lassign $point vin vgs vsb
        lappend header "Vin $vin V, VGS $vgs V, VSB $vsb V" "Against 10 µm"
    }
    set rows {}
    foreach width $widths {
        set row [list $width]
        foreach point $study::narrow_nmos_points {
            lappend row [format %.1f [expr {$ron($width,$point) / 1e3}]] \
                [format "%.2f ×" [expr {$ron($width,$point) / $ron($standard,$point)}]]
        }
        lappend rows $row
    }
    append note "\nnfet_01v8_lvt, L = $length µm, fs −40 °C, ron_ohm_um in kΩ·µm.\n\n"
    append note [study::markdown $header $rows]

    study::write_file [file join [dict get $options -out] narrow.md] $note
}

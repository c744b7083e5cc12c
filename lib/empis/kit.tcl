# Process kits and the devices that Empis tabulates

namespace eval empis::kit {
    # L and W ranges and the lengths of the standard table set, in um. The
    # kit models the native device only from 0.5 um to 0.908 um, so its
    # longer table is at 0.9 um rather than 1 um.
    variable devices {
        nfet_01v8_lvt {polarity n min_l 0.35 max_l 20 min_w 0.42 max_w 100 lengths {0.35 0.5 1}}
        pfet_01v8_lvt {polarity p min_l 0.35 max_l 20 min_w 0.42 max_w 100 lengths {0.35 0.5 1}}
        nfet_03v3_nvt {polarity n min_l 0.5 max_l 0.9 min_w 0.42 max_w 100 lengths {0.5 0.9}}
    }
    variable kits {sky130A}
    variable corners {tt ss ff sf fs}
    variable temperatures {-40 27 85}

    # Capacitors are tabulated against the side of a square unit (W = L, in
    # um) at the kit's capacitor corners, each taken from the library
    # section that loads its parameter file (ll and hh hold the low and high
    # capacitance, tt the nominal)
    variable capacitors {
        cap_mim_m3_1 {sides {4 8 12}}
    }
    variable cap_corners {nom tt low ll high hh}
}

proc empis::kit::known_kits {} {
    variable kits
    return $kits
}

proc empis::kit::device_names {} {
    variable devices
    dict keys $devices
}

proc empis::kit::device {name key} {
    variable devices
    if {![dict exists $devices $name]} {
        error "unknown device '$name' (known: [join [device_names] {, }])"
    }
    dict get $devices $name $key
}

proc empis::kit::capacitor_names {} {
    variable capacitors
    dict keys $capacitors
}

# every device that empis sweep can tabulate, FETs first
proc empis::kit::known_devices {} {
    concat [device_names] [capacitor_names]
}

proc empis::kit::is_capacitor {name} {
    expr {$name in [capacitor_names]}
}

proc empis::kit::capacitor {name key} {
    variable capacitors
    if {![dict exists $capacitors $name]} {
        error "unknown capacitor '$name' (known: [join [capacitor_names] {, }])"
    }
    dict get $capacitors $name $key
}

proc empis::kit::cap_corner_names {} {
    variable cap_corners
    dict keys $cap_corners
}

proc empis::kit::model_name {device} {
    return sky130_fd_pr__$device
}

proc empis::kit::pdk_root {} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    return $env(PDK_ROOT)
}

proc empis::kit::library {kit} {
    if {$kit ni [known_kits]} {
        error "unknown kit '$kit' (known: [join [known_kits] {, }])"
    }
    set path [file join [pdk_root] $kit libs.tech combined sky130.lib.spice]
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    return $path
}

# Model lines for a FET deck at one process corner, taken from the corner's
# section of the combined library. Only the parameter files, the global
# models and the FET models are kept: the legacy discrete models and
# specialised cells of the full section add about 6 s of parsing to every
# deck and hold no device that a sweep uses.
proc empis::kit::fet_models {kit corner} {
    variable corners
    if {$corner ni $corners} {
        error "unknown corner '$corner' (known: [join $corners {, }])"
    }
    lassign [section_models $kit $corner {models_global models_fet}] library lines kept
    foreach required {continuous/models_global.spice continuous/models_fet.spice} {
        if {$required ni $kept} {
            error "$library: section $corner does not include $required"
        }
    }
    if {[lsearch -glob $kept continuous/parameters_fet_*] < 0} {
        error "$library: section $corner includes no FET parameter file"
    }
    join $lines \n
}

# Model lines for a capacitor deck at one capacitor corner, cut from its
# section in the same way. models_global stays because it defines the MIM
# matching constant, and it needs every parameter file of the section.
proc empis::kit::cap_models {kit corner} {
    variable cap_corners
    if {![dict exists $cap_corners $corner]} {
        error "unknown capacitor corner '$corner' (known: [join [cap_corner_names] {, }])"
    }
    set section [dict get $cap_corners $corner]
    lassign [section_models $kit $section {models_global models_capacitors}] library lines kept
    foreach required {continuous/models_global.spice continuous/models_capacitors.spice} {
        if {$required ni $kept} {
            error "$library: section $section does not include $required"
        }
    }
    if {[lsearch -glob $kept continuous/parameters_cap_*] < 0} {
        error "$library: section $section includes no capacitor parameter file"
    }
    join $lines \n
}

# The .param lines of one section of the combined library and the includes
# among its parameter files and the named model files, as
# {library lines kept}
proc empis::kit::section_models {kit section models} {
    set library [library $kit]
    set channel [open $library r]
    set text [read $channel]
    close $channel

    set wanted "^continuous/(parameters_\[a-z_\]+|[join $models |])\\.spice\$"
    set inside 0
    set found 0
    set lines {}
    set kept {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp -nocase "^\\.lib\\s+$section\$" $line]} {
            set inside 1
            set found 1
            continue
        }
        if {!$inside} {
            continue
        }
        if {[regexp -nocase {^\.endl} $line]} {
            break
        }
        if {[regexp -nocase {^\.param\s} $line]} {
            lappend lines $line
        } elseif {[regexp -nocase {^\.include\s+(\S+)$} $line -> include]} {
            set include [string trim $include {"'}]
            if {[regexp $wanted $include]} {
                set path [file join [file dirname $library] $include]
                if {![file isfile $path]} {
                    error "$library: section $section includes $include, which is missing"
                }
                lappend lines ".include $path"
                lappend kept $include
            }
        }
    }
    if {!$found} {
        error "$library: no section .lib $section"
    }
    list $library $lines $kept
}

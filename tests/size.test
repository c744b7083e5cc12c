# Tests of the sizing equations in lib/empis/size.tcl
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases size]
set auto_path [linsert $auto_path 0 [file join $root lib]]
package require empis

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    empis-[file rootname [file tail [info script]]]-[pid]]
file mkdir $scratch
configure {*}$argv -tmpdir $scratch

proc finish {} {
    file delete -force $::scratch
    cleanupTests
}

proc write_file {name text} {
    set path [file join $::scratch $name]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc close_to {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

set tables_folder [file join $root build tables]
set default_design [file join $root designs sampler_0v7 design.tcl]
set mim_cases [file join $root tests cases mim units.tsv]

# design point text of the default point with some keys replaced
proc design_text {args} {
    set text [viewFile $::default_design]
    foreach {key value} $args {
        if {![regsub -line "^(\\s+$key) .*\$" $text "\\1 $value" text]} {
            error "no key $key in the default design point"
        }
    }
    return $text
}

proc point {args} {
    set point [empis::size::read_design [write_file point[incr ::point_count].tcl [design_text {*}$args]]]
    return $point
}
set point_count 0

# A design dict and fixed sizes of the default point
set default [empis::size::read_design $default_design]
set design [dict get $default design]
set fixed [dict get $default fixed]

# Stand-ins that replace one procedure of the sizing for the length of a test
proc with_stub {name arguments body script} {
    rename $name $name.saved
    proc $name $arguments $body
    set failed [catch {uplevel 1 $script} result options]
    rename $name {}
    rename $name.saved $name
    return -options $options $result
}

# design point

test size-1.1 {the default design point reads} -body {
    list [dict get $design vdd] [dict get $fixed unit_w] [dict exists $fixed cs_units]
} -result {0.7 6.75 0}

test size-1.2 {a missing design point fails} -body {
    empis::size::read_design [file join $scratch nothing.tcl]
} -returnCodes error -match glob -result {*nothing.tcl: no such design point}

test size-1.3 {a design point that is not Tcl fails} -body {
    empis::size::read_design [write_file garbled.tcl "array set ::design \{vdd 0.7\n"]
} -returnCodes error -match glob -result {*garbled.tcl: missing close-brace*}

test size-1.4 {a design point without a key fails} -body {
    empis::size::read_design [write_file nokey.tcl [regsub -line {^\s+wire_out_ff .*$} [design_text] ""]]
} -returnCodes error -match glob -result {*nokey.tcl: ::design(wire_out_ff) is missing}

test size-1.5 {a key that is not a number fails} -body {
    point vdd 0.7V
} -returnCodes error -match glob -result {*::design(vdd) is '0.7V', not a number}

test size-1.6 {a fixed size that is missing fails} -body {
    empis::size::read_design [write_file nofixed.tcl [regsub -line {^\s+clamp_l .*$} [design_text] ""]]
} -returnCodes error -match glob -result {*::fixed(clamp_l) is missing}

test size-1.7 {an input range above the supply fails} -body {
    point input_high 0.75
} -returnCodes error -match glob -result {*the input range 0.1 V to 0.75 V must lie inside 0 V to VDD (0.7 V)}

test size-1.8 {a design point may not run commands} -body {
    empis::size::read_design [write_file exec.tcl "exec touch [file join $scratch ran]\n[design_text]"]
} -returnCodes error -match glob -result {*invalid command name "exec"}

test size-1.9 {a gate rise that uses up the track fails} -body {
    point gate_rise_ns 115
} -returnCodes error -match glob -result {*no track window is left*}

# Cs from kT/C

proc mim_tables {} {
    dict create corners {} mim $::mim_cases
}

test size-2.1 {Cs against a hand calculation: 2kT/(OSR vn^2) at 85 C is 342.2 fF for 17 uV} -body {
    set result [empis::size::cs_equation [mim_tables] [dict replace $design noise_target_uvrms 17] $fixed]
    # 2 x 1.380649e-23 x 358.15 / (100 x (17e-6)^2) = 3.42200e-13 F; a 6.75 um unit at
    # cap low is 1.78e-15 x 6.805^2 = 82.428 fF, so 4.15 units round up to 5
    list [format %.4g [dict get $result needed]] [format %.4g [dict get $result unit]] [dict get $result units] \
        [format %.2f [dict get $result noise_uvrms]]
} -result {3.422e-13 8.243e-14 5 15.49}

test size-2.2 {Cs just under four units takes four, just over takes five} -body {
    # noise target for exactly four low units: sqrt(2kT/(OSR 4 Cu))
    set unit [empis::table::mim_unit $mim_cases low 6.75]
    set exact [expr {sqrt(2 * 1.380649e-23 * 358.15 / (100 * 4 * $unit)) * 1e6}]
    set above [dict get [empis::size::cs_equation [mim_tables] [dict replace $design noise_target_uvrms [expr {$exact * 1.001}]] $fixed] units]
    set below [dict get [empis::size::cs_equation [mim_tables] [dict replace $design noise_target_uvrms [expr {$exact * 0.999}]] $fixed] units]
    list $above $below
} -result {4 5}

test size-2.3 {a noise target twice as strict takes four times the capacitance} -body {
    set strict [dict get [empis::size::cs_equation [mim_tables] \
        [dict replace $design noise_target_uvrms [expr {[dict get $design noise_target_uvrms] / 2.0}]] $fixed] needed]
    set plain [dict get [empis::size::cs_equation [mim_tables] $design $fixed] needed]
    format %.3f [expr {$strict / $plain}]
} -result 4.000

test size-2.4 {a missing capacitor table fails} -body {
    empis::size::cs_equation [dict create corners {} mim [file join $scratch none.tsv]] $design $fixed
} -returnCodes error -match glob -result {*none.tsv: no such table}

# charge balance, with a linear stand-in for the gate charge

# Q = Cp VGS + Cpg Vin with Cp 60 fF and Cpg 50 fF
proc linear_charge {tables design fixed corner vin vgs} {
    dict create linear [expr {60e-15 * $vgs + 50e-15 * $vin}]
}
rename empis::size::vgs_ceiling empis::size::vgs_ceiling.tables
proc empis::size::vgs_ceiling {tables corner} {
    if {$tables eq ""} {
        return 1.4
    }
    empis::size::vgs_ceiling.tables $tables $corner
}

test size-3.1 {the start VGS solves the plain expression (Cb VDD - Cpg Vin)/(Cb + Cp)} -body {
    with_stub empis::size::node_charge {tables design fixed corner vin vgs} {linear_charge $tables $design $fixed $corner $vin $vgs} {
        # (900 x 0.7 - 50 x 0.6) / (900 + 60) = 0.625 V
        format %.5f [empis::size::start_vgs {} $design $fixed {tt 27} 0.6 900e-15]
    }
} -result 0.62500

test size-3.2 {VGS falls as the input rises, by Cpg/(Cb + Cp) a volt} -body {
    with_stub empis::size::node_charge {tables design fixed corner vin vgs} {linear_charge $tables $design $fixed $corner $vin $vgs} {
        set low [empis::size::start_vgs {} $design $fixed {tt 27} 0.1 900e-15]
        set high [empis::size::start_vgs {} $design $fixed {tt 27} 0.6 900e-15]
        format %.5f [expr {($high - $low) / 0.5}]
    }
} -result -0.05208

test size-3.3 {Cb that gives the target is the expression turned round, (Cp VGS + Cpg Vin)/(VDD - VGS)} -body {
    with_stub empis::size::node_charge {tables design fixed corner vin vgs} {linear_charge $tables $design $fixed $corner $vin $vgs} {
        with_stub empis::size::clamp_leakage {tables design fixed corner top} {return 0.0} {
            # (60 x 0.595 + 50 x 0.6) / (0.7 - 0.595) = 625.7 fF
            format %.1f [expr {[dict get [empis::size::cb_needed {} $design $fixed {tt 27} 0.6] cb] * 1e15}]
        }
    }
} -result 625.7

test size-3.4 {leakage raises the Cb needed: 100 nA for 113 ns} -body {
    with_stub empis::size::node_charge {tables design fixed corner vin vgs} {linear_charge $tables $design $fixed $corner $vin $vgs} {
        with_stub empis::size::clamp_leakage {tables design fixed corner top} {return 100e-9} {
            set result [empis::size::cb_needed {} $design $fixed {tt 27} 0.6]
            # the droop is 100 nA x 113 ns / (Cb + 60 fF)
            set droop [expr {[dict get $result start] - 0.595}]
            set expected [expr {100e-9 * 113e-9 / ([dict get $result cb] + 60e-15)}]
            list [expr {$droop > 0.01}] [close_to $droop $expected 1e-3]
        }
    }
} -result {1 1}

test size-3.5 {a target that the droop pushes above VDD names the Cb equation and the corner} -body {
    with_stub empis::size::node_charge {tables design fixed corner vin vgs} {linear_charge $tables $design $fixed $corner $vin $vgs} {
        with_stub empis::size::clamp_leakage {tables design fixed corner top} {return 2e-6} {
            empis::size::cb_needed {} $design $fixed {fs 85} 0.6
        }
    }
} -returnCodes error -match glob -result {Cb equation: at fs 85 C, cap low the boosted VGS cannot end track at 0.595 V*}

test size-3.6 {a gate charge larger than Cb holds is an error, never a negative VGS} -body {
    with_stub empis::size::node_charge {tables design fixed corner vin vgs} {linear_charge $tables $design $fixed $corner $vin $vgs} {
        empis::size::start_vgs {} $design $fixed {ss -40} 0.6 40e-15
    }
} -returnCodes error -match glob -result {Cb equation: at ss -40 C and an input of 0.600 V the gate charge exceeds what Cb holds*}

test size-3.7 {a boosted node above the tables' grid is an error} -body {
    with_stub empis::size::node_charge {tables design fixed corner vin vgs} {linear_charge $tables $design $fixed $corner $vin $vgs} {
        with_stub empis::size::vgs_ceiling {tables corner} {return 1.0} {
            empis::size::start_vgs {} $design $fixed {ss -40} 0.6 900e-15
        }
    }
} -returnCodes error -match glob -result {Cb equation: at ss -40 C and an input of 0.600 V the boosted node would pass 1.00 V*}

# the worst corner of the Cb and width equations, in both orders

proc two_corner_tables {} {
    dict create corners {{tt 27} {fs 85}} mim $::mim_cases
}

foreach {case first second expected} {
    4.1 700e-15 500e-15 {tt 27}
    4.2 500e-15 700e-15 {fs 85}
} {
    test size-$case "the corner that needs the larger Cb decides ($first, $second)" -body {
        with_stub empis::size::cb_needed {tables design fixed corner vin} [list \
                if {$corner eq {tt 27}} [list return [dict create cb $first start 0.6 target 0.595]] \
                else [list return [dict create cb $second start 0.6 target 0.595]]] {
            set result [empis::size::cb_equation [two_corner_tables] $design $fixed]
            list [dict get $result corner] [dict get $result units]
        }
    } -result [list $expected [expr {int(ceil((max($first, $second) - 63.8e-15) / 82.42784e-15))}]]
}

test size-4.3 {Cb beyond cb_units_max names the equation and the corner} -body {
    with_stub empis::size::cb_needed {tables design fixed corner vin} {return [dict create cb 5e-12 start 0.6 target 0.595]} {
        empis::size::cb_equation [two_corner_tables] $design $fixed
    }
} -returnCodes error -match glob -result {Cb equation: 60 units are needed at tt 27 C, cap low, more than cb_units_max (48)}

# 780 fF and 800 fF both round to 9 units
foreach {case corners} {4.4 {{tt 27} {fs 85}} 4.5 {{fs 85} {tt 27}}} {
    test size-$case "of two corners that round to the same units the larger Cb decides ($corners)" -body {
        with_stub empis::size::cb_needed {tables design fixed corner vin} {
            set cb [expr {$corner eq {fs 85} ? 800e-15 : 780e-15}]
            return [dict create cb $cb start 0.6 target 0.595]
        } {
            set result [empis::size::cb_equation [dict create corners $corners mim $mim_cases] $design $fixed]
            list [dict get $result corner] [dict get $result units] [lmap row [dict get $result rows] {lindex $row 1}]
        }
    } -result {{fs 85} 9 {9 9}}
}

proc settling_stub {slow_corner} {
    list if "\$corner eq {$slow_corner} && \$cap eq {low} && \$vin > 0.59" \
        {return [dict create vgs 0.6 ron_um 60e3 ron 15e3 bottom 1e3 gb 1.3 load 0.47e-12 tau 7e-9]} \
        else {return [dict create vgs 0.65 ron_um 20e3 ron 5e3 bottom 1e3 gb 1.3 load 0.47e-12 tau 3e-9]}
}

foreach {case slow} {5.1 {tt 27} 5.2 {fs 85}} {
    test size-$case "the corner that needs the wider switch decides ($slow slow)" -body {
        with_stub empis::size::settling {tables design fixed corner cap vin} [settling_stub $slow] {
            set result [empis::size::width_equation [two_corner_tables] $design [dict replace $fixed main_w 2 cs_units 5 cb_units 10]]
            list [dict get $result corner] [dict get $result cap] [dict get $result fingers] [dict get $result main_w]
        }
    } -result [list $slow low 2 4]
}

test size-5.3 {the width needed against a hand calculation} -body {
    # tau 9.7325 ns on 0.47 pF leaves 20.708 kOhm, less 1 kOhm of bottom switch,
    # so 60 kOhm um needs 3.0445 um
    set tau [expr {[dict get [empis::size::tau_design $design] design_ns] * 1e-9}]
    format %.4f [empis::size::width_needed $design {ron_um 60e3 bottom 1e3 load 0.47e-12} {fs -40} low 0.6 $tau]
} -result 3.0445

test size-5.4 {a bottom-plate switch that alone uses up tau names the width equation and the corner} -body {
    empis::size::width_needed $design {ron_um 60e3 bottom 21e3 load 0.47e-12} {fs -40} low 0.6 9.7325e-9
} -returnCodes error -match glob -result {width equation: at fs -40 C, cap low and an input of 0.600 V the bottom-plate switch alone*}

test size-5.5 {a width beyond main_w_max names the equation and the corner} -body {
    with_stub empis::size::settling {tables design fixed corner cap vin} {return [dict create vgs 0.5 ron_um 900e3 ron 1e5 bottom 1e3 gb 1.3 load 0.47e-12 tau 5e-8]} {
        empis::size::width_equation [two_corner_tables] $design [dict replace $fixed main_w 2 cs_units 5 cb_units 10]
    }
} -returnCodes error -match glob -result {width equation: 45.7 um is needed at tt 27 C, cap low and an input of 0.100 V, more than main_w_max (40 um)}

test size-5.8 {a width that needs fewer fingers than it has ends the loop there} -body {
    with_stub empis::size::width_equation {tables design fixed} {
        set next [expr {[dict get $fixed main_w] == 2 ? 4 : 2}]
        return [dict create main_w $next fingers [expr {$next / 2}] width $next corner {tt 27} cap low vin 0.6 rows {}]
    } {
        with_stub empis::size::cb_equation {tables design fixed} {return [dict create units 10 corner {tt 27} rows {} unit 82e-15 vin 0.6]} {
            set result [empis::size::iterate [two_corner_tables] $design $fixed]
            list [dict get $result sizes main_w] [dict get $result sizes main_fingers] [llength [dict get $result history]]
        }
    }
} -result {4 2 2}

test size-5.6 {the design tau against a hand calculation: 108 ns / ln(1e4) x 0.83} -body {
    set tau [empis::size::tau_design $design]
    list [format %.3f [dict get $tau bound_ns]] [format %.3f [dict get $tau design_ns]]
} -result {11.726 9.733}

test size-5.7 {a width that keeps growing stops at the count limit} -body {
    with_stub empis::size::width_equation {tables design fixed} {
        set next [expr {[dict get $fixed main_w] + 2}]
        return [dict create main_w $next fingers [expr {$next / 2}] width $next corner {tt 27} cap low vin 0.6 rows {}]
    } {
        with_stub empis::size::cb_equation {tables design fixed} {return [dict create units 10 corner {tt 27} rows {} unit 82e-15 vin 0.6]} {
            empis::size::iterate [two_corner_tables] $design $fixed
        }
    }
} -returnCodes error -match glob -result {width and Cb did not settle in 30 iterations*}

# terminal voltages

set ranges [empis::size::net_ranges $design 1.35]

test size-6.1 {the default ranges pass with the doubled clock as the greatest, 1.4 V} -body {
    set result [empis::size::terminal_check $empis::size::devices $ranges 1.8]
    list [dict get $result value] [dict get $result name] [dict get $result pair]
} -result {1.4 INV4_P dg}

test size-6.2 {a pair just past the limit fails, one at it passes} -body {
    set devices {top A nfet {X VSS VSS VSS}}
    set at [dict get [empis::size::terminal_check $devices [dict replace $ranges X {0.0 1.8}] 1.8] value]
    set past [catch {empis::size::terminal_check $devices [dict replace $ranges X {0.0 1.8001}] 1.8} message]
    list $at $past $message
} -result {1.8 1 {terminal check: top A can see 1.800 V across dg, above 1.80 V}}

foreach {case order expected} {
    6.3 {A B} B
    6.4 {B A} B
} {
    test size-$case "the greatest pair wins in either order ($order)" -body {
        set device(A) {top A nfet {G VSS VSS VSS}}
        set device(B) {top B nfet {CDT VSS VSS VSS}}
        set devices [concat $device([lindex $order 0]) $device([lindex $order 1])]
        dict get [empis::size::terminal_check $devices $ranges 1.8] name
    } -result $expected
}

test size-6.5 {a net with no range fails} -body {
    empis::size::terminal_check {top A nfet {NOWHERE VSS VSS VSS}} $ranges 1.8
} -returnCodes error -result {terminal check: net NOWHERE of top A has no voltage range}

test size-6.6 {a device with the wrong count of nets fails} -body {
    empis::size::terminal_check {top A nfet {G VSS VSS}} $ranges 1.8
} -returnCodes error -result {terminal check: top A has 3 nets, a nfet has 4}

test size-6.7 {the bound of a pair is the widest difference of the two ranges, either way} -body {
    set wide [dict replace $ranges X {0.5 1.2} Y {-0.3 0.2}]
    list [dict get [empis::size::terminal_check {top A nfet {X Y VSS VSS}} $wide 1.8] value] \
        [dict get [empis::size::terminal_check {top A nfet {Y X VSS VSS}} $wide 1.8] value]
} -result {1.5 1.5}

# the device list of the sizing is the schematic's

proc netlist_devices {path} {
    set devices {}
    set cell ""
    foreach line [split [viewFile $path] \n] {
        if {[regexp {^\.subckt\s+(\S+)} $line -> cell]} {
            continue
        }
        if {[regexp {^\.ends} $line]} {
            set cell ""
            continue
        }
        if {$cell eq "" || ![regexp {^X(\S+)\s+(.*)$} $line -> name rest]} {
            continue
        }
        set fields [split [regsub -all {\s+} [string trim $rest] " "] " "]
        set model [lsearch -inline -glob $fields sky130_fd_pr__*]
        if {$model eq ""} {
            continue
        }
        set count [expr {[string match *cap_mim* $model] ? 2 : 4}]
        lappend devices [list $cell $name [lrange $fields 0 [expr {$count - 1}]]]
    }
    lsort $devices
}

test size-7.1 {every device and net of the sizing's list is in the schematic netlist and back} -body {
    set drawn [netlist_devices [file join $root build netlist sampler.spice]]
    set listed {}
    foreach {cell name kind nets} $empis::size::devices {
        lappend listed [list $cell $name $nets]
    }
    set listed [lsort $listed]
    list [llength $drawn] [expr {$drawn eq $listed}]
} -result {37 1}

# the clamp's off-current

test size-8.1 {the clamp leakage meets its table column at 0.25 V and 0.7 V across, and is zero at 0 V} -body {
    set tables [empis::size::load_tables $tables_folder $design $fixed]
    set corner {fs 85}
    set handle [dict get $tables clamp $corner]
    set width [dict get $fixed clamp_w]
    set at_quarter [empis::size::clamp_leakage $tables $design $fixed $corner 0.95]
    set at_supply [empis::size::clamp_leakage $tables $design $fixed $corner 1.4]
    list [close_to $at_quarter [expr {$width * [empis::table::lookup $handle ioff_0v25_a_um 0.95 0.0 0.0]}] 1e-9] \
        [close_to $at_supply [expr {$width * [empis::table::lookup $handle ioff_0v7_a_um 1.4 0.0 0.0]}] 1e-9] \
        [empis::size::clamp_leakage $tables $design $fixed $corner 0.7]
} -result {1 1 0.0}

test size-8.3 {below 0.25 V the clamp leakage against a hand calculation with DIBL} -body {
    set tables [empis::size::load_tables $tables_folder $design $fixed]
    # fs 85 C, L 0.5 um: 14.406 nA/um at 0.25 V and 22.710 nA/um at 0.7 V give a
    # log slope of 1.0115 /V. At 0.05 V, 14.406 x exp(-0.2023) x (1 - exp(-0.05/0.030865))
    # / (1 - exp(-0.25/0.030865)) = 9.443 nA/um, times 8 um
    format %.1f [expr {[empis::size::clamp_leakage $tables $design $fixed {fs 85} 0.75] * 1e9}]
} -result 75.5

# start VGS on the tables, and Cb turned round, agree

test size-8.2 {the Cb needed gives back its start VGS when the balance is solved forward} -body {
    set tables [empis::size::load_tables $tables_folder $design $fixed]
    set sizes [dict replace $fixed main_w 4 main_fingers 2 cs_units 5 cb_units 10]
    set needed [empis::size::cb_needed $tables $design $sizes {fs -40} 0.6]
    set forward [empis::size::start_vgs $tables $design $sizes {fs -40} 0.6 [dict get $needed cb]]
    expr {abs($forward - [dict get $needed start]) < 1e-4}
} -result 1


# a design point of its own at 0.8 V and 2 MHz

set other [file join $root tests cases sampler_0v8 design.tcl]

proc sizes_of {path} {
    set interpreter [interp create -safe]
    $interpreter eval [viewFile $path]
    set values [$interpreter eval {array get ::size}]
    interp delete $interpreter
    return $values
}

test size-9.1 {the 0.8 V, 2 MHz design point is sized, and its sizes move as the equations say} -body {
    set folder [file join $scratch other]
    exec [info nameofexecutable] [file join $root bin empis] size $other -tables $tables_folder -out $folder
    array set other_size [sizes_of [file join $folder sizes.tcl]]
    array set base_size [sizes_of [file join $root designs sampler_0v7 sizes.tcl]]
    set low [dict get [empis::size::read_design $other] design]
    set base [empis::size::tau_design $design]
    set slow [empis::size::tau_design $low]
    # the same noise target, OSR and temperature give the same Cs; a track
    # window 233/108 as long and a higher VGS need no wider a switch; a track
    # twice as long leaks more charge, which needs no less Cb
    list [expr {$other_size(cs_units) == $base_size(cs_units)}] \
        [expr {$other_size(main_w) <= $base_size(main_w)}] \
        [expr {$other_size(cb_units) >= $base_size(cb_units)}] \
        [format %.4f [expr {[dict get $slow bound_ns] / [dict get $base bound_ns]}]] \
        [file isfile [file join $folder sizing.md]] [file isfile [file join $folder predictions.tcl]]
} -result {1 1 1 2.1574 1 1}

test size-9.2 {a supply at which the switch cannot settle names the equation and the corner, and writes nothing} -body {
    set text [viewFile $other]
    foreach {key value} {vdd 0.45 vcm 0.225 input_low 0.05 input_high 0.4} {
        regsub -line "^(\\s+$key) .*\$" $text "\\1 $value" text
    }
    set path [write_file low/design.tcl $text]
    set folder [file join $scratch low_out]
    set status [catch {exec [info nameofexecutable] [file join $root bin empis] size $path -tables $tables_folder -out $folder} message]
    list $status [regexp {(Cb|width) equation: .*(tt|ss|ff|sf|fs) -?[0-9]+ C} $message] [file exists [file join $folder sizes.tcl]]
} -result {1 1 0}

test size-9.3 {a missing table names the sweep that builds it} -body {
    empis::size::load_tables [file join $scratch no_tables] $design $fixed
} -returnCodes error -match glob -result {missing table *no_tables/nfet_01v8_lvt/w2um/0.35um_tt_-40C.tsv (empis sweep -device nfet_01v8_lvt -l 0.35 -w 2 builds it)}

# the boost-current estimate

test size-10.1 {a device wider than the finger limit is split into equal fingers, whole or not} -body {
    set limit [dict create finger_w_max 5]
    list [empis::size::finger_width $limit 9] [empis::size::finger_width $limit 5] \
        [empis::size::finger_width $limit 5.01] [empis::size::finger_width $limit 0.84] \
        [empis::size::finger_width [dict create finger_w_max 2.5] 6]
} -result {4.5 5.0 2.51 0.84 2.0}

test size-10.2 {the phases of the default point: 115 ns of track and 115 ns of PH2 in 250 ns} -body {
    lmap {name fraction} [empis::size::phase_fractions $design] {format "%s %.2f" $name $fraction}
} -result {{track 0.46} {hold 0.54} {ph2 0.46} {no_ph2 0.54} {gaps 0.08}}

test size-10.3 {the design point's tables: the main finger at every corner and each estimate device once at fs 85 C} -body {
    set sweeps [empis::size::sweeps $design $fixed]
    set finger [lsearch -all -inline -glob $sweeps {-device nfet_01v8_lvt -l 0.35 -w 2 *}]
    set hot [lsearch -all -inline -glob $sweeps {* -corner fs -temp 85}]
    list [llength $sweeps] [llength $finger] [llength [lsort -unique $sweeps]] \
        [expr {{-device pfet_01v8_lvt -l 0.35 -w 4.5 -corner fs -temp 85} in $hot}] \
        [expr {{-device pfet_01v8_lvt -l 1 -w 0.42 -corner fs -temp 85} in $hot}]
} -result {29 15 29 1 1}

test size-10.4 {empis size -sweeps prints the same list and sizes nothing} -body {
    set folder [file join $scratch sweeps_out]
    set text [exec [info nameofexecutable] [file join $root bin empis] size $default_design -sweeps -out $folder]
    list [expr {[split $text \n] eq [empis::size::sweeps $design $fixed]}] [file exists $folder]
} -result {1 0}

test size-10.5 {a missing table of the estimate names the sweep that builds it} -body {
    empis::size::estimate_tables [file join $scratch no_tables] $design $fixed
} -returnCodes error -match glob -result {missing table *no_tables/*/w*um/*_fs_85C.tsv (empis sweep -device * -l * -w * -corner fs -temp 85 builds it)}

# parts of the estimate of the default point, against the tables and hand sums
set estimate_tables [empis::size::load_tables $tables_folder $design $fixed]
set estimate_handles [empis::size::estimate_tables $tables_folder $design $fixed]
set estimate_sizes [dict replace $fixed main_w 4 main_fingers 2 cs_units 4 cb_units 10]
set estimate [empis::size::boost_current $estimate_tables $estimate_handles $design $estimate_sizes]
proc part {estimate name} {
    foreach {part kind amps text} [dict get $estimate parts] {
        if {$part eq $name} {
            return $amps
        }
    }
    error "no part $name"
}

test size-10.6 {INV1_P leaks for the 46 % of track from two 4.5 um fingers at VSG = 0 and VSD = VDD} -body {
    set handle [empis::table::load [empis::table::path $tables_folder pfet_01v8_lvt 0.35 fs 85 4.5]]
    set hand [expr {0.46 * 9 * [empis::table::lookup $handle ioff_0v7_a_um 0.7 0.0 0.0]}]
    empis::table::free $handle
    close_to [part $estimate leak_INV1_P] $hand 1e-9
} -result 1

test size-10.7 {the doubler draws 2 Cd (2 VDD - GB) a period, Cd at the low capacitor corner} -body {
    set cd [expr {6 * [empis::size::unit_cap $estimate_tables $fixed low]}]
    set gb [empis::size::doubled_clock $estimate_tables $design $estimate_sizes {fs 85} low]
    close_to [part $estimate doubler] [expr {2 * 4e6 * $cd * (1.4 - $gb)}] 1e-9
} -result 1

test size-10.8 {the doubled clock with Cd alone and no load is 2 VDD, and the allowance lowers it by Cd/(Cd + C)} -body {
    set bare [dict replace $design wire_doubler_ff 0.0]
    set with [empis::size::doubled_clock $estimate_tables $design $estimate_sizes {fs 85} low]
    set without [empis::size::doubled_clock $estimate_tables $bare $estimate_sizes {fs 85} low]
    set cd [expr {6 * [empis::size::unit_cap $estimate_tables $fixed low]}]
    # without the allowance 1.4 V = GB (Cd + Cg)/Cd, so Cg = Cd (1.4/GB - 1)
    set gates [expr {$cd * (1.4 / $without - 1.0)}]
    list [expr {$without < 1.4}] [close_to $with [expr {1.4 * $cd / ($cd + $gates + 75.5e-15)}] 0.01]
} -result {1 1}

test size-10.9 {seven driven clock nets carry the wiring allowance once a period, and CDB its own} -body {
    list [close_to [part $estimate wiring_clocks] [expr {4e6 * 7 * 18.6e-15 * 0.7}] 1e-9] \
        [close_to [part $estimate wiring_CDB] [expr {4e6 * 72.3e-15 * 0.7}] 1e-9]
} -result {1 1}

test size-10.10 {the total is the sum of its parts, about two thirds of it from charge at the default point} -body {
    set sum 0.0
    set charge 0.0
    foreach {name kind amps text} [dict get $estimate parts] {
        set sum [expr {$sum + $amps}]
        if {$kind eq "charge"} {
            set charge [expr {$charge + $amps}]
        }
    }
    list [close_to [dict get $estimate total] $sum 1e-12] [expr {$charge / $sum > 0.3 && $charge / $sum < 0.7}] \
        [dict get $estimate corner] [dict get $estimate cap]
} -result {1 1 {fs 85} low}

test size-10.11 {twice the clock doubles every charge part and leaves every leakage part alone} -body {
    set fast [dict replace $design clock_hz 8e6 ph1_fall_ns 57.5 ph2_rise_ns 62.5 ph2_fall_ns 120]
    set twice [empis::size::boost_current $estimate_tables $estimate_handles $fast $estimate_sizes]
    set ratios {charge {} leakage {}}
    foreach {name kind amps text} [dict get $estimate parts] {
        if {$amps > 0} {
            dict lappend ratios $kind [format %.3f [expr {[part $twice $name] / $amps}]]
        }
    }
    dict map {kind values} $ratios {lsort -unique $values}
} -result {charge 2.000 leakage 1.000}

foreach corner [dict get $estimate_tables corners] {
    foreach role {main nfet pfet clamp connect} {
        empis::table::free [dict get $estimate_tables $role $corner]
    }
}
dict for {geometry handle} $estimate_handles {
    empis::table::free $handle
}

finish

# Predictions of a sizing held against ngspice runs of the sized circuit

namespace eval empis::predict {
    variable usage {usage: empis predict -design FILE -sizing DIR -netlist FILE -out DIR ?-jobs N? ?-kit KIT?

Runs the sized sampler in ngspice at the corners that DIR/predictions.tcl
names and holds each prediction against the run: Ron of the main switch, the
track time constant and the boosted VGS. The table goes to OUT/predictions.md
and to stdout, and the command fails when a comparison misses its bound.

  -design FILE   design point (array ::design), with the wiring allowance
  -sizing DIR    output folder of empis size (sizes.tcl, predictions.tcl)
  -netlist FILE  schematic netlist of the sampler, drawn with the sizes of DIR
  -out DIR       run folders and predictions.md
  -jobs N        runs at a time (default: the number of cores)
  -kit KIT       process kit under PDK_ROOT (default: sky130A)}

    # Every run is this many clock periods long, enough for Cb to settle at
    # a DC input, and every figure is read in the last period.
    variable periods 8
    variable points 1000

    variable ron_bound 0.20
    variable tau_bound 0.20
    variable vgs_bound 0.010

    # Ron is read 10 ns and VGS 2 ns before the PH1 falling edge (its VDD/2
    # crossing), where the boost bench reads VGS.
    variable ron_lead 10e-9
    variable vgs_lead 2e-9
    variable vds_limit 1e-3

    # The time constant is fitted from where V(inp) - V(sp) has fallen to
    # 20 % of its value at the PH1 rise, the gate has risen to within 1 % of
    # its final VGS and the body is back within 1 mV of the input, down to
    # 0.02 % of the step. The gate's rise lifts the main switch's body above
    # its source, and the body takes 10 ns to 15 ns to come back, during
    # which Ron is lower than the settled Ron that the prediction is for.
    # The two halves of the window must agree within 10 %. The tau run uses
    # reltol 1e-6, so that 0.02 % of the step (50 uV) is well above the
    # solver's error.
    variable fit_from 0.2
    variable fit_to 0.0002
    variable fit_points 200
    variable halves_limit 0.10
    variable gate_margin 0.01
    variable body_margin 1e-3

    # Wiring allowance: subckt, the two nodes, the design key and the name
    # of the bench capacitor
    variable wiring {
        bootstrap_switch G   VSS wire_gate_fixed_ff  CWIRE_GATE_FIXED
        bootstrap_switch G   BD  wire_gate_follow_ff CWIRE_GATE_FOLLOW
        bootstrap_switch CBT VSS wire_top_fixed_ff   CWIRE_TOP_FIXED
        bootstrap_switch CBT CBB wire_top_follow_ff  CWIRE_TOP_FOLLOW
        sampler          SP  VSS wire_out_ff         CWIRE_SP
        sampler          SN  VSS wire_out_ff         CWIRE_SN
        sampler          GB  VSS wire_doubler_ff     CWIRE_GB
    }

    variable design_keys {vdd vcm clock_hz ph1_rise_ns ph1_fall_ns ph2_rise_ns ph2_fall_ns edge_ns}
    variable prediction_keys {
        ron_process ron_temp ron_cap ron_vin ron_ohm
        tau_process tau_temp tau_cap tau_vin tau_ns
        vgs_process vgs_temp vgs_cap vgs_vin vgs_v
    }

    # predictions that the sign-off's noise and boost benches hold (empis figures), not these runs
    variable other_keys {noise_temp noise_cap noise_uvrms current_process current_temp current_cap current_ua}
    variable cap_corners {nom low high}

    # Sized values that the schematic writes into the netlist, besides the
    # main switch: subckt, instance, then W, L and m as a size key or as the
    # value that the schematic draws. The sizing assumes the drawn values too.
    variable drawn {
        sampler          INV1_P  inv1_p_w        inv1_p_l        1
        sampler          INV1_N  inv1_n_w        0.35            1
        sampler          INV2_P  inv2_p_w        inv2_p_l        1
        sampler          INV2_N  inv2_n_w        0.35            1
        sampler          INV3_P  inv3_p_w        inv3_p_l        1
        sampler          INV3_N  inv3_n_w        0.35            1
        sampler          INV7_P  inv7_p_w        inv7_p_l        1
        sampler          INV7_N  inv7_n_w        0.35            1
        sampler          NANDP1  nand_p_w        nand_p_l        1
        sampler          NANDP2  nand_keeper_w   nand_keeper_l   1
        sampler          NANDN1  nand_n_w        0.35            1
        sampler          NANDN2  nand_n_w        0.35            1
        sampler          INV4_P  inv4_p_w        0.35            1
        sampler          INV4_N  inv4_n_w        0.35            1
        sampler          CD      unit_w          unit_w          cd_units
        sampler          DCLAMP  doubler_clamp_w doubler_clamp_l 1
        sampler          DUP     doubler_up_w    doubler_up_l    1
        sampler          DDOWN   doubler_down_w  0.35            1
        sampler          BOTP    bottom_w        0.35            1
        sampler          BOTN    bottom_w        0.35            1
        sampler          CSP     unit_w          unit_w          cs_units
        sampler          CSN     unit_w          unit_w          cs_units
        bootstrap_switch CLAMP   clamp_w         clamp_l         1
        bootstrap_switch CONN    connect_w       connect_l       1
        bootstrap_switch HELP    helper_w        0.35            1
        bootstrap_switch CB      unit_w          unit_w          cb_units
        bootstrap_switch PLATE   plate_w         0.35            1
        bootstrap_switch BODYT   body_w          0.35            1
        bootstrap_switch RECH    recharge_w      0.35            1
        bootstrap_switch BODYH   body_w          0.35            1
        bootstrap_switch DISU    discharge_w     0.35            1
        bootstrap_switch DISL    discharge_w     0.35            1
        bootstrap_switch NORP1   nor_p_w         0.35            1
        bootstrap_switch NORP2   nor_p_w         0.35            1
        bootstrap_switch NORN1   nor_n_w         0.35            1
        bootstrap_switch NORN2   nor_n_w         0.35            1
    }

    # The wrdata reader of the bench post-processors. It is sourced on first
    # use, because the planted-patch tests run empis size from a copy of bin
    # and lib alone.
    variable reader [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] \
        benches wrdata.tcl]
}

proc empis::predict::usage_error {message} {
    variable usage
    return -code error -errorcode {EMPIS USAGE} "predict: $message\n$usage"
}

proc empis::predict::command {arguments} {
    set known {-design -sizing -netlist -out -jobs -kit}
    set kit sky130A
    set jobs [empis::cli::cores]
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments option]
        if {$option in {-help --help -h}} {
            puts $empis::predict::usage
            return
        }
        if {$option ni $known} {
            usage_error "unknown option '$option' (known: [join $known {, }], -help)"
        }
        if {[llength $arguments] == 0} {
            usage_error "$option needs a value"
        }
        set arguments [lassign $arguments value]
        set [string range $option 1 end] $value
    }
    foreach name {design sizing netlist out} {
        if {![info exists $name] || [set $name] eq ""} {
            usage_error "-$name is required"
        }
    }
    if {![string is integer -strict $jobs] || $jobs < 1} {
        usage_error "-jobs '$jobs' is not a positive whole number"
    }
    if {$kit ni [empis::kit::known_kits]} {
        usage_error "unknown kit '$kit' (known: [join [empis::kit::known_kits] {, }])"
    }

    set start [clock milliseconds]
    file delete [file join $out predictions.md]
    load_reader
    set inputs [load $design $sizing $netlist]
    set measured [simulate $inputs $out $jobs $kit]
    set rows [comparisons [dict get $inputs predictions] $measured]
    set text [report $rows $measured [dict create design $design sizing $sizing netlist $netlist kit $kit]]
    write_file [file join $out predictions.md] $text
    puts -nonewline $text
    puts [format "empis predict: %d runs in %s, %.1f s wall, %d jobs" \
        [dict size $measured] $out [expr {([clock milliseconds] - $start) / 1000.0}] $jobs]

    set missed [lmap row $rows {
        if {[lindex $row end] eq "pass"} continue
        format "%s at %s (%s) %s" [lindex $row 0] [lindex $row 2] [lindex $row 1] \
            [expr {[lindex $row end] eq "MISS" ? "missed" : "not measured"}]
    }]
    if {[llength $missed] > 0} {
        error "[llength $missed] of [llength $rows] comparisons did not pass: [join $missed {, }]"
    }
}

# Inputs

interp alias {} empis::predict::read_file {} empis::sweep::read_file
interp alias {} empis::predict::write_file {} empis::sweep::write_file

# The array that a Tcl file sets, read in a safe interpreter so that the file
# can do nothing else
proc empis::predict::read_array {path name} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set text [read_file $path]
    set interpreter [interp create -safe]
    set failed [catch {$interpreter eval $text} message]
    if {!$failed && ![$interpreter eval [list array exists ::$name]]} {
        set failed 1
        set message "it sets no array ::$name"
    }
    if {!$failed} {
        set values [$interpreter eval [list array get ::$name]]
    }
    interp delete $interpreter
    if {$failed} {
        error "$path: $message"
    }
    return $values
}

# Tcl reads inf and an overflowing figure such as 1e400 as a double
proc empis::predict::number {value} {
    expr {[string is double -strict $value] && $value == $value
        && abs(double($value)) <= 1.7976931348623157e308}
}

proc empis::predict::load {design_path sizing netlist_path} {
    set design [check_design $design_path [read_array $design_path design]]
    set predictions [check_predictions [file join $sizing predictions.tcl] $design]
    set sizes [read_array [file join $sizing sizes.tcl] size]

    if {![file isfile $netlist_path]} {
        error "$netlist_path: no such file"
    }
    set text [read_file $netlist_path]
    set switch [main_switch $netlist_path $text]
    check_sizes [file join $sizing sizes.tcl] $sizes $switch $netlist_path
    check_devices [file join $sizing sizes.tcl] $sizes $netlist_path $text
    dict create design $design predictions $predictions switch $switch \
        netlist [wired_netlist $netlist_path $text $design_path $design]
}

proc empis::predict::check_design {path design} {
    variable design_keys
    variable wiring
    set keys $design_keys
    foreach {subckt node other key name} $wiring {
        lappend keys $key
    }
    foreach key $keys {
        if {![dict exists $design $key]} {
            error "$path: no $key in ::design"
        }
        if {![number [dict get $design $key]]} {
            error "$path: $key is '[dict get $design $key]', not a number"
        }
    }
    foreach {subckt node other key name} $wiring {
        if {[dict get $design $key] < 0} {
            error "$path: $key is [dict get $design $key], a negative capacitance"
        }
    }
    foreach key $design_keys {
        set $key [dict get $design $key]
    }
    if {!($vdd > 0) || !($clock_hz > 0) || !($edge_ns > 0)} {
        error "$path: vdd, clock_hz and edge_ns must be positive"
    }
    if {!($vcm > 0 && $vcm < $vdd)} {
        error "$path: vcm $vcm is not inside the supply"
    }
    set period_ns [expr {1e9 / $clock_hz}]
    if {!(0 <= $ph1_rise_ns && $ph1_rise_ns + $edge_ns < $ph1_fall_ns
            && $ph1_fall_ns + $edge_ns <= $ph2_rise_ns
            && $ph2_rise_ns + $edge_ns < $ph2_fall_ns
            && $ph2_fall_ns + $edge_ns <= $period_ns)} {
        error "$path: the phases do not follow each other inside one period of $period_ns ns"
    }
    return $design
}

proc empis::predict::check_predictions {path design} {
    variable prediction_keys
    variable other_keys
    variable cap_corners
    set values [read_array $path prediction]
    foreach key [dict keys $values] {
        if {$key ni $prediction_keys && $key ni $other_keys} {
            error "$path: unknown key '$key' in ::prediction"
        }
    }
    foreach key $prediction_keys {
        if {![dict exists $values $key]} {
            error "$path: no $key in ::prediction"
        }
    }
    set vdd [dict get $design vdd]
    set vcm [dict get $design vcm]

    foreach quantity {ron tau vgs} {
        set process [dict get $values ${quantity}_process]
        if {$process ni $empis::kit::corners} {
            error "$path: ${quantity}_process '$process' is not a process corner (known: [join $empis::kit::corners {, }])"
        }
        set temp [dict get $values ${quantity}_temp]
        if {![number $temp] || $temp < -60 || $temp > 175} {
            error "$path: ${quantity}_temp '$temp' is not a temperature in C"
        }
        set cap [dict get $values ${quantity}_cap]
        if {$cap ni $cap_corners} {
            error "$path: ${quantity}_cap '$cap' is not a capacitor corner (known: [join $cap_corners {, }])"
        }
    }

    # inputs and figures
    foreach {key count} {ron_vin 0 tau_vin 1 vgs_vin 2} {
        set list [dict get $values $key]
        if {[catch {llength $list}] || [llength $list] == 0 || ($count > 0 && [llength $list] != $count)} {
            error "$path: $key must be [expr {$count ? "$count input levels" : "a list of input levels"}], not '$list'"
        }
        foreach level $list {
            if {![number $level] || $level < 0 || $level > $vdd} {
                error "$path: $key level '$level' is not an input inside the supply"
            }
        }
        if {[llength [lsort -unique -real $list]] != [llength $list]} {
            error "$path: $key repeats a level"
        }
    }
    foreach {key inputs} {ron_ohm ron_vin tau_ns tau_vin vgs_v vgs_vin} {
        set list [dict get $values $key]
        set levels [dict get $values $inputs]
        if {[catch {llength $list}] || [llength $list] != [llength $levels]} {
            error "$path: $key has [expr {[catch {llength $list}] ? "a garbled list" : [llength $list]}] values for [llength $levels] levels of $inputs"
        }
        foreach value $list {
            if {![number $value] || ($key ne "vgs_v" && !($value > 0))} {
                error "$path: $key value '$value' is not a [expr {$key eq "vgs_v" ? "number" : "positive number"}]"
            }
        }
    }
    if {abs([dict get $values tau_vin] - $vcm) < 0.01} {
        error "$path: tau_vin [dict get $values tau_vin] is within 10 mV of VCM, which leaves no step to settle"
    }
    return $values
}

# Netlist

# Lines of one subckt, from .subckt to .ends, with their first and last index
proc empis::predict::subckt_range {lines name} {
    set first -1
    set index 0
    foreach line $lines {
        if {$first < 0 && [regexp -nocase "^\\s*\\.subckt\\s+$name\\M" $line]} {
            set first $index
        } elseif {$first >= 0 && [regexp -nocase {^\s*\.ends\M} $line]} {
            return [list $first $index]
        }
        incr index
    }
    if {$first < 0} {
        return {}
    }
    return [list $first -1]
}

# Line of instance X<name> inside a subckt's range, joined with its
# continuation lines, or "" where there is none
proc empis::predict::instance_line {lines range name} {
    lassign $range first last
    set found ""
    foreach line [lrange $lines $first $last] {
        if {$found ne ""} {
            if {![regexp {^\s*\+(.*)$} $line -> rest]} {
                break
            }
            append found " $rest"
        } elseif {[regexp -nocase "^\\s*X$name\\s" $line]} {
            set found $line
        }
    }
    return $found
}

# Parameters of an instance line as a dict, with the names in lower case
proc empis::predict::parameters {line} {
    set values {}
    foreach field [regexp -all -inline {\S+} $line] {
        if {[regexp {^([A-Za-z]+)=(\S+)$} $field -> name value]} {
            dict set values [string tolower $name] $value
        }
    }
    return $values
}

# Model, W, L and nf of the main switch XMAIN in bootstrap_switch
proc empis::predict::main_switch {path text} {
    set lines [split $text \n]
    set range [subckt_range $lines bootstrap_switch]
    if {$range eq "" || [lindex $range 1] < 0} {
        error "$path: no complete .subckt bootstrap_switch"
    }
    set found [instance_line $lines $range MAIN]
    if {$found eq ""} {
        error "$path: bootstrap_switch has no main switch XMAIN"
    }
    set fields [regexp -all -inline {\S+} $found]
    if {[llength $fields] < 6} {
        error "$path: XMAIN has no model: $found"
    }
    set switch [dict merge [dict create model [string tolower [lindex $fields 5]]] [parameters $found]]
    foreach name {w l nf} {
        if {![dict exists $switch $name] || ![number [dict get $switch $name]]} {
            error "$path: XMAIN has no numeric [string toupper $name]: $found"
        }
    }
    return $switch
}

# The netlist must be the one built from the sizes next to the predictions.
# The schematic draws the main switch as one finger repeated with m. W is
# the width of one instance whatever its nf, so the width is W times m and
# the fingers nf times m.
proc empis::predict::check_sizes {path sizes switch netlist_path} {
    set multiplier [expr {[dict exists $switch m] ? [dict get $switch m] : 1}]
    if {![number $multiplier]} {
        error "$netlist_path: XMAIN has m=$multiplier, not a number"
    }
    set drawn [dict create \
        main_w [expr {[dict get $switch w] * $multiplier}] \
        main_l [dict get $switch l] \
        main_fingers [expr {[dict get $switch nf] * $multiplier}]]
    foreach key {main_w main_l main_fingers} {
        if {![dict exists $sizes $key]} {
            error "$path: no $key in ::size"
        }
        set size [dict get $sizes $key]
        set value [dict get $drawn $key]
        if {![number $size] || abs($size - $value) > 1e-9 * max(abs($size), 1.0)} {
            error "$netlist_path: XMAIN gives $key $value but $path has $key $size, so the netlist was not built from these sizes"
        }
    }
}

# Every other device of the drawn table. A device that the netlist leaves
# out is an error where sizes.tcl holds one of its keys, and is passed over
# where it holds none, as in the stand-in of tests/cases/predict/rc.
proc empis::predict::check_devices {path sizes netlist_path text} {
    variable drawn
    set lines [split $text \n]
    foreach {subckt name w l m} $drawn {
        set range [subckt_range $lines $subckt]
        if {$range eq "" || [lindex $range 1] < 0} {
            error "$netlist_path: no complete .subckt $subckt"
        }
        set line [instance_line $lines $range $name]
        if {$line eq ""} {
            set held [lsort -unique [lmap key [list $w $l $m] {
                if {![dict exists $sizes $key]} continue
                set key
            }]]
            if {[llength $held] > 0} {
                error "$netlist_path: $subckt has no X$name, which carries [join $held { and }] of $path"
            }
            continue
        }

        set values [dict merge {m 1} [parameters $line]]
        foreach parameter {w l m} entry [list $w $l $m] {
            set label [string toupper $parameter]
            if {![dict exists $values $parameter]} {
                error "$netlist_path: X$name in $subckt has no $label: $line"
            }
            set value [dict get $values $parameter]
            if {![number $value]} {
                error "$netlist_path: X$name in $subckt has $label=$value, not a number"
            }
            if {[number $entry]} {
                if {abs($value - $entry) > 1e-9 * max(abs($entry), 1.0)} {
                    error "$netlist_path: X$name in $subckt has $label=$value where the schematic draws $entry"
                }
                continue
            }
            if {![dict exists $sizes $entry]} {
                error "$path: no $entry in ::size"
            }
            set size [dict get $sizes $entry]
            if {![number $size] || abs($size - $value) > 1e-9 * max(abs($size), 1.0)} {
                error "$netlist_path: X$name in $subckt gives $entry $value but $path has $entry $size, so the netlist was not built from these sizes"
            }
        }
    }
}

# Copy of the netlist with the bench capacitors of the wiring allowance put
# before the .ends of their subckts
proc empis::predict::wired_netlist {path text design_path design} {
    variable wiring
    set lines [split $text \n]
    set additions {}
    foreach {subckt node other key name} $wiring {
        set range [subckt_range $lines $subckt]
        if {$range eq "" || [lindex $range 1] < 0} {
            error "$path: no complete .subckt $subckt"
        }
        lassign $range first last
        set nodes {}
        foreach line [lrange $lines $first [expr {$last - 1}]] {
            if {![regexp {^\s*\*} $line]} {
                lappend nodes {*}[lmap field [regexp -all -inline {\S+} $line] {string toupper $field}]
            }
        }
        foreach net [list $node $other] {
            if {$net ni $nodes} {
                error "$path: .subckt $subckt has no node $net for $key"
            }
        }
        dict lappend additions $subckt [format "%s %s %s %.6gf" $name $node $other [dict get $design $key]]
    }

    # from the end, so that the indices stay valid
    set places {}
    dict for {subckt capacitors} $additions {
        lappend places [list [lindex [subckt_range $lines $subckt] 1] $subckt $capacitors]
    }
    foreach place [lsort -integer -decreasing -index 0 $places] {
        lassign $place last subckt capacitors
        set lines [linsert $lines $last "* wiring allowance of $design_path" {*}$capacitors]
    }
    return [join $lines \n]
}

# Runs

proc empis::predict::level_name {level} {
    string map {. v - m} [format %g $level]
}

# Runs as {name quantity process temp cap vin}
proc empis::predict::runs {predictions} {
    set runs {}
    foreach quantity {ron tau vgs} {
        set process [dict get $predictions ${quantity}_process]
        set temp [dict get $predictions ${quantity}_temp]
        set cap [dict get $predictions ${quantity}_cap]
        foreach vin [dict get $predictions ${quantity}_vin] {
            set name ${quantity}_[level_name $vin]
            if {[lsearch -exact -index 0 $runs $name] >= 0} {
                error "two ${quantity}_vin levels share the run name $name"
            }
            lappend runs [list $name $quantity $process $temp $cap $vin]
        }
    }
    return $runs
}

# Model lines of one corner in the form that signoff uses, with the
# resistor corner following the capacitor corner as in the kit's ll and hh
proc empis::predict::model_lines {kit process cap} {
    set folder [file join [empis::kit::pdk_root] $kit libs.tech combined continuous]
    set lines [list ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    foreach name [list parameters_fet_$process parameters_res_$cap parameters_cap_$cap \
            models_global models_fet models_capacitors] {
        set path [file join $folder $name.spice]
        if {![file isfile $path]} {
            error "$path: no such file"
        }
        lappend lines ".include $path"
    }
    join $lines \n
}

proc empis::predict::ns {seconds} {
    format %.6gn [expr {$seconds * 1e9}]
}

# Vector of the main switch's channel conductance. The kit wraps each device
# in a subckt whose BSIM4 instance is M followed by the subckt name.
proc empis::predict::conductance_vector {switch} {
    return "@m.xdut.xhp.xmain.m[dict get $switch model]\[gds\]"
}

# Times in s of one run: period, the start of the last period and the end
proc empis::predict::timing {design} {
    variable periods
    set period [expr {1.0 / [dict get $design clock_hz]}]
    dict create period $period last [expr {($periods - 1) * $period}] stop [expr {$periods * $period}]
}

proc empis::predict::deck {design run switch kit} {
    variable points
    lassign $run name quantity process temp cap vin
    foreach key {vdd vcm edge_ns ph1_rise_ns ph1_fall_ns ph2_rise_ns ph2_fall_ns} {
        set $key [dict get $design $key]
    }
    set times [timing $design]
    set period [dict get $times period]
    set stop [dict get $times stop]
    set edge [expr {$edge_ns * 1e-9}]
    set step [expr {$period / $points}]

    # clock sources as the testbenches write them
    set ph1_width [expr {($ph1_fall_ns - $ph1_rise_ns - $edge_ns) * 1e-9}]
    set ph2_width [expr {($ph2_fall_ns - $ph2_rise_ns - $edge_ns) * 1e-9}]
    set ph1 "pulse(0 $vdd [ns [expr {$ph1_rise_ns * 1e-9}]] [ns $edge] [ns $edge] [ns $ph1_width] [ns $period])"
    set ph2 "pulse(0 $vdd [ns [expr {$ph2_rise_ns * 1e-9}]] [ns $edge] [ns $edge] [ns $ph2_width] [ns $period])"

    # Readout switches with the transfer window of the testbenches, which
    # holds SP, SN, BP and BN at VCM from 2 ns after the PH2 rise to 2 ns
    # before its fall, with 0.5 ns edges
    set xfer_delay [expr {($ph2_rise_ns + 2) * 1e-9}]
    set xfer_end [expr {($ph2_fall_ns - 2) * 1e-9}]
    set xfer "pulse(0 1 [ns $xfer_delay] 0.5n 0.5n [ns [expr {$xfer_end - $xfer_delay - 0.5e-9}]] [ns $period])"

    # The tau input steps from VCM in the hold phase of the period before the
    # last, at the time and with the edge of the settle testbench, so that
    # the last track phase starts from VCM on both plates.
    set other [format %.6g [expr {2 * $vcm - $vin}]]
    if {$quantity eq "tau"} {
        set at [expr {[dict get $times last] - 0.28 * $period}]
        set ramp [expr {$period / 250}]
        set inp "pwl(0 $vcm [ns $at] $vcm [ns [expr {$at + $ramp}]] $vin)"
        set inn "pwl(0 $vcm [ns $at] $vcm [ns [expr {$at + $ramp}]] $other)"
    } else {
        set inp "dc $vin"
        set inn "dc $other"
    }

    set conductance [conductance_vector $switch]
    set tolerance [expr {$quantity eq "tau" ? "reltol=1e-6 vntol=1e-9" : "reltol=1e-4"}]
    set lines [list \
        "* empis predict: $quantity at $vin V, $process, $temp C, cap $cap" \
        [model_lines $kit $process $cap] \
        ".temp $temp" \
        ".option seed=1 $tolerance" \
        ".include sampler.spice" \
        "" \
        "vdd vdd 0 $vdd" \
        "vss vss 0 0" \
        "vcm vcm 0 $vcm" \
        "vph1 ph1 0 $ph1" \
        "vph2 ph2 0 $ph2" \
        "vinp inp 0 $inp" \
        "vinn inn 0 $inn" \
        "xdut vdd vss inp inn vcm ph1 ph2 sp sn bp bn sampler" \
        "" \
        "s_sp sp vcm xfer 0 readsw" \
        "s_sn sn vcm xfer 0 readsw" \
        "s_bp bp vcm xfer 0 readsw" \
        "s_bn bn vcm xfer 0 readsw" \
        "vxfer xfer 0 $xfer" \
        ".model readsw sw vt=0.5 vh=0.05 ron=100 roff=1e10" \
        "" \
        ".control" \
        "set num_threads=1" \
        "option method=gear rshunt=1e12" \
        "save v(ph1) v(inp) v(sp) v(xdut.gp) v(xdut.xhp.bd) $conductance" \
        "tran [ns $step] [ns $stop] 0 [ns $step]" \
        "let gp = v(xdut.gp)" \
        "let gds = $conductance" \
        "let bd = v(xdut.xhp.bd)" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "wrdata run.dat ph1 inp sp gp gds bd" \
        "echo empis predict done" \
        ".endc" \
        ".end"]
    return "[join $lines \n]\n"
}

# Write every deck, then run them at most jobs at a time. Returns the
# measured figures of each run by name.
proc empis::predict::simulate {inputs out jobs kit} {
    set design [dict get $inputs design]
    set names {}
    foreach run [runs [dict get $inputs predictions]] {
        set name [lindex $run 0]
        set folder [file join $out run $name]
        file delete -force $folder
        file mkdir $folder
        write_file [file join $folder deck.spice] [deck $design $run [dict get $inputs switch] $kit]
        write_file [file join $folder sampler.spice] "[dict get $inputs netlist]\n"
        write_file [file join $folder .spiceinit] [empis::sweep::spiceinit]
        lappend names $name
        set kind($name) $run
    }
    run_all $out $names $jobs

    set measured [dict create]
    foreach name $names {
        set folder [file join $out run $name]
        set log [file join $folder ngspice.log]
        if {[catch {
            check_log [read_file $log]
            set record [read_record [file join $folder run.dat] {time ph1 inp sp gp gds bd}]
            check_end $record $design
        } message]} {
            error "run $name failed: $message (log: $log)"
        }

        # A figure that cannot be taken is kept as the reason, so that the
        # table still shows every other comparison.
        if {[catch {measure [lindex $kind($name) 1] $record $design} figures]} {
            set figures [dict create failure $figures]
        }
        dict set measured $name [dict merge [dict create run $kind($name)] $figures]
    }
    return $measured
}

# A transient that stopped early leaves a short record
proc empis::predict::check_end {record design} {
    variable points
    set stop [dict get [timing $design] stop]
    set end [lindex [dict get $record time] end]
    if {$end < $stop - 1e-3 / $points / [dict get $design clock_hz]} {
        error [format "the record ends at %.6g ns, before the end of the run at %.6g ns" \
            [expr {$end * 1e9}] [expr {$stop * 1e9}]]
    }
}

# A run that exits with an error stops the rest: no new run is started and
# the running ones are stopped.
proc empis::predict::run_all {out names jobs} {
    set folders [lmap name $names {file join $out run $name}]
    empis::jobs::run empis-predict $folders $jobs [namespace current]::finish
}

proc empis::predict::finish {folder exit seconds} {
    if {$exit eq ""} {
        return
    }
    set log [file join $folder ngspice.log]
    set reason ""
    if {![catch {read_file $log} text]} {
        set reason [first_error $text]
    }
    if {$reason eq ""} {
        set reason "ngspice exited with an error ($exit)"
    }
    error "run [file tail $folder] failed: $reason (log: $log)"
}

proc empis::predict::first_error {log} {
    foreach line [split $log \n] {
        if {[regexp {^\s*Error\M} $line] || [regexp {\mError:} $line]} {
            return "ngspice: [string trim $line]"
        }
    }
    return ""
}

proc empis::predict::check_log {log} {
    set reason [first_error $log]
    if {$reason ne ""} {
        error $reason
    }
    if {[regexp -nocase {aborted|timestep too small} $log match]} {
        error "ngspice: the transient stopped ($match)"
    }
    if {![regexp -line {^empis predict done$} $log]} {
        error "the deck stopped before its last line"
    }
}

proc empis::predict::load_reader {} {
    variable reader
    if {[namespace which ::wrdata::read] ne ""} {
        return
    }
    if {![file isfile $reader]} {
        error "$reader: no such file, so no run can be read"
    }
    uplevel #0 [list source $reader]
}

# Columns of a wrdata file written with wr_singlescale and wr_vecnames, as
# a dict from each name to its list of values
proc empis::predict::read_record {path columns} {
    load_reader
    ::wrdata::read $path $columns
}

# Measurement

# Index of the first point at or after time
proc empis::predict::first_index {times time} {
    set low 0
    set high [llength $times]
    while {$low < $high} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] < $time} {
            set low [expr {$middle + 1}]
        } else {
            set high $middle
        }
    }
    return $low
}

proc empis::predict::value_at {times values time} {
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error [format "%.9g s is outside the record (%.9g s to %.9g s)" $time [lindex $times 0] [lindex $times end]]
    }
    set index [first_index $times $time]
    if {$index == 0} {
        return [lindex $values 0]
    }
    set t0 [lindex $times $index-1]
    set t1 [lindex $times $index]
    set v0 [lindex $values $index-1]
    set v1 [lindex $values $index]
    if {$t1 == $t0} {
        return $v1
    }
    expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}
}

# First time in [from, to) where values falls through level, by linear
# interpolation, or "" when it does not
proc empis::predict::falling {times values level from to} {
    set index [first_index $times $from]
    if {$index > 0} {
        incr index -1
    }
    set t0 [lindex $times $index]
    set v0 [lindex $values $index]
    foreach t1 [lrange $times $index+1 end] v1 [lrange $values $index+1 end] {
        if {$t0 >= $to} {
            break
        }
        if {$v0 > $level && $v1 <= $level} {
            set time [expr {$t0 + ($level - $v0) / ($v1 - $v0) * ($t1 - $t0)}]
            if {$time >= $to} {
                break
            }
            if {$time >= $from} {
                return $time
            }
        }
        set t0 $t1
        set v0 $v1
    }
    return ""
}

# PH1 falling edge (VDD/2) of the last period
proc empis::predict::ph1_fall {record design} {
    set times [timing $design]
    set from [dict get $times last]
    set to [dict get $times stop]
    set time [falling [dict get $record time] [dict get $record ph1] [expr {[dict get $design vdd] / 2.0}] $from $to]
    if {$time eq ""} {
        error "no PH1 falling edge in the last period"
    }
    return $time
}

proc empis::predict::measure {quantity record design} {
    switch -- $quantity {
        ron { measure_ron $record $design }
        tau { measure_tau $record $design }
        vgs { measure_vgs $record $design }
        default { error "unknown quantity '$quantity'" }
    }
}

proc empis::predict::measure_vgs {record design} {
    variable vgs_lead
    set time [expr {[ph1_fall $record $design] - $vgs_lead}]
    set times [dict get $record time]
    set vgs [expr {[value_at $times [dict get $record gp] $time] - [value_at $times [dict get $record inp] $time]}]
    dict create vgs $vgs time $time
}

proc empis::predict::measure_ron {record design} {
    variable ron_lead
    variable vds_limit
    set time [expr {[ph1_fall $record $design] - $ron_lead}]
    set times [dict get $record time]
    set conductance [value_at $times [dict get $record gds] $time]
    set vds [expr {[value_at $times [dict get $record sp] $time] - [value_at $times [dict get $record inp] $time]}]
    if {abs($vds) >= $vds_limit} {
        error [format "VDS of the main switch is %.3g mV at %.6g ns, not under %.3g mV, so the track has not settled" \
            [expr {$vds * 1e3}] [expr {$time * 1e9}] [expr {$vds_limit * 1e3}]]
    }
    if {!($conductance > 0)} {
        error [format "gds of the main switch is %s at %.6g ns, so it is not on" $conductance [expr {$time * 1e9}]]
    }
    dict create ron [expr {1.0 / $conductance}] vds $vds time $time
}

# Time constant of the last track phase, from V(inp) - V(sp)
proc empis::predict::measure_tau {record design} {
    variable fit_from
    variable fit_to
    variable gate_margin
    variable body_margin
    variable vgs_lead
    set times [dict get $record time]
    set start [expr {[dict get [timing $design] last] + [dict get $design ph1_rise_ns] * 1e-9}]
    set end [ph1_fall $record $design]
    set settling [lmap input [dict get $record inp] output [dict get $record sp] {expr {$input - $output}}]
    set initial [value_at $times $settling $start]
    if {abs($initial) < 1e-3} {
        error [format "V(inp) - V(sp) is %.3g mV at the PH1 rise, so there is no step to settle" [expr {$initial * 1e3}]]
    }
    set ratio [lmap value $settling {expr {$value / $initial}}]
    set settled [falling $times $ratio $fit_from $start $end]
    if {$settled eq ""} {
        error "V(inp) - V(sp) does not fall to [format %g [expr {100 * $fit_from}]] % of its start before PH1 falls"
    }
    set to [falling $times $ratio $fit_to $settled $end]
    if {$to eq ""} {
        error "V(inp) - V(sp) does not fall to [format %g [expr {100 * $fit_to}]] % of its start before PH1 falls"
    }

    # gate risen
    set vgs [lmap gate [dict get $record gp] input [dict get $record inp] {expr {$gate - $input}}]
    set final [value_at $times $vgs [expr {$end - $vgs_lead}]]
    set below [lmap value $vgs {expr {$final * (1 - $gate_margin) - $value}}]
    set risen [falling $times $below 0 $start $end]
    if {$risen eq ""} {
        error "the gate does not rise to within [format %g [expr {100 * $gate_margin}]] % of its final VGS before PH1 falls"
    }
    if {$risen >= $to} {
        error [format "the gate rises to within %g %% of its final VGS only %.4g ns after the PH1 rise, after V(inp) - V(sp) has fallen to %g %% of its start" \
            [expr {100 * $gate_margin}] [expr {($risen - $start) * 1e9}] [expr {100 * $fit_to}]]
    }
    # body back at the input
    set lift [lmap body [dict get $record bd] input [dict get $record inp] {expr {abs($body - $input) - $body_margin}}]
    if {[value_at $times $lift $risen] <= 0} {
        set back $risen
    } else {
        set back [falling $times $lift 0 $risen $end]
    }
    if {$back eq ""} {
        error [format "the body of the main switch does not come back within %g mV of the input before PH1 falls" [expr {1e3 * $body_margin}]]
    }
    set from [expr {max($settled, $risen, $back)}]
    if {$from >= $to} {
        error [format "the body comes back within %g mV of the input only %.4g ns after the PH1 rise, after V(inp) - V(sp) has fallen to %g %% of its start" \
            [expr {1e3 * $body_margin}] [expr {($back - $start) * 1e9}] [expr {100 * $fit_to}]]
    }
    dict merge [fit_decay $times $ratio $from $to $start] [dict create start $start step $initial risen $risen back $back]
}

# Log-linear fit of a decay over [from, to], and of each half of it. The
# decay must be exponential there: the halves agree within halves_limit.
# Times in messages are taken from origin.
proc empis::predict::fit_decay {times values from to {origin 0}} {
    variable halves_limit
    set middle [expr {($from + $to) / 2.0}]
    set tau [log_fit $times $values $from $to]
    set first [log_fit $times $values $from $middle]
    set second [log_fit $times $values $middle $to]
    set spread [expr {max($first, $second) / min($first, $second) - 1}]
    if {$spread > $halves_limit} {
        error [format "the decay is not exponential from %.4g ns to %.4g ns after the PH1 rise: its halves give tau %.4g ns and %.4g ns" \
            [expr {($from - $origin) * 1e9}] [expr {($to - $origin) * 1e9}] [expr {$first * 1e9}] [expr {$second * 1e9}]]
    }
    dict create tau $tau first $first second $second from $from to $to
}

# Least-squares slope of ln(values) on a uniform grid over [from, to],
# returned as the time constant -1/slope
proc empis::predict::log_fit {times values from to} {
    variable fit_points
    if {!($to > $from)} {
        error "empty fit window"
    }
    set count $fit_points
    set sum_t 0.0
    set sum_y 0.0
    set sum_tt 0.0
    set sum_ty 0.0
    for {set index 0} {$index <= $count} {incr index} {
        set t [expr {$from + ($to - $from) * $index / double($count)}]
        set value [value_at $times $values $t]
        if {!($value > 0)} {
            error [format "the decay crosses zero at %.6g ns" [expr {$t * 1e9}]]
        }
        set y [expr {log($value)}]
        set u [expr {$t - $from}]
        set sum_t [expr {$sum_t + $u}]
        set sum_y [expr {$sum_y + $y}]
        set sum_tt [expr {$sum_tt + $u * $u}]
        set sum_ty [expr {$sum_ty + $u * $y}]
    }
    set n [expr {$count + 1}]
    set slope [expr {($n * $sum_ty - $sum_t * $sum_y) / ($n * $sum_tt - $sum_t * $sum_t)}]
    if {!($slope < 0)} {
        error [format "the fit from %.6g ns to %.6g ns does not decay" [expr {$from * 1e9}] [expr {$to * 1e9}]]
    }
    expr {-1.0 / $slope}
}

# Comparisons

# Relative error of a prediction against the ngspice figure, and pass or MISS
proc empis::predict::compare_relative {prediction measured bound} {
    if {!($measured > 0)} {
        error "ngspice figure $measured is not positive"
    }
    set error [expr {($prediction - $measured) / double($measured)}]
    list $error [expr {abs($error) <= $bound ? "pass" : "MISS"}]
}

proc empis::predict::compare_absolute {prediction measured bound} {
    set error [expr {$prediction - $measured}]
    list $error [expr {abs($error) <= $bound ? "pass" : "MISS"}]
}

proc empis::predict::sign {value} {
    expr {$value > 0 ? 1 : ($value < 0 ? -1 : 0)}
}

proc empis::predict::compare_sign {prediction measured} {
    list "" [expr {[sign $prediction] == [sign $measured] ? "pass" : "MISS"}]
}

proc empis::predict::corner_text {predictions quantity} {
    format "%s, %s C, cap %s" [dict get $predictions ${quantity}_process] \
        [dict get $predictions ${quantity}_temp] [dict get $predictions ${quantity}_cap]
}

# Table rows {what corner input prediction ngspice error bound result}. A
# figure that could not be taken fails its rows.
proc empis::predict::comparisons {predictions measured} {
    variable ron_bound
    variable tau_bound
    variable vgs_bound
    set rows {}

    set corner [corner_text $predictions ron]
    foreach vin [dict get $predictions ron_vin] ohm [dict get $predictions ron_ohm] {
        set run [dict get $measured ron_[level_name $vin]]
        set row [list Ron $corner "$vin V" [format "%.0f Ohm" $ohm]]
        if {[dict exists $run failure]} {
            lappend rows [concat $row [list "not measured" "" [format "%g %%" [expr {100 * $ron_bound}]] FAIL]]
            continue
        }
        set ngspice [dict get $run ron]
        lassign [compare_relative $ohm $ngspice $ron_bound] error result
        lappend rows [concat $row [list [format "%.0f Ohm" $ngspice] \
            [format "%+.1f %%" [expr {100 * $error}]] [format "%g %%" [expr {100 * $ron_bound}]] $result]]
    }

    set vin [dict get $predictions tau_vin]
    set predicted [dict get $predictions tau_ns]
    set run [dict get $measured tau_[level_name $vin]]
    set row [list tau [corner_text $predictions tau] "VCM to $vin V" [format "%.3f ns" $predicted]]
    if {[dict exists $run failure]} {
        lappend rows [concat $row [list "not measured" "" [format "%g %%" [expr {100 * $tau_bound}]] FAIL]]
    } else {
        set ngspice [expr {[dict get $run tau] * 1e9}]
        lassign [compare_relative $predicted $ngspice $tau_bound] error result
        lappend rows [concat $row [list [format "%.3f ns" $ngspice] \
            [format "%+.1f %%" [expr {100 * $error}]] [format "%g %%" [expr {100 * $tau_bound}]] $result]]
    }

    set corner [corner_text $predictions vgs]
    set pairs {}
    foreach vin [dict get $predictions vgs_vin] volts [dict get $predictions vgs_v] {
        set run [dict get $measured vgs_[level_name $vin]]
        set row [list VGS $corner "$vin V" [format "%.1f mV" [expr {$volts * 1e3}]]]
        if {[dict exists $run failure]} {
            lappend rows [concat $row [list "not measured" "" [format "%g mV" [expr {$vgs_bound * 1e3}]] FAIL]]
            lappend pairs [list $vin $volts ""]
            continue
        }
        set ngspice [dict get $run vgs]
        lassign [compare_absolute $volts $ngspice $vgs_bound] error result
        lappend rows [concat $row [list [format "%.1f mV" [expr {$ngspice * 1e3}]] \
            [format "%+.1f mV" [expr {$error * 1e3}]] [format "%g mV" [expr {$vgs_bound * 1e3}]] $result]]
        lappend pairs [list $vin $volts $ngspice]
    }

    # slope of VGS against the input, higher input minus lower
    lassign [lsort -real -index 0 $pairs] low high
    set predicted [expr {[lindex $high 1] - [lindex $low 1]}]
    set row [list "VGS slope" $corner "[lindex $low 0] V to [lindex $high 0] V" [format "%+.1f mV" [expr {$predicted * 1e3}]]]
    if {[lindex $low 2] eq "" || [lindex $high 2] eq ""} {
        lappend rows [concat $row [list "not measured" "" "same sign" FAIL]]
    } else {
        set ngspice [expr {[lindex $high 2] - [lindex $low 2]}]
        lassign [compare_sign $predicted $ngspice] error result
        lappend rows [concat $row [list [format "%+.1f mV" [expr {$ngspice * 1e3}]] "" "same sign" $result]]
    }
    return $rows
}

proc empis::predict::report {rows measured sources} {
    variable fit_from
    variable fit_to
    variable gate_margin
    variable body_margin
    variable ron_lead
    variable vgs_lead
    variable periods
    variable points
    dict with sources {}
    set lines [list "# Predictions against ngspice" "" \
        "Generated by bin/empis predict from $sizing/predictions.tcl, the netlist $netlist with the wiring allowance of $design, and the kit $kit." \
        "" \
        "| What | Corner | Input | Prediction | ngspice | Error | Bound | Result |" \
        "|---|---|---|---|---|---|---|---|"]
    foreach row $rows {
        lappend lines "| [join $row { | }] |"
    }

    dict for {name figures} $measured {
        if {[dict exists $figures failure]} {
            lappend lines "" "Run $name gave no figure: [dict get $figures failure]."
        }
    }
    dict for {name figures} $measured {
        if {[lindex [dict get $figures run] 1] ne "tau" || [dict exists $figures failure]} {
            continue
        }
        dict with figures {
            lappend lines "" [format "Tau is a log-linear fit of V(inp) - V(sp) from %.2f ns to %.2f ns after the PH1 rise. The window opens when the error has fallen to %g %% of its %.1f mV at the rise, the gate is within %g %% of its final VGS (%.2f ns) and the body is within %g mV of the input (%.2f ns), and it closes at %g %%. Its two halves give %.3g ns and %.3g ns." \
                [expr {($from - $start) * 1e9}] [expr {($to - $start) * 1e9}] \
                [expr {100 * $fit_from}] [expr {$step * 1e3}] [expr {100 * $gate_margin}] \
                [expr {($risen - $start) * 1e9}] [expr {1e3 * $body_margin}] [expr {($back - $start) * 1e9}] \
                [expr {100 * $fit_to}] [expr {$first * 1e9}] [expr {$second * 1e9}]]
        }
    }
    lappend lines "" [format "Ron is 1/gds of XMAIN in the positive half %g ns before the PH1 fall of the last period, and VGS is V(gp) - V(inp) %g ns before it. Every run is %d periods at %d points a period." \
        [expr {$ron_lead * 1e9}] [expr {$vgs_lead * 1e9}] $periods $points]
    return "[join $lines \n]\n"
}

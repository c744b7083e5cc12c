# Sizing equations of the sampling network

namespace eval empis::size {
    variable boltzmann 1.380649e-23
    variable electron 1.602176634e-19

    # integration step of the gate charge along its path (the tables step
    # VGS by 50 mV and interpolate cgg linearly, so 25 mV is exact enough)
    variable step 0.025

    # width and Cb iterations before the sizing gives up
    variable iteration_limit 30

    # input levels of the Ron and settling predictions
    variable levels 5

    variable design_keys {
        vdd vcm clock_hz osr input_low input_high temp_low temp_high
        ph1_rise_ns ph1_fall_ns noise_target_uvrms settle_error gate_rise_ns
        tau_fraction vgs_target_fraction vmax_v main_finger_w main_w_max
        cb_units_max wire_gate_fixed_ff wire_gate_follow_ff wire_top_fixed_ff
        wire_top_follow_ff wire_out_ff wire_clock_ff wire_doubler_ff wire_cdb_ff
    }
    variable computed_keys {cs_units cb_units main_w main_fingers}
    variable fixed_keys {
        unit_w cd_units main_l plate_w body_w connect_w connect_l helper_w
        discharge_w clamp_w clamp_l recharge_w nor_n_w nor_p_w bottom_w
        doubler_clamp_w doubler_clamp_l doubler_up_w doubler_up_l
        doubler_down_w inv1_n_w inv1_p_w inv1_p_l inv2_n_w inv2_p_w inv2_p_l
        inv3_n_w inv3_p_w inv3_p_l inv7_n_w inv7_p_w inv7_p_l inv4_n_w
        inv4_p_w nand_n_w nand_p_w nand_p_l nand_keeper_w nand_keeper_l
        finger_w_max
    }

    # Devices of the block as the schematic draws them: cell, name, kind,
    # then the nets on drain, gate, source and body (two plates for a
    # capacitor). The nets of bootstrap_switch are its port and inner names.
    variable devices {
        sampler INV1_P pfet {P1B PH1 VDD VDD}
        sampler INV1_N nfet {P1B PH1 VSS VSS}
        sampler INV2_P pfet {CDB P1B VDD VDD}
        sampler INV2_N nfet {CDB P1B VSS VSS}
        sampler INV3_P pfet {PH2B PH2 VDD VDD}
        sampler INV3_N nfet {PH2B PH2 VSS VSS}
        sampler INV7_P pfet {P1B2 PH1 VDD VDD}
        sampler INV7_N nfet {P1B2 PH1 VSS VSS}
        sampler NANDP1 pfet {TGC PH1 VDD VDD}
        sampler NANDP2 pfet {TGC CDB VDD VDD}
        sampler NANDN1 nfet {TGC PH1 NAND_MID VSS}
        sampler NANDN2 nfet {NAND_MID CDB VSS VSS}
        sampler INV4_P pfet {PH1DB GB VDD VDD}
        sampler INV4_N nfet {PH1DB GB VSS VSS}
        sampler CD mim {CDT CDB}
        sampler DCLAMP pfet {CDT GB VDD CDT}
        sampler DUP pfet {GB P1B CDT CDT}
        sampler DDOWN nfet {GB P1B VSS VSS}
        sampler BOTP nfet {BP GB VCM VSS}
        sampler BOTN nfet {BN GB VCM VSS}
        sampler CSP mim {BP SP}
        sampler CSN mim {BN SN}
        bootstrap_switch CLAMP pfet {CBT G VDD CBT}
        bootstrap_switch CONN pfet {G TGC CBT CBT}
        bootstrap_switch HELP nfet {CBT GB G VSS}
        bootstrap_switch CB mim {CBT CBB}
        bootstrap_switch PLATE nfet {CBB G IN BD}
        bootstrap_switch MAIN nfet {S G IN BD}
        bootstrap_switch BODYT nfet {BD G IN BD}
        bootstrap_switch RECH nfet {CBB RCH VSS VSS}
        bootstrap_switch BODYH nfet {BD RCH VSS VSS}
        bootstrap_switch DISU nfet {G PH1DB DIS VSS}
        bootstrap_switch DISL nfet {DIS P1B VSS VSS}
        bootstrap_switch NORP1 pfet {NOR_MID PH2B VDD VDD}
        bootstrap_switch NORP2 pfet {RCH G NOR_MID VDD}
        bootstrap_switch NORN1 nfet {RCH PH2B VSS VSS}
        bootstrap_switch NORN2 nfet {RCH G VSS VSS}
    }

    # The boost current is estimated at fs, the leakiest pfet_01v8_lvt of the
    # tables at every length and temperature, and at the hottest temperature
    # of the design point.
    variable current_process fs

    # Devices that are off with VDD across them for part of each period:
    # name, model, width key, length (a key or um), instances, the phase in
    # which they are off, and what sets their bias (rail: gate at the rail
    # that holds them off and VDD across; gb_gate: gate at the doubled clock
    # GB; gb_drain: GB across)
    variable leakers {
        INV1_P pfet_01v8_lvt inv1_p_w inv1_p_l 1 track rail
        INV7_P pfet_01v8_lvt inv7_p_w inv7_p_l 1 track rail
        NANDP1 pfet_01v8_lvt nand_p_w nand_p_l 1 track rail
        NANDP2 pfet_01v8_lvt nand_keeper_w nand_keeper_l 1 track rail
        INV4_P pfet_01v8_lvt inv4_p_w 0.35 1 track gb_gate
        INV2_N nfet_01v8_lvt inv2_n_w 0.35 1 track rail
        DDOWN nfet_01v8_lvt doubler_down_w 0.35 1 track gb_drain
        INV2_P pfet_01v8_lvt inv2_p_w inv2_p_l 1 hold rail
        DUP pfet_01v8_lvt doubler_up_w doubler_up_l 1 hold rail
        CONN pfet_01v8_lvt connect_w connect_l 2 hold rail
        INV1_N nfet_01v8_lvt inv1_n_w 0.35 1 hold rail
        INV7_N nfet_01v8_lvt inv7_n_w 0.35 1 hold rail
        INV4_N nfet_01v8_lvt inv4_n_w 0.35 1 hold rail
        NANDN1 nfet_01v8_lvt nand_n_w 0.35 1 hold rail
        HELP nfet_01v8_lvt helper_w 0.35 2 hold rail
        INV3_P pfet_01v8_lvt inv3_p_w inv3_p_l 1 ph2 rail
        NORN1 nfet_01v8_lvt nor_n_w 0.35 2 ph2 rail
        NORN2 nfet_01v8_lvt nor_n_w 0.35 2 ph2 rail
        INV3_N nfet_01v8_lvt inv3_n_w 0.35 1 no_ph2 rail
        NORP1 pfet_01v8_lvt nor_p_w 0.35 2 gaps rail
    }

    # Gates that a driver charges from VDD once a period: the net, then
    # name, model, width key, length and instances of each gate on it. The
    # gates on the boosted node and on GB are paid for by Cb and Cd.
    variable loads {
        P1B INV2_N nfet_01v8_lvt inv2_n_w 0.35 1
        P1B INV2_P pfet_01v8_lvt inv2_p_w inv2_p_l 1
        P1B DUP pfet_01v8_lvt doubler_up_w doubler_up_l 1
        P1B DDOWN nfet_01v8_lvt doubler_down_w 0.35 1
        P1B2 DISL nfet_01v8_lvt discharge_w 0.35 2
        CDB NANDP2 pfet_01v8_lvt nand_keeper_w nand_keeper_l 1
        CDB NANDN2 nfet_01v8_lvt nand_n_w 0.35 1
        PH2B NORP1 pfet_01v8_lvt nor_p_w 0.35 2
        PH2B NORN1 nfet_01v8_lvt nor_n_w 0.35 2
        TGC CONN pfet_01v8_lvt connect_w connect_l 2
        PH1DB DISU nfet_01v8_lvt discharge_w 0.35 2
        RCH RECH nfet_01v8_lvt recharge_w 0.35 2
        RCH BODYH nfet_01v8_lvt body_w 0.35 2
    }
}

proc empis::size::fail {message} {
    return -code error -errorcode {EMPIS SIZE} $message
}

# Design point

# Read a design point file into a dict with keys design and fixed. The file
# is evaluated in a safe interpreter, so it can only set variables.
proc empis::size::read_design {path} {
    variable design_keys
    variable fixed_keys
    if {![file isfile $path]} {
        fail "$path: no such design point"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set interpreter [interp create -safe]
    set failed [catch {$interpreter eval $text} message]
    if {$failed} {
        interp delete $interpreter
        fail "$path: $message"
    }
    set result {}
    foreach {name keys} [list design $design_keys fixed $fixed_keys] {
        if {![$interpreter eval [list array exists ::$name]]} {
            interp delete $interpreter
            fail "$path: no array ::$name"
        }
        set values [$interpreter eval [list array get ::$name]]
        foreach key $keys {
            if {![dict exists $values $key]} {
                interp delete $interpreter
                fail "$path: ::${name}($key) is missing"
            }
            if {![empis::table::finite [dict get $values $key]]} {
                interp delete $interpreter
                fail "$path: ::${name}($key) is '[dict get $values $key]', not a number"
            }
        }
        dict set result $name $values
    }
    interp delete $interpreter
    check_design [dict get $result design] $path
    return $result
}

# Values that no equation can work with
proc empis::size::check_design {design path} {
    dict with design {}
    foreach key {vdd clock_hz osr noise_target_uvrms settle_error tau_fraction main_finger_w main_w_max cb_units_max} {
        if {!([dict get $design $key] > 0)} {
            fail "$path: $key must be positive, not [dict get $design $key]"
        }
    }
    if {!($input_low >= 0 && $input_low < $input_high && $input_high <= $vdd)} {
        fail "$path: the input range $input_low V to $input_high V must lie inside 0 V to VDD ($vdd V)"
    }
    if {!($settle_error < 1)} {
        fail "$path: settle_error $settle_error is not a fraction"
    }
    if {!($vgs_target_fraction > 0 && $vgs_target_fraction < 1)} {
        fail "$path: vgs_target_fraction $vgs_target_fraction must lie between 0 and 1"
    }
    if {!($ph1_fall_ns - $ph1_rise_ns - $gate_rise_ns > 0)} {
        fail "$path: no track window is left after the gate rise of $gate_rise_ns ns"
    }
    if {!($temp_high >= $temp_low)} {
        fail "$path: temp_high is below temp_low"
    }
}

# Tables

# Every table the equations read, for each process and temperature of the kit
proc empis::size::load_tables {folder design fixed} {
    set sets [list \
        main nfet_01v8_lvt [dict get $fixed main_l] [dict get $design main_finger_w] \
        nfet nfet_01v8_lvt 0.35 "" \
        pfet pfet_01v8_lvt 0.35 "" \
        clamp pfet_01v8_lvt [dict get $fixed clamp_l] "" \
        connect pfet_01v8_lvt [dict get $fixed connect_l] ""]
    set corners {}
    foreach process $empis::kit::corners {
        foreach temp $empis::kit::temperatures {
            lappend corners [list $process $temp]
        }
    }
    set tables [dict create corners $corners]
    foreach {role device length width} $sets {
        foreach corner $corners {
            lassign $corner process temp
            set path [empis::table::path $folder $device $length $process $temp $width]
            if {![file isfile $path]} {
                set command "empis sweep -device $device -l $length"
                if {$width ne ""} {
                    append command " -w $width"
                }
                fail "missing table $path ($command builds it)"
            }
            dict set tables $role $corner [empis::table::load $path]
        }
    }
    set mim [file join $folder cap_mim_m3_1.tsv]
    if {![file isfile $mim]} {
        fail "missing table $mim (empis sweep -device cap_mim_m3_1 builds it)"
    }
    dict set tables mim $mim
    return $tables
}

proc empis::size::unit_cap {tables fixed cap} {
    empis::table::mim_unit [dict get $tables mim] $cap [dict get $fixed unit_w]
}

# Integral of a table column along one axis, the others held
proc empis::size::integral {handle column vin axis from to other} {
    variable step
    if {$from == $to} {
        return 0.0
    }
    set count [expr {max(2, int(ceil(abs($to - $from) / $step)))}]
    set width [expr {($to - $from) / double($count)}]
    set sum 0.0
    for {set index 0} {$index <= $count} {incr index} {
        set value [expr {$from + $index * $width}]
        if {$axis eq "vgs"} {
            set figure [empis::table::lookup $handle $column $vin $value $other]
        } else {
            set figure [empis::table::lookup $handle $column $vin $other $value]
        }
        set weight [expr {($index == 0 || $index == $count) ? 0.5 : 1.0}]
        set sum [expr {$sum + $weight * $figure}]
    }
    expr {$sum * $width}
}

# Boosted node

# Charge that the boosted node (gate G and Cb top plate CBT) hands to
# everything but Cb between the end of hold and track, in coulomb, as a dict
# of its parts. In hold G sits at VSS and CBT at VDD; in track both sit at
# V = vin + vgs. Devices whose gate is on G and whose other terminals follow
# the input take the path of the design review's table case T-1: the body
# rises from VSS to the input at the hold VGS, then the gate rises at the
# track VSB. Junction capacitance is in no table, and the discharge and
# helper transistors, which add mostly junction, are left out.
proc empis::size::node_charge {tables design fixed corner vin vgs} {
    set vdd [dict get $design vdd]
    set fF 1e-15
    set top [expr {$vin + $vgs}]
    set main [dict get $tables main $corner]
    set nfet [dict get $tables nfet $corner]
    set pfet [dict get $tables pfet $corner]
    set clamp [dict get $tables clamp $corner]
    set connect [dict get $tables connect $corner]
    set hold_vgs [expr {-$vin}]

    set parts {}
    foreach {name handle key} [list main $main main_w plate $nfet plate_w body $nfet body_w] {
        set width [dict get $fixed $key]
        set rise [integral $handle cgg_f_um $vin vgs $hold_vgs $vgs 0.0]
        set body [integral $handle cgb_f_um $vin vsb 0.0 $vin $hold_vgs]
        dict set parts $name [expr {$width * ($rise - $body)}]
    }

    # NOR input on G: NMOS from VSS, PMOS from its middle node at VDD
    dict set parts nor_n [expr {[dict get $fixed nor_n_w] * [integral $nfet cgg_f_um 0.0 vgs 0.0 $top 0.0]}]
    dict set parts nor_p [expr {[dict get $fixed nor_p_w] * [integral $pfet cgg_f_um $vdd vgs [expr {$vdd - $top}] $vdd 0.0]}]

    # The connect PMOS has drain, source and body on the node, so the node
    # takes the opposite of its gate charge, which TGC pulls from VDD to VSS
    dict set parts connect [expr {[dict get $fixed connect_w] * [integral $connect cgg_f_um $top vgs 0.0 $top 0.0]}]

    # The clamp has gate, drain and body on the node and only its source
    # outside. The model splits the channel charge evenly between source and
    # drain at VDS = 0, so the node takes about half of the gate charge
    # swing, less the part imaged on the body, which is on the node too.
    set swing [integral $clamp cgg_f_um $vdd vgs [expr {$vdd - $top}] $vdd 0.0]
    set body [integral $clamp cgb_f_um $vdd vgs [expr {$vdd - $top}] $vdd 0.0]
    dict set parts clamp [expr {0.5 * [dict get $fixed clamp_w] * ($swing - $body)}]

    # wiring
    dict set parts wire_gate_fixed [expr {[dict get $design wire_gate_fixed_ff] * $fF * $top}]
    dict set parts wire_gate_follow [expr {[dict get $design wire_gate_follow_ff] * $fF * $vgs}]
    dict set parts wire_top_fixed [expr {[dict get $design wire_top_fixed_ff] * $fF * ($top - $vdd)}]
    return $parts
}

proc empis::size::sum {parts} {
    set total 0.0
    foreach {name value} $parts {
        set total [expr {$total + $value}]
    }
    return $total
}

# Cb as the node sees it: the drawn units and the wiring between its plates
proc empis::size::cb_total {tables design fixed cap units} {
    expr {$units * [unit_cap $tables $fixed $cap] + [dict get $design wire_top_follow_ff] * 1e-15}
}

# Boosted VGS at the start of track, from the charge balance
#   Cb (VGS - VDD) + Q(vin, VGS) = 0
# solved by regula falsi (Illinois), since the balance grows with VGS
proc empis::size::start_vgs {tables design fixed corner vin cb} {
    set vdd [dict get $design vdd]
    set low 0.0

    set ceiling [vgs_ceiling $tables $corner]
    set high [expr {min($vdd, $ceiling - $vin)}]
    set balance_low [balance $tables $design $fixed $corner $vin $cb $low]
    set balance_high [balance $tables $design $fixed $corner $vin $cb $high]
    if {$balance_low > 0} {
        fail [format "Cb equation: at %s and an input of %.3f V the gate charge exceeds what Cb holds, so no boost is left" \
            [corner_name $corner] $vin]
    }
    if {$balance_high < 0} {
        fail [format "Cb equation: at %s and an input of %.3f V the boosted node would pass %.2f V, the top of the tables' VGS grid" \
            [corner_name $corner] $vin $ceiling]
    }
    set side 0
    for {set count 0} {$count < 40} {incr count} {
        set middle [expr {$high - $balance_high * ($high - $low) / ($balance_high - $balance_low)}]
        set value [balance $tables $design $fixed $corner $vin $cb $middle]
        if {abs($value) < 1e-21 || $high - $low < 1e-6} {
            return $middle
        }
        if {$value > 0} {
            set high $middle
            set balance_high $value
            if {$side == 1} {
                set balance_low [expr {$balance_low / 2.0}]
            }
            set side 1
        } else {
            set low $middle
            set balance_low $value
            if {$side == -1} {
                set balance_high [expr {$balance_high / 2.0}]
            }
            set side -1
        }
        if {abs($high - $low) < 1e-6} {
            return [expr {0.5 * ($low + $high)}]
        }
    }
    return $middle
}

# Top of the tables' VGS grid, which the boosted node may not pass
proc empis::size::vgs_ceiling {tables corner} {
    lindex [empis::table::property [dict get $tables nfet $corner] axis,vgs_v] end
}

proc empis::size::balance {tables design fixed corner vin cb vgs} {
    expr {$cb * ($vgs - [dict get $design vdd]) + [sum [node_charge $tables $design $fixed $corner $vin $vgs]]}
}

# Off-current of the clamp in track, from the node at V to VDD
proc empis::size::clamp_leakage {tables design fixed corner top} {
    set vdd [dict get $design vdd]
    set across [expr {$top - $vdd}]
    if {$across <= 0} {
        return 0.0
    }
    set handle [dict get $tables clamp $corner]
    expr {[off_current $handle $top 0.0 $across [lindex $corner 1]] * [dict get $fixed clamp_w]}
}

# Drain current per um of a device with its source at vin, its gate at vgs
# and across volts from drain to source, from the leakage columns: log-linear
# between columns, and with DIBL and the subthreshold 1 - exp(-VDS/Vt) below
# the first
proc empis::size::off_current {handle vin vgs across temp} {
    if {$across <= 0} {
        return 0.0
    }
    set thermal [expr {$empis::size::boltzmann * ($temp + 273.15) / $empis::size::electron}]
    set points {}
    foreach {vds column} {0.25 ioff_0v25_a_um 0.7 ioff_0v7_a_um 1.3 ioff_1v3_a_um 1.4 ioff_1v4_a_um} {
        lappend points $vds [empis::table::lookup $handle $column $vin $vgs 0.0]
    }
    lassign $points v1 i1 v2 i2
    if {$across <= $v1} {
        # Below the first column the subthreshold current grows as
        # 1 - exp(-VDS/Vt), and the threshold rises as VDS falls (DIBL), at
        # the log slope of the first two columns
        set slope [expr {log($i2 / $i1) / ($v2 - $v1)}]
        set current [expr {$i1 * exp($slope * ($across - $v1))
            * (1.0 - exp(-$across / $thermal)) / (1.0 - exp(-$v1 / $thermal))}]
    } else {
        for {set index 0} {$index + 3 < [llength $points]} {incr index 2} {
            lassign [lrange $points $index [expr {$index + 3}]] va ia vb ib
            if {$across <= $vb || $index + 4 >= [llength $points]} {
                set fraction [expr {($across - $va) / ($vb - $va)}]
                set current [expr {exp(log($ia) + $fraction * (log($ib) - log($ia)))}]
                break
            }
        }
    }
    return $current
}

# Track time over which the node leaks before it is read lead_ns before PH1
# falls, by default where the boost bench samples VGS
proc empis::size::leak_time {design {lead_ns 2.0}} {
    expr {([dict get $design ph1_fall_ns] - [dict get $design ph1_rise_ns] - $lead_ns) * 1e-9}
}

# Capacitance that the leakage discharges: Cb and the node's own dQ/dVGS
proc empis::size::node_capacitance {tables design fixed corner vin vgs cb} {
    set delta 0.01
    set upper [sum [node_charge $tables $design $fixed $corner $vin [expr {$vgs + $delta}]]]
    set lower [sum [node_charge $tables $design $fixed $corner $vin [expr {$vgs - $delta}]]]
    expr {$cb + ($upper - $lower) / (2.0 * $delta)}
}

# Fall of VGS from its start value by the clamp's leakage until lead_ns before
# PH1 falls, with that leakage and the node capacitance, as a dict
proc empis::size::droop {tables design fixed corner vin start cb {lead_ns 2.0}} {
    set current [clamp_leakage $tables $design $fixed $corner [expr {$vin + $start}]]
    set capacitance [node_capacitance $tables $design $fixed $corner $vin $start $cb]
    dict create droop [expr {$current * [leak_time $design $lead_ns] / $capacitance}] \
        leakage $current capacitance $capacitance
}

# Boosted VGS at the start and at the end of track, as a dict
proc empis::size::boost {tables design fixed corner vin cb} {
    set start [start_vgs $tables $design $fixed $corner $vin $cb]
    set fall [droop $tables $design $fixed $corner $vin $start $cb]
    set droop [dict get $fall droop]
    dict create start $start end [expr {$start - $droop}] droop $droop leakage [dict get $fall leakage] \
        capacitance [dict get $fall capacitance]
}

proc empis::size::corner_name {corner {cap ""}} {
    lassign $corner process temp
    set name "$process $temp C"
    if {$cap ne ""} {
        append name ", cap $cap"
    }
    return $name
}

# Equation 1: Cs from kT/C

# Whole units of Cs that hold the differential kT/C noise 2kT/(Cs OSR) to the
# target at the hottest temperature and the low capacitor corner
proc empis::size::cs_equation {tables design fixed} {
    variable boltzmann
    set kelvin [expr {[dict get $design temp_high] + 273.15}]
    set target [expr {[dict get $design noise_target_uvrms] * 1e-6}]
    set osr [dict get $design osr]
    set needed [expr {2.0 * $boltzmann * $kelvin / ($osr * $target * $target)}]
    set unit [unit_cap $tables $fixed low]
    set units [expr {int(ceil($needed / $unit - 1e-9))}]
    set units [expr {max(1, $units)}]
    set cs [expr {$units * $unit}]
    set noise [expr {sqrt(2.0 * $boltzmann * $kelvin / ($osr * $cs))}]
    dict create units $units needed $needed unit $unit cs $cs noise_uvrms [expr {$noise * 1e6}] kelvin $kelvin
}

# Equation 2: Cb from charge sharing

# Cb that gives the target VGS at the end of track at one corner, in F: the
# charge balance turned round, Cb = Q(vin, VGS) / (VDD - VGS), with the droop
# added to the start VGS until it settles
proc empis::size::cb_needed {tables design fixed corner vin} {
    set vdd [dict get $design vdd]
    set target [expr {[dict get $design vgs_target_fraction] * $vdd}]
    set start $target
    set cb 0.0
    for {set count 0} {$count < 20} {incr count} {
        if {$start >= $vdd} {
            fail [format "Cb equation: at %s the boosted VGS cannot end track at %.3f V, because the droop of %.1f mV puts the start at or above VDD (%.3f V)" \
                [corner_name $corner low] $target [expr {1e3 * ($start - $target)}] $vdd]
        }
        set charge [sum [node_charge $tables $design $fixed $corner $vin $start]]
        set cb [expr {$charge / ($vdd - $start)}]
        set next [expr {$target + [dict get [droop $tables $design $fixed $corner $vin $start $cb] droop]}]
        if {abs($next - $start) < 1e-5} {
            set start $next
            break
        }
        set start $next
    }
    set charge [sum [node_charge $tables $design $fixed $corner $vin $start]]
    set cb [expr {$charge / ($vdd - $start)}]
    dict create cb $cb start $start target $target
}

# Whole units of Cb at the low capacitor corner for the worst corner of the
# tables, at the top of the input range
proc empis::size::cb_equation {tables design fixed} {
    set vin [dict get $design input_high]
    set unit [unit_cap $tables $fixed low]
    set wiring [expr {[dict get $design wire_top_follow_ff] * 1e-15}]
    set pairs {}
    set rows {}
    set counts {}
    foreach corner [dict get $tables corners] {
        set result [cb_needed $tables $design $fixed $corner $vin]
        set units [expr {max(1, int(ceil(([dict get $result cb] - $wiring) / $unit - 1e-9)))}]
        lappend pairs $corner [dict get $result cb]
        dict set counts $corner $units
        lappend rows [list $corner $units [dict get $result cb] [dict get $result start]]
    }

    # We pick the corner on the Cb before rounding. Corners that round to the
    # same units would tie, and the first in the kit's order would be named.
    set corner [lindex [empis::table::pick largest $pairs] 0]
    set units [dict get $counts $corner]
    if {$units > [dict get $design cb_units_max]} {
        fail [format "Cb equation: %d units are needed at %s, more than cb_units_max (%d)" \
            $units [corner_name $corner low] [dict get $design cb_units_max]]
    }
    dict create units $units corner $corner rows $rows unit $unit vin $vin
}

# Equation 3: main switch width from settling

proc empis::size::tau_design {design} {
    set window [expr {[dict get $design ph1_fall_ns] - [dict get $design ph1_rise_ns] - [dict get $design gate_rise_ns]}]
    set bound [expr {$window / log(1.0 / [dict get $design settle_error])}]
    dict create window_ns $window bound_ns $bound design_ns [expr {$bound * [dict get $design tau_fraction]}]
}

proc empis::size::input_levels {design} {
    variable levels
    set low [dict get $design input_low]
    set high [dict get $design input_high]
    set result {}
    for {set index 0} {$index < $levels} {incr index} {
        lappend result [expr {$low + ($high - $low) * $index / double($levels - 1)}]
    }
    return $result
}

# Doubled clock GB in track: Cd, charged to VDD in hold, lifts GB from VSS
# and shares its charge with the gates and the wiring on GB,
# Cd GB + Cg GB = 2 Cd VDD
proc empis::size::doubled_clock {tables design fixed corner cap} {
    set vdd [dict get $design vdd]
    set vcm [dict get $design vcm]
    set nfet [dict get $tables nfet $corner]
    set pfet [dict get $tables pfet $corner]
    set cd [expr {[dict get $fixed cd_units] * [unit_cap $tables $fixed $cap]}]
    set gb [expr {2.0 * $vdd}]
    for {set count 0} {$count < 4} {incr count} {
        set bottom [expr {2 * [dict get $fixed bottom_w] * [empis::table::lookup $nfet cgg_f_um $vcm [expr {$gb / 2.0 - $vcm}] $vcm]}]
        set helper [expr {2 * [dict get $fixed helper_w] * [empis::table::lookup $nfet cgg_f_um $vdd 0.0 0.7]}]
        set inverter [expr {[dict get $fixed inv4_n_w] * [empis::table::lookup $nfet cgg_f_um 0.0 [expr {$gb / 2.0}] 0.0]
            + [dict get $fixed inv4_p_w] * [empis::table::lookup $pfet cgg_f_um $vdd [expr {$vdd - $gb / 2.0}] 0.0]}]
        set load [expr {$bottom + $helper + $inverter + [dict get $design wire_doubler_ff] * 1e-15}]
        set gb [expr {2.0 * $cd * $vdd / ($cd + $load)}]
    }
    return $gb
}

proc empis::size::bottom_ron {tables design fixed corner cap} {
    set vcm [dict get $design vcm]
    set gb [doubled_clock $tables $design $fixed $corner $cap]
    set handle [dict get $tables nfet $corner]
    set per_um [empis::table::lookup $handle ron_ohm_um $vcm [expr {$gb - $vcm}] $vcm]
    dict create ron [expr {$per_um / [dict get $fixed bottom_w]}] gb $gb
}

# Settling figures of one corner, capacitor corner and input level. With
# lead_ns the gate has drooped by the clamp leakage until lead_ns before PH1
# falls.
proc empis::size::settling {tables design fixed corner cap vin {lead_ns ""}} {
    set unit [unit_cap $tables $fixed $cap]
    set cb [cb_total $tables $design $fixed $cap [dict get $fixed cb_units]]
    set vgs [start_vgs $tables $design $fixed $corner $vin $cb]
    if {$lead_ns ne ""} {
        set vgs [expr {$vgs - [dict get [droop $tables $design $fixed $corner $vin $vgs $cb $lead_ns] droop]}]
    }
    set ron_um [empis::table::lookup [dict get $tables main $corner] ron_ohm_um $vin $vgs 0.0]
    set bottom [bottom_ron $tables $design $fixed $corner $cap]
    set cs [expr {[dict get $fixed cs_units] * $unit}]
    set load [expr {$cs + [dict get $design wire_out_ff] * 1e-15}]
    set ron [expr {$ron_um / [dict get $fixed main_w]}]
    set tau [expr {($ron + [dict get $bottom ron]) * $load}]
    dict create vgs $vgs ron_um $ron_um ron $ron bottom [dict get $bottom ron] gb [dict get $bottom gb] \
        load $load tau $tau
}

# Least width of the main switch that keeps tau to its design value at one
# point, in um; an error where no width can
proc empis::size::width_needed {design figures corner cap vin tau_design} {
    set allowed [expr {$tau_design / [dict get $figures load] - [dict get $figures bottom]}]
    if {$allowed <= 0} {
        fail [format "width equation: at %s and an input of %.3f V the bottom-plate switch alone (%.0f Ohm) uses up the design tau of %.2f ns, so no main switch width settles" \
            [corner_name $corner $cap] $vin [dict get $figures bottom] [expr {$tau_design * 1e9}]]
    }
    expr {[dict get $figures ron_um] / $allowed}
}

# Width needed at every corner, capacitor corner and input level, with the
# present Cb and width setting the gate charge
proc empis::size::width_equation {tables design fixed} {
    set tau [expr {[dict get [tau_design $design] design_ns] * 1e-9}]
    set pairs {}
    set rows {}
    foreach corner [dict get $tables corners] {
        foreach cap {low nom high} {
            foreach vin [input_levels $design] {
                set figures [settling $tables $design $fixed $corner $cap $vin]
                set width [width_needed $design $figures $corner $cap $vin $tau]
                set key [list $corner $cap $vin]
                lappend pairs $key $width
                lappend rows [list $corner $cap $vin $width $figures]
            }
        }
    }
    lassign [empis::table::pick largest $pairs] key width
    lassign $key corner cap vin
    set finger [dict get $design main_finger_w]
    set fingers [expr {max(1, int(ceil($width / $finger - 1e-9)))}]
    if {$fingers * $finger > [dict get $design main_w_max]} {
        fail [format "width equation: %.1f um is needed at %s and an input of %.3f V, more than main_w_max (%g um)" \
            $width [corner_name $corner $cap] $vin [dict get $design main_w_max]]
    }
    dict create width $width fingers $fingers main_w [expr {$fingers * $finger}] corner $corner cap $cap vin $vin rows $rows
}

# Fixed point of width and Cb, from one finger up. The width only grows, so
# the loop ends at the least width that meets tau with the Cb that its own
# gate charge needs; rounding to whole fingers could otherwise make it cycle.
proc empis::size::iterate {tables design fixed} {
    variable iteration_limit
    set cs [cs_equation $tables $design $fixed]
    dict set fixed cs_units [dict get $cs units]
    dict set fixed main_fingers 1
    dict set fixed main_w [dict get $design main_finger_w]
    set history {}
    for {set count 1} {$count <= $iteration_limit} {incr count} {
        set cb [cb_equation $tables $design $fixed]
        dict set fixed cb_units [dict get $cb units]
        set width [width_equation $tables $design $fixed]
        lappend history [list [dict get $fixed main_w] [dict get $cb units] [dict get $width main_w]]
        if {[dict get $width main_w] <= [dict get $fixed main_w]} {
            return [dict create sizes $fixed cs $cs cb $cb width $width history $history]
        }
        dict set fixed main_w [dict get $width main_w]
        dict set fixed main_fingers [dict get $width fingers]
    }
    fail "width and Cb did not settle in $iteration_limit iterations (width, Cb units, next width: $history)"
}

# Equation 4: static terminal voltages

# Voltage range of each net of the block, as {low high}
proc empis::size::net_ranges {design boosted} {
    set vdd [dict get $design vdd]
    set vcm [dict get $design vcm]
    set ranges [dict create VDD [list $vdd $vdd] VSS {0.0 0.0} VCM [list $vcm $vcm] \
        G [list 0.0 $boosted] CBT [list 0.0 $boosted] \
        GB [list 0.0 [expr {2.0 * $vdd}]] CDT [list 0.0 [expr {2.0 * $vdd}]]]
    foreach net {IN S CBB BD DIS NOR_MID RCH PH1 PH2 P1B P1B2 PH2B TGC PH1DB CDB NAND_MID SP SN BP BN} {
        dict set ranges $net [list 0.0 $vdd]
    }
    return $ranges
}

# Greatest voltage that any terminal pair of any device can see, from the net
# ranges, as a dict with the device, pair and value of the greatest and every
# pair in rows
proc empis::size::terminal_check {devices ranges limit} {
    set pairs {}
    set rows {}
    foreach {cell name kind nets} $devices {
        if {$kind eq "mim"} {
            set terminals {c0 c1}
        } else {
            set terminals {d g s b}
        }
        if {[llength $nets] != [llength $terminals]} {
            fail "terminal check: $cell $name has [llength $nets] nets, a $kind has [llength $terminals]"
        }
        foreach net $nets {
            if {![dict exists $ranges $net]} {
                fail "terminal check: net $net of $cell $name has no voltage range"
            }
        }
        for {set i 0} {$i < [llength $nets]} {incr i} {
            for {set j [expr {$i + 1}]} {$j < [llength $nets]} {incr j} {
                lassign [dict get $ranges [lindex $nets $i]] low_a high_a
                lassign [dict get $ranges [lindex $nets $j]] low_b high_b
                set bound [expr {max($high_a - $low_b, $high_b - $low_a)}]
                set label [list $cell $name [lindex $terminals $i][lindex $terminals $j]]
                lappend pairs $label $bound
                lappend rows [list {*}$label $bound]
            }
        }
    }
    lassign [empis::table::pick largest $pairs] worst value
    lassign $worst cell name pair
    if {$value > $limit} {
        fail [format "terminal check: %s %s can see %.3f V across %s, above %.2f V" $cell $name $value $pair $limit]
    }
    dict create cell $cell name $name pair $pair value $value rows $rows
}

# Highest boosted gate: the largest start VGS at the bottom of the input,
# on top of an input at VDD (the stress bench drives the inputs rail to rail)
proc empis::size::boosted_ceiling {tables design fixed} {
    set vdd [dict get $design vdd]
    set cb [cb_total $tables $design $fixed high [dict get $fixed cb_units]]
    set pairs {}
    foreach corner [dict get $tables corners] {
        lappend pairs $corner [start_vgs $tables $design $fixed $corner 0.0 $cb]
    }
    lassign [empis::table::pick largest $pairs] corner vgs
    dict create corner $corner vgs $vgs top [expr {$vdd + $vgs}]
}

# Predictions

proc empis::size::predictions {tables design fixed result} {
    set width [dict get $result width]
    set corner [dict get $width corner]
    set cap [dict get $width cap]
    # Ron at the time empis predict reads it
    set lead [expr {$empis::predict::ron_lead * 1e9}]
    set ron {}
    foreach vin [input_levels $design] {
        lappend ron [dict get [settling $tables $design $fixed $corner $cap $vin $lead] ron]
    }
    set tau [dict get [settling $tables $design $fixed $corner $cap [dict get $width vin]] tau]

    set boost_corner [dict get $result cb corner]
    set cb [cb_total $tables $design $fixed low [dict get $fixed cb_units]]
    set vgs {}
    set boosts {}
    foreach vin [list [dict get $design input_low] [dict get $design input_high]] {
        set figures [boost $tables $design $fixed $boost_corner $vin $cb]
        lappend vgs [dict get $figures end]
        lappend boosts $figures
    }
    dict create ron_corner $corner ron_cap $cap ron_vin [input_levels $design] ron_ohm $ron \
        tau_vin [dict get $width vin] tau_ns [expr {$tau * 1e9}] \
        vgs_corner $boost_corner vgs_cap low vgs_vin [list [dict get $design input_low] [dict get $design input_high]] \
        vgs_v $vgs boosts $boosts
}

# Equation 5: boost current

# Width of each finger of a device, as the layout draws it
proc empis::size::finger_width {fixed width} {
    set fingers [expr {max(1, int(ceil(double($width) / [dict get $fixed finger_w_max] - 1e-9)))}]
    expr {round(double($width) / $fingers * 100.0) / 100.0}
}

proc empis::size::fixed_value {fixed value} {
    if {[string is double -strict $value]} {
        return $value
    }
    dict get $fixed $value
}

# Model, length and finger width of a device of the current estimate, the
# key of its table
proc empis::size::geometry {fixed model width length} {
    list $model [fixed_value $fixed $length] [finger_width $fixed [dict get $fixed $width]]
}

# Every geometry that the current estimate reads, each once
proc empis::size::estimate_geometries {fixed} {
    variable leakers
    variable loads
    set geometries {}
    foreach {name model width length count phase gate} $leakers {
        lappend geometries [geometry $fixed $model $width $length]
    }
    foreach {net name model width length count} $loads {
        lappend geometries [geometry $fixed $model $width $length]
    }
    lsort -unique $geometries
}

# Tables that the sizing reads beyond the standard set of empis sweep, as
# empis sweep options, one table each: the main switch at its finger width
# at every corner, and each device of the current estimate at its finger
# width
proc empis::size::sweeps {design fixed} {
    variable current_process
    set tables {}
    foreach process $empis::kit::corners {
        foreach temp $empis::kit::temperatures {
            lappend tables [list nfet_01v8_lvt [dict get $fixed main_l] [dict get $design main_finger_w] $process $temp]
        }
    }
    foreach geometry [estimate_geometries $fixed] {
        lappend tables [list {*}$geometry $current_process [dict get $design temp_high]]
    }
    set result {}
    foreach table $tables {
        lassign $table model length width process temp
        set length [empis::sweep::format_length $length]
        set width [empis::sweep::format_length $width]
        set options [list -device $model -l $length -w $width -corner $process -temp $temp]
        if {$options ni $result} {
            lappend result $options
        }
    }
    return $result
}

proc empis::size::estimate_tables {folder design fixed} {
    variable current_process
    set handles {}
    foreach geometry [estimate_geometries $fixed] {
        lassign $geometry model length width
        set path [empis::table::path $folder $model $length $current_process [dict get $design temp_high] $width]
        if {![file isfile $path]} {
            fail "missing table $path (empis sweep -device $model -l $length -w $width -corner $current_process -temp [dict get $design temp_high] builds it)"
        }
        dict set handles $geometry [empis::table::load $path]
    }
    return $handles
}

# Fraction of the period that each phase of the leakage list takes
proc empis::size::phase_fractions {design} {
    set period [expr {1e9 / [dict get $design clock_hz]}]
    set track [expr {([dict get $design ph1_fall_ns] - [dict get $design ph1_rise_ns]) / $period}]
    set ph2 [expr {([dict get $design ph2_fall_ns] - [dict get $design ph2_rise_ns]) / $period}]
    dict create track $track hold [expr {1.0 - $track}] ph2 $ph2 no_ph2 [expr {1.0 - $ph2}] \
        gaps [expr {1.0 - $track - $ph2}]
}

# Average current drawn from VDD at the current process, the hottest
# temperature and the low capacitor corner: the clock frequency times the
# charge that each period draws, plus the off-current of every device that
# is off with VDD across it. Returns the total and its parts, each a list of
# name, kind, amps and what it is.
proc empis::size::boost_current {tables handles design fixed} {
    variable current_process
    variable leakers
    variable loads
    set vdd [dict get $design vdd]
    set clock [dict get $design clock_hz]
    set temp [dict get $design temp_high]
    set corner [list $current_process $temp]
    set parts {}

    # Cb recharge: in hold the clamp puts back what Cb handed to the gate
    # node at the start of track, over the input range
    set cb [cb_total $tables $design $fixed low [dict get $fixed cb_units]]
    set top_fixed [expr {[dict get $design wire_top_fixed_ff] * 1e-15}]
    set levels [input_levels $design]
    set charge 0.0
    foreach vin $levels {
        set start [start_vgs $tables $design $fixed $corner $vin $cb]
        set charge [expr {$charge + ($cb + $top_fixed) * ($vdd - $start) / [llength $levels]}]
    }
    lappend parts cb_recharge charge [expr {2 * $clock * $charge}] \
        [format "Cb of both halves, %.1f fC a period each, mean over the input range" [expr {$charge * 1e15}]]

    # doubler: INV2 lifts the Cd bottom plate in track and the doubler
    # clamp refills Cd in hold, each by the charge that GB and its wiring
    # took; INV2 also charges the wiring of CDB, most of it the bottom plate
    # of Cd
    set cd [expr {[dict get $fixed cd_units] * [unit_cap $tables $fixed low]}]
    set gb [doubled_clock $tables $design $fixed $corner low]
    set charge [expr {$cd * (2.0 * $vdd - $gb)}]
    lappend parts doubler charge [expr {2 * $clock * $charge}] \
        [format "Cd %.1f fF gives %.1f fC to GB at %.3f V, drawn once by INV2 and once by the doubler clamp" \
            [expr {$cd * 1e15}] [expr {$charge * 1e15}] $gb]
    set wiring [expr {[dict get $design wire_cdb_ff] * 1e-15}]
    lappend parts wiring_CDB charge [expr {$clock * $wiring * $vdd}] \
        [format "wiring of CDB, %.1f fF" [expr {$wiring * 1e15}]]

    # gates and wiring of the driven nets
    set nets {}
    foreach {net name model width length count} $loads {
        set handle [dict get $handles [geometry $fixed $model $width $length]]
        set source [expr {$model eq "pfet_01v8_lvt" ? $vdd : 0.0}]
        set gate [expr {$count * [dict get $fixed $width] * [integral $handle cgg_f_um $source vgs 0.0 $vdd 0.0]}]
        if {![dict exists $nets $net]} {
            dict set nets $net 0.0
        }
        dict set nets $net [expr {[dict get $nets $net] + $gate}]
    }
    dict for {net charge} $nets {
        lappend parts gates_$net charge [expr {$clock * $charge}] \
            [format "gates on %s, %.1f fC a period" $net [expr {$charge * 1e15}]]
    }
    set clock_nets 0
    foreach net [dict keys $nets] {
        if {$net ne "CDB"} {
            incr clock_nets [expr {$net eq "RCH" ? 2 : 1}]
        }
    }
    set wiring [expr {[dict get $design wire_clock_ff] * 1e-15}]
    lappend parts wiring_clocks charge [expr {$clock * $clock_nets * $wiring * $vdd}] \
        [format "wiring of the %d driven clock nets other than CDB, %.1f fF each" $clock_nets [expr {$wiring * 1e15}]]

    # off devices
    set fractions [phase_fractions $design]
    foreach {name model width length count phase gate} $leakers {
        set handle [dict get $handles [geometry $fixed $model $width $length]]
        set across $vdd
        set off 0.0
        switch $gate {
            gb_gate {set off [expr {$vdd - $gb}]}
            gb_drain {set across $gb}
        }
        set source [expr {$model eq "pfet_01v8_lvt" ? $vdd : 0.0}]
        set current [expr {$count * [dict get $fixed $width] * [off_current $handle $source $off $across $temp]}]
        lappend parts leak_$name leakage [expr {[dict get $fractions $phase] * $current}] \
            [format "%s off in %s, %.1f nA while off" $name $phase [expr {$current * 1e9}]]
    }

    set total 0.0
    foreach {name kind amps text} $parts {
        set total [expr {$total + $amps}]
    }
    dict create total $total parts $parts corner $corner cap low
}

# Whole sizing of a design point, as a dict
proc empis::size::run {design_path table_folder} {
    variable devices
    set point [read_design $design_path]
    set design [dict get $point design]
    set fixed [dict get $point fixed]
    set tables [load_tables $table_folder $design $fixed]
    set result [iterate $tables $design $fixed]
    set sizes [dict get $result sizes]
    set ceiling [boosted_ceiling $tables $design $sizes]
    set check [terminal_check $devices [net_ranges $design [dict get $ceiling top]] [dict get $design vmax_v]]
    set prediction [predictions $tables $design $sizes $result]
    set handles [estimate_tables $table_folder $design $sizes]
    dict set result current [boost_current $tables $handles $design $sizes]
    dict for {geometry handle} $handles {
        empis::table::free $handle
    }
    dict set result ceiling $ceiling
    dict set result check $check
    dict set result prediction $prediction
    dict set result design $design
    dict set result tau [tau_design $design]
    set corner [dict get $result cb corner]
    set vin [dict get $design input_high]
    set start [dict get [lindex [dict get $prediction boosts] 1] start]
    dict set result balance [dict create \
        at_vgs [node_charge $tables $design $sizes $corner $vin $start] \
        at_zero [node_charge $tables $design $sizes $corner $vin 0.0] \
        cb [cb_total $tables $design $sizes low [dict get $sizes cb_units]]]
    foreach role {main nfet pfet clamp connect} {
        foreach corner [dict get $tables corners] {
            empis::table::free [dict get $tables $role $corner]
        }
    }
    return $result
}

# Reports

proc empis::size::number {value} {
    format %.6g $value
}

proc empis::size::sizes_text {design_path sizes} {
    variable computed_keys
    variable fixed_keys
    set name [file tail [file dirname [file normalize $design_path]]]
    set lines [list "# Sizes of the $name design point; generated by bin/empis size $design_path, do not edit" "array set ::size \{"]
    foreach key [concat $computed_keys $fixed_keys] {
        lappend lines "    $key [number [dict get $sizes $key]]"
    }
    lappend lines "\}"
    return "[join $lines \n]\n"
}

proc empis::size::predictions_text {design_path result} {
    set prediction [dict get $result prediction]
    set cs [dict get $result cs]
    set lines [list "# Predictions of the sizing of $design_path; generated by bin/empis size, do not edit" "array set ::prediction \{"]
    lassign [dict get $prediction ron_corner] process temp
    lappend lines "    ron_process $process" "    ron_temp $temp" "    ron_cap [dict get $prediction ron_cap]"
    lappend lines "    ron_vin {[lmap value [dict get $prediction ron_vin] {number $value}]}"
    lappend lines "    ron_ohm {[lmap value [dict get $prediction ron_ohm] {number $value}]}"
    lappend lines "    tau_process $process" "    tau_temp $temp" "    tau_cap [dict get $prediction ron_cap]"
    lappend lines "    tau_vin [number [dict get $prediction tau_vin]]" "    tau_ns [number [dict get $prediction tau_ns]]"
    lassign [dict get $prediction vgs_corner] process temp
    lappend lines "    vgs_process $process" "    vgs_temp $temp" "    vgs_cap [dict get $prediction vgs_cap]"
    lappend lines "    vgs_vin {[lmap value [dict get $prediction vgs_vin] {number $value}]}"
    lappend lines "    vgs_v {[lmap value [dict get $prediction vgs_v] {number $value}]}"
    lappend lines "    noise_temp [number [dict get $result design temp_high]]" "    noise_cap low"
    lappend lines "    noise_uvrms [number [dict get $cs noise_uvrms]]"
    set current [dict get $result current]
    lassign [dict get $current corner] process temp
    lappend lines "    current_process $process" "    current_temp $temp" "    current_cap [dict get $current cap]"
    lappend lines "    current_ua [number [expr {[dict get $current total] * 1e6}]]"
    lappend lines "\}"
    return "[join $lines \n]\n"
}

proc empis::size::femto {value} {
    format %.1f [expr {$value * 1e15}]
}

# sizing.md: every equation with what went in and what came out
proc empis::size::report_text {design_path table_folder result} {
    variable fixed_keys
    set design [dict get $result design]
    set sizes [dict get $result sizes]
    set cs [dict get $result cs]
    set cb [dict get $result cb]
    set width [dict get $result width]
    set tau [dict get $result tau]
    set prediction [dict get $result prediction]
    set check [dict get $result check]
    set ceiling [dict get $result ceiling]
    set vdd [dict get $design vdd]
    set out {}

    lappend out "# Sizing of [file tail [file dirname [file normalize $design_path]]]" ""
    lappend out "Generated by \`bin/empis size $design_path\` from the device tables in \`$table_folder\`. Do not edit." ""
    lappend out "| Size | Value | Decided by |" "|---|---|---|"
    lappend out "| cs_units | [dict get $sizes cs_units] | kT/C at [dict get $design temp_high] C, cap low |"
    lappend out "| cb_units | [dict get $sizes cb_units] | charge sharing at [corner_name [dict get $cb corner] low], input [number [dict get $cb vin]] V |"
    lappend out "| main_w | [number [dict get $sizes main_w]] um in [dict get $sizes main_fingers] fingers | settling at [corner_name [dict get $width corner] [dict get $width cap]], input [number [dict get $width vin]] V |"
    lappend out ""

    lappend out "## Sampling capacitor" ""
    lappend out "    Cs >= 2kT / (OSR vn^2)"
    lappend out [format "       = 2 k %.2f K / (%s (%s uV)^2) = %s fF" [dict get $cs kelvin] [number [dict get $design osr]] \
        [number [dict get $design noise_target_uvrms]] [femto [dict get $cs needed]]]
    lappend out ""
    lappend out [format "A unit of %s um is %s fF at the low capacitor corner, so Cs takes %d units (%s fF). The kT/C noise is then %.2f uVrms at %s C and cap low, against the target of %s uVrms." \
        [number [dict get $sizes unit_w]] [femto [dict get $cs unit]] [dict get $cs units] [femto [dict get $cs cs]] \
        [dict get $cs noise_uvrms] [number [dict get $design temp_high]] [number [dict get $design noise_target_uvrms]]]
    lappend out ""

    lappend out "## Bootstrap capacitor" ""
    lappend out "The boosted node (gate G and the Cb top plate) keeps its charge from hold to track, so"
    lappend out "" "    VGS = (Cb VDD - Cpg Vin) / (Cb + Cp)" ""
    lappend out "where Cb counts what is charged to VDD in hold (the drawn units, their plate-to-plate wiring and the top plate's wiring to fixed nets), and Cp and Cpg are the large-signal (charge over voltage) values of the gate charge that the node hands to the devices and wiring, taken from the tables' cgg and cgb along the path from hold to track. The clamp's off-current then lowers VGS by the end of track. Cb is chosen so that VGS at the end of track, at an input of [number [dict get $cb vin]] V and the low capacitor corner, reaches [number [dict get $design vgs_target_fraction]] VDD = [format %.3f [expr {[dict get $design vgs_target_fraction] * $vdd}]] V at every process and temperature of the tables."
    lappend out ""
    lappend out "| Corner | Start VGS (V) | Cb needed (fF) | Units |" "|---|---|---|---|"
    foreach row [dict get $cb rows] {
        lassign $row corner units needed start
        set mark [expr {$corner eq [dict get $cb corner] ? " (decides)" : ""}]
        lappend out [format "| %s%s | %.4f | %s | %d |" [corner_name $corner] $mark $start [femto $needed] $units]
    }
    lappend out ""
    set boost_high [lindex [dict get $prediction boosts] 1]
    set vin [dict get $cb vin]
    set start [dict get $boost_high start]
    set terms [balance_terms $result $vin $start]
    lappend out [format "At the deciding corner with %d units, Cb = %s fF, Cp = %s fF and Cpg = %s fF give VGS = %.4f V at the start of track, and %.2f nA of clamp leakage over %s ns on %s fF lowers it by %.1f mV to %.4f V." \
        [dict get $sizes cb_units] [femto [dict get $terms cb]] [femto [dict get $terms cp]] [femto [dict get $terms cpg]] \
        $start [expr {[dict get $boost_high leakage] * 1e9}] [number [expr {[leak_time $design] * 1e9}]] \
        [femto [dict get $boost_high capacitance]] [expr {[dict get $boost_high droop] * 1e3}] [dict get $boost_high end]]
    lappend out ""
    lappend out "| Part of the gate charge | Charge (fC) |" "|---|---|"
    foreach {name value} [dict get $terms parts] {
        lappend out [format "| %s | %.2f |" $name [expr {$value * 1e15}]]
    }
    lappend out ""

    lappend out "## Main switch width" ""
    lappend out [format "The track window is %s ns after the gate has risen, and an error of %s needs %.2f time constants, so tau must stay under %.2f ns. We design for %s of that, %.2f ns. With the body following the source, Ron of the main switch is read from the tables at VSB = 0 and at the start VGS of the charge balance for each input level, and" \
        [number [dict get $tau window_ns]] [number [dict get $design settle_error]] \
        [expr {log(1.0 / [dict get $design settle_error])}] [dict get $tau bound_ns] [number [dict get $design tau_fraction]] [dict get $tau design_ns]]
    lappend out "" "    tau = (Ron_main + Ron_bottom) (Cs + Cout)" ""
    lappend out [format "with Cout the wiring of the top plate (%s fF) and Ron_bottom the bottom-plate switch at the doubled clock. Width, Cb and the gate charge are iterated together from one finger (width, Cb units, next width in um):" \
        [number [dict get $design wire_out_ff]]]
    lappend out "" "| Width | Cb units | Next width |" "|---|---|---|"
    foreach step [dict get $result history] {
        lassign $step from units to
        lappend out "| [number $from] | $units | [number $to] |"
    }
    lappend out ""
    lappend out "The widest need of each corner (over the three capacitor corners and [llength [input_levels $design]] input levels):" ""
    lappend out "| Corner | Cap | Input (V) | VGS (V) | Ron_main (kOhm) | Ron_bottom (kOhm) | tau (ns) | Width needed (um) |" "|---|---|---|---|---|---|---|---|"
    set widest {}
    foreach row [dict get $width rows] {
        lassign $row corner cap vin need figures
        if {![dict exists $widest $corner] || $need > [lindex [dict get $widest $corner] 3]} {
            dict set widest $corner $row
        }
    }
    foreach corner [dict keys $widest] {
        lassign [dict get $widest $corner] corner cap vin need figures
        set mark [expr {$corner eq [dict get $width corner] ? " (decides)" : ""}]
        lappend out [format "| %s%s | %s | %.3f | %.4f | %.2f | %.2f | %.2f | %.2f |" [corner_name $corner] $mark $cap $vin \
            [dict get $figures vgs] [expr {[dict get $figures ron] / 1e3}] [expr {[dict get $figures bottom] / 1e3}] \
            [expr {[dict get $figures tau] * 1e9}] $need]
    }
    lappend out ""
    lappend out [format "The main switch takes %d fingers of %s um. At the deciding corner tau is %.2f ns, %.0f %% of the bound." \
        [dict get $sizes main_fingers] [number [dict get $design main_finger_w]] [dict get $prediction tau_ns] \
        [expr {100.0 * [dict get $prediction tau_ns] / [dict get $tau bound_ns]}]]
    lappend out ""

    lappend out "## Terminal voltages" ""
    lappend out [format "Each net has a voltage range: supplies and VCM at their value, the boosted gate and Cb top plate from 0 V to VDD plus the largest start VGS (%.3f V at %s with an input of 0 V and cap high), so %.3f V, the doubled clock and the doubler node from 0 V to 2 VDD, and every other net from 0 V to VDD. Every terminal pair of every device is bounded by the ranges of its two nets. The greatest is %.3f V, across %s of %s %s, against %s V." \
        [dict get $ceiling vgs] [corner_name [dict get $ceiling corner]] [dict get $ceiling top] \
        [dict get $check value] [dict get $check pair] [dict get $check cell] [dict get $check name] [number [dict get $design vmax_v]]]
    lappend out ""

    set current [dict get $result current]
    lappend out "## Boost current" ""
    lappend out [format "The average current that the block draws from VDD is estimated at %s, %s C and the low capacitor corner, where the PMOS leak most (the high capacitor corner draws about 1 %% more, through the larger Cb and Cd). Each period draws the charge that Cb and Cd hand out and that the drivers put on their gates and on the wiring allowance of their nets, at %s MHz, and every device that is off with VDD across it leaks for its part of the period, at its finger width (at most %s um, as the layout draws it). Junction capacitance is in no table and is left out, and so are stacks of two devices that are both off." \
        [lindex [dict get $current corner] 0] [number [lindex [dict get $current corner] 1]] \
        [number [expr {[dict get $design clock_hz] / 1e6}]] [number [dict get $sizes finger_w_max]]]
    lappend out ""
    lappend out "| Part | Kind | Current (uA) | Share | What it is |" "|---|---|---|---|---|"
    set rows {}
    foreach {name kind amps text} [dict get $current parts] {
        lappend rows [list $name $kind $amps $text]
    }
    foreach row [lsort -real -decreasing -index 2 $rows] {
        lassign $row name kind amps text
        lappend out [format "| %s | %s | %.3f | %.1f %% | %s |" $name $kind [expr {$amps * 1e6}] \
            [expr {100.0 * $amps / [dict get $current total]}] $text]
    }
    set sums {charge 0.0 leakage 0.0}
    foreach {name kind amps text} [dict get $current parts] {
        dict set sums $kind [expr {[dict get $sums $kind] + $amps}]
    }
    lappend out ""
    lappend out [format "The estimate is %.3f uA: %.3f uA of charge and %.3f uA of leakage." \
        [expr {[dict get $current total] * 1e6}] [expr {[dict get $sums charge] * 1e6}] [expr {[dict get $sums leakage] * 1e6}]]
    lappend out ""

    lappend out "## Fixed sizes" ""
    lappend out "The clock drivers, the doubler and the boost network's small devices are not computed. Their values are kept in the design point, as the boost-network repair left them:" ""
    lappend out "| Size | Value |" "|---|---|"
    foreach key $fixed_keys {
        lappend out "| $key | [number [dict get $sizes $key]] |"
    }
    lappend out ""

    lappend out "## Predictions" ""
    lappend out "These are held against ngspice runs of the sized circuit by \`empis predict\`." ""
    lappend out "| Figure | Corner | Input (V) | Prediction |" "|---|---|---|---|"
    set ron_corner [corner_name [dict get $prediction ron_corner] [dict get $prediction ron_cap]]
    foreach vin [dict get $prediction ron_vin] ron [dict get $prediction ron_ohm] {
        lappend out [format "| Ron of the main switch | %s | %.3f | %.2f kOhm |" $ron_corner $vin [expr {$ron / 1e3}]]
    }
    lappend out [format "| track settling tau | %s | %.3f | %.2f ns |" $ron_corner [dict get $prediction tau_vin] [dict get $prediction tau_ns]]
    set vgs_corner [corner_name [dict get $prediction vgs_corner] low]
    foreach vin [dict get $prediction vgs_vin] vgs [dict get $prediction vgs_v] {
        lappend out [format "| boosted VGS at the end of track | %s | %.3f | %.4f V |" $vgs_corner $vin $vgs]
    }
    lappend out [format "| in-band kT/C noise | %s C, cap low | | %.2f uVrms |" [number [dict get $design temp_high]] [dict get $cs noise_uvrms]]
    lappend out [format "| average boost supply current | %s | | %.3f uA |" \
        [corner_name [dict get $current corner] low] [expr {[dict get $current total] * 1e6}]]
    return "[join $out \n]\n"
}

# Cb, Cp and Cpg of the plain expression at the deciding corner, from the
# charge balance at one input and start VGS
proc empis::size::balance_terms {result vin vgs} {
    set parts [dict get $result balance]
    set design [dict get $result design]
    set vdd [dict get $design vdd]
    set top_fixed [expr {[dict get $design wire_top_fixed_ff] * 1e-15}]
    set at_vgs [dict get $parts at_vgs]
    set at_zero [dict get $parts at_zero]
    set cb [expr {[dict get $parts cb] + $top_fixed}]
    # the top plate's fixed wiring is charged to VDD in hold like Cb
    set rest_vgs [expr {[sum $at_vgs] - $top_fixed * ($vin + $vgs - $vdd)}]
    set rest_zero [expr {[sum $at_zero] - $top_fixed * ($vin - $vdd)}]
    set cp [expr {($rest_vgs - $rest_zero) / $vgs}]
    set cpg [expr {$rest_zero / $vin + $top_fixed}]
    dict create cb $cb cp $cp cpg $cpg parts $at_vgs
}

# empis size DESIGN ?-tables DIR? ?-out DIR?
proc empis::size::command {arguments} {
    set usage {usage: empis size DESIGN.tcl ?-tables DIR? ?-out DIR? ?-sweeps?

Sizes Cs, Cb and the main switch of the design point from the device tables
and writes sizes.tcl, predictions.tcl and sizing.md into the -out folder.

  -tables DIR   device tables (default: build/tables)
  -out DIR      output folder (default: build/sampler)
  -sweeps       print the empis sweep options of each table that the design
                point needs beyond the standard set, one a line, and size nothing}
    set tables build/tables
    set out build/sampler
    set design ""
    set list_sweeps 0
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments option]
        if {$option in {-help --help -h}} {
            puts $usage
            return
        }
        if {$option eq "-sweeps"} {
            set list_sweeps 1
            continue
        }
        if {$option in {-tables -out}} {
            if {[llength $arguments] == 0} {
                empis::cli::usage_error "size: $option needs a value" $usage
            }
            set arguments [lassign $arguments value]
            if {$value eq ""} {
                empis::cli::usage_error "size: $option is empty" $usage
            }
            set [string range $option 1 end] $value
            continue
        }
        if {[string index $option 0] eq "-"} {
            empis::cli::usage_error "size: unknown option '$option' (known: -tables, -out, -sweeps, -help)" $usage
        }
        if {$design ne ""} {
            empis::cli::usage_error "size: one design point only, not '$design' and '$option'" $usage
        }
        set design $option
    }
    if {$design eq ""} {
        empis::cli::usage_error "size: no design point given" $usage
    }
    if {$list_sweeps} {
        set point [read_design $design]
        foreach options [sweeps [dict get $point design] [dict get $point fixed]] {
            puts $options
        }
        return
    }

    set result [run $design $tables]
    file mkdir $out
    set texts [list sizes.tcl [sizes_text $design [dict get $result sizes]] \
        predictions.tcl [predictions_text $design $result] \
        sizing.md [report_text $design $tables $result]]
    foreach {name text} $texts {
        empis::sweep::write_file [file join $out $name] $text
    }
    set sizes [dict get $result sizes]
    puts [format "empis size: Cs %d units, Cb %d units, main switch %s um in %d fingers; wrote sizes.tcl, predictions.tcl and sizing.md in %s" \
        [dict get $sizes cs_units] [dict get $sizes cb_units] [number [dict get $sizes main_w]] [dict get $sizes main_fingers] $out]
}

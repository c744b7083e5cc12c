# Tests of empis predict
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases predict]
set auto_path [linsert $auto_path 0 [file join $root lib]]
package require empis

# scratch folder
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    empis-[file rootname [file tail [info script]]]-[pid]]
file mkdir $scratch
configure {*}$argv -tmpdir $scratch

proc finish {} {
    file delete -force $::scratch
    cleanupTests
}

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Run bin/empis. Returns {status stdout stderr}.
proc run_empis {args} {
    set out [file join $::scratch stdout.txt]
    set err [file join $::scratch stderr.txt]
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $::root bin empis] {*}$args >$out 2>$err} message options]} {
        set status 1
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
        }
    }
    set result [list $status [viewFile $out] [viewFile $err]]
    file delete $out $err
    return $result
}

# Rows of the table in a predictions.md text, as {what input result}
proc table_rows {text} {
    set rows {}
    foreach line [split $text \n] {
        if {[regexp {^\| (Ron|tau|VGS|VGS slope) \|} $line]} {
            set cells [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
            lappend rows [list [lindex $cells 0] [lindex $cells 2] [lindex $cells end]]
        }
    }
    return $rows
}

set design [empis::predict::check_design design.tcl [empis::predict::read_array [file join $cases design.tcl] design]]
set predictions_text [viewFile [file join $cases sizing predictions.tcl]]

# A sizing folder whose predictions.tcl is the hand file with one line
# replaced (an empty replacement drops it)
proc sizing_with {name old new} {
    set lines [split $::predictions_text \n]
    set index [lsearch -glob $lines "*$old*"]
    if {$index < 0} {
        error "no line '$old' in the hand predictions"
    }
    if {$new eq ""} {
        set lines [lreplace $lines $index $index]
    } else {
        lset lines $index $new
    }
    set folder [file join $::scratch $name]
    write_file [file join $folder predictions.tcl] [join $lines \n]
    file copy -force [file join $::cases sizing sizes.tcl] $folder
    return $folder
}

proc load_sizing {folder} {
    empis::predict::load [file join $::cases design.tcl] $folder [file join $::root build netlist sampler.spice]
}

# Comparisons

# Predictions of one Ron level, one tau and two VGS levels
proc predictions {ron tau vgs_low vgs_high {vgs_vin {0.1 0.6}}} {
    dict create ron_process fs ron_temp -40 ron_cap low ron_vin 0.35 ron_ohm $ron \
        tau_process fs tau_temp -40 tau_cap low tau_vin 0.6 tau_ns $tau \
        vgs_process sf vgs_temp 85 vgs_cap low vgs_vin $vgs_vin \
        vgs_v [expr {[lindex $vgs_vin 0] < [lindex $vgs_vin 1] ? [list $vgs_low $vgs_high] : [list $vgs_high $vgs_low]}]
}

# ngspice figures to go with them: Ron 1000 Ohm, tau 5 ns, VGS 620 mV and
# 600 mV unless given
proc measured {{vgs_low 0.620} {vgs_high 0.600}} {
    dict create ron_0v35 {ron 1000.0} tau_0v6 {tau 5e-9} vgs_0v1 [list vgs $vgs_low] vgs_0v6 [list vgs $vgs_high]
}

# Result column of the row named what
proc result {rows what} {
    foreach row $rows {
        if {[lindex $row 0] eq $what} {
            return [lindex $row end]
        }
    }
    error "no row $what"
}

proc compared {what args} {
    result [empis::predict::comparisons [predictions {*}$args] [measured]] $what
}

test predict-1.1 {Ron 19.9 % above the ngspice figure passes, 20.1 % misses} -body {
    list [compared Ron 1199 5 0.62 0.60] [compared Ron 1201 5 0.62 0.60]
} -result {pass MISS}

test predict-1.2 {Ron 19.9 % below the ngspice figure passes, 20.1 % misses} -body {
    list [compared Ron 801 5 0.62 0.60] [compared Ron 799 5 0.62 0.60]
} -result {pass MISS}

test predict-1.3 {tau within 19.9 % passes and beyond 20.1 % misses, above and below} -body {
    list [compared tau 1000 5.995 0.62 0.60] [compared tau 1000 6.005 0.62 0.60] \
        [compared tau 1000 4.005 0.62 0.60] [compared tau 1000 3.995 0.62 0.60]
} -result {pass MISS pass MISS}

test predict-1.4 {VGS 9.9 mV off passes and 10.1 mV off misses, above and below} -body {
    lmap vgs {0.6299 0.6301 0.6101 0.6099} {
        result [empis::predict::comparisons [predictions 1000 5 $vgs 0.60] [measured]] VGS
    }
} -result {pass MISS pass MISS}

test predict-1.5 {the error column is prediction minus ngspice, relative for Ron and in mV for VGS} -body {
    lmap row [empis::predict::comparisons [predictions 1199 4 0.6299 0.60] [measured]] {lindex $row 5}
} -result {{+19.9 %} {-20.0 %} {+9.9 mV} {+0.0 mV} {}}

test predict-1.6 {a VGS slope of the opposite sign misses, either way round} -body {
    list [result [empis::predict::comparisons [predictions 1000 5 0.605 0.615] [measured]] {VGS slope}] \
        [result [empis::predict::comparisons [predictions 1000 5 0.615 0.605] [measured 0.600 0.620]] {VGS slope}]
} -result {MISS MISS}

test predict-1.7 {a VGS slope of the same sign passes whatever its size and the order of the inputs} -body {
    list [result [empis::predict::comparisons [predictions 1000 5 0.61 0.609] [measured]] {VGS slope}] \
        [result [empis::predict::comparisons [predictions 1000 5 0.61 0.609 {0.6 0.1}] [measured]] {VGS slope}] \
        [result [empis::predict::comparisons [predictions 1000 5 0.61 0.611 {0.6 0.1}] [measured]] {VGS slope}]
} -result {pass pass MISS}

test predict-1.8 {a run that gave no figure fails its rows} -body {
    set figures [dict merge [measured] {tau_0v6 {failure {the decay is not exponential}} vgs_0v6 {failure {no PH1 falling edge}}}]
    lmap row [empis::predict::comparisons [predictions 1000 5 0.62 0.60] $figures] {list [lindex $row 0] [lindex $row 4] [lindex $row end]}
} -result {{Ron {1000 Ohm} pass} {tau {not measured} FAIL} {VGS {620.0 mV} pass} {VGS {not measured} FAIL} {{VGS slope} {not measured} FAIL}}

# Inputs

test predict-2.1 {a missing predictions file is an error} -body {
    set folder [file join $scratch no_predictions]
    file mkdir $folder
    file copy -force [file join $cases sizing sizes.tcl] $folder
    load_sizing $folder
} -returnCodes error -match glob -result {*no_predictions/predictions.tcl: no such file}

test predict-2.2 {a non-numeric Ron figure is an error} -body {
    load_sizing [sizing_with ohm_text ron_ohm "    ron_ohm {2400 2400 2.4k 2400 2400}"]
} -returnCodes error -match glob -result {*predictions.tcl: ron_ohm value '2.4k' is not a positive number}

test predict-2.3 {four Ron figures for five input levels is an error} -body {
    load_sizing [sizing_with ohm_count ron_ohm "    ron_ohm {2400 2400 2400 2400}"]
} -returnCodes error -match glob -result {*predictions.tcl: ron_ohm has 4 values for 5 levels of ron_vin}

test predict-2.4 {a missing prediction is an error} -body {
    load_sizing [sizing_with no_tau tau_ns ""]
} -returnCodes error -match glob -result {*predictions.tcl: no tau_ns in ::prediction}

test predict-2.5 {an unknown key is an error} -body {
    load_sizing [sizing_with typo tau_ns "    tau_nsec 1.4"]
} -returnCodes error -match glob -result {*predictions.tcl: unknown key 'tau_nsec' in ::prediction}

test predict-2.6 {a process corner that the kit does not have is an error} -body {
    load_sizing [sizing_with corner vgs_process "    vgs_process xf  vgs_temp 85  vgs_cap low"]
} -returnCodes error -match glob -result {*vgs_process 'xf' is not a process corner*}

test predict-2.7 {one VGS level is an error, because the slope needs two} -body {
    load_sizing [sizing_with one_level vgs_vin "    vgs_vin 0.1"]
} -returnCodes error -match glob -result {*vgs_vin must be 2 input levels, not '0.1'}

test predict-2.8 {a predictions file that is not Tcl is an error} -body {
    load_sizing [sizing_with syntax vgs_v "    vgs_v \{0.63 0.62"]
} -returnCodes error -match glob -result {*predictions.tcl: missing close-brace}

test predict-2.9 {a negative or zero tau is an error} -body {
    load_sizing [sizing_with tau_zero tau_ns "    tau_ns 0"]
} -returnCodes error -match glob -result {*tau_ns value '0' is not a positive number}

test predict-2.10 {a tau step that ends at VCM is an error} -body {
    load_sizing [sizing_with no_step tau_vin "    tau_vin 0.355"]
} -returnCodes error -match glob -result {*tau_vin 0.355 is within 10 mV of VCM*}

test predict-3.1 {a design point without a wiring key is an error} -body {
    set text [string map {"    wire_top_follow_ff 40\n" ""} [viewFile [file join $cases design.tcl]]]
    empis::predict::load [write_file [file join $scratch no_wire.tcl] $text] [file join $cases sizing] \
        [file join $root build netlist sampler.spice]
} -returnCodes error -match glob -result {*no_wire.tcl: no wire_top_follow_ff in ::design}

test predict-3.2 {a wiring value that is not a number is an error} -body {
    set text [string map {"wire_out_ff 10" "wire_out_ff 10f"} [viewFile [file join $cases design.tcl]]]
    empis::predict::check_design wire.tcl [empis::predict::read_array [write_file [file join $scratch wire.tcl] $text] design]
} -returnCodes error -result {wire.tcl: wire_out_ff is '10f', not a number}

test predict-3.3 {a missing design point is an error} -body {
    empis::predict::load [file join $scratch none.tcl] [file join $cases sizing] [file join $root build netlist sampler.spice]
} -returnCodes error -match glob -result {*none.tcl: no such file}

test predict-3.4 {the phases of the design point must follow each other} -body {
    empis::predict::check_design late.tcl [dict replace $design ph2_fall_ns 250]
} -returnCodes error -result {late.tcl: the phases do not follow each other inside one period of 250.0 ns}

# Netlist

set netlist_text [viewFile [file join $root build netlist sampler.spice]]

test predict-4.1 {the wiring allowance goes into its subckts exactly so} -body {
    set lines [split [empis::predict::wired_netlist net.spice $netlist_text design.tcl $design] \n]
    set placed {}
    foreach line $lines {
        if {[regexp -nocase {^\.subckt (\S+)} $line -> subckt]} {
            continue
        }
        if {[string match CWIRE_* $line]} {
            lappend placed "$subckt: $line"
        }
    }
    join $placed \n
} -result {sampler: CWIRE_SP SP VSS 10f
sampler: CWIRE_SN SN VSS 10f
sampler: CWIRE_GB GB VSS 20f
bootstrap_switch: CWIRE_GATE_FIXED G VSS 16f
bootstrap_switch: CWIRE_GATE_FOLLOW G BD 4f
bootstrap_switch: CWIRE_TOP_FIXED CBT VSS 17f
bootstrap_switch: CWIRE_TOP_FOLLOW CBT CBB 40f}

test predict-4.2 {a netlist without bootstrap_switch is an error} -body {
    set cut [regsub {\.subckt bootstrap_switch.*} $netlist_text ""]
    empis::predict::wired_netlist net.spice $cut design.tcl $design
} -returnCodes error -result {net.spice: no complete .subckt bootstrap_switch}

test predict-4.3 {a bootstrap_switch without the body node BD is an error} -body {
    empis::predict::wired_netlist net.spice [string map {" BD " " BODY "} $netlist_text] design.tcl $design
} -returnCodes error -result {net.spice: .subckt bootstrap_switch has no node BD for wire_gate_follow_ff}

test predict-4.4 {the probe of the main switch is the kit's BSIM4 instance inside XMAIN of XHP} -body {
    empis::predict::conductance_vector [empis::predict::main_switch net.spice $netlist_text]
} -result {@m.xdut.xhp.xmain.msky130_fd_pr__nfet_01v8_lvt[gds]}

test predict-4.5 {a netlist not built from the sizes is an error} -body {
    set folder [file join $scratch wide]
    write_file [file join $folder sizes.tcl] [string map {"main_w 10" "main_w 12"} [viewFile [file join $cases sizing sizes.tcl]]]
    file copy -force [file join $cases sizing predictions.tcl] $folder
    load_sizing $folder
} -returnCodes error -match glob -result {*XMAIN gives main_w * but *sizes.tcl has main_w 12, so the netlist was not built from these sizes}

test predict-4.6 {a missing netlist is an error} -body {
    empis::predict::load [file join $cases design.tcl] [file join $cases sizing] [file join $scratch none.spice]
} -returnCodes error -match glob -result {*none.spice: no such file}

# Netlists of tests/cases/predict/units against the sizes beside them

set units [file join $cases units]
set units_sizing [file join $scratch units]
file mkdir $units_sizing
file copy -force [file join $units sizes.tcl] [file join $cases sizing predictions.tcl] $units_sizing

proc load_units {netlist} {
    empis::predict::load [file join $::cases design.tcl] $::units_sizing [file join $::units $netlist]
}

test predict-4.10 {the netlist of the sizes beside it is taken} -body {
    dict get [load_units netlist.spice] switch
} -result {model sky130_fd_pr__nfet_01v8_lvt l 0.35 w 2.0 nf 1 m 2}

test predict-4.11 {a netlist with one Cb unit more fails and names cb_units} -body {
    load_units cb_extra.spice
} -returnCodes error -result "[file join $units cb_extra.spice]: XCB in bootstrap_switch gives cb_units 11 but [file join $units_sizing sizes.tcl] has cb_units 10, so the netlist was not built from these sizes"

test predict-4.12 {a netlist with one Cs unit more in one half fails and names cs_units} -body {
    load_units cs_extra.spice
} -returnCodes error -result "[file join $units cs_extra.spice]: XCSP in sampler gives cs_units 5 but [file join $units_sizing sizes.tcl] has cs_units 4, so the netlist was not built from these sizes"

test predict-4.13 {empis predict stops on a netlist with one Cb unit more before it runs anything} -body {
    lassign [run_empis predict -design [file join $cases design.tcl] -sizing $units_sizing \
        -netlist [file join $units cb_extra.spice] -out [file join $scratch cb_extra] -jobs 1] status stdout stderr
    list $status [string match "empis: *cb_extra.spice: XCB in bootstrap_switch gives cb_units 11 but *" $stderr] \
        [file exists [file join $scratch cb_extra run]]
} -result {1 1 0}

# One device of the units netlist changed
proc check_changed {old new {sizes ""}} {
    set text [viewFile [file join $::units netlist.spice]]
    if {[string first $old $text] < 0} {
        error "no '$old' in the units netlist"
    }
    if {$sizes eq ""} {
        set sizes [empis::predict::read_array [file join $::units sizes.tcl] size]
    }
    empis::predict::check_devices sizes.tcl $sizes net.spice [string map [list $old $new] $text]
}

test predict-4.14 {a unit width within 1e-9 of its size is taken, and one just past it fails} -body {
    check_changed "XCB CBT CBB sky130_fd_pr__cap_mim_m3_1 W=6.75" "XCB CBT CBB sky130_fd_pr__cap_mim_m3_1 W=6.750000005"
    list [catch {check_changed "XCB CBT CBB sky130_fd_pr__cap_mim_m3_1 W=6.75" "XCB CBT CBB sky130_fd_pr__cap_mim_m3_1 W=6.75000001"} message] $message
} -result {1 {net.spice: XCB in bootstrap_switch gives unit_w 6.75000001 but sizes.tcl has unit_w 6.75, so the netlist was not built from these sizes}}

test predict-4.15 {a fixed width of the sampler that differs from its size fails} -body {
    check_changed "XBOTN BN GB VCM VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=3" "XBOTN BN GB VCM VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=4"
} -returnCodes error -result {net.spice: XBOTN in sampler gives bottom_w 4 but sizes.tcl has bottom_w 3, so the netlist was not built from these sizes}

test predict-4.16 {a length that the schematic draws and the netlist changes fails} -body {
    check_changed "XHELP CBT GB G VSS sky130_fd_pr__nfet_01v8_lvt L=0.35" "XHELP CBT GB G VSS sky130_fd_pr__nfet_01v8_lvt L=0.5"
} -returnCodes error -result {net.spice: XHELP in bootstrap_switch has L=0.5 where the schematic draws 0.35}

test predict-4.17 {a Cb without m is one unit, which fails against ten} -body {
    check_changed "W=6.75 L=6.75 m=10" "W=6.75 L=6.75"
} -returnCodes error -result {net.spice: XCB in bootstrap_switch gives cb_units 1 but sizes.tcl has cb_units 10, so the netlist was not built from these sizes}

test predict-4.18 {a garbled or missing width fails} -body {
    list [catch {check_changed "XCLAMP CBT G VDD CBT sky130_fd_pr__pfet_01v8_lvt L=0.5 W=8" "XCLAMP CBT G VDD CBT sky130_fd_pr__pfet_01v8_lvt L=0.5 W=8u"} message] $message \
        [catch {check_changed "XCLAMP CBT G VDD CBT sky130_fd_pr__pfet_01v8_lvt L=0.5 W=8" "XCLAMP CBT G VDD CBT sky130_fd_pr__pfet_01v8_lvt L=0.5"} message] $message
} -result {1 {net.spice: XCLAMP in bootstrap_switch has W=8u, not a number} 1 {net.spice: XCLAMP in bootstrap_switch has no W: XCLAMP CBT G VDD CBT sky130_fd_pr__pfet_01v8_lvt L=0.5 nf=1 m=1}}

test predict-4.19 {a device that the netlist leaves out fails where sizes.tcl holds its key} -body {
    check_changed "XCD CDT CDB sky130_fd_pr__cap_mim_m3_1 W=6.75 L=6.75 m=6\n" ""
} -returnCodes error -result {net.spice: sampler has no XCD, which carries cd_units and unit_w of sizes.tcl}

test predict-4.20 {a device in the netlist whose key sizes.tcl lacks fails} -body {
    set sizes [dict remove [empis::predict::read_array [file join $units sizes.tcl] size] nand_keeper_l]
    check_changed XNANDP2 XNANDP2 $sizes
} -returnCodes error -result {sizes.tcl: no nand_keeper_l in ::size}

test predict-4.21 {a device on a continuation line is read whole} -body {
    check_changed "XCB CBT CBB sky130_fd_pr__cap_mim_m3_1 W=6.75 L=6.75 m=10" "XCB CBT CBB sky130_fd_pr__cap_mim_m3_1\n+ W=6.75 L=6.75\n+ m=11"
} -returnCodes error -result {net.spice: XCB in bootstrap_switch gives cb_units 11 but sizes.tcl has cb_units 10, so the netlist was not built from these sizes}

# Measurements on records made here. The runs are 8 periods of 250 ns, so
# the last period starts at 1750 ns, PH1 is high from 1751 ns and crosses
# VDD/2 on its way down at 1865.5 ns.

proc ph1_at {t} {
    set t [expr {$t * 1e9 - 1750}]
    expr {$t < 0 ? 0.0 : $t < 1 ? 0.7 * $t : $t < 115 ? 0.7 : $t < 116 ? 0.7 * (116 - $t) : 0.0}
}

# Record of the last period, from 1 ns before it, on a 0.05 ns grid. Each
# column is a lambda of the time in ns from the start of the last period.
proc record {columns} {
    set times {}
    for {set index 0} {$index <= 5020} {incr index} {
        lappend times [expr {(1749 + 0.05 * $index) * 1e-9}]
    }
    set record [dict create time $times ph1 [lmap t $times {ph1_at $t}]]
    foreach {name lambda} $columns {
        dict set record $name [lmap t $times {apply [list t $lambda] [expr {$t * 1e9 - 1750}]}]
    }
    return $record
}

test predict-5.1 {VGS is read 2 ns before the PH1 falling edge} -body {
    set figures [empis::predict::measure_vgs [record {inp {expr {0.3}} gp {expr {0.9 + 1e-3 * $t}}}] $design]
    format "%.4f V at %.2f ns" [dict get $figures vgs] [expr {[dict get $figures time] * 1e9}]
} -result {0.7135 V at 1863.50 ns}

test predict-5.2 {Ron is 1/gds 10 ns before the PH1 falling edge} -body {
    set figures [empis::predict::measure_ron [record {inp {expr {0.3}} sp {expr {0.3}} gds {expr {1e-4 + 1e-7 * $t}}}] $design]
    format "%.2f Ohm at %.2f ns" [dict get $figures ron] [expr {[dict get $figures time] * 1e9}]
} -result {9045.68 Ohm at 1855.50 ns}

foreach {number vds outcome} {1 0.99e-3 0 2 1.01e-3 1 3 -0.99e-3 0 4 -1.01e-3 1} {
    test predict-5.3.$number "Ron with VDS at [expr {$vds * 1e3}] mV is [expr {$outcome ? "an error" : "read"}]" -body {
        catch {empis::predict::measure_ron [record [list inp {expr {0.3}} sp "expr {0.3 + $vds}" gds {expr {1e-4}}]] $design} message
        string match "VDS of the main switch is*" $message
    } -result $outcome
}

test predict-5.4 {a main switch that does not conduct is an error} -body {
    empis::predict::measure_ron [record {inp {expr {0.3}} sp {expr {0.3}} gds {expr {0.0}}}] $design
} -returnCodes error -result {gds of the main switch is 0.0 at 1855.5 ns, so it is not on}

test predict-5.5 {a record without the PH1 falling edge is an error} -body {
    set flat [dict replace [record {inp {expr {0.3}} gp {expr {0.9}}}] ph1 [lrepeat 5021 0.7]]
    empis::predict::measure_vgs $flat $design
} -returnCodes error -result {no PH1 falling edge in the last period}

# Decays whose logarithm falls at 1/first up to the middle of the window
# and at 1/second after it
proc decay {first second} {
    set times {}
    set values {}
    for {set index 0} {$index <= 2000} {incr index} {
        set t [expr {0.02 * $index}]
        lappend times [expr {$t * 1e-9}]
        set exponent [expr {$t < 20 ? -$t / $first : -20.0 / $first - ($t - 20) / $second}]
        lappend values [expr {exp($exponent)}]
    }
    list $times $values
}

test predict-5.6 {the fit of an exponential returns its time constant} -body {
    lassign [decay 5.0 5.0] times values
    format %.6f [expr {[dict get [empis::predict::fit_decay $times $values 0 40e-9] tau] * 1e9}]
} -result 5.000000

foreach {number first second outcome} {
    1 5.0 5.49 pass
    2 5.0 5.51 {the decay is not exponential from 0 ns to 40 ns after the PH1 rise: its halves give tau 5 ns and 5.51 ns}
    3 5.49 5.0 pass
    4 5.51 5.0 {the decay is not exponential from 0 ns to 40 ns after the PH1 rise: its halves give tau 5.51 ns and 5 ns}
} {
    test predict-5.7.$number "halves of $first ns and $second ns: [expr {$outcome eq "pass" ? "pass" : "error"}]" -body {
        lassign [decay $first $second] times values
        if {[catch {empis::predict::fit_decay $times $values 0 40e-9} message]} {
            return $message
        }
        return pass
    } -result $outcome
}

# The step of 0.25 V settles from 1751 ns with a time constant of 5 ns, the
# body sits at the input, and the gate rises in the time given
set settling {inp {expr {0.6}} sp {expr {$t < 1 ? 0.35 : 0.6 - 0.25 * exp(-($t - 1) / 5.0)}} bd {expr {0.6}}}

test predict-5.8 {tau is fitted from 20 % to 0.02 % of the step once the gate is up} -body {
    set figures [empis::predict::measure_tau [record [concat $settling {gp {expr {$t < 1 ? 0.0 : $t < 3 ? 0.6 + 0.6 * ($t - 1) / 2 : 1.2}}}]] $design]
    dict with figures {}
    format "%.4f ns from %.2f ns to %.2f ns, halves %.4f ns and %.4f ns" [expr {$tau * 1e9}] \
        [expr {($from - $start) * 1e9}] [expr {($to - $start) * 1e9}] [expr {$first * 1e9}] [expr {$second * 1e9}]
} -result {5.0000 ns from 9.05 ns to 43.59 ns, halves 5.0000 ns and 5.0000 ns}

test predict-5.9 {the window opens only when the gate is up} -body {
    set figures [empis::predict::measure_tau [record [concat $settling {gp {expr {$t < 12 ? 0.6 + 0.6 * $t / 12 : 1.2}}}]] $design]
    format "from %.2f ns" [expr {([dict get $figures from] - [dict get $figures start]) * 1e9}]
} -result {from 11.88 ns}

test predict-5.10 {a gate that rises after the error has settled is an error} -body {
    empis::predict::measure_tau [record [concat $settling {gp {expr {$t < 50 ? 0.6 + 0.6 * $t / 50 : 1.2}}}]] $design
} -returnCodes error -match glob -result {the gate rises to within 1 % of its final VGS only 49.5 ns after the PH1 rise*}

test predict-5.11 {a track phase without a step is an error} -body {
    empis::predict::measure_tau [record {inp {expr {0.6}} sp {expr {0.6}} gp {expr {1.2}}}] $design
} -returnCodes error -result {V(inp) - V(sp) is 0 mV at the PH1 rise, so there is no step to settle}

test predict-5.12 {an error that does not settle to 0.02 % before PH1 falls is an error} -body {
    empis::predict::measure_tau [record {inp {expr {0.6}} sp {expr {0.6 - 0.25 * exp(-$t / 50.0)}} gp {expr {1.2}} bd {expr {0.6}}}] $design
} -returnCodes error -result {V(inp) - V(sp) does not fall to 0.02 % of its start before PH1 falls}

# The body is lifted 0.2 V above the input and comes back with the time
# constant given, so it is within 1 mV at that constant times ln(200)
proc lifted {constant} {
    list inp {expr {0.6}} sp {expr {$t < 1 ? 0.35 : 0.6 - 0.25 * exp(-($t - 1) / 5.0)}} \
        gp {expr {$t < 1 ? 0.0 : $t < 3 ? 0.6 + 0.6 * ($t - 1) / 2 : 1.2}} bd "expr {0.6 + 0.2 * exp(-\$t / $constant)}"
}

test predict-5.13 {the window opens only when the body is back within 1 mV of the input} -body {
    set figures [empis::predict::measure_tau [record [lifted 3.0]] $design]
    format "from %.2f ns, tau %.4f ns" [expr {([dict get $figures from] - [dict get $figures start]) * 1e9}] [expr {[dict get $figures tau] * 1e9}]
} -result {from 15.89 ns, tau 5.0000 ns}

test predict-5.14 {a body that comes back only after the error has settled is an error} -body {
    empis::predict::measure_tau [record [lifted 10.0]] $design
} -returnCodes error -match glob -result {the body comes back within 1 mV of the input only 52.98 ns after the PH1 rise*}

test predict-5.15 {a body that stays lifted is an error} -body {
    empis::predict::measure_tau [record {inp {expr {0.6}} sp {expr {$t < 1 ? 0.35 : 0.6 - 0.25 * exp(-($t - 1) / 5.0)}} gp {expr {$t < 1 ? 0.0 : $t < 3 ? 0.6 + 0.6 * ($t - 1) / 2 : 1.2}} bd {expr {0.602}}}] $design
} -returnCodes error -result {the body of the main switch does not come back within 1 mV of the input before PH1 falls}

# Run output

test predict-6.1 {a data file with nan in it is an error} -body {
    empis::predict::read_record [write_file [file join $scratch nan.dat] \
        " time ph1\n 0.0 0.0\n 1e-9 nan\n 2e-9 0.7\n"] {time ph1}
} -returnCodes error -match glob -result {*nan.dat: line 3, column ph1: 'nan' is not a number}

test predict-6.2 {a data file without a column is an error} -body {
    empis::predict::read_record [write_file [file join $scratch column.dat] \
        " time ph1\n 0.0 0.0\n 1e-9 0.7\n"] {time ph1 gds}
} -returnCodes error -match glob -result {*column.dat: no column 'gds' (the file has: time ph1)}

test predict-6.3 {a log with an ngspice error is an error} -body {
    empis::predict::check_log "Circuit: x\nError: no such vector gds\nempis predict done\n"
} -returnCodes error -result {ngspice: Error: no such vector gds}

test predict-6.4 {a log that stops before the last line is an error} -body {
    empis::predict::check_log "Circuit: x\nNo. of Data Rows : 10\n"
} -returnCodes error -result {the deck stopped before its last line}

test predict-6.5 {a record that ends before the run does is an error} -body {
    empis::predict::check_end [dict create time {0.0 1e-9 1999e-9}] $design
} -returnCodes error -result {the record ends at 1999 ns, before the end of the run at 2000 ns}

test predict-6.6 {a record that reaches the end of the run is taken} -body {
    empis::predict::check_end [dict create time {0.0 1e-9 2000e-9}] $design
} -result {}

test predict-6.7 {a record of two rows, the second at the same time, is taken} -body {
    empis::predict::read_record [write_file [file join $scratch two.dat] \
        " time ph1\n 1e-9 0.0\n 1e-9 0.7\n"] {time ph1}
} -result {time {1e-9 1e-9} ph1 {0.0 0.7}}

# Records that the wrdata reader refuses, for empis predict and for a bench
# post-processor alike. thd.tcl reads the design point before its record.
set refused_records {
    1 partly {a field read only in part}
        " time sample\n 0.0 0.1\n 2.5e-07 0.11\n 5e-07 0.12e\n 7.5e-07 0.13\n"
        {line 4, column sample: '0.12e' is not a number}
    2 split {a field that scans as two}
        " time ph1 sample\n 0.0 0.7 0.1\n 2.5e-07 0.7 0.11\n 5e-07 0.7-0.12\n 7.5e-07 0.7 0.13\n"
        {line 4 has 2 fields, the header names 3}
    3 back {time that goes back by 1 fs}
        " time sample\n 0.0 0.1\n 2.5e-07 0.11\n 2.49999999e-07 0.12\n 7.5e-07 0.13\n"
        {time goes back at row 2 (2.49999999e-07 s after 2.5e-07 s)}
    4 short {a single data row}
        " time sample\n 0.0 0.1\n"
        {one data row, too few for a record}
}

proc run_thd {path} {
    set ::env(EMPIS_DESIGN) [file join $::cases design.tcl]
    set out [file join $::scratch thd.out]
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $::root benches thd.tcl] $path >$out 2>@1} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    unset ::env(EMPIS_DESIGN)
    list $status [string trim [viewFile $out]]
}

foreach {number name what text message} $refused_records {
    set path [write_file [file join $scratch $name.dat] $text]
    test predict-6.8.$number "empis predict refuses a record with $what" -body {
        empis::predict::read_record $path {time sample}
    } -returnCodes error -result "$path: $message"

    test predict-6.9.$number "thd.tcl refuses a record with $what through the same reader" -body {
        run_thd $path
    } -result [list 1 "error: thd.tcl: $path: $message"]
}

# Command line

test predict-7.1 {an unknown option is a usage error} -body {
    lassign [run_empis predict -corner fs] status stdout stderr
    list $status [string match "empis: predict: unknown option '-corner'*usage: empis predict*" $stderr]
} -result {2 1}

test predict-7.2 {a missing -netlist is a usage error} -body {
    lassign [run_empis predict -design d.tcl -sizing s -out o] status stdout stderr
    list $status [lindex [split $stderr \n] 0]
} -result {2 {empis: predict: -netlist is required}}

test predict-7.3 {-jobs 0 is a usage error} -body {
    lassign [run_empis predict -design d.tcl -sizing s -netlist n -out o -jobs 0] status stdout stderr
    list $status [lindex [split $stderr \n] 0]
} -result {2 {empis: predict: -jobs '0' is not a positive whole number}}

test predict-7.4 {an unknown kit is a usage error} -body {
    lassign [run_empis predict -design d.tcl -sizing s -netlist n -out o -kit nokit] status stdout stderr
    list $status [lindex [split $stderr \n] 0]
} -result {2 {empis: predict: unknown kit 'nokit' (known: sky130A)}}

test predict-7.5 {-help prints every option} -body {
    lassign [run_empis predict -help] status stdout stderr
    list $status [lmap option {-design -sizing -netlist -out -jobs -kit} {expr {[string first "  $option " $stdout] >= 0}}] $stderr
} -result {0 {1 1 1 1 1 1} {}}

# ngspice runs

set stand_in [file join $cases rc]

test predict-8.1 {a deck whose run fails is an error that names the run and the ngspice message} -body {
    set text [string map {"CSN BN SN 0.65p" "CSN BN SN 0.65p\nXEXTRA BN SN missing_cell"} [viewFile [file join $stand_in netlist.spice]]]
    lassign [run_empis predict -design [file join $stand_in design.tcl] -sizing [file join $stand_in sizing] \
        -netlist [write_file [file join $scratch missing_cell.spice] $text] -out [file join $scratch failed] -jobs 3] status stdout stderr
    list $status [regexp {^empis: run \S+ failed: ngspice: Error: unknown subckt: xdut.xextra bn sn missing_cell .*ngspice.log\)$} [string trim $stderr]] \
        [file exists [file join $scratch failed predictions.md]]
} -result {1 1 0}

# Hand check of the measurement chain on the stand-in of tests/cases/predict/rc,
# whose figures its netlist works out
test predict-8.2 {the stand-in reads Ron 10 kOhm, tau 7.0 ns and VGS 625 mV and 575 mV} -body {
    set inputs [empis::predict::load [file join $stand_in design.tcl] [file join $stand_in sizing] [file join $stand_in netlist.spice]]
    set measured [empis::predict::simulate $inputs [file join $scratch stand_in] 3 sky130A]
    set far {}
    foreach level {0.1 0.225 0.35 0.475 0.6} {
        set ron [dict get $measured ron_[empis::predict::level_name $level] ron]
        if {abs($ron / 10e3 - 1) > 1e-3} {
            lappend far "Ron $ron Ohm at $level V"
        }
    }
    set tau [dict get $measured tau_0v6 tau]
    if {abs($tau / 7.0e-9 - 1) > 0.01} {
        lappend far "tau $tau s"
    }
    foreach level {0.1 0.6} expected {0.625 0.575} {
        set vgs [dict get $measured vgs_[empis::predict::level_name $level] vgs]
        if {abs($vgs - $expected) > 1e-4} {
            lappend far "VGS $vgs V at $level V"
        }
    }
    set far
} -result {}

test predict-8.3 {empis predict passes the stand-in's hand figures and prints the table it writes} -body {
    lassign [run_empis predict -design [file join $stand_in design.tcl] -sizing [file join $stand_in sizing] \
        -netlist [file join $stand_in netlist.spice] -out [file join $scratch hand] -jobs 3] status stdout stderr
    set table [viewFile [file join $scratch hand predictions.md]]
    list $status [lsort -unique [lmap row [table_rows $table] {lindex $row end}]] [llength [table_rows $table]] \
        [expr {[string first [string trim $table] $stdout] == 0}] $stderr
} -result {0 pass 9 1 {}}

test predict-8.4 {a switch that never closes leaves Ron and tau unmeasured, which fails the command} -body {
    set text [string map {"BDRIVE DRIVE VSS V = (V(IN) + 10) * V(GB) / 0.7" "BDRIVE DRIVE VSS V = 0"} \
        [viewFile [file join $stand_in netlist.spice]]]
    lassign [run_empis predict -design [file join $stand_in design.tcl] -sizing [file join $stand_in sizing] \
        -netlist [write_file [file join $scratch open.spice] $text] -out [file join $scratch open] -jobs 3] status stdout stderr
    list $status [lsort -unique [lmap row [table_rows $stdout] {lindex $row end}]] \
        [string match "empis: 6 of 9 comparisons did not pass: Ron at 0.1 V (fs, -40 C, cap low) not measured, *" $stderr]
} -result {1 {FAIL pass} 1}

# End to end on the built design: bin/empis size must have written
# build/sampler/sizes.tcl and predictions.tcl, and the flow
# build/sampler/design.tcl and build/netlist/sampler.spice.
test predict-4.9 {the main switch's width is W times m and its fingers nf times m} -body {
    set sizes {main_w 4 main_l 0.35 main_fingers 2}
    empis::predict::check_sizes sizes.tcl $sizes {w 2.0 l 0.35 nf 1 m 2} netlist.spice
    empis::predict::check_sizes sizes.tcl {main_w 10 main_l 0.35 main_fingers 5} {w 10 l 0.35 nf 5} netlist.spice
    list [catch {empis::predict::check_sizes sizes.tcl $sizes {w 2.0 l 0.35 nf 1 m 3} netlist.spice} message] $message
} -result {1 {netlist.spice: XMAIN gives main_w 6.0 but sizes.tcl has main_w 4, so the netlist was not built from these sizes}}

finish

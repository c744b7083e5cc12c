# Tests of the boost-network probe (studies/boost_network/probe.tcl) that need no simulation
source [file join [file dirname [file normalize [info script]]] records.tcl]

set probe [file join $root studies boost_network probe.tcl]

proc run_probe {args} {
    set status 0
    if {[catch {exec [info nameofexecutable] $::probe {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : 1}]
    }
    list $status $output
}

set netlist [write_file one.spice ".subckt sampler VDD VSS\nX1 a b VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35\n.ends\n"]

test probe-1.1 {an unknown option is a usage error} -body {
    lassign [run_probe -corner fs -netlist $netlist -out [file join $scratch out]] status output
    list $status [regexp {unknown option '-corner'} $output]
} -result {2 1}

test probe-1.2 {an unknown process is a usage error} -body {
    lassign [run_probe -process nokit -netlist $netlist -out [file join $scratch out]] status output
    list $status [regexp {unknown process 'nokit'} $output]
} -result {2 1}

test probe-1.3 {a temperature that is not a number is a usage error} -body {
    lassign [run_probe -temp hot -netlist $netlist -out [file join $scratch out]] status output
    list $status [regexp {temperature 'hot'} $output]
} -result {2 1}

test probe-1.4 {a missing netlist is a usage error} -body {
    lassign [run_probe -netlist [file join $scratch none.spice] -out [file join $scratch out]] status output
    list $status [regexp {no netlist} $output]
} -result {2 1}

test probe-1.5 {a netlist with no device on VDD fails} -body {
    set empty [write_file empty.spice ".subckt sampler VDD VSS\nX1 a b VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35\n.ends\n"]
    lassign [run_probe -netlist $empty -out [file join $scratch out]] status output
    list $status [regexp {no device on VDD} $output]
} -result {2 1}

finish

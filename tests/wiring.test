# Tests of the wiring-capacitance study (studies/sizing/wiring.tcl)
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases wiring]
set script [file join $root studies sizing wiring.tcl]
source $script

# scratch folder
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
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

set halves [file join $cases halves.spice]

# halves.spice with one line replaced, or dropped for an empty replacement
proc halves_with {name old new} {
    set lines [split [viewFile $::halves] \n]
    set index [lsearch -exact $lines $old]
    if {$index < 0} {
        error "no line '$old' in halves.spice"
    }
    set lines [lreplace $lines $index $index {*}[expr {$new eq "" ? {} : [list $new]}]]
    write_file $name [join $lines \n]\n
}

# Sums of one half, or of the mean, in fF
proc sums {result name} {
    lmap key $wiring::keys {
        if {$name eq "mean"} {
            wiring::femto [dict get $result mean $key]
        } else {
            wiring::femto [dict get $result $name $key sum]
        }
    }
}

proc members {result name key} {
    dict keys [dict get $result $name $key nets]
}

proc run_wiring {args} {
    set status 0
    set out [file join $::scratch stdout.txt]
    set err [file join $::scratch stderr.txt]
    if {[catch {exec [info nameofexecutable] $::script {*}$args >$out 2>$err} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : 1}]
    }
    set result [list $status [viewFile $out] [viewFile $err]]
    file delete $out $err
    return $result
}

# Sums of the hand-made netlist, worked by hand in fF. Positive half: gate
# to VSS 1, PH1 2, gb 0.5, net_n23_34_n0_13 0.25 and gn 0.1, gate to cbbp 3,
# xhp_bd 4 and SP 6, top to VSS 10 and VDD 2, top to cbbp 50 and SP 1, SP to
# VSS 20, BP 15 and SN 5. Negative half: gate to VSS 2, ph2b 1 and gp 0.1,
# gate to xhn_bd 5, cbbn 1 and SN 3, top to VSS 8, top to cbbn 40 and SN 2,
# SN to VSS 10, INN 4, SP 5 and VDD 1 (a continued line). The 100 fF from
# each gate to its own top plate is in no class.

test wiring-1.1 {the positive half of the hand-made netlist} -body {
    sums [wiring::allowance $halves] positive
} -result {3.850 13.000 12.000 51.000 40.000}

test wiring-1.2 {the negative half, which differs from the positive one, is reported on its own} -body {
    sums [wiring::allowance $halves] negative
} -result {3.100 9.000 8.000 42.000 20.000}

test wiring-1.3 {the mean of the two halves} -body {
    sums [wiring::allowance $halves] mean
} -result {3.475 11.000 10.000 46.500 30.000}

test wiring-1.4 {with the halves' nets swapped the sums swap and the mean stays} -body {
    set map {gp gn gn gp GP GN cbtp cbtn cbtn cbtp cbbp cbbn cbbn cbbp xhp_bd xhn_bd xhn_bd xhp_bd SP SN SN SP sp sn}
    set swapped [write_file swapped.spice [string map $map [viewFile $halves]]\n]
    set result [wiring::allowance $swapped]
    list [sums $result positive] [sums $result negative] [sums $result mean]
} -result {{3.100 9.000 8.000 42.000 20.000} {3.850 13.000 12.000 51.000 40.000} {3.475 11.000 10.000 46.500 30.000}}

test wiring-1.5 {the nets of each class, named case-insensitively} -body {
    set result [wiring::allowance $halves]
    list [members $result positive wire_gate_follow_ff] [members $result positive wire_top_follow_ff] \
        [members $result positive wire_gate_fixed_ff] [members $result positive wire_out_ff] \
        [dict get $result positive default] [dict get $result negative default]
} -result {{cbbp xhp_bd sp} {cbbp xhp_bd sp} {bp cbbn cbtn cdb cdt gb gn inn net_n23_34_n0_13 p1b p1b2 ph1 ph1db ph2b rchn rchp sn tgc vdd vss xhn_bd} {bp cbbn cbbp cbtn cdb cdt gb gn inn net_n23_34_n0_13 p1b p1b2 ph1 ph1db ph2b rchn rchp sn tgc vdd vss xhn_bd xhp_bd} {cbbn cbtn gn net_n23_34_n0_13 sn xhn_bd} {cbbp cbtp gp net_n23_34_n0_13 sp xhp_bd}}

test wiring-1.6 {the gate's nets carry their own coupling, and a net without one carries 0} -body {
    set nets [dict get [wiring::allowance $halves] positive wire_gate_fixed_ff nets]
    lmap net {vss ph1 gb net_n23_34_n0_13 gn vdd} {wiring::femto [dict get $nets $net]}
} -result {1.000 2.000 0.500 0.250 0.100 0.000}

test wiring-1.7 {values with a scale suffix are read} -body {
    set path [halves_with suffix.spice "Cw9 cbtp VSS 1e-14" "Cw9 cbtp VSS 10f"]
    set path [write_file suffix2.spice [string map {"Cw13 SP VSS 2e-14" "Cw13 SP VSS 0.02P"} [viewFile $path]]\n]
    set result [wiring::allowance $path]
    list [wiring::femto [dict get $result positive wire_top_fixed_ff sum]] [wiring::femto [dict get $result positive wire_out_ff sum]]
} -result {12.000 40.000}

test wiring-1.8 {the command prints the table and the nets of each class, with the names as the netlist spells them} -body {
    lassign [run_wiring $halves] status stdout stderr
    set lines [split $stdout \n]
    list $status $stderr [lindex $lines 0] [lrange $lines 2 7] \
        [lsearch -inline -glob $lines "  wire_gate_follow_ff 13.000: *"] \
        [lsearch -all -inline -glob $lines "  fixed by default*"]
} -result [list 0 {} "Wiring capacitance per half from $halves, fF" \
    [list "key                     positive  negative      mean" \
        "wire_gate_fixed_ff         3.850     3.100     3.475" \
        "wire_gate_follow_ff       13.000     9.000    11.000" \
        "wire_top_fixed_ff         12.000     8.000    10.000" \
        "wire_top_follow_ff        51.000    42.000    46.500" \
        "wire_out_ff               40.000    20.000    30.000"] \
    "  wire_gate_follow_ff 13.000: cbbp 3.000, xhp_bd 4.000, SP 6.000" \
    [list "  fixed by default (no class names them): cbbn, cbtn, gn, net_n23_34_n0_13, SN, xhn_bd" \
        "  fixed by default (no class names them): cbbp, cbtp, gp, net_n23_34_n0_13, SP, xhp_bd"]]

# Driven nets of the hand-made netlist, worked by hand in fF. Clocks: p1b
# to VDD 4, VSS 6 (spelled P1B) and p1b2 2, so 12; p1b2 to p1b 2 and VSS 5,
# so 7; ph2b to gn 1, VSS 3 and VDD 4, so 8; tgc to VSS 16 and ph1db 3, so
# 19; ph1db to tgc 3 and VDD 2, so 5; rchp to VSS 6 and rchn 1, so 7; rchn
# to VSS 4 and rchp 1, so 5. Their mean is 63 / 7 = 9, which no single net
# carries. Doubler: gb to gp 0.5, VDD 10 and cdb 8, so 18.5; cdt to VSS 20
# and cdb 30, so 50; together 68.5, and 75.5 if the 7 fF from gb to cdt
# (spelled CDT) were counted. cdb to cdt 30, gb 8, VSS 25 and VDD 3, so 66.

proc driven {result key} {
    wiring::femto [dict get $result driven $key value]
}

# Each net of a key's groups with its capacitance in fF
proc driven_nets {result key} {
    set listed {}
    foreach group [dict get $result driven $key groups] {
        foreach {net farads} [dict get $group nets] {
            lappend listed $net [wiring::femto $farads]
        }
    }
    return $listed
}

test wiring-1.9 {each clock net carries its total to every other net, and wire_clock_ff is their mean} -body {
    set result [wiring::allowance $halves]
    list [driven_nets $result wire_clock_ff] [driven $result wire_clock_ff]
} -result {{p1b 12.000 p1b2 7.000 ph2b 8.000 tgc 19.000 ph1db 5.000 rchp 7.000 rchn 5.000} 9.000}

test wiring-1.10 {wire_doubler_ff sums gb and cdt to every other net, without the capacitor from gb to cdt} -body {
    set result [wiring::allowance $halves]
    list [driven_nets $result wire_doubler_ff] [driven $result wire_doubler_ff] \
        [wiring::femto [dict get [lindex [dict get $result driven wire_doubler_ff groups] 0] within]]
} -result {{gb 18.500 cdt 50.000} 68.500 7.000}

test wiring-1.11 {the capacitor from gb to cdt is left out with cdt named first} -body {
    set path [halves_with cdt_first.spice "Cw53 gb CDT 7e-15" "Cw53 CDT gb 7e-15"]
    set result [wiring::allowance $path]
    list [driven_nets $result wire_doubler_ff] [driven $result wire_doubler_ff]
} -result {{gb 18.500 cdt 50.000} 68.500}

test wiring-1.12 {the capacitors from gb to cdt are left out in both orders at once} -body {
    set path [halves_with both_orders.spice "Cw53 gb CDT 7e-15" "Cw53 gb CDT 3e-15\nCw59 cdt GB 4e-15"]
    set result [wiring::allowance $path]
    list [driven_nets $result wire_doubler_ff] [driven $result wire_doubler_ff]
} -result {{gb 18.500 cdt 50.000} 68.500}

test wiring-1.13 {wire_cdb_ff is the total of cdb to every other net} -body {
    set result [wiring::allowance $halves]
    list [driven_nets $result wire_cdb_ff] [driven $result wire_cdb_ff]
} -result {{cdb 66.000} 66.000}

test wiring-1.14 {the command prints the driven nets after the halves} -body {
    lassign [run_wiring $halves] status stdout stderr
    set lines [split $stdout \n]
    set start [lsearch -exact $lines "Wiring capacitance of the driven nets to every other net, fF"]
    list $status $stderr [expr {$start > [lsearch -glob $lines "negative half:*"]}] [lrange $lines $start+2 end]
} -result [list 0 {} 1 [list \
    "key                        value" \
    "wire_clock_ff              9.000" \
    "wire_doubler_ff           68.500" \
    "wire_cdb_ff               66.000" \
    "" \
    "  wire_clock_ff 9.000, mean of 7: p1b 12.000, p1b2 7.000, ph2b 8.000, tgc 19.000, ph1db 5.000, rchp 7.000, rchn 5.000" \
    "  wire_doubler_ff 68.500: gb 18.500 + CDT 50.000 (gb to CDT 7.000 left out)" \
    "  wire_cdb_ff 66.000: cdb 66.000"]]

# Netlists that must fail

test wiring-2.1 {a value that is not a number fails} -body {
    wiring::allowance [file join $cases bad_value.spice]
} -returnCodes error -match glob -result "*/bad_value.spice: line 16: '2e-15x' is not a capacitance"

test wiring-2.2 {a netlist without gp fails} -body {
    wiring::allowance [file join $cases no_gp.spice]
} -returnCodes error -match glob -result "*/no_gp.spice: net gp of the positive half is on no parasitic capacitor"

set number 0
foreach net {cbtp cbbp xhp_bd SP gn cbtn cbbn xhn_bd SN} half {positive positive positive positive negative negative negative negative negative} {
    incr number
    test wiring-2.3.$number "a netlist without $net fails" -body {
        set text [string map {"Cw31 SN\n+ VDD" "Cw31 SN VDD"} [viewFile $halves]]
        set lines [lsearch -all -inline -not -regexp [split $text \n] "(?i)^C\\S* (\\S+ )?$net\\M"]
        wiring::allowance [write_file no_$net.spice [join $lines \n]\n]
    } -returnCodes error -match glob -result "*/no_$net.spice: net [string tolower $net] of the $half half is on no parasitic capacitor"
}

set number 0
foreach {new message} {
    "Cw10 cbtp VDD abc" "line 16: 'abc' is not a capacitance"
    "Cw10 cbtp VDD nan" "line 16: 'nan' is not a capacitance"
    "Cw10 cbtp VDD inf" "line 16: 'inf' is not a capacitance"
    "Cw10 cbtp VDD 2fF" "line 16: '2fF' is not a capacitance"
    "Cw10 cbtp VDD 2meg" "line 16: '2meg' is not a capacitance"
    "Cw10 cbtp VDD 1e400" "line 16: '1e400' is not a capacitance"
    "Cw10 cbtp VDD 2e-15ff" "line 16: '2e-15ff' is not a capacitance"
    "Cw10 cbtp VDD f" "line 16: 'f' is not a capacitance"
    "Cw10 cbtp VDD -2e-15" "line 16: Cw10 is negative (-2e-15)"
    "Cw10 cbtp VDD" "line 16 is a capacitor line that is not NAME NET NET VALUE: Cw10 cbtp VDD"
    "Cw10 cbtp VDD 2e-15 m=1" "line 16 is a capacitor line that is not NAME NET NET VALUE: Cw10 cbtp VDD 2e-15 m=1"
    "Cw10 cbtp VDD c=2e-15" "line 16: 'c=2e-15' is not a capacitance"
} {
    incr number
    test wiring-2.4.$number "a capacitor line '$new' fails" -body {
        wiring::allowance [halves_with bad$number.spice "Cw10 cbtp VDD 2e-15" $new]
    } -returnCodes error -match glob -result "*/bad$number.spice: $message"
}

test wiring-2.5 {a missing netlist fails} -body {
    wiring::allowance [file join $scratch none.spice]
} -returnCodes error -match glob -result "*/none.spice: no such netlist"

test wiring-2.6 {a netlist without parasitic capacitors fails} -body {
    wiring::allowance [write_file bare.spice ".subckt sampler VDD VSS\nX0 a b sky130_fd_pr__cap_mim_m3_1 l=6.75 w=6.75\n.ends\n"]
} -returnCodes error -match glob -result "*/bare.spice: no parasitic capacitors"

test wiring-2.7 {a netlist with two subcircuits is not flat and fails} -body {
    wiring::allowance [write_file nested.spice "[viewFile $halves]\n.subckt other a b\nC1 a b 1e-15\n.ends\n"]
} -returnCodes error -match glob -result "*/nested.spice: 2 subcircuits, so the netlist is not flat"

test wiring-2.8 {the command fails with the reason and exit status 1, and with no netlist prints its usage} -body {
    list [run_wiring [file join $cases no_gp.spice]] [run_wiring]
} -result [list [list 1 {} "wiring: [file join $cases no_gp.spice]: net gp of the positive half is on no parasitic capacitor"] \
    {2 {} {usage: tclsh studies/sizing/wiring.tcl NETLIST}}]

set number 0
foreach net {p1b p1b2 ph2b tgc ph1db rchp rchn gb cdt cdb} key {
    wire_clock_ff wire_clock_ff wire_clock_ff wire_clock_ff wire_clock_ff wire_clock_ff wire_clock_ff
    wire_doubler_ff wire_doubler_ff wire_cdb_ff
} {
    incr number
    test wiring-2.9.$number "a netlist without the driven net $net fails" -body {
        set lines [lsearch -all -inline -not -regexp [split [viewFile $halves] \n] "(?i)^C\\S* (\\S+ )?$net\\M"]
        wiring::allowance [write_file no_$net.spice [join $lines \n]\n]
    } -returnCodes error -match glob -result "*/no_$net.spice: net $net of $key is on no parasitic capacitor"
}

test wiring-2.10 {the command fails naming a missing driven net} -body {
    set lines [lsearch -all -inline -not -regexp [split [viewFile $halves] \n] {(?i)^C\S* (\S+ )?cdb\M}]
    set path [write_file no_cdb.spice [join $lines \n]\n]
    run_wiring $path
} -result [list 1 {} "wiring: [file join $scratch no_cdb.spice]: net cdb of wire_cdb_ff is on no parasitic capacitor"]

finish

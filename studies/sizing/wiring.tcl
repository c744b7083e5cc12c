# Wiring capacitance of the sampler halves and the driven nets, from a flat extracted netlist

namespace eval wiring {
    # gate, top plate of Cb, and the nets that follow the input in track
    # (bottom plate of Cb, isolated body, output)
    variable halves {
        positive {gate gp top cbtp follow {cbbp xhp_bd sp}}
        negative {gate gn top cbtn follow {cbbn xhn_bd sn}}
    }

    # Nets at the same voltage in hold and track, and the clocks. Any net
    # that no class names falls in with these, and is listed as such.
    variable fixed {
        vss vdd vcm inp inn bp bn ph1 ph2
        gb p1b p1b2 ph1db tgc ph2b rchp rchn cdt cdb nand_mid
    }

    variable keys {wire_gate_fixed_ff wire_gate_follow_ff wire_top_fixed_ff wire_top_follow_ff wire_out_ff}

    # Nets that the block's own drivers charge from VDD every period, as
    # groups. A key is the mean over its groups of the capacitance from each
    # group to every net outside it, so the coupling between gb and cdt is
    # left out.
    variable driven {
        wire_clock_ff {p1b p1b2 ph2b tgc ph1db rchp rchn}
        wire_doubler_ff {{gb cdt}}
        wire_cdb_ff {cdb}
    }

    # SPICE scale suffixes that a value may carry
    variable scales {a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
}

proc wiring::fail {message} {
    return -code error -errorcode {WIRING} $message
}

# Value of a capacitor in F, or an error
proc wiring::farads {text} {
    variable scales
    set number $text
    set scale 1.0
    if {[regexp -nocase {^(.*[0-9.])([afpnum])$} $text -> digits suffix]} {
        set number $digits
        set scale [dict get $scales [string tolower $suffix]]
    }
    # Tcl reads 1e400 as Inf, so the magnitude is checked as well
    if {![string is double -strict $number] || [regexp -nocase {inf|nan} $number]
            || abs(double($number)) > 1e300} {
        fail "'$text' is not a capacitance"
    }
    expr {$number * $scale}
}

# Parasitic capacitors of a netlist as {net net farads ...}, with the net
# names in lower case, and the spelling of each net as the netlist first
# gave it
proc wiring::read_netlist {path} {
    if {![file isfile $path]} {
        fail "$path: no such netlist"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    # join continuation lines
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
        } else {
            lappend lines [list $number $line]
        }
    }

    set capacitors {}
    set spelling {}
    set subcircuits 0
    foreach entry $lines {
        lassign $entry number line
        set line [string trim $line]
        if {[regexp -nocase {^\.subckt\s} $line]} {
            incr subcircuits
            continue
        }
        if {![regexp -nocase {^c} $line]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 4} {
            fail "$path: line $number is a capacitor line that is not NAME NET NET VALUE: $line"
        }
        lassign $fields name first second value
        if {[catch {farads $value} farads]} {
            fail "$path: line $number: $farads"
        }
        if {$farads < 0} {
            fail "$path: line $number: $name is negative ($value)"
        }
        foreach net [list $first $second] {
            if {![dict exists $spelling [string tolower $net]]} {
                dict set spelling [string tolower $net] $net
            }
        }
        lappend capacitors [string tolower $first] [string tolower $second] $farads
    }
    if {$subcircuits > 1} {
        fail "$path: $subcircuits subcircuits, so the netlist is not flat"
    }
    if {[llength $capacitors] == 0} {
        fail "$path: no parasitic capacitors"
    }
    list $capacitors $spelling
}

# Capacitance in F from one net to each other net, as a dict
proc wiring::couplings {capacitors net} {
    set result {}
    foreach {first second farads} $capacitors {
        if {$first eq $second} {
            continue
        }
        if {$first eq $net} {
            add result $second $farads
        } elseif {$second eq $net} {
            add result $first $farads
        }
    }
    return $result
}

proc wiring::add {dictionary key value} {
    upvar 1 $dictionary target
    if {[dict exists $target $key]} {
        dict set target $key [expr {[dict get $target $key] + $value}]
    } else {
        dict set target $key $value
    }
}

# The allowance of one half: for each key its sum in F and its nets
# {net farads ...}, and the nets that fell into the fixed class by default
proc wiring::half {capacitors nets name} {
    variable halves
    variable fixed
    set gate [dict get $halves $name gate]
    set top [dict get $halves $name top]
    set follow [dict get $halves $name follow]
    set out [lindex $follow end]

    set fixed_nets {}
    set default_nets {}
    set out_nets {}
    foreach net $nets {
        if {$net ni [list $gate $top $out]} {
            lappend out_nets $net
        }
        if {$net in [list $gate $top] || $net in $follow} {
            continue
        }
        lappend fixed_nets $net
        if {$net ni $fixed} {
            lappend default_nets $net
        }
    }

    set from_gate [couplings $capacitors $gate]
    set from_top [couplings $capacitors $top]
    set from_out [couplings $capacitors $out]
    set result [dict create default $default_nets]
    foreach {key source members} [list \
            wire_gate_fixed_ff $from_gate $fixed_nets \
            wire_gate_follow_ff $from_gate $follow \
            wire_top_fixed_ff $from_top $fixed_nets \
            wire_top_follow_ff $from_top $follow \
            wire_out_ff $from_out $out_nets] {
        set sum 0.0
        set listed {}
        foreach net $members {
            set farads [expr {[dict exists $source $net] ? [dict get $source $net] : 0.0}]
            set sum [expr {$sum + $farads}]
            lappend listed $net $farads
        }
        dict set result $key [dict create sum $sum nets $listed]
    }
    return $result
}

# Capacitance in F from each net of a group to every net outside it, as
# {net farads ...}
proc wiring::outward {capacitors group} {
    set listed {}
    foreach net $group {
        set sum 0.0
        dict for {other farads} [couplings $capacitors $net] {
            if {$other ni $group} {
                set sum [expr {$sum + $farads}]
            }
        }
        lappend listed $net $sum
    }
    return $listed
}

# Capacitance in F between the nets of a group
proc wiring::within {capacitors group} {
    set sum 0.0
    foreach {first second farads} $capacitors {
        if {$first ne $second && $first in $group && $second in $group} {
            set sum [expr {$sum + $farads}]
        }
    }
    return $sum
}

# The driven nets: for each key its value in F, and for each group its nets
# {net farads ...} and the capacitance within it
proc wiring::driven_nets {capacitors} {
    variable driven
    set result {}
    dict for {key groups} $driven {
        set total 0.0
        set listed {}
        foreach group $groups {
            set nets [outward $capacitors $group]
            foreach {net farads} $nets {
                set total [expr {$total + $farads}]
            }
            lappend listed [dict create nets $nets within [within $capacitors $group]]
        }
        dict set result $key [dict create value [expr {$total / [llength $groups]}] groups $listed]
    }
    return $result
}

# Both halves and their mean, and the driven nets, in F
proc wiring::allowance {path} {
    variable halves
    variable keys
    variable driven
    lassign [read_netlist $path] capacitors spelling
    set nets [lsort [dict keys $spelling]]
    foreach name [dict keys $halves] {
        set labelled [concat [dict get $halves $name gate] [dict get $halves $name top] [dict get $halves $name follow]]
        foreach net $labelled {
            if {$net ni $nets} {
                fail "$path: net $net of the $name half is on no parasitic capacitor"
            }
        }
    }
    dict for {key groups} $driven {
        foreach net [concat {*}$groups] {
            if {$net ni $nets} {
                fail "$path: net $net of $key is on no parasitic capacitor"
            }
        }
    }

    set result [dict create spelling $spelling]
    foreach name [dict keys $halves] {
        dict set result $name [half $capacitors $nets $name]
    }
    foreach key $keys {
        dict set result mean $key [expr {([dict get $result positive $key sum] + [dict get $result negative $key sum]) / 2.0}]
    }
    dict set result driven [driven_nets $capacitors]
    return $result
}

proc wiring::femto {farads} {
    format %.3f [expr {$farads * 1e15}]
}

proc wiring::report {path} {
    variable halves
    variable keys
    set result [allowance $path]
    set spelling [dict get $result spelling]
    set text "Wiring capacitance per half from $path, fF\n\n"
    append text [format "%-22s %9s %9s %9s\n" key positive negative mean]
    foreach key $keys {
        append text [format "%-22s %9s %9s %9s\n" $key \
            [femto [dict get $result positive $key sum]] [femto [dict get $result negative $key sum]] \
            [femto [dict get $result mean $key]]]
    }
    foreach name [dict keys $halves] {
        set labelled [concat [dict get $halves $name gate] [dict get $halves $name top] [dict get $halves $name follow]]
        set names [lmap net $labelled {dict get $spelling $net}]
        append text "\n$name half: gate [lindex $names 0], top [lindex $names 1], following [join [lrange $names 2 end] {, }]\n"
        foreach key $keys {
            set entry [dict get $result $name $key]
            set listed {}
            foreach {net farads} [dict get $entry nets] {
                lappend listed "[dict get $spelling $net] [femto $farads]"
            }
            append text "  $key [femto [dict get $entry sum]]: [join $listed {, }]\n"
        }
        set defaults [lmap net [dict get $result $name default] {dict get $spelling $net}]
        append text "  fixed by default (no class names them): [join $defaults {, }]\n"
    }

    # driven nets
    append text "\nWiring capacitance of the driven nets to every other net, fF\n\n"
    append text [format "%-22s %9s\n" key value]
    dict for {key entry} [dict get $result driven] {
        append text [format "%-22s %9s\n" $key [femto [dict get $entry value]]]
    }
    append text \n
    dict for {key entry} [dict get $result driven] {
        set groups [dict get $entry groups]
        set parts {}
        foreach group $groups {
            set listed {}
            foreach {net farads} [dict get $group nets] {
                lappend listed "[dict get $spelling $net] [femto $farads]"
            }
            set part [join $listed " + "]
            if {[llength $listed] > 1} {
                set names [lmap {net farads} [dict get $group nets] {dict get $spelling $net}]
                append part " ([join $names { to }] [femto [dict get $group within]] left out)"
            }
            lappend parts $part
        }
        set label "$key [femto [dict get $entry value]]"
        if {[llength $groups] > 1} {
            append label ", mean of [llength $groups]"
        }
        append text "  $label: [join $parts {, }]\n"
    }
    return $text
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh studies/sizing/wiring.tcl NETLIST"
        exit 2
    }
    if {[catch {wiring::report [lindex $argv 0]} text]} {
        puts stderr "wiring: $text"
        exit 1
    }
    puts -nonewline $text
}

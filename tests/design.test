# The design point and the clock sources of the testbenches agree
package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root designs sampler_0v7 design.tcl]

# delay, rise, fall and width in ns of a pulse source in a deck
proc pulse_of {text source} {
    if {![regexp -line -nocase "^$source\\s+\\S+\\s+\\S+\\s+pulse\\(0 \\{vdd\\} (\\S+) (\\S+) (\\S+) (\\S+) \\{tper\\}\\)" \
            $text -> delay rise fall width]} {
        error "no pulse source $source"
    }
    # times in ns, where a bare zero is zero
    foreach name {delay rise fall width} {
        if {[set $name] eq "0"} {
            set $name 0
        } elseif {[regexp {^([0-9.]+)n$} [set $name] -> value]} {
            set $name $value
        } else {
            error "$source: $name '[set $name]' is not in ns"
        }
    }
    list $delay $rise $fall $width
}

# the pulses that the design point asks for
proc phases_expected {} {
    set edge $::design(edge_ns)
    list \
        [list $::design(ph1_rise_ns) $edge $edge [expr {$::design(ph1_fall_ns) - $::design(ph1_rise_ns) - $edge}]] \
        [list $::design(ph2_rise_ns) $edge $edge [expr {$::design(ph2_fall_ns) - $::design(ph2_rise_ns) - $edge}]]
}

proc phases_of {text} {
    if {![regexp -line {^\.param tper=(\S+)$} $text -> period]} {
        error "no tper"
    }
    if {$period ne "[expr {round(1e9 / $::design(clock_hz))}]n"} {
        error "tper is $period"
    }
    lmap source {vph1 vph2} {
        lmap value [pulse_of $text $source] {expr {double($value)}}
    }
}

proc same {got expected} {
    foreach a [concat {*}$got] b [concat {*}$expected] {
        if {$a eq "" || $b eq "" || abs($a - $b) > 1e-9} {
            error "pulses $got, design point $expected"
        }
    }
    return ok
}

test design-1 {the OSR is the clock over twice the band} -body {
    expr {$::design(clock_hz) / (2.0 * $::design(band_hz)) == $::design(osr)}
} -result 1

foreach bench {thd boost settle} {
    test design-bench-$bench "the $bench deck clocks at the design point" -body {
        same [phases_of [viewFile [file join $root build benches $bench.spice]]] [phases_expected]
    } -result ok
}

test design-2 {a PH2 pulse 1 ns too wide is caught} -body {
    set text ".param tper=250n\nvph1 ph1 0 pulse(0 {vdd} 0 1n 1n 114n {tper})\nvph2 ph2 0 pulse(0 {vdd} 125n 1n 1n 115n {tper})\n"
    same [phases_of $text] [phases_expected]
} -returnCodes error -match glob -result {pulses *}

test design-3 {a deck without the PH1 source is an error} -body {
    phases_of ".param tper=250n\nvph2 ph2 0 pulse(0 {vdd} 125n 1n 1n 114n {tper})\n"
} -returnCodes error -result {no pulse source vph1}

test design-4 {a period other than the clock's is an error} -body {
    phases_of ".param tper=200n\n"
} -returnCodes error -result {tper is 200n}

cleanupTests

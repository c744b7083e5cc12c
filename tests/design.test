# The testbench decks follow the design point they were netlisted with
package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] empis-design-[pid]]
file mkdir $scratch

# design array of a design point file, as a dict
proc design_of {path} {
    set reader [interp create -safe]
    $reader eval [viewFile $path]
    set design [$reader eval {array get ::design}]
    interp delete $reader
    return $design
}

# deck reading

proc spice_number {word} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?$} \
            $word -> mantissa suffix]} {
        error "'$word' is not a number"
    }
    set scale 1.0
    if {$suffix ne ""} {
        set scale [dict get $scales [string tolower $suffix]]
    }
    expr {double($mantissa) * $scale}
}

# A number, or a {expression} over numbers and the deck's parameters
proc spice_value {word params} {
    if {![regexp {^\{(.*)\}$} $word -> body]} {
        return [spice_number $word]
    }
    set text ""
    foreach token [regexp -all -inline {[0-9.]+(?:[eE][-+]?[0-9]+)?(?:meg|[tgkmunpfTGKMUNPF])?|[A-Za-z_]\w*|\S} $body] {
        if {[string is digit [string index $token 0]] || [string index $token 0] eq "."} {
            append text [spice_number $token]
        } elseif {[regexp {^[A-Za-z_]} $token]} {
            set name [string tolower $token]
            if {![dict exists $params $name]} {
                error "unknown parameter $token in $word"
            }
            append text "([dict get $params $name])"
        } elseif {$token in {+ - * / ( )}} {
            append text $token
        } else {
            error "'$token' in $word is not understood"
        }
    }
    expr $text
}

# Parameters, sources and transient of a deck as numbers:
# {params {name value ...} sources {name {kind {value ...}} ...} tran {value ...}}
proc read_deck {text} {
    regsub -all {\n\+} $text " " text
    set params {}
    foreach {- body} [regexp -all -inline -line {^\.param\s+(.*)$} $text] {
        foreach {- name value} [regexp -all -inline {(\w+)=(\{[^\}]*\}|\S+)} $body] {
            dict set params [string tolower $name] [spice_value $value $params]
        }
    }
    set sources {}
    foreach {- name value} [regexp -all -inline -line {^(v\w*)\s+\S+\s+\S+\s+(.*?)\s*$} $text] {
        if {[regexp {^(\w+)\((.*)\)$} $value -> kind arguments]} {
            set words [regexp -all -inline {\{[^\}]*\}|[^\s\{\}]+} $arguments]
        } else {
            set kind dc
            set words [list $value]
        }
        dict set sources $name [list $kind [lmap word $words {spice_value $word $params}]]
    }
    set tran {}
    if {[regexp -line {^\.tran\s+(.*?)\s*$} $text -> arguments]} {
        set tran [lmap word [regexp -all -inline {\{[^\}]*\}|\S+} $arguments] {spice_value $word $params}]
    }
    dict create params $params sources $sources tran $tran
}

proc source_of {deck name kind} {
    if {![dict exists $deck sources $name]} {
        error "no source $name"
    }
    lassign [dict get $deck sources $name] found values
    if {$found ne $kind} {
        error "$name is a $found source, not $kind"
    }
    return $values
}

# comparisons

proc same {what got expected} {
    set message "$what: deck [lmap value $got {format %.9g $value}],\
        design point [lmap value $expected {format %.9g $value}]"
    if {[llength $got] != [llength $expected]} {
        error $message
    }
    foreach a $got b $expected {
        if {abs($a - $b) > 1e-9 * max(abs($a), abs($b), 1e-12)} {
            error $message
        }
    }
}

proc param {deck name} {
    if {![dict exists $deck params $name]} {
        error "no .param $name"
    }
    dict get $deck params $name
}

# edges in s of a clock: its rise and fall as {start end} within the period
proc clock_edges {design phase} {
    set edge [expr {[dict get $design edge_ns] * 1e-9}]
    lmap name [list ${phase}_rise_ns ${phase}_fall_ns] {
        set start [expr {[dict get $design $name] * 1e-9}]
        list $start [expr {$start + $edge}]
    }
}

# Supply, common mode, period and the two clock pulses
proc check_clocks {deck design} {
    same vdd [param $deck vdd] [dict get $design vdd]
    same vcm [source_of $deck vcm dc] [dict get $design vcm]
    set period [expr {1.0 / [dict get $design clock_hz]}]
    same tper [param $deck tper] $period
    foreach phase {ph1 ph2} {
        lassign [clock_edges $design $phase] rise fall
        set edge [expr {[lindex $rise 1] - [lindex $rise 0]}]
        same "v$phase pulse" [source_of $deck v$phase pulse] \
            [list 0 [dict get $design vdd] [lindex $rise 0] $edge $edge [expr {[lindex $fall 0] - [lindex $rise 1]}] $period]
    }
    return ok
}

# A readout pulse (start, end of rise, start of fall, end of fall) must keep 1 ns
# from every clock edge
proc clear_of_clocks {what times design} {
    set period [expr {1.0 / [dict get $design clock_hz]}]
    set offset [expr {floor([lindex $times 0] / $period) * $period}]
    foreach {start end} [lmap time $times {expr {$time - $offset}}] {
        foreach clock [concat [clock_edges $design ph1] [clock_edges $design ph2]] {
            lassign $clock from to
            foreach shift [list 0 $period -$period] {
                set gap [expr {max($from + $shift - $end, $start - $to - $shift)}]
                if {$gap < 1e-9 - 1e-15} {
                    error [format "%s: an edge at %.4g ns is %.3g ns from the clock edge at %.4g ns" \
                        $what [expr {$start * 1e9}] [expr {$gap * 1e9}] [expr {$from * 1e9}]]
                }
            }
        }
    }
}

# Reset inside the non-overlap gap, transfer from PH2 rise + 2 ns to PH2 fall - 2 ns
proc check_readout {deck design} {
    set period [expr {1.0 / [dict get $design clock_hz]}]
    lassign [clock_edges $design ph1] - ph1_fall
    lassign [clock_edges $design ph2] ph2_rise ph2_fall
    lassign [source_of $deck vrst pulse] low high delay rise fall width repeat
    same "vrst levels and period" [list $low $high $repeat] [list 0 1 $period]
    set reset [list $delay [expr {$delay + $rise}] [expr {$delay + $rise + $width}] [expr {$delay + $rise + $width + $fall}]]
    if {[lindex $reset 0] < [lindex $ph1_fall 1] || [lindex $reset 3] > [lindex $ph2_rise 0]} {
        error "vrst $reset is not between PH1 falling and PH2 rising"
    }
    clear_of_clocks vrst $reset $design

    set on [expr {[lindex $ph2_rise 0] + 2e-9}]
    set off [expr {[lindex $ph2_fall 0] - 2e-9}]
    lassign [dict get $deck sources vxfer] kind values
    if {$kind eq "pulse"} {
        lassign $values low high delay rise fall width repeat
        same "vxfer levels and period" [list $low $high $repeat] [list 0 1 $period]
        set transfers [list [list $delay [expr {$delay + $rise}] [expr {$delay + $rise + $width}] \
            [expr {$delay + $rise + $width + $fall}]]]
        same "vxfer on and off" [list $delay [expr {$delay + $rise + $width}]] [list $on $off]
    } elseif {$kind eq "pwl"} {
        set transfers {}
        foreach {t0 v0 t1 v1 t2 v2 t3 v3} [lrange $values 2 end] {
            same "vxfer levels" [list $v0 $v1 $v2 $v3] {0 1 1 0}
            set k [expr {round(floor($t0 / $period))}]
            same "vxfer in period $k" [list $t0 $t2] [list [expr {$k * $period + $on}] [expr {$k * $period + $off}]]
            lappend transfers [list $t0 $t1 $t2 $t3]
        }
    } else {
        error "vxfer is a $kind source"
    }
    foreach transfer $transfers {
        clear_of_clocks vxfer $transfer $design
    }
    return ok
}

# Tone, ramp or steps of each bench, and its transient
proc check_inputs {bench deck design} {
    set period [expr {1.0 / [dict get $design clock_hz]}]
    set vcm [dict get $design vcm]
    set low [dict get $design input_low]
    set high [dict get $design input_high]
    switch $bench {
        thd {
            set amplitude [expr {[dict get $design input_peak_diff] / 2.0}]
            set tone [expr {[dict get $design clock_hz] * 5 / 1024.0}]
            same vinp [source_of $deck vinp sin] [list $vcm $amplitude $tone]
            same vinn [source_of $deck vinn sin] [list $vcm -$amplitude $tone]
            same tran [dict get $deck tran] [list $period [expr {1040 * $period}] 0 [expr {$period / 31}]]
        }
        boost {
            set ramp [expr {16 * $period}]
            set stop [expr {80 * $period}]
            same vinp [source_of $deck vinp pwl] [list 0 $low $ramp $low $stop $high]
            same vinn [source_of $deck vinn pwl] [list 0 $high $ramp $high $stop $low]
            same tran [dict get $deck tran] [list [expr {$period / 1000}] $stop 0 [expr {$period / 1000}]]
        }
        settle {
            foreach {name first second} [list vinp $high $low vinn $low $high] {
                set expected [list 0 $vcm]
                foreach k {7 16 23} level [list $first $vcm $second] previous [list $vcm $first $vcm] {
                    set at [expr {($k + 0.72) * $period}]
                    lappend expected $at $previous [expr {$at + $period / 250}] $level
                }
                same $name [source_of $deck $name pwl] $expected
            }
            # a transfer in every period, as the integrator makes
            same "vxfer repeat" [lindex [source_of $deck vxfer pulse] end] $period
            same tran [dict get $deck tran] [list $period [expr {33 * $period}] 0 [expr {$period / 2500}]]
        }
    }
    return ok
}

proc check_deck {bench text design} {
    set deck [read_deck $text]
    list [check_clocks $deck $design] [check_readout $deck $design] [check_inputs $bench $deck $design]
}

# Netlist a testbench as the Makefile does, with a design point of its own
proc netlist {bench point folder} {
    global root env
    file mkdir $folder [file join $env(HOME) .xschem]
    set here [pwd]
    cd $root
    try {
        exec xschem --rcfile xschem/xschemrc -n -s -q -x \
            --tcl "set undo_type memory; source $point; source designs/sampler_0v7/sizes.tcl" \
            -o $folder -N $bench.spice xschem/tb/$bench.sch 2>@1
    } finally {
        cd $here
    }
    set text [viewFile [file join $folder $bench.spice]]
    if {[string first tcleval $text] >= 0 || [string first ? $text] >= 0} {
        error "$bench: a value was not evaluated"
    }
    return $text
}

set default [design_of [file join $root designs sampler_0v7 design.tcl]]
set other_point [file join $root tests cases sampler_0v8 design.tcl]
set other [design_of $other_point]

test design-1 {the OSR is the clock over twice the band} -body {
    expr {[dict get $default clock_hz] / (2.0 * [dict get $default band_hz]) == [dict get $default osr]}
} -result 1

test design-1.1 {the test design point keeps the OSR too} -body {
    expr {[dict get $other clock_hz] / (2.0 * [dict get $other band_hz]) == [dict get $other osr]}
} -result 1

# built decks against the design point they were built from
foreach bench {thd boost settle} {
    test design-bench-$bench "the built $bench deck follows build/sampler/design.tcl" -body {
        check_deck $bench [viewFile [file join $root build benches $bench.spice]] \
            [design_of [file join $root build sampler design.tcl]]
    } -result {ok ok ok}
}

# The tracking current drops voltage across both switches in the same sense, so
# the residual adds the bottom-plate drop to the main-switch drop
test design-settle-residual {the settle deck reads the residual of both switches of each half} -body {
    regexp -line {^let residual = v\(inp\) - v\(sp\) \+ v\(bp\) - v\(inn\) \+ v\(sn\) - v\(bn\)$} \
        [viewFile [file join $root build benches settle.spice]]
} -result 1

# the same testbenches netlisted at 0.8 V and 2 MHz
foreach bench {thd boost settle} {
    test design-other-$bench "the $bench deck netlisted with the 0.8 V point follows it" -body {
        check_deck $bench [netlist $bench $other_point [file join $scratch other]] $other
    } -result {ok ok ok}

    test design-other-$bench.1 "the $bench deck of the 0.8 V point is not that of the default point" -body {
        check_deck $bench [viewFile [file join $scratch other $bench.spice]] $default
    } -returnCodes error -match glob -result {vdd: deck 0.8*}
}

test design-other-missing {a design point without input_low leaves the boost deck unevaluated} -body {
    set point [file join $scratch broken design.tcl]
    file mkdir [file dirname $point]
    set channel [open $point w]
    puts $channel [regsub -line {^\s*input_low .*$} [viewFile $other_point] ""]
    close $channel
    netlist boost $point [file join $scratch broken]
} -returnCodes error -result {boost: a value was not evaluated}

test design-other-values {the 0.8 V decks hold the numbers of that point} -body {
    set thd [read_deck [viewFile [file join $scratch other thd.spice]]]
    set settle [read_deck [viewFile [file join $scratch other settle.spice]]]
    lmap value [list [param $thd vdd] [param $thd tper] [param $thd fin] \
        [lindex [source_of $thd vrst pulse] 2] [lindex [source_of $thd vxfer pulse] 2] \
        [lindex [source_of $settle vinp pwl] 5] [lindex [source_of $settle vinp pwl] 13]] {format %.6g $value}
} -result {0.8 5e-07 9765.62 2.44e-07 2.52e-07 0.65 0.15}

# the checks themselves

set good_deck {.param vdd=0.7 vcm=0.35 tper=250n
vcm vcm 0 {vcm}
vph1 ph1 0 pulse(0 {vdd} 0 1n 1n 114n {tper})
vph2 ph2 0 pulse(0 {vdd} 125n 1n 1n 114n {tper})
vrst rst 0 pulse(0 1 119n 0.5n 0.5n 1.5n {tper})
vxfer xfer 0 pulse(0 1 127n 0.5n 0.5n 110.5n {tper})
}

test design-2 {hand-written default clocks and readout pass} -body {
    set deck [read_deck $good_deck]
    list [check_clocks $deck $default] [check_readout $deck $default]
} -result {ok ok}

test design-2.1 {a PH2 pulse 1 ns too wide is caught} -body {
    check_clocks [read_deck [string map {{125n 1n 1n 114n} {125n 1n 1n 115n}} $good_deck]] $default
} -returnCodes error -match glob -result {vph2 pulse: *}

test design-3 {a deck without the PH1 source is an error} -body {
    check_clocks [read_deck [regsub -line {^vph1 .*$} $good_deck ""]] $default
} -returnCodes error -result {no source vph1}

test design-4 {a period other than the clock's is an error} -body {
    check_clocks [read_deck [string map {tper=250n tper=200n} $good_deck]] $default
} -returnCodes error -match glob -result {tper: deck 2e-07*}

test design-4.1 {a VCM at half the supply is caught where the point says otherwise} -body {
    check_clocks [read_deck [string map {vcm=0.35 vcm=0.4} $good_deck]] $default
} -returnCodes error -match glob -result {vcm: *}

test design-5 {a reset 0.1 ns under 1 ns from the PH2 rise is caught} -body {
    check_readout [read_deck [string map {{119n 0.5n 0.5n 1.5n} {121.6n 0.5n 0.5n 1.5n}} $good_deck]] $default
} -returnCodes error -match glob -result {vrst: an edge at * is 0.9 ns from the clock edge at 125 ns}

test design-5.1 {a reset exactly 1 ns from the PH2 rise passes} -body {
    check_readout [read_deck [string map {{119n 0.5n 0.5n 1.5n} {121.5n 0.5n 0.5n 1.5n}} $good_deck]] $default
} -result ok

test design-5.2 {a transfer that starts as PH2 finishes rising (126 ns) is caught} -body {
    check_readout [read_deck [string map {{127n 0.5n 0.5n 110.5n} {126n 0.5n 0.5n 111.5n}} $good_deck]] $default
} -returnCodes error -match glob -result {vxfer on and off: *}

test design-6 {an unknown parameter is an error} -body {
    read_deck ".param tper={clock*2}\n"
} -returnCodes error -result {unknown parameter clock in {clock*2}}

test design-6.1 {a garbled number is an error} -body {
    read_deck ".param tper=250x\n"
} -returnCodes error -result {'250x' is not a number}

test design-6.2 {a built deck that is missing is an error} -body {
    check_deck thd [viewFile [file join $scratch none.spice]] $default
} -returnCodes error -match glob -result {couldn't open *}

file delete -force $scratch
cleanupTests

# Device tables against independent ngspice runs
source [file join [file dirname [file normalize [info script]]] spice.tcl]
set cases [file join $root tests cases]

# Bias points, as ground-referenced node voltages

set strong {g 1.70 s 0.70 d 0.70 b 0.35}
set weak {g 1.05 s 0.70 d 0.70 b 0.20}
set off {g 0.70 s 0.70 d 0.70 b 0.35}
set hold {g 0.00 s 0.35 d 1.05 b 0.00}
set edge_0v7 {g 0.35 s 0.35 d 1.05 b 0.00}
set edge_1v3 {g 0.35 s 0.35 d 1.65 b 0.00}
set saturated {g 1.40 s 0.35 d 1.05 b 0.00}
set offgrid {g 0.775 s 0.35 d 0.35 b -0.25}
set offgrid_vsb {g 0.775 s 0.35 d 0.35 b -0.20}
set p_hold_0v7 {g 1.05 s 1.05 d 0.35 b 1.40}
set p_hold_1v3 {g 1.05 s 1.05 d -0.25 b 1.40}
set p_strong {g 0.35 s 1.05 d 1.05 b 1.40}
set hot_hold_0v7 {g 0.00 s 0.10 d 0.80 b 0.00}
set hot_hold_1v3 {g 0.00 s 0.10 d 1.40 b 0.00}
set junction {g -0.70 s 0.00 d 0.70 b 0.00}
set p_narrow_1v3 {g 1.40 s 1.40 d 0.10 b 1.40}
set narrow_on {g 1.05 s 0.35 d 0.35 b 0.35}
set hold_vcm {g 0.00 s 0.10 d 0.35 b 0.00}
set edge_1v4 {g 0.00 s 0.00 d 1.40 b 0.00}

set typical [list \
    [list ron_strong $strong d 1] \
    [list ron_weak $weak d 1] \
    [list cgg_on $strong g 1e6] \
    [list cgb_on $strong b 1e6] \
    [list cgg_off $off g 1e6] \
    [list cgb_off $off b 1e6] \
    [list leak_hold $hold none 0] \
    [list leak_0v7 $edge_0v7 none 0] \
    [list leak_1v3 $edge_1v3 none 0] \
    [list load $saturated none 0]]

# Runs, all started here so that they overlap

spice::start_deck typical full tt 27 [list [list nfet_01v8_lvt 0.35 10 drawn $typical]]
spice::start_deck reduced reduced tt 27 [list [list nfet_01v8_lvt 0.35 10 drawn $typical]]
spice::start_deck cold full fs -40 [list \
    [list nfet_01v8_lvt 0.35 10 drawn [list \
        [list ron_offgrid $offgrid d 1] \
        [list ron_offgrid_vsb $offgrid_vsb d 1]]] \
    [list nfet_01v8_lvt 0.35 0.42 drawn [list \
        [list ron_narrow $narrow_on d 1]]]]
spice::start_deck hot full fs 85 [list \
    [list pfet_01v8_lvt 0.35 10 drawn [list \
        [list leak_0v7 $p_hold_0v7 none 0] \
        [list leak_1v3 $p_hold_1v3 none 0] \
        [list ron_strong $p_strong d 1]]] \
    [list pfet_01v8_lvt 0.35 0.42 drawn [list \
        [list leak_narrow $p_narrow_1v3 none 0]]] \
    [list nfet_01v8_lvt 0.35 10 drawn [list \
        [list junction $junction none 0] \
        [list hold_0v7 $hot_hold_0v7 none 0] \
        [list hold_1v3 $hot_hold_1v3 none 0]]] \
    [list nfet_01v8_lvt 0.35 10 none [list \
        [list junction_bare $junction none 0]]]]
spice::start_deck fast full ff 85 [list \
    [list nfet_03v3_nvt 0.9 10 drawn [list \
        [list hold_native $hold_vcm none 0]]] \
    [list nfet_01v8_lvt 0.35 10 drawn [list \
        [list hold_lvt $hold_vcm none 0] \
        [list leak_1v4 $edge_1v4 none 0]]]]
spice::start broken "* deck with a missing vector\nv1 a 0 dc 1\nr1 a 0 1k\n.control\nop\nprint nosuch\necho done\n.endc\n.end\n"
foreach name {sweep1 sweep2} {
    spice::start_command $name [list [info nameofexecutable] [file join $root bin empis] sweep \
        -device nfet_01v8_lvt -l 0.35 -corner tt -temp 27 -jobs 1 -out [file join $scratch $name tables]]
}
spice::start_command narrow_p [list [info nameofexecutable] [file join $root bin empis] sweep \
    -device pfet_01v8_lvt -l 0.35 -w 0.42 -corner fs -temp 85 -jobs 1 -out [file join $scratch narrow_p tables]]
spice::start_command narrow_n [list [info nameofexecutable] [file join $root bin empis] sweep \
    -device nfet_01v8_lvt -l 0.35 -w 0.42 -corner fs -temp -40 -jobs 1 -out [file join $scratch narrow_n tables]]
puts "deck options: .option $spice::options, .temp per deck, full .lib of the kit unless stated,\
    drawn diffusion ad = as = 0.29 W, pd = ps = 2 (W + 0.29) unless stated"

# Table figure at a bias point, from build/tables or the folder of a sweep
# of another width
proc table_figure {device corner temp column bias {length 0.35} {width ""} {out ""}} {
    set polarity [empis::kit::device $device polarity]
    set handle [table_handle $device $length $corner $temp $width $out]
    set value [empis::table::lookup $handle $column {*}[spice::coordinates $polarity $bias]]
    empis::table::free $handle
    return $value
}

proc table_at {device corner temp column vin vgs vsb} {
    table_at_length $device 0.35 $corner $temp $column $vin $vgs $vsb
}

proc table_at_length {device length corner temp column vin vgs vsb} {
    set handle [table_handle $device $length $corner $temp]
    set value [empis::table::lookup $handle $column $vin $vgs $vsb]
    empis::table::free $handle
    return $value
}

# Both halves of a factor-of-two error
proc doubled_and_halved {value reference tolerance} {
    list [within [expr {2.0 * $value}] $reference $tolerance] [within [expr {0.5 * $value}] $reference $tolerance]
}

# "same", or the first line where two texts differ
proc first_difference {first second} {
    if {$first eq $second} {
        return same
    }
    set number 0
    foreach a [split $first \n] b [split $second \n] {
        incr number
        if {$a ne $b} {
            return "line $number: '$a' against '$b'"
        }
    }
    return "the texts differ only in line ends"
}

proc read_binary {path} {
    if {![file isfile $path]} {
        error "missing file $path"
    }
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    return $data
}

# The comparison

test tables-1.1 {a value just inside 5 % above passes and one just past it fails} -body {
    list [within 104.999 100 0.05] [within 105.001 100 0.05]
} -result {1 0}

test tables-1.2 {a value just inside 5 % below passes and one just past it fails} -body {
    list [within 95.001 100 0.05] [within 94.999 100 0.05]
} -result {1 0}

test tables-1.3 {a negative reference is taken by its size} -body {
    list [within -104.999 -100 0.05] [within -105.001 -100 0.05] [within -94.999 -100 0.05]
} -result {1 0 0}

test tables-1.4 {a missing value fails} -body {
    within {} 100 0.05
} -returnCodes error -result {value '' is not a number}

test tables-1.5 {a non-numeric value fails} -body {
    within 1.0x5 100 0.05
} -returnCodes error -result {value '1.0x5' is not a number}

test tables-1.6 {a nan reference fails} -body {
    within 100 nan 0.05
} -returnCodes error -result {reference 'nan' is not a number}

test tables-1.7 {a zero reference fails} -body {
    within 0 0 0.05
} -returnCodes error -match glob -result {reference is zero*}

test tables-1.8 {a negative tolerance fails} -body {
    within 100 100 -0.05
} -returnCodes error -result {tolerance -0.05 is negative}

test tables-1.9 {a value just past twice the reference is apart and one just inside is not} -body {
    list [beyond_factor 2.001 1 2] [beyond_factor 1.999 1 2]
} -result {1 0}

test tables-1.10 {a value just past half the reference is apart and one just inside is not} -body {
    list [beyond_factor 0.4999 1 2] [beyond_factor 0.5001 1 2]
} -result {1 0}

test tables-1.11 {the factor test gives the same answer with value and reference swapped} -body {
    list [beyond_factor 1 2.001 2] [beyond_factor 1 1.999 2] [beyond_factor 3e-12 1e-15 2] [beyond_factor 1e-15 3e-12 2]
} -result {1 0 1 1}

test tables-1.12 {a missing, garbled, zero or negative figure fails the factor test} -body {
    lmap pair {{{} 1} {1.0x5 1} {1 0} {-1 1}} {
        lassign $pair value reference
        catch {beyond_factor $value $reference 2} message
        set message
    }
} -result {{value '' is not a positive number} {value '1.0x5' is not a positive number} {reference '0' is not a positive number} {value '-1' is not a positive number}}

test tables-1.13 {a factor below 1 fails} -body {
    beyond_factor 1 1 0.5
} -returnCodes error -result {factor 0.5 is below 1}

# The log reader and the table loader

test tables-2.1 {the log reader takes the operating point, the AC currents and the model card} -body {
    set result [spice::parse [viewFile [file join $cases spice_point.txt]]]
    dict set result devices {{nfet_01v8_lvt 0.35 10 drawn}}
    list [spice::figure $result weak op vth] [spice::figure $result weak ac vd#branch] \
        [format %.4g [spice::ron_ohm_um $result weak]] \
        [spice::model_parameter $result u0] [dict get $result bin]
} -result {5.900000000000e-01 {-3.000000000000e-10 -4.000000000000e-10} 2e+07 0.0278558 nlowvt_model.6}

test tables-2.2 {a log that stops before the end of the deck fails} -body {
    set log [viewFile [file join $cases spice_point.txt]]
    spice::parse [string range $log 0 [string last done $log]-1]
} -returnCodes error -result {the ngspice log stops before the end of the deck}

test tables-2.3 {a garbled value fails} -body {
    set log [viewFile [file join $cases spice_point.txt]]
    spice::parse [string map {5.900000000000e-01 5.9000x0e-01} $log]
} -returnCodes error -result {ngspice log line 11: vth is '5.9000x0e-01'}

test tables-2.4 {an ngspice error line fails} -body {
    set log [viewFile [file join $cases spice_point.txt]]
    spice::parse [string map {"point weak ac" "Error: no such vector gm\npoint weak ac"} $log]
} -returnCodes error -result {ngspice log line 12: Error: no such vector gm}

test tables-2.5 {a warning on stderr fails} -body {
    spice::parse [viewFile [file join $cases spice_point.txt]] "Warning from checkvalid: vector gm is not available or has zero length."
} -returnCodes error -result {ngspice stderr: Warning from checkvalid: vector gm is not available or has zero length.}

test tables-2.6 {a figure the run did not print fails} -body {
    spice::figure [spice::parse [viewFile [file join $cases spice_point.txt]]] weak op gm
} -returnCodes error -result {no gm in the op run of point weak}

test tables-2.7 {an unknown quantity inside a point fails} -body {
    set log [viewFile [file join $cases spice_point.txt]]
    spice::parse [string map {vb1#branch vx1#branch} $log]
} -returnCodes error -result {ngspice log line 10: unknown quantity 'vx1#branch'}

test tables-2.8 {a point printed twice fails} -body {
    set log [viewFile [file join $cases spice_point.txt]]
    spice::parse [string map {"point weak ac" "point weak op"} $log]
} -returnCodes error -result {ngspice log line 12: point weak op appears twice}

test tables-2.9 {a missing table fails and says how to build it} -body {
    table_handle nfet_01v8_lvt 0.42 tt 27
} -returnCodes error -match glob -result {missing table *nfet_01v8_lvt*0.42um_tt_27C.tsv (build it with: tclsh bin/empis sweep -out build/tables)}

test tables-2.10 {a deck that ngspice rejects fails} -body {
    spice::result broken
} -returnCodes error -result {ngspice stderr: Warning from checkvalid: vector nosuch is not available or has zero length.}

test tables-2.11 {the PMOS is looked up as source-gate and body-source} -body {
    lmap value [spice::coordinates p $p_strong] {format %.3f $value}
} -result {1.050 0.700 0.350}

test tables-2.12 {a point that prints figures of two instances fails} -body {
    set log [viewFile [file join $cases spice_point.txt]]
    spice::parse [string map {vb1#branch vb2#branch} $log]
} -returnCodes error -result {ngspice log line 10: point weak mixes instances x1 and x2}

test tables-2.13 {a point on an instance that the deck does not hold fails} -body {
    set result [spice::parse [viewFile [file join $cases spice_point.txt]]]
    dict set result devices {}
    spice::ron_ohm_um $result weak
} -returnCodes error -result {point weak ran on x1, which is not among the 0 devices of its deck}

test tables-2.14 {a result without its devices fails} -body {
    spice::current_a_um [spice::parse [viewFile [file join $cases spice_point.txt]]] weak d
} -returnCodes error -result {point weak: the result does not list the devices of its deck}

# Leakage split into channel and junction, on hand-made operating points

proc split_case {drain channel junction} {
    dict create devices {{nfet_01v8_lvt 0.35 10 drawn}} points [dict create p [dict create instance 1 \
        op [dict create vd#branch [expr {-10.0 * $drain}] id [expr {10.0 * $channel}] ibd [expr {-10.0 * $junction}]]]]
}

test tables-2.15 {the larger part of the leakage is named in either order} -body {
    list [dict get [spice::leakage_split [split_case 1e-12 6e-13 4e-13] p] dominant] \
        [dict get [spice::leakage_split [split_case 1e-12 4e-13 6e-13] p] dominant]
} -result {channel junction}

test tables-2.16 {a split that misses the drain current by just over 1 % fails and one just inside passes} -body {
    list [catch {spice::leakage_split [split_case 1e-12 6.11e-13 4e-13] p} message] $message \
        [dict get [spice::leakage_split [split_case 1e-12 6.09e-13 4e-13] p] dominant]
} -result {1 {point p: channel 6.11e-13 and junction 4e-13 A/um do not add up to the drain current 1e-12 A/um} channel}

test tables-2.17 {each part must carry the fraction: just past it in both orders fails, just inside passes} -body {
    list [spice::both_carry {total 1.0 channel 0.199 junction 0.801} 0.2] \
        [spice::both_carry {total 1.0 channel 0.801 junction 0.199} 0.2] \
        [spice::both_carry {total 1.0 channel 0.201 junction 0.799} 0.2] \
        [spice::both_carry {total 1.0 channel 0.799 junction 0.201} 0.2]
} -result {0 0 1 1}

test tables-2.18 {an operating point without the junction current fails the split} -body {
    set result [split_case 1e-12 6e-13 4e-13]
    dict unset result points p op ibd
    spice::leakage_split $result p
} -returnCodes error -result {no ibd in the op run of point p}

# Ron against an AC run with 1 mV across the channel at 1 Hz

test tables-3.1 {Ron in strong inversion (tt, 27 C, VGS 1.0 V, VSB 0.35 V) is within 5 %} -body {
    compare "Ron strong, nfet tt 27 C" [table_figure nfet_01v8_lvt tt 27 ron_ohm_um $strong] \
        [spice::ron_ohm_um [spice::result typical] ron_strong] 0.05
} -result 1

test tables-3.2 {Ron in weak inversion (tt, 27 C, VGS 0.35 V, VSB 0.5 V) is within 5 %} -body {
    compare "Ron weak, nfet tt 27 C" [table_figure nfet_01v8_lvt tt 27 ron_ohm_um $weak] \
        [spice::ron_ohm_um [spice::result typical] ron_weak] 0.05
} -result 1

test tables-3.3 {twice and half the Ron fall outside 5 % at both points} -body {
    set result [spice::result typical]
    concat \
        [doubled_and_halved [table_figure nfet_01v8_lvt tt 27 ron_ohm_um $strong] [spice::ron_ohm_um $result ron_strong] 0.05] \
        [doubled_and_halved [table_figure nfet_01v8_lvt tt 27 ron_ohm_um $weak] [spice::ron_ohm_um $result ron_weak] 0.05]
} -result {0 0 0 0}

test tables-3.4 {the table at swapped VGS and VSB falls outside 5 % at both points} -body {
    set result [spice::result typical]
    list \
        [compare "Ron strong, VGS and VSB swapped" [table_at nfet_01v8_lvt tt 27 ron_ohm_um 0.70 0.35 1.00] \
            [spice::ron_ohm_um $result ron_strong] 0.05] \
        [compare "Ron weak, VGS and VSB swapped" [table_at nfet_01v8_lvt tt 27 ron_ohm_um 0.70 0.50 0.35] \
            [spice::ron_ohm_um $result ron_weak] 0.05]
} -result {0 0}

test tables-3.5 {PMOS Ron (fs, 85 C, VSG 0.7 V, VBS 0.35 V) is within 5 %} -body {
    compare "Ron strong, pfet fs 85 C" [table_figure pfet_01v8_lvt fs 85 ron_ohm_um $p_strong] \
        [spice::ron_ohm_um [spice::result hot] ron_strong] 0.05
} -result 1

test tables-3.6 {the PMOS Ron looked up in the NMOS gate sense or doubled falls outside 5 %} -body {
    set reference [spice::ron_ohm_um [spice::result hot] ron_strong]
    concat \
        [compare "Ron pfet, gate-source sense" [table_at pfet_01v8_lvt fs 85 ron_ohm_um 1.05 -0.70 0.35] $reference 0.05] \
        [doubled_and_halved [table_figure pfet_01v8_lvt fs 85 ron_ohm_um $p_strong] $reference 0.05]
} -result {0 0 0}

# Interpolated Ron near threshold, fs at -40 C, source at 0.35 V (vin and
# VGS off the grid)

test tables-4.1 {Ron at VGS 0.425 V, VSB 0.6 V is within 5 %} -body {
    compare "Ron off-grid VGS, fs -40 C" [table_figure nfet_01v8_lvt fs -40 ron_ohm_um $offgrid] \
        [spice::ron_ohm_um [spice::result cold] ron_offgrid] 0.05
} -result 1

test tables-4.2 {Ron at VGS 0.425 V, VSB 0.55 V is within 5 %} -body {
    compare "Ron off-grid VGS and VSB, fs -40 C" [table_figure nfet_01v8_lvt fs -40 ron_ohm_um $offgrid_vsb] \
        [spice::ron_ohm_um [spice::result cold] ron_offgrid_vsb] 0.05
} -result 1

test tables-4.3 {twice and half the interpolated Ron fall outside 5 %} -body {
    doubled_and_halved [table_figure nfet_01v8_lvt fs -40 ron_ohm_um $offgrid] \
        [spice::ron_ohm_um [spice::result cold] ron_offgrid] 0.05
} -result {0 0}

test tables-4.4 {the neighbouring grid points and a linear interpolation fall outside 5 %} -body {
    set reference [spice::ron_ohm_um [spice::result cold] ron_offgrid]
    set low [table_at nfet_01v8_lvt fs -40 ron_ohm_um 0.35 0.40 0.60]
    set high [table_at nfet_01v8_lvt fs -40 ron_ohm_um 0.35 0.45 0.60]
    list [compare "Ron at VGS 0.40 V" $low $reference 0.05] \
        [compare "Ron at VGS 0.45 V" $high $reference 0.05] \
        [compare "Ron linear in VGS" [expr {($low + $high) / 2.0}] $reference 0.05]
} -result {0 0 0}

# Gate capacitances against AC runs at 1 MHz, tt at 27 C. cgb is taken from
# the gate current with AC on the body, which is -dQg/dVb as in the table.
# The body current with AC on the gate gives -dQb/dVg instead, and BSIM4
# charges are not reciprocal.

proc cgb_f_um {result point} {
    expr {-[spice::capacitance_f_um $result $point g]}
}

test tables-5.1 {cgg in inversion (VGS 1.0 V, VSB 0.35 V) is within 10 %} -body {
    compare "cgg inversion" [table_figure nfet_01v8_lvt tt 27 cgg_f_um $strong] \
        [spice::capacitance_f_um [spice::result typical] cgg_on g] 0.10
} -result 1

test tables-5.2 {cgb in inversion is within 10 %} -body {
    compare "cgb inversion" [table_figure nfet_01v8_lvt tt 27 cgb_f_um $strong] \
        [cgb_f_um [spice::result typical] cgb_on] 0.10
} -result 1

test tables-5.3 {cgg in depletion (VGS 0, VSB 0.35 V) is within 10 %} -body {
    compare "cgg depletion" [table_figure nfet_01v8_lvt tt 27 cgg_f_um $off] \
        [spice::capacitance_f_um [spice::result typical] cgg_off g] 0.10
} -result 1

test tables-5.4 {cgb in depletion is within 10 %} -body {
    compare "cgb depletion" [table_figure nfet_01v8_lvt tt 27 cgb_f_um $off] \
        [cgb_f_um [spice::result typical] cgb_off] 0.10
} -result 1

test tables-5.5 {twice and half of each capacitance fall outside 10 %} -body {
    set result [spice::result typical]
    concat \
        [doubled_and_halved [table_figure nfet_01v8_lvt tt 27 cgg_f_um $strong] [spice::capacitance_f_um $result cgg_on g] 0.10] \
        [doubled_and_halved [table_figure nfet_01v8_lvt tt 27 cgb_f_um $strong] [cgb_f_um $result cgb_on] 0.10] \
        [doubled_and_halved [table_figure nfet_01v8_lvt tt 27 cgg_f_um $off] [spice::capacitance_f_um $result cgg_off g] 0.10] \
        [doubled_and_halved [table_figure nfet_01v8_lvt tt 27 cgb_f_um $off] [cgb_f_um $result cgb_off] 0.10]
} -result {0 0 0 0 0 0 0 0}

test tables-5.6 {AC on the body instead of the gate falls outside 10 % at both points} -body {
    set result [spice::result typical]
    list \
        [compare "cgg against AC on the body, inversion" [table_figure nfet_01v8_lvt tt 27 cgg_f_um $strong] \
            [cgb_f_um $result cgb_on] 0.10] \
        [compare "cgg against AC on the body, depletion" [table_figure nfet_01v8_lvt tt 27 cgg_f_um $off] \
            [cgb_f_um $result cgb_off] 0.10]
} -result {0 0}

test tables-5.7 {the body current with AC on the gate misses the table's cgb in inversion} -body {
    set result [spice::result typical]
    compare "cgb against -dQb/dVg, inversion" [table_figure nfet_01v8_lvt tt 27 cgb_f_um $strong] \
        [expr {-[spice::capacitance_f_um $result cgg_on b]}] 0.10
} -result 0

# Off-leakage against operating points. The deck keeps the sweep's gmin of
# 1e-18 S, which adds under 1e-18 A a junction here.

test tables-6.1 {NMOS hold leakage (tt, 27 C, gate 0, source 0.35 V, drain 1.05 V) is within 5 %} -body {
    compare "ioff_0v7 nfet hold" [table_figure nfet_01v8_lvt tt 27 ioff_0v7_a_um $hold] \
        [spice::current_a_um [spice::result typical] leak_hold d] 0.05
} -result 1

test tables-6.2 {NMOS leakage with the gate at the source (tt, 27 C, VSB 0.35 V) is within 5 %} -body {
    compare "ioff_0v7 nfet VGS 0" [table_figure nfet_01v8_lvt tt 27 ioff_0v7_a_um $edge_0v7] \
        [spice::current_a_um [spice::result typical] leak_0v7 d] 0.05
} -result 1

test tables-6.3 {NMOS leakage at 1.3 V with the gate at the source is within 5 %} -body {
    compare "ioff_1v3 nfet VGS 0" [table_figure nfet_01v8_lvt tt 27 ioff_1v3_a_um $edge_1v3] \
        [spice::current_a_um [spice::result typical] leak_1v3 d] 0.05
} -result 1

test tables-6.4 {PMOS leakage (fs, 85 C, VSG 0, VBS 0.35 V) is within 5 %} -body {
    compare "ioff_0v7 pfet VSG 0" [table_figure pfet_01v8_lvt fs 85 ioff_0v7_a_um $p_hold_0v7] \
        [expr {-[spice::current_a_um [spice::result hot] leak_0v7 d]}] 0.05
} -result 1

test tables-6.5 {PMOS leakage at 1.3 V is within 5 %} -body {
    compare "ioff_1v3 pfet VSG 0" [table_figure pfet_01v8_lvt fs 85 ioff_1v3_a_um $p_hold_1v3] \
        [expr {-[spice::current_a_um [spice::result hot] leak_1v3 d]}] 0.05
} -result 1

test tables-6.6 {twice and half of each leakage fall outside 5 %} -body {
    set typical_run [spice::result typical]
    set hot_run [spice::result hot]
    concat \
        [doubled_and_halved [table_figure nfet_01v8_lvt tt 27 ioff_0v7_a_um $hold] [spice::current_a_um $typical_run leak_hold d] 0.05] \
        [doubled_and_halved [table_figure nfet_01v8_lvt tt 27 ioff_0v7_a_um $edge_0v7] [spice::current_a_um $typical_run leak_0v7 d] 0.05] \
        [doubled_and_halved [table_figure nfet_01v8_lvt tt 27 ioff_1v3_a_um $edge_1v3] [spice::current_a_um $typical_run leak_1v3 d] 0.05] \
        [doubled_and_halved [table_figure pfet_01v8_lvt fs 85 ioff_0v7_a_um $p_hold_0v7] [expr {-[spice::current_a_um $hot_run leak_0v7 d]}] 0.05] \
        [doubled_and_halved [table_figure pfet_01v8_lvt fs 85 ioff_1v3_a_um $p_hold_1v3] [expr {-[spice::current_a_um $hot_run leak_1v3 d]}] 0.05]
} -result {0 0 0 0 0 0 0 0 0 0}

test tables-6.7 {the source current at the NMOS hold point, which leaves out the drain junction, falls outside 5 %} -body {
    compare "ioff_0v7 nfet hold, source current" [table_figure nfet_01v8_lvt tt 27 ioff_0v7_a_um $hold] \
        [expr {-[spice::current_a_um [spice::result typical] leak_hold s]}] 0.05
} -result 0

test tables-6.8 {the junction carries most of the NMOS hold leakage at 27 C} -body {
    set split [spice::leakage_split [spice::result typical] leak_hold]
    spice::report_split "nfet hold, tt 27 C" $split
    dict get $split dominant
} -result junction

# At 85 C and VGS -0.1 V the channel and the drain junction carry comparable
# shares of the hold leakage, so both parts of the table figure are checked.

test tables-6.9 {NMOS hold leakage at 0.7 V (fs, 85 C, gate 0, source 0.1 V, drain 0.8 V) is within 5 %} -body {
    compare "ioff_0v7 nfet hold, fs 85 C" [table_figure nfet_01v8_lvt fs 85 ioff_0v7_a_um $hot_hold_0v7] \
        [spice::current_a_um [spice::result hot] hold_0v7 d] 0.05
} -result 1

test tables-6.10 {NMOS hold leakage at 1.3 V (fs, 85 C, drain 1.4 V) is within 5 %} -body {
    compare "ioff_1v3 nfet hold, fs 85 C" [table_figure nfet_01v8_lvt fs 85 ioff_1v3_a_um $hot_hold_1v3] \
        [spice::current_a_um [spice::result hot] hold_1v3 d] 0.05
} -result 1

test tables-6.11 {at both hot hold points the channel and the junction each carry at least 20 % of the leakage} -body {
    set result [spice::result hot]
    lmap point {hold_0v7 hold_1v3} {
        set split [spice::leakage_split $result $point]
        spice::report_split "nfet $point, fs 85 C" $split
        spice::both_carry $split 0.2
    }
} -result {1 1}

test tables-6.12 {twice and half the hot hold leakage, and the channel current alone, fall outside 5 %} -body {
    set result [spice::result hot]
    set table_0v7 [table_figure nfet_01v8_lvt fs 85 ioff_0v7_a_um $hot_hold_0v7]
    set table_1v3 [table_figure nfet_01v8_lvt fs 85 ioff_1v3_a_um $hot_hold_1v3]
    concat \
        [doubled_and_halved $table_0v7 [spice::current_a_um $result hold_0v7 d] 0.05] \
        [doubled_and_halved $table_1v3 [spice::current_a_um $result hold_1v3 d] 0.05] \
        [compare "ioff_0v7 nfet hold, fs 85 C, channel only" $table_0v7 \
            [dict get [spice::leakage_split $result hold_0v7] channel] 0.05] \
        [compare "ioff_1v3 nfet hold, fs 85 C, channel only" $table_1v3 \
            [dict get [spice::leakage_split $result hold_1v3] channel] 0.05]
} -result {0 0 0 0 0 0}

# Square law at the strong-inversion point, with vth from the operating
# point and u0, toxe and epsrox of the instance's bin read with showmod

proc square_law {result bias} {
    set u0 [spice::model_parameter $result u0]
    set toxe [spice::model_parameter $result toxe]
    set epsrox [spice::model_parameter $result epsrox]
    set vth [lindex [spice::figure $result ron_strong op vth] 0]
    set vgs [expr {[dict get $bias g] - [dict get $bias s]}]
    set length_um 0.35
    set width_um [spice::width_um $result ron_strong]
    set cox [expr {$epsrox * $spice::epsilon0 / $toxe}]
    set ron [expr {$width_um / ($u0 * $cox * $width_um / $length_um * ($vgs - $vth))}]
    dict create u0 $u0 toxe $toxe epsrox $epsrox cox $cox vgs $vgs vth $vth length_um $length_um width_um $width_um ron $ron
}

test tables-7.1 {Ron in strong inversion is within 35 % of the square law} -body {
    set result [spice::result typical]
    set hand [square_law $result $strong]
    dict with hand {
        puts [format "square law: bin %s, u0 %g m2/Vs (lu0 %g m3/Vs not applied), toxe %g m, epsrox %g, Cox %.4g F/m2" \
            [dict get $result bin] $u0 [spice::model_parameter $result lu0] $toxe $epsrox $cox]
        puts [format "square law: W %g um, L %g um, VGS %.3f V, vth %.4f V, overdrive %.4f V, Ron %.1f ohm um, AC run %.1f ohm um" \
            $width_um $length_um $vgs $vth [expr {$vgs - $vth}] $ron [spice::ron_ohm_um $result ron_strong]]
    }
    compare "Ron strong against the square law" [table_figure nfet_01v8_lvt tt 27 ron_ohm_um $strong] [dict get $hand ron] 0.35 \
        {table "square law"}
} -result 1

test tables-7.2 {twice, half and the swapped-bias table Ron fall outside 35 % of the square law} -body {
    set hand [dict get [square_law [spice::result typical] $strong] ron]
    concat \
        [doubled_and_halved [table_figure nfet_01v8_lvt tt 27 ron_ohm_um $strong] $hand 0.35] \
        [within [table_at nfet_01v8_lvt tt 27 ron_ohm_um 0.70 0.35 1.00] $hand 0.35]
} -result {0 0 0}

# Repeatability of the sweep on one deck

test tables-8.1 {two sweeps of the same deck write byte-identical tables} -body {
    set tail [file join nfet_01v8_lvt 0.35um_tt_27C.tsv]
    set first [read_binary [file join [spice::wait sweep1] tables $tail]]
    set second [read_binary [file join [spice::wait sweep2] tables $tail]]
    list [expr {[string length $first] > 0}] [first_difference $first $second]
} -result {1 same}

test tables-8.2 {the sweep's table equals the copy in build/tables} -body {
    set tail [file join nfet_01v8_lvt 0.35um_tt_27C.tsv]
    first_difference [read_binary [file join [spice::wait sweep1] tables $tail]] [read_binary [file join $root build tables $tail]]
} -result same

test tables-8.3 {one changed digit makes the tables differ} -body {
    set table [read_binary [file join [spice::wait sweep1] tables nfet_01v8_lvt 0.35um_tt_27C.tsv]]
    set index [string last e- $table]
    set digit [string index $table [expr {$index - 1}]]
    set changed [string replace $table [expr {$index - 1}] [expr {$index - 1}] [expr {($digit + 1) % 10}]]
    string match {line 1163: *} [first_difference $table $changed]
} -result 1

# The reduced model load of the sweep against the kit's full .lib section

set load_figures {vd#branch vth id gm gds cgg}

test tables-9.1 {the decks differ only in how they load the models} -body {
    set devices [list [list nfet_01v8_lvt 0.35 10 drawn $typical]]
    set full [spice::deck full tt 27 $devices]
    set reduced [spice::deck reduced tt 27 $devices]
    list [regexp -line {^\.lib \S+/sky130\.lib\.spice tt$} $full] [regexp -line {^\.lib } $reduced] \
        [regexp -line {^\.include \S+/models_fet\.spice$} $reduced] \
        [expr {[lrange [split $full \n] 2 end] eq [lrange [split $reduced \n] [llength [split [empis::kit::fet_models sky130A tt] \n]]+1 end]}]
} -result {1 0 1 1}

test tables-9.2 {an operating point in saturation is the same both ways to 1e-6} -body {
    set full [spice::result typical]
    set reduced [spice::result reduced]
    set verdicts {}
    foreach quantity $load_figures {
        lappend verdicts [compare "$quantity, reduced against full load" \
            [lindex [spice::figure $reduced load op $quantity] 0] [lindex [spice::figure $full load op $quantity] 0] 1e-6 \
            {reduced full}]
    }
    return $verdicts
} -result {1 1 1 1 1 1}

test tables-9.3 {a drain current 2e-6 off falls outside 1e-6} -body {
    set current [lindex [spice::figure [spice::result typical] load op vd#branch] 0]
    list [within [expr {$current * (1 + 2e-6)}] $current 1e-6] [within [expr {$current * (1 - 2e-6)}] $current 1e-6]
} -result {0 0}

# Instance geometry of these decks against the sweep's decks

# Sizes of the first line of a deck that instantiates a model, as a dict
proc instance_size {deck} {
    foreach line [split $deck \n] {
        if {[regexp -nocase {^x\w+ \S+ \S+ \S+ \S+ sky130_fd_pr__\S+ (.*)$} $line -> size]} {
            set sizes {}
            foreach pair $size {
                lassign [split $pair =] name value
                dict set sizes $name [expr {double($value)}]
            }
            return $sizes
        }
    }
    error "no instance in the deck"
}

test tables-9.4 {the instances carry the sweep's drawn diffusion at W 10 um and W 0.42 um} -body {
    lmap width {10 0.42} {
        set ours [instance_size [spice::deck reduced fs 85 [list [list pfet_01v8_lvt 0.35 $width drawn {}]]]]
        set sweep [instance_size [empis::sweep::deck sky130A pfet_01v8_lvt 0.35 fs 85 $width]]
        puts "instance at W $width um: $ours"
        expr {$ours eq $sweep}
    }
} -result {1 1}

test tables-9.5 {no diffusion, or another width, gives sizes unlike the sweep's} -body {
    set sweep [instance_size [empis::sweep::deck sky130A nfet_01v8_lvt 0.35 fs 85 10]]
    list [expr {[instance_size [spice::deck reduced fs 85 [list [list nfet_01v8_lvt 0.35 10 none {}]]]] eq $sweep}] \
        [expr {[instance_size [spice::deck reduced fs 85 [list [list nfet_01v8_lvt 0.35 0.42 drawn {}]]]] eq $sweep}]
} -result {0 0}

test tables-9.6 {a diffusion other than drawn or none fails} -body {
    spice::deck reduced fs 85 [list [list nfet_01v8_lvt 0.35 10 partial {}]]
} -returnCodes error -result {diffusion must be drawn or none, not 'partial'}

test tables-9.7 {a garbled width, or a device without its points, fails} -body {
    lmap device {{nfet_01v8_lvt 0.35 0.42x drawn {}} {nfet_01v8_lvt 0.35 10 drawn}} {
        catch {spice::deck reduced fs 85 [list $device]} message
        set message
    }
} -result {{width '0.42x' is not a size in um} {device 1 is 'nfet_01v8_lvt 0.35 10 drawn', not {device length width diffusion points}}}

test tables-9.8 {a point name used twice in one deck fails} -body {
    spice::deck reduced fs 85 [list [list nfet_01v8_lvt 0.35 10 drawn [list [list p $junction none 0]]] \
        [list nfet_01v8_lvt 0.35 10 none [list [list p $junction none 0]]]]
} -returnCodes error -result {point p appears twice}

# T-2: tables of a narrow device, from sweeps run here with -w 0.42

set narrow_p [file join $scratch narrow_p tables]
set narrow_n [file join $scratch narrow_n tables]

test tables-10.1 {T-2: the -w 0.42 tables hold W 0.42 um and the standard table W 10 um} -body {
    spice::wait narrow_p
    spice::wait narrow_n
    lmap spec [list [list pfet_01v8_lvt fs 85 0.42 $narrow_p] [list nfet_01v8_lvt fs -40 0.42 $narrow_n] \
            [list pfet_01v8_lvt fs 85 "" ""]] {
        lassign $spec device corner temp width out
        set handle [table_handle $device 0.35 $corner $temp $width $out]
        set value [empis::table::property $handle w_um]
        empis::table::free $handle
        set value
    }
} -result {0.42 0.42 10}

test tables-10.2 {T-2: PMOS leakage of a 0.42 um device (fs, 85 C, VSG 0, VBS 0, 1.3 V) from the -w 0.42 table is within 5 %} -body {
    spice::wait narrow_p
    compare "ioff_1v3 pfet W 0.42 um, fs 85 C" [table_figure pfet_01v8_lvt fs 85 ioff_1v3_a_um $p_narrow_1v3 0.35 0.42 $narrow_p] \
        [expr {-[spice::current_a_um [spice::result hot] leak_narrow d]}] 0.05
} -result 1

test tables-10.3 {T-2: the W 10 um table scaled to 0.42 um misses the 0.42 um run by more than a factor of 2} -body {
    set standard [table_figure pfet_01v8_lvt fs 85 ioff_1v3_a_um $p_narrow_1v3]
    set run [expr {-[spice::current_a_um [spice::result hot] leak_narrow d]}]
    apart "ioff_1v3 pfet, W 10 um table times 0.42 um against the 0.42 um run (A)" \
        [expr {0.42 * $standard}] [expr {0.42 * $run}] 2
} -result 1

test tables-10.4 {T-2: twice and half the -w 0.42 table leakage fall outside 5 %} -body {
    spice::wait narrow_p
    doubled_and_halved [table_figure pfet_01v8_lvt fs 85 ioff_1v3_a_um $p_narrow_1v3 0.35 0.42 $narrow_p] \
        [expr {-[spice::current_a_um [spice::result hot] leak_narrow d]}] 0.05
} -result {0 0}

test tables-10.5 {T-2: NMOS Ron of a 0.42 um device (fs, -40 C, VGS 0.7 V, VSB 0) from the -w 0.42 table is within 5 %} -body {
    spice::wait narrow_n
    compare "Ron nfet W 0.42 um, fs -40 C" [table_figure nfet_01v8_lvt fs -40 ron_ohm_um $narrow_on 0.35 0.42 $narrow_n] \
        [spice::ron_ohm_um [spice::result cold] ron_narrow] 0.05
} -result 1

test tables-10.6 {T-2: twice and half that Ron, and the W 10 um table's Ron, fall outside 5 %} -body {
    spice::wait narrow_n
    set reference [spice::ron_ohm_um [spice::result cold] ron_narrow]
    concat \
        [doubled_and_halved [table_figure nfet_01v8_lvt fs -40 ron_ohm_um $narrow_on 0.35 0.42 $narrow_n] $reference 0.05] \
        [compare "Ron nfet, W 10 um table against the 0.42 um run" [table_figure nfet_01v8_lvt fs -40 ron_ohm_um $narrow_on] \
            $reference 0.05]
} -result {0 0 0}

# T-3: junction leakage with the channel off, nfet_01v8_lvt at fs and 85 C

test tables-11.1 {T-3: NMOS leakage at VGS -0.7 V, VSB 0, 0.7 V (fs, 85 C) is within 5 % of a run with the same diffusion} -body {
    set result [spice::result hot]
    spice::report_split "nfet VGS -0.7 V, fs 85 C" [spice::leakage_split $result junction]
    compare "ioff_0v7 nfet VGS -0.7 V, fs 85 C" [table_figure nfet_01v8_lvt fs 85 ioff_0v7_a_um $junction] \
        [spice::current_a_um $result junction d] 0.05
} -result 1

test tables-11.2 {T-3: a run with ad, as, pd and ps at 0 differs from the table by more than a factor of 2} -body {
    apart "ioff_0v7 nfet VGS -0.7 V, fs 85 C, run without diffusion" \
        [table_figure nfet_01v8_lvt fs 85 ioff_0v7_a_um $junction] [spice::current_a_um [spice::result hot] junction_bare d] 2
} -result 1

test tables-11.3 {T-3: twice and half the junction leakage fall outside 5 %} -body {
    doubled_and_halved [table_figure nfet_01v8_lvt fs 85 ioff_0v7_a_um $junction] \
        [spice::current_a_um [spice::result hot] junction d] 0.05
} -result {0 0}

# T-4: the main switch in hold at ff and 85 C, gate 0, input side 0.1 V
# (the source), top plate 0.35 V, so VGS -0.1 V, VSB 0.1 V and 0.25 V across

test tables-12.1 {T-4: nfet_03v3_nvt L 0.9 um hold leakage from ioff_0v25 is within 5 %} -body {
    set result [spice::result fast]
    spice::report_split "nfet_03v3_nvt hold, ff 85 C" [spice::leakage_split $result hold_native]
    compare "ioff_0v25 nfet_03v3_nvt hold, ff 85 C" [table_figure nfet_03v3_nvt ff 85 ioff_0v25_a_um $hold_vcm 0.9] \
        [spice::current_a_um $result hold_native d] 0.05
} -result 1

test tables-12.2 {T-4: nfet_01v8_lvt L 0.35 um hold leakage from ioff_0v25 is within 5 %} -body {
    set result [spice::result fast]
    spice::report_split "nfet_01v8_lvt hold, ff 85 C" [spice::leakage_split $result hold_lvt]
    compare "ioff_0v25 nfet_01v8_lvt hold, ff 85 C" [table_figure nfet_01v8_lvt ff 85 ioff_0v25_a_um $hold_vcm] \
        [spice::current_a_um $result hold_lvt d] 0.05
} -result 1

test tables-12.3 {T-4: nfet_01v8_lvt leakage at 1.4 V (ff, 85 C, VGS 0, VSB 0) from ioff_1v4 is within 5 %} -body {
    set result [spice::result fast]
    spice::report_split "nfet_01v8_lvt VGS 0 at 1.4 V, ff 85 C" [spice::leakage_split $result leak_1v4]
    compare "ioff_1v4 nfet_01v8_lvt VGS 0, ff 85 C" [table_figure nfet_01v8_lvt ff 85 ioff_1v4_a_um $edge_1v4] \
        [spice::current_a_um $result leak_1v4 d] 0.05
} -result 1

test tables-12.4 {T-4: twice and half of each of the three leakages fall outside 5 %} -body {
    set result [spice::result fast]
    concat \
        [doubled_and_halved [table_figure nfet_03v3_nvt ff 85 ioff_0v25_a_um $hold_vcm 0.9] [spice::current_a_um $result hold_native d] 0.05] \
        [doubled_and_halved [table_figure nfet_01v8_lvt ff 85 ioff_0v25_a_um $hold_vcm] [spice::current_a_um $result hold_lvt d] 0.05] \
        [doubled_and_halved [table_figure nfet_01v8_lvt ff 85 ioff_1v4_a_um $edge_1v4] [spice::current_a_um $result leak_1v4 d] 0.05]
} -result {0 0 0 0 0 0}

test tables-12.5 {T-4: the table read with the top plate as the source falls outside 5 % for both devices} -body {
    set result [spice::result fast]
    list \
        [compare "ioff_0v25 nfet_03v3_nvt, source at 0.35 V" [table_at_length nfet_03v3_nvt 0.9 ff 85 ioff_0v25_a_um 0.35 -0.35 0.35] \
            [spice::current_a_um $result hold_native d] 0.05] \
        [compare "ioff_0v25 nfet_01v8_lvt, source at 0.35 V" [table_at_length nfet_01v8_lvt 0.35 ff 85 ioff_0v25_a_um 0.35 -0.35 0.35] \
            [spice::current_a_um $result hold_lvt d] 0.05]
} -result {0 0}

test tables-12.6 {T-4: the 0.7 V column in place of the 0.25 V column falls outside 5 % for both devices} -body {
    set result [spice::result fast]
    list \
        [compare "ioff_0v7 against the nfet_03v3_nvt hold run" [table_figure nfet_03v3_nvt ff 85 ioff_0v7_a_um $hold_vcm 0.9] \
            [spice::current_a_um $result hold_native d] 0.05] \
        [compare "ioff_0v7 against the nfet_01v8_lvt hold run" [table_figure nfet_01v8_lvt ff 85 ioff_0v7_a_um $hold_vcm] \
            [spice::current_a_um $result hold_lvt d] 0.05]
} -result {0 0}

finish

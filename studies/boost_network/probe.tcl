# Supply current of each device and the end-of-track delay chain, from the boost testbench
#
#   tclsh studies/boost_network/probe.tcl -process fs -temp 85 -cap low -netlist FILE -out DIR
#
# FILE is the extracted netlist that signoff leaves in build/signoff/NAME/netlists,
# or the schematic netlist. Each device with a terminal on VDD gets its own 0 V
# source, so its current is read on its own.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root benches wrdata.tcl]

proc usage {message} {
    puts stderr "probe: $message"
    puts stderr "usage: tclsh probe.tcl -process tt|ss|ff|sf|fs -temp C -cap low|nom|high -netlist FILE -out DIR"
    exit 2
}

# options
array set option {-process tt -temp 27 -cap nom -netlist "" -out "" -vdd 0.7}
foreach {name value} $argv {
    if {![info exists option($name)]} {
        usage "unknown option '$name'"
    }
    set option($name) $value
}
if {$option(-process) ni {tt ss ff sf fs}} {
    usage "unknown process '$option(-process)'"
}
if {$option(-cap) ni {low nom high}} {
    usage "unknown capacitor corner '$option(-cap)'"
}
if {![string is double -strict $option(-temp)]} {
    usage "temperature '$option(-temp)' is not a number"
}
if {$option(-netlist) eq "" || ![file isfile $option(-netlist)]} {
    usage "no netlist '$option(-netlist)'"
}
if {$option(-out) eq ""} {
    usage "no -out folder"
}
set bench [file join $root build benches boost.spice]
if {![file isfile $bench]} {
    usage "no $bench; run make benches"
}

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# netlist with an ammeter on the VDD terminals of each device
set lines {}
set meters {}
foreach line [split [slurp $option(-netlist)] \n] {
    set words [regexp -all -inline {\S+} $line]
    set model [lsearch -glob $words sky130_fd_pr__*]
    if {[string match -nocase x* [lindex $words 0]] && $model > 0 \
            && [lsearch -exact [lrange $words 1 $model-1] VDD] >= 0} {
        set name [string tolower [lindex $words 0]]
        set node "vdd_$name"
        set terminals [lmap word [lrange $words 1 $model-1] {expr {$word eq "VDD" ? $node : $word}}]
        lappend lines [join [list [lindex $words 0] {*}$terminals {*}[lrange $words $model end]]]
        lappend lines "vam_$name VDD $node 0"
        regexp {\mw=([0-9.eE+-]+)} $line -> width
        regexp {\ml=([0-9.eE+-]+)} $line -> length
        lappend meters $name [list [lindex $words $model] [lrange $words 1 $model-1] $width $length]
    } else {
        lappend lines $line
    }
}
if {[llength $meters] == 0} {
    usage "$option(-netlist): no device on VDD"
}

# deck: the boost testbench body with this corner's models
set models [file join $env(PDK_ROOT) sky130A libs.tech combined continuous]
set body {}
set keep 1
foreach line [lrange [split [slurp $bench] \n] 1 end] {
    if {[string match -nocase .control* $line]} {
        set keep 0
    }
    if {$keep && ![string match -nocase .end $line]} {
        lappend body $line
    }
    if {[string match -nocase .endc* $line]} {
        set keep 1
    }
}
set probes {p1b p1b2 cdb cdt gb ph1db tgc ph2b gp gn cbtp cbtn rchp rchn}
set saves [concat [lmap node $probes {format "v(xdut.%s)" $node}] [lmap {name info} $meters {format "i(v.xdut.vam_%s)" $name}]]
file mkdir $option(-out)
set deck [open [file join $option(-out) probe.spice] w]
puts $deck "* boost network probe, $option(-process) $option(-temp) C, capacitors $option(-cap)"
puts $deck ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"
foreach file [list parameters_fet_$option(-process) parameters_res_$option(-cap) parameters_cap_$option(-cap) \
        models_global models_fet models_diodes models_capacitors models_resistors] {
    puts $deck ".include $models/$file.spice"
}
puts $deck ".temp $option(-temp)"
puts $deck ".option reltol=1e-4"
puts $deck [string map [list ".param vdd=0.7" ".param vdd=$option(-vdd)"] [join $body \n]]
puts $deck [join $lines \n]
puts $deck ".control
set num_threads=1
option method=gear rshunt=1e12
tran 0.25n 20u 0 0.25n
set wr_singlescale
set wr_vecnames
wrdata probe.dat v(ph1) v(ph2) v(inp) v(inn) i(vdd) [join $saves]
.endc
.end"
close $deck
set init [open [file join $option(-out) .spiceinit] w]
puts $init "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
close $init

set started [clock milliseconds]
if {[catch {exec sh -c "cd '$option(-out)' && ngspice -b probe.spice > probe.out 2>&1"} message]} {
    puts stderr "probe: ngspice failed, see [file join $option(-out) probe.out]"
    exit 1
}
set seconds [expr {([clock milliseconds] - $started) / 1000.0}]

# read back
set columns [concat time {v(ph1) v(ph2) v(inp) v(inn) i(vdd)} $saves]
set record [wrdata::read [file join $option(-out) probe.dat] $columns]
set time [dict get $record time]
set period 250e-9
set start [expr {16 * $period}]
set stop [expr {80 * $period}]

# Average current drawn from VDD: the supply's own current is negative when it delivers, an
# ammeter's positive
proc average {record column from to} {
    set time [dict get $record time]
    set sign [expr {$column eq "i(vdd)" ? -1 : 1}]
    set values [lmap value [dict get $record $column] {expr {$sign * $value}}]
    expr {1e6 * [wrdata::integral $time $values $from $to] / ($to - $from)}
}

# Crossing time in ns after edge, or - where there is none
proc mark {label at edge} {
    format "%s %s" $label [expr {$at eq "" ? "-" : [format %.2f [expr {($at - $edge) * 1e9}]]}]
}

set pin [average $record i(vdd) $start $stop]
puts [format "boost probe: %s %s C, capacitors %s, %.0f s of ngspice" $option(-process) $option(-temp) $option(-cap) $seconds]
puts [format "VDD pin: %.3f uA net, %.3f uA drawn" $pin \
    [expr {1e6 * [wrdata::positive_integral $time [lmap v [dict get $record i(vdd)] {expr {-$v}}] $start $stop] / ($stop - $start)}]]

# supply current of each device, whole window and per phase over periods 16 to 79
puts [format "%-8s %-28s %-30s %6s %5s %9s %9s %9s" device model terminals w_um l_um iavg_ua track_ua hold_ua]
set rows {}
set sum 0.0
foreach {name info} $meters {
    lassign $info model terminals width length
    set column "i(v.xdut.vam_$name)"
    set whole [average $record $column $start $stop]
    set track 0.0
    set hold 0.0
    for {set k 16} {$k < 80} {incr k} {
        set begin [expr {$k * $period}]
        set track [expr {$track + [average $record $column $begin [expr {$begin + 117e-9}]] / 64.0}]
        set hold [expr {$hold + [average $record $column [expr {$begin + 117e-9}] [expr {$begin + $period}]] / 64.0}]
    }
    set sum [expr {$sum + $whole}]
    lappend rows [list $name [string map {sky130_fd_pr__ ""} $model] [join $terminals ,] $width $length $whole $track $hold]
}
foreach row [lsort -real -decreasing -index 5 $rows] {
    puts [format "%-8s %-28s %-30s %6.2f %5.2f %9.4f %9.4f %9.4f" {*}$row]
}
puts [format "sum of the devices %.3f uA; the rest is wiring capacitance to VDD" $sum]

# The wiring capacitance to VDD carries no average current, so the devices must add up to the pin.
if {abs($sum - $pin) > 0.01 * abs($pin) + 0.005} {
    puts stderr [format "probe: the devices add up to %.4f uA against %.4f uA at the VDD pin" $sum $pin]
    exit 1
}

# end-of-track chain in the first and last ramp periods, ns after PH1 falls through VDD/2
set half [expr {$option(-vdd) / 2.0}]
foreach k {16 79} {
    set begin [expr {$k * $period}]
    set finish [expr {$begin + $period}]
    set edge [wrdata::crossing $time [dict get $record v(ph1)] $half fall $begin $finish]
    set marks {}
    foreach {label column level direction} {
        P1B v(xdut.p1b) half rise  P1B2 v(xdut.p1b2) half rise  CDB v(xdut.cdb) half fall
        TGC v(xdut.tgc) half rise  bottom-off v(xdut.gb) 0.75 fall  PH1DB v(xdut.ph1db) half rise
        PH2 v(ph2) half rise} {
        set level [expr {$level eq "half" ? $half : $level}]
        set at [wrdata::crossing $time [dict get $record $column] $level $direction $edge $finish]
        lappend marks [mark $label $at $edge]
    }
    foreach gate {gp gn} source {v(inp) v(inn)} {
        set vgs [lmap g [dict get $record v(xdut.$gate)] s [dict get $record $source] {expr {$g - $s}}]
        set at [wrdata::crossing $time $vgs 0.4 fall $edge $finish]
        lappend marks [mark $gate-off $at $edge]
    }
    puts "period $k, ns after PH1 falls: [join $marks {, }]"
}

# start-of-track chain, ns after PH1 rises through VDD/2
foreach k {16 79} {
    set begin [expr {$k * $period}]
    set edge [wrdata::crossing $time [dict get $record v(ph1)] $half rise [expr {$begin - 5e-9}] [expr {$begin + 5e-9}]]
    set marks {}
    foreach {label column level direction} {
        PH2-fall v(ph2) half fall  PH2B v(xdut.ph2b) half rise  RCHP-off v(xdut.rchp) 0.4 fall
        P1B v(xdut.p1b) half fall  P1B2 v(xdut.p1b2) half fall  CDB v(xdut.cdb) half rise
        TGC v(xdut.tgc) half fall  GB-0.4 v(xdut.gb) 0.4 rise  GB-1.0 v(xdut.gb) 1.0 rise
        PH1DB v(xdut.ph1db) half fall} {
        set level [expr {$level eq "half" ? $half : $level}]
        set at [wrdata::crossing $time [dict get $record $column] $level $direction [expr {$begin - 20e-9}] [expr {$begin + 120e-9}]]
        lappend marks [mark $label $at $edge]
    }
    set vgs [lmap g [dict get $record v(xdut.gp)] s [dict get $record v(inp)] {expr {$g - $s}}]
    foreach level {0.4 0.55} {
        set at [wrdata::crossing $time $vgs $level rise $edge [expr {$begin + 120e-9}]]
        lappend marks [mark gp-vgs-$level $at $edge]
    }
    puts "period $k, ns after PH1 rises: [join $marks {, }]"
}

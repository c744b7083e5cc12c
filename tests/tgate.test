# Transmission-gate Ron from the device tables against a direct ngspice sweep
source [file join [file dirname [file normalize [info script]]] records.tcl]
source [file join $root studies device_tables tgate_direct.tcl]

set tables [file join $root build tables]

# The slowest corner comes from the tables, and both corners run at once in
# one ngspice process each, because each loads the full .lib section.
set slowest {}
set direct {}
set failure ""
if {[catch {
    set slowest [study::slowest_tgate $tables $empis::kit::corners $empis::kit::temperatures 0.7]
    set points [list {tt 27} [lrange $slowest 0 1]]
    set direct [study::tgate_direct [file join $scratch runs] $points]
} message]} {
    set failure $message
}

# Points of a comparison outside the tolerance
proc outside {rows} {
    set missed {}
    foreach row $rows {
        lassign $row vin table reference error inside
        if {!$inside} {
            lappend missed $vin
        }
    }
    return $missed
}

test tgate-1.1 {the slowest corner of the gate at 0.7 V is ss at -40 C} -body {
    lrange $slowest 0 1
} -result {ss -40}

test tgate-1.2 {the direct sweeps ran at tt 27 C and at the slowest corner} -body {
    list $failure [dict size $direct]
} -result {{} 2}

# table against direct at the five inputs of each supply
foreach point [list {tt 27} [lrange $slowest 0 1]] {
    lassign $point corner temp
    foreach vdd [dict keys $study::tgate_checks] {
        foreach vin [dict get $study::tgate_checks $vdd] {
            test tgate-2.[incr case] "$corner $temp C, $vdd V supply, vin $vin V: table Ron within 5 % of the direct sweep" -body {
                set table [study::tgate_table_points $tables $corner $temp $vdd]
                set index [lsearch -exact [dict get $study::tgate_checks $vdd] $vin]
                set row [lindex [study::compare [lrange $table [expr {2 * $index}] [expr {2 * $index + 1}]] \
                    [dict get $direct $point $vdd] $study::tgate_tolerance] 0]
                lassign $row vin ron reference error inside
                puts [format "%s %s C, %s V, vin %s: table %.5g ohm, direct %.5g ohm, error %+.2f %%" \
                    $corner $temp $vdd $vin $ron $reference [expr {100 * $error}]]
                set inside
            } -result 1
        }
    }
}

# wrong table curves must miss
set wn $study::tgate_wn
set wp $study::tgate_wp

# NMOS and PMOS tables at tt 27 C, loaded once
proc typical {} {
    if {![info exists ::typical]} {
        set ::typical [list \
            [study::table $::tables nfet_01v8_lvt $study::tgate_length tt 27] \
            [study::table $::tables pfet_01v8_lvt $study::tgate_length tt 27]]
    }
    return $::typical
}

foreach vdd [dict keys $study::tgate_checks] {
    set inputs [dict get $study::tgate_checks $vdd]

    test tgate-3.[incr wrong] "$vdd V: a curve with the NMOS and PMOS tables swapped misses" -body {
        lassign [typical] nfet pfet
        set curve [study::tgate_curve $pfet $nfet $vdd $wn $wp $inputs]
        expr {[llength [outside [study::compare $curve [dict get $direct {tt 27} $vdd] $study::tgate_tolerance]]] > 0}
    } -result 1

    test tgate-3.[incr wrong] "$vdd V: a curve with the PMOS at half its width misses" -body {
        lassign [typical] nfet pfet
        set curve [study::tgate_curve $nfet $pfet $vdd $wn [expr {$wp / 2.0}] $inputs]
        expr {[llength [outside [study::compare $curve [dict get $direct {tt 27} $vdd] $study::tgate_tolerance]]] > 0}
    } -result 1

    test tgate-3.[incr wrong] "$vdd V: a curve with the NMOS at twice its width misses" -body {
        lassign [typical] nfet pfet
        set curve [study::tgate_curve $nfet $pfet $vdd [expr {2.0 * $wn}] $wp $inputs]
        expr {[llength [outside [study::compare $curve [dict get $direct {tt 27} $vdd] $study::tgate_tolerance]]] > 0}
    } -result 1

    test tgate-3.[incr wrong] "$vdd V: the right curve misses nowhere" -body {
        lassign [typical] nfet pfet
        set curve [study::tgate_curve $nfet $pfet $vdd $wn $wp $inputs]
        outside [study::compare $curve [dict get $direct {tt 27} $vdd] $study::tgate_tolerance]
    } -result {}
}

# parser of the direct log

test tgate-4.1 {a log that stops before its end fails} -body {
    study::tgate_parse "tgate input 1.0 0 0.01\ntgate ron 1.0 300 310\n"
} -returnCodes error -result {the deck stopped before its last line}

test tgate-4.2 {a log with a garbled Ron fails} -body {
    study::tgate_parse "tgate input 1.0 0 0.01\ntgate ron 1.0 300 3l0\ntgate done\n"
} -returnCodes error -result {tgate ron at 1.0 V has '3l0'}

test tgate-4.3 {a log short of points fails} -body {
    set inputs [study::inputs 0 1.0 0.01]
    set log "tgate input 1.0 [lrange $inputs 0 end-1]\ntgate ron 1.0 [lrepeat 100 300]\n"
    append log "tgate input 0.7 [study::inputs 0 0.7 0.01]\ntgate ron 0.7 [lrepeat 71 300]\ntgate done\n"
    study::tgate_parse $log
} -returnCodes error -result {the sweep at 1.0 V has 100 points, not 101}

test tgate-4.4 {a log without the 0.7 V sweep fails} -body {
    study::tgate_parse "tgate input 1.0 [study::inputs 0 1.0 0.01]\ntgate ron 1.0 [lrepeat 101 300]\ntgate done\n"
} -returnCodes error -result {no input record at 0.7 V}

test tgate-4.5 {an ngspice error line fails the run} -setup {
    set folder [file join $scratch errors]
    file mkdir $folder
    set channel [open |[list sh -c {echo "Error: unknown subckt: xn" > "$1/ngspice.log"} x $folder] r]
} -body {
    study::spice_finish $channel $folder
} -returnCodes error -match glob -result {ngspice: Error: unknown subckt: xn*}

test tgate-4.6 {every device of the gate deck has the drawn diffusion of the sweep} -body {
    set sizes {}
    foreach line [split [study::tgate_deck tt 27] \n] {
        if {[string match X* $line]} {
            lappend sizes [join [lrange [split $line] 6 end]]
        }
    }
    list [llength $sizes] [lsort -unique $sizes]
} -result [list 4 [list [study::size 10 0.35] [study::size 20 0.35]]]

finish

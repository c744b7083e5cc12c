# Synthetic bench records and a runner for the post-processor tests
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set period 250e-9

# Values a caller left in the environment would change what the scripts read.
unset -nocomplain env(SIGNOFF_DIR) env(SIGNOFF_VDD)

# scratch folder
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    empis-[file rootname [file tail [info script]]]-[pid]]
file mkdir $scratch
configure {*}$argv -tmpdir $scratch

proc finish {} {
    file delete -force $::scratch
    cleanupTests
}

# Run a bench script and return {exit stdout stderr}
proc run_bench {script args} {
    set out [file join $::scratch stdout.txt]
    set err [file join $::scratch stderr.txt]
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $::root benches $script] {*}$args >$out 2>$err} message options]} {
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

# Figure from a run's stdout
proc figure {result name} {
    if {![regexp -line "^$name = (\\S+)\$" [lindex $result 1] -> value]} {
        error "no $name in: [lindex $result 1]"
    }
    return $value
}

# A failed run: non-zero exit, nothing on stdout, a message matching pattern
proc refused {result pattern} {
    lassign $result status out err
    list [expr {$status != 0}] $out [regexp -- $pattern $err]
}

proc close_to {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc write_file {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# One row per clock period, value from a list
proc write_clocked {name values} {
    set text "time sample\n"
    set row 0
    foreach value $values {
        append text [format " %.8e  %.12e\n" [expr {$row * $::period}] $value]
        incr row
    }
    return [write_file $name $text]
}

# A tone in bin 5 with harmonics given as {order dBc ...} and other bins as
# {bin dBc ...}, 1040 rows with junk in the settling rows
proc tone_record {name harmonics {spurs {}} {rows 1040} {amplitude 0.5}} {
    set points 1024
    set pi [expr {acos(-1.0)}]
    set values {}
    for {set row 0} {$row < $rows} {incr row} {
        if {$row < $rows - $points} {
            lappend values 0.9
            continue
        }
        set phase [expr {2.0 * $pi * 5 * $row / $points}]
        set value [expr {0.01 + $amplitude * sin($phase + 0.3)}]
        foreach {order level} $harmonics {
            set value [expr {$value + $amplitude * 10 ** ($level / 20.0) * sin($order * $phase + 0.1 * $order)}]
        }
        foreach {bin level} $spurs {
            set value [expr {$value + $amplitude * 10 ** ($level / 20.0) * cos(2.0 * $pi * $bin * $row / $points)}]
        }
        lappend values $value
    }
    return [write_clocked $name $values]
}

# Settle record: s0 up to row 8, s1 at row 9 and sref from row 10, then s0b up
# to row 24, s1b at row 25 and srefb from row 26. Beside it goes the edge
# record (NAME_edge.dat), whose options are the signed residuals at the end of
# track in percent of the input (-top, -bottom), the residual once GB starts to
# fall (-kick, plus -offset volts in every period), where GB - VCM falls through
# 0.4 V (-opening, ns after the end of track at -track_end ns, empty for never)
# and the differential input step.
proc settle_record {name s0 s1 sref s0b s1b srefb {rows 40} args} {
    set values {}
    for {set row 0} {$row < $rows} {incr row} {
        lappend values [expr {$row <= 8 ? $s0 : $row == 9 ? $s1 : $row <= 17 ? $sref :
            $row <= 24 ? $s0b : $row == 25 ? $s1b : $srefb}]
    }
    set path [write_clocked $name $values]
    edge_record "[file rootname $name]_edge[file extension $name]" {*}$args
    return $path
}

proc edge_record {name args} {
    set options [dict merge [dict create -top 0.0 -bottom 0.0 -kick 0.0 -offset 0.0 -opening 1.93 -input 0.5 \
        -periods 34 -track_end 115.0 -period $::period] $args]
    dict with options {}
    set ns 1e-9
    set period ${-period}
    set track_end ${-track_end}
    set times {}
    set waves {input {} residual {} opening {}}
    set step_up [expr {7.72 * $period}]
    set step_back [expr {16.72 * $period}]
    set step_down [expr {23.72 * $period}]
    for {set k 0} {$k < ${-periods}} {incr k} {
        set start [expr {$k * $period}]
        for {set offset 0.0} {$offset * $ns < $period} {set offset [expr {$offset + 1.0}]} {
            lappend times [expr {$start + $offset * $ns}]
        }
        set at [expr {$start + $track_end * $ns}]
        set tracked [expr {$at > $step_down ? -${-input} : $at > $step_up && $at < $step_back ? ${-input} : 0.0}]
        set end [expr {$k == 8 ? ${-top} : $k == 24 ? ${-bottom} : 0.0}]
        set kick [expr {$k == 8 || $k == 24 ? ${-kick} : 0.0}]
        set window [lmap offset {-15 0 1 10 11} {expr {$start + ($track_end + $offset) * $ns}}]
        dict lappend waves residual \
            [lindex $window 0] [expr {$end * $tracked / 100.0}] [lindex $window 1] [expr {$end * $tracked / 100.0}] \
            [lindex $window 2] [expr {$kick * $tracked / 100.0 + ${-offset}}] \
            [lindex $window 3] [expr {$kick * $tracked / 100.0 + ${-offset}}] \
            [lindex $window 4] 0.0
        if {${-opening} eq ""} {
            dict lappend waves opening [expr {$start + $ns}] 1.05
        } else {
            set fall [expr {$start + ($track_end + ${-opening} - 0.93) * $ns}]
            dict lappend waves opening [expr {$start + $ns}] 1.05 $fall 1.05 [expr {$fall + 2 * $ns}] -0.35 \
                [expr {$start + $period - 2 * $ns}] -0.35
        }
    }
    set stop [expr {${-periods} * $period}]
    lappend times $stop
    dict lappend waves input 0.0 0.0 $step_up 0.0 [expr {$step_up + $ns}] ${-input} \
        $step_back ${-input} [expr {$step_back + $ns}] 0.0 $step_down 0.0 [expr {$step_down + $ns}] [expr {-${-input}}]
    set columns [dict create time $times]
    foreach column {residual opening input} {
        dict set columns $column [pwl [dict get $waves $column] $times]
    }
    return [write_columns $name $columns]
}

# Piecewise-linear value of points {t v t v ...} at sorted times
proc pwl {points times} {
    set count [expr {[llength $points] / 2}]
    set index 0
    set values {}
    foreach time $times {
        while {$index < $count - 1 && [lindex $points [expr {2 * $index + 2}]] <= $time} {
            incr index
        }
        lassign [lrange $points [expr {2 * $index}] [expr {2 * $index + 3}]] t0 v0 t1 v1
        if {$index == $count - 1 || $time <= $t0} {
            lappend values $v0
        } else {
            lappend values [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
    }
    return $values
}

# Boost record of 80 periods. Event times are in ns from the start of a
# period and land exactly on a row, so each crossing reads back exactly.
# The settings keys are vgs_p vgs_n bottom_off main_off_p main_off_n
# recharge_on_p recharge_on_n recharge_off_p recharge_off_n connect_p
# connect_n connect_off_p connect_off_n helper current duty back. connect_off_p
# and connect_off_n are where the connect path of a half starts to turn off
# after track, and may lie past the period end. helper is where GB takes the helper
# NMOS of both halves across 0.4 V, back a current pushed into VDD from 200 ns
# to 210 ns, and again_bottom, again_p, again_n, again_rp and again_rn, where
# set, the times at which a switch turns on again for 0.3 ns. The changes
# {period {key value ...} ...} apply to single periods.
proc boost_record {name {settings {}} {changes {}} {fill 10.0}} {
    set base [dict create vgs_p 0.65 vgs_n 0.65 bottom_off 117.0 main_off_p 119.0 main_off_n 119.0 \
        recharge_on_p 128.0 recharge_on_n 128.0 recharge_off_p 243.0 recharge_off_n 243.0 \
        connect_p 2.0 connect_n 2.0 connect_off_p 116.6 connect_off_n 116.6 helper 4.0 current 8e-6 duty 62.5 back 0.0 \
        again_bottom {} again_p {} again_n {} again_rp {} again_rn {}]
    set base [dict merge $base $settings]
    set vdd 0.7
    set periods 80
    foreach signal {ph1 ph2 bottom dp dn cp cn rp rn ivdd tgc} {
        set wave($signal) {}
    }
    set times {}

    for {set k 0} {$k < $periods} {incr k} {
        set s [dict merge $base [expr {[dict exists $changes $k] ? [dict get $changes $k] : {}}]]
        dict with s {}
        set at [list apply {{k offset} {expr {$k * 250e-9 + $offset * 1e-9}}} $k]

        lappend wave(ph1) {*}[list [{*}$at 0] 0 [{*}$at 1] $vdd [{*}$at 115] $vdd [{*}$at 116] 0]
        lappend wave(ph2) {*}[list [{*}$at 125] 0 [{*}$at 126] $vdd [{*}$at 240] $vdd [{*}$at 241] 0]
        lappend wave(tgc) {*}[list [{*}$at 0.2] 0.7 [{*}$at 0.8] 0.0 [{*}$at 116] 0.0 [{*}$at 116.6] 0.7]
        # Before Cb is connected the lower helper terminal is CBT at -0.3 V, so
        # the helper crosses 0.4 V where GB passes 0.1 V.
        lappend wave(bottom) {*}[list [{*}$at [expr {$helper - 0.4}]] -1.05 [{*}$at $helper] -0.25 \
            [{*}$at [expr {$helper + 0.3}]] 1.0 \
            [{*}$at [expr {$bottom_off - 0.2}]] 1.0 [{*}$at $bottom_off] 0.4 [{*}$at [expr {$bottom_off + 0.3}]] -1.05]
        if {$again_bottom ne ""} {
            lappend wave(bottom) {*}[pulse $at $again_bottom -1.05 0.5]
        }
        foreach half {p n} {
            set connect [set connect_$half]
            set connect_off [set connect_off_$half]
            set main_off [set main_off_$half]
            set vgs [set vgs_$half]
            lappend wave(c$half) {*}[list [{*}$at [expr {$connect - 0.3}]] -0.3 [{*}$at $connect] 0.4 \
                [{*}$at [expr {$connect + 0.2}]] 1.0 [{*}$at $connect_off] 1.0 [{*}$at [expr {$connect_off + 0.6}]] -0.3]
            lappend wave(d$half) {*}[list [{*}$at [expr {$connect + 0.3}]] -0.3 [{*}$at [expr {$connect + 1.0}]] $vgs \
                [{*}$at [expr {$main_off - 0.2}]] $vgs [{*}$at $main_off] [expr {min($vgs, 0.4)}] \
                [{*}$at [expr {$main_off + 0.3}]] -0.3]
            if {[set again_$half] ne ""} {
                lappend wave(d$half) {*}[pulse $at [set again_$half] -0.3 0.5]
            }
            set on [set recharge_on_$half]
            set off [set recharge_off_$half]
            lappend wave(r$half) {*}[list [{*}$at [expr {$on - 0.3}]] 0.0 [{*}$at $on] 0.4 [{*}$at [expr {$on + 0.2}]] 1.4 \
                [{*}$at [expr {$off - 0.2}]] 1.4 [{*}$at $off] 0.4 [{*}$at [expr {$off + 0.3}]] 0.0]
            if {[set again_r$half] ne ""} {
                lappend wave(r$half) {*}[pulse $at [set again_r$half] 0.0 0.5]
            }
        }
        lappend wave(ivdd) {*}[list [{*}$at 0] 0.0 [{*}$at 0.01] [expr {-$current}] \
            [{*}$at $duty] [expr {-$current}] [{*}$at [expr {$duty + 0.01}]] 0.0]
        if {$back != 0.0} {
            lappend wave(ivdd) {*}[list [{*}$at 200] 0.0 [{*}$at 200.01] $back [{*}$at 210] $back [{*}$at 210.01] 0.0]
        }
        for {set offset 0.0} {$offset < 250.0} {set offset [expr {$offset + $fill}]} {
            lappend times [{*}$at $offset]
        }
    }
    set stop [expr {$periods * 250e-9}]
    foreach signal [array names wave] {
        lappend wave($signal) $stop [lindex $wave($signal) end]
        foreach {time value} $wave($signal) {
            if {$time <= $stop} {
                lappend times $time
            }
        }
    }
    set times [lsort -real -unique $times]

    set ramp [list 0.0 0.1 [expr {16 * 250e-9}] 0.1 $stop 0.6]
    set inp [pwl $ramp $times]
    set inn [lmap value $inp {expr {0.7 - $value}}]
    set tgc [pwl $wave(tgc) $times]
    set columns [dict create time $times ph1 [pwl $wave(ph1) $times] ph2 [pwl $wave(ph2) $times] \
        gb [lmap value [pwl [lsort -stride 2 -real $wave(bottom)] $times] {expr {0.35 + $value}}] \
        vcm [lrepeat [llength $times] 0.35] inp $inp inn $inn \
        gp [lmap value [pwl $wave(dp) $times] source $inp {expr {$source + $value}}] \
        gn [lmap value [pwl $wave(dn) $times] source $inn {expr {$source + $value}}] \
        cbtp [lmap value [pwl [lsort -stride 2 -real $wave(cp)] $times] gate $tgc {expr {$gate + $value}}] \
        cbtn [lmap value [pwl [lsort -stride 2 -real $wave(cn)] $times] gate $tgc {expr {$gate + $value}}] \
        tgc $tgc rchp [pwl $wave(rp) $times] rchn [pwl $wave(rn) $times] ivdd [pwl $wave(ivdd) $times]]
    return [write_columns $name $columns]
}

# A 0.3 ns excursion from low to high and back, at offset ns into the period
proc pulse {at offset low high} {
    list [{*}$at [expr {$offset - 0.2}]] $low [{*}$at $offset] $high [{*}$at [expr {$offset + 0.1}]] $high \
        [{*}$at [expr {$offset + 0.3}]] $low
}

proc write_columns {name columns} {
    set names [dict keys $columns]
    set text "[join $names { }]\n"
    set count [llength [dict get $columns time]]
    set format [string repeat " %.12e" [llength $names]]
    for {set row 0} {$row < $count} {incr row} {
        append text [format $format {*}[lmap column [dict values $columns] {lindex $column $row}]] \n
    }
    return [write_file $name $text]
}

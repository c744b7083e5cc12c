# Boost current, boosted VGS and switching order over the input ramp in boost.dat
source [file join [file dirname [file normalize [info script]]] wrdata.tcl]

proc edge {name times values level direction from to period} {
    set time [wrdata::crossing $times $values $level $direction $from $to]
    if {$time eq ""} {
        wrdata::fail "$name not found in period $period"
    }
    return $time
}

# A switch taken as off at from must stay off until to. Where it turns on again
# the order is broken, and the margin is minus the time from then to the edge.
proc stays_off {times values level from to} {
    set again [wrdata::crossing $times $values $level rise $from $to]
    if {$again eq ""} {
        return ""
    }
    expr {$again - $to}
}

# A path that conducts at time has been on since it last rose through level,
# or since from where it conducted all along
proc on_since {times values level from time} {
    set index [wrdata::first_index $times $time]
    set t1 $time
    set v1 [wrdata::value_at $times $values $time]
    for {incr index -1} {$index >= 0} {incr index -1} {
        set t0 [lindex $times $index]
        set v0 [lindex $values $index]
        if {$v0 < $level} {
            return [expr {max($from, $t0 + ($level - $v0) / ($v1 - $v0) * ($t1 - $t0))}]
        }
        if {$t0 <= $from} {
            break
        }
        set t1 $t0
        set v1 $v0
    }
    return $from
}

wrdata::main {
    set columns {time ph1 ph2 gb vcm inp inn gp gn cbtp cbtn tgc rchp rchn ivdd}
    set period $wrdata::period
    set first_period 16
    set last_period 79
    set threshold 0.4
    set vdd [wrdata::supply]
    set half_vdd [expr {$vdd / 2.0}]

    set path [wrdata::data_path boost.dat]
    set record [wrdata::read $path $columns]
    dict with record {}
    if {[llength $time] < 2} {
        wrdata::fail "$path: [llength $time] rows, too few for a transient"
    }

    # ramp window
    set start [expr {$first_period * $period}]
    set stop [expr {($last_period + 1) * $period}]
    if {[lindex $time 0] > $start} {
        wrdata::fail [format "%s: the record starts at %.6g s, after the window start at %.6g s" \
            $path [lindex $time 0] $start]
    }
    # A transient stopped at the window end can land a hair short of it.
    set end [lindex $time end]
    if {$end < $stop - 1e-3 * $period} {
        wrdata::fail [format "%s: the record ends at %.6g s, before the window end at %.6g s" $path $end $stop]
    }
    set stop [expr {min($stop, $end)}]

    # supply current: charge pushed back into VDD is not credited to iavg
    set drawn [lmap value $ivdd {expr {-$value}}]
    set iavg [expr {1e6 * [wrdata::positive_integral $time $drawn $start $stop] / ($stop - $start)}]
    set iavg_net [expr {1e6 * [wrdata::integral $time $drawn $start $stop] / ($stop - $start)}]

    # gate-source voltages
    set vgs(p) [lmap gate $gp source $inp {expr {$gate - $source}}]
    set vgs(n) [lmap gate $gn source $inn {expr {$gate - $source}}]
    set bottom [lmap gate $gb source $vcm {expr {$gate - $source}}]
    # Cb reaches the gate through the connect PMOS or the helper NMOS, whichever
    # conducts first; each source is the higher or lower of its two terminals
    foreach half {p n} top [list $cbtp $cbtn] gate [list $gp $gn] {
        set connect($half) [lmap t $top g $gate c $tgc {expr {max($t, $g) - $c}}]
        set helper($half) [lmap t $top g $gate b $gb {expr {$b - min($t, $g)}}]
    }
    set recharge(p) $rchp
    set recharge(n) $rchn

    set vgs_min Inf
    set order Inf
    set order_from ""
    for {set k $first_period} {$k <= $last_period} {incr k} {
        set begin [expr {$k * $period}]
        set finish [expr {($k + 1) * $period}]
        set margins {}

        # end of track
        set ph1_fall [edge "PH1 falling edge" $time $ph1 $half_vdd fall $begin $finish $k]
        set ph2_rise [edge "PH2 rising edge" $time $ph2 $half_vdd rise $ph1_fall $finish $k]
        set bottom_off [edge "bottom-plate switch off" $time $bottom $threshold fall $ph1_fall $finish $k]
        set again [stays_off $time $bottom $threshold $bottom_off $ph2_rise]
        if {$again ne ""} {
            lappend margins bottom_again both $again
        }
        set probe [expr {$ph1_fall - 2e-9}]
        foreach half {p n} {
            set vgs_end [wrdata::value_at $time $vgs($half) $probe]
            set vgs_min [expr {min($vgs_min, $vgs_end)}]
            # A switch that is already below the threshold at the PH1 edge is taken as off there,
            # which can only make its margins smaller than the true ones.
            if {[wrdata::value_at $time $vgs($half) $ph1_fall] < $threshold} {
                set main_off $ph1_fall
            } else {
                set main_off [edge "$half main switch off" $time $vgs($half) $threshold fall $ph1_fall $finish $k]
            }
            set again [stays_off $time $vgs($half) $threshold $main_off $ph2_rise]
            if {$again ne ""} {
                lappend margins main_again $half $again
            }
            set recharge_on [edge "$half recharge on" $time $recharge($half) $threshold rise $ph1_fall $finish $k]
            lappend margins \
                bottom_main $half [expr {$main_off - $bottom_off}] \
                main_ph2 $half [expr {$ph2_rise - $main_off}] \
                main_recharge $half [expr {$recharge_on - $main_off}]
        }

        # start of track, from the PH2 falling edge before this period's PH1 rise
        set ph2_fall [edge "PH2 falling edge" $time $ph2 $half_vdd fall \
            [expr {$begin - $period / 2}] [expr {$begin + $period / 2}] $k]
        set hold_start [edge "PH2 rising edge before track" $time $ph2 $half_vdd rise \
            [expr {$ph2_fall - $period}] $ph2_fall $k]
        foreach half {p n} {
            set recharge_off [edge "$half recharge off" $time $recharge($half) $threshold fall \
                $ph2_fall [expr {$begin + $period / 2}] $k]
            set again [stays_off $time $recharge($half) $threshold $recharge_off $ph1_fall]
            if {$again ne ""} {
                lappend margins recharge_again $half $again
            }
            set joins {}
            foreach path {connect helper} {
                # A path that already conducts as PH2 falls has joined Cb to the gate
                # during hold, so it is taken as on from its last rise within hold.
                set values [set ${path}($half)]
                if {[wrdata::value_at $time $values $ph2_fall] >= $threshold} {
                    set on [on_since $time $values $threshold $hold_start $ph2_fall]
                } else {
                    set on [wrdata::crossing $time $values $threshold rise \
                        $ph2_fall [expr {$begin + $period / 2}]]
                }
                if {$on ne ""} {
                    lappend joins $on
                }
            }
            if {[llength $joins] == 0} {
                wrdata::fail "$half Cb connection to the gate not found in period $k"
            }
            set connect_on [tcl::mathfunc::min {*}$joins]
            lappend margins recharge_connect $half [expr {$connect_on - $recharge_off}]
        }

        foreach {name half margin} $margins {
            if {![info exists least($name)]} {
                set least($name) Inf
            }
            set least($name) [expr {min($least($name), $margin)}]
            if {$margin < $order} {
                set order $margin
                set order_from "order_ns is the $name margin of the $half half in period $k"
            }
        }
    }

    set each [join [lmap name [lsort [array names least]] {format "%s %.3f" $name [expr {$least($name) * 1e9}]}] ", "]
    list iavg_ua $iavg iavg_net_ua $iavg_net vgs_min_v $vgs_min order_ns [expr {$order * 1e9}] \
        # $order_from # "least margins in ns: $each"
}

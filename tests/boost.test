# Tests of benches/boost.tcl
source [file join [file dirname [file normalize [info script]]] records.tcl]

# The records are clocked at the default point's 250 ns, whatever build/ holds.
set default_point [file join $root designs sampler_0v7 design.tcl]
set other_point [file join $cases sampler_0v8 design.tcl]
set env(EMPIS_DESIGN) $default_point

# The same record with every time doubled, which clocks it at 500 ns
proc stretched {path} {
    set lines [split [string trimright [viewFile $path]] \n]
    set text "[lindex $lines 0]\n"
    foreach line [lrange $lines 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        lset fields 0 [format %.12e [expr {2.0 * [lindex $fields 0]}]]
        append text " [join $fields { }]\n"
    }
    write_file slow_[file tail $path] $text
}

# order_ns and the margin, half and period named on its comment line
proc order {result} {
    if {![regexp -line {^# order_ns is the (\w+) margin of the (\w+) half in period (\d+)$} \
            [lindex $result 1] -> margin half k]} {
        error "no order comment in: [lindex $result 1]"
    }
    list [format %.3f [figure $result order_ns]] $margin $half $k
}

test boost-1.1 {iavg of a 25 % duty square wave of 8 uA is 2 uA} -body {
    close_to [figure [run_bench boost.tcl [boost_record square.dat]] iavg_ua] 2.0 1e-6
} -result 1

test boost-1.2 {iavg of 5 uA for 150 ns of 250 ns, settling periods left out} -body {
    set settling {}
    for {set k 0} {$k < 16} {incr k} {
        lappend settling $k {current 100e-6}
    }
    set result [run_bench boost.tcl [boost_record window.dat {current 5e-6 duty 150.0} $settling]]
    close_to [figure $result iavg_ua] 3.0 1e-6
} -result 1

test boost-2.1 {least VGS is taken from the P half when it is lower} -body {
    figure [run_bench boost.tcl [boost_record vgs.dat {vgs_p 0.60 vgs_n 0.63}]] vgs_min_v
} -result 0.6

test boost-2.2 {least VGS is taken from the N half when it is lower} -body {
    figure [run_bench boost.tcl [boost_record vgs.dat {vgs_p 0.63 vgs_n 0.61}]] vgs_min_v
} -result 0.61

test boost-2.3 {a dip in one period sets the least VGS} -body {
    figure [run_bench boost.tcl [boost_record vgs.dat {} {70 {vgs_n 0.57}}]] vgs_min_v
} -result 0.57

test boost-3.1 {bottom_main is reported when it is the least} -body {
    order [run_bench boost.tcl [boost_record order.dat {} {20 {bottom_off 117.6 main_off_n 119.1}}]]
} -result {1.400 bottom_main p 20}

test boost-3.2 {main_ph2 is reported when it is the least} -body {
    order [run_bench boost.tcl [boost_record order.dat {} {33 {main_off_n 124.3}}]]
} -result {1.200 main_ph2 n 33}

test boost-3.3 {main_recharge is reported when it is the least} -body {
    order [run_bench boost.tcl [boost_record order.dat {} {47 {recharge_on_p 120.2}}]]
} -result {1.200 main_recharge p 47}

test boost-3.4 {recharge_connect is reported when it is the least} -body {
    order [run_bench boost.tcl [boost_record order.dat {} {61 {recharge_off_n 250.8}}]]
} -result {1.200 recharge_connect n 62}

test boost-3.5 {least margin picked when it comes first, in the P half} -body {
    order [run_bench boost.tcl [boost_record order.dat {} {20 {main_off_p 124.2} 50 {main_off_n 123.9}}]]
} -result {1.300 main_ph2 p 20}

test boost-3.6 {least margin picked when it comes last, in the N half} -body {
    order [run_bench boost.tcl [boost_record order.dat {} {20 {main_off_p 123.9} 50 {main_off_n 124.2}}]]
} -result {1.300 main_ph2 n 50}

test boost-4.1 {a margin just under 1 ns reads under} -body {
    order [run_bench boost.tcl [boost_record order.dat {} {30 {main_off_n 124.51}}]]
} -result {0.990 main_ph2 n 30}

test boost-4.2 {a margin just over 1 ns reads over} -body {
    order [run_bench boost.tcl [boost_record order.dat {} {30 {main_off_n 124.49}}]]
} -result {1.010 main_ph2 n 30}

test boost-4.3 {a switch that turns off late reads a negative margin} -body {
    order [run_bench boost.tcl [boost_record order.dat {} {40 {bottom_off 119.5 main_off_n 119.2}}]]
} -result {-0.500 bottom_main p 40}

test boost-4.4 {the PH thresholds follow SIGNOFF_VDD} -setup {
    set env(SIGNOFF_VDD) 0.9
} -body {
    order [run_bench boost.tcl [boost_record order.dat {} {30 {main_off_n 124.51}}]]
} -cleanup {
    unset env(SIGNOFF_VDD)
} -result {1.133 main_ph2 n 30}

test boost-5.1 {the data file is taken from SIGNOFF_DIR} -setup {
    file mkdir [file join $scratch run]
    file rename -force [boost_record boost.dat {vgs_n 0.62}] [file join $scratch run boost.dat]
    set env(SIGNOFF_DIR) [file join $scratch run]
} -body {
    figure [run_bench boost.tcl] vgs_min_v
} -cleanup {
    unset env(SIGNOFF_DIR)
} -result 0.62

test boost-6.1 {a missing file fails} -body {
    refused [run_bench boost.tcl [file join $scratch none.dat]] {no such file}
} -result {1 {} 1}

test boost-6.2 {a short file fails} -body {
    refused [run_bench boost.tcl [file join $cases boost_short.dat]] {ends at .* before the window end}
} -result {1 {} 1}

test boost-6.3 {a garbled field fails} -body {
    refused [run_bench boost.tcl [file join $cases boost_garbled.dat]] {line 4, column gn: 'nan'}
} -result {1 {} 1}

test boost-6.4 {a missing column fails} -body {
    refused [run_bench boost.tcl [file join $cases boost_nocolumn.dat]] {no column 'ivdd'}
} -result {1 {} 1}

test boost-6.5 {a record that stops before the last period fails} -body {
    set path [boost_record cut.dat]
    set lines [split [string trimright [viewFile $path]] \n]
    write_file cut.dat [join [lrange $lines 0 end-40] \n]
    refused [run_bench boost.tcl $path] {before the window end}
} -result {1 {} 1}

test boost-6.6 {time going back fails} -body {
    set path [boost_record back.dat]
    set lines [split [viewFile $path] \n]
    set swapped [lindex $lines 101]
    lset lines 101 [lindex $lines 100]
    lset lines 100 $swapped
    write_file back.dat [join $lines \n]
    refused [run_bench boost.tcl $path] {time goes back at row 100}
} -result {1 {} 1}

test boost-6.7 {a main switch that stays on to the end of the period fails} -body {
    refused [run_bench boost.tcl [boost_record stuck.dat {} {40 {main_off_n 262.0}}]] {n main switch off not found in period 40}
} -result {1 {} 1}

test boost-4.5 {a main switch already off at the PH1 edge reads as off there} -body {
    set result [run_bench boost.tcl [boost_record weak.dat {} {40 {vgs_n 0.35}}]]
    list [order $result] [figure $result vgs_min_v]
} -result {{-1.500 bottom_main n 40} 0.35}

test boost-6.8 {a SIGNOFF_VDD that is not a number fails} -setup {
    set env(SIGNOFF_VDD) 0.7V
} -body {
    refused [run_bench boost.tcl [boost_record boost.dat]] {SIGNOFF_VDD}
} -cleanup {
    unset env(SIGNOFF_VDD)
} -result {1 {} 1}

test boost-7.1 {the helper NMOS joins Cb to the gate first: its margin is read} -body {
    order [run_bench boost.tcl [boost_record order.dat {helper 1.5 connect_p 3.0 connect_n 3.0} \
        {61 {recharge_off_n 250.3}}]]
} -result {1.200 recharge_connect n 62}

test boost-7.2 {the connect PMOS joins Cb to the gate first: its margin is read} -body {
    order [run_bench boost.tcl [boost_record order.dat {helper 3.0 connect_p 1.5 connect_n 1.5} \
        {61 {recharge_off_n 250.3}}]]
} -result {1.200 recharge_connect n 62}

test boost-7.3 {the helper path is taken per half, here in the P half} -body {
    order [run_bench boost.tcl [boost_record order.dat {helper 1.6 connect_p 3.0 connect_n 1.4} \
        {61 {recharge_off_p 250.3 recharge_off_n 250.3}}]]
} -result {1.100 recharge_connect n 62}

test boost-7.4 {the same record with the halves swapped reads the N half} -body {
    order [run_bench boost.tcl [boost_record order.dat {helper 1.6 connect_p 1.4 connect_n 3.0} \
        {61 {recharge_off_p 250.3 recharge_off_n 250.3}}]]
} -result {1.100 recharge_connect p 62}

test boost-7.5 {a main switch that turns on again just before PH2 fails the order by the time to PH2} -body {
    order [run_bench boost.tcl [boost_record again.dat {} {40 {again_n 125.4}}]]
} -result {-0.125 main_again n 40}

test boost-7.6 {a main switch that turns on again just after PH2 is not an order failure} -body {
    figure [run_bench boost.tcl [boost_record again.dat {} {40 {again_n 125.6}}]] order_ns
} -result 2

test boost-7.7 {a bottom-plate switch that turns on again before PH2 fails the order} -body {
    order [run_bench boost.tcl [boost_record again.dat {} {40 {again_bottom 121.0}}]]
} -result {-4.513 bottom_again both 40}

test boost-7.8 {a recharge switch that turns on again during track fails the order} -body {
    order [run_bench boost.tcl [boost_record again.dat {} {40 {again_rp 300.0}}]]
} -result {-65.540 recharge_again p 41}

test boost-7.9 {a switch that turns on again still leaves the current and VGS figures} -body {
    set result [run_bench boost.tcl [boost_record again.dat {vgs_p 0.5} {40 {again_n 122.0}}]]
    list [close_to [figure $result iavg_ua] 2.0 1e-6] [figure $result vgs_min_v] [lindex [order $result] 1]
} -result {1 0.5 main_again}

test boost-7.10 {a connect PMOS that conducts from 2.5 ns before PH2 falls reads a negative margin} -body {
    order [run_bench boost.tcl [boost_record order.dat {} {40 {connect_p -12.0}}]]
} -result {-5.000 recharge_connect p 40}

test boost-7.11 {a helper NMOS that conducts from 2.5 ns before PH2 falls reads a negative margin} -body {
    order [run_bench boost.tcl [boost_record order.dat {} {40 {helper -12.0}}]]
} -result {-4.931 recharge_connect p 40}

test boost-7.12 {a connect PMOS that conducts all through hold is taken as on from the PH2 rise} -body {
    order [run_bench boost.tcl [boost_record order.dat {} {39 {connect_off_n 245.0}}]]
} -result {-117.500 recharge_connect n 40}

test boost-7.13 {a connect PMOS that turns off late in hold and on again is read from its last rise} -body {
    order [run_bench boost.tcl [boost_record order.dat {} {39 {connect_off_p 130.0} 40 {connect_p -12.0}}]]
} -result {-5.000 recharge_connect p 40}

test boost-7.14 {a connect PMOS that rises just before PH2 falls is on at the edge} -body {
    order [run_bench boost.tcl [boost_record order.dat {} {40 {connect_p -9.7}}]]
} -result {-2.700 recharge_connect p 40}

test boost-7.15 {a connect PMOS that rises just after PH2 falls is read at its rise} -body {
    order [run_bench boost.tcl [boost_record order.dat {} {40 {connect_p -9.3}}]]
} -result {-2.300 recharge_connect p 40}

test boost-7.16 {a clean record reads the connect margin from the rise in track} -body {
    regexp -inline {recharge_connect \S+} [lindex [run_bench boost.tcl [boost_record order.dat]] 1]
} -result {{recharge_connect 9.000}}

test boost-8.1 {current pushed back into VDD is not credited, and the net figure is printed beside} -body {
    set result [run_bench boost.tcl [boost_record back.dat {back 5e-6}]]
    list [close_to [figure $result iavg_ua] 2.0 1e-6] [close_to [figure $result iavg_net_ua] 1.8 1e-6]
} -result {1 1}

test boost-8.2 {with no current pushed back the two figures agree} -body {
    set result [run_bench boost.tcl [boost_record square.dat]]
    expr {[figure $result iavg_ua] == [figure $result iavg_net_ua]}
} -result 1

test boost-8.3 {the drawn part of a segment that crosses zero, by hand: a 1 A triangle} -body {
    source [file join $root benches wrdata.tcl]
    list [wrdata::positive_integral {0 1 2} {-1 1 -1} 0 2] [wrdata::positive_integral {0 1 2} {1 -1 1} 0 2] \
        [wrdata::positive_integral {0 1 2} {1 -1 1} 0.5 1.5] [wrdata::integral {0 1 2} {-1 1 -1} 0 2]
} -result {0.5 0.5 0.0 0.0}

test boost-9.1 {a record at 500 ns periods reads with the 2 MHz design point} -setup {
    set env(EMPIS_DESIGN) $other_point
} -body {
    set result [run_bench boost.tcl [stretched [boost_record vgs.dat {vgs_p 0.63 vgs_n 0.61}]]]
    list [close_to [figure $result iavg_ua] 2.0 1e-6] [figure $result vgs_min_v] [lindex [order $result] 0]
} -cleanup {
    set env(EMPIS_DESIGN) $default_point
} -result {1 0.61 4.000}

test boost-9.2 {a record at 250 ns periods fails with the 2 MHz design point} -setup {
    set env(EMPIS_DESIGN) $other_point
} -body {
    refused [run_bench boost.tcl [boost_record boost.dat]] {ends at 2e-05 s, before the window end at 4e-05 s}
} -cleanup {
    set env(EMPIS_DESIGN) $default_point
} -result {1 {} 1}

test boost-9.3 {a record at 500 ns periods fails with the default design point} -body {
    refused [run_bench boost.tcl [stretched [boost_record boost.dat]]] {PH2 rising edge not found in period 16}
} -result {1 {} 1}

test boost-9.4 {the PH thresholds follow the supply of the design point} -setup {
    set env(EMPIS_DESIGN) $other_point
} -body {
    order [run_bench boost.tcl [stretched [boost_record order.dat {} {30 {main_off_n 124.51}}]]]
} -cleanup {
    set env(EMPIS_DESIGN) $default_point
} -result {2.123 main_ph2 n 30}

test boost-9.5 {SIGNOFF_VDD still overrides the supply of the design point} -setup {
    set env(EMPIS_DESIGN) $other_point
    set env(SIGNOFF_VDD) 0.7
} -body {
    order [run_bench boost.tcl [stretched [boost_record order.dat {} {30 {main_off_n 124.51}}]]]
} -cleanup {
    set env(EMPIS_DESIGN) $default_point
    unset env(SIGNOFF_VDD)
} -result {1.980 main_ph2 n 30}

test boost-9.6 {a missing design point fails} -setup {
    set env(EMPIS_DESIGN) [file join $scratch none.tcl]
} -body {
    refused [run_bench boost.tcl [boost_record boost.dat]] {design point .*none.tcl: no such file}
} -cleanup {
    set env(EMPIS_DESIGN) $default_point
} -result {1 {} 1}

test boost-9.7 {a design point with a garbled supply fails} -setup {
    set env(EMPIS_DESIGN) [write_file design.tcl "array set ::design {vdd 0.7V clock_hz 4e6}\n"]
} -body {
    refused [run_bench boost.tcl [boost_record boost.dat]] {design\(vdd\) is '0.7V', not a positive number}
} -cleanup {
    set env(EMPIS_DESIGN) $default_point
} -result {1 {} 1}

finish

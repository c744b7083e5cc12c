# Tests of benches/thd.tcl
source [file join [file dirname [file normalize [info script]]] records.tcl]

# The records are clocked at the default point's 250 ns, whatever build/ holds.
set env(EMPIS_DESIGN) [file join $root designs sampler_0v7 design.tcl]
set other_point [file join $cases sampler_0v8 design.tcl]

test thd-1.1 {HD2 at -60 dBc and HD3 at -75 dBc give -59.86 dBc} -body {
    set result [run_bench thd.tcl [tone_record hand.dat {2 -60 3 -75}]]
    list [lindex $result 0] [close_to [figure $result thd_dbc] -59.86 0.05]
} -result {0 1}

test thd-1.2 {SFDR of the same record is the HD2 spur} -body {
    set result [run_bench thd.tcl [tone_record hand.dat {2 -60 3 -75}]]
    close_to [figure $result sfdr_db] 60.0 0.01
} -result 1

test thd-1.3 {amplitude is the peak of the tone} -body {
    set result [run_bench thd.tcl [tone_record amplitude.dat {2 -60} {} 1040 0.25]]
    close_to [figure $result amplitude_v] 0.25 1e-6
} -result 1

test thd-1.4 {a spur off the harmonics sets SFDR but not THD} -body {
    set result [run_bench thd.tcl [tone_record spur.dat {3 -80} {77 -65}]]
    list [close_to [figure $result thd_dbc] -80.0 0.01] [close_to [figure $result sfdr_db] 65.0 0.01]
} -result {1 1}

test thd-1.5 {only the last 1024 rows count} -body {
    set result [run_bench thd.tcl [tone_record longer.dat {2 -72} {} 1100]]
    close_to [figure $result thd_dbc] -72.0 0.01
} -result 1

test thd-2.1 {THD 0.1 dB past -70 dBc reads past it} -body {
    set result [run_bench thd.tcl [tone_record past.dat {3 -69.9}]]
    expr {[figure $result thd_dbc] > -70}
} -result 1

test thd-2.2 {THD 0.1 dB inside -70 dBc reads inside} -body {
    set result [run_bench thd.tcl [tone_record inside.dat {2 -73.11 5 -73.11}]]
    set thd [figure $result thd_dbc]
    list [expr {$thd < -70}] [close_to $thd -70.1 0.01]
} -result {1 1}

test thd-3.1 {the data file is taken from SIGNOFF_DIR} -setup {
    file mkdir [file join $scratch run]
    file rename -force [tone_record thd.dat {2 -60 3 -75}] [file join $scratch run thd.dat]
    set env(SIGNOFF_DIR) [file join $scratch run]
} -body {
    close_to [figure [run_bench thd.tcl] thd_dbc] -59.86 0.05
} -cleanup {
    unset env(SIGNOFF_DIR)
} -result 1

test thd-3.2 {no SIGNOFF_DIR and no argument fails} -body {
    refused [run_bench thd.tcl] {SIGNOFF_DIR}
} -result {1 {} 1}

test thd-4.1 {a missing file fails} -body {
    refused [run_bench thd.tcl [file join $scratch none.dat]] {no such file}
} -result {1 {} 1}

test thd-4.2 {a short file fails} -body {
    refused [run_bench thd.tcl [file join $cases sample_short.dat]] {10 rows, at least 1040}
} -result {1 {} 1}

test thd-4.3 {one row short of 1040 fails} -body {
    refused [run_bench thd.tcl [tone_record short.dat {2 -60} {} 1039]] {1039 rows}
} -result {1 {} 1}

test thd-4.4 {a garbled field fails} -body {
    refused [run_bench thd.tcl [file join $cases sample_garbled.dat]] {line 4, column sample: '1.2000x0e-01'}
} -result {1 {} 1}

test thd-4.5 {a missing column fails} -body {
    refused [run_bench thd.tcl [file join $cases sample_nocolumn.dat]] {no column 'sample'}
} -result {1 {} 1}

test thd-4.6 {a nan inside a full record fails} -body {
    set path [tone_record nan.dat {2 -60}]
    set lines [split [viewFile $path] \n]
    lset lines 500 " [lindex [lindex $lines 500] 0]  nan"
    write_file nan.dat [join $lines \n]
    refused [run_bench thd.tcl $path] {line 501, column sample: 'nan'}
} -result {1 {} 1}

test thd-4.7 {uneven row times fail} -body {
    set path [tone_record uneven.dat {2 -60}]
    set lines [split [viewFile $path] \n]
    lset lines 700 [format " %.8e  %s" [expr {698.5 * $period}] [lindex [lindex $lines 700] 1]]
    write_file uneven.dat [join $lines \n]
    refused [run_bench thd.tcl $path] {row 699 is at}
} -result {1 {} 1}

test thd-4.8 {a record with no tone fails} -body {
    refused [run_bench thd.tcl [write_clocked flat.dat [lrepeat 1040 0.2]]] {bin 5 holds no signal}
} -result {1 {} 1}

test thd-5.1 {a record at 500 ns rows passes with the 2 MHz design point} -setup {
    set env(EMPIS_DESIGN) $other_point
    set period 500e-9
} -body {
    close_to [figure [run_bench thd.tcl [tone_record slow.dat {2 -60 3 -75}]] thd_dbc] -59.86 0.05
} -cleanup {
    set env(EMPIS_DESIGN) [file join $root designs sampler_0v7 design.tcl]
    set period 250e-9
} -result 1

test thd-5.2 {a record at 250 ns rows fails with the 2 MHz design point} -setup {
    set env(EMPIS_DESIGN) $other_point
} -body {
    refused [run_bench thd.tcl [tone_record fast.dat {2 -60}]] {row 1 is at 2.5e-07 s, not at 1 clock periods \(5e-07 s\)}
} -cleanup {
    set env(EMPIS_DESIGN) [file join $root designs sampler_0v7 design.tcl]
} -result {1 {} 1}

test thd-5.3 {a record at 500 ns rows fails with the default design point} -setup {
    set period 500e-9
} -body {
    refused [run_bench thd.tcl [tone_record slow.dat {2 -60}]] {row 1 is at 5e-07 s, not at 1 clock periods \(2.5e-07 s\)}
} -cleanup {
    set period 250e-9
} -result {1 {} 1}

test thd-5.4 {a missing design point fails} -setup {
    set env(EMPIS_DESIGN) [file join $scratch none.tcl]
} -body {
    refused [run_bench thd.tcl [tone_record thd.dat {2 -60}]] {design point .*none.tcl: no such file}
} -cleanup {
    set env(EMPIS_DESIGN) [file join $root designs sampler_0v7 design.tcl]
} -result {1 {} 1}

test thd-5.5 {a design point with a garbled clock fails} -setup {
    set env(EMPIS_DESIGN) [write_file garbled.tcl "array set ::design {vdd 0.7 clock_hz 4e6Hz}\n"]
} -body {
    refused [run_bench thd.tcl [tone_record thd.dat {2 -60}]] {design\(clock_hz\) is '4e6Hz', not a positive number}
} -cleanup {
    set env(EMPIS_DESIGN) [file join $root designs sampler_0v7 design.tcl]
} -result {1 {} 1}

finish

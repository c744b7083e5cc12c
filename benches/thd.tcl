# THD, SFDR and amplitude of the held samples in thd.dat
source [file join [file dirname [file normalize [info script]]] wrdata.tcl]

wrdata::main {
    set points 1024
    set settling 16
    set fundamental 5

    set path [wrdata::data_path thd.dat]
    set record [wrdata::read $path {time sample}]
    set rows [wrdata::row_count $record]
    if {$rows < $points + $settling} {
        wrdata::fail "$path: $rows rows, at least [expr {$points + $settling}] are needed"
    }
    wrdata::check_clock_rows $path [dict get $record time]

    set power [wrdata::power_spectrum [lrange [dict get $record sample] end-[expr {$points - 1}] end]]
    set carrier [lindex $power $fundamental]
    if {$carrier <= 0} {
        wrdata::fail "$path: bin $fundamental holds no signal"
    }

    # harmonics 2 to 9
    set distortion 0.0
    for {set order 2} {$order <= 9} {incr order} {
        set distortion [expr {$distortion + [lindex $power [expr {$order * $fundamental}]]}]
    }
    if {$distortion <= 0} {
        wrdata::fail "$path: the harmonic bins are exactly zero, so THD has no value"
    }

    # largest spur from bin 1 to N/2-1
    set spur 0.0
    for {set bin 1} {$bin < $points / 2} {incr bin} {
        if {$bin != $fundamental && [lindex $power $bin] > $spur} {
            set spur [lindex $power $bin]
        }
    }
    if {$spur <= 0} {
        wrdata::fail "$path: every bin but the fundamental is exactly zero, so SFDR has no value"
    }

    list \
        thd_dbc [expr {10.0 * log10($distortion / $carrier)}] \
        sfdr_db [expr {10.0 * log10($carrier / $spur)}] \
        amplitude_v [expr {2.0 * sqrt($carrier) / $points}]
}

# Tests of benches/noise.tcl
source [file join [file dirname [file normalize [info script]]] records.tcl]

set default_point [file join $root designs sampler_0v7 design.tcl]
set env(EMPIS_DESIGN) $default_point

# Operating point of a settled track state with every switch on
set settled_point {
    cbp_before 0.6812 cbn_before 0.6807 gb_before 1.3441
    cbp_held 0.6813 cbn_held 0.6806 gb_held 1.3443
    vgs_p 0.6523 vgs_n 0.6478 vgs_bottom 0.9941
}

proc one_pole {plateau pole frequency} {
    expr {$plateau / (1.0 + ($frequency / $pole) ** 2)}
}

proc pole_zero {plateau zero pole frequency} {
    expr {$plateau * (1.0 + ($frequency / $zero) ** 2) / (1.0 + ($frequency / $pole) ** 2)}
}

# Flat up to the first corner, then falling as 1/f^order from each corner
proc power_law {plateau corners frequency} {
    set density $plateau
    set from 1.0
    set order 0
    foreach {corner next} $corners {
        if {$frequency <= $corner} {
            break
        }
        set density [expr {$density * ($from / $corner) ** $order}]
        set from $corner
        set order $next
    }
    expr {$density * ($from / $frequency) ** $order}
}

# Track-mode spectrum of 100 uVrms over the sweep, one pole at 100 MHz
set pole 100e6
set plateau [expr {1e-8 / ($pole * (atan(100e9 / $pole) - atan(1e3 / $pole)))}]
set track [list one_pole $plateau $pole]

proc operating_point {point} {
    set text ""
    dict for {name value} $point {
        append text "$name $value\n"
    }
    write_file noise_op.txt $text
}

# noise.dat of a density in V^2/Hz, a command completed by the frequency, on
# rows evenly spaced in log frequency, with the settled point beside it. The
# density is taken at the frequency as written, so a power law stays exact.
proc spectrum {density {start 1e3} {stop 100e9} {rows 161}} {
    set text "frequency psd\n"
    for {set row 0} {$row < $rows} {incr row} {
        set frequency [format %.12e [expr {$start * pow($stop / $start, double($row) / ($rows - 1))}]]
        append text [format " %s  %.12e\n" $frequency [expr {sqrt([{*}$density $frequency])}]]
    }
    operating_point $::settled_point
    write_file noise.dat $text
}

# The settled point with one held value moved from its value before the hold
proc moved {name millivolts} {
    set before [dict get $::settled_point ${name}_before]
    dict replace $::settled_point ${name}_held [format %.6f [expr {$before + 1e-3 * $millivolts}]]
}

# A pole placed so the spectrum at 10 kHz is percent under its value at 1 kHz
proc droop {percent} {
    set fall [expr {$percent / 100.0}]
    set ratio [expr {$fall / (100.0 * (1.0 - $fall) - 1.0)}]
    list one_pole $::plateau [expr {1e3 / sqrt($ratio)}]
}

# A pole placed so the density at 100 GHz is decibels under the plateau
proc rolloff {decibels} {
    set ratio [expr {10.0 ** (-$decibels / 20.0)}]
    list one_pole $::plateau [expr {100e9 / sqrt(1.0 / ($ratio * $ratio) - 1.0)}]
}

# One field of a data row of noise.dat replaced
proc edit_row {path row column value} {
    set lines [split [viewFile $path] \n]
    set fields [regexp -all -inline {\S+} [lindex $lines $row]]
    lset fields $column $value
    lset lines $row " [join $fields {  }]"
    write_file [file tail $path] [join $lines \n]
}

# The default design point with its osr line replaced
proc design_copy {name line} {
    set text [viewFile $::default_point]
    if {[regsub -line {^\s*osr\s+\S+$} $text $line text] != 1} {
        error "no osr line in $::default_point"
    }
    write_file $name $text
}

test noise-1.1 {a pole at 100 MHz reads its closed form, 100 uVrms and 10 uVrms in band} -body {
    set result [run_bench noise.tcl [spectrum $track]]
    list [lindex $result 0] [close_to [figure $result total_uvrms] 100.0 0.5] \
        [close_to [figure $result inband_uvrms] 10.0 0.05]
} -result {0 1 1}

test noise-1.2 {a flat spectrum falling as 1/f^2 from 100 MHz integrates exactly} -body {
    set level [expr {98.7654e-6 ** 2 / ((100e6 - 1e3) + 100e6 * (1.0 - 1e-3))}]
    set result [run_bench noise.tcl [spectrum [list power_law $level {100e6 2}]]]
    list [close_to [figure $result total_uvrms] 98.7654 98.7654e-6] \
        [close_to [figure $result inband_uvrms] 9.87654 9.87654e-6]
} -result {1 1}

test noise-1.3 {a 1/f stretch between the flat part and 1/f^2 integrates exactly} -body {
    set level [expr {98.7654e-6 ** 2 / ((1e6 - 1e3) + 1e6 * log(100.0) + 1e6 * (1.0 - 1e-3))}]
    set result [run_bench noise.tcl [spectrum [list power_law $level {1e6 1 100e6 2}]]]
    list [close_to [figure $result total_uvrms] 98.7654 98.7654e-6] \
        [close_to [figure $result inband_uvrms] 9.87654 9.87654e-6]
} -result {1 1}

test noise-1.4 {the comment names the held state, the noise bandwidth and the OSR} -body {
    set result [run_bench noise.tcl [spectrum $track]]
    if {![regexp -line {^# held across Cb 0\.6813 V and 0\.6806 V, GB 1\.3443 V; noise bandwidth (\S+) MHz; OSR 100$} \
            [lindex $result 1] -> bandwidth]} {
        error "no comment in: [lindex $result 1]"
    }
    close_to $bandwidth [expr {1e-8 / $plateau / 1e6}] [expr {0.005e-8 / $plateau / 1e6}]
} -result 1

test noise-1.5 {the data files are taken from SIGNOFF_DIR} -setup {
    spectrum $track
    set env(SIGNOFF_DIR) $scratch
} -body {
    close_to [figure [run_bench noise.tcl] total_uvrms] 100.0 0.5
} -cleanup {
    unset env(SIGNOFF_DIR)
} -result 1

test noise-2.1 {a spectrum 1.01 % down from 1 kHz to 10 kHz fails} -body {
    refused [run_bench noise.tcl [spectrum [droop 1.01]]] {moves by -1\.01 % from 1 kHz to 10 kHz}
} -result {1 {} 1}

test noise-2.2 {a spectrum 0.99 % down from 1 kHz to 10 kHz passes} -body {
    lindex [run_bench noise.tcl [spectrum [droop 0.99]]] 0
} -result 0

test noise-2.3 {a spectrum 1.01 % up from 1 kHz to 10 kHz fails} -body {
    set zero [expr {1e3 / sqrt(0.0101 / (99.0 - 0.0101))}]
    refused [run_bench noise.tcl [spectrum [list pole_zero $plateau $zero $pole]]] {moves by 1\.01 % from 1 kHz to 10 kHz}
} -result {1 {} 1}

test noise-2.4 {a pole at the band edge fails on a sweep from 100 Hz} -body {
    refused [run_bench noise.tcl [spectrum [list one_pole $plateau 20e3] 100 100e9 181]] {track-mode pole}
} -result {1 {} 1}

test noise-2.5 {a density 39.9 dB under the plateau at 100 GHz fails} -body {
    refused [run_bench noise.tcl [spectrum [rolloff 39.9]]] {only 39\.9 dB below its plateau}
} -result {1 {} 1}

test noise-2.6 {a density 40.1 dB under the plateau at 100 GHz passes} -body {
    lindex [run_bench noise.tcl [spectrum [rolloff 40.1]]] 0
} -result 0

foreach {number name} {7 cbp 8 cbn 9 gb} {
    test noise-2.$number "$name held 1.01 mV off its value before fails" -body {
        set path [spectrum $track]
        operating_point [moved $name 1.01]
        refused [run_bench noise.tcl $path] "$name moved by 1\\.010 mV"
    } -result {1 {} 1}
}

test noise-2.10 {a drop of 1.01 mV fails like a rise} -body {
    set path [spectrum $track]
    operating_point [moved gb -1.01]
    refused [run_bench noise.tcl $path] {gb moved by -1\.010 mV}
} -result {1 {} 1}

test noise-2.11 {cbp, cbn and gb held 0.99 mV off pass} -body {
    set path [spectrum $track]
    set point $settled_point
    foreach name {cbp cbn gb} millivolts {0.99 -0.99 0.99} {
        dict set point ${name}_held [dict get [moved $name $millivolts] ${name}_held]
    }
    operating_point $point
    lindex [run_bench noise.tcl $path] 0
} -result 0

foreach {number name} {12 vgs_p 13 vgs_n 14 vgs_bottom} {
    test noise-2.$number "$name at 0.399 V fails" -body {
        set path [spectrum $track]
        operating_point [dict replace $settled_point $name 0.399]
        refused [run_bench noise.tcl $path] "$name is 0\\.399 V"
    } -result {1 {} 1}
}

test noise-2.15 {vgs_p, vgs_n and vgs_bottom at 0.401 V pass} -body {
    set path [spectrum $track]
    operating_point [dict replace $settled_point vgs_p 0.401 vgs_n 0.401 vgs_bottom 0.401]
    lindex [run_bench noise.tcl $path] 0
} -result 0

test noise-2.16 {a sweep from 1000.1 Hz fails} -body {
    refused [run_bench noise.tcl [spectrum $track 1000.1]] {runs from 1000\.1 Hz}
} -result {1 {} 1}

test noise-2.17 {a sweep to 99.99 GHz fails} -body {
    refused [run_bench noise.tcl [spectrum $track 1e3 99.99e9]] {to 9\.999e\+10 Hz}
} -result {1 {} 1}

test noise-2.18 {a sweep from 999.9 Hz to 100.01 GHz passes} -body {
    lindex [run_bench noise.tcl [spectrum $track 999.9 100.01e9]] 0
} -result 0

test noise-2.19 {80 rows fail} -body {
    refused [run_bench noise.tcl [spectrum $track 1e3 100e9 80]] {80 rows, at least 81}
} -result {1 {} 1}

test noise-2.20 {81 rows pass} -body {
    lindex [run_bench noise.tcl [spectrum $track 1e3 100e9 81]] 0
} -result 0

test noise-3.1 {the in-band figure follows the OSR of the design point} -body {
    set path [spectrum $track]
    set default [run_bench noise.tcl $path]
    set env(EMPIS_DESIGN) [design_copy osr64.tcl "    osr 64"]
    set other [run_bench noise.tcl $path]
    list [expr {[figure $other total_uvrms] == [figure $default total_uvrms]}] \
        [close_to [expr {[figure $other inband_uvrms] / [figure $default inband_uvrms]}] 1.25 1e-5] \
        [regexp -line {; OSR 64$} [lindex $other 1]]
} -cleanup {
    set env(EMPIS_DESIGN) $default_point
} -result {1 1 1}

test noise-4.1 {a missing noise.dat fails} -body {
    refused [run_bench noise.tcl [file join $scratch none noise.dat]] {noise\.dat: no such file}
} -result {1 {} 1}

test noise-4.2 {a missing noise_op.txt fails} -body {
    set path [spectrum $track]
    file delete [file join $scratch noise_op.txt]
    refused [run_bench noise.tcl $path] {noise_op\.txt: no such file}
} -result {1 {} 1}

test noise-4.3 {a garbled density fails} -body {
    set path [spectrum $track]
    edit_row $path 40 1 7.9x8e-09
    refused [run_bench noise.tcl $path] {line 41, column psd: '7\.9x8e-09' is not a number}
} -result {1 {} 1}

test noise-4.4 {a garbled value in noise_op.txt fails} -body {
    set path [spectrum $track]
    operating_point [dict replace $settled_point vgs_n 0.6O78]
    refused [run_bench noise.tcl $path] {line 8 is not a name and a number: 'vgs_n 0\.6O78'}
} -result {1 {} 1}

test noise-4.5 {a name missing from noise_op.txt fails} -body {
    set path [spectrum $track]
    operating_point [dict remove $settled_point vgs_bottom]
    refused [run_bench noise.tcl $path] {no value of vgs_bottom}
} -result {1 {} 1}

test noise-4.6 {a header that does not start with frequency fails} -body {
    set path [spectrum $track]
    set lines [split [viewFile $path] \n]
    write_file noise.dat [join [lreplace $lines 0 0 "time psd"] \n]
    refused [run_bench noise.tcl $path] {starting with frequency}
} -result {1 {} 1}

test noise-4.7 {a record without psd fails} -body {
    set path [spectrum $track]
    set lines [split [viewFile $path] \n]
    write_file noise.dat [join [lreplace $lines 0 0 "frequency onoise_spectrum"] \n]
    refused [run_bench noise.tcl $path] {no column 'psd'}
} -result {1 {} 1}

test noise-4.8 {a frequency that repeats fails} -body {
    set path [spectrum $track]
    edit_row $path 50 0 [lindex [split [viewFile $path] \n] 49 0]
    refused [run_bench noise.tcl $path] {does not rise at row 50}
} -result {1 {} 1}

test noise-4.9 {a zero density fails} -body {
    set path [spectrum $track]
    edit_row $path 60 1 0.0
    refused [run_bench noise.tcl $path] {is 0, not positive}
} -result {1 {} 1}

test noise-4.10 {a negative density fails} -body {
    set path [spectrum $track]
    edit_row $path 60 1 -7.9e-09
    refused [run_bench noise.tcl $path] {is -7\.9e-09, not positive}
} -result {1 {} 1}

test noise-4.11 {a nan density fails} -body {
    set path [spectrum $track]
    edit_row $path 70 1 nan
    refused [run_bench noise.tcl $path] {line 71, column psd: 'nan' is not a number}
} -result {1 {} 1}

test noise-4.12 {a noise.dat with no rows fails} -body {
    set path [spectrum $track]
    write_file noise.dat "frequency psd\n"
    refused [run_bench noise.tcl $path] {no data rows}
} -result {1 {} 1}

test noise-4.13 {no SIGNOFF_DIR and no argument fails} -body {
    refused [run_bench noise.tcl] {SIGNOFF_DIR}
} -result {1 {} 1}

test noise-4.14 {a design point without osr fails} -setup {
    set env(EMPIS_DESIGN) [design_copy noosr.tcl ""]
} -body {
    refused [run_bench noise.tcl [spectrum $track]] {design\(osr\) is not set}
} -cleanup {
    set env(EMPIS_DESIGN) $default_point
} -result {1 {} 1}

test noise-4.15 {a design point with osr 0 fails} -setup {
    set env(EMPIS_DESIGN) [design_copy osr0.tcl "    osr 0"]
} -body {
    refused [run_bench noise.tcl [spectrum $track]] {design\(osr\) is '0', not a positive number}
} -cleanup {
    set env(EMPIS_DESIGN) $default_point
} -result {1 {} 1}

finish

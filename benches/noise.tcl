# In-band sampled noise from the track-mode spectrum in noise.dat
source [file join [file dirname [file normalize [info script]]] wrdata.tcl]

# Operating point of the noise run in noise_op.txt, one "name value" a line
proc read_operating_point {path names} {
    if {![file isfile $path]} {
        wrdata::fail "$path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set values {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp "^(\\w+) ($wrdata::number)\$" [string trim $line] -> name value]} {
            wrdata::fail "$path: line $line_number is not a name and a number: '$line'"
        }
        dict set values $name [expr {double($value)}]
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            wrdata::fail "$path: no value of $name"
        }
    }
    return $values
}

# Integral of a power spectral density from low to high, taking each
# segment as a power law between its two points, which is exact on a 1/f^n
# slope
proc psd_integral {frequencies powers low high} {
    set total 0.0
    foreach f1 [lrange $frequencies 0 end-1] f2 [lrange $frequencies 1 end] \
            p1 [lrange $powers 0 end-1] p2 [lrange $powers 1 end] {
        set from [expr {max($f1, $low)}]
        set to [expr {min($f2, $high)}]
        if {$to <= $from} {
            continue
        }
        set slope [expr {log($p2 / $p1) / log($f2 / $f1)}]
        set start [expr {$p1 * pow($from / $f1, $slope)}]
        set ratio [expr {$to / $from}]
        if {abs($slope + 1.0) < 1e-9} {
            set part [expr {$start * $from * log($ratio)}]
        } else {
            set part [expr {$start * $from / ($slope + 1.0) * (pow($ratio, $slope + 1.0) - 1.0)}]
        }
        set total [expr {$total + $part}]
    }
    return $total
}

# Power density at one frequency inside the record, on the power law
# between its two neighbours
proc psd_at {frequencies powers frequency} {
    set index [wrdata::first_index $frequencies $frequency]
    if {$index == 0} {
        return [lindex $powers 0]
    }
    set f1 [lindex $frequencies $index-1]
    set f2 [lindex $frequencies $index]
    set p1 [lindex $powers $index-1]
    set p2 [lindex $powers $index]
    expr {$p1 * pow($p2 / $p1, log($frequency / $f1) / log($f2 / $f1))}
}

wrdata::main {
    set start 1e3
    set stop 100e9
    set per_decade 10
    set flat 0.01
    set floor 0.01
    set settled 1e-3
    set on 0.4

    set path [wrdata::data_path noise.dat]
    set record [wrdata::read $path {frequency psd} frequency]
    set frequencies [dict get $record frequency]
    set densities [dict get $record psd]

    # sweep
    set rows [llength $frequencies]
    set needed [expr {int(ceil($per_decade * log10($stop / $start))) + 1}]
    if {$rows < $needed} {
        wrdata::fail "$path: $rows rows, at least $needed are needed from 1 kHz to 100 GHz"
    }
    set previous 0.0
    set row 0
    foreach frequency $frequencies density $densities {
        incr row
        if {$frequency <= $previous} {
            wrdata::fail [format "%s: the frequency does not rise at row %d (%.6g Hz)" $path $row $frequency]
        }
        if {$density <= 0} {
            wrdata::fail [format "%s: the noise density at %.6g Hz is %.6g, not positive" $path $frequency $density]
        }
        set previous $frequency
    }
    if {[lindex $frequencies 0] > $start * (1 + 1e-6) || [lindex $frequencies end] < $stop * (1 - 1e-6)} {
        wrdata::fail [format "%s: the sweep runs from %.6g Hz to %.6g Hz, not from 1 kHz to 100 GHz" \
            $path [lindex $frequencies 0] [lindex $frequencies end]]
    }
    set powers [lmap density $densities {expr {$density * $density}}]

    # A switch that is off, or a pole that has moved into the band, makes the
    # spectrum fall within the decade from 1 kHz; a spectrum still high at
    # 100 GHz leaves part of the noise out of the integral.
    set plateau [psd_at $frequencies $powers $start]
    set decade [psd_at $frequencies $powers [expr {10.0 * $start}]]
    if {abs($decade / $plateau - 1.0) > $flat} {
        wrdata::fail [format "%s: the spectrum moves by %.2f %% from 1 kHz to 10 kHz, so the track-mode pole is not far above the band" \
            $path [expr {100.0 * ($decade / $plateau - 1.0)}]]
    }
    set top [expr {sqrt([psd_at $frequencies $powers $stop] / $plateau)}]
    if {$top > $floor} {
        wrdata::fail [format "%s: the spectrum at 100 GHz is only %.1f dB below its plateau, so the integral is not complete" \
            $path [expr {-20.0 * log10($top)}]]
    }

    # operating point: the state was settled when it was held, and every switch of the sample is on
    set op_path [file join [file dirname $path] noise_op.txt]
    set held {cbp cbn gb}
    set names [concat [lmap name $held {string cat $name _before}] [lmap name $held {string cat $name _held}] {vgs_p vgs_n vgs_bottom}]
    set point [read_operating_point $op_path $names]
    foreach name $held {
        set change [expr {[dict get $point ${name}_held] - [dict get $point ${name}_before]}]
        if {abs($change) > $settled} {
            wrdata::fail [format "%s: %s moved by %.3f mV over the period before it was held, so the track state had not settled" \
                $op_path $name [expr {1e3 * $change}]]
        }
    }
    foreach name {vgs_p vgs_n vgs_bottom} {
        if {[dict get $point $name] < $on} {
            wrdata::fail [format "%s: %s is %.3f V at the operating point, under the %.1f V at which a switch counts as on" \
                $op_path $name [dict get $point $name] $on]
        }
    }

    set osr [wrdata::design_value osr]
    set total [psd_integral $frequencies $powers $start $stop]
    set bandwidth [expr {$total / $plateau}]
    list \
        inband_uvrms [expr {1e6 * sqrt($total / $osr)}] \
        total_uvrms [expr {1e6 * sqrt($total)}] \
        # [format "held across Cb %.4f V and %.4f V, GB %.4f V; noise bandwidth %.4g MHz; OSR %g" \
            [dict get $point cbp_held] [dict get $point cbn_held] [dict get $point gb_held] [expr {$bandwidth / 1e6}] $osr]
}

# Shared reading and measuring for the bench post-processors

namespace eval wrdata {
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    variable period ""
    variable design_vdd ""
    variable design_path ""
    variable design {}
}

proc wrdata::fail {message} {
    return -code error -errorcode {WRDATA FAIL} $message
}

# Run a post-processor body, which returns name value pairs (name # for a
# comment line). Nothing is printed until every figure is known and finite, so
# a failure never leaves part of the figures on stdout.
proc wrdata::main {body} {
    set failed [catch {
        design_point
        set figures [uplevel #0 $body]
        foreach {name value} $figures {
            if {$name ne "#"} {
                finite $name $value
            }
        }
    } message]
    if {$failed} {
        puts stderr "error: [file tail $::argv0]: $message"
        exit 1
    }
    foreach {name value} $figures {
        if {$name eq "#"} {
            puts "# $value"
        } else {
            puts [format "%s = %.6g" $name $value]
        }
    }
    exit 0
}

proc wrdata::finite {name value} {
    if {![string is double -strict $value] || $value != $value || abs($value) > 1.7976931348623157e308} {
        fail "$name came out as $value, not a finite number"
    }
    return $value
}

# Data file path
proc wrdata::data_path {name} {
    global argv env
    switch [llength $argv] {
        0 {
            if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
                fail "SIGNOFF_DIR is not set and no data file was given"
            }
            return [file join $env(SIGNOFF_DIR) $name]
        }
        1 {
            return [lindex $argv 0]
        }
        default {
            fail "usage: tclsh [file tail $::argv0] ?DATAFILE?"
        }
    }
}

# Clock period and supply of the design point, from the file named by EMPIS_DESIGN or
# else build/sampler/design.tcl under the current folder. The file runs in a safe
# interpreter, so a broken one cannot exit the post-processor or write files.
proc wrdata::design_point {} {
    global env
    variable number
    variable period
    variable design_vdd
    variable design_path
    variable design
    if {$period ne ""} {
        return
    }
    if {[info exists env(EMPIS_DESIGN)] && $env(EMPIS_DESIGN) ne ""} {
        set path $env(EMPIS_DESIGN)
    } else {
        set path [file join build sampler design.tcl]
    }
    if {![file isfile $path]} {
        fail "design point $path: no such file"
    }
    if {[catch {open $path r} channel]} {
        fail "design point $path: $channel"
    }
    set text [::read $channel]
    close $channel

    set reader [interp create -safe]
    set failed [catch {
        $reader eval $text
        if {![$reader eval {array exists ::design}]} {
            error "it sets no array ::design"
        }
        foreach key {clock_hz vdd} {
            if {![$reader eval [list info exists ::design($key)]]} {
                error "design($key) is not set"
            }
            set value [$reader eval [list set ::design($key)]]
            if {![regexp "^$number\$" $value] || $value <= 0} {
                error "design($key) is '$value', not a positive number"
            }
            set read($key) [expr {double($value)}]
        }
        set values [$reader eval {array get ::design}]
    } message]
    interp delete $reader
    if {$failed} {
        fail "design point $path: $message"
    }
    set period [expr {1.0 / $read(clock_hz)}]
    set design_vdd $read(vdd)
    set design_path $path
    set design $values
}

# A positive number of the design point
proc wrdata::design_value {key} {
    variable number
    variable design_path
    variable design
    design_point
    if {![dict exists $design $key]} {
        fail "design point $design_path: design($key) is not set"
    }
    set value [dict get $design $key]
    if {![regexp "^$number\$" $value] || $value <= 0} {
        fail "design point $design_path: design($key) is '$value', not a positive number"
    }
    return [expr {double($value)}]
}

# SIGNOFF_VDD, or the design point's supply where it is not set
proc wrdata::supply {} {
    global env
    variable design_vdd
    if {![info exists env(SIGNOFF_VDD)] || $env(SIGNOFF_VDD) eq ""} {
        design_point
        return $design_vdd
    }
    set vdd $env(SIGNOFF_VDD)
    if {![regexp "^$wrdata::number\$" $vdd] || $vdd <= 0} {
        fail "SIGNOFF_VDD is '$vdd', not a positive number"
    }
    return [expr {double($vdd)}]
}

# Read a wrdata file written with wr_singlescale and wr_vecnames, whose first
# column is the scale. Returns a dict from each requested column name to its
# list of values.
proc wrdata::read {path columns {scale time}} {
    variable number
    if {![file isfile $path]} {
        fail "$path: no such file"
    }
    if {[catch {open $path r} channel]} {
        fail "$path: $channel"
    }
    set text [::read $channel]
    close $channel

    set lines [split $text \n]
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $names 0] ne $scale} {
        fail "$path: the first line must name the columns, starting with $scale"
    }
    set indices {}
    foreach column $columns {
        set index [lsearch -exact $names $column]
        if {$index < 0} {
            fail "$path: no column '$column' (the file has: $names)"
        }
        lappend indices $index
    }

    # A cheap character check and one scan per line keep a 100k-row file to
    # about a second. The character check also keeps out nan and inf, which
    # ngspice writes for a failed value, and the closing %n catches a field
    # that scan read only in part. The field count catches a field that scan
    # reads as two (0.5-0.3 scans as 0.5 and -0.3).
    set width [llength $names]
    set format "[string trim [string repeat {%g } $width]]%n"
    set rows {}
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        set line [string trimright $line]
        if {$line eq ""} {
            continue
        }
        if {[regexp {^[-+.0-9eE \t]*$} $line] && [llength $line] == $width} {
            set values [scan $line $format]
            if {[lindex $values end] == [string length $line]} {
                lappend rows [lrange $values 0 end-1]
                continue
            }
        }

        # diagnosis
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            fail "$path: line $line_number has [llength $fields] fields, the header names $width"
        }
        foreach field $fields name $names {
            if {![regexp "^$number\$" $field]} {
                fail "$path: line $line_number, column $name: '$field' is not a number"
            }
        }
        fail "$path: line $line_number cannot be read"
    }
    if {[llength $rows] == 0} {
        fail "$path: no data rows"
    }
    if {[llength $rows] == 1} {
        fail "$path: one data row, too few for a record"
    }
    check_increasing $path [lmap row $rows {lindex $row 0}] $scale

    set record {}
    foreach column $columns index $indices {
        dict set record $column [lmap row $rows {lindex $row $index}]
    }
    return $record
}

proc wrdata::row_count {record} {
    return [llength [dict get $record time]]
}

# Rows of a per-period record must sit at r*T
proc wrdata::check_clock_rows {path times} {
    variable period
    design_point
    set tolerance [expr {1e-3 * $period}]
    set row 0
    foreach time $times {
        if {abs($time - $row * $period) > $tolerance} {
            fail [format "%s: row %d is at %.6g s, not at %d clock periods (%.6g s)" \
                $path $row $time $row [expr {$row * $period}]]
        }
        incr row
    }
}

proc wrdata::check_increasing {path times {scale time}} {
    set unit [expr {$scale eq "time" ? " s" : $scale eq "frequency" ? " Hz" : ""}]
    set previous -Inf
    set row 0
    foreach time $times {
        if {$time < $previous} {
            fail [format "%s: %s goes back at row %d (%.9g%s after %.9g%s)" $path $scale $row $time $unit $previous $unit]
        }
        set previous $time
        incr row
    }
}

# Index of the first point at or after time
proc wrdata::first_index {times time} {
    set low 0
    set high [llength $times]
    while {$low < $high} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] < $time} {
            set low [expr {$middle + 1}]
        } else {
            set high $middle
        }
    }
    return $low
}

proc wrdata::value_at {times values time} {
    set last [expr {[llength $times] - 1}]
    if {$time < [lindex $times 0] || $time > [lindex $times $last]} {
        fail [format "%.9g s is outside the record" $time]
    }
    set index [first_index $times $time]
    if {$index == 0} {
        return [lindex $values 0]
    }
    set t0 [lindex $times [expr {$index - 1}]]
    set t1 [lindex $times $index]
    set v0 [lindex $values [expr {$index - 1}]]
    set v1 [lindex $values $index]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# First time in [from, to) where values crosses level in direction (rise or
# fall), by linear interpolation. Returns "" when there is none.
proc wrdata::crossing {times values level direction from to} {
    set count [llength $times]
    set index [first_index $times $from]
    if {$index > 0} {
        incr index -1
    }
    set rising [expr {$direction eq "rise"}]
    set t0 [lindex $times $index]
    set v0 [lindex $values $index]
    for {incr index} {$index < $count} {incr index} {
        if {$t0 >= $to} {
            break
        }
        set t1 [lindex $times $index]
        set v1 [lindex $values $index]
        if {$rising ? ($v0 < $level && $v1 >= $level) : ($v0 > $level && $v1 <= $level)} {
            set time [expr {$t0 + ($level - $v0) / ($v1 - $v0) * ($t1 - $t0)}]
            if {$time >= $to} {
                break
            }
            if {$time >= $from} {
                return $time
            }
        }
        set t0 $t1
        set v0 $v1
    }
    return ""
}

# Trapezoid integral of values over [from, to]
proc wrdata::integral {times values from to} {
    set total 0.0
    set t0 $from
    set v0 [value_at $times $values $from]
    set index [first_index $times $from]
    foreach t1 [lrange $times $index end] v1 [lrange $values $index end] {
        if {$t1 >= $to} {
            break
        }
        set total [expr {$total + 0.5 * ($v0 + $v1) * ($t1 - $t0)}]
        set t0 $t1
        set v0 $v1
    }
    set v1 [value_at $times $values $to]
    return [expr {$total + 0.5 * ($v0 + $v1) * ($to - $t0)}]
}

# Integral of the positive part of values over [from, to], exact for the
# piecewise-linear record
proc wrdata::positive_integral {times values from to} {
    set total 0.0
    set t0 $from
    set v0 [value_at $times $values $from]
    set index [first_index $times $from]
    set points [concat [lrange $times $index end] $to]
    set levels [concat [lrange $values $index end] [value_at $times $values $to]]
    foreach t1 $points v1 $levels {
        if {$t1 > $to} {
            set t1 $to
            set v1 [value_at $times $values $to]
        }
        if {$t1 > $t0} {
            if {$v0 >= 0 && $v1 >= 0} {
                set total [expr {$total + 0.5 * ($v0 + $v1) * ($t1 - $t0)}]
            } elseif {$v0 > 0 || $v1 > 0} {
                set high [expr {max($v0, $v1)}]
                set total [expr {$total + 0.5 * $high * $high / abs($v1 - $v0) * ($t1 - $t0)}]
            }
        }
        if {$t1 >= $to} {
            break
        }
        set t0 $t1
        set v0 $v1
    }
    return $total
}

# Power |X(k)|^2 of bins 0..N/2 of the DFT of a real record, N a power of two
proc wrdata::power_spectrum {samples} {
    set count [llength $samples]
    set bits 0
    while {(1 << $bits) < $count} {
        incr bits
    }
    if {$count < 2 || (1 << $bits) != $count} {
        fail "the DFT needs a power of two points, not $count"
    }

    # bit-reversed load
    set real [lrepeat $count 0.0]
    for {set i 0} {$i < $count} {incr i} {
        set j 0
        for {set bit 0} {$bit < $bits} {incr bit} {
            set j [expr {($j << 1) | (($i >> $bit) & 1)}]
        }
        lset real $j [expr {double([lindex $samples $i])}]
    }
    set imag [lrepeat $count 0.0]

    # butterflies
    set pi [expr {acos(-1.0)}]
    for {set size 2} {$size <= $count} {set size [expr {2 * $size}]} {
        set half [expr {$size / 2}]
        for {set k 0} {$k < $half} {incr k} {
            set angle [expr {-2.0 * $pi * $k / $size}]
            set wr [expr {cos($angle)}]
            set wi [expr {sin($angle)}]
            for {set i $k} {$i < $count} {incr i $size} {
                set j [expr {$i + $half}]
                set xr [lindex $real $j]
                set xi [lindex $imag $j]
                set tr [expr {$wr * $xr - $wi * $xi}]
                set ti [expr {$wr * $xi + $wi * $xr}]
                set ur [lindex $real $i]
                set ui [lindex $imag $i]
                lset real $i [expr {$ur + $tr}]
                lset imag $i [expr {$ui + $ti}]
                lset real $j [expr {$ur - $tr}]
                lset imag $j [expr {$ui - $ti}]
            }
        }
    }

    set last [expr {$count / 2}]
    return [lmap re [lrange $real 0 $last] im [lrange $imag 0 $last] {expr {$re * $re + $im * $im}}]
}

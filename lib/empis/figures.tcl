# Predictions of a sizing held against the figures of a sign-off run

namespace eval empis::figures {
    variable usage {usage: empis figures ?-sizing DIR? ?-signoff DIR? ?-limits FILE? ?-design FILE? ?-tables DIR? ?-out FILE?

Holds the kT/C noise and boost-current predictions of a sizing against the
noise and boost_current rows of a sign-off run, at every signed-off corner
that matches the corner of each prediction, and the noise row at tt against
2kT/(OSR Cs) with the drawn Cs. The table goes to the -out file and to
stdout, and the command fails when a comparison misses its bound: 20 % for
the noise and 10 % for the current.

  -sizing DIR    output folder of empis size (default: build/sampler)
  -signoff DIR   report folder of signoff run (default: build/signoff/sampler)
  -limits FILE   specification with the corners (default: signoff/sampler.limits.toml)
  -design FILE   design point, for the OSR (default: build/sampler/design.tcl)
  -tables DIR    device tables, for the unit capacitor (default: build/tables)
  -out FILE      the table (default: build/sampler/figures.md)}

    # A factor of two in the largest part of the current estimate (INV1_P's
    # leakage, a fifth of it) moves the total by about 20 %, so the current
    # is held to 10 %.
    variable noise_bound 0.20
    variable current_bound 0.10
    variable boltzmann 1.380649e-23
    variable header {row where value unit netlist}
    variable prediction_keys {
        noise_temp noise_cap noise_uvrms
        current_process current_temp current_cap current_ua
    }
}

proc empis::figures::fail {message} {
    return -code error -errorcode {EMPIS FIGURES} $message
}

# Inputs

# Rows of a sign-off's spec/values.csv, as a list of {row where value unit netlist}
proc empis::figures::read_values {path} {
    variable header
    if {![file isfile $path]} {
        fail "$path: no such file (signoff run writes it)"
    }
    set lines [split [string trimright [empis::sweep::read_file $path] \n] \n]
    if {[split [lindex $lines 0] ,] ne $header} {
        fail "$path: the first line is '[lindex $lines 0]', not '[join $header ,]'"
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != [llength $header]} {
            fail "$path: line $number has [llength $fields] fields, not [llength $header]: '$line'"
        }
        lassign $fields row where value unit netlist
        if {![empis::table::finite $value]} {
            fail "$path: line $number: the value of $row at $where is '$value', not a number"
        }
        lappend rows [list $row $where [expr {double($value)}] $unit $netlist]
    }
    if {[llength $rows] == 0} {
        fail "$path: no rows"
    }
    return $rows
}

# The [[corner]] tables of a limits file, as a dict from each name to
# {process temp cap}; a corner without cap is at the nominal capacitors
proc empis::figures::read_corners {path} {
    if {![file isfile $path]} {
        fail "$path: no such file"
    }
    set corners {}
    set current ""
    set number 0
    foreach line [split [empis::sweep::read_file $path] \n] {
        incr number
        # a comment starts at a # outside quotes
        set text [string trim [regsub {^((?:[^"#]|"[^"]*")*)#.*$} $line {\1}]]
        if {$text eq ""} {
            continue
        }
        if {[regexp {^\[} $text]} {
            if {$current ne ""} {
                lappend corners $current
            }
            set current [expr {$text eq {[[corner]]} ? [dict create line $number] : ""}]
            continue
        }
        if {$current eq ""} {
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.+)$} $text -> key value]} {
            fail "$path: line $number of a corner is not KEY = VALUE: '$line'"
        }
        if {[regexp {^"([^"]*)"$} $value -> string]} {
            set value $string
        }
        dict set current $key $value
    }
    if {$current ne ""} {
        lappend corners $current
    }

    set result {}
    foreach corner $corners {
        foreach key {name process temp} {
            if {![dict exists $corner $key]} {
                fail "$path: the corner at line [dict get $corner line] has no $key"
            }
        }
        set name [dict get $corner name]
        if {![empis::table::finite [dict get $corner temp]]} {
            fail "$path: the temperature of corner $name is '[dict get $corner temp]', not a number"
        }
        set cap [expr {[dict exists $corner cap] ? [dict get $corner cap] : "nom"}]
        if {$cap ni {nom low high}} {
            fail "$path: the capacitor corner of $name is '$cap', not nom, low or high"
        }
        if {[dict exists $result $name]} {
            fail "$path: two corners are named $name"
        }
        dict set result $name [list [dict get $corner process] [expr {double([dict get $corner temp])}] $cap]
    }
    if {[dict size $result] == 0} {
        fail "$path: no corners"
    }
    return $result
}

proc empis::figures::read_predictions {path} {
    variable prediction_keys
    if {[catch {empis::predict::read_array $path prediction} values]} {
        fail $values
    }
    foreach key $prediction_keys {
        if {![dict exists $values $key]} {
            fail "$path: no $key in ::prediction"
        }
    }
    foreach key {noise_temp noise_uvrms current_temp current_ua} {
        if {![empis::table::finite [dict get $values $key]]} {
            fail "$path: $key is '[dict get $values $key]', not a number"
        }
    }
    foreach key {noise_uvrms current_ua} {
        if {!([dict get $values $key] > 0)} {
            fail "$path: $key is [dict get $values $key], not positive"
        }
    }
    return $values
}

# Comparisons

# Names of the corners at a temperature and capacitor corner, and at a
# process unless process is empty, in the order of the limits file
proc empis::figures::matching {corners process temp cap} {
    set names {}
    dict for {name corner} $corners {
        lassign $corner corner_process corner_temp corner_cap
        if {($process eq "" || $process eq $corner_process) && $corner_temp == $temp && $corner_cap eq $cap} {
            lappend names $name
        }
    }
    return $names
}

# The one value of a row at a corner
proc empis::figures::value {values row where} {
    set found [lsearch -all -inline -exact -index 1 [lsearch -all -inline -exact -index 0 $values $row] $where]
    if {[llength $found] == 0} {
        fail "the sign-off has no $row figure at $where"
    }
    if {[llength $found] > 1} {
        fail "the sign-off has [llength $found] $row figures at $where"
    }
    lindex $found 0 2
}

proc empis::figures::compare {prediction measured bound} {
    if {!($measured > 0)} {
        fail "the sign-off figure $measured is not positive"
    }
    set error [expr {($prediction - $measured) / double($measured)}]
    list $error [expr {abs($error) <= $bound ? "pass" : "MISS"}]
}

proc empis::figures::corner_text {corners name} {
    lassign [dict get $corners $name] process temp cap
    format "%s (%s, %g C, cap %s)" $name $process $temp $cap
}

# Rows {what corner prediction sign-off unit bound error result} of every comparison
proc empis::figures::comparisons {predictions corners values osr cs} {
    variable noise_bound
    variable current_bound
    variable boltzmann
    set rows {}

    # kT/C noise, which no process moves
    set names [matching $corners "" [dict get $predictions noise_temp] [dict get $predictions noise_cap]]
    if {[llength $names] == 0} {
        fail [format "no signed-off corner is at %g C and cap %s, the corner of the noise prediction" \
            [dict get $predictions noise_temp] [dict get $predictions noise_cap]]
    }
    foreach name $names {
        set measured [value $values noise $name]
        lappend rows [list "kT/C noise" [corner_text $corners $name] [dict get $predictions noise_uvrms] $measured uVrms \
            $noise_bound {*}[compare [dict get $predictions noise_uvrms] $measured $noise_bound]]
    }

    # boost current
    set names [matching $corners [dict get $predictions current_process] [dict get $predictions current_temp] [dict get $predictions current_cap]]
    if {[llength $names] == 0} {
        fail [format "no signed-off corner is at %s, %g C and cap %s, the corner of the current prediction" \
            [dict get $predictions current_process] [dict get $predictions current_temp] [dict get $predictions current_cap]]
    }
    foreach name $names {
        set measured [value $values boost_current $name]
        lappend rows [list "boost current" [corner_text $corners $name] [dict get $predictions current_ua] $measured uA \
            $current_bound {*}[compare [dict get $predictions current_ua] $measured $current_bound]]
    }

    # hand figure at tt, with the drawn Cs at that corner's capacitors
    if {![dict exists $corners tt]} {
        fail "the specification has no corner tt for the hand figure"
    }
    lassign [dict get $corners tt] process temp cap
    set capacitance [dict get $cs $cap]
    set hand [expr {1e6 * sqrt(2.0 * $boltzmann * ($temp + 273.15) / ($osr * $capacitance))}]
    set measured [value $values noise tt]
    lappend rows [list [format "2kT/(OSR Cs), drawn Cs %.1f fF" [expr {$capacitance * 1e15}]] [corner_text $corners tt] \
        $hand $measured uVrms $noise_bound {*}[compare $hand $measured $noise_bound]]
    return $rows
}

# Drawn Cs at each capacitor corner, from the sizes and the capacitor table
proc empis::figures::drawn_cs {sizes tables} {
    set path [file join $tables cap_mim_m3_1.tsv]
    if {![file isfile $path]} {
        fail "missing table $path (empis sweep -device cap_mim_m3_1 builds it)"
    }
    set result {}
    foreach cap {nom low high} {
        dict set result $cap [expr {[dict get $sizes cs_units] * [empis::table::mim_unit $path $cap [dict get $sizes unit_w]]}]
    }
    return $result
}

proc empis::figures::report {rows sources} {
    dict with sources {}
    set lines [list "# Predictions against the sign-off" "" \
        "Generated by bin/empis figures from $sizing/predictions.tcl and the sign-off figures in $signoff/spec/values.csv, with the corners of $limits." \
        "" "| What | Corner | Prediction | Sign-off | Error | Bound | Result |" "|---|---|---|---|---|---|---|"]
    foreach row $rows {
        lassign $row what corner prediction measured unit bound error result
        lappend lines [format "| %s | %s | %.4g %s | %.4g %s | %+.1f %% | %g %% | %s |" $what $corner $prediction $unit $measured $unit \
            [expr {100.0 * $error}] [expr {100.0 * $bound}] $result]
    }
    return "[join $lines \n]\n"
}

proc empis::figures::command {arguments} {
    variable usage
    array set option {
        -sizing build/sampler -signoff build/signoff/sampler -limits signoff/sampler.limits.toml
        -design build/sampler/design.tcl -tables build/tables -out build/sampler/figures.md
    }
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments name]
        if {$name in {-help --help -h}} {
            puts $usage
            return
        }
        if {![info exists option($name)]} {
            empis::cli::usage_error "figures: unknown option '$name' (known: [join [lsort [array names option]] {, }], -help)" $usage
        }
        if {[llength $arguments] == 0 || [lindex $arguments 0] eq ""} {
            empis::cli::usage_error "figures: $name needs a value" $usage
        }
        set arguments [lassign $arguments option($name)]
    }

    file delete $option(-out)
    set predictions [read_predictions [file join $option(-sizing) predictions.tcl]]
    if {[catch {empis::predict::read_array [file join $option(-sizing) sizes.tcl] size} sizes]} {
        fail $sizes
    }
    set point [empis::size::read_design $option(-design)]
    set corners [read_corners $option(-limits)]
    set values [read_values [file join $option(-signoff) spec values.csv]]
    set cs [drawn_cs $sizes $option(-tables)]
    set rows [comparisons $predictions $corners $values [dict get $point design osr] $cs]

    set text [report $rows [dict create sizing $option(-sizing) signoff $option(-signoff) limits $option(-limits)]]
    file mkdir [file dirname $option(-out)]
    empis::sweep::write_file $option(-out) $text
    puts -nonewline $text
    set missed [lmap row $rows {
        if {[lindex $row end] eq "pass"} continue
        format "%s at %s" [lindex $row 0] [lindex $row 1]
    }]
    if {[llength $missed] > 0} {
        fail "[llength $missed] of [llength $rows] comparisons missed: [join $missed {, }]"
    }
}

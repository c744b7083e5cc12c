# Command line of bin/empis

namespace eval empis::cli {
    variable usage {usage: empis COMMAND ?OPTIONS?

commands:
  sweep    tabulate Ron, gate capacitance and off-leakage of the kit's devices
  size     size the sampling network of a design point from the device tables
  predict  hold the predictions of a sizing against ngspice runs of the sized circuit
  figures  hold the noise and current predictions against a sign-off's figures
  help     print this text

empis COMMAND -help prints the options of a command.}

    variable sweep_usage {usage: empis sweep ?-device NAME? ?-l UM? ?-w UM? ?-corner C? ?-temp T? ?-jobs N? ?-out DIR? ?-kit KIT?

With no options every table is built into build/tables: nfet_01v8_lvt and
pfet_01v8_lvt at L of 0.35, 0.5 and 1 um, nfet_03v3_nvt at 0.5 and 0.9 um, each
at tt, ss, ff, sf and fs and at -40, 27 and 85 C, at W = 10 um, and
cap_mim_m3_1 (square units of 4, 8 and 12 um at the nom, low and high
capacitor corners). -l, -w, -corner and -temp select FET tables only.

  -device NAME   nfet_01v8_lvt, pfet_01v8_lvt, nfet_03v3_nvt or cap_mim_m3_1
  -l UM          channel length in um, inside the device's model range
  -w UM          drawn width in um (default 10); other widths go to DIR/DEVICE/wWum/
  -corner C      tt, ss, ff, sf or fs
  -temp T        -40, 27 or 85
  -jobs N        decks run at a time (default: the number of cores)
  -out DIR       output folder (default: build/tables)
  -kit KIT       process kit under PDK_ROOT (default: sky130A)}
}

proc empis::cli::usage_error {message {text ""}} {
    variable usage
    if {$text eq ""} {
        set text $usage
    }
    return -code error -errorcode {EMPIS USAGE} "$message\n$text"
}

proc empis::cli::cores {} {
    if {![catch {exec nproc} count] && [string is integer -strict $count] && $count > 0} {
        return $count
    }
    return 1
}

# Returns the exit status: 0 done, 1 failed, 2 usage error
proc empis::cli::main {arguments} {
    variable usage
    set failed [catch {dispatch $arguments} message options]
    if {!$failed} {
        return 0
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] eq "EMPIS" && [lindex $code 1] eq "USAGE"} {
        puts stderr "empis: $message"
        return 2
    }
    puts stderr "empis: $message"
    return 1
}

proc empis::cli::dispatch {arguments} {
    variable usage
    if {[llength $arguments] == 0} {
        usage_error "no command given"
    }
    set arguments [lassign $arguments command]
    switch -- $command {
        help - -help - --help {
            puts $usage
        }
        sweep {
            sweep $arguments
        }
        size {
            empis::size::command $arguments
        }
        predict {
            empis::predict::command $arguments
        }
        figures {
            empis::figures::command $arguments
        }
        default {
            usage_error "unknown command '$command' (known: sweep, size, predict, figures, help)"
        }
    }
}

proc empis::cli::sweep {arguments} {
    variable sweep_usage
    set kit sky130A
    set jobs [cores]
    set out build/tables

    # device, length, corner and temp stay unset unless given, so that an
    # empty value is checked rather than read as no choice
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments option]
        if {$option in {-help --help -h}} {
            puts $sweep_usage
            return
        }
        if {$option ni {-device -l -w -corner -temp -jobs -out -kit}} {
            usage_error "sweep: unknown option '$option' (known: -device, -l, -w, -corner, -temp, -jobs, -out, -kit, -help)" $sweep_usage
        }
        if {[llength $arguments] == 0} {
            usage_error "sweep: $option needs a value" $sweep_usage
        }
        set arguments [lassign $arguments value]
        switch -- $option {
            -device { set device $value }
            -l { set length $value }
            -w { set width $value }
            -corner { set corner $value }
            -temp { set temp $value }
            -jobs { set jobs $value }
            -out { set out $value }
            -kit { set kit $value }
        }
    }

    if {$kit ni [empis::kit::known_kits]} {
        usage_error "sweep: unknown kit '$kit' (known: [join [empis::kit::known_kits] {, }])" $sweep_usage
    }
    # The capacitor has no L, W, corner or temperature of the FET kind, so
    # those options narrow the sweep to FETs, and given with it they are an
    # error rather than ignored
    set known [empis::kit::known_devices]
    set narrowing {}
    foreach {option name} {-l length -w width -corner corner -temp temp} {
        if {[info exists $name]} {
            lappend narrowing $option
        }
    }
    if {[info exists device]} {
        if {$device ni $known} {
            usage_error "sweep: unknown device '$device' (known: [join $known {, }])" $sweep_usage
        }
        if {[empis::kit::is_capacitor $device] && [llength $narrowing] > 0} {
            usage_error "sweep: [join $narrowing {, }] does not apply to $device, which is tabulated at its own capacitor corners" $sweep_usage
        }
        set devices [list $device]
    } elseif {[llength $narrowing] > 0} {
        set devices [empis::kit::device_names]
    } else {
        set devices $known
    }
    set lengths {}
    if {[info exists length]} {
        # NaN passes every comparison, so the test is written to fail it
        if {![string is double -strict $length] || !($length > 0 && $length <= 100)} {
            usage_error "sweep: -l '$length' is not a length in um" $sweep_usage
        }
        check_range $devices L l $length
        set lengths [list $length]
    }
    if {[info exists width]} {
        if {![string is double -strict $width] || !($width > 0)} {
            usage_error "sweep: -w '$width' is not a width in um" $sweep_usage
        }
        check_range $devices W w $width
    } else {
        set width ""
    }
    set corners $empis::kit::corners
    if {[info exists corner]} {
        if {$corner ni $corners} {
            usage_error "sweep: unknown corner '$corner' (known: [join $corners {, }])" $sweep_usage
        }
        set corners [list $corner]
    }
    set temperatures $empis::kit::temperatures
    if {[info exists temp]} {
        if {$temp ni $temperatures} {
            usage_error "sweep: unknown temperature '$temp' (known: [join $temperatures {, }])" $sweep_usage
        }
        set temperatures [list $temp]
    }
    if {![string is integer -strict $jobs] || $jobs < 1} {
        usage_error "sweep: -jobs '$jobs' is not a positive whole number" $sweep_usage
    }
    if {$out eq ""} {
        usage_error "sweep: -out is empty" $sweep_usage
    }

    # the library is looked up before any deck is written
    empis::kit::library $kit

    set selection [empis::sweep::selection $devices $lengths $corners $temperatures $width]
    set start [clock milliseconds]
    set cpu_start [children_cpu]
    set written [empis::sweep::run $kit $selection $jobs $out [list apply {{line} {puts $line; flush stdout}}]]
    set summary [format "empis sweep: %d tables from %d decks in %s, %.1f s wall, %.2f core-minutes of ngspice, %d jobs" \
        [llength $written] [llength $selection] $out [expr {([clock milliseconds] - $start) / 1000.0}] \
        [expr {([children_cpu] - $cpu_start) / 60.0}] $jobs]
    puts $summary
    empis::sweep::write_file [file join $out sweep.time] "$summary\n"
}

# A length or width inside the model range of every device
proc empis::cli::check_range {devices name key value} {
    variable sweep_usage
    foreach device $devices {
        set minimum [empis::kit::device $device min_$key]
        set maximum [empis::kit::device $device max_$key]
        if {$value < $minimum || $value > $maximum} {
            usage_error "sweep: $name of $value um is outside the range of $device ($minimum um to $maximum um)" $sweep_usage
        }
    }
}

# CPU seconds of the finished child processes, from /proc
proc empis::cli::children_cpu {} {
    set channel [open /proc/self/stat r]
    set stat [read $channel]
    close $channel
    set fields [split [string trim [string range $stat [string last ) $stat]+2 end]]]
    set ticks [exec getconf CLK_TCK]
    expr {([lindex $fields 13] + [lindex $fields 14]) / double($ticks)}
}

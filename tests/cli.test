# Tests of the bin/empis command line
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# scratch folder
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    empis-[file rootname [file tail [info script]]]-[pid]]
file mkdir $scratch
configure {*}$argv -tmpdir $scratch

proc finish {} {
    file delete -force $::scratch
    cleanupTests
}

# Every run goes without PDK_ROOT, so options that are accepted stop at the
# kit lookup (exit 1) and never start a sweep. Returns {status stdout stderr}.
proc run_empis {args} {
    global env
    set out [file join $::scratch stdout.txt]
    set err [file join $::scratch stderr.txt]
    set saved [array get env PDK_ROOT]
    unset -nocomplain env(PDK_ROOT)
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $::root bin empis] {*}$args >$out 2>$err} message options]} {
        set status 1
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
        }
    }
    array set env $saved
    set result [list $status [viewFile $out] [viewFile $err]]
    file delete $out $err
    return $result
}

# A usage error: exit 2, nothing on stdout, the message and the usage on stderr
proc usage_error {result message} {
    lassign $result status stdout stderr
    list $status $stdout [expr {[string first "empis: $message\nusage: empis" $stderr] == 0}]
}

# Options that pass the checks stop at the kit lookup
proc accepted {result} {
    lassign $result status stdout stderr
    list $status $stdout $stderr
}

set out [file join $scratch out]
set no_kit [list 1 {} "empis: PDK_ROOT is not set"]

# Help

foreach {number word} {1 help 2 -help 3 --help} {
    test cli-1.$number "empis $word prints the usage" -body {
        lassign [run_empis $word] status stdout stderr
        list $status [string match "usage: empis COMMAND*sweep*help*" $stdout] $stderr
    } -result {0 1 {}}
}

test cli-1.4 {empis sweep -help prints every option} -body {
    lassign [run_empis sweep -help] status stdout stderr
    set options [lmap option {-device -l -w -corner -temp -jobs -out -kit} {expr {[string first "  $option " $stdout] >= 0}}]
    list $status [string match "usage: empis sweep *" $stdout] $options $stderr
} -result {0 1 {1 1 1 1 1 1 1 1} {}}

test cli-1.5 {no command is a usage error} -body {
    usage_error [run_empis] "no command given"
} -result {2 {} 1}

test cli-1.6 {an unknown command is a usage error that names the known ones} -body {
    usage_error [run_empis tabulate] "unknown command 'tabulate' (known: sweep, size, predict, figures, help)"
} -result {2 {} 1}

# Options

test cli-2.1 {an unknown option is a usage error that names the known ones} -body {
    usage_error [run_empis sweep -width 10] \
        "sweep: unknown option '-width' (known: -device, -l, -w, -corner, -temp, -jobs, -out, -kit, -help)"
} -result {2 {} 1}

foreach option {-device -l -w -corner -temp -jobs -out -kit} {
    test cli-2.2$option "$option without a value is a usage error" -body {
        usage_error [run_empis sweep -out $out $option] "sweep: $option needs a value"
    } -result {2 {} 1}
}

test cli-2.3 {an unknown kit is a usage error} -body {
    usage_error [run_empis sweep -kit nokit -out $out] "sweep: unknown kit 'nokit' (known: sky130A)"
} -result {2 {} 1}

test cli-2.4 {the known kit is accepted} -body {
    accepted [run_empis sweep -kit sky130A -device nfet_01v8_lvt -l 0.35 -corner tt -temp 27 -out $out]
} -result $no_kit

test cli-2.5 {an unknown device is a usage error} -body {
    usage_error [run_empis sweep -device nfet_09v9_none -out $out] \
        "sweep: unknown device 'nfet_09v9_none' (known: nfet_01v8_lvt, pfet_01v8_lvt, nfet_03v3_nvt, cap_mim_m3_1)"
} -result {2 {} 1}

test cli-2.6 {an unknown corner is a usage error} -body {
    usage_error [run_empis sweep -corner tf -out $out] "sweep: unknown corner 'tf' (known: tt, ss, ff, sf, fs)"
} -result {2 {} 1}

test cli-2.7 {an unknown temperature is a usage error} -body {
    usage_error [run_empis sweep -temp 25 -out $out] "sweep: unknown temperature '25' (known: -40, 27, 85)"
} -result {2 {} 1}

foreach {number jobs} {1 0 2 -1 3 1.5 4 two} {
    test cli-2.8.$number "-jobs $jobs is a usage error" -body {
        usage_error [run_empis sweep -jobs $jobs -device nfet_01v8_lvt -out $out] \
            "sweep: -jobs '$jobs' is not a positive whole number"
    } -result {2 {} 1}
}

test cli-2.9 {-jobs 1 is accepted} -body {
    accepted [run_empis sweep -jobs 1 -device nfet_01v8_lvt -l 0.35 -corner tt -temp 27 -out $out]
} -result $no_kit

foreach {number device length minimum maximum} {
    1 nfet_01v8_lvt 0.34 0.35 20
    2 pfet_01v8_lvt 20.01 0.35 20
    3 nfet_03v3_nvt 0.49 0.5 0.9
    4 nfet_03v3_nvt 0.91 0.5 0.9
} {
    test cli-2.10.$number "L of $length um is outside the range of $device" -body {
        usage_error [run_empis sweep -device $device -l $length -out $out] \
            "sweep: L of $length um is outside the range of $device ($minimum um to $maximum um)"
    } -result {2 {} 1}
}

foreach {number device length} {1 nfet_01v8_lvt 0.35 2 pfet_01v8_lvt 20 3 nfet_03v3_nvt 0.5 4 nfet_03v3_nvt 0.9} {
    test cli-2.11.$number "L of $length um is inside the range of $device" -body {
        accepted [run_empis sweep -device $device -l $length -corner tt -temp 27 -out $out]
    } -result $no_kit
}

foreach {number length} {1 abc 2 0 3 -0.5 4 {} 5 nan 6 100.01} {
    test cli-2.12.$number "-l '$length' is a usage error" -body {
        usage_error [run_empis sweep -device nfet_01v8_lvt -l $length -out $out] "sweep: -l '$length' is not a length in um"
    } -result {2 {} 1}
}

test cli-2.13 {an empty device is a usage error} -body {
    usage_error [run_empis sweep -device {} -out $out] "sweep: unknown device '' (known: nfet_01v8_lvt, pfet_01v8_lvt, nfet_03v3_nvt, cap_mim_m3_1)"
} -result {2 {} 1}

test cli-2.14 {an empty corner is a usage error} -body {
    usage_error [run_empis sweep -corner {} -out $out] "sweep: unknown corner '' (known: tt, ss, ff, sf, fs)"
} -result {2 {} 1}

test cli-2.15 {an empty temperature is a usage error} -body {
    usage_error [run_empis sweep -temp {} -out $out] "sweep: unknown temperature '' (known: -40, 27, 85)"
} -result {2 {} 1}

test cli-2.16 {an empty output folder is a usage error} -body {
    usage_error [run_empis sweep -device nfet_01v8_lvt -l 0.35 -corner tt -temp 27 -out {}] "sweep: -out is empty"
} -result {2 {} 1}

# Widths

foreach device {nfet_01v8_lvt pfet_01v8_lvt nfet_03v3_nvt} {
    foreach width {0.41 100.01} {
        test cli-2.18.$device.$width "W of $width um is outside the range of $device" -body {
            usage_error [run_empis sweep -device $device -w $width -out $out] \
                "sweep: W of $width um is outside the range of $device (0.42 um to 100 um)"
        } -result {2 {} 1}
    }
    foreach width {0.42 100 10} {
        test cli-2.19.$device.$width "W of $width um is inside the range of $device" -body {
            accepted [run_empis sweep -device $device -w $width -corner tt -temp 27 -out $out]
        } -result $no_kit
    }
}

test cli-2.20 {without -device every device's W range is checked} -body {
    usage_error [run_empis sweep -w 0.41 -out $out] \
        "sweep: W of 0.41 um is outside the range of nfet_01v8_lvt (0.42 um to 100 um)"
} -result {2 {} 1}

foreach {number width} {1 abc 2 {} 3 0 4 -0.42 5 0.42um 6 nan 7 -NaN} {
    test cli-2.21.$number "-w '$width' is a usage error" -body {
        usage_error [run_empis sweep -device nfet_01v8_lvt -w $width -out $out] "sweep: -w '$width' is not a width in um"
    } -result {2 {} 1}
}

test cli-2.22 {-w inf is outside every range} -body {
    usage_error [run_empis sweep -device pfet_01v8_lvt -w inf -out $out] \
        "sweep: W of inf um is outside the range of pfet_01v8_lvt (0.42 um to 100 um)"
} -result {2 {} 1}

test cli-2.17 {no usage error leaves an output folder} -body {
    file exists $out
} -result 0

finish

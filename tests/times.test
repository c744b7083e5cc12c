# Bench run times read from a sign-off folder
package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root benches times.tcl]

proc run_times {folder} {
    set code [catch {exec [info nameofexecutable] $::script $folder 2>@1} output]
    list $code $output
}

proc make_run {folder bench point seconds} {
    set run [file join $folder spec $bench $point]
    file mkdir $run
    foreach name {run.sp run.log} {
        close [open [file join $run $name] w]
    }
    set now [clock seconds]
    file mtime [file join $run run.sp] [expr {$now - $seconds}]
    file mtime [file join $run run.log] $now
}

test times-1 {each run's time and the bench total} -setup {
    set folder [makeDirectory signoff1]
    make_run $folder thd tt 70
    make_run $folder thd fs_cold 90
    make_run $folder boost tt 5
} -body {
    lassign [run_times $folder] code output
    list $code [regexp {thd +fs_cold +90} $output] [regexp {thd +total of 2 runs +160} $output] [regexp {boost +total of 1 runs +5} $output]
} -result {0 1 1 1}

test times-2 {a missing folder is an error} -body {
    run_times [file join [temporaryDirectory] nowhere]
} -match glob -result {1 *no bench runs*}

test times-3 {a run without its log is an error} -setup {
    set folder [makeDirectory signoff3]
    make_run $folder thd tt 70
    file delete [file join $folder spec thd tt run.log]
} -body {
    run_times $folder
} -match glob -result {1 *has no run.log*}

cleanupTests

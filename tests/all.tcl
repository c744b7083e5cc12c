# Runs each tests/*.test, or each tests/SET/*.test, in its own tclsh and totals the results

set here [file dirname [file normalize [info script]]]

# The tests in tests/signed read the report of the last sign-off run, so
# make test runs them after it as their own set, with their own misses.
if {[llength $argv] > 0 && [string index [lindex $argv 0] 0] ne "-"} {
    set argv [lassign $argv folder]
    set here [file join $here $folder]
    if {![file isdirectory $here]} {
        puts "no test set $here"
        puts "0 passed, 1 failed"
        exit 1
    }
}
set passed 0
set failed 0
set skipped 0

# Listed misses: tests that fail today and stay in, one name and its reason a
# line. A listed test that fails counts as a miss, not a failure; one that no
# longer fails makes the run fail, so that the list is kept exact.
set misses {}
set misses_path [file join $here misses]
if {[file isfile $misses_path]} {
    set channel [open $misses_path r]
    foreach line [split [read $channel] \n] {
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> name reason]} {
            puts "tests/misses: '$line' is not a test name and a reason"
            puts "0 passed, 1 failed"
            exit 1
        }
        dict set misses $name $reason
    }
    close $channel
}
set failed_names {}

set files [lsort [glob -nocomplain -directory $here *.test]]
if {[llength $files] == 0} {
    puts "no test files in $here"
    puts "0 passed, 1 failed"
    exit 1
}

foreach file $files {
    set name [file tail $file]
    puts $name
    flush stdout
    set summary ""
    set pipe [open |[list [info nameofexecutable] $file {*}$argv 2>@1] r]
    while {[gets $pipe line] >= 0} {
        if {[regexp {^==== (\S+) FAILED$} $line -> name]} {
            lappend failed_names $name
        }
        if {[regexp {^[^:]+:\tTotal\t\d+\tPassed\t(\d+)\tSkipped\t(\d+)\tFailed\t(\d+)$} $line -> p s f]} {
            set summary [list $p $s $f]
        }
        puts $line
    }

    # A file that dies or exits non-zero counts as one more failure, because
    # its summary line, if any, may not cover every test in it.
    set crashed [catch {close $pipe} message]
    if {$crashed} {
        puts "$name: $message"
    }
    if {$summary eq ""} {
        puts "$name: no tcltest summary line"
        incr failed
    } else {
        lassign $summary p s f
        incr passed $p
        incr skipped $s
        incr failed [expr {$f + $crashed}]
    }
}

# a listed miss counts once, as a miss
set missed 0
dict for {name reason} $misses {
    if {$name in $failed_names} {
        puts "listed miss: $name ($reason)"
        incr missed
        incr failed -1
    } else {
        puts "tests/misses lists $name, which did not fail: drop it from the list"
        incr failed
    }
}
if {$missed > 0} {
    puts "$missed listed misses (tests/misses)"
}
if {$skipped > 0} {
    puts "$skipped skipped"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]

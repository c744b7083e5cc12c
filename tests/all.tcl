# Runs each tests/*.test in its own tclsh and totals the results

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set skipped 0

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

if {$skipped > 0} {
    puts "$skipped skipped"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]

# Run time of every bench run in a sign-off folder, from the file times of its deck and logs
proc fail {message} {
    puts stderr "error: times.tcl: $message"
    exit 1
}

set folder [lindex $argv 0]
if {$folder eq "" || ![file isdirectory $folder/spec]} {
    fail "no bench runs under '$folder/spec'"
}

# each run folder holds run.sp (written first), run.log and, after a post-processor, post.log
set rows {}
foreach deck [lsort [glob -nocomplain -directory $folder/spec */*/run.sp]] {
    set run [file dirname $deck]
    set bench [file tail [file dirname $run]]
    set point [file tail $run]
    set last [file join $run run.log]
    if {![file exists $last]} {
        fail "$run has no run.log"
    }
    if {[file exists [file join $run post.log]]} {
        set last [file join $run post.log]
    }
    lappend rows [list $bench $point [expr {[file mtime $last] - [file mtime $deck]}]]
}
if {![llength $rows]} {
    fail "no run.sp under $folder/spec"
}

puts [format "%-10s %-24s %8s" bench point seconds]
foreach row $rows {
    lassign $row bench point seconds
    puts [format "%-10s %-24s %8d" $bench $point $seconds]
    dict incr total $bench $seconds
    dict incr runs $bench
}
dict for {bench seconds} $total {
    puts [format "%-10s %-24s %8d" $bench "total of [dict get $runs $bench] runs" $seconds]
}

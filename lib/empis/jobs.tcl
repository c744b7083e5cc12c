# Running ngspice decks a few at a time

namespace eval empis::jobs {
    variable state
}

# Run deck.spice in each folder with ngspice, at most jobs at a time, with
# its output in ngspice.log. When a run ends, done is called with the folder,
# the exit message of a run that exited with an error (empty otherwise) and
# the run's wall time in seconds. An error from done stops the rest: no new
# run is started, the running ones are stopped, and the error is raised.
proc empis::jobs::run {name folders jobs done} {
    variable state
    array unset state
    set state(name) $name
    set state(queue) $folders
    set state(running) 0
    set state(failure) ""
    set state(done) $done
    set state(channels) {}
    set state(finished) [expr {[llength $folders] == 0}]
    while {$state(running) < $jobs && [llength $state(queue)] > 0} {
        start_next
    }
    while {!$state(finished)} {
        vwait [namespace current]::state(finished)
    }
    if {$state(failure) ne ""} {
        error $state(failure)
    }
}

proc empis::jobs::start_next {} {
    variable state
    set state(queue) [lassign $state(queue) folder]
    set command [list sh -c {cd "$1" && exec ngspice -b deck.spice > ngspice.log 2>&1} $state(name) $folder]
    set channel [open |$command r]
    fconfigure $channel -blocking 0
    set state(folder,$channel) $folder
    set state(start,$channel) [clock milliseconds]
    lappend state(channels) $channel
    incr state(running)
    fileevent $channel readable [list [namespace current]::finish $channel]
}

proc empis::jobs::finish {channel} {
    variable state
    read $channel
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set exit ""
    if {[catch {close $channel} message]} {
        set exit $message
    }
    incr state(running) -1
    set state(channels) [lsearch -all -inline -not -exact $state(channels) $channel]
    if {$state(failure) eq ""} {
        set seconds [expr {([clock milliseconds] - $state(start,$channel)) / 1000.0}]
        if {[catch {{*}$state(done) $state(folder,$channel) $exit $seconds} message]} {
            set state(failure) $message
            stop_all
        }
    }
    if {$state(failure) eq "" && [llength $state(queue)] > 0} {
        start_next
    } elseif {$state(running) == 0} {
        set state(finished) 1
    }
}

proc empis::jobs::stop_all {} {
    variable state
    set state(queue) {}
    foreach channel $state(channels) {
        foreach process [pid $channel] {
            catch {exec pkill -TERM -P $process}
            catch {exec kill -TERM $process}
        }
    }
}

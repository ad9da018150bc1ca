namespace eval balvane::pool {
    variable state
}

proc balvane::pool::default_workers {} {
    if {[info exists ::env(BALVANE_JOBS)]} {
        set count $::env(BALVANE_JOBS)
        if {![string is integer -strict $count] || $count < 1} {
            error "pool: BALVANE_JOBS must be a positive integer, not '$count'"
        }
        return $count
    }
    # GNU nproc reports OMP_NUM_THREADS when it is set, and every ngspice run
    # has it at 1, so the cores are counted without it.
    if {![catch {exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc} count]
            && [string is integer -strict $count] && $count > 0} {
        return $count
    }
    return 1
}

# Run ngspice decks. JOBS is a list of dicts with keys name, deck (the deck
# text) and, optionally, cost. Each worker owns one run folder under FOLDER
# and runs one deck at a time with a single thread. The costliest deck is
# started first. DONE, when given, is a command prefix called with the name
# and result of every finished deck; it returns further jobs to queue, and an
# error it raises ends the run. Returns a dict NAME -> dict exit_code stdout
# stderr worker seconds (wall time of the deck).
proc balvane::pool::run {jobs folder {workers ""} {done ""}} {
    variable state
    if {$workers eq ""} {
        set workers [default_workers]
    }
    if {![string is integer -strict $workers] || $workers < 1} {
        error "pool: the worker count must be a positive integer, not '$workers'"
    }
    if {[llength $jobs] == 0} {
        return [dict create]
    }

    array unset state
    set state(queue) {}
    set state(names) {}
    set state(results) [dict create]
    set state(running) 0
    set state(done) 0
    set state(folder) $folder
    set state(callback) $done
    set state(error) ""
    set state(idle) {}
    enqueue $jobs

    for {set worker 0} {$worker < $workers} {incr worker} {
        file mkdir [file join $folder worker-$worker]
        start_next $worker
    }
    while {$state(running) > 0} {
        vwait ::balvane::pool::state(done)
    }
    if {$state(error) ne ""} {
        error $state(error)
    }
    return $state(results)
}

proc balvane::pool::enqueue {jobs} {
    variable state
    foreach job $jobs {
        set name [dict get $job name]
        if {$name in $state(names)} {
            error "pool: two jobs are named $name"
        }
        lappend state(names) $name
        if {![dict exists $job cost]} {
            dict set job cost 1
        }
        lappend state(queue) $job
    }
    # lsort is a merge sort, so decks of equal cost keep their order
    set state(queue) [lsort -decreasing -command {apply {{a b} {
        expr {[dict get $a cost] < [dict get $b cost] ? -1 : [dict get $a cost] > [dict get $b cost] ? 1 : 0}
    }}} $state(queue)]
}

proc balvane::pool::start_next {worker} {
    variable state
    if {[llength $state(queue)] == 0 || $state(error) ne ""} {
        lappend state(idle) $worker
        return
    }
    set job [lindex $state(queue) 0]
    set state(queue) [lrange $state(queue) 1 end]

    set dir [file join $state(folder) worker-$worker]
    foreach stale [glob -nocomplain -directory $dir *] {
        file delete -force $stale
    }
    set channel [open [file join $dir deck.sp] w]
    puts -nonewline $channel [dict get $job deck]
    close $channel

    # ngspice starts a second OpenMP thread for device evaluation whatever
    # OMP_NUM_THREADS says, unless num_threads is set before the circuit loads.
    set channel [open [file join $dir .spiceinit] w]
    puts $channel "set num_threads=1"
    close $channel

    set command {cd "$1" || exit 1; OMP_NUM_THREADS=1 ngspice -b deck.sp >stdout.txt 2>stderr.txt </dev/null; echo $? >exit_code.txt}
    set pipe [open [list | sh -c $command sh $dir] r]
    fconfigure $pipe -blocking 0
    incr state(running)
    fileevent $pipe readable [list ::balvane::pool::finished $pipe $worker [dict get $job name] $dir \
        [clock milliseconds]]
}

proc balvane::pool::finished {pipe worker name dir started} {
    variable state
    read $pipe
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    catch {close $pipe}

    set result [dict create exit_code "" stdout "" stderr "" worker $worker \
        seconds [expr {([clock milliseconds] - $started) / 1000.0}]]
    foreach {key file} {exit_code exit_code.txt stdout stdout.txt stderr stderr.txt} {
        set path [file join $dir $file]
        if {[file exists $path]} {
            set channel [open $path r]
            dict set result $key [read $channel]
            close $channel
        }
    }
    dict set result exit_code [string trim [dict get $result exit_code]]
    if {[dict get $result exit_code] eq ""} {
        dict set result exit_code "missing"
    }
    dict set state(results) $name $result

    if {$state(callback) ne "" && $state(error) eq ""} {
        if {[catch {enqueue [{*}$state(callback) $name $result]} message]} {
            set state(error) $message
        }
    }
    incr state(running) -1

    # Workers that found the queue empty start again on decks queued since
    set workers [concat [list $worker] $state(idle)]
    set state(idle) {}
    foreach next $workers {
        start_next $next
    }
    incr state(done)
}

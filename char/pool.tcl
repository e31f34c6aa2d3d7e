namespace eval aglet::char::pool {
    variable workers {}
    variable runs 0
    variable marker @@aglet_done

    # cell -> {ngspice runs, worker CPU seconds}
    variable spent {}
}

# user and system time of a worker's ngspice, in s, from /proc
proc aglet::char::pool::cpu_seconds {channel} {
    set process [lindex [pid $channel] 0]
    if {![string is integer -strict $process]} {
        error "cannot read the CPU time of an ngspice worker: its channel has no process"
    }
    if {[catch {open /proc/$process/stat} f]} {
        error "cannot read the CPU time of an ngspice worker: $f"
    }
    set stat [read $f]
    close $f
    set fields [split [string trim [string range $stat [expr {[string last ) $stat] + 2}] end]]]
    lassign [lrange $fields 11 12] user system
    if {![string is integer -strict $user] || ![string is integer -strict $system]} {
        error "cannot read the CPU time of an ngspice worker: $stat"
    }
    expr {($user + $system) / double([clock_ticks])}
}

proc aglet::char::pool::clock_ticks {} {
    variable ticks
    if {![info exists ticks]} {
        set ticks [exec getconf CLK_TCK]
    }
    return $ticks
}

# the worker's time since its last mark, to the cell it last worked for
proc aglet::char::pool::charge {index {cell ""} {count 0}} {
    variable workers
    variable spent
    set worker [lindex $workers $index]
    set now [cpu_seconds [dict get $worker channel]]
    if {[dict exists $worker cell] && [dict get $worker cell] ne ""} {
        set owner [dict get $worker cell]
        lassign [expr {[dict exists $spent $owner] ? [dict get $spent $owner] : {0 0.0}}] runs seconds
        dict set spent $owner [list $runs [expr {$seconds + $now - [dict get $worker mark]}]]
    }
    if {$cell ne ""} {
        lassign [expr {[dict exists $spent $cell] ? [dict get $spent $cell] : {0 0.0}}] runs seconds
        dict set spent $cell [list [expr {$runs + $count}] $seconds]
    }
    dict set worker mark $now
    dict set worker cell $cell
    lset workers $index $worker
}

# one ngspice in pipe mode a worker, each in its own run folder
proc aglet::char::pool::start {count dir} {
    variable workers
    if {[llength $workers]} {
        error "the ngspice pool is running already"
    }
    if {![string is integer -strict $count] || $count < 1} {
        error "worker count must be a whole number of one or more: $count"
    }
    if {[catch {exec which ngspice}]} {
        error "ngspice is not on the path"
    }
    # the kit's ngspice start-up file, which sets HSPICE compatibility for its
    # models, read from each run folder as .spiceinit
    set spinit [file join [aglet::char::pdk_root] $aglet::char::models_dir spinit]
    if {![file exists $spinit]} {
        error "the kit has no ngspice start-up file: $spinit"
    }
    for {set i 0} {$i < $count} {incr i} {
        set folder [file normalize [file join $dir w$i]]
        file mkdir $folder
        set f [open [file join $folder .spiceinit] w]
        puts $f [string trimright [aglet::char::slurp $spinit]]
        puts $f "set num_threads=1"
        puts $f "set numdgt=10"
        close $f
        set channel [open |[list bash -c {cd "$1" && exec ngspice -p 2>&1} worker $folder] r+]
        fconfigure $channel -buffering line -blocking 1
        lappend workers [dict create channel $channel deck "" folder $folder]
        send $i {echo settings $ngbehavior $num_threads}
        set text [wait $i]
        if {![regexp -line {^settings hsa 1$} $text]} {
            error "ngspice worker $i did not read the kit's start-up file: $text"
        }
    }
}

# Stopping after a failed run skips the last charges, so that the run's own
# error is the one reported; a charge that fails otherwise fails the stop.
proc aglet::char::pool::stop {{account 1}} {
    variable workers
    set failure ""
    if {$account} {
        for {set index 0} {$index < [llength $workers]} {incr index} {
            if {[catch {charge $index} message] && $failure eq ""} {
                set failure $message
            }
        }
    }
    foreach worker $workers {
        set channel [dict get $worker channel]
        catch {puts $channel quit; flush $channel}
        catch {close $channel}
    }
    set workers {}
    if {$failure ne ""} {
        error $failure
    }
}

proc aglet::char::pool::send {index command} {
    variable workers
    variable marker
    set channel [dict get [lindex $workers $index] channel]
    puts $channel $command
    puts $channel "echo $marker"
}

# blocking read up to the marker; ngspice's echo of each command is dropped
proc aglet::char::pool::wait {index} {
    variable workers
    variable marker
    set channel [dict get [lindex $workers $index] channel]
    set lines {}
    while {1} {
        if {[gets $channel line] < 0} {
            error "ngspice worker $index ended: [join [lrange $lines end-5 end] { | }]"
        }
        if {$line eq $marker} {
            return [join $lines \n]
        }
        if {![regexp {^ngspice \d+ ->} $line]} {
            lappend lines $line
        }
    }
}

# Runs jobs (dicts of deck, commands, measures) on the workers and returns one
# dict of measured values a job, in order. A job that fails stops the batch
# once the running jobs end, and the batch fails naming it.
proc aglet::char::pool::run {jobs} {
    variable workers
    variable runs
    variable pending
    variable results
    variable failure
    variable busy
    variable queue
    if {![llength $workers]} {
        error "the ngspice pool is not running"
    }
    set queue {}
    for {set i 0} {$i < [llength $jobs]} {incr i} {
        lappend queue $i
    }
    set pending $jobs
    set results [lrepeat [llength $jobs] {}]
    set failure ""
    set busy 0
    for {set index 0} {$index < [llength $workers]} {incr index} {
        dispatch $index
    }
    while {$busy > 0} {
        vwait [namespace current]::busy
    }
    if {$failure ne ""} {
        error $failure
    }
    return $results
}

proc aglet::char::pool::dispatch {index} {
    variable workers
    variable pending
    variable queue
    variable busy
    variable failure
    if {$failure ne "" || ![llength $queue]} {
        return
    }
    # a job on the deck that the worker holds first, since loading the kit's
    # models again takes seconds
    set worker [lindex $workers $index]
    set at 0
    for {set i 0} {$i < [llength $queue]} {incr i} {
        if {[dict get [lindex $pending [lindex $queue $i]] deck] eq [dict get $worker deck]} {
            set at $i
            break
        }
    }
    set number [lindex $queue $at]
    set queue [lreplace $queue $at $at]
    set job [lindex $pending $number]
    set commands {}
    if {[dict get $worker deck] ne [dict get $job deck]} {
        if {[dict get $worker deck] ne ""} {
            lappend commands remcirc
        }
        lappend commands "source [dict get $job deck]"
        dict set worker deck [dict get $job deck]
    }
    dict set worker job $number
    dict set worker lines {}
    lset workers $index $worker
    incr busy
    send_job $index [concat $commands [dict get $job commands]]
}

# A job's commands on a worker that is already reading its deck
proc aglet::char::pool::send_job {index commands} {
    variable workers
    variable runs
    variable pending
    set worker [lindex $workers $index]
    set channel [dict get $worker channel]
    set count 0
    foreach command $commands {
        if {[regexp {^(tran|op|dc)\M} $command]} {
            incr count
        }
    }
    incr runs $count
    charge $index [lindex [dict get [lindex $pending [dict get $worker job]] name] 0] $count
    fconfigure $channel -blocking 0
    fileevent $channel readable [list [namespace current]::readable $index]
    foreach command $commands {
        puts $channel $command
    }
    # Each run leaves a plot of every vector over its time points. Kept, they
    # grew a worker to 400 MB over the characterisation and its runs 20%
    # slower, so once its measures are printed a job drops them.
    puts $channel "destroy all"
    puts $channel "echo [set [namespace current]::marker]"
}

# A job with a next command is a search: next gets the job and its values and
# returns {done RESULT} or {more JOB}, whose commands run on the same worker.
proc aglet::char::pool::finish {number text} {
    variable pending
    variable results
    variable failure
    set job [lindex $pending $number]
    if {[catch {aglet::char::parse_measures $text [dict get $job measures]} values]} {
        set failure "[dict get $job name]: $values"
        return done
    }
    if {![dict exists $job next]} {
        lset results $number $values
        return done
    }
    if {[catch {{*}[dict get $job next] $job $values} answer]} {
        set failure "[dict get $job name]: $answer"
        return done
    }
    lassign $answer what value
    if {$what eq "done"} {
        lset results $number $value
        return done
    }
    if {$what ne "more"} {
        set failure "[dict get $job name]: a search step returned '$what'"
        return done
    }
    lset pending $number $value
    return more
}

proc aglet::char::pool::readable {index} {
    variable workers
    variable marker
    variable pending
    variable failure
    variable busy
    set worker [lindex $workers $index]
    set channel [dict get $worker channel]
    while {[gets $channel line] >= 0} {
        if {$line eq $marker} {
            fileevent $channel readable {}
            fconfigure $channel -blocking 1
            set number [dict get $worker job]
            set text [join [dict get $worker lines] \n]
            dict set worker lines {}
            lset workers $index $worker
            if {$failure eq "" && [finish $number $text] eq "more"} {
                send_job $index [dict get [lindex $pending $number] commands]
                return
            }
            incr busy -1
            dispatch $index
            return
        }
        if {![regexp {^ngspice \d+ ->} $line]} {
            dict lappend worker lines $line
        }
    }
    if {[eof $channel]} {
        fileevent $channel readable {}
        if {$failure eq ""} {
            set failure "ngspice worker $index ended during [dict get [lindex $pending [dict get $worker job]] name]"
        }
        lset workers $index $worker
        incr busy -1
        return
    }
    lset workers $index $worker
}

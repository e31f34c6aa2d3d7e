# CI's run: each stage in the specification's order, its CPU time against its
# budget, the pending list, and a closing count.

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set passed 0
set failed 0

proc note {ok what} {
    global passed failed
    if {$ok} {
        incr passed
    } else {
        incr failed
        puts "FAILED: $what"
    }
}

# CPU time of the children this process has waited for, in seconds, from
# fields 16 and 17 of /proc/self/stat (cutime, cstime).
proc child_seconds {} {
    set f [open /proc/self/stat]
    set stat [read $f]
    close $f
    set fields [split [string range $stat [expr {[string last ) $stat] + 2}] end]]
    set ticks [exec getconf CLK_TCK]
    expr {([lindex $fields 13] + [lindex $fields 14]) / double($ticks)}
}

# Runs a command with its output passed through, and returns its exit code
# and the text it printed.
proc run {args} {
    puts "+ [join $args]"
    set log [file join build ci.[pid].out]
    file mkdir build
    set code [catch {
        exec bash -c {set -o pipefail; log=$1; shift; "$@" 2>&1 | tee "$log"} ci $log {*}$args >@ stdout 2>@ stderr
    }]
    set f [open $log]
    set text [read $f]
    close $f
    file delete $log
    list $code $text
}

proc stage {title budget body} {
    set start [child_seconds]
    uplevel 1 $body
    set used [expr {([child_seconds] - $start) / 60.0}]
    puts [format "stage %s: %.2f CPU-min of %d" $title $used $budget]
    note [expr {$used <= $budget}] "stage $title used [format %.2f $used] CPU-min, over its budget of $budget"
}

proc tcltest_counts {text} {
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $text - total pass skip fail]} {
        return ""
    }
    list $total $pass $skip $fail
}

proc signoff_verdict {text} {
    set lines [split [string trim $text] \n]
    set last [lindex $lines end]
    expr {[string match "SIGNOFF PASS*" $last] || [string match "SIGNOFF OPEN*" $last]}
}

stage "tests, layouts, LEF, extraction" 5 {
    lassign [run tclsh tests/all.tcl] code text
    set counts [tcltest_counts $text]
    if {$counts eq ""} {
        note 0 "tcltest printed no totals"
    } else {
        lassign $counts total pass skip fail
        incr passed $pass
        incr failed $fail
        if {$skip > 0} {
            note 0 "$skip tcltest cases were skipped"
        }
    }
    lassign [run make -s cells check-views] code text
    note [expr {$code == 0}] "cells and their views"
}

foreach {title budget} {
    "characterisation, 12 cells, 2 corners" 25
} {
    puts "stage $title: not built yet (signoff/pending)"
}

stage "signoff of the library with its block" 20 {
    lassign [run signoff run signoff/aglet.toml] code text
    note [signoff_verdict $text] "signoff run signoff/aglet.toml"
}

foreach {title budget} {
    "study, 57 variants, 2 modes, 3 corners" 15
    "variant array signoff" 5
    "tile build and signoff drc, lvs, pex" 10
    "tile isolation (CI codes) and periods" 30
} {
    puts "stage $title: not built yet (signoff/pending)"
}

puts "\nsignoff/pending:"
set f [open signoff/pending]
puts -nonewline [read $f]
close $f

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]

# CI's run: each stage in the specification's order, its CPU time against its
# budget, the pending list, and a closing count.

namespace eval aglet::ci {
    variable passed 0
    variable failed 0
    variable misses {}
}

proc aglet::ci::note {ok what} {
    variable passed
    variable failed
    if {$ok} {
        incr passed
    } else {
        incr failed
        puts "FAILED: $what"
    }
}

# CPU time of the children this process has waited for, in seconds, from
# fields 16 and 17 of /proc/self/stat (cutime, cstime).
proc aglet::ci::child_seconds {} {
    set f [open /proc/self/stat]
    set stat [read $f]
    close $f
    set fields [split [string range $stat [expr {[string last ) $stat] + 2}] end]]
    set ticks [exec getconf CLK_TCK]
    expr {([lindex $fields 13] + [lindex $fields 14]) / double($ticks)}
}

# Runs a command with its output passed through, and returns its exit code
# and the text it printed.
proc aglet::ci::run {args} {
    puts "+ [join $args]"
    file mkdir build
    set log [file join build ci.[pid].out]
    set code [catch {
        exec bash -c {set -o pipefail; log=$1; shift; "$@" 2>&1 | tee "$log"} ci $log {*}$args >@ stdout 2>@ stderr
    }]
    set f [open $log]
    set text [read $f]
    close $f
    file delete $log
    list $code $text
}

proc aglet::ci::stage {title budget body} {
    set start [child_seconds]
    uplevel 1 $body
    set used [expr {([child_seconds] - $start) / 60.0}]
    puts [format "stage %s: %.2f CPU-min of %d" $title $used $budget]
    note [expr {$used <= $budget}] "stage $title used [format %.2f $used] CPU-min, over its budget of $budget"
}

proc aglet::ci::tcltest_counts {text} {
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $text - total pass skip fail]} {
        error "tcltest printed no totals"
    }
    list $total $pass $skip $fail
}

proc aglet::ci::failed_tests {text} {
    set names {}
    foreach line [split $text \n] {
        if {[regexp {^==== (\S+) FAILED$} $line - name]} {
            lappend names $name
        }
    }
    lsort -unique $names
}

# The listed misses: one test name and its reason a line.
proc aglet::ci::read_misses {path} {
    set f [open $path]
    set lines [split [read $f] \n]
    close $f
    set misses [dict create]
    foreach line $lines {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line - name reason]} {
            error "$path: a miss needs a test name and a reason: $line"
        }
        dict set misses $name $reason
    }
    return $misses
}

# Splits tcltest's failures into listed misses and real failures, and names
# every listed miss that no longer fails.
proc aglet::ci::judge_misses {failures misses} {
    set listed {}
    set unlisted {}
    foreach name $failures {
        if {[dict exists $misses $name]} {
            lappend listed $name
        } else {
            lappend unlisted $name
        }
    }
    set stale {}
    foreach name [dict keys $misses] {
        if {$name ni $failures} {
            lappend stale $name
        }
    }
    list $listed $unlisted $stale
}

proc aglet::ci::signoff_verdict {text} {
    set last [lindex [split [string trim $text] \n] end]
    expr {[string match "SIGNOFF PASS *" $last] || [string match "SIGNOFF OPEN *" $last]}
}

proc aglet::ci::tcltest_stage {} {
    variable passed
    variable misses
    lassign [run tclsh tests/all.tcl] code text
    if {[catch {tcltest_counts $text} counts]} {
        note 0 $counts
        return
    }
    lassign $counts total pass skip fail
    incr passed $pass
    if {$skip > 0} {
        note 0 "$skip tcltest cases were skipped"
    }
    set failures [failed_tests $text]
    if {[llength $failures] != $fail} {
        note 0 "tcltest counted $fail failures but named [llength $failures]"
    }
    lassign [judge_misses $failures [read_misses tests/misses]] listed unlisted stale
    set misses $listed
    foreach name $unlisted {
        note 0 "test $name"
    }
    foreach name $stale {
        note 0 "$name passes now; take it off tests/misses"
    }
}

proc aglet::ci::main {} {
    variable passed
    variable failed
    variable misses

    stage "tests, layouts, LEF, extraction" 5 {
        tcltest_stage
        lassign [run make -s cells check-views] code text
        note [expr {$code == 0}] "cells and their views"
    }

    puts "stage characterisation, 12 cells, 2 corners: not built yet (signoff/pending)"

    stage "signoff of the library with its block" 20 {
        lassign [run signoff run signoff/aglet.toml] code text
        note [signoff_verdict $text] "signoff run signoff/aglet.toml"
    }

    foreach title {
        "study, 57 variants, 2 modes, 3 corners"
        "variant array signoff"
        "tile build and signoff drc, lvs, pex"
        "tile isolation (CI codes) and periods"
    } {
        puts "stage $title: not built yet (signoff/pending)"
    }

    puts "\nsignoff/pending:"
    set f [open signoff/pending]
    puts -nonewline [read $f]
    close $f

    puts "\nlisted misses (tests/misses): [llength $misses]"
    foreach name $misses {
        puts "  $name"
    }
    puts "$passed passed, $failed failed"
    expr {$failed > 0}
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    cd [file dirname [file dirname [file normalize [info script]]]]
    exit [aglet::ci::main]
}

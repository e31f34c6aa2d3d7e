namespace eval aglet::ci {
    variable passed 0
    variable failed 0
    variable misses {}
    variable used {}

    # stage, budget in CPU-min
    variable stages {
        tests    {tests, layouts, LEF, extraction} 5
        char     {characterisation, 12 cells, 2 corners} 25
        signoff  {signoff of the library with its block and the DFFR_X1 fault} 20
        study    {study, 57 variants, 2 modes, tt and ss (ff at a release)} 10
        array    {variant array signoff} 5
        tile     {tile build and signoff drc, lvs, pex} 10
        isolate  {tile isolation, codes 21, 38, 56 and 63 on the extracted control logic plus one whole ring, tt} 12
        periods  {ring periods, 57 rings, tt (ss and ff at a release)} 10
        decoder  {decoder and pad path, all 64 codes, logic simulation of the final netlist} 1
    }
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

# cutime and cstime, fields 16 and 17 of /proc/PID/stat, in seconds
proc aglet::ci::parse_stat {stat ticks} {
    set close [string last ) $stat]
    if {$close < 0} {
        error "cannot read /proc stat: $stat"
    }
    set fields [split [string trim [string range $stat [expr {$close + 2}] end]]]
    set user [lindex $fields 13]
    set system [lindex $fields 14]
    if {![string is digit -strict $user] || ![string is digit -strict $system]} {
        error "cannot read child CPU time from /proc stat: $stat"
    }
    if {![string is digit -strict $ticks] || $ticks == 0} {
        error "clock ticks must be a positive whole number: $ticks"
    }
    expr {($user + $system) / double($ticks)}
}

# CPU time of the children this process has waited for
proc aglet::ci::child_seconds {} {
    set f [open /proc/self/stat]
    set stat [read $f]
    close $f
    parse_stat $stat [exec getconf CLK_TCK]
}

# runs a command with its output passed through; returns its exit code and text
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

proc aglet::ci::budget {key} {
    variable stages
    foreach {name title minutes} $stages {
        if {$name eq $key} {
            return [list $title $minutes]
        }
    }
    error "no CI stage named $key"
}

# A budget is a planning figure, so a stage over it is named, never failed.
proc aglet::ci::account {key cpu wall} {
    variable used
    foreach value [list $cpu $wall] {
        if {![string is double -strict $value] || $value < 0} {
            error "stage $key: minutes must be a number of zero or more: $value"
        }
    }
    lassign [budget $key] title minutes
    dict set used $key [list $cpu $wall]
    set line [format "stage %s: %.2f CPU-min of %s, %.2f min wall" $title $cpu $minutes $wall]
    if {$cpu > $minutes} {
        append line ", OVER BUDGET"
    }
    puts $line
}

proc aglet::ci::stage {key body} {
    set cpu [child_seconds]
    set wall [clock milliseconds]
    uplevel 1 $body
    account $key [expr {([child_seconds] - $cpu) / 60.0}] [expr {([clock milliseconds] - $wall) / 60000.0}]
}

# A stage that ran on more cores here takes half its CPU time on 2 cores;
# one that ran on fewer takes its wall time.
proc aglet::ci::projection {cpu wall} {
    expr {max($wall, $cpu / 2.0)}
}

# stages over budget, in the table's order
proc aglet::ci::over_budget {} {
    variable stages
    variable used
    set over {}
    foreach {key title minutes} $stages {
        if {[dict exists $used $key] && [lindex [dict get $used $key] 0] > $minutes} {
            lappend over $title
        }
    }
    return $over
}

proc aglet::ci::budget_report {} {
    variable stages
    variable used
    set cpu 0.0
    set wall 0.0
    set projected 0.0
    set total 0
    foreach {key title minutes} $stages {
        incr total $minutes
        if {![dict exists $used $key]} {
            puts [format "stage %s: not built yet (signoff/pending), budget %s CPU-min" $title $minutes]
            continue
        }
        lassign [dict get $used $key] stage_cpu stage_wall
        set cpu [expr {$cpu + $stage_cpu}]
        set wall [expr {$wall + $stage_wall}]
        set projected [expr {$projected + [projection $stage_cpu $stage_wall]}]
    }
    puts [format "total: %.2f CPU-min of %d, %.2f min wall here, %.2f min projected on 2 cores" \
        $cpu $total $wall $projected]
    set over [over_budget]
    if {[llength $over]} {
        puts "over budget, not a failure: [join $over {; }]"
    }
    return $over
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

# one test name and its reason a line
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

# listed misses, real failures, and listed misses that pass now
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

# the characteriser's summary: ngspice runs, workers, points added at bends,
# constraint searches and their trial runs, then each cell's runs and worker
# CPU seconds
proc aglet::ci::summary_lines {path maker} {
    if {![file exists $path]} {
        error "$maker left no summary: $path"
    }
    set f [open $path]
    set lines [split [string trim [read $f]] \n]
    close $f
    return $lines
}

proc aglet::ci::char_summary {path} {
    set lines [summary_lines $path "the characteriser"]
    set first [lindex $lines 0]
    if {![regexp {^runs (\d+) workers (\d+) added (\d+) searches (\d+) search_runs (\d+)$} $first - \
            runs workers added searches search_runs] || $runs == 0} {
        error "cannot read the characteriser's summary: $first"
    }
    set cells {}
    foreach line [lrange $lines 1 end] {
        if {![regexp {^cell (\S+) (\d+) ([0-9]+(?:\.[0-9]+)?)$} $line - name count seconds]} {
            error "cannot read the characteriser's summary: $line"
        }
        lappend cells $name $count $seconds
    }
    if {![llength $cells]} {
        error "the characteriser's summary names no cell"
    }
    list $runs $workers $added $searches $search_runs $cells
}

# the block flow's summary: cells by type, core, cell area, utilisation and
# tap reach, as one line
proc aglet::ci::block_summary {path} {
    set lines [summary_lines $path "the block flow"]
    set cells {}
    set figures [dict create]
    foreach line $lines {
        if {[regexp {^cells (\S+) (\d+)$} $line - name count]} {
            lappend cells "$count $name"
        } elseif {[regexp {^(core_um2|cell_area_um2|utilisation_pct|tap_reach_um) ([0-9.]+)$} $line - key value]} {
            dict set figures $key $value
        } else {
            error "cannot read the block summary: $line"
        }
    }
    foreach key {core_um2 cell_area_um2 utilisation_pct tap_reach_um} {
        if {![dict exists $figures $key]} {
            error "the block summary has no $key"
        }
    }
    if {![llength $cells]} {
        error "the block summary lists no cells"
    }
    format "%s; core %s um2, cells %s um2, utilisation %s%%, taps reach %s um" [join $cells {, }] \
        {*}[lmap key {core_um2 cell_area_um2 utilisation_pct tap_reach_um} {dict get $figures $key}]
}

proc aglet::ci::signoff_verdict {text} {
    set last [lindex [split [string trim $text] \n] end]
    expr {[string match "SIGNOFF PASS *" $last] || [string match "SIGNOFF OPEN *" $last]}
}

# Skipped cases fail the run: nothing here may be skipped silently.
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
        note 0 "$skip tcltest cases did not run"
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

    stage tests {
        tcltest_stage
        lassign [run make -s cells check-views] code text
        note [expr {$code == 0}] "cells and their views"
    }

    stage char {
        lassign [run make -s char] code text
        note [expr {$code == 0}] "characterisation, Verilog and datasheets"
        if {[catch {char_summary build/char/run/summary} summary]} {
            note 0 $summary
        } else {
            lassign $summary runs workers added searches search_runs cells
            set mean [expr {$searches ? [format "%.1f" [expr {double($search_runs) / $searches}]] : "no"}]
            puts "characterisation: $runs ngspice runs on $workers workers, $added index points added at bends, $searches constraint searches of $mean runs each"
            foreach {name count seconds} $cells {
                puts [format "  %s: %d ngspice runs, %.2f CPU-min" $name $count [expr {$seconds / 60.0}]]
            }
        }
    }

    stage signoff {
        set cpu [child_seconds]
        set wall [clock milliseconds]
        lassign [run make -s block] code text
        note [expr {$code == 0}] "the routed block"
        puts [format "block flow: %.2f CPU-min, %.2f min wall" \
            [expr {([child_seconds] - $cpu) / 60.0}] [expr {([clock milliseconds] - $wall) / 60000.0}]]
        if {[catch {block_summary build/block/summary} summary]} {
            note 0 $summary
        } else {
            puts "block: $summary"
        }
        lassign [run signoff run signoff/aglet.toml] code text
        note [signoff_verdict $text] "signoff run signoff/aglet.toml"
    }

    puts ""
    budget_report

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

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here ci.tcl]
set cases [file join $here cases ci]

test ci-1.1 {tcltest totals are read} -body {
    aglet::ci::tcltest_counts "all.tcl:\tTotal\t31\tPassed\t25\tSkipped\t0\tFailed\t6\n"
} -result {31 25 0 6}

test ci-1.2 {no totals is an error, never zero} -body {
    aglet::ci::tcltest_counts "all.tcl: Total 31 Passed\n"
} -returnCodes error -result {tcltest printed no totals}

test ci-2.1 {failed tests are named once each} -body {
    aglet::ci::failed_tests "==== b-1 desc FAILED\n==== Contents of test case:\n==== b-1 FAILED\n==== a-2 FAILED\n"
} -result {a-2 b-1}

test ci-3.1 {misses are read with their reasons} -body {
    aglet::ci::read_misses $cases/misses
} -result {t-1 {first reason} t-2 {second reason}}

test ci-3.2 {a miss with no reason fails} -body {
    aglet::ci::read_misses $cases/misses_no_reason
} -returnCodes error -match glob -result {*a miss needs a test name and a reason: t-3}

test ci-3.3 {a missing list fails} -body {
    aglet::ci::read_misses $cases/none
} -returnCodes error -match glob -result {couldn't open*}

test ci-4.1 {listed, unlisted and stale, one order} -body {
    aglet::ci::judge_misses {t-1 u-1} {t-1 r t-2 r}
} -result {t-1 u-1 t-2}

test ci-4.2 {listed, unlisted and stale, the other order} -body {
    aglet::ci::judge_misses {u-1 t-2} {t-1 r t-2 r}
} -result {t-2 u-1 t-1}

test ci-5.1 {an open verdict passes} -body {
    aglet::ci::signoff_verdict "PASS lvs\nSIGNOFF OPEN aglet (not signed off): 9 passed\n"
} -result 1

test ci-5.2 {a failed verdict fails} -body {
    aglet::ci::signoff_verdict "SIGNOFF FAIL aglet (not signed off): 6 passed\n"
} -result 0

test ci-5.3 {a verdict that is not the last line fails} -body {
    aglet::ci::signoff_verdict "SIGNOFF PASS aglet\nTraceback (most recent call last):\n"
} -result 0

test ci-5.4 {no output fails} -body {
    aglet::ci::signoff_verdict ""
} -result 0

test ci-5.5 {a partial run fails} -body {
    aglet::ci::signoff_verdict "SIGNOFF PARTIAL aglet (not signed off): 2 passed\n"
} -result 0

# budgets

proc reset_budgets {} {
    set aglet::ci::used {}
    set aglet::ci::passed 0
    set aglet::ci::failed 0
}

test ci-6.1 {a stage over its budget is printed and neither passes nor fails} -setup reset_budgets -body {
    aglet::ci::account array 5.01 1.0
    list $aglet::ci::passed $aglet::ci::failed [aglet::ci::over_budget]
} -output "stage variant array signoff: 5.01 CPU-min of 5, 1.00 min wall, OVER BUDGET\n" \
  -result {0 0 {{variant array signoff}}}

test ci-6.2 {a stage at its budget is not over} -setup reset_budgets -body {
    aglet::ci::account array 5.0 1.0
    aglet::ci::over_budget
} -output "stage variant array signoff: 5.00 CPU-min of 5, 1.00 min wall\n" -result {}

test ci-6.3 {the stage over budget is named, listed first} -setup reset_budgets -body {
    aglet::ci::account tests 6.0 1.0
    aglet::ci::account signoff 1.0 1.0
    aglet::ci::over_budget
} -output * -match glob -result {{tests, layouts, LEF, extraction}}

test ci-6.4 {the stage over budget is named, listed second} -setup reset_budgets -body {
    aglet::ci::account tests 1.0 1.0
    aglet::ci::account signoff 21.0 1.0
    aglet::ci::over_budget
} -output * -match glob -result {{signoff of the library with its block and the DFFR_X1 fault}}

test ci-6.5 {the report gives the total, the 2-core projection and the stage over} -setup reset_budgets -body {
    aglet::ci::account tests 8.0 1.0
    aglet::ci::account signoff 1.0 1.5
    aglet::ci::budget_report
} -match glob -output {*stage ring periods, 57 rings, tt (ss and ff at a release): not built yet*total: 9.00 CPU-min of 98, 2.50 min wall here, 5.50 min projected on 2 cores
over budget, not a failure: tests, layouts, LEF, extraction
} -result {{tests, layouts, LEF, extraction}}

test ci-6.6 {the 2-core projection of a parallel and of a serial stage} -body {
    list [aglet::ci::projection 8.0 1.0] [aglet::ci::projection 1.0 1.0] [aglet::ci::projection 2.0 3.0]
} -result {4.0 1.0 3.0}

test ci-6.7 {the budgets add up to the architecture's total} -body {
    set total 0
    foreach {key title minutes} $aglet::ci::stages {
        incr total $minutes
    }
    list [expr {[llength $aglet::ci::stages] / 3}] $total
} -result {9 98}

test ci-6.8 {garbled minutes fail} -setup reset_budgets -body {
    aglet::ci::account tests 1.5x 1.0
} -returnCodes error -result {stage tests: minutes must be a number of zero or more: 1.5x}

test ci-6.9 {negative minutes fail} -setup reset_budgets -body {
    aglet::ci::account tests 1.0 -0.1
} -returnCodes error -result {stage tests: minutes must be a number of zero or more: -0.1}

test ci-6.10 {an unknown stage fails} -setup reset_budgets -body {
    aglet::ci::account nostage 1.0 1.0
} -returnCodes error -result {no CI stage named nostage}

# fields 14 to 17 are utime, stime, cutime and cstime
proc summary {text} {
    makeFile $text summary
}

test ci-8.1 {the characteriser's summary is read} -body {
    aglet::ci::char_summary [summary "runs 1464 workers 8 added 68 searches 126 search_runs 1100\ncell INV_X1 300 61.5\ncell DFFR_X1 1164 900.0"]
} -result {1464 8 68 126 1100 {INV_X1 300 61.5 DFFR_X1 1164 900.0}}

test ci-8.6 {a garbled cell line fails} -body {
    aglet::ci::char_summary [summary "runs 1464 workers 8 added 68 searches 126 search_runs 1100\ncell DFFR_X1 1164 9OO.0"]
} -returnCodes error -result {cannot read the characteriser's summary: cell DFFR_X1 1164 9OO.0}

test ci-8.7 {a summary that names no cell fails} -body {
    aglet::ci::char_summary [summary "runs 1464 workers 8 added 68 searches 126 search_runs 1100"]
} -returnCodes error -result {the characteriser's summary names no cell}

test ci-8.2 {no summary fails} -body {
    aglet::ci::char_summary [file join [tcltest::temporaryDirectory] absent]
} -returnCodes error -match glob -result {the characteriser left no summary*}

test ci-8.3 {a garbled summary fails} -body {
    aglet::ci::char_summary [summary "runs 1464 workers eight added 68 searches 126 search_runs 1100\ncell DFFR_X1 1464 900.0"]
} -returnCodes error -result {cannot read the characteriser's summary: runs 1464 workers eight added 68 searches 126 search_runs 1100}

test ci-8.4 {a summary of no runs fails} -body {
    aglet::ci::char_summary [summary "runs 0 workers 8 added 0 searches 0 search_runs 0\ncell DFFR_X1 0 0.0"]
} -returnCodes error -result {cannot read the characteriser's summary: runs 0 workers 8 added 0 searches 0 search_runs 0}

test ci-8.5 {a summary without the search runs fails} -body {
    aglet::ci::char_summary [summary "runs 1464 workers 8 added 68 searches 126\ncell DFFR_X1 1464 900.0"]
} -returnCodes error -result {cannot read the characteriser's summary: runs 1464 workers 8 added 68 searches 126}

test ci-7.1 {child CPU time is read from /proc stat} -body {
    aglet::ci::parse_stat "42 (tcl sh) S 1 42 42 0 -1 4194560 900 0 0 0 7 3 250 50 20 0 1 0 5" 100
} -result 3.0

test ci-7.2 {a garbled stat fails} -body {
    aglet::ci::parse_stat "42 tclsh S 1" 100
} -returnCodes error -match glob -result {cannot read /proc stat*}

test ci-7.3 {a stat with too few fields fails} -body {
    aglet::ci::parse_stat "42 (tclsh) S 1 42 42" 100
} -returnCodes error -match glob -result {cannot read child CPU time*}

test ci-7.4 {zero clock ticks fail} -body {
    aglet::ci::parse_stat "42 (tclsh) S 1 42 42 0 -1 4194560 900 0 0 0 7 3 250 50 20" 0
} -returnCodes error -result {clock ticks must be a positive whole number: 0}

test ci-7.5 {this process's own stat parses} -body {
    string is double -strict [aglet::ci::child_seconds]
} -result 1

test ci-9.1 {the block summary is one line} -body {
    aglet::ci::block_summary $cases/block_summary
} -result {8 DFFR_X1, 120 FILL1, 11 INV_X1, 12 TAP; core 1801.73 um2, cells 470.45 um2, utilisation 26.1%, taps reach 14.030 um}

test ci-9.2 {a summary without utilisation fails} -body {
    aglet::ci::block_summary $cases/block_summary_short
} -returnCodes error -result {the block summary has no utilisation_pct}

test ci-9.3 {a garbled figure fails} -body {
    aglet::ci::block_summary $cases/block_summary_garbled
} -returnCodes error -result {cannot read the block summary: utilisation_pct 26.1%}

test ci-9.4 {no summary fails} -body {
    aglet::ci::block_summary $cases/none
} -returnCodes error -match glob -result {the block flow left no summary*}

cleanupTests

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

cleanupTests

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# one Magic run draws and checks every case; each case is then its own test
set expected {baseline nwell_low nwell_high nfet_low nfet_high pfet_high pfet_low ext_short ext_long outermost}
set code [catch {
    exec magic -dnull -noconsole -rcfile [file join $root tech magicrc] \
        [file join $root layout extremes.tcl] 2>@1
} output]
set counts [dict create]
set total ""
foreach line [split $output \n] {
    if {[regexp {^extremes (\S+) (\S+) (\d+)$} $line - family case errors]} {
        dict set counts $family $case $errors
    } elseif {[regexp {^cases (\d+)$} $line - n]} {
        set total $n
    }
}

test extremes-0.1 {Magic ran and reported every case} -body {
    list $code $total
} -result [list 0 [expr {3 * [llength $expected]}]]

foreach family {inv nand2 nor2} {
    foreach case $expected {
        test extremes-$family-$case "$family at $case is DRC clean between taps and beside itself" -body {
            if {![dict exists $counts $family $case]} {
                error "no result for $family $case"
            }
            dict get $counts $family $case
        } -result 0
    }
}

cleanupTests

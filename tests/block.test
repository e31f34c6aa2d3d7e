package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. block flow plan.tcl]
source [file join $here .. block flow stream.tcl]
set cases [file join $here cases block]

# tracks

test block-1.1 {every layer's tracks start on the first crossing} -body {
    lmap entry [aglet::tech::tracks] {lassign $entry layer x - y; list $layer $x $y}
} -result {{li1 0.23 0.17} {met1 0.23 0.17} {met2 0.23 0.17} {met3 0.23 0.17} {met4 0.23 0.17} {met5 0.23 0.17}}

test block-1.2 {pitches are whole sites and whole track pitches} -body {
    lmap entry [aglet::tech::tracks] {lassign $entry - - x - y; list $x $y}
} -result {{0.46 0.34} {0.46 0.34} {0.46 0.34} {0.92 0.68} {0.92 0.68} {3.68 3.4}}

test block-1.3 {met5 at the least pitch that met5.1 and met5.2 allow} -body {
    aglet::tech::tracks {met5 7 10 met5.1 met5.2}
} -result {{met5 0.23 3.22 0.17 3.4}}

test block-1.4 {one track pitch less breaks met5.1 and met5.2} -body {
    aglet::tech::tracks {met5 8 9 met5.1 met5.2}
} -returnCodes error -result {met5: y track pitch of 3.06 um is under met5.1 plus met5.2 (3.2 um)}

test block-1.5 {met3 on every track breaks met3.1 and met3.2} -body {
    aglet::tech::tracks {met3 2 1 met3.1 met3.2}
} -returnCodes error -result {met3: y track pitch of 0.34 um is under met3.1 plus met3.2 (0.6 um)}

test block-1.6 {a garbled step fails} -body {
    aglet::tech::tracks {met2 1 x met2.1 met2.2}
} -returnCodes error -result {met2: a track step must be a whole number, one or more: x}

test block-1.7 {an unknown rule fails} -body {
    aglet::tech::tracks {met2 1 1 met2.1 met2.9}
} -returnCodes error -result {met2: no rule met2.9 in the template}

test block-1.8 {a short entry fails} -body {
    aglet::tech::tracks {met2 1 1 met2.1}
} -returnCodes error -match glob -result {a routing track entry needs*}

# tap distance given to tapcell

test block-2.1 {half the project's pitch} -body {
    aglet::block::tap_distance
} -result 13.8

test block-2.2 {the widest pitch inside LU.2 and LU.3} -body {
    aglet::block::tap_distance 65
} -result 14.95

test block-2.3 {one site more fails} -body {
    aglet::block::tap_distance 66
} -returnCodes error -match glob -result {*LU.2 and LU.3 need under 15.0}

test block-2.4 {a garbled pitch fails} -body {
    aglet::block::tap_distance 60.5
} -returnCodes error -match glob -result {tap pitch must be a whole number*}

# the core

test block-3.1 {two tap pitches by six rows} -body {
    aglet::block::core_size
} -result {55.2 32.64}

test block-3.2 {a garbled row count fails} -body {
    aglet::block::core_size 2 six
} -returnCodes error -result {core rows must be a whole number, one or more: six}

# taps within reach

test block-4.1 {a stagger as tapcell draws it} -body {
    aglet::block::tap_gap {{0 55.2 {13.8 27.6 41.4}} {0 55.2 {27.6}} {0 55.2 {13.8 27.6 41.4}}}
} -result {13.8 0 bottom}

test block-4.2 {a gap just under 15 um passes} -body {
    aglet::block::check_taps {{0 29.98 {14.99}}}
} -result 14.990

test block-4.3 {a gap of 15 um fails} -body {
    aglet::block::check_taps {{0 30 {15}}}
} -returnCodes error -result {row 0, bottom well: a point lies 15.000 um from a tap, LU.2 and LU.3 need under 15.0 um}

test block-4.4 {the wider of two gaps, the first row wider} -body {
    aglet::block::tap_gap {{0 44 {10 30}} {0 20 {10}}}
} -result {14.0 0 bottom}

test block-4.5 {the wider of two gaps, the second row wider} -body {
    aglet::block::tap_gap {{0 20 {10}} {0 44 {10 30}}}
} -result {14.0 1 bottom}

test block-4.6 {a neighbour's taps cover the shared well only} -body {
    aglet::block::tap_gap {{0 40 {}} {0 40 {20}}}
} -result {40.0 0 bottom}

test block-4.7 {a row's end beyond its last tap} -body {
    aglet::block::check_taps {{0 40 {10 20}}}
} -returnCodes error -match glob -result {row 0, bottom well: a point lies 20.000 um*}

test block-4.8 {no rows fails} -body {
    aglet::block::tap_gap {}
} -returnCodes error -result {no rows to judge}

test block-4.9 {a garbled tap fails} -body {
    aglet::block::tap_gap {{0 40 {10 2O}}}
} -returnCodes error -result {row 0: not a number: 2O}

test block-4.10 {a row that ends before it starts fails} -body {
    aglet::block::tap_gap {{40 0 {10}}}
} -returnCodes error -match glob -result {row 0 ends at 0 um*}

# the router's report

test block-5.1 {an empty report holds no violation} -body {
    aglet::block::route_violations $cases/route_clean.rpt
} -result 0

test block-5.2 {violations are counted} -body {
    aglet::block::route_violations $cases/route_two.rpt
} -result 2

test block-5.3 {an unread line fails} -body {
    aglet::block::route_violations $cases/route_garbled.rpt
} -returnCodes error -match glob -result {*cannot read: \[ERROR DRT-0000\] report cut short}

test block-5.4 {a missing report fails} -body {
    aglet::block::route_violations $cases/none.rpt
} -returnCodes error -match glob -result {the router left no violation report*}

# the stream's layer map

test block-6.1 {routing, pins and labels of met1 and its via} -body {
    lsearch -all -inline -regexp [split [aglet::stream::layer_map] \n] {met1|^via }
} -result {{met1 NET,SPNET,VIA,PIN,LEFPIN 68 20} {met1 PIN,LEFPIN 68 16} {NAME met1/PIN 68 5} {via VIA 68 44}}

# flop mapping

# the cell types of a Yosys netlist, as {type count ...} in name order
proc mapped_cells {liberty design top} {
    set out [file join [temporaryDirectory] mapped_$top.v]
    exec yosys -q -p "read_liberty -lib $liberty; read_verilog $design; synth -flatten -top $top; dfflibmap -liberty $liberty; opt_clean; write_verilog -noattr $out" 2>@1
    set f [open $out]
    set text [read $f]
    close $f
    file delete $out
    set counts [dict create]
    foreach {- type} [regexp -all -inline -line {^\s*(\w+)\s+\S+\s*\($} $text] {
        dict incr counts $type
    }
    lsort -stride 2 -index 0 $counts
}

test block-7.1 {dfflibmap maps an ordinary flop to DFFR_X1, never to SYNC2R_X1} -body {
    mapped_cells [file join $here .. lib aglet__tt_025C_1v80.lib] [file join $cases one_flop.v] one_flop
} -result {DFFR_X1 1}

test block-7.2 {a missing Liberty fails} -body {
    mapped_cells [file join $cases none.lib] [file join $cases one_flop.v] one_flop
} -returnCodes error -match glob -result {*none.lib* not found*}

cleanupTests

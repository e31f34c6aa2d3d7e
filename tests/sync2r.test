package require tcltest 2.5
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. layout sync2r.tcl]

proc terminals {shapes net} {
    lsort -unique [lmap shape [lsearch -all -inline -index 1 -exact $shapes $net] {lindex $shape 6}]
}

test sync2r-1.1 {a joining net is one terminal a stage} -body {
    set shapes [aglet::sync2r::fixed_shapes]
    list [terminals $shapes q1] [terminals $shapes CLK] [terminals $shapes RESET_B]
} -result {{x1 x2} {x1 x2} {x1 x2}}

test sync2r-1.2 {each stage keeps its inner nets apart} -body {
    set shapes [aglet::sync2r::fixed_shapes]
    list [llength [lsearch -all -index 1 -exact $shapes x1_m1]] [llength [lsearch -all -index 1 -exact $shapes x2_m1]] \
        [llength [lsearch -all -index 1 -exact $shapes m1]]
} -match glob -result {[1-9]* [1-9]* 0}

test sync2r-1.3 {the first stage's D and the second's Q are the cell's, and no other D or Q is} -body {
    set shapes [aglet::sync2r::fixed_shapes]
    set xs {}
    foreach net {D Q} {
        set left Inf
        set right -Inf
        foreach shape [lsearch -all -inline -index 1 -exact $shapes $net] {
            set left [expr {min($left, [lindex $shape 2])}]
            set right [expr {max($right, [lindex $shape 4])}]
        }
        lappend xs [expr {$left >= 4.6}] [expr {$right <= 4.6}]
    }
    return $xs
} -result {1 0 0 1}

test sync2r-1.4 {the second floorplan's shapes are shifted by its offset} -body {
    set shapes [aglet::sync2r::fixed_shapes]
    aglet::sync2r::load dffrh
    set first [lindex [lsearch -all -inline -index 1 -exact [aglet::dffr::fixed_shapes] s1] 0]
    set moved [lindex [lsearch -all -inline -index 1 -exact $shapes x1_s1] 0]
    list [format %.3f [expr {[lindex $moved 2] - [lindex $first 2]}]] [expr {[lindex $moved 3] == [lindex $first 3]}]
} -result {4.600 1}

test sync2r-2.1 {pins: D, CLK and RESET_B of the first stage, Q of the second} -body {
    aglet::sync2r::pins
} -result {{CLK 9.43 3.57 1 input} {D 6.67 1.19 2 input} {RESET_B 8.51 3.91 3 input} {Q 0.23 2.55 8 output}}

test sync2r-2.2 {q1's label sits on the second stage's D pad} -body {
    aglet::sync2r::probe
} -result {q1 2.07 1.19}

test sync2r-2.3 {an unknown stage fails} -body {
    aglet::sync2r::stage x3
} -returnCodes error -result {no stage x3}

test sync2r-2.4 {the two floorplans fill the cell's sites exactly} -body {
    set total 0
    foreach {stage floorplan offset joins} $aglet::sync2r::stages {
        aglet::sync2r::load $floorplan
        incr total $aglet::dffr::sites
    }
    list $total $aglet::sync2r::sites
} -result {22 22}

cleanupTests

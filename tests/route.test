package require tcltest 2.5
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. layout route.tcl]

# lengths in 5 nm units: li1 wires are 34 wide and keep 34 apart, so a wire's
# centre must stay 51 from another net's li1

# an mcon is 34 units square and keeps 38 from another: its centre stays 55
# from another cut, and 17 from a shape it must not overlap

test cut-1.1 {an mcon centre 55 from another cut is free, 54 is not} -body {
    set map [aglet::route::cut_map {{mcon other 100 100 134 134}} mcon 300 300]
    list [string index [lindex $map 117] 189] [string index [lindex $map 117] 188]
} -result {0 1}

test cut-1.2 {an mcon may touch a place for no mcon, on either side, but not overlap it} -body {
    set map [aglet::route::cut_map {{mcon_off pin 100 100 134 134}} mcon 300 300]
    list [string index [lindex $map 117] 151] [string index [lindex $map 117] 150] \
        [string index [lindex $map 117] 83] [string index [lindex $map 117] 84]
} -result {0 1 0 1}

test cut-1.3 {a place for no mcon does not bar a via1} -body {
    set map [aglet::route::cut_map {{mcon_off pin 100 100 134 134}} via1 300 300]
    string first 1 [join $map ""]
} -result {-1}

test blocked-1.1 {a wire centre 51 from another net's shape is free, 50 is not} -body {
    set board {{li other 100 100 120 180}}
    set map [aglet::route::blocked $board li mine 17 300 300]
    list [string index [lindex $map 140] 171] [string index [lindex $map 140] 170]
} -result {0 1}

test blocked-1.2 {the net's own shapes do not block it} -body {
    set map [aglet::route::blocked {{li mine 100 100 120 180}} li mine 17 300 300]
    string index [lindex $map 140] 110
} -result 0

test blocked-1.3 {a wire keeps half the spacing from the cell's side} -body {
    set map [aglet::route::blocked {} li mine 17 300 300]
    list [string index [lindex $map 10] 33] [string index [lindex $map 10] 34]
} -result {1 0}

test cells-1.1 {a wire fits a 34-wide li1 band only on its centre line} -body {
    lsort -unique [lmap cell [aglet::route::cells_of {li 100 100 134 200}] {lindex $cell 1}]
} -result 117

test cells-1.2 {on a board, a shape's points stop at the board's edge} -body {
    set ys [lsort -unique -integer [lmap cell [aglet::route::cells_of {li 100 280 134 320} 300 300] {lindex $cell 2}]]
    list [lindex $ys 0] [lindex $ys end]
} -result {297 299}

test net-1.3 {a rail whose outer half lies off the board is reached from its inner half} -body {
    # the rail's band runs past the board's top; a path that searches past
    # the rail's near points must not step off the board
    set board {{li rail 0 280 319 320} {li rail 150 10 184 44} {li wall 120 100 319 120} {m1 wall 0 90 319 130}}
    set shapes [aglet::route::net $board rail {{{li 0 280 319 320}} {{li 150 10 184 44}}} 320 300]
    expr {[llength $shapes] > 0}
} -result 1

test estimate-1.1 {the cheapest run to the nearest box} -body {
    aglet::route::estimate {li 0 0} {{10 0 20 5} {3 4 5 6}} 10
} -result 70

test notch-1.1 {two pieces of a net 20 apart are joined} -body {
    aglet::route::fill_notches {{li 0 0 34 100} {li 54 0 88 100}} {}
} -result {{li 0 0 34 100} {li 54 0 88 100} {li 34 0 54 100}}

test notch-1.2 {two pieces 34 apart are left alone} -body {
    aglet::route::fill_notches {{li 0 0 34 100} {li 68 0 102 100}} {}
} -result {{li 0 0 34 100} {li 68 0 102 100}}

test notch-1.3 {a join thinner than the least width spans both shapes} -body {
    lindex [aglet::route::fill_notches {{m1 0 0 58 58} {m1 81 40 139 98}} {}] end
} -result {m1 58 0 81 98}

test notch-1.4 {a join that would crowd another net is left out} -body {
    aglet::route::fill_notches {{li 0 0 34 100} {li 54 0 88 100}} {} {{li 40 110 50 150}}
} -result {{li 0 0 34 100} {li 54 0 88 100}}

test net-1.1 {a wall of another net is passed over on met1} -body {
    set board {{li a 40 40 74 74} {li a 240 40 274 74} {li wall 150 0 170 300}}
    set shapes [aglet::route::net $board a {{{li 40 40 74 74}} {{li 240 40 274 74}}} 320 300]
    lsort -unique [lmap shape $shapes {lindex $shape 0}]
} -result {li m1 mcon}

test net-1.2 {a terminal closed in by another net fails} -body {
    set board {{li a 100 100 134 134} {li a 240 40 274 74}
        {li wall 60 60 180 70} {li wall 60 164 180 174} {li wall 60 60 70 174} {li wall 170 60 180 174}
        {m1 wall 0 0 319 299}}
    aglet::route::net $board a {{{li 100 100 134 134}} {{li 240 40 274 74}}} 320 300
} -returnCodes error -match glob -result {net a: no path to its terminal*}

test keepout-1.1 {a pin keeps a met1 landing and a via1's met2 pad} -body {
    aglet::route::pin_keepout {{RESET_B 3.45 3.57 3 input}}
} -result {{m1 RESET_B 3.220 3.340 3.680 3.800} {m2 RESET_B 3.290 3.410 3.610 3.730}}

test keepout-1.2 {an escape keeps a met1 stub three widths long each way} -body {
    lmap d {N S E W} {
        lindex [aglet::route::pin_keepout {{D 2.07 1.19 2 input}} [list D $d]] end
    }
} -result {{m1 D 2.000 1.190 2.140 1.610} {m1 D 2.000 0.770 2.140 1.190} {m1 D 2.070 1.120 2.490 1.260} {m1 D 1.650 1.120 2.070 1.260}}

test keepout-1.3 {a pin without an escape keeps no stub} -body {
    llength [aglet::route::pin_keepout {{D 2.07 1.19 2 input} {Q 0.23 2.55 8 output}} {D S}]
} -result 5

test keepout-1.4 {an escape with no direction it knows fails} -body {
    aglet::route::pin_keepout {{D 2.07 1.19 2 input}} {D SW}
} -returnCodes error -result {pin D: an escape goes N, S, E or W, not SW}

test keepout-1.5 {an escape for a net with no pin fails} -body {
    aglet::route::pin_keepout {{D 2.07 1.19 2 input}} {CLK N}
} -returnCodes error -result {escape for CLK, which is no pin}

cleanupTests

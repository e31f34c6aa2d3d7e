# DFFRH_X1: DFFR_X1's four fet rows with each latch's forward and feedback
# fets 1.5 times as wide (reports/dffrh_sizing.md), in 12 sites. The master's
# m1 and m2 gates, which share one column between the cp and RESET_B lines in
# DFFR_X1, take a column each here (c5 for the outer rows, c6 for the inner
# ones), so that their poly contacts sit side by side between the nfet rows.

source [file join [file dirname [file normalize [info script]]] dffr.tcl]

namespace eval aglet::dffr {
    variable sites 12
    variable columns {0.470 0.955 1.895 2.370 2.845 3.320 3.800 4.220 4.695}
    # D's pad sits between s1's and m2's met1, over s2's and under cn's;
    # OpenROAD found no access point for it with every side within a stub
    variable escapes {D S}
}

proc aglet::dffr::rows {} {
    set r3 aglet::layout::round3
    set end [expr {$aglet::tech::gate_length / 2.0 + [aglet::layout::shortest_ext]}]
    set c0 [$r3 [expr {[column 0] - $end}]]
    set c1 [$r3 [expr {[column 1] - $end}]]
    set c2 [$r3 [expr {[column 2] - $end}]]
    list \
        [list outer_n n $c0 0.28 up {{c Q} {g s2 0.65} {c VGND 0.335} {g s2 0.63} {u 0.79} {g cn 0.63} {c s1 0.80} {g cp 0.42} {c m2 0.325} {g m1 0.63} {c VGND 0.75} {g RESET_B 0.63} {u 0.325} {g s1 0.63} {c s2}}] \
        [list inner_n n $c1 2.38 down {{c cp} {g cn 0.42} {c VGND 0.79} {g cn 0.42} {u 0.325} {g D 0.42} {c m1 0.325} {g cp 0.63} {u 0.805} {g m2 0.63} {u 0.27} {g RESET_B 0.63} {c VGND 0.325} {g CLK 0.42} {c cn}}] \
        [list clock_p p $c1 2.90 up {{c cp} {g cn 0.64} {c VPWR}}] \
        [list inner_p p $c2 2.90 up {{c p1} {g cn 0.63} {c m1 0.325} {g D 0.42} {u 0.325} {g cp 0.42} {c VPWR 0.805} {g m2 0.63} {c p1 0.27} {g RESET_B 0.63} {c VPWR 0.325} {g CLK 0.42} {c cn}}] \
        [list outer_p p $c0 5.165 down {{c Q} {g s2 1.0} {c VPWR 0.335} {g m1 0.96} {c m2 0.79} {g cn 0.42} {c s1 0.80} {g cp 0.63} {u 0.325} {g s2 0.63} {c VPWR 0.75} {g RESET_B 0.63} {c s2 0.325} {g s1 0.63} {c VPWR}}]
}

proc aglet::dffr::poly_runs {} {
    namespace upvar ::aglet::tech rule rule
    set r3 aglet::layout::round3
    set cap $rule(poly.8)
    set bottom [$r3 [expr {0.28 - $cap}]]
    set top [$r3 [expr {5.165 + $cap}]]
    set n_inner [$r3 [expr {1.96 - $cap}]]
    set p_clock [$r3 [expr {3.54 + $cap}]]
    set runs {}
    foreach index {0 2 4 7} {
        lappend runs [list $index $bottom $top]
    }
    lappend runs [list 1 $bottom 1.2] [list 1 $n_inner $p_clock] [list 1 3.88 $top] \
        [list 3 1.085 [$r3 [expr {3.32 + $cap}]]] \
        [list 5 $bottom 1.27] [list 5 4.1 $top] \
        [list 6 1.35 [$r3 [expr {3.53 + $cap}]]] \
        [list 8 $bottom 1.535] [list 8 $n_inner 3.64] [list 8 4.18 $top]
}

# s2 joins c0 and MN12 under its pad; the inner cn piece reaches the cn line
# across the well gap; MP4's m1 gate turns right to its pad, clear of MP1's
# cn gate below it
proc aglet::dffr::poly_rects {} {
    list [list [column 0] 1.105 1.03 1.435] [list [column 1] 2.56 [column 2] 2.71] \
        [list 0.88 3.88 1.47 4.05]
}

proc aglet::dffr::pads {} {
    return {
        {s2 0.715 1.27 v}
        {D 2.37 1.25 h}
        {m1 3.32 1.27 v}
        {m2 3.80 1.35 v}
        {s1 4.77 1.45 v}
        {cn 1.895 1.665 h}
        {cp 2.845 3.64 h}
        {RESET_B 4.22 3.9 h}
        {CLK 4.87 3.64 v}
        {m1 1.47 3.9 h}
        {s2 3.32 4.1 h}
        {s1 4.77 4.18 v}
    }
}

# li1 drawn by hand: the outer rows' supplies to their rails, the inner nfet
# row's through the outer row where it has no contact, Q down the left side,
# the clock inverters' outputs across the well gap, and the pins beside their
# pads. MP1's source reaches VPWR through the router.
proc aglet::dffr::wiring {} {
    set h $aglet::tech::row_height
    list \
        {VGND 0.595 0 0.765 0.31} {VGND 3.445 0 3.615 0.31} \
        {VGND 1.08 0 1.25 2.005} {VGND 4.345 0 4.515 2.005} \
        [list VPWR 0.595 4.9 0.765 $h] [list VPWR 3.445 5.135 3.615 $h] [list VPWR 4.82 5.135 4.99 $h] \
        {Q 0.175 0.925 0.345 4.175} {Q 0.145 2.465 0.345 2.635} \
        {cp 0.66 2.335 0.83 2.885} {cn 4.82 2.335 4.99 2.945} \
        {D 1.985 1.105 2.37 1.335} {CLK 4.62 3.485 4.915 3.655} {RESET_B 3.825 3.815 4.385 4.0}
}

proc aglet::dffr::pins {} {
    return {{CLK 4.83 3.57 1 input} {D 2.07 1.19 2 input} {RESET_B 3.91 3.91 3 input} {Q 0.23 2.55 8 output}}
}

aglet::dffr::load_routes dffrh

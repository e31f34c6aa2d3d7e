# NAND2 family: series nfets, parallel pfets sharing the output contact.

source [file join [file dirname [file normalize [info script]]] layout.tcl]

namespace eval aglet::nand2 {
    variable sites 4
    variable gates {0.58 1.26}
}

proc aglet::nand2::defaults {} {
    aglet::layout::baseline
}

proc aglet::nand2::check {params} {
    variable gates
    aglet::layout::check_rows $params
    aglet::layout::check_ext $params [aglet::layout::longest_ext [lindex $gates 0]]
}

proc aglet::nand2::draw {name {overrides {}}} {
    set p [aglet::layout::merge_params [defaults] $overrides]
    check $p
    aglet::layout::two_input $name $p series
}

namespace eval aglet::layout {}

# Two-input gates share one plan. The series row has contacts at its ends and
# none between the gates; the parallel row has a shared output contact in the
# middle. stack names which row is in series for the nfets.
proc aglet::layout::two_input {name p stack} {
    set sites 4
    set gates {0.58 1.26}
    namespace upvar ::aglet::tech rule rule
    set r3 round3
    set nw $aglet::tech::nfet_width
    set pw $aglet::tech::pfet_width
    set h $aglet::tech::row_height
    set nfet_y [dict get $p nfet_y]
    set pfet_y [$r3 [expr {[dict get $p pfet_y] - $pw}]]
    set nfet_top [$r3 [expr {$nfet_y + $nw}]]
    set pfet_top [dict get $p pfet_y]

    logic_frame $name $sites $p

    lassign $gates ga gb
    fet_row n $gates $nfet_y $nw [dict get $p nfet_ext]
    fet_row p $gates $pfet_y $pw [dict get $p pfet_ext]
    gate_poly $ga $nfet_y $nw $pfet_y $pw
    gate_poly $gb $nfet_y $nw $pfet_y $pw

    # contact columns: outer left, middle, outer right
    set half [expr {$aglet::tech::gate_length / 2.0}]
    set left [$r3 [expr {$ga - $half - $rule(licon.11) - $rule(licon.1)}]]
    set right [$r3 [expr {$gb + $half + $rule(licon.11)}]]
    set middle [$r3 [expr {($ga + $gb) / 2.0 - $rule(licon.1) / 2.0}]]
    set size $rule(licon.1)
    if {$stack eq "series"} {
        set series_kind n; set series_type ndiffc; set series_y $nfet_y; set series_w $nw
        set parallel_type pdiffc; set parallel_y $pfet_y; set parallel_w $pw
    } else {
        set series_kind p; set series_type pdiffc; set series_y $pfet_y; set series_w $pw
        set parallel_type ndiffc; set parallel_y $nfet_y; set parallel_w $nw
    }
    set series_left [contact_column $series_type $left $series_y $series_w]
    set series_right [contact_column $series_type $right $series_y $series_w]
    set parallel_left [contact_column $parallel_type $left $parallel_y $parallel_w]
    set parallel_middle [contact_column $parallel_type $middle $parallel_y $parallel_w]
    set parallel_right [contact_column $parallel_type $right $parallel_y $parallel_w]

    # supplies: the series row's left end, both ends of the parallel row
    set series_rail [expr {$stack eq "series" ? "down" : "up"}]
    set parallel_rail [expr {$stack eq "series" ? "up" : "down"}]
    rail_strap $left $series_left $series_rail
    rail_strap $left $parallel_left $parallel_rail
    rail_strap $right $parallel_right $parallel_rail

    # input pads on one track between the rows
    lassign [pad_range $nfet_top $pfet_y] low high
    set y [nearest_track $low $high]
    lassign [poly_contact $ga $y] ax1 ay1 ax2 ay2
    lassign [poly_contact $gb $y] bx1 by1 bx2 by2
    set a_x [aglet::tech::track_x 0]
    set b_x [aglet::tech::track_x 3]
    paint_rect locali [$r3 [expr {$a_x - 0.085}]] $ay1 $ax2 $ay2
    paint_rect locali $bx1 $by1 [$r3 [expr {$b_x + 0.085}]] $by2

    # output: up or down the middle from the parallel row's shared contact,
    # then across the series row to its right contact on a pin track
    set y_x [aglet::tech::track_x 2]
    lassign $series_right s_bottom s_top
    set jog [nearest_track [$r3 [expr {$s_bottom + 0.085}]] [$r3 [expr {$s_top - 0.085}]]]
    set jog_bottom [$r3 [expr {$jog - 0.085}]]
    set jog_top [$r3 [expr {$jog + 0.085}]]
    paint_rect locali $middle $jog_bottom [$r3 [expr {$right + $size}]] $jog_top
    lassign $parallel_middle m_bottom m_top
    if {$stack eq "series"} {
        paint_rect locali $middle $jog_bottom [$r3 [expr {$middle + $size}]] $m_top
    } else {
        paint_rect locali $middle $m_bottom [$r3 [expr {$middle + $size}]] $jog_top
    }

    pin A $a_x $y 1 input
    pin B $b_x $y 2 input
    pin Y $y_x $jog 7 output
}

proc aglet::layout::rail_strap {x band direction} {
    lassign $band bottom top
    set x2 [round3 [expr {$x + $aglet::tech::rule(licon.1)}]]
    if {$direction eq "down"} {
        paint_rect locali $x 0 $x2 $bottom
    } else {
        paint_rect locali $x $top $x2 $aglet::tech::row_height
    }
}

source [file join [file dirname [file normalize [info script]]] layout.tcl]

namespace eval aglet::gate2 {}

# gates one shared contact apart, each licon.11a from it
proc aglet::gate2::offsets {} {
    set pitch [expr {$aglet::tech::gate_length + 2 * $aglet::tech::rule(licon.11a) + $aglet::tech::rule(licon.1)}]
    set half [aglet::layout::round3 [expr {$pitch / 2.0}]]
    list -$half $half
}

aglet::layout::family aglet::nand2 3 [aglet::gate2::offsets]
aglet::layout::family aglet::nor2 3 [aglet::gate2::offsets]

proc aglet::nand2::draw {name {overrides {}}} {
    aglet::gate2::draw aglet::nand2 series $name $overrides
}

proc aglet::nor2::draw {name {overrides {}}} {
    aglet::gate2::draw aglet::nor2 parallel $name $overrides
}

# stack: nfets in series (NAND2) or in parallel (NOR2)
proc aglet::gate2::draw {family stack name overrides} {
    if {$stack ni {series parallel}} {
        error "stack must be series or parallel: $stack"
    }
    set p [${family}::params $overrides]
    ${family}::check $p
    namespace upvar ::aglet::tech rule rule
    set r3 aglet::layout::round3
    set nw $aglet::tech::nfet_width
    set pw $aglet::tech::pfet_width
    set frame [aglet::layout::logic_cell $name $p [set ${family}::sites] [set ${family}::offsets]]
    dict with frame {}
    lassign $gates ga gb

    # contact columns: outer left, middle, outer right
    set size $rule(licon.1)
    set left [aglet::layout::contact_left_of $ga]
    set right [aglet::layout::contact_right_of $gb]
    set middle [$r3 [expr {$centre - $size / 2.0}]]
    set nrow [list ndiffc $nfet_y $nw down]
    set prow [list pdiffc $pfet_y $pw up]
    if {$stack eq "series"} {
        lassign $nrow series_type series_y series_w series_rail
        lassign $prow parallel_type parallel_y parallel_w parallel_rail
    } else {
        lassign $prow series_type series_y series_w series_rail
        lassign $nrow parallel_type parallel_y parallel_w parallel_rail
    }
    set series_left [aglet::layout::contact_column $series_type $left $series_y $series_w]
    set series_right [aglet::layout::contact_column $series_type $right $series_y $series_w]
    set parallel_left [aglet::layout::contact_column $parallel_type $left $parallel_y $parallel_w]
    set parallel_middle [aglet::layout::contact_column $parallel_type $middle $parallel_y $parallel_w]
    set parallel_right [aglet::layout::contact_column $parallel_type $right $parallel_y $parallel_w]

    # supplies
    aglet::layout::rail_strap $left $series_left $series_rail
    aglet::layout::rail_strap $left $parallel_left $parallel_rail
    aglet::layout::rail_strap $right $parallel_right $parallel_rail

    # output strap down the middle, jogging to the series row's right contact
    set strap_right [$r3 [expr {$middle + $size}]]
    lassign $series_right s_bottom s_top
    set jog [aglet::layout::nearest_track [$r3 [expr {$s_bottom + 0.085}]] [$r3 [expr {$s_top - 0.085}]]]
    set jog_bottom [$r3 [expr {$jog - 0.085}]]
    set jog_top [$r3 [expr {$jog + 0.085}]]
    aglet::layout::paint_rect locali $middle $jog_bottom [$r3 [expr {$right + $size}]] $jog_top
    lassign $parallel_middle m_bottom m_top
    if {$stack eq "series"} {
        aglet::layout::paint_rect locali $middle $jog_bottom $strap_right $m_top
    } else {
        aglet::layout::paint_rect locali $middle $m_bottom $strap_right $jog_top
    }
    set y_x [aglet::layout::track_right $centre]

    # The input pads sit outside their gates, one each side of the strap and
    # li.3 clear of it, so both fit on one track.
    lassign [aglet::layout::pad_range $nfet_top $pfet_y] low high
    set y [aglet::layout::nearest_track $low $high]
    set reach [expr {$size / 2.0 + $rule(li.3)}]
    set a_pad [$r3 [expr {$middle - $reach}]]
    set b_pad [$r3 [expr {$strap_right + $reach}]]
    lassign [aglet::layout::poly_contact $a_pad $y] - ay1 ax2 ay2
    lassign [aglet::layout::poly_contact $b_pad $y] bx1 by1 - by2
    set a_x [aglet::layout::track_left [$r3 [expr {$ax2 - 0.085}]]]
    set b_x [aglet::layout::track_right [$r3 [expr {$bx1 + 0.085}]]]
    aglet::layout::paint_rect locali [$r3 [expr {$a_x - 0.085}]] $ay1 $ax2 $ay2
    aglet::layout::paint_rect locali $bx1 $by1 [$r3 [expr {$b_x + 0.085}]] $by2

    aglet::layout::pin A $a_x $y 1 input
    aglet::layout::pin B $b_x $y 2 input
    aglet::layout::pin Y $y_x $jog 7 output
}

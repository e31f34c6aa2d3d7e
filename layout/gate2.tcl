# Two-input gates (NAND2 and NOR2) on one plan: two gates, a series row and
# a parallel row.

source [file join [file dirname [file normalize [info script]]] layout.tcl]

namespace eval aglet::gate2 {
    variable sites 4
    variable gates {0.58 1.26}
}

proc aglet::gate2::defaults {} {
    aglet::layout::baseline
}

proc aglet::gate2::limits {} {
    variable gates
    aglet::layout::limits [defaults] [aglet::layout::longest_ext [lindex $gates 0]]
}

proc aglet::gate2::check {params} {
    aglet::layout::check_rows $params
    aglet::layout::check_ext $params [lindex [dict get [limits] ext] 1]
}

# The series row has contacts at its ends and none between the gates; the
# parallel row has a shared output contact in the middle. stack says whether
# the nfets are in series (NAND2) or in parallel (NOR2).
proc aglet::gate2::draw {name stack {overrides {}}} {
    variable sites
    variable gates
    if {$stack ni {series parallel}} {
        error "stack must be series or parallel: $stack"
    }
    set p [aglet::layout::merge_params [defaults] $overrides]
    check $p
    namespace upvar ::aglet::tech rule rule
    set r3 aglet::layout::round3
    set nw $aglet::tech::nfet_width
    set pw $aglet::tech::pfet_width
    lassign [aglet::layout::logic_cell $name $sites $gates $p] nfet_y pfet_y nfet_top
    lassign $gates ga gb

    # contact columns: outer left, middle, outer right
    set half [expr {$aglet::tech::gate_length / 2.0}]
    set left [$r3 [expr {$ga - $half - $rule(licon.11) - $rule(licon.1)}]]
    set right [$r3 [expr {$gb + $half + $rule(licon.11)}]]
    set middle [$r3 [expr {($ga + $gb) / 2.0 - $rule(licon.1) / 2.0}]]
    set size $rule(licon.1)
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

    # supplies: the series row's left end, both ends of the parallel row
    aglet::layout::rail_strap $left $series_left $series_rail
    aglet::layout::rail_strap $left $parallel_left $parallel_rail
    aglet::layout::rail_strap $right $parallel_right $parallel_rail

    # input pads on one track between the rows
    lassign [aglet::layout::pad_range $nfet_top $pfet_y] low high
    set y [aglet::layout::nearest_track $low $high]
    lassign [aglet::layout::poly_contact $ga $y] ax1 ay1 ax2 ay2
    lassign [aglet::layout::poly_contact $gb $y] bx1 by1 bx2 by2
    set a_x [aglet::tech::track_x 0]
    set b_x [aglet::tech::track_x 3]
    aglet::layout::paint_rect locali [$r3 [expr {$a_x - 0.085}]] $ay1 $ax2 $ay2
    aglet::layout::paint_rect locali $bx1 $by1 [$r3 [expr {$b_x + 0.085}]] $by2

    # output: up or down the middle from the parallel row's shared contact,
    # then across the series row to its right contact on a pin track
    set y_x [aglet::tech::track_x 2]
    lassign $series_right s_bottom s_top
    set jog [aglet::layout::nearest_track [$r3 [expr {$s_bottom + 0.085}]] [$r3 [expr {$s_top - 0.085}]]]
    set jog_bottom [$r3 [expr {$jog - 0.085}]]
    set jog_top [$r3 [expr {$jog + 0.085}]]
    aglet::layout::paint_rect locali $middle $jog_bottom [$r3 [expr {$right + $size}]] $jog_top
    lassign $parallel_middle m_bottom m_top
    if {$stack eq "series"} {
        aglet::layout::paint_rect locali $middle $jog_bottom [$r3 [expr {$middle + $size}]] $m_top
    } else {
        aglet::layout::paint_rect locali $middle $m_bottom [$r3 [expr {$middle + $size}]] $jog_top
    }

    aglet::layout::pin A $a_x $y 1 input
    aglet::layout::pin B $b_x $y 2 input
    aglet::layout::pin Y $y_x $jog 7 output
}

# li1 from a contact column's band to the rail above or below it.
proc aglet::layout::rail_strap {x band direction} {
    lassign $band bottom top
    set x2 [round3 [expr {$x + $aglet::tech::rule(licon.1)}]]
    if {$direction eq "down"} {
        paint_rect locali $x 0 $x2 $bottom
    } else {
        paint_rect locali $x $top $x2 $aglet::tech::row_height
    }
}

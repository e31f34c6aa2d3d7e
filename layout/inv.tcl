# Inverter family: one nfet and one pfet on a shared gate.

source [file join [file dirname [file normalize [info script]]] layout.tcl]

namespace eval aglet::inv {
    variable sites 3
    variable gate 0.69
}

proc aglet::inv::defaults {} {
    aglet::layout::baseline
}

proc aglet::inv::limits {} {
    variable gate
    aglet::layout::limits [defaults] [aglet::layout::longest_ext $gate]
}

proc aglet::inv::check {params} {
    aglet::layout::check_rows $params
    aglet::layout::check_ext $params [lindex [dict get [limits] ext] 1]
}

proc aglet::inv::draw {name {overrides {}}} {
    variable sites
    variable gate
    set p [aglet::layout::merge_params [defaults] $overrides]
    check $p
    namespace upvar ::aglet::tech rule rule
    set r3 aglet::layout::round3
    set nw $aglet::tech::nfet_width
    set pw $aglet::tech::pfet_width
    set h $aglet::tech::row_height
    lassign [aglet::layout::logic_cell $name $sites [list $gate] $p] nfet_y pfet_y nfet_top

    # contacts beside the gate
    set half [expr {$aglet::tech::gate_length / 2.0}]
    set source [$r3 [expr {$gate - $half - $rule(licon.11) - $rule(licon.1)}]]
    set drain [$r3 [expr {$gate + $half + $rule(licon.11)}]]
    lassign [aglet::layout::contact_column ndiffc $source $nfet_y $nw] n_bottom
    lassign [aglet::layout::contact_column ndiffc $drain $nfet_y $nw] n_drain_bottom
    lassign [aglet::layout::contact_column pdiffc $source $pfet_y $pw] - p_top
    lassign [aglet::layout::contact_column pdiffc $drain $pfet_y $pw] - p_drain_top
    set source_right [$r3 [expr {$source + $rule(licon.1)}]]
    aglet::layout::paint_rect locali $source 0 $source_right $n_bottom
    aglet::layout::paint_rect locali $source $p_top $source_right $h

    # input pad and the pin track it sits on
    lassign [aglet::layout::pad_range $nfet_top $pfet_y] low high
    set y [aglet::layout::nearest_track $low $high]
    lassign [aglet::layout::poly_contact $gate $y] x1 y1 x2 y2
    set a_x [aglet::tech::track_x 0]
    aglet::layout::paint_rect locali [$r3 [expr {$a_x - 0.085}]] $y1 $x2 $y2

    # output strap, li.3 clear of the pad
    set y_x [aglet::tech::track_x 2]
    set strap_left [$r3 [expr {$x2 + $rule(li.3)}]]
    aglet::layout::paint_rect locali $strap_left $n_drain_bottom [$r3 [expr {$y_x + 0.085}]] $p_drain_top

    aglet::layout::pin A $a_x $y 1 input
    aglet::layout::pin Y $y_x $y 6 output
}

source [file join [file dirname [file normalize [info script]]] layout.tcl]

aglet::layout::family aglet::inv 3 {0}

# one nfet and one pfet on a shared gate
proc aglet::inv::draw {name {overrides {}}} {
    variable sites
    variable offsets
    set p [params $overrides]
    check $p
    namespace upvar ::aglet::tech rule rule
    set r3 aglet::layout::round3
    set nw $aglet::tech::nfet_width
    set pw $aglet::tech::pfet_width
    set h $aglet::tech::row_height
    set frame [aglet::layout::logic_cell $name $p $sites $offsets]
    dict with frame {}
    set gate [lindex $gates 0]

    # source and drain contacts
    set source [aglet::layout::contact_left_of $gate]
    set drain [aglet::layout::contact_right_of $gate]
    lassign [aglet::layout::contact_column ndiffc $source $nfet_y $nw] n_bottom
    lassign [aglet::layout::contact_column ndiffc $drain $nfet_y $nw] n_drain_bottom
    lassign [aglet::layout::contact_column pdiffc $source $pfet_y $pw] - p_top
    lassign [aglet::layout::contact_column pdiffc $drain $pfet_y $pw] - p_drain_top
    set source_right [$r3 [expr {$source + $rule(licon.1)}]]
    aglet::layout::paint_rect locali $source 0 $source_right $n_bottom
    aglet::layout::paint_rect locali $source $p_top $source_right $h

    # input pad, with A one track left of the gate
    lassign [aglet::layout::pad_range $nfet_top $pfet_y] low high
    set y [aglet::layout::nearest_track $low $high]
    lassign [aglet::layout::poly_contact $gate $y] x1 y1 x2 y2
    set a_x [aglet::layout::track_left [$r3 [expr {$gate - $aglet::tech::site_width}]]]
    aglet::layout::paint_rect locali [$r3 [expr {$a_x - 0.085}]] $y1 $x2 $y2

    # output strap over both drain columns, li.3 clear of the pad
    set strap_left [$r3 [expr {$x2 + $rule(li.3)}]]
    set y_x [aglet::layout::track_right [$r3 [expr {$strap_left + 0.085}]]]
    aglet::layout::paint_rect locali $strap_left $n_drain_bottom [$r3 [expr {$y_x + 0.085}]] $p_drain_top

    aglet::layout::pin A $a_x $y 1 input
    aglet::layout::pin Y $y_x $y 6 output
}

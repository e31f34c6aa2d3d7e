source [file join [file dirname [file normalize [info script]]] layout.tcl]

# Fingers of twice the X1 widths, which the double-height row holds with
# room for the pads between the rows
namespace eval aglet::drive {
    variable nfet_width 1.30
    variable pfet_width 2.00

    # the widths the pads and straps are placed for
    variable inv_sites 3
    variable buf_sites 6
}

# frame, both strips and every gate's poly; returns the strips' plans
proc aglet::drive::frame {name sites n_items p_items} {
    set r3 aglet::layout::round3
    aglet::layout::begin $name $sites
    aglet::layout::rails
    aglet::layout::wells $aglet::tech::nwell_y
    aglet::layout::implants NSDM PSDM $aglet::tech::nwell_y
    aglet::layout::supply_ports $aglet::tech::nwell_y

    set plan [aglet::layout::chain_plan 0 $n_items]
    set length [dict get $plan right]
    set x0 [$r3 [expr {($aglet::layout::width - $length) / 2.0}]]
    set margin [expr {$aglet::tech::rule(difftap.3) / 2.0}]
    if {$x0 < $margin - 1e-9} {
        error "$name: strips of $length um leave $x0 um to the cell's sides, under half of difftap.3 ($margin um)"
    }
    variable nfet_width
    variable pfet_width
    set nfet_y [dict get [aglet::layout::baseline] nfet_y]
    set pfet_top [dict get [aglet::layout::baseline] pfet_y]
    set n [aglet::layout::fet_chain n $x0 $nfet_y up $n_items]
    set p [aglet::layout::fet_chain p $x0 $pfet_top down $p_items]
    set pfet_y [$r3 [expr {$pfet_top - $pfet_width}]]
    foreach gate [dict get $n gates] {
        aglet::layout::gate_poly [lindex $gate 1] $nfet_y $nfet_width $pfet_y $pfet_width
    }
    dict create n $n p $p nfet_top [$r3 [expr {$nfet_y + $nfet_width}]] pfet_y $pfet_y
}

# a contact's li1 band from the plan: {x bottom top}
proc aglet::drive::contact {plan index} {
    lassign [lindex [dict get $plan contacts] $index] - x bottom top
    list $x $bottom $top
}

proc aglet::drive::strap {x y1 y2} {
    aglet::layout::paint_rect locali $x $y1 [aglet::layout::round3 [expr {$x + $aglet::tech::rule(licon.1)}]] $y2
}

# the supplies' contacts to their rails
proc aglet::drive::rails {frame} {
    foreach {row net direction} {n VGND down p VPWR up} {
        foreach contact [dict get $frame $row contacts] {
            lassign $contact contact_net x bottom top
            if {$contact_net eq $net} {
                aglet::layout::rail_strap $x [list $bottom $top] $direction
            }
        }
    }
}

# two parallel fingers on each side, sharing the output's contact
proc aglet::drive::inv {name} {
    variable nfet_width
    variable pfet_width
    variable inv_sites
    namespace upvar ::aglet::tech rule rule
    set r3 aglet::layout::round3
    set frame [frame $name $inv_sites \
        [list {c VGND} [list g A $nfet_width] {c Y} [list g A $nfet_width] {c VGND}] \
        [list {c VPWR} [list g A $pfet_width] {c Y} [list g A $pfet_width] {c VPWR}]]
    rails $frame

    # output strap down the middle
    lassign [contact [dict get $frame n] 1] middle n_bottom
    lassign [contact [dict get $frame p] 1] - - p_top
    strap $middle $n_bottom $p_top
    set y_x [aglet::layout::track_right $middle]

    # The pad sits outside the left gate, li.3 clear of the strap, and a poly
    # bar under the strap takes it to the right gate.
    lassign [aglet::layout::pad_range [dict get $frame nfet_top] [dict get $frame pfet_y]] low high
    set y [aglet::layout::nearest_track $low $high]
    set pad [$r3 [expr {$middle - $rule(licon.1) / 2.0 - $rule(li.3)}]]
    lassign [aglet::layout::poly_contact $pad $y] x1 y1 x2 y2
    set right_gate [lindex [dict get $frame n gates] end 1]
    set half [expr {$aglet::tech::gate_length / 2.0}]
    aglet::layout::paint_rect poly $pad [$r3 [expr {$y - $half}]] [$r3 [expr {$right_gate + $half}]] [$r3 [expr {$y + $half}]]
    set a_x [aglet::layout::track_left [$r3 [expr {$x2 - 0.085}]]]
    aglet::layout::paint_rect locali [$r3 [expr {$a_x - 0.085}]] $y1 $x2 $y2

    aglet::layout::pin A $a_x $y 1 input
    aglet::layout::pin Y $y_x $y 6 output
}

# One finger drives xb from A and four drive X from xb, in one strip a side.
# xb's drains at the left end reach the output gates' pad over met1, since
# in li1 they would box in A's pad.
proc aglet::drive::buf {name} {
    variable nfet_width
    variable pfet_width
    variable buf_sites
    namespace upvar ::aglet::tech rule rule
    set r3 aglet::layout::round3
    set n_items [list {c xb} [list g A $nfet_width]]
    set p_items [list {c xb} [list g A $pfet_width]]
    foreach net {VGND X VGND X VGND} supply {VPWR X VPWR X VPWR} {
        lappend n_items [list c $net] [list g xb $nfet_width]
        lappend p_items [list c $supply] [list g xb $pfet_width]
    }
    set n_items [lrange $n_items 0 end-1]
    set p_items [lrange $p_items 0 end-1]
    set frame [frame $name $buf_sites $n_items $p_items]
    rails $frame
    set gates [lmap gate [dict get $frame n gates] {lindex $gate 1}]
    set half [expr {$aglet::tech::gate_length / 2.0}]
    set nfet_top [dict get $frame nfet_top]
    set pfet_y [dict get $frame pfet_y]

    # X: a strap at each output contact and a bar between them below the pfets
    lassign [contact [dict get $frame n] 2] x_left n_bottom
    lassign [contact [dict get $frame n] 4] x_right
    lassign [contact [dict get $frame p] 2] - p_bottom p_top
    strap $x_left $n_bottom $p_top
    strap $x_right $n_bottom $p_top
    set bar_top [$r3 [expr {$p_bottom - $rule(li.3) - 0.01}]]
    aglet::layout::paint_rect locali $x_left [$r3 [expr {$bar_top - $rule(li.1)}]] \
        [$r3 [expr {$x_right + $rule(licon.1)}]] $bar_top

    # xb: one poly plate over the four output gates, its contact above the
    # middle supply contact, licon.14 clear of the nfets
    set plate_y [$r3 [expr {$nfet_top + $rule(licon.14) + $rule(licon.1) / 2.0 + 0.02}]]
    set plate_half [expr {$rule(licon.1) / 2.0 + $rule(licon.8a)}]
    aglet::layout::paint_rect poly [$r3 [expr {[lindex $gates 1] - $half}]] [$r3 [expr {$plate_y - $plate_half}]] \
        [$r3 [expr {[lindex $gates end] + $half}]] [$r3 [expr {$plate_y + $plate_half}]]
    lassign [contact [dict get $frame n] 3] middle
    set xb_x [$r3 [expr {$middle + $rule(licon.1) / 2.0}]]
    aglet::layout::poly_pad $xb_x $plate_y v

    # A's pad on its gate, above the plate
    lassign [aglet::layout::pad_range $nfet_top $pfet_y] low high
    set a_y [aglet::layout::nearest_track [$r3 [expr {$plate_y + 0.5}]] $high]
    lassign [aglet::layout::poly_pad [lindex $gates 0] $a_y v] - y1 x2 y2
    set a_x [aglet::layout::track_right [lindex $gates 0]]
    aglet::layout::paint_rect locali [lindex $gates 0] [$r3 [expr {$a_y - 0.085}]] \
        [$r3 [expr {$a_x + 0.085}]] [$r3 [expr {$a_y + 0.085}]]

    # xb over met1: mcons on both drains and on the plate's contact
    lassign [contact [dict get $frame n] 0] xb_left xb_n_bottom xb_n_top
    lassign [contact [dict get $frame p] 0] - xb_p_bottom
    set column [$r3 [expr {$xb_left + $rule(licon.1) / 2.0}]]
    set low_y [$r3 [expr {$xb_n_top - $rule(mcon.1) / 2.0 - $rule(li.5)}]]
    set high_y [$r3 [expr {$xb_p_bottom + $rule(mcon.1) / 2.0 + $rule(li.5)}]]
    foreach {x y} [list $column $low_y $column $high_y $xb_x $plate_y] {
        mcon_pad $x $y
    }
    set wire [expr {$rule(met1.1) / 2.0}]
    aglet::layout::paint_rect metal1 [$r3 [expr {$column - $wire}]] $low_y [$r3 [expr {$column + $wire}]] $high_y
    aglet::layout::paint_rect metal1 $column [$r3 [expr {$plate_y - $wire}]] $xb_x [$r3 [expr {$plate_y + $wire}]]

    # X's pin on the left strap, on A's track
    set x_x [aglet::layout::track_right $x_left]
    set x_x [expr {$x_x - $x_left > $rule(licon.1) ? [aglet::layout::track_left $x_left] : $x_x}]
    aglet::layout::paint_rect locali [$r3 [expr {min($x_left, $x_x - 0.085)}]] [$r3 [expr {$a_y - 0.085}]] \
        [$r3 [expr {max($x_left + $rule(licon.1), $x_x + 0.085)}]] [$r3 [expr {$a_y + 0.085}]]

    aglet::layout::pin A $a_x $a_y 1 input
    aglet::layout::pin X $x_x $a_y 6 output
}

# an mcon with the met1 it needs, over li1 already drawn
proc aglet::drive::mcon_pad {x y} {
    namespace upvar ::aglet::tech rule rule
    set r3 aglet::layout::round3
    set half [expr {$rule(mcon.1) / 2.0}]
    aglet::layout::paint_rect viali [$r3 [expr {$x - $half}]] [$r3 [expr {$y - $half}]] \
        [$r3 [expr {$x + $half}]] [$r3 [expr {$y + $half}]]
    aglet::layout::paint_rect metal1 [$r3 [expr {$x - $half - $rule(met1.4)}]] [$r3 [expr {$y - $half - $rule(met1.5)}]] \
        [$r3 [expr {$x + $half + $rule(met1.4)}]] [$r3 [expr {$y + $half + $rule(met1.5)}]]
}

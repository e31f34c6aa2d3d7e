# Well tap: a P-tap tied to VGND below the N-well edge and an N-tap tied to
# VPWR above it.

source [file join [file dirname [file normalize [info script]]] layout.tcl]

namespace eval aglet::tap {}

proc aglet::tap::draw {name} {
    namespace upvar ::aglet::tech rule rule
    set r3 aglet::layout::round3
    set h $aglet::tech::row_height
    set split $aglet::tech::nwell_y

    aglet::layout::begin $name 1
    property LEFclass "CORE WELLTAP"
    property MASKHINTS_STDCELL "0 0 [aglet::layout::internal $aglet::layout::width] [aglet::layout::internal $h]"
    aglet::layout::rails
    set over $aglet::tech::nwell_overhang
    aglet::layout::paint_rect nwell [expr {-$over}] $split \
        [$r3 [expr {$aglet::layout::width + $over}]] [$r3 [expr {$h + $over}]]

    # Each tap implant keeps nsdm.1 and psdm.1 from the same implant of a
    # logic cell beside it, whose implant changes at the well edge, and from a
    # tap in the next row, which may sit one site over.
    set gap $rule(nsdm.1)
    set w [aglet::layout::internal $aglet::layout::width]
    set edge [expr {$gap / 2.0}]
    property MASKHINTS_PSDM "0 [aglet::layout::internal $edge] $w [aglet::layout::internal [$r3 [expr {$split - $gap}]]]"
    property MASKHINTS_NSDM "0 [aglet::layout::internal [$r3 [expr {$split + $gap}]]] $w [aglet::layout::internal [$r3 [expr {$h - $edge}]]]"

    # one tap column each side of the well edge, a licon wide, centred in
    # the site so that diff/tap.3 holds against any neighbour's diffusion
    set x1 [$r3 [expr {($aglet::layout::width - $rule(licon.1)) / 2.0}]]
    set x2 [$r3 [expr {$x1 + $rule(licon.1)}]]
    set tap_length 0.85
    set p_bottom 0.40
    set n_top [$r3 [expr {$h - $p_bottom}]]
    aglet::layout::paint_rect psubstratepdiff $x1 $p_bottom $x2 [$r3 [expr {$p_bottom + $tap_length}]]
    aglet::layout::paint_rect nsubstratendiff $x1 [$r3 [expr {$n_top - $tap_length}]] $x2 $n_top
    lassign [aglet::layout::contact_column psubstratepcontact $x1 $p_bottom $tap_length] p_li
    lassign [aglet::layout::contact_column nsubstratencontact $x1 [$r3 [expr {$n_top - $tap_length}]] $tap_length] - n_li
    aglet::layout::paint_rect locali $x1 0 $x2 $p_li
    aglet::layout::paint_rect locali $x1 $n_li $x2 $h

    set half [expr {$aglet::tech::rail_width / 2.0}]
    aglet::layout::add_port VGND metal1 0 [expr {-$half}] $aglet::layout::width $half 1 bidirectional ground
    aglet::layout::add_port VPWR metal1 0 [$r3 [expr {$h - $half}]] $aglet::layout::width [$r3 [expr {$h + $half}]] 2 bidirectional power
}


source [file join [file dirname [file normalize [info script]]] layout.tcl]

namespace eval aglet::tap {
    variable tap_length 0.85
    variable tap_margin 0.40
}

# lowest and highest N-well edge that both taps allow
proc aglet::tap::limits {} {
    variable tap_length
    variable tap_margin
    namespace upvar ::aglet::tech rule rule
    set r3 aglet::layout::round3
    set h $aglet::tech::row_height
    list [$r3 [expr {$tap_margin + $tap_length + $rule(difftap.11)}]] \
        [$r3 [expr {$h - $tap_margin - $tap_length - $rule(difftap.10)}]]
}

proc aglet::tap::check {nwell_y} {
    aglet::layout::require_number nwell_y $nwell_y
    lassign [limits] low high
    if {$nwell_y < $low - 1e-9} {
        error "nwell_y of $nwell_y um is under $low um, where the P-tap breaks difftap.11 ($aglet::tech::rule(difftap.11) um)"
    }
    if {$nwell_y > $high + 1e-9} {
        error "nwell_y of $nwell_y um is over $high um, where the N-well breaks difftap.10 ($aglet::tech::rule(difftap.10) um) round the N-tap"
    }
}

# A P-tap tied to VGND below the N-well edge and an N-tap tied to VPWR above
# it. The edge follows the cells beside the tap, since a step in the N-well
# at a tap leaves a notch under nwell.2a.
proc aglet::tap::draw {name {nwell_y ""}} {
    variable tap_length
    variable tap_margin
    if {$nwell_y eq ""} {
        set nwell_y $aglet::tech::nwell_y
    }
    check $nwell_y
    namespace upvar ::aglet::tech rule rule
    set r3 aglet::layout::round3
    set h $aglet::tech::row_height
    set split $aglet::tech::nwell_y

    aglet::layout::begin $name 1
    property LEFclass "CORE WELLTAP"
    property MASKHINTS_STDCELL "0 0 [aglet::layout::internal $aglet::layout::width] [aglet::layout::internal $h]"
    aglet::layout::rails
    set over $aglet::tech::nwell_overhang
    aglet::layout::paint_rect nwell [expr {-$over}] $nwell_y \
        [$r3 [expr {$aglet::layout::width + $over}]] [$r3 [expr {$h + $over}]]

    # Each implant stops nsdm.1 or psdm.1 short of the same implant beside
    # it: a logic cell's, which changes at the template's edge, or a tap's in
    # the next row, which may sit one site over.
    set gap $rule(nsdm.1)
    set w [aglet::layout::internal $aglet::layout::width]
    set edge [expr {$gap / 2.0}]
    property MASKHINTS_PSDM "0 [aglet::layout::internal $edge] $w [aglet::layout::internal [$r3 [expr {$split - $gap}]]]"
    property MASKHINTS_NSDM "0 [aglet::layout::internal [$r3 [expr {$split + $gap}]]] $w [aglet::layout::internal [$r3 [expr {$h - $edge}]]]"

    # one tap column each side of the edge, centred in the site, so that
    # difftap.3 holds against any neighbour's diffusion
    set x1 [$r3 [expr {($aglet::layout::width - $rule(licon.1)) / 2.0}]]
    set x2 [$r3 [expr {$x1 + $rule(licon.1)}]]
    set p_bottom $tap_margin
    set n_top [$r3 [expr {$h - $tap_margin}]]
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

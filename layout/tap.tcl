source [file join [file dirname [file normalize [info script]]] layout.tcl]

# This length puts each tap's single contact, and the li1 above it, where
# the LEF has always had them.
namespace eval aglet::tap {
    variable tap_length 0.695
}

# P-tap bottom and N-tap top: a band of the logic cells' implant at the
# rail, then the tap's own implant enclosing the tap
proc aglet::tap::ends {} {
    namespace upvar ::aglet::tech rule rule
    set r3 aglet::layout::round3
    list [$r3 [expr {$rule(nsdm.2) + $rule(psd.5b)}]] \
        [$r3 [expr {$aglet::tech::row_height - $rule(psdm.2) - $rule(nsd.5b)}]]
}

# lowest and highest N-well edge that both taps allow
proc aglet::tap::limits {} {
    variable tap_length
    namespace upvar ::aglet::tech rule rule
    set r3 aglet::layout::round3
    lassign [ends] p_bottom n_top
    list [$r3 [expr {$p_bottom + $tap_length + $rule(difftap.11)}]] \
        [$r3 [expr {$n_top - $tap_length - $rule(difftap.10)}]]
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

    # At the N-well edge each implant stops nsdm.1 or psdm.1 short of the
    # same implant in the logic cells beside it. At the rails the tap
    # carries the logic cells' own implant for a full nsdm.2 or psdm.2
    # instead. A gap there would leave the logic cells' implants touching
    # only at a corner wherever taps in neighbouring rows sit one site apart.
    set in aglet::layout::internal
    set w [$in $aglet::layout::width]
    set low [$in $rule(nsdm.2)]
    set high [$in [$r3 [expr {$h - $rule(psdm.2)}]]]
    property MASKHINTS_NSDM "0 0 $w $low 0 [$in [$r3 [expr {$split + $rule(nsdm.1)}]]] $w $high"
    property MASKHINTS_PSDM "0 $low $w [$in [$r3 [expr {$split - $rule(psdm.1)}]]] 0 $high $w [$in $h]"

    # one tap column each side of the edge, centred in the site, so that
    # difftap.3 holds against any neighbour's diffusion
    set x1 [$r3 [expr {($aglet::layout::width - $rule(licon.1)) / 2.0}]]
    set x2 [$r3 [expr {$x1 + $rule(licon.1)}]]
    lassign [ends] p_bottom n_top
    set p_top [$r3 [expr {$p_bottom + $tap_length}]]
    set n_bottom [$r3 [expr {$n_top - $tap_length}]]
    aglet::layout::paint_rect psubstratepdiff $x1 $p_bottom $x2 $p_top
    aglet::layout::paint_rect nsubstratendiff $x1 $n_bottom $x2 $n_top

    # The tap is no wider than its contact, so licon.7 applies along the
    # column. Each tap holds a single contact licon.7 inside its end nearer
    # the N-well edge.
    set p_contact [$r3 [expr {$p_top - $rule(licon.7) - $rule(licon.1)}]]
    set n_contact [$r3 [expr {$n_bottom + $rule(licon.7)}]]
    aglet::layout::paint_rect psubstratepcontact $x1 $p_contact $x2 [$r3 [expr {$p_contact + $rule(licon.1)}]]
    aglet::layout::paint_rect nsubstratencontact $x1 $n_contact $x2 [$r3 [expr {$n_contact + $rule(licon.1)}]]
    aglet::layout::paint_rect locali $x1 0 $x2 [$r3 [expr {$p_contact + $rule(licon.1) + $rule(li.5)}]]
    aglet::layout::paint_rect locali $x1 [$r3 [expr {$n_contact - $rule(li.5)}]] $x2 $h

    set half [expr {$aglet::tech::rail_width / 2.0}]
    aglet::layout::add_port VGND metal1 0 [expr {-$half}] $aglet::layout::width $half 1 bidirectional ground
    aglet::layout::add_port VPWR metal1 0 [$r3 [expr {$h - $half}]] $aglet::layout::width [$r3 [expr {$h + $half}]] 2 bidirectional power
}

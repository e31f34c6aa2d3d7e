source [file join [file dirname [file normalize [info script]]] layout.tcl]

namespace eval aglet::fill {}

# Rails, wells and implants of the logic cells and nothing else, so that the
# N-well and both implants run unbroken across a gap in a row. The standard
# cell marker comes from a mask hint, since Magic writes it only over fets.
proc aglet::fill::draw {name} {
    set h $aglet::tech::row_height
    aglet::layout::begin $name 1
    property LEFclass "CORE SPACER"
    property MASKHINTS_STDCELL "0 0 [aglet::layout::internal $aglet::layout::width] [aglet::layout::internal $h]"
    aglet::layout::rails
    aglet::layout::wells $aglet::tech::nwell_y
    aglet::layout::implants NSDM PSDM $aglet::tech::nwell_y

    set half [expr {$aglet::tech::rail_width / 2.0}]
    set r3 aglet::layout::round3
    aglet::layout::add_port VGND metal1 0 [expr {-$half}] $aglet::layout::width $half 1 bidirectional ground
    aglet::layout::add_port VPWR metal1 0 [$r3 [expr {$h - $half}]] $aglet::layout::width [$r3 [expr {$h + $half}]] 2 bidirectional power
}

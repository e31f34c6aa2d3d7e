source [file join [file dirname [file normalize [info script]]] layout.tcl]

# Each cell has a diode-connected fet row and an output fet row, both two
# fingers either side of a shared middle contact. The output fingers of
# TIEHI are twice the template's pfet width, so that HI stays within 10% of
# the supply while it sources 100 uA at ss_100C_1v60.
namespace eval aglet::tie {
    variable sites 3
    variable cells {
        TIEHI {pin HI diode n nfet 0.65 pfet 2.00}
        TIELO {pin LO diode p nfet 0.65 pfet 1.00}
    }
}

proc aglet::tie::draw {name} {
    variable sites
    variable cells
    if {![dict exists $cells $name]} {
        error "no tie cell $name, expected one of [join [dict keys $cells] {, }]"
    }
    dict with cells $name {}
    namespace upvar ::aglet::tech rule rule
    set r3 aglet::layout::round3
    set nwell_y $aglet::tech::nwell_y
    set baseline [aglet::layout::baseline]
    set nfet_y [dict get $baseline nfet_y]
    set pfet_y [$r3 [expr {[dict get $baseline pfet_y] - $pfet}]]
    set ext [dict get $baseline nfet_ext]

    aglet::layout::begin $name $sites
    aglet::layout::rails
    aglet::layout::wells $nwell_y
    aglet::layout::implants NSDM PSDM $nwell_y
    aglet::layout::supply_ports $nwell_y

    # fet rows and gate poly
    set centre [$r3 [expr {$aglet::layout::width / 2.0}]]
    set half [$r3 [expr {($aglet::tech::gate_length + 2 * $rule(licon.11a) + $rule(licon.1)) / 2.0}]]
    set gates [list [$r3 [expr {$centre - $half}]] [$r3 [expr {$centre + $half}]]]
    aglet::layout::fet_row n $gates $nfet_y $nfet $ext
    aglet::layout::fet_row p $gates $pfet_y $pfet $ext
    foreach gate $gates {
        aglet::layout::gate_poly $gate $nfet_y $nfet $pfet_y $pfet
    }

    # outer columns to the rails
    set left [aglet::layout::contact_left_of [lindex $gates 0]]
    set middle [aglet::layout::contact_right_of [lindex $gates 0]]
    set right [aglet::layout::contact_right_of [lindex $gates 1]]
    set bands {}
    foreach {type y w rail} [list ndiffc $nfet_y $nfet down pdiffc $pfet_y $pfet up] {
        foreach x [list $left $right] {
            aglet::layout::rail_strap $x [aglet::layout::contact_column $type $x $y $w] $rail
        }
        dict set bands $type [aglet::layout::contact_column $type $middle $y $w]
    }

    # The pad fills the space between the two gates, so one contact serves
    # both. Its li1 runs to the diode row's middle contact.
    set nfet_top [$r3 [expr {$nfet_y + $nfet}]]
    lassign [aglet::layout::pad_range $nfet_top $pfet_y] low high
    set pad_y [aglet::layout::nearest_track $low $high]
    lassign [aglet::layout::poly_pad $centre $pad_y] - pad_bottom - pad_top
    set strap_right [$r3 [expr {$middle + $rule(licon.1)}]]
    if {$diode eq "n"} {
        lassign [dict get $bands ndiffc] - diode_top
        aglet::layout::paint_rect locali $middle $diode_top $strap_right $pad_bottom
        set output [dict get $bands pdiffc]
    } else {
        lassign [dict get $bands pdiffc] diode_bottom
        aglet::layout::paint_rect locali $middle $pad_top $strap_right $diode_bottom
        set output [dict get $bands ndiffc]
    }

    # output pin on the output row's middle contact
    lassign $output bottom top
    set pin_y [aglet::layout::nearest_track [$r3 [expr {$bottom + 0.085}]] [$r3 [expr {$top - 0.085}]]]
    aglet::layout::pin $pin [aglet::layout::track_right $centre] $pin_y 1 output
}

source [file join [file dirname [file normalize [info script]]] layout.tcl]

namespace eval aglet::dffr {
    variable sites 10
    variable routes {}

    # nets in the order layout/route.tcl routes them; m1 first, since its
    # short path through the lower channel is the one that fits
    variable route_order {m1 cp cn VPWR p1 m2 s2 s1 D CLK RESET_B}

    # gate columns: contacted pitch, then wider where a row changes width, where
    # the inner pfet row breaks between c1 and c2, and at c0, whose poly runs
    # past the inner rows' ends
    variable columns {0.470 0.955 1.895 2.315 2.735 3.155 3.575 4.050}

    # pins whose met1 stub for a block router's pin access the cell router
    # keeps clear (aglet::route::pin_keepout): none, as every pin has one
    variable escapes {}

}

proc aglet::dffr::column {index} {
    variable columns
    lindex $columns $index
}

# The clock nets cn and cp and RESET_B are each one poly line through all four
# rows (c2, c4, c6), because every pfet strip runs mirrored against the nfet
# strip beside it. Each row is {name kind x0 edge grow items}.
proc aglet::dffr::rows {} {
    set r3 aglet::layout::round3
    set end [expr {$aglet::tech::gate_length / 2.0 + [aglet::layout::shortest_ext]}]
    set c0 [$r3 [expr {[column 0] - $end}]]
    set c1 [$r3 [expr {[column 1] - $end}]]
    set c2 [$r3 [expr {[column 2] - $end}]]
    list \
        [list outer_n n $c0 0.265 up {{c Q} {g s2 0.65} {c VGND 0.335} {g s2 0.42} {u 0.79} {g cn 0.42} {c s1 0.69} {g cp 0.42} {c m2} {g m1 0.42} {c VGND} {g RESET_B 0.42} {u 0.325} {g s1 0.42} {c s2}}] \
        [list inner_n n $c1 2.38 down {{c cp} {g cn 0.42} {c VGND 0.79} {g cn 0.42} {u 0.27} {g D 0.42} {c m1} {g cp 0.42} {u 0.27} {g m2 0.42} {u 0.27} {g RESET_B 0.42} {c VGND 0.325} {g CLK 0.42} {c cn}}] \
        [list clock_p p $c1 2.90 up {{c cp} {g cn 0.64} {c VPWR}}] \
        [list inner_p p $c2 2.90 up {{c p1} {g cn 0.42} {c m1} {g D 0.42} {u 0.27} {g cp 0.42} {c VPWR} {g m2 0.42} {c p1} {g RESET_B 0.42} {c VPWR 0.325} {g CLK 0.42} {c cn}}] \
        [list outer_p p $c0 5.18 down {{c Q} {g s2 1.0} {c VPWR 0.335} {g m1 0.64} {c m2 0.79} {g cn 0.42} {c s1 0.69} {g cp 0.42} {u 0.27} {g s2 0.42} {c VPWR} {g RESET_B 0.42} {c s2 0.325} {g s1 0.42} {c VPWR}}]
}

# every strip keeps half of difftap.3 inside the cell's sides
proc aglet::dffr::check_fit {sites {rows ""}} {
    if {![string is integer -strict $sites] || $sites < 1} {
        error "sites must be a whole number: $sites"
    }
    if {$rows eq ""} {
        set rows [rows]
    }
    set width [aglet::layout::round3 [expr {$sites * $aglet::tech::site_width}]]
    set margin [expr {$aglet::tech::rule(difftap.3) / 2.0}]
    foreach row $rows {
        lassign $row name - x0 - - items
        set plan [aglet::layout::chain_plan $x0 $items]
        set left [dict get $plan left]
        set right [dict get $plan right]
        if {$left < $margin - 1e-9 || $right > $width - $margin + 1e-9} {
            error "$name runs from $left to $right um, outside $margin to [aglet::layout::round3 [expr {$width - $margin}]] um in $sites sites (half of difftap.3 from each side)"
        }
    }
}

# each gate of a row on its column
proc aglet::dffr::check_columns {} {
    variable columns
    foreach row [rows] {
        lassign $row name - x0 - - items
        foreach gate [dict get [aglet::layout::chain_plan $x0 $items] gates] {
            lassign $gate net x
            set on 0
            foreach column $columns {
                if {abs($column - $x) < 1e-6} {
                    set on 1
                }
            }
            if {!$on} {
                error "$name: the $net gate at $x um is on no column"
            }
        }
    }
}

proc aglet::dffr::li {x1 y1 x2 y2} {
    aglet::layout::paint_rect locali $x1 $y1 $x2 $y2
}

proc aglet::dffr::poly {x1 y1 x2 y2} {
    aglet::layout::paint_rect poly $x1 $y1 $x2 $y2
}

# a gate-length poly run on column index from y1 to y2
proc aglet::dffr::run {index y1 y2} {
    set half [expr {$aglet::tech::gate_length / 2.0}]
    set x [column $index]
    poly [aglet::layout::round3 [expr {$x - $half}]] $y1 [aglet::layout::round3 [expr {$x + $half}]] $y2
}

# gate-length poly runs as {column y1 y2}: full lines, inner pieces across
# the well, outer pieces
proc aglet::dffr::poly_runs {} {
    namespace upvar ::aglet::tech rule rule
    set r3 aglet::layout::round3
    set cap $rule(poly.8)
    set bottom [$r3 [expr {0.265 - $cap}]]
    set top [$r3 [expr {5.18 + $cap}]]
    set n_inner [$r3 [expr {1.96 - $cap}]]
    set p_inner [$r3 [expr {3.32 + $cap}]]
    set p_clock [$r3 [expr {3.54 + $cap}]]
    set runs {}
    foreach index {0 2 4 6} {
        lappend runs [list $index $bottom $top]
    }
    lappend runs [list 1 $bottom 1.14] [list 1 $n_inner $p_clock] [list 1 4.035 $top] \
        [list 3 0.815 $p_inner] \
        [list 5 $bottom 1.145] [list 5 1.5 $p_inner] [list 5 4.255 $top] \
        [list 7 $bottom 1.535] [list 7 $n_inner 3.64] [list 7 4.255 $top]
}

# other poly as {x1 y1 x2 y2}: s2 joins c0 and MN12 in one piece under its
# pad; the inner cn piece reaches the cn line across the well gap
proc aglet::dffr::poly_rects {} {
    list [list [column 0] 1.045 1.03 1.375] [list [column 1] 2.56 [column 2] 2.71]
}

# pads as {net x y li}, the li1 along x (h) or y (v)
proc aglet::dffr::pads {} {
    return {
        {s2 0.715 1.21 v}
        {D 2.315 0.98 h}
        {m1 3.155 0.98 h}
        {s1 4.125 1.45 v}
        {m2 3.155 1.665 h}
        {cn 1.895 1.665 h}
        {cp 2.735 3.64 h}
        {RESET_B 3.575 3.64 h}
        {CLK 4.06 3.64 v}
        {m1 1.115 4.20 h}
        {s2 3.155 4.42 h}
        {s1 4.125 4.42 v}
    }
}

# li1 drawn by hand, {net x1 y1 x2 y2}: the outer rows' supplies to their
# rails, the inner nfet row's through the outer row where it has no contact,
# MP1's source round MP4's pad, Q down the left side, the clock inverters'
# outputs across the well gap, and the pins beside their pads
proc aglet::dffr::wiring {} {
    set h $aglet::tech::row_height
    list \
        {VGND 0.595 0 0.765 0.31} {VGND 3.28 0 3.45 0.31} \
        {VGND 1.08 0 1.25 2.005} {VGND 3.70 0 3.87 2.005} \
        [list VPWR 0.595 5.195 0.765 $h] [list VPWR 3.28 5.135 3.45 $h] [list VPWR 4.175 5.135 4.345 $h] \
        {VPWR 1.08 3.555 1.25 3.895} {VPWR 0.595 3.725 1.25 3.895} {VPWR 0.595 3.725 0.765 4.525} \
        {Q 0.175 0.925 0.345 4.175} {Q 0.145 2.465 0.345 2.635} \
        {cp 0.66 2.335 0.83 2.885} {cn 4.175 2.335 4.345 2.945} \
        {D 1.985 0.895 2.155 1.275} {CLK 4.06 3.485 4.455 3.655} {RESET_B 3.365 3.485 3.74 3.725}
}

proc aglet::dffr::pins {} {
    return {{CLK 4.37 3.57 1 input} {D 2.07 1.19 2 input} {RESET_B 3.45 3.57 3 input} {Q 0.23 2.55 8 output}}
}

# Everything on li1 and met1 that the routes must keep clear of or reach, as
# {layer net x1 y1 x2 y2 terminal}: shapes of one net and terminal name are
# one place to connect, and the rails are the supplies' first.
proc aglet::dffr::fixed_shapes {} {
    set w [aglet::layout::round3 [expr {$aglet::dffr::sites * $aglet::tech::site_width}]]
    set h $aglet::tech::row_height
    set li [expr {$aglet::tech::rail_li_width / 2.0}]
    set metal [expr {$aglet::tech::rail_width / 2.0}]
    set shapes {}
    foreach {net y} [list VGND 0 VPWR $h] {
        lappend shapes [list li $net 0 [expr {$y - $li}] $w [expr {$y + $li}] rail] \
            [list m1 $net 0 [expr {$y - $metal}] $w [expr {$y + $metal}] rail]
    }
    foreach row [rows] {
        lassign $row name - x0 edge grow items
        foreach band [aglet::layout::chain_li $x0 $edge $grow $items] {
            lassign $band net x1 y1 x2 y2
            lappend shapes [list li $net $x1 $y1 $x2 $y2 $name$x1]
        }
    }
    set k 0
    set pad_of {}
    foreach pad [pads] {
        lassign $pad net x y orientation
        set a [expr {$aglet::tech::rule(licon.1) / 2.0 + $aglet::tech::rule(li.5)}]
        set b [expr {$aglet::tech::rule(licon.1) / 2.0}]
        if {$orientation eq "h"} {
            lassign [list $a $b] dx dy
        } else {
            lassign [list $b $a] dx dy
        }
        lappend shapes [list li $net [aglet::layout::round3 [expr {$x - $dx}]] [aglet::layout::round3 [expr {$y - $dy}]] \
            [aglet::layout::round3 [expr {$x + $dx}]] [aglet::layout::round3 [expr {$y + $dy}]] pad[incr k]]
        dict set pad_of $net pad$k
    }
    foreach shape [wiring] {
        lassign $shape net x1 y1 x2 y2
        set terminal [expr {$net in {VGND VPWR} ? "rail" : "wire$x1"}]
        if {$net in {D CLK RESET_B}} {
            set terminal [dict get $pad_of $net]
        }
        lappend shapes [list li $net $x1 $y1 $x2 $y2 $terminal]
    }
    return $shapes
}

proc aglet::dffr::draw {name} {
    variable sites
    aglet::layout::begin $name $sites
    frame
    body
    foreach pin [pins] {
        aglet::layout::pin {*}$pin
    }
}

# rails, wells, implants and supply ports across the whole cell
proc aglet::dffr::frame {} {
    aglet::layout::rails
    aglet::layout::wells $aglet::tech::nwell_y
    aglet::layout::implants NSDM PSDM $aglet::tech::nwell_y
    aglet::layout::supply_ports $aglet::tech::nwell_y 4
}

# the floorplan's devices and wiring, at aglet::layout::offset
proc aglet::dffr::body {} {
    variable sites

    # fet rows
    check_fit $sites
    check_columns
    set contacts {}
    foreach row [rows] {
        lassign $row row_name kind x0 edge grow items
        set plan [aglet::layout::fet_chain $kind $x0 $edge $grow $items]
        foreach contact [dict get $plan contacts] {
            dict lappend contacts $row_name $contact
        }
    }

    # poly: full lines, inner pieces across the well, outer pieces, joins
    foreach piece [poly_runs] {
        run {*}$piece
    }
    foreach rect [poly_rects] {
        poly {*}$rect
    }

    foreach pad [pads] {
        lassign $pad net x y li
        aglet::layout::poly_pad $x $y $li
    }
    foreach shape [wiring] {
        lassign $shape net x1 y1 x2 y2
        li $x1 $y1 $x2 $y2
    }

    # signal routes from layout/route.tcl
    variable routes
    if {![llength $routes]} {
        error "no routes for $name; make routes writes layout/dffr_routes.tcl"
    }
    foreach {net shapes} $routes {
        foreach shape $shapes {
            lassign $shape layer x1 y1 x2 y2
            aglet::layout::paint_rect $layer $x1 $y1 $x2 $y2
        }
    }
}

proc aglet::dffr::load_routes {name} {
    variable routes {}
    aglet::layout::source_routes $name
}

aglet::dffr::load_routes dffr

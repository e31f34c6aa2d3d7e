# SYNC2R_X1: DFFRH_X1's floorplan (x1, the first stage) to the right of
# DFFR_X1's (x2), each with its committed routes. Only the nets that join
# them are routed here: q1 from x1's Q to x2's D, CLK and RESET_B. The
# supplies join where the two floorplans' rails abut.

namespace eval aglet::sync2r {
    variable here [file dirname [file normalize [info script]]]
    variable sites 22
    variable routes {}
    variable route_order {q1 CLK RESET_B}

    # stage, floorplan, x offset in um, and the nets its pins join
    variable stages {
        x1 dffrh 4.6 {CLK CLK D D RESET_B RESET_B Q q1}
        x2 dffr 0.0 {CLK CLK D q1 RESET_B RESET_B Q Q}
    }

    # D's pad keeps DFFRH_X1's escape to the south
    variable escapes {D S}
}

source [file join $aglet::sync2r::here layout.tcl]

proc aglet::sync2r::stage {name} {
    variable stages
    foreach {stage floorplan offset joins} $stages {
        if {$stage eq $name} {
            return [list $floorplan $offset $joins]
        }
    }
    error "no stage $name"
}

# the floorplan's procs and its committed routes in aglet::dffr
proc aglet::sync2r::load {floorplan} {
    variable here
    namespace eval ::aglet::dffr {variable routes {}}
    uplevel #0 [list source [file join $here $floorplan.tcl]]
    if {![llength $aglet::dffr::routes]} {
        error "no routes for $floorplan; make routes writes layout/${floorplan}_routes.tcl"
    }
}

# A stage's net in the cell: a pin's net joins, a supply stays, and every
# other net takes the stage's name in front, as the flat extraction names it.
proc aglet::sync2r::cell_net {stage joins net} {
    if {[dict exists $joins $net]} {
        return [dict get $joins $net]
    }
    if {$net in {VGND VPWR}} {
        return $net
    }
    return ${stage}_$net
}

# Every li1, met1 and met2 shape and cut of both stages as the router's
# fixed shapes, {layer net x1 y1 x2 y2 terminal} in the cell's um. Each
# joining net's shapes in one stage are already connected, so they are one
# terminal, named by the stage.
proc aglet::sync2r::fixed_shapes {} {
    variable stages
    namespace upvar ::aglet::tech rule rule
    set layer_of {locali li metal1 m1 metal2 m2 viali mcon via1 via1}
    set cut [expr {$rule(via.1a) / 2.0}]
    set joined {q1 CLK RESET_B}
    set shapes {}
    foreach {stage floorplan offset joins} $stages {
        load $floorplan
        set own {}
        foreach shape [aglet::dffr::fixed_shapes] {
            lassign $shape layer net x1 y1 x2 y2 terminal
            lappend own [list $layer $net $x1 $y1 $x2 $y2 $terminal]
        }
        foreach {net drawn} $aglet::dffr::routes {
            foreach shape $drawn {
                lassign $shape magic x1 y1 x2 y2
                set layer [dict get $layer_of $magic]
                if {$layer eq "via1"} {
                    set cx [expr {($x1 + $x2) / 2.0}]
                    set cy [expr {($y1 + $y2) / 2.0}]
                    lassign [list [expr {$cx - $cut}] [expr {$cy - $cut}] [expr {$cx + $cut}] [expr {$cy + $cut}]] x1 y1 x2 y2
                }
                lappend own [list $layer $net $x1 $y1 $x2 $y2 route]
            }
        }
        foreach shape $own {
            lassign $shape layer net x1 y1 x2 y2 terminal
            set net [cell_net $stage $joins $net]
            if {$net in $joined} {
                set terminal $stage
            }
            set r3 aglet::layout::round3
            lappend shapes [list $layer $net [$r3 [expr {$x1 + $offset}]] [$r3 $y1] \
                [$r3 [expr {$x2 + $offset}]] [$r3 $y2] $terminal]
        }
    }

    # No mcon of the joining nets overlaps a pin's li1 square, their own
    # either, because Magic trims the pin's label to the li1 that a contact
    # leaves, off its track crossing.
    set half [expr {$rule(mcon.1) / 2.0}]
    foreach pin [pins] {
        lassign $pin net x y
        lappend shapes [list mcon_off pin_$net [format %.3f [expr {$x - $half}]] [format %.3f [expr {$y - $half}]] \
            [format %.3f [expr {$x + $half}]] [format %.3f [expr {$y + $half}]] pin]
    }
    return $shapes
}

# a stage's pin in the cell's um, {net x y index class}
proc aglet::sync2r::stage_pin {stage name} {
    lassign [stage $stage] floorplan offset
    load $floorplan
    foreach pin [aglet::dffr::pins] {
        lassign $pin net x y index class
        if {$net eq $name} {
            return [list $net [aglet::layout::round3 [expr {$x + $offset}]] $y $index $class]
        }
    }
    error "$floorplan has no pin $name"
}

# the first stage's input pins and the second stage's Q
proc aglet::sync2r::pins {} {
    set pins {}
    foreach {stage names} {x1 {CLK D RESET_B} x2 {Q}} {
        foreach name $names {
            lappend pins [stage_pin $stage $name]
        }
    }
    lsort -index 3 -integer $pins
}

# q1's label sits on the second stage's D pad, a label and no port
proc aglet::sync2r::probe {} {
    lassign [stage_pin x2 D] - x y
    list q1 $x $y
}

proc aglet::sync2r::draw {name} {
    variable sites
    variable stages
    variable routes
    if {![llength $routes]} {
        error "no routes for $name; make routes writes layout/sync2r_routes.tcl"
    }
    set shift $aglet::layout::offset
    aglet::layout::begin $name $sites
    foreach {stage floorplan offset joins} $stages {
        load $floorplan
        set aglet::layout::offset $offset
        aglet::dffr::body
    }
    set aglet::layout::offset $shift
    aglet::dffr::frame

    foreach {net shapes} $routes {
        foreach shape $shapes {
            aglet::layout::paint_rect {*}$shape
        }
    }

    foreach pin [pins] {
        aglet::layout::pin {*}$pin
    }
    lassign [probe] net x y
    aglet::layout::setbox [aglet::layout::round3 [expr {$x - 0.085}]] [aglet::layout::round3 [expr {$y - 0.085}]] \
        [aglet::layout::round3 [expr {$x + 0.085}]] [aglet::layout::round3 [expr {$y + 0.085}]]
    label $net c locali
}

aglet::layout::source_routes sync2r

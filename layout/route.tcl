source [file join [file dirname [file normalize [info script]]] .. tech template.tcl]

namespace eval aglet::route {
    # a grid of 5 nm, the manufacturing grid; lengths are kept in grid units
    variable unit $aglet::tech::grid
    variable layers {li m1 m2}
    variable magic_layer {li locali m1 metal1 m2 metal2 mcon viali via1 via1}
    variable step {li 10 m1 10 m2 13}
    variable via_cost {mcon 120 via1 160}
    variable bend 30
}

proc aglet::route::units {value} {
    variable unit
    expr {int(round($value / $unit))}
}

# Wire half-widths, spacings and the half-spacing kept from the cell's side,
# a contact's landing on the layers it joins (li1 just covers an mcon; met1
# and met2 reach the rule's larger enclosure all round), and the cuts.
proc aglet::route::rules {} {
    namespace upvar ::aglet::tech rule rule
    variable half
    variable space
    variable edge
    variable mcon_pad
    variable via_pad
    variable cut_half
    variable cut_space
    variable via_drawn
    set half [dict create li [units [expr {$rule(li.1) / 2}]] m1 [units [expr {$rule(met1.1) / 2}]] \
        m2 [units [expr {$rule(met2.1) / 2}]]]
    set space [dict create li [units $rule(li.3)] m1 [units $rule(met1.2)] m2 [units $rule(met2.2)]]
    set edge [dict create li [units [expr {$rule(li.3) / 2}]] m1 [units [expr {$rule(met1.2) / 2}]] \
        m2 [units [expr {$rule(met2.2) / 2}]]]
    set mcon_pad [dict create li [units [expr {$rule(mcon.1) / 2}]] \
        m1 [units [expr {$rule(mcon.1) / 2 + $rule(met1.5)}]]]
    set via_pad [dict create m1 [units [expr {$rule(via.1a) / 2 + $rule(via.5a)}]] \
        m2 [units [expr {$rule(via.1a) / 2 + $rule(met2.5)}]]]
    set cut_half [dict create mcon [units [expr {$rule(mcon.1) / 2}]] via1 [units [expr {$rule(via.1a) / 2}]]]
    set cut_space [dict create mcon [units $rule(mcon.2)] via1 [units $rule(via.2)]]
    # Magic draws a via1 with its least enclosure, and makes the cut from it
    set via_drawn [units [expr {$rule(via.1a) / 2 + $rule(via.4a)}]]
}
aglet::route::rules

proc aglet::route::um {value} {
    variable unit
    format %.3f [expr {$value * $unit}]
}

# A map of grid points as a list of rows, each a string of 0 and 1; a point is
# 1 where a square of half-size reach around it would come within the spacing
# of a shape of another net, or within the spacing's half of the cell's side.
proc aglet::route::blocked {board layer net reach nx ny {keepout {}}} {
    variable space
    variable edge
    set rows [lrepeat $ny [string repeat 0 $nx]]
    set d [expr {[dict get $space $layer] + $reach - 1}]
    foreach shape [concat $board $keepout] {
        lassign $shape l n x1 y1 x2 y2
        if {$l ne $layer || $n eq $net} {
            continue
        }
        paint_map rows [expr {$x1 - $d}] [expr {$y1 - $d}] [expr {$x2 + $d}] [expr {$y2 + $d}] $nx $ny
    }
    set side [expr {[dict get $edge $layer] + $reach - 1}]
    paint_map rows 0 0 $side [expr {$ny - 1}] $nx $ny
    paint_map rows [expr {$nx - 1 - $side}] 0 [expr {$nx - 1}] [expr {$ny - 1}] $nx $ny
    return $rows
}

proc aglet::route::paint_map {rows_var x1 y1 x2 y2 nx ny} {
    upvar $rows_var rows
    set x1 [expr {max(0, $x1)}]
    set y1 [expr {max(0, $y1)}]
    set x2 [expr {min($nx - 1, $x2)}]
    set y2 [expr {min($ny - 1, $y2)}]
    if {$x2 < $x1 || $y2 < $y1} {
        return
    }
    set ones [string repeat 1 [expr {$x2 - $x1 + 1}]]
    for {set y $y1} {$y <= $y2} {incr y} {
        lset rows $y [string replace [lindex $rows $y] $x1 $x2 $ones]
    }
}

# Grid points where a cut of the kind may not be centred: within its spacing
# of another cut, or over a shape of layer KIND_off, which a cut may touch
# but not overlap.
proc aglet::route::cut_map {board kind nx ny} {
    variable cut_half
    variable cut_space
    set rows [lrepeat $ny [string repeat 0 $nx]]
    set d [expr {[dict get $cut_space $kind] + [dict get $cut_half $kind] - 1}]
    set off [expr {[dict get $cut_half $kind] - 1}]
    foreach shape $board {
        lassign $shape l n x1 y1 x2 y2
        if {$l eq $kind} {
            paint_map rows [expr {$x1 - $d}] [expr {$y1 - $d}] [expr {$x2 + $d}] [expr {$y2 + $d}] $nx $ny
        } elseif {$l eq "${kind}_off"} {
            paint_map rows [expr {$x1 - $off}] [expr {$y1 - $off}] [expr {$x2 + $off}] [expr {$y2 + $off}] $nx $ny
        }
    }
    return $rows
}

# grid points where a wire of the layer lies wholly inside the shape, and
# inside a board of nx by ny points where one is given
proc aglet::route::cells_of {shape {nx ""} {ny ""}} {
    variable half
    lassign $shape l x1 y1 x2 y2
    set h [expr {[dict exists $half $l] ? [dict get $half $l] : 0}]
    set left [expr {$x1 + $h}]
    set right [expr {$x2 - $h}]
    set bottom [expr {$y1 + $h}]
    set top [expr {$y2 - $h}]
    if {$nx ne ""} {
        set left [expr {max(0, $left)}]
        set right [expr {min($nx - 1, $right)}]
        set bottom [expr {max(0, $bottom)}]
        set top [expr {min($ny - 1, $top)}]
    }
    set cells {}
    for {set x $left} {$x <= $right} {incr x} {
        for {set y $bottom} {$y <= $top} {incr y} {
            lappend cells [list $l $x $y]
        }
    }
    return $cells
}

# the cheapest run from a point to the nearest of the boxes
proc aglet::route::estimate {cell boxes least} {
    lassign $cell - x y
    set best ""
    foreach box $boxes {
        lassign $box x1 y1 x2 y2
        set d [expr {max(0, $x1 - $x, $x - $x2) + max(0, $y1 - $y, $y - $y2)}]
        if {$best eq "" || $d < $best} {
            set best $d
        }
    }
    expr {$best * $least}
}

# Connects a net's terminals (lists of shapes {layer x1 y1 x2 y2}, in grid
# units) into one tree over li1, met1 and met2, cheapest first; returns the
# shapes it adds as {layer x1 y1 x2 y2}. A net that cannot be routed fails.
proc aglet::route::net {board name terminals nx ny {keepout {}}} {
    variable layers
    variable half
    variable mcon_pad
    variable via_pad
    variable step
    variable via_cost
    foreach layer $layers {
        set wire($layer) [blocked $board $layer $name [dict get $half $layer] $nx $ny $keepout]
    }
    set mcon_li [blocked $board li $name [dict get $mcon_pad li] $nx $ny $keepout]
    set mcon_m1 [blocked $board m1 $name [dict get $mcon_pad m1] $nx $ny $keepout]
    set via_m1 [blocked $board m1 $name [dict get $via_pad m1] $nx $ny $keepout]
    set via_m2 [blocked $board m2 $name [dict get $via_pad m2] $nx $ny $keepout]
    set cut_mcon [cut_map $board mcon $nx $ny]
    set cut_via [cut_map $board via1 $nx $ny]

    # a terminal's grid points off the board, such as a rail's outer half,
    # are neither starts nor targets
    set tree {}
    foreach shape [lindex $terminals 0] {
        foreach cell [cells_of $shape $nx $ny] {
            dict set tree $cell 1
        }
    }
    set remaining [lrange $terminals 1 end]
    set paths {}
    while {[llength $remaining]} {
        set targets [dict create]
        for {set k 0} {$k < [llength $remaining]} {incr k} {
            foreach shape [lindex $remaining $k] {
                foreach cell [cells_of $shape $nx $ny] {
                    dict set targets $cell $k
                }
            }
        }
        # A* over a bucket queue: f = cost so far plus the cheapest straight
        # run to the nearest remaining terminal, which never overestimates
        set boxes {}
        foreach group $remaining {
            foreach shape $group {
                lappend boxes [lrange $shape 1 4]
            }
        }
        set least [dict get $step li]
        variable bend
        array unset dist
        array unset previous
        array unset bucket
        set low ""
        dict for {cell -} $tree {
            set state [concat $cell 4]
            set dist($state) 0
            set f [estimate $cell $boxes $least]
            lappend bucket($f) $state
            if {$low eq "" || $f < $low} {
                set low $f
            }
        }
        set found ""
        set high [expr {$low + 100000}]
        for {set f $low} {$f <= $high && $found eq ""} {incr f} {
            if {![info exists bucket($f)]} {
                continue
            }
            while {[llength $bucket($f)]} {
                set state [lindex $bucket($f) end]
                set bucket($f) [lreplace $bucket($f)[set bucket($f) {}] end end]
                set d $dist($state)
                lassign $state l x y heading
                set cell [list $l $x $y]
                if {$f != $d + [estimate $cell $boxes $least]} {
                    continue
                }
                if {[dict exists $targets $cell]} {
                    set found $state
                    break
                }
                # a turn costs extra, so that runs stay straight; the straight
                # move goes on the bucket last and comes off first
                set moves {}
                set straight {}
                set dir 0
                foreach {dx dy} {1 0 -1 0 0 1 0 -1} {
                    set jx [expr {$x + $dx}]
                    set jy [expr {$y + $dy}]
                    if {$jx >= 0 && $jx < $nx && $jy >= 0 && $jy < $ny} {
                        set cost [dict get $step $l]
                        if {$heading != 4 && $heading != $dir} {
                            incr cost $bend
                        }
                        set move [list [list $l $jx $jy $dir] $cost wire]
                        if {$dir == $heading} {
                            set straight $move
                        } else {
                            lappend moves {*}$move
                        }
                    }
                    incr dir
                }
                switch -- $l {
                    li {lappend moves [list m1 $x $y 4] [dict get $via_cost mcon] mcon}
                    m1 {lappend moves [list li $x $y 4] [dict get $via_cost mcon] mcon [list m2 $x $y 4] [dict get $via_cost via1] via1}
                    m2 {lappend moves [list m1 $x $y 4] [dict get $via_cost via1] via1}
                }
                lappend moves {*}$straight
                foreach {next cost kind} $moves {
                    lassign $next nl jx jy
                    set point [list $nl $jx $jy]
                    switch -- $kind {
                        wire {
                            if {[string index [lindex $wire($nl) $jy] $jx] && ![dict exists $targets $point]} {
                                continue
                            }
                        }
                        mcon {
                            if {[string index [lindex $mcon_li $jy] $jx] || [string index [lindex $mcon_m1 $jy] $jx]
                                || [string index [lindex $cut_mcon $jy] $jx]} {
                                continue
                            }
                        }
                        via1 {
                            if {[string index [lindex $via_m1 $jy] $jx] || [string index [lindex $via_m2 $jy] $jx]
                                || [string index [lindex $cut_via $jy] $jx]} {
                                continue
                            }
                        }
                    }
                    set nd [expr {$d + $cost}]
                    if {![info exists dist($next)] || $nd < $dist($next)} {
                        set dist($next) $nd
                        set previous($next) $state
                        lappend bucket([expr {$nd + [estimate $point $boxes $least]}]) $next
                    }
                }
            }
        }
        if {$found eq ""} {
            error "net $name: no path to its terminal [lindex $remaining 0]"
        }
        set states [list $found]
        while {[info exists previous([lindex $states end])]} {
            lappend states $previous([lindex $states end])
        }
        set path {}
        foreach state [lreverse $states] {
            lappend path [lrange $state 0 2]
        }
        set found [lrange $found 0 2]
        lappend paths $path
        foreach cell $path {
            dict set tree $cell 1
        }
        set k [dict get $targets $found]
        foreach shape [lindex $remaining $k] {
            foreach cell [cells_of $shape $nx $ny] {
                dict set tree $cell 1
            }
        }
        set remaining [lreplace $remaining $k $k]
    }
    set own {}
    set others {}
    foreach shape $board {
        if {[lindex $shape 1] eq $name} {
            lappend own [concat [lindex $shape 0] [lrange $shape 2 5]]
        } else {
            lappend others [concat [lindex $shape 0] [lrange $shape 2 5]]
        }
    }
    fill_notches [shapes_of $paths] $own $others
}

# straight runs of a path as wires, and its layer changes as contacts
proc aglet::route::shapes_of {paths} {
    variable half
    variable mcon_pad
    variable via_pad
    variable cut_half
    set shapes {}
    foreach path $paths {
        set i 0
        set n [llength $path]
        while {$i < $n - 1} {
            lassign [lindex $path $i] la xa ya
            lassign [lindex $path [expr {$i + 1}]] lb xb yb
            if {$la ne $lb} {
                if {"li" in [list $la $lb]} {
                    set c [dict get $cut_half mcon]
                    set p [dict get $mcon_pad m1]
                    lappend shapes [list mcon [expr {$xa - $c}] [expr {$ya - $c}] [expr {$xa + $c}] [expr {$ya + $c}]] \
                        [list li [expr {$xa - $c}] [expr {$ya - $c}] [expr {$xa + $c}] [expr {$ya + $c}]] \
                        [list m1 [expr {$xa - $p}] [expr {$ya - $p}] [expr {$xa + $p}] [expr {$ya + $p}]]
                } else {
                    set c [dict get $cut_half via1]
                    set p [dict get $via_pad m1]
                    lappend shapes [list via1 [expr {$xa - $c}] [expr {$ya - $c}] [expr {$xa + $c}] [expr {$ya + $c}]] \
                        [list m1 [expr {$xa - $p}] [expr {$ya - $p}] [expr {$xa + $p}] [expr {$ya + $p}]] \
                        [list m2 [expr {$xa - $p}] [expr {$ya - $p}] [expr {$xa + $p}] [expr {$ya + $p}]]
                }
                incr i
                continue
            }
            set dx [expr {$xb - $xa}]
            set dy [expr {$yb - $ya}]
            set j [expr {$i + 1}]
            while {$j < $n - 1} {
                lassign [lindex $path $j] lj xj yj
                lassign [lindex $path [expr {$j + 1}]] lk xk yk
                if {$lk ne $la || $xk - $xj != $dx || $yk - $yj != $dy} {
                    break
                }
                incr j
            }
            lassign [lindex $path $j] - xe ye
            set h [dict get $half $la]
            lappend shapes [list $la [expr {min($xa, $xe) - $h}] [expr {min($ya, $ye) - $h}] \
                [expr {max($xa, $xe) + $h}] [expr {max($ya, $ye) + $h}]]
            set i $j
        }
    }
    return $shapes
}

# Fills the gap between two shapes of the net on one layer that come closer
# than the spacing without touching, as a designer merges them; a corner gap
# is filled only where the box over both is small, and no fill may come
# within the spacing of another net's shape.
proc aglet::route::fill_notches {shapes own {others {}}} {
    variable space
    variable half
    set pool [concat $shapes $own]
    set out $shapes
    for {set round 0} {$round < 3} {incr round} {
        set added {}
        set n [llength $pool]
        for {set i 0} {$i < $n} {incr i} {
            lassign [lindex $pool $i] la ax1 ay1 ax2 ay2
            if {![dict exists $space $la]} {
                continue
            }
            set sp [dict get $space $la]
            for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
                lassign [lindex $pool $j] lb bx1 by1 bx2 by2
                if {$lb ne $la} {
                    continue
                }
                set dx [expr {max(0, max($ax1, $bx1) - min($ax2, $bx2))}]
                set dy [expr {max(0, max($ay1, $by1) - min($ay2, $by2))}]
                if {($dx == 0 && $dy == 0) || $dx >= $sp || $dy >= $sp} {
                    continue
                }
                set x1 [expr {min(max($ax1, $bx1), min($ax2, $bx2))}]
                set x2 [expr {max(max($ax1, $bx1), min($ax2, $bx2))}]
                set y1 [expr {min(max($ay1, $by1), min($ay2, $by2))}]
                set y2 [expr {max(max($ay1, $by1), min($ay2, $by2))}]
                if {$dx == 0} {
                    set x1 [expr {max($ax1, $bx1)}]
                    set x2 [expr {min($ax2, $bx2)}]
                }
                if {$dy == 0} {
                    set y1 [expr {max($ay1, $by1)}]
                    set y2 [expr {min($ay2, $by2)}]
                }
                if {$x2 <= $x1 || $y2 <= $y1} {
                    set x1 [expr {min($ax1, $bx1)}]
                    set x2 [expr {max($ax2, $bx2)}]
                    set y1 [expr {min($ay1, $by1)}]
                    set y2 [expr {max($ay2, $by2)}]
                    if {($x2 - $x1) * ($y2 - $y1) > 4800} {
                        continue
                    }
                }
                # A join thinner than the layer's least width spans both
                # shapes across the gap, so that no ledge narrower than a
                # wire is left beside it.
                set least [expr {2 * [dict get $half $la]}]
                if {$dx > 0 && $y2 - $y1 < $least} {
                    set y1 [expr {min($ay1, $by1)}]
                    set y2 [expr {max($ay2, $by2)}]
                }
                if {$dy > 0 && $x2 - $x1 < $least} {
                    set x1 [expr {min($ax1, $bx1)}]
                    set x2 [expr {max($ax2, $bx2)}]
                }
                set fill [list $la $x1 $y1 $x2 $y2]
                if {[crowds $fill $others $sp]} {
                    continue
                }
                if {$fill ni $pool && $fill ni $added} {
                    lappend added $fill
                }
            }
        }
        if {![llength $added]} {
            break
        }
        set out [concat $out $added]
        set pool [concat $pool $added]
    }
    return $out
}

# whether a shape comes within the spacing of any of the others on its layer
proc aglet::route::crowds {shape others spacing} {
    lassign $shape layer x1 y1 x2 y2
    foreach other $others {
        lassign $other l ox1 oy1 ox2 oy2
        if {$l ne $layer} {
            continue
        }
        if {max(0, max($x1, $ox1) - min($x2, $ox2)) < $spacing && max(0, max($y1, $oy1) - min($y2, $oy2)) < $spacing} {
            return 1
        }
    }
    return 0
}

# Routes every net of a cell's fixed shapes ({layer net x1 y1 x2 y2 terminal}
# in um) in the order given, and returns {net shapes ...} in um, with each
# via1 drawn as Magic takes it, its cut and enclosure together.
proc aglet::route::cell {fixed order width height {keepout {}}} {
    variable magic_layer
    set nx [expr {[units $width] + 1}]
    set ny [expr {[units $height] + 1}]
    set board {}
    set terminals [dict create]
    foreach shape $fixed {
        lassign $shape layer net x1 y1 x2 y2 terminal
        set s [list $layer $net [units $x1] [units $y1] [units $x2] [units $y2]]
        lappend board $s
        dict lappend terminals $net $terminal [list $layer {*}[lrange $s 2 5]]
    }
    set keep {}
    foreach shape $keepout {
        lassign $shape layer net x1 y1 x2 y2
        lappend keep [list $layer $net [units $x1] [units $y1] [units $x2] [units $y2]]
    }
    set result {}
    foreach name $order {
        if {![dict exists $terminals $name]} {
            error "net $name has no terminal"
        }
        set groups [dict create]
        foreach {terminal shape} [dict get $terminals $name] {
            dict lappend groups $terminal $shape
        }
        set list {}
        if {[dict exists $groups rail]} {
            lappend list [dict get $groups rail]
        }
        dict for {terminal shapes} $groups {
            if {$terminal ne "rail"} {
                lappend list $shapes
            }
        }
        set added [net $board $name $list $nx $ny [lsearch -all -inline -index 1 -not -exact $keep $name]]
        set drawn {}
        foreach shape $added {
            lassign $shape layer x1 y1 x2 y2
            lappend board [list $layer $name $x1 $y1 $x2 $y2]
            if {$layer eq "via1"} {
                variable via_drawn
                set cx [expr {($x1 + $x2) / 2}]
                set cy [expr {($y1 + $y2) / 2}]
                lassign [list [expr {$cx - $via_drawn}] [expr {$cy - $via_drawn}] \
                    [expr {$cx + $via_drawn}] [expr {$cy + $via_drawn}]] x1 y1 x2 y2
            }
            lappend drawn [list [dict get $magic_layer $layer] [um $x1] [um $y1] [um $x2] [um $y2]]
        }
        lappend result $name $drawn
        puts stderr "route: $name, [llength $added] shapes"
    }
    return $result
}

# Each pin keeps room for a block router's mcon and via1 over it, so that
# the router can leave the cell on met2 or stack up to met3. A pin named in
# escapes (net and direction, N S E or W) also keeps a met1 stub one met1
# width wide and three long from its point that way: OpenROAD's pin access
# takes an access point only where such a stub off its mcon is clean.
proc aglet::route::pin_keepout {pins {escapes {}}} {
    namespace upvar ::aglet::tech rule rule
    set reach [dict create \
        m1 [expr {$rule(li.1) / 2.0 + $rule(mcon.1) / 2.0 + $rule(met1.5)}] \
        m2 [expr {$rule(via.1a) / 2.0 + $rule(met2.5)}]]
    set w $rule(met1.1)
    set keepout {}
    set named {}
    foreach pin $pins {
        lassign $pin net x y
        lappend named $net
        dict for {layer r} $reach {
            lappend keepout [list $layer $net [format %.3f [expr {$x - $r}]] [format %.3f [expr {$y - $r}]] \
                [format %.3f [expr {$x + $r}]] [format %.3f [expr {$y + $r}]]]
        }
        if {![dict exists $escapes $net]} {
            continue
        }
        switch -- [dict get $escapes $net] {
            N {set box [list [expr {$x - $w / 2}] $y [expr {$x + $w / 2}] [expr {$y + 3 * $w}]]}
            S {set box [list [expr {$x - $w / 2}] [expr {$y - 3 * $w}] [expr {$x + $w / 2}] $y]}
            E {set box [list $x [expr {$y - $w / 2}] [expr {$x + 3 * $w}] [expr {$y + $w / 2}]]}
            W {set box [list [expr {$x - 3 * $w}] [expr {$y - $w / 2}] $x [expr {$y + $w / 2}]]}
            default {error "pin $net: an escape goes N, S, E or W, not [dict get $escapes $net]"}
        }
        lappend keepout [list m1 $net {*}[lmap v $box {format %.3f $v}]]
    }
    foreach net [dict keys $escapes] {
        if {$net ni $named} {
            error "escape for $net, which is no pin"
        }
    }
    return $keepout
}

# tclsh layout/route.tcl ?FLOORPLAN?: routes layout/FLOORPLAN.tcl (dffr by
# default) and writes layout/FLOORPLAN_routes.tcl; sync2r routes only the
# nets that join its two committed floorplans
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        set here [file dirname [file normalize [info script]]]
        set floorplan [expr {[llength $argv] ? [lindex $argv 0] : "dffr"}]
        switch -- $floorplan {
            dffr - dffrh {
                set space aglet::dffr
                namespace eval aglet::dffr {variable routes {}}
            }
            sync2r {
                set space aglet::sync2r
            }
            default {
                error "no floorplan $floorplan: dffr, dffrh or sync2r"
            }
        }
        source [file join $here $floorplan.tcl]
        set width [expr {[set ${space}::sites] * $aglet::tech::site_width}]
        set fixed [${space}::fixed_shapes]
        set keepout [aglet::route::pin_keepout [${space}::pins] [set ${space}::escapes]]
        set routes [aglet::route::cell $fixed [set ${space}::route_order] $width $aglet::tech::row_height $keepout]
        set lines [list "# generated by layout/route.tcl from layout/$floorplan.tcl (make routes)" "set ${space}::routes \{"]
        foreach {net shapes} $routes {
            lappend lines "    $net \{"
            foreach shape $shapes {
                lappend lines "        \{$shape\}"
            }
            lappend lines "    \}"
        }
        lappend lines "\}"
        set f [open [file join $here ${floorplan}_routes.tcl] w]
        puts $f [join $lines \n]
        close $f
    } message]} {
        puts stderr "route: $message"
        exit 1
    }
}

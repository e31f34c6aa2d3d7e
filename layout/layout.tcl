# A floorplan file sources this one again, so the cell being drawn, its
# width and the x offset of the floorplan being drawn in it (a cell of two
# floorplans draws the second one shifted) keep their values when it does.
namespace eval aglet::layout {
    variable here [file dirname [file normalize [info script]]]
    variable cell
    variable width
    variable offset
    if {![info exists cell]} {
        set cell ""
        set width 0
        set offset 0.0
    }
}

source [file join $aglet::layout::here .. tech template.tcl]

# coordinates are um from the cell's lower left corner
proc aglet::layout::internal {value} {
    if {![aglet::tech::on_grid $value]} {
        error "$value um is off the [set aglet::tech::grid] um grid"
    }
    expr {int(round($value / $aglet::tech::grid))}
}

proc aglet::layout::setbox {x1 y1 x2 y2} {
    variable offset
    if {$offset != 0} {
        set x1 [round3 [expr {$x1 + $offset}]]
        set x2 [round3 [expr {$x2 + $offset}]]
    }
    box values [internal $x1] [internal $y1] [internal $x2] [internal $y2]
}

proc aglet::layout::paint_rect {layer x1 y1 x2 y2} {
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "empty $layer rectangle $x1 $y1 $x2 $y2"
    }
    setbox $x1 $y1 $x2 $y2
    paint $layer
}

# a cell's committed routes, layout/NAME_routes.tcl, where they exist
proc aglet::layout::source_routes {name} {
    variable here
    set path [file join $here ${name}_routes.tcl]
    if {[file exists $path]} {
        uplevel #0 [list source $path]
    }
}

proc aglet::layout::round3 {value} {
    expr {round($value * 1000) / 1000.0}
}

# cell frame

proc aglet::layout::begin {name sites} {
    variable cell $name
    variable width
    set width [round3 [expr {$sites * $aglet::tech::site_width}]]
    drc off
    tech unlock *
    units internal
    snap internal
    if {[lsearch [cellname list allcells] $name] >= 0} {
        cellname delete $name
    }
    load $name -silent
    set h $aglet::tech::row_height
    property FIXED_BBOX "0 0 [internal $width] [internal $h]"
    property LEFsite $aglet::tech::site_name
    property LEFsymmetry "X Y"
    property LEFclass CORE
}

proc aglet::layout::rails {} {
    variable width
    set h $aglet::tech::row_height
    set half [expr {$aglet::tech::rail_width / 2.0}]
    set li [expr {$aglet::tech::rail_li_width / 2.0}]
    foreach {net y} [list VGND 0 VPWR $h] {
        paint_rect metal1 0 [round3 [expr {$y - $half}]] $width [round3 [expr {$y + $half}]]
        paint_rect locali 0 [round3 [expr {$y - $li}]] $width [round3 [expr {$y + $li}]]
        for {set i 0} {[aglet::tech::track_x $i] < $width} {incr i} {
            set x [aglet::tech::track_x $i]
            paint_rect viali [round3 [expr {$x - 0.085}]] [round3 [expr {$y - 0.085}]] \
                [round3 [expr {$x + 0.085}]] [round3 [expr {$y + 0.085}]]
        }
    }
}

# The N-well overhangs the cell's sides only above the template's edge and
# the pwell stops below it, so that no overhang lands on a neighbour's pwell.
# A neighbour whose edge differs from this cell's must carry this cell's
# edge, as the study's neighbours and TAP cells do.
proc aglet::layout::wells {nwell_y} {
    variable width
    set h $aglet::tech::row_height
    set over $aglet::tech::nwell_overhang
    set top [round3 [expr {$h + $over}]]
    set side [expr {max($nwell_y, $aglet::tech::nwell_y)}]
    paint_rect nwell 0 $nwell_y $width $top
    paint_rect nwell [expr {-$over}] $side [round3 [expr {$width + $over}]] $top
    paint_rect pwell 0 0 $width [expr {min($nwell_y, $aglet::tech::nwell_y)}]
}

# Implants run the whole width so that abutting cells' implants merge
# instead of leaving slivers under nsdm.2 and psdm.2.
proc aglet::layout::implants {lower upper split} {
    variable width
    set h $aglet::tech::row_height
    property MASKHINTS_$lower "0 0 [internal $width] [internal $split]"
    property MASKHINTS_$upper "0 [internal $split] [internal $width] [internal $h]"
}

proc aglet::layout::add_port {name layer x1 y1 x2 y2 index class use} {
    setbox $x1 $y1 $x2 $y2
    label $name c $layer
    port $name make $index
    port $name class $class
    port $name use $use
}

# VGND, VNB, VPB and VPWR take four port indices from first on
proc aglet::layout::supply_ports {nwell_y {first 2}} {
    variable width
    set h $aglet::tech::row_height
    set half [expr {$aglet::tech::rail_width / 2.0}]
    add_port VGND metal1 0 [expr {-$half}] $width $half $first bidirectional ground
    add_port VPWR metal1 0 [round3 [expr {$h - $half}]] $width [round3 [expr {$h + $half}]] [expr {$first + 3}] bidirectional power
    add_port VNB pwell 0 0 $width [expr {min($nwell_y, $aglet::tech::nwell_y)}] [expr {$first + 1}] bidirectional ground
    add_port VPB nwell 0 $nwell_y $width $h [expr {$first + 2}] bidirectional power
}

# a 0.17 um li1 square on a track crossing, over li1 already drawn
proc aglet::layout::pin {name x y index class} {
    if {![aglet::tech::on_track_crossing $x $y]} {
        error "pin $name at $x $y is not on a track crossing"
    }
    add_port $name locali [round3 [expr {$x - 0.085}]] [round3 [expr {$y - 0.085}]] \
        [round3 [expr {$x + 0.085}]] [round3 [expr {$y + 0.085}]] $index $class signal
}

# vertical tracks whose pin square stays inside the cell

proc aglet::layout::track_left {limit} {
    variable width
    set best ""
    for {set i 0} {[aglet::tech::track_x $i] < $width} {incr i} {
        set x [aglet::tech::track_x $i]
        if {$x <= $limit + 1e-9} {
            set best $x
        }
    }
    if {$best eq ""} {
        error "no vertical track at or left of $limit um"
    }
    return $best
}

proc aglet::layout::track_right {limit} {
    variable width
    for {set i 0} {[aglet::tech::track_x $i] < $width} {incr i} {
        set x [aglet::tech::track_x $i]
        if {$x >= $limit - 1e-9} {
            return $x
        }
    }
    error "no vertical track at or right of $limit um"
}

# devices

# contacts centred in a diffusion band, li1 over them; returns the li1 band
# contact count, first contact's bottom and li1 band of a diffusion band
proc aglet::layout::contact_plan {y0 w} {
    set size $aglet::tech::rule(licon.1)
    set space $aglet::tech::rule(licon.2)
    set enclosure $aglet::tech::rule(licon.5c)
    set count [expr {int(floor(($w - 2 * $enclosure + $space) / ($size + $space) + 1e-9))}]
    if {$count < 1} {
        error "diffusion of $w um holds no contact"
    }
    set span [expr {$count * $size + ($count - 1) * $space}]
    set first [round3 [expr {$y0 + ($w - $span) / 2.0}]]
    if {![aglet::tech::on_grid $first]} {
        set first [round3 [expr {$first - $aglet::tech::grid / 2.0}]]
    }
    set bottom [round3 [expr {$first - $aglet::tech::rule(li.5)}]]
    set top [round3 [expr {$first + $span + $aglet::tech::rule(li.5)}]]
    list $count $first $bottom $top
}

proc aglet::layout::contact_column {type x y0 w} {
    set size $aglet::tech::rule(licon.1)
    set space $aglet::tech::rule(licon.2)
    lassign [contact_plan $y0 $w] count first bottom top
    for {set i 0} {$i < $count} {incr i} {
        set y [round3 [expr {$first + $i * ($size + $space)}]]
        paint_rect $type $x $y [round3 [expr {$x + $size}]] [round3 [expr {$y + $size}]]
    }
    paint_rect locali $x $bottom [round3 [expr {$x + $size}]] $top
    list $bottom $top
}

# left edges of the contact columns beside a gate centred at x
proc aglet::layout::contact_left_of {x} {
    round3 [expr {$x - $aglet::tech::gate_length / 2.0 - $aglet::tech::rule(licon.11a) - $aglet::tech::rule(licon.1)}]
}

proc aglet::layout::contact_right_of {x} {
    round3 [expr {$x + $aglet::tech::gate_length / 2.0 + $aglet::tech::rule(licon.11a)}]
}

# one diffusion band under all the gates
proc aglet::layout::fet_row {kind gates y0 w ext} {
    set l $aglet::tech::gate_length
    set half [expr {$l / 2.0}]
    set left [round3 [expr {[lindex $gates 0] - $half - $ext}]]
    set right [round3 [expr {[lindex $gates end] + $half + $ext}]]
    set top [round3 [expr {$y0 + $w}]]
    set diff [expr {$kind eq "n" ? "ndiffusion" : "pdiffusion"}]
    set fet [expr {$kind eq "n" ? "scnfet" : "scpfet"}]
    paint_rect $diff $left $y0 $right $top
    foreach g $gates {
        paint_rect $fet [round3 [expr {$g - $half}]] $y0 [round3 [expr {$g + $half}]] $top
    }
    list $left $right
}

# gate poly from the nfet's outer end cap to the pfet's
proc aglet::layout::gate_poly {x nfet_y0 nfet_w pfet_y0 pfet_w} {
    set half [expr {$aglet::tech::gate_length / 2.0}]
    set cap $aglet::tech::rule(poly.8)
    set x1 [round3 [expr {$x - $half}]]
    set x2 [round3 [expr {$x + $half}]]
    paint_rect poly $x1 [round3 [expr {$nfet_y0 - $cap}]] $x2 $nfet_y0
    paint_rect poly $x1 [round3 [expr {$nfet_y0 + $nfet_w}]] $x2 $pfet_y0
    paint_rect poly $x1 [round3 [expr {$pfet_y0 + $pfet_w}]] $x2 [round3 [expr {$pfet_y0 + $pfet_w + $cap}]]
}

# poly contact with its pad and li1; returns the li1 box
proc aglet::layout::poly_contact {x y} {
    set half [expr {$aglet::tech::rule(licon.1) / 2.0}]
    set side [expr {$half + $aglet::tech::rule(licon.8)}]
    set end [expr {$half + $aglet::tech::rule(licon.8a)}]
    set li [expr {$half + $aglet::tech::rule(li.5)}]
    paint_rect poly [round3 [expr {$x - $side}]] [round3 [expr {$y - $end}]] \
        [round3 [expr {$x + $side}]] [round3 [expr {$y + $end}]]
    paint_rect polycont [round3 [expr {$x - $half}]] [round3 [expr {$y - $half}]] \
        [round3 [expr {$x + $half}]] [round3 [expr {$y + $half}]]
    set box [list [round3 [expr {$x - $half}]] [round3 [expr {$y - $li}]] \
        [round3 [expr {$x + $half}]] [round3 [expr {$y + $li}]]]
    paint_rect locali {*}$box
    return $box
}

# li1 from a contact column's band to the rail above or below it
proc aglet::layout::rail_strap {x band direction} {
    lassign $band bottom top
    set x2 [round3 [expr {$x + $aglet::tech::rule(licon.1)}]]
    if {$direction eq "down"} {
        paint_rect locali $x 0 $x2 $bottom
    } else {
        paint_rect locali $x $top $x2 $aglet::tech::row_height
    }
}

# views

proc aglet::layout::finish {gds_dir lef_dir} {
    variable cell
    file mkdir $gds_dir $lef_dir
    select top cell
    gds write [file join $gds_dir $cell.gds]
    set lef [file join $lef_dir $cell.lef]
    lef write $lef
    set f [open $lef]
    set text [read $f]
    close $f
    set f [open $lef w]
    puts $f "# made by cells/$cell/$cell.tcl in Magic (lef write); make views copies it to cells/$cell"
    puts -nonewline $f $text
    close $f
}

# family parameters

# nfet diffusion bottom, pfet diffusion top, N-well edge, outer extensions
proc aglet::layout::baseline {} {
    set shortest [shortest_ext]
    dict create nwell_y $aglet::tech::nwell_y nfet_y 0.44 pfet_y 5.00 \
        nfet_ext $shortest pfet_ext $shortest
}

proc aglet::layout::merge_params {defaults overrides} {
    if {[llength $overrides] % 2} {
        error "parameters must be name value pairs: $overrides"
    }
    dict for {key value} $overrides {
        if {![dict exists $defaults $key]} {
            error "unknown parameter $key, expected one of [join [dict keys $defaults] {, }]"
        }
        dict set defaults $key $value
    }
    return $defaults
}

proc aglet::layout::require_number {name value} {
    if {![string is double -strict $value]} {
        error "$name must be a number of microns: $value"
    }
    if {![aglet::tech::on_grid $value]} {
        error "$name of $value um is off the [set aglet::tech::grid] um grid"
    }
}

proc aglet::layout::require_range {name value low high} {
    require_number $name $value
    if {$value < $low - 1e-9 || $value > $high + 1e-9} {
        error "$name of $value um is outside its legal range $low to $high um"
    }
}

# pad centres whose li1 clears both rows' contact li1 by li.3
proc aglet::layout::pad_range {nfet_top pfet_bottom} {
    set clear [expr {$aglet::tech::rule(li.3) + 0.01}]
    set half [expr {$aglet::tech::rule(licon.1) / 2.0 + $aglet::tech::rule(li.5)}]
    list [round3 [expr {$nfet_top + $clear + $half}]] \
        [round3 [expr {$pfet_bottom - $clear - $half + 0.005}]]
}

proc aglet::layout::nearest_track {low high} {
    set best ""
    set middle [expr {($low + $high) / 2.0}]
    for {set j 0} {$j < $aglet::tech::track_count} {incr j} {
        set y [aglet::tech::track_y $j]
        if {$y < $low - 1e-9 || $y > $high + 1e-9} {
            continue
        }
        if {$best eq "" || abs($y - $middle) < abs($best - $middle) - 1e-9} {
            set best $y
        }
    }
    if {$best eq ""} {
        error "no track between $low and $high um"
    }
    return $best
}

# rows from the bottom: VGND li1 rail, nfet row, input pads, pfet row, VPWR li1 rail
proc aglet::layout::check_rows {params} {
    foreach key {nwell_y nfet_y pfet_y} {
        require_range $key [dict get $params $key] 0 $aglet::tech::row_height
    }
    set nwell_y [dict get $params nwell_y]
    set nfet_y [dict get $params nfet_y]
    set pfet_y [dict get $params pfet_y]
    set nfet_top [round3 [expr {$nfet_y + $aglet::tech::nfet_width}]]
    set pfet_bottom [round3 [expr {$pfet_y - $aglet::tech::pfet_width}]]

    lassign [rail_limits] n_low p_high
    if {$nfet_y < $n_low - 1e-9} {
        error "nfet_y of $nfet_y um is below $n_low um, where its end cap meets poly.2 or its li1 meets li.3 across the VGND rail"
    }
    if {$pfet_y > $p_high + 1e-9} {
        error "pfet_y of $pfet_y um is above $p_high um, where its end cap meets poly.2 or its li1 meets li.3 across the VPWR rail"
    }
    if {$nfet_top + $aglet::tech::rule(difftap.9) > $nwell_y + 1e-9} {
        error "nfet diffusion top at $nfet_top um and N-well edge at $nwell_y um break difftap.9 ($aglet::tech::rule(difftap.9) um)"
    }
    if {$pfet_bottom - $aglet::tech::rule(difftap.8) < $nwell_y - 1e-9} {
        error "pfet diffusion bottom at $pfet_bottom um and N-well edge at $nwell_y um break difftap.8 ($aglet::tech::rule(difftap.8) um)"
    }
    lassign [pad_range $nfet_top $pfet_bottom] low high
    if {[catch {nearest_track $low $high}]} {
        error "nfet_y $nfet_y and pfet_y $pfet_y leave no track for the input pads between the fet rows"
    }
}

# The drain li1 reaches li.5 below a contact 0.07 um above the diffusion
# edge, so it clears the rail's li1 by li.3 from 0.265 um up. The end caps
# keep half of poly.2 from the cell edge.
proc aglet::layout::rail_limits {} {
    set h $aglet::tech::row_height
    set rail [expr {$aglet::tech::rail_li_width / 2.0}]
    set space $aglet::tech::rule(li.3)
    set cap $aglet::tech::rule(poly.8)
    set half_poly [expr {$aglet::tech::rule(poly.2) / 2.0}]
    list [round3 [expr {max($half_poly + $cap, $rail + $space + 0.01)}]] \
        [round3 [expr {min($h - $half_poly - $cap, $h - $rail - $space - 0.005)}]]
}

# extensions and cell widths

# a diffusion contact licon.11a from the gate, enclosed by licon.5a
proc aglet::layout::shortest_ext {} {
    round3 [expr {$aglet::tech::rule(licon.11a) + $aglet::tech::rule(licon.1) + $aglet::tech::rule(licon.5a)}]
}

# width of the gate stack from the first gate's outer edge to the last's
proc aglet::layout::stack_span {offsets} {
    round3 [expr {[lindex $offsets end] - [lindex $offsets 0] + $aglet::tech::gate_length}]
}

# longest extension that keeps half of difftap.3 inside the cell
proc aglet::layout::longest_ext {sites span} {
    set room [expr {$sites * $aglet::tech::site_width - $span - $aglet::tech::rule(difftap.3)}]
    set steps [expr {int(floor($room / 2.0 / $aglet::tech::grid + 1e-6))}]
    round3 [expr {$steps * $aglet::tech::grid}]
}

# {sites longest_ext} from the library width to the widest variant
proc aglet::layout::widths {least span} {
    set steps {}
    for {set sites $least} {$sites <= $least + $aglet::tech::growth_sites} {incr sites} {
        lappend steps $sites [longest_ext $sites $span]
    }
    return $steps
}

proc aglet::layout::check_ext {params least span} {
    set shortest [shortest_ext]
    set widest [expr {$least + $aglet::tech::growth_sites}]
    set longest [longest_ext $widest $span]
    foreach key {nfet_ext pfet_ext} {
        set value [dict get $params $key]
        require_number $key $value
        if {$value < $shortest - 1e-9} {
            error "$key of $value um is under $shortest um, too short for a diffusion contact beside the gate (licon.11a, licon.1 and licon.5a)"
        }
        if {$value > $longest + 1e-9} {
            error "$key of $value um is over $longest um, where even the widest variant of $widest sites leaves its diffusion under half of difftap.3 from the cell edge"
        }
    }
}

# the fewest sites that hold both rows' extensions
proc aglet::layout::sites_for {params least span} {
    set ext [expr {max([dict get $params nfet_ext], [dict get $params pfet_ext])}]
    foreach {sites longest} [widths $least $span] {
        if {$ext <= $longest + 1e-9} {
            return $sites
        }
    }
    error "an extension of $ext um needs more than [expr {$least + $aglet::tech::growth_sites}] sites"
}

# diffusion gap to an abutting copy, each fet row
proc aglet::layout::gaps {params least span} {
    set width [expr {[sites_for $params $least $span] * $aglet::tech::site_width}]
    dict create \
        nfet [round3 [expr {$width - $span - 2 * [dict get $params nfet_ext]}]] \
        pfet [round3 [expr {$width - $span - 2 * [dict get $params pfet_ext]}]]
}

# each parameter's range, the others as in params, and the widths
proc aglet::layout::limits {params least span} {
    set nw $aglet::tech::nfet_width
    set pw $aglet::tech::pfet_width
    set nwell_y [dict get $params nwell_y]
    lassign [rail_limits] n_low p_high
    set steps [widths $least $span]
    dict create \
        nfet_y [list $n_low [round3 [expr {$nwell_y - $aglet::tech::rule(difftap.9) - $nw}]]] \
        pfet_y [list [round3 [expr {$nwell_y + $aglet::tech::rule(difftap.8) + $pw}]] $p_high] \
        nwell_y [list [round3 [expr {[dict get $params nfet_y] + $nw + $aglet::tech::rule(difftap.9)}]] \
            [round3 [expr {[dict get $params pfet_y] - $pw - $aglet::tech::rule(difftap.8)}]]] \
        ext [list [shortest_ext] [lindex $steps end]] \
        widths $steps
}

# A logic family's parameter procedures in namespace ns: least is the
# library cell's sites, offsets its gate centres from the cell's centre.
proc aglet::layout::family {ns least offsets} {
    set ns ::[string trimleft $ns :]
    namespace eval $ns [list variable sites $least offsets $offsets]
    proc ${ns}::defaults {} {
        aglet::layout::baseline
    }
    proc ${ns}::params {overrides} {
        aglet::layout::merge_params [defaults] $overrides
    }
    proc ${ns}::span {} {
        variable offsets
        aglet::layout::stack_span $offsets
    }
    proc ${ns}::limits {} {
        variable sites
        aglet::layout::limits [defaults] $sites [span]
    }
    proc ${ns}::sites_for {overrides} {
        variable sites
        aglet::layout::sites_for [params $overrides] $sites [span]
    }
    proc ${ns}::gaps {overrides} {
        variable sites
        aglet::layout::gaps [params $overrides] $sites [span]
    }
    proc ${ns}::check {params} {
        variable sites
        aglet::layout::check_rows $params
        aglet::layout::check_ext $params $sites [span]
    }
}

# frame, fet rows and gate poly, the gates at offsets from the centre
proc aglet::layout::logic_cell {name params least offsets} {
    set span [stack_span $offsets]
    set sites [sites_for $params $least $span]
    set nwell_y [dict get $params nwell_y]
    begin $name $sites
    variable width
    rails
    wells $nwell_y
    implants NSDM PSDM $aglet::tech::nwell_y
    supply_ports $nwell_y

    set centre [round3 [expr {$width / 2.0}]]
    set gates [lmap offset $offsets {round3 [expr {$centre + $offset}]}]
    set nw $aglet::tech::nfet_width
    set pw $aglet::tech::pfet_width
    set nfet_y [dict get $params nfet_y]
    set pfet_y [round3 [expr {[dict get $params pfet_y] - $pw}]]
    fet_row n $gates $nfet_y $nw [dict get $params nfet_ext]
    fet_row p $gates $pfet_y $pw [dict get $params pfet_ext]
    foreach gate $gates {
        gate_poly $gate $nfet_y $nw $pfet_y $pw
    }
    dict create centre $centre gates $gates nfet_y $nfet_y pfet_y $pfet_y \
        nfet_top [round3 [expr {$nfet_y + $nw}]]
}

# fet strips of any length

# Items left to right: {c NET ?gap?} a contacted node, {u ?gap?} a node
# without a contact, {g NET W} a gate. A strip starts and ends on a
# contacted node. Returns the gates as {net centre width}, the contacted
# nodes as {net left right width} and the strip's ends.
proc aglet::layout::chain_plan {x0 items} {
    namespace upvar ::aglet::tech rule rule
    set nodes {}
    set gates {}
    foreach item $items {
        set tag [lindex $item 0]
        set expect [expr {[llength $nodes] == [llength $gates] ? "node" : "gate"}]
        if {$tag eq "g"} {
            if {$expect ne "gate" || [llength $item] != 3} {
                error "gate out of place in strip: $item"
            }
            lassign $item - net w
            require_number "width of the $net gate" $w
            lappend gates [list $net $w]
        } elseif {$tag in {c u}} {
            if {$expect ne "node"} {
                error "two nodes without a gate between them: $item"
            }
            lappend nodes $item
        } else {
            error "strip item must be c, u or g: $item"
        }
    }
    if {[llength $gates] == 0 || [llength $nodes] != [llength $gates] + 1} {
        error "a strip runs node, gate, node ... node: $items"
    }
    foreach end [list [lindex $nodes 0] [lindex $nodes end]] {
        if {[lindex $end 0] ne "c"} {
            error "a strip ends on a contacted node: $items"
        }
    }

    # node widths, then gate centres
    set l $aglet::tech::gate_length
    set last [expr {[llength $nodes] - 1}]
    set x $x0
    set spans {}
    set centres {}
    for {set i 0} {$i <= $last} {incr i} {
        set node [lindex $nodes $i]
        if {[lindex $node 0] eq "c"} {
            set given [lindex $node 2]
            if {$i == 0 || $i == $last} {
                set gap [shortest_ext]
            } else {
                set gap [round3 [expr {2 * $rule(licon.11a) + $rule(licon.1)}]]
            }
        } else {
            set given [lindex $node 1]
            set gap $rule(poly.2)
        }
        if {$i > 0 && $i < $last} {
            set wider [expr {max([lindex $gates [expr {$i - 1}] 1], [lindex $gates $i 1])}]
            set narrower [expr {min([lindex $gates [expr {$i - 1}] 1], [lindex $gates $i 1])}]
            if {$wider > $narrower + 1e-9} {
                set gap [round3 [expr {max($gap, $rule(poly.7) + $rule(poly.4))}]]
            }
        }
        if {$given ne ""} {
            require_number "node gap" $given
            if {$given < $gap - 1e-9} {
                error "node gap of $given um is under $gap um: $node"
            }
            set gap $given
        }
        lappend spans [list $x [round3 [expr {$x + $gap}]]]
        set x [round3 [expr {$x + $gap}]]
        if {$i < $last} {
            lappend centres [round3 [expr {$x + $l / 2.0}]]
            set x [round3 [expr {$x + $l}]]
        }
    }

    set plan [dict create left $x0 right $x gates {} nodes {}]
    foreach gate $gates g $centres {
        dict lappend plan gates [list [lindex $gate 0] $g [lindex $gate 1]]
    }
    for {set i 0} {$i <= $last} {incr i} {
        set node [lindex $nodes $i]
        if {[lindex $node 0] ne "c"} {
            continue
        }
        set widths {}
        if {$i > 0} {
            lappend widths [lindex $gates [expr {$i - 1}] 1]
        }
        if {$i < $last} {
            lappend widths [lindex $gates $i 1]
        }
        dict lappend plan nodes [list [lindex $node 1] {*}[lindex $spans $i] [tcl::mathfunc::min {*}$widths]]
    }
    return $plan
}

# Paints a planned strip. grow is up from edge (nfets) or down from it
# (pfets), so the strip's rail side stays straight. A wider gate's band
# reaches poly.7 past it into a node shared with a narrower gate, which the
# narrower band fills. Returns the plan with each contact's li1 band.
proc aglet::layout::fet_chain {kind x0 edge grow items} {
    namespace upvar ::aglet::tech rule rule
    if {$kind ni {n p}} {
        error "fet kind must be n or p: $kind"
    }
    if {$grow ni {up down}} {
        error "a strip grows up or down: $grow"
    }
    set plan [chain_plan $x0 $items]
    set diff [expr {$kind eq "n" ? "ndiffusion" : "pdiffusion"}]
    set fet [expr {$kind eq "n" ? "scnfet" : "scpfet"}]
    set contact [expr {$kind eq "n" ? "ndiffc" : "pdiffc"}]
    set l $aglet::tech::gate_length
    set gates [dict get $plan gates]
    set count [llength $gates]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $gates $i] - g w
        set left [expr {$i == 0 ? [dict get $plan left] : [lindex $gates [expr {$i - 1}] 1] + $l / 2.0}]
        set right [expr {$i == $count - 1 ? [dict get $plan right] : [lindex $gates [expr {$i + 1}] 1] - $l / 2.0}]
        if {$i > 0 && [lindex $gates [expr {$i - 1}] 2] < $w - 1e-9} {
            set left [expr {$g - $l / 2.0 - $rule(poly.7)}]
        }
        if {$i < $count - 1 && [lindex $gates [expr {$i + 1}] 2] < $w - 1e-9} {
            set right [expr {$g + $l / 2.0 + $rule(poly.7)}]
        }
        lassign [band $edge $grow $w] y1 y2
        paint_rect $diff [round3 $left] $y1 [round3 $right] $y2
        paint_rect $fet [round3 [expr {$g - $l / 2.0}]] $y1 [round3 [expr {$g + $l / 2.0}]] $y2
    }

    set contacts {}
    foreach node [chain_contacts $plan] {
        lassign $node net cx w
        lassign [band $edge $grow $w] y1
        lappend contacts [list $net $cx {*}[contact_column $contact $cx $y1 $w]]
    }
    dict set plan contacts $contacts
    return $plan
}

# Contacts licon.11a from the gate on the node's left, or from the first
# gate at the strip's left end: {net x width} for each contacted node.
proc aglet::layout::chain_contacts {plan} {
    namespace upvar ::aglet::tech rule rule
    set contacts {}
    foreach node [dict get $plan nodes] {
        lassign $node net x1 x2 w
        if {abs($x1 - [dict get $plan left]) < 1e-9} {
            set cx [round3 [expr {$x2 - $rule(licon.11a) - $rule(licon.1)}]]
        } else {
            set cx [round3 [expr {$x1 + $rule(licon.11a)}]]
        }
        lappend contacts [list $net $cx $w]
    }
    return $contacts
}

# the li1 bands of a strip's contacts, {net x1 y1 x2 y2}, without drawing
proc aglet::layout::chain_li {x0 edge grow items} {
    set plan [chain_plan $x0 $items]
    set bands {}
    foreach node [chain_contacts $plan] {
        lassign $node net cx w
        lassign [band $edge $grow $w] y1
        lassign [contact_plan $y1 $w] - - bottom top
        lappend bands [list $net $cx $bottom [round3 [expr {$cx + $aglet::tech::rule(licon.1)}]] $top]
    }
    return $bands
}

proc aglet::layout::band {edge grow w} {
    if {$grow eq "up"} {
        list $edge [round3 [expr {$edge + $w}]]
    } else {
        list [round3 [expr {$edge - $w}]] $edge
    }
}

# poly contact whose li1 reaches li.5 past it along x (h) or y (v)
proc aglet::layout::poly_pad {x y {li v}} {
    namespace upvar ::aglet::tech rule rule
    set half [expr {$rule(licon.1) / 2.0}]
    set side [expr {$half + $rule(licon.8)}]
    set end [expr {$half + $rule(licon.8a)}]
    paint_rect poly [round3 [expr {$x - $side}]] [round3 [expr {$y - $end}]] \
        [round3 [expr {$x + $side}]] [round3 [expr {$y + $end}]]
    paint_rect polycont [round3 [expr {$x - $half}]] [round3 [expr {$y - $half}]] \
        [round3 [expr {$x + $half}]] [round3 [expr {$y + $half}]]
    set reach [expr {$half + $rule(li.5)}]
    if {$li eq "h"} {
        set box [list [round3 [expr {$x - $reach}]] [round3 [expr {$y - $half}]] \
            [round3 [expr {$x + $reach}]] [round3 [expr {$y + $half}]]]
    } else {
        set box [list [round3 [expr {$x - $half}]] [round3 [expr {$y - $reach}]] \
            [round3 [expr {$x + $half}]] [round3 [expr {$y + $reach}]]]
    }
    paint_rect locali {*}$box
    return $box
}


namespace eval aglet::char {
    # input capacitance is read at the smallest load and the slew nearest this, ns
    variable capacitance_slew 0.05
}

proc aglet::char::in_order {pins state} {
    set ordered {}
    foreach pin $pins {
        dict set ordered $pin [dict get $state $pin]
    }
    return $ordered
}

proc aglet::char::key {value} {
    format %.10g $value
}

proc aglet::char::midpoints {values} {
    set mids {}
    foreach a [lrange $values 0 end-1] b [lrange $values 1 end] {
        lappend mids [key [expr {sqrt($a * $b)}]]
    }
    return $mids
}

proc aglet::char::merge_index {values extra} {
    lsort -real -unique [concat $values $extra]
}

# the slowest side state's figures at one point, for one output edge
proc aglet::char::pick {sides edge} {
    set delays {}
    foreach figures $sides {
        lappend delays [dict get $figures $edge delay]
    }
    dict get [lindex $sides [slowest $delays]] $edge
}

proc aglet::char::table_of {points index1 index2 edge quantity} {
    set rows {}
    foreach slew $index1 {
        set row {}
        foreach load $index2 {
            set key [list $slew $load]
            if {![dict exists $points $key]} {
                error "no simulation at slew $slew ns and load $load pF"
            }
            lappend row [dict get [pick [dict get $points $key] $edge] $quantity]
        }
        lappend rows $row
    }
    return $rows
}

# Intervals of an index whose midpoint the table misses: a list of flagged
# interval numbers for the slew index and for the load index.
proc aglet::char::bends {points index1 index2 {edges {rise fall}}} {
    set flagged1 {}
    set flagged2 {}
    set mids1 [midpoints $index1]
    set mids2 [midpoints $index2]
    foreach edge $edges {
        foreach quantity {delay slew} {
            for {set i 0} {$i < [llength $mids1]} {incr i} {
                foreach load $index2 {
                    set a [dict get [pick [dict get $points [list [lindex $index1 $i] $load]] $edge] $quantity]
                    set b [dict get [pick [dict get $points [list [lindex $index1 [expr {$i + 1}]] $load]] $edge] $quantity]
                    set m [lindex $mids1 $i]
                    set sim [dict get [pick [dict get $points [list $m $load]] $edge] $quantity]
                    set guess [interpolate [lrange $index1 $i [expr {$i + 1}]] [list $a $b] $m]
                    if {[missed $sim $guess]} {
                        lappend flagged1 $i
                    }
                }
            }
            for {set j 0} {$j < [llength $mids2]} {incr j} {
                foreach slew $index1 {
                    set a [dict get [pick [dict get $points [list $slew [lindex $index2 $j]]] $edge] $quantity]
                    set b [dict get [pick [dict get $points [list $slew [lindex $index2 [expr {$j + 1}]]]] $edge] $quantity]
                    set m [lindex $mids2 $j]
                    set sim [dict get [pick [dict get $points [list $slew $m]] $edge] $quantity]
                    set guess [interpolate [lrange $index2 $j [expr {$j + 1}]] [list $a $b] $m]
                    if {[missed $sim $guess]} {
                        lappend flagged2 $j
                    }
                }
            }
        }
    }
    list [lsort -integer -unique $flagged1] [lsort -integer -unique $flagged2]
}

# values in ns
proc aglet::char::missed {sim guess} {
    variable bend_pct
    variable bend_ps
    set error [expr {abs($sim - $guess)}]
    expr {$error > $bend_pct / 100.0 * abs($sim) && $error > $bend_ps * 1e-3}
}

# the kit's grid with the midpoints of each index crossed with the other
proc aglet::char::first_points {index1 index2} {
    set wanted {}
    foreach slew $index1 {
        foreach load [merge_index $index2 [midpoints $index2]] {
            lappend wanted [list $slew $load]
        }
    }
    foreach slew [midpoints $index1] {
        foreach load $index2 {
            lappend wanted [list $slew $load]
        }
    }
    return $wanted
}

# the index after splitting the flagged intervals, and the points it still needs
proc aglet::char::split_points {points index1 index2 edges} {
    lassign [bends $points $index1 $index2 $edges] flagged1 flagged2
    set mids1 [midpoints $index1]
    set mids2 [midpoints $index2]
    set new1 [merge_index $index1 [lmap i $flagged1 {lindex $mids1 $i}]]
    set new2 [merge_index $index2 [lmap j $flagged2 {lindex $mids2 $j}]]
    set wanted {}
    foreach slew $new1 {
        foreach load $new2 {
            if {![dict exists $points [list $slew $load]]} {
                lappend wanted [list $slew $load]
            }
        }
    }
    list $new1 $new2 $wanted
}

# Simulates every cell at every corner: leakage in each input state, then each
# arc on the kit's grid with the midpoints, then the points that a split
# interval adds. targets: dicts of cell, corner, deck and grid.
proc aglet::char::characterise {targets} {
    # leakage
    set jobs {}
    set owners {}
    foreach target $targets {
        set cell [dict get $target cell]
        set vdd [dict get $target corner vdd]
        foreach state [states [dict get $cell inputs]] {
            lappend jobs [leakage_job $cell [dict get $target deck] $vdd $state]
            lappend owners [list [dict get $target id] [when $state] $vdd]
        }
    }
    set leakage [dict create]
    foreach owner $owners job $jobs values [pool::run $jobs] {
        lassign $owner id when vdd
        if {[catch {resolved_leakage [dict get $values leak_power] $vdd} watts]} {
            error "[dict get $job name]: $watts"
        }
        dict set leakage $id $when $watts
    }

    # grid and midpoints
    set plans {}
    foreach target $targets {
        set arcs {}
        lassign [dict get $target grid] index1 index2
        foreach arc [dict get $target cell arcs] {
            set wanted [first_points $index1 $index2]
            lappend arcs [dict create arc $arc index1 $index1 index2 $index2 points {} wanted $wanted]
        }
        lappend plans [dict create target $target arcs $arcs]
    }
    set plans [simulate $plans $leakage]

    # split intervals where the table bends
    set added 0
    for {set p 0} {$p < [llength $plans]} {incr p} {
        set arcs [dict get [lindex $plans $p] arcs]
        for {set a 0} {$a < [llength $arcs]} {incr a} {
            set plan [lindex $arcs $a]
            set index1 [dict get $plan index1]
            set index2 [dict get $plan index2]
            lassign [split_points [dict get $plan points] $index1 $index2 {rise fall}] new1 new2 wanted
            incr added [expr {[llength $new1] - [llength $index1] + [llength $new2] - [llength $index2]}]
            dict set plan index1 $new1
            dict set plan index2 $new2
            dict set plan wanted $wanted
            lset arcs $a $plan
        }
        lset plans $p [dict replace [lindex $plans $p] arcs $arcs]
    }
    set plans [simulate $plans $leakage]
    list $plans $leakage $added
}

# runs the wanted points of every arc plan, each in every side state
proc aglet::char::simulate {plans leakage} {
    set jobs {}
    set owners {}
    for {set p 0} {$p < [llength $plans]} {incr p} {
        set target [dict get [lindex $plans $p] target]
        set cell [dict get $target cell]
        set vdd [dict get $target corner vdd]
        set arcs [dict get [lindex $plans $p] arcs]
        for {set a 0} {$a < [llength $arcs]} {incr a} {
            set arc [dict get [lindex $arcs $a] arc]
            foreach point [dict get [lindex $arcs $a] wanted] {
                lassign $point slew load
                for {set s 0} {$s < [llength [dict get $arc sides]]} {incr s} {
                    set side [lindex [dict get $arc sides] $s]
                    set job [arc_job $cell [dict get $target deck] $vdd $arc $side \
                        [expr {$slew * 1e-9}] [expr {$load * 1e-12}]]
                    set from [dict get $arc from]
                    set inputs [dict get $cell inputs]
                    set high [dict get $leakage [dict get $target id] [when [in_order $inputs [dict merge $side [list $from 1]]]]]
                    set low [dict get $leakage [dict get $target id] [when [in_order $inputs [dict merge $side [list $from 0]]]]]
                    lappend jobs $job
                    lappend owners [list $p $a $point $s $high $low]
                }
            }
        }
    }
    set found [dict create]
    foreach job $jobs owner $owners values [pool::run $jobs] {
        lassign $owner p a point s high low
        dict set found $p $a $point $s [to_library_units [arc_figures $job $values $high $low]]
    }
    for {set p 0} {$p < [llength $plans]} {incr p} {
        set arcs [dict get [lindex $plans $p] arcs]
        for {set a 0} {$a < [llength $arcs]} {incr a} {
            set plan [lindex $arcs $a]
            set points [dict get $plan points]
            foreach point [dict get $plan wanted] {
                set sides {}
                for {set s 0} {$s < [llength [dict get $plan arc sides]]} {incr s} {
                    lappend sides [dict get $found $p $a $point $s]
                }
                dict set points $point $sides
            }
            lset arcs $a [dict remove [dict replace $plan points $points] wanted]
        }
        lset plans $p [dict replace [lindex $plans $p] arcs $arcs]
    }
    return $plans
}

# ns, pJ and pF
proc aglet::char::to_library_units {figures} {
    set out {}
    foreach edge {rise fall} {
        set f [dict get $figures $edge]
        dict set out $edge [dict create \
            delay [expr {[dict get $f delay] * 1e9}] \
            slew [expr {[dict get $f slew] * 1e9}] \
            energy [expr {[dict get $f energy] * 1e12}]]
    }
    foreach edge {inputrise inputfall} {
        dict set out $edge [expr {[dict get $figures $edge] * 1e12}]
    }
    return $out
}

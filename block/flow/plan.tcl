source [file join [file dirname [file normalize [info script]]] .. .. tech template.tcl]

namespace eval aglet::block {
    # core in tap pitches by rows
    variable core_pitches 2
    variable core_rows 6
}

# OpenROAD's tapcell staggers neighbouring rows by its distance and gives an
# inner row one tap every two distances (the first and last rows one every
# distance), so it is given half the project's tap pitch.
proc aglet::block::tap_distance {{pitch_sites ""}} {
    if {$pitch_sites eq ""} {
        set pitch_sites $aglet::tech::tap_pitch_sites
    }
    aglet::tech::check_tap_pitch $pitch_sites
    expr {round($pitch_sites * $aglet::tech::site_width / 2.0 * 1000) / 1000.0}
}

# core width and height in um
proc aglet::block::core_size {{pitches ""} {rows ""}} {
    variable core_pitches
    variable core_rows
    if {$pitches eq ""} {
        set pitches $core_pitches
    }
    if {$rows eq ""} {
        set rows $core_rows
    }
    foreach {name value} [list pitches $pitches rows $rows] {
        if {![string is integer -strict $value] || $value < 1} {
            error "core $name must be a whole number, one or more: $value"
        }
    }
    list [expr {round($pitches * $aglet::tech::tap_pitch_sites * $aglet::tech::site_width * 1000) / 1000.0}] \
        [expr {round($rows * $aglet::tech::row_height * 1000) / 1000.0}]
}

# Rows bottom to top as {x0 x1 taps}, with the x centres of the row's taps.
# Neighbouring rows are flipped, so each shares the well at its boundary with
# the row beside it. Returns the farthest any point of a row lies from a tap
# of the same well, with the row and side where it lies.
proc aglet::block::tap_gap {rows} {
    if {![llength $rows]} {
        error "no rows to judge"
    }
    set worst ""
    set n [llength $rows]
    for {set r 0} {$r < $n} {incr r} {
        set row [lindex $rows $r]
        if {[llength $row] != 3} {
            error "row $r needs x0, x1 and its taps: $row"
        }
        lassign $row x0 x1 taps
        foreach value [concat $x0 $x1 $taps] {
            if {![string is double -strict $value]} {
                error "row $r: not a number: $value"
            }
        }
        if {$x1 <= $x0} {
            error "row $r ends at $x1 um, before it starts at $x0 um"
        }
        foreach {side other} [list bottom [expr {$r - 1}] top [expr {$r + 1}]] {
            set xs $taps
            if {$other >= 0 && $other < $n} {
                lappend xs {*}[lindex $rows $other 2]
            }
            set xs [lsort -real $xs]
            if {![llength $xs]} {
                set gap [expr {$x1 - $x0}]
            } else {
                set gap [expr {max([lindex $xs 0] - $x0, $x1 - [lindex $xs end])}]
                for {set i 1} {$i < [llength $xs]} {incr i} {
                    set gap [expr {max($gap, ([lindex $xs $i] - [lindex $xs $i-1]) / 2.0)}]
                }
            }
            set gap [expr {round($gap * 1000) / 1000.0}]
            if {$worst eq "" || $gap > [lindex $worst 0]} {
                set worst [list $gap $r $side]
            }
        }
    }
    return $worst
}

# LU.2 and LU.3: every diffusion under 15 um from a tap of its well
proc aglet::block::check_taps {rows} {
    lassign [tap_gap $rows] gap row side
    set limit [expr {min($aglet::tech::rule(LU.2), $aglet::tech::rule(LU.3))}]
    if {$gap >= $limit - 1e-9} {
        error [format "row %d, %s well: a point lies %.3f um from a tap, LU.2 and LU.3 need under %s um" \
            $row $side $gap $limit]
    }
    format %.3f $gap
}

# the detailed router's violations, from its -output_drc report
proc aglet::block::route_violations {path} {
    if {![file exists $path]} {
        error "the router left no violation report: $path"
    }
    set f [open $path]
    set text [read $f]
    close $f
    set count 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [regexp {^(srcs:|bbox =|violation type:)} $line]} {
            incr count [regexp {^violation type:} $line]
            continue
        }
        error "$path: cannot read: $line"
    }
    return $count
}

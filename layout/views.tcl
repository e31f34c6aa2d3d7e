source [file join [file dirname [file normalize [info script]]] .. tech template.tcl]

namespace eval aglet::views {}

proc aglet::views::read_lines {path} {
    if {![file exists $path]} {
        error "$path is missing"
    }
    set f [open $path]
    set text [read $f]
    close $f
    split [string trim $text] \n
}

# signal pins centred on track crossings; returns how many were judged
proc aglet::views::check_pins {path} {
    set count 0
    set lines 0
    foreach line [read_lines $path] {
        incr lines
        if {[catch {llength $line} n] || $n != 6} {
            error "$path: cannot read pin line: $line"
        }
        lassign $line cell pin x1 y1 x2 y2
        foreach v [list $x1 $y1 $x2 $y2] {
            if {![string is double -strict $v]} {
                error "$path: $cell $pin has a coordinate that is not a number: $v"
            }
        }
        if {$pin in $aglet::tech::supply_pins} {
            continue
        }
        set x [expr {($x1 + $x2) / 2.0}]
        set y [expr {($y1 + $y2) / 2.0}]
        if {![aglet::tech::on_track_crossing $x $y]} {
            error "$cell pin $pin is centred at [format %.3f $x] [format %.3f $y], off every track crossing"
        }
        incr count
    }
    if {$lines == 0} {
        error "$path lists no pin"
    }
    return $count
}

# a LEF macro's size in whole sites by one row
proc aglet::views::check_size {path} {
    set size ""
    foreach line [read_lines $path] {
        if {[regexp {^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $line - w h]} {
            set size [list $w $h]
        }
    }
    if {$size eq ""} {
        error "$path has no SIZE"
    }
    lassign $size w h
    if {![string is double -strict $w] || ![string is double -strict $h]} {
        error "$path: SIZE $w BY $h is not two numbers"
    }
    if {abs($h - $aglet::tech::row_height) > 1e-6} {
        error "$path: height $h is not the row height $aglet::tech::row_height"
    }
    set sites [expr {$w / $aglet::tech::site_width}]
    if {abs($sites - round($sites)) > 1e-6 || round($sites) < 1} {
        error "$path: width $w is not a whole number of [set aglet::tech::site_width] um sites"
    }
    expr {int(round($sites))}
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] == 0} {
        puts stderr "views: no cells named"
        exit 1
    }
    set status 0
    foreach cell $argv {
        if {[catch {
            set sites [aglet::views::check_size build/lef/$cell.lef]
            set pins [aglet::views::check_pins build/pins/$cell.pins]
            puts "$cell: $sites sites, $pins signal pins on track crossings"
        } message]} {
            puts stderr "views: $message"
            set status 1
        }
    }
    exit $status
}

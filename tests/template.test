package require tcltest 2.5
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. tech template.tcl]

test template-1.1 {sixteen tracks fill the row} -body {
    expr {abs($aglet::tech::track_count * $aglet::tech::track_pitch - $aglet::tech::row_height) < 1e-9}
} -result 1

test template-1.2 {first and last horizontal tracks} -body {
    list [aglet::tech::track_y 0] [aglet::tech::track_y 15]
} -result {0.17 5.27}

test template-1.3 {a track past the last fails} -body {
    aglet::tech::track_y 16
} -returnCodes error -match glob -result {track 16 outside 0 to 15}

test template-1.4 {a track below the first fails} -body {
    aglet::tech::track_y -1
} -returnCodes error -match glob -result {track -1 outside*}

test template-1.5 {vertical tracks sit mid-site} -body {
    list [aglet::tech::track_x 0] [aglet::tech::track_x 1] [aglet::tech::track_x 3]
} -result {0.23 0.69 1.61}

test template-1.6 {the N-well edge is at mid-height} -body {
    expr {abs(2 * $aglet::tech::nwell_y - $aglet::tech::row_height) < 1e-9}
} -result 1

test template-1.7 {every template length is on the grid} -body {
    set off {}
    foreach name {row_height site_width track_pitch track_x0 track_y0 rail_width
                  rail_li_width nwell_y nwell_overhang gate_length nfet_width pfet_width} {
        if {![aglet::tech::on_grid [set aglet::tech::$name]]} {
            lappend off $name
        }
    }
    set off
} -result {}

test template-1.8 {every rule length is on the grid} -body {
    set off {}
    foreach {name value} [array get aglet::tech::rule] {
        if {$name ni {nsd.10b li.6} && ![aglet::tech::on_grid $value]} {
            lappend off $name
        }
    }
    set off
} -result {}

test template-2.1 {a crossing is on a track} -body {
    aglet::tech::on_track_crossing 1.15 2.55
} -result 1

test template-2.2 {5 nm right of a crossing is off} -body {
    aglet::tech::on_track_crossing 1.155 2.55
} -result 0

test template-2.3 {5 nm below a crossing is off} -body {
    aglet::tech::on_track_crossing 1.15 2.545
} -result 0

test template-2.4 {above the last track is off} -body {
    aglet::tech::on_track_crossing 0.23 5.61
} -result 0

test template-3.1 {the project's tap pitch meets the latch-up rules} -body {
    list [aglet::tech::tap_pitch] [aglet::tech::check_tap_pitch $aglet::tech::tap_pitch_sites]
} -result {27.6 13.8}

test template-3.2 {the widest pitch inside LU.2 and LU.3} -body {
    aglet::tech::check_tap_pitch 65
} -result 14.95

test template-3.3 {one site more breaks them} -body {
    aglet::tech::check_tap_pitch 66
} -returnCodes error -match glob -result {*15.18 um from a tap, LU.2 and LU.3 need under 15.0}

test template-3.4 {a garbled pitch fails} -body {
    aglet::tech::check_tap_pitch 60x
} -returnCodes error -match glob -result {tap pitch must be a whole number of sites*}

test template-3.5 {a fractional pitch fails} -body {
    aglet::tech::check_tap_pitch 60.5
} -returnCodes error -match glob -result {tap pitch must be a whole number of sites*}

cleanupTests

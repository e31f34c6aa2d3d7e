namespace eval aglet::tech {
    # lengths in um on the manufacturing grid
    variable grid 0.005

    # row template
    variable row_height 5.44
    variable site_width 0.46
    variable site_name aglet_site
    variable track_pitch 0.34
    variable track_count 16
    variable track_x0 0.23
    variable track_y0 0.17
    variable rail_width 0.48
    variable rail_li_width 0.17
    variable nwell_y 2.72
    variable nwell_overhang 0.19
    variable gate_length 0.15
    variable nfet_width 0.65
    variable pfet_width 1.00

    # a study variant is at most this many sites wider than its library cell
    variable growth_sites 4

    variable supply_pins {VPWR VGND VPB VNB}

    variable nfet_model sky130_fd_pr__nfet_01v8
    variable pfet_model sky130_fd_pr__pfet_01v8

    # rule values as Magic's sky130A.tech and the kit's KLayout deck quote them
    variable rule
    array set rule {
        nwell.1     0.84
        nwell.2a    1.27
        difftap.1   0.15
        difftap.2   0.42
        difftap.3   0.27
        difftap.8   0.18
        difftap.9   0.34
        difftap.10  0.18
        difftap.11  0.13
        nsd.5b      0.125
        nsd.10b     0.07011
        nsdm.1      0.38
        nsdm.2      0.38
        psd.5b      0.125
        psdm.1      0.38
        psdm.2      0.38
        poly.1a     0.15
        poly.2      0.21
        poly.4      0.075
        poly.7      0.25
        poly.8      0.13
        licon.1     0.17
        licon.2     0.17
        licon.5a    0.04
        licon.5c    0.06
        licon.7     0.12
        licon.8     0.05
        licon.8a    0.08
        licon.9     0.235
        licon.11    0.055
        licon.11a   0.05
        licon.14    0.19
        li.1        0.17
        li.3        0.17
        li.5        0.08
        li.6        0.0561
        mcon.1      0.17
        mcon.2      0.19
        met1.1      0.14
        met1.2      0.14
        met1.4      0.03
        met1.5      0.06
        via.1a      0.15
        via.2       0.17
        via.4a      0.055
        via.5a      0.085
        met2.1      0.14
        met2.2      0.14
        met2.4      0.055
        met2.5      0.085
        met3.1      0.30
        met3.2      0.30
        met4.1      0.30
        met4.2      0.30
        met5.1      1.60
        met5.2      1.60
        LU.2        15.0
        LU.3        15.0
    }
    # licon.9 carries psdm.5a, as Magic checks a poly contact against
    # P-diffusion. licon.11a is licon.11 for gates inside areaid.standardc,
    # which covers every library fet.

    # 60 sites put every diffusion within 13.8 um of a tap, inside LU.2 and LU.3
    variable tap_pitch_sites 60

    # routing tracks of a block from the first track crossing: layer, vertical
    # track step in sites, horizontal track step in track pitches, and the
    # width and spacing rules that bound the step
    variable routing_tracks {
        li1  1 1  li.1 li.3
        met1 1 1  met1.1 met1.2
        met2 1 1  met2.1 met2.2
        met3 2 2  met3.1 met3.2
        met4 2 2  met4.1 met4.2
        met5 8 10 met5.1 met5.2
    }
}

proc aglet::tech::on_grid {value} {
    variable grid
    set steps [expr {$value / $grid}]
    expr {abs($steps - round($steps)) < 1e-6}
}

proc aglet::tech::track_x {index} {
    variable track_x0
    variable site_width
    expr {round(($track_x0 + $index * $site_width) * 1000) / 1000.0}
}

proc aglet::tech::track_y {index} {
    variable track_y0
    variable track_pitch
    variable track_count
    if {$index < 0 || $index >= $track_count} {
        error "track $index outside 0 to [expr {$track_count - 1}]"
    }
    expr {round(($track_y0 + $index * $track_pitch) * 1000) / 1000.0}
}

proc aglet::tech::on_track_crossing {x y} {
    variable track_x0
    variable track_y0
    variable site_width
    variable track_pitch
    variable track_count
    set i [expr {($x - $track_x0) / $site_width}]
    set j [expr {($y - $track_y0) / $track_pitch}]
    if {abs($i - round($i)) > 1e-6 || abs($j - round($j)) > 1e-6} {
        return 0
    }
    expr {round($i) >= 0 && round($j) >= 0 && round($j) < $track_count}
}

proc aglet::tech::tap_pitch {} {
    variable tap_pitch_sites
    variable site_width
    expr {round($tap_pitch_sites * $site_width * 1000) / 1000.0}
}

# the farthest diffusion lies half a pitch from a tap
proc aglet::tech::tap_reach {pitch_sites} {
    variable site_width
    expr {round($pitch_sites * $site_width / 2.0 * 1000) / 1000.0}
}

proc aglet::tech::check_tap_pitch {pitch_sites} {
    variable rule
    if {![string is integer -strict $pitch_sites] || $pitch_sites < 2} {
        error "tap pitch must be a whole number of sites, two or more: $pitch_sites"
    }
    set limit [expr {min($rule(LU.2), $rule(LU.3))}]
    set reach [tap_reach $pitch_sites]
    if {$reach >= $limit} {
        error "tap pitch of $pitch_sites sites leaves diffusion $reach um from a tap, LU.2 and LU.3 need under $limit"
    }
    return $reach
}

# make_tracks arguments of each routing layer: layer x_offset x_pitch y_offset y_pitch
proc aglet::tech::tracks {{table ""}} {
    variable routing_tracks
    variable rule
    variable site_width
    variable track_pitch
    variable track_x0
    variable track_y0
    if {$table eq ""} {
        set table $routing_tracks
    }
    if {[llength $table] == 0 || [llength $table] % 5} {
        error "a routing track entry needs a layer, two steps and two rules: $table"
    }
    set result {}
    foreach {layer x_step y_step width space} $table {
        foreach step [list $x_step $y_step] {
            if {![string is integer -strict $step] || $step < 1} {
                error "$layer: a track step must be a whole number, one or more: $step"
            }
        }
        foreach name [list $width $space] {
            if {![info exists rule($name)]} {
                error "$layer: no rule $name in the template"
            }
        }
        set least [expr {$rule($width) + $rule($space)}]
        set x_pitch [expr {round($x_step * $site_width * 1000) / 1000.0}]
        set y_pitch [expr {round($y_step * $track_pitch * 1000) / 1000.0}]
        foreach {pitch axis} [list $x_pitch x $y_pitch y] {
            if {$pitch < $least - 1e-9} {
                error "$layer: $axis track pitch of $pitch um is under $width plus $space ($least um)"
            }
        }
        lappend result [list $layer $track_x0 $x_pitch $track_y0 $y_pitch]
    }
    return $result
}

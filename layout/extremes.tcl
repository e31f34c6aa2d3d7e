set here [file dirname [file normalize [info script]]]
foreach family {inv gate2 tap} {
    source [file join $here $family.tcl]
}

# the ends of each range, and the study's LOD points
proc extremes_cases {family} {
    set limits [aglet::${family}::limits]
    lassign [dict get $limits nwell_y] nwell_low nwell_high
    lassign [dict get $limits nfet_y] nfet_low nfet_high
    lassign [dict get $limits pfet_y] pfet_low pfet_high
    lassign [dict get $limits ext] shortest longest
    list \
        baseline {} \
        nwell_low [list nwell_y $nwell_low] \
        nwell_high [list nwell_y $nwell_high] \
        nfet_low [list nfet_y $nfet_low] \
        nfet_high [list nfet_y $nfet_high] \
        pfet_high [list pfet_y $pfet_high] \
        pfet_low [list pfet_y $pfet_low] \
        ext_short [list nfet_ext $shortest pfet_ext $shortest] \
        ext_long [list nfet_ext $longest pfet_ext $longest] \
        ext_long_nfet [list nfet_ext $longest pfet_ext $shortest] \
        ext_long_pfet [list nfet_ext $shortest pfet_ext $longest] \
        outermost [list nfet_y $nfet_low pfet_y $pfet_high nfet_ext $longest pfet_ext $longest] \
        lod_pS_nS {nfet_ext 0.49 pfet_ext 0.49} \
        lod_pS_nL {nfet_ext 1.18 pfet_ext 0.49} \
        lod_pL_nS {nfet_ext 0.49 pfet_ext 1.18} \
        lod_pL_nL {nfet_ext 1.18 pfet_ext 1.18}
}

# sites, and each row's diffusion gap to an abutting copy, as drawn
proc measure {name params} {
    set width $aglet::layout::width
    set line [list geometry $name $params [expr {round($width / $aglet::tech::site_width)}]]
    foreach layer {ndiffusion pdiffusion} {
        select clear
        box values 0 0 [aglet::layout::internal $width] [aglet::layout::internal $aglet::tech::row_height]
        select area $layer
        lassign [select bbox] x1 - x2
        lappend line [aglet::layout::round3 [expr {$width - ($x2 - $x1) * $aglet::tech::grid}]]
    }
    select clear
    puts $line
}

proc place {cell x y flipped} {
    set px [aglet::layout::internal $x]
    if {$flipped} {
        getcell $cell v child 0 0 parent $px [aglet::layout::internal $y]
    } else {
        getcell $cell child 0 0 parent $px [aglet::layout::internal $y]
    }
}

proc place_row {cells y flipped} {
    set x 0.0
    foreach cell $cells {
        place $cell $x $y $flipped
        set x [aglet::layout::round3 [expr {$x + $::widths($cell)}]]
    }
}

proc tap_for {nwell_y} {
    set name XTAP_[string map {. p} $nwell_y]
    if {![info exists ::widths($name)]} {
        aglet::tap::draw $name $nwell_y
        set ::widths($name) $aglet::layout::width
    }
    return $name
}

# three rows that share rails: the variant beside itself and between taps
proc check_rows {name cell tap} {
    load $name -silent
    box values 0 0 0 0
    set h $aglet::tech::row_height
    place_row [list $tap $cell $cell $tap] 0 0
    place_row [list $cell $tap $cell $tap] [expr {2 * $h}] 1
    place_row [list $tap $tap $cell $cell] 0 1
    select top cell
    drc style drc(full)
    drc on
    drc check
    drc catchup
    set errors [drc list count total]
    if {$errors eq ""} {
        set errors 0
    }
    puts "extremes $name $errors"
    if {$errors > 0} {
        foreach {why boxes} [drc listall why] {
            puts "  $why"
        }
    }
    drc off
}

set count 0
foreach family {inv nand2 nor2} {
    foreach {case params} [extremes_cases $family] {
        set cell X_${family}_$case
        aglet::${family}::draw $cell $params
        set widths($cell) $aglet::layout::width
        measure $family-$case $params
        set nwell_y [dict get [aglet::layout::merge_params [aglet::${family}::defaults] $params] nwell_y]
        check_rows $family-$case $cell [tap_for $nwell_y]
        incr count

        # no study layout places a moved edge between template taps
        if {$case in {nwell_low nwell_high}} {
            check_rows $family-$case-template_taps $cell [tap_for $aglet::tech::nwell_y]
            incr count
        }
    }
}
puts "cases $count"
quit -noprompt

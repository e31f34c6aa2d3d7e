# Draws each logic family at the ends of its legal ranges, places every such
# variant in three shared-rail rows beside itself and between TAP cells, and
# runs Magic's full DRC on the rows. Prints one line a case: family, case and
# error count, then a line "cases N".

set here [file dirname [file normalize [info script]]]
foreach family {inv nand2 nor2 tap} {
    source [file join $here $family.tcl]
}

# The ends of each range, taken from the family's own limits.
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
        outermost [list nfet_y $nfet_low pfet_y $pfet_high nfet_ext $longest pfet_ext $longest]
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

aglet::tap::draw XTAP
set widths(XTAP) $aglet::layout::width
set count 0
foreach family {inv nand2 nor2} {
    foreach {case params} [extremes_cases $family] {
        set cell X_${family}_$case
        aglet::${family}::draw $cell $params
        set widths($cell) $aglet::layout::width
        set row R_$cell
        load $row -silent
        box values 0 0 0 0
        set h $aglet::tech::row_height
        place_row [list XTAP $cell $cell XTAP] 0 0
        place_row [list $cell XTAP $cell XTAP] [expr {2 * $h}] 1
        place_row [list XTAP XTAP $cell $cell] 0 1
        select top cell
        drc style drc(full)
        drc on
        drc check
        drc catchup
        set errors [drc list count total]
        if {$errors eq ""} {
            set errors 0
        }
        puts "extremes $family $case $errors"
        if {$errors > 0} {
            foreach {why boxes} [drc listall why] {
                puts "  $why"
            }
        }
        drc off
        incr count
    }
}
puts "cases $count"
quit -noprompt

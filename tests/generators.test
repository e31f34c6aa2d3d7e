package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
foreach family {inv nand2 nor2} {
    source [file join $here .. layout $family.tcl]
}

proc checked {family args} {
    aglet::${family}::check [aglet::layout::merge_params [aglet::${family}::defaults] $args]
}

# Every family shares the row limits, so each limit is tried on each family.
# The baseline is nfet_y 0.44, pfet_y 5.00, nwell_y 2.72 and extensions of
# 0.315 um.
foreach family {inv nand2 nor2} {
    test $family-1.1 {the baseline is legal} -body {
        checked $family
    } -result {}

    test $family-1.2 {nfet at its lowest} -body {
        checked $family nfet_y 0.265
    } -result {}

    test $family-1.3 {nfet 5 nm too low} -body {
        checked $family nfet_y 0.26
    } -returnCodes error -match glob -result {nfet_y of 0.26 um is below 0.265 um*}

    test $family-1.4 {nfet at its highest under the well edge} -body {
        checked $family nfet_y 1.73
    } -result {}

    test $family-1.5 {nfet 5 nm too high} -body {
        checked $family nfet_y 1.735
    } -returnCodes error -match glob -result {*break difftap.9*}

    test $family-1.6 {pfet at its highest} -body {
        checked $family pfet_y 5.18
    } -result {}

    test $family-1.7 {pfet 5 nm too high} -body {
        checked $family pfet_y 5.185
    } -returnCodes error -match glob -result {pfet_y of 5.185 um is above 5.18 um*}

    test $family-1.8 {pfet at its lowest above the well edge} -body {
        checked $family pfet_y 3.90
    } -result {}

    test $family-1.9 {pfet 5 nm too low} -body {
        checked $family pfet_y 3.895
    } -returnCodes error -match glob -result {*break difftap.8*}

    test $family-2.1 {well edge at its lowest} -body {
        checked $family nwell_y 1.43
    } -result {}

    test $family-2.2 {well edge 5 nm too low} -body {
        checked $family nwell_y 1.425
    } -returnCodes error -match glob -result {*N-well edge at 1.425 um break difftap.9*}

    test $family-2.3 {well edge at its highest} -body {
        checked $family nwell_y 3.82
    } -result {}

    test $family-2.4 {well edge 5 nm too high} -body {
        checked $family nwell_y 3.825
    } -returnCodes error -match glob -result {*N-well edge at 3.825 um break difftap.8*}

    test $family-2.5 {both rows at the well leave no pad track} -body {
        checked $family nfet_y 1.73 pfet_y 3.90
    } -returnCodes error -match glob -result {*leave no track for the input pads*}

    test $family-3.1 {shortest extension} -body {
        checked $family nfet_ext 0.265 pfet_ext 0.265
    } -result {}

    test $family-3.2 {nfet extension 5 nm too short} -body {
        checked $family nfet_ext 0.26
    } -returnCodes error -match glob -result {nfet_ext of 0.26 um is outside its legal range 0.265 to *}

    test $family-3.3 {pfet extension 5 nm too short} -body {
        checked $family pfet_ext 0.26
    } -returnCodes error -match glob -result {pfet_ext of 0.26 um is outside*}

    test $family-4.1 {a garbled parameter fails} -body {
        checked $family nfet_y 0.44um
    } -returnCodes error -result {nfet_y must be a number of microns: 0.44um}

    test $family-4.2 {an off-grid parameter fails} -body {
        checked $family pfet_y 4.9975
    } -returnCodes error -match glob -result {pfet_y of 4.9975 um is off the 0.005 um grid}

    test $family-4.3 {an unknown parameter fails} -body {
        checked $family nwell 2.72
    } -returnCodes error -match glob -result {unknown parameter nwell*}

    test $family-4.4 {an odd parameter list fails} -body {
        aglet::layout::merge_params [aglet::${family}::defaults] {nfet_y}
    } -returnCodes error -match glob -result {parameters must be name value pairs*}
}

# The longest extension depends on where the outer gate sits.
test inv-3.4 {inverter extension at its longest} -body {
    checked inv nfet_ext 0.48 pfet_ext 0.48
} -result {}

test inv-3.5 {inverter extension 5 nm too long} -body {
    checked inv pfet_ext 0.485
} -returnCodes error -match glob -result {pfet_ext of 0.485 um is outside its legal range 0.265 to 0.48 um}

foreach family {nand2 nor2} {
    test $family-3.4 {two-input extension at its longest} -body {
        checked $family nfet_ext 0.37 pfet_ext 0.37
    } -result {}

    test $family-3.5 {two-input extension 5 nm too long} -body {
        checked $family nfet_ext 0.375
    } -returnCodes error -match glob -result {nfet_ext of 0.375 um is outside its legal range 0.265 to 0.37 um}
}

test gate2-1.1 {a two-input gate with no known stack fails before drawing} -body {
    aglet::gate2::draw X_bad diagonal
} -returnCodes error -result {stack must be series or parallel: diagonal}

test limits-1.1 {inverter limits at the baseline} -body {
    aglet::inv::limits
} -result {nfet_y {0.265 1.73} pfet_y {3.9 5.18} nwell_y {1.43 3.82} ext {0.265 0.48}}

test limits-1.2 {two-input limits at the baseline} -body {
    list [dict get [aglet::nand2::limits] ext] [dict get [aglet::nor2::limits] ext]
} -result {{0.265 0.37} {0.265 0.37}}

test pads-1.1 {the baseline's pads sit on the track nearest the middle} -body {
    lassign [aglet::layout::pad_range 1.09 4.00] low high
    aglet::layout::nearest_track $low $high
} -result 2.55

test pads-1.2 {a range with no track fails} -body {
    aglet::layout::nearest_track 2.60 2.85
} -returnCodes error -result {no track between 2.60 and 2.85 um}

cleanupTests

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
foreach family {inv gate2 tap} {
    source [file join $here .. layout $family.tcl]
}

proc checked {family args} {
    aglet::${family}::check [aglet::layout::merge_params [aglet::${family}::defaults] $args]
}

# baseline: nfet_y 0.44, pfet_y 5.00, nwell_y 2.72, extensions 0.26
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

    test $family-3.1 {shortest extension, licon.11a from the gate} -body {
        checked $family nfet_ext 0.26 pfet_ext 0.26
    } -result {}

    test $family-3.2 {nfet extension 5 nm too short} -body {
        checked $family nfet_ext 0.255
    } -returnCodes error -result {nfet_ext of 0.255 um is under 0.26 um, too short for a diffusion contact beside the gate (licon.11a, licon.1 and licon.5a)}

    test $family-3.3 {pfet extension 5 nm too short} -body {
        checked $family pfet_ext 0.255
    } -returnCodes error -match glob -result {pfet_ext of 0.255 um is under 0.26 um*licon.11a*}

    test $family-3.6 {the long LOD step, baseline + 0.92 um, is legal} -body {
        checked $family nfet_ext 1.18 pfet_ext 1.18
    } -result {}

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

    test $family-4.5 {a garbled extension fails} -body {
        checked $family pfet_ext long
    } -returnCodes error -result {pfet_ext must be a number of microns: long}

    test $family-4.6 {an off-grid extension fails} -body {
        checked $family nfet_ext 0.4925
    } -returnCodes error -match glob -result {nfet_ext of 0.4925 um is off the 0.005 um grid}
}

# Widths by hand: the diffusion is the gate stack plus two extensions, and
# a copy abutting the cell needs difftap.3 (0.27 um) between diffusions.
# The inverter's stack is one gate (0.15 um); the two-input stack is two
# gates and a shared contact, 0.15 + 0.05 + 0.17 + 0.05 + 0.15 = 0.57 um.
# At s sites the longest extension is (0.46 s - stack - 0.27) / 2.
test limits-1.1 {inverter limits} -body {
    aglet::inv::limits
} -result {nfet_y {0.265 1.73} pfet_y {3.9 5.18} nwell_y {1.43 3.82} ext {0.26 1.4} widths {3 0.48 4 0.71 5 0.94 6 1.17 7 1.4}}

test limits-1.2 {two-input limits} -body {
    list [aglet::nand2::limits] [expr {[aglet::nand2::limits] eq [aglet::nor2::limits]}]
} -result {{nfet_y {0.265 1.73} pfet_y {3.9 5.18} nwell_y {1.43 3.82} ext {0.26 1.19} widths {3 0.27 4 0.5 5 0.73 6 0.96 7 1.19}} 1}

test inv-3.4 {inverter extension at its longest} -body {
    checked inv nfet_ext 1.40 pfet_ext 1.40
} -result {}

test inv-3.5 {inverter extension 5 nm too long} -body {
    checked inv pfet_ext 1.405
} -returnCodes error -result {pfet_ext of 1.405 um is over 1.4 um, where even the widest variant of 7 sites leaves its diffusion under half of difftap.3 from the cell edge}

foreach family {nand2 nor2} {
    test $family-3.4 {two-input extension at its longest} -body {
        checked $family nfet_ext 1.19 pfet_ext 1.19
    } -result {}

    test $family-3.5 {two-input extension 5 nm too long} -body {
        checked $family nfet_ext 1.195
    } -returnCodes error -match glob -result {nfet_ext of 1.195 um is over 1.19 um*difftap.3*}
}

# a cell grows at the first extension past each step
test sites-1.1 {the inverter holds 0.48 um in 3 sites} -body {
    aglet::inv::sites_for {nfet_ext 0.48 pfet_ext 0.48}
} -result 3

test sites-1.2 {and needs 4 sites 5 nm past it} -body {
    aglet::inv::sites_for {nfet_ext 0.485 pfet_ext 0.26}
} -result 4

test sites-1.3 {the longer of the two extensions sets the width, pfet longer} -body {
    aglet::nand2::sites_for {nfet_ext 0.26 pfet_ext 0.50}
} -result 4

test sites-1.4 {the longer of the two extensions sets the width, nfet longer} -body {
    aglet::nand2::sites_for {nfet_ext 0.505 pfet_ext 0.26}
} -result 5

test sites-1.5 {two-input gates grow past 0.27 um} -body {
    list [aglet::nand2::sites_for {nfet_ext 0.27 pfet_ext 0.27}] \
        [aglet::nand2::sites_for {nfet_ext 0.275 pfet_ext 0.275}]
} -result {3 4}

test sites-1.6 {an extension past the widest variant fails} -body {
    aglet::nand2::sites_for {nfet_ext 1.195 pfet_ext 0.26}
} -returnCodes error -result {an extension of 1.195 um needs more than 7 sites}

# The study's S and L are baseline + 0.23 and + 0.92 um, one and four
# sites, so the gap to the next copy's diffusion stays the baseline's:
# 1.38 - 0.57 - 0.52 = 0.29 um for the two-input gates, 1.38 - 0.15 - 0.52
# = 0.71 um for the inverter.
foreach {family gap} {inv 0.71 nand2 0.29 nor2 0.29} {
    test $family-5.1 {the baseline's gap to the next copy} -body {
        aglet::${family}::gaps {}
    } -result [list nfet $gap pfet $gap]

    test $family-5.2 {S keeps the baseline's gap} -body {
        aglet::${family}::gaps {nfet_ext 0.49 pfet_ext 0.49}
    } -result [list nfet $gap pfet $gap]

    test $family-5.3 {L keeps the baseline's gap} -body {
        aglet::${family}::gaps {nfet_ext 1.18 pfet_ext 1.18}
    } -result [list nfet $gap pfet $gap]

    test $family-5.4 {in a mixed pair the short device's gap widens by 1.38 um} -body {
        list [aglet::${family}::gaps {nfet_ext 0.49 pfet_ext 1.18}] \
            [aglet::${family}::gaps {nfet_ext 1.18 pfet_ext 0.49}]
    } -result [list [list nfet [expr {$gap + 1.38}] pfet $gap] [list nfet $gap pfet [expr {$gap + 1.38}]]]
}

# S of 0.315 um moves the gap: the two-input gates grow a site, 1.84 -
# 0.57 - 0.63 = 0.64 um; the inverter stays at 3 sites, 1.38 - 0.15 - 0.63
# = 0.60 um.
test nand2-5.5 {S = 0.315 um does not keep the baseline's gap} -body {
    aglet::nand2::gaps {nfet_ext 0.315 pfet_ext 0.315}
} -result {nfet 0.64 pfet 0.64}

test nor2-5.5 {S = 0.315 um does not keep the baseline's gap} -body {
    aglet::nor2::gaps {nfet_ext 0.315 pfet_ext 0.315}
} -result {nfet 0.64 pfet 0.64}

test inv-5.5 {S = 0.315 um does not keep the baseline's gap} -body {
    aglet::inv::gaps {nfet_ext 0.315 pfet_ext 0.315}
} -result {nfet 0.6 pfet 0.6}

test gate2-1.1 {a two-input gate with no known stack fails before drawing} -body {
    aglet::gate2::draw aglet::nand2 diagonal X_bad {}
} -returnCodes error -result {stack must be series or parallel: diagonal}

test gate2-1.2 {the gates stand 0.42 um apart about the centre} -body {
    aglet::gate2::offsets
} -result {-0.21 0.21}

test pads-1.1 {the baseline's pads sit on the track nearest the middle} -body {
    lassign [aglet::layout::pad_range 1.09 4.00] low high
    aglet::layout::nearest_track $low $high
} -result 2.55

test pads-1.2 {a range with no track fails} -body {
    aglet::layout::nearest_track 2.60 2.85
} -returnCodes error -result {no track between 2.60 and 2.85 um}

test tracks-1.1 {the track at or left of a limit} -setup {
    set aglet::layout::width 1.38
} -body {
    list [aglet::layout::track_left 0.69] [aglet::layout::track_left 0.685] [aglet::layout::track_left 0.35]
} -result {0.69 0.23 0.23}

test tracks-1.2 {no track left of the first fails} -setup {
    set aglet::layout::width 1.38
} -body {
    aglet::layout::track_left 0.225
} -returnCodes error -result {no vertical track at or left of 0.225 um}

test tracks-1.3 {the track at or right of a limit} -setup {
    set aglet::layout::width 1.38
} -body {
    list [aglet::layout::track_right 0.69] [aglet::layout::track_right 0.695] [aglet::layout::track_right 1.03]
} -result {0.69 1.15 1.15}

test tracks-1.4 {no track inside the cell right of the last fails} -setup {
    set aglet::layout::width 1.38
} -body {
    aglet::layout::track_right 1.155
} -returnCodes error -result {no vertical track at or right of 1.155 um}

# The P-tap ends at 0.505 + 0.695 = 1.2 um and the N-tap starts at
# 4.935 - 0.695 = 4.24 um, so the edge may lie from 1.2 + 0.13
# (difftap.11) to 4.24 - 0.18 (difftap.10).
test tap-1.1 {the tap's N-well edge range} -body {
    aglet::tap::limits
} -result {1.33 4.06}

test tap-1.2 {the range holds every logic family's} -body {
    lassign [aglet::tap::limits] low high
    lassign [dict get [aglet::inv::limits] nwell_y] wpe_low wpe_high
    expr {$low <= $wpe_low && $high >= $wpe_high}
} -result 1

test tap-1.3 {a tap edge at each end is legal} -body {
    list [aglet::tap::check 1.33] [aglet::tap::check 4.06]
} -result {{} {}}

test tap-1.4 {a tap edge 5 nm too low fails} -body {
    aglet::tap::check 1.325
} -returnCodes error -result {nwell_y of 1.325 um is under 1.33 um, where the P-tap breaks difftap.11 (0.13 um)}

test tap-1.5 {a tap edge 5 nm too high fails} -body {
    aglet::tap::check 4.065
} -returnCodes error -match glob -result {nwell_y of 4.065 um is over 4.06 um*difftap.10*}

test tap-1.7 {the taps keep a band of the logic cells' implant at each rail} -body {
    aglet::tap::ends
} -result {0.505 4.935}

test tap-1.6 {a garbled tap edge fails} -body {
    aglet::tap::check 2.72um
} -returnCodes error -result {nwell_y must be a number of microns: 2.72um}

cleanupTests

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach family {inv gate2} {
    source [file join $root layout $family.tcl]
}

# one Magic run draws and checks every case, then each case is a test
set cases {baseline nwell_low nwell_high nfet_low nfet_high pfet_high pfet_low
    ext_short ext_long ext_long_nfet ext_long_pfet outermost
    lod_pS_nS lod_pS_nL lod_pL_nS lod_pL_nL
    nwell_low-template_taps nwell_high-template_taps}
set code [catch {
    exec magic -dnull -noconsole -rcfile [file join $root tech magicrc] \
        [file join $root layout extremes.tcl] 2>@1
} output]
set counts [dict create]
set drawn [dict create]
set total ""
foreach line [split $output \n] {
    if {[regexp {^extremes (\S+) (\d+)$} $line - name errors]} {
        dict set counts $name $errors
    } elseif {[string match "geometry *" $line]} {
        lassign $line - name params sites nfet_gap pfet_gap
        dict set drawn $name [list $params $sites $nfet_gap $pfet_gap]
    } elseif {[regexp {^cases (\d+)$} $line - n]} {
        set total $n
    }
}

test extremes-0.1 {Magic ran and reported every case} -body {
    list $code $total [dict size $counts]
} -result [list 0 [expr {3 * [llength $cases]}] [expr {3 * [llength $cases]}]]

foreach family {inv nand2 nor2} {
    foreach case $cases {
        test extremes-$family-$case "$family at $case is DRC clean between taps and beside itself" -body {
            if {![dict exists $counts $family-$case]} {
                error "no result for $family $case"
            }
            dict get $counts $family-$case
        } -result 0
    }
}

# the drawn width and gaps against the generator's own arithmetic
foreach family {inv nand2 nor2} {
    foreach case $cases {
        if {[string match *-template_taps $case]} {
            continue
        }
        test geometry-$family-$case "$family at $case is drawn as wide and with the gaps that limits gives" -body {
            if {![dict exists $drawn $family-$case]} {
                error "no geometry for $family $case"
            }
            lassign [dict get $drawn $family-$case] params sites nfet_gap pfet_gap
            set gaps [aglet::${family}::gaps $params]
            list [expr {$sites - [aglet::${family}::sites_for $params]}] \
                [expr {abs($nfet_gap - [dict get $gaps nfet]) < 1e-6}] \
                [expr {abs($pfet_gap - [dict get $gaps pfet]) < 1e-6}]
        } -result {0 1 1}
    }
}

cleanupTests

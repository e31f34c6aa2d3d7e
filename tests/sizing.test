package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root char sizing.tcl]
set schematic [aglet::char::slurp [file join $root cells DFFR_X1 DFFR_X1.cdl]]

proc width_of {text device} {
    foreach line [split $text \n] {
        if {[regexp "^$device\\s" $line] && [regexp -nocase {\mW=([0-9.]+)} $line - width]} {
            return $width
        }
    }
    error "no $device"
}

test scale-1.1 {a multiple of 2 doubles the named fets and leaves the others} -body {
    set text [aglet::sizing::scaled $schematic DFFR_X1 DFFR_k2 2 {MN4 MP4}]
    list [width_of $text MN4] [width_of $text MP4] [width_of $text MN5] [width_of $text MP13] \
        [lindex [split $text \n] 0] [lindex [split $text \n] end]
} -result {0.840 1.280 0.42 1.0 {.SUBCKT DFFR_k2 CLK D RESET_B VGND VNB VPB VPWR Q} {.ENDS DFFR_k2}}

test scale-1.2 {widths go to the 0.005 um grid} -body {
    set text [aglet::sizing::scaled $schematic DFFR_X1 x 1.5 {MN4 MN13 MP13}]
    list [width_of $text MN4] [width_of $text MN13] [width_of $text MP13]
} -result {0.630 0.975 1.500}

test scale-1.3 {a multiple of 1 keeps every width} -body {
    set text [aglet::sizing::scaled $schematic DFFR_X1 x 1 [dict get $aglet::sizing::latches master]]
    lmap device {MN4 MP4 MN7 MP7} {width_of $text $device}
} -result {0.420 0.640 0.420 0.420}

test scale-1.4 {a fet the schematic lacks fails} -body {
    aglet::sizing::scaled $schematic DFFR_X1 x 2 {MN4 MN99}
} -returnCodes error -result {DFFR_X1 has no device MN99}

test scale-1.5 {a garbled, zero or negative multiple fails} -body {
    lmap multiple {2x 0 -1} {
        catch {aglet::sizing::scaled $schematic DFFR_X1 x $multiple {MN4}} message
        set message
    }
} -result {{a width multiple must be a positive number: '2x'} {a width multiple must be a positive number: '0'} {a width multiple must be a positive number: '-1'}}

test scale-1.6 {a schematic without the cell fails} -body {
    aglet::sizing::scaled $schematic NOCELL x 2 {MN4}
} -returnCodes error -result {no subcircuit NOCELL in the schematic}

test slave-1.1 {the slave latch holds the clock inverters, m2's driver, the slave and Q's inverter} -body {
    set text [aglet::sizing::slave_latch $schematic SLAVE]
    set devices {}
    foreach line [split $text \n] {
        if {[regexp {^(M\S+)} $line - device]} {
            lappend devices $device
        }
    }
    list [lindex [split $text \n] 0] [lsort $devices]
} -result {{.SUBCKT SLAVE CLK m1 RESET_B VGND VNB VPB VPWR Q} {MN0 MN1 MN10 MN11 MN12 MN13 MN4 MN8 MN9 MP0 MP1 MP10 MP11 MP12 MP13 MP4 MP8 MP9}}

test slave-1.2 {a schematic missing a slave fet fails} -body {
    regsub -line {^MN9 .*$} $schematic {} text
    aglet::sizing::slave_latch $text SLAVE
} -returnCodes error -result {the schematic has no device MN9}

test spice-1.1 {fet lines become instances of the kit's fet subcircuits} -body {
    aglet::sizing::spice "* MN0 comment\nMN0 a b c d nfet W=1\nC1 a 0 1f"
} -result "* MN0 comment\nXMN0 a b c d nfet W=1\nC1 a 0 1f"

set tt [dict get [aglet::char::read_corners [file join $root signoff aglet.limits.toml]] tt_025C_1v80]

test bench-1.1 {the flop's D and the slave's input move opposite ways for Q's same new value} -body {
    set copies {{k2 SUB {m1 m2}}}
    set flop [aglet::sizing::bench flop $tt $copies {}]
    set slave [aglet::sizing::bench slave $tt $copies {}]
    lmap text [list $flop $slave] {
        regexp -line {^bdata_k2_rise .*v=0.9\*\(1 ([-+]) tanh} $text - sign
        set sign
    }
} -result {- +}

test bench-1.2 {the flop's test edge is CLK rising, the slave's CLK falling} -body {
    set copies {{k2 SUB {s1 s2}}}
    lmap kind {flop slave} {
        regexp -line {meas tran clkq_k2_rise trig v\(clk_k2_rise\) val=\S+ (rise|fall)=1} \
            [aglet::sizing::bench $kind $tt $copies {}] - sense
        set sense
    }
} -result {rise fall}

test bench-1.3 {an unknown bench kind fails} -body {
    aglet::sizing::bench latch $tt {{k2 SUB {m1 m2}}} {}
} -returnCodes error -result {unknown bench kind latch}

test bench-1.4 {the search halves 0.8 ns below the fit's 0.01 fs} -body {
    expr {([lindex $aglet::sizing::bracket 1] - [lindex $aglet::sizing::bracket 0]) / 2.0 ** $aglet::sizing::halvings < $aglet::meta::bracket}
} -result 1

cleanupTests

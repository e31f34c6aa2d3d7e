package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root char run.tcl]
foreach file {libread verilog datasheet} {
    source [file join $root char $file.tcl]
}
source [file join $root layout tie.tcl]
set cases [file join $here cases tie]
set corners [aglet::char::read_corners [file join $root signoff aglet.limits.toml]]

# a made-up Liberty file of one corner holding the cells given
proc tie_library {corner_name cells} {
    global root corners
    set path [file join $root build test-tie aglet__$corner_name.lib]
    aglet::char::liberty::write $path [dict create name aglet__$corner_name \
        corner [dict get $corners $corner_name] source tests/tie.test] $cells
    aglet::char::libread::parse [aglet::char::slurp $path]
}

proc tiehi {nanowatts} {
    dict create name TIEHI area 7.5072 inputs {} outputs {HI {function 1 arcs {}}} leakage [list {} $nanowatts]
}

# descriptions
test tie-1.1 {the library's tie cells are constant} -body {
    lmap name {TIEHI TIELO} {
        set cell [aglet::char::read_char [file join $root cells $name $name.char]]
        list [dict get $cell outputs] [aglet::char::constant $cell] [dict get $cell inputs] [dict get $cell arcs]
    }
} -result {{{HI 1} 1 {} {}} {{LO 0} 1 {} {}}}

test tie-1.2 {a constant is read with spaces round it} -body {
    dict get [aglet::char::read_char $cases/spaced.char] outputs
} -result {HI 1}

test tie-1.3 {a logic cell is not constant} -body {
    aglet::char::constant [aglet::char::read_char [file join $root cells INV_X1 INV_X1.char]]
} -result 0

test tie-2.1 {a constant of 2 fails} -body {
    aglet::char::read_char $cases/two.char
} -returnCodes error -match glob -result {*output HI: a constant output is 0 or 1, not '2'}

test tie-2.2 {a garbled constant fails} -body {
    aglet::char::read_char $cases/garbled.char
} -returnCodes error -match glob -result {*cannot read function '0x' at '0x'}

test tie-2.3 {an empty function fails} -body {
    aglet::char::read_char $cases/empty.char
} -returnCodes error -match glob -result {*output LO: no function}

test tie-2.4 {a constant cell with an input fails} -body {
    aglet::char::read_char $cases/with_input.char
} -returnCodes error -match glob -result {*a constant cell has no input: A}

test tie-2.5 {a constant cell with an arc fails} -body {
    aglet::char::read_char $cases/with_arc.char
} -returnCodes error -match glob -result {*a constant cell takes no arc line}

test tie-2.6 {a constant beside a function of inputs fails} -body {
    aglet::char::read_char $cases/beside_function.char
} -returnCodes error -match glob -result {*output Y is a function of inputs beside a constant output}

test tie-2.7 {a constant cell without its kit cell fails} -body {
    aglet::char::read_char $cases/no_kit.char
} -returnCodes error -match glob -result {*no kit line}

# kit counterpart
set kit_tt [aglet::char::slurp [aglet::char::kit_liberty tt_025C_1v80]]

test tie-3.1 {the kit holds conb_1} -body {
    expr {[aglet::char::kit_cell $kit_tt sky130_fd_sc_hd__conb_1] > 0}
} -result 1

test tie-3.2 {a kit cell that does not exist fails} -body {
    aglet::char::kit_cell $kit_tt sky130_fd_sc_hd__nokit_1
} -returnCodes error -result {kit Liberty has no cell sky130_fd_sc_hd__nokit_1}

test tie-3.3 {conb_1 lends no grid, rather than the next cell's} -body {
    aglet::char::kit_grid $kit_tt sky130_fd_sc_hd__conb_1
} -returnCodes error -result {kit Liberty has no cell_rise table for sky130_fd_sc_hd__conb_1}

test tie-3.4 {inv_1's grid is still its own 7 by 7} -body {
    lmap index [aglet::char::kit_grid $kit_tt sky130_fd_sc_hd__inv_1] {llength $index}
} -result {7 7}

# leakage at the simulator's floor
test tie-4.1 {a power within the floor is 0, at either sign} -body {
    list [aglet::char::resolved_leakage 7.5e-17 1.8] [aglet::char::resolved_leakage -3.1e-17 1.8]
} -result {0.0 0.0}

test tie-4.2 {INV_X1's smallest leakage passes unchanged} -body {
    aglet::char::resolved_leakage 2.08e-13 1.8
} -result 2.08e-13

test tie-4.3 {a negative power beyond the floor fails} -body {
    aglet::char::resolved_leakage -4e-15 1.8
} -returnCodes error -result {leakage of -4e-15 W is negative beyond ngspice's resolution of 3.6e-15 W}

test tie-4.4 {a garbled power fails} -body {
    aglet::char::resolved_leakage 1e-1x5 1.8
} -returnCodes error -result {leakage must be a number: '1e-1x5'}

# The extracted tie cells have every junction at zero bias, so their DC
# power at both corners lies under abstol and resolves to 0.
test tie-4.5 {tie cell leakage by the characteriser's DC run} -body {
    set jobs {}
    set supplies {}
    foreach name {TIEHI TIELO} {
        set cell [aglet::char::read_char [file join $root cells $name $name.char]]
        dict for {corner_name corner} $corners {
            set deck [aglet::char::deck $cell $corner $cases/$name.spice \
                [file join $root build test-tie $name.$corner_name.sp]]
            lappend jobs [aglet::char::leakage_job $cell $deck [dict get $corner vdd] {}]
            lappend supplies [dict get $corner vdd]
        }
    }
    aglet::char::pool::start 1 [file join $root build test-tie w[pid]]
    set code [catch {aglet::char::pool::run $jobs} result]
    aglet::char::pool::stop
    if {$code} {
        error $result
    }
    lmap values $result vdd $supplies {aglet::char::resolved_leakage [dict get $values leak_power] $vdd}
} -result {0.0 0.0 0.0 0.0}

# Liberty
test tie-5.1 {a constant cell has its function, one leakage and no arc} -body {
    set text [aglet::char::liberty::cell [tiehi 0.0123]]
    list [regexp {function : "1";} $text] [regexp {timing|internal_power|max_capacitance|max_transition|when} $text] \
        [regexp -all {leakage_power \(\)} $text] [regexp {cell_leakage_power : 0.0123;} $text] \
        [regexp -all {pg_pin} $text]
} -result {1 0 1 1 4}

test tie-5.2 {the writer's constant cell reads back without arcs} -body {
    set tie_lib [tie_library tt_025C_1v80 [list [tiehi 0.0123]]]
    set pin [aglet::char::libread::child [aglet::char::libread::child $tie_lib cell TIEHI] pin HI]
    list [aglet::char::libread::attribute $pin function] [llength [dict get $pin groups]]
} -result {1 0}

test tie-5.3 {the characteriser's cell of a tie takes its leakage in nW} -body {
    set cell [aglet::char::read_char [file join $root cells TIELO TIELO.char]]
    aglet::char::library_cell $cell 7.5072 {} {{} 1.2e-11}
} -result {name TIELO area 7.5072 inputs {} outputs {LO {function 0 arcs {}}} leakage {{} 0.012}}

test tie-5.4 {a cell without leakage fails} -body {
    aglet::char::liberty::cell [dict replace [tiehi 0] leakage {}]
} -returnCodes error -result {cell TIEHI has no leakage}

# Verilog
test tie-6.1 {a constant cell's Verilog assigns its level} -body {
    set cell [aglet::char::read_char [file join $root cells TIEHI TIEHI.char]]
    aglet::char::verilog $cell [tie_library tt_025C_1v80 [list [tiehi 0]]] build/lib/aglet__tt_025C_1v80.lib
} -result {// generated by char/verilog.tcl from cells/TIEHI/TIEHI.char and build/lib/aglet__tt_025C_1v80.lib
`timescale 1ns / 1ps
`celldefine
module TIEHI (HI, VPWR, VGND, VPB, VNB);
    output HI;
    inout VPWR, VGND, VPB, VNB;

    assign HI = 1'b1;
endmodule
`endcelldefine}

test tie-6.2 {TIELO assigns 0} -body {
    set cell [aglet::char::read_char [file join $root cells TIELO TIELO.char]]
    set tie_lib [tie_library tt_025C_1v80 [list [dict create name TIELO area 7.5072 inputs {} \
        outputs {LO {function 0 arcs {}}} leakage {{} 0}]]]
    lsearch -inline [split [aglet::char::verilog $cell $tie_lib lib.lib] \n] *assign*
} -result {    assign LO = 1'b0;}

test tie-6.3 {a tie cell missing from the Liberty fails} -body {
    set cell [aglet::char::read_char [file join $root cells TIELO TIELO.char]]
    aglet::char::verilog $cell [tie_library tt_025C_1v80 [list [tiehi 0]]] lib.lib
} -returnCodes error -result {Liberty: no cell TIELO}

# datasheet
test tie-7.1 {a constant cell's datasheet has its pin and leakage and no plot} -body {
    set cell [aglet::char::read_char [file join $root cells TIEHI TIEHI.char]]
    set libraries [dict create tt_025C_1v80 [tie_library tt_025C_1v80 [list [tiehi 0.0123]]] \
        ss_100C_1v60 [tie_library ss_100C_1v60 [list [tiehi 0.0456]]]]
    set text [aglet::char::datasheet $cell $libraries 7.5072 {1.38 5.44}]
    list [regexp -line {^\| HI \| output \| 1 \|$} $text] [regexp -line {^\| leakage \(pW\) \| 12.3 \| 45.6 \|$} $text] \
        [regexp {svg|delay|resolves} $text]
} -result {1 1 0}

test tie-7.2 {a leakage of 0 is explained} -body {
    set cell [aglet::char::read_char [file join $root cells TIEHI TIEHI.char]]
    set libraries [dict create tt_025C_1v80 [tie_library tt_025C_1v80 [list [tiehi 0]]]]
    regexp {0 lies below what ngspice resolves at the characteriser's abstol of 1e-15 A} \
        [aglet::char::datasheet $cell $libraries 7.5072 {1.38 5.44}]
} -result 1

test tie-7.3 {a Liberty cell without leakage fails the datasheet} -body {
    set cell [aglet::char::read_char [file join $root cells TIEHI TIEHI.char]]
    set tie_lib [tie_library tt_025C_1v80 [list [tiehi 0]]]
    set cells [lmap group [dict get $tie_lib groups] {
        if {[dict get $group type] eq "cell"} {
            dict unset group attributes cell_leakage_power
        }
        set group
    }]
    dict set tie_lib groups $cells
    aglet::char::datasheet $cell [dict create tt_025C_1v80 $tie_lib] 7.5072 {1.38 5.44}
} -returnCodes error -match glob -result {Liberty: cell TIEHI has no cell_leakage_power}

# layout generator
test tie-8.1 {an unknown tie cell is refused} -body {
    aglet::tie::draw TIEX
} -returnCodes error -result {no tie cell TIEX, expected one of TIEHI, TIELO}

cleanupTests

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. layout views.tcl]
set cases [file join $here cases views]

test pins-1.1 {pins on their crossings pass, supplies aside} -body {
    aglet::views::check_pins $cases/on_track.pins
} -result 2

test pins-1.2 {a pin 5 nm right of its crossing fails} -body {
    aglet::views::check_pins $cases/off_5nm_x.pins
} -returnCodes error -result {INV_X1 pin Y is centred at 1.155 2.550, off every track crossing}

test pins-1.3 {a pin 5 nm above its crossing fails} -body {
    aglet::views::check_pins $cases/off_5nm_y.pins
} -returnCodes error -result {INV_X1 pin A is centred at 0.230 2.555, off every track crossing}

test pins-1.4 {a short line fails} -body {
    aglet::views::check_pins $cases/short_line.pins
} -returnCodes error -match glob -result {*cannot read pin line: INV_X1 A 0.145 2.465 0.315}

test pins-1.5 {a garbled coordinate fails} -body {
    aglet::views::check_pins $cases/garbled.pins
} -returnCodes error -match glob -result {*not a number: 2.6x5}

test pins-1.6 {an empty list fails} -body {
    aglet::views::check_pins $cases/empty.pins
} -returnCodes error -match glob -result {*lists no pin}

test pins-1.7 {a missing list fails} -body {
    aglet::views::check_pins $cases/none.pins
} -returnCodes error -match glob -result {*none.pins is missing}

test size-1.1 {three whole sites} -body {
    aglet::views::check_size $cases/size_whole.lef
} -result 3

test size-1.2 {5 nm wider than three sites fails} -body {
    aglet::views::check_size $cases/size_over_5nm.lef
} -returnCodes error -match glob -result {*width 1.385 is not a whole number*}

test size-1.3 {5 nm narrower than three sites fails} -body {
    aglet::views::check_size $cases/size_under_5nm.lef
} -returnCodes error -match glob -result {*width 1.375 is not a whole number*}

test size-1.4 {a height off the row fails} -body {
    aglet::views::check_size $cases/size_tall.lef
} -returnCodes error -match glob -result {*height 5.445 is not the row height 5.44}

test size-1.5 {a LEF with no SIZE fails} -body {
    aglet::views::check_size $cases/size_missing.lef
} -returnCodes error -match glob -result {*has no SIZE}

cleanupTests

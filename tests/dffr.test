package require tcltest 2.5
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. layout dffr.tcl]

# Strips by hand: a contact at each end is 0.26 um of diffusion, a shared
# contact 0.27 um, a node without one poly.2 (0.21 um), and a node between
# a wider and a narrower gate poly.7 + poly.4 (0.325 um).
test chain-1.1 {an inverter strip} -body {
    aglet::layout::chain_plan 0.5 {{c VGND} {g A 0.65} {c Y}}
} -result {left 0.5 right 1.17 gates {{A 0.835 0.65}} nodes {{VGND 0.5 0.76 0.65} {Y 0.91 1.17 0.65}}}

test chain-1.2 {a series pair without a middle contact} -body {
    dict get [aglet::layout::chain_plan 0 {{c VGND} {g A 0.42} {u} {g B 0.42} {c Y}}] gates
} -result {{A 0.335 0.42} {B 0.695 0.42}}

test chain-1.3 {a node between gates of two widths is widened} -body {
    dict get [aglet::layout::chain_plan 0 {{c Q} {g A 0.65} {c VGND} {g B 0.42} {c Y}}] gates
} -result {{A 0.335 0.65} {B 0.81 0.42}}

test chain-1.4 {a node gap under the shared contact's fails} -body {
    aglet::layout::chain_plan 0 {{c VGND} {g A 0.42} {c Y 0.25} {g B 0.42} {c Z}}
} -returnCodes error -result {node gap of 0.25 um is under 0.27 um: c Y 0.25}

test chain-2.1 {a strip must end on a contact} -body {
    aglet::layout::chain_plan 0 {{c VGND} {g A 0.42} {u}}
} -returnCodes error -match glob -result {a strip ends on a contacted node*}

test chain-2.2 {two gates in a row fail} -body {
    aglet::layout::chain_plan 0 {{c VGND} {g A 0.42} {g B 0.42} {c Y}}
} -returnCodes error -result {gate out of place in strip: g B 0.42}

test chain-2.3 {a garbled item fails} -body {
    aglet::layout::chain_plan 0 {{c VGND} {gate A 0.42} {c Y}}
} -returnCodes error -result {strip item must be c, u or g: gate A 0.42}

test chain-2.4 {a garbled width fails} -body {
    aglet::layout::chain_plan 0 {{c VGND} {g A wide} {c Y}}
} -returnCodes error -result {width of the A gate must be a number of microns: wide}

test dffr-1.1 {every strip fits ten sites} -body {
    aglet::dffr::check_fit 10
} -result {}

test dffr-1.2 {nine sites are too few} -body {
    aglet::dffr::check_fit 9
} -returnCodes error -match glob -result {* in 9 sites (half of difftap.3 from each side)}

proc shifted {name x0} {
    lmap row [aglet::dffr::rows] {
        if {[lindex $row 0] eq $name} {
            lset row 2 $x0
        }
        set row
    }
}

# the outer rows start at 0.135 um, half of difftap.3; the inner nfet strip
# ends at 4.385 um, 0.08 um short of its limit
test dffr-1.3 {the outer nfet strip at its leftmost} -body {
    aglet::dffr::check_fit 10 [shifted outer_n 0.135]
} -result {}

test dffr-1.4 {the outer nfet strip 5 nm past the left side fails} -body {
    aglet::dffr::check_fit 10 [shifted outer_n 0.13]
} -returnCodes error -match glob -result {outer_n runs from 0.13 to *}

test dffr-1.5 {the inner nfet strip moved to its rightmost} -body {
    aglet::dffr::check_fit 10 [shifted inner_n 0.70]
} -result {}

test dffr-1.6 {the inner nfet strip 5 nm further right fails} -body {
    aglet::dffr::check_fit 10 [shifted inner_n 0.705]
} -returnCodes error -result {inner_n runs from 0.705 to 4.47 um, outside 0.135 to 4.465 um in 10 sites (half of difftap.3 from each side)}

test dffr-1.7 {a garbled site count fails} -body {
    aglet::dffr::check_fit ten
} -returnCodes error -result {sites must be a whole number: ten}

test dffr-2.1 {every gate sits on its column} -body {
    aglet::dffr::check_columns
} -result {}

test dffr-2.2 {a gate 5 nm off its column fails} -body {
    set saved $aglet::dffr::columns
    lset aglet::dffr::columns 3 2.32
    aglet::dffr::check_columns
} -cleanup {
    set aglet::dffr::columns $saved
} -returnCodes error -match glob -result {inner_n: the D gate at 2.315 um is on no column}

cleanupTests

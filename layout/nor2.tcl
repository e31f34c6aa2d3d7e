# NOR2 family: parallel nfets sharing the output contact, series pfets.

source [file join [file dirname [file normalize [info script]]] nand2.tcl]

namespace eval aglet::nor2 {
    variable gates {0.58 1.26}
}

proc aglet::nor2::defaults {} {
    aglet::layout::baseline
}

proc aglet::nor2::check {params} {
    variable gates
    aglet::layout::check_rows $params
    aglet::layout::check_ext $params [aglet::layout::longest_ext [lindex $gates 0]]
}

proc aglet::nor2::draw {name {overrides {}}} {
    set p [aglet::layout::merge_params [defaults] $overrides]
    check $p
    aglet::layout::two_input $name $p parallel
}

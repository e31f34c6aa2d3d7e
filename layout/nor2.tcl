# NOR2 family: parallel nfets sharing the output contact, series pfets.

source [file join [file dirname [file normalize [info script]]] gate2.tcl]

namespace eval aglet::nor2 {}

proc aglet::nor2::defaults {} {
    aglet::gate2::defaults
}

proc aglet::nor2::limits {} {
    aglet::gate2::limits
}

proc aglet::nor2::check {params} {
    aglet::gate2::check $params
}

proc aglet::nor2::draw {name {overrides {}}} {
    aglet::gate2::draw $name parallel $overrides
}

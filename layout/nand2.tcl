# NAND2 family: series nfets, parallel pfets sharing the output contact.

source [file join [file dirname [file normalize [info script]]] gate2.tcl]

namespace eval aglet::nand2 {}

proc aglet::nand2::defaults {} {
    aglet::gate2::defaults
}

proc aglet::nand2::limits {} {
    aglet::gate2::limits
}

proc aglet::nand2::check {params} {
    aglet::gate2::check $params
}

proc aglet::nand2::draw {name {overrides {}}} {
    aglet::gate2::draw $name series $overrides
}

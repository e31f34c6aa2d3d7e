source [file join [file dirname [file normalize [info script]]] .. .. layout tap.tcl]

aglet::tap::draw TAP
aglet::layout::finish build/gds build/lef
quit -noprompt

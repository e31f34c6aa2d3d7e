source [file join [file dirname [file normalize [info script]]] .. .. layout gate2.tcl]

aglet::nor2::draw NOR2_X1
aglet::layout::finish build/gds build/lef
quit -noprompt

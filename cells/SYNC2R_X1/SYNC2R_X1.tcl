source [file join [file dirname [file normalize [info script]]] .. .. layout sync2r.tcl]

aglet::sync2r::draw SYNC2R_X1
aglet::layout::finish build/gds build/lef
quit -noprompt

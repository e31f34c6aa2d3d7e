source [file join [file dirname [file normalize [info script]]] .. .. layout dffr.tcl]

aglet::dffr::draw DFFR_X1
aglet::layout::finish build/gds build/lef
quit -noprompt

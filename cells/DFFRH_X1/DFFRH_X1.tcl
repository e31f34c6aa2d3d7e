source [file join [file dirname [file normalize [info script]]] .. .. layout dffrh.tcl]

aglet::dffr::draw DFFRH_X1
aglet::layout::finish build/gds build/lef
quit -noprompt

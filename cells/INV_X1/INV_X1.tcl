source [file join [file dirname [file normalize [info script]]] .. .. layout inv.tcl]

aglet::inv::draw INV_X1
aglet::layout::finish build/gds build/lef
quit -noprompt

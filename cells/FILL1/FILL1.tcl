source [file join [file dirname [file normalize [info script]]] .. .. layout fill.tcl]

aglet::fill::draw FILL1
aglet::layout::finish build/gds build/lef
quit -noprompt

source [file join [file dirname [file normalize [info script]]] .. .. layout tie.tcl]

aglet::tie::draw TIEHI
aglet::layout::finish build/gds build/lef
quit -noprompt

source [file join [file dirname [file normalize [info script]]] .. .. layout drive.tcl]

aglet::drive::inv INV_X4
aglet::layout::finish build/gds build/lef
quit -noprompt

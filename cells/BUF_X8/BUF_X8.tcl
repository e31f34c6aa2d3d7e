source [file join [file dirname [file normalize [info script]]] .. .. layout drive.tcl]

aglet::drive::buf BUF_X8
aglet::layout::finish build/gds build/lef
quit -noprompt

* TAP schematic: the substrate is tied to VGND and the N-well to VPWR inside
* the cell, so neither appears as a port
.SUBCKT TAP VGND VPWR
.ENDS TAP

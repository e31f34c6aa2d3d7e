* FILL1 schematic: rails, wells and implants only
.SUBCKT FILL1 VGND VPWR
.ENDS FILL1

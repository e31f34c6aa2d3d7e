source [file join [file dirname [file normalize [info script]]] plan.tcl]

set top $::env(BLOCK_TOP)
set out $::env(BLOCK_OUT)

read_lef $::env(BLOCK_TECH_LEF)
read_lef tech/site.lef
foreach lef $::env(BLOCK_LEFS) {
    read_lef $lef
}
read_liberty $::env(BLOCK_LIB)
read_verilog $::env(BLOCK_NETLIST)
link_design $top
set block [ord::get_db_block]
set to_um [expr {1.0 / [$block getDbUnitsPerMicron]}]

# floorplan
lassign [aglet::block::core_size] core_width core_height
set margin_x [expr {10 * $aglet::tech::site_width}]
set margin_y $aglet::tech::row_height
initialize_floorplan -site $aglet::tech::site_name \
    -die_area [list 0 0 [expr {$core_width + 2 * $margin_x}] [expr {$core_height + 2 * $margin_y}]] \
    -core_area [list $margin_x $margin_y [expr {$margin_x + $core_width}] [expr {$margin_y + $core_height}]]
foreach entry [aglet::tech::tracks] {
    lassign $entry layer x_offset x_pitch y_offset y_pitch
    make_tracks $layer -x_offset $x_offset -x_pitch $x_pitch -y_offset $y_offset -y_pitch $y_pitch
}
place_pins -hor_layers met3 -ver_layers met2

# taps, and every row's wells within reach of one
tapcell -distance [aglet::block::tap_distance] -tapcell_master TAP
set rows {}
foreach row [$block getRows] {
    set box [$row getBBox]
    lappend rows [list [expr {[$box yMin] * $to_um}] [expr {[$box xMin] * $to_um}] [expr {[$box xMax] * $to_um}] {}]
}
set rows [lsort -real -index 0 $rows]
set taps 0
foreach inst [$block getInsts] {
    if {[[$inst getMaster] getName] ne "TAP"} {
        continue
    }
    incr taps
    set box [$inst getBBox]
    set y [expr {[$box yMin] * $to_um}]
    set k [lsearch -real -index 0 $rows $y]
    if {$k < 0} {
        error "tap [$inst getName] at $y um is on no row"
    }
    lset rows $k 3 [concat [lindex $rows $k 3] [expr {([$box xMin] + [$box xMax]) / 2.0 * $to_um}]]
}
set reach [aglet::block::check_taps [lmap row $rows {lrange $row 1 3}]]
puts "taps: $taps, no point of a row farther than $reach um from a tap of its well"

# supply: met1 rails, met4 and met5 straps
add_global_connection -net VPWR -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -pin_pattern {^VPB$}
add_global_connection -net VGND -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -pin_pattern {^VNB$}
global_connect
set_voltage_domain -power VPWR -ground VGND
define_pdn_grid -name core -pins met5
add_pdn_stripe -grid core -layer met1 -width $aglet::tech::rail_width -followpins
add_pdn_stripe -grid core -layer met4 -width 1.6 -pitch 27.6 -offset 13.8
add_pdn_stripe -grid core -layer met5 -width 1.6 -pitch 27.2 -offset 13.6
add_pdn_connect -grid core -layers {met1 met4}
add_pdn_connect -grid core -layers {met4 met5}
pdngen

# placement
create_clock -name clk -period 10 [get_ports clk]
set_wire_rc -signal -layer met2
set_wire_rc -clock -layer met3
global_placement -density 0.6
detailed_placement

# clock tree: the inverters on the clock take INV_X4, and the tree BUF_X8
foreach inst [$block getInsts] {
    if {[[$inst getMaster] getName] ne "INV_X1"} {
        continue
    }
    set output [$inst findITerm Y]
    foreach sink [[$output getNet] getITerms] {
        if {[[$sink getMTerm] getName] eq "CLK"} {
            replace_cell [$inst getName] INV_X4
            break
        }
    }
}
clock_tree_synthesis -root_buf BUF_X8 -buf_list BUF_X8
set_propagated_clock [all_clocks]
global_connect
detailed_placement
check_placement -verbose

# The router gives up after a fixed number of passes, and any violation
# left fails the flow.
set report $out/route_drc.rpt
file delete $report
set_routing_layers -signal met1-met4
global_route
detailed_route -output_drc $report -droute_end_iter 12
set violations [aglet::block::route_violations $report]
if {$violations > 0} {
    error "the router left $violations violations; see $report"
}

# fill
filler_placement FILL1
global_connect
check_placement -verbose

write_db $out/final.odb
write_def $out/final.def
write_verilog $out/final.v

# summary
set count [dict create]
set cell_area 0.0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    dict incr count [$master getName]
    if {[$master getName] ni {TAP FILL1}} {
        set cell_area [expr {$cell_area + [$master getWidth] * [$master getHeight] * $to_um * $to_um}]
    }
}
set f [open $out/summary w]
dict for {name n} [lsort -stride 2 $count] {
    puts $f "cells $name $n"
}
puts $f [format "core_um2 %.2f" [expr {$core_width * $core_height}]]
puts $f [format "cell_area_um2 %.2f" $cell_area]
puts $f [format "utilisation_pct %.1f" [expr {100.0 * $cell_area / ($core_width * $core_height)}]]
puts $f "tap_reach_um $reach"
close $f

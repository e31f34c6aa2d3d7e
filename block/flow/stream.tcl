namespace eval aglet::stream {
    # LEF layer, GDS layer, and whether it is a cut
    variable layers {
        li1  67 0
        mcon 67 1
        met1 68 0
        via  68 1
        met2 69 0
        via2 69 1
        met3 70 0
        via3 70 1
        met4 71 0
        via4 71 1
        met5 72 0
    }
}

# Pins go to the drawing datatype as well as the pin one, so that they are
# metal to every reader.
proc aglet::stream::layer_map {} {
    variable layers
    set lines {}
    foreach {name gds cut} $layers {
        if {$cut} {
            lappend lines "$name VIA $gds 44"
        } else {
            lappend lines "$name NET,SPNET,VIA,PIN,LEFPIN $gds 20" "$name PIN,LEFPIN $gds 16" "NAME $name/PIN $gds 5"
        }
    }
    join $lines \n
}

proc aglet::stream::technology {map lefs} {
    set files [join [lmap lef $lefs {string cat {<lef-files>} [file normalize $lef] {</lef-files>}}] "\n   "]
    string cat {<?xml version="1.0" encoding="utf-8"?>
<technology>
 <name>aglet</name>
 <dbu>0.001</dbu>
 <reader-options>
  <lefdef>
   <read-all-layers>false</read-all-layers>
   <dbu>0.001</dbu>
   <produce-net-names>false</produce-net-names>
   <produce-inst-names>false</produce-inst-names>
   <produce-cell-outlines>false</produce-cell-outlines>
   <produce-placement-blockages>false</produce-placement-blockages>
   <produce-regions>false</produce-regions>
   <produce-via-geometry>true</produce-via-geometry>
   <produce-pins>true</produce-pins>
   <produce-lef-pins>true</produce-lef-pins>
   <produce-fills>false</produce-fills>
   <produce-obstructions>false</produce-obstructions>
   <produce-blockages>false</produce-blockages>
   <produce-labels>true</produce-labels>
   <produce-lef-labels>false</produce-lef-labels>
   <produce-routing>true</produce-routing>
   <produce-special-routing>true</produce-special-routing>
   <read-lef-with-def>false</read-lef-with-def>
   <map-file>} [file normalize $map] {</map-file>
   } $files {
  </lefdef>
 </reader-options>
</technology>
}
}

proc aglet::stream::write_file {path text} {
    set f [open $path w]
    puts $f $text
    close $f
}

proc aglet::stream::run {def top gds_files lefs out} {
    set dir [file dirname $out]
    set map [file join $dir klayout.map]
    set tech [file join $dir klayout.lyt]
    write_file $map [layer_map]
    write_file $tech [technology $map $lefs]
    exec klayout -zz -rd tech_file=$tech -rd layer_map=[file normalize $map] -rd in_def=$def -rd design_name=$top \
        -rd in_files=[join $gds_files] -rd seal_file= -rd out_file=$out \
        -r [file join $::env(FLOW_HOME) util def2stream.py] >@ stdout 2>@ stderr
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv def top gds lefs out
    if {[catch {aglet::stream::run $def $top $gds $lefs $out} message]} {
        puts stderr "stream: $message"
        exit 1
    }
}

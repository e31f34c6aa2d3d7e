set names [lrange $argv [expr {[lsearch $argv [info script]] + 1}] end]
if {[llength $names] == 0} {
    puts stderr "pinlist: no cells named"
    exit 1
}
units internal
snap internal
gds readonly true
file mkdir build/pins
foreach name $names {
    set gds build/gds/$name.gds
    if {![file exists $gds]} {
        puts stderr "pinlist: $gds is missing"
        exit 1
    }
    gds read $gds
    load $name
    box values 0 0 1 1
    # cell, pin and the label's rectangle in um, a line each
    set out [open build/pins/$name.pins w]
    set index [port first]
    while {$index >= 0} {
        set pin [port $index name]
        findlabel $pin
        set rect [lmap v [box values] {expr {$v * 0.005}}]
        puts $out [list $name $pin {*}[lmap v $rect {format %.3f $v}]]
        set index [port $index next]
    }
    close $out
}
quit -noprompt

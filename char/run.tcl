set root [file dirname [file dirname [file normalize [info script]]]]
foreach file {char pool arcs tables liberty flop} {
    source [file join $root char $file.tcl]
}

# the cell as the Liberty writer takes it, from one corner's plans
proc aglet::char::library_cell {cell area plan leakage} {
    variable capacitance_slew
    if {[constant $cell]} {
        return [constant_library_cell $cell $area $leakage]
    }
    set name [dict get $cell name]
    set inputs [dict create]
    set outputs [dict create]
    set max_transition 0
    dict for {pin function} [dict get $cell outputs] {
        dict set outputs $pin [dict create function $function arcs {} max_capacitance 0]
    }
    foreach entry [dict get $plan arcs] {
        set arc [dict get $entry arc]
        set points [dict get $entry points]
        set index1 [dict get $entry index1]
        set index2 [dict get $entry index2]
        set record [dict create from [dict get $arc from] sense [dict get $arc sense] index1 $index1 index2 $index2]
        foreach edge {rise fall} {
            dict set record ${edge}_delay [table_of $points $index1 $index2 $edge delay]
            dict set record ${edge}_slew [table_of $points $index1 $index2 $edge slew]
            dict set record ${edge}_energy [table_of $points $index1 $index2 $edge energy]
        }
        set output [dict get $outputs [dict get $arc to]]
        dict lappend output arcs $record
        dict set output max_capacitance [lindex $index2 end]
        dict set outputs [dict get $arc to] $output
        set max_transition [lindex $index1 end]

        # input capacitance, the greatest over side states
        set nearest [lindex $index1 0]
        foreach slew $index1 {
            if {abs($slew - $capacitance_slew) < abs($nearest - $capacitance_slew)} {
                set nearest $slew
            }
        }
        set rise 0.0
        set fall 0.0
        foreach figures [dict get $points [list $nearest [lindex $index2 0]]] {
            set rise [expr {max($rise, [dict get $figures inputrise])}]
            set fall [expr {max($fall, [dict get $figures inputfall])}]
        }
        set pin [dict get $arc from]
        if {[dict exists $inputs $pin]} {
            lassign [dict get $inputs $pin] old_rise old_fall
            set rise [expr {max($rise, $old_rise)}]
            set fall [expr {max($fall, $old_fall)}]
        }
        dict set inputs $pin [list $rise $fall]
    }
    foreach pin [dict get $cell inputs] {
        if {![dict exists $inputs $pin]} {
            error "$name: input $pin starts no arc, so it has no capacitance"
        }
    }
    dict create name $name area $area inputs $inputs outputs $outputs leakage [nanowatts $leakage] \
        max_transition $max_transition
}

# A tie cell has its functions and its leakage. A constant output never
# switches, so it has no slew or load limit.
proc aglet::char::constant_library_cell {cell area leakage} {
    set outputs [dict create]
    dict for {pin function} [dict get $cell outputs] {
        dict set outputs $pin [dict create function $function arcs {}]
    }
    dict create name [dict get $cell name] area $area inputs {} outputs $outputs leakage [nanowatts $leakage]
}

proc aglet::char::nanowatts {leakage} {
    set power [dict create]
    dict for {when watts} $leakage {
        dict set power $when [expr {$watts * 1e9}]
    }
    return $power
}

proc aglet::char::main {argv} {
    global root
    set workers [exec nproc]
    if {[lindex $argv 0] eq "-j"} {
        set workers [lindex $argv 1]
        set argv [lrange $argv 2 end]
    }
    set cellnames $argv
    if {![llength $cellnames]} {
        error "usage: tclsh char/run.tcl ?-j WORKERS? CELL..."
    }
    cd $root
    set corners [read_corners signoff/aglet.limits.toml]
    set run build/char/run
    file delete $run/summary

    set targets {}
    set flop_targets {}
    set cells {}
    dict for {corner_name corner} $corners {
        set kit [slurp [kit_liberty $corner_name]]
        foreach name $cellnames {
            set cell [read_char cells/$name/$name.char]
            dict set cells $name $cell
            set netlist build/extracted/$name.spice
            if {![file exists $netlist]} {
                error "no extracted netlist $netlist; run signoff extract first"
            }
            set deckpath $run/decks/$name.$corner_name.sp
            if {[llength [dict get $cell flop]]} {
                lappend flop_targets [dict create id [list $corner_name $name] cell $cell corner $corner \
                    netlist $netlist deck [flop::deck $cell $corner $netlist $deckpath] \
                    grids [flop::kit_grids $kit [dict get $cell kit]]]
                continue
            }
            if {[constant $cell]} {
                kit_cell $kit [dict get $cell kit]
                set grid {}
            } else {
                set grid [lmap index [kit_grid $kit [dict get $cell kit]] {lmap value $index {key $value}}]
            }
            lappend targets [dict create id [list $corner_name $name] cell $cell corner $corner \
                deck [deck $cell $corner $netlist $deckpath] grid $grid]
        }
    }

    set started [clock milliseconds]
    pool::start [expr {min($workers, 64)}] $run
    if {[catch {
        set result {{} {} 0}
        if {[llength $targets]} {
            set result [characterise $targets]
        }
        set flop_result {{} 0}
        if {[llength $flop_targets]} {
            set flop_result [flop::characterise $flop_targets $run]
        }
    } message options]} {
        pool::stop 0
        return -options $options $message
    }
    pool::stop
    lassign $result plans leakage added
    lassign $flop_result flop_figures flop_added
    incr added $flop_added

    set searches 0
    set search_runs 0
    dict for {corner_name corner} $corners {
        set library_cells [dict create]
        foreach target $targets plan $plans {
            if {[lindex [dict get $target id] 0] ne $corner_name} {
                continue
            }
            set name [dict get $target cell name]
            dict set library_cells $name [library_cell [dict get $target cell] \
                [tcl::mathop::* {*}[lef_size build/lef/$name.lef $name]] $plan \
                [dict get $leakage [dict get $target id]]]
        }
        foreach target $flop_targets {
            if {[lindex [dict get $target id] 0] ne $corner_name} {
                continue
            }
            set name [dict get $target cell name]
            set library_cell [flop::library_cell [dict get $target cell] \
                [tcl::mathop::* {*}[lef_size build/lef/$name.lef $name]] \
                [dict get $flop_figures [dict get $target id]] [dict get $target grids]]
            incr searches [dict get $library_cell searches]
            incr search_runs [dict get $library_cell search_steps]
            dict set library_cells $name $library_cell
        }
        set path build/lib/aglet__$corner_name.lib
        liberty::write $path [dict create name aglet__$corner_name corner $corner \
            source "char/run.tcl from the cells' .char files and the netlists of signoff extract"] \
            [lmap name $cellnames {dict get $library_cells $name}]
        puts "wrote $path"
    }
    set lines [list "runs $pool::runs workers $workers added $added searches $searches search_runs $search_runs"]
    foreach name $cellnames {
        if {![dict exists $pool::spent $name]} {
            error "the pool ran nothing for $name"
        }
        lassign [dict get $pool::spent $name] count seconds
        lappend lines [format "cell %s %d %.1f" $name $count $seconds]
    }
    spit $run/summary [join $lines \n]
    puts [format "characterisation: %d ngspice runs on %d workers, %d index points added at bends, %d searches, %.1f s" \
        $pool::runs $workers $added $searches [expr {([clock milliseconds] - $started) / 1000.0}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {aglet::char::main $argv} message]} {
        puts stderr "char: $message"
        exit 1
    }
}

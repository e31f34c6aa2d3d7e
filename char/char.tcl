namespace eval aglet::char {
    # Leakage at tt lies below ngspice's default gmin floor (1e-12 S adds about
    # 1.8 pA a junction), so every run uses these, and signoff/aglet.toml sets
    # the same under [spice] options.
    variable options {gmin=1e-15 abstol=1e-15}

    # Every transient's steps follow ngspice's truncation error under these
    # tolerances, up to the largest step its run sets. The default charge
    # tolerance, 1e-14 C, is more than a gate's charge here, so that the
    # steps would stay at their largest through every edge.
    variable step_options {chgtol=1e-17 trtol=1}

    variable supplies {VPWR 1 VPB 1 VGND 0 VNB 0}
    variable kit_lib_dir {sky130A/libs.ref/sky130_fd_sc_hd/lib}
    variable models_dir {sky130A/libs.tech/combined}
}

proc aglet::char::pdk_root {} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    return $env(PDK_ROOT)
}

proc aglet::char::slurp {path} {
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

proc aglet::char::spit {path text} {
    file mkdir [file dirname $path]
    set f [open $path w]
    puts $f $text
    close $f
}

proc aglet::char::finite {value} {
    expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}
}

proc aglet::char::require_number {what value} {
    if {![finite $value]} {
        error "$what must be a number: '$value'"
    }
    return $value
}

# a value to a number of significant digits, for reports
proc aglet::char::sig {value {digits 3}} {
    if {$value == 0} {
        return 0
    }
    set places [expr {max(0, $digits - 1 - int(floor(log10(abs($value)))))}]
    format %.${places}f $value
}

# corners

# Reads the [[corner]] tables of a TOML limits file; any other table is skipped
# whole, but a line inside a corner that does not parse is an error.
proc aglet::char::read_corners {path} {
    set corners [dict create]
    set found {}
    set inside 0
    set number 0
    foreach line [split [slurp $path] \n] {
        incr number
        set line [string trim [regsub {\s+#.*$} $line {}]]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[string index $line 0] eq "\["} {
            set inside [expr {$line eq {[[corner]]}}]
            if {$inside} {
                lappend found [dict create]
            }
            continue
        }
        if {!$inside} {
            continue
        }
        if {![regexp {^([a-z_]+)\s*=\s*("([^"]*)"|[-+0-9.eE]+)$} $line - key raw text]} {
            error "$path:$number: cannot read corner line: $line"
        }
        set value [expr {[string index $raw 0] eq "\"" ? $text : $raw}]
        set corner [lindex $found end]
        dict set corner $key $value
        lset found end $corner
    }
    if {![llength $found]} {
        error "$path: no \[\[corner\]\] table"
    }
    foreach corner $found {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                error "$path: a corner has no $key"
            }
        }
        require_number "corner vdd" [dict get $corner vdd]
        require_number "corner temp" [dict get $corner temp]
        if {[dict get $corner process] ni {tt ss ff sf fs}} {
            error "$path: unknown process [dict get $corner process]"
        }
        foreach key {res cap} {
            if {![dict exists $corner $key]} {
                dict set corner $key nom
            } elseif {[dict get $corner $key] ni {low high}} {
                error "$path: $key must be low or high: [dict get $corner $key]"
            }
        }
        dict set corners [dict get $corner name] $corner
    }
    return $corners
}

# the kit's combined models, composed as the kit's own .lib sections do
proc aglet::char::header {corner} {
    variable options
    variable models_dir
    set dir [file join [pdk_root] $models_dir]
    set process [dict get $corner process]
    set res [dict get $corner res]
    set cap [dict get $corner cap]
    set rescap res_[dict get {nom typical low low high high} $res]__cap_[dict get {nom typical low low high high} $cap]
    set lines {}
    foreach name {MC_MM_SWITCH MC_PR_SWITCH} {
        lappend lines ".param $name=0"
    }
    foreach name {corner_factor process_mc_factor mismatch_factor} {
        lappend lines ".param $name=1"
    }
    foreach file [list \
        continuous/parameters_fet_$process.spice \
        continuous/parameters_res_$res.spice \
        continuous/parameters_cap_$cap.spice \
        continuous/models_global.spice \
        continuous/models_fet.spice \
        continuous/models_bjt.spice \
        continuous/models_diodes.spice \
        continuous/models_resistors.spice \
        continuous/models_capacitors.spice \
        corners/$process.spice \
        corners/$process/specialized_cells.spice \
        rescap/$rescap.spice \
        rescap/${rescap}__lin.spice] {
        set full [file join $dir $file]
        if {![file exists $full]} {
            error "model file missing: $full"
        }
        lappend lines ".include $full"
    }
    lappend lines ".temp [dict get $corner temp]"
    lappend lines ".option $options"
    join $lines \n
}

# functions

# Liberty function syntax (! & * | + ^ and parentheses) as a Tcl expression
# over the array v.
proc aglet::char::function_expr {function pins} {
    set out ""
    set rest $function
    while {[string length $rest]} {
        if {[regexp {^\s+(.*)$} $rest - rest]} {
            append out " "
        } elseif {[regexp {^([A-Za-z_][A-Za-z0-9_]*)(.*)$} $rest - name rest]} {
            if {$name ni $pins} {
                error "function '$function' names $name, which is not an input"
            }
            append out "\$v($name)"
        } elseif {[regexp {^([!&*|+^()])(.*)$} $rest - op rest]} {
            append out [dict get {! ! & && * && | || + || ^ ^ ( ( ) )} $op]
        } else {
            error "cannot read function '$function' at '$rest'"
        }
    }
    return $out
}

proc aglet::char::evaluate {function values} {
    set expression [function_expr $function [dict keys $values]]
    array set v $values
    if {[catch {expr $expression} result]} {
        error "cannot evaluate function '$function': $result"
    }
    expr {$result ? 1 : 0}
}

# every assignment of the given pins, the first pin the most significant
proc aglet::char::states {pins} {
    set all {}
    set count [llength $pins]
    for {set code 0} {$code < (1 << $count)} {incr code} {
        set state {}
        for {set i 0} {$i < $count} {incr i} {
            dict set state [lindex $pins $i] [expr {($code >> ($count - 1 - $i)) & 1}]
        }
        lappend all $state
    }
    return $all
}

proc aglet::char::when {state} {
    set terms {}
    foreach {pin value} $state {
        lappend terms [expr {$value ? $pin : "!$pin"}]
    }
    join $terms &
}

# cell descriptions

proc aglet::char::read_char {path} {
    set cell [dict create name [file rootname [file tail $path]] inputs {} outputs {} arcs {} physical {} flop {}]
    set interp [interp create -safe]
    foreach command {kit input output arc physical flop} {
        $interp alias $command aglet::char::char_$command $path
    }
    variable reading $cell
    if {[catch {$interp eval [slurp $path]} message]} {
        interp delete $interp
        error "$path: $message"
    }
    interp delete $interp
    set cell $reading
    if {[llength [dict get $cell physical]]} {
        if {[dict exists $cell kit] || [llength [dict get $cell inputs]] || [llength [dict get $cell outputs]]} {
            error "$path: a physical cell has supply ports only"
        }
        return $cell
    }
    foreach key {kit} {
        if {![dict exists $cell $key]} {
            error "$path: no $key line"
        }
    }
    if {![llength [dict get $cell outputs]]} {
        error "$path: no output"
    }
    if {[constant $cell]} {
        check_constant $cell $path
        return $cell
    }
    if {[llength [dict get $cell flop]]} {
        check_flop $cell
    } else {
        check_arcs $cell
    }
    return $cell
}

# flop STATE -clocked_on CLOCK -next_state DATA -clear !RESET ?-through NETS?,
# rising edge and an active-low clear, as Liberty's ff group names them. With
# -through, DATA passes one stage a net (a synchroniser's q1) before STATE, so
# the output follows DATA one clock edge later a net.
proc aglet::char::char_flop {path state args} {
    variable reading
    if {[llength [dict get $reading flop]]} {
        error "flop given twice"
    }
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $state]} {
        error "flop: cannot read state name '$state'"
    }
    if {[llength $args] % 2} {
        error "flop $state: options must be pairs: $args"
    }
    set flop [dict create state $state through {}]
    foreach {option value} $args {
        if {$option ni {-clocked_on -next_state -clear -through}} {
            error "flop $state: unknown option $option"
        }
        dict set flop [string range $option 1 end] $value
    }
    foreach key {clocked_on next_state clear} {
        if {![dict exists $flop $key]} {
            error "flop $state: no -$key"
        }
    }
    if {![regexp {^!([A-Za-z_][A-Za-z0-9_]*)$} [dict get $flop clear] - reset]} {
        error "flop $state: the clear must be an active-low pin, as !PIN: [dict get $flop clear]"
    }
    dict set flop reset $reset
    foreach key {clocked_on next_state reset} {
        if {[dict get $flop $key] ni [dict get $reading inputs]} {
            error "flop $state: [dict get $flop $key] is not an input"
        }
    }
    if {[llength [lsort -unique [list [dict get $flop clocked_on] [dict get $flop next_state] $reset]]] != 3} {
        error "flop $state: clock, data and clear must be three pins"
    }
    foreach net [dict get $flop through] {
        if {![regexp {^[a-z_][a-z0-9_]*$} $net]} {
            error "flop $state: an inner net is named in lower case: '$net'"
        }
        if {[stage_state $net] eq $state} {
            error "flop $state: the stage at $net would share the state's name"
        }
    }
    if {[llength [dict get $flop through]] > 1} {
        error "flop $state: one inner stage at most, not [llength [dict get $flop through]]"
    }
    dict set reading flop $flop
}

# the state of the stage whose output is an inner net: q1 holds IQ1
proc aglet::char::stage_state {net} {
    return I[string toupper $net]
}

# A flop's stages in order, each {state next_state net}; the last stage is
# the cell's state and drives its output, so its net is empty.
proc aglet::char::flop_stages {flop} {
    set stages {}
    set data [dict get $flop next_state]
    set nets [expr {[dict exists $flop through] ? [dict get $flop through] : {}}]
    foreach net $nets {
        set state [stage_state $net]
        lappend stages [list $state $data $net]
        set data $state
    }
    lappend stages [list [dict get $flop state] $data {}]
}

# a flop cell has one output, the state, and no combinational arc
proc aglet::char::check_flop {cell} {
    set flop [dict get $cell flop]
    if {[llength [dict get $cell arcs]]} {
        error "a flop cell's arcs follow from its flop line; it takes no arc line"
    }
    if {[dict size [dict get $cell outputs]] != 1} {
        error "a flop cell has one output"
    }
    dict for {pin function} [dict get $cell outputs] {
        if {$function ne [dict get $flop state]} {
            error "output $pin: a flop cell's output is its state [dict get $flop state], not '$function'"
        }
    }
    if {[llength [dict get $cell inputs]] != 3} {
        error "a flop cell has exactly its clock, data and clear inputs"
    }
}

# a cell with no logic, such as a tap, and its supply ports
proc aglet::char::char_physical {path args} {
    variable reading
    foreach port $args {
        if {$port ni {VPWR VGND VPB VNB}} {
            error "physical: $port is not a supply port"
        }
    }
    dict set reading physical $args
}

proc aglet::char::char_kit {path name} {
    variable reading
    dict set reading kit $name
}

proc aglet::char::char_input {path pin} {
    variable reading
    if {$pin in [dict get $reading inputs] || [dict exists [dict get $reading outputs] $pin]} {
        error "pin $pin given twice"
    }
    dict lappend reading inputs $pin
}

proc aglet::char::char_output {path pin function} {
    variable reading
    if {$pin in [dict get $reading inputs] || [dict exists [dict get $reading outputs] $pin]} {
        error "pin $pin given twice"
    }
    if {[string trim $function] eq ""} {
        error "output $pin: no function"
    }
    if {[regexp {^\s*[0-9]+\s*$} $function]} {
        set function [string trim $function]
        if {$function ni {0 1}} {
            error "output $pin: a constant output is 0 or 1, not '$function'"
        }
        dict set reading outputs $pin $function
        return
    }
    set names [dict get $reading inputs]
    if {[llength [dict get $reading flop]]} {
        lappend names [dict get $reading flop state]
    }
    function_expr $function $names
    dict set reading outputs $pin $function
}

# A tie cell's outputs are all constants, 0 or 1, and it has neither inputs
# nor arcs. A constant beside a function of inputs is refused.
proc aglet::char::constant {cell} {
    set outputs [dict get $cell outputs]
    if {![dict size $outputs]} {
        return 0
    }
    foreach function [dict values $outputs] {
        if {$function in {0 1}} {
            return 1
        }
    }
    return 0
}

proc aglet::char::check_constant {cell path} {
    dict for {pin function} [dict get $cell outputs] {
        if {$function ni {0 1}} {
            error "$path: output $pin is a function of inputs beside a constant output"
        }
    }
    if {[llength [dict get $cell inputs]]} {
        error "$path: a constant cell has no input: [join [dict get $cell inputs] {, }]"
    }
    if {[llength [dict get $cell arcs]]} {
        error "$path: a constant cell takes no arc line"
    }
    if {[llength [dict get $cell flop]]} {
        error "$path: a constant cell takes no flop line"
    }
}

# arc FROM TO SENSE ?-side {PIN=VALUE ...}? ...
proc aglet::char::char_arc {path from to sense args} {
    variable reading
    if {$sense ni {positive_unate negative_unate}} {
        error "arc $from $to: sense must be positive_unate or negative_unate: $sense"
    }
    set sides {}
    foreach {flag side} $args {
        if {$flag ne "-side" || $side eq ""} {
            error "arc $from $to: expected -side {PIN=VALUE ...}, got '$flag $side'"
        }
        set state {}
        foreach term $side {
            if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=([01])$} $term - pin value]} {
                error "arc $from $to: cannot read side state term '$term'"
            }
            dict set state $pin $value
        }
        lappend sides $state
    }
    if {![llength $sides]} {
        set sides [list {}]
    }
    dict lappend reading arcs [dict create from $from to $to sense $sense sides $sides]
}

# Each listed side state must switch the output with the arc's sense, and every
# state that switches it must be listed.
proc aglet::char::check_arcs {cell} {
    set inputs [dict get $cell inputs]
    set outputs [dict get $cell outputs]
    foreach arc [dict get $cell arcs] {
        dict with arc {}
        if {$from ni $inputs} {
            error "arc $from $to: $from is not an input"
        }
        if {![dict exists $outputs $to]} {
            error "arc $from $to: $to is not an output"
        }
        set others [lsearch -all -inline -exact -not $inputs $from]
        set listed {}
        foreach side $sides {
            if {[lsort [dict keys $side]] ne [lsort $others]} {
                error "arc $from $to: side state '$side' must set exactly [join $others {, }]"
            }
            set key [state_key $side $others]
            if {$key in $listed} {
                error "arc $from $to: side state '$side' given twice"
            }
            lappend listed $key
        }
        set function [dict get $outputs $to]
        foreach side [states $others] {
            set low [evaluate $function [dict merge $side [list $from 0]]]
            set high [evaluate $function [dict merge $side [list $from 1]]]
            set key [state_key $side $others]
            if {$low == $high} {
                if {$key in $listed} {
                    error "arc $from $to: side state '$side' does not switch $to"
                }
                continue
            }
            set found [expr {$high ? "positive_unate" : "negative_unate"}]
            if {$found ne $sense} {
                error "arc $from $to: $to is $found in side state '$side', not $sense"
            }
            if {$key ni $listed} {
                error "arc $from $to: side state '$side' switches $to but is not listed"
            }
        }
    }
}

proc aglet::char::state_key {state pins} {
    set key {}
    foreach pin $pins {
        lappend key [dict get $state $pin]
    }
    return $key
}

# index grids

# index_1 and index_2 of the first cell_rise table of a cell in a kit Liberty file
proc aglet::char::kit_grid {libtext cellname} {
    set start [kit_cell $libtext $cellname]
    set at [string first "cell_rise (" $libtext $start]
    set next [string first "cell (\"" $libtext [expr {$start + 1}]]
    if {$at < 0 || ($next >= 0 && $at > $next)} {
        error "kit Liberty has no cell_rise table for $cellname"
    }
    set chunk [string range $libtext $at [expr {$at + 2000}]]
    if {![regexp {index_1\("([^"]*)"\)\s*;\s*index_2\("([^"]*)"\)} $chunk - first second]} {
        error "cannot read the index of $cellname's cell_rise table"
    }
    set grid {}
    foreach text [list $first $second] {
        set values {}
        foreach value [split $text ,] {
            lappend values [require_number "kit index of $cellname" [string trim $value]]
        }
        lappend grid $values
    }
    return $grid
}

# where a cell's group starts in a kit Liberty file
proc aglet::char::kit_cell {libtext cellname} {
    set start [string first "cell (\"$cellname\")" $libtext]
    if {$start < 0} {
        error "kit Liberty has no cell $cellname"
    }
    return $start
}

proc aglet::char::kit_liberty {corner_name} {
    variable kit_lib_dir
    set path [file join [pdk_root] $kit_lib_dir sky130_fd_sc_hd__$corner_name.lib]
    if {![file exists $path]} {
        error "no kit Liberty for corner $corner_name: $path"
    }
    return $path
}

proc aglet::char::lef_size {path cellname} {
    set text [slurp $path]
    if {![regexp "MACRO $cellname\\M.*?SIZE\\s+(\\S+)\\s+BY\\s+(\\S+)\\s*;" $text - width height]} {
        error "$path: no SIZE for $cellname"
    }
    list [require_number width $width] [require_number height $height]
}

# subcircuit ports of an extracted netlist
proc aglet::char::subckt_ports {text cellname} {
    if {![regexp -line -nocase "^\\.subckt\\s+$cellname\\s+(.*)\$" $text - ports]} {
        error "netlist has no subcircuit $cellname"
    }
    return $ports
}

# measurements

# Reads "name = value" lines for the names asked for. A measure that failed,
# an ngspice error, a missing name or a value that is not a number is an error.
proc aglet::char::parse_measures {text names} {
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp -nocase {error|failed|aborted|too small|singular|no such} $line]} {
            error "ngspice: [string trim $line]"
        }
        if {[regexp {^\s*([a-z_0-9]+)\s*=\s*(\S+)} $line - name value] && $name in $names} {
            if {[dict exists $values $name]} {
                error "measure $name printed twice"
            }
            if {![finite $value]} {
                error "measure $name is not a number: $value"
            }
            dict set values $name $value
        }
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            error "measure $name missing from ngspice output"
        }
    }
    return $values
}

# greatest delay wins; the first of equals is kept
proc aglet::char::slowest {delays} {
    if {![llength $delays]} {
        error "no side state to choose from"
    }
    set best 0
    for {set i 1} {$i < [llength $delays]} {incr i} {
        if {[lindex $delays $i] > [lindex $delays $best]} {
            set best $i
        }
    }
    return $best
}

proc aglet::char::interpolate {xs ys x} {
    set n [llength $xs]
    if {$n != [llength $ys] || $n < 2} {
        error "interpolation needs two or more points and as many values"
    }
    set i 0
    while {$i < $n - 2 && $x > [lindex $xs [expr {$i + 1}]]} {
        incr i
    }
    set x0 [lindex $xs $i]
    set x1 [lindex $xs [expr {$i + 1}]]
    set y0 [lindex $ys $i]
    set y1 [lindex $ys [expr {$i + 1}]]
    expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}
}

# bilinear lookup in a table of rows over index_1, columns over index_2
proc aglet::char::lookup {index1 index2 rows x1 x2} {
    set column {}
    foreach row $rows {
        lappend column [interpolate $index2 $row $x2]
    }
    interpolate $index1 $column $x1
}

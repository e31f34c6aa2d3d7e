namespace eval aglet::char {
    # a straight ramp whose 20% to 80% time is the Liberty slew
    variable ramp_share 0.6

    # a table point that interpolation misses by more than both of these gets
    # its interval split, at half of signoff's 5% or 2 ps
    variable bend_pct 2.5
    variable bend_ps 1.0

    # a node counts as settled within this share of the supply
    variable settled_share 0.01
}

proc aglet::char::node {pin} {
    string tolower $pin
}

# window after each input edge: the ramp, then time for the load to settle
proc aglet::char::window {slew load} {
    variable ramp_share
    expr {$slew / $ramp_share + 1e-9 + 1e5 * $load}
}

proc aglet::char::deck {cell corner netlist path} {
    variable supplies
    variable step_options
    set name [dict get $cell name]
    set vdd [dict get $corner vdd]
    set text [slurp $netlist]
    set ports [subckt_ports $text $name]
    set inputs [dict get $cell inputs]
    set outputs [dict keys [dict get $cell outputs]]

    set lines [list "* $name characterisation at [dict get $corner name]"]
    lappend lines [header $corner]
    lappend lines ".option $step_options"
    variable ramp_share
    lappend lines ".param vdd=$vdd slew=1e-10 t1=1e-10 t2=2e-9"
    foreach pin $inputs {
        lappend lines ".param lo_[node $pin]=0 hi_[node $pin]=0"
    }
    foreach pin $outputs {
        lappend lines ".param cload_[node $pin]=1e-15"
    }
    lappend lines ".include [file normalize $netlist]"

    set nodes {}
    foreach port $ports {
        if {!([dict exists $supplies $port] || $port in $inputs || $port in $outputs)} {
            error "$netlist: port $port of $name is no supply and not in the cell description"
        }
        lappend nodes [node $port]
    }
    foreach pin [concat $inputs $outputs] {
        if {$pin ni $ports} {
            error "$netlist: $name has no port $pin"
        }
    }
    lappend lines "xdut $nodes $name"
    foreach {pin high} $supplies {
        if {$pin in $ports} {
            lappend lines "v[node $pin] [node $pin] 0 [expr {$high ? {{vdd}} : 0}]"
        }
    }
    foreach pin $inputs {
        set n [node $pin]
        lappend lines "v$n $n 0 pwl(0 {lo_$n} {t1} {lo_$n} {t1+slew/$ramp_share} {hi_$n} {t2} {hi_$n} {t2+slew/$ramp_share} {lo_$n})"
    }
    foreach pin $outputs {
        set n [node $pin]
        lappend lines "cload_$n $n 0 {cload_$n}"
    }
    lappend lines .end

    spit $path [join $lines \n]
    return [file normalize $path]
}

# static levels on every input, then the power drawn from the supplies
proc aglet::char::leakage_job {cell deckpath vdd state} {
    variable supplies
    set commands {}
    foreach {pin value} $state {
        set level [expr {$value ? $vdd : 0}]
        lappend commands "alterparam lo_[node $pin]=$level" "alterparam hi_[node $pin]=$level"
    }
    lappend commands reset op
    set terms {}
    foreach {pin high} $supplies {
        if {$high} {
            lappend terms "$vdd*i(v[node $pin])"
        }
    }
    lappend commands "let leak_power = -([join $terms +])" "print leak_power"
    dict create name "[dict get $cell name] leakage [when $state]" deck $deckpath \
        commands $commands measures {leak_power}
}

# ngspice resolves each supply current only to abstol, so a power under
# abstol times the supply for each of VPWR and VPB is written as 0. The tie
# cells, whose junctions all sit at zero bias, measure there at either sign.
proc aglet::char::resolved_leakage {watts vdd} {
    variable options
    require_number leakage $watts
    if {![regexp {abstol=(\S+)} $options - abstol]} {
        error "the simulator options set no abstol: $options"
    }
    set floor [expr {2 * $abstol * $vdd}]
    if {abs($watts) < $floor} {
        return 0.0
    }
    if {$watts < 0} {
        error "leakage of $watts W is negative beyond ngspice's resolution of $floor W"
    }
    return $watts
}

# One transient: the arc's input rises at t1 and falls at t2, the side inputs
# hold their state. Delays, slews, supply charge and input charge of both
# output edges come from the one run.
proc aglet::char::arc_job {cell deckpath vdd arc side slew load} {
    variable ramp_share
    set from [node [dict get $arc from]]
    set to [node [dict get $arc to]]
    set half [window $slew $load]
    set t1 1e-10
    set t2 [expr {$t1 + $half}]
    set stop [expr {$t2 + $half}]
    # The steps follow the truncation error (step_options) up to the largest:
    # a fiftieth of the ramp plus a 10 kohm time constant of the load, within
    # 0.1 and 10 ps, or 50 ohm times the load, up to 100 ps, where that is
    # longer. Against steps of at most 1 ps, BUF_X8 at tt moved no delay by
    # more than 0.3 ps, no slew by more than 0.3% and no energy by more than
    # 0.2 fJ at 10 ps, 79 ps and 1.06 ns with 0.5 pF and at 10 ps and 79 ps
    # with 1.08 pF (tests/char.test second-1.2 runs two of those points). With
    # 100 ps from 0.5 pF, its energy at 1.06 ns and 0.5 pF read 2.6% low.
    set step [expr {min(1e-11, max(1e-13, ($slew / $ramp_share + 1e4 * $load) / 50))}]
    set largest [expr {max($step, min(1e-10, 50 * $load))}]

    set commands [list "alterparam slew=$slew" "alterparam t1=$t1" "alterparam t2=$t2"]
    foreach pin [dict keys [dict get $cell outputs]] {
        set value [expr {$pin eq [dict get $arc to] ? $load : 0}]
        lappend commands "alterparam cload_[node $pin]=$value"
    }
    lappend commands "alterparam lo_$from=0" "alterparam hi_$from=$vdd"
    foreach {pin value} $side {
        set level [expr {$value ? $vdd : 0}]
        lappend commands "alterparam lo_[node $pin]=$level" "alterparam hi_[node $pin]=$level"
    }
    # the run goes a little past the last window so that a measure at its end
    # is inside the interval
    lappend commands reset "tran $step [expr {$stop + 1e-11}] 0 $largest"

    set mid [expr {$vdd / 2.0}]
    set low [expr {0.2 * $vdd}]
    set high [expr {0.8 * $vdd}]
    set first [expr {[dict get $arc sense] eq "negative_unate" ? "fall" : "rise"}]
    set second [expr {$first eq "fall" ? "rise" : "fall"}]
    foreach edge {1 2} in {rise fall} out [list $first $second] from_time [list $t1 $t2] to_time [list $t2 $stop] {
        lappend commands "meas tran delay$edge trig v($from) val=$mid $in=1 targ v($to) val=$mid $out=1"
        if {$out eq "rise"} {
            lappend commands "meas tran slew$edge trig v($to) val=$low rise=1 targ v($to) val=$high rise=1"
        } else {
            lappend commands "meas tran slew$edge trig v($to) val=$high fall=1 targ v($to) val=$low fall=1"
        }
        lappend commands \
            "meas tran supply$edge integ i(vvpwr) from=$from_time to=$to_time" \
            "meas tran well$edge integ i(vvpb) from=$from_time to=$to_time" \
            "meas tran input$edge integ i(v$from) from=$from_time to=$to_time" \
            "meas tran end$edge find v($to) at=$to_time"
    }
    set measures {}
    foreach edge {1 2} {
        foreach name {delay slew supply well input end} {
            lappend measures $name$edge
        }
    }
    dict create name "[dict get $cell name] [dict get $arc from]->[dict get $arc to] [when $side] slew [format %.4g $slew] s load [format %.4g $load] F" \
        deck $deckpath commands $commands measures $measures \
        window $half first $first vdd $vdd load $load
}

# figures of one arc run, by output edge: delay, slew, energy less leakage and
# the load's charge, and the input's charge over the swing
proc aglet::char::arc_figures {job values leak_high leak_low} {
    variable settled_share
    set vdd [dict get $job vdd]
    set load [dict get $job load]
    set half [dict get $job window]
    set first [dict get $job first]
    set figures {}
    foreach edge {1 2} out [list $first [expr {$first eq "fall" ? "rise" : "fall"}]] leak [list $leak_high $leak_low] {
        set end [dict get $values end$edge]
        set target [expr {$out eq "rise" ? $vdd : 0.0}]
        if {abs($end - $target) > $settled_share * $vdd} {
            error "[dict get $job name]: output at [format %.3f $end] V, not settled, by the end of window $edge"
        }
        set delay [dict get $values delay$edge]
        set slew [dict get $values slew$edge]
        if {$delay <= -1e-9 || $slew <= 0} {
            error "[dict get $job name]: delay $delay s and slew $slew s are out of reason"
        }
        # supply branch currents are negative while they deliver
        set energy [expr {-$vdd * ([dict get $values supply$edge] + [dict get $values well$edge])}]
        set energy [expr {$energy - $leak * $half}]
        if {$out eq "rise"} {
            set energy [expr {$energy - $load * $vdd * $vdd}]
        }
        set charge [dict get $values input$edge]
        dict set figures $out [dict create delay $delay slew $slew energy $energy]
        dict set figures input[expr {$edge == 1 ? "rise" : "fall"}] [expr {($edge == 1 ? -$charge : $charge) / $vdd}]
    }
    return $figures
}

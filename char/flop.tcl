namespace eval aglet::char::flop {
    # slew of the edges that only set a state up, s
    variable quick_slew 1e-11

    # a constraint holds while clock-to-Q stays within this share of its
    # value with the input long settled, as the kit's violation_delay_degrade_pct
    variable degrade 0.10

    # Q counts as undisturbed within this share of the supply of its rail
    variable undisturbed 0.10

    # searches: a bracket of 0.5 ns halved to 1 ps, which may first slide by
    # its width this many times toward the boundary. A point on the table's
    # edge whose centre continues a line of two found points starts from a
    # bracket of 0.2 ns, and an inner point, whose centre is the plane of its
    # three found neighbours, from one of 40 ps.
    variable bracket 0.5e-9
    variable line_bracket 0.2e-9
    variable near_bracket 40e-12
    variable resolution 1e-12
    variable moves 4

    # Q's level at the degraded delay within this share of the supply of a
    # rail says little of how far the boundary lies
    variable saturated 0.1

    # first bracket centres, s, and the nominal run's distance past the bracket
    variable first_centre {setup 0.1e-9 hold 0.0 recovery 0.0 removal 0.1e-9 clock_high 0.25e-9 clock_low 0.25e-9 reset_low 0.25e-9}
    variable nominal_margin 0.5e-9

    # time for Q to settle after the last edge of a part, s
    variable settle 1e-9

    # the largest step of a run, whose steps follow the truncation error
    # under aglet::char::step_options
    variable largest_step 1e-10

    # A clock cycle while RESET_B is low leaves the master's clocked NAND
    # stack charged, and the measured edge then clears the master sooner, so
    # recovery is also searched after one: CLK high this long on ramps of
    # this length, falling this long before the measured edge starts.
    variable reset_cycle {high 2.5e-9 ramp 50e-12 gap 1e-9}
}

proc aglet::char::flop::ramp {slew} {
    expr {$slew / $aglet::char::ramp_share}
}

# Window after an edge: the ramp, then time for Q to settle. Q's own inverter
# settles a load within 30 kohm times it, a third of the combinational arcs'
# allowance; a Q that has not settled by then fails the run.
proc aglet::char::flop::window {slew load} {
    expr {[ramp $slew] + 1e-9 + 3e4 * $load}
}

# deck

# Every input a piecewise-linear source, which each run sets with alter,
# and the truncation error tolerances of the flop's runs.
proc aglet::char::flop::deck {cell corner netlist path} {
    set name [dict get $cell name]
    set text [aglet::char::slurp $netlist]
    set ports [aglet::char::subckt_ports $text $name]
    set inputs [dict get $cell inputs]
    set outputs [dict keys [dict get $cell outputs]]

    set lines [list "* $name characterisation at [dict get $corner name]"]
    lappend lines [aglet::char::header $corner]
    lappend lines ".option $aglet::char::step_options"
    lappend lines ".include [file normalize $netlist]"

    set nodes {}
    foreach port $ports {
        if {!([dict exists $aglet::char::supplies $port] || $port in $inputs || $port in $outputs)} {
            error "$netlist: port $port of $name is no supply and not in the cell description"
        }
        lappend nodes [aglet::char::node $port]
    }
    foreach pin [concat $inputs $outputs] {
        if {$pin ni $ports} {
            error "$netlist: $name has no port $pin"
        }
    }
    lappend lines "xdut $nodes $name"
    foreach {pin high} $aglet::char::supplies {
        if {$pin in $ports} {
            lappend lines "v[aglet::char::node $pin] [aglet::char::node $pin] 0 [expr {$high ? [dict get $corner vdd] : 0}]"
        }
    }
    foreach pin $inputs {
        set n [aglet::char::node $pin]
        lappend lines "v$n $n 0 pwl(0 0 1e-6 0)"
    }
    foreach pin $outputs {
        set n [aglet::char::node $pin]
        lappend lines "cload_$n $n 0 1e-15"
    }
    lappend lines .end
    aglet::char::spit $path [join $lines \n]
    file normalize $path
}

# A wave is an initial level (0 or 1) and edges {start ramp level}, the level
# a share of the supply. Returns the alter command for one pin's source, whose
# last level holds past the run's stop; an edge that starts before the last
# one ends is an error.
proc aglet::char::flop::wave_commands {pin vdd initial edges stop} {
    set n [aglet::char::node $pin]
    set level [expr {$initial * $vdd}]
    set points [list 0 $level]
    set free 0.0
    set k 0
    foreach edge $edges {
        incr k
        lassign $edge start ramp share
        if {$start < $free - 1e-15} {
            error [format "%s: edge %d starts at %.4g ns, before the last one ends at %.4g ns" \
                $pin $k [expr {$start * 1e9}] [expr {$free * 1e9}]]
        }
        # equal times would make ngspice warn about the piecewise-linear source
        set start [expr {max($start, $free + 1e-15)}]
        set free [expr {$start + $ramp}]
        lappend points $start $level
        set level [expr {$share * $vdd}]
        lappend points $free $level
    }
    lappend points [expr {max($stop, $free) + 1e-9}] $level
    list "alter @v$n\[pwl\] = \[ $points \]"
}

# A pulse of width (50% to 50%) between straight ramps; narrower than the
# ramp it is a triangle that turns at the width's middle.
proc aglet::char::flop::pulse {start width ramp from to} {
    if {$width >= $ramp} {
        return [list [list $start $ramp $to] [list [expr {$start + $width}] $ramp $from]]
    }
    set share [expr {0.5 + $width / (2.0 * $ramp)}]
    set apex [expr {$from + ($to - $from) * $share}]
    set half [expr {$ramp * $share}]
    list [list $start $half $apex] [list [expr {$start + $half}] $half $from]
}

# Two pulses of one width, the second 0.3 ns after the first's part ends:
# {edges end1 start2 end2}
proc aglet::char::flop::pulse_pair {start width ramp from to} {
    variable settle
    set edges [pulse $start $width $ramp $from $to]
    set end1 [expr {$start + max($width, $ramp) + $ramp + $settle}]
    set start2 [expr {$end1 + 0.3e-9}]
    lappend edges {*}[pulse $start2 $width $ramp $from $to]
    list $edges $end1 $start2 [expr {$start2 + max($width, $ramp) + $ramp + $settle}]
}

# the transient of a plan: every input's wave, the load, then the run
proc aglet::char::flop::run_commands {cell vdd plan} {
    variable largest_step
    set stop [dict get $plan stop]
    set commands {}
    foreach pin [dict get $cell inputs] {
        lassign [dict get $plan waves $pin] initial edges
        lappend commands {*}[wave_commands $pin $vdd $initial $edges $stop]
    }
    set output [lindex [dict keys [dict get $cell outputs]] 0]
    lappend commands "alter cload_[aglet::char::node $output] = [dict get $plan load]"
    lappend commands "tran 1e-11 [expr {$stop + 1e-11}] 0 $largest_step"
    return $commands
}

# state set-up

# Q brought to a value with CLK low, D at that value and RESET_B high; the
# waves and the time the set-up ends. A flop of two stages takes the value
# into both.
proc aglet::char::flop::prepare {pins value {depth 1}} {
    variable quick_slew
    if {$depth > 1} {
        return [prepare_stages $pins [lrepeat $depth $value]]
    }
    lassign $pins clock data reset
    # the capture must settle at the slowest corner before the set-up ends
    if {$value} {
        set waves [dict create \
            $clock [list 0 [list [list 0.05e-9 $quick_slew 1] [list 0.55e-9 $quick_slew 0]]] \
            $data [list 1 {}] \
            $reset [list 1 {}]]
        return [list $waves 1.2e-9]
    }
    set waves [dict create \
        $clock [list 0 {}] \
        $data [list 0 {}] \
        $reset [list 0 [list [list 0.05e-9 $quick_slew 1]]]]
    list $waves 0.2e-9
}

# Every stage brought to its value (values from the first stage to the
# last) by a clock edge a stage after a reset, D leading each edge with the
# value that edge must leave in the last stage it reaches. D ends at the first
# stage's value, and CLK low, or high where asked.
proc aglet::char::flop::prepare_stages {pins values {high 0}} {
    variable quick_slew
    lassign $pins clock data reset
    if {!$high && 1 ni $values} {
        return [prepare $pins 0]
    }
    set n [llength $values]
    set level [lindex $values end]
    set clock_edges {}
    set data_edges {}
    for {set k 0} {$k < $n} {incr k} {
        set rise [expr {0.45e-9 + 1.2e-9 * $k}]
        lappend clock_edges [list $rise $quick_slew 1]
        if {$k < $n - 1 || !$high} {
            lappend clock_edges [list [expr {$rise + 0.5e-9}] $quick_slew 0]
        }
        if {$k < $n - 1} {
            set next [lindex $values [expr {$n - 2 - $k}]]
            if {$next != $level} {
                lappend data_edges [list [expr {$rise + 0.6e-9}] $quick_slew $next]
                set level $next
            }
        }
    }
    set waves [dict create $clock [list 0 $clock_edges] $data [list [lindex $values end] $data_edges] \
        $reset [list 0 [list [list 0.05e-9 $quick_slew 1]]]]
    list $waves [expr {$rise + 1.15e-9}]
}

proc aglet::char::flop::add_edges {waves pin edges} {
    lassign [dict get $waves $pin] initial old
    dict set waves $pin [list $initial [concat $old $edges]]
}

proc aglet::char::flop::pins {cell} {
    set flop [dict get $cell flop]
    list [dict get $flop clocked_on] [dict get $flop next_state] [dict get $flop reset]
}

# the inner nets of the stages before the last, and the number of stages
proc aglet::char::flop::through {cell} {
    lmap stage [lrange [aglet::char::flop_stages [dict get $cell flop]] 0 end-1] {lindex $stage 2}
}

proc aglet::char::flop::depth {cell} {
    llength [aglet::char::flop_stages [dict get $cell flop]]
}

proc aglet::char::flop::output_node {cell} {
    aglet::char::node [lindex [dict keys [dict get $cell outputs]] 0]
}

# the node of the first stage, whose capture the constraints judge
proc aglet::char::flop::first_node {cell} {
    set nets [through $cell]
    if {[llength $nets]} {
        return [inner_node [lindex $nets 0]]
    }
    output_node $cell
}

proc aglet::char::flop::inner_node {net} {
    return xdut.[string tolower $net]
}

# constraint plans

# A plan for one trial of a search at offset x (s): waves, load, stop and
# its parts, each with the 50% time of the edge that Q answers, the value Q
# must reach, and the end of the part. The constrained edge comes as soon
# after the set-up as the offset lets it, so that a trial's timeline is as
# long as its own offset needs.
proc aglet::char::flop::plan {cell search x} {
    variable settle
    variable quick_slew
    set kind [dict get $search kind]
    set cycled [expr {[history $search] eq "cycle"}]
    lassign [pins $cell] clock data reset
    set depth [depth $cell]
    set first [first_node $cell]
    set last [output_node $cell]
    set related [ramp [dict get $search related]]
    set own [ramp [dict get $search constrained]]
    switch -- $kind {
        setup {
            set value [expr {[dict get $search edge] eq "rise"}]
            lassign [prepare [list $clock $data $reset] [expr {!$value}] $depth] waves ready
            set clock50 [expr {$ready + 0.05e-9 + max($related / 2, $own / 2 + $x)}]
            set waves [add_edges $waves $clock [list [list [expr {$clock50 - $related / 2}] $related 1]]]
            set waves [add_edges $waves $data [list [list [expr {$clock50 - $x - $own / 2}] $own $value]]]
            set end [expr {max($clock50 + $related / 2, $clock50 - $x + $own / 2) + $settle}]
            set parts [list [dict create node $first reference $clock50 value $value end $end after [expr {$clock50 - $related / 2}]]]
        }
        hold {
            # The value captured is the one D leaves, which has settled
            # for the whole of settle before the clock edge starts
            set value [expr {[dict get $search edge] eq "fall"}]
            lassign [prepare [list $clock $data $reset] [expr {!$value}] $depth] waves ready
            set waves [add_edges $waves $data [list [list [expr {$ready + 0.05e-9}] $quick_slew $value]]]
            set ready [expr {$ready + 0.05e-9 + $quick_slew + $settle}]
            set clock50 [expr {$ready + 0.05e-9 + max($related / 2, $own / 2 - $x)}]
            set waves [add_edges $waves $clock [list [list [expr {$clock50 - $related / 2}] $related 1]]]
            set waves [add_edges $waves $data [list [list [expr {$clock50 + $x - $own / 2}] $own [expr {!$value}]]]]
            set end [expr {max($clock50 + $related / 2, $clock50 + $x + $own / 2) + $settle}]
            set parts [list [dict create node $first reference $clock50 value $value end $end after [expr {$clock50 - $related / 2}]]]
        }
        recovery {
            variable reset_cycle
            set ready 0.2e-9
            if {$cycled} {
                set ready [expr {$ready + [dict get $reset_cycle high] + [dict get $reset_cycle gap]}]
            }
            set waves [dict create $clock [list 0 {}] $data [list 1 {}] $reset [list 0 {}]]
            set clock50 [expr {$ready + 0.05e-9 + max($related / 2, $own / 2 + $x)}]
            if {$cycled} {
                set fall [expr {$clock50 - $related / 2 - [dict get $reset_cycle gap]}]
                set cycle_ramp [dict get $reset_cycle ramp]
                set waves [add_edges $waves $clock [list \
                    [list [expr {$fall - [dict get $reset_cycle high]}] $cycle_ramp 1] [list $fall $cycle_ramp 0]]]
            }
            set waves [add_edges $waves $clock [list [list [expr {$clock50 - $related / 2}] $related 1]]]
            set waves [add_edges $waves $reset [list [list [expr {$clock50 - $x - $own / 2}] $own 1]]]
            set end [expr {max($clock50 + $related / 2, $clock50 - $x + $own / 2) + $settle}]
            set parts [list [dict create node $first reference $clock50 value 1 end $end after [expr {$clock50 - $related / 2}]]]
        }
        removal {
            set ready 0.2e-9
            set waves [dict create $clock [list 0 {}] $data [list 1 {}] $reset [list 0 {}]]
            set clock50 [expr {$ready + 0.05e-9 + max($related / 2, $own / 2 - $x)}]
            set waves [add_edges $waves $clock [list [list [expr {$clock50 - $related / 2}] $related 1]]]
            set waves [add_edges $waves $reset [list [list [expr {$clock50 + $x - $own / 2}] $own 1]]]
            set end [expr {max($clock50 + $related / 2, $clock50 + $x + $own / 2) + $settle}]
            set parts [list [dict create node $first reference $clock50 value 0 end $end from [expr {$clock50 - $related / 2}]]]
        }
        clock_high {
            lassign [prepare [list $clock $data $reset] 0 $depth] waves ready
            dict set waves $data [list 1 {}]
            set start [expr {$ready + 0.05e-9}]
            lassign [pulse_pair $start $x $related 0 1] edges end1 start2 end2
            set waves [add_edges $waves $clock $edges]
            set waves [add_edges $waves $data [list [list $end1 $quick_slew 0]]]
            set parts [list \
                [dict create node $first reference [expr {$start + $related / 2}] value 1 end $end1 after $start] \
                [dict create node $first reference [expr {$start2 + $related / 2}] value 0 end $end2 after $start2]]
            # the last stage takes the first pulse's 1 on the second
            if {$depth > 1} {
                lappend parts [dict create node $last reference [expr {$start2 + $related / 2}] value 1 end $end2 after $start2]
            }
        }
        clock_low {
            # reset with CLK high, then D waits behind the closed master
            set waves [dict create \
                $clock [list 1 {}] \
                $data [list 0 [list [list 0.1e-9 $quick_slew 1]]] \
                $reset [list 0 [list [list 0.05e-9 $quick_slew 1]]]]
            set start [expr {0.3e-9 + 0.05e-9}]
            lassign [pulse_pair $start $x $related 1 0] edges end1 start2 end2
            set waves [add_edges $waves $clock $edges]
            set waves [add_edges $waves $data [list [list $end1 $quick_slew 0]]]
            set parts [list \
                [dict create node $first reference [expr {$start + $related / 2 + $x}] value 1 end $end1 after $start] \
                [dict create node $first reference [expr {$start2 + $related / 2 + $x}] value 0 end $end2 after $start2]]
            if {$depth > 1} {
                lappend parts [dict create node $last reference [expr {$start2 + $related / 2 + $x}] value 1 end $end2 after $start2]
            }
        }
        reset_low {
            # first with CLK low, where the slave alone must clear, then with
            # CLK high, where the master must clear too
            # a second stage takes its 1 again on one more clock cycle
            lassign [prepare [list $clock $data $reset] 1 $depth] waves ready
            set start [expr {$ready + 0.05e-9}]
            set edges [pulse $start $x $own 1 0]
            set end1 [expr {$start + max($x, $own) + $own + $settle}]
            set clock_edges [list [list $end1 $quick_slew 1]]
            set last_rise $end1
            for {set k 1} {$k < $depth} {incr k} {
                lappend clock_edges [list [expr {$last_rise + 0.5e-9}] $quick_slew 0]
                set last_rise [expr {$last_rise + 1.2e-9}]
                lappend clock_edges [list $last_rise $quick_slew 1]
            }
            set waves [add_edges $waves $clock $clock_edges]
            set start2 [expr {$last_rise + 1.2e-9}]
            lappend edges {*}[pulse $start2 $x $own 1 0]
            set end2 [expr {$start2 + max($x, $own) + $own + $settle}]
            set waves [add_edges $waves $reset $edges]
            set parts {}
            foreach node [lsort -unique [list $first $last]] {
                lappend parts \
                    [dict create node $node reference [expr {$start + $own / 2}] value 0 end $end1 after $start] \
                    [dict create node $node reference [expr {$start2 + $own / 2}] value 0 end $end2 after $start2]
            }
        }
        default {
            error "unknown constraint kind $kind"
        }
    }
    dict create waves $waves parts $parts stop [dict get [lindex $parts end] end] \
        load [dict get $search load]
}

# the reset history of a recovery search: none, or cycle for a clock cycle
# while RESET_B is low
proc aglet::char::flop::history {search} {
    if {![dict exists $search history]} {
        return ""
    }
    set history [dict get $search history]
    if {$history ni {"" cycle}} {
        error "unknown reset history '$history'"
    }
    if {$history ne "" && [dict get $search kind] ne "recovery"} {
        error "a reset history belongs to a recovery search, not [dict get $search kind]"
    }
    return $history
}

# measures of a nominal run: the delay of each part, 50% of its edge to 50% of Q
proc aglet::char::flop::nominal_measures {cell vdd plan} {
    set mid [expr {$vdd / 2.0}]
    set commands {}
    set names {}
    set k 0
    foreach part [dict get $plan parts] {
        incr k
        set q [dict get $part node]
        set sense [expr {[dict get $part value] ? "rise" : "fall"}]
        lappend commands "meas tran nominal$k trig at=[dict get $part reference] targ v($q) val=$mid $sense=1 td=[dict get $part after]"
        lappend names nominal$k
    }
    list $commands $names
}

# measures of a trial: Q when the degraded delay has passed, and at the end
proc aglet::char::flop::trial_measures {cell vdd plan nominal} {
    variable degrade
    set commands {}
    set names {}
    set k 0
    foreach part [dict get $plan parts] {
        incr k
        set q [dict get $part node]
        if {[dict exists $part from]} {
            lappend commands "meas tran peak$k max v($q) from=[dict get $part from] to=[dict get $part end]"
            lappend names peak$k
        } else {
            set late [expr {[dict get $part reference] + (1 + $degrade) * [dict get $nominal nominal$k]}]
            lappend commands "meas tran late$k find v($q) at=$late"
            lappend names late$k
        }
        lappend commands "meas tran end$k find v($q) at=[dict get $part end]"
        lappend names end$k
    }
    list $commands $names
}

# whether Q did what every part asks
proc aglet::char::flop::passed {plan vdd values} {
    variable undisturbed
    set mid [expr {$vdd / 2.0}]
    set band [expr {$undisturbed * $vdd}]
    set k 0
    foreach part [dict get $plan parts] {
        incr k
        set value [dict get $part value]
        set end [dict get $values end$k]
        if {$value ? ($end < $vdd - $band) : ($end > $band)} {
            return 0
        }
        if {[dict exists $values peak$k] && [dict get $values peak$k] > $band} {
            return 0
        }
        if {[dict exists $values late$k]} {
            set late [dict get $values late$k]
            if {$value ? ($late < $mid) : ($late > $mid)} {
                return 0
            }
        }
    }
    return 1
}

# searches

# halvings that bring the bracket to the resolution
proc aglet::char::flop::halvings {{width ""}} {
    variable bracket
    variable resolution
    if {$width eq ""} {
        set width $bracket
    }
    expr {int(ceil(log($width / $resolution) / log(2) - 1e-9))}
}

# The most trials a search may take from a bracket of width: its two ends,
# a trial for each move, and three trials for each halving that the
# narrowing's fallback guarantees.
proc aglet::char::flop::trial_bound {{width ""}} {
    variable moves
    expr {2 + $moves + 3 * [halvings $width]}
}

# How far a trial is from the boundary, as a share of the supply: Q's
# distance past 50% at the degraded delay toward the value it must reach,
# or a held Q's distance under its band, the least over the parts; its sign
# is the trial's verdict. A trial that fails though every part's share
# passes (Q off its rail at the end) fails by the least share, 0.001, as
# does a trial that passes with a share of 0.
proc aglet::char::flop::margin {plan vdd values} {
    variable undisturbed
    set mid [expr {$vdd / 2.0}]
    set least ""
    set k 0
    foreach part [dict get $plan parts] {
        incr k
        if {[dict exists $values peak$k]} {
            set share [expr {($undisturbed * $vdd - [dict get $values peak$k]) / $vdd}]
        } else {
            set share [expr {([dict get $values late$k] - $mid) / $vdd}]
            if {![dict get $part value]} {
                set share [expr {-$share}]
            }
        }
        if {$least eq "" || $share < $least} {
            set least $share
        }
    }
    set floor 1e-3
    if {[passed $plan $vdd $values]} {
        return [expr {max($least, $floor)}]
    }
    expr {min($least, -$floor)}
}

# A search job: a nominal run where the kind needs one and none is given, the
# two ends of the bracket, then narrowing trials. Every step is one transient
# on the same worker.
proc aglet::char::flop::search_job {cell deck vdd search centre {width ""} {nominal ""}} {
    variable bracket
    variable moves
    variable nominal_margin
    if {$width eq ""} {
        set width $bracket
    }
    set pulse [expr {[dict get $search kind] in {clock_high clock_low reset_low}}]
    set low [expr {$centre - $width / 2}]
    if {$pulse} {
        set low [expr {max(0.0, $low)}]
    }
    set high [expr {$low + $width}]
    set reach [expr {$moves * $width}]
    dict set search low [expr {$pulse ? 0.0 : $low - $reach}]

    # the nominal input settles a whole ramp before the margin, however
    # narrow the bracket
    set settled [expr {max($reach, [ramp [dict get $search constrained]])}]
    dict set search nominal [expr {$high + $settled + $nominal_margin}]
    set job [dict create name "[dict get $cell name] [describe $search]" deck $deck \
        next aglet::char::flop::search_step cell $cell vdd $vdd search $search \
        low $low high $high width $width steps 0 moves 0 nominal {}]
    if {[dict get $search kind] eq "removal"} {
        return [trial $job ends_low $low]
    }
    if {$nominal ne ""} {
        dict set job nominal $nominal
        return [trial $job ends_low $low]
    }
    # RESET_B of the nominal run rises long before CLK, where a clock cycle
    # in reset would load D early, and its delay is that of no history
    set plan [plan $cell [dict remove $search history] [dict get $search nominal]]
    lassign [nominal_measures $cell $vdd $plan] measures names
    dict set job phase nominal
    dict set job commands [concat [run_commands $cell $vdd $plan] $measures]
    dict set job measures $names
    return $job
}

proc aglet::char::flop::describe {search} {
    set text [dict get $search kind]
    if {[dict exists $search edge]} {
        append text " [dict get $search edge]"
    }
    if {[history $search] eq "cycle"} {
        append text " after a clock cycle in reset"
    }
    format "%s at slews %.4g and %.4g ns" $text [expr {[dict get $search related] * 1e9}] \
        [expr {[dict get $search constrained] * 1e9}]
}

proc aglet::char::flop::trial {job phase x} {
    set cell [dict get $job cell]
    set vdd [dict get $job vdd]
    set plan [plan $cell [dict get $job search] $x]
    lassign [trial_measures $cell $vdd $plan [dict get $job nominal]] measures names
    dict set job phase $phase
    dict set job x $x
    dict set job plan $plan
    dict set job commands [concat [run_commands $cell $vdd $plan] $measures]
    dict set job measures $names
    dict incr job steps
    return $job
}

# One step of a search: returns {more JOB} or {done RESULT}. Where both ends
# of the bracket pass or both fail, the bracket slides one width toward the
# boundary, reusing the end it leaves; past the allowed moves that is an error.
proc aglet::char::flop::search_step {job values} {
    set vdd [dict get $job vdd]
    switch -- [dict get $job phase] {
        nominal {
            dict for {name value} $values {
                if {$value <= 0} {
                    error "nominal delay $name is $value s"
                }
            }
            dict set job nominal $values
            return [list more [trial $job ends_low [dict get $job low]]]
        }
        ends_low {
            dict set job low_passed [passed [dict get $job plan] $vdd $values]
            dict set job low_margin [margin [dict get $job plan] $vdd $values]
            if {[dict exists $job high_passed]} {
                return [check_ends $job]
            }
            return [list more [trial $job ends_high [dict get $job high]]]
        }
        ends_high {
            dict set job high_passed [passed [dict get $job plan] $vdd $values]
            dict set job high_margin [margin [dict get $job plan] $vdd $values]
            return [check_ends $job]
        }
        interpolate - halve {
            set share [margin [dict get $job plan] $vdd $values]
            set end [expr {$share > 0 ? "high" : "low"}]
            set kept [expr {$end eq "high" ? "low" : "high"}]
            dict set job $end [dict get $job x]
            dict set job ${end}_margin $share
            dict unset job ${end}_weight
            # Illinois: an end kept a second time in a row counts half
            if {[dict get $job moved] eq $end} {
                dict set job ${kept}_weight [expr {[dict exists $job ${kept}_weight] ? [dict get $job ${kept}_weight] / 2.0 : 0.5}]
            }
            dict set job moved $end
            dict lappend job widths [expr {[dict get $job high] - [dict get $job low]}]
        }
        default {
            error "unknown search phase [dict get $job phase]"
        }
    }
    narrow $job
}

proc aglet::char::flop::check_ends {job} {
    variable moves
    set bracket [dict get $job width]
    set low [dict get $job low]
    set high [dict get $job high]
    set low_passed [dict get $job low_passed]
    set high_passed [dict get $job high_passed]
    set shown [format "%.4g to %.4g ns" [expr {$low * 1e9}] [expr {$high * 1e9}]]
    if {$low_passed && !$high_passed} {
        error "the bracket $shown is reversed: the cell works at its low end and fails at its high end"
    }
    if {!$low_passed && $high_passed} {
        set job [dict remove $job low_passed high_passed]
        dict set job moved ""
        dict set job widths [list [expr {$high - $low}]]
        return [narrow $job]
    }
    set where [expr {$low_passed ? "works at both ends" : "fails at both ends"}]
    set floor [dict get $job search low]
    if {[dict get $job moves] >= $moves || ($low_passed && $low <= $floor + 1e-15)} {
        return -code error -errorcode {AGLET NO_BOUNDARY} \
            "no boundary in the bracket $shown after [dict get $job moves] moves: the cell $where"
    }
    dict incr job moves
    if {$low_passed} {
        dict set job high $low
        dict set job high_passed 1
        dict set job high_margin [dict get $job low_margin]
        dict set job low [expr {max($floor, $low - $bracket)}]
        return [list more [trial $job ends_low [dict get $job low]]]
    }
    dict set job low $high
    dict set job low_passed 0
    dict set job low_margin [dict get $job high_margin]
    dict set job high [expr {$high + $bracket}]
    dict unset job high_passed
    list more [trial $job ends_high [dict get $job high]]
}

# The next trial inside the bracket. Where both ends' margins come from Q's
# level at the degraded delay and neither lies within saturated of a rail,
# the trial goes to the zero of the line through them (regula falsi, with the
# Illinois rule's halving of an end kept twice in a row); a zero within the
# resolution of an end moves to 0.9 of the resolution from that end, which
# closes the bracket when the zero was right. Otherwise the trial halves the
# bracket: in removal, whose held Q's peak jumps from its band to the rail
# within a few ps; at a saturated end; and where the bracket has not halved
# over the last two trials, so that every three trials halve it at least.
proc aglet::char::flop::narrow {job} {
    variable resolution
    variable saturated
    set low [dict get $job low]
    set high [dict get $job high]
    if {$high - $low <= $resolution * (1 + 1e-9)} {
        return [list done [dict create value $high steps [dict get $job steps] \
            moves [dict get $job moves] nominal [dict get $job nominal]]]
    }
    if {[dict get $job steps] >= [trial_bound [dict get $job width]]} {
        error [format "no boundary within 1 ps after %d trials: the bracket is %.4g to %.4g ns" \
            [dict get $job steps] [expr {$low * 1e9}] [expr {$high * 1e9}]]
    }
    set middle [expr {($low + $high) / 2.0}]
    set widths [dict get $job widths]
    if {[llength $widths] >= 3 && [lindex $widths end] > [lindex $widths end-2] / 2.0} {
        return [list more [trial $job halve $middle]]
    }
    set below [dict get $job low_margin]
    set above [dict get $job high_margin]
    if {[dict get $job search kind] eq "removal" || -$below >= 0.5 - $saturated || $above >= 0.5 - $saturated} {
        return [list more [trial $job halve $middle]]
    }
    if {[dict exists $job low_weight]} {
        set below [expr {$below * [dict get $job low_weight]}]
    }
    if {[dict exists $job high_weight]} {
        set above [expr {$above * [dict get $job high_weight]}]
    }
    set zero [expr {($low * $above - $high * $below) / ($above - $below)}]
    if {$zero - $low <= $high - $zero} {
        set x [expr {$zero - $low < $resolution ? $low + 0.9 * $resolution : $zero}]
    } else {
        set x [expr {$high - $zero < $resolution ? $high - 0.9 * $resolution : $zero}]
    }
    list more [trial $job interpolate $x]
}

# constraint tables

# The centre of a point's bracket from the points found before it, in the
# order row by row: the first point takes the kind's first centre, a point
# with one found neighbour in its row or column continues that line, and an
# inner point takes the plane through its three found neighbours.
proc aglet::char::flop::predict {found index1 index2 i j first} {
    if {$i == 0 && $j == 0} {
        return $first
    }
    if {$i > 0 && $j > 0} {
        return [expr {[dict get $found [list [expr {$i - 1}] $j]] + [dict get $found [list $i [expr {$j - 1}]]] \
            - [dict get $found [list [expr {$i - 1}] [expr {$j - 1}]]]}]
    }
    if {$i == 0} {
        set index $index2
        set at $j
        set point {0 %d}
    } else {
        set index $index1
        set at $i
        set point {%d 0}
    }
    set last [dict get $found [format $point [expr {$at - 1}]]]
    if {$at == 1} {
        return $last
    }
    set before [dict get $found [format $point [expr {$at - 2}]]]
    set step [expr {[lindex $index $at] - [lindex $index [expr {$at - 1}]]}]
    set span [expr {[lindex $index [expr {$at - 1}]] - [lindex $index [expr {$at - 2}]]}]
    expr {$last + ($last - $before) * $step / $span}
}

# One job for a whole table: its points searched in turn on one worker,
# indices in ns. A pulse table has one index; its second is its first.
proc aglet::char::flop::table_job {cell deck vdd kind edge index1 index2 load {history ""}} {
    variable first_centre
    set points {}
    for {set i 0} {$i < [llength $index1]} {incr i} {
        for {set j 0} {$j < [llength $index2]} {incr j} {
            lappend points [list $i $j]
        }
    }
    set job [dict create kind $kind edge $edge index1 $index1 index2 $index2 load $load \
        points $points found {} steps {} cell $cell deck $deck vdd $vdd \
        first [dict get $first_centre $kind] history $history]
    start_point $job
}

# the bracket of a point by what its centre is predicted from
proc aglet::char::flop::bracket_for {i j} {
    variable bracket
    variable line_bracket
    variable near_bracket
    if {$i > 0 && $j > 0} {
        return $near_bracket
    }
    if {$i + $j >= 2} {
        return $line_bracket
    }
    return $bracket
}

proc aglet::char::flop::start_point {table {wide 0}} {
    set at [dict size [dict get $table found]]
    lassign [lindex [dict get $table points] $at] i j
    set index1 [dict get $table index1]
    set index2 [dict get $table index2]
    set related [expr {[lindex $index1 $i] * 1e-9}]
    set constrained [expr {[dict get $table kind] in {clock_high clock_low reset_low} ? $related : [lindex $index2 $j] * 1e-9}]
    set search [dict create kind [dict get $table kind] related $related constrained $constrained \
        load [dict get $table load]]
    if {[dict get $table edge] ne ""} {
        dict set search edge [dict get $table edge]
    }
    if {[dict get $table history] ne ""} {
        dict set search history [dict get $table history]
    }
    set centre [predict [dict get $table found] [lmap v $index1 {expr {$v * 1e-9}}] \
        [lmap v $index2 {expr {$v * 1e-9}}] $i $j [dict get $table first]]
    set width [expr {$wide ? "" : [bracket_for $i $j]}]

    # The nominal run holds the constrained input long settled, so its
    # delays depend on the related slew alone and serve the whole row.
    set nominal [expr {[dict exists $table nominals $i] ? [dict get $table nominals $i] : ""}]
    set search_job [search_job [dict get $table cell] [dict get $table deck] [dict get $table vdd] $search $centre \
        $width $nominal]
    set job [dict merge $search_job [dict create table $table next aglet::char::flop::table_step]]
    return $job
}

# A point whose narrow bracket finds no boundary within its moves is
# searched once more from the wide bracket.
proc aglet::char::flop::table_step {job values} {
    variable bracket
    set table [dict get $job table]
    set search [dict remove $job table]
    dict set search next aglet::char::flop::search_step
    if {[catch {search_step $search $values} result options]} {
        if {[dict get $options -errorcode] ne {AGLET NO_BOUNDARY} || [dict get $search width] >= $bracket} {
            return -options $options $result
        }
        dict set table retried [dict get $search steps]
        return [list more [start_point $table 1]]
    }
    lassign $result what value
    if {$what eq "more"} {
        return [list more [dict merge $value [dict create table $table next aglet::char::flop::table_step]]]
    }
    set at [dict size [dict get $table found]]
    set point [lindex [dict get $table points] $at]
    dict set table found $point [dict get $value value]
    set retried [expr {[dict exists $table retried] ? [dict get $table retried] : 0}]
    dict lappend table steps [expr {[dict get $value steps] + $retried}]
    dict unset table retried
    if {[dict get $value nominal] ne ""} {
        dict set table nominals [lindex $point 0] [dict get $value nominal]
    }
    if {[dict size [dict get $table found]] < [llength [dict get $table points]]} {
        return [list more [start_point $table]]
    }
    set rows {}
    for {set i 0} {$i < [llength [dict get $table index1]]} {incr i} {
        set row {}
        for {set j 0} {$j < [llength [dict get $table index2]]} {incr j} {
            lappend row [expr {[dict get $table found [list $i $j]] * 1e9}]
        }
        lappend rows $row
    }
    list done [dict create rows $rows steps [dict get $table steps]]
}

# clock-to-Q and clear runs

proc aglet::char::flop::measure_edge {commands_var names_var q vdd name reference after sense} {
    upvar $commands_var commands $names_var names
    set mid [expr {$vdd / 2.0}]
    set low [expr {0.2 * $vdd}]
    set high [expr {0.8 * $vdd}]
    lappend commands "meas tran delay$name trig at=$reference targ v($q) val=$mid $sense=1 td=$after"
    if {$sense eq "rise"} {
        lappend commands "meas tran slew$name trig v($q) val=$low rise=1 td=$after targ v($q) val=$high rise=1 td=$after"
    } else {
        lappend commands "meas tran slew$name trig v($q) val=$high fall=1 td=$after targ v($q) val=$low fall=1 td=$after"
    }
    lappend names delay$name slew$name
}

proc aglet::char::flop::measure_window {commands_var names_var input name from to} {
    upvar $commands_var commands $names_var names
    lappend commands \
        "meas tran supply$name integ i(vvpwr) from=$from to=$to" \
        "meas tran well$name integ i(vvpb) from=$from to=$to" \
        "meas tran input$name integ i(v$input) from=$from to=$to"
    lappend names supply$name well$name input$name
}

# Q rises on one clock edge and falls on the next; the falling clock edge
# between them switches no output. In a flop of two stages a quick edge
# first takes D's 1 into the first stage, and D falls before the rising Q's
# edge, so the last stage rises and falls on the same two edges, q1 falling
# at the first and holding its 0 at the second. Side 1 turns this round for
# such a flop: from q1 0 and Q 1, D rises before the first edge, so Q falls
# as q1 rises, and Q rises on the next edge with q1 holding its 1.
proc aglet::char::flop::clock_job {cell deck vdd slew load {side 0}} {
    variable quick_slew
    lassign [pins $cell] clock data reset
    set q [output_node $cell]
    set c [aglet::char::node $clock]
    set r [ramp $slew]
    set window [window $slew $load]
    if {$side ni [clock_sides $cell]} {
        error "[dict get $cell name] has no clock side state $side"
    }
    set lead {}
    set t1 0.2e-9
    set data_level 1
    set data_edges {}
    set reset_wave [list 0 [list [list 0.05e-9 $quick_slew 1]]]
    if {$side} {
        lassign [prepare_stages [list $clock $data $reset] {0 1}] waves ready
        lassign [dict get $waves $clock] - lead
        lassign [dict get $waves $data] data_level data_edges
        set reset_wave [dict get $waves $reset]
        lappend data_edges [list $ready $quick_slew 1]
        # Q must have settled high under its load before it falls
        set t1 [expr {$ready + 0.6e-9 + 3e4 * $load}]
    } elseif {[depth $cell] > 1} {
        set lead [list [list 0.45e-9 $quick_slew 1] [list 0.95e-9 $quick_slew 0]]
        set t1 1.65e-9
        set data_edges [list [list 1.05e-9 $quick_slew 0]]
    }
    set t2 [expr {$t1 + $window}]
    set quiet [window $slew 0]
    set data_edge [expr {$t2 + $quiet}]
    set t3 [expr {$data_edge + 0.5e-9}]
    set stop [expr {$t3 + $window}]
    if {![llength $data_edges]} {
        set data_edges [list [list $data_edge $quick_slew 0]]
    }
    set waves [dict create \
        $clock [list 0 [concat $lead [list [list $t1 $r 1] [list $t2 $r 0] [list $t3 $r 1]]]] \
        $data [list $data_level $data_edges] \
        $reset $reset_wave]
    set commands [run_commands $cell $vdd [dict create waves $waves stop $stop load $load]]
    set names {}
    lassign [expr {$side ? {fall rise} : {rise fall}}] first second
    measure_edge commands names $q $vdd $first [expr {$t1 + $r / 2}] $t1 $first
    measure_window commands names $c $first $t1 $t2
    measure_window commands names $c clockfall $t2 $data_edge
    measure_edge commands names $q $vdd $second [expr {$t3 + $r / 2}] $t3 $second
    measure_window commands names $c $second $t3 $stop
    lappend commands "meas tran end$first find v($q) at=$t2" "meas tran end$second find v($q) at=$stop"
    lappend names end$first end$second
    set name "[dict get $cell name] $clock->Q slew [format %.4g $slew] s load [format %.4g $load] F"
    if {$side} {
        append name ", Q falling first"
    }
    dict create name $name deck $deck commands $commands measures $names vdd $vdd load $load window $window quiet $quiet
}

# the side states of the clock runs: a flop of two stages takes both orders
# of Q's edges, so that each edge is met with q1 changing and with q1 steady
proc aglet::char::flop::clock_sides {cell} {
    expr {[depth $cell] > 1 ? {0 1} : {0}}
}

# Q set high, CLK left at its side value, then RESET_B falls. The run ends
# with the window, since no figure needs RESET_B to rise again: the input
# runs measure RESET_B's rising energy, with D low and Q held low.
proc aglet::char::flop::clear_job {cell deck vdd slew load clock_level} {
    variable quick_slew
    lassign [pins $cell] clock data reset
    set q [output_node $cell]
    set r [ramp $slew]
    set window [window $slew $load]
    # Q must have settled high under its load before RESET_B falls, at the
    # slowest corner too; each stage before the last takes a clock cycle more
    set clock_edges {}
    set early [expr {1.2e-9 * ([depth $cell] - 1)}]
    for {set rise 0.1e-9} {$rise < $early} {set rise [expr {$rise + 1.2e-9}]} {
        lappend clock_edges [list $rise $quick_slew 1] [list [expr {$rise + 0.5e-9}] $quick_slew 0]
    }
    lappend clock_edges [list [expr {0.1e-9 + $early}] $quick_slew 1]
    if {!$clock_level} {
        lappend clock_edges [list [expr {0.9e-9 + $early}] $quick_slew 0]
    }
    set t1 [expr {1.6e-9 + $early + 3e4 * $load}]
    set t2 [expr {$t1 + $window}]
    set waves [dict create \
        $clock [list 0 $clock_edges] \
        $data [list 1 {}] \
        $reset [list 1 [list [list $t1 $r 0]]]]
    set commands [run_commands $cell $vdd [dict create waves $waves stop $t2 load $load]]
    set names {}
    set n [aglet::char::node $reset]
    measure_edge commands names $q $vdd fall [expr {$t1 + $r / 2}] $t1 fall
    measure_window commands names $n fall $t1 $t2
    lappend commands "meas tran endfall find v($q) at=$t2"
    lappend names endfall
    dict create name "[dict get $cell name] $reset->Q $clock=$clock_level slew [format %.4g $slew] s load [format %.4g $load] F" \
        deck $deck commands $commands measures $names vdd $vdd load $load window $window
}

# energy of a window from the supplies, less leakage, J
proc aglet::char::flop::energy {values name vdd leak window} {
    expr {-$vdd * ([dict get $values supply$name] + [dict get $values well$name]) - $leak * $window}
}

proc aglet::char::flop::settled {job values name target} {
    set vdd [dict get $job vdd]
    set end [dict get $values end$name]
    if {abs($end - $target * $vdd) > $aglet::char::settled_share * $vdd} {
        error "[dict get $job name]: Q at [format %.3f $end] V, not settled, at the end of its $name window"
    }
}

# figures in ns, pJ and pF
proc aglet::char::flop::clock_figures {job values leak} {
    settled $job $values rise 1
    settled $job $values fall 0
    set vdd [dict get $job vdd]
    set window [dict get $job window]
    set load [dict get $job load]
    set figures {}
    foreach edge {rise fall} {
        set delay [dict get $values delay$edge]
        set slew [dict get $values slew$edge]
        if {$delay <= 0 || $slew <= 0} {
            error "[dict get $job name]: delay $delay s and slew $slew s are out of reason"
        }
        set joules [energy $values $edge $vdd $leak $window]
        if {$edge eq "rise"} {
            set joules [expr {$joules - $load * $vdd * $vdd}]
        }
        dict set figures $edge [dict create delay [expr {$delay * 1e9}] slew [expr {$slew * 1e9}] \
            energy [expr {$joules * 1e12}]]
    }
    dict set figures clockrise [expr {-[dict get $values inputrise] / $vdd * 1e12}]
    dict set figures clockfall [expr {[dict get $values inputclockfall] / $vdd * 1e12}]
    dict set figures clockfall_energy [expr {[energy $values clockfall $vdd $leak [dict get $job quiet]] * 1e12}]
    return $figures
}

proc aglet::char::flop::clear_figures {job values leak} {
    settled $job $values fall 0
    set vdd [dict get $job vdd]
    set window [dict get $job window]
    set delay [dict get $values delayfall]
    set slew [dict get $values slewfall]
    if {$delay <= 0 || $slew <= 0} {
        error "[dict get $job name]: delay $delay s and slew $slew s are out of reason"
    }
    dict create fall [dict create delay [expr {$delay * 1e9}] slew [expr {$slew * 1e9}] \
        energy [expr {[energy $values fall $vdd $leak $window] * 1e12}]]
}

# input power

# A pin toggles with Q held: CLK with D equal to Q, D and RESET_B with Q low
# and CLK at its side level.
proc aglet::char::flop::input_job {cell deck vdd pin slew load side} {
    variable quick_slew
    lassign [pins $cell] clock data reset
    set r [ramp $slew]
    set window [window $slew $load]
    set t1 0.4e-9
    if {$pin eq $clock} {
        lassign [prepare [list $clock $data $reset] $side [depth $cell]] waves ready
        set t1 [expr {max($t1, $ready + 0.2e-9)}]
    }
    set t2 [expr {$t1 + $window}]
    set stop [expr {$t2 + $window}]
    if {$pin eq $clock} {
        set waves [add_edges $waves $clock [list [list $t1 $r 1] [list $t2 $r 0]]]
        set held $side
    } elseif {$pin eq $data} {
        set waves [dict create $clock [list $side {}] $data [list 0 [list [list $t1 $r 1] [list $t2 $r 0]]] \
            $reset [list 0 [list [list 0.05e-9 $quick_slew 1]]]]
        set held 0
    } elseif {$pin eq $reset} {
        set waves [dict create $clock [list $side {}] $data [list 0 {}] \
            $reset [list 0 [list [list $t1 $r 1] [list $t2 $r 0]]]]
        set held 0
    } else {
        error "$pin is not an input of the flop"
    }
    set q [output_node $cell]
    set commands [run_commands $cell $vdd [dict create waves $waves stop $stop load $load]]
    set names {}
    set n [aglet::char::node $pin]
    measure_window commands names $n rise $t1 $t2
    measure_window commands names $n fall $t2 $stop
    lappend commands "meas tran qmax max v($q) from=$t1 to=$stop" "meas tran qmin min v($q) from=$t1 to=$stop"
    lappend names qmax qmin
    dict create name "[dict get $cell name] $pin toggling, side $side, slew [format %.4g $slew] s" \
        deck $deck commands $commands measures $names vdd $vdd window $window held $held
}

proc aglet::char::flop::input_figures {job values leak} {
    variable undisturbed
    set vdd [dict get $job vdd]
    set band [expr {$undisturbed * $vdd}]
    if {[dict get $job held] ? [dict get $values qmin] < $vdd - $band : [dict get $values qmax] > $band} {
        error "[dict get $job name]: Q moved while only an input toggled"
    }
    set window [dict get $job window]
    dict create \
        rise [expr {[energy $values rise $vdd $leak $window] * 1e12}] \
        fall [expr {[energy $values fall $vdd $leak $window] * 1e12}] \
        caprise [expr {-[dict get $values inputrise] / $vdd * 1e12}] \
        capfall [expr {[dict get $values inputfall] / $vdd * 1e12}]
}

# leakage by state

# every state of the inputs and Q that the flop can hold: Q is low while the
# clear is asserted. With inner is set, a flop of two stages gives each
# state with its first stage's net at both values.
proc aglet::char::flop::states {cell {inner 0}} {
    lassign [pins $cell] clock data reset
    set output [lindex [dict keys [dict get $cell outputs]] 0]
    set held [list $output]
    if {$inner} {
        set held [concat [through $cell] $held]
    }
    set all {}
    foreach state [aglet::char::states [concat [dict get $cell inputs] $held]] {
        if {[dict get $state $reset] == 0 && 1 in [lmap net $held {dict get $state $net}]} {
            continue
        }
        lappend all $state
    }
    return $all
}

# Leakage by Liberty's when from {state watts} pairs: a state of the pins
# leaks the mean of its inner states.
proc aglet::char::flop::pin_leakage {cell pairs} {
    set sums [dict create]
    foreach pair $pairs {
        lassign $pair state watts
        dict lappend sums [aglet::char::when [pin_state $cell $state]] $watts
    }
    set leakage [dict create]
    dict for {when list} $sums {
        dict set leakage $when [expr {[tcl::mathop::+ {*}$list] / double([llength $list])}]
    }
    return $leakage
}

# a state as Liberty's when names it, from the pins alone
proc aglet::char::flop::pin_state {cell state} {
    set pins [concat [dict get $cell inputs] [dict keys [dict get $cell outputs]]]
    set kept {}
    foreach pin $pins {
        dict set kept $pin [dict get $state $pin]
    }
    return $kept
}

# nets of the subcircuit that are not its ports
proc aglet::char::flop::inner_nets {text name} {
    set ports [aglet::char::subckt_ports $text $name]
    set inside 0
    set nets {}
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\.subckt\\s+$name\\M" $line]} {
            set inside 1
            continue
        }
        if {!$inside} {
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} {
            break
        }
        set words [regexp -all -inline {\S+} $line]
        switch -regexp -- [string toupper [string index [lindex $words 0] 0]] {
            X {set count 4}
            [CR] {set count 2}
            default {continue}
        }
        foreach net [lrange $words 1 $count] {
            if {$net ni $ports && $net ni $nets} {
                lappend nets $net
            }
        }
    }
    if {![llength $nets]} {
        error "subcircuit $name has no inner net"
    }
    return $nets
}

# A transient brings the flop to a state and reads every net at its end.
proc aglet::char::flop::state_job {cell deck vdd state nets} {
    variable quick_slew
    lassign [pins $cell] clock data reset
    set output [lindex [dict keys [dict get $cell outputs]] 0]
    set c [dict get $state $clock]
    set d [dict get $state $data]
    if {[dict get $state $reset] == 0} {
        set waves [dict create $clock [list $c {}] $data [list $d {}] $reset [list 0 {}]]
        set stop 0.5e-9
    } elseif {[depth $cell] > 1} {
        # D leaves the stages' values with the clock at its level, then moves
        # while the first stage's slave holds
        set values [lmap net [concat [through $cell] [list $output]] {dict get $state $net}]
        lassign [prepare_stages [list $clock $data $reset] $values $c] waves ready
        if {$d != [lindex $values 0]} {
            set waves [add_edges $waves $data [list [list [expr {$ready + 0.3e-9}] $quick_slew $d]]]
        }
        set stop [expr {$ready + 1.5e-9}]
    } else {
        set q [dict get $state $output]
        lassign [prepare [list $clock $data $reset] $q] waves ready
        if {$c} {
            set waves [add_edges $waves $clock [list [list [expr {$ready + 0.1e-9}] $quick_slew 1]]]
        }
        if {$d != $q} {
            set waves [add_edges $waves $data [list [list [expr {$ready + 0.3e-9}] $quick_slew $d]]]
        }
        set stop [expr {$ready + 1.5e-9}]
    }
    set plan [dict create waves $waves stop $stop load 0]
    set commands [run_commands $cell $vdd $plan]
    set names {}
    set k 0
    foreach net [concat [list $output] $nets] {
        set path [expr {$net eq $output ? [aglet::char::node $net] : [inner_node $net]}]
        lappend commands "meas tran net$k find v($path) at=$stop"
        lappend names net$k
        incr k
    }
    dict create name "[dict get $cell name] state [aglet::char::when $state]" deck $deck \
        commands $commands measures $names state $state nets [concat [list $output] $nets]
}

# The operating point with the nets of the transient's end as nodesets, so
# that both latches keep their state; a deck of its own a state.
proc aglet::char::flop::leak_job {cell deck vdd state_job values path} {
    set state [dict get $state_job state]
    set output [lindex [dict keys [dict get $cell outputs]] 0]
    set nodesets {}
    set k 0
    foreach net [dict get $state_job nets] {
        set node [expr {$net eq $output ? [aglet::char::node $net] : [inner_node $net]}]
        lappend nodesets "v($node)=[dict get $values net$k]"
        incr k
    }
    set text [aglet::char::slurp $deck]
    regsub {\n\.end\s*$} $text "\n.nodeset [join $nodesets { }]\n.end" text
    aglet::char::spit $path $text
    set commands {}
    foreach pin [dict get $cell inputs] {
        lappend commands {*}[wave_commands $pin $vdd [dict get $state $pin] {} 1e-6]
    }
    lappend commands op \
        "let leak_power = -($vdd*i(vvpwr)+$vdd*i(vvpb))" "print leak_power" \
        "let q_level = v([aglet::char::node $output])" "print q_level"
    set measures {leak_power q_level}
    set k 0
    foreach net [through $cell] {
        lappend commands "let inner_level$k = v([inner_node $net])" "print inner_level$k"
        lappend measures inner_level$k
        incr k
    }
    dict create name "[dict get $cell name] leakage [aglet::char::when $state]" deck [file normalize $path] \
        commands $commands measures $measures state $state vdd $vdd
}

proc aglet::char::flop::leak_figure {job values cell} {
    variable undisturbed
    set output [lindex [dict keys [dict get $cell outputs]] 0]
    set vdd [dict get $job vdd]
    set levels [list $output q_level]
    set k 0
    foreach net [through $cell] {
        lappend levels $net inner_level$k
        incr k
    }
    foreach {net name} $levels {
        set want [expr {[dict get $job state $net] * $vdd}]
        if {abs([dict get $values $name] - $want) > $undisturbed * $vdd} {
            error "[dict get $job name]: the operating point lost the state, $net at [dict get $values $name] V"
        }
    }
    dict get $values leak_power
}

# kit grids

# a flop's indices in the kit's Liberty: the clock-to-Q table, the 2-D
# constraint tables, the pulse-width table and the input power table
proc aglet::char::flop::kit_grids {libtext cellname} {
    set start [string first "cell (\"$cellname\")" $libtext]
    if {$start < 0} {
        error "kit Liberty has no cell $cellname"
    }
    set end [string first "\n    cell (" $libtext [expr {$start + 10}]]
    if {$end < 0} {
        set end [string length $libtext]
    }
    set text [string range $libtext $start $end]
    set grids [dict create clock [aglet::char::kit_grid $text $cellname]]
    foreach {key pattern count} {
        constraint {(?:rise|fall)_constraint \("vio[^"]*"\)} 2
        pulse {(?:rise|fall)_constraint \("constraint_[^"]*"\)} 1
        power {(?:rise|fall)_power \("power_inputs[^"]*"\)} 1
    } {
        if {![regexp -indices $pattern $text at]} {
            error "kit Liberty has no $key table for $cellname"
        }
        set chunk [string range $text [lindex $at 0] [expr {[lindex $at 0] + 600}]]
        set found {}
        for {set i 1} {$i <= $count} {incr i} {
            if {![regexp "index_$i\\(\"(\[^\"\]*)\"\\)" $chunk - values]} {
                error "cannot read index_$i of $cellname's $key table"
            }
            lappend found [lmap value [split $values ,] {aglet::char::key [aglet::char::require_number "kit index of $cellname" [string trim $value]]}]
        }
        dict set grids $key $found
    }
    return $grids
}

# characterisation

# Every flop target at every corner: the states' transients, the leakage
# operating points, then one batch of constraint tables, clock and clear
# points and input toggles, then the points that bends add. targets: dicts of
# id, cell, corner, deck, netlist and grids. Returns a dict of id to the
# figures that library_cell takes, and the number of index points added.
proc aglet::char::flop::characterise {targets run} {
    # states and leakage
    set jobs {}
    set owners {}
    foreach target $targets {
        set cell [dict get $target cell]
        set nets [inner_nets [aglet::char::slurp [dict get $target netlist]] [dict get $cell name]]
        foreach state [states $cell 1] {
            lappend jobs [state_job $cell [dict get $target deck] [dict get $target corner vdd] $state $nets]
            lappend owners $target
        }
    }
    set leak_jobs {}
    set k 0
    foreach job $jobs values [aglet::char::pool::run $jobs] target $owners {
        lappend leak_jobs [leak_job [dict get $target cell] [dict get $target deck] [dict get $target corner vdd] \
            $job $values [file join $run decks leak [incr k].sp]]
    }
    set found [dict create]
    foreach job $leak_jobs values [aglet::char::pool::run $leak_jobs] target $owners {
        set cell [dict get $target cell]
        dict lappend found [dict get $target id] [list [dict get $job state] [leak_figure $job $values $cell]]
    }
    set results [dict create]
    foreach target $targets {
        set id [dict get $target id]
        dict set results $id leakage [pin_leakage [dict get $target cell] [dict get $found $id]]
    }

    # constraint tables first, as they run longest, then every single run
    set jobs {}
    set owners {}
    foreach target $targets {
        set cell [dict get $target cell]
        set deck [dict get $target deck]
        set vdd [dict get $target corner vdd]
        set grids [dict get $target grids]
        lassign [dict get $grids constraint] related constrained
        set load [expr {[lindex [dict get $grids clock] 1 0] * 1e-12}]
        foreach {kind edge history} {
            setup rise {} setup fall {} hold rise {} hold fall {} recovery {} {} recovery {} cycle removal {} {}
        } {
            lappend jobs [table_job $cell $deck $vdd $kind $edge $related $constrained $load $history]
            lappend owners [list [dict get $target id] table [join [concat $kind $edge $history]]]
        }
        set pulse [lindex [dict get $grids pulse] 0]
        foreach kind {clock_high clock_low reset_low} {
            lappend jobs [table_job $cell $deck $vdd $kind {} $pulse [lrange $pulse 0 0] $load]
            lappend owners [list [dict get $target id] table $kind]
        }
    }
    foreach target $targets {
        set cell [dict get $target cell]
        set deck [dict get $target deck]
        set vdd [dict get $target corner vdd]
        set grids [dict get $target grids]
        lassign [dict get $grids clock] index1 index2
        set mean [mean_leakage [dict get $results [dict get $target id] leakage]]
        dict set results [dict get $target id] mean_leakage $mean
        foreach point [aglet::char::first_points $index1 $index2] {
            lassign $point slew load
            foreach side [clock_sides $cell] {
                lappend jobs [clock_job $cell $deck $vdd [expr {$slew * 1e-9}] [expr {$load * 1e-12}] $side]
                lappend owners [list [dict get $target id] clock $point $side]
            }
            foreach level {0 1} {
                lappend jobs [clear_job $cell $deck $vdd [expr {$slew * 1e-9}] [expr {$load * 1e-12}] $level]
                lappend owners [list [dict get $target id] clear $point $level]
            }
        }
        set load [expr {[lindex $index2 0] * 1e-12}]
        foreach pin [dict get $cell inputs] {
            foreach slew [lindex [dict get $grids power] 0] {
                foreach side {0 1} {
                    lappend jobs [input_job $cell $deck $vdd $pin [expr {$slew * 1e-9}] $load $side]
                    lappend owners [list [dict get $target id] input [list $pin $slew] $side]
                }
            }
        }
    }
    set results [gather $jobs $owners [aglet::char::pool::run $jobs] $results]

    # split intervals where the clock and clear tables bend
    set added 0
    set jobs {}
    set owners {}
    foreach target $targets {
        set id [dict get $target id]
        set cell [dict get $target cell]
        set deck [dict get $target deck]
        set vdd [dict get $target corner vdd]
        lassign [dict get $target grids clock] index1 index2
        foreach arc {clock clear} edges {{rise fall} fall} {
            lassign [aglet::char::split_points [dict get $results $id points $arc] $index1 $index2 $edges] new1 new2 wanted
            incr added [expr {[llength $new1] - [llength $index1] + [llength $new2] - [llength $index2]}]
            dict set results $id index $arc [list $new1 $new2]
            foreach point $wanted {
                lassign $point slew load
                if {$arc eq "clock"} {
                    foreach side [clock_sides $cell] {
                        lappend jobs [clock_job $cell $deck $vdd [expr {$slew * 1e-9}] [expr {$load * 1e-12}] $side]
                        lappend owners [list $id clock $point $side]
                    }
                } else {
                    foreach level {0 1} {
                        lappend jobs [clear_job $cell $deck $vdd [expr {$slew * 1e-9}] [expr {$load * 1e-12}] $level]
                        lappend owners [list $id clear $point $level]
                    }
                }
            }
        }
    }
    set results [gather $jobs $owners [aglet::char::pool::run $jobs] $results]
    list $results $added
}

proc aglet::char::flop::mean_leakage {states} {
    set total 0.0
    dict for {when watts} $states {
        set total [expr {$total + $watts}]
    }
    expr {$total / [dict size $states]}
}

# files each run's figures under its target, a point's side states in order
proc aglet::char::flop::gather {jobs owners answers results} {
    set sides [dict create]
    foreach job $jobs owner $owners values $answers {
        lassign $owner id what key side
        switch -- $what {
            table {
                dict set results $id tables $key $values
            }
            clock {
                set figures [clock_figures $job $values [dict get $results $id mean_leakage]]
                dict set sides $id clock $key $side $figures
            }
            clear {
                dict set sides $id clear $key $side [clear_figures $job $values [dict get $results $id mean_leakage]]
            }
            input {
                set figures [input_figures $job $values [dict get $results $id mean_leakage]]
                dict set results $id inputs $key $side $figures
            }
            default {
                error "unknown result kind $what"
            }
        }
    }
    dict for {id arcs} $sides {
        dict for {arc points} $arcs {
            dict for {key levels} $points {
                dict set results $id points $arc $key [lmap side [lsort -integer [dict keys $levels]] {dict get $levels $side}]
            }
        }
    }
    return $results
}

# the greatest of a figure over side states (side -> figures)
proc aglet::char::flop::greatest {sides key} {
    if {![dict size $sides]} {
        error "no side state to choose from"
    }
    set best ""
    dict for {side figures} $sides {
        set value [dict get $figures $key]
        if {$best eq "" || $value > $best} {
            set best $value
        }
    }
    return $best
}

# the worse of two tables of one constraint, point by point: the greater
proc aglet::char::flop::worse {rows other} {
    if {[llength $rows] != [llength $other]} {
        error "tables of [llength $rows] and [llength $other] rows"
    }
    lmap row $rows other_row $other {
        if {[llength $row] != [llength $other_row]} {
            error "rows of [llength $row] and [llength $other_row] values"
        }
        lmap value $row other_value $other_row {expr {max($value, $other_value)}}
    }
}

# The clock-to-Q arc: delay and slew from each point's slower side state,
# with that state's own slew. The energy is side 0's at every point, because
# which side is slower changes between points by fractions of a ps, and
# with it the edge whose energy holds q1's switching.
proc aglet::char::flop::clock_record {clock points index1 index2} {
    set first [dict map {key sides} $points {lrange $sides 0 0}]
    set record [dict create from $clock type rising_edge sense non_unate index1 $index1 index2 $index2]
    foreach edge {rise fall} {
        foreach quantity {delay slew} {
            dict set record ${edge}_$quantity [aglet::char::table_of $points $index1 $index2 $edge $quantity]
        }
        dict set record ${edge}_energy [aglet::char::table_of $first $index1 $index2 $edge energy]
    }
    return $record
}

# the cell as the Liberty writer takes it, from one target's figures
proc aglet::char::flop::library_cell {cell area result grids} {
    lassign [pins $cell] clock data reset
    set output [lindex [dict keys [dict get $cell outputs]] 0]
    set flop [dict get $cell flop]

    set power [dict create]
    dict for {when watts} [dict get $result leakage] {
        dict set power $when [expr {$watts * 1e9}]
    }

    # input capacitance at the slew nearest the stated one, and input power,
    # each the greatest over side states
    set slews [lindex [dict get $grids power] 0]
    set nearest [lindex $slews 0]
    foreach slew $slews {
        if {abs($slew - $aglet::char::capacitance_slew) < abs($nearest - $aglet::char::capacitance_slew)} {
            set nearest $slew
        }
    }
    set inputs [dict create]
    set input_power [dict create]
    foreach pin [dict get $cell inputs] {
        set rise {}
        set fall {}
        foreach slew $slews {
            set sides [dict get $result inputs [list $pin $slew]]
            lappend rise [greatest $sides rise]
            lappend fall [greatest $sides fall]
        }
        dict set input_power $pin [dict create index $slews rise $rise fall $fall]
        set sides [dict get $result inputs [list $pin $nearest]]
        dict set inputs $pin [list [greatest $sides caprise] [greatest $sides capfall]]
    }

    # clock-to-Q and clear
    set arcs {}
    lassign [dict get $result index clock] index1 index2
    lappend arcs [clock_record $clock [dict get $result points clock] $index1 $index2]
    set max_capacitance [lindex $index2 end]
    set max_transition [lindex $index1 end]
    lassign [dict get $result index clear] index1 index2
    set points [dict get $result points clear]
    set record [dict create from $reset type clear sense positive_unate index1 $index1 index2 $index2]
    foreach quantity {delay slew energy} {
        dict set record fall_$quantity [aglet::char::table_of $points $index1 $index2 fall $quantity]
    }
    lappend arcs $record
    set outputs [dict create $output [dict create function [dict get $flop state] arcs $arcs \
        max_capacitance $max_capacitance]]

    # constraints
    lassign [dict get $grids constraint] related constrained
    set tables [dict get $result tables]
    set constraints {}
    foreach {pin type rise fall} [list \
        $data setup_rising {setup rise} {setup fall} \
        $data hold_rising {hold rise} {hold fall} \
        $reset recovery_rising recovery {} \
        $reset removal_rising removal {}] {
        set group [dict create pin $pin related $clock type $type index1 $related index2 $constrained]
        dict set group rise [dict get $tables $rise rows]
        # recovery takes the worse of its two reset histories
        if {$rise eq "recovery"} {
            dict set group rise [worse [dict get $group rise] [dict get $tables "recovery cycle" rows]]
        }
        if {$fall ne ""} {
            dict set group fall [dict get $tables $fall rows]
        }
        lappend constraints $group
    }
    set pulse [lindex [dict get $grids pulse] 0]
    foreach {pin rise fall} [list $clock clock_high clock_low $reset {} reset_low] {
        set group [dict create pin $pin related $pin type min_pulse_width index1 $pulse]
        foreach edge {rise fall} name [list $rise $fall] {
            if {$name ne ""} {
                dict set group $edge [lmap row [dict get $tables $name rows] {lindex $row 0}]
            }
        }
        lappend constraints $group
    }
    set steps {}
    dict for {name table} $tables {
        lappend steps {*}[dict get $table steps]
    }

    dict create name [dict get $cell name] area $area inputs $inputs outputs $outputs leakage $power \
        max_transition $max_transition flop $flop clock $clock input_power $input_power \
        constraints $constraints searches [llength $steps] search_steps [tcl::mathop::+ {*}$steps]
}

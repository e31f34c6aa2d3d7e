package require tcltest 2.5
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. layout sync2r.tcl]

proc terminals {shapes net} {
    lsort -unique [lmap shape [lsearch -all -inline -index 1 -exact $shapes $net] {lindex $shape 6}]
}

test sync2r-1.1 {a joining net is one terminal a stage} -body {
    set shapes [aglet::sync2r::fixed_shapes]
    list [terminals $shapes q1] [terminals $shapes CLK] [terminals $shapes RESET_B]
} -result {{x1 x2} {x1 x2} {x1 x2}}

test sync2r-1.2 {each stage keeps its inner nets apart} -body {
    set shapes [aglet::sync2r::fixed_shapes]
    list [llength [lsearch -all -index 1 -exact $shapes x1_m1]] [llength [lsearch -all -index 1 -exact $shapes x2_m1]] \
        [llength [lsearch -all -index 1 -exact $shapes m1]]
} -match glob -result {[1-9]* [1-9]* 0}

test sync2r-1.3 {the first stage's D and the second's Q are the cell's, and no other D or Q is} -body {
    set shapes [aglet::sync2r::fixed_shapes]
    set xs {}
    foreach net {D Q} {
        set left Inf
        set right -Inf
        foreach shape [lsearch -all -inline -index 1 -exact $shapes $net] {
            set left [expr {min($left, [lindex $shape 2])}]
            set right [expr {max($right, [lindex $shape 4])}]
        }
        lappend xs [expr {$left >= 4.6}] [expr {$right <= 4.6}]
    }
    return $xs
} -result {1 0 0 1}

test sync2r-1.4 {the second floorplan's shapes are shifted by its offset} -body {
    set shapes [aglet::sync2r::fixed_shapes]
    aglet::sync2r::load dffrh
    set first [lindex [lsearch -all -inline -index 1 -exact [aglet::dffr::fixed_shapes] s1] 0]
    set moved [lindex [lsearch -all -inline -index 1 -exact $shapes x1_s1] 0]
    list [format %.3f [expr {[lindex $moved 2] - [lindex $first 2]}]] [expr {[lindex $moved 3] == [lindex $first 3]}]
} -result {4.600 1}

# the area, um2, in which any mcon of the given routes overlaps a pin's li1 square
proc pin_overlap {routes pin} {
    lassign $pin net x y
    set area 0.0
    foreach {route shapes} $routes {
        foreach shape $shapes {
            lassign $shape layer x1 y1 x2 y2
            if {$layer ne "viali"} {
                continue
            }
            set dx [expr {min($x2, $x + 0.085) - max($x1, $x - 0.085)}]
            set dy [expr {min($y2, $y + 0.085) - max($y1, $y - 0.085)}]
            if {$dx > 1e-9 && $dy > 1e-9} {
                set area [expr {$area + $dx * $dy}]
            }
        }
    }
    return $area
}

test sync2r-1.5 {no mcon of the joining routes overlaps a pin's square} -body {
    lmap pin [aglet::sync2r::pins] {pin_overlap $aglet::sync2r::routes $pin}
} -result {0.0 0.0 0.0 0.0}

test sync2r-1.6 {an mcon 5 nm into a pin's square is caught, one that touches it is not} -body {
    set pin {CLK 9.43 3.57}
    list [format %.4f [pin_overlap {CLK {{viali 9.18 3.555 9.35 3.725}}} $pin]] \
        [pin_overlap {CLK {{viali 9.175 3.555 9.345 3.725}}} $pin]
} -result {0.0005 0.0}

test sync2r-1.7 {the router sees each pin square as a place for no mcon} -body {
    lsort [lmap shape [lsearch -all -inline -index 0 -exact [aglet::sync2r::fixed_shapes] mcon_off] {lrange $shape 1 5}]
} -result {{pin_CLK 9.345 3.485 9.515 3.655} {pin_D 6.585 1.105 6.755 1.275} {pin_Q 0.145 2.465 0.315 2.635} {pin_RESET_B 8.425 3.825 8.595 3.995}}

test sync2r-2.1 {pins: D, CLK and RESET_B of the first stage, Q of the second} -body {
    aglet::sync2r::pins
} -result {{CLK 9.43 3.57 1 input} {D 6.67 1.19 2 input} {RESET_B 8.51 3.91 3 input} {Q 0.23 2.55 8 output}}

test sync2r-2.2 {q1's label sits on the second stage's D pad} -body {
    aglet::sync2r::probe
} -result {q1 2.07 1.19}

test sync2r-2.3 {an unknown stage fails} -body {
    aglet::sync2r::stage x3
} -returnCodes error -result {no stage x3}

test sync2r-2.4 {the two floorplans fill the cell's sites exactly} -body {
    set total 0
    foreach {stage floorplan offset joins} $aglet::sync2r::stages {
        aglet::sync2r::load $floorplan
        incr total $aglet::dffr::sites
    }
    list $total $aglet::sync2r::sites
} -result {22 22}

# SYNC2R_X1's constraints, which signoff's arcs check does not simulate:
# at a grid point of both slews, the extracted cell must capture at the
# committed Liberty's value and be disturbed 30% short of it, each judged at
# q1 as the characteriser judges it

set root [file dirname [file dirname [file normalize [info script]]]]
foreach file {char pool arcs tables flop libread} {
    source [file join $root char $file.tcl]
}

# signoff's extraction, made here since the tests run before the cells
proc sync_extracted {} {
    global root
    exec make -s -C $root build/extracted/SYNC2R_X1.spice
    file join $root build extracted SYNC2R_X1.spice
}

# {kind edge type table value} for each constraint at the slews given, ns
proc sync_constraints {libpath slew} {
    set library [aglet::char::libread::parse [aglet::char::slurp $libpath]]
    set cell [aglet::char::libread::child $library cell SYNC2R_X1]
    set found {}
    foreach {kind edge pin type table} {
        setup rise D setup_rising rise_constraint
        setup fall D setup_rising fall_constraint
        hold rise D hold_rising rise_constraint
        hold fall D hold_rising fall_constraint
        recovery {} RESET_B recovery_rising rise_constraint
        removal {} RESET_B removal_rising rise_constraint
    } {
        set group [aglet::char::libread::timing_of $cell $pin $type]
        lappend found [list $kind $edge [aglet::char::libread::at $group $table $slew $slew]]
    }
    return $found
}

# The verdicts at the value and 30% short of it, each constraint a pair of
# passes; a run that cannot be measured fails the check. Recovery works only
# where it works with no clock edge in reset and after a clock cycle in it.
proc sync_verdicts {corner_name slew} {
    global root
    set netlist [sync_extracted]
    set corners [aglet::char::read_corners [file join $root signoff aglet.limits.toml]]
    set corner [dict get $corners $corner_name]
    set vdd [dict get $corner vdd]
    set cell [aglet::char::read_char [file join $root cells SYNC2R_X1 SYNC2R_X1.char]]
    set work [file join $root build test sync2r run_$corner_name]
    file mkdir $work
    set deck [aglet::char::flop::deck $cell $corner $netlist [file join $work deck.sp]]
    set constraints [sync_constraints [file join $root lib aglet__$corner_name.lib] $slew]

    set searches {}
    set jobs {}
    foreach constraint $constraints {
        lassign $constraint kind edge value
        set search [dict create kind $kind related [expr {$slew * 1e-9}] constrained [expr {$slew * 1e-9}] load 1e-15]
        if {$edge ne ""} {
            dict set search edge $edge
        }
        lappend searches $search
        if {$kind eq "removal"} {
            continue
        }
        set plan [aglet::char::flop::plan $cell $search 1e-9]
        lassign [aglet::char::flop::nominal_measures $cell $vdd $plan] measures names
        lappend jobs [dict create name "SYNC2R_X1 nominal $kind $edge" deck $deck \
            commands [concat [aglet::char::flop::run_commands $cell $vdd $plan] $measures] measures $names]
    }
    aglet::char::pool::start 3 $work
    try {
        set nominals [aglet::char::pool::run $jobs]
        set jobs {}
        set plans {}
        lappend nominals {}
        foreach constraint $constraints search $searches nominal $nominals {
            lassign $constraint kind edge value
            set value [expr {$value * 1e-9}]
            set histories [expr {$kind eq "recovery" ? {"" cycle} : {""}}]
            foreach x [list $value [expr {$value - 0.3 * abs($value)}]] {
                set group {}
                foreach history $histories {
                    set plan [aglet::char::flop::plan $cell [dict replace $search history $history] $x]
                    lassign [aglet::char::flop::trial_measures $cell $vdd $plan $nominal] measures names
                    lappend jobs [dict create name "SYNC2R_X1 [join [concat $kind $edge $history]] at [format %.4g $x] s" deck $deck \
                        commands [concat [aglet::char::flop::run_commands $cell $vdd $plan] $measures] measures $names]
                    lappend group $plan
                }
                lappend plans $group
            }
        }
        set answers [aglet::char::pool::run $jobs]
    } finally {
        aglet::char::pool::stop 0
    }
    set verdicts {}
    set k 0
    foreach constraint $constraints {at short} $plans {
        set pair {}
        foreach group [list $at $short] {
            set works 1
            foreach plan $group {
                if {![aglet::char::flop::passed $plan $vdd [lindex $answers $k]]} {
                    set works 0
                }
                incr k
            }
            lappend pair $works
        }
        lassign $constraint kind edge
        lappend verdicts [string trim "$kind $edge"] $pair
    }
    return $verdicts
}

test sync2r-3.1 {tt: every constraint works at its Liberty value and is disturbed 30% short of it} -body {
    sync_verdicts tt_025C_1v80 0.01
} -result {{setup rise} {1 0} {setup fall} {1 0} {hold rise} {1 0} {hold fall} {1 0} recovery {1 0} removal {1 0}}

test sync2r-3.4 {ss: every constraint works at its Liberty value and is disturbed 30% short of it} -body {
    sync_verdicts ss_100C_1v60 0.01
} -result {{setup rise} {1 0} {setup fall} {1 0} {hold rise} {1 0} {hold fall} {1 0} recovery {1 0} removal {1 0}}

# Q's rise with q1 steady through the edge, in a deck of its own: a quick
# clock edge takes D's 1 into the first stage, D stays high, and the measured
# CLK edge of 1.5 ns slew moves q1's 1 to Q under 0.5 fF. Q's rise transition
# must lie within 5% or 2 ps of the committed tt entry.
test sync2r-4.1 {tt: Q's rise transition with D steady through the edge, against the committed entry} -body {
    set netlist [sync_extracted]
    set corners [aglet::char::read_corners [file join $root signoff aglet.limits.toml]]
    set corner [dict get $corners tt_025C_1v80]
    set work [file join $root build test sync2r steady]
    file mkdir $work
    set quick [expr {10e-12 / 0.6}]
    set ramp [expr {1.5e-9 / 0.6}]
    set clock_start 2e-9
    set stop [expr {$clock_start + $ramp + 2e-9}]
    set path [file join $work steady.sp]
    aglet::char::spit $path [join [list "* SYNC2R_X1 clock to Q with q1 steady" [aglet::char::header $corner] \
        ".include $netlist" \
        "xdut clk d reset_b 0 0 vdd vdd q SYNC2R_X1" \
        "vdd vdd 0 1.8" \
        "vd d 0 1.8" \
        "vreset_b reset_b 0 pwl(0 0 0.2n 0 [expr {0.2e-9 + $quick}] 1.8)" \
        "vclk clk 0 pwl(0 0 0.5n 0 [expr {0.5e-9 + $quick}] 1.8 1n 1.8 [expr {1e-9 + $quick}] 0\
            $clock_start 0 [expr {$clock_start + $ramp}] 1.8)" \
        "cq q 0 0.5f" .end] \n]
    aglet::char::pool::start 1 $work
    try {
        set values [lindex [aglet::char::pool::run [list [dict create name "SYNC2R_X1 q1 steady" \
            deck [file normalize $path] \
            commands [list "tran 1p [expr {$stop + 1e-11}] 0 1p" \
                "meas tran q1_before find v(xdut.q1) at=$clock_start" \
                "meas tran q1_after find v(xdut.q1) at=$stop" \
                "meas tran transition trig v(q) val=0.36 rise=1 td=$clock_start targ v(q) val=1.44 rise=1 td=$clock_start"] \
            measures {q1_before q1_after transition}]]] 0]
    } finally {
        aglet::char::pool::stop 0
    }
    if {[dict get $values q1_before] < 1.62 || [dict get $values q1_after] < 1.62} {
        error "q1 did not stay high through the edge"
    }
    set library [aglet::char::libread::parse [aglet::char::slurp [file join $root lib aglet__tt_025C_1v80.lib]]]
    set timing [aglet::char::libread::timing [aglet::char::libread::child $library cell SYNC2R_X1] Q CLK]
    set table [expr {[aglet::char::libread::at $timing rise_transition 1.5 0.0005] * 1e-9}]
    set simulated [dict get $values transition]
    if {abs($table - $simulated) <= max(0.05 * $simulated, 2e-12)} {
        return "within 5% or 2 ps"
    }
    format "table %.2f ps, ngspice %.2f ps" [expr {$table * 1e12}] [expr {$simulated * 1e12}]
} -result {within 5% or 2 ps}

test sync2r-3.2 {a cell the Liberty lacks fails} -body {
    sync_constraints [file join $root tests cases flop no_sync.lib] 0.01
} -returnCodes error -result {Liberty: no cell SYNC2R_X1}

test sync2r-3.3 {a missing Liberty fails} -body {
    sync_constraints [file join $root tests cases flop none.lib] 0.01
} -returnCodes error -match glob -result {*none.lib*}

cleanupTests

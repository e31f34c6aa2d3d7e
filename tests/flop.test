package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
foreach file {char pool arcs tables flop liberty libread} {
    source [file join $root char $file.tcl]
}
set cases [file join $here cases flop]
set dffr [aglet::char::read_char [file join $root cells DFFR_X1 DFFR_X1.char]]

# Answers every step of a search as a cell whose boundary lies at boundary
# (s) would: a trial at or past it passes. sense -1 turns the cell round.
proc drive {job boundary {sense 1} {nominal 1.5e-10}} {
    for {set count 0} {$count < 100} {incr count} {
        if {[dict get $job phase] eq "nominal"} {
            set values {}
            foreach name [dict get $job measures] {
                dict set values $name $nominal
            }
        } else {
            set pass [expr {$sense * ([dict get $job x] - $boundary) >= -1e-18}]
            set values [answers $job $pass]
        }
        lassign [aglet::char::flop::search_step $job $values] what value
        if {$what eq "done"} {
            return $value
        }
        set job $value
    }
    error "the search did not end in 100 steps"
}

# the measures of a trial as a cell that passes or fails would print them
proc answers {job pass} {
    set vdd [dict get $job vdd]
    set parts [dict get $job plan parts]
    set values {}
    foreach name [dict get $job measures] {
        regexp {^([a-z]+)(\d+)$} $name - what k
        set good [expr {[dict get [lindex $parts [expr {$k - 1}]] value] * $vdd}]
        switch -- $what {
            peak {dict set values $name [expr {$pass ? 0.0 : $vdd}]}
            default {dict set values $name [expr {$pass ? $good : $vdd - $good}]}
        }
    }
    return $values
}

proc search {kind {edge rise}} {
    global dffr
    set search [dict create kind $kind related 1e-11 constrained 1e-11 load 5e-16]
    if {$kind in {setup hold}} {
        dict set search edge $edge
    }
    aglet::char::flop::search_job $dffr deck.sp 1.8 $search \
        [dict get $aglet::char::flop::first_centre $kind]
}

# the search

test search-1.1 {the bracket halves to 1 ps in a counted number of steps} -body {
    aglet::char::flop::halvings
} -result 9

test search-1.2 {a boundary inside the first bracket is found within 1 ps, in 2 + 9 trials} -body {
    set found [drive [search setup] 0.1234e-9]
    set error [expr {[dict get $found value] - 0.1234e-9}]
    list [expr {$error >= 0 && $error <= 1e-12}] [dict get $found steps] [dict get $found moves]
} -result {1 11 0}

test search-1.3 {a boundary a bracket above takes one move more} -body {
    set found [drive [search setup] 0.6e-9]
    list [expr {abs([dict get $found value] - 0.6e-9) <= 1e-12}] [dict get $found steps] [dict get $found moves]
} -result {1 12 1}

# the first bracket is -0.15 to 0.35 ns; four moves reach -2.15 and 2.35 ns
test search-1.4 {a boundary just inside the highest bracket is found} -body {
    set found [drive [search setup] 2.3495e-9]
    list [expr {abs([dict get $found value] - 2.3495e-9) <= 1e-12}] [dict get $found steps] [dict get $found moves]
} -result {1 15 4}

test search-1.5 {a boundary just past the highest bracket fails} -body {
    drive [search setup] 2.3505e-9
} -returnCodes error -result {no boundary in the bracket 1.85 to 2.35 ns after 4 moves: the cell fails at both ends}

test search-1.6 {a boundary just inside the lowest bracket is found} -body {
    set found [drive [search setup] -2.1495e-9]
    list [expr {abs([dict get $found value] + 2.1495e-9) <= 1e-12}] [dict get $found moves]
} -result {1 4}

test search-1.7 {a boundary just past the lowest bracket fails} -body {
    drive [search setup] -2.1505e-9
} -returnCodes error -result {no boundary in the bracket -2.15 to -1.65 ns after 4 moves: the cell works at both ends}

test search-1.8 {a cell that works only at short offsets fails} -body {
    drive [search hold fall] 0.0 -1
} -returnCodes error -result {the bracket -0.25 to 0.25 ns is reversed: the cell works at its low end and fails at its high end}

test search-1.9 {a cell that never works does not converge and fails} -body {
    drive [search recovery] 1.0
} -returnCodes error -result {no boundary in the bracket 1.75 to 2.25 ns after 4 moves: the cell fails at both ends}

test search-1.10 {a pulse that works at zero width fails, since the bracket cannot go below it} -body {
    drive [search clock_high] -1e-9
} -returnCodes error -result {no boundary in the bracket 0 to 0.5 ns after 0 moves: the cell works at both ends}

test search-1.11 {removal needs no nominal run, so 2 + 9 trials} -body {
    set found [drive [search removal] 0.2e-9]
    list [expr {abs([dict get $found value] - 0.2e-9) <= 1e-12}] [dict get $found steps]
} -result {1 11}

test search-1.12 {a nominal delay that is not positive fails} -body {
    drive [search setup] 0.1e-9 1 -1e-12
} -returnCodes error -result {nominal delay nominal1 is -1e-12 s}

test search-1.13 {a garbled measure ends the search, never a pass} -setup {
    set job [search setup]
    set aglet::char::pool::pending [list $job]
    set aglet::char::pool::results [list {}]
    set aglet::char::pool::failure ""
} -body {
    list [aglet::char::pool::finish 0 "nominal1 = 1.5e-1O"] $aglet::char::pool::failure
} -result {done {DFFR_X1 setup rise at slews 0.01 and 0.01 ns: measure nominal1 is not a number: 1.5e-1O}}

test search-1.14 {a failed measure ends the search} -setup {
    set job [search setup]
    set aglet::char::pool::pending [list $job]
    set aglet::char::pool::results [list {}]
    set aglet::char::pool::failure ""
} -body {
    aglet::char::pool::finish 0 "Error: measure  nominal1  targ(TARG) : out of interval\nnominal1 = failed"
    set aglet::char::pool::failure
} -match glob -result {DFFR_X1 setup rise at slews 0.01 and 0.01 ns: ngspice: Error: measure*}

test search-1.15 {a search step's own error names the search} -setup {
    set job [search setup]
    set aglet::char::pool::pending [list $job]
    set aglet::char::pool::results [list {}]
    set aglet::char::pool::failure ""
} -body {
    aglet::char::pool::finish 0 "nominal1 = 0"
    set aglet::char::pool::failure
} -result {DFFR_X1 setup rise at slews 0.01 and 0.01 ns: nominal delay nominal1 is 0 s}

# trial timelines

test plan-1.1 {in a hold trial D has settled for the whole of settle before the clock starts, at any offset} -body {
    lassign [aglet::char::flop::pins $dffr] clock data reset
    set search [dict create kind hold edge rise related 1e-11 constrained 1e-11 load 5e-16]
    lmap x {-0.3e-9 0.0 0.3e-9} {
        set plan [aglet::char::flop::plan $dffr $search $x]
        set before [lindex [dict get $plan waves $data] 1 0]
        set clock_start [lindex [dict get $plan waves $clock] 1 end 0]
        expr {$clock_start - ([lindex $before 0] + [lindex $before 1]) >= $aglet::char::flop::settle - 1e-15}
    }
} -result {1 1 1}

test plan-1.2 {a setup trial's timeline grows with its own offset, not the bracket's reach} -body {
    set search [dict create kind setup edge rise related 1e-11 constrained 1e-11 load 5e-16]
    set near [dict get [aglet::char::flop::plan $dffr $search 0.1e-9] stop]
    set far [dict get [aglet::char::flop::plan $dffr $search 0.6e-9] stop]
    format %.4g [expr {($far - $near) * 1e9}]
} -result 0.5

# reset histories of recovery

# the 50% times of a pin's edges in a run's commands, and the level it starts at
proc wave_of {job pin} {
    set command [lsearch -inline -glob [dict get $job commands] "alter @v[string tolower $pin]*"]
    set points [regexp -all -inline {[-0-9.e]+} [lindex [split $command =] 1]]
    set crossings {}
    foreach {t1 v1} [lrange $points 0 end-2] {t2 v2} [lrange $points 2 end] {
        if {$v1 != $v2} {
            lappend crossings [list [expr {($t1 + $t2) / 2}] [expr {$v2 > $v1 ? "rise" : "fall"}]]
        }
    }
    list [lindex $points 1] $crossings
}

proc recovery_search {history} {
    set search [dict create kind recovery related 1e-11 constrained 1e-11 load 5e-16]
    if {$history ne ""} {
        dict set search history $history
    }
    return $search
}

test plan-2.1 {after a clock cycle in reset, CLK is high 2.5 ns and falls 1 ns before the measured edge, at any offset} -body {
    lassign [aglet::char::flop::pins $dffr] clock data reset
    lmap x {-0.3e-9 0.0 0.3e-9} {
        set plan [aglet::char::flop::plan $dffr [recovery_search cycle] $x]
        lassign [dict get $plan waves $clock] initial edges
        lassign $edges rise fall measured
        set reset_start [lindex [dict get $plan waves $reset] 1 0 0]
        list $initial [llength $edges] [lmap edge [list $rise $fall] {lindex $edge 2}] \
            [format %.4g [expr {([lindex $fall 0] - [lindex $rise 0]) * 1e9}]] \
            [format %.4g [expr {([lindex $measured 0] - [lindex $fall 0]) * 1e9}]] \
            [expr {[lindex $fall 0] + [lindex $fall 1] < $reset_start + 0.1e-9 + $x}]
    }
} -result {{0 3 {1 0} 2.5 1 1} {0 3 {1 0} 2.5 1 1} {0 3 {1 0} 2.5 1 1}}

test plan-2.2 {with no history, CLK's one edge is the measured one, and the trial is as it was} -body {
    lassign [aglet::char::flop::pins $dffr] clock data reset
    set plain [aglet::char::flop::plan $dffr [recovery_search ""] 0.1e-9]
    set cycled [aglet::char::flop::plan $dffr [recovery_search cycle] 0.1e-9]
    set shift [expr {[dict get $cycled stop] - [dict get $plain stop]}]
    list [llength [lindex [dict get $plain waves $clock] 1]] [format %.4g [expr {$shift * 1e9}]] \
        [format %.4g [expr {([lindex [dict get $cycled waves $reset] 1 0 0] - [lindex [dict get $plain waves $reset] 1 0 0]) * 1e9}]]
} -result {1 3.5 3.5}

test plan-2.3 {a cycled search's nominal run has no clock cycle in reset} -body {
    lassign [aglet::char::flop::pins $dffr] clock data reset
    set job [aglet::char::flop::search_job $dffr deck.sp 1.8 [recovery_search cycle] 0.0]
    lassign [wave_of $job $clock] - edges
    list [dict get $job phase] [lmap edge $edges {lindex $edge 1}]
} -result {nominal rise}

test plan-2.4 {the search names its history} -body {
    list [aglet::char::flop::describe [recovery_search cycle]] [aglet::char::flop::describe [recovery_search ""]]
} -result {{recovery after a clock cycle in reset at slews 0.01 and 0.01 ns} {recovery at slews 0.01 and 0.01 ns}}

test plan-2.5 {an unknown history fails} -body {
    aglet::char::flop::plan $dffr [recovery_search cycles] 0.0
} -returnCodes error -result {unknown reset history 'cycles'}

test plan-2.6 {a history on another constraint fails} -body {
    aglet::char::flop::plan $dffr [dict create kind removal history cycle related 1e-11 constrained 1e-11 load 5e-16] 0.0
} -returnCodes error -result {a reset history belongs to a recovery search, not removal}

test worse-1.1 {the worse of two recovery tables is the greater entry, in both orders} -body {
    set a {{-0.178 -0.101} {0.212 0.035}}
    set b {{-0.137 -0.084} {0.211 0.036}}
    list [aglet::char::flop::worse $a $b] [aglet::char::flop::worse $b $a]
} -result {{{-0.137 -0.084} {0.212 0.036}} {{-0.137 -0.084} {0.212 0.036}}}

test worse-1.2 {tables of other shapes fail} -body {
    list [catch {aglet::char::flop::worse {{1 2}} {{1 2} {3 4}}} one] $one \
        [catch {aglet::char::flop::worse {{1 2}} {{1 2 3}}} two] $two
} -result {1 {tables of 1 and 2 rows} 1 {rows of 2 and 3 values}}

test deck-1.1 {the flop's deck sets the truncation-error tolerances of its steps} -body {
    set tt [dict get [aglet::char::read_corners [file join $root signoff aglet.limits.toml]] tt_025C_1v80]
    set deck [aglet::char::flop::deck [dict replace $dffr name CELL] $tt [file join $cases netlist.spice] \
        [file join $root build test-flop cell.sp]]
    regexp -line -inline {^\.option chgtol=\S+ trtol=\S+$} [aglet::char::slurp $deck]
} -result {{.option chgtol=1e-17 trtol=1}}

# narrowing on Q's level

# Answers a search as a cell whose Q, at the degraded delay, lies the share
# level(x) of the supply past 50% toward the value it must reach, within the
# rails; Q ends at the rail it reaches.
proc drive_level {job level} {
    for {set count 0} {$count < 100} {incr count} {
        if {[dict get $job phase] eq "nominal"} {
            set values [dict create nominal1 1.5e-10]
        } else {
            set vdd [dict get $job vdd]
            set share [expr {max(-0.5, min(0.5, [apply $level [dict get $job x]]))}]
            set values {}
            set k 0
            foreach part [dict get $job plan parts] {
                incr k
                set sign [expr {[dict get $part value] ? 1 : -1}]
                dict set values late$k [expr {$vdd / 2.0 + $sign * $share * $vdd}]
                set reached [expr {$share >= 0 ? [dict get $part value] : ![dict get $part value]}]
                dict set values end$k [expr {$reached * $vdd}]
            }
        }
        lassign [aglet::char::flop::search_step $job $values] what value
        if {$what eq "done"} {
            return $value
        }
        set job $value
    }
    error "the search did not end in 100 steps"
}

proc near_search {kind {edge rise}} {
    global dffr
    set search [dict create kind $kind related 1e-11 constrained 1e-11 load 5e-16]
    if {$kind in {setup hold}} {
        dict set search edge $edge
    }
    aglet::char::flop::search_job $dffr deck.sp 1.8 $search 0.1e-9 40e-12 {nominal1 1.5e-10}
}

test margin-1.1 {Q's distance past 50% toward its value, for either value} -body {
    set rise [dict create parts [list [dict create value 1 reference 1e-9 end 2e-9]]]
    set fall [dict create parts [list [dict create value 0 reference 1e-9 end 2e-9]]]
    list [format %.4f [aglet::char::flop::margin $rise 1.8 {late1 1.26 end1 1.8}]] \
        [format %.4f [aglet::char::flop::margin $fall 1.8 {late1 1.26 end1 0}]]
} -result {0.2000 -0.2000}

test margin-1.2 {the least of two parts, in both orders} -body {
    set plan [dict create parts [list [dict create value 1 reference 1e-9 end 2e-9] \
        [dict create value 0 reference 3e-9 end 4e-9]]]
    list [format %.4f [aglet::char::flop::margin $plan 1.8 {late1 1.26 end1 1.8 late2 0.72 end2 0}]] \
        [format %.4f [aglet::char::flop::margin $plan 1.8 {late1 0.99 end1 1.8 late2 0.36 end2 0}]]
} -result {0.1000 0.0500}

test margin-1.3 {a held Q's distance under its band} -body {
    set plan [dict create parts [list [dict create value 0 reference 1e-9 end 2e-9 from 0.5e-9]]]
    list [format %.4f [aglet::char::flop::margin $plan 1.8 {peak1 0.09 end1 0}]] \
        [format %.4f [aglet::char::flop::margin $plan 1.8 {peak1 0.27 end1 0}]]
} -result {0.0500 -0.0500}

test margin-1.4 {Q past 50% in time but off its rail at the end fails by the least share} -body {
    set plan [dict create parts [list [dict create value 1 reference 1e-9 end 2e-9]]]
    aglet::char::flop::margin $plan 1.8 {late1 1.26 end1 1.0}
} -result -0.001

test margin-1.5 {Q at exactly 50% passes by the least share} -body {
    set plan [dict create parts [list [dict create value 1 reference 1e-9 end 2e-9]]]
    aglet::char::flop::margin $plan 1.8 {late1 0.9 end1 1.8}
} -result 0.001

test narrow-1.1 {Q's level a line of the offset: found in 2 + 2 trials, the zero and one across it} -body {
    set found [drive_level [near_search setup] {x {expr {($x - 0.1037e-9) * 1.5e10}}}]
    set error [expr {[dict get $found value] - 0.1037e-9}]
    list [expr {$error >= 0 && $error <= 1e-12}] [dict get $found steps]
} -result {1 4}

test narrow-1.2 {a curved level is found within 1 ps in fewer trials than halving takes} -body {
    set found [drive_level [near_search hold fall] {x {expr {0.5 * tanh(($x - 0.1093e-9) * 4e10)}}}]
    set error [expr {[dict get $found value] - 0.1093e-9}]
    list [expr {$error >= 0 && $error <= 1e-12}] [expr {[dict get $found steps] < 2 + [aglet::char::flop::halvings 40e-12]}]
} -result {1 1}

test narrow-1.3 {a level that misleads the line is still found within the bound, by halving} -body {
    # far past the boundary on the failing side the level says it is close
    set found [drive_level [near_search setup] {x {expr {$x >= 0.1137e-9 ? 0.39 : -0.001}}}]
    set error [expr {[dict get $found value] - 0.1137e-9}]
    list [expr {$error >= 0 && $error <= 1e-12}] [expr {[dict get $found steps] <= [aglet::char::flop::trial_bound 40e-12]}] \
        [expr {[dict get $found steps] > 2 + [aglet::char::flop::halvings 40e-12]}]
} -result {1 1 1}

test narrow-1.4 {the bound is the ends, the moves and three trials a halving} -body {
    list [aglet::char::flop::trial_bound 40e-12] [aglet::char::flop::trial_bound]
} -result {24 33}

test narrow-1.5 {a search at its bound with the bracket still open fails} -body {
    set job [near_search setup]
    dict set job low 0.1e-9
    dict set job high 0.11e-9
    dict set job steps [aglet::char::flop::trial_bound 40e-12]
    aglet::char::flop::narrow $job
} -returnCodes error -result {no boundary within 1 ps after 24 trials: the bracket is 0.1 to 0.11 ns}

test narrow-1.6 {a saturated end halves the bracket} -body {
    set job [near_search setup]
    foreach {key value} {low 0.08e-9 high 0.12e-9 low_margin -0.45 high_margin 0.2 moved "" steps 2} {
        dict set job $key $value
    }
    dict set job widths [list 40e-12]
    lassign [aglet::char::flop::narrow $job] what next
    list [dict get $next phase] [format %.4g [dict get $next x]]
} -result {halve 1e-10}

test narrow-1.7 {removal, whose Q is held, always halves} -body {
    set job [aglet::char::flop::search_job $dffr deck.sp 1.8 \
        [dict create kind removal related 1e-11 constrained 1e-11 load 5e-16] 0.1e-9 40e-12]
    foreach {key value} {low 0.08e-9 high 0.12e-9 low_margin -0.01 high_margin 0.01 moved "" steps 2} {
        dict set job $key $value
    }
    dict set job widths [list 40e-12]
    lassign [aglet::char::flop::narrow $job] what next
    list [dict get $next phase] [format %.4g [dict get $next x]]
} -result {halve 1e-10}

test narrow-1.8 {the zero within 1 ps of an end moves 0.9 ps from it, at either end} -body {
    set job [near_search setup]
    foreach {key value} {low 0.08e-9 high 0.12e-9 moved "" steps 2} {
        dict set job $key $value
    }
    dict set job widths [list 40e-12]
    set near_low [dict merge $job {low_margin -0.001 high_margin 0.2}]
    set near_high [dict merge $job {low_margin -0.2 high_margin 0.001}]
    lmap one [list $near_low $near_high] {
        format %.4g [dict get [lindex [aglet::char::flop::narrow $one] 1] x]
    }
} -result {8.09e-11 1.191e-10}

# narrower brackets

test bracket-1.1 {the first point and its two neighbours take the wide bracket} -body {
    lmap point {{0 0} {0 1} {1 0}} {aglet::char::flop::bracket_for {*}$point}
} -result {0.5e-9 0.5e-9 0.5e-9}

test bracket-1.2 {a line of two points gives 0.2 ns, a plane of three 40 ps} -body {
    lmap point {{0 2} {2 0} {1 1} {2 2}} {aglet::char::flop::bracket_for {*}$point}
} -result {0.2e-9 0.2e-9 40e-12 40e-12}

test bracket-1.3 {40 ps halves to 1 ps in 6 steps} -body {
    aglet::char::flop::halvings 40e-12
} -result 6

test search-2.1 {a boundary inside a 40 ps bracket is found within 1 ps in 2 + 6 trials} -body {
    set job [aglet::char::flop::search_job $dffr deck.sp 1.8 \
        [dict create kind setup edge rise related 1e-11 constrained 1e-11 load 5e-16] 0.1e-9 40e-12]
    set found [drive $job 0.1137e-9]
    set error [expr {[dict get $found value] - 0.1137e-9}]
    list [expr {$error >= 0 && $error <= 1e-12}] [dict get $found steps] [dict get $found moves]
} -result {1 8 0}

test search-2.2 {a 40 ps bracket slides by its own width} -body {
    set job [aglet::char::flop::search_job $dffr deck.sp 1.8 \
        [dict create kind setup edge rise related 1e-11 constrained 1e-11 load 5e-16] 0.1e-9 40e-12]
    set found [drive $job 0.155e-9]
    list [expr {abs([dict get $found value] - 0.155e-9) <= 1e-12}] [dict get $found moves]
} -result {1 1}

test search-2.3 {past four moves of 40 ps the search gives up with its own error code} -body {
    set job [aglet::char::flop::search_job $dffr deck.sp 1.8 \
        [dict create kind setup edge rise related 1e-11 constrained 1e-11 load 5e-16] 0.1e-9 40e-12]
    catch {drive $job 0.3e-9} message options
    list [dict get $options -errorcode] $message
} -result {{AGLET NO_BOUNDARY} {no boundary in the bracket 0.24 to 0.28 ns after 4 moves: the cell fails at both ends}}

test search-2.4 {a given nominal skips the nominal run} -body {
    set job [aglet::char::flop::search_job $dffr deck.sp 1.8 \
        [dict create kind setup edge rise related 1e-11 constrained 1e-11 load 5e-16] 0.1e-9 "" {nominal1 1.5e-10}]
    list [dict get $job phase] [dict get $job nominal]
} -result {ends_low {nominal1 1.5e-10}}

test search-2.5 {the nominal input settles a whole ramp before its margin} -body {
    set job [aglet::char::flop::search_job $dffr deck.sp 1.8 \
        [dict create kind setup edge rise related 1e-11 constrained 1.5e-9 load 5e-16] 0.1e-9 40e-12]
    set ramp [aglet::char::flop::ramp 1.5e-9]
    expr {abs([dict get $job search nominal] - (0.12e-9 + $ramp + $aglet::char::flop::nominal_margin)) < 1e-15}
} -result 1

# Answers a whole table's searches as a cell whose boundaries lie at the
# given times, one a point in the table's order.
proc drive_table {job boundaries} {
    for {set count 0} {$count < 300} {incr count} {
        if {[dict get $job phase] eq "nominal"} {
            set values {}
            foreach name [dict get $job measures] {
                dict set values $name 1.5e-10
            }
        } else {
            set boundary [lindex $boundaries [dict size [dict get $job table found]]]
            set values [answers $job [expr {[dict get $job x] - $boundary >= -1e-18}]]
        }
        lassign [[dict get $job next] $job $values] what value
        if {$what eq "done"} {
            return $value
        }
        set job $value
    }
    error "the table did not end in 300 steps"
}

test table-1.1 {a point the line misses is searched again from the wide bracket, its trials counted together} -body {
    set job [aglet::char::flop::table_job $dffr deck.sp 1.8 clock_high {} {0.01 0.5 1.5} {0.01} 5e-16]
    set done [drive_table $job {0.2e-9 0.3e-9 1.6e-9}]
    set found [lmap row [dict get $done rows] boundary {0.2 0.3 1.6} {
        expr {[lindex $row 0] - $boundary >= 0 && [lindex $row 0] - $boundary <= 1e-3}
    }]
    list $found [dict get $done steps]
} -result {{1 1 1} {11 11 19}}

test table-1.2 {a row's later points reuse its nominal run} -body {
    set job [aglet::char::flop::table_job $dffr deck.sp 1.8 setup rise {0.01 0.5} {0.01 0.5} 5e-16]
    set nominals 0
    set boundaries {0.1e-9 0.12e-9 0.09e-9 0.11e-9}
    for {set count 0} {$count < 300} {incr count} {
        if {[dict get $job phase] eq "nominal"} {
            incr nominals
            set values [dict create nominal1 1.5e-10]
        } else {
            set boundary [lindex $boundaries [dict size [dict get $job table found]]]
            set values [answers $job [expr {[dict get $job x] - $boundary >= -1e-18}]]
        }
        lassign [[dict get $job next] $job $values] what job
        if {$what eq "done"} {
            break
        }
    }
    set nominals
} -result 2

# the trial's verdict, just past each band
proc verdict {values} {
    set plan [dict create parts [list [dict create value 1 reference 1e-9 end 2e-9]]]
    aglet::char::flop::passed $plan 1.8 $values
}

test passed-1.1 {Q high at the end and past 50% when the delay is degraded passes} -body {
    verdict {late1 0.901 end1 1.62}
} -result 1

test passed-1.2 {Q 1 mV under 50% at the degraded delay fails} -body {
    verdict {late1 0.899 end1 1.8}
} -result 0

test passed-1.3 {Q 1 mV outside the band at the end fails} -body {
    verdict {late1 1.8 end1 1.619}
} -result 0

test passed-1.4 {a peak 1 mV over the band disturbs a held Q} -body {
    set plan [dict create parts [list [dict create value 0 reference 1e-9 end 2e-9 from 0.5e-9]]]
    list [aglet::char::flop::passed $plan 1.8 {peak1 0.179 end1 0}] \
        [aglet::char::flop::passed $plan 1.8 {peak1 0.181 end1 0}]
} -result {1 0}

# bracket centres

set index {1e-11 5e-10 1.5e-9}

test predict-1.1 {the first point takes the first centre} -body {
    aglet::char::flop::predict {} $index $index 0 0 1e-10
} -result 1e-10

test predict-1.2 {the second point of a row takes the first} -body {
    aglet::char::flop::predict {{0 0} 1e-10} $index $index 0 1 0
} -result 1e-10

test predict-1.3 {the third point of a row continues the line} -body {
    format %.6g [aglet::char::flop::predict {{0 0} 1e-10 {0 1} 2e-10} $index $index 0 2 0]
} -result 4.04082e-10

test predict-1.4 {the third point of a column continues the line} -body {
    format %.6g [aglet::char::flop::predict {{0 0} 1e-10 {1 0} 0.5e-10} $index $index 2 0 0]
} -result -5.20408e-11

test predict-1.5 {an inner point takes the plane of its neighbours} -body {
    format %.6g [aglet::char::flop::predict {{0 0} 1e-10 {0 1} 2e-10 {1 0} 0.5e-10} $index $index 1 1 0]
} -result 1.5e-10

# waves

test wave-1.1 {a pulse wider than its ramps is a trapezoid} -body {
    aglet::char::flop::pulse 1.0 0.8 0.5 0 1
} -result {{1.0 0.5 1} {1.8 0.5 0}}

# the triangle's 50% points must lie the width apart, each on a full-slope ramp
test wave-1.2 {a pulse narrower than its ramps is a triangle with its 50% points the width apart} -body {
    lassign [aglet::char::flop::pulse 0.0 0.2 0.5 0 1] up down
    lassign $up start1 ramp1 apex
    lassign $down start2 ramp2 level
    set first [expr {$start1 + 0.5 / $apex * $ramp1}]
    set second [expr {$start2 + ($apex - 0.5) / $apex * $ramp2}]
    list [format %.4f $first] [format %.4f $second] [format %.4f [expr {$apex / $ramp1}]] $level
} -result {0.2500 0.4500 2.0000 0}

test wave-1.3 {an edge that starts before the last one ends fails} -body {
    aglet::char::flop::wave_commands CLK 1.8 0 {{1e-9 5e-10 1} {1.2e-9 1e-11 0}} 5e-9
} -returnCodes error -result {CLK: edge 2 starts at 1.2 ns, before the last one ends at 1.5 ns}

test wave-1.4 {seven edges make one source of sixteen points, each edge a straight ramp} -body {
    set edges {}
    for {set k 0} {$k < 7} {incr k} {
        lappend edges [list [expr {($k + 1) * 1e-9}] 1e-11 [expr {($k + 1) % 2}]]
    }
    set command [lindex [aglet::char::flop::wave_commands D 1.8 0 $edges 8e-9] 0]
    regexp {^alter @vd\[pwl\] = \[ (.*) \]$} $command - points
    list [expr {[llength $points] / 2}] [lrange $points 0 5] [format %.4g [lindex $points end-1]] [lindex $points end]
} -result {16 {0 0.0 1e-9 0.0 1.01e-9 1.8} 9e-09 1.8}

test wave-1.5 {the last level holds past the run} -body {
    aglet::char::flop::wave_commands D 1.8 0 {{1e-9 1e-11 1}} 5e-9
} -result {{alter @vd[pwl] = [ 0 0.0 1e-9 0.0 1.01e-9 1.8 6e-9 1.8 ]}}

test wave-1.6 {a wave with no edge holds its first level} -body {
    aglet::char::flop::wave_commands RESET_B 1.6 1 {} 2e-9
} -match glob -result {{alter @vreset_b\[pwl\] = \[ 0 1.6 3.0*e-9 1.6 \]}}

# states and nets

test states-1.1 {twelve states, none with Q high under the clear} -body {
    set states [aglet::char::flop::states $dffr]
    list [llength $states] [llength [lsearch -all -inline $states {*RESET_B 0 Q 1}]]
} -result {12 0}

test states-1.2 {SYNC2R_X1's states with q1: none with q1 or Q high under the clear} -body {
    set sync [aglet::char::read_char [file join $root cells SYNC2R_X1 SYNC2R_X1.char]]
    set states [aglet::char::flop::states $sync 1]
    list [llength $states] [llength [lsearch -all -inline $states {*RESET_B 0 q1 1*}]] \
        [llength [aglet::char::flop::states $sync]] [lindex $states end]
} -result {20 0 12 {CLK 1 D 1 RESET_B 1 q1 1 Q 1}}

test states-1.3 {a state's pins leave q1 out} -body {
    set sync [aglet::char::read_char [file join $root cells SYNC2R_X1 SYNC2R_X1.char]]
    aglet::char::flop::pin_state $sync {CLK 1 D 0 RESET_B 1 q1 0 Q 1}
} -result {CLK 1 D 0 RESET_B 1 Q 1}

test states-1.4 {a pin state leaks the mean over q1, in either order; a one-stage state keeps its own} -body {
    set sync [aglet::char::read_char [file join $root cells SYNC2R_X1 SYNC2R_X1.char]]
    list [aglet::char::flop::pin_leakage $sync {{{CLK 1 D 0 RESET_B 1 q1 0 Q 1} 1e-9} {{CLK 1 D 0 RESET_B 1 q1 1 Q 1} 3e-9}}] \
        [aglet::char::flop::pin_leakage $sync {{{CLK 1 D 0 RESET_B 1 q1 1 Q 1} 3e-9} {{CLK 1 D 0 RESET_B 1 q1 0 Q 1} 1e-9}}] \
        [aglet::char::flop::pin_leakage $dffr {{{CLK 1 D 0 RESET_B 1 Q 1} 1e-9} {{CLK 0 D 0 RESET_B 1 Q 1} 2e-9}}]
} -result {{CLK&!D&RESET_B&Q 2e-9} {CLK&!D&RESET_B&Q 2e-9} {CLK&!D&RESET_B&Q 1e-9 !CLK&!D&RESET_B&Q 2e-9}}

# two stages set up: q1 at the first value, Q at the second
proc stage_waves {values high} {
    lassign [aglet::char::flop::prepare_stages {CLK D RESET_B} $values $high] waves ready
    set out {}
    foreach pin {CLK D} {
        lassign [dict get $waves $pin] initial edges
        lappend out [list $initial [lmap edge $edges {lmap value $edge {format %.3g $value}}]]
    }
    lappend out [format %.3g $ready]
}

test prepare-2.1 {q1 0 and Q 1: D leads the first edge at 1 and falls before the second} -body {
    stage_waves {0 1} 0
} -result {{0 {{4.5e-10 1e-11 1} {9.5e-10 1e-11 0} {1.65e-09 1e-11 1} {2.15e-09 1e-11 0}}} {1 {{1.05e-09 1e-11 0}}} 2.8e-09}

test prepare-2.2 {q1 1 and Q 0, CLK left high} -body {
    stage_waves {1 0} 1
} -result {{0 {{4.5e-10 1e-11 1} {9.5e-10 1e-11 0} {1.65e-09 1e-11 1}}} {0 {{1.05e-09 1e-11 1}}} 2.8e-09}

test prepare-2.3 {both stages low with CLK low take the reset alone} -body {
    stage_waves {0 0} 0
} -result {{0 {}} {0 {}} 2e-10}

test prepare-2.4 {a one-stage flop keeps its own set-up, whatever the depth argument's default} -body {
    list [aglet::char::flop::prepare {CLK D RESET_B} 1] [aglet::char::flop::prepare {CLK D RESET_B} 1 1]
} -match glob -result {{* 1.2e-9} {* 1.2e-9}}

# clock runs of a flop of two stages

set sync [aglet::char::read_char [file join $root cells SYNC2R_X1 SYNC2R_X1.char]]

test clock-2.1 {a flop of two stages has two clock side states, a one-stage flop one} -body {
    list [aglet::char::flop::clock_sides $sync] [aglet::char::flop::clock_sides $dffr] \
        [catch {aglet::char::flop::clock_job $dffr deck.sp 1.8 1e-11 5e-16 1} message] $message
} -result {{0 1} 0 1 {DFFR_X1 has no clock side state 1}}

test clock-2.2 {side 0: D falls before the first measured edge, so q1 falls as Q rises, and holds 0 at Q's fall} -body {
    set job [aglet::char::flop::clock_job $sync deck.sp 1.8 1e-11 5e-16 0]
    lassign [wave_of $job CLK] - clock
    lassign [wave_of $job D] level data
    set measured [lindex $clock end-2 0]
    list $level [lmap edge $data {lindex $edge 1}] [lmap edge $clock {lindex $edge 1}] \
        [expr {$measured - [lindex $data end 0] >= 0.5e-9}] \
        [lindex [dict get $job measures] 0] [lindex [dict get $job measures] 8]
} -result {1.8 fall {rise fall rise fall rise} 1 delayrise delayfall}

test clock-2.3 {side 1: from q1 0 and Q 1, D rises before the first measured edge and stays high} -body {
    set job [aglet::char::flop::clock_job $sync deck.sp 1.8 1e-11 5e-16 1]
    lassign [wave_of $job CLK] - clock
    lassign [wave_of $job D] level data
    set measured [lindex $clock end-2 0]
    list $level [lmap edge $data {lindex $edge 1}] [lmap edge $clock {lindex $edge 1}] \
        [expr {$measured - [lindex $data end 0] >= 0.5e-9}] \
        [lindex [dict get $job measures] 0] [lindex [dict get $job measures] 8] [string match "*Q falling first" [dict get $job name]]
} -result {1.8 {fall rise} {rise fall rise fall rise fall rise} 1 delayfall delayrise 1}

# figures of a clock run whose Q edges take the given delays, s
proc clock_values {rise fall} {
    set values [dict create delayrise $rise slewrise 3e-11 delayfall $fall slewfall 2e-11 endrise 1.8 endfall 0.0]
    foreach name {rise clockfall fall} {
        dict set values supply$name -5e-14
        dict set values well$name 0.0
        dict set values input$name 1e-14
    }
    return $values
}

test clock-2.4 {a point files its side states in order, whichever run comes back first, and the table takes the slower} -body {
    set jobs [lmap side {1 0} {aglet::char::flop::clock_job $sync deck.sp 1.8 1e-11 5e-16 $side}]
    set owners {{S clock {0.01 0.0005} 1} {S clock {0.01 0.0005} 0}}
    set answers [list [clock_values 3.55e-10 3.24e-10] [clock_values 3.52e-10 3.26e-10]]
    set results [aglet::char::flop::gather $jobs $owners $answers {S {mean_leakage 0.0}}]
    set sides [dict get $results S points clock {0.01 0.0005}]
    set points [dict create {0.01 0.0005} $sides]
    list [lmap side $sides {format %.3f [dict get $side rise delay]}] \
        [format %.3f [aglet::char::table_of $points 0.01 0.0005 rise delay]] \
        [format %.3f [aglet::char::table_of $points 0.01 0.0005 fall delay]]
} -result {{0.352 0.355} 0.355 0.326}

test clock-2.5 {the arc's delay and slew come from the slower side, in either order, and its energy from side 0} -body {
    set fast {rise {delay 0.352 slew 0.0373 energy 0.0886} fall {delay 0.3238 slew 0.0323 energy 0.0500}}
    set slow {rise {delay 0.355 slew 0.0397 energy 0.0523} fall {delay 0.3242 slew 0.0316 energy 0.0879}}
    lmap sides [list [list $fast $slow] [list $slow $fast]] {
        set record [aglet::char::flop::clock_record CLK [dict create {0.01 0.0005} $sides] 0.01 0.0005]
        lmap key {rise_delay rise_slew rise_energy fall_delay fall_slew fall_energy} {dict get $record $key}
    }
} -result {{0.355 0.0397 0.0886 0.3242 0.0316 0.0500} {0.355 0.0397 0.0523 0.3242 0.0316 0.0879}}

test nets-1.1 {the inner nets are the nets that are not ports} -body {
    aglet::char::flop::inner_nets [aglet::char::slurp [file join $cases netlist.spice]] CELL
} -result {cn m1}

test nets-1.2 {a subcircuit with no inner net fails} -body {
    aglet::char::flop::inner_nets ".subckt CELL A Y\nX0 Y A A A nfet\n.ends CELL" CELL
} -returnCodes error -result {subcircuit CELL has no inner net}

# cell descriptions

test flopchar-1.1 {DFFR_X1's description is read} -body {
    dict get $dffr flop
} -result {state IQ through {} clocked_on CLK next_state D clear !RESET_B reset RESET_B}

test flopchar-2.1 {SYNC2R_X1's description: two stages, the first at q1} -body {
    set sync [aglet::char::read_char [file join $root cells SYNC2R_X1 SYNC2R_X1.char]]
    list [dict get $sync flop through] [aglet::char::flop_stages [dict get $sync flop]] \
        [aglet::char::flop::depth $sync] [aglet::char::flop::first_node $sync] [aglet::char::flop::output_node $sync]
} -result {q1 {{IQ1 D q1} {IQ IQ1 {}}} 2 xdut.q1 q}

test flopchar-2.2 {a one-stage flop's first node is its output} -body {
    list [aglet::char::flop_stages [dict get $dffr flop]] [aglet::char::flop::first_node $dffr]
} -result {{{IQ D {}}} q}

foreach {name case message} {
    1.2 active_high_clear.char {*the clear must be an active-low pin, as !PIN: RESET}
    1.3 no_clear.char {*flop IQ: no -clear}
    1.4 flop_arc.char {*a flop cell's arcs follow from its flop line; it takes no arc line}
    1.5 not_state.char {*output Q: a flop cell's output is its state IQ, not 'D'}
    1.6 shared_pin.char {*flop IQ: clock, data and clear must be three pins}
    1.7 unknown_clock.char {*flop IQ: CK is not an input}
    1.8 sync_two_nets.char {*flop IQ: one inner stage at most, not 2}
    1.9 sync_upper_net.char {*flop IQ: an inner net is named in lower case: 'Q1'}
    1.10 sync_clash.char {*flop IQ1: the stage at q1 would share the state's name}
} {
    test flopchar-$name "a bad description fails: $case" -body {
        aglet::char::read_char [file join $cases $case]
    } -returnCodes error -match glob -result $message
}

# the kit's grids

test grids-1.1 {dfrtp_1's grids in the kit's tt Liberty} -body {
    set text [aglet::char::slurp [aglet::char::kit_liberty tt_025C_1v80]]
    set grids [aglet::char::flop::kit_grids $text sky130_fd_sc_hd__dfrtp_1]
    list [lmap index [dict get $grids clock] {llength $index}] [dict get $grids constraint] \
        [dict get $grids pulse] [llength [lindex [dict get $grids power] 0]]
} -result {{7 7} {{0.01 0.5 1.5} {0.01 0.5 1.5}} {{0.01 0.5 1.5}} 7}

test grids-1.2 {a cell that the kit lacks fails} -body {
    aglet::char::flop::kit_grids "library (x) {\n    cell (\"other\") {\n    }\n}" sky130_fd_sc_hd__dfrtp_1
} -returnCodes error -result {kit Liberty has no cell sky130_fd_sc_hd__dfrtp_1}

# the greatest over side states

test greatest-1.1 {the greater of two sides, in both orders} -body {
    list [aglet::char::flop::greatest {0 {rise 2.0} 1 {rise 3.0}} rise] \
        [aglet::char::flop::greatest {0 {rise 3.0} 1 {rise 2.0}} rise]
} -result {3.0 3.0}

# Liberty

proc flop_cell {rise} {
    dict create name F area 25.0 inputs {CLK {1e-3 1e-3} D {1e-3 1e-3} RESET_B {2e-3 2e-3}} \
        outputs {} leakage {!CLK 1.0} max_transition 1.5 \
        flop {state IQ clocked_on CLK next_state D clear !RESET_B reset RESET_B} \
        input_power {} \
        constraints [list [dict create pin D related CLK type setup_rising index1 {0.01 0.5} index2 {0.01 0.5} \
            rise $rise]]
}

test liberty-flop-1.1 {a flop is written with its ff group, clock pin and constraint template} -body {
    set path [file join [tcltest::temporaryDirectory] flop.lib]
    aglet::char::liberty::write $path [dict create name x source test \
        corner [dict create name tt_025C_1v80 vdd 1.8 temp 25]] [list [flop_cell {{0.1 0.2} {0.3 0.4}}]]
    set text [aglet::char::slurp $path]
    file delete $path
    list [regexp {ff \("IQ", "IQ_N"\) \{\s+clocked_on : "CLK";\s+next_state : "D";\s+clear : "!RESET_B";} $text] \
        [regexp {pin \("CLK"\) \{\s+direction : "input";\s+clock : true;} $text] \
        [regexp {lu_table_template \("constraint_2_2"\)} $text] \
        [regexp {timing_type : "setup_rising";\s+rise_constraint \("constraint_2_2"\)} $text]
} -result {1 1 1 1}

test liberty-flop-1.3 {a flop through q1 is written with two ff groups, the second taking the first's state} -body {
    set path [file join [tcltest::temporaryDirectory] sync.lib]
    set cell [flop_cell {{0.1 0.2} {0.3 0.4}}]
    dict set cell flop through q1
    aglet::char::liberty::write $path [dict create name x source test \
        corner [dict create name tt_025C_1v80 vdd 1.8 temp 25]] [list $cell]
    set text [aglet::char::slurp $path]
    file delete $path
    list [regexp {ff \("IQ1", "IQ1_N"\) \{\s+clocked_on : "CLK";\s+next_state : "D";\s+clear : "!RESET_B";\s+\}\s+ff \("IQ", "IQ_N"\) \{\s+clocked_on : "CLK";\s+next_state : "IQ1";\s+clear : "!RESET_B";} $text] \
        [regexp -all {ff \(} $text]
} -result {1 2}

test liberty-flop-1.2 {a constraint table with a short row fails} -body {
    aglet::char::liberty::write [file join [tcltest::temporaryDirectory] short.lib] [dict create name x source test \
        corner [dict create name tt_025C_1v80 vdd 1.8 temp 25]] [list [flop_cell {{0.1 0.2} {0.3}}]]
} -returnCodes error -result {table rise_constraint: a row of 1 values for an index_2 of 2}

# figures of the committed Liberty against hand figures and other decks

set library [aglet::char::libread::parse [aglet::char::slurp [file join $root lib aglet__tt_025C_1v80.lib]]]
set corner [dict get [aglet::char::read_corners [file join $root signoff aglet.limits.toml]] tt_025C_1v80]

proc on_ngspice {jobs} {
    global root
    aglet::char::pool::start 1 [file join $root build test-flop w[pid]]
    set code [catch {aglet::char::pool::run $jobs} result options]
    aglet::char::pool::stop
    return -options $options $result
}

proc leakage_of {cell when} {
    global library
    foreach group [aglet::char::libread::children [aglet::char::libread::child $library cell $cell] leakage_power] {
        if {[aglet::char::libread::attribute $group when] eq $when} {
            return [aglet::char::libread::attribute $group value]
        }
    }
    error "$cell has no leakage for $when"
}

# With CLK low, D high and Q high, cn is high and cp low, m1 is low, s1 high
# and s2 low. Four pfets are off with the full supply across them: MP1
# (0.64 um, cp), MP2 (0.42 um, p0 = m1), MP9 and MP10 (0.42 um, s2). The
# rest are on, or off in a stack, or nfets, each under a pA. The pfet_01v8's
# off current is far from linear in W (280, 108 and 12.6 pA at 1.0, 0.64 and
# 0.42 um), so each is simulated alone.
test hand-2.1 {DFFR_X1 leakage with Q high against its four off pfets} -body {
    set path [file join $root build test-flop offpfets.sp]
    set lines [list "* off pfets" [aglet::char::header $corner] "vdd vdd 0 1.8"]
    foreach name {a b} w {0.64 0.42} {
        lappend lines "x$name d$name vdd vdd vdd sky130_fd_pr__pfet_01v8 w=$w l=0.15" "v$name d$name 0 0"
    }
    lappend lines .end
    aglet::char::spit $path [join $lines \n]
    set values [lindex [on_ngspice [list [dict create name offpfets deck [file normalize $path] \
        commands {op "let off = i(va) + 3*i(vb)" "print off"} measures off]]] 0]
    set hand [expr {[dict get $values off] * 1.8 * 1e9}]
    set liberty [leakage_of DFFR_X1 !CLK&D&RESET_B&Q]
    expr {abs($liberty - $hand) <= 0.1 * $hand ? "within 10%" : "Liberty $liberty nW, hand $hand nW"}
} -result {within 10%}

# A deck of its own, with plain sources, for setup with D rising at the
# tables' first point: D rises the Liberty's setup before CLK and Q must
# cross 50% within 1.1 times its settled clock-to-Q; 5 ps later it must not.
test second-2.1 {DFFR_X1 setup for D rising at 10 ps slews against a deck of its own} -setup {
    exec make -s -C $root build/extracted/DFFR_X1.spice
} -body {
    set timing [aglet::char::libread::timing_of [aglet::char::libread::child $library cell DFFR_X1] D setup_rising]
    lassign [aglet::char::libread::table $timing rise_constraint] - - rows
    set setup [expr {[lindex $rows 0 0] * 1e-9}]
    set netlist [file normalize [file join $root build extracted DFFR_X1.spice]]
    set ramp [expr {10e-12 / 0.6}]
    set clock50 3e-9
    set report {}
    set jobs {}
    foreach name {settled at_setup short} offset [list 1e-9 $setup [expr {$setup - 5e-12}]] {
        set d_start [expr {$clock50 - $offset - $ramp / 2}]
        set path [file join $root build test-flop setup_$name.sp]
        aglet::char::spit $path [join [list "* setup $name" [aglet::char::header $corner] \
            ".include $netlist" \
            "xdut clk d reset_b 0 0 vdd vdd q DFFR_X1" \
            "vdd vdd 0 1.8" \
            "vclk clk 0 pwl(0 0 [expr {$clock50 - $ramp / 2}] 0 [expr {$clock50 + $ramp / 2}] 1.8)" \
            "vd d 0 pwl(0 0 $d_start 0 [expr {$d_start + $ramp}] 1.8)" \
            "vreset_b reset_b 0 pwl(0 0 0.2n 0 [expr {0.2e-9 + $ramp}] 1.8)" \
            "cq q 0 0.5f" .end] \n]
        lappend jobs [dict create name setup_$name deck [file normalize $path] \
            commands [list "tran 2p 5n" "meas tran crossing when v(q)=0.9 rise=1" "meas tran q_end find v(q) at=5n"] \
            measures {crossing q_end}]
    }
    set values [on_ngspice [lrange $jobs 0 1]]
    set nominal [expr {[dict get [lindex $values 0] crossing] - $clock50}]
    set delay [expr {[dict get [lindex $values 1] crossing] - $clock50}]
    lappend report [expr {$delay <= 1.1 * $nominal ? "works at the setup" : "degraded [expr {$delay / $nominal}] at the setup"}]
    set job [lindex $jobs 2]
    dict set job commands [list "tran 2p 5n" "meas tran q_late find v(q) at=[expr {$clock50 + 1.1 * $nominal}]"]
    dict set job measures q_late
    set late [dict get [lindex [on_ngspice [list $job]] 0] q_late]
    lappend report [expr {$late < 0.9 ? "fails 5 ps short" : "still works 5 ps short"}]
} -result {{works at the setup} {fails 5 ps short}}

# Clock-to-Q at the datasheet's point, between grid points, against a direct
# run of the characteriser's clock deck there.
test second-2.2 {DFFR_X1 clock-to-Q at 50 ps and 10 fF against a simulation} -setup {
    exec make -s -C $root build/extracted/DFFR_X1.spice
} -body {
    set deck [aglet::char::flop::deck $dffr $corner [file join $root build extracted DFFR_X1.spice] \
        [file join $root build test-flop DFFR_X1.sp]]
    set job [aglet::char::flop::clock_job $dffr $deck 1.8 50e-12 10e-15]
    set figures [aglet::char::flop::clock_figures $job [lindex [on_ngspice [list $job]] 0] 0]
    set timing [aglet::char::libread::timing [aglet::char::libread::child $library cell DFFR_X1] Q CLK]
    set report {}
    foreach edge {rise fall} type {cell_rise cell_fall} {
        set table [aglet::char::libread::at $timing $type 0.05 0.01]
        set simulated [dict get $figures $edge delay]
        lappend report $edge [expr {abs($table - $simulated) <= 0.03 * $simulated ? "within 3%" : "table $table ns, ngspice $simulated ns"}]
    }
    return $report
} -result {rise {within 3%} fall {within 3%}}

# The characteriser's runs take ngspice's truncation-error steps up to 100 ps;
# the same clock runs with every step at most 0.4 ps (3 ps for the long run
# under the largest load) must agree within 1 ps or 1%.
test second-2.3 {clock-to-Q and Q's slew under the deck's steps against fixed fine steps} -setup {
    exec make -s -C $root build/extracted/DFFR_X1.spice
} -body {
    set deck [aglet::char::flop::deck $dffr $corner [file join $root build extracted DFFR_X1.spice] \
        [file join $root build test-flop DFFR_X1.sp]]
    set jobs {}
    foreach {slew load fine} {10e-12 0.5e-15 4e-13 1.5e-9 174.9e-15 3e-12} {
        set job [aglet::char::flop::clock_job $dffr $deck 1.8 $slew $load]
        lappend jobs $job
        set commands [lmap command [dict get $job commands] {
            expr {[regexp {^tran (\S+) (\S+)} $command - - stop] ? "tran $fine $stop" : $command}
        }]
        lappend jobs [dict replace $job commands $commands]
    }
    set report {}
    foreach {coarse fine} [on_ngspice $jobs] {
        foreach name {delayrise slewrise delayfall slewfall} {
            set a [dict get $coarse $name]
            set b [dict get $fine $name]
            lappend report [expr {abs($a - $b) <= max(1e-12, 0.01 * $b) ? "agree" : "$name [expr {$a * 1e12}] against [expr {$b * 1e12}] ps"}]
        }
    }
    lsort -unique $report
} -result agree

# Recovery after a clock cycle in reset, in a deck of its own: CLK rises and
# falls 2.5 ns apart while RESET_B is low, the fall starting 1 ns before the
# measured edge does, which leaves the master's clocked NAND stack charged.
# RESET_B then rises the Liberty's recovery before CLK at 10 ps slews, and Q
# must cross 50% within 1.1 times the clock-to-Q of a run whose RESET_B rose
# 1.5 ns before CLK, and end on its rail.
test second-2.4 {DFFR_X1 recovery after a clock cycle in reset, at the committed entry} -setup {
    exec make -s -C $root build/extracted/DFFR_X1.spice
} -body {
    set timing [aglet::char::libread::timing_of [aglet::char::libread::child $library cell DFFR_X1] RESET_B recovery_rising]
    lassign [aglet::char::libread::table $timing rise_constraint] - - rows
    set recovery [expr {[lindex $rows 0 0] * 1e-9}]
    set netlist [file normalize [file join $root build extracted DFFR_X1.spice]]
    set ramp [expr {10e-12 / 0.6}]
    set cycle_ramp 50e-12
    set clock_start 4e-9
    set fall_start [expr {$clock_start - 1e-9}]
    set rise_start [expr {$fall_start - 2.5e-9}]
    set clock50 [expr {$clock_start + $ramp / 2}]
    set stop [expr {$clock50 + 2e-9}]
    set jobs {}
    foreach name {settled at_recovery} offset [list 1.5e-9 $recovery] {
        set reset_start [expr {$clock50 - $offset - $ramp / 2}]
        set path [file join $root build test-flop recovery_$name.sp]
        aglet::char::spit $path [join [list "* recovery after a clock cycle, $name" [aglet::char::header $corner] \
            ".include $netlist" \
            "xdut clk d reset_b 0 0 vdd vdd q DFFR_X1" \
            "vdd vdd 0 1.8" \
            "vd d 0 1.8" \
            "vclk clk 0 pwl(0 0 $rise_start 0 [expr {$rise_start + $cycle_ramp}] 1.8 $fall_start 1.8\
                [expr {$fall_start + $cycle_ramp}] 0 $clock_start 0 [expr {$clock_start + $ramp}] 1.8)" \
            "vreset_b reset_b 0 pwl(0 0 $reset_start 0 [expr {$reset_start + $ramp}] 1.8)" \
            "cq q 0 0.5f" .end] \n]
        lappend jobs [dict create name recovery_$name deck [file normalize $path] \
            commands [list "tran 1p [expr {$stop + 1e-11}] 0 1p" "meas tran q_end find v(q) at=$stop"] measures q_end]
    }
    set settled [lindex $jobs 0]
    dict lappend settled commands "meas tran crossing when v(q)=0.9 rise=1 td=$clock_start"
    dict lappend settled measures crossing
    set values [on_ngspice [list $settled]]
    set nominal [expr {[dict get [lindex $values 0] crossing] - $clock50}]
    set late [expr {$clock50 + 1.1 * $nominal}]
    set job [lindex $jobs 1]
    dict lappend job commands "meas tran q_late find v(q) at=$late"
    dict lappend job measures q_late
    set values [lindex [on_ngspice [list $job]] 0]
    if {[dict get $values q_late] >= 0.9 && [dict get $values q_end] >= 1.62} {
        return "works at the entry"
    }
    format "fails at the entry of %.1f ps: Q at %.3f V at 1.1 times the settled %.1f ps, %.3f V at the end" \
        [expr {$recovery * 1e12}] [dict get $values q_late] [expr {$nominal * 1e12}] [dict get $values q_end]
} -result {works at the entry}

test pool-2.1 {a worker whose CPU time cannot be read fails the stop, never a zero} -body {
    set channel [open [info script]]
    set aglet::char::pool::workers [list [dict create channel $channel deck "" cell DFFR_X1 mark 0.0]]
    aglet::char::pool::stop
} -returnCodes error -match glob -result {cannot read the CPU time of an ngspice worker: *}

test pool-2.2 {after a failed run the stop skips the charges} -body {
    set channel [open [info script]]
    set aglet::char::pool::workers [list [dict create channel $channel deck "" cell DFFR_X1 mark 0.0]]
    aglet::char::pool::stop 0
    set aglet::char::pool::workers
} -result {}

cleanupTests

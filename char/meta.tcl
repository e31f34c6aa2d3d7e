source [file join [file dirname [file normalize [info script]]] char.tcl]

namespace eval aglet::meta {
    # exponential region of clock-to-Q against ln(d)
    variable spread 1.05
    variable least 5
    variable settled 1.10

    # growth window, in steps of the master's slew below its slew at resolution
    variable window_start 100.0
    variable window_end 10.0
    variable least_samples 8

    variable agreement 0.25
    variable bracket 1e-17
}

# A table that wrdata wrote: a header of exactly these names, then rows of as
# many numbers. Anything else is an error.
proc aglet::meta::read_table {path columns} {
    if {![file exists $path]} {
        error "$path: no such file"
    }
    set rows {}
    set number 0
    set header 0
    foreach line [split [aglet::char::slurp $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {!$header} {
            if {[regsub -all {\s+} $line " "] ne [join $columns]} {
                error "$path:$number: expected the columns '[join $columns]', got '$line'"
            }
            set header 1
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $columns]} {
            error "$path:$number: expected [llength $columns] numbers, got '$line'"
        }
        foreach field $fields {
            if {![aglet::char::finite $field]} {
                error "$path:$number: not a number: '$field'"
            }
        }
        lappend rows $fields
    }
    if {!$header || ![llength $rows]} {
        error "$path: no rows"
    }
    return $rows
}

proc aglet::meta::column {rows index} {
    set values {}
    foreach row $rows {
        lappend values [lindex $row $index]
    }
    return $values
}

# least-squares slope of ys against xs
proc aglet::meta::slope {xs ys} {
    set n [llength $xs]
    set sx 0.0
    set sy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
    }
    set mx [expr {$sx / $n}]
    set my [expr {$sy / $n}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mx)**2}]
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
    }
    if {$sxx == 0} {
        error "slope over points that share one abscissa"
    }
    expr {$sxy / $sxx}
}

# method 1

# Tau is the negative slope of clock-to-Q against ln(d) over the exponential
# region. Points are used in order of d up to the first whose clock-to-Q lies
# within 10% of the settled value (clock-to-Q at the largest d). A region is a
# run of consecutive points, as long as it can be made, whose local slopes are
# all positive and the largest at most 1.05 times the smallest; it needs five
# points or more. Of several regions the steepest is taken, because the large
# imbalances beyond it resolve faster than the small-signal gain of the latch
# allows and so flatten the curve. Returns tau and the region's first and last d.
proc aglet::meta::clkq_tau {pasts delays} {
    variable spread
    variable least
    variable settled
    set n [llength $pasts]
    if {$n != [llength $delays]} {
        error "clock-to-Q: [llength $delays] delays for $n offsets"
    }
    if {$n < $least} {
        error "clock-to-Q: $n points, fewer than the $least that a region needs"
    }
    for {set i 0} {$i < $n} {incr i} {
        set past [lindex $pasts $i]
        set delay [lindex $delays $i]
        if {$past <= 0 || $delay <= 0} {
            error "clock-to-Q: point $i has d = $past s and clock-to-Q = $delay s; both must be positive"
        }
        if {$i && $past <= [lindex $pasts [expr {$i - 1}]]} {
            error "clock-to-Q: d must increase from point to point, and point $i does not"
        }
    }

    set limit [expr {$settled * [lindex $delays end]}]
    set usable 0
    while {$usable < $n && [lindex $delays $usable] > $limit} {
        incr usable
    }
    set logs {}
    foreach past [lrange $pasts 0 [expr {$usable - 1}]] {
        lappend logs [expr {log($past)}]
    }
    set locals {}
    for {set i 0} {$i < $usable - 1} {incr i} {
        set j [expr {$i + 1}]
        lappend locals [expr {-([lindex $delays $j] - [lindex $delays $i]) / ([lindex $logs $j] - [lindex $logs $i])}]
    }

    set best {}
    set previous -1
    for {set first 0} {$first < $usable - 1} {incr first} {
        set last $first
        set low Inf
        set high -Inf
        while {$last < $usable - 1} {
            set local [lindex $locals $last]
            if {$local <= 0} {
                break
            }
            set low2 [expr {min($low, $local)}]
            set high2 [expr {max($high, $local)}]
            if {$high2 > $spread * $low2} {
                break
            }
            set low $low2
            set high $high2
            incr last
        }
        if {$last == $previous || $last - $first + 1 < $least} {
            set previous [expr {max($previous, $last)}]
            continue
        }
        set previous $last
        set tau [expr {-[slope [lrange $logs $first $last] [lrange $delays $first $last]]}]
        if {![llength $best] || $tau > [lindex $best 0]} {
            set best [list $tau [lindex $pasts $first] [lindex $pasts $last]]
        }
    }
    if {![llength $best]} {
        error "clock-to-Q: no run of $least points or more whose local slopes agree within [expr {round(($spread - 1) * 100)}]%, among $usable before the settled value"
    }
    return $best
}

# The intercept c of the fit t_cq(d) = c - tau ln(d), d in seconds, over the
# region that clkq_tau found: the least-squares line through the region's
# points with its slope held at -tau.
proc aglet::meta::intercept {pasts delays tau first last} {
    if {![aglet::char::finite $tau] || $tau <= 0} {
        error "intercept: tau must be a positive number: '$tau'"
    }
    set sum 0.0
    set count 0
    foreach past $pasts delay $delays {
        if {$past < $first || $past > $last} {
            continue
        }
        set sum [expr {$sum + $delay + $tau * log($past)}]
        incr count
    }
    if {!$count} {
        error "intercept: no point between d = $first s and $last s"
    }
    expr {$sum / $count}
}

# The window T_w of the MTBF: the fit reaches the nominal clock-to-Q at
# d = exp((c - t_cq) / tau), and the balance point has a failing side of that
# width either way, hence the 2. Read at the same t_cq that the resolution
# time subtracts, T_w does not depend on the unit of d.
proc aglet::meta::window {c nominal tau} {
    foreach {what value} [list intercept $c "clock-to-Q" $nominal tau $tau] {
        if {![aglet::char::finite $value]} {
            error "window: $what must be a number: '$value'"
        }
    }
    if {$tau <= 0} {
        error "window: tau must be positive: $tau"
    }
    expr {2 * exp(($c - $nominal) / $tau)}
}

# method 2

# Tau from the growth of the master's differential voltage after the clock
# edge. Its time derivative is used rather than the voltage itself, because the
# balance point of the two master nodes is not at zero difference. Resolution
# is the last time the voltage is more than half its final value away from it;
# the window is the stretch just before it in which the slew rises from 1/100
# to 1/10 of its value at resolution, and tau is the inverse slope of
# ln|slew| against time over it.
proc aglet::meta::growth_tau {times values edge} {
    variable window_start
    variable window_end
    variable least_samples
    set n [llength $times]
    if {$n != [llength $values]} {
        error "master: [llength $values] voltages for $n times"
    }
    set mids {}
    set slews {}
    for {set i 0} {$i < $n - 1} {incr i} {
        set t0 [lindex $times $i]
        set t1 [lindex $times [expr {$i + 1}]]
        if {$t1 <= $t0} {
            error "master: time does not increase at sample [expr {$i + 1}]"
        }
        if {$t0 < $edge} {
            continue
        }
        lappend mids [expr {($t0 + $t1) / 2}]
        lappend slews [expr {abs([lindex $values [expr {$i + 1}]] - [lindex $values $i]) / ($t1 - $t0)}]
    }
    if {[llength $slews] < $least_samples} {
        error "master: [llength $slews] samples after the clock edge"
    }

    # resolution
    set settled [lindex $values end]
    set resolved -1
    set skipped [expr {$n - 1 - [llength $slews]}]
    for {set i [expr {[llength $slews] - 1}]} {$i >= 0} {incr i -1} {
        set value [lindex $values [expr {$skipped + $i}]]
        if {abs($value - $settled) > abs($settled) / 2} {
            set resolved $i
            break
        }
    }
    if {$resolved < 0} {
        error "master: the voltage is near its final value from the clock edge on, so it never hovers"
    }
    set peak [lindex $slews $resolved]
    if {$peak <= 0} {
        error "master: no slew at resolution"
    }

    # window
    set end -1
    for {set i $resolved} {$i >= 0} {incr i -1} {
        if {[lindex $slews $i] <= $peak / $window_end} {
            set end $i
            break
        }
    }
    set start -1
    for {set i $end} {$i >= 0} {incr i -1} {
        if {[lindex $slews $i] <= $peak / $window_start} {
            set start $i
            break
        }
    }
    if {$end < 0 || $start < 0} {
        error "master: the slew never falls to 1/[expr {int($window_start)}] of its value at resolution after the clock edge"
    }
    if {$end - $start + 1 < $least_samples} {
        error "master: [expr {$end - $start + 1}] samples in the growth window, fewer than $least_samples"
    }
    set xs [lrange $mids $start $end]
    set ys {}
    foreach slew [lrange $slews $start $end] {
        if {$slew <= 0} {
            error "master: the slew is zero inside the growth window"
        }
        lappend ys [expr {log($slew)}]
    }
    set rate [slope $xs $ys]
    if {$rate <= 0} {
        error "master: the slew does not grow in the window"
    }
    list [expr {1.0 / $rate}] [lindex $xs 0] [lindex $xs end]
}

# the search

# Checks a bisection record (step, lead tried, pass, low and high end after the
# step) against the halving rule and returns the final bracket.
proc aglet::meta::check_search {rows steps} {
    variable bracket
    if {[llength $rows] != $steps} {
        error "search: [llength $rows] steps, not $steps"
    }
    set previous {}
    set index 0
    foreach row $rows {
        lassign $row step tried passed low high
        if {$step != $index} {
            error "search: step $index is numbered $step"
        }
        set step $index
        if {$passed != 0 && $passed != 1} {
            error "search: step $step has a pass of $passed"
        }
        set passed [expr {$passed != 0}]
        if {$low >= $high} {
            error "search: step $step leaves the bracket $low to $high s"
        }
        switch -- $index {
            0 {
                if {!$passed || $tried != $high} {
                    error "search: step 0 must pass at the high end"
                }
            }
            1 {
                if {$passed || $tried != $low} {
                    error "search: step 1 must fail at the low end"
                }
                if {$low != [lindex $previous 0] || $high != [lindex $previous 1]} {
                    error "search: step 1 moved the bracket"
                }
            }
            default {
                lassign $previous last_low last_high
                set width [expr {$last_high - $last_low}]
                if {abs($tried - ($last_low + $last_high) / 2) > 1e-3 * $width} {
                    error "search: step $step tried $tried s, not the middle of $last_low to $last_high s"
                }
                if {$low < $last_low || $high > $last_high} {
                    error "search: step $step widened the bracket"
                }
                set expect_low [expr {$passed ? $last_low : $tried}]
                set expect_high [expr {$passed ? $tried : $last_high}]
                if {abs($low - $expect_low) > 1e-3 * $width || abs($high - $expect_high) > 1e-3 * $width} {
                    error "search: step $step kept the wrong end of the bracket"
                }
            }
        }
        set previous [list $low $high]
        incr index
    }
    lassign $previous low high
    if {$high - $low >= $bracket} {
        error "search: the final bracket is [expr {$high - $low}] s, not below $bracket s"
    }
    return $previous
}

# one copy of a cell, read from the bench's files

proc aglet::meta::fit {dir name} {
    set balance [read_table [file join $dir meta_balance_$name.txt] {index t0 edge steps}]
    if {[llength $balance] != 1} {
        error "meta_balance_$name.txt: one row expected"
    }
    lassign [lindex $balance 0] - t0 edge steps
    set search [read_table [file join $dir meta_search_$name.txt] {step tried passed low high}]
    check_search $search [expr {int($steps)}]

    set points [read_table [file join $dir meta_clkq_$name.txt] {point past delay}]
    set pasts [column $points 1]
    set delays [column $points 2]
    lassign [clkq_tau $pasts $delays] tau first last
    set c [intercept $pasts $delays $tau $first $last]
    set nominal [lindex $delays end]

    set master [read_table [file join $dir meta_master_$name.txt] {time master}]
    lassign [growth_tau [column $master 0] [column $master 1] $edge] tau2

    dict create tau $tau tau2 $tau2 t0 $t0 c $c nominal $nominal window [window $c $nominal $tau]
}

proc aglet::meta::agrees {tau tau2} {
    variable agreement
    expr {abs($tau2 / $tau - 1) <= $agreement}
}

proc aglet::meta::report {dir} {
    set failures {}
    set lines {}
    set taus {}
    foreach {side prefix} {aglet dffr high dffrh kit kit sync sync} {
        foreach edge {rise fall} {
            set found [fit $dir ${side}_$edge]
            dict with found {}
            dict set taus $side $edge $tau
            lappend lines [list ${prefix}_tau_${edge}_ps [expr {$tau * 1e12}]]
            lappend lines [list ${prefix}_tau2_${edge}_ps [expr {$tau2 * 1e12}]]
            lappend lines [list ${prefix}_t0_${edge}_ps [expr {$t0 * 1e12}]]
            lappend lines [list ${prefix}_agree_$edge [expr {$tau2 / $tau}]]
            if {$side in {kit sync}} {
                lappend lines [list ${prefix}_intercept_${edge}_ps [expr {$c * 1e12}]]
                lappend lines [list ${prefix}_tcq_${edge}_ps [expr {$nominal * 1e12}]]
                lappend lines [list ${prefix}_window_${edge}_ps [expr {$window * 1e12}]]
            }
            if {![agrees $tau $tau2]} {
                lappend failures "$prefix $edge: tau from the master's growth is [format %.4g [expr {$tau2 * 1e12}]] ps against [format %.4g [expr {$tau * 1e12}]] ps from clock-to-Q"
            }
        }
    }
    foreach edge {rise fall} {
        lappend lines [list ratio_tau_$edge [expr {[dict get $taus aglet $edge] / [dict get $taus kit $edge]}]]
        lappend lines [list ratio_dffrh_kit_tau_$edge [expr {[dict get $taus high $edge] / [dict get $taus kit $edge]}]]
        lappend lines [list ratio_dffrh_tau_$edge [expr {[dict get $taus high $edge] / [dict get $taus aglet $edge]}]]
        lappend lines [list ratio_sync_kit_tau_$edge [expr {[dict get $taus sync $edge] / [dict get $taus kit $edge]}]]
    }
    lappend lines [list tau_ratio [tau_ratio $taus]]
    list $lines $failures
}

# The specification's tau of DFFRH_X1 over DFFR_X1: the greater of the two D
# edges' ratios. taus: side (aglet, high) -> edge -> tau.
proc aglet::meta::tau_ratio {taus} {
    set worst ""
    foreach edge {rise fall} {
        set ratio [expr {[dict get $taus high $edge] / [dict get $taus aglet $edge]}]
        if {$worst eq "" || $ratio > $worst} {
            set worst $ratio
        }
    }
    return $worst
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
        puts stderr "meta: SIGNOFF_DIR is not set"
        exit 1
    }
    if {[catch {aglet::meta::report $env(SIGNOFF_DIR)} result]} {
        puts stderr "meta: $result"
        exit 1
    }
    lassign $result lines failures
    foreach line $lines {
        puts [format "%s = %.6g" {*}$line]
    }
    if {[llength $failures]} {
        foreach failure $failures {
            puts stderr "meta: $failure, beyond 25%"
        }
        exit 1
    }
}

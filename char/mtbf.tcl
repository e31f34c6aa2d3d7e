source [file join [file dirname [file normalize [info script]]] char.tcl]

namespace eval aglet::mtbf {
    # clock and data rates, in Hz
    variable rates {
        100e6 10e6
        50e6 1e6
    }

    # synchroniser, its first stage's figures in the metastability bench, the
    # setup figures of its second stage in the kit comparison bench
    variable designs {
        SYNC2R_X1 meta_sync dffr_aglet_setup
        {two sky130_fd_sc_hd__dfrtp_1} meta_kit dffr_kit_setup
    }
}

# A figure of signoff's values table (row -> corner -> value), in ps.
proc aglet::mtbf::figure {values row corner} {
    if {![dict exists $values $row $corner]} {
        error "no figure $row at $corner"
    }
    aglet::char::require_number "$row at $corner" [dict get $values $row $corner]
}

# time left to the first stage to resolve, in s
proc aglet::mtbf::resolution {period nominal setup} {
    foreach {what value} [list period $period "clock-to-Q" $nominal setup $setup] {
        aglet::char::require_number $what $value
    }
    set left [expr {$period - $nominal - $setup}]
    if {$left <= 0} {
        error "no time to resolve: a period of $period s less clock-to-Q $nominal s and setup $setup s leaves $left s"
    }
    return $left
}

# MTBF in s. The exponent is checked before exp() so that a figure beyond a
# double fails by name rather than as Tcl's overflow.
proc aglet::mtbf::seconds {resolve tau window clock data} {
    foreach {what value} [list "resolution time" $resolve tau $tau window $window "clock rate" $clock "data rate" $data] {
        aglet::char::require_number $what $value
    }
    if {$resolve <= 0} {
        error "resolution time must be positive: $resolve s"
    }
    foreach {what value} [list tau $tau window $window "clock rate" $clock "data rate" $data] {
        if {$value <= 0} {
            error "$what must be positive: $value"
        }
    }
    set exponent [expr {$resolve / $tau - log($window * $clock * $data)}]
    if {$exponent > 700} {
        error "MTBF is e^[format %.4g $exponent] s, beyond a double"
    }
    expr {exp($exponent)}
}

# The offset from the balance point, either side, inside which the first stage
# is still unresolved t_r after its nominal clock-to-Q: the window that the
# MTBF counts, T_w exp(-t_r / tau), halved.
proc aglet::mtbf::failing_offset {window tau resolve} {
    foreach {what value} [list window $window tau $tau "resolution time" $resolve] {
        aglet::char::require_number $what $value
        if {$value <= 0} {
            error "$what must be positive: $value"
        }
    }
    expr {$window / 2 * exp(-$resolve / $tau)}
}

# One synchroniser at one corner and rate pair. Each D edge has its own
# clock-to-Q, tau and window; the setup is the larger of the second stage's
# two. Returns the worse (lower-MTBF) edge's figures as a dict.
proc aglet::mtbf::design {values corner first setup clock data} {
    set slower [expr {max([figure $values ${setup}_rise_ps $corner], [figure $values ${setup}_fall_ps $corner]) * 1e-12}]
    set worst {}
    foreach edge {rise fall} {
        set nominal [expr {[figure $values ${first}_tcq_${edge}_ps $corner] * 1e-12}]
        set tau [expr {[figure $values ${first}_tau_${edge}_ps $corner] * 1e-12}]
        set window [expr {[figure $values ${first}_window_${edge}_ps $corner] * 1e-12}]
        set resolve [resolution [expr {1.0 / $clock}] $nominal $slower]
        set mtbf [seconds $resolve $tau $window $clock $data]
        if {![llength $worst] || $mtbf < [dict get $worst mtbf]} {
            set worst [dict create edge $edge mtbf $mtbf resolve $resolve tau $tau window $window \
                nominal $nominal setup $slower]
        }
    }
    return $worst
}

# every design at every corner and rate pair, as dicts with corner, design,
# clock and data added
proc aglet::mtbf::table {values corners} {
    variable rates
    variable designs
    set rows {}
    foreach corner $corners {
        foreach {clock data} $rates {
            foreach {name first setup} $designs {
                set row [design $values $corner $first $setup $clock $data]
                lappend rows [dict merge $row [dict create corner $corner design $name clock $clock data $data]]
            }
        }
    }
    return $rows
}

# an MTBF in s for a report, in exponent form
proc aglet::mtbf::format_seconds {value} {
    format %.2e $value
}

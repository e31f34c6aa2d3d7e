package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
foreach file {char pool comparison meta} {
    source [file join $root char $file.tcl]
}
set cases [file join $here cases meta]
set good [file join $cases good]
set corners [aglet::char::read_corners [file join $root signoff aglet.limits.toml]]
set tt [dict get $corners tt_025C_1v80]
set work [file join $root build test-meta]

proc clkq_points {path} {
    set rows [aglet::meta::read_table $path {point past delay}]
    list [aglet::meta::column $rows 1] [aglet::meta::column $rows 2]
}

proc master_wave {path} {
    set rows [aglet::meta::read_table $path {time master}]
    list [aglet::meta::column $rows 0] [aglet::meta::column $rows 1]
}

proc near {value expected band} {
    expr {abs($value - $expected) <= $band * abs($expected) ? "within" : "$value against $expected"}
}

# a copy of the good case with one file changed or removed
proc good_copy {name {file ""} {replacement ""}} {
    global good work
    set dir [file join $work $name]
    file delete -force $dir
    file mkdir $dir
    foreach path [glob -directory $good *.txt] {
        file copy $path $dir
    }
    if {$file ne ""} {
        file delete [file join $dir $file]
        if {$replacement ne ""} {
            file copy $replacement [file join $dir $file]
        }
    }
    return $dir
}

proc post {dir} {
    global root
    set code [catch {exec env SIGNOFF_DIR=$dir tclsh [file join $root char meta.tcl] 2>@1} output]
    list $code [regsub {\nchild process exited abnormally$} $output {}]
}

# method 1

test meta-1.1 {a known tau is returned within 0.1%} -body {
    lassign [clkq_points [file join $good meta_clkq_aglet_rise.txt]] pasts delays
    near [lindex [aglet::meta::clkq_tau $pasts $delays] 0] 60e-12 1e-3
} -result within

test meta-1.2 {of two slopes the steeper region's is taken when it comes first and is the shorter} -body {
    lassign [clkq_points [file join $cases clkq_steep_first.txt]] pasts delays
    lassign [aglet::meta::clkq_tau $pasts $delays] tau first last
    list [near $tau 80e-12 1e-3] [format %.3g $first] [format %.3g $last]
} -result {within 1e-15 1e-14}

test meta-1.3 {of two slopes the steeper region's is taken when it comes last and is the shorter} -body {
    lassign [clkq_points [file join $cases clkq_steep_last.txt]] pasts delays
    lassign [aglet::meta::clkq_tau $pasts $delays] tau first last
    list [near $tau 80e-12 1e-3] [format %.3g $first] [format %.3g $last]
} -result {within 3.16e-14 1e-12}

test meta-1.4 {fewer points than a region needs fail} -body {
    lassign [clkq_points [file join $cases clkq_short.txt]] pasts delays
    aglet::meta::clkq_tau $pasts $delays
} -returnCodes error -result {clock-to-Q: 4 points, fewer than the 5 that a region needs}

test meta-1.5 {points that settle before a region forms fail} -body {
    lassign [clkq_points [file join $good meta_clkq_aglet_rise.txt]] pasts delays
    aglet::meta::clkq_tau [lrange $pasts 8 end] [lrange $delays 8 end]
} -returnCodes error -result {clock-to-Q: no run of 5 points or more whose local slopes agree within 5%, among 4 before the settled value}

test meta-1.6 {a garbled value fails} -setup {
    set dir [good_copy garbled]
    set path [file join $dir meta_clkq_kit_fall.txt]
    aglet::char::spit $path [string map {e-10 e-1O} [aglet::char::slurp $path]]
} -body {
    post $dir
} -result [list 1 "meta: [file join $work garbled meta_clkq_kit_fall.txt]:2: not a number: '9.6108647005e-1O'"]

test meta-1.7 {offsets that do not increase fail} -body {
    aglet::meta::clkq_tau {1e-15 2e-15 2e-15 4e-15 5e-15 6e-15} {9e-10 8e-10 7e-10 6e-10 5e-10 4e-10}
} -returnCodes error -result {clock-to-Q: d must increase from point to point, and point 2 does not}

# method 2

test meta-2.1 {the growth of a synthetic exponential returns its tau within 0.1%} -body {
    lassign [master_wave [file join $good meta_master_aglet_rise.txt]] times values
    near [lindex [aglet::meta::growth_tau $times $values 2.3e-9] 0] 60e-12 1e-3
} -result within

test meta-2.2 {a balance level away from zero and a rising resolution do not move tau} -body {
    lassign [master_wave [file join $cases master_offset.txt]] times values
    near [lindex [aglet::meta::growth_tau $times $values 2.3e-9] 0] 50e-12 1e-3
} -result within

test meta-2.3 {a voltage that never leaves its final value fails} -body {
    aglet::meta::growth_tau {0 1e-12 2e-12 3e-12 4e-12 5e-12 6e-12 7e-12 8e-12 9e-12} {1.8 1.8 1.8 1.8 1.8 1.8 1.8 1.8 1.8 1.8} 0
} -returnCodes error -result {master: the voltage is near its final value from the clock edge on, so it never hovers}

# the search record

test meta-3.1 {a search record that follows the halving rule gives a bracket below 0.01 fs} -body {
    set rows [aglet::meta::read_table [file join $good meta_search_aglet_rise.txt] {step tried passed low high}]
    lassign [aglet::meta::check_search $rows 28] low high
    expr {$high - $low < 1e-17}
} -result 1

test meta-3.2 {a search whose bracket moves the wrong way fails} -body {
    set rows [aglet::meta::read_table [file join $good meta_search_aglet_rise.txt] {step tried passed low high}]
    lset rows 9 3 [lindex $rows 7 3]
    aglet::meta::check_search $rows 28
} -returnCodes error -match glob -result {search: step 9 *}

test meta-3.3 {a search that passes where a later step fails is not monotonic and fails} -body {
    set rows [aglet::meta::read_table [file join $good meta_search_aglet_rise.txt] {step tried passed low high}]
    lassign [lindex $rows 5] step tried passed low high
    set flipped [expr {$passed ? 0 : 1}]
    lset rows 5 [list $step $tried $flipped $low $high]
    aglet::meta::check_search $rows 28
} -returnCodes error -result {search: step 5 kept the wrong end of the bracket}

test meta-3.4 {a search with a step missing fails} -body {
    set rows [aglet::meta::read_table [file join $good meta_search_aglet_rise.txt] {step tried passed low high}]
    aglet::meta::check_search [lrange $rows 0 end-1] 28
} -returnCodes error -result {search: 27 steps, not 28}

# the post script

test meta-4.1 {the good case prints every figure and passes} -body {
    lassign [post $good] code output
    list $code [llength [split $output \n]] [lindex [split $output \n] end]
} -result {0 31 {tau_ratio = 1}}

test meta-4.6 {tau_ratio is the greater edge's ratio, in both orders} -body {
    list [format %.4f [aglet::meta::tau_ratio {aglet {rise 60e-12 fall 62e-12} high {rise 48e-12 fall 55.8e-12}}]] \
        [format %.4f [aglet::meta::tau_ratio {aglet {rise 60e-12 fall 62e-12} high {rise 54e-12 fall 49.6e-12}}]]
} -result {0.9000 0.9000}

test meta-4.7 {a side missing from the taus fails} -body {
    aglet::meta::tau_ratio {aglet {rise 60e-12 fall 62e-12}}
} -returnCodes error -match glob -result {*high*}

test meta-4.2 {a missing file fails} -setup {
    set dir [good_copy missing meta_master_kit_fall.txt]
} -body {
    post $dir
} -result [list 1 "meta: [file join $work missing meta_master_kit_fall.txt]: no such file"]

test meta-4.3 {methods that disagree by more than 25% fail the bench} -setup {
    set dir [good_copy slow meta_master_aglet_fall.txt [file join $cases master_slow.txt]]
} -body {
    lassign [post $dir] code output
    list $code [lindex [split $output \n] 4] [lindex [split $output \n] end]
} -result {1 {dffr_tau_fall_ps = 60} {meta: dffr fall: tau from the master's growth is 78 ps against 60 ps from clock-to-Q, beyond 25%}}

test meta-4.4 {the limit of agreement is 25% either way} -body {
    list [aglet::meta::agrees 60e-12 74.9e-12] [aglet::meta::agrees 60e-12 75.1e-12] \
        [aglet::meta::agrees 60e-12 45.1e-12] [aglet::meta::agrees 60e-12 44.9e-12]
} -result {1 0 1 0}

test meta-4.5 {the post script without SIGNOFF_DIR fails} -body {
    set code [catch {exec env -u SIGNOFF_DIR tclsh [file join $root char meta.tcl] 2>@1} output]
    list $code [regsub {\nchild process exited abnormally$} $output {}]
} -result {1 {meta: SIGNOFF_DIR is not set}}

# hand check

# DFFR_X1's schematic, flat, with its fets as the kit's subcircuits
proc dffr_flat {} {
    global root
    set path [file join $root cells DFFR_X1 DFFR_X1.cdl]
    set inside 0
    set lines {}
    foreach line [split [aglet::char::slurp $path] \n] {
        set line [string trim $line]
        if {[regexp -nocase {^\.subckt\s+DFFR_X1\M} $line]} {
            set inside 1
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} {
            set inside 0
            continue
        }
        if {!$inside || $line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {![regexp {^M(\S+)\s+(\S+ \S+ \S+ \S+ sky130_fd_pr__[np]fet_01v8 .*)$} $line - name rest]} {
            error "$path: cannot read the fet line '$line'"
        }
        lappend lines "xm$name $rest"
    }
    if {[llength $lines] != 28} {
        error "$path: [llength $lines] fets, not 28"
    }
    return $lines
}

proc hand_deck {name lines} {
    global work tt
    set vdd [dict get $tt vdd]
    set deck [concat [list "* DFFR_X1 master latch held, $name" [aglet::char::header $tt]] [dffr_flat] [list \
        "vgnd VGND 0 0" "vnb VNB 0 0" "vpwr VPWR 0 $vdd" "vpb VPB 0 $vdd" \
        "vclock CLK 0 $vdd" "vdata D 0 0" "vreset RESET_B 0 $vdd" "cload Q 0 10f"] $lines [list ".end"]]
    set path [file join $work hand_$name.sp]
    aglet::char::spit $path [join $deck \n]
    return $path
}

proc hand_run {deck commands measures} {
    global work
    aglet::char::pool::start 1 [file join $work hand[pid]]
    set code [catch {aglet::char::pool::run [list [dict create name hand deck $deck commands $commands measures $measures]]} result options]
    aglet::char::pool::stop
    if {$code} {
        return -options $options $result
    }
    lindex $result 0
}

# With CLK high the master holds, m2 is an inverter of m1 and m1 the NAND of m2
# and RESET_B. Forcing m1 and finding where its source carries no current gives
# the balance point; admittances from an AC run at both forced nodes give the
# conductance matrix G (the gm and output conductances) and the capacitance
# matrix C (the node capacitances, the slave included). The growth rate is the
# positive root of det(G + sC) = 0, and tau is its inverse.
proc hand_tau {} {
    set deck [hand_deck balance {"vforce m1 0 0.9"}]
    set found [hand_run $deck {"dc vforce 0.3 1.5 1m" "meas dc balance when i(vforce)=0" "meas dc other find v(m2) when i(vforce)=0"} {balance other}]
    set balance [dict get $found balance]
    set other [dict get $found other]

    set deck [hand_deck admittance [list "vforce1 m1 0 $balance ac 1" "vforce2 m2 0 $other ac 0"]]
    set frequency 1e7
    set commands {}
    set measures {}
    foreach {column on off} {1 vforce1 vforce2 2 vforce2 vforce1} {
        lappend commands "alter @$on\[acmag\] = 1" "alter @$off\[acmag\] = 0" "ac lin 1 $frequency $frequency"
        foreach row {1 2} {
            lappend commands "let g$row$column = -real(i(vforce$row))" \
                "let c$row$column = -imag(i(vforce$row))/(2*pi*$frequency)" \
                "print g$row$column" "print c$row$column"
            lappend measures g$row$column c$row$column
        }
    }
    set y [hand_run $deck $commands $measures]
    dict with y {}
    set a [expr {$c11 * $c22 - $c12 * $c21}]
    set b [expr {$g11 * $c22 + $c11 * $g22 - $g12 * $c21 - $c12 * $g21}]
    set c [expr {$g11 * $g22 - $g12 * $g21}]
    set rate [expr {(-$b + sqrt($b * $b - 4 * $a * $c)) / (2 * $a)}]
    dict create tau [expr {1.0 / $rate}] balance $balance other $other \
        gm [expr {sqrt($g12 * $g21)}] capacitance [expr {sqrt($c11 * $c22)}]
}

# The fitted tau is the figure the project publishes: DFFR_X1's row at tt in
# the kit comparison report, which names the signoff run that made it. A
# report older than the schematic shows here as a hand tau it does not match.
proc fitted_tau {label} {
    global root
    set path [file join $root reports kit_comparison.md]
    set rows [aglet::char::report_rows [aglet::char::slurp $path] DFFR_X1 $label]
    set found [lsearch -all -inline -index 0 -exact $rows tt_025C_1v80]
    if {[llength $found] != 1} {
        error "$path: [llength $found] rows of DFFR_X1's $label at tt_025C_1v80, not one"
    }
    expr {[lindex $found 0 3] * 1e-12}
}

test meta-5.1 {DFFR_X1's tau at tt against its master latch's gm over its node capacitance} -body {
    set hand [hand_tau]
    set fitted [fitted_tau "metastability tau, D rising"]
    set ratio [expr {$fitted / [dict get $hand tau]}]
    expr {$ratio >= 1 / 1.5 && $ratio <= 1.5 ? "within 1.5" : "fitted [expr {$fitted * 1e12}] ps against [expr {[dict get $hand tau] * 1e12}] ps by hand"}
} -result {within 1.5}

cleanupTests

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
foreach file {char pool comparison meta mtbf} {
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
} -result {0 53 {tau_ratio = 1}}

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

# the window

test meta-7.1 {the window is twice the offset at which the fit meets the nominal clock-to-Q} -body {
    lassign [clkq_points [file join $good meta_clkq_kit_rise.txt]] pasts delays
    lassign [aglet::meta::clkq_tau $pasts $delays] tau first last
    set c [aglet::meta::intercept $pasts $delays $tau $first $last]
    near [aglet::meta::window $c [lindex $delays end] $tau] 3.54857e-12 1e-3
} -result within

test meta-7.2 {the window of a known intercept, clock-to-Q and tau} -body {
    near [aglet::meta::window -1000e-12 400e-12 50e-12] 1.38288e-12 1e-3
} -result within

test meta-7.3 {a window with a tau of zero, a negative tau or a garbled intercept fails} -body {
    list [catch {aglet::meta::window -1000e-12 400e-12 0} zero] $zero \
        [catch {aglet::meta::window -1000e-12 400e-12 -50e-12} negative] $negative \
        [catch {aglet::meta::window -1O00e-12 400e-12 50e-12} garbled] $garbled
} -result {1 {window: tau must be positive: 0} 1 {window: tau must be positive: -50e-12} 1 {window: intercept must be a number: '-1O00e-12'}}

test meta-7.4 {an intercept over a region that holds no point fails} -body {
    aglet::meta::intercept {1e-15 1e-14} {8e-10 7e-10} 50e-12 1e-13 1e-12
} -returnCodes error -result {intercept: no point between d = 1e-13 s and 1e-12 s}

test meta-7.5 {the post script prints the kit's and the synchroniser's intercept, clock-to-Q and window} -body {
    lassign [post $good] code output
    lmap line [split $output \n] {
        if {![regexp {^(kit|sync)_(intercept|tcq|window)_rise_ps} $line]} continue
        set line
    }
} -result {{kit_intercept_rise_ps = -1629.32} {kit_tcq_rise_ps = 400} {kit_window_rise_ps = 3.54857} {sync_intercept_rise_ps = -1223.46} {sync_tcq_rise_ps = 400} {sync_window_rise_ps = 3.54857}}

# MTBF

proc sync_values {args} {
    global cases
    set values [aglet::char::read_values [file join $cases values_meta.csv]]
    foreach {row value} $args {
        if {$value eq ""} {
            dict unset values $row tt_025C_1v80
        } else {
            dict set values $row tt_025C_1v80 $value
        }
    }
    return $values
}

test mtbf-1.1 {a known tau and window give the MTBF computed by hand within 0.1%} -body {
    near [aglet::mtbf::seconds [aglet::mtbf::resolution 10e-9 400e-12 120e-12] 50e-12 10e-12 100e6 10e6] 2.19904e78 1e-3
} -result within

test mtbf-1.2 {a resolution time just above zero holds, and zero or less fails} -body {
    list [expr {[aglet::mtbf::resolution 10e-9 5e-9 4.999e-9] > 0}] \
        [catch {aglet::mtbf::resolution 10e-9 5e-9 5e-9} zero] $zero \
        [catch {aglet::mtbf::resolution 10e-9 5e-9 6e-9} negative] \
        [catch {aglet::mtbf::seconds 0 50e-12 10e-12 100e6 10e6} direct] $direct
} -result {1 1 {no time to resolve: a period of 10e-9 s less clock-to-Q 5e-9 s and setup 5e-9 s leaves 0.0 s} 1 1 {resolution time must be positive: 0 s}}

test mtbf-1.3 {a tau of zero or below fails} -body {
    list [catch {aglet::mtbf::seconds 9e-9 0 10e-12 100e6 10e6} zero] $zero \
        [catch {aglet::mtbf::seconds 9e-9 -50e-12 10e-12 100e6 10e6} negative] $negative
} -result {1 {tau must be positive: 0} 1 {tau must be positive: -50e-12}}

test mtbf-1.4 {a missing fit fails} -body {
    aglet::mtbf::design [sync_values meta_sync_window_fall_ps ""] tt_025C_1v80 meta_sync dffr_aglet_setup 100e6 10e6
} -returnCodes error -result {no figure meta_sync_window_fall_ps at tt_025C_1v80}

test mtbf-1.5 {a garbled figure fails} -body {
    aglet::mtbf::design [sync_values meta_sync_tau_rise_ps 4g.36] tt_025C_1v80 meta_sync dffr_aglet_setup 100e6 10e6
} -returnCodes error -result {meta_sync_tau_rise_ps at tt_025C_1v80 must be a number: '4g.36'}

test mtbf-1.6 {the worse D edge is taken, in both orders} -body {
    set rise [aglet::mtbf::design [sync_values meta_sync_tau_rise_ps 60 meta_sync_tau_fall_ps 50] \
        tt_025C_1v80 meta_sync dffr_aglet_setup 100e6 10e6]
    set fall [aglet::mtbf::design [sync_values meta_sync_tau_rise_ps 50 meta_sync_tau_fall_ps 60] \
        tt_025C_1v80 meta_sync dffr_aglet_setup 100e6 10e6]
    list [dict get $rise edge] [format %.4g [dict get $rise tau]] [dict get $fall edge] [format %.4g [dict get $fall tau]]
} -result {rise 6e-11 fall 6e-11}

test mtbf-1.7 {the second stage's setup is the larger of its two D edges, in both orders} -body {
    set first [aglet::mtbf::design [sync_values dffr_aglet_setup_rise_ps 150 dffr_aglet_setup_fall_ps 100] \
        tt_025C_1v80 meta_sync dffr_aglet_setup 100e6 10e6]
    set second [aglet::mtbf::design [sync_values dffr_aglet_setup_rise_ps 100 dffr_aglet_setup_fall_ps 150] \
        tt_025C_1v80 meta_sync dffr_aglet_setup 100e6 10e6]
    list [format %.4g [dict get $first setup]] [format %.4g [dict get $second setup]]
} -result {1.5e-10 1.5e-10}

test mtbf-1.8 {the failing offset is half the window shrunk by exp(-t_r / tau), and needs positive terms} -body {
    list [near [aglet::mtbf::failing_offset 10e-12 50e-12 250e-12] 3.36897e-14 1e-3] \
        [catch {aglet::mtbf::failing_offset 10e-12 0 250e-12} message] $message
} -result {within 1 {tau must be positive: 0}}

# the report and the datasheet

proc sync_report {values} {
    set lines [list "# Comparison with the kit's cells"]
    foreach corner {tt_025C_1v80 ss_100C_1v60} {
        lappend lines "" "## $corner" "" "### Metastability, $corner" "" {*}[aglet::char::metastability $values $corner]
    }
    join $lines \n
}

test mtbf-2.1 {the report's MTBF table holds both synchronisers at both rate pairs} -body {
    lrange [aglet::char::metastability [sync_values] tt_025C_1v80] end-3 end
} -result {{| 100 | 10 | SYNC2R_X1 | rise | 9490 | 49.36 | 12.39 | 2.54e+79 |} {| 100 | 10 | two sky130_fd_sc_hd__dfrtp_1 | rise | 9498 | 75.65 | 12.03 | 2.77e+50 |} {| 50 | 1 | SYNC2R_X1 | rise | 19490 | 49.36 | 12.39 | 4.93e+168 |} {| 50 | 1 | two sky130_fd_sc_hd__dfrtp_1 | rise | 19498 | 75.65 | 12.03 | 1.42e+109 |}}

test mtbf-2.2 {the MTBF rows read back from a report, and a garbled one fails} -body {
    set text [sync_report [sync_values]]
    list [lindex [aglet::char::mtbf_rows $text] end] \
        [catch {aglet::char::mtbf_rows [string map {2.54e+79 2.54e+7g} $text]} message] $message
} -result {{ss_100C_1v60 50 1 {two sky130_fd_sc_hd__dfrtp_1} fall 19078 183.7 65.08 3.93e+41} 1 {MTBF at tt_025C_1v80: not a number: 2.54e+7g}}

test mtbf-2.3 {SYNC2R_X1's datasheet gives its window and the MTBF beside two dfrtp_1} -body {
    source [file join $root char datasheet.tcl]
    set lines [aglet::char::meta_lines SYNC2R_X1 [sync_report [sync_values]]]
    list [lsearch -inline -glob $lines {| tt_025C_1v80 | window T_w, D rising*}] [lrange $lines end-1 end]
} -result {{| tt_025C_1v80 | window T_w, D rising (ps) | 12.39 | 1.030 |} {{| ss_100C_1v60 | 100 | 10 | 5.72e+45 | 4.46e+16 |} {| ss_100C_1v60 | 50 | 1 | 7.17e+101 | 3.93e+41 |}}}

test mtbf-2.4 {a synchroniser's datasheet without an MTBF table fails} -body {
    source [file join $root char datasheet.tcl]
    set text [sync_report [sync_values]]
    aglet::char::meta_lines SYNC2R_X1 [regsub -all {\| clock \(MHz\)[^\n]*} $text {}]
} -returnCodes error -result {SYNC2R_X1: the kit comparison has its window but no MTBF table}

test mtbf-2.5 {the datasheet's table names the kit cell of its rows, and rows against two kit cells fail} -body {
    source [file join $root char datasheet.tcl]
    set text [string map {{| DFFRH_X1 | sky130_fd_sc_hd__dfrtp_1 | metastability tau, D rising} {| DFFRH_X1 | sky130_fd_sc_hd__dfxtp_1 | metastability tau, D rising}} \
        [sync_report [sync_values]]]
    list [catch {aglet::char::meta_lines DFFRH_X1 $text} message] $message \
        [lsearch -inline -glob [aglet::char::meta_lines DFFR_X1 $text] {| corner *}]
} -result {1 {DFFRH_X1: metastability rows against 2 kit cells: sky130_fd_sc_hd__dfrtp_1, sky130_fd_sc_hd__dfxtp_1} {| corner | figure | DFFR_X1 | ratio to sky130_fd_sc_hd__dfrtp_1 |}}

# second simulation

# SYNC2R_X1's netlist from signoff's extraction, made here since the tests
# run before the cells
proc sync_netlist {} {
    global root
    exec make -s -C $root build/extracted/SYNC2R_X1.spice
    file join $root build extracted SYNC2R_X1.spice
}

proc window_deck {netlist} {
    global cases tt work
    set lines [list "* SYNC2R_X1 near its balance point at tt" [aglet::char::header $tt] \
        ".param vdd=[dict get $tt vdd]" ".include $netlist" \
        [string trim [aglet::char::slurp [file join $cases sync_window.sp]]] ".end"]
    set path [file join $work window.sp]
    aglet::char::spit $path [join $lines \n]
    return $path
}

namespace eval sync_window {
    variable finish 3.1e-9
    variable step_max 3e-12
    variable halvings 26
    # offsets of the fit, half a decade apart from 1 fs to 1 ps, and 100 ps
    # for the nominal clock-to-Q
    variable offsets {}
    for {set k 0} {$k <= 6} {incr k} {
        lappend offsets [expr {1e-15 * 10 ** ($k / 2.0)}]
    }
    lappend offsets 1e-10
    variable resolve 230e-12
    # The two sides grow alike only while the latch is linear. Past about
    # 0.4 V the master escapes to the old value more slowly than to the new,
    # so each side's resolution is read where the difference reaches 0.2 V.
    variable departure 0.2
}

# one run with D's lead at lead (s), and the measures asked for beside q1's
# final level; delay and resolved read the new value, reverted and highest the
# old
proc sync_window::run {job lead measures} {
    variable finish
    variable step_max
    variable departure
    global tt
    set half [expr {[dict get $tt vdd] / 2}]
    set clock "trig v(clk) val=$half rise=1"
    set asked [dict create \
        delay "meas tran delay $clock targ v(xsync.q1) val=$half rise=1" \
        resolved "meas tran resolved $clock targ master val=-$departure fall=last" \
        reverted "meas tran reverted $clock targ master val=$departure rise=last" \
        highest "meas tran highest max v(xsync.q1)"]
    # ngspice cannot find a value at a run's last point, so each run ends
    # 10 ps after q1 is read
    set commands [list "alter @vlead\[dc\] = [format %.17g [expr {$lead * 1e9}]]" "tran 1p [expr {$finish + 10e-12}] 0 $step_max" \
        "meas tran level find v(xsync.q1) at=$finish" "let master = v(xsync.x1_m1) - v(xsync.x1_m2)"]
    foreach name $measures {
        lappend commands [dict get $asked $name]
    }
    dict merge $job [dict create commands $commands measures [concat level $measures] lead $lead]
}

# a run's q1 at the end: 1 for the new D, 0 for the old, and an error between
proc sync_window::decided {values} {
    global tt
    set vdd [dict get $tt vdd]
    set level [dict get $values level]
    if {$level > 0.1 * $vdd && $level < 0.9 * $vdd} {
        error "q1 is at $level V at the end of the run, near neither rail"
    }
    expr {$level > $vdd / 2}
}

# The balance point's bisection, the clock-to-Q fit past it and the two runs at
# the predicted failing offset, as one search on one worker, so that every run
# uses the same loaded circuit and time steps.
proc sync_window::next {job values} {
    variable halvings
    variable offsets
    variable resolve
    set lead [dict get $job lead]
    switch -- [dict get $job phase] {
        search {
            set passed [decided $values]
            set step [llength [dict get $job record]]
            lassign [dict get $job bracket] low high
            if {$step > 1} {
                if {$passed} {
                    set high $lead
                } else {
                    set low $lead
                }
            }
            dict lappend job record [list $step $lead $passed $low $high]
            dict set job bracket [list $low $high]
            if {$step == 0} {
                return [list more [run $job $low {}]]
            }
            if {$step < $halvings + 1} {
                return [list more [run $job [expr {($low + $high) / 2}] {}]]
            }
            lassign [aglet::meta::check_search [dict get $job record] [expr {$halvings + 2}]] low high
            dict set job centre [expr {($low + $high) / 2}]
            dict set job phase points
            dict set job delays {}
            return [list more [run $job [expr {[dict get $job centre] + [lindex $offsets 0]}] delay]]
        }
        points {
            if {![decided $values]} {
                error "q1 kept its old value [format %.3g [expr {$lead - [dict get $job centre]}]] s past the balance point"
            }
            dict lappend job delays [dict get $values delay]
            set count [llength [dict get $job delays]]
            if {$count < [llength $offsets]} {
                return [list more [run $job [expr {[dict get $job centre] + [lindex $offsets $count]}] delay]]
            }
            set delays [dict get $job delays]
            lassign [aglet::meta::clkq_tau $offsets $delays] tau first last
            set c [aglet::meta::intercept $offsets $delays $tau $first $last]
            set nominal [lindex $delays end]
            set window [aglet::meta::window $c $nominal $tau]
            set offset [aglet::mtbf::failing_offset $window $tau $resolve]
            if {$offset < 1e-15 || $offset < $first || $offset > $last} {
                error "the failing offset [format %.3g $offset] s is below 1 fs or outside the fit's [format %.3g $first] to [format %.3g $last] s"
            }
            dict set job fit [dict create tau $tau c $c nominal $nominal window $window offset $offset]
            dict set job phase new
            return [list more [run $job [expr {[dict get $job centre] + $offset}] {delay resolved}]]
        }
        new {
            if {![decided $values]} {
                error "q1 kept its old value at t0 + d"
            }
            dict set job new $values
            dict set job phase old
            set offset [dict get $job fit offset]
            return [list more [run $job [expr {[dict get $job centre] - $offset}] {reverted highest}]]
        }
        old {
            if {[decided $values]} {
                error "q1 took the new value at t0 - d"
            }
            return [list done [dict create fit [dict get $job fit] new [dict get $job new] old $values \
                centre [dict get $job centre] bracket [dict get $job bracket]]]
        }
    }
}

proc window_check {} {
    global work
    set deck [window_deck [sync_netlist]]
    set job [sync_window::run [dict create name window deck $deck next sync_window::next phase search record {} \
        bracket {-2e-10 3e-10}] 3e-10 {}]
    aglet::char::pool::start 1 [file join $work window[pid]]
    set code [catch {aglet::char::pool::run [list $job]} result options]
    if {$code} {
        aglet::char::pool::stop 0
        return -options $options $result
    }
    aglet::char::pool::stop
    lindex $result 0
}

# G5's check: the offset at which the MTBF says the first stage is still
# unresolved t_r after its nominal clock-to-Q, simulated either side of t0.
# On the old side q1 never moves, so its clock-to-Q is the master's resolution
# there plus the delay from the master's resolution to q1 on the new side.
test meta-6.1 {SYNC2R_X1 at tt: clock-to-Q at t0 + d and t0 - d, d = T_w/2 exp(-t_r/tau), is t_cq + t_r within 5%} -body {
    set found [window_check]
    set expected [expr {[dict get $found fit nominal] + $sync_window::resolve}]
    set new [dict get $found new]
    set old [dict get $found old]
    set downstream [expr {[dict get $new delay] - [dict get $new resolved]}]
    list [near [dict get $new delay] $expected 0.05] [near [expr {[dict get $old reverted] + $downstream}] $expected 0.05] \
        [expr {[dict get $old highest] < [dict get $tt vdd] / 2 ? "q1 held" : "q1 rose to [dict get $old highest] V"}]
} -result {within within {q1 held}}

cleanupTests

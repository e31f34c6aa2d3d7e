package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
foreach file {char pool arcs tables liberty libread verilog comparison} {
    source [file join $root char $file.tcl]
}
set cases [file join $here cases char]
set corners [aglet::char::read_corners [file join $root signoff aglet.limits.toml]]

# runs jobs on one fresh worker
proc on_ngspice {jobs} {
    global root
    set dir [file join $root build test-char w[pid]]
    aglet::char::pool::start 1 $dir
    set code [catch {aglet::char::pool::run $jobs} result options]
    aglet::char::pool::stop
    return -options $options $result
}

proc write_deck {name lines} {
    global root
    set path [file join $root build test-char $name.sp]
    file mkdir [file dirname $path]
    set f [open $path w]
    puts $f [join $lines \n]
    close $f
    return $path
}

# measurements
test measure-1.1 {names and values are read, other lines skipped} -body {
    aglet::char::parse_measures "Doing analysis\ndelay1              =  2.176517e-10 targ=  2.4e-09 trig=  2.2e-09\nleak_power = 5.04e-10" {delay1 leak_power}
} -result {delay1 2.176517e-10 leak_power 5.04e-10}

test measure-1.2 {a failed measure fails} -body {
    aglet::char::parse_measures "Error: measure  delay1  trig(TRIG) : out of interval\n meas tran delay1 trig v(a) val=0.9 rise=3 failed!" {delay1}
} -returnCodes error -match glob -result {ngspice: Error: measure  delay1*}

test measure-1.3 {a missing measure fails, never zero} -body {
    aglet::char::parse_measures "slew1 = 1e-11" {delay1 slew1}
} -returnCodes error -result {measure delay1 missing from ngspice output}

test measure-1.4 {a garbled value fails} -body {
    aglet::char::parse_measures "delay1 = 2.1e-1x0" {delay1}
} -returnCodes error -result {measure delay1 is not a number: 2.1e-1x0}

test measure-1.5 {nan fails} -body {
    aglet::char::parse_measures "delay1 = nan" {delay1}
} -returnCodes error -result {measure delay1 is not a number: nan}

test measure-1.6 {a measure printed twice fails} -body {
    aglet::char::parse_measures "delay1 = 1e-11\ndelay1 = 2e-11" {delay1}
} -returnCodes error -result {measure delay1 printed twice}

test measure-1.7 {a convergence failure fails} -body {
    aglet::char::parse_measures "doAnalyses: TRAN:  Timestep too small; time = 1e-10\ndelay1 = 1e-11" {delay1}
} -returnCodes error -match glob -result {ngspice: doAnalyses*}

test measure-1.8 {empty output fails} -body {
    aglet::char::parse_measures "" {leak_power}
} -returnCodes error -result {measure leak_power missing from ngspice output}

# worst side state
test slowest-1.1 {the slower second state wins} -body {
    aglet::char::slowest {0.051 0.062}
} -result 1

test slowest-1.2 {the slower first state wins} -body {
    aglet::char::slowest {0.062 0.051}
} -result 0

test slowest-1.3 {of three, the middle} -body {
    aglet::char::slowest {0.03 0.09 0.05}
} -result 1

test slowest-1.4 {no state fails} -body {
    aglet::char::slowest {}
} -returnCodes error -result {no side state to choose from}

test slowest-2.1 {pick takes delay, slew and energy from the slower state} -body {
    set fast {rise {delay 0.05 slew 0.08 energy 0.004} fall {delay 0.04 slew 0.03 energy 0.002}}
    set slow {rise {delay 0.07 slew 0.06 energy 0.003} fall {delay 0.03 slew 0.05 energy 0.001}}
    list [aglet::char::pick [list $fast $slow] rise] [aglet::char::pick [list $slow $fast] rise] \
        [aglet::char::pick [list $fast $slow] fall] [aglet::char::pick [list $slow $fast] fall]
} -result {{delay 0.07 slew 0.06 energy 0.003} {delay 0.07 slew 0.06 energy 0.003} {delay 0.04 slew 0.03 energy 0.002} {delay 0.04 slew 0.03 energy 0.002}}

# Liberty tables
test liberty-1.1 {a table of the index's size is written} -body {
    aglet::char::liberty::table cell_rise delay_2_3 {0.01 0.1} {0.001 0.01 0.1} {{1 2 3} {4 5 6}} 0
} -result "cell_rise (\"delay_2_3\") \{\n    index_1(\"0.01, 0.1\");\n    index_2(\"0.001, 0.01, 0.1\");\n    values(\"1, 2, 3\", \\\n        \"4, 5, 6\");\n\}"

test liberty-1.2 {a row too few fails} -body {
    aglet::char::liberty::table cell_rise delay_3_3 {0.01 0.1 1} {0.001 0.01 0.1} {{1 2 3} {4 5 6}} 0
} -returnCodes error -result {table cell_rise: 2 rows for an index_1 of 3}

test liberty-1.3 {a row too many fails} -body {
    aglet::char::liberty::table cell_rise delay_1_3 {0.01 0.1} {0.001 0.01 0.1} {{1 2 3} {4 5 6} {7 8 9}} 0
} -returnCodes error -result {table cell_rise: 3 rows for an index_1 of 2}

test liberty-1.4 {a short row fails} -body {
    aglet::char::liberty::table cell_fall delay_2_3 {0.01 0.1} {0.001 0.01 0.1} {{1 2 3} {4 5}} 0
} -returnCodes error -result {table cell_fall: a row of 2 values for an index_2 of 3}

test liberty-1.5 {an index that does not rise fails} -body {
    aglet::char::liberty::table cell_fall delay_2_2 {0.1 0.01} {0.001 0.01} {{1 2} {4 5}} 0
} -returnCodes error -result {table cell_fall: index must rise: 0.1 then 0.01}

test liberty-1.6 {a value that is no number fails} -body {
    aglet::char::liberty::table cell_fall delay_2_2 {0.01 0.1} {0.001 0.01} {{1 2} {4 x}} 0
} -returnCodes error -result {table cell_fall value must be a number: 'x'}

test liberty-2.1 {the reader takes back what the writer wrote} -body {
    set text "library (\"t\") \{\n[aglet::char::liberty::table cell_rise delay_2_3 {0.01 0.1} {0.001 0.01 0.1} {{1 2 3} {4 5 6}} 0]\n\}"
    aglet::char::libread::table [aglet::char::libread::parse $text] cell_rise
} -result {{0.01 0.1} {0.001 0.01 0.1} {{1 2 3} {4 5 6}}}

test liberty-2.2 {an unclosed group fails} -body {
    aglet::char::libread::parse [aglet::char::slurp $cases/unclosed.lib]
} -returnCodes error -result {Liberty: a group is never closed}

test liberty-2.3 {a short row read back fails} -body {
    set library [aglet::char::libread::parse [aglet::char::slurp $cases/short_row.lib]]
    set timing [aglet::char::libread::timing [aglet::char::libread::child $library cell INV_X1] Y A]
    aglet::char::libread::table $timing cell_rise
} -returnCodes error -result {Liberty: a cell_rise row has 1 values for 2 loads}

test liberty-2.4 {bilinear lookup between points} -body {
    aglet::char::lookup {0 1} {0 2} {{0 2} {10 12}} 0.5 1
} -result 6.0

# cell descriptions
foreach name {INV_X1 NAND2_X1 NOR2_X1} {
    test char-1.$name {the library's descriptions hold} -body {
        llength [dict get [aglet::char::read_char [file join $root cells $name $name.char]] arcs]
    } -result [expr {$name eq "INV_X1" ? 1 : 2}]
}

test char-2.1 {an arc of a two-input cell without its side state fails} -body {
    aglet::char::read_char $cases/unlisted_side.char
} -returnCodes error -match glob -result {*arc A Y: side state '' must set exactly B}

test char-2.8 {every side state that switches the output must be listed} -body {
    aglet::char::read_char $cases/missing_side.char
} -returnCodes error -match glob -result {*arc C Y: side state 'A 1 B 0' switches Y but is not listed}

test char-2.2 {a listed side state that does not switch the output fails} -body {
    aglet::char::read_char $cases/dead_side.char
} -returnCodes error -match glob -result {*arc A Y: side state 'B 0' does not switch Y}

test char-2.3 {the wrong sense fails} -body {
    aglet::char::read_char $cases/wrong_sense.char
} -returnCodes error -match glob -result {*arc A Y: Y is negative_unate in side state 'B 1', not positive_unate}

test char-2.4 {a function naming an unknown pin fails} -body {
    aglet::char::read_char $cases/unknown_pin.char
} -returnCodes error -match glob -result {*names C, which is not an input}

test char-2.5 {a garbled arc line fails} -body {
    aglet::char::read_char $cases/garbled.char
} -returnCodes error -match glob -result {*expected -side*}

test char-2.6 {a description without its kit cell fails} -body {
    aglet::char::read_char $cases/no_kit.char
} -returnCodes error -match glob -result {*no kit line}

test char-2.7 {a missing description fails} -body {
    aglet::char::read_char $cases/absent.char
} -returnCodes error -match glob -result {*couldn't open*no such file*}

test char-3.1 {functions} -body {
    lmap state [aglet::char::states {A B}] {aglet::char::evaluate {!(A|B)} $state}
} -result {1 0 0 0}

test char-3.2 {xor binds tighter than and} -body {
    lmap state [aglet::char::states {A B C}] {aglet::char::evaluate {A&B^C} $state}
} -result {0 0 0 0 0 1 1 0}

test char-3.3 {Verilog form of a function} -body {
    aglet::char::verilog_expr {!(A&B) | C*D + !E}
} -result {~(A&B) | C&D | ~E}

# corners
test corners-1.1 {the locked corners} -body {
    dict get $corners ss_100C_1v60
} -result {name ss_100C_1v60 process ss vdd 1.6 temp 100 res high cap high}

test corners-1.2 {corners between other tables} -body {
    dict keys [aglet::char::read_corners $cases/corners_two.toml]
} -result {tt_025C_1v80 ss_100C_1v60}

test corners-1.3 {a garbled corner line fails} -body {
    aglet::char::read_corners $cases/corners_garbled.toml
} -returnCodes error -match glob -result {*:6: cannot read corner line: vdd = 1.8 V}

test corners-1.4 {no corner fails} -body {
    aglet::char::read_corners $cases/corners_none.toml
} -returnCodes error -match glob -result {*no \[\[corner\]\] table}

test corners-1.5 {a corner without vdd fails} -body {
    aglet::char::read_corners $cases/corners_no_vdd.toml
} -returnCodes error -match glob -result {*a corner has no vdd}

test corners-1.6 {an unknown process fails} -body {
    aglet::char::read_corners $cases/corners_nokit.toml
} -returnCodes error -match glob -result {*unknown process nokit}

test corners-2.1 {the header loads the corner's own model files} -body {
    set header [aglet::char::header [dict get $corners ss_100C_1v60]]
    list [regexp {parameters_fet_ss.spice} $header] [regexp {res_high__cap_high__lin.spice} $header] \
        [regexp -line {^\.temp 100$} $header]
} -result {1 1 1}

test corners-2.2 {simulator options are those that signoff gets} -body {
    set text [aglet::char::slurp [file join $root signoff aglet.toml]]
    regexp -line {^options\s*=\s*"([^"]*)"} $text - options
    list [expr {$options eq $aglet::char::options}] [regexp -line "^\\.option $aglet::char::options\$" \
        [aglet::char::header [dict get $corners tt_025C_1v80]]]
} -result {1 1}

test corners-2.3 {gmin and abstol at most 1e-15} -body {
    foreach setting $aglet::char::options {
        lassign [split $setting =] name value
        dict set found $name [expr {$value <= 1e-15}]
    }
    set found
} -result {gmin 1 abstol 1}

# window, settling and bends
proc arc_values {end1 end2} {
    dict create delay1 3e-11 slew1 2e-11 supply1 -1e-15 well1 0 input1 -5e-15 end1 $end1 \
        delay2 4e-11 slew2 3e-11 supply2 -2e-14 well2 0 input2 5e-15 end2 $end2
}
set job {name probe window 2e-9 first fall vdd 1.8 load 1e-14}

test settle-1.1 {an output within 1% of its rail passes} -body {
    dict get [aglet::char::arc_figures $job [arc_values 0.0179 1.7821] 0 0] rise delay
} -result 4e-11

test settle-1.2 {a falling output 1.01% above ground fails} -body {
    aglet::char::arc_figures $job [arc_values 0.01818 1.8] 0 0
} -returnCodes error -match glob -result {probe: output at 0.018 V, not settled, by the end of window 1}

test settle-1.3 {a rising output 1.01% below the supply fails} -body {
    aglet::char::arc_figures $job [arc_values 0 1.78182] 0 0
} -returnCodes error -match glob -result {probe: output at 1.782 V, not settled, by the end of window 2}

test energy-1.1 {the load's CV2 comes off the rising edge only, leakage off both} -body {
    set figures [aglet::char::arc_figures $job [arc_values 0 1.8] 1e-7 2e-7]
    list [format %.4g [dict get $figures fall energy]] [format %.4g [dict get $figures rise energy]] \
        [format %.4g [dict get $figures inputrise]] [format %.4g [dict get $figures inputfall]]
} -result {1.6e-15 3.2e-15 2.778e-15 2.778e-15}

test bend-1.1 {2.6% and 1.1 ps off is a bend} -body {
    aglet::char::missed 0.0423 [expr {0.0423 - 0.0011}]
} -result 1

test bend-1.2 {2.4% off is no bend however many picoseconds} -body {
    aglet::char::missed 1.0 0.976
} -result 0

test bend-1.3 {0.9 ps off is no bend however many percent} -body {
    aglet::char::missed 0.010 0.0091
} -result 0

test bend-1.4 {a bend above the table counts as one below} -body {
    aglet::char::missed 0.0423 [expr {0.0423 + 0.0011}]
} -result 1

# ngspice
test pool-1.1 {no ngspice on the path fails} -setup {
    set saved $env(PATH)
    set env(PATH) [file join $root build test-char empty]
} -body {
    aglet::char::pool::start 1 [file join $root build test-char nopath]
} -cleanup {
    set env(PATH) $saved
    aglet::char::pool::stop
} -returnCodes error -result {ngspice is not on the path}

test pool-1.2 {a measure that fails in ngspice fails the batch} -body {
    set deck [write_deck divider [list "* divider" "v1 a 0 1" "r1 a b 1k" "r2 b 0 1k" ".end"]]
    on_ngspice [list [dict create name divider deck $deck \
        commands {{tran 1n 10n} {meas tran never when v(b)=0.9}} measures never]]
} -returnCodes error -match glob -result {divider: ngspice: *}

test pool-1.3 {jobs come back in order on one worker} -body {
    set deck [write_deck divider [list "* divider" ".param top=1" "v1 a 0 {top}" "r1 a b 1k" "r2 b 0 1k" ".end"]]
    set jobs {}
    foreach top {1 3 2} {
        lappend jobs [dict create name divider$top deck $deck \
            commands [list "alterparam top=$top" reset op "let middle = v(b)" "print middle"] measures middle]
    }
    lmap result [on_ngspice $jobs] {format %.2f [dict get $result middle]}
} -result {0.50 1.50 1.00}

test pool-1.4 {a job finds no plot of the job before it on the same worker} -body {
    set deck [write_deck divider [list "* divider" "v1 a 0 1" "r1 a b 1k" "r2 b 0 1k" ".end"]]
    on_ngspice [list \
        [dict create name first deck $deck commands {{tran 1n 10n} {meas tran middle find v(b) at=5n}} measures middle] \
        [dict create name second deck $deck commands {{let back = tran1.v(b)[0]} {print back}} measures back]]
} -returnCodes error -match glob -result {second: *}

# The off current of nfet_01v8 (W 0.65 um, L 0.15 um, 1.8 V, tt, 25 C) is
# 0.12 pA at gmin 1e-18 S and 1.92 pA at ngspice's default 1e-12 S, so a 25%
# band about 0.12 pA holds at the characteriser's options and fails at the
# default.
proc off_current {name extra} {
    global corners
    set deck [write_deck $name [list "* nfet_01v8 off current" \
        [aglet::char::header [dict get $corners tt_025C_1v80]] {*}$extra \
        "xn d 0 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15" "vd d 0 1.8" ".end"]]
    set result [on_ngspice [list [dict create name nfet_off deck $deck \
        commands {op {let off_current = -i(vd)} {print off_current}} measures off_current]]]
    dict get [lindex $result 0] off_current
}

test leakage-1.1 {nfet off current at the characteriser's gmin is 0.12 pA} -body {
    set current [off_current nfet_off {}]
    expr {abs($current - 0.12e-12) <= 0.25 * 0.12e-12 ? "within" : "off: $current A"}
} -result within

test leakage-1.2 {the default gmin floor is outside the same band} -body {
    set current [off_current nfet_off_default_gmin {{.option gmin=1e-12}}]
    expr {abs($current - 0.12e-12) <= 0.25 * 0.12e-12 ? "within: $current A" : "outside"}
} -result outside

# figures that signoff does not simulate again
set library [aglet::char::libread::parse [aglet::char::slurp [file join $root lib aglet__tt_025C_1v80.lib]]]

# The pfet_01v8 (W 1.0 um) off current is 280 pA at tt and 25 C, so INV_X1 with
# A high leaks 280 pA x 1.8 V = 504 pW.
test hand-1.1 {INV_X1 leakage with A high against the pfet's off current} -body {
    foreach group [aglet::char::libread::children [aglet::char::libread::child $library cell INV_X1] leakage_power] {
        if {[aglet::char::libread::attribute $group when] eq "A"} {
            set nanowatts [aglet::char::libread::attribute $group value]
        }
    }
    expr {abs($nanowatts - 0.504) <= 0.1 * 0.504 ? "within 10%" : "off: $nanowatts nW"}
} -result {within 10%}

# The datasheet reads the tables at 50 ps and 10 fF, between grid points. A
# second simulation at exactly that point must agree within 3%. NOR2_X1's rise
# is about twice its fall there, so a swapped edge or a factor of 2 fails.
test second-1.1 {NOR2_X1 datasheet delays against a simulation at 50 ps and 10 fF} -setup {
    exec make -s -C $root build/extracted/NOR2_X1.spice
} -body {
    set cell [aglet::char::read_char [file join $root cells NOR2_X1 NOR2_X1.char]]
    set corner [dict get $corners tt_025C_1v80]
    set deck [aglet::char::deck $cell $corner [file join $root build extracted NOR2_X1.spice] \
        [file join $root build test-char NOR2_X1.sp]]
    set arc [lindex [dict get $cell arcs] 0]
    set job [aglet::char::arc_job $cell $deck 1.8 $arc {B 0} 50e-12 10e-15]
    set figures [aglet::char::arc_figures $job [lindex [on_ngspice [list $job]] 0] 0 0]
    set timing [aglet::char::libread::timing [aglet::char::libread::child $library cell NOR2_X1] Y A]
    set report {}
    foreach edge {rise fall} type {cell_rise cell_fall} {
        set table [aglet::char::libread::at $timing $type 0.05 0.01]
        set simulated [expr {[dict get $figures $edge delay] * 1e9}]
        lappend report $edge [expr {abs($table - $simulated) <= 0.03 * $simulated ? "within 3%" : "table $table ns, ngspice $simulated ns"}]
    }
    lappend report ratio [expr {[aglet::char::libread::at $timing cell_rise 0.05 0.01] / [aglet::char::libread::at $timing cell_fall 0.05 0.01] > 1.5}]
} -result {rise {within 3%} fall {within 3%} ratio 1}

# The arcs' steps follow the truncation error up to as much as 100 ps at
# large loads. Each figure must agree with a run whose steps are at most
# 1 ps: delays within 1% or 1 ps, slews within 2% or 1 ps, energies within 2%
# or 0.2 fJ. The points are BUF_X8 at 79 ps and at 1.06 ns with 0.5 pF, where
# the steps reach 25 ps, BUF_X8 at 220 ps and 50 fF, INV_X1 at 5 ns and
# 0.5 fF, the slowest ramp, and INV_X4 at 10 ps and 54 fF. With steps of up
# to 100 ps from 0.5 pF, BUF_X8's energy at 1.06 ns and 0.5 pF reads 2.6% low,
# and under ngspice's default tolerances INV_X4's energy reads 2.6% low, and
# the test fails.
test second-1.2 {arc figures under the truncation-error steps against steps of at most 1 ps} -setup {
    exec make -s -C $root build/extracted/BUF_X8.spice build/extracted/INV_X1.spice build/extracted/INV_X4.spice
} -body {
    set corner [dict get $corners tt_025C_1v80]
    set report {}
    foreach {name slew load} {BUF_X8 7.93701e-11 5e-13 BUF_X8 1.057372e-9 5e-13 BUF_X8 2.2e-10 5e-14 INV_X1 5e-9 5e-16 \
            INV_X4 1e-11 5.41202e-14} {
        set cell [aglet::char::read_char [file join $root cells $name $name.char]]
        set deck [aglet::char::deck $cell $corner [file join $root build extracted $name.spice] \
            [file join $root build test-char $name.sp]]
        set job [aglet::char::arc_job $cell $deck 1.8 [lindex [dict get $cell arcs] 0] {} $slew $load]
        set fine $job
        dict set fine commands [lmap command [dict get $job commands] {
            regsub {^tran (\S+) (\S+) 0 (\S+)$} $command {tran 1e-13 \2 0 1e-12}
        }]
        lassign [on_ngspice [list $job $fine]] values fine_values
        set figures [aglet::char::arc_figures $job $values 0 0]
        set fine_figures [aglet::char::arc_figures $fine $fine_values 0 0]
        foreach edge {rise fall} {
            foreach {figure share floor} {delay 0.01 1e-12 slew 0.02 1e-12 energy 0.02 0.2e-15} {
                set value [dict get $figures $edge $figure]
                set reference [dict get $fine_figures $edge $figure]
                if {abs($value - $reference) > max($share * abs($reference), $floor)} {
                    lappend report "$name $slew $load $edge $figure: $value against $reference"
                }
            }
        }
    }
    return $report
} -result {}

test verilog-1.1 {specify delays are the Liberty's at 50 ps and 10 fF} -body {
    set cell [aglet::char::read_char [file join $root cells NAND2_X1 NAND2_X1.char]]
    set text [aglet::char::verilog $cell $library lib/aglet__tt_025C_1v80.lib]
    set timing [aglet::char::libread::timing [aglet::char::libread::child $library cell NAND2_X1] Y B]
    regexp {\(B => Y\) = \(([0-9.]+), ([0-9.]+)\);} $text - rise fall
    list [expr {abs($rise - [aglet::char::libread::at $timing cell_rise 0.05 0.01]) < 5e-5}] \
        [expr {abs($fall - [aglet::char::libread::at $timing cell_fall 0.05 0.01]) < 5e-5}]
} -result {1 1}

test verilog-1.3 {SYNC2R_X1's model takes D into IQ1 and IQ1 into IQ on one edge, and clears both} -body {
    set cell [aglet::char::read_char [file join $root cells SYNC2R_X1 SYNC2R_X1.char]]
    set text [aglet::char::verilog $cell $library lib/aglet__tt_025C_1v80.lib]
    list [regexp {reg IQ1, IQ;} $text] \
        [regexp {if \(!RESET_B\) begin\s+IQ1 <= 1'b0;\s+IQ <= 1'b0;\s+end else begin\s+IQ1 <= D;\s+IQ <= IQ1;\s+end} $text] \
        [regexp {assign Q = IQ;} $text]
} -result {1 1 1}

test verilog-1.2 {a cell missing from the Liberty fails} -body {
    set cell [aglet::char::read_char [file join $root cells NAND2_X1 NAND2_X1.char]]
    dict set cell name NAND3_X1
    aglet::char::verilog $cell $library lib/aglet__tt_025C_1v80.lib
} -returnCodes error -result {Liberty: no cell NAND3_X1}

proc bench_figures {bench names} {
    global root
    set text [exec signoff sim [file join $root signoff aglet.toml] $bench --corner tt_025C_1v80]
    set figures {}
    foreach name $names {
        if {![regexp "\\m$name=(\[-0-9.eE+\]+)" $text - number]} {
            error "$bench printed no $name"
        }
        dict set figures $name $number
    }
    return $figures
}

# The kit-comparison bench against hand figures. The load alone draws
# 10 fF x 1.8 V x 1.8 V = 32.4 fJ a cycle; INV_X1's own output adds about
# 1.9 fF (0.54 fF of wiring, 0.16 fF from A, about 0.73 fF of drain junction and
# 0.44 fF of gate-drain overlap counted twice), 38.5 fJ in all. The leakage is
# the off current of the pfet (280 pA) with A high and of the nfet (0.12 pA)
# with A low.
test bench-1.1 {INV_X1 energy and leakage in its kit-comparison bench at tt} -setup {
    exec make -s -C $root cells
} -body {
    set figures [bench_figures kit_inv {aglet_energy_fj aglet_leak1_pa aglet_leak0_pa}]
    set report {}
    foreach {name hand band} {aglet_energy_fj 38.5 0.1 aglet_leak1_pa 280 0.1 aglet_leak0_pa 0.12 0.25} {
        set value [dict get $figures $name]
        lappend report $name [expr {abs($value - $hand) <= $band * $hand ? "within" : "$value against $hand"}]
    }
    return $report
} -result {aglet_energy_fj within aglet_leak1_pa within aglet_leak0_pa within}

# The bench's inputs come from an inv_1, whose edges lie between 10 and 100 ps
# (20% to 80%), so each of NOR2_X1's delays lies between the Liberty's at those
# slews and 10 fF. Its rise is about three times its fall, so a swapped edge
# or a factor of 2 falls outside.
test bench-1.2 {NOR2_X1 delays in its kit-comparison bench at tt} -setup {
    exec make -s -C $root cells
} -body {
    set figures [bench_figures kit_nor2 {aglet_rise_ps aglet_fall_ps}]
    set timing [aglet::char::libread::timing [aglet::char::libread::child $library cell NOR2_X1] Y A]
    set report {}
    foreach {name type} {aglet_rise_ps cell_rise aglet_fall_ps cell_fall} {
        set low [expr {[aglet::char::libread::at $timing $type 0.01 0.01] * 1e3}]
        set high [expr {[aglet::char::libread::at $timing $type 0.1 0.01] * 1e3}]
        set value [dict get $figures $name]
        lappend report $name [expr {$value >= $low && $value <= $high ? "between" : "$value outside $low to $high"}]
    }
    return $report
} -result {aglet_rise_ps between aglet_fall_ps between}

# kit comparison report
test comparison-1.1 {signoff's values are read by row and corner} -body {
    aglet::char::read_values $cases/values_good.csv
} -result {inv_aglet_rise_ps {tt_025C_1v80 80.14862 ss_100C_1v60 105.6923}}

test comparison-1.2 {another table's header fails} -body {
    aglet::char::read_values $cases/values_header.csv
} -returnCodes error -match glob -result {*not signoff's values table: row,corner,value}

test comparison-1.3 {a garbled value fails} -body {
    aglet::char::read_values $cases/values_garbled.csv
} -returnCodes error -match glob -result {*inv_aglet_rise_ps at tt_025C_1v80 is not a number: 80.1x}

test comparison-1.4 {a short line fails} -body {
    aglet::char::read_values $cases/values_short.csv
} -returnCodes error -match glob -result {*cannot read line: inv_aglet_rise_ps,tt_025C_1v80,80.1}

test comparison-1.5 {a figure missing from the run fails} -body {
    aglet::char::comparison [aglet::char::read_values $cases/values_good.csv] tt_025C_1v80 test
} -returnCodes error -result {no figure inv_kit_rise_ps at tt_025C_1v80}

cleanupTests

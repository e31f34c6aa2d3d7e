# The sizing study of DFFRH_X1: DFFR_X1's schematic with each latch's
# forward and feedback fets widened by a multiple, and at each multiple the
# metastability time constant of the master and of the slave latch, by the
# metastability bench's method, beside clock-to-Q, setup, the D and CLK pin
# capacitances and the clock energy. `make sizing` runs it; it is a study,
# not part of CI, and writes build/sizing/report.md.

set aglet_sizing_root [file dirname [file dirname [file normalize [info script]]]]
foreach file {char pool arcs tables liberty flop meta} {
    source [file join $aglet_sizing_root char $file.tcl]
}

namespace eval aglet::sizing {
    variable multiples {1 1.5 2 3 4}

    # each latch's forward and feedback fets in DFFR_X1's schematic: the
    # master's inverter and clocked NAND, the slave's NAND and clocked
    # inverter
    variable latches {
        master {MN4 MP4 MN5 MN6 MN7 MP5 MP6 MP7}
        slave {MN9 MN10 MP9 MP10 MN11 MN12 MP11 MP12}
    }

    # The slave latch alone, as the slave bench drives it: the clock
    # inverters, the master's forward inverter, which drives m2 from m1, and
    # the slave with its output inverter.
    variable slave_devices {MN0 MP0 MN1 MP1 MN4 MP4 MN8 MP8 MN9 MN10 MP9 MP10 MN11 MN12 MP11 MP12 MN13 MP13}

    # the search's bracket of the lead, s, and its halvings, which bring 0.8 ns
    # to 0.006 fs
    variable bracket {-0.3e-9 0.5e-9}
    variable halvings 27

    # clock-to-Q points past the balance point: a quarter decade apart from
    # 1 fs to 100 ps
    variable points 21

    # the point of the side figures: slews in ns, load in pF
    variable slew 0.05
    variable load 0.01
}

# a side's name in the benches' vectors: k1, k1_5, k2 ...
proc aglet::sizing::side {multiple} {
    return k[string map {. _} $multiple]
}

# DFFR_X1's schematic as subcircuit name, with the widths of devices times
# multiple, to the 0.005 um grid
proc aglet::sizing::scaled {text cell name multiple devices} {
    if {![string is double -strict $multiple] || $multiple <= 0} {
        error "a width multiple must be a positive number: '$multiple'"
    }
    set lines {}
    set inside 0
    set found {}
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s+(.*)$" $line - ports]} {
            set inside 1
            lappend lines ".SUBCKT $name $ports"
            continue
        }
        if {!$inside} {
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} {
            lappend lines ".ENDS $name"
            set inside 2
            break
        }
        set device [lindex [regexp -inline {^\S+} $line] 0]
        if {$device in $devices} {
            if {![regexp -nocase {\mW=([0-9.]+)} $line - width]} {
                error "$device has no width: $line"
            }
            set wide [expr {round($width * $multiple / 0.005) * 0.005}]
            regsub -nocase {\mW=[0-9.]+} $line [format W=%.3f $wide] line
            lappend found $device
        }
        lappend lines $line
    }
    if {$inside != 2} {
        error "no subcircuit $cell in the schematic"
    }
    foreach device $devices {
        if {$device ni $found} {
            error "$cell has no device $device"
        }
    }
    join $lines \n
}

# the slave latch of a scaled schematic as its own subcircuit: CLK, m1 (the
# input of the master's forward inverter), RESET_B, the supplies and Q
proc aglet::sizing::slave_latch {text name} {
    variable slave_devices
    set lines [list ".SUBCKT $name CLK m1 RESET_B VGND VNB VPB VPWR Q"]
    set found {}
    foreach line [split $text \n] {
        set device [lindex [regexp -inline {^\S+} $line] 0]
        if {$device in $slave_devices} {
            lappend lines $line
            lappend found $device
        }
    }
    foreach device $slave_devices {
        if {$device ni $found} {
            error "the schematic has no device $device"
        }
    }
    lappend lines ".ENDS $name"
    join $lines \n
}

# the benches

# One metastability bench for several copies, each driven through the kit's
# inv_1 on its clock and data, as benches/meta_dffr.sp does. kind flop: the
# copies are flops, and the test edge is CLK rising at 2.25 ns after a first
# rise at 0.25 ns; kind slave: the copies are slave latches, CLK is high from
# the start and the test edge is its fall at 2.25 ns. copies: {side subckt
# growth} with growth the pair of inner nodes whose difference grows.
proc aglet::sizing::bench {kind corner copies includes} {
    variable bracket
    variable halvings
    variable points
    set vdd [dict get $corner vdd]
    set lines [list "* metastability of the sizing study's ${kind}s at [dict get $corner name], written by char/sizing.tcl"]
    lappend lines [aglet::char::header $corner]
    lappend lines ".option method=gear"
    foreach path $includes {
        lappend lines ".include $path"
    }
    lappend lines "vdriver driver_supply 0 $vdd" "vcell cell_supply 0 $vdd" "vreset reset_b 0 $vdd"
    if {$kind eq "flop"} {
        lappend lines "vclock clock 0 pwl(0 $vdd 0.2n $vdd 0.3n 0 1.7n 0 1.8n $vdd 2.2n $vdd 2.3n 0)"
    } elseif {$kind eq "slave"} {
        lappend lines "vclock clock 0 pwl(0 0 2.2n 0 2.3n $vdd)"
    } else {
        error "unknown bench kind $kind"
    }
    set sides {}
    foreach copy $copies {
        lassign $copy side subckt growth
        lappend sides $side
        foreach edge {rise fall} {
            set name ${side}_$edge
            lappend lines "vlead_$name lead_$name 0 0"
            # Q's new value is high for rise; the flop's D follows the driver's
            # output, the slave's Q its inverse
            set sign [expr {($edge eq "rise") == ($kind eq "flop") ? "-" : "+"}]
            lappend lines "bdata_$name data_$name 0 v=[expr {$vdd / 2.0}]*(1 $sign tanh((time - 2.25n + v(lead_$name)*1n)/30p))"
            lappend lines "xclock_$name clock 0 0 driver_supply driver_supply clk_$name sky130_fd_sc_hd__inv_1"
            lappend lines "xdata_$name data_$name 0 0 driver_supply driver_supply d_$name sky130_fd_sc_hd__inv_1"
            lappend lines "x$name clk_$name d_$name reset_b 0 0 cell_supply cell_supply q_$name $subckt"
            lappend lines "cload_$name q_$name 0 10f"
        }
    }
    set clock_sense [expr {$kind eq "flop" ? "fall" : "rise"}]
    # the clock pin's test edge: the driver inverts the source
    set pin_sense [expr {$kind eq "flop" ? "rise" : "fall"}]
    lappend lines .control "set num_threads=1" "set wr_vecnames" "set wr_singlescale" \
        "let since = 1.5n" "let finish = 6.8n" "let undecided = 0" "let step_max = 3p" \
        "let halvings = $halvings" "let steps = halvings + 2" "let half = [expr {$vdd / 2.0}]" "let supply = $vdd"
    foreach side $sides {
        foreach edge {rise fall} {
            set name ${side}_$edge
            lappend lines "let low_$name = [expr {[lindex $bracket 0] * 1e9}]" "let high_$name = [expr {[lindex $bracket 1] * 1e9}]" \
                "let tried_$name = vector(steps)*0" "let passed_$name = vector(steps)*0" \
                "let lows_$name = vector(steps)*0" "let highs_$name = vector(steps)*0"
        }
    }
    lappend lines "let step = 0" "repeat [expr {$halvings + 2}]"
    foreach side $sides {
        foreach edge {rise fall} {
            set name ${side}_$edge
            lappend lines "  let now_$name = (low_$name + high_$name)/2" \
                "  if step eq 0" "    let now_$name = high_$name" "  end" \
                "  if step eq 1" "    let now_$name = low_$name" "  end" \
                "  alter @vlead_$name\[dc\] = now_$name"
        }
    }
    lappend lines "  tran 1p \$&finish 0 \$&step_max" "  set run = \$curplot"
    foreach copy $copies {
        lassign $copy side subckt growth
        foreach edge {rise fall} {
            set name ${side}_$edge
            set data_sense [expr {($edge eq "rise") == ($kind eq "flop") ? "rise" : "fall"}]
            set test [expr {$edge eq "rise" ? "gt" : "lt"}]
            lappend lines \
                "  meas tran clock_$name when v(clk_$name)=\$&half $pin_sense=1 td=\$&since > /dev/null" \
                "  meas tran data_$name when v(d_$name)=\$&half $data_sense=1 td=\$&since > /dev/null" \
                "  meas tran level_$name find v(q_$name) at=\$&finish > /dev/null" \
                "  let pass_$name = level_$name $test half" \
                "  let open_$name = (level_$name gt 0.1*supply) & (level_$name lt 0.9*supply)" \
                "  let lead_$name = clock_$name - data_$name" \
                "  let master = v(x$name.[lindex $growth 0]) - v(x$name.[lindex $growth 1])" \
                "  if pass_$name" "    wrdata meta_master_$name.txt master" "  end"
        }
    }
    lappend lines "  setplot const"
    foreach side $sides {
        foreach edge {rise fall} {
            set name ${side}_$edge
            lappend lines "  let pass = {\$run}.pass_$name" "  let undecided = undecided + {\$run}.open_$name" \
                "  let tried_$name\[step\] = now_$name" "  let passed_$name\[step\] = pass" \
                "  if step eq 0" "    let ends_$name = pass" "    let t0_$name = {\$run}.lead_$name" "    let edge_$name = {\$run}.clock_$name" "  end" \
                "  if step eq 1" "    let ends_$name = ends_$name*(1 - pass)" "  end" \
                "  if step gt 1" "    if pass" "      let high_$name = now_$name" "      let t0_$name = {\$run}.lead_$name" \
                "      let edge_$name = {\$run}.clock_$name" "    else" "      let low_$name = now_$name" "    end" "  end" \
                "  let lows_$name\[step\] = low_$name" "  let highs_$name\[step\] = high_$name"
        }
    }
    lappend lines "  destroy \$run" "  let step = step + 1" "end"
    lappend lines "let points = $points"
    foreach side $sides {
        foreach edge {rise fall} {
            set name ${side}_$edge
            lappend lines "let centre_$name = (low_$name + high_$name)/2" "let past_$name = vector(points)*0" "let delay_$name = vector(points)*0"
        }
    }
    lappend lines "let point = 0" "repeat $points" "  let beyond = 1e-6*10^(point/4)"
    foreach side $sides {
        foreach edge {rise fall} {
            set name ${side}_$edge
            lappend lines "  alter @vlead_$name\[dc\] = centre_$name + beyond"
        }
    }
    lappend lines "  tran 1p \$&finish 0 \$&step_max" "  set run = \$curplot"
    foreach side $sides {
        foreach edge {rise fall} {
            set name ${side}_$edge
            lappend lines "  meas tran clkq_$name trig v(clk_$name) val=\$&half $pin_sense=1 td=\$&since targ v(q_$name) val=\$&half $edge=1 td=\$&since > /dev/null"
        }
    }
    lappend lines "  setplot const"
    foreach side $sides {
        foreach edge {rise fall} {
            set name ${side}_$edge
            lappend lines "  let past_$name\[point\] = beyond*1n" "  let delay_$name\[point\] = {\$run}.clkq_$name"
        }
    }
    lappend lines "  destroy \$run" "  let point = point + 1" "end" \
        "if undecided" "  echo Error: Q of a search run was not near a rail when read" "end" \
        "setplot new" "let step = vector(steps)" "setscale step"
    foreach side $sides {
        foreach edge {rise fall} {
            set name ${side}_$edge
            lappend lines "let ok = const.ends_$name" "if ok" \
                "  let tried = const.tried_$name*1n" "  let passed = const.passed_$name" \
                "  let low = const.lows_$name*1n" "  let high = const.highs_$name*1n" \
                "  wrdata meta_search_$name.txt tried passed low high" "else" \
                "  echo Error: the $edge search of $side has no balance point between its ends" "end"
        }
    }
    lappend lines "setplot new" "let point = vector(points)" "setscale point"
    foreach side $sides {
        foreach edge {rise fall} {
            set name ${side}_$edge
            lappend lines "let past = const.past_$name" "let delay = const.delay_$name" "wrdata meta_clkq_$name.txt past delay"
        }
    }
    lappend lines "setplot new" "let index = vector(1)" "setscale index"
    foreach side $sides {
        foreach edge {rise fall} {
            set name ${side}_$edge
            lappend lines "let t0 = const.t0_$name" "let edge = const.edge_$name" "let steps = const.steps" \
                "wrdata meta_balance_$name.txt t0 edge steps"
        }
    }
    lappend lines .endc .end
    join $lines \n
}

# the run

# a CDL fet line as ngspice takes the kit's fets, which are subcircuits
proc aglet::sizing::spice {text} {
    regsub -all -line {^(M\S+\s)} $text {X\1} text
    return $text
}

proc aglet::sizing::schematics {cdl} {
    variable multiples
    variable latches
    set devices [concat {*}[dict values $latches]]
    set text [aglet::char::slurp $cdl]
    set netlists {}
    foreach multiple $multiples {
        set side [side $multiple]
        set flop [scaled $text DFFR_X1 DFFR_$side $multiple $devices]
        dict set netlists $side [dict create multiple $multiple flop [spice $flop] slave [spice [slave_latch $flop SLAVE_$side]]]
    }
    return $netlists
}

# ngspice in batch on a bench, in its own folder with the kit's start-up file
proc aglet::sizing::run_bench {dir deck} {
    set spinit [file join [aglet::char::pdk_root] $aglet::char::models_dir spinit]
    aglet::char::spit [file join $dir .spiceinit] "[string trimright [aglet::char::slurp $spinit]]\nset num_threads=1\nset numdgt=15"
    set log [file join $dir ngspice.log]
    if {[catch {exec bash -c {cd "$1" && exec ngspice -b "$2"} sizing $dir $deck > $log 2>@1} message]} {
        error "ngspice failed on $dir/$deck: $message"
    }
    set text [aglet::char::slurp $log]
    if {[regexp -line {^.*(Error|error:|aborted|too small).*$} $text line]} {
        error "$dir/$deck: $line"
    }
}

# clock-to-Q, setup, pin capacitances and clock energy of every multiple's
# flop at one corner, on the characteriser's pool
proc aglet::sizing::side_figures {dir corner netlists cell} {
    variable slew
    variable load
    set vdd [dict get $corner vdd]
    set jobs {}
    set owners {}
    dict for {side entry} $netlists {
        set netlist [file join $dir DFFR_$side.spice]
        aglet::char::spit $netlist [dict get $entry flop]
        set named [dict replace $cell name DFFR_$side]
        set deck [aglet::char::flop::deck $named $corner $netlist [file join $dir deck_$side.sp]]
        lappend jobs [aglet::char::flop::clock_job $named $deck $vdd [expr {$slew * 1e-9}] [expr {$load * 1e-12}]]
        lappend owners [list $side clock]
        foreach pin {CLK D} {
            foreach level {0 1} {
                lappend jobs [aglet::char::flop::input_job $named $deck $vdd $pin [expr {$slew * 1e-9}] 0.5e-15 $level]
                lappend owners [list $side $pin $level]
            }
        }
        foreach edge {rise fall} {
            lappend jobs [aglet::char::flop::table_job $named $deck $vdd setup $edge [list $slew] [list $slew] [expr {$load * 1e-12}]]
            lappend owners [list $side setup $edge]
        }
    }
    set figures {}
    foreach job $jobs owner $owners values [aglet::char::pool::run $jobs] {
        lassign $owner side what key
        switch -- $what {
            clock {
                set found [aglet::char::flop::clock_figures $job $values 0]
                dict set figures $side clkq_rise [expr {[dict get $found rise delay] * 1e3}]
                dict set figures $side clkq_fall [expr {[dict get $found fall delay] * 1e3}]
            }
            CLK - D {
                set found [aglet::char::flop::input_figures $job $values 0]
                dict lappend figures $side ${what}_cap [expr {1e3 * max([dict get $found caprise], [dict get $found capfall])}]
                if {$what eq "CLK"} {
                    dict lappend figures $side clock_energy [expr {1e3 * ([dict get $found rise] + [dict get $found fall])}]
                }
            }
            setup {
                dict set figures $side setup_$key [expr {[lindex [dict get $values rows] 0 0] * 1e3}]
            }
        }
    }
    return $figures
}

proc aglet::sizing::mean {values} {
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

proc aglet::sizing::main {argv} {
    global aglet_sizing_root
    cd $aglet_sizing_root
    set corners [aglet::char::read_corners signoff/aglet.limits.toml]
    set cell [aglet::char::read_char cells/DFFR_X1/DFFR_X1.char]
    set netlists [schematics cells/DFFR_X1/DFFR_X1.cdl]
    set kit [file join [aglet::char::pdk_root] sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice]
    set top [file normalize build/sizing]
    file delete -force $top

    # the benches, one ngspice each, in the background
    set running {}
    dict for {corner_name corner} $corners {
        foreach kind {flop slave} {
            set dir [file join $top $corner_name $kind]
            file mkdir $dir
            set copies {}
            set text {}
            dict for {side entry} $netlists {
                append text [dict get $entry $kind] \n
                lappend copies [list $side [expr {$kind eq "flop" ? "DFFR_$side" : "SLAVE_$side"}] \
                    [expr {$kind eq "flop" ? {m1 m2} : {s1 s2}}]]
            }
            aglet::char::spit [file join $dir cells.spice] $text
            aglet::char::spit [file join $dir bench.sp] [bench $kind $corner $copies [list $kit [file join $dir cells.spice]]]
            lappend running [list $dir [open |[list tclsh [info script] -bench $dir] r]]
        }
    }

    # the side figures on the pool, on the cores the benches leave
    set workers [expr {max(1, [exec nproc] - [llength $running])}]
    set figures {}
    aglet::char::pool::start $workers [file join $top pool]
    if {[catch {
        dict for {corner_name corner} $corners {
            set dir [file join $top $corner_name figures]
            file mkdir $dir
            dict set figures $corner_name [side_figures $dir $corner $netlists $cell]
        }
    } message options]} {
        aglet::char::pool::stop 0
        return -options $options $message
    }
    aglet::char::pool::stop 0
    foreach entry $running {
        lassign $entry dir channel
        set text [read $channel]
        if {[catch {close $channel} message]} {
            error "the bench in $dir failed: $message"
        }
    }

    aglet::char::spit [file join $top figures.dict] $figures
    report $top $corners $netlists
}

# build/sizing/report.md from the benches' files and the side figures
proc aglet::sizing::report {top corners netlists} {
    global aglet_sizing_root
    variable slew
    variable load
    set figures [aglet::char::slurp [file join $top figures.dict]]
    set commit [exec git -C $aglet_sizing_root rev-parse --short HEAD]
    if {[exec git -C $aglet_sizing_root status --porcelain --untracked-files=no] ne ""} {
        append commit ", with changes not committed"
    }
    set lines [list "<!-- generated by char/sizing.tcl (make sizing) from cells/DFFR_X1/DFFR_X1.cdl at commit $commit -->" \
        "# DFFRH_X1 sizing study" "" \
        "Written by char/sizing.tcl (make sizing) from DFFR_X1's schematic, each latch's forward and feedback" \
        "fets widened by the multiple. tau by the metastability bench's method (clock-to-Q against ln(d);" \
        "tau2 from the growth of the latch's differential voltage), the master's on the flop with CLK rising and" \
        "the slave's on the slave latch alone with CLK falling. Clock-to-Q, setup" \
        "and energy at [expr {$slew * 1e3}] ps slews and [expr {$load * 1e3}] fF; pin capacitance the greater of rise and fall over both" \
        "side states; clock energy is CLK's rise plus fall with Q held, the mean of both states." ""]
    set notes {}
    dict for {corner_name corner} $corners {
        lappend lines "## $corner_name" "" \
            "| multiple | master tau (tau2), Q rising / falling, ps | slave tau (tau2), Q rising / falling, ps | clock-to-Q rise / fall, ps | setup rise / fall, ps | D / CLK pin, fF | clock energy, fJ |" \
            "|---|---|---|---|---|---|---|"
        dict for {side entry} $netlists {
            set row [list [dict get $entry multiple]]
            foreach kind {flop slave} {
                set dir [file join $top $corner_name $kind]
                set cells {}
                foreach edge {rise fall} {
                    if {[catch {aglet::meta::fit $dir ${side}_$edge} found]} {
                        lappend cells "no fit"
                        lappend notes "$corner_name, multiple [dict get $entry multiple], $kind, Q [string map {rise rising fall falling} $edge]: $found"
                    } else {
                        lappend cells [format "%.1f (%.1f)" [expr {[dict get $found tau] * 1e12}] [expr {[dict get $found tau2] * 1e12}]]
                    }
                }
                lappend row [join $cells " / "]
            }
            set f [dict get $figures $corner_name $side]
            lappend row [format "%.1f / %.1f" [dict get $f clkq_rise] [dict get $f clkq_fall]] \
                [format "%.1f / %.1f" [dict get $f setup_rise] [dict get $f setup_fall]] \
                [format "%.3f / %.3f" [tcl::mathfunc::max {*}[dict get $f D_cap]] [tcl::mathfunc::max {*}[dict get $f CLK_cap]]] \
                [format "%.1f" [mean [dict get $f clock_energy]]]
            lappend lines "| [join $row { | }] |"
        }
        lappend lines ""
    }
    if {[llength $notes]} {
        lappend lines "Fits that failed:" ""
        foreach note $notes {
            lappend lines "- $note"
        }
        lappend lines ""
    }
    aglet::char::spit [file join $top report.md] [join $lines \n]
    puts [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[lindex $argv 0] eq "-report"} {
        if {[catch {
            cd $aglet_sizing_root
            aglet::sizing::report [file normalize build/sizing] [aglet::char::read_corners signoff/aglet.limits.toml] \
                [aglet::sizing::schematics cells/DFFR_X1/DFFR_X1.cdl]
        } message]} {
            puts stderr "sizing: $message"
            exit 1
        }
        exit 0
    }
    if {[lindex $argv 0] eq "-bench"} {
        if {[catch {aglet::sizing::run_bench [lindex $argv 1] bench.sp} message]} {
            puts stderr "sizing: $message"
            exit 1
        }
        exit 0
    }
    if {[catch {aglet::sizing::main $argv} message]} {
        puts stderr "sizing: $message"
        exit 1
    }
}

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
foreach file {char pool comparison} {
    source [file join $root char $file.tcl]
}
set cases [file join $here cases benches]
set corners [aglet::char::read_corners [file join $root signoff aglet.limits.toml]]
set tt [dict get $corners tt_025C_1v80]
set work [file join $root build test-benches]

# a command run from the project's root, as signoff expects
proc from_root {args} {
    global root
    exec bash -c {cd "$1" && shift && exec "$@"} from_root $root {*}$args
}

# one bench at tt through signoff, read back from the values table it leaves
proc bench_values {bench} {
    global root
    from_root signoff sim signoff/aglet.toml $bench --corner tt_025C_1v80
    set values [aglet::char::read_values [file join $root build signoff aglet.sim.$bench spec values.csv]]
    set figures {}
    dict for {row corners} $values {
        dict set figures $row [dict get $corners tt_025C_1v80]
    }
    return $figures
}

proc spice_jobs {jobs} {
    global work
    aglet::char::pool::start 1 [file join $work w[pid]]
    set code [catch {aglet::char::pool::run $jobs} result options]
    aglet::char::pool::stop
    return -options $options $result
}

proc spice_deck {name lines} {
    global work
    set path [file join $work $name.sp]
    aglet::char::spit $path [join $lines \n]
    return $path
}

proc within {value hand band} {
    expr {abs($value - $hand) <= $band * abs($hand) ? "within" : "$value against $hand"}
}

# The fets of a tie cell's schematic: the diode-connected one, whose drain is
# its gate, and the output one, whose drain is the port.
proc tie_fets {path port} {
    set fets {}
    set number 0
    foreach line [split [aglet::char::slurp $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*" || [regexp -nocase {^\.(subckt|ends)\M} $line]} {
            continue
        }
        if {![regexp -nocase {^M\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet_01v8)\s+W=([0-9.]+)\s+L=([0-9.]+)(?:\s+m=([0-9]+))?$} \
                $line - drain gate source body model width length count]} {
            error "$path:$number: cannot read fet line: $line"
        }
        if {$count eq ""} {
            set count 1
        }
        set fet [dict create drain $drain gate $gate source $source body $body model $model w $width l $length m $count]
        if {$drain eq $gate} {
            dict set fets diode $fet
        } elseif {$drain eq $port} {
            dict set fets output $fet
        } else {
            error "$path:$number: a fet that is neither the diode nor the output: $line"
        }
    }
    foreach role {diode output} {
        if {![dict exists $fets $role]} {
            error "$path: no $role fet"
        }
    }
    if {[dict get $fets output gate] ne [dict get $fets diode drain]} {
        error "$path: the output fet's gate is not the diode's node"
    }
    return $fets
}

# kit comparison report
test comparison-2.1 {the metastability, drive and tie tables follow the gates' table at each corner} -body {
    set report [aglet::char::comparison [aglet::char::read_values $cases/values_all.csv] \
        {tt_025C_1v80 ss_100C_1v60} test]
    lmap line [split $report \n] {
        if {![string match "#*" $line]} continue
        set line
    }
} -result {{# Comparison with the kit's cells} {## tt_025C_1v80} {### Metastability, tt_025C_1v80} {### Drive at two loads, tt_025C_1v80} {### Tie cells, tt_025C_1v80} {## ss_100C_1v60} {### Metastability, ss_100C_1v60} {### Drive at two loads, ss_100C_1v60} {### Tie cells, ss_100C_1v60}}

test comparison-2.8 {a metastability row holds the cell's tau, the kit's and their ratio} -body {
    set report [aglet::char::comparison [aglet::char::read_values $cases/values_all.csv] tt_025C_1v80 test]
    lsearch -inline -glob [split $report \n] {| DFFRH_X1 | sky130_fd_sc_hd__dfrtp_1 | metastability tau, D rising (ps) |*}
} -result {| DFFRH_X1 | sky130_fd_sc_hd__dfrtp_1 | metastability tau, D rising (ps) | 49.05 | 75.65 | 0.6484 |}

test comparison-2.2 {a drive row holds the figures of its load and kit cell} -body {
    set report [aglet::char::comparison [aglet::char::read_values $cases/values_all.csv] tt_025C_1v80 test]
    lsearch -inline -all [split $report \n] "| INV_X4 | sky130_fd_sc_hd__inv_4 | delay, mean, 40 fF*"
} -result {{| INV_X4 | sky130_fd_sc_hd__inv_4 | delay, mean, 40 fF (ps) | 82.65 | 99.94 | 0.8270 |}}

test comparison-2.3 {a tie figure without a ratio leaves the cell empty, and a residue keeps its exponent} -body {
    set report [aglet::char::comparison [aglet::char::read_values $cases/values_all.csv] tt_025C_1v80 test]
    lsearch -inline -all [split $report \n] "| TIELO | sky130_fd_sc_hd__inv_1, A high | *no load*"
} -result {{| TIELO | sky130_fd_sc_hd__inv_1, A high | output with no load (V) | 5.96e-41 | 2.11e-09 | 1.000 |} {| TIELO | sky130_fd_sc_hd__inv_1, A high | supply current with no load (pA) | 5.55e-05 | 1.506 | |}}

test comparison-2.4 {a drive figure missing from the run fails} -body {
    set values [aglet::char::read_values $cases/values_all.csv]
    dict unset values inv_x4_ratio_inv4_leak0
    aglet::char::comparison $values tt_025C_1v80 test
} -returnCodes error -result {no figure inv_x4_ratio_inv4_leak0 at tt_025C_1v80}

test comparison-2.5 {a tie figure missing at one corner fails} -body {
    set values [aglet::char::read_values $cases/values_all.csv]
    dict unset values tie_conb_lo_idle_v ss_100C_1v60
    aglet::char::comparison $values {tt_025C_1v80 ss_100C_1v60} test
} -returnCodes error -result {no figure tie_conb_lo_idle_v at ss_100C_1v60}

test comparison-2.6 {a garbled tie value fails} -body {
    aglet::char::read_values $cases/values_tie_garbled.csv
} -returnCodes error -match glob -result {*tie_aglet_hi_drop_mv at tt_025C_1v80 is not a number: 9O.787}

test comparison-2.7 {an infinite drive ratio fails} -body {
    aglet::char::read_values $cases/values_drive_inf.csv
} -returnCodes error -match glob -result {*buf_x8_ratio_inv1_leak0 at ss_100C_1v60 is not a number: inf}

# tie cell schematics
test tie-fets-1.1 {TIEHI's diode and output fets are read from its schematic} -body {
    tie_fets $cases/tiehi.cdl HI
} -result {diode {drain n0 gate n0 source VGND body VNB model sky130_fd_pr__nfet_01v8 w 0.65 l 0.15 m 2} output {drain HI gate n0 source VPWR body VPB model sky130_fd_pr__pfet_01v8 w 2.0 l 0.15 m 2}}

test tie-fets-1.2 {a fet line that does not parse fails} -body {
    tie_fets $cases/tie_garbled.cdl HI
} -returnCodes error -match glob -result {*tie_garbled.cdl:3: cannot read fet line: MP0 HI n0 VPWR VPB sky130_fd_pr__pfet_01v8 W=2.0u L=0.15}

test tie-fets-1.3 {a schematic with no diode-connected fet fails} -body {
    tie_fets $cases/tie_no_diode.cdl HI
} -returnCodes error -match glob -result {*tie_no_diode.cdl: no diode fet}

test tie-fets-1.4 {a missing schematic fails} -body {
    tie_fets $cases/TIEMID.cdl HI
} -returnCodes error -match glob -result {couldn't open *TIEMID.cdl*}

# The tie outputs against their output fet alone. The fet's on-resistance is
# read from a DC sweep of its drain over the 20 mV next to its rail, with its
# gate on the diode's node, which settles on the other rail because nothing
# but the diode's own channel reaches it. That resistance times 100 uA is the
# drop; the bench's drop is larger by the fet's triode curvature, about 4% at
# 0.1 V, and a factor of 2 or a drop taken from the wrong rail falls outside
# 20%.
proc output_fet_drop {cell port} {
    global root tt
    set fets [tie_fets [file join $root cells $cell $cell.cdl] $port]
    set vdd [dict get $tt vdd]
    set nets [dict create VGND 0 VNB 0 VPWR supply VPB supply $port drain]
    set lines [list "* $cell output fet alone" [aglet::char::header $tt] "vsupply supply 0 $vdd"]
    foreach role {diode output} {
        set fet [dict get $fets $role]
        set pins {}
        foreach pin {drain gate source body} {
            set net [dict get $fet $pin]
            lappend pins [expr {[dict exists $nets $net] ? [dict get $nets $net] : $net}]
        }
        lappend lines "x$role [join $pins] [dict get $fet model] w=[dict get $fet w] l=[dict get $fet l] m=[dict get $fet m]"
    }
    set node [dict get $fets diode drain]
    if {$port eq "HI"} {
        set rail $vdd
        set near [expr {$vdd - 0.01}]
        set sweep "dc vdrain [expr {$vdd - 0.02}] $vdd 0.005"
    } else {
        set rail 0
        set near 0.01
        set sweep "dc vdrain 0 0.02 0.005"
    }
    lappend lines "vdrain drain 0 $rail" ".end"
    set deck [spice_deck [string tolower $cell]_output $lines]
    set result [lindex [spice_jobs [list [dict create name $cell deck $deck commands [list $sweep \
        "meas dc on_current find i(vdrain) at=$near" \
        "meas dc gate_v find v($node) at=$near"] measures {on_current gate_v}]]] 0]
    set resistance [expr {0.01 / abs([dict get $result on_current])}]
    dict create drop_mv [expr {$resistance * 100e-6 * 1e3}] gate_v [dict get $result gate_v]
}

test tie-1.1 {TIEHI's drop at 100 uA against its pfet's on-resistance at tt} -setup {
    exec make -s -C $root cells
} -body {
    set hand [output_fet_drop TIEHI HI]
    set figures [bench_values kit_tie]
    list [expr {abs([dict get $hand gate_v]) < 0.01 ? "gate at VGND" : "gate at [dict get $hand gate_v]"}] \
        [within [dict get $figures tie_aglet_hi_drop_mv] [dict get $hand drop_mv] 0.2]
} -result {{gate at VGND} within}

test tie-1.2 {TIELO's drop at 100 uA against its nfet's on-resistance at tt} -setup {
    exec make -s -C $root cells
} -body {
    set hand [output_fet_drop TIELO LO]
    set figures [bench_values kit_tie]
    list [expr {abs([dict get $hand gate_v] - [dict get $tt vdd]) < 0.01 ? "gate at VPWR" : "gate at [dict get $hand gate_v]"}] \
        [within [dict get $figures tie_aglet_lo_drop_mv] [dict get $hand drop_mv] 0.2]
} -result {{gate at VPWR} within}

# INV_X4 at 40 fF against four INV_X1 at 10 fF each, whose inputs load their
# driver as INV_X4's does. Drive and load both scale by four, so INV_X4's ratio
# to inv_1 at 40 fF should be INV_X1's at 10 fF. INV_X4's fingers are twice as
# wide as INV_X1's fets and share their diffusion, which makes it 10% faster on
# the rise and 16% on the fall at tt, so the band is 20%. inv_1's rise at 40 fF
# is twice its fall, so a swapped edge fails as a factor of 2 does.
test drive-1.1 {INV_X4 over inv_1 at 40 fF against four INV_X1 at 10 fF at tt} -setup {
    exec make -s -C $root cells
} -body {
    set figures [bench_values kit_inv4]
    set extracted [file join $work extracted]
    from_root signoff extract --out [file join $work extract] --to $extracted signoff/aglet.toml \
        INV_X1 sky130_fd_sc_hd__inv_1
    set vdd [dict get $tt vdd]
    set half [expr {$vdd / 2}]
    set lines [list "* four INV_X1 beside inv_1 at 40 fF" [aglet::char::header $tt] \
        ".include [file join $extracted INV_X1.spice]" \
        ".include [file join $extracted sky130_fd_sc_hd__inv_1.spice]" \
        "vdriver driver_supply 0 $vdd" "vsupply supply 0 $vdd" \
        "vramp ramp 0 pwl(0 0 1n 0 1.1n $vdd 3n $vdd 3.1n 0)" \
        "xdriver_quad ramp 0 0 driver_supply driver_supply a_quad sky130_fd_sc_hd__inv_1" \
        "xdriver_kit ramp 0 0 driver_supply driver_supply a_kit sky130_fd_sc_hd__inv_1" \
        "xkit a_kit 0 0 supply supply y_kit sky130_fd_sc_hd__inv_1" "cload_kit y_kit 0 40f"]
    foreach i {1 2 3 4} {
        lappend lines "xquad$i a_quad 0 0 supply supply y_quad$i INV_X1" "cload_quad$i y_quad$i 0 10f"
    }
    lappend lines ".end"
    set deck [spice_deck quad_inv $lines]
    set commands [list "tran 2p 5n 0 2p"]
    foreach side {quad kit} {
        set output [expr {$side eq "quad" ? "y_quad1" : "y_kit"}]
        lappend commands \
            "meas tran rise_$side trig v(a_$side) val=$half fall=1 targ v($output) val=$half rise=1" \
            "meas tran fall_$side trig v(a_$side) val=$half rise=1 targ v($output) val=$half fall=1"
    }
    set result [lindex [spice_jobs [list [dict create name quad deck $deck commands $commands \
        measures {rise_quad fall_quad rise_kit fall_kit}]]] 0]
    set report {}
    foreach edge {rise fall} {
        set hand [expr {[dict get $result ${edge}_quad] / [dict get $result ${edge}_kit]}]
        lappend report $edge [within [dict get $figures inv_x4_ratio_inv1_${edge}_40f] $hand 0.2]
    }
    return $report
} -result {rise within fall within}

# leakage ratios for the datasheets

test leakage-1.1 {a cell's leakage rows at each corner, without the other figures} -body {
    aglet::char::leakage_ratios [aglet::char::slurp [file join $cases report_leak.md]] INV_X1
} -result {{tt_025C_1v80 sky130_fd_sc_hd__inv_1 {leakage «1» (pA)} 186.1} {tt_025C_1v80 sky130_fd_sc_hd__inv_1 {leakage «0» (pA)} 0.9997} {ss_100C_1v60 sky130_fd_sc_hd__inv_1 {leakage «1» (pA)} 744.6}}

test leakage-1.2 {a row without a ratio gives none} -body {
    aglet::char::leakage_ratios [aglet::char::slurp [file join $cases report_leak.md]] TIEHI
} -result {}

test leakage-1.3 {a garbled ratio fails} -body {
    aglet::char::leakage_ratios [aglet::char::slurp [file join $cases report_leak_garbled.md]] INV_X1
} -returnCodes error -result {INV_X1 at tt_025C_1v80: the ratio is not a number: 18x6.1}

test leakage-1.4 {a short row fails} -body {
    aglet::char::leakage_ratios [aglet::char::slurp [file join $cases report_leak_short.md]] INV_X1
} -returnCodes error -match glob -result {cannot read the report row: *}

test leakage-1.5 {a row before any corner fails} -body {
    aglet::char::leakage_ratios [aglet::char::slurp [file join $cases report_leak_no_corner.md]] INV_X1
} -returnCodes error -match glob -result {a row comes before any corner: *}

# metastability rows for the datasheets

test meta-rows-1.1 {a cell's metastability rows at each corner, not its other figures nor another cell's} -body {
    aglet::char::report_rows [aglet::char::slurp [file join $cases report_meta.md]] DFFRH_X1 metastability
} -result {{tt_025C_1v80 sky130_fd_sc_hd__dfrtp_1 {metastability tau, D rising (ps)} 55.20 0.7298} {ss_100C_1v60 sky130_fd_sc_hd__dfrtp_1 {metastability tau, D rising (ps)} 92.00 0.4995}}

test meta-rows-1.2 {a garbled figure fails} -body {
    aglet::char::report_rows [aglet::char::slurp [file join $cases report_meta_garbled.md]] DFFRH_X1 metastability
} -returnCodes error -result {DFFRH_X1 at ss_100C_1v60: the figure is not a number: 9x.00}

test meta-rows-1.3 {the datasheet's table holds the rows, and a cell without any gets none} -body {
    source [file join $root char datasheet.tcl]
    set text [aglet::char::slurp [file join $cases report_meta.md]]
    list [lrange [aglet::char::meta_lines DFFRH_X1 $text] end-1 end] [aglet::char::meta_lines INV_X1 $text]
} -result {{{| tt_025C_1v80 | tau, D rising (ps) | 55.20 | 0.7298 |} {| ss_100C_1v60 | tau, D rising (ps) | 92.00 | 0.4995 |}} {}}

# kit bench time step

# The kit bench's setup and hold searches at tt, with the cells laid out and
# extracted here, since the tests run before the cells. The repaired bench and
# the unrepaired copy each run with steps of at most 1 ps and of at most 5 ps,
# one ngspice process a run and three at once.
namespace eval kit_dffr {
    variable figures {aglet_hold_rise_ps aglet_hold_fall_ps high_hold_rise_ps high_hold_fall_ps kit_hold_rise_ps kit_hold_fall_ps}
    variable band 2.0
    variable cells {sky130_fd_sc_hd__inv_1 DFFR_X1 DFFRH_X1 sky130_fd_sc_hd__dfrtp_1}
    variable kit_cells {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__dfrtp_1}
    variable voiding [join {
        {^\s*(error|fatal)\M} {simulation\(s\) aborted} {interrupted due to error} {timestep too small}
        {no such command} {is not a valid .* line, ignored} {^undefined parameter} {unable to open input file}
        {^too (few|many) parameters for subcircuit}
    } |]
    variable runs {
        repaired_1p benches/kit_dffr.sp 1p
        unrepaired_1p tests/cases/benches/kit_dffr_unrepaired.sp 1p
        repaired_5p benches/kit_dffr.sp 5p
        unrepaired_5p tests/cases/benches/kit_dffr_unrepaired.sp 5p
    }
}

# the library's flops from the project's own extraction, the kit's cells
# extracted here
proc kit_dffr::netlists {folder} {
    global root
    variable cells
    variable kit_cells
    exec make -s -C $root build/extracted/DFFR_X1.spice build/extracted/DFFRH_X1.spice
    set extracted [file join $folder extracted]
    file delete -force $extracted
    from_root signoff extract --out [file join $folder extract] --to $extracted signoff/aglet.toml {*}$kit_cells
    lmap cell $cells {
        set netlist [file join [expr {$cell in $kit_cells ? $extracted : [file join $root build extracted]}] $cell.spice]
        if {![file exists $netlist]} {
            error "no extracted netlist $netlist"
        }
        set netlist
    }
}

# A bench as signoff composes it at tt, its title replaced and the step limit
# of its searches set, in a folder of its own with the kit's start-up file.
proc kit_dffr::deck {bench limit netlists folder} {
    global tt
    set lines [split [string trimright [aglet::char::slurp $bench]] \n]
    set body [join [lrange $lines 1 end] \n]
    set count [regsub -all -line {^(\s*let step_limit =) 5p$} $body "\\1 $limit" body]
    incr count [regsub -all -line {^(\s*tran) 5p } $body "\\1 $limit " body]
    if {!$count} {
        error "$bench: no step limit of 5p to set"
    }
    set spinit [file join [aglet::char::pdk_root] $aglet::char::models_dir spinit]
    if {![file exists $spinit]} {
        error "the kit has no ngspice start-up file: $spinit"
    }
    set header [list "* [file tail $bench] at tt, steps of at most $limit" [aglet::char::header $tt] \
        ".param vdd=[dict get $tt vdd]"]
    foreach netlist $netlists {
        lappend header ".include [file normalize $netlist]"
    }
    file delete -force $folder
    file mkdir $folder
    aglet::char::spit [file join $folder .spiceinit] \
        "[string trimright [aglet::char::slurp $spinit]]\nset num_threads=1\nset numdgt=10"
    set path [file join $folder run.sp]
    aglet::char::spit $path "[join $header \n]\n$body"
    return $path
}

# each deck's ngspice, three at a time; returns {exit code, log} a deck
proc kit_dffr::simulate {decks} {
    if {[catch {exec which ngspice}]} {
        error "ngspice is not on the path"
    }
    exec bash -c {
        for deck in "$@"; do
            while [ "$(jobs -rp | wc -l)" -ge 3 ]; do
                wait -n
            done
            (cd "$(dirname "$deck")" && ngspice -b run.sp > run.log 2>&1; echo $? > run.code) &
        done
        wait
    } simulate {*}$decks
    lmap deck $decks {
        set folder [file dirname $deck]
        foreach file {run.log run.code} {
            if {![file exists [file join $folder $file]]} {
                error "ngspice left no $file in $folder"
            }
        }
        list [string trim [aglet::char::slurp [file join $folder run.code]]] \
            [aglet::char::slurp [file join $folder run.log]]
    }
}

# run -> {exit code, log}, from one batch of runs that the cases share
proc kit_dffr::logs {} {
    global root work
    variable runs
    variable batch
    if {![info exists batch]} {
        set batch [list [catch {
            set folder [file join $work kit_dffr]
            set netlists [netlists $folder]
            set decks {}
            foreach {run bench limit} $runs {
                lappend decks [deck [file join $root $bench] $limit $netlists [file join $folder $run]]
            }
            set logs {}
            foreach {run bench limit} $runs result [simulate $decks] {
                dict set logs $run $result
            }
            set logs
        } result options] $result $options]
    }
    lassign $batch code result options
    return -options $options $result
}

# the lines of a log that void a run in signoff, failed measures among them
proc kit_dffr::errors {text} {
    variable voiding
    set found {}
    foreach line [split $text \n] {
        if {[regexp -nocase $voiding $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

# name -> value of the hold figures a log prints, the last print of each
proc kit_dffr::figures {text where} {
    variable figures
    set printed {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line - name value] && $name in $figures} {
            dict set printed $name $value
        }
    }
    set found {}
    foreach name $figures {
        if {![dict exists $printed $name]} {
            error "$where: no figure $name"
        }
        set value [dict get $printed $name]
        if {![aglet::char::finite $value]} {
            error "$where: $name is not a number: $value"
        }
        dict set found $name $value
    }
    return $found
}

# the figures of a trial more than the band from the reference's
proc kit_dffr::apart {reference trial} {
    variable band
    set moved {}
    dict for {name value} $reference {
        set other [dict get $trial $name]
        if {abs($other - $value) > $band} {
            lappend moved [format "%s %.2f against %.2f" $name $other $value]
        }
    }
    return $moved
}

proc kit_dffr::run_figures {run} {
    lassign [dict get [logs] $run] code text
    figures $text $run
}

test kit-dffr-1.1 {hold figures 2 ps apart agree, and 2.01 ps apart either way do not} -body {
    set reference {aglet_hold_rise_ps -14 aglet_hold_fall_ps 3 high_hold_rise_ps -23 high_hold_fall_ps -16 kit_hold_rise_ps -42 kit_hold_fall_ps -23}
    set trial [dict replace $reference aglet_hold_rise_ps -12 kit_hold_fall_ps -25]
    set wider [dict replace $reference high_hold_fall_ps -13.99 kit_hold_rise_ps -44.01]
    list [kit_dffr::apart $reference $trial] [kit_dffr::apart $reference $wider]
} -result {{} {{high_hold_fall_ps -13.99 against -16.00} {kit_hold_rise_ps -44.01 against -42.00}}}

test kit-dffr-1.2 {a log without one of the hold figures fails} -body {
    kit_dffr::figures "aglet_hold_rise_ps = -14.8\naglet_hold_fall_ps = 3.4\nhigh_hold_rise_ps = -23.4\nhigh_hold_fall_ps = -15.7\nkit_hold_rise_ps = -40.7" test
} -returnCodes error -result {test: no figure kit_hold_fall_ps}

test kit-dffr-1.3 {a garbled hold figure fails} -body {
    kit_dffr::figures "aglet_hold_rise_ps = -14.8\naglet_hold_fall_ps = 3.4\nhigh_hold_rise_ps = -2x.4\nhigh_hold_fall_ps = -15.7\nkit_hold_rise_ps = -40.7\nkit_hold_fall_ps = -23.9" test
} -returnCodes error -result {test: high_hold_rise_ps is not a number: -2x.4}

test kit-dffr-1.4 {a stopped run and a failed measure are errors, a figure line is not} -body {
    kit_dffr::errors "doAnalyses: TRAN:  Timestep too small; time = 1.0875e-08\nError: measure  level_end  find(AT) : out of interval\nkit_hold_fall_ps = -2.393000000e+01"
} -result {{doAnalyses: TRAN:  Timestep too small; time = 1.0875e-08} {Error: measure  level_end  find(AT) : out of interval}}

# The two step limits at tt. The searches end on brackets of 0.98 ps, and a
# step limit that moves a boundary across one halving moves its figure by
# about that much, which 2 ps allows for.
test kit-dffr-2.1 {the kit bench's hold figures at tt agree within 2 ps between steps of at most 5 ps and at most 1 ps, in clean runs} -body {
    set report {}
    foreach run {repaired_5p repaired_1p} {
        lassign [dict get [kit_dffr::logs] $run] code text
        lappend report $run $code [kit_dffr::errors $text]
    }
    lappend report [kit_dffr::apart [kit_dffr::run_figures repaired_5p] [kit_dffr::run_figures repaired_1p]]
} -result {repaired_5p 0 {} repaired_1p 0 {} {}}

# The unrepaired bench's fifth search run at 1 ps stops at 10.875 ns, and it
# reads the measures lost after that as three failed hold tests.
test kit-dffr-2.2 {the unrepaired kit bench's hold figures at tt move by more than 2 ps between the two step limits} -body {
    set moved [kit_dffr::apart [kit_dffr::run_figures unrepaired_5p] [kit_dffr::run_figures unrepaired_1p]]
    expr {[llength $moved] ? "moved" : "none moved"}
} -result moved

cleanupTests

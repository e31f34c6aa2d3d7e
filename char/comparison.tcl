package require csv
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char char.tcl]
source [file join $root char mtbf.tcl]

namespace eval aglet::char {
    variable comparisons {
        inv INV_X1 sky130_fd_sc_hd__inv_1 gate
        nand2 NAND2_X1 sky130_fd_sc_hd__nand2_1 gate
        nor2 NOR2_X1 sky130_fd_sc_hd__nor2_1 gate
        dffr DFFR_X1 sky130_fd_sc_hd__dfrtp_1 flop
        dffrh DFFRH_X1 sky130_fd_sc_hd__dfrtp_1 flop
        sync2r SYNC2R_X1 {two sky130_fd_sc_hd__dfrtp_1} flop
    }
    variable compared {
        gate {
            rise_ps {delay, Y rising (ps)}
            fall_ps {delay, Y falling (ps)}
            avg_ps {delay, mean (ps)}
            energy_fj {energy per cycle (fJ)}
            leak1_pa {leakage «1» (pA)}
            leak0_pa {leakage «0» (pA)}
        }
        flop {
            clkq_rise_ps {CLK to Q, Q rising (ps)}
            clkq_fall_ps {CLK to Q, Q falling (ps)}
            clkq_avg_ps {CLK to Q, mean (ps)}
            reset_ps {RESET_B to Q, Q falling (ps)}
            setup_rise_ps {setup, D rising (ps)}
            setup_fall_ps {setup, D falling (ps)}
            hold_rise_ps {hold, D rising (ps)}
            hold_fall_ps {hold, D falling (ps)}
            energy_fj {energy per clock cycle (fJ)}
            leak1_pa {leakage, Q high (pA)}
            leak0_pa {leakage, Q low (pA)}
        }
    }
    # cells whose kit figures are another cell's rows: DFFRH_X1 shares
    # benches/kit_dffr.sp, and so its dfrtp_1, with DFFR_X1
    variable kit_rows {dffrh dffr}
    # the metastability bench's cells: short name, cell, its ratio to the kit's
    variable metastable {
        dffr DFFR_X1 ratio_tau
        dffrh DFFRH_X1 ratio_dffrh_kit_tau
        sync SYNC2R_X1 ratio_sync_kit_tau
    }
    # the synchroniser's first-stage figures for the MTBF, beside dfrtp_1's
    variable resolving {
        window {window T_w}
        tcq {clock-to-Q t_cq}
    }
    variable drives {
        inv_x4 INV_X4 {10 40} {inv1 sky130_fd_sc_hd__inv_1 inv4 sky130_fd_sc_hd__inv_4}
        buf_x8 BUF_X8 {10 80} {inv1 sky130_fd_sc_hd__inv_1 buf8 sky130_fd_sc_hd__buf_8}
    }
    variable ties {
        TIEHI hi {inv1 {sky130_fd_sc_hd__inv_1, A low} conb {sky130_fd_sc_hd__conb_1, HI}}
        TIELO lo {inv1 {sky130_fd_sc_hd__inv_1, A high} conb {sky130_fd_sc_hd__conb_1, LO}}
    }

    # figure, label and ratio, empty where the bench prints no ratio
    variable tied {
        load_v {output at 100 uA (V)} {}
        drop_mv {drop from its rail at 100 uA (mV)} drop
        idle_v {output with no load (V)} idle
        leak_pa {supply current with no load (pA)} {}
    }
}

# row -> corner -> value, from signoff's spec/values.csv
proc aglet::char::read_values {path} {
    set lines [split [string trim [slurp $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path: not signoff's values table: [lindex $lines 0]"
    }
    set values [dict create]
    foreach line [lrange $lines 1 end] {
        set fields [csv::split $line]
        if {[llength $fields] != 5} {
            error "$path: cannot read line: $line"
        }
        lassign $fields row where value
        if {![finite $value]} {
            error "$path: $row at $where is not a number: $value"
        }
        dict set values $row $where $value
    }
    return $values
}

# one table row; an empty ratio name leaves the ratio cell empty
proc aglet::char::compared_row {values corner cell kit label names} {
    set row "| $cell | $kit | $label |"
    foreach name $names {
        if {$name eq ""} {
            append row " |"
            continue
        }
        if {![dict exists $values $name $corner]} {
            error "no figure $name at $corner"
        }
        append row " [report_value [dict get $values $name $corner]] |"
    }
    return $row
}

# The metastability table at one corner: tau of every flip-flop beside
# dfrtp_1's, SYNC2R_X1's window and clock-to-Q, and the MTBF table.
proc aglet::char::metastability {values corner} {
    variable metastable
    variable resolving
    set lines [list "| cell | kit cell | figure | AGLET | kit | ratio |" "|---|---|---|---|---|---|"]
    foreach {short cell ratio} $metastable {
        foreach edge {rise fall} word {rising falling} {
            lappend lines [compared_row $values $corner $cell sky130_fd_sc_hd__dfrtp_1 "metastability tau, D $word (ps)" \
                [list meta_${short}_tau_${edge}_ps meta_kit_tau_${edge}_ps meta_${ratio}_$edge]]
        }
    }
    foreach {figure label} $resolving {
        foreach edge {rise fall} word {rising falling} {
            lappend lines [meta_row $values $corner "metastability $label, D $word (ps)" \
                meta_sync_${figure}_${edge}_ps meta_kit_${figure}_${edge}_ps]
        }
    }
    lappend lines "" "Mean time between failures, $corner:" ""
    lappend lines "| clock (MHz) | data (MHz) | synchroniser | worse D edge | t_r (ps) | tau (ps) | T_w (ps) | MTBF (s) |" \
        "|---|---|---|---|---|---|---|---|"
    foreach row [aglet::mtbf::table $values [list $corner]] {
        dict with row {}
        lappend lines "| [format %g [expr {$clock / 1e6}]] | [format %g [expr {$data / 1e6}]] | $design | $edge |\
            [sig [expr {$resolve * 1e12}] 4] | [sig [expr {$tau * 1e12}] 4] |\
            [sig [expr {$window * 1e12}] 4] | [aglet::mtbf::format_seconds $mtbf] |"
    }
    return $lines
}

# SYNC2R_X1 beside dfrtp_1, its ratio taken here since the bench prints none
proc aglet::char::meta_row {values corner label sync kit} {
    foreach name [list $sync $kit] {
        if {![dict exists $values $name $corner]} {
            error "no figure $name at $corner"
        }
    }
    set aglet [dict get $values $sync $corner]
    set other [dict get $values $kit $corner]
    if {$other == 0} {
        error "$kit at $corner is 0, so $sync has no ratio to it"
    }
    return "| SYNC2R_X1 | sky130_fd_sc_hd__dfrtp_1 | $label | [report_value $aglet] | [report_value $other] | [report_value [expr {$aglet / $other}]] |"
}

# The MTBF tables of a written report, as {corner clock data synchroniser edge
# t_r tau T_w MTBF} a row, rates in MHz, times in ps and MTBF in s.
proc aglet::char::mtbf_rows {text} {
    set header "| clock (MHz) | data (MHz) | synchroniser | worse D edge | t_r (ps) | tau (ps) | T_w (ps) | MTBF (s) |"
    set corner ""
    set inside 0
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^## (\S+)$} $line - heading]} {
            set corner $heading
            continue
        }
        if {$line eq $header} {
            if {$corner eq ""} {
                error "an MTBF table comes before any corner"
            }
            set inside 1
            continue
        }
        if {!$inside || [string match "|---*" $line]} {
            continue
        }
        if {![string match "|*" $line]} {
            set inside 0
            continue
        }
        set fields [lmap field [lrange [split $line |] 1 end-1] {string trim $field}]
        if {[llength $fields] != 8} {
            error "cannot read the MTBF row: $line"
        }
        foreach index {0 1 4 5 6 7} {
            if {![finite [lindex $fields $index]]} {
                error "MTBF at $corner: not a number: [lindex $fields $index]"
            }
        }
        if {[lindex $fields 3] ni {rise fall}} {
            error "MTBF at $corner: no D edge: [lindex $fields 3]"
        }
        lappend found [list $corner {*}$fields]
    }
    return $found
}

# residues far below a unit, such as an idle tie output, in exponent form
proc aglet::char::report_value {value} {
    if {$value != 0 && abs($value) < 1e-4} {
        return [format %.3g $value]
    }
    sig $value 4
}

proc aglet::char::comparison {values corners source} {
    variable comparisons
    variable compared
    variable drives
    variable ties
    variable tied
    variable kit_rows
    set lines [list "<!-- generated by char/comparison.tcl from $source -->"]
    lappend lines "# Comparison with the kit's cells" ""
    lappend lines "Each cell and its kit counterpart are simulated side by side in benches/, both extracted by signoff, each driven by its own sky130_fd_sc_hd__inv_1 from one 0.1 ns ramp and loaded with 10 fF. The second input of NAND2 and NOR2 is held at its non-controlling value. Energy is drawn from the cell's VPWR and VPB over one input cycle. Leakage «1» is the supply current with every input high, so the pfets leak, and «0» with every input low. Each ratio is AGLET over the kit."
    lappend lines "" "The flip-flops' setup and hold are the D-to-CLK offsets, at the pins, at which clock-to-Q has grown by 10%, found by bisection in the bench. Their energy is drawn over a clock cycle in which D and Q toggle, and their leakage holds Q with CLK low and D equal to Q. SYNC2R_X1 is compared with two dfrtp_1 in series, each flip-flop with its own clock driver. Its setup and hold are judged at the first stage's output (q1, or the first dfrtp_1's Q), and its clock-to-Q is the second stage's."
    lappend lines "" "The metastability bench finds each flip-flop's balance point t0 by bisection and fits tau to clock-to-Q at offsets t0 + d from 1 fs to 100 ps. SYNC2R_X1 is measured at q1, its first stage's output. With the fit written t_cq(d) = c - tau ln(d), the window is T_w = 2 exp((c - t_cq) / tau), read at t_cq, the clock-to-Q 100 ps past the balance point, and counting both sides of t0. The mean time between failures of SYNC2R_X1, and of two dfrtp_1 in series, is MTBF = exp(t_r / tau) / (T_w f_clock f_data) with the resolution time t_r = 1 / f_clock - t_cq - t_su. The setup t_su is the second stage's from the flip-flop table, DFFR_X1's or dfrtp_1's, the larger of its two D edges. Each MTBF is that of the D edge that gives the lower one."
    lappend lines "" "INV_X4 and BUF_X8 are compared with inv_1 and with the kit's cell of the same drive, at 10 fF and at 10 fF times their drive (40 fF for INV_X4, 80 fF for BUF_X8). Their leakage does not depend on the load and is read at 10 fF."
    lappend lines "" "The tie cells are compared with an inv_1 whose input is tied to a rail and with conb_1. Each output sources (HI) or sinks (LO) 100 uA from an ideal current source, and its drop is its distance from its own rail. With no load every output lies within a few nV of its rail, so that ratio is of the swing from the other rail. The tie cells and conb_1 bias no junction or channel with no load, so their supply current is the solver's residue, below its abstol of 1 fA, and has no ratio."
    foreach corner $corners {
        lappend lines "" "## $corner" ""
        lappend lines "| cell | kit cell | figure | AGLET | kit | ratio |" "|---|---|---|---|---|---|"
        foreach {short cell kit kind} $comparisons {
            set kit_short [expr {[dict exists $kit_rows $short] ? [dict get $kit_rows $short] : $short}]
            foreach {figure label} [dict get $compared $kind] {
                regsub {_(ps|fj|pa)$} $figure {} quantity
                lappend lines [compared_row $values $corner $cell $kit $label \
                    [list ${short}_aglet_$figure ${kit_short}_kit_$figure ${short}_ratio_$quantity]]
            }
        }

        lappend lines "" "### Metastability, $corner" ""
        lappend lines {*}[metastability $values $corner]

        lappend lines "" "### Drive at two loads, $corner" ""
        lappend lines "| cell | kit cell | figure | AGLET | kit | ratio |" "|---|---|---|---|---|---|"
        foreach {short cell loads kits} $drives {
            foreach {name kit} $kits {
                set figures {}
                foreach load $loads {
                    lappend figures rise_${load}f_ps "delay, output rising, $load fF (ps)" \
                        fall_${load}f_ps "delay, output falling, $load fF (ps)" \
                        avg_${load}f_ps "delay, mean, $load fF (ps)" \
                        energy_${load}f_fj "energy per cycle, $load fF (fJ)"
                }
                lappend figures leak1_pa {leakage «1» (pA)} leak0_pa {leakage «0» (pA)}
                foreach {figure label} $figures {
                    regsub {_(ps|fj|pa)$} $figure {} quantity
                    lappend lines [compared_row $values $corner $cell $kit $label \
                        [list ${short}_aglet_$figure ${short}_${name}_$figure ${short}_ratio_${name}_$quantity]]
                }
            }
        }

        lappend lines "" "### Tie cells, $corner" ""
        lappend lines "| cell | kit cell | figure | AGLET | kit | ratio |" "|---|---|---|---|---|---|"
        foreach {cell side kits} $ties {
            foreach {name kit} $kits {
                foreach {figure label ratio} $tied {
                    set names [list tie_aglet_${side}_$figure tie_${name}_${side}_$figure]
                    lappend names [expr {$ratio eq "" ? "" : "tie_ratio_${name}_${side}_$ratio"}]
                    lappend lines [compared_row $values $corner $cell $kit $label $names]
                }
            }
        }
    }
    join $lines \n
}

# a cell's rows in a written report whose label starts with a prefix, as
# {corner kit label aglet ratio}; rows without a ratio are left out
proc aglet::char::report_rows {text cell prefix} {
    set corner ""
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^## (\S+)$} $line - heading]} {
            set corner $heading
            continue
        }
        if {![string match "| $cell |*" $line]} {
            continue
        }
        set fields [lmap field [lrange [split $line |] 1 end-1] {string trim $field}]
        if {[llength $fields] != 6} {
            error "cannot read the report row: $line"
        }
        lassign $fields - kit label aglet - ratio
        if {![string match "$prefix*" $label] || $ratio eq ""} {
            continue
        }
        if {$corner eq ""} {
            error "a row comes before any corner: $line"
        }
        if {![finite $ratio]} {
            error "$cell at $corner: the ratio is not a number: $ratio"
        }
        if {![finite $aglet]} {
            error "$cell at $corner: the figure is not a number: $aglet"
        }
        lappend found [list $corner $kit $label $aglet $ratio]
    }
    return $found
}

# a cell's leakage ratios in a written report, as {corner kit label ratio}
# a row; rows without a ratio are left out
proc aglet::char::leakage_ratios {text cell} {
    lmap row [report_rows $text $cell leakage] {
        lassign $row corner kit label - ratio
        list $corner $kit $label $ratio
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        lassign $argv path
        if {$path eq ""} {
            error "usage: tclsh char/comparison.tcl VALUES_CSV"
        }
        set corners [dict keys [aglet::char::read_corners [file join $root signoff aglet.limits.toml]]]
        set commit [exec git -C $root rev-parse --short HEAD]
        if {[exec git -C $root status --porcelain --untracked-files=no] ne ""} {
            append commit " with uncommitted changes"
        }
        puts [aglet::char::comparison [aglet::char::read_values $path] $corners \
            "$path, written by `signoff run signoff/aglet.toml` at commit $commit"]
    } message]} {
        puts stderr "comparison: $message"
        exit 1
    }
}

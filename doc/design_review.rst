Design review
=============

This table follows each fault found in the reviews of the plan to its fix and to the test or run that
covers it. R1 to R12 come from the first review of the plan. S1 to S5 come from the second review, whose
cases were found by reading the plan; each concerns a part that is not built yet, so none has been
simulated, and each stands on signoff/pending with its rule. F1 to F5 come from the review of the width
change, and W1 is that change itself. P1 was found by the project's own test of the generators at the ends
of their ranges. C1 was found while building the characteriser, by comparing its figures with signoff's,
C2 and C3 while building the flip-flop's sequential characterisation, L1 while drawing DFFR_X1, A1 by
signoff's abutment check once DFFR_X1 joined the library, K1 and K2 by the kit-comparison benches, B1 and
L2 by the first routed block, and C4, B2, B3 and L3 while the tie and drive cells were added and joined
the block, C5 while the flop searches were made cheaper, M1 and M2 by the metastability bench while it was
built, C6 and C7 when the flop runs were shortened and their time steps freed, L4 and L5 while DFFRH_X1
was drawn, L6 when the block first used DFFRH_X1, L7 while SYNC2R_X1 was drawn, C8 and C9 when the
characterisation stage ran over its budget with DFFRH_X1 in it, C10 when SYNC2R_X1 was characterised,
C11 by a probe of the recovery tables, and C12 by a probe of SYNC2R_X1's clock-to-Q tables.
G1 to G5 come from the review of SYNC2R_X1 and Release 2; G5's row is here since its part, SYNC2R_X1's
MTBF, is built.

A row's status says whether its test or run exists in the project yet.

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 30 20 8

   * - id
     - severity
     - failing case
     - fix
     - test or run
     - status
   * - R1
     - high
     - Isolation on the extracted tile costs about 14 CPU-min a code for 20 ns. At three corners, nine codes
       would take 195 min on 2 cores, past CI's 60 min.
     - Isolation runs at tt only, with the reason beside the row. Codes are stepped in sequence after one
       reset. The CI list is {21, 38, 56, 63}, fixed by count after one code is timed. All 64 codes at three
       corners run at a release.
     - a timed one-code run; CI's printed stage times
     - stage times printed by tests/ci.tcl; the tile is not built
   * - R2
     - high
     - The CI budget assumed 8 cores, and flop constraints alone were estimated at 180 CPU-min.
     - Every stage has a CPU-minute budget, about 110 in all. ngspice stays loaded through a search, and
       constraints bisect from a 0.5 ns bracket to 1 ps.
     - CI prints each stage's CPU-minutes against its budget, and the characterisation's ngspice run count
     - exists (tests/ci.tcl, char/pool.tcl keeps one ngspice a worker for the whole run, and a whole
       constraint table is searched on one worker)
   * - R3
     - high
     - Built views were written over the committed ones, so [[rebuilt]] compared a file with itself.
     - Builds write under build/. ``make views`` copies built views over the committed ones, and [[rebuilt]]
       pairs each committed view with its built twin.
     - [[rebuilt]] in signoff/aglet.toml pairs cells/*/*.lef, cells/*/*.v, lib/*.lib, cells/*/*.md and
       cells/*/*.svg with build/lef, build/verilog, build/lib and build/datasheets
     - exists
   * - R4
     - high
     - Under the models' ``.option scale=1.0u``, sa written as 0.29u is scaled twice and gives +82% Idsat.
     - sa and sb are written as bare microns, as Magic writes w and l.
     - a test reproducing +13.4%, +6.6% and -4.1% pfet Idsat at sa=sb of 0.29, 0.48 and 3.0 um within 1%,
       failing on the +82% plateau
     - not built (annotated mode of the study)
   * - R5
     - high
     - Ring periods at ss were predicted from tt stage delays, so no ring fell within 10%.
     - Stage delays are measured at tt, ss and ff, and each period is compared with its own corner's.
     - the period row at three corners
     - not built
   * - R6
     - high
     - CLK passed a synchroniser, and EN and ADDR were synchronised bit by bit into a combinational
       decoder, so a ring could start on a partial address.
     - CLK is not synchronised. ADDR passes SYNC2R_X1 into a register that loads while the synchronised EN
       is low. RING_EN is registered, one DFFR_X1 a ring.
     - a bench that changes ADDR while EN is high and sees the running ring unchanged
     - not built
   * - R7
     - high
     - Under a layout fault signoff probes only nets labelled in the top cell, so reading inner ring nodes
       voided the address-swap run.
     - RING_EN[k], RING_OUT[k] and one node of each ring are labelled in the tile's top cell, and the benches
       read only those.
     - the address-swap [[fault]] fails spec:isolation
     - not built
   * - R8
     - high
     - The isolation run ended on the selected divider's toggle, which never comes for code 63 or under the
       swap fault, so the run was void.
     - Each code runs for a fixed time and every ring's toggle count is printed. The selected ring needs at
       least N toggles, the others none.
     - code 63 in the CI list; the swap fault
     - not built
   * - R9
     - high
     - Dummy poly in the overlay, cut at the diffusion, left pieces tied to nothing, so the operating point
       was singular with coupling extracted.
     - Every dummy poly piece is tied to VGND through licon and li1. study/extract.tcl fails on a net with
       no DC path.
     - a test overlay with one untied piece, which must fail
     - not built
   * - R10
     - high
     - Leakage at tt lies below ngspice's default gmin floor (0.12 pA against 1.92 pA for an off nfet).
     - Every leakage simulation uses gmin and abstol of at most 1e-15, and signoff's [spice] options carry
       the same values. Equality bands come from measured repeatability.
     - tests/char.test leakage-1.1 and leakage-1.2 (the off nfet at the characteriser's options gives
       0.125 pA, inside 25% of 0.12 pA, and at the default gmin 1.92 pA, outside it), corners-2.2 and
       corners-2.3 (the options equal signoff's); ose1 against ose6 with the study
     - exists for the characterisation; the study is not built
   * - R11
     - medium
     - Flop characterisation at two corners was estimated at 7,560 ngspice runs.
     - As R2. Each search has a counted bound, and the search count is printed.
     - CI stage times and the characterisation's run count
     - exists; CI prints the run count and the number of searches
   * - R12
     - medium
     - All 64 codes need about 900 CPU-min, more than a session.
     - As R1. Codes run in sequence after one reset, in decks sized from the timed code.
     - the release run's report names its run and time
     - not built
   * - S1
     - high
     - No check ties ring k of the tile to the variant that code k stands for. Swapped or baseline rings
       pass DRC, LVS, isolation and the period check.
     - One committed code-to-variant table. geometry.tcl measures every ring stage of the final tile layout,
       traced from RING_EN[k], and fails a stage that differs from its entry.
     - pending row tile:variant_map
     - not built
   * - S2
     - high
     - Nothing shows that the selected ring reaches the output pad. An OR that drops a ring, or a divider
       held in reset, passes isolation, period and LVS.
     - The division ratio is stated. A row simulates the final gate netlist for all 57 codes and counts the
       pad's edges, and isolation runs check the OR output too.
     - pending row tile:pad_path
     - not built
   * - S3
     - high
     - Address bits that resolve an edge later than EN can be missed by the register's last load, so a
       wrong ring runs.
     - EN passes one more DFFR_X1, whose output gates both the load and RING_EN. ADDR must be steady from
       EN's rise until a ring runs.
     - pending row tile:ctrl_en_path
     - not built
   * - S4
     - medium
     - In the kit mode LOD changes as, ad, ps and pd but no stress term, so the printed list omits LOD
       although the extraction does not represent it.
     - distinct.tcl judges each group by the parameters that carry its effect, sa and sb for LOD, and lists
       LOD stress as not represented in the kit mode.
     - pending row study:lod_kit_mode
     - not built
   * - S5
     - high
     - Four whole-tile isolation codes need about 56 CPU-min against a stage budget of 30, and the tile has
       more transistors than the timed circuit.
     - CI runs the four codes on the extracted control logic with the rings' extracted input loads, plus one
       whole ring. Whole-tile runs of all codes stay at each release, and the budget is recomputed from a
       timed run.
     - pending row tile:budget
     - not built
   * - F1
     - high
     - A 3-site NAND2_X1 or NOR2_X1 with its N-well edge at 3.82 um between TAP cells at 2.72 um leaves a
       1.38 - 2 x 0.19 = 1.00 um notch under nwell.2a (1.27 um).
     - A variant's row neighbours carry its N-well edge. The TAP generator takes the edge as a parameter
       (1.38 to 4.01 um). In the overlay the neighbours are dummy copies of the variant, and a WPE ring's TAP
       cells follow its edge.
     - tests/extremes.test places every extreme variant between TAP cells that carry its edge; the
       placement between TAP cells at 2.72 um stays as the listed misses
       extremes-FAMILY-nwell_high-template_taps; signoff drc on the variant array
     - extremes cases exist and pass, the template-tap cases fail and are listed; the variant array is not
       built (pending row variants:array)
   * - F2
     - high
     - In a folded ring whose rows abut, an OSE stage faces its own mirrored variant, 3.08 um from the next
       pfet diffusion in NAND2_X1 ose5 against 1.98 um in the overlay.
     - The overlay is a ring stage's context, and the tile puts a baseline dummy row between every two ring
       rows.
     - geometry.tcl on a folded ose5 ring equals its table entry
     - not built (pending rows study:overlay and tile:dummy_rows)
   * - F3
     - high
     - The tile stages needed 50 to 60 CPU-min against 30.
     - Periods at tt in CI and at three corners at a release. The pad path and decoder are judged by logic
       simulation of the gate netlist, which also catches the swap fault in CI. The budget is 98 CPU-min,
       and CI prints the 2-core projection.
     - CI's printed stage times
     - exists (tests/ci.tcl prints each stage against its budget, the total and the 2-core projection,
       tested by ci-6.1 to ci-6.10); the tile stages are not built (pending row tile:budget)
   * - F4
     - medium
     - Growing a cell by whole sites for a longer extension also widens the gap to the next cell's
       diffusion, an OSE change credited to LOD. With the middle contact licon.11a from each gate the
       two-input gap is 0.29 um at the baseline and 0.64 um at S = 0.315 um. The review's 0.27 and 0.63 um
       took licon.11 on both sides of the middle contact.
     - S = baseline + 0.23 um and L = baseline + 0.92 um, one and four sites, so lod_pS_nS and lod_pL_nL keep
       the baseline's gap. A mixed pair's short device sees a gap 1.38 um wider, which the study records.
     - tests/generators.test FAMILY-5.1 to 5.5 (S and L keep the gap, the mixed pairs, S = 0.315 um moves
       it)
     - exists
   * - F5
     - low
     - The template used licon.11 (0.055 um), so the shortest extension was 0.265 um, while library fets
       inside areaid.standardc may take 0.05 um (licon.11a).
     - licon.11a at 0.05 um in tech/template.tcl for every library fet. Every family's baseline is the
       shortest extension, 0.26 um.
     - tests/extremes.test case ext_short at 0.26 um; tests/generators.test FAMILY-3.1 to 3.3
     - exists
   * - W1
     - medium
     - NAND2_X1 and NOR2_X1 took 4 sites (10.01 um2) where nand2_1 and nor2_1 take 3, 2.67 times the kit's
       area instead of the template's 2.0.
     - Both are 3 sites wide, with the input pads outside the gates, one each side of the output strap.
       Variants grow by whole sites instead.
     - three [[goal]] entries in signoff/aglet.toml hold CELL.area_um2 of INV_X1, NAND2_X1 and NOR2_X1 at
       most 7.5072 um2 (1.38 um by 5.44 um) in every CI run; a build with 4-site two-input gates measured
       10.01 um2 and failed both of theirs
     - exists
   * - P1
     - high
     - A variant whose N-well edge sits at either end of its legal range fails Magic's full DRC beside TAP
       cells with their edge at 2.72 um. At 1.43 um a TAP between two such cells leaves a 0.46 um nwell.2a
       notch in every family. At 3.82 um TAP cells on both sides of a 3-site cell leave a 1.00 um notch.
     - The N-well overhangs a cell's sides only above 2.72 um and the pwell stops below it, which cleared
       the overlaps of N-well on pwell. The TAP generator now takes the variant's edge, and between such TAP
       cells every extreme variant is clean. No study layout puts a moved edge beside TAP cells at 2.72 um.
     - tests/extremes.test: FAMILY-nwell_low and FAMILY-nwell_high pass; the six FAMILY-nwell_low and
       FAMILY-nwell_high placements between template TAP cells are listed in tests/misses
     - exists; six listed misses
   * - C1
     - high
     - The characteriser's ngspice started without the kit's start-up file, whose ``ngbehavior=hsa``
       signoff's runs use. INV_X1's leakage with A high at ss_100C_1v60 came out 2.706 nW against the
       2.823 nW of signoff's re-simulation, 4% apart on the same deck.
     - Every worker's run folder holds the kit's libs.tech/combined/spinit as .spiceinit, and the pool
       refuses to start a worker that does not report ``ngbehavior`` hsa and one thread. The same leakage is
       now 2.823 nW in both.
     - char/pool.tcl's start-up check; signoff's arcs leakage items at both corners in every CI run
     - exists
   * - C2
     - medium
     - A constraint search bracketed 0.5 ns about a fixed centre. At ss_100C_1v60 the setup of D rising
       in DFFR_X1's schematic, with a 2.5 ns D slew, lies above 0.32 ns, so the bracket -0.18 to 0.32 ns
       failed at both ends and the run stopped.
     - Each point's bracket is centred where the table's points found so far predict it (the line through
       a row's or a column's last two, or the plane through three neighbours). A bracket that holds no
       boundary slides by its own width toward it, at most four times, before the search fails. A search
       is then at most 2 + 4 + 9 trials, after a nominal run.
     - tests/flop.test search-1.2 to 1.11 (the step count against 2 + 9, a boundary just inside and just
       past each end of the reach, a reversed and a never-working cell); every CI characterisation
     - exists
   * - C3
     - medium
     - Leakage read from a transient after the state was set drifts for microseconds. With Q high,
       CLK low and D high, the supply current of DFFR_X1's schematic at tt read 213 pA over 100 to 200 ns
       and 176 pA over 0.5 to 1 us, while the operating point of that state is 162 pA.
     - Each state is set by a short transient whose last node voltages become ``.nodeset`` lines of a deck
       of its own, and the leakage is that deck's operating point. The operating point must keep Q where
       the state puts it, or the run fails.
     - tests/flop.test hand-2.1 (the state's leakage against the four off pfets simulated alone);
       signoff's arcs leakage items
     - exists
   * - L1
     - high
     - Two DFFR_X1 floorplans in 10 sites, drawn by hand, left cn and cp in four poly pieces each: the
       clocked nfets and pfets of one column took opposite clocks, so each column was cut at the well
       edge, and no route in li1 and met1 reached all the pieces. LVS failed on cn and cp.
     - Each pfet strip runs mirrored against the nfet strip beside it, and the master's clocked inverter
       has its clock fets on the rails, so cn, cp and RESET_B are each one poly line through all four
       rows. The signal nets are routed by layout/route.tcl, a maze router that keeps each layer's width
       and spacing and the contact spacing, and three of them cross the cell on met2.
     - signoff's drc, lvs and lef checks of DFFR_X1; tests/route.test and tests/dffr.test
     - exists
   * - A1
     - high
     - TAP stopped its implants 0.19 um short of its rails, while logic cells run NSDM and PSDM to their
       edges. Where TAP cells sit in diagonal quadrants, one site apart in neighbouring rows, two logic
       cells' NSDM (or PSDM) meet only at a corner, which breaks nsdm.1 and nsdm.2 (psdm.1 and psdm.2).
       Signoff's abutment check placed such a corner once DFFR_X1's width moved its TAP cells.
     - TAP carries the logic cells' own implant for its full width along each rail (NSDM 0 to 0.38 um,
       PSDM 5.06 to 5.44 um), and its taps start nsdm.2 + psd.5b from the rails, so their own implant
       still encloses them.
     - signoff's abutment check on every pair and flip of the row cells
     - exists
   * - B1
     - high
     - OpenROAD's tapcell was given the project's tap pitch, 27.6 um, as its distance. It staggers
       neighbouring rows by that distance and gives an inner row one tap every two distances, so the first
       block had four taps in six rows, two rows had none, and Magic found 96 LU.3 and 90 LU.2 faults.
     - block/flow/plan.tcl gives tapcell half the pitch, refused past LU.2 and LU.3. After tapcell the flow
       finds, for every row and each of its wells, the farthest point from a tap in that row or in the row
       that shares the well, and stops if it is 15 um or more.
     - tests/block.test (block-2, block-4); signoff's routed check (drc) in every CI run
     - exists
   * - L2
     - high
     - In the first block the detailed router left 12 met1 spacing faults and a short at DFFR_X1's RESET_B
       pin. The pin's own cell boxed it in: s2's met2 ran 0.145 um from its centre, so no via1 fitted over it,
       and met1 of other nets stood within one track on three sides.
     - layout/route.tcl keeps, round each pin of DFFR_X1, room for a block router's mcon landing on met1
       and a via1's pad on met2, so the router can leave on met2 or stack to met3. DFFR_X1's nets were
       routed again under that rule.
     - tests/route.test (keepout-1.1); the block flow stops on any router violation; signoff's routed
       check in every CI run
     - exists
   * - C4
     - medium
     - The characteriser's reader of the kit's grid searched on past the named cell, so a kit cell with no
       cell_rise table (conb_1, the tie cells' counterpart) would have taken the next cell's grid without
       a word.
     - The search stays inside the named cell's group, and a cell without a grid gets none.
     - tests/tie.test (tie-3.3, tie-3.4)
     - exists
   * - C5
     - medium
     - A search's nominal run placed the constrained input's edge a fixed 0.5 ns past the bracket's reach.
       Once inner points took a 40 ps bracket, a RESET_B pulse of 2.5 ns slew in its nominal run never
       cleared Q, and the measure failed. The wide bracket had hidden the same fault at 5 ns slews, where
       the nominal RESET_B edge was still moving at the clock, so recovery at ss read up to 37 ps high.
     - The nominal input settles a whole ramp of its own slew, or the bracket's reach if longer, before
       the 0.5 ns margin.
     - tests/flop.test (search-2.5); signoff's arcs check of DFFR_X1's recovery tables
     - exists
   * - C6
     - high
     - Once each search trial's timeline followed its own offset, a hold trial's D, set 0.3 ns before the
       clock edge started, had not settled into the master at ss: hold for D rising at 10 ps slews read
       +10.7 ps against -23.4 ps before. The bracket's reach, which had set every trial's timeline, had
       hidden the short gap.
     - In a hold trial D settles for the whole of the 1 ns settle time before the clock edge starts.
     - tests/flop.test (plan-1.1); signoff's arcs check of DFFR_X1's hold tables at both corners
     - exists
   * - C7
     - medium
     - Under ngspice's default charge tolerance, 1e-14 C, more than a gate's charge here, the step stayed
       at its largest through every edge, so the run time went with the largest step alone. A trial run
       with steps of 10 to 20 ps read Q's slew at the smallest loads up to 9% long.
     - The flop's deck sets chgtol=1e-17 and trtol=1, so that the truncation error sets the steps, up to
       100 ps.
     - tests/flop.test (second-2.3: the clock runs against steps of at most 0.4 ps and 3 ps)
     - exists
   * - C8
     - medium
     - A gate's arc runs kept steps of at most 10 ps through windows of up to 1 us (100 kohm times
       5 pF), so BUF_X8, whose table reaches 5 pF, took 5.4 to 6.3 CPU-min, and the characterisation
       stage ran over its budget.
     - A gate's deck sets the flop's chgtol=1e-17 and trtol=1, so that the truncation error sets the
       steps, and a run's largest step grows with the load as 50 ohm times it, up to 100 ps. A first
       try that reached 100 ps from 0.5 pF read BUF_X8's energy at 1.06 ns and 0.5 pF 2.6% low.
     - tests/char.test (second-1.2: five points against steps of at most 1 ps; it fails with the first
       try's steps, and under ngspice's default tolerances, with which INV_X4's energy at 10 ps and
       54 fF reads 2.6% low)
     - exists
   * - C9
     - medium
     - Every ngspice run left its plot in the worker, so each worker grew to about 400 MB over the nine
       cells' 6,372 runs. DFFR_X1 took 4.69 CPU-min characterised alone and 7.67 to 8.64 in the whole
       stage, with the same 2,116 runs.
     - Each job ends with ``destroy all`` once its measures are printed; a worker stays near 57 MB.
       On one tree the stage went from 22.7 to 18.4 CPU-min with both Liberty files unchanged byte
       for byte.
     - tests/char.test (pool-1.4: a job that reads the plot of the job before it fails)
     - exists
   * - C10
     - medium
     - signoff's arcs check simulates SYNC2R_X1's delays, pulse widths, capacitance, energy and leakage,
       but notes that no allowed input sequence shows its setup, hold, recovery or removal, and leaves
       them out at both corners. Nothing else would have compared those 24 tables with the cell.
     - tests/sync2r.test runs the extracted cell at 10 ps slews at tt and ss: each constraint must hold
       at the committed Liberty's value and fail 30% short of it, judged at q1 as the characteriser
       judges it. The item stays open in signoff/pending as a tool: row.
     - tests/sync2r.test (sync2r-3.1 and 3.4)
     - exists
   * - C11
     - high
     - Recovery was searched with no clock edge in reset; after one, the charged NAND stack needs up to
       43 ps more at tt, 79 at ss.
     - Each entry is the worse of both histories.
     - tests/flop.test (second-2.4)
     - exists
   * - C12
     - medium
     - SYNC2R_X1's clock runs had q1 fall at Q's rise, the faster state; with q1 held, Q's rise transition
       read 5.6% over the table.
     - Each point takes the slower of both edge orders.
     - tests/sync2r.test (sync2r-4.1)
     - exists
   * - G5
     - medium
     - With the fit t_cq(d) = c - tau ln(d), a window taken from the intercept goes with t_r = T - t_su,
       not with t_r = T - t_cq - t_su, so the MTBF came out low by exp(t_cq / tau), about 10^6 at
       tau = 25 ps and t_cq = 0.35 ns, and read at ln(d) = 0 it depended on the unit of d. T_w and MTBF
       had no hand check.
     - T_w = 2 exp((c - t_cq) / tau) at the nominal clock-to-Q (100 ps past t0) that t_r subtracts
       (char/meta.tcl); MTBF = exp(t_r / tau) / (T_w f_clock f_data) in char/mtbf.tcl, at the worse
       D edge.
     - tests/meta.test (meta-6.1: SYNC2R_X1 at tt simulated at t0 + d and t0 - d, d = T_w/2
       exp(-t_r / tau), clock-to-Q within 5% of t_cq + t_r; a window without its factor 2 reads 5.5%
       off, and swapped sides fail the measure at t0 + d; meta-7.1 to 7.5 and mtbf-1.1 to 2.5)
     - exists
   * - L4
     - medium
     - The cell router took every grid point of a terminal as a start or a target, the outer half of a
       rail too, which lies off the board. Routing DFFRH_X1's VPWR, whose search ran long, took such a
       point off the queue and stopped with "expected boolean value but got ''".
     - A terminal's points off the board are neither starts nor targets.
     - tests/route.test (cells-1.2, net-1.3, which stops the same way on the old router)
     - exists
   * - L5
     - medium
     - DFFRH_X1's RESET_B pin square (0.17 um on a track crossing) reached 0.01 um past the li1 drawn
       for it, so the pin's centre lay off the crossing; the routes had been made against that li1, so
       widening it alone broke li.3 against a route above it.
     - The li1 covers the pin square, and the cell is routed again against it.
     - make check-views (every pin centred on a track crossing) and signoff's drc of DFFRH_X1 in every
       CI run
     - exists
   * - L6
     - high
     - With en registered in a DFFRH_X1, OpenROAD's pin access found no access point for its D pin
       (DRT-0073) and the block flow stopped. The cell's own met1 stood near D's pad on every side: s1's
       pad 0.39 um to the left, m2's wire 0.46 um to the right, s2's wire 0.38 um below and cn's pad
       0.54 um above. OpenROAD takes an access point only where a met1 stub three widths long off its
       mcon is clean in some direction. In a copy of the LEF, moving s2's wire 0.07 um down, or s1's pad
       0.175 um left, gave D an access point.
     - layout/dffrh.tcl names an escape south for D, and the cell router keeps a met1 stub 0.14 by 0.42 um
       south of the pin clear of other nets (aglet::route::pin_keepout); DFFRH_X1 is routed again. An
       escape north left D without an access point, and one west left s1 with no path.
     - tests/route.test (keepout-1.2 to 1.5); the block flow's detailed route, with DFFRH_X1 in the
       block, in every CI run
     - exists
   * - L7
     - medium
     - layout/route.tcl keeps room round each pin only for other nets, so SYNC2R_X1's joining CLK route
       landed an mcon over the first stage's CLK pin square. Magic trimmed the pin's label to the li1
       left beside the contact (9.390 to 9.515 by 3.485 to 3.555 um), and make check-views failed the
       pin as off its track crossing.
     - layout/sync2r.tcl gives the router each pin square as a place where no mcon may overlap (a
       mcon_off shape, which aglet::route::cut_map bars for cut centres that would overlap it, and allows
       a touching cut); the joining nets were routed again in the same order.
     - tests/sync2r.test (sync2r-1.5 to 1.7 on the committed routes), tests/route.test (cut-1.1 to 1.3),
       make check-views in every CI run
     - exists
   * - M1
     - high
     - With piecewise-linear D edges every corner of a ramp is a breakpoint, which moves the time steps
       with the offset. The balance point t0 scattered by about 0.3 ps, so offsets up to about 300 fs past
       t0 resolved to the old value and the first decades of clock-to-Q against ln(d) were noise.
     - The bench drives D with smooth tanh steps, which hold no breakpoint, and sets each offset with
       alter on a vector, which keeps the precision that a substituted alterparam loses.
     - tests/meta.test (the fit on the bench's points); the bench's 25% agreement of the two methods at
       every corner in every CI run
     - exists
   * - M2
     - medium
     - At ss_100C_1v60 dfrtp_1 near balance needed about 3.5 ns to resolve, the length of the first read
       window, so a point that had not resolved was counted as a fail.
     - Q is read 4.5 ns after the edge, and a Q not within a tenth of the supply of a rail by then stops
       the bench.
     - the bench at ss_100C_1v60 in every CI run
     - exists
   * - B2
     - medium
     - Yosys's dfflibmap gave each of the eight falling-edge flops its own INV_X1 on the clock, eight
       unsized inverters in the clock path.
     - opt_merge after dfflibmap leaves one inverter, which the flow resizes to INV_X4 before the clock
       tree is built.
     - the block summary that CI prints (two INV_X4: the inverter and the tree's dummy load)
     - exists
   * - B3
     - high
     - The clock-tree buffers were added after global_connect, so their VPB and VNB pins were on no net.
       signoff's routed LVS found 25 nfet and 25 pfet bodies unmatched.
     - global_connect runs again after the clock tree and after fill.
     - signoff's routed check (lvs) in every CI run
     - exists
   * - L3
     - medium
     - layout/drive.tcl took the cell's width as a parameter, but its pads and straps are placed for 3 and
       6 sites. Drawn one site wider (the goal check's scratch run), INV_X4 left an output contact off Y
       and BUF_X8 shorted A to X.
     - The widths are the generator's own values and not a parameter.
     - signoff's drc and lvs of INV_X4 and BUF_X8 in every CI run
     - exists
   * - K2
     - medium
     - The kit bench's hold figures moved with its step limit. At tt with steps of at most 1 ps, ngspice
       stopped the fifth search run at 10.875 ns (time step too small), where its 1 ps steps from the
       moved D corner ended 2e-22 s short of the next corner. The measures past that point failed and
       left the previous test's vectors, which the bench read as three failed hold tests, so DFFR_X1's
       and DFFRH_X1's hold of D rising read +14.7 and +13.9 ps against -14.8 and -23.5 ps at 5 ps, and
       dfrtp_1's hold of D falling -9.4 against -23.0 ps. Every setup and hold figure was also the offset
       of its search's last run, passed or not, because let in a run's plot wrote the vector of the same
       name in const.
     - The bench steps with the characteriser's charge tolerance (1e-17 C), so the steps shrink at every
       edge and no run stopped at either step limit. A run that stops early or a measure that fails marks
       its searches broken, and a broken search prints an error line and no figure. The figure is kept
       under its own name from the last run that passed, and a test also fails when Q crosses back past
       half supply after switching. benches/kit_sync2r.sp is built the same way.
     - tests/benches.test (kit-dffr-2.1 runs the bench at tt with steps of at most 5 ps and 1 ps and
       holds every hold figure within 2 ps; kit-dffr-2.2 shows the unrepaired copy failing the same
       comparison)
     - exists
   * - K1
     - medium
     - The X1 gates' pull-up is sky130_fd_pr__pfet_01v8 where the kit's inv_1, nand2_1 and nor2_1 use
       pfet_01v8_hvt. With every input high INV_X1 draws 280 pA against inv_1's 1.5 pA at tt, and NAND2_X1
       560 pA against 3.0 pA. The rise delay is 18% to 23% shorter at tt.
     - Kept, because the template fixes sky130_fd_pr__nfet_01v8 and pfet_01v8 as the devices of both
       sides, and the LDE study compares variants of one schematic. Every datasheet states its cell's
       leakage against the kit's from the kit-comparison benches.
     - benches/kit_*.sp print the leakage ratios at both corners in every CI run;
       reports/kit_comparison.md; the datasheets
     - closed

# AGLET

AGLET is a set of standard cells for SKY130 and the addressable layout-dependent-effect (LDE) test tiles
built from them for a shuttle die. Before a library is characterised, AGLET measures how much of a cell's
delay and leakage comes from where its wells and diffusions sit (well proximity, length of diffusion and
oxide spacing) rather than from its schematic.

The cells sit on a 5.44 um row of sixteen 0.34 um tracks, on the site `aglet_site` (0.46 um by 5.44 um).
Rails are 0.48 um met1 on the cell edges, VPWR on top and VGND at the bottom. The N-well edge lies at
mid-height, with pfets above it and nfets below. Signal pins are li1 squares centred on track crossings.
Every template number and design-rule value that a generator uses is set once in tech/template.tcl.

## Cells

| cell | sites | width (um) | area (um2) | function |
|---|---|---|---|---|
| INV_X1 | 3 | 1.38 | 7.51 | Y = !A |
| NAND2_X1 | 3 | 1.38 | 7.51 | Y = !(A & B) |
| NOR2_X1 | 3 | 1.38 | 7.51 | Y = !(A \| B) |
| DFFR_X1 | 10 | 4.60 | 25.02 | Q takes D on the rising edge of CLK; RESET_B low clears Q at once |
| TAP | 1 | 0.46 | 2.50 | ties the N-well to VPWR and the substrate to VGND |
| FILL1 | 1 | 0.46 | 2.50 | fills a gap in a row; holds no device |
| INV_X4 | 3 | 1.38 | 7.51 | Y = !A, four times INV_X1's drive |
| BUF_X8 | 6 | 2.76 | 15.01 | X = A, eight times INV_X1's drive |
| TIEHI | 3 | 1.38 | 7.51 | HI = 1 |
| TIELO | 3 | 1.38 | 7.51 | LO = 0 |
| DFFRH_X1 | 12 | 5.52 | 30.03 | DFFR_X1 with wider latches, for a shorter metastability time constant |
| SYNC2R_X1 | 22 | 10.12 | 55.05 | Q takes D two rising edges of CLK later; RESET_B low clears both stages at once |

The logic cells are as wide as the kit's inv_1, nand2_1 and nor2_1, at twice their height, and DFFR_X1 is
half as wide as dfrtp_1.
The X1 cells use sky130_fd_pr__nfet_01v8 of 0.65 um and sky130_fd_pr__pfet_01v8 of 1.00 um, with
L = 0.15 um. Row cells hold no well taps. TAP cells are placed every 60 sites (27.6 um), so no diffusion
lies more than 13.8 um from a tap contact, inside the 15 um of the latch-up rules LU.2 and LU.3.
FILL1 carries the rails, the N-well and both implants of the logic cells and nothing else, so that they
run unbroken across a gap between cells. It has no Liberty and no bench, because it holds no device, and
its Verilog is an empty module with its supply ports, as TAP's is. TAP and FILL1 get the areaid.standardc
marker from a mask hint, since Magic writes it only over standard-cell fets.

In the baseline each fet row sits 0.44 um from its rail (nfet diffusion from 0.44 to 1.09 um, pfet
diffusion from 4.00 to 5.00 um), and the diffusion runs 0.26 um past the outer gates. That is the shortest
extension the contact rules allow, because every library fet lies inside areaid.standardc, where a
diffusion contact may stand 0.05 um from a gate (licon.11a). The two-input gates' parallel row is then
0.26 + 0.15 + 0.27 + 0.15 + 0.26 = 1.09 um of diffusion, which leaves 0.29 um to the next cell's diffusion
against the 0.27 um of difftap.3. Their input pads sit outside the gates on one track between the fet rows,
li.3 clear of the output strap that runs down the middle.

Each logic family (inverter, NAND2, NOR2) has one generator in layout/, which draws the library cell at its
default parameters and the study's variants at others. Its parameters are the N-well edge height
(`nwell_y`), the bottom of the nfet diffusion (`nfet_y`), the top of the pfet diffusion (`pfet_y`) and the
outer diffusion extension past the gate of each fet type (`nfet_ext`, `pfet_ext`). A value outside its legal
range is refused with the rule that it breaks. A longer extension makes the cell grow by whole sites, at
most four, so the study never costs the library area. The longest extension at each width is:

| sites | INV | NAND2, NOR2 |
|---|---|---|
| 3 | 0.48 | 0.27 |
| 4 | 0.71 | 0.50 |
| 5 | 0.94 | 0.73 |
| 6 | 1.17 | 0.96 |
| 7 | 1.40 | 1.19 |

The study's LOD steps, 0.49 and 1.18 um, add one and four sites, so the gap to the next cell's diffusion
stays the baseline's. The TAP generator takes the N-well edge too (1.38 to 4.01 um), because a variant's
neighbours in a row must carry its edge, or a step in the N-well at the tap leaves a notch under nwell.2a.

### INV_X4 and BUF_X8

The drive cells are drawn by layout/drive.tcl from the same pieces as the X1 cells, with fingers of
1.30 um (nfet) and 2.00 um (pfet), twice the X1 widths, which the double-height row holds with room for
the pads between the rows. INV_X4 is two such fingers a side sharing the output's contact, so it has
inv_4's total widths (2.6 and 4.0 um) in inv_4's width of 1.38 um. Its input pad sits outside the left
gate, and a poly bar under the output strap takes it to the right gate.

BUF_X8 is one strip a side of five gates: one finger drives the inner node xb from A, and four drive X
from xb, which is buf_8's output stage (5.2 and 8.0 um) and two thirds of its first stage. The output
gates share one poly plate between the rows. xb's drains sit at the strip's left end, beside A's gate,
so a strap between them in li1 would box in A's pad; xb reaches the plate's contact over a met1 wire
instead, the only met1 in the cell besides the rails. BUF_X8 is 6 sites, buf_8's area.

### TIEHI and TIELO

A tie cell's output reaches its rail through a fet whose gate is held by a second, diode-connected fet,
never through a gate tied to a rail. In TIEHI a diode-connected nfet (0.65 um, two fingers) holds the gate
of a pfet (2.0 um, two fingers) from VPWR to HI at VGND; TIELO is its mirror, a diode-connected pfet
(1.0 um, two fingers) on the gate of an nfet (0.65 um, two fingers) from LO to VGND. The output fets are
wide enough to hold the output within 10% of its rail while it sources or sinks 100 uA at ss_100C_1v60.
Each is 3 sites. Their description gives the output a constant (`output HI {1}`), and their Liberty has
that function and no arc. Every junction in a tie cell sits at zero bias, so its DC leakage lies below
what ngspice resolves at the characteriser's abstol, and a power under twice abstol times the supply is
written as 0.

### DFFR_X1

DFFR_X1 is a master-slave flip-flop of 28 fets (cells/DFFR_X1/DFFR_X1.cdl). Two inverters make cn and cp
from CLK. The master takes D through a clocked inverter while CLK is low and holds it with a clocked NAND
of m2 and RESET_B, so RESET_B low clears the master when CLK is high. The slave takes m2 through a
transmission gate while CLK is high and holds it with a clocked inverter, and its NAND of s1 and RESET_B
drives Q through an output inverter, so RESET_B low clears Q in two gate delays. The clock inverters'
pfets are 0.64 um, the output inverter's fets 0.65 and 1.00 um, and every other fet 0.42 um.

The layout has four fet rows: an outer and an inner nfet row below the N-well edge and an inner and an outer
pfet row above it. The master sits in the inner rows and the slave in the outer rows. Each pfet strip runs
mirrored against the nfet strip beside it, so that cn, cp and RESET_B are each one poly line through all
four rows, on eight gate columns from 0.470 to 4.050 um. The rows, columns and gate pads are set in
layout/dffr.tcl. The signal nets between them are routed by layout/route.tcl, a maze router over li1, met1
and met2 on the 5 nm grid that keeps each layer's width and spacing and contact spacing. Round each pin it
leaves room for a block router's mcon landing on met1 and a via1's pad on met2, so that a block can reach
the pin from met2 or met3. It routes one net after another in the order that layout/dffr.tcl gives, and
writes layout/dffr_routes.tcl, which is committed; `make routes` runs it again for both flip-flops, in about 25
and 45 CPU-minutes. Three nets
cross between the nfet and pfet halves on met2, so DFFR_X1's LEF obstructs met2 where they run.

### DFFRH_X1

DFFRH_X1 is DFFR_X1 with each latch's forward and feedback fets 1.5 times as wide (MN4 to MN7, MN9 to
MN12 and MP5 to MP7, MP9 to MP12 at 0.63 um, MP4 at 0.96 um), the multiple that the sizing study below
picks for a layout of 12 sites (30.03 um2). layout/dffrh.tcl keeps DFFR_X1's four rows and its full poly
lines for cn, cp and RESET_B, and gives the master's m1 and m2 gates a column each between the cp and
RESET_B lines (MN4 and MP12 on one, MN6 and MP6 on the other), so that the m1 and m2 poly contacts sit
side by side in the 0.86 um left between the widened nfet rows. The outer rows' edges move 15 nm inward
(0.28 and 5.165 um), so that a 0.63 um strip's two contacts keep li.3 from the rails. D's pad sits
between s1's, m2's, s2's and cn's met1, and OpenROAD's pin access takes a point only where a met1 stub three
widths long off its mcon is clean in some direction, so layout/dffrh.tcl names an escape south for D and
the router keeps a 0.14 by 0.42 um met1 stub there clear of other nets (design review L6). The same
router wrote layout/dffrh_routes.tcl in about 45 minutes on one core (`tclsh layout/route.tcl dffrh`). The metastability
bench gives it a tau of 0.77 times DFFR_X1's at tt and 0.67 at ss (below, Metastability).

### SYNC2R_X1

SYNC2R_X1 is a two-flop synchroniser for one asynchronous input. Its first stage (x1) is DFFRH_X1's
circuit, whose shorter tau sets the failure rate, and its second (x2) is DFFR_X1's. Both take CLK and
RESET_B from the pins, and x1's Q drives x2's D through the net q1. cells/SYNC2R_X1/SYNC2R_X1.cdl
instantiates the two flops' schematics, so the netlist has no copy of either. layout/sync2r.tcl draws
DFFRH_X1's floorplan with its committed routes 4.6 um to the right of DFFR_X1's, in 22 sites (55.05 um2,
against 50.05 um2 for two dfrtp_1), with the rails, wells and implants drawn once across the cell. The two
floorplans' shapes go to layout/route.tcl as fixed shapes, each stage's inner nets under their extracted
names (x1_m1 and so on), and it routes only the nets that join the stages, q1, CLK and RESET_B, in about 6
CPU-minutes (layout/sync2r_routes.tcl). The supplies join where the rails abut. No mcon of these routes may
overlap a pin's li1 square, because Magic then trims the pin's label off its track crossing (design review
L7). D, CLK and RESET_B are the
first stage's pins and Q the second's, and q1 is labelled, without a port, on x2's D pad, so that benches
can probe it. DFFR_X1's and DFFRH_X1's GDS are the same after the draw code was split into frame and body.

What is not built or not met yet is listed in signoff/pending. A test case that fails and is kept as a
known miss is listed, with its reason, in tests/misses; CI prints it and does not count it as a failure.

## Characterisation

Each logic cell has a description, cells/CELL/CELL.char, that names its kit counterpart and gives its
pins, its function in Liberty syntax and its arcs, each with the side states in which it switches the
output. The characteriser refuses a description whose side states do not match the function. TAP has a
description too, which lists only its supply ports, so its Verilog is generated like the others.

`make char` runs char/run.tcl on the netlists that `signoff extract` writes, the same netlists that
signoff simulates, at every corner of the locked limits (tt_025C_1v80 and ss_100C_1v60). The models are the
kit's combined ones, loaded as the kit's own corner sections load them, and every ngspice starts with the
kit's start-up file (HSPICE compatibility). Every run uses gmin = 1e-15 S and abstol = 1e-15 A, the values
that signoff/aglet.toml passes to signoff's own simulations. At the default gmin an off nfet_01v8 of
0.65 um reads 1.92 pA instead of 0.12 pA.

| item | choice |
|---|---|
| thresholds | delay at 50%, slew from 20% to 80%, slew_derate_from_library 1.0 |
| input | a straight ramp whose full swing takes the slew divided by 0.6 |
| units | ns, pF, nW for leakage, pJ for internal energy |
| index | the kit counterpart's cell_rise index at the same corner (7 by 7) |
| added points | each interval's geometric midpoint is simulated; where linear interpolation misses it by more than 2.5% and 1 ps, the midpoint joins the index |
| arc run | the input rises, then falls, with the side inputs held; each window is the ramp plus 1 ns plus 100 kohm times the load, and the output must end within 1% of its rail |
| arc steps | ngspice's truncation error sets them under `chgtol=1e-17 trtol=1`, the flop's tolerances, up to a fiftieth of the ramp plus 10 kohm times the load (0.1 to 10 ps), or 50 ohm times the load, at most 100 ps, where that is longer; against steps of at most 1 ps, BUF_X8 at five points at 0.5 and 1.08 pF moved no delay by more than 0.3 ps, no slew by more than 0.3% and no energy by more than 0.2 fJ |
| side state | where several switch an arc, each point takes the slowest |
| energy | drawn from VPWR and VPB over the window, less leakage and, on the output's rise, the load's CV2 |
| pin capacitance | input charge over the swing, at the smallest load and the index slew nearest 50 ps |
| leakage | the DC power from VPWR and VPB in every input state; cell_leakage_power is their mean |

The run keeps one `ngspice -p` a core, each with one thread in its own folder under build/char/run. A worker
loads a cell's deck once and moves between points, a gate's deck with `alterparam` and `reset` and a
flip-flop's with `alter` alone, and drops every plot after each job (`destroy all`). Any failed `.meas`,
ngspice error or unsettled output stops the run. For the nine characterised cells at both corners it
takes 6,372 ngspice runs, 252 constraint searches of 9.2 runs each among them, and adds 115 index points
at bends. The pool charges each worker's CPU time to the cell it works for, and CI prints every cell's runs
and CPU-minutes. In the clean-clone CI run of 5135d4e, with the gates' truncation-error steps but before
the workers dropped their plots, the stage took 26.34 CPU-min of its 25: DFFR_X1 8.64, DFFRH_X1 10.71 and
BUF_X8 1.90 (5.71 to 6.30 before those steps). The workers then grew to about 400 MB each, and DFFR_X1
characterised alone took 4.69 CPU-min for the same 2,116 runs. On a clone of 5135d4e the whole stage took
22.7 CPU-min as it was and 18.4 with each job dropping its plots (DFFR_X1 6.19, DFFRH_X1 6.66), with both
Liberty files the same byte for byte. In the clean-clone CI run of eb3ec8a the stage took 13.29 CPU-min:
DFFR_X1 4.34, DFFRH_X1 4.57, BUF_X8 1.17 and the six other cells 2.87. The same run's signoff stage took
12.94 CPU-min against 16.56 in the run of 5135d4e, with nothing it checks changed, so these figures move by
a fifth or more with the machine's load. With SYNC2R_X1, the clean-clone CI run of 6e6fe33 took 8,550 runs
and 30.36 CPU-min, over the stage's 25: SYNC2R_X1 14.21, DFFRH_X1 5.43, DFFR_X1 5.27 and the seven other
cells 4.90. The runs of bdbc51f and 017aa29, on a quieter machine, took 22.47 and 19.56 CPU-min (SYNC2R_X1
10.75 and 9.21), and their signoff stages 16.89 and 14.71 CPU-min against 22.54 at 6e6fe33. SYNC2R_X1 takes about as many runs as DFFRH_X1, each at about
0.39 CPU-s against 0.15, because its netlist holds both flops and every run that needs a value in both
stages clocks it through both. The second recovery search of each flip-flop and SYNC2R_X1's second clock run bring
the stage to 9,287 runs, and in the clean-clone CI run of 1de0c74 it took 26.26 CPU-min, over its 25:
SYNC2R_X1 13.85, DFFRH_X1 4.38 and DFFR_X1 4.07.
Before the flop runs took `alter`, truncation-error steps and regula falsi, DFFR_X1 took 2,291 runs and
30.3 CPU-min (the CI run of cdaf5de). Against the Liberty committed at a974834, 8 of DFFR_X1's 126 constraint entries
moved by more than 2 ps or 2%, none by more than 2.7 ps: setup and hold at the 2.5 ns and 5 ns slews of
ss_100C_1v60 and hold for D falling at 10 ps slews at tt (-2.93 ps to -2.49 ps).

### Flip-flops

A flip-flop's description names its state with a `flop` line (`flop IQ -clocked_on CLK -next_state D -clear
!RESET_B`) and has no arc lines, since its arcs follow from it. Its deck drives every input with a
piecewise-linear source that each run sets whole with `alter @vPIN[pwl]`, and the load with `alter`, so
one loaded deck serves every run with no `reset`. The deck's steps follow ngspice's truncation error with
`chgtol=1e-17 trtol=1`, up to 100 ps: under the default charge tolerance, 1e-14 C, which is more than a
gate's charge here, the steps stay at their largest through every edge. tests/flop.test holds the clock
runs at 10 ps and 0.5 fF and at 1.5 ns and 174.9 fF against the same runs with every step at most 0.4 ps or
3 ps: clock-to-Q and Q's slew agree within 1 ps or 1%.

| item | choice |
|---|---|
| clock-to-Q | Q rises on one CLK edge and falls on the next, on dfrtp_1's cell_rise grid with midpoints and bends as above |
| RESET_B-to-Q | Q falls as RESET_B falls, with CLK held low and high; each point takes the slower; the run ends with the window, RESET_B's rise being the input runs' |
| constraints | setup and hold of D rising and falling, recovery and removal of RESET_B, on dfrtp_1's 3 by 3 grid (CLK slew by the constrained pin's slew) |
| pulse widths | CLK high, CLK low and RESET_B low, on dfrtp_1's 1-D grid; a pulse narrower than its ramps is a triangle whose 50% points lie the width apart |
| works | Q is past 50% when its settled clock-to-Q (or RESET_B-to-Q) has grown by 10% and ends within 10% of the supply of its rail; for removal, Q stays within 10% of its rail |
| search | one ngspice worker a table; a bracket centred where the points found so far predict, slid by its width at most four times, then narrowed to under 1 ps: 0.5 ns for a table's first point and its two neighbours, 0.2 ns for an edge point on a line of two found points, 40 ps for an inner point on the plane of three; a narrow bracket that finds no boundary is followed by a wide one |
| narrowing | a trial's margin is Q's level at the degraded delay, past 50% toward its value, as a share of the supply; the next trial goes to the zero of the line through the two ends' margins (regula falsi, Illinois rule), moved to 0.9 ps from an end when the zero lies within 1 ps of it; it halves the bracket instead in removal (a held Q's peak jumps), where an end's Q lies within 10% of a rail, and where the bracket has not halved over two trials; so a search takes at most its two ends, four moves and three trials a halving (24 from 40 ps, 33 from 0.5 ns) |
| trial timeline | the constrained edge as soon after the set-up as the trial's own offset lets it; in a hold trial D has settled for 1 ns before the clock edge starts |
| nominal run | one for each related slew of a table, since the constrained input settles a whole ramp of its own slew, or the bracket's reach if longer, and 0.5 ns more before the clock |
| leakage | each of the 12 states of CLK, D, RESET_B and Q is set by a short transient whose final node voltages become the nodesets of the state's own operating point |
| pin power | each input toggles with Q held, on the power index; the greatest over side states (in SYNC2R_X1 with D equal to q1, so the energy of a capture by the first stage alone is in no table) |
| pin capacitance | from the same runs, at the slew nearest 50 ps, the greatest over side states |

Recovery is searched under two reset histories, and each entry is the greater of the two. In the first,
RESET_B and CLK are low from the start. In the second, CLK rises and falls once while RESET_B is low, high
for 2.5 ns on 50 ps ramps and falling 1 ns before the measured edge starts. That cycle leaves the stack of
the master's clocked NAND (n1 and n2) charged with no path to ground, so the measured edge clears the
master sooner and RESET_B must rise earlier. Removal keeps the first history, which is its worse. The
nominal run's RESET_B rises long before CLK, where a clock cycle in reset would load D early, so both
searches take their settled clock-to-Q from the first history. tests/flop.test (second-2.4) runs DFFR_X1
after such a cycle in a deck of its own, at tt with 10 ps slews and 0.5 fF, and Q must take D at the
committed entry within 1.1 times its settled clock-to-Q.

SYNC2R_X1's description adds `-through q1` to its flop line. Its Liberty then holds two ff groups, IQ1
taking D and IQ taking IQ1 on the same clock edge, and its Verilog two registers, so Q follows D two rising
edges later. Setup, hold, recovery, removal and the first pulse of each pulse-width run are judged at q1
(`v(xdut.q1)`), the first stage's output, and the second pulse of a CLK pulse-width run also at Q. Clock-to-Q
and RESET_B-to-Q are Q's, and a set-up that needs a value in both stages gives each a clock edge. The clock
runs take both orders of Q's edges: Q rising as q1 falls and then falling with q1 held low, and Q falling
as q1 rises and then rising with q1 held high. Each point's delay and slew come from the slower run of each
edge. Its energy comes from the first order, because which run is slower changes between points by
fractions of a picosecond, and with it the edge whose energy holds q1's switching. tests/sync2r.test
(sync2r-4.1) simulates Q's rise with q1 held high in a deck of its own, at tt with a 1.5 ns CLK slew and
0.5 fF, and Q's slew must lie within 5% or 2 ps of the committed table. A pin state's leakage is the mean of the state with q1 low and with q1 high. signoff's logic check follows both
stages, but its arcs check notes that no allowed input sequence shows SYNC2R_X1's setup, hold, recovery or
removal, and does not simulate them. tests/sync2r.test stands in at both corners, at 10 ps slews: each
constraint must hold at the committed Liberty's value and fail 30% short of it, judged at q1, and recovery
holds only where it holds under both reset histories (signoff/pending, sync2r:constraints). A one-flop
design maps to DFFR_X1 under dfflibmap, never to SYNC2R_X1 (tests/block.test).

A search whose bracket holds no boundary after its moves, or that finds the cell working at the low end and
failing at the high end, stops the run with the search named. CI prints the number of searches and their
mean count of runs beside the run count.

The Liberty files go to build/lib/aglet__CORNER.lib. char/verilog.tcl writes each cell's Verilog with a
specify block whose delays are the tt tables' at 50 ps and 10 fF. char/datasheet.tcl writes a one-page
datasheet, CELL.md, with a delay-against-load plot, CELL.svg, from both Liberty files. `make views` copies
all of these over lib/ and cells/CELL/, and signoff's rebuilt check fails any committed view that differs
from its built twin.

## Comparison with the kit

benches/kit_inv.sp, kit_nand2.sp and kit_nor2.sp place each gate beside sky130_fd_sc_hd__inv_1, nand2_1 or
nor2_1, both extracted by signoff, each driven by its own inv_1 from one ramp and loaded with 10 fF. signoff
runs them at both corners and prints every figure as a row without a limit. `make report` writes them to
reports/kit_comparison.md. The comparison is by simulation only, because the kit's Liberty lies a median
15% from its own models.

benches/kit_dffr.sp places DFFR_X1 and DFFRH_X1 beside sky130_fd_sc_hd__dfrtp_1 in the same way, with CLK,
D and RESET_B each through its own inv_1. Each cell has its own D source, so that the three cells' setup and
hold tests run in the same time slots and dfrtp_1 is simulated once for both. It prints clock-to-Q,
RESET_B-to-Q, the energy of a clock cycle in which D and Q toggle, leakage holding Q high and low, and setup
and hold of D rising and falling. The bench finds setup and hold by bisection in its own .control block and
reads the offsets at the cells' pins. A test passes when Q is past half supply once clock-to-Q has grown by
10%, stays past half to the end of its slot and ends within a tenth of the supply of its rail. The bench
steps under chgtol=1e-17, as the characteriser does, because at ngspice's default a run of largest steps
could end 2e-22 s short of a source corner and stop the run (time step too small). A run that stops early,
or a measure that fails, marks its searches broken, and a broken search prints an error line and no figure
(design review K2). tests/benches.test runs the bench at tt with steps of at most 5 ps and 1 ps and holds
every hold figure within 2 ps, and shows the bench as it was before the repair
(tests/cases/benches/kit_dffr_unrepaired.sp) failing the same comparison. In the signoff run at 6f9106e
(reports/kit_comparison.md), at tt, DFFR_X1's mean clock-to-Q is 408.4 ps against dfrtp_1's 409.1 ps, its
setup of D rising 50.3 ps against 72.1 ps and of D falling 119.0 ps against 103.2 ps, its hold of D rising
-14.9 ps against -40.7 ps, and it leaks 14 to 56 times as much, because its pfets are not hvt either.

benches/kit_sync2r.sp places SYNC2R_X1 beside two dfrtp_1 in series in the same way, each flip-flop with its
own inv_1 on CLK and RESET_B. Setup and hold are judged at the first stage's output (q1, or the first
dfrtp_1's Q), and clock-to-Q is the second stage's, and the search and its guards are those of
benches/kit_dffr.sp. At tt in the same run SYNC2R_X1's mean clock-to-Q is 429.0 ps against 409.1 ps, its
setup of D rising 36.3 ps against 75.9 ps and of D falling 114.8 ps against 104.2 ps, and it draws 183.1 fJ a
clock cycle against 183.3 fJ.

benches/kit_inv4.sp and kit_buf8.sp place INV_X4 and BUF_X8 beside sky130_fd_sc_hd__inv_1 and beside the
kit's cell of the same drive (inv_4 or buf_8), each driven as in the gate benches. Every cell is simulated
at 10 fF and at four or eight times that, so that load and drive scale together, and each load has its own
copy of the cell. The benches print the gate benches' figures at each load, with leakage read once from the
10 fF copy. INV_X4 at 40 fF is 10% faster on the rise and 16% faster on the fall than four INV_X1 at 10 fF
each, because its fets are two fingers twice as wide as INV_X1's that share their diffusion.

benches/kit_tie.sp places TIEHI and TIELO beside an inv_1 whose input is tied to VGND or VPWR and beside
sky130_fd_sc_hd__conb_1, and solves the operating point. Each output sources (HI) or sinks (LO) 100 uA from
an ideal current source, and the bench prints its voltage and its drop from its own rail, with the ratio of
the drops. With no load every output lies within a few nV of its rail, so that ratio is of the swing from
the other rail. The tie cells and conb_1 bias no junction or channel with no load, and their supply current
is solver residue below the 1 fA abstol, so it is printed without a ratio. At ss the inv_1 cannot source
100 uA, and the current source pulls its output to -0.62 V, where its nfet's drain junction conducts.

FILL1 holds no device, so it has no bench.

The AGLET gates use sky130_fd_pr__pfet_01v8 where the kit's use pfet_01v8_hvt, so with every input high
they leak about 186 times as much at tt (reports/kit_comparison.md). Their pull-up is faster, and their leakage with every input low
is the kit's. In NAND2_X1 input A drives the nfet next to VGND, where nand2_1's A drives the one next to
Y, so the NAND2 bench compares the two stack positions.

## The routed block

block/rtl/counter.v is an 8-bit counter with an enable, an active-low asynchronous reset and a carry
output. The enable, as an input from another clock domain would be, passes a SYNC2R_X1 and then a
DFFRH_X1, both named in the RTL. A second register takes the count on the falling edge of the clock, and a 2-bit code
drives two output pins from tie cells. It is small, but it uses every row cell drawn so far, and `make
block` takes it to GDS in about 30 CPU-seconds.

| step | tool | what it does |
|---|---|---|
| block/flow/synth.tcl | Yosys | reads the tt Liberty's cells, so that the RTL can name SYNC2R_X1 and DFFRH_X1, and maps to it: the other flip-flops to DFFR_X1, logic with ABC, constants to TIEHI and TIELO |
| block/flow/flow.tcl | OpenROAD | floorplan on `aglet_site`, tracks, pins, taps, supply grid, placement, clock tree, routing and fill |
| block/flow/stream.tcl | KLayout | streams the routed DEF with the cells' own GDS to build/block/final.gds |

dfflibmap gives each falling-edge flop its own clock inverter, so the flow merges them into one. ABC maps
with its older `map` command, which maps for area, so the logic takes the X1 cells.

The core is two tap pitches wide by six rows (55.2 by 32.64 um), with a margin of ten sites and one row
inside a die of 64.4 by 43.52 um. Routing tracks come from tech/template.tcl: every layer's first track is
the first pin crossing (0.23, 0.17), and each layer's pitch is a whole number of sites across and of track
pitches up, no less than its width and spacing rules allow. OpenROAD's tapcell staggers neighbouring rows
by the distance it is given and places one tap every two distances in an inner row, so the flow gives it
half the tap pitch. The flow then finds, for every row and each of its wells, the farthest point from a tap
in that row or in the row that shares the well, and stops at 15 um (LU.2 and LU.3). The supply grid is
the met1 rails, 1.6 um met4 straps every 27.6 um and 1.6 um met5 straps every 27.2 um, which carry the
block's VPWR and VGND pins.

After placement the inverter on the clock is resized to INV_X4, and the clock tree is built from BUF_X8,
one tree for the rising-edge flops and one behind the inverter. OpenROAD balances the two trees' latency
with BUF_X8 delay buffers and an INV_X4 dummy load. Signals route on met1 to met4. The detailed router
stops after 12 passes, and any violation it leaves fails the flow. FILL1 then fills every gap, so the
N-well and implants run unbroken along each row. The figures below come from `make block` in `make signoff` at 6f9106e
(build/block/summary and the router's log).

| figure | value |
|---|---|
| logic cells | 70: 16 DFFR_X1, DFFRH_X1, SYNC2R_X1, 12 INV_X1, 10 NAND2_X1, 15 NOR2_X1, INV_X4, 12 BUF_X8, TIEHI, TIELO |
| TAP and FILL1 | 12 and 322 |
| cell area | 965.93 um2, 53.6% of the core |
| farthest point from a tap | 14.03 um |
| signal wire | 1,346 um (560 on met1, 576 on met2, 208 on met3), 470 vias |

signoff's routed check reads build/block/final.odb and final.gds. It finds every row cell in the block as
it is now drawn, and the GDS clean in Magic's and KLayout's DRC and matching the database in LVS. It does
not judge the block's timing, antennas or density, and the flow does not time it.

### Metastability

benches/meta_dffr.sp places two copies each of DFFR_X1 and sky130_fd_sc_hd__dfrtp_1, both extracted by
signoff, one copy for D rising and one for D falling. Each copy has CLK and D driven through its own inv_1,
RESET_B held high and 10 fF on Q. A first CLK edge sets Q to the old value of D, and D then changes near a
second edge. The D sources are tanh steps rather than piecewise-linear corners, because a corner is a
breakpoint that moves the time steps with the offset and scatters the balance point by tenths of a
picosecond. Every run uses a maximum time step of 3 ps and reads Q 4.5 ns after the edge. A Q that is not
within a tenth of the supply of a rail by then stops the bench.

The bench finds the data-to-clock offset t0 at which the master balances by bisection in 28 runs. The
first two runs check that the bracket of -0.2 to 0.3 ns passes at its high end and fails at its low end,
and 26 halvings then bring it to 0.0075 fs. t0 is the offset at the pins, 50% to 50%, in the last run
that took the new value. Clock-to-Q is then measured at 21 offsets t0 + d, a quarter decade apart from
1 fs to 100 ps, where every copy takes the new value. The bench writes the bisection record, the
clock-to-Q points and, from the passing search run nearest the balance point, the master's differential
voltage (m1 less m2 in DFFR_X1, a_543_47 less a_761_289 in the extracted dfrtp_1).

char/meta.tcl, the bench's post script, checks the record against the halving rule and fits tau twice:

| method | rule |
|---|---|
| clock-to-Q | points are taken in order of d up to the first whose clock-to-Q is within 10% of that at 100 ps; a region is a run of five or more consecutive points whose local slopes against ln(d) are positive and agree within 5% (largest over smallest); tau is the least-squares slope over the steepest region |
| growth | the derivative of the master's differential voltage is fitted, since the balance point is not at zero difference; resolution is the last time the voltage lies more than half its final value from it, and tau is the inverse slope of ln of the derivative against time while the derivative rises from 1/100 to 1/10 of its value at resolution |

The steepest region is taken because a large imbalance resolves faster than the small-signal gain of the
latch allows, so every departure from the exponential region flattens the curve. The two methods must
agree within 25% for every cell, edge and corner, or the post script exits non-zero and the bench fails.

The figures below come from signoff's run of the bench in `signoff run signoff/aglet.toml` at commit
1fb672d (reports/kit_comparison.md), with DFFRH_X1's two copies beside the others.

| figure | tt_025C_1v80 rise | tt_025C_1v80 fall | ss_100C_1v60 rise | ss_100C_1v60 fall |
|---|---|---|---|---|
| DFFR_X1 tau, clock-to-Q (ps) | 63.9 | 62.7 | 116.6 | 121.4 |
| DFFR_X1 tau, growth (ps) | 66.2 | 66.0 | 117.9 | 125.1 |
| DFFR_X1 t0 (ps) | 39.1 | 93.5 | 71.1 | 142.6 |
| DFFRH_X1 tau, clock-to-Q (ps) | 48.9 | 47.8 | 77.7 | 78.6 |
| DFFRH_X1 tau, growth (ps) | 50.9 | 48.2 | 77.8 | 79.1 |
| DFFRH_X1 t0 (ps) | 42.4 | 111.1 | 78.3 | 167.5 |
| dfrtp_1 tau, clock-to-Q (ps) | 75.7 | 74.1 | 184.4 | 183.7 |
| dfrtp_1 tau, growth (ps) | 75.7 | 80.8 | 173.1 | 197.4 |
| dfrtp_1 t0 (ps) | 51.0 | 88.4 | 105.0 | 157.0 |
| DFFR_X1 over dfrtp_1, tau | 0.84 | 0.85 | 0.63 | 0.66 |
| DFFRH_X1 over dfrtp_1, tau | 0.65 | 0.64 | 0.42 | 0.43 |
| DFFRH_X1 over DFFR_X1, tau | 0.77 | 0.76 | 0.67 | 0.65 |

The locked row meta_tau_ratio takes the greater of DFFRH_X1's two ratios to DFFR_X1 at each corner: 0.766
at tt_025C_1v80 and 0.666 at ss_100C_1v60, under its limit of 1. On the extracted cells the widened
latches cut tau by 23% at tt and 33% at ss, against 12% and 23% for the master on the schematics of the
sizing study, which hold no wiring or junction capacitance. The fits move by about 1% between runs whose
other copies change: from the run at ad499c1 to this one, which differ only in DFFRH_X1's routes, dfrtp_1's
tau for D falling at tt went from 74.9 to 74.1 ps and DFFR_X1's for D rising from 64.1 to 63.9 ps, since
the copies share one deck and so its time steps.

DFFR_X1 resolves faster than dfrtp_1, most of all at ss, where the kit's hvt pfets slow the latch. The
hand check in tests/meta.test takes DFFR_X1's master from its schematic at tt with CLK high, finds the
balance point (m1 at 0.866 V, m2 at 0.837 V) and solves det(G + sC) = 0 from the latch's admittances at
10 MHz. It gives 49.4 ps (gm of 111 uS over 4.2 fF), against 63.9 ps fitted on the extracted cell (the
figure in reports/kit_comparison.md, which the check reads), which adds the wiring capacitance. With six
copies the bench took about 4.3 CPU-minutes at tt in one ngspice (`signoff sim signoff/aglet.toml meta
--corner tt_025C_1v80` on the tree of 95213fc), and with SYNC2R_X1's two copies it takes about 7 to 8.

SYNC2R_X1's first stage is measured in the same bench at q1, with the master's difference read from x1_m1
less x1_m2. In the signoff run at 6f9106e its tau is 49.3 ps (D rising) and 48.4 ps (D falling) at tt and
77.8 and 80.7 ps at ss, 0.65 and 0.42 to 0.44 times dfrtp_1's, and the growth method agrees within 5%.
char/meta.tcl also writes each side's intercept c, its nominal clock-to-Q t_cq (100 ps past t0) and its
window T_w = 2 exp((c - t_cq) / tau), read at that t_cq and counting both sides of t0, so that it does not
depend on the unit of d (design review G5). char/mtbf.tcl gives MTBF = exp(t_r / tau) / (T_w f_clock f_data),
with t_r = 1 / f_clock - t_cq - t_su, where t_su is the second stage's setup from the kit benches (DFFR_X1's,
or dfrtp_1's for two dfrtp_1 in series, the larger D edge), and takes the D edge with the lower MTBF:

| corner | clock / data | SYNC2R_X1 | two dfrtp_1 |
|---|---|---|---|
| tt_025C_1v80 | 100 / 10 MHz | 2.90e+79 s | 2.79e+50 s |
| tt_025C_1v80 | 50 / 1 MHz | 6.60e+168 s | 1.43e+109 s |
| ss_100C_1v60 | 100 / 10 MHz | 8.02e+44 s | 4.45e+16 s |
| ss_100C_1v60 | 50 / 1 MHz | 1.04e+100 s | 3.92e+41 s |

tests/meta.test (meta-6.1) checks the window against a second simulation. It finds t0 for SYNC2R_X1 alone at
tt in its own deck, fits tau, c and t_cq, and for t_r = 230 ps simulates the predicted failing offset
d = T_w/2 exp(-t_r / tau), about 70 fs, on each side of t0. Clock-to-Q at q1 must lie within 5% of t_cq + t_r
on both sides. On the side where q1 keeps its old value the test takes the master's resolution time plus the
master-to-q1 delay of the other side. A window without its factor of 2 reads 5.5% off, and swapped sides
fail the measure at t0 + d.

### DFFRH_X1 sizing study

DFFRH_X1 is to be DFFR_X1 with each latch's forward and feedback fets widened, for a shorter tau.
char/sizing.tcl (`make sizing`, not run in CI) widens the master's inverter and clocked NAND (MN4 to MN7,
MP4 to MP7) and the slave's NAND and clocked inverter (MN9 to MN12, MP9 to MP12) of DFFR_X1's schematic by
1, 1.5, 2, 3 and 4, and measures at tt_025C_1v80 and ss_100C_1v60:

- the master's tau on the flop, in a bench built as benches/meta_dffr.sp with ten copies (five multiples,
  D rising and falling), CLK and D through the kit's inv_1, a bracket of -0.3 to 0.5 ns halved 27 times,
  21 clock-to-Q points and both fits of char/meta.tcl;
- the slave's tau on the slave latch alone (the clock inverters, the master's inverter driving m2, the
  slave and Q's inverter), in the same bench with CLK falling as the test edge;
- clock-to-Q, setup at 50 ps slews and 10 fF, the D and CLK pin capacitances and the clock energy (CLK's
  rise plus fall with Q held), from the characteriser's own flop runs.

The run of commit 1e8462b (reports/dffrh_sizing.md, 25 CPU-min) gives, for the master, Q rising and
falling:

| multiple | tau tt (ps) | tau ss (ps) | clock-to-Q rise tt (ps) | clock-to-Q rise ss (ps) | setup fall tt (ps) | clock energy tt (fJ) |
|---|---|---|---|---|---|---|
| 1 | 32.8 / 31.9 | 56.5 / 59.3 | 226.6 | 342.4 | 54.1 | 18.4 |
| 1.5 | 28.8 / 27.9 | 43.7 / 44.9 | 231.5 | 339.7 | 76.6 | 20.9 |
| 2 | no fit / 25.7 | 40.5 / 41.2 | 239.4 | 350.5 | 95.5 | 23.8 |
| 3 | 23.7 / 23.4 | 37.5 / 37.1 | 262.5 | 384.3 | 131.2 | 28.7 |
| 4 | 21.7 / 20.8 | 35.0 / 36.7 | 287.8 | 421.8 | 166.2 | 33.8 |

The slave's tau falls alike, from 30.5 / 34.1 ps at 1 to 20.7 / 23.2 ps at 4 (tt). At 2, clock-to-Q is 5.6%
over DFFR_X1's at tt and 2.4% at ss; at 3 it is 16% over, past the 10% allowed, so the study picks 2 for
both latches, if DFFRH_X1 can be drawn at 2 within 12 sites (30.03 um2), and 1.5 otherwise. At 2 on the
master, D rising at tt, char/meta.tcl's rule found no run of five points whose slopes agree within 5%, and
the report lists that fit as failed. The schematic has no junction or wiring capacitance, so its taus are
about half the extracted cell's: the same bench on build/extracted/DFFR_X1.spice at tt gives 64.3 and 62.2
ps, against 64.1 and 61.9 from signoff's run of benches/meta_dffr.sp, and 32.8 and 32.0 ps on the
schematic.

DFFR_X1's floorplan does not hold even 1.5 as it stands: its full poly lines for cn, cp and RESET_B leave
one strip between cp and RESET_B, 0.27 um wide at poly.2 from both, for four gates of three nets (MN4 on
m1, MN6 and MP6 on m2, MP12 on s2), whose poly contacts sit in the channels between the fet rows. Widened
to 0.63 um, MN4 and MN6 leave 0.86 um between the nfet rows, and licon.14 (0.19 um to diffusion) then
allows contact centres only from 1.17 to 1.475 um, too little for the m1 and m2 contacts with poly.2
between them. DFFRH_X1 therefore splits that strip into two columns (above, DFFRH_X1). At 2 the nfet rows
would leave 0.435 um between them, which holds no contact at all, so DFFRH_X1 takes 1.5.

## Use

On a fresh machine with the EDA tools below on the path and `PDK_ROOT` set, install the rest from
Debian's packages and run the main job, then the tests:

    apt-get update && apt-get install -y tcl tcllib make rsync patch git
    make
    make test

The other targets:

    make          # draws and characterises the cells, checks their views, routes the block, and runs signoff
    make test     # the tcltest suites, then the same build and signoff, as CI runs it
    make char     # Liberty, Verilog and datasheets under build/
    make views    # copies the built LEF, Liberty, Verilog and datasheets over the committed ones
    make report   # the kit comparison from the last signoff run, to reports/kit_comparison.md
    make block    # the routed block, to build/block/final.odb, final.def and final.gds
    make routes   # routes DFFR_X1's and DFFRH_X1's signal nets again, and the nets joining them in SYNC2R_X1

`make test` prints each CI stage's CPU-minutes beside its budget, the total, and the wall time projected
for 2 cores. A stage over its budget is named but does not fail the run, since CPU time varies between
machines.

Everything built goes under build/. The committed LEF, Liberty, Verilog and datasheets are copies of
built views, and signoff compares each with the one just built.

## Tools

| tool | use |
|---|---|
| Magic 8.3 | layout, GDS and LEF |
| signoff | the project's sign-off; only a last line of SIGNOFF PASS is signed off |
| ngspice 45 | characterisation (char/), and run by signoff for its simulations |
| Netgen, KLayout | run by signoff for LVS and DRC |
| Yosys, OpenROAD | the routed block; the tile (not built yet) |
| KLayout | streams the routed block to GDS with OpenROAD-flow-scripts' def2stream.py, run where it is installed ($FLOW_HOME/util) |
| tclsh 8.6 with tcllib, GNU make | every script and the tests (tcltest) |

The kit is sky130A under `$PDK_ROOT`, with the models in libs.tech/combined/sky130.lib.spice. .ci/run
installs tcl, tcllib, make, rsync, patch and git from Debian's packages and checks that the EDA tools
above are on the path.

signoff/aglet.limits.toml is a copy of the specification's locked limits, taken once from the lock folder,
and `signoff run` compares it with the lock.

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
| TAP | 1 | 0.46 | 2.50 | ties the N-well to VPWR and the substrate to VGND |

The logic cells are as wide as the kit's inv_1, nand2_1 and nor2_1, at twice their height.
The X1 cells use sky130_fd_pr__nfet_01v8 of 0.65 um and sky130_fd_pr__pfet_01v8 of 1.00 um, with
L = 0.15 um. Row cells hold no well taps. TAP cells are placed every 60 sites (27.6 um), so no diffusion
lies more than 13.8 um from a tap contact, inside the 15 um of the latch-up rules LU.2 and LU.3.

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

What is not built or not met yet is listed in signoff/pending. A test case that fails and is kept as a
known miss is listed, with its reason, in tests/misses; CI prints it and does not count it as a failure.

## Use

    make          # draws the cells, checks their pins and sizes, and runs signoff
    make test     # the tcltest suites, then the same build and signoff, as CI runs it
    make views    # copies the built LEF over the committed cells/CELL/CELL.lef

`make test` prints each CI stage's CPU-minutes beside its budget, the total, and the wall time projected
for 2 cores. A stage over its budget is named but does not fail the run, since CPU time varies between
machines.

Everything built goes under build/. The committed LEF files are copies of built views, and signoff
compares each with the one just built.

## Tools

| tool | use |
|---|---|
| Magic 8.3 | layout, GDS and LEF |
| signoff | the project's sign-off; only a last line of SIGNOFF PASS is signed off |
| Netgen, KLayout, ngspice 45 | run by signoff for LVS, DRC and simulation |
| Yosys, OpenROAD, OpenSTA | the routed block and the tile (not built yet) |
| tclsh 8.6 with tcllib, GNU make | every script and the tests (tcltest) |

The kit is sky130A under `$PDK_ROOT`, with the models in libs.tech/combined/sky130.lib.spice. .ci/run
installs tcl, tcllib, make, rsync, patch and git from Debian's packages and checks that the EDA tools
above are on the path.

signoff/aglet.limits.toml is a copy of the specification's locked limits, taken once from the lock folder,
and `signoff run` compares it with the lock.

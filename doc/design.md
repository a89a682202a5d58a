# zuiver-rows design

This document records the library as built. It follows the architecture and says where the built design
departs from it, and why. Every number of the row lives in `tech/zr_template.tcl`, and the frozen base block
lives in `fabric/zr_base.tcl`, which the via-map tool generates.

## Row

A row is 2.38 um high (7 met1 tracks of 0.34 um) on the site `zr_site` of 0.46 um. VGND runs along the bottom
edge and VPWR along the top, both 0.48 um wide met1 centred on the edge. N diffusion grows up from 0.275 um and
P diffusion hangs down from 2.105 um, so that the li1 of a contact keeps 0.17 um from the li1 under the rails.

| Layer | Bottom (um) | Top (um) | Note |
|---|---|---|---|
| nwell | 1.19 | 2.38 | reaches 0.19 um past each side |
| hvtp | 1.19 | 2.38 | |
| nsdm | -0.19 | 1.00 | |
| psdm | 1.38 | 2.57 | |
| nsdm in a tap | 1.38 | 2.19 | and a band from -0.19 to 0.19 |
| psdm in a tap | 0.19 | 1.00 | and a band from 2.19 to 2.57 |

nsdm and psdm reach 0.19 um past the cell's bottom and top edges, as in sky130_fd_sc_hd, so that every cell
puts the same implant into the 0.38 um band over a shared rail. A tap swaps the implants only inside those
bands. With the implants ending at the rail edges instead, a tap in one row and a logic cell in the row above
met at a corner where nsdm and psdm alternated, which the abutment check of `signoff` reported as nsdm.1, nsdm.2
and psdm.2 errors.

## Cells

| Cell | Sites | Function | Devices |
|---|---|---|---|
| `zr_tap_1` | 1 | N tap to VPWR, P tap to VGND | none |
| `zr_tiehi_1`, `zr_tielo_1` | 3 | HI = 1, LO = 0 | two, W = 0.42 um, L = 0.15 um, regular models |
| `zr_base` | 7 | none (every node but the rails floats) | three pairs |
| `zr_inv_2` | 7 | Y = !A | two pairs in parallel, one dummy pair |
| `zr_buf_1` | 7 | X = A | two inverters in series, one dummy pair |
| `zr_nand2_1` | 7 | Y = !(A & B) | two pairs, one dummy pair |
| `zr_nor2_1` | 7 | Y = !(A \| B) | two pairs, one dummy pair |
| `zr_aoi21_1` | 7 | Y = !((A1 & A2) \| B1) | three pairs |

The logic devices are the special models at W = 0.36 um, with L = 0.17 um for the nfet and 0.15 um for the hvt
pfet, as the length study chose. The study first chose 0.18 um for the nfet, the end of its model bin, but in
the kit's ngspice mode (`ngbehavior=hsa`, which the kit's spinit and `signoff` use) ngspice finds no model
there. The contacts of the 0.69 um pitch sit (0.69 - L) / 2 from the gate's edge, which must lie on the 5 nm
grid, so 0.175 um can't be drawn and 0.17 um is the longest length left.

## The base block

The architecture plans a six-site base of four pairs at a 0.46 um contacted pitch. The via-map study showed
that neither six-site base it described can realise the five functions with reachable pins, so the base was
changed. The study gives the verdict of every base it tried, and the design review table gives the review of
the change.

The built base is seven sites wide (3.22 um, 7.6636 um2). Its three pairs stand at a 0.69 um contacted pitch. A
lone pair (gate at x = 0.635 um) stands beside a strip of two pairs that share their middle column (gates at
1.895 and 2.585 um). The five source and drain columns sit at x = 0.29, 0.98, 1.55, 2.24 and 2.93 um.

| Part | Fixed in the base |
|---|---|
| Diffusion and poly | two islands in each device row (the lone pair and the strip), each gate joined across the middle, a poly pad on every gate |
| li1 | a column over each source and drain with its licon, and pieces on two levels (0.825 to 0.995 um and 1.245 to 1.415 um) |
| met1 | the rails with a branch over each column end, and a line over each column split into a lower and an upper part |
| npc | one rectangle over all the licon sites of each gate |

A configuration adds only poly licons and mcons, chosen from 36 sites. Each column reaches its rail through
an mcon on the rail's branch, and its line through an mcon at the line's end. A gate reaches a li1 level
through a poly licon on its pad, and a level reaches a line through an mcon. The met1 lines over the columns
are the pins, each covering a met2 track 0.03 um inside its edges, so that a router can land on a pin's own
line rather than on a li1 point beside another line. No block has been routed with these cells yet.

The lines are 0.29 um wide, or 0.40 um where a met2 track lies beside the column, so that every mcon has
0.06 um of met1 on two opposite sides. A gate's li1 piece that has a licon site reaches 0.08 um past the licon
on two opposite sides, either through its joins to both neighbours or by standing 0.08 um taller than its
level. The pieces, joins and taller pieces were chosen by the via-map tool together with the five via maps, and
the tool checks the frozen base for the li1 and met1 enclosure of every contact site and the spacing between
its conductors.

Magic generates npc around each poly licon, so a configuration would otherwise change the npc mask too. The
layout draws npc (as a mask hint) over all the licon sites of each gate in every configuration, and the XOR
acceptance compares it.

### Cost of the change

The seventh site makes every logic cell 7.6636 um2, 16.7% more than the six-site plan and 2.04 times the
area of sky130_fd_sc_hd's inv_2, buf_1, nand2_1 and nor2_1 (1.53 times its a21oi_1), as `signoff run` prints
in its goals. Three pairs take no four-pair function (such as an AOI22 or an INV_4) in one block, and the
longer inner columns add junction area to every drain. The lines over the columns sit where the columns are,
off the met2 tracks, so each is widened until a track lies 0.03 um inside it.

### Unused pairs

A function that needs fewer than three pairs leaves one pair as a dummy. Its gate is tied to VGND and its source
and drain to their rails, so that it touches only rail columns. The N dummy has every terminal on VGND, and
LVS drops it. The P dummy has its gate on VGND and source and drain on VPWR, and the schematics name it.

### Via-map tool

`fabric/viamap.tcl` reads the base as data (conductors, contact sites, links, devices and the base's open
options) and states, for each target netlist, the exact question of whether a set of contacts realises it, as
an SMT problem for z3. A verdict of unsat is a proof for that base as described. `fabric/main.tcl` runs the
study over the bases of `fabric/bases.tcl`, fixes the chosen base's options once for all five functions,
finds each function's fewest contacts and writes `fabric/zr_base.tcl` and the study's report. The layout procs
in `layout/base.tcl` draw every cell of the base from that file.

### XOR acceptance

`fabric/xor.py` compares each configuration against `zr_base` on every drawn layer except mcon and the poly
licons. The licons on diffusion belong to the base and are compared. `make xor` runs it on the five
configurations, and `make test` includes it. The fault `xor_poly_edge` moves one poly edge of `zr_inv_2` by
5 nm, and the XOR must report it.

## Characterisation

The characteriser (`char/char.tcl`) writes one Liberty library per cell and corner, `lib/<corner>/<cell>.lib`,
for every cell that `char/cells.tcl` gives a function: the five configurations and the two tie cells. It
simulates the netlist that `signoff extract` writes (`build/extracted/<cell>.spice`), with the kit's combined
models, the corner's process, supply and temperature, and the project's gmin (1e-18 S). Every deck runs as
its own ngspice process with one thread, in its own folder under `build/char/`, with the kit's ngspice settings
(`ngbehavior=hsa`). `char/ngspice.tcl` holds that launcher, and the length study uses it too.

| Item | Value |
|---|---|
| Input slews (20% to 80%, ns) | 0.01, 0.0231, 0.0531, 0.1225, 0.2823, 0.6507, 1.5, as the kit's tables |
| Loads (pF) | seven, geometric from 0.0005 pF to the cell's largest load |
| Largest load | where the slowest output edge reaches about 1.5 ns at tt_025C_1v80 (0.11 pF for `zr_inv_2`, 0.06 for `zr_buf_1`, 0.055 for `zr_nand2_1`, 0.028 for `zr_nor2_1`, 0.027 for `zr_aoi21_1`) |
| Delay | input 50% to output 50% |
| Transition | output 20% to 80% |
| Input edge | a straight ramp, 0 to 100% in the slew over 0.6 |
| Time step | at most a tenth of the input's ramp, between 1.2 and 5 ps |

Each cell and corner has one static deck and one arc deck for each input pin and side state (the values of
the other inputs) in which the pin switches an output. An arc deck runs the 49 table points as 49 transients,
in each of which the input rises and then falls. After each edge the output must settle within 1% of its rail
before the next one, or the characteriser stops. Where a pin switches the output in several side states
(`B1` of `zr_aoi21_1` in three), each table point takes the slowest side state, whose delay, transition and
energy go into the tables.

| Figure | How it is measured |
|---|---|
| Leakage | the current that VPWR and VPB deliver at the operating point of each input state, times VDD, with abstol at 1e-20 A. `cell_leakage_power` is the mean over the states |
| Pin capacitance | the charge that the input's source delivers over the edge's window, over VDD, at the typical point (3, 3); the greatest over the side states |
| Internal energy | the energy that VPWR and VPB deliver over the edge's window, less the leakage of the state after the edge over that window, less the load's CV2 where the output rises |

The whole run is 54 decks. On this machine (8 cores) `make lib` took 2 min 3 s of wall time and 11 min 20 s of
CPU time, of which some 5 min is ngspice reading the models, about 5.5 s a deck.

The step of 1.2 ps is not 1 ps because with a largest step of exactly 1 ps ngspice 45 stopped some runs with
"timestep too small" at a corner of the input's ramp. A stand-in inverter whose switch is abrupt
(`tests/cases/char/ideal_inv.spice`) shows the step's cost. Its delays and transitions follow R C ln 2 and
R C ln 4 within 2% at a 1.2 ps step, and within 2 ps at the characteriser's own step, because the output's
edge starts at the first step after the input's midpoint (`tests/test_char.tcl`).

`char/verilog.tcl` writes each characterised cell's Verilog model from its typical Liberty, with one `specify`
path for each arc whose rise and fall delays are the tables' values at the typical point. `char/datasheet.tcl`
writes one page a cell in `doc/datasheets/` from the three Liberty files and the leakage bench's run. Every
one of these views is rebuilt on each run and compared with the committed copy (`[[rebuilt]]`).

The datasheets set each arc's delay beside the peer's at the same slew and load, read from the kit's own
Liberty between its table points. Our cells are slower, because their devices are 0.36 um wide where the
peers' are 0.42 to 1 um. In the datasheets of `make datasheets`, at tt_025C_1v80, an input slew of 0.1225 ns
and each cell's typical load, the rise delay is 1.7 (`zr_inv_2`, `zr_buf_1`), 1.8 (`zr_nand2_1`), 2.0 to 2.4
(`zr_nor2_1`) and 1.9 to 2.0 (`zr_aoi21_1`) times the peer's, and the fall delay 1.3 to 1.5 times. The peer's figures
are the kit's characterisation and ours come from our extracted netlists, so part of the gap may be one of
method, which a run of our characteriser on the extracted peers would separate. That run has not been made.

### Leakage bench

`benches/leakage.sp` is generated by `benches/leakage.tcl`. It places every cell with a function in every input
state beside its sky130_fd_sc_hd peer, each instance on its own supplies, and prints each one's current in fA,
the ratio of ours to the peer's, and the least margin over the states (the peer's current less ours), which the
specification's rows bind. `signoff` runs it on the extracted netlists of both at every corner. Instances are
solved one at a time, because with every instance powered at once ngspice found no operating point at
ff_n40C_1v95. The deck ties every node to ground through 1e19 ohm for the sake of the floating base, and a
second pass at 1e17 ohm prints that shunt's share of each figure. It also prints each cell's balance, the
difference between the current that VPWR and VPB deliver and the current that VGND and VNB return, which shows
the round-off of its figures.

At ss_100C_1v60 the leakage is mostly drain junction current, and `zr_nor2_1` is leakier than `nor2_1` in the
state A = 0, B = 1 (2798 fA against 2368 fA, `signoff sim signoff/zr.toml leakage`). That row is on
`signoff/pending`. At ff_n40C_1v95 both `zr_nand2_1` and `nand2_1` draw about 0.12 fA in the state A = 0,
B = 0, and the margin of -0.0003 fA lies well inside the cell's balance of 0.09 fA, so that row is decided by
round-off and is on `signoff/pending` too.

## Faults planted so far

| Fault | Caught by |
|---|---|
| `xor_poly_edge`: one poly edge of `zr_inv_2` moved by 5 nm | `make xor` |
| `aoi21_swapped_inputs`: the pins of A1 and B1 of `zr_aoi21_1` swapped | lvs in `signoff` |
| `aoi21_swapped_logic`: the same patch | logic in `signoff`, which simulates the extracted cell against its Verilog and Liberty function |

## QA kit

The QA kit is not built yet. Its abutment check is to place every ordered pair of a library's row cells side
by side in N and FN, in row pairs that share VGND and in row pairs that share VPWR, and to run Magic DRC and a
signal-short check on those arrays. Rails, wells and pins that look right in each cell alone do not show a
li1 shape that comes too close to a neighbour's, or a signal that reaches the cell's side.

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
| `zr_fill_1`, `zr_fill_2` | 1, 2 | none (rails, wells and implants) | none |
| `zr_decap_4`, `zr_decap_8` | 4, 8 | capacitance between VPWR and VGND | an nfet (W = 0.47 um) and a pfet (W = 0.64 um), L = 0.99 and 2.83 um, regular models |
| `zr_diode_2` | 2 | antenna diode on DIODE | N diffusion of 0.65 x 0.715 um in the p-well |
| `zr_tiehi_1`, `zr_tielo_1` | 3 | HI = 1, LO = 0 | two, W = 0.42 um, L = 0.15 um, regular models |
| `zr_base` | 9 | none (every node but the rails floats) | four pairs |
| `zr_inv_2` | 9 | Y = !A | two pairs in parallel, two dummy pairs |
| `zr_buf_1` | 9 | X = A | two inverters in series, two dummy pairs |
| `zr_nand2_1` | 9 | Y = !(A & B) | two pairs, two dummy pairs |
| `zr_nor2_1` | 9 | Y = !(A \| B) | two pairs, two dummy pairs |
| `zr_aoi21_1` | 9 | Y = !((A1 & A2) \| B1) | three pairs, one dummy pair |

The logic devices are the special models at W = 0.36 um, with L = 0.17 um for the nfet and 0.15 um for the hvt
pfet, as the length study chose. The study first chose 0.18 um for the nfet, the end of its model bin, but in
the kit's ngspice mode (`ngbehavior=hsa`, which the kit's spinit and `signoff` use) ngspice finds no model
there. The contacts of the 0.69 um pitch sit (0.69 - L) / 2 from the gate's edge, which must lie on the 5 nm
grid, so 0.175 um can't be drawn and 0.17 um is the longest length left.

## Cells with no logic

The fills hold the rails, the wells, the implants and the well pins, and nothing else. Their LEF class is CORE
SPACER, as for `fill_1` and `fill_2`, and so is the decaps'. `layout/physical.tcl` draws the fills, the decaps
and the antenna diode from the template's values.

A decap is one nfet and one hvt pfet on the regular models, each with its gate on the other rail. The nfet's
gate is on VPWR over source and drain at VGND, and the pfet's gate is on VGND over source and drain at VPWR,
so both channels are inverted and neither device has a biased junction. Both gates run the cell's length
between two contact columns, and the diffusion stops 0.135 um from each side, half the diffusion spacing. The
gencell draws at least 0.29 um of diffusion beyond a gate's outer edge (its `diff_extension`), which gives
L = 0.46 N - 0.27 - 0.58 um for N sites, 0.99 um in `zr_decap_4` and 2.83 um in `zr_decap_8`. Each gate has one
poly contact between the two diffusions, and a li1 bar takes it to the other device's contact column on its
side. Those contacts set the widths.

| Edge | y (um) | What sets it |
|---|---|---|
| ndiff bottom | 0.235 | the poly's end, 0.13 um lower (poly.8), keeps 0.105 um from the row's edge, half the poly spacing |
| ndiff top | 0.705 | 0.795 um below pdiff, for the two gate contacts |
| pdiff bottom | 1.505 | psdm's edge at 1.38 um and its 0.125 um enclosure |
| pdiff top | 2.145 | as the ndiff bottom |

The 0.795 um between the diffusions comes from the pfet's gate contact. Its poly tab keeps 0.21 um from the
nfet's poly end, which lies 0.13 um above ndiff, and it encloses the 0.17 um contact by 0.05 um, while the
contact keeps 0.235 um from P diffusion (licon.9 with psdm.5a). That is 0.13 + 0.21 + 0.05 + 0.17 + 0.235 um.
The nfet's contact needs less (0.19 um from diffusion, licon.14), so it sits lower, and the two contacts stand
at the gate's two ends.

The gate area is 1.0989 um2 in `zr_decap_4` and 3.1413 um2 in `zr_decap_8`, against 1.491 and 4.104 um2 in
`decap_4` and `decap_8`. The architecture's review expected a density of about 1.02 and 1.05 times the peers'
from gate area, with the contacts' column left out. The decap bench measures 0.843 and 0.865 (below), which
meets the specification's 0.8 with 5% and 8% to spare. Without the gate contacts between the diffusions, ndiff
could reach 0.85 um (0.34 um below the nwell, difftap.9), so the contacts cost 0.145 um of the nfet's width.

The antenna diode is N diffusion in the p-well, 0.65 x 0.715 um (0.46475 um2, 7% more than the 0.4347 um2 of
`diode_2`), from 0.135 um of each side and of the bottom edge up to 0.34 um below the nwell (difftap.9). The
nwell's edge is fixed in every cell, so the diode can't grow upward. Four contacts join it to a li1 pin, DIODE,
that covers both pin columns and the pin rows 1 to 5. The LEF class is CORE ANTENNACELL, and Magic writes
ANTENNADIFFAREA 0.46475 into the pin.

## The base block

The base is the architecture's template of four P/N pairs under six met1 lines. The architecture first planned
it as six sites at a 0.46 um contacted pitch, and the via-map study showed that no base at that pitch realises
more than INV_2, so the pitch is 0.69 um. The library was first built on a three-pair, seven-site base
(`islands7` in the study), which realised the five functions while two ports of a cell could share a met2
track, but is not the template. Now that each port takes a track of its own, it no longer realises all five.
The study tries the four-pair, six-line bases of the family and takes the smallest that realises all five
functions on one choice of its options. The design review table gives the review of both changes.

The built base (`lone3`) is nine sites wide (4.14 um, 9.8532 um2). Its four pairs stand at a 0.69 um contacted
pitch. A lone pair (gate at x = 0.69 um) stands beside a strip of three pairs that share their inner columns
(gates at 2.07, 2.76 and 3.45 um). The six source and drain columns sit at x = 0.345, 1.035, 1.725, 2.415,
3.105 and 3.795 um, each under its own met1 line.

| Part | Fixed in the base |
|---|---|
| Diffusion and poly | two islands in each device row (the lone pair and the strip), each gate joined across the middle, a poly pad on every gate |
| li1 | a column over each source and drain with its licon, and pieces on two levels (0.825 to 0.995 um and 1.245 to 1.415 um) |
| met1 | the rails with a branch over each column end, and a line over each column, whole or split into a lower and an upper part |
| npc | one rectangle over all the licon sites of each gate |

A configuration adds only poly licons and mcons, chosen from 42 sites. Each column reaches its rail through an
mcon on the rail's branch, and its line through an mcon at the line's end. A gate reaches a li1 level through a
poly licon on its pad, and a level reaches a line through an mcon. The met1 lines over the columns are the
pins, each covering a met2 track 0.03 um inside its edges, so that a router can land on a pin's own line rather
than on a li1 point beside another line. Each port of a cell has its pin on a met2 track of its own, so that
two inputs never have to leave one track in opposite directions. The study gives each pin the lowest track
point where a via1 and its met1 keep 0.14 um from the rails' branches and the other lines, which is y = 0.85 um
on a lower line, because a via1 at y = 0.51 um would bring its met1 within 0.085 um of the rail branch under
the line. No block has been routed with these cells yet.

The lines are 0.29 um wide, and every column lies 0.115 um from a met2 track, so each line covers its track
with 0.03 um to spare. A gate's li1 piece that has a licon site reaches 0.08 um past the licon on two opposite
sides, either through its joins to both neighbours or by standing 0.08 um taller than its level. The pieces,
joins and taller pieces were chosen by the via-map tool together with the five via maps, and the tool checks
the frozen base for the li1 and met1 enclosure of every contact site and the spacing between its conductors.

Magic generates npc around each poly licon, so a configuration would otherwise change the npc mask too. The
layout draws npc (as a mask hint) over all the licon sites of each gate in every configuration, and the XOR
acceptance compares it.

### Choosing the base

Of the four-pair, six-line bases that realise all five functions, the study takes the one of fewest sites.
Between bases of equal width it takes the one with the least diffusion on signal nets, because at ss_100C_1v60
the sleep leakage of these cells is mostly drain junction current, then the one with fewer li1 options. Two
nine-site bases realise all five, the lone pair beside a strip of three and its mirror image (`three_lone`),
and both reach the same least signal diffusion (3.0024 um2 over the five configurations) and the same li1
options, so the one listed first is taken. A strip of four, and two strips of two, realise every function but
AOI21. At eight sites a lone pair at 0.46 or 0.50 um beside a strip of three at 0.69 or 0.68 um realises each
function alone, but NAND2 and AOI21 can't share one choice of options: leaving out either one lets the other
four fit, and the two alone together are unsat. The same holds with the lines split into four parts, with li1
level 2 moved 0.14 um higher and with lines 0.30 um wide, which are the other options of the family that fit
eight sites. No base of the family fits eight sites with both islands at 0.69 um. A lone pair and a strip of
three need 3.88 um from side to side (0.98 and 2.36 um of diffusion, 0.27 um between them and 0.135 um to each
side), more than the 3.68 um of eight sites. The study's report gives every verdict and figure.

The tool places each configuration on the frozen base with the least signal diffusion first and the fewest
contacts second. A column between two gates is 0.52 um long at the nfets and 0.54 um at the pfets, an end
column 0.405 and 0.415 um, all 0.36 um wide, and these areas agree with the AD and AS that Magic extracts.

| Configuration | Diffusion on signal nets (um2) |
|---|---|
| `zr_inv_2` | 0.3816 |
| `zr_buf_1` | 0.5904 |
| `zr_nand2_1` | 0.5274 |
| `zr_nor2_1` | 0.5310 |
| `zr_aoi21_1` | 0.9720 |

### Cost of the change

Every logic cell is 9.8532 um2, 2.625 times the area of sky130_fd_sc_hd's inv_2, buf_1, nand2_1 and nor2_1 and
1.969 times its a21oi_1, as `signoff run` prints in its goals. The three-pair base was 7.6636 um2, so the
fourth pair and sixth line cost two sites. What they buy is a spare that takes more than the gate it replaces:
on the frozen base, with contacts alone, it also realises BUF_2. The study fixes the base's options for the
five functions together with every further function that fits beside them, taken in the order of its table and
each in the first of its orders that fits, and BUF_2 is the one that does. In a run of the tool outside the
study, the options fixed with BUF_2 gave the five configurations the same signal diffusion, the same whole
lines and no more contacts than the options for the five alone. With its options still open the base also
realises NAND3, NOR3 and OAI21 (with its parallel nfets at VGND, as the kit's o21ai_1), but none of the three
fits beside the five on one choice of options, and it realises AOI22, OAI22, AOI211 and OAI211 in no order of
their series devices (the study's table of further functions).

### Unused pairs

A function that needs fewer than four pairs leaves the others as dummies. A dummy's gate is tied to VGND and
its source and drain to their rails, so that it touches only rail columns and adds no junction on a signal net.
The N device of a dummy has every terminal on VGND, and the P device its gate on VGND and its source and drain
on VPWR. The schematics name every device, the dummies included, and LVS passes on them. The via-map tool
states the same rule for every pair that a function leaves unused, so the study asks each base about the
function alone, and a base with fewer pairs than a schematic can still be compared.

### Via-map tool

`fabric/viamap.tcl` reads the base as data (conductors, contact sites, links, devices and the base's open
options) and states, for each target netlist, the exact question of whether a set of contacts realises it, as
an SMT problem for z3. A verdict of unsat is a proof for that base as described. `fabric/main.tcl` runs the
study over the bases of `fabric/bases.tcl`, each base in a process of its own. It fixes the chosen base's
options once for the five functions and the further functions that fit beside them, places each function with
its least signal diffusion and fewest contacts, and writes `fabric/zr_base.tcl` and the study's report. The
tool gives each port of a cell a met2 track of its own. On this machine (8 cores, six of them given to the
study) `make fabric` took 4 min 36 s of wall time and 15 min 8 s of CPU time. The layout procs in
`layout/base.tcl` draw every cell of the base from that file.

### XOR acceptance

`fabric/xor.py` compares each configuration against `zr_base` on every drawn layer except mcon and the poly
licons. A licon counts as a poly licon only where it lies wholly on poly. Every other licon, on diffusion or
straddling a poly edge, is compared. `make xor` runs it on the five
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
| Input slews (20% to 80%, ns) | 0.01, 0.0231, 0.0531, 0.0807, 0.1225, 0.186, 0.2823, 0.4286, 0.6507, 0.988, 1.217, 1.5: the kit's seven and five more |
| Loads (pF) | fourteen on a geometric scale from 0.0005 pF (position 0) to the cell's largest load (position 6), at the positions 0, 1, 1.5, 2, 2.5, 2.75, 3, 3.25, 3.5, 4, 4.5, 5, 5.5 and 6 |
| Largest load | where the slowest output edge reaches about 1.5 ns at tt_025C_1v80 (0.11 pF for `zr_inv_2`, 0.06 for `zr_buf_1`, 0.055 for `zr_nand2_1`, 0.028 for `zr_nor2_1`, 0.027 for `zr_aoi21_1`) |
| Delay | input 50% to output 50% |
| Transition | output 20% to 80% |
| Input edge | a straight ramp, 0 to 100% in the slew over 0.6 |
| Time step | at most a tenth of the input's ramp, between 1.2 and 5 ps |

Each cell and corner has one static deck and one arc deck for each input pin and side state (the values of
the other inputs) in which the pin switches an output. An arc deck runs two transients at each of the 168 table
points, one in which the input rises and one in which it falls. Each starts from the operating point with the
input at its other level, so every inner node has settled before the edge, as on a path whose input has been
still. This matters where a cell holds a node that the output's last edge leaves behind. In `zr_aoi21_1` the
node between the A1 and A2 pfets and the B1 pfet discharges into Y while Y is low, and a rising Y must first
recharge it. Each edge is followed by a settling time of 1 to 7 ns at tt (2.5 times that at ss, 0.8 times at
ff), after which the output must lie within 1% of its rail, or the characteriser stops. Where a pin switches
the output in several side states (`B1` of `zr_aoi21_1` in three), each table point takes the slowest side
state, whose delay, transition and energy go into the tables.

| Figure | How it is measured |
|---|---|
| Leakage | the current that VPWR and VPB deliver at the operating point of each input state, times VDD, with abstol at 1e-20 A. `cell_leakage_power` is the mean over the states |
| Pin capacitance | the charge that the input's source delivers over the edge's window, over VDD, at the typical point (0.1225 ns and the load at position 3, index (4, 6)); the greatest over the side states |
| Internal energy | the energy that VPWR and VPB deliver over the edge's window, less the leakage of the state after the edge over that window, less the load's CV2 where the output rises |

The whole run is 54 decks. On this machine (8 cores) `tclsh char/char.tcl` took 1 min 46 s of wall time and
13 min 1 s of CPU time, of which some 5 min is ngspice reading the models, about 5.5 s a deck.

The axes are denser than the kit's because OpenSTA reads a table between its index points by bilinear
interpolation, and the delay of these cells is far from linear in slew and load where the output switches while
the input is still ramping. At ff_n40C_1v95 the fall delay of `zr_inv_2` even turns negative at slow slews and
light loads. On the kit's seven slews and seven whole load positions, OpenSTA read the fall delay of `zr_inv_2`
at 0.988 ns and 4.731 fF as 105.7 ps against 114.4 ps in ngspice at tt_025C_1v80, and every logic cell missed
by up to 2.6 times the allowance at ff_n40C_1v95. The added points came from a sweep of every arc at 25 slews
and 25 loads at the three corners, each edge from a settled input, made once with the tables bench's deck
generator on a wider point list. Keeping the kit's seven slews and the seven whole load positions, points were
added until the bilinear reading between them stayed within 0.6 of the allowance. The sweep's script is not
kept, and the tables bench below holds the result.

The step of 1.2 ps is not 1 ps because with a largest step of exactly 1 ps ngspice 45 stopped some runs with
"timestep too small" at a corner of the input's ramp. A stand-in inverter whose switch is abrupt
(`tests/cases/char/ideal_inv.spice`) shows the step's cost. Its delays and transitions follow R C ln 2 and
R C ln 4 within 2% at a 1.2 ps step, and within 2 ps at the characteriser's own step, because the output's
edge starts at the first step after the input's midpoint (`tests/test_char.tcl`).

`char/verilog.tcl` writes each characterised cell's Verilog model from its typical Liberty, with one `specify`
path for each arc whose rise and fall delays are the tables' values at the typical point. `char/datasheet.tcl`
writes one page a cell in `doc/datasheets/` from the three Liberty files and the leakage bench's run, and
`char/datasheet_physical.tcl` one page a cell with no logic from its LEF and the leakage and decap benches' runs.
Every one of these views is rebuilt on each run and compared with the committed copy (`[[rebuilt]]`).

The datasheets set each arc's delay beside the peer's at the same slew and load, read from the kit's own
Liberty between its table points. Our cells are slower, because their devices are 0.36 um wide where the
peers' are 0.42 to 1 um. In the datasheets of `make datasheets`, at tt_025C_1v80, an input slew of 0.1225 ns
and each cell's typical load, the rise delay is 1.7 (`zr_inv_2`, `zr_buf_1`), 1.8 to 1.9 (`zr_nand2_1`), 2.0 to
2.4 (`zr_nor2_1`) and 1.9 to 2.0 (`zr_aoi21_1`) times the peer's, and the fall delay 1.3 to 1.5 times, on the
nine-site cells. The peer's figures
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
state A = 0, B = 1 (2798 fA against 2368 fA, ratio 1.18, `signoff sim signoff/zr.toml leakage` on the nine-site
cells). In that state Y and the node between the series pfets sit at 0 V, and their P diffusion (0.3438 um2,
an end column and a column between two gates) is reverse biased to the nwell. The four-pair base gives the
same areas as the three-pair one, because a column between two gates is 0.54 um long at the 0.69 um pitch
wherever it stands, so the row stays on `signoff/pending`. At ff_n40C_1v95 `zr_nand2_1` and `nand2_1` both draw
about 0.11 fA in the state A = 0, B = 0. The margin there is +0.0049 fA (0.1096 fA against 0.1145 fA), and
another via map of the same base read -0.0021 fA (0.1166 fA). Both lie well inside the cell's balance of
0.09 fA, so that row is decided by round-off. When the deck grew by the fills, decaps and diode with their
peers, the same netlists read -0.0055 fA (0.1166 fA against 0.1110 fA, `signoff sim signoff/zr.toml leakage`),
so the row stands on `signoff/pending` with that figure.

The cells with no logic are held to 10 fA, and their peers are printed beside them. Their figures are round-off
and the shunts' share: at most 0.019 fA for the decaps (`zr_decap_4` at ff_n40C_1v95) and 0.125 fA for
`zr_base`. The antenna diode is measured with DIODE on VPWR, so that its junction is reverse biased at the
supply. Its larger junction draws 5272 fA against 5079 fA for `diode_2` at ss_100C_1v60 (1.549 fA against
1.475 fA at tt_025C_1v80), and that printed row misses by 192.8 fA.

### Decap bench

`benches/decap.sp` is generated by `benches/decap.tcl`. It places every cell with no logic beside its
sky130_fd_sc_hd peer, holds VPB with VPWR and VNB with VGND (and DIODE with VGND), and drives each VPWR with an
AC source of its own at 10 MHz. A cell's capacitance is the imaginary part of that source's admittance over
2 pi f, so no conductance enters it, and it is printed only where the susceptance is more than 1000 times the
conductance. The decaps' channel resistance leaves that quality above 7,700 at 10 MHz, and their capacitance
there equals its value at 1 kHz to six digits. A post script (`benches/decap_post.tcl`) reads the antenna diodes'
junction areas from the run's extracted netlists.

| Cell | Peer | tt_025C_1v80 (fF) | ss_100C_1v60 (fF) | ff_n40C_1v95 (fF) |
|---|---|---|---|---|
| `zr_tap_1` | `tapvpwrvgnd_1` | 0.265 / 0.358 | 0.265 / 0.358 | 0.265 / 0.358 |
| `zr_fill_1` | `fill_1` | 0.046 / 0.072 | 0.046 / 0.072 | 0.046 / 0.072 |
| `zr_fill_2` | `fill_2` | 0.072 / 0.117 | 0.072 / 0.117 | 0.072 / 0.117 |
| `zr_decap_4` | `decap_4` | 9.86 / 13.36 | 9.71 / 13.15 | 9.96 / 13.50 |
| `zr_decap_8` | `decap_8` | 26.35 / 34.82 | 25.91 / 34.24 | 26.62 / 35.18 |
| `zr_diode_2` | `diode_2` | 0.382 / 0.550 | 0.382 / 0.550 | 0.382 / 0.550 |
| `zr_base` | none | 2.02 | 2.01 | 2.01 |

Per um2, `zr_decap_4` holds 2.251 fF against 2.670 fF for `decap_4` (ratio 0.843) and `zr_decap_8` 3.009 fF
against 3.479 fF (ratio 0.865) at tt_025C_1v80, and the ratios move by less than 0.001 over the corners. The
diode's junction area is 0.46475 um2 against 0.4347 um2. These figures come from `signoff sim signoff/zr.toml
decap` on the extracted netlists.

As a hand check, `tests/test_decap_bench.tcl` sets each decap's capacitance beside its gate area times the oxide
capacitance of the kit's models (8.325 fF/um2 for the nfet and 8.164 fF/um2 for the hvt pfet, from toxe and
epsrox), plus the extracted wiring between the two sides. At tt_025C_1v80 `zr_decap_4` reads 9.859 fF against
9.046 + 1.144 fF (3.3% less), and `decap_4` 13.363 fF against 12.265 + 1.592 fF (3.6% less), because the models'
inversion charge sits below the oxide. The case holds both within 10%.

### Tables bench

`benches/tables.sp` is generated by `benches/tables.tcl`, and `signoff` runs it at every corner with a post
script, `benches/tables_post.tcl`. It re-simulates table entries where the arcs check of `signoff` does not look.
Every arc of every cell with an input is placed once in each side state in which its pin switches the output,
all on one input node, each with a load capacitor of its own. Every edge is a transient of its own from the
operating point with the input at its other level, so every inner node has settled before it, and each output
is scaled by 1/VDD so that the thresholds are shares of the supply at every corner. The post script reads the
slowest side state's delay and transition at each point and sets them beside OpenSTA's reading of the corner's
Liberty at the same slew and load (`report_dcalc`, on one instance a cell, pin and point). It prints each cell's
greatest share of the allowance, which is 5% of ngspice's figure or 2 ps where that is more, and writes every
compared entry to `tables.csv` in the run's folder.

| Points | Where | Rows |
|---|---|---|
| settled | the first and the last input slew (0.01 and 1.5 ns) at the lightest load | `tables_settled_<cell>`, at most 1 |
| between | the middle of every slew interval at the load positions 0.5, 4.5, 8.5 and 12.5 (counted in indices), and the middle of every load interval at the first, the typical and the last slew: 83 points | `tables_between_<cell>`, at most 1 |

The rows are the project's own, in `signoff/zr.toml`. The bench runs 170 transients a corner, and
`signoff sim signoff/zr.toml tables` took 2 min 18 s of wall time and 6 min 31 s of CPU time on this machine,
the three corners side by side. It gives every cell at most 0.02 of the allowance at the settled points
(`zr_aoi21_1`, A2 to Y rise transition at 0.01 ns: 140.0 ps in the Liberty against 139.9 ps) and at most 0.58
between index points (`zr_inv_2`, cell_fall at tt_025C_1v80, 0.80 ns and 0.78 fF: 33.6 ps read against
34.8 ps). The inverter and buffer hold within 0.014 at the settled points, so the bench and the characteriser
measure alike where no inner node is left behind. A run with the bench's points widened to the middle of every
interval of both axes and of every cell between them (453 points, 10 min a corner, not committed) gave the same
greatest share, 0.58, at the same place. `tests/test_tables_bench.tcl` holds the bench's delays and transitions
on the stand-in inverter within 2% of R C ln 2 and R C ln 4, OpenSTA's readings against a bilinear interpolation
worked out in the test, and keeps two earlier Liberty files. Against `zr_aoi21_1`'s, written before the arc decks started each
edge from a settled input, the bench reads 2.7 times the allowance at tt_025C_1v80 (A1 to Y rise transition at
1.5 ns, 249.0 ps in that Liberty against 219.2 ps). Against `zr_inv_2`'s on the kit's seven slews and seven
loads it reads 1.5 times the allowance at 0.988 ns and 4.731 fF, where both values are index points now.

## Faults planted so far

| Fault | Caught by |
|---|---|
| `xor_poly_edge`: one poly edge of `zr_inv_2` moved by 5 nm | `make xor` |
| `aoi21_swapped_inputs`: the pins of A1 and B1 of `zr_aoi21_1` swapped | lvs in `signoff` |
| `aoi21_swapped_logic`: the same patch | logic in `signoff`, which simulates the extracted cell against its Verilog and Liberty function |
| `nwell_gap`: every cell's n-well drawn from its left side to 5 nm short of its right side, a gap of one grid step at each boundary | the QA kit's wells check (`make qa-zr`) |
| `off_grid`: one vertex of the n-well of the built `zr_inv_2` GDS moved by 1 nm | the QA kit's grid check (`make qa-zr`) |
| `tap_one_site_beyond`: the template's tap pitch one site more than the rule allows (66 sites) | the QA kit's taps check (`make qa-zr`) |
| `pin_half_track`: the output pin of `zr_tiehi_1` and `zr_tielo_1` drawn half a metal1 track (0.17 um) off its track | the QA kit's pin-access check (`make qa-zr`) |

The tap fault patches the template, so its copy remakes the cells' GDS and LEF and then the QA kit's rows,
which take their pitch from the template. The routed block will carry its own tap fault, a patch of the block
script where it places its taps, once the block is built.

## QA kit

The QA kit (`qa/`) checks a row-based cell library from its template, its LEF files and its GDS files:

    tclsh qa/qa.tcl --template T --lef L ... --gds G ... [--report-only] [--out DIR] [--jobs N]

The template is a Tcl file in the form of `tech/zr_template.tcl`: one namespace that gives the library's name
and kit, grid, site and row height, the GDS layer of a cell's outline, the routing tracks, rails with their
width and layer, wells, n-well band, tap cell, fill cells, tap rule and tap pitch. `doc/qa/README.md` tells a
user of another library how to write one.
The kit sources it in an interpreter of its own and stops on a missing value or one of the wrong form.
`qa/templates/sky130_fd_sc_hd.tcl` is the template of sky130_fd_sc_hd, each value with the kit file it was
read from. Both templates take the tap rule from the LU.2 and LU.3 rules of Magic's tech file through
`qa/tap_rule.tcl`.

The kit prints one line a finding, a table of its checks and a verdict. It exits 0 only when every check ran
and found nothing (or, with `--report-only`, once every check ran), 1 when a check found something and 2 when a
check could not run or an input could not be read. `make qa-zr` runs it on our library, where it must pass,
and `make qa-hd` on sky130_fd_sc_hd with `--report-only`. Both run in CI as part of `make test`.

| Check | What it reads | What is a finding |
|---|---|---|
| grid | every GDS file in database units (`qa/gds.tcl`) and every geometric value of every LEF file (`qa/lef.tcl`), the PITCH, OFFSET, WIDTH, MINWIDTH and SPACING of a technology LEF's layers among them | a vertex, a text's point, a reference's place or a path's edge off the template's grid, or a LEF value off it; one finding a structure and layer or a LEF line |
| rows | the LEF macros | a cell that can't stand in a row of the template (another site, height or symmetry), which no array can hold |
| rails | the rail layer of every placed cell, and Magic's extraction of the arrays | a gap in the template's rail band along any row edge, a rail that is not one net through every cell of a row, VPWR and VGND as one net, and two rows that share a rail but not its net |
| wells | the n-well of every placed cell | any part of the template's n-well band of a row that no n-well covers and that meets the side of a cell, with the cells at the gap (a notch inside one cell, clear of its sides, is noted) |
| taps | the tap contacts of every placed cell | a site whose n-well part or p-well part lies farther from every tap contact of its own well than the tap rule |
| pairs | Magic's DRC of the arrays (style `drc(full)`, Euclidean corners) | every DRC error, with the cells whose boundaries its box meets |
| shorts | Magic's extraction of the arrays | a net that joins a signal net of one cell to any other net, or a power net to a ground net |
| pins | OpenROAD's `pin_access` on every row cell with a signal pin, placed in N and in FS on the template's site and tracks | a signal pin with no access point on a crossing of the template's tracks, naming the cell, pin and layer |
| lef | each LEF macro against its GDS cell, with KLayout | SIZE not the GDS outline, SITE not the template's, a PIN's shapes on a layer not equal to its net's GDS shapes there, OBS not equal to the rest of the metal, a LEF pin that the GDS doesn't label |

The kit also measures each library's regularity, which is reported and never a finding.

### The arrays

The kit builds one stack of rows from the library's row cells (CLASS CORE on the template's site, one row high,
with symmetry X and Y). Row 2k is placed N and row 2k+1 FS, so that rows 2k and 2k+1 share VPWR and rows 2k+1
and 2k+2 share VGND, as in a placed block. Every row starts with the tap cell at site 0, a tap stands wherever
the next cell would lie more than the tap pitch past the last one, a tap ends the row, and short rows are filled
out with the template's fills and taps to one length. The first run left the rows ragged, and Magic found an
n-well.1 error where a tap ended one row beside a longer row that shared its n-well (case E1 of the design
review). A placed block has no such tongue, so the rows are now of one length.

| Rows | Content |
|---|---|
| 0 and 1 | the tap cell at exactly the template's pitch P, at sites 0, P and 2P, with the library's other cells in turn between and fills in what is left, so that each row is 2P + 1 sites long and holds three taps |
| next | every row cell in N, then every row cell in FN |
| then | the junctions: every ordered pair of row cells in N and FN, or for a large library every pair of edge profiles |
| last | taps and fills only, so that the last row of junctions meets a row on both its rails |

The junctions are placed as chains, in which each next cell is one whose junction with the last is still
wanted and that fits before the next tap. Where a tap must come between two cells of a wanted junction, the
first is placed again after the tap. For our 14 cells, every ordered pair in N and FN is 784 junctions, and the
stack is 9 rows of 1,040 sites with 3,159 instances (`make qa-zr`).

A library whose cells in N and FN make more than 5,000 junctions is judged by its edge profiles. A side's
profile holds the shapes (Magic types) that some side of the same library can reach: a shape counts where its
distance from the side, plus the least distance from the side of any shape of the library at a height within
the rule, is below Magic's spacing rule between the two types. Distances are signed, so that a shape past the
side (an n-well's overhang) reaches farther. The rule is the larger of Magic's two answers to `tech drc
spacing` (it answers for a rule's first type only, ndiff to polycont but not polycont to ndiff), measured in
squares, which is never less than Magic's Euclidean corners. The shapes kept are clipped to the type's farthest
reach and written as the union of each type, so that the same shapes cut differently give the same profile.
Two sides with equal profiles differ only in shapes that no neighbour in the library can come within a spacing
rule of, so every pair of profiles needs one junction. sky130_fd_sc_hd's 430 row cells have 860 sides, 169
profiles and 14,365 pairs of profiles (`make qa-hd`).

The reduction rests on Magic's spacing rules between its types. Two sides of one profile may still differ in a
shape that only an enclosure, area or implant rule reaches across the junction (the implants are made by Magic
from its types at DRC time and are judged there, but are not part of a profile). The issue's own profile, every
shape within the largest spacing rule of a side (1.6 um, met5.2), gives sky130_fd_sc_hd 806 profiles and
325,221 pairs, far beyond the CI budget, and a margin of 0.13 um on every spacing rule already gives 753
profiles (`tclsh studies/profiles/counts.tcl`, after `make qa-hd`). This stands on `signoff/pending` as
`qa:pair_profiles`. Our own library is small enough to place every ordered pair.

### Rails, shorts, wells and taps

The rails check first covers the template's rail band along every row edge (the rail width, centred on the
edge) with the rail layer of the cells on both sides (Magic's metal1 and the contacts it keeps as types of
their own, viali and via1), and reports every gap. Extracted nets alone can't show a cut rail, because Magic
joins a tap's VGND to the substrate and its VPWR to the n-well, and those join from cell to cell, so two rail
pieces that each reach a tap are one net whatever the metal does (case F1 of the design review).

Magic then extracts the stack hierarchically, with no parasitics. Its `merge` lines join nets of neighbouring
cells; the kit joins them into groups and reads each cell's own nets from its `.ext`. A net is power when it is
VPWR or VPB (the template's top rail and n-well net) or lies on nwell, ground when it is VGND, VNB, the
substrate or on pwell, and otherwise a signal. VPWR joined to a neighbour's VPB through a tap is no finding. A
net of a library cell's own subcell is known by its last name.

The wells check asks that the template's n-well band (from its bottom to the row's top, mirrored in FS rows)
be covered along the whole row by the n-wells of the row's cells and of the rows above and below. A gap of one
grid step between two cells' n-wells is a finding, and so is a notch that meets a cell's side. A notch inside
one cell, clear of its sides, is the cell's own shape, which no neighbour opens or closes, and it is noted
rather than found.

The taps check holds every site of every row to the tap rule, whatever the site holds today, because a spare
may be configured on any site. Magic's LU.3 grows each N-tap contact by the rule in steps that stay inside the
n-well, and LU.2 each P-tap contact in steps that stop at an n-well, so an n-well is shared by rows 2k and
2k+1 and a p-well band by rows 2k+1 and 2k+2. For each site the kit measures the least half-side of squares
about the tap contacts' centres that cover the site's n-well part (or p-well part), which is the distance of the
site's farthest point from its taps as Magic's square grow measures it (`qa/wells.tcl`). On our library the
farthest site lies 14.950 um from its taps, in the pitch rows: the contact is centred in the one-site tap, so
the middle of two taps 65 sites apart lies 65 x 0.46 / 2 = 14.95 um from each, under the rule's 15.0 um. With
the pitch raised to 66 sites the farthest site lies 15.180 um away, and the fault `tap_one_site_beyond` is
caught.

### Pin access

The pins check writes a DEF with two rows of the template's site, the first in N and the second in FS, and
places each row cell that has a signal pin once in each, one site apart. The template's `routing_tracks` give
the DEF's TRACKS: each layer takes its own pitch and offset in its own direction, and the nearest listed layer
of the other direction gives the rest. OpenROAD makes the technology LEF's own tracks on every other routing
layer, because its pin access needs tracks on all of them. Every signal pin gets a net of its own, since
OpenROAD looks only at connected pins, and the signal layers run from the template's first routing layer to
its last (met1 and met2 in both templates).

OpenROAD's Tcl interface gives a pin's preferred access point and not the rest of its points, so the check
runs `pin_access -min_access_points 1`. OpenROAD then tries the cheapest kind of point first, a point on a
track crossing, and keeps the first legal one. A pin passes when its preferred point lies on a crossing of the
lowest horizontal and the lowest vertical track grid of the template (met1's y = 0.17 + 0.34 j um and met2's
x = 0.23 + 0.46 i um), and a pin with no point at all is a finding too. A finding gives the point in the cell's
own frame and its distance from each grid. The pins check alone on sky130_fd_sc_hd, called from Tcl outside
`make` on 2026-12-21, took 21.6 CPU minutes with OpenROAD's default of three points a pin and 9.4 with one,
and found the same 176 pins.

Our pins are metal1 lines 0.29 um wide on the base's 0.69 um pitch, each holding one vertical track, and the
tie cells' outputs are li1 strips on a track. A line 0.29 um wide still holds a track when it is moved half a
track (0.23 um) either way, so the planted fault moves the tie cells' li1 strip half a metal1 track (0.17 um)
down instead, which leaves no crossing on the pin. One access point is also worked out from the track offsets alone in the tests: `zr_nand2_1`'s A line (x from 2.960 to
3.250 um) holds only the track at 2.990 um, and OpenROAD's point lies there on one of the five horizontal
tracks that the line crosses, in N and in FS.

### LEF against GDS

The lef check hands each macro's shapes, in nm, to `qa/klayout/lef_gds.py`, which reads the GDS with KLayout
and takes every layer number from the kit's own KLayout layer file (`$PDK_ROOT/sky130A/libs.tech/klayout/tech/
sky130A.lyp`). Each comparison is a boolean XOR of merged regions, so the same shapes cut into other rectangles
are no finding, and a finding gives the area found in the LEF only and in the GDS only, with their box.

A pin's net is found from the GDS. The pin's label (a text of the pin's name on a layer's drawing, label or
pin purpose, in the cell itself and not in a subcell) is attached to the drawn shape under it, and the net
spreads through licon, mcon and the vias,
from the diffusion outside the gates and from poly outside the kit's resistor and short markers (poly.res and
poly.short) up to met5. Each layer of the LEF pin, and each routing layer on which the net has metal, is
compared. The pins on nwell and pwell (VPB and VNB) are not compared, because those layers are not in the
connection chain, and a note counts them. OBS is compared, on li1 to met5 and on any contact layer that the
OBS uses, with the GDS metal less every pin's region. SIZE is compared with the box of the cell's shapes on the
template's `boundary_layer`, and every macro's SITE with the template's site. The template's site must be
defined in one of the LEF files, or the kit stops. A FOREIGN point moves the LEF's shapes into the GDS cell's
frame, and a FOREIGN orientation other than N stops the check, which compares N only. A text in a subcell that
names a pin of its cell is counted in a note and never taken as the pin's label.

### Regularity

`qa/klayout/regularity.py` measures two figures of a library's front end that "Challenges for Optimization of
Transistors Array-based Via-Configurable Regular Layout" (section 2.1) asks for: the distinct poly pitches,
the distances between the centres of neighbouring gates in one diffusion, and the distinct base patterns, the
diff and poly of a cell compared as regions with its contacts left out. The kit writes every pitch and every
pattern with its cells to `regularity/regularity.txt` in its out folder, and `make qa` puts the two libraries
side by side in `build/qa/regularity.md` (committed as `doc/qa/regularity.md` by `make update-qa`). A test
works out our library's pitches a second way, from the devices that Magic extracts with li1 and the metals
erased, so that a source or drain node follows its diffusion alone.

### Runs

| Library | Checks | Findings | Time |
|---|---|---|---|
| zr (14 cells) | all nine clean | 0 | 14 s (`make qa-zr`) |
| sky130_fd_sc_hd (437 macros, 430 row cells) | every check ran | 2,205, see `doc/qa/sky130_fd_sc_hd.md` | 773 s (`taskset -c 0,1 make qa-hd QA_JOBS=2`) |

The sky130_fd_sc_hd run was made on 2026-12-21 on two cores of this project's machine, as CI has two, and the
run of our library on all eight. On sky130_fd_sc_hd, Magic's DRC and extraction of the arrays take 439 s and
OpenROAD's pin access 242 s of the 773 s.

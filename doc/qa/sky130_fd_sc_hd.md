# The QA kit on sky130_fd_sc_hd

The QA kit runs on sky130_fd_sc_hd in CI as `make qa-hd`, with `--report-only`, so that it lists what it finds
and passes once every check has run. It reads the template `qa/templates/sky130_fd_sc_hd.tcl`, the kit's
technology LEF (`sky130_fd_sc_hd__nom.tlef`), the cell LEF and the cell GDS, and writes its report to
`build/qa/sky130_fd_sc_hd/report.txt`. The figures below come from `taskset -c 0,1 make qa-hd QA_JOBS=2` on
2026-12-21, on two cores of this project's machine, as CI has two cores. Every check ran.

## Time

| Run | Wall time | CPU time |
|---|---|---|
| The kit, all checks (`taskset -c 0,1 make qa-hd QA_JOBS=2`) | 773 s | 1,396 s |
| of which Magic's DRC and extraction of the arrays | 439 s | |
| of which OpenROAD's pin access on 822 placed cells | 242 s | |
| of which the LEF against the GDS, and the regularity | 7 s and 2 s | |
| One Magic DRC pass of the same 446 cells, each alone (`qa/magic/cells_drc.tcl`) | 21 s | 20 s |

The kit takes 26 times as long as one DRC pass of the cells, because its arrays hold 33,978 instances in 237
rows of 1,040 sites. The library's 430 row cells have 860 sides and 169 edge profiles, and each of the 14,365
pairs of profiles is placed once, in N and in FN, in rows that share VPWR and rows that share VGND, with taps
at most 65 sites apart. The DRC pass of the cells alone reports 11,543 error boxes, most of them the latch-up
rules LU.2 and LU.3 of cells that stand with no tap; the kit's arrays carry their taps. OpenROAD's own log
gives its pin access 8 min 1 s of CPU time for the 822 placed cells (411 cells with a signal pin, each in N and
in FS), about 0.6 s a placed cell.

## Findings

| Check | Findings | What they are |
|---|---|---|
| grid | 12 | Eleven text labels off the 5 nm grid: 68/5 at y = 2.598 um in the seven lpflow_lsbuf isowell cells, three labels of a222oi_1, one of a2111oi_1. The twelfth is four vertices of a pin rectangle on 122/16 of a2111oi_1, the only shape off the grid |
| rows | 3 | lpflow_lsbuf_lh_hl_isowell_tap_4, lpflow_lsbuf_lh_isowell_4 and lpflow_lsbuf_lh_isowell_tap_4 name the site unithd but are 5.44 um high. Four more isowell cells stand on unithddbl, which the template names as another site; they are noted, and no array holds them |
| rails | 1 | VPWR and VGND are one net in 14 rows, through the probe cells below. No rail metal has a gap |
| wells | 0 | 29 n-well notches inside cells (dlclkp, sdfrtp, sedfxbp and sedfxtp and others), clear of their sides, are noted |
| taps | 0 | The farthest site lies 14.950 um from its nearest tap contact, in the rows with taps at the 65-site pitch; the rule is 15.0 um |
| pairs | 560 | Five are met1.6 (minimum area) inside tapvgnd_1 and tapvgnd2_1, in every copy. The other 555 are rules of met4, met5 and via4, which only probe_p_8 and probec_p_8 carry, and Magic's rules on contacts between subcells ("Can't overlap those layers", "This layer can't abut or partially overlap between subcells"); the first error box of each lies within 1.26 um of a probe cell, and 327 of them name a probe cell among the cells they meet |
| shorts | 16 | Every one joins a net of probe_p_8 or probec_p_8 (X, or its inner net a_361_47#) to a neighbouring tap's VPWR or VGND or to another probe cell's nets |
| pins | 176 | 88 signal pins of 55 cells, each in N and in FS, whose preferred access point is not on a track crossing. 87 of them have their point on a horizontal track, and 0.010 to 0.230 um from the nearest vertical track (x = 0.23 + 0.46 i um), 122 of the 174 findings half a track (0.230 um) from it. probe_p_8's X has metal only on met3 to met5, so its point is on met3, above the template's routing layers. inv_1's A is li1 from x = 0.320 to 0.650 um, between the tracks at 0.230 and 0.690 um, so no crossing lies on it. Most are in the scan and enable flip-flops (sedfxtp, sedfxbp, sdfxbp, edfxtp) and in a222oi_1 |
| lef | 1,437 | 874 are VPWR and VGND on li1, whose LEF pins hold only the met1 rails: the li1 under them is in OBS, so the same li1 also makes 437 OBS findings (OBS on li1 larger than the GDS li1 outside the pins). 89 other pins on li1 hold less than their net's li1: 58 signal pins (clkinv_16's A, the SET_B and RESET_B of the set and reset flip-flops among them) and 31 other supply pins (KAPWR 16, VPB 8, LOWLVPWR 4, VPWRIN 3). 17 SIZE findings: ten cells have no outline on 236/0 (the fills, tap_1 and others) and seven isowell cells of 5.44 um have an outline one row high. 20 are the probe cells' pins and OBS on met1 to met5. No macro names a site other than unithd or unithddbl, and every LEF pin has a label of its name in its own cell |

A finding names the cells that its error box or gap meets, so a met5 error between two probe cells' pads in
neighbouring rows is laid on the cells under it. The probe cells carry met4 and met5 pads past their own
boundary, and the library does not mean them to abut other cells freely, so most of what the kit finds on
sky130_fd_sc_hd is a property of those two cells.

The pair findings are grouped by rule and by the cells that the error boxes meet, and each names its first box.
With eight DRC runs side by side (`make qa-hd` with the default `QA_JOBS`) the same run gave 557 pair findings,
because the bands split the probe cells' met5 error boxes differently and another box comes first. The grid,
rows, rails, wells, taps, shorts, pins and lef findings were the same.

The lef check compares the pins on li1 to met5 only. The 881 pins on nwell and pwell (VPB and VNB, and the
isowell cells' own wells) are counted in a note and not compared. One GDS label of nor4bb_4 (k, on diff) names
no LEF pin, and 29 texts in the subcells of macro_sparecell name pins of it; both are noted, and neither is
taken as a label.

## Regularity

| Library | Cells | Distinct poly pitches | Distinct base patterns | Commonest pitches (times) |
|---|---|---|---|---|
| zr | 14 | 1 | 6 | 690 nm (24) |
| sky130_fd_sc_hd | 437 | 131 | 398 | 420 nm (3356), 430 nm (678), 475 nm (273) |

sky130_fd_sc_hd's 8,379 gates stand at 131 distinct distances from their neighbour in one diffusion, and its
437 macros have 398 distinct diff-and-poly patterns (28 patterns are shared by two or three cells, such as
dfrtn_1 and dfrtp_1, and nine cells, the fills and taps, have no diff and no poly). Our logic cells share one
base and one pitch. The table is `doc/qa/regularity.md`, which `make update-qa` writes from the two runs.

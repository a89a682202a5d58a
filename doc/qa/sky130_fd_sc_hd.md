# The QA kit on sky130_fd_sc_hd

The QA kit runs on sky130_fd_sc_hd in CI as `make qa-hd`, with `--report-only`, so that it lists what it finds
and passes once every check has run. It reads the template `qa/templates/sky130_fd_sc_hd.tcl`, the kit's
technology LEF (`sky130_fd_sc_hd__nom.tlef`), the cell LEF and the cell GDS, and writes its report to
`build/qa/sky130_fd_sc_hd/report.txt`. The figures below come from `make qa-hd QA_JOBS=2` on 2026-12-21, on
this project's eight-core machine with two Magic DRC runs side by side, as CI has two cores. Every check ran.

## Time

| Run | Wall time | CPU time |
|---|---|---|
| The kit, all checks (`make qa-hd QA_JOBS=2`) | 540 s | 1,008 s |
| of which Magic's DRC and extraction of the arrays | 447 s | |
| One Magic DRC pass of the same 446 cells, each alone (`qa/magic/cells_drc.tcl`) | 21 s | 20 s |

The kit takes 26 times as long as one DRC pass of the cells, because its arrays hold 33,978 instances in 237
rows of 1,040 sites. The library's 430 row cells have 860 sides and 169 edge profiles, and each of the 14,365
pairs of profiles is placed once, in N and in FN, in rows that share VPWR and rows that share VGND, with taps
at most 65 sites apart. The DRC pass of the cells alone reports 11,543 error boxes, most of them the latch-up
rules LU.2 and LU.3 of cells that stand with no tap; the kit's arrays carry their taps.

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

A finding names the cells that its error box or gap meets, so a met5 error between two probe cells' pads in
neighbouring rows is laid on the cells under it. The probe cells carry met4 and met5 pads past their own
boundary, and the library does not mean them to abut other cells freely, so most of what the kit finds on
sky130_fd_sc_hd is a property of those two cells. The kit's pin-access, LEF-against-GDS and regularity checks
are not built yet, and their findings on this library are not in this report.

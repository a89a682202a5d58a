# Checking a library with the QA kit

The QA kit checks a row-based standard-cell library from three inputs: a template file that describes the
library's row, the library's LEF files and its GDS files. It places every row cell into rows as a router
would, and reports what breaks when cells abut, where a router can't reach a pin, where the LEF disagrees
with the GDS, and how regular the library's front end is. This page is for a user who wants to run it on a
library of their own. Our library and sky130_fd_sc_hd serve as the two worked examples.

## What the kit needs

| Tool | Used for |
|---|---|
| tclsh 8.6 | the kit itself (`qa/qa.tcl`) |
| Magic, with the kit's tech file under `$PDK_ROOT/<kit>/libs.tech/magic/` | the arrays of abutting cells, their DRC and extraction |
| OpenROAD | pin access |
| KLayout's Python module, in the Python that `$PYTHON_EXE` names | LEF against GDS, and regularity |
| `$PDK_ROOT/<kit>/libs.tech/klayout/tech/<kit>.lyp` | the GDS layer numbers of every layer the kit reads |

A missing tool or file stops the check that needs it, and the run ends with `QA ERROR`.

## Writing the template

The template is a Tcl file that defines one namespace holding the values below. The kit sources it in an
interpreter of its own, so the file may compute values or source helpers. Lengths are in um.

| Value | Form | Meaning | Ours | sky130_fd_sc_hd |
|---|---|---|---|---|
| `library` | name | the library's name in the report | `zr` | `sky130_fd_sc_hd` |
| `kit` | name | the process kit under `$PDK_ROOT` | `sky130A` | `sky130A` |
| `grid` | um | the manufacturing grid | 0.005 | 0.005 |
| `site` | name | the site of the rows (a LEF file must define it) | `zr_site` | `unithd` |
| `site_width`, `row_height` | um | the site's size | 0.46, 2.38 | 0.46, 2.72 |
| `other_sites` | names, may be left out | sites whose cells no single row holds; they are noted, not judged in rows | none | `unithddbl` |
| `boundary_layer` | N/M | the GDS layer of a cell's outline, compared with the LEF SIZE | `235/4` | `236/0` |
| `routing_tracks` | layer {direction pitch offset} ... | the router's tracks, bottom layer first; the first and last layer bound the router's signal layers | met1 horizontal 0.34 0.17, met2 vertical 0.46 0.23 | the same |
| `rail_width`, `rail_layer` | um, name | the rails' width, centred on the row's edges, and their layer | 0.48, met1 | 0.48, met1 |
| `rails` | two names | the bottom and the top rail's net | VGND VPWR | VGND VPWR |
| `wells` | two names | the p-well and the n-well net | VNB VPB | VNB VPB |
| `nwell` | two um | the n-well band, bottom and top, in every cell | 1.19 2.38 | 1.305 2.91 |
| `tap_cell`, `fill_cells` | name, names | the cells that the kit places between others | `zr_tap_1`, `zr_fill_1 zr_fill_2` | `sky130_fd_sc_hd__tapvpwrvgnd_1`, `sky130_fd_sc_hd__fill_1 sky130_fd_sc_hd__fill_2` |
| `tap_reach_um`, `tap_pitch_sites` | um, count | the tap rule and the tap pitch in sites | from `qa/tap_rule.tcl`: 15.0, 65 | the same |

`qa/templates/sky130_fd_sc_hd.tcl` is a good model: each value carries a comment naming the kit file that it
was read from. `qa/tap_rule.tcl` reads the tap rule from the LU.2 and LU.3 rules of Magic's tech file, and
derives the pitch for a tap whose contacts are centred in one site. A library whose tap is drawn otherwise
should give its own pitch.

## Running the kit

    tclsh qa/qa.tcl --template T --lef L ... --gds G ... [--report-only] [--out DIR] [--jobs N]

Give the technology LEF (for its layers and, where it holds it, the site) and every cell LEF with `--lef`, and
every GDS file with `--gds`. A LEF macro that no GDS file holds stops the run. `--jobs` sets how many Magic
DRC runs go side by side and how many threads OpenROAD uses. `--out` names the run folder, by default
`build/qa/<library>`. The kit empties it only when an earlier run of the kit marked it as its own.

Our library, which must pass (`make qa-zr`):

    tclsh qa/qa.tcl --template tech/zr_template.tcl --out build/qa/zr --jobs 2 \
      --lef $FLOW_HOME/platforms/sky130hd/lef/sky130_fd_sc_hd.tlef --lef build/lef/zr_site.lef \
      --lef build/lef/zr_inv_2.lef ... --gds build/gds/zr_inv_2.gds ...

Our cell LEFs hold no layers, so the sky130hd platform's technology LEF is given for OpenROAD, which our routed
block reads too. sky130_fd_sc_hd, whose findings are reported (`make qa-hd`):

    tclsh qa/qa.tcl --template qa/templates/sky130_fd_sc_hd.tcl --out build/qa/sky130_fd_sc_hd --report-only --jobs 2 \
      --lef $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef \
      --lef $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef \
      --gds $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds

## Reading the report

The report is printed and written to `report.txt` in the run folder. It has four parts.

- One line a finding: `FINDING <check> <where>: <what>`. The place is a cell, a LEF line, or a point in the
  kit's arrays with the cells there. The text gives the measured figure and the limit.
- `CANNOT RUN <check>: <why>` for a check that could not run, and `NOTE <check> ...` for what the kit saw but
  does not judge (cells on another site, n-well notches inside one cell, pins on the wells, regularity).
- A table of the checks with their result (clean, found, could not run), their count of findings and time.
- A summary of the arrays and the farthest site from a tap, and the verdict.

| Verdict | Exit | Meaning |
|---|---|---|
| `QA PASS: <library>` | 0 | every check ran and found nothing |
| `QA FAIL: N findings on <library>` | 1 | every check ran, and N findings were made |
| `QA REPORT: N findings on <library>, every check ran` | 0 | the same with `--report-only` |
| `QA ERROR: ...` | 2 | a check could not run, or an input could not be read |

| Check | A finding means |
|---|---|
| grid | a GDS vertex, text or reference, or a LEF value, off the template's grid |
| rows | a cell that can't stand in the template's rows (its site, height or symmetry) |
| rails | a gap in a rail along a row, a rail that is not one net, or VPWR joined to VGND |
| wells | an n-well gap at a cell's side |
| taps | a site farther from a tap contact of its own well than the tap rule |
| pairs | a DRC error where two cells abut (or inside one), with the cells at the error |
| shorts | a net that joins a cell's signal to another net across the abutment |
| pins | a signal pin whose access point is not on a crossing of the template's tracks, or that has none |
| lef | SIZE not the GDS outline, SITE not the template's, a PIN or OBS that differs from the GDS, an unlabelled pin |

The run folder keeps each tool's inputs and log: `cells/` and `drc_*/` (Magic), `extract/`, `pins/` (the DEF
and OpenROAD's log), `lef/` (KLayout's job and output) and `regularity/regularity.txt`, which lists every poly
pitch and every base pattern with its cells.

## The two worked examples

Our library passes every check (`make qa-zr`, 14 cells, 9 rows of 3,159 instances). sky130_fd_sc_hd runs to
its end with findings in every check but wells and taps. The findings are counted and explained in
`doc/qa/sky130_fd_sc_hd.md`, and the two libraries' regularity stands side by side in `doc/qa/regularity.md`.

Some findings on sky130_fd_sc_hd come from choices that its LEF makes on purpose. Its VPWR and VGND pins list
only their met1 rails and leave the li1 under them in OBS, and its double-height cells have an outline only one
row high. A user can read such findings as the library's convention, but the kit reports them, because a
router or an LVS deck sees exactly what the LEF says.

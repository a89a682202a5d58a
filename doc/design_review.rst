Design review
=============

The findings of the design review of the architecture, with what answers each one. "Not built yet" means
that the part which covers the finding comes later, and the part is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - 1. Leakage of cells with no logic compared against the round-off of kit cells
     - high
     - Such cells are held to an absolute bound of 10 fA. The diode and tie cells are printed only.
     - The leakage bench's rows leak_zr_base and leak_zr_tap_1 (``signoff run``, spec), and
       ``tests/test_leakage_bench.tcl`` (leakage_bench/zero_peer_current: no ratio and no division where the
       peer draws under 1 fA)
   * - 2. L = 0.18 um is the leakiest length for the hvt pfet
     - medium
     - L per device type (0.17 um nfet, 0.15 um pfet), taken from the length study (see case B5)
     - The device length study and ``tests/test_length.tcl``, and the leak_zr_* rows of the leakage bench
       (``signoff run``, spec). leak_zr_nor2_1 misses at ss_100C_1v60 and stands on ``signoff/pending``
   * - 3. The derived tap pitch was one site short
     - high
     - The template derives the pitch as Magic measures (65 sites)
     - ``tests/test_template.tcl`` (template/tap_rule_from_kit, template/tap_pitch_limits),
       ``tests/test_tap_row.tcl`` (Magic DRC passes at 65 sites and fails at 66), the QA kit's taps check on its
       rows at the template's pitch (``make qa-zr``: the farthest site 14.950 um) and the fault
       tap_one_site_beyond (``signoff run``, faults)
   * - 4. The planted tap fault was hidden by the row that shares the well
     - high
     - The fault raises the pitch by one site in every row, and a single-row case holds the check at the limit
     - The fault tap_one_site_beyond raises the template's pitch, and so the taps of every row of the QA kit's
       arrays, whose first two rows share an n-well with their taps at the same x (``signoff run``, faults).
       ``tests/test_qa_wells.tcl`` (qa_wells/tap_pitch_at_rule, qa_wells/tap_pitch_one_site_beyond) and
       ``tests/test_qa_checks.tcl`` (qa_checks/row_reach_at_pitch, qa_checks/row_reach_one_site_past) hold
       one row at 65 and 66 sites. The routed block's own tap fault is not built yet
   * - 5. The off-grid fault was snapped back onto the grid
     - high
     - The fault moves one vertex of a built GDS by 1 nm, and the grid check reads GDS in database units
     - The fault off_grid (``tests/faults/off_grid.tcl``, caught by ``make qa-zr``) and
       ``tests/test_qa_grid.tcl`` (a vertex one database unit off and on the grid, in both orders)
   * - 6. ngspice's default gmin swamps the leakage being compared
     - medium
     - One gmin of 1e-18 S, from the length study (``zr::gmin``, and ``[spice] options`` in ``signoff/zr.toml``). Unused pairs touch
       only rail columns.
     - The gmin table of the device length study, the via-map tool's rule that an unused pair touches only
       rail columns (the via-map study), and ``tests/test_leakage_bench.tcl`` (leakage_bench/extra_junction_gmin:
       an extra off drain junction on the output adds its own 3.62 fA at 1e-18 S and 1803.6 fA at 1e-12 S)
   * - 7. One device width could not meet the decap density rows
     - high
     - Decaps and tie cells take their own W and L on the regular models
     - The tie cells use W = 0.42 um (``signoff run``, lvs). The decaps (W = 0.47 and 0.64 um, L = 0.99 and
       2.83 um) meet the decap bench's density rows at 0.843 and 0.865 (``signoff run``, spec), and
       ``tests/test_decap_bench.tcl`` (decap_bench/decap_against_oxide) holds zr_decap_4 within 10% of its gate
       area times the oxide capacitance
   * - 8. The kit's gencell does not draw the base as planned
     - low
     - The template passes the gencell overrides (``min_effl`` and ``min_allc`` 0.15 um, so that neither L
       alternates gate contacts), and source and drain contacts belong to the base
     - ``signoff run`` (drc, lvs) on the tie cells and the base's six cells, and ``make xor``
   * - 9. The uncommitted base has no DC operating point
     - medium
     - The leakage bench ties every node through ``.option rshunt`` = 1e19 ohm and says so
     - The leakage bench's leak_zr_base row in ``signoff run``, and its second pass at 1e17 ohm, which prints
       the shunts' share of every figure (zr_base_shunt_fa)

The second round of the architecture's review, made when the architecture moved the base to its template of four
pairs and six met1 lines, by a reviewer who had only the requirements and the revised architecture.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - 10. The XOR against the base fails on npc as the architecture read, because Magic makes npc only around the
       poly licons that a cell holds
     - high
     - The base and every configuration draw npc as a mask hint over every poly-licon site of every gate
       (B1 below)
     - ``make xor``, which compares npc, ``tests/test_views.tcl`` (views/base_npc_over_every_gate: every gate
       licon site of the frozen base lies inside npc grown by 0.1 um, one npc rectangle a gate; and
       views/npc_cover_limits: npc one grid step short on any side fails) and ``tests/test_xor.tcl``
       (xor/npc_moved)
   * - 11. The base's 10 fA row can measure the shunts rather than the cell, because ngspice puts ``rshunt``
       on every node of the deck
     - medium
     - R is 1e19 ohm, and a second pass at 1e17 ohm prints the shunts' share beside the figure at every corner
     - The leakage bench in ``signoff run`` (spec: leak_zr_base, and the figure zr_base_shunt_fa at each of the
       three corners) and ``tests/test_leakage_bench.tcl`` (leakage_bench/shunt_share)
   * - 12. The tap fault can't be caught in a core narrower than two tap pitches
     - medium
     - The QA kit's rows and the routed block's rows are at least 67 sites long with the first tap at site 0
     - The QA kit's first two rows are 131 sites long with taps at sites 0, 65 and 130, and the fault
       tap_one_site_beyond moves two of them (``signoff run``, faults). The routed block is not built yet
       (``part:block`` and ``fault:tap_block`` in ``signoff/pending``)
   * - 13. The architecture still described the 0.46 um contacted pitch
     - low
     - The contacts sit (0.69 - L) / 2 from each gate edge, on the 5 nm grid, and the
       architecture's section Row template says so
     - ``signoff run`` (drc, lvs) and ``make xor`` on every configuration, and ``tests/test_template.tcl``
       (template/contact_offset_limits)

What was found while building the base block, before the second round.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - B1. A configuration's poly licons change the npc that Magic generates, and an XOR on diff, poly, li1
       and met1 does not see it
     - high
     - Every cell of the base draws npc over all licon sites of each gate, and the XOR compares every mask but
       the poly licons and mcon. A licon counts as a poly licon only where it lies wholly on poly
     - ``make xor``, ``tests/test_views.tcl`` (views/base_npc_over_every_gate) and ``tests/test_xor.tcl``
       (xor/npc_moved, xor/licon_across_poly_onto_diff_fails, xor/licon_past_pad_edge_fails)
   * - B2. The QA kit's abutment check misses spacing errors and shorts between neighbours, and never checks
       row pairs that share VPWR
     - high
     - The QA kit runs Magic DRC and a signal-short check on arrays of every ordered cell pair in N and FN,
       in row pairs sharing VGND and sharing VPWR
     - ``make qa-zr`` (checks pairs and shorts, 784 junctions) and ``tests/test_qa_arrays.tcl``
       (qa_arrays/exact_every_pair)
   * - B3. A tap in one row and a logic cell in the facing row put nsdm and psdm corner to corner over the
       shared rail (nsdm.1, nsdm.2, psdm.2 in ``signoff``'s abutment array)
     - high
     - nsdm and psdm reach 0.19 um past the rail edges in every cell, and a tap swaps them only inside
     - ``signoff run`` (abutment) and ``tests/test_views.tcl`` (views/tap_implant_bands)
   * - B4. Magic 8.3.629 writes only the first value set on a mask-hint property, so a second implant band
       of a cell was lost
     - medium
     - The layout procs collect the hints and set each property once, when the cell is written
     - ``tests/test_views.tcl`` (views/tap_implant_bands)
   * - B5. In the kit's ngspice mode (``ngbehavior=hsa``, as the kit's spinit and ``signoff`` run it) the special
       nfet at W = 0.36 um has no model at L = 0.18 um, the end of its bin, so no simulation of a logic cell
       could run
     - high
     - The nfet takes L = 0.17 um. The length study runs in the kit's mode and keeps only the lengths that
       ngspice models there and that the 0.69 um pitch can draw on the grid
     - The length study (``tests/test_length.tcl``) and ``signoff run`` (spec: leak_zr_base)
   * - B6. The gencell draws at least 0.29 um of diffusion beyond an outer gate edge (its ``diff_extension``),
       5 nm more than its contact and surround, so the first decaps' diffusion met a neighbour's at 0.265 um
       (difftap.3 in ``signoff``'s abutment array)
     - medium
     - The template names the gencell's ``diff_extension``, and the decap's L is taken from it
     - ``signoff run`` (abutment) and ``tests/test_views.tcl`` (views/decap_diffusion_at_sides)
   * - B7. The decaps' gate contacts between the diffusions take 0.795 um of the row (licon.9 with psdm.5a, and
       the poly spacing to the nfet's poly end), so their density is 0.843 and 0.865 of the peers', not the
       1.02 and 1.05 that the review estimated from gate area
     - low
     - The widths are set by those rules (W = 0.47 and 0.64 um), and the rows' 0.8 is met
     - The decap bench's density rows (``signoff run``, spec)

The review of the changed base block (seven sites, three pairs at a 0.69 um contacted pitch), made by a
reviewer who had no part in it, from the issue's requirements, the architecture and the via-map study.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - R1. The study does not show that a seventh site is the smallest change. It tried two six-site bases and
       no other li1 levels
     - high
     - The study adds a six-site strip of three pairs at 0.69 um and seven-site islands at 0.46 um (neither
       realises all five), and shows that a third li1 level does not fit. It still does not print why a base
       is unsat
     - ``tclsh fabric/main.tcl`` (the via-map study's table)
   * - R2. npc is not fixed across configurations
     - high
     - As case B1
     - As case B1
   * - R3. NOR2 (A, B) and AOI21 (A1, A2) put two inputs on one met2 track (x = 2.99 um), so one must leave
       downwards and the other upwards
     - medium
     - The via-map tool now gives each port of a cell a met2 track of its own, as a constraint of every target,
       and the nine-site base still realises all five functions under it (case C2 below)
     - ``tests/test_viamap.tcl`` (viamap/pins_on_own_tracks) and ``tclsh fabric/main.tcl`` (the pin table)
   * - R4. L2's only met2 track (x = 1.15 um) puts a via1's met1 0.095 um from L3. No cell has a pin there
       beside another net today
     - low
     - The study's pin point now models the via1's met1 (case C2 below). On the nine-site base every line is
       0.69 um from its neighbours, and the via's met1 comes no nearer to another line than 0.27 um
     - ``tests/test_viamap.tcl`` (viamap/pin_point_branch_limit, viamap/pin_point_either_way_round)
   * - R5. The change's cost is not stated. Every logic cell is 16.7% larger than the architecture's six-site
       base (2.04 times hd's inv_2), and four-pair functions no longer fit one block
     - medium
     - Stated in the design document's section on the base block
     - ``signoff run`` (goals: area_ratio_zr_*)
   * - R6. The longer inner drains add junction leakage and output load (estimated by the reviewer from
       single-device decks)
     - medium
     - Measured on the extracted cells by the leakage bench beside the hd peers. At ss_100C_1v60 zr_nor2_1
       leaks 1.18 times nor2_1 in state A=0, B=1, which stands on ``signoff/pending``
     - The leakage bench (``signoff run``, spec: leak_zr_*) and the characteriser's Liberty (arcs)
   * - R7. A configured cell leaves unused lines and li1 pieces floating, which may leave ngspice no operating
       point in the characteriser's decks
     - medium
     - None needed in the characteriser. ``signoff extract`` ties each metal piece that touches no device to
       ground through 1e15 ohm, which carries no current at DC, and every characterisation deck finds its
       operating point. The leakage bench keeps its stated shunt for the base
     - ``make lib`` (54 decks at three corners) and ``signoff run`` (arcs)
   * - R8. The study's report cannot be checked as written (no line extents, no pin table, no legend)
     - medium
     - The report gives each line's extent, the whole lines, every pin with its track point and a legend, and
       names the frozen description
     - ``tclsh fabric/main.tcl`` and ``[[rebuilt]]`` of the report

The review of the move to the four-pair, six-line base (``lone3``, nine sites), made by a reviewer who had no
part in it, from the architecture, the locked specification, the design document and the via-map study, with
small solver and ngspice runs of its own.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - C1. The study reported OAI21 unsat on the base with its options open, but that held only for the order
       of its series devices in the study's netlist. With the parallel nfets at VGND, as the kit's o21ai_1,
       the base realises it
     - medium
     - The study tries every order of a further function's series stacks that no renaming of its inputs makes
       equal (two for OAI21, three for AOI211 and OAI211), and reports a function sat where one order is
     - ``tclsh fabric/main.tcl`` (the table of further functions) and ``tests/test_viamap.tcl``
       (viamap/oai21_order)
   * - C2. A via1 at the reported pin point y = 0.51 um of a lower line brings its met1 within 0.085 um of the
       rail branch under the line, where 0.14 um is needed, so the report named a point that no router can use
     - low
     - The pin point is the lowest track point where a via1 with its met1 (0.26 by 0.32 um either way round)
       keeps 0.14 um from every other conductor of the base, which is y = 0.85 um on a lower line. The review
       also found that the inputs of zr_nand2_1, zr_nor2_1 and zr_aoi21_1 shared the met2 track at x = 2.99 um,
       each with one access point. The tool now gives each port of a cell a track of its own
     - ``tests/test_viamap.tcl`` (viamap/pin_point_branch_limit, viamap/pin_point_either_way_round,
       viamap/pin_point_own_link_is_no_neighbour, viamap/pin_point_none, viamap/pins_on_own_tracks,
       viamap/tracks_inside_limit)
   * - C3. The design document still put the zr_nand2_1 row at ff_n40C_1v95 on ``signoff/pending`` at -0.0003 fA,
       where the nine-site cell met it at +0.0049 fA
     - low
     - The document gives the margin of the cell as drawn (+0.0049 fA) and says that it lies inside the cell's
       balance of 0.09 fA, so the row is decided by round-off. One via map on the way read -0.0021 fA, and the
       row stood on ``signoff/pending`` while it did
     - ``signoff run`` (spec: leak_zr_nand2_1)
   * - C4. ``build/extracted/zr_base.spice`` was left from the three-pair base, because the build extracted only
       the cells that it characterises
     - low
     - ``make extracted`` writes the base's netlist too
     - ``make extracted``
   * - C5. The study inferred that NAND2 and AOI21 can't share the eight-site bases' options from the
       leave-one-out runs alone, which show only that each takes part in the conflict
     - low
     - Where exactly two functions each free the other four, the study asks about the two alone together, and
       says that they can't share only where that is unsat (it is, on every eight-site base)
     - ``tclsh fabric/main.tcl`` (the table of bases studied)

The review found sound, by its own runs: the study is reproducible (a run with two jobs gave byte-identical
outputs in 3 min 59 s), the choice rule picks ``lone3`` over its mirror image by the order listed, no base of
the family fits eight sites with both islands at 0.69 um, a strip of four can't take AOI21, no choice of the
options keeps NAND3 or NOR3 beside the five functions, the signal diffusion of each configuration and its sum
(3.0024 um2), the column areas against the extracted AD and AS, the dummies touching only rails, a DC truth
table of every configuration after extraction, and the area ratios. It did not check the unsat verdicts at the
0.46 um pitch beyond the tool, nor run DRC, the XOR or pin access of its own.

The review of the changes that answered it (each port on a met2 track of its own, and the frozen base keeping
BUF_2), made by another reviewer who had no part in them, from the commit, the architecture, the design
document and runs of the tool of its own.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - D1. zr_nor2_1 offered A and Y on the met2 track at x = 3.91 um, because the rule held each port to the
       track it chose but let another port's lines reach that track too, and the LEF pin is all of the net's
       metal
     - medium
     - A port is on a track exactly where a pin conductor over the track carries it, and a track takes one
       port. The study was run again, and every port of the five configurations now has a track that no other
       port of its cell reaches
     - ``tests/test_viamap.tcl`` (viamap/frozen_ports_own_tracks, on every configuration of the committed base,
       and viamap/pins_on_own_tracks)
   * - D2. Keeping BUF_2 cost zr_inv_2, zr_buf_1 and zr_nor2_1 two contacts each and put several pins on whole
       lines, which the documents did not say
     - low
     - Under the corrected track rule the options fixed with BUF_2 give every configuration the same signal
       diffusion, the same whole lines (L2 to L5) and no more contacts than the options for the five alone
       (zr_inv_2 one fewer). That comparison was a run of the tool outside the study, so the study does not
       repeat it
     - ``tclsh fabric/main.tcl`` (the via maps) and the comparison run
   * - D3. The study tries only the first order of a further function that fits beside the five, while its
       comment read as if every order were tried
     - low
     - The comment and the design document say that only the first fitting order is tried. No case fails
       today, because BUF_2 has one order
     - None (a statement of what the study does)

What was found while building the QA kit's first half.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - E1. The kit's first arrays had rows of different lengths, and Magic found an n-well.1 error where a tap
       ended one row beside a longer row that shared its n-well, a tongue that no placed block has
     - low
     - Every row is filled out to one length with the template's fills and taps, and ends with a tap
     - ``make qa-zr`` (pairs clean) and ``tests/test_qa_arrays.tcl`` (qa_arrays/rows_shape)
   * - E2. The VNB and VPB labels of every cell lay 0.0425 um from the row's edge, off the 5 nm grid, because
       Magic writes a label at its box's centre and the box was half a contact high. The kit's grid check found
       it on its first run
     - medium
     - Each well pin's label box is a whole contact high (``zr::well_pins``)
     - ``tests/test_qa_grid.tcl`` (qa_grid/ours_on_grid) and ``make qa-zr`` (grid)
   * - E3. After filling rows out, the row builder kept the last row's length, so the first row of junctions
       began at site 160 with sites 0 to 159 empty (found by a test)
     - medium
     - The builder starts every row at site 0
     - ``tests/test_qa_arrays.tcl`` (qa_arrays/rows_shape)
   * - E4. Restoring Tcl's environment by unsetting the whole env array cut the link to the process's
       environment, so the second Magic run saw none of its settings
     - low
     - Each setting is put back alone
     - ``make qa-zr``, whose Magic runs read their settings
   * - E5. Magic refuses a command of more than 200 words, so writing sky130_fd_sc_hd's cells in one ``writeall``
       stopped the kit
     - low
     - One ``writeall`` a cell
     - ``make qa-hd``
   * - E6. The kit emptied its ``--out`` folder whatever it held, so a mistyped ``--out .`` would have deleted
       the work tree
     - medium
     - The kit marks its own folders and refuses to empty one of other files
     - ``tests/test_qa_kit.tcl`` (qa_kit/out_folder_of_other_files)
   * - E7. The shorts check stopped on a net of a cell's own subcell (sky130_fd_sc_hd's macro_sparecell) and left
       a chain of ``equiv`` names unresolved
     - low
     - A subcell's net is known by its last name; ``equiv`` names are joined as a chain
     - ``tests/test_qa_ext.tcl`` (qa_ext/net_inside_a_subcell, qa_ext/read_cell_equiv_chain) and
       ``make qa-hd`` (shorts ran)

The review of the QA kit's first half, made by a reviewer who had no part in it, from the issue, the
architecture's QA kit section, the kit's code, its faults and tests, and runs of its own on our library,
sky130_fd_sc_hd and made-up libraries.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - F1. A cut rail passed the rails check wherever each piece reached a tap, because Magic joins a tap's VGND
       to the substrate and its VPWR to the n-well, and those join from cell to cell. A made-up library whose
       fills carry taps gave the same report with and without a 0.14 um cut in a VGND rail
     - high
     - The rails check also covers the template's rail band along both edges of every row with the rail layer
       of the row's own cells (Magic's metal1, viali and via1), so that neither a tap nor the facing row's rail
       hides a cut
     - ``tests/test_qa_checks.tcl`` (qa_checks/tapped_rail_cut, qa_checks/rail_metal_gap_at_a_boundary,
       qa_checks/rail_metal_gap_in_a_shared_rail and the other rail_metal cases) and ``make qa-zr``
   * - F2. Two sides of one edge profile could get different DRC results: Magic's ``tech drc spacing`` answers
       for a rule's first type only (ndiff to polycont 0.19 um, polycont to ndiff 0), an n-well's overhang past
       the side counted as distance 0, and enclosure, area and implant rules never enter a profile
     - medium
     - Each spacing is the larger of its two orders and distances are signed. Rules of other kinds are not
       built into profiles, because a margin of 0.13 um on every rule already gives 753 profiles on
       sky130_fd_sc_hd; this stands on ``signoff/pending`` (``qa:pair_profiles``). Our own library places
       every ordered pair and does not use profiles
     - ``tests/test_qa_profiles.tcl`` (qa_profiles/contact_against_ndiff,
       qa_profiles/ndiff_against_overhanging_nwell, qa_profiles/spacing_both_orders)
   * - F3. The wells check reported n-well notches inside one cell as gaps (all 29 of sky130_fd_sc_hd's well
       findings), where Magic's DRC finds nothing and no neighbour opens or closes them
     - medium
     - A gap that meets no side of a cell is noted, not found
     - ``tests/test_qa_checks.tcl`` (qa_checks/wells_notch_inside_a_cell, qa_checks/wells_notch_at_a_side)
   * - F4. Values of a technology LEF's LAYER and VIARULE blocks were never grid-checked
     - low
     - PITCH, OFFSET, WIDTH, MINWIDTH, SPACING, SPACINGTABLE and ENCLOSURE of a layer, and RECT, SPACING,
       ENCLOSURE, WIDTH and OVERHANG of a via rule, are read into the grid check
     - ``tests/test_qa_grid.tcl`` (qa_grid/lef_hd_pitch, qa_grid/lef_layer_keywords,
       qa_grid/lef_layer_other_lengths) and
       ``tests/test_qa_lef.tcl`` (qa_lef/tech_layer_values)
   * - F5. Magic falls back to another DRC style, with no error, where it does not know the one asked for, and
       drc(fast) lacks the LU rules
     - low
     - Every Magic script of the kit stops unless ``drc list style`` gives drc(full)
     - None: no test can give Magic a tech file that lacks the style. The three scripts were read
   * - F6. A failing ``make qa-zr`` deleted its own report
     - low
     - The make targets are stamps, and the report stays in ``build/qa/<library>/report.txt``
     - The Makefile, read
   * - F7. Some findings name no cell or too many: "VPWR and VGND are one net" names only its row, and a DRC
       error is laid on every cell whose boundary its box meets
     - low
     - None: the extraction does not say where two nets join. The shorts check names the cells of each join
       (sky130_fd_sc_hd's probe cells), and a DRC box's cells are those it meets
     - ``make qa-hd`` (shorts)
   * - F8. The top row of junctions met a row sharing a rail on one side only
     - low
     - The stack ends with a row of taps and fills
     - ``tests/test_qa_arrays.tcl`` (qa_arrays/cap_row, qa_arrays/cap_row_after_pitch_rows)
   * - F9. The n-well fault's first lines said one grid step, but a cell in N followed by one in FN leaves two
     - low
     - The fault's first lines say where it leaves one, two and none
     - ``signoff run`` (faults: nwell_gap)
   * - F10. sky130_fd_sc_hd's template gave no implant bands
     - low
     - nsdm, psdm and hvtp and the tap's swapped bands are given, each with its source. No check reads them,
       because Magic keeps no implant layer
     - None
   * - F11. Cells that can't stand in a row were rails findings, though no rail of theirs was checked
     - low
     - They are findings of a check of their own, rows; cells on a site that the template names as another
       (sky130_fd_sc_hd's unithddbl) are noted
     - ``tests/test_qa_kit.tcl`` (qa_kit/rows_left_out_reasons, qa_kit/rows_finding_fails_the_run)
   * - F12. Eleven of sky130_fd_sc_hd's twelve grid findings are the points of text labels, not shapes
     - low
     - None: a label's point is a coordinate of the GDS, and Magic writes it where the label's box is centred
       (case E2)
     - ``tests/test_qa_grid.tcl`` (qa_grid/text_one_dbu)

The review found sound, by its own runs: the tap rule (65 sites leave 14.950 um and 66 leave 15.180 um), the tap
measure against Magic's LU.2 and LU.3 (stricter where it differs, because it holds every site), the three faults
each just past its limit and turning its own check alone, a check that crashes reporting could not run, every
ordered pair placed on our library and every cell in N and FN on both libraries, the DRC bands overlapping at
their shared rails, and the tests' cases past each limit. It did not run netgen, OpenROAD or ``signoff``, nor
judge whether sky130_fd_sc_hd's DRC findings are right.


What was found while building the QA kit's second half (pin access, LEF against GDS and regularity).

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - G1. The pin fault first moved one of the base's metal1 lines half a met2 track (0.23 um). The pins check
       passed it, because a line 0.29 um wide holds a vertical track wherever it stands, and the move broke
       metal1 spacing and mcon enclosure in every configuration
     - medium
     - The fault moves the tie cells' li1 output strip half a metal1 track (0.17 um) instead, which leaves no
       track crossing on the pin and no DRC error. Our lines' width is a design choice, so a line is judged by
       whether it holds a crossing, as the router judges it
     - ``[[fault]] pin_half_track`` (``make qa-zr``), ``tests/test_qa_pins.tcl`` (qa_pins/pads_on_edge_and_one_step_off)
   * - G2. OpenROAD's pin access with its default of three access points a pin took 21.6 CPU minutes on
       sky130_fd_sc_hd's 822 unique placed cells, beyond the CI budget
     - medium
     - ``pin_access -min_access_points 1``: 9.4 CPU minutes and the same 176 findings. The check reads only
       the preferred point, because OpenROAD's Tcl gives no other, so it stands on ``signoff/pending``
       (``qa:pin_access_points``)
     - ``make qa-hd`` (the pins row of the report)
   * - G3. The lef check joined conb_1's HI and LO to VPWR and VGND through the poly that the cell marks as a
       short (poly.short, 66/15), a false finding
     - medium
     - Poly under the kit's poly.res and poly.short markers is a device and joins no net
     - ``tests/test_qa_lefgds.tcl`` (qa_lefgds/poly_short_is_no_wire)
   * - G4. The second route to our regularity, pitches from Magic's extracted devices, paired a lone pair's gate
       with the strip's first gate 1.38 um away, because li1 and metal1 joined their source nodes into one net
     - low
     - The second route erases li1 and the metals before it extracts, so that a source or drain node follows
       its diffusion alone; both routes give 690 nm in 24 places in 6 cells
     - ``tests/test_qa_regularity.tcl`` (qa_regularity/our_library_against_magic_devices)
   * - G5. The tiny test library's LEF defined no site, which the kit now needs to place cells for OpenROAD
     - low
     - The kit stops when no LEF defines the template's site, and the tiny library gained its site LEF
     - ``tests/test_qa_kit.tcl`` (qa_kit/template_names_another_site)
   * - G6. The pair findings of sky130_fd_sc_hd depend on how many DRC bands run side by side: 560 with two and
       557 with eight, because the bands split the probe cells' met5 error boxes differently, and a finding names
       the first box of its group, which can differ too
     - low
     - Not fixed. The groups, their rules and cells and their box counts agree elsewhere, and every other check
       gave the same findings. The count in the documents names its job count
     - ``make qa-hd`` against ``make qa-hd QA_JOBS=2`` (the report's pairs row)

The review of the QA kit's second half, made by a reviewer who had no part in it, from the issue, the
architecture, the code, the tests and the runs. It planted about 70 bugs in copies and ran each test file
against them, ran the pin fault, and timed the new checks on sky130_fd_sc_hd on two cores.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - H1. The regularity table's test still looked for the header on the first line, after the table gained a
       first line saying what generated it, and while it failed it hid a tie going to the larger pitch
     - medium
     - The test reads the generated line first and the table after it
     - ``tests/test_qa_regularity.tcl`` (qa_regularity/table_commonest)
   * - H2. A pin labelled only inside a subcell passed the lef check, and a subcell text named like a pin on another
       net joined that net to the pin's, a false finding
     - medium
     - A pin's label is read from the cell itself. Subcell texts that name a pin are counted in a note
     - ``tests/test_qa_lefgds.tcl`` (qa_lefgds/pin_labelled_in_a_subcell_only, qa_lefgds/subcell_text_on_another_net)
   * - H3. A FOREIGN orientation was read and dropped, so a turned cell was compared as if in N
     - low
     - The LEF reader keeps the orientation, and any but N stops the lef check with the macro's name
     - ``tests/test_qa_lef.tcl`` (qa_lef/foreign_orient), ``tests/test_qa_lefgds.tcl`` (qa_lefgds/foreign_turned)
   * - H4. A second mirroring of FS points would pass every pins test, because the tracks are symmetric about the
       row's middle
     - medium
     - The pads test expects the FS finding's point in the cell's frame
     - ``tests/test_qa_pins.tcl`` (qa_pins/pads_on_edge_and_one_step_off)
   * - H5. Planted bugs that no test caught: tracks off the grid, a pitch of 0 or an offset below 0, the outline
       layer's form, a FOREIGN point with its sign turned, POLYGON pins dropped, the SITE width not compared, a cell
       in two GDS files, a cell missing from the regularity script's output, overlapping gates
     - medium
     - One case each, and each was shown to fail with its bug planted in a copy
     - ``tests/test_qa_pins.tcl`` (qa_pins/template_values), ``tests/test_qa_lefgds.tcl`` (qa_lefgds/foreign_point,
       pin_as_polygon, pin_polygon_one_step_larger, site_definition_wider, cell_in_two_gds),
       ``tests/test_qa_regularity.tcl`` (qa_regularity/script_drops_a_cell, overlapping_gates_error)
   * - H6. probe_p_8's X has metal only on met3 to met5, and its met3 access point was judged against the met1 and
       met2 grids, with a misleading text
     - low
     - A point above the template's routing layers is a finding of its own, naming the layer
     - ``tests/test_qa_pins.tcl`` (qa_pins/point_above_the_routing_layers)
   * - H7. The pins check places each cell at one site of two rows, so a site not a whole number of vertical pitches,
       or a row not a whole number of horizontal ones, would be judged at one phase only (read, not run)
     - low
     - Such a template stops the pins check with a clear error. Both templates are whole numbers of pitches
     - ``tests/test_qa_pins.tcl`` (qa_pins/one_phase)
   * - H8. On sky130_fd_sc_hd the li1 under the rails gives two findings a cell, one of the VPWR or VGND pin and
       one of OBS
     - low
     - None. They are two facts of the LEF, the pin that lacks the li1 and the OBS that holds it, and the
       library's document explains them
     - ``make qa-hd`` (doc/qa/sky130_fd_sc_hd.md)
   * - H9. The lef check's chain of conductors and contacts (licon1, li1, mcon, met1 to met5) is sky130's, in the
       check and not in the template
     - low
     - None yet. Both libraries are sky130A. The chain belongs with the kit's layer file, and moves there when a
       second kit is used
     - reading ``qa/lefgds.tcl``
   * - H10. The pins check read the technology LEF's routing layers with regular expressions of its own, a second
       LEF reader
     - low
     - The LEF reader keeps each LAYER's TYPE, and the pins check takes the routing layers from it
     - ``tests/test_qa_pins.tcl`` (qa_pins/lef_order)
   * - H11. Smaller points: the DEF said nothing of its maker, regularity had no row in the report's table, the
       two KLayout scripts read the layer file differently, a test's comment left out A's li1, and the design
       document said that a line holds a track wherever it is moved
     - low
     - Mended. The regularity lists stay in the report as notes, because the issue asks that they be listed
     - ``make qa-zr`` (the report), ``tests/test_qa_lefgds.tcl`` (qa_lefgds/lyp_names_a_layer_twice)
   * - H12. The documents named figures from earlier runs, and counted 82 signal pins and 24 probe findings where
       the report gives 58 signal and 31 other supply pins, and 20
     - low
     - The documents were refreshed from the two-core run
     - ``taskset -c 0,1 make qa-hd QA_JOBS=2``

The review found sound, by its own runs: the pin fault caught with exactly its own findings and its patch's
comments true, OpenROAD's frame of an FS access point, a LEF ORIGIN, a track offset of 0, a lowest routing layer
that is vertical, a bus pin, two PORTs, a POLYGON pin, a label on a shape's edge and a ring in the GDS. It did not
list the access points that OpenROAD does not prefer (its Tcl gives no way to), nor run ``make test`` or
``signoff``.

What was found in the Liberty tables after the QA kit was built.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - I1. zr_aoi21_1's A1 and A2 rise delays read up to 8% fast, taken just after the opposite edge
     - high
     - Every arc deck edge starts from its settled operating point
     - tables_settled rows (``signoff run``, spec), ``tests/test_tables_bench.tcl`` (tables_bench/unsettled_liberty_misses)
   * - I2. OpenSTA read zr_inv_2's fall delay 8.6 ps fast between the kit's seven slews
     - high
     - Twelve slews and fourteen loads, with points where the delay bends
     - tables_between rows (``signoff run``, spec), ``tests/test_tables_bench.tcl`` (tables_bench/coarse_liberty_misses_between)

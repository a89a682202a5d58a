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
     - The leakage bench's rows and its zero-peer unit test are not built yet
   * - 2. L = 0.18 um is the leakiest length for the hvt pfet
     - medium
     - L per device type (0.18 um nfet, 0.15 um pfet), taken from the length study
     - ``doc/studies/length.md`` and ``tests/test_length.tcl``. The leak_zr_* rows are not built yet.
   * - 3. The derived tap pitch was one site short
     - high
     - The template derives the pitch as Magic measures (65 sites)
     - ``tests/test_template.tcl`` (template/tap_rule_from_kit, template/tap_pitch_limits) and
       ``tests/test_tap_row.tcl`` (Magic DRC passes at 65 sites and fails at 66). The tap fault is not built yet.
   * - 4. The planted tap fault was hidden by the row that shares the well
     - high
     - The fault raises the pitch by one site in every row, and a single-row case holds the check at the limit
     - The tap fault and the QA tap check are not built yet
   * - 5. The off-grid fault was snapped back onto the grid
     - high
     - The fault moves one vertex of a built GDS by 1 nm, and the grid check reads GDS in database units
     - The grid fault and the QA grid check are not built yet
   * - 6. ngspice's default gmin swamps the leakage being compared
     - medium
     - One gmin of 1e-18 S, from the length study (``zr::gmin``, and ``[spice] options`` in ``signoff/zr.toml``). Unused pairs touch
       only rail columns.
     - The gmin table of ``doc/studies/length.md``. The extra-junction test and the via-map constraint are
       not built yet.
   * - 7. One device width could not meet the decap density rows
     - high
     - Decaps and tie cells take their own W and L on the regular models
     - The tie cells use W = 0.42 um (``signoff run``, lvs). The decap bench's density rows are not built yet.
   * - 8. The kit's gencell does not draw the base as planned
     - low
     - The template passes the gencell overrides, and source and drain contacts belong to the base
     - The tie cells' build and ``signoff run`` (drc, lvs). The base's gate-pitch test and the XOR are not built
       yet.
   * - 9. The uncommitted base has no DC operating point
     - medium
     - The base's bench ties each floating node through a stated shunt
     - The leak_zr_base row is not built yet

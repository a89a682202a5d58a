# zuiver-rows

zuiver-rows is a SKY130 standard-cell library on a dense 7-track row (2.38 um high, on its own 0.46 um site
`zr_site`), and a Tcl QA kit that checks any row-based library for abutment, pin access, grid, wells and
LEF-against-GDS agreement. Its logic cells are via-configurable spares cut from one fixed transistor array.
The design is described in the design document (zuiver-rows design, in `doc/`), and every number of the row
lives in `tech/zr_template.tcl`.

## On a fresh machine

Two commands, from the repository's root:

| Command | What it does |
|---|---|
| `make` | builds every cell (Magic, in batch), writes its GDS and LEF under `build/`, and signs the library off with `signoff run signoff/zr.toml` |
| `make test` | builds the same, runs the unit tests (`tclsh tests/run.tcl`, ending with "N passed, N failed"), the XOR acceptance of the base's configurations and the via-map study, and then `signoff run signoff/zr.toml` whole |

CI runs `bash .ci/run`, which calls `make test`, prints the open items and fails on `SIGNOFF FAIL` or
`SIGNOFF ERROR`.

## What the project needs

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off: DRC, abutment, LVS, extraction, LEF, originality, logic, Liberty, arcs, the specification rows and the planted faults |
| Magic, netgen | layout, DRC and LVS (the flow's `make lvs` is not used) |
| ngspice | the length study and, later, characterisation and the benches |
| KLayout (with its Python module) | used by `signoff`, and by the XOR acceptance (`fabric/xor.py`, run with `$PYTHON_EXE`) |
| z3 | the via-map tool's solver (`fabric/viamap.tcl`); `.ci/run` installs it when it is missing |
| tclsh 8.6, GNU make | the build, the template and the unit tests |
| `$PDK_ROOT` with sky130A | the process: Magic tech file, gencells, models and the sky130_fd_sc_hd cells for comparison |

The last line of `signoff run` is its verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed is listed in `signoff/pending`, with its reason. That list also holds every cell,
specification row, check and fault of the design that is not built yet, and no release is cut while it holds
a row.

## Layout of the repository

| Folder | Contents |
|---|---|
| `tech/` | the row template and the site LEF's generator |
| `layout/` | Magic Tcl procs; `layout/cells/` holds one source per cell |
| `fabric/` | the via-map tool, the studied bases, the frozen base description and the XOR acceptance |
| `cells/` | schematics (written from the circuit) and Verilog models |
| `lef/` | committed LEF, equal to the rebuilt copies (`make update-views` refreshes them) |
| `signoff/` | the sign-off configuration, the locked specification and the open items |
| `studies/` | the length study |
| `doc/` | design documents, the design review table and the studies' reports |
| `tests/` | unit tests; `tests/cases/` holds inputs that the project wrote, `tests/faults/` the planted faults |

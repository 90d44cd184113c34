# irstack

irstack is a library of 3.3 V thick-oxide logic cells for IHP SG13G2, meant for always-on logic beside the pads, where standby leakage sets the battery budget. Each cell starts as a pull-down expression in cells/cells.toml, or as a list of stages, each an expression or a transmission gate (the flip-flop hv_dfrbp_1). A self-dual stage may take the mirror pull-up in place of the dual (the full adder hv_fa_1), and a tie (hv_tiehi, hv_tielo) is a cell of its own kind. The generator builds the NMOS network and its dual PMOS network, sizes and folds them, orders the gates on a common Euler trail, writes a stick diagram and a schematic, and draws the layout with KLayout. The devices are sg13_hv_nmos and sg13_hv_pmos at L = 0.45 um on a 0.48 um by 5.04 um site.

## Commands

```
make          # builds the library and the block: cells, extraction, Liberty, Verilog and aon_ctrl
make check    # runs the build, the case set, the tests and the sign-off
make studies  # the ordering and leakage studies, after make; not part of make check
```

`make` writes the cells' networks, schematics, stick diagrams, layouts and LEF into build/, extracts them with `signoff extract`, characterises them, and writes the Liberty and Verilog views. It then places and routes the always-on controller aon_ctrl (block/aon_ctrl.v) on the library with OpenROAD-flow-scripts, reports its timing with OpenSTA, and checks its tap distances, all in build/block.

The tests read the cells that make wrote in build/. A session fixture in tests/conftest.py first writes any missing network, plan, stick, layout or LEF into build/ with the Makefile's own commands, once per run. The extracted netlists, the characterisation, the Liberty and the block are never built by the tests, so a test that needs one of them fails until make has written it. `make test` runs pytest-xdist on JOBS workers and keeps the tests of a file on one worker, because several files hold module fixtures that simulate or draw.

## Tools

The project needs the following tools on PATH.

| tool | use |
|---|---|
| Python 3.11 (`python3.11`) | generator, views and tests, in .venv and .venv-hdl21 |
| KLayout 0.30 (`klayout`) | layout, with the kit's PCells |
| ngspice 45 | balance bench and characterisation |
| Icarus Verilog (`iverilog`) | tests of the Verilog models and the aon_ctrl testbench |
| Magic and Netgen | extraction and LVS, through signoff |
| Yosys (`yosys`, read_slang built in) | synthesis of aon_ctrl |
| OpenROAD (`openroad`) | placement, routing and timing of aon_ctrl |
| OpenROAD-flow-scripts in $FLOW_HOME (default /opt/orfs/flow) | the flow that runs Yosys and OpenROAD on aon_ctrl |
| GNU time (`/usr/bin/time`) | called by OpenROAD-flow-scripts for each step |
| `signoff` | the project's sign-off command |
| IHP SG13G2 in $PDK_ROOT/ihp-sg13g2 | models, rules, PCells and technology LEF |

.ci/run installs make, patch, git, rsync and GNU time with apt where they are missing, and stops with a message if any other tool of the table is not found.

The last step of `make check` is the sign-off run on signoff/irstack_hv.toml, which also runs the project's stated bench benches/tie_power_up.sp at every corner. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing check has a row in signoff/pending, which lists every part of the library that is not met or not built yet.

The schematic netlists are written by hdl21 with ihp-hdl21 in .venv-hdl21. Where hdl21 cannot be installed, `make` says so and irstack/netlist/cdl.py writes the same text in plain Python.

irstack/characterise simulates the netlists that `signoff extract` writes with ngspice at typ_3p30V_25C, slow_3p00V_125C and fast_3p60V_m40C (the last defined in signoff/irstack_hv.toml beside the two locked corners), one single-threaded run per worker (`make characterise JOBS=N`, default the core count), and irstack/views/liberty.py writes build/lib/irstack_hv_CORNER.lib from the results. The Verilog models take their specify delays from the typical Liberty.

tests/cases/expressions.toml holds a case set of single-stage gates beyond the library. `make cases` builds them into build/cases and `make signoff-cases` signs them off with signoff/cases.toml (drc, abutment, lvs, pex, lef, logic and rebuilt). LVS of the cases reads their committed schematics in tests/cases/spice.

`make studies` builds each cell of irstack/studies/ordering.toml twice, with its late input nearest the output and nearest the rail, extracts both with `signoff extract`, and measures the late input's delay beside an Elmore estimate in build/studies/ordering. It reads the library's tap cell and site LEF, so it runs after `make`. doc/ordering.rst gives the results. It then runs the leakage study (every vector of every cell at typ_3p30V_25C and at tt, 3.3 V, 125 C, the kit's sg13g2_inv_1, sg13g2_nand2_1 and sg13g2_nor2_1 beside them at 1.2 V, and where the hot leakage of hv_inv_1 and hv_nand2_1 goes) into build/studies/leakage, and doc/leakage.rst gives its results. The studies' figures are compared and not gated, but their tests (tests/test_ordering_study.py, tests/test_leakage_study.py and tests/test_hot_leakage.py) run in `make check`.

The library's sign-off also holds each logic cell's worst-vector leakage to at most 0.01 of the kit's 1.2 V cell of the nearest function, at every corner and at 125 C, with the bench `python -m irstack.studies.leakage ratio CELL`, which signoff runs with its own models, temperature and extracted netlist. Those rows that are not met are rows of signoff/pending with their figures.

Committed views (cells/spice, cells/stick, lef, lib, verilog and tests/cases/spice) change only when the update-views target of the Makefile copies them from build/ on purpose. LVS reads the committed schematics, so a generator change that alters a cell fails LVS and the rebuilt check until its new views are committed.

doc/datasheet.rst describes the template and the cells, doc/ordering.rst and doc/leakage.rst the studies, and doc/design_review.rst the project's answers to the design review.

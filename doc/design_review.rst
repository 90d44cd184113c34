=======================
irstack design review
=======================

1. Findings of the plan's review
================================

The plan was read against the requirements before work began, and each
finding came with a failing case. The table gives the project's answer
to each: the fix as built, or the reason there is none yet, and the test
or run that covers it. Runs are named in doc/datasheet.rst, section 1.

.. list-table::
   :header-rows: 1

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R1
     - high
     - NWell ending at the VDD edge leaves 0.42 um around the PMOS Activ
       of a cell alone in a row, where NW.c1 asks 0.62 um.
     - NWell runs to y = 5.28 um, 0.24 um past the edge; pSD stops at
       the edge.
     - signoff drc and abutment on every cell in the sign-off run.
       Routed drc on a block's outer rows comes with the block.
   * - R2
     - high
     - Stages that wrote the committed views in place made the rebuilt
       check compare a file with itself, and the duality fault went
       through LVS unseen.
     - Every stage writes under build/; the update-views target copies
       on purpose; LVS reads the committed cells/spice; [[rebuilt]]
       pairs each committed folder with its build/ copy; the fault's
       build remakes the cells only.
     - signoff rebuilt (19 of 19 items) and faults (duality_lvs and
       duality_logic caught) in the sign-off run.
   * - R3
     - high
     - A fallback writer with its own tokens fails the rebuilt check
       whenever the writer changes, and a test that needs hdl21 cannot
       run where hdl21 is missing.
     - irstack/netlist/cdl.py writes hdl21's SpiceNetlister text below
       a header of its own, which irstack/netlist/hdl.py puts in place
       of the header from vlsirtools.
     - tests/test_netlist.py compares whole text: the fallback equals
       every committed netlist, also with hdl21 made unimportable, and
       equals hdl21's output for every network fixture, the folded
       hv_inv_4 and the worked gate included.
   * - R4
     - high
     - Leakage from a transient depends on the previous vector, and
       counting the supplies alone puts sg13g2_inv_1 outside 1.35 of
       the kit's Liberty.
     - Leakage is a DC operating point per input vector with .nodeset
       on the outputs, and its power is V I summed over the supply and
       every input driver (irstack/characterise/leakage.py).
     - tests/test_hand_checks.py runs the same bench on the kit's
       sg13g2_inv_1, nand2_1 and nor2_1 at 1.2 V, and every vector lies
       within 1.35 of the kit's Liberty (0.88 to 0.97). signoff's arcs
       check compares three leakage states of every cell.
   * - R5
     - medium
     - Vectors that agree to 1e-4 swap order between netlists, so an
       exact leakage ranking passes or fails by chance.
     - Vectors within 10 % form a tie group in the leakage order test.
     - tests/test_leakage_order.py ranks the vectors of hv_nand2_1,
       hv_nor2_1 and the worked gate with a second deck of its own on
       the schematic netlists. The groups keep their order and the
       characteriser's worst vector falls in the top group.
   * - R6
     - high
     - 7 by 7 tables with plain bisection cost about 146 CPU minutes of
       ngspice, past the 60 minute CI budget on two cores.
     - 5 by 5 delay tables, with all 25 points of one side state in one
       ngspice run. The 4 by 4 constraint tables and their bisection
       come with the flip-flop.
     - The benchmark in doc/datasheet.rst, section 6, gives the CPU
       seconds per cell, arc kind and corner, and make check prints
       each step's wall time.
   * - R7
     - medium
     - With Wp/Wn near 2.6 the worked gate's three-high PMOS chains
       fold while their NMOS partners do not, and no common Euler trail
       exists.
     - The NMOS and PMOS of one input fold into the same number of
       fingers, each at least 0.30 um, and the search runs on the
       folded graphs.
     - Since the band cap of section 4, only drive folds, and the rule
       holds for it. tests/test_order.py builds the worked gate at
       drive 1 (one finger per input, 4 columns) and at drive 2 (two
       fingers per input, 8 columns) and finds a common trail with no
       break in both. tests/test_network.py checks equal finger counts
       at drive 4, and tests/test_fixtures.py keeps the worked gate's
       plan fixture equal to the build.
   * - R8
     - medium
     - Subtracting C V^2 on both edges gives negative internal energy,
       and stopping the integral at 98 % settle loses 26 % of it.
     - C_L V^2 is subtracted on output-rising edges only, and the
       integral runs until the output is within 0.1 % of its rail.
     - tests/test_hand_checks.py checks hv_inv_1's rise energy plus
       C_L V^2 against (C_L + C_Y) V^2 and the fall energy against a
       bound of a quarter of C_L V^2, and a second transient of its own.
       signoff's arcs check compares rise plus fall energy of every
       pin.
   * - R9
     - medium
     - Taps 40 um apart leave Activ 19.4 um from a tie against LU.a's
       20 um.
     - block/platform/tapcell.tcl sets the tap pitch from a reach of
       18 um, counting only a row's own ties (34.56 um in a row).
     - irstack.block.taps measures the routed aon_ctrl in make block and
       fails it past 18 um: the worst PMOS Activ is 8.58 um from an
       ntap and the worst NMOS Activ 8.00 um from a ptap. signoff's
       routed check runs the kit's deck, LU.a and LU.b included, on the
       block's GDS with no violation. tests/test_taps.py holds cases
       at 17.9 and 18.1 um.

2. Change of the band split
===========================

The balance bench measured Wp/Wn = 3.6, not 2.6 (doc/datasheet.rst,
section 3). On the plan's template, with a PMOS band of 1.69 um, a
two-high PMOS chain (2.16 um) folds, so hv_nor2_1 would take four gate
columns and its NMOS would grow to two fingers of 0.30 um per input.
The split between the bands was therefore moved: the PMOS band became
y = 2.46 to 4.62 um and NWell and pSD began at y = 1.84 um, with the
gap of 1.24 um kept.

A reviewer with no part in the change was given the issue's
requirements and the changed plan, built mock-ups of the five cells,
the worked gate and hv_inv_4, ran signoff's drc, abutment, lvs, lef,
original and pex checks on them, and reported the findings below. No
fault of high or medium severity was found.

.. list-table::
   :header-rows: 1

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - V1
     - low
     - The PMOS band of 2.16 um is exactly 2 x 1.08 um. With Wp =
       1.09 um, hv_nor2_1 takes 4 gate columns, the worked gate 8 and
       hv_inv_4 3; a 0.4 ns ramp in the bench moves Wp to 1.125 um.
     - Taken: the split moved 0.10 um further. The NMOS band is
       y = 0.42 to 1.12 um, the PMOS band y = 2.36 to 4.62 um, NWell
       and pSD begin at y = 1.74 um.
     - signoff drc and abutment in the sign-off run.
   * - V2
     - low
     - The extracted hv_inv_1 driving four extracted copies has tphl
       180.4 ps and tplh 173.4 ps at Wp = 1.08 um, a skew of 4 %; the
       extracted cell balances near Wp = 1.01 um.
     - Not taken: the unit widths are set before a layout exists, on
       the schematic.
     - The characterised Liberty shows the skew of the drawn cell:
       hv_inv_1 at typ_3p30V_25C, slew 0.3 ns and load 15 fF rises in
       227 ps and falls in 254 ps (doc/datasheet.rst, section 6).
   * - V3
     - low
     - The plan's figure of 2.6 for Wp/Wn does not hold for Wn =
       0.30 um (3.60), 0.60 um (3.37) or 1.0 um (about 3.45).
     - Taken: doc/datasheet.rst gives the measured ratio with its bench
       conditions.
     - tests/test_balance.py (the committed Wp equals a fresh bench run
       within 10 nm).
   * - V4
     - low
     - The change named the tap's NWell tie at y = 2.93 to 4.66 um, while
       the code derives its bottom from the NWell edge and NW.e1, giving
       y = 2.36 to 4.66 um on the final split.
     - Taken: the tie follows the rules, as doc/datasheet.rst section 2
       states.
     - signoff drc, abutment and lvs of hv_tap in the sign-off run.

The reviewer did not run a routed block, the cells the generator cannot
build yet, the slow corner, or the antenna and density rules.

3. Cases of the second review
=============================

A second review read the plan and the specification and reported three
cases without simulating them. Each held for the plan, which now
carries the fixes as R10 to R12. The table gives the project's answer.

.. list-table::
   :header-rows: 1

   * - id
     - case
     - shortest run that shows it
     - answer
   * - R10
     - One table of the slowest side-input state also serves the
       earliest arrival, so a hold path through a faster state is
       reported late (A to S of hv_fa_1, S rising, two stages against
       three).
     - The worked gate shows the same on its schematic netlist at
       typ_3p30V_25C, 20 fF and 0.2 ns ramps
       (tests/cases/side_states_hv_a21o1oi_1.sp, ngspice-45,
       2026-12-20). A to Y falls in 331 ps with B C = 1 0, 281 ps with
       1 1 and 393 ps with 0 1, and rises in 230, 229 and 263 ps. A
       single table of the slowest state makes the fastest arrival
       112 ps late.
     - The characteriser splits such arcs by ``when`` and timing sense.
       States share an arc only when every delay lies within 5 % of
       the group's first state, and each arc's table is the slowest of
       its states. tests/test_characterise.py runs the worked gate's
       three states of A on its schematic netlist and finds the B C =
       1 1 and 0 1 states in different arcs, each with its own table
       in the Liberty text. hv_fa_1 is not built yet.
   * - R11
     - The LEF has no antenna data and the library no antenna diode,
       so the router cannot compute an antenna ratio for an input.
     - Read from the landed LEF: no ANTENNA statement in any pin.
     - LEF part fixed. Each signal pin carries ANTENNAMODEL OXIDE1 with
       ANTENNAGATEAREA (inputs) and ANTENNADIFFAREA (outputs), measured
       from the layout. hv_inv_1's A is 0.621 um2, the hand
       calculation (0.30 + 1.08 um) x 0.45 um (tests/test_lef.py). The
       diode cell and the block's repair case are not built yet and
       are listed as brief:cell:hv_antenna and brief:case:antenna_repair.
   * - R12
     - No minimum pulse width for CLK or RESET_B, so a narrow gated
       clock or sequencer reset passes every setup, hold, recovery and
       removal check and still fails to update or clear the flip-flop.
     - None yet, because hv_dfrbp_1 is not built.
     - Not built yet. CLK high, CLK low and RESET_B low widths come with
       the flip-flop at both corners, in Liberty and as Verilog $width
       checks. Listed as brief:case:min_pulse_width.

4. Sizing and routing of every expression
=========================================

The plan's sections 5 and 6 changed so that every series-parallel
expression gets a cell. Series widening stops at the height of the
diffusion band, so a series chain alone never folds a device and no
device is drawn wider than its sized width. The order stage ranks the
orders that Metal1 alone can wire ahead of the others, and the router
uses Metal2 inside the cell where Metal1 cannot close a net, stated as
OBS in the LEF.

A reviewer with no part in the change was given the issue's
requirements and the changed sections, computed widths, orders and
routes with the project's code on the working tree, drew candidate
layouts with KLayout and ran ngspice on schematic netlists. The
findings and the project's answers are listed below.

.. list-table::
   :header-rows: 1

   * - id
     - severity
     - failing case
     - answer
     - covered by
   * - S1
     - high
     - The worked gate, now 4 columns, has two common trails without a
       break (B C A D and D A C B), and the router closed neither on
       Metal1 alone or with Metal2. Ranking only among the orders with
       the fewest breaks stops the build, while 9 orders with one
       break route on Metal1 alone.
     - Taken in part. The router now closes the worked gate on Metal1
       alone in the zero-break trail B C A D, with its PMOS contact
       columns held to part of the band, so no extra break is needed.
       The ranking stays among the orders with the fewest breaks (up to
       48 candidates). Where none of them wires on Metal1 alone, a
       Metal2 jumper is taken rather than a break, because a jumper
       costs no width and a break costs two tracks. The candidate with
       the fewest jumpers wins, and the earlier candidate on a tie.
     - hv_a21o1oi_1 in the sign-off run of CI; tests/test_route.py
       (the worked gate wires on Metal1) and tests/test_order.py (the
       ranking, with unequal jumper counts in both orders).
   * - S2
     - medium
     - R7's coverage (the worked gate folds A, B, C and D into 1, 2, 2
       and 2 fingers, 7 columns) no longer holds, and neither does the
       pending reason of hv_a21o1oi_1.
     - Taken. At drive 1 nothing folds: the worked gate has 4 columns,
       and at drive 2 every input takes 2 fingers and 8 columns. R7's
       rule of equal finger counts stands for drive.
     - tests/test_order.py runs the worked gate at drive 1 and 2;
       tests/test_sizing.py checks every cell and case.
   * - S3
     - medium
     - In-cell Metal2 can shadow a pin's Via1 landing: in an AOI22 with
       order C A B D, a horizontal Metal2 strip from x = 0.575 to
       3.745 um leaves pins A and B one landing each that clears it by
       Mn.b.
     - Taken. A pin's Via1 landing counts only where a Via1 with its
       Metal2 patch clears the cell's own Via1 and Metal2, and every pin
       is checked again once all nets are routed. Every pin of every
       case keeps at least two such landings. In hv_o31ai_1 and
       hv_o32ai_1 the jumper must cross Y and covers 2 of its 21 or 22
       landings. Jumpers are not forced to run vertically.
     - tests/test_route.py (a landing at 210 nm from Metal2 counts and
       one at 209 nm does not) and tests/test_layout_cases.py.
   * - S4
     - medium
     - The case set asks for a four-high stack and for at most three
       devices in series. The cost of the cap was stated only for a
       three-high PMOS chain, while a NOR4 rises 68 % slower capped
       than fully widened (20 fF, 0.2 ns ramp).
     - Taken. NAND4 and NOR4 are in the case set as the stated
       four-high exception, and doc/datasheet.rst, section 3, lists the
       cost for three and four in series in both networks at both
       corners.
     - The sizing study of doc/datasheet.rst, section 1.
   * - S5
     - low
     - LVS of the cases against netlists from the same build checks the
       generator against itself, so a duality fault would pass.
     - Taken. The cases' schematics are committed in tests/cases/spice,
       LVS reads them, and signoff/cases.toml pairs them with the build
       in a rebuilt check.
     - signoff lvs and rebuilt of signoff/cases.toml in CI.
   * - S6
     - low
     - Section 8 of the plan expects in-cell Metal2 in hv_dfrbp_1
       alone, while no order of AOI22 or OAI22 with at most one break
       routes on Metal1 alone.
     - Taken. Metal2 is expected wherever Metal1 cannot close a net,
       and the datasheet lists the jumpers of every case.
     - doc/datasheet.rst, section 8.
   * - S7
     - low
     - The greedy fallback changed without a mark, routing costs about
       0.2 s a candidate (OAI222 has 204 orders with one break), and
       "a series chain of k" was not defined.
     - Taken. A greedy order has no rivals and is kept as found. The
       order stage ranks at most 48 candidates, bounded by count, and
       the whole case set spends 5 to 8 s in it. k is the longest path
       from the output to the rail through the device, as
       doc/datasheet.rst, section 3, states.
     - tests/test_order.py (the count limit and the log line); the CI
       step times of doc/datasheet.rst, section 1.

5. Cases of the third review
============================

A third review read the changed parts of the plan (budgets, the block's
sign-off, the fast corner, ties, adder, antenna and leakage limits)
beside the signoff help pages, parts of the kit and the built project,
and timed one ngspice start. It reported R13 to R18. The rows below are
the project's answers so far; R15, R17 and R18 come with the issues that
build their parts.

.. list-table::
   :header-rows: 1

   * - id
     - severity
     - failing case
     - answer
     - covered by
   * - R13
     - high
     - Batching the trials of one search step for every grid point of a
       table saves at most the 0.12 s start of a 0.95 CPU s trial, while
       points searched together lose the neighbour's start, so a table
       costs 1.4 to 4 times more CPU.
     - Taken. Each search still starts from its neighbour's edge, one
       trial at a time. A trial starts from the DC operating point of
       the state its first edge needs (a .nodeset of every stage net)
       instead of the clock and clear edges that prepared it, and an
       ngspice breakpoint ends it once every stage net holds its final
       level after the last edge, once q or q_n has not crossed half
       the supply at its push-out limit, or once an output crosses
       where q must stay low. A run that ends with none of these and
       before its full length fails the characterisation. The trials
       of one table run one after another in one ngspice process in
       pipe mode, which reads the circuit and models once, and each
       trial is a transient of its own from its own operating point.
       The same grid point of independent tables does not share a run,
       because such a run lasts until its slowest trial decides.
     - tests/test_flop_characterise.py searches setup_rise at
       typ_3p30V_25C on tests/cases/flop_hv_dfrbp_1.spice and equals
       the full-length search of commit 48b96f9 to the ps and in its
       122 trials (tests/cases/constraint_search_typ.json). Tests of
       each breakpoint, of a trial that ends before q decides, of a
       search whose trials all pass or all fail, and of a session run
       against the same deck run alone. The characterisation benchmark
       of doc/datasheet.rst, section 6.
   * - R14
     - high
     - The fast corner, hv_fa_1, the ties, the library's sign-off at
       three corners and the flip-flop's constraints at their measured
       cost leave 164 s of a 2070 s budget for the block's sign-off.
     - Taken. The present library's budget is 2100 s on two cores, with
       the characterisation at 800 s, and make check prints the wall
       time of each step. The block's sign-off row is measured when it
       is built.
     - The CI runs pinned to two cores and on eight cores of
       doc/datasheet.rst, section 1, with the step times of section 11.
   * - R16
     - medium
     - aon_ctrl cleared every register through RESET_B and needed no
       constant, and its only arithmetic was +1 and an equality, so
       hilomap would insert no tie and the adder map no hv_fa_1, and the
       routed check would fail uses/hv_tiehi and uses/hv_tielo.
     - Taken. aon_ctrl gained a strapped 4-bit version output (0010,
       both constants), a scratch word without reset whose hv_dfrbp_1
       have RESET_B tied high, and a greater-or-equal compare of the
       timer against its target through a 9-bit subtractor whose
       difference is the output wake_offset. A subtractor whose sum bits
       went unused would leave extract_fa no full adder, so the
       difference is read by the main domain. The platform names
       hv_tiehi L_HI and hv_tielo L_LO for hilomap and maps every $fa
       bit onto hv_fa_1.
     - signoff's routed check of the library, items uses/hv_fa_1,
       uses/hv_tiehi and uses/hv_tielo, in the CI run of commit 7c5d1cb
       (doc/datasheet.rst, section 1); the routed block holds 8 hv_fa_1,
       9 hv_tiehi and 4 hv_tielo.
   * - R18
     - high
     - A leakage limit taken from the kit's 1.2 V cells at 25 C and held
       at 125 C misses by about 100 times on physics alone. From the
       committed Liberty, the HV cells' worst vector grows about 140
       times from typ_3p30V_25C to slow_3p00V_125C and the kit's about 6
       times from typ_1p20V_25C to slow_1p08V_125C.
     - Taken. The ratio bench runs the cell and the kit's cell of the
       nearest function at the same process and temperature, the kit
       cell at the kit's own supply of that process (1.20 V tt, 1.08 V
       ss, 1.32 V ff), at the corner's own temperature and at 125 C,
       and one spec row a logic cell holds the greater of the two
       ratios of their worst vectors at most 0.01 at every corner,
       fast_3p60V_m40C among them. The limit is not moved. Every row
       misses at 125 C (0.022 to 0.49), and each is a row of
       signoff/pending with its figures.
     - The spec rows leakage_hv_inv_1 to leakage_hv_dfrbp_1 of
       signoff/irstack_hv.toml (doc/leakage.rst, section 4), and
       tests/test_leakage_study.py, which holds the bench against the
       characterised worst vector and the kit's figures, the kit's
       flip-flop among them, against the kit's Liberty.

6. Repairs from a read of the landed code
=========================================

A read of what landed after commit 577eb60 (characterisation, flip-flop,
block and tests) found the faults below, each shown on commit 48b96f9 in
a copy, and a random draw of 30 one-line mutants of irstack/ (seed
20261220) left three gaps. The table gives each fault with the
project's answer.

.. list-table::
   :header-rows: 1

   * - id
     - severity
     - failing case
     - answer
     - covered by
   * - C1
     - high
     - Two tests restated signoff's checks: the flip-flop's constraints
       tried at their stated value and 30 % short with the same bench
       and search, and the Verilog limits within their tables. With
       every constraint table doubled in flop.entry, the flip-flop's
       test file still passed.
     - Both removed. Every other test file was read against signoff's
       list of checks, and no other test of the cells kind judges what
       signoff judges. The block's own judges (slack, tap distance and
       the RTL bugs of the testbench) stay until signoff's block kind
       runs on aon_ctrl, a row of signoff/pending.
     - test_entry_carries_each_table_as_searched and the fault
       constraint_tables_doubled of signoff/irstack_hv.toml.
   * - C2
     - high
     - The energy hand check added C_L V^2 to rise_power and compared
       the sum with (C_L + C_Y) V^2 within 25 %, so any rise_power from
       about -213 to +280 fJ passed, doubled, negated or swapped with
       fall_power included.
     - Removed. signoff's arcs check compares only the sum of each
       pin's rise and fall energy, so each edge is compared with a
       second transient, which fails on either edge doubled or halved
       and on the edges swapped.
     - test_edge_energy_against_second_transient and the fault
       energy_edges_swapped.
   * - C3
     - medium
     - The pending row of aon_ctrl said the block was not synthesised,
       placed or routed, while the routed check passed on it.
     - The row says what is unmet: signoff's block kind does not run on
       aon_ctrl, and the netlist simulation is zero-delay.
     - signoff/pending.
   * - C4
     - medium
     - The datasheet said every kind of figure had a hand check.
     - doc/datasheet.rst, section 7, gives each kind of figure with
       signoff's check and the project's own. The block's slack, which
       neither signoff nor a second figure checks yet, is a row of
       signoff/pending.
     - doc/datasheet.rst, section 7.
   * - C5
     - low
     - The README named neither the block nor the tools it needs.
     - The README says what make builds and lists Yosys, OpenROAD,
       OpenROAD-flow-scripts and GNU time.
     - README.md.
   * - C6
     - medium
     - The fallback netlist writer wrote that vlsirtools had generated
       its files.
     - Both writers put the same header, naming irstack.netlist, above
       the SpiceNetlister text, and each run's log line names the
       writer that ran.
     - test_header_is_the_same_from_either_writer and
       test_log_names_the_writer_that_ran of tests/test_netlist.py.
   * - C7
     - medium
     - The pool's cancel test slept 10 ms a job and counted the jobs
       started, so a main thread held up for 0.7 s let every job start
       and the test failed.
     - The jobs after the failure wait on the pool's second wait, which
       follows its cancels, so the count is decided by order.
     - test_pool_raises_failure_and_cancels_later_jobs and the fault
       pool_no_cancel.
   * - C8
     - medium
     - Three mutants passed every test: constraint_table returning
       None, the greedy split order taking max for min (7 broken slots
       become 13 on hv_dfrbp_1), and the clock pin's charge read at the
       wrong slews.
     - A constraint table from a stub bench with known edges in ns, the
       greedy order's slot and row breaks pinned, and the clock tables
       on made-up waveforms.
     - The faults constraint_table_lost, greedy_split_widest and
       clock_capacitance_slews.

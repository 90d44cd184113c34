==================================
irstack HV cell library datasheet
==================================

1. Library
==========

irstack holds 3.3 V thick-oxide logic cells for IHP SG13G2, built from
sg13_hv_nmos and sg13_hv_pmos at L = 0.45 um. Each cell is generated
from a pull-down expression in cells/cells.toml. The PMOS network is the
dual of the NMOS network, or its mirror in the full adder's self-dual
stages, both are sized by series depth and folded to their diffusion
bands, and the gates are ordered on a common Euler trail of the two
folded networks. The ties hold their output device's gate with a
diode-connected device of the other type. The supply is 3.3 V. Standby
leakage is the library's first figure, so the unit NMOS is the kit's
least HV width.

The figures below come from these runs.

.. list-table::
   :header-rows: 1

   * - run
     - what it made
   * - balance bench, commit 5cbac8d, 2026-12-19
     - unit widths (section 3), with
       ``python -m irstack.characterise.balance --out build/balance/result.toml``
   * - CI, commit fec08e9, 2026-12-19
     - areas (section 4), from ``make check`` on a clean clone, whose
       sign-off run ended SIGNOFF OPEN with liberty, arcs and routed open
       (262 s in all, 76 s of it sign-off)
   * - CI, commit 85cada8, 2026-12-20
     - antenna areas and the netlist writer's log lines (section 4),
       from ``make check`` on a clean clone with an empty HOME, whose
       sign-off run ended SIGNOFF OPEN with liberty, arcs and routed open
       (214 s in all, 52 s of it sign-off)
   * - CI, commit ed782d0, 2026-12-20
     - timing, power and leakage figures and the characterisation
       benchmark (section 6), from ``make check`` on a clean clone with
       an empty HOME, whose sign-off run ended SIGNOFF OPEN with only
       routed open (260 s in all, 24 s of it characterisation, 41 s
       sign-off)
   * - sizing study, the working tree of 2026-12-20 committed as
       7099bbe
     - the delay cost of the band cap (section 3), with
       ``python -m irstack.studies.sizing -j 4``
   * - CI, commit 7099bbe, 2026-12-20
     - hv_a21o1oi_1's figures (sections 4 and 6), the characterisation
       benchmark (section 6) and the case set (section 8), from
       ``make check`` on a clean clone with an empty HOME, whose
       sign-off run of the library ended SIGNOFF OPEN with only routed
       open and whose run of the case set passed drc, abutment, lvs,
       pex, lef, logic and rebuilt for every case (463 s in all, 89 s
       of it characterisation, 44 s the case set's build and 59 s its
       sign-off)
   * - ``make STEPS=alone characterise``, the working tree of 2026-12-20
       committed as 9c84df0
     - hv_dfrbp_1's figures and constraints and the benchmark with the
       flip-flop (sections 6 and 9); the committed Liberty is this run's,
       and the CI run of that commit rebuilt it within signoff's 1 %
   * - ``make STEPS=alone characterise liberty verilog block``, the
       working tree of 2026-12-20 committed as 7969c45
     - hv_inv_4's and hv_buf_2's figures (sections 4 and 6) and the
       block's figures (section 10); signoff's routed check of that
       block passed
   * - CI, commit b3d24ed, 2026-12-20
     - the block's figures of section 10 again, equal to the last digit,
       and the characterisation's CPU time (section 6), from
       ``make check`` on a clean clone with an empty HOME, whose
       sign-off run of the library ended SIGNOFF PASS (2557 s in all,
       686 s of it characterisation, 117 s the block and 775 s pytest)
   * - characterisation pinned to two cores, commit 7099bbe, 2026-12-20
     - the two-core wall time (section 6), with
       ``taskset -c 0,1 make STEPS=alone characterise JOBS=2`` in the
       same clone
   * - ``make STEPS=alone characterise liberty verilog``, commit
       13544cd, 2026-12-20
     - the committed Liberty and Verilog of commit c8a411d, with the
       cells' figures (section 6) and the flip-flop's constraints
       (section 9); signoff's arcs check passed 264 of 264 items on them
   * - CI pinned to two cores, commit a81baeb, 2026-12-20
     - the characterisation benchmark (section 6) and the two-core step
       times (section 11), from ``taskset -c 0,1 bash .ci/run`` on a
       clean clone with an empty HOME, whose sign-off run of the library
       ended SIGNOFF PASS and whose run of the case set passed every
       check it ran (1196 s in all)
   * - CI on eight cores, commit a81baeb, 2026-12-20
     - the eight-core step times (section 11), from ``bash .ci/run`` on
       a clean clone with an empty HOME, with the same sign-off verdicts
       and the block's slacks of section 10 (678 s in all)
   * - CI pinned to two cores, commit 6539b43, 2026-12-20
     - the sign-off's check times before the new cells (section 11),
       from ``taskset -c 0,1 bash .ci/run`` on a clean clone with an
       empty HOME, whose sign-off run of the library ended SIGNOFF PASS
       (1202 s in all)
   * - ``make STEPS=alone characterise liberty verilog``, the working
       tree of 2026-12-20 committed as 26b7be9
     - the committed Liberty and Verilog of commit f5be0e3, with
       hv_fa_1, hv_tiehi and hv_tielo, and the CPU time of one run a
       slew against one run an edge (section 6)
   * - CI pinned to two cores, commit 7c5d1cb, 2026-12-20
     - the new cells' figures and the benchmark (sections 4 and 6), the
       block's figures (section 10) and the two-core step times
       (section 11), from ``taskset -c 0,1 bash .ci/run`` on a clean
       clone with an empty HOME, whose sign-off run of the library ended
       SIGNOFF PASS with spec, arcs and routed passing every item and
       whose run of the case set passed every check it ran (1913 s in
       all)
   * - CI pinned to two cores, commit 532797f, 2026-12-20
     - hv_dfrbp_1's new area, figures and constraints after the series
       order search (sections 4, 6 and 9), the cells' figures and the
       benchmark (section 6), the case set (section 8), the block's
       figures (section 10) and the two-core step times (section 11),
       from ``taskset -c 0,1 bash .ci/run`` on a clean clone with an
       empty HOME, whose sign-off run of the library ended SIGNOFF PASS
       and whose run of the case set passed every check it ran (1911 s
       in all)
   * - ``make studies``, commit 532797f, 2026-12-20
     - the ordering study (doc/ordering.rst)
   * - ``make studies``, commit 3baf63a, 2026-12-21
     - the leakage study (doc/leakage.rst)
   * - CI pinned to two cores, commit d44eb23, 2026-12-21
     - the fast corner's figures and constraints, the benchmark at three
       corners (sections 6 and 9) and the two-core step times (section
       11), from ``taskset -c 0,1 bash .ci/run`` on a clean clone with an
       empty HOME, whose sign-off run of the library ended SIGNOFF OPEN
       with only the leakage spec rows open and whose run of the case set
       passed every check it ran (2599 s in all)
   * - ``signoff run signoff/irstack_hv.toml``, the working tree of
       2026-12-20 committed as 3baf63a
     - the spec rows of leakage against the kit's cells (doc/leakage.rst,
       section 4), ended SIGNOFF OPEN with only spec open

2. Template
===========

Every cell is drawn on the template below. irstack/layout/template.py
reads the kit's rule values at run time and derives each value from the
rules named in the table, or sets it as a design value within their
bound. signoff's drc check, with every cell alone in one unflipped row
between taps, and its abutment check, with every pair in every flip,
held them in the sign-off run of section 1.

.. list-table::
   :header-rows: 1

   * - item
     - value
     - rule it serves
   * - site
     - HvCoreSite, CLASS CORE, 0.48 um wide
     -
   * - height
     - 5.04 um, 12 tracks of 0.42 um
     -
   * - routing grid
     - x tracks at 0.24 + 0.48 i um, y tracks at 0.21 + 0.42 j um
     - pins hold two Via1 landings on it
   * - rails
     - Metal1, 0.44 um wide, centred on y = 0 (VSS) and y = 5.04 um (VDD)
     -
   * - ThickGateOx
     - the whole cell outline
     - TGO.a, TGO.c
   * - gate length
     - 0.45 um
     - the greater of Gat.a3 and Gat.a4
   * - NMOS band
     - Activ between y = 0.42 and 1.12 um, the top 1.24 um below the
       PMOS band
     - Act.b across flipped rows, NW.d1 plus NW.c1 for the gap
   * - PMOS band
     - Activ between y = 2.36 and 4.62 um, 0.42 um below the top edge
     - pSD.i1 at the top edge
   * - NWell
     - from 0.62 um above the NMOS band (y = 1.74 um) to 0.24 um past the
       VDD edge (y = 5.28 um)
     - NW.d1, and NW.c1 with the cell alone in a row
   * - pSD
     - y = 1.74 um to the top edge, except around the NWell tie of hv_tap
     - pSD.i1, pSD.j1
   * - gate pitch
     - 0.96 um, gates on every other x track
     -
   * - side margins
     - Activ 0.105 um, GatPoly 0.09 um, Metal1 0.09 um
     - half of Act.b, Gat.b and M1.b, rounded up
   * - tie insets of hv_tap
     - 0.62 um inside the NWell edge, 0.27 um inside the outline
     - NW.e1, TGO.a

The PMOS band is 2.26 um high, so a two-high chain of unit PMOS
(2 x 1.08 um) fits in one finger with 0.10 um to spare. The NMOS band is
0.70 um high, which holds every NMOS of the present cells unfolded. Each
device's Activ is aligned to the rail side of its band, and a row-end
contact is placed as the kit's nmosHV and pmosHV PCells place it.
tests/test_layout_pcell.py compares a one-device stack with both PCells
on Activ, GatPoly and Cont at every finger width the cells and the test
cases draw (NMOS 0.30, 0.60 um, PMOS 0.30, 1.08, 1.62, 2.16 um), at the
kit's least width and at each band's full height (0.70 and 2.26 um).

hv_tap carries the library's only well ties. Its NWell tie is N+ Activ
of 0.68 by 2.30 um (x = 0.62 to 1.30 um, y = 2.36 to 4.66 um), drawn
directly because the kit's ntap1 PCell adds nBuLay, whose NBL.b space
fails between the taps of neighbouring rows. Its substrate tie is the
kit's ptap1 PCell (w = 1.38 um, l = 0.52 um). Both ties keep 0.62 um
(NW.e1) and 0.27 um (TGO.a) inside the tap's outer edges, so hv_tap can
end a row.

3. Unit widths
==============

The unit NMOS width is the kit's least HV width. The unit PMOS width
gives equal rise and fall delay of hv_inv_1 driving four copies of
itself, with straight-ramp inputs of 0.2 ns (20 % to 80 %), at the
typical corner (tt, 3.3 V, 25 C) on the schematic netlist. The bench
bisects on the 10 nm grid between 0.30 and 1.50 um.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - Wn
     - 0.30 um
   * - Wp
     - 1.08 um
   * - Wp / Wn
     - 3.60
   * - tphl at Wp
     - 176.6 ps
   * - tplh at Wp
     - 176.8 ps
   * - ngspice runs
     - 9
   * - CPU time
     - 15.9 s

The ratio is higher than the 2.6 that the plan expected.

A device in a series chain of k is k times the unit width, where k is
the longest path from the output to the rail through the device, but
never wider than its diffusion band (0.70 um NMOS, 2.26 um PMOS). The
sized width is that capped width times the stage's drive. A series chain
alone never folds a device. Only drive folds, into the same number of
fingers for the NMOS and PMOS of one input, each finger the sized width
divided by the count and rounded down to 10 nm, so no device is drawn
wider than its sized width and no finger is narrower than 0.30 um.

The cap costs delay in chains of three and four. The cost is listed
below, from the sizing study of section 1. It compares the slowest
input's edge through the capped chain with the same chain widened in
full (one finger on the schematic netlist), at slew 0.3 ns and load
15 fF.

.. list-table::
   :header-rows: 1

   * - stack
     - edge
     - capped width (um)
     - full width (um)
     - typ_3p30V_25C (ps)
     - slow_3p00V_125C (ps)
   * - NAND3
     - fall
     - 0.70
     - 0.90
     - 249 against 207 (+21 %)
     - 369 against 307 (+20 %)
   * - NAND4
     - fall
     - 0.70
     - 1.20
     - 298 against 197 (+51 %)
     - 482 against 327 (+48 %)
   * - NOR3
     - rise
     - 2.26
     - 3.24
     - 298 against 250 (+20 %)
     - 447 against 371 (+20 %)
   * - NOR4
     - rise
     - 2.26
     - 4.32
     - 413 against 313 (+32 %)
     - 627 against 466 (+35 %)

In return, a three-input NAND or NOR of drive 1 takes 7 tracks instead
of 13, and no NMOS is widened beyond its sized width, so the standby
leakage of a NOR3's NMOS is that of three 0.30 um devices rather than
three pairs of them. A designer who needs the speed uses drive 2.

4. Cells
========

The table lists the cells signed off so far. Areas are the sign-off
run's CELL.area_um2 figures; transistor counts are the fingers drawn.

.. list-table::
   :header-rows: 1

   * - cell
     - function
     - width (um)
     - area (um2)
     - transistors
     - devices (W in um)
   * - hv_inv_1
     - Y = !A
     - 1.44
     - 7.2576
     - 2
     - N 0.30, P 1.08
   * - hv_inv_4
     - Y = !A
     - 2.40
     - 12.096
     - 4
     - N 1.20 and P 4.32, each in two fingers
   * - hv_buf_2
     - X = A
     - 2.40
     - 12.096
     - 4
     - N 0.30 and P 1.08 into N 0.60 and P 2.16
   * - hv_nand2_1
     - Y = !(A & B)
     - 2.40
     - 12.096
     - 4
     - N 0.60 + 0.60 in series, P 1.08 each
   * - hv_nor2_1
     - Y = !(A | B)
     - 2.40
     - 12.096
     - 4
     - N 0.30 each, P 2.16 + 2.16 in series
   * - hv_a21o1oi_1
     - Y = !(D | A & (B | C))
     - 4.32
     - 21.7728
     - 8
     - N 0.60 (A, B, C) and 0.30 (D), P 2.16 (A) and 2.26 (B, C, D)
   * - hv_dfrbp_1
     - Q, Q_N on rising CLK, RESET_B low clears
     - 16.80
     - 84.672
     - 28
     - unit devices in the transmission gates and inverters, N 0.60
       and P 1.08 in the two NANDs
   * - hv_fa_1
     - S = A ^ B ^ CI, CO = A & B | CI & (A | B)
     - 15.84
     - 79.8336
     - 28
     - mirror carry and sum stages with N 0.60 and P 2.16 in two-high
       stacks and N 0.70 and P 2.26 in the sum stage's three-high
       stacks, output inverters of N 0.30 and P 1.08
   * - hv_tiehi
     - L_HI = 1
     - 1.44
     - 7.2576
     - 2
     - P 1.08 to VDD, its gate held by a diode-connected N 0.30
   * - hv_tielo
     - L_LO = 0
     - 1.44
     - 7.2576
     - 2
     - N 0.30 to VSS, its gate held by a diode-connected P 1.08
   * - hv_tap
     - NWell and substrate ties
     - 1.92
     - 9.6768
     - 0
     -
   * - hv_fill_1
     - none
     - 0.48
     - 2.4192
     - 0
     -

The pins of the logic cells are listed below. Every signal pin is the
whole Metal1 of its net and holds at least two Via1 landings on the
routing grid.

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - cells
   * - A, B
     - input
     - hv_inv_1, hv_inv_4 and hv_buf_2 (A), hv_nand2_1, hv_nor2_1,
       hv_a21o1oi_1
   * - C, D
     - input
     - hv_a21o1oi_1 (hv_dfrbp_1 has D)
   * - A, B, CI
     - input
     - hv_fa_1
   * - S, CO
     - output
     - hv_fa_1
   * - L_HI, L_LO
     - output, constant
     - hv_tiehi, hv_tielo
   * - CLK, RESET_B
     - input, clock and active-low clear
     - hv_dfrbp_1
   * - Q, Q_N
     - output
     - hv_dfrbp_1
   * - X
     - output
     - hv_buf_2
   * - Y
     - output
     - hv_inv_1, hv_inv_4, hv_nand2_1, hv_nor2_1, hv_a21o1oi_1
   * - VDD, VSS
     - supply, Metal1 rails
     - every cell

Each signal pin carries its antenna data in the kit's form: an input
has ANTENNAMODEL OXIDE1 with ANTENNAGATEAREA, the GatPoly over Activ
that its net reaches, and an output has ANTENNADIFFAREA, the contacted
source and drain Activ of its net. Both are measured from the GDS by the
LEF writer and cut to four decimals. The areas in um2 are listed below,
from the LEF of the CI runs of section 1 (hv_a21o1oi_1 from that of
commit 7099bbe, hv_inv_4 and hv_buf_2 from the block's run). The Y
diffusion area of hv_buf_2 is that of its output X. hv_inv_1's gate area is the hand calculation (0.30 +
1.08 um) x 0.45 um. The gate areas of hv_a21o1oi_1's C and D are 1.287
and 1.152 um2.

.. list-table::
   :header-rows: 1

   * - cell
     - A gate area
     - B gate area
     - Y diffusion area
   * - hv_inv_1
     - 0.621
     -
     - 0.4692
   * - hv_inv_4
     - 2.484
     -
     - 1.4076
   * - hv_buf_2
     - 0.621
     -
     - 0.9384
   * - hv_nand2_1
     - 0.756
     - 0.756
     - 0.7548
   * - hv_nor2_1
     - 1.107
     - 1.107
     - 0.8874
   * - hv_a21o1oi_1
     - 1.242
     - 1.287
     - 1.0534
   * - hv_fa_1
     - 5.058
     - 5.058
     - 0.4692 (S and CO)
   * - hv_tiehi
     -
     -
     - 0.3672 (L_HI)
   * - hv_tielo
     -
     -
     - 0.102 (L_LO)

hv_fa_1's CI has a gate area of 3.816 um2. The kit has cells of the same
functions for the ties only. It has no full adder, so hv_fa_1 is set
below beside sg13g2_xor2_1 and sg13g2_a21oi_1 together, which hold less
logic than a full adder (one exclusive-or and no majority).

.. list-table::
   :header-rows: 1

   * - cell
     - area (um2)
     - kit cells at 1.2 V
     - kit area (um2)
     - ratio
   * - hv_tiehi
     - 7.2576
     - sg13g2_tiehi
     - 7.2576
     - 1.00
   * - hv_tielo
     - 7.2576
     - sg13g2_tielo
     - 7.2576
     - 1.00
   * - hv_fa_1
     - 79.8336
     - sg13g2_xor2_1 and sg13g2_a21oi_1
     - 23.5872
     - 3.38

hv_fa_1 is 33 tracks wide. Its order search reached its limit of 200000
expansions and the greedy order took two diffusion breaks, and seven
Metal2 jumpers join its inputs across the stages. Every Metal1 piece of
a pin carries the pin's label, so the LEF pin holds each piece that a
jumper joins.

The netlist stage logs the writer of every netlist. In the CI run of
section 1 it logged ``netlists: hdl21`` and, for each cell,
``irstack.netlist.hdl: wrote build/spice/CELL.spice with hdl21 7.0.0 and
ihp-hdl21 7.0.0``, and signoff's rebuilt check found those netlists
equal to cells/spice.

5. Recipes
==========

A recipe names its pins, and the generator names the series nodes of a
network n1, n2 and so on in the NMOS row and p1, p2 and so on in the
PMOS row. SPICE folds case, so the recipe check compares names without
case and refuses the pin and stage-output names below, each with an
error that names the cell and the key.

.. list-table::
   :header-rows: 1

   * - refused
     - because
   * - VDD, VSS, GND in any case
     - supplies, and ngspice takes gnd as node 0
   * - n or p followed by digits, in any case
     - the form of the generator's series nodes
   * - two names that differ only in case
     - SPICE merges them
   * - a name that is not an identifier
     - netlists and Verilog need identifiers

A stage may take ``pullup = "mirror"``, which copies the pull-down's
series and parallel structure in PMOS instead of taking its dual. That
network conducts where the pull-down conducts on the inverted inputs, so
it is the complement of the pull-down only for a self-dual function
(f(!x) = !f(x) for every input vector x). The recipe check proves this
over every vector and refuses the key otherwise, with the cell and the
key named. Both stages of hv_fa_1 are self-dual. A tie is a cell of kind
``tie`` with an output and a level. Its output device (PMOS to VDD for
level 1, NMOS to VSS for level 0) has its gate on an internal net that a
diode-connected device of the other type holds near the other rail, so
no gate oxide is tied to a rail.

Each kind of cell accepts only its own keys. ``sites`` is a fill cell's
width in sites and ``drive`` a stage's drive, both whole numbers of at
least 1. ``arrival`` is a list of the cell's inputs, each once. The
layout stage draws every cell in a KLayout run with a temporary folder
of its own, because the kit's PCell loader writes fixed file names
there, and every line it prints starts with the cell's name.

6. Timing and power
===================

irstack/characterise simulates the netlist that ``signoff extract``
writes for each cell (build/extracted/CELL.spice, devices with
capacitances to every net) with ngspice and the kit's cornerMOShv.lib at
the corner's section, temperature and supply. The Liberty view has one
file per corner, lib/irstack_hv_CORNER.lib, in ns, pF, pJ and pW. Its
thresholds are those of the kit's Liberty, so the tables compare with
the kit's cells directly. The settings are listed below.

.. list-table::
   :header-rows: 1

   * - item
     - value
   * - corners
     - typ_3p30V_25C (tt, 3.30 V, 25 C) and slow_3p00V_125C (ss, 3.00 V,
       125 C) from the locked limits, and fast_3p60V_m40C (ff, 3.60 V,
       -40 C), the block's hold corner, from signoff/irstack_hv.toml
   * - input slews (index_1)
     - 0.03, 0.1, 0.3, 0.8 and 2.0 ns from 20 % to 80 %, as straight
       ramps over the whole swing
   * - loads (index_2)
     - 1, 5, 15, 40 and 100 fF times the drive of the output stage
   * - delay and slew
     - 50 % to 50 %, and 20 % to 80 % of the output
   * - internal energy
     - supply energy of an edge, integrated from the start of the input
       ramp until the output is within 0.1 % of its rail, less the
       quiescent power over that time, less C_L V^2 on output-rising
       edges only
   * - pin capacitance
     - charge from the input driver over the swing, at slew 0.3 ns and
       load 15 fF, the greatest over the pin's side states
   * - leakage
     - DC operating point of every input vector, with .nodeset on the
       outputs at their logic levels, summing V I over the supply and
       every input driver; cell_leakage_power is the greatest vector
   * - tie leakage
     - a tie has no path between the rails, and its operating point
       gives a few aW of either sign; it must lie within 1 fW and is
       written as 0.001 pW

In a cell of more than one stage (hv_buf_2, hv_fa_1), the output can
settle before a slow input ramp ends, so the first stage's energy after
that point is not counted and the tables are low at the slowest slews.

A falling output can have negative internal energy at fast input
slews. The input's edge couples through the gate-drain capacitance and
lifts the output above VDD, and the charge it returns through the PMOS
flows back into the supply. The input driver pays for that charge, so it
is not the cell's energy. The sum of the rise and fall energy is
positive at every grid point.

An arc whose side-input states give different delays is split by
``when`` and timing sense. States of one sense share an arc when every
delay entry of each lies within 5 % of the group's first state, and each
arc's tables are the slowest of its states entry by entry. Each input of
the inverters, buffers and two-input gates has one side state per arc,
so their arcs carry no ``when``.

Each ngspice run is one input edge, rising or falling, of one side
state at one input slew, with the five loads as separate instances, each
with its own supply. The run starts from the DC operating point before
the edge. An ngspice breakpoint ends it once its ramp has ended and
every output lies within 0.05 % of its rail, half the band in which the
energy integral ends. A run that reaches 30 ns after its ramp first, or
an output that never comes within 0.1 % of its rail, stops the
characterisation with the cell, arc, edge, slew and load named. Before
commit 26b7be9 one run held all five slews and lasted as long as the
slowest ramp's outputs took to settle. One run a slew took the typical
corner from 1130 to 749 CPU s in six-worker runs of the working tree
(hv_fa_1 from 694 to 407 s). Compared run for run, no table entry of
hv_fa_1 A to S when B&CI moved by more than 0.72 %, and no delay or slew
of hv_a21o1oi_1 A to Y when B&C&!D by more than 0.23 %. A
worker pool runs one single-threaded ngspice per worker, and two runs
with different worker counts give the same Liberty text.

Starting each edge from its DC operating point sets the charge of a
node inside a series chain as a long-held input leaves it. Up to commit
48b96f9 one run held both edges, and the falling input edge came 30 ns
after the rising one, which set that charge. The
rising delays of the cells with PMOS in series moved by up to 3 %
(hv_nor2_1 B to Y by 1.6 %, hv_a21o1oi_1 by up to 3 %), and the
committed views were updated with that change.

The Verilog models take their path delays from the typical Liberty. Each
is the cell_rise or cell_fall entry at slew 0.3 ns and load 15 fF (the
third index of each table), and a split arc becomes an ``if`` path with
an ``ifnone`` path that takes the slowest of its groups. Icarus Verilog
applies them with ``-gspecify``.

The figures of each logic cell in the committed Liberty are listed
below. The typical and slow figures come from the characterisation run
of the working tree committed as 532797f, whose hv_dfrbp_1 is 35 tracks
wide, and the CI runs of that commit and of commit d44eb23 pinned to
two cores gave the same figures to the last digit. The fast corner's
come from the characterisation run of the working tree committed as
9f404d5, and the CI run of commit d44eb23 gave the same. The loads scale with drive, so
the delay column's third load point is 60 fF for hv_inv_4 and 30 fF for
hv_buf_2. hv_dfrbp_1's delay is CLK to Q, and hv_fa_1's is A to CO when
!B&CI. The pin capacitance is the greatest of the cell's inputs, and the
delay is that of the first input's arc at slew 0.3 ns and load 15 fF.
The ties have no pin capacitance or delay, and their leakage is the
bound of 0.001 pW.

.. list-table::
   :header-rows: 1

   * - cell
     - corner
     - area (um2)
     - greatest pin C (fF)
     - first arc rise / fall at slew 0.3 ns and load 15 fF (ps)
     - worst leakage (pW)
     - mean leakage (pW)
   * - hv_inv_1
     - typ_3p30V_25C
     - 7.2576
     - 3.09
     - 227 / 254
     - 0.428
     - 0.29
   * - hv_nand2_1
     - typ_3p30V_25C
     - 12.0960
     - 3.75
     - 238 / 225
     - 0.855
     - 0.33
   * - hv_nor2_1
     - typ_3p30V_25C
     - 12.0960
     - 4.58
     - 219 / 274
     - 0.763
     - 0.491
   * - hv_inv_4
     - typ_3p30V_25C
     - 12.0960
     - 10.11
     - 227 / 264
     - 1.52
     - 0.998
   * - hv_buf_2
     - typ_3p30V_25C
     - 12.0960
     - 3.32
     - 308 / 350
     - 0.916
     - 0.792
   * - hv_a21o1oi_1
     - typ_3p30V_25C
     - 21.7728
     - 5.44
     - 237 / 309
     - 0.795
     - 0.609
   * - hv_dfrbp_1
     - typ_3p30V_25C
     - 84.6720
     - 9.13
     - 729 / 740
     - 4.13
     - 3.12
   * - hv_fa_1
     - typ_3p30V_25C
     - 79.8336
     - 22.07
     - 421 / 486
     - 3.02
     - 2.31
   * - hv_inv_1
     - slow_3p00V_125C
     - 7.2576
     - 2.99
     - 299 / 339
     - 61.7
     - 37.6
   * - hv_nand2_1
     - slow_3p00V_125C
     - 12.0960
     - 3.61
     - 313 / 315
     - 123
     - 39.7
   * - hv_nor2_1
     - slow_3p00V_125C
     - 12.0960
     - 4.41
     - 296 / 367
     - 165
     - 94.9
   * - hv_inv_4
     - slow_3p00V_125C
     - 12.0960
     - 9.69
     - 295 / 350
     - 228
     - 131
   * - hv_buf_2
     - slow_3p00V_125C
     - 12.0960
     - 3.22
     - 435 / 485
     - 128
     - 104
   * - hv_a21o1oi_1
     - slow_3p00V_125C
     - 21.7728
     - 5.21
     - 336 / 443
     - 330
     - 115
   * - hv_dfrbp_1
     - slow_3p00V_125C
     - 84.6720
     - 8.99
     - 1073 / 1092
     - 574
     - 434
   * - hv_fa_1
     - slow_3p00V_125C
     - 79.8336
     - 21.24
     - 635 / 698
     - 609
     - 394
   * - hv_inv_1
     - fast_3p60V_m40C
     - 7.2576
     - 3.21
     - 180 / 203
     - 2.13
     - 1.07
   * - hv_nand2_1
     - fast_3p60V_m40C
     - 12.0960
     - 3.91
     - 191 / 171
     - 4.25
     - 1.08
   * - hv_nor2_1
     - fast_3p60V_m40C
     - 12.0960
     - 4.79
     - 168 / 221
     - 4.24
     - 2.22
   * - hv_inv_4
     - fast_3p60V_m40C
     - 12.0960
     - 10.61
     - 181 / 215
     - 8.48
     - 4.26
   * - hv_buf_2
     - fast_3p60V_m40C
     - 12.0960
     - 3.45
     - 234 / 274
     - 4.26
     - 3.2
   * - hv_a21o1oi_1
     - fast_3p60V_m40C
     - 21.7728
     - 5.70
     - 175 / 243
     - 4.43
     - 2.36
   * - hv_dfrbp_1
     - fast_3p60V_m40C
     - 84.6720
     - 9.34
     - 538 / 546
     - 19.2
     - 13.9
   * - hv_fa_1
     - fast_3p60V_m40C
     - 79.8336
     - 23.07
     - 307 / 369
     - 14
     - 8.42

For comparison, the kit's 1.2 V Liberty at its typical corner gives
sg13g2_inv_1 an area of 5.4432 um2 and a cell_leakage_power of 63 pW,
the mean of its two vectors. hv_inv_1 is 33 % larger and its mean
leakage at typ_3p30V_25C is about 200 times lower. Note that the kit's
cell_leakage_power is the mean of its vectors and irstack's is the
worst.

hv_a21o1oi_1's first arc is A to Y when !B&C&!D, the slowest of the
three side states of A. Its arcs from A and D are split by ``when``.
In the committed typical Liberty, A to Y falls in 309, 280 and 245 ps at
the point above with B C = 0 1, 1 0 and 1 1, so each state keeps its own
table.

``make characterise`` prints the CPU seconds of each cell, arc kind and
corner. They are listed below from the CI run of commit d44eb23 pinned
to two cores, with two workers. A delay run carries the energy and pin
charge too, and the flip-flop's constraint runs are its setup, hold,
recovery, removal and pulse-width searches. The library took 826 CPU
seconds at typ_3p30V_25C, 1058 at slow_3p00V_125C and 691 at
fast_3p60V_m40C, hv_fa_1 1395 of the 2574, and the characterisation
step took 1328 s of wall time, 968 s of it at the two locked corners.
That is within the 1400 s that the plan gives the complete library at
three corners, and the two locked corners alone are over the present
library's budget of 800 s (a row of signoff/pending). The same step
took 913 s at two corners in the CI run of commit 532797f, on a machine
that ran the block and the case set 20 to 26 % faster than in the run of
d44eb23, so the two runs' CPU times differ by more than their cells
do. At the plan's third review, the two-core CI
run of commit 48b96f9 took 1959 s for this step with seven logic cells.
The cuts are those of this section and of section 9: one edge and one
slew a run from its DC state, ending once the outputs have settled,
flip-flop trials that end once their outcome is fixed, and the trials
of a table in one ngspice process.

.. list-table::
   :header-rows: 1

   * - cell
     - corner
     - delay runs (CPU s)
     - constraint runs (CPU s)
     - leakage run (CPU s)
   * - hv_inv_1
     - typ_3p30V_25C
     - 2.2
     -
     - 0.1
   * - hv_inv_4
     - typ_3p30V_25C
     - 3.8
     -
     - 0.1
   * - hv_buf_2
     - typ_3p30V_25C
     - 3.4
     -
     - 0.1
   * - hv_nand2_1
     - typ_3p30V_25C
     - 6.1
     -
     - 0.1
   * - hv_nor2_1
     - typ_3p30V_25C
     - 6.6
     -
     - 0.1
   * - hv_a21o1oi_1
     - typ_3p30V_25C
     - 57.6
     -
     - 0.6
   * - hv_fa_1
     - typ_3p30V_25C
     - 439.0
     -
     - 1.3
   * - hv_dfrbp_1
     - typ_3p30V_25C
     - 121.8
     - 181.4
     - 1.1
   * - hv_tiehi
     - typ_3p30V_25C
     -
     -
     - 0.1
   * - hv_tielo
     - typ_3p30V_25C
     -
     -
     - 0.1
   * - hv_inv_1
     - slow_3p00V_125C
     - 2.7
     -
     - 0.1
   * - hv_inv_4
     - slow_3p00V_125C
     - 4.2
     -
     - 0.1
   * - hv_buf_2
     - slow_3p00V_125C
     - 5.0
     -
     - 0.1
   * - hv_nand2_1
     - slow_3p00V_125C
     - 9.4
     -
     - 0.1
   * - hv_nor2_1
     - slow_3p00V_125C
     - 8.3
     -
     - 0.1
   * - hv_a21o1oi_1
     - slow_3p00V_125C
     - 79.9
     -
     - 0.5
   * - hv_fa_1
     - slow_3p00V_125C
     - 609.5
     -
     - 1.2
   * - hv_dfrbp_1
     - slow_3p00V_125C
     - 138.7
     - 196.2
     - 1.2
   * - hv_tiehi
     - slow_3p00V_125C
     -
     -
     - 0.1
   * - hv_tielo
     - slow_3p00V_125C
     -
     -
     - 0.1
   * - hv_inv_1
     - fast_3p60V_m40C
     - 2.0
     -
     - 0.1
   * - hv_inv_4
     - fast_3p60V_m40C
     - 3.4
     -
     - 0.1
   * - hv_buf_2
     - fast_3p60V_m40C
     - 2.5
     -
     - 0.1
   * - hv_nand2_1
     - fast_3p60V_m40C
     - 6.9
     -
     - 0.1
   * - hv_nor2_1
     - fast_3p60V_m40C
     - 7.0
     -
     - 0.1
   * - hv_a21o1oi_1
     - fast_3p60V_m40C
     - 50.7
     -
     - 0.6
   * - hv_fa_1
     - fast_3p60V_m40C
     - 342.1
     -
     - 1.4
   * - hv_dfrbp_1
     - fast_3p60V_m40C
     - 110.7
     - 161.7
     - 1.4
   * - hv_tiehi
     - fast_3p60V_m40C
     -
     -
     - 0.1
   * - hv_tielo
     - fast_3p60V_m40C
     -
     -
     - 0.1

7. Checks of the reported figures
=================================

signoff's arcs check simulates most characterised figures again on the
extracted netlists. It compares delays and slews within 5 % or 2 ps,
pin capacitance, three leakage states and each pin's rise plus fall
energy within a factor of 1.35, and tries each constraint and pulse
width at its stated value and 30 % short of it. What it does not judge
is checked here by a hand calculation or a second simulation, and a few
figures that it does judge are checked as well. The table below gives
each kind of reported figure with signoff's check and the project's
own.

.. list-table::
   :header-rows: 1

   * - figure
     - signoff
     - own check (tests/)
   * - delay
     - arcs, fresh ngspice runs at one grid point and any sharp bend,
       the slowest side state of each when
     - hv_inv_1 fall and rise delay against 0.69 R C
       (test_hand_checks.py), and hv_fa_1's fastest state of A to S
       held in its own arc (test_characterise.py)
   * - output slew
     - arcs, as delay
     - none
   * - pin capacitance
     - arcs, charge over swing
     - hv_inv_1 pin A against the input charge of a second transient,
       and against the gate area (a listed miss)
   * - energy
     - arcs, the sum of rise and fall energy of each pin, so a swapped
       or one-sided edge passes it
     - hv_inv_1 rise and fall energy, each against a second transient
       (test_edge_energy_against_second_transient)
   * - leakage
     - arcs, three states
     - the order of every vector against a second bench
       (test_leakage_order.py), and the leakage bench on the kit's
       1.2 V cells against the kit's Liberty
   * - leakage at 125 C (doc/leakage.rst)
     - not simulated at tt and 125 C
     - every vector of hv_nand2_1, hv_nor2_1 and hv_a21o1oi_1 within
       2 % of a second bench at hot_3p30V_125C (test_leakage_order.py),
       and hv_inv_1's worst vector against the hot study's own operating
       point within 1 % (test_hot_leakage.py)
   * - leakage over the kit cell's (spec rows leakage_*)
     - spec, the project's ratio bench as printed, at every corner and
       at 125 C
     - the bench on hv_inv_1 against the characterised worst vector and
       the kit's Liberty, and the kit flip-flop's written states against
       the kit's Liberty (test_leakage_study.py)
   * - tie leakage
     - not simulated, a tie has no arc
     - the 1 fW bound, with cases just inside and past it
       (test_characterise.py)
   * - tie level after power-up
     - spec rows tiehi_level and tielo_level of the tie bench, at both
       corners
     - the bench on stand-in dividers just inside and past 10 % of VDD
       (test_tie_bench.py)
   * - setup, hold, recovery and removal
     - arcs, works at the stated value and fails 30 % short
     - one setup table of hv_dfrbp_1 against a search run to full
       length, and the table builder on a stub bench with a known edge
       (test_flop_characterise.py)
   * - pulse widths
     - arcs, as constraints
     - none
   * - clock pin capacitance and clock energy
     - arcs, as pin capacitance and energy
     - the clock tables on made-up waveforms
       (test_flop_characterise.py)
   * - Verilog specify delays
     - liberty, each within its tables' range
     - the entry at the grid point that each delay names
       (test_verilog.py)
   * - LEF antenna areas
     - not judged by the cells kind
     - gate area against the sum of W L of each input's devices, drain
       area against the contact rules (test_lef.py)
   * - block slack
     - slack of the block kind, not yet run on aon_ctrl
     - one stage (hv_inv_4 on sw_en at slow_3p00V_125C) against a
       bilinear reading of the Liberty table (test_block_timing.py); the
       slack itself has no second figure, a row of signoff/pending
   * - tap distances
     - routed, the kit's DRC deck on the routed GDS, whose rules LU.a
       and LU.b bound the distance
     - irstack.block.taps on placements of known distance
       (test_taps.py)
   * - ordering study delays and Elmore estimates (doc/ordering.rst)
     - not simulated, a study
     - hv_nand2_1's delay from B against the typical Liberty at the same
       point, its Elmore estimate against the two-node sum written out, and
       the on-resistance against a two-point formula
       (test_ordering_study.py)

The hand checks of tests/test_hand_checks.py run at typ_3p30V_25C. A
check passes when the ratio lies between 1/1.25 and 1.25. The energy
check fails on either edge doubled or halved and on rise and fall
swapped, each tried on the typical results in build/characterise of
the working tree at 713c081, whose Liberty equals the committed one. The figures below were computed by the tests on the working
build of 2026-12-20 from which commit ed782d0 was made, whose Liberty
equals the committed one.

.. list-table::
   :header-rows: 1

   * - figure
     - reported
     - compared with
     - ratio
   * - hv_inv_1 fall delay, slew 0.03 ns, load 100 fF
     - 1.016 ns
     - 0.69 R C with the NMOS's mean V/I over the swing (14.65 kOhm)
       and the load plus the output's own wire capacitance
     - 1.000
   * - hv_inv_1 rise delay, same point
     - 0.764 ns
     - 0.69 R C with the PMOS (10.95 kOhm)
     - 1.005
   * - hv_inv_1 pin A
     - 3.09 fF
     - wires on A plus Cox W L of both gates and twice their
       gate-drain overlap, 4.06 fF
     - 0.76, a listed miss
   * - hv_inv_1 pin A
     - 3.09 fF
     - the input charge of a second transient
     - 1.000
   * - hv_inv_1 rise and fall energy, same point
     - 28.4 and -7.2 fJ
     - a second transient
     - 1.000
   * - sg13g2_inv_1, nand2_1 and nor2_1 leakage at 1.2 V
     - the same bench
     - the kit's Liberty, every vector
     - 0.88 to 0.97

The gate-area figure misses because the thick-oxide PMOS takes only
1.46 fF of charge over a 0 to 3.3 V swing against 2.42 fF of Cox W L,
while the NMOS takes 0.649 fF against 0.628 fF. The test stays in,
marked as an expected failure, and the miss is a row of signoff/pending.

8. Case set
===========

tests/cases/expressions.toml holds 27 single-stage gates beyond the
library, to show that the generator builds any series-parallel
expression. They cover stacks of three and four, the and-or-invert and
or-and-invert families up to six inputs, three expressions nested three
deep, three in which an input occurs more than once, and two of drive
2. NAND4 and NOR4 are the stated exception to the rule of at most three
devices in series. ``make cases`` builds them into build/cases, and
signoff/cases.toml signs them off with drc, abutment, lvs, pex, lef,
logic and rebuilt. LVS reads their committed schematics in
tests/cases/spice. The same configuration plants the merged-diffusion
fault (tests/faults/merged_diffusion.patch), which leaves the first
diffusion break of each row out of the order stage's plan. Its LVS
check must fail, and in the CI run of commit 532797f it failed on
hv_a222oi_1,
where LVS then found Y with a PMOS terminal too many and the PMOS stack
nets p1 and p2 unmatched.

Where a cell gives no ``arrival``, every series order that the ordering
rule allows is searched with the gate order, where a single-stage cell
has at most 64 and a cell of several stages at most 4. The stable order,
the expression as written, is searched first and kept where it needs no
break and no jumper. The orders are then wired fewest breaks first, up
to 8 of them, until one wires on Metal1 alone. A cell with split gate
columns wires at most 2 and takes the first that wires at all. An order
that the router cannot wire passes the turn to the next, even one with
more breaks. doc/ordering.rst describes the rule and its study. For
each order wired, the order stage keeps up to 48 candidate gate orders
with the fewest diffusion breaks and wires each one with the in-cell
router. It takes
the first candidate that Metal1 alone wires, or else the one with the
fewest Metal2 jumpers, and the build log says which. The router tries
contact columns that span the band first. Where Metal1 cannot close the
nets with them, the PMOS signal contacts are held to the lower part of
the band and the VDD contacts to the upper part, which frees two track
rows for wiring. A held 2.16 or 2.26 um signal column then has 3 or 4
contacts instead of 6, and a held VDD column 3. A rip-up pass of at most
12 rounds follows, and Metal1 is skipped for an order in which two nets'
pads alternate around the wiring area, because those nets must cross.
A Metal2 jumper meets Metal1 through Via1 at both ends, the LEF states
it as OBS, and every pin keeps at least two Via1 landings clear of the
cell's own Via1 and Metal2.

The cases from the CI run of commit 532797f are listed below,
beside the kit's 1.2 V cell of the same name where the kit has one (its
area read from the kit's typical Liberty). Every case passed every check
of signoff/cases.toml in that run. The series order search made seven
of them smaller than in their written order. hv_a221oi_1, hv_o221ai_1,
hv_nest3_1 and hv_nest3b_1 lost a diffusion break and two tracks, and
hv_o211ai_1, hv_o31ai_1 and hv_a2o1a1oi_1 a Metal2 jumper.

.. list-table::
   :header-rows: 1

   * - case
     - pull-down
     - columns
     - breaks
     - tracks
     - Metal2 jumpers
     - area (um2)
     - kit 1.2 V cell (um2)
   * - hv_nand3_1
     - ``A & B & C``
     - 3
     - 0
     - 7
     - 0
     - 16.9344
     - 9.0720
   * - hv_nor3_1
     - ``A | B | C``
     - 3
     - 0
     - 7
     - 0
     - 16.9344
     - 9.0720
   * - hv_nand4_1
     - ``A & B & C & D``
     - 4
     - 0
     - 9
     - 0
     - 21.7728
     - 10.8864
   * - hv_nor4_1
     - ``A | B | C | D``
     - 4
     - 0
     - 9
     - 0
     - 21.7728
     - 10.8864
   * - hv_a21oi_1
     - ``A1 & A2 | B1``
     - 3
     - 0
     - 7
     - 0
     - 16.9344
     - 9.0720
   * - hv_a22oi_1
     - ``A1 & A2 | B1 & B2``
     - 4
     - 0
     - 9
     - 0
     - 21.7728
     - 10.8486
   * - hv_a211oi_1
     - ``A1 & A2 | B1 | C1``
     - 4
     - 0
     - 9
     - 0
     - 21.7728
     - none
   * - hv_a221oi_1
     - ``A1 & A2 | B1 & B2 | C1``
     - 5
     - 0
     - 11
     - 0
     - 26.6112
     - 14.5152
   * - hv_a222oi_1
     - ``A1 & A2 | B1 & B2 | C1 & C2``
     - 6
     - 1
     - 15
     - 0
     - 36.2880
     - none
   * - hv_a31oi_1
     - ``A1 & A2 & A3 | B1``
     - 4
     - 0
     - 9
     - 0
     - 21.7728
     - none
   * - hv_a32oi_1
     - ``A1 & A2 & A3 | B1 & B2``
     - 5
     - 0
     - 11
     - 0
     - 26.6112
     - none
   * - hv_a33oi_1
     - ``A1 & A2 & A3 | B1 & B2 & B3``
     - 6
     - 0
     - 13
     - 0
     - 31.4496
     - none
   * - hv_o21ai_1
     - ``(A1 | A2) & B1``
     - 3
     - 0
     - 7
     - 0
     - 16.9344
     - 9.0720
   * - hv_o22ai_1
     - ``(A1 | A2) & (B1 | B2)``
     - 4
     - 0
     - 9
     - 0
     - 21.7728
     - none
   * - hv_o211ai_1
     - ``(A1 | A2) & B1 & C1``
     - 4
     - 0
     - 9
     - 0
     - 21.7728
     - none
   * - hv_o221ai_1
     - ``(A1 | A2) & (B1 | B2) & C1``
     - 5
     - 0
     - 11
     - 1
     - 26.6112
     - none
   * - hv_o222ai_1
     - ``(A1 | A2) & (B1 | B2) & (C1 | C2)``
     - 6
     - 1
     - 15
     - 1
     - 36.2880
     - none
   * - hv_o31ai_1
     - ``(A1 | A2 | A3) & B1``
     - 4
     - 0
     - 9
     - 0
     - 21.7728
     - none
   * - hv_o32ai_1
     - ``(A1 | A2 | A3) & (B1 | B2)``
     - 5
     - 0
     - 11
     - 1
     - 26.6112
     - none
   * - hv_a2o1a1oi_1
     - ``(A & B | C) & D``
     - 4
     - 0
     - 9
     - 0
     - 21.7728
     - none
   * - hv_nest3_1
     - ``A & (B | C & (D | E))``
     - 5
     - 0
     - 11
     - 1
     - 26.6112
     - none
   * - hv_nest3b_1
     - ``(A | B & (C | D & E)) & F``
     - 6
     - 0
     - 13
     - 1
     - 31.4496
     - none
   * - hv_maj3i_1
     - ``A & B | C & (A | B)``
     - 5
     - 0
     - 11
     - 0
     - 26.6112
     - none
   * - hv_xnor_core_1
     - ``A & BN | AN & B``
     - 4
     - 0
     - 9
     - 0
     - 21.7728
     - none
   * - hv_shared_1
     - ``A & B | A & C``
     - 4
     - 0
     - 9
     - 0
     - 21.7728
     - none
   * - hv_nand2_2
     - ``A & B``
     - 4
     - 0
     - 9
     - 0
     - 21.7728
     - 10.8864
   * - hv_nor3_2
     - ``A | B | C``
     - 6
     - 0
     - 13
     - 0
     - 31.4496
     - 16.3296

Five cases take one Metal2 jumper, where none of the orders and
candidates that were wired closes on Metal1 alone. hv_a222oi_1 and
hv_o222ai_1 keep a diffusion break in every series order. Where the
kit has the same cell, the HV cell is 1.8 to 2.0 times its area, the
cost of the 0.45 um gates, the thick-oxide rules and the 0.30 um least
width.

9. Flip-flop
============

hv_dfrbp_1 is a rising-edge D flip-flop with an active-low clear, built
from two transmission-gate latches with NAND feedback for the clear
(MOS Design, sections 3, 6 and 7). Its recipe is a list of stages in
cells/cells.toml. The stages are listed below.

.. list-table::
   :header-rows: 1

   * - output
     - stage
   * - clkn, clkp
     - inverters of CLK and of clkn, the local clock phases
   * - mi
     - transmission gate from D (NMOS gate clkn), and from mf (NMOS gate
       clkp), the master node
   * - mb, mf
     - NAND of mi and RESET_B, and its inverter
   * - si
     - transmission gate from mb (NMOS gate clkp), and from sf (NMOS gate
       clkn), the slave node
   * - sn, sf
     - inverter of si, and NAND of sn and RESET_B
   * - Q, Q_N
     - inverters of si and of sn

While RESET_B is low, mb and sf are high, so mi is low and si high in
both clock phases, and Q is low. The generator places every stage in one
NMOS and one PMOS row. A transmission gate is one unit NMOS gated by its
on net and one unit PMOS gated by its off net, and a column whose NMOS
and PMOS gates carry different nets has its poly cut in the gap, each
half with its own contact. For multi-stage cells the order search first
keeps the number of signal nets across any slot low and then the number
of breaks, and ranks 8 candidates by their wiring. The two NAND stages
may take either series order, and the order that puts RESET_B nearest
mb and sf saves a break, so the cell has 14 columns, 4 of them split, 3
diffusion breaks and 6 Metal2 jumpers, stated as OBS in its LEF. It is
35 tracks wide (84.67 um2), 1.6 times the kit's 1.2 V sg13g2_dfrbp_1
(52.62 um2). In its written order it took 4 breaks, 10 jumpers and 37
tracks.

Setup, hold, recovery and removal are found for each point of 4 by 4
tables (constrained pin and clock slews of 0.03, 0.3, 0.8 and 2 ns) by a
search to 1 ps with 15 fF on each of Q and Q_N on whether the flip-flop
captures the new value with a CLK to Q push-out of at most 10 %,
starting from the neighbouring point's value, which takes about 7 trials
a point. The minimum pulse widths of CLK high, CLK low and RESET_B low
are found the same way, the RESET_B width as the greater of its values
with CLK low and CLK high.

Each trial starts from the DC operating point of the state its first
edge needs, set by a .nodeset of every stage net, with that edge 0.2 ns
into the run. An ngspice breakpoint ends the trial as soon as its
outcome is fixed: every stage net lies within 10 % of its final level
after the last input edge (the latches then hold, so either outcome is
final), Q or Q_N has not crossed half the supply at its push-out limit,
or an output crosses half the supply where Q must stay low. A trial
with none of these runs to 3 ns after its last edge and is judged
there, and a trial that ends sooner without one of them stops the
characterisation. The trials of one table run one after another in one
ngspice process in pipe mode, which reads the netlist and the models
once. Each trial is still a transient of its own from its own operating
point, and gives the same waves as its deck run alone.

Up to commit 48b96f9 each trial prepared its state with clock and
clear edges and ran 3 ns past its last edge. That search and this one
give the same setup_rise table to the ps on the schematic netlist
(tests/test_flop_characterise.py). On the extracted netlist every
entry at both corners agrees within 1 ps, except the RESET_B low width
at slow_3p00V_125C and 0.03 ns (2 ps) and hold_rise at the two fastest
clock slews. There the earlier trial swapped D 0.4 ns before the clock
edge, before the master had settled. At slow_3p00V_125C the earlier
search with that swap 3 ns before the edge gives the new hold_rise table
exactly, and the new values differ from the old by -11 to +39 ps.
Leakage is
an operating point of each input vector with each stored state (12
states). In Liberty, RESET_B to Q is a clear arc and RESET_B to Q_N a
preset arc. The Verilog model is a UDP with a notifier, with path delays
at slew 0.3 ns and load 15 fF and timing checks at both slews 0.3 ns.

The constraints at that point (index 1 of each table, both slews 0.3 ns)
from the committed Liberty are listed below, in ps.

.. list-table::
   :header-rows: 1

   * - corner
     - setup rise / fall
     - hold rise / fall
     - recovery
     - removal
     - CLK high / low width
     - RESET_B low width
   * - typ_3p30V_25C
     - -133 / 12
     - 202 / 13
     - -232
     - 285
     - 452 / 366
     - 443
   * - slow_3p00V_125C
     - -191 / 12
     - 280 / 26
     - -325
     - 404
     - 625 / 487
     - 574
   * - fast_3p60V_m40C
     - -98 / 13
     - 167 / 7
     - -172
     - 212
     - 356 / 292
     - 365

signoff's arcs check works the cell at each stated setup, hold,
recovery, removal and pulse width at one grid point and disturbs it 30 %
short of each. tests/test_flop_characterise.py finds setup, hold and
recovery at that point at typ_3p30V_25C on the schematic netlist of
tests/cases/flop_hv_dfrbp_1.spice, and shows with ngspice that each
value works and that 30 % less fails.

10. Always-on controller
========================

aon_ctrl (block/aon_ctrl.v) is a small always-on controller placed and
routed on the library, the use the cells are made for. It switches a
main power domain off on request and back on after a programmed time or
on a wake pin. A sleep request isolates the domain, then resets it, then
opens its footer switch, one clock each. The timer clears as the sleep
begins, and in OFF a 4-bit prescaler and the 8-bit timer count up. A
9-bit subtractor takes the compare register from the timer, and once
the difference is not negative (the timer at or above its target), or
the synchronised wake pin rises, the switch closes again. The sequencer
waits for pwr_good, releases the reset and then the isolation. The
timer holds its count until the next sleep, so the main domain can read
the difference on wake_offset. Every register but the scratch word is
cleared by rst_n, which leaves the domain powered, not isolated and held
in reset. The scratch word has no reset, so a value saved in it survives
a sleep and a reset of the controller, and its flip-flops have RESET_B
held high by hv_tiehi. The 4-bit version is strapped to 0010, which
needs both ties. The sequencer's outputs come straight from registers,
so none glitches. The ports are listed below.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - clk
     - input
     - always-on clock
   * - rst_n
     - input
     - active-low reset of the controller
   * - wake_pin
     - input
     - asynchronous wake request, synchronised by two flip-flops
   * - sleep_req
     - input
     - switch the main domain off
   * - pwr_good
     - input
     - the main domain's supply is up
   * - cmp_load, cmp_value[7:0]
     - input
     - load the wake-up time, in ticks of 16 clocks
   * - sw_en
     - output
     - gate of the NMOS footer switch, high to power the domain, driven
       by hv_inv_4
   * - iso_en
     - output
     - isolation of the main domain's outputs
   * - rst_main_n
     - output
     - reset of the main domain, active low
   * - scratch_load, scratch_value[7:0]
     - input
     - load the scratch word
   * - wake_irq
     - output
     - the last wake came from the timer (1) or the pin (0)
   * - wake_offset[8:0]
     - output
     - timer minus compare register, in ticks, two's complement
   * - scratch[7:0]
     - output
     - the scratch word, not reset
   * - version[3:0]
     - output
     - strapped revision, 0010

``make block`` assembles an OpenROAD-flow-scripts platform under
build/platform from block/platform, the kit's technology LEF and
KLayout files and the views just built, and runs the flow to GDS. Yosys
maps full adders found by extract_fa onto hv_fa_1 (block/platform/
cells_adders.v, every bit, because the library has no half adder), the
flip-flops with dfflibmap on hv_dfrbp_1, the rest with abc on the
typical Liberty, and constants with hilomap on hv_tiehi and hv_tielo.
The floorplan's tie repair gives each tie load a tie cell of its own. The tracks are 0.48 um in x and 0.42 um in y on Metal1 to
Metal5, offset by half a pitch, so they fall on every cell's pins in
both flips. The cells' Metal1 rails are the power grid's follow pins,
strapped by Metal4 every 30.24 um to a Metal4 and Metal5 ring whose
Metal5 carries the VDD and VSS pins. hv_tap is the tap and the end cap,
and hv_fill_1 the only fill. The settings that differ from the flow's
defaults are listed below with their reasons.

.. list-table::
   :header-rows: 1

   * - setting
     - reason
   * - GPL_TIMING_DRIVEN = 0
     - timing-driven placement rebuffers with several buffer sizes and
       stops at RSZ-2008 with hv_buf_2 alone
   * - DONT_BUFFER_PORTS = 1
     - a port buffer would sit between hv_inv_4 and the 200 fF switch
       gate on sw_en
   * - SKIP_ANTENNA_REPAIR = 1
     - the library has no antenna diode yet (signoff/pending)

The taps are placed from a reach of 18 um (review finding R9, against
the kit's 20 um of LU.a and LU.b). Counting only the ties of a row's own
taps, the farthest Activ lies halfway between two taps and at most one
row height off a tie, which gives a pitch of 34.56 um in a row, with
every other row offset by half of it. irstack.block.taps then measures
the routed block: the worst PMOS Activ lies 8.58 um from an ntap in its
own NWell and the worst NMOS Activ 8.01 um from a ptap, both well inside
18 um because the checkerboard puts a tie in the next row closer.

The cells of the routed block are listed below, from its DEF.

.. list-table::
   :header-rows: 1

   * - cell
     - instances
     - placed by
   * - hv_dfrbp_1
     - 40
     - dfflibmap, one for each register bit
   * - hv_fa_1
     - 8
     - extract_fa and the adder map, the subtractor's bits
   * - hv_tiehi, hv_tielo
     - 9, 4
     - hilomap and the floorplan's tie repair, one for each load
   * - hv_nand2_1, hv_nor2_1, hv_inv_1, hv_a21o1oi_1
     - 100, 55, 38, 2
     - abc
   * - hv_inv_4
     - 5
     - the RTL (sw_en's driver) and the resizer (four)
   * - hv_buf_2
     - 14
     - clock tree synthesis, the resizer and insbuf
   * - hv_tap
     - 121
     - tapcell, as taps and end caps
   * - hv_fill_1
     - 2492
     - the fill step

The die is 134.8 um square and the core 118.6 by 115.9 um, with the
standard cells and taps at 56 % of it (the flow's final report). The SDC (block/aon_ctrl.sdc) sets a
20 ns clock with 0.25 ns of uncertainty, input and output delays of
4 ns, hv_buf_2 as the input driver and 20 fF on each output but sw_en,
which carries 200 fF. block/timing.tcl reads the routed database into
OpenROAD at both corners, estimates the parasitics from the global route
with the kit LEF's layer resistance and capacitance (the kit has no
OpenRCX rules) and reports the worst paths with a propagated clock.
irstack.block.timing fails make block on any negative slack. The worst
slacks are listed below.

.. list-table::
   :header-rows: 1

   * - corner
     - setup slack (ns)
     - setup endpoint
     - hold slack (ns)
     - hold endpoint
   * - typ_3p30V_25C
     - 9.64
     - wake_offset[8]
     - 0.21
     - wake_sync/D
   * - slow_3p00V_125C
     - 6.58
     - wake_offset[8]
     - 0.48
     - wake_sync/D

The worst setup path runs from the timer's flip-flops through the
subtractor's ripple of eight hv_fa_1 to wake_offset[8], against the
4 ns output delay. block/timing.tcl also reports the path to sw_en,
which is the clock tree (two hv_buf_2), hv_dfrbp_1's CLK to Q and
hv_inv_4 into the 203 fF of the pin, with 12.80 ns of slack at the slow
corner. There the report gives hv_inv_4 a fall of 0.873 ns at an input
slew of 0.270 ns. Interpolated at that slew and load, the slow Liberty's
cell_fall table gives 0.886 ns and its cell_rise table 0.705 ns, so the
report uses the right edge (tests/test_block_timing.py holds it within
3 %). The hold path is the synchroniser's flop-to-flop path.

The testbench block/tb/aon_ctrl_tb.v checks the sequencer's outputs
and the version on every clock through reset, a sleep sequence, timer
wakes with compare values of 0 and 3, a pin wake at a count of 5 against
a target of 200, a target loaded below the count while off and a reset
in OFF. It checks wake_offset after each wake (0, 0, -195, +2 and 0),
and the scratch word on every clock from its first write on, across the
sleeps and the reset (1746 checks). It passes on the RTL and on the
routed netlist with the library's Verilog models, in zero delay.
signoff's routed check finds every row cell, hv_fa_1, hv_tiehi and
hv_tielo among them, in the block's GDS as now drawn, no violation in the
kit's KLayout deck and the block's 2148 devices matching the netlist
over the cells' schematics. The block's antennas
and density are not checked; the antenna repair waits for hv_antenna
(signoff/pending).

11. Build and test times
========================

CI must end within 60 minutes on any machine the project gets, and a
machine may have only two cores. The plan gives each step of
``make check`` a budget on two cores, and ``make check`` prints the wall
time of each step. The steps of the CI runs of commits a81baeb, 7c5d1cb, 532797f and
d44eb23 (section 1) are listed below beside the plan's budgets for the
present library and for the complete one, in seconds, with the two-core
run of commit 48b96f9 from the plan's third review. Commit 7c5d1cb added
hv_fa_1, hv_tiehi and hv_tielo, commit 532797f the series order search
and the ordering study's tests, and commit d44eb23 the fast corner and
the leakage spec rows.

.. list-table::
   :header-rows: 1

   * - step
     - budget, two cores
     - budget, complete library
     - 48b96f9, two cores
     - a81baeb, two cores
     - a81baeb, eight cores
     - 7c5d1cb, two cores
     - 532797f, two cores
     - d44eb23, two cores
   * - setup (two venvs)
     - 90
     - 90
     - 77
     - 52
     - 63
     - 53
     - 54
     - 70
   * - cells
     - 120
     - 140
     - 117
     - 78
     - 67
     - 109
     - 110
     - 124
   * - extract
     - 10
     - 10
     - 4
     - 4
     - 2
     - 4
     - 5
     - 5
   * - characterisation, two corners
     - 800
     - 1400 (three corners)
     - 1959
     - 425
     - 179
     - 939
     - 913
     - 1328 (three corners)
   * - Liberty and Verilog
     - 10
     - 15
     - 77
     - 3
     - 2
     - 3
     - 3
     - 4
   * - block
     - 120
     - 130
     - 119
     - 73
     - 87
     - 80
     - 76
     - 103
   * - case set build
     - 120
     - 120
     - 121
     - 49
     - 35
     - 64
     - 85
     - 106
   * - pytest
     - 200
     - 200
     - 833
     - 132
     - 41
     - 150
     - 165
     - 189
   * - sign-off of the library, faults included
     - 250
     - 400
     - 278
     - 151
     - 107
     - 283
     - 261
     - 389
   * - sign-off of the case set
     - 380
     - 380
     - 537
     - 228
     - 95
     - 228
     - 239
     - 281
   * - whole run
     - 2100
     - 3485
     - 4123
     - 1196
     - 678
     - 1913
     - 1911
     - 2599

The Verilog step also rebuilt every network when run alone (the order
search of hv_dfrbp_1 alone takes about 42 s on one core), and now writes
every model from one read of the typical Liberty. pytest reads the cells
that make wrote in build/ and runs one pytest-xdist worker a core, and
each fault's build remakes only the cells its patch can change. Eight
cores shorten characterisation, pytest and the case set's sign-off most,
while the setup and the block's flow gain nothing.

In the run of commit d44eb23 the cells (124 s), the characterisation
(1328 s at three corners, 968 s of it at the two locked ones) and the
library's sign-off (389 s, with arcs and logic at three corners and the
leakage spec rows) are over the present library's budgets and within the
complete library's, and all three are rows of signoff/pending. The
machine ran that run's block and case set 20 to 26 % slower than the run
of commit 532797f. The next CI run, of commit cf60418 (documents only),
took 2543 s, with the cells at 127 s and the library's sign-off at 405 s,
over the complete library's 400 s (signoff/pending). In the run of commit 532797f the characterisation
(913 s) and the library's sign-off (261 s) were over the present
library's budgets and within the complete library's.
The series order search made the case set's build 21 s longer than in
the run of commit 7c5d1cb, where the characterisation took 939 s and the
sign-off 283 s. hv_fa_1 takes 874 of the characterisation's 1768 CPU s
in the run of commit 532797f. Against the two-core run of commit
6539b43, the sign-off's checks took longer in the run of commit 7c5d1cb
with the three cells and the tie bench: drc 65 s against 17, logic 77
against 50, arcs 118 against 76 and faults 163 against 105, the duality
faults now rebuilding hv_fa_1 too. In the run of commit 532797f they
took 20, 58, 96 and 163 s, with two more faults (stable_order_kept and
study_edges_swapped). The whole run took 1911 s.

==========================
irstack ordering study
==========================

1. Rule and generator
=====================

In a series chain the element nearest the output switches the output
directly, while the nodes below it are already at the rail when its input
arrives last. Fundamentals ("Using transistor ordering to speed up
logic") therefore places the latest-arriving input nearest the output.
The generator applies the rule in both networks when a recipe lists its
inputs under ``arrival``, from earliest to latest. Every series chain
then puts the element holding the latest input first, and elements of
equal rank may come in any order.

Without ``arrival`` every input ranks as the earliest, so the order
stage is free to reorder each series chain. It searches every series
order the rule allows together with the gate order (datasheet, section
8) for the fewest diffusion breaks, and then wires the orders with the
fewest breaks for the fewest Metal2 jumpers. hv_a221oi_1, written ``A1 &
A2 | B1 & B2 | C1``, took a break and 13 tracks in its written order and
takes none and 11 tracks now, as does the same function written ``A1 &
A2 | C1 | B1 & B2``. hv_dfrbp_1 saves a break with RESET_B nearest the
outputs of its two NAND stages. hv_fa_1 has 2304 series orders, more
than the search takes for a cell of several stages, and keeps its
written order.

This study measures what the rule is worth in the library's devices. Each
cell below is built twice with ``arrival``, once with its late input
nearest the output (out) and once nearest the rail (rail), the other
inputs keeping their written order in both. Both layouts are extracted
with ``signoff extract``, and the delay from the late input is measured
when it arrives last, with the other inputs at the stated levels.

2. Method
=========

The cells, late inputs and side levels come from
irstack/studies/ordering.toml and are listed below. Four cases of the
case set hold stacks of three or four.

.. list-table::
   :header-rows: 1

   * - cell
     - pull-down
     - late input
     - side levels
   * - hv_nand2_1
     - ``A & B``
     - A
     - B = 1
   * - hv_nor2_1
     - ``A | B``
     - A
     - B = 0
   * - hv_a21o1oi_1
     - ``D | A & (B | C)``
     - A
     - B = 1, C = 0, D = 0
   * - hv_nand3_1
     - ``A & B & C``
     - A
     - B = C = 1
   * - hv_nor3_1
     - ``A | B | C``
     - A
     - B = C = 0
   * - hv_nand4_1
     - ``A & B & C & D``
     - A
     - B = C = D = 1
   * - hv_a31oi_1
     - ``A1 & A2 & A3 | B1``
     - A1
     - A2 = A3 = 1, B1 = 0
   * - hv_o211ai_1
     - ``(A1 | A2) & B1 & C1``
     - B1
     - A1 = 1, A2 = 0, C1 = 1

The delay is measured with the characteriser's own deck and measure
(irstack/characterise/timing.py) at one grid point, an input slew of
0.1 ns and a load of 5 fF, for both edges of the late input, at
typ_3p30V_25C and slow_3p00V_125C. In hv_a21o1oi_1 the late input's PMOS
shares its branch with B and C, so only the NMOS chain changes between
the two orders there.

The Elmore estimate (Fundamentals, "The Elmore delay model") of each
order and edge is ln 2 times the sum over the nodes of R C w. R is the
transfer resistance from the node to the output through the devices that
conduct after the edge, with the rail that the output moves to as
ground. C is the node's capacitance, and w is its swing over the
output's between the DC operating points before and after the edge, so
that a node already at its final level counts nothing and a stack node
charged to VDD less a threshold counts less than the output. The
ingredients are listed below.

.. list-table::
   :header-rows: 1

   * - quantity
     - source
   * - device on-resistance
     - R_eq of Fundamentals, the mean of V / I over a sweep of the drain
       from VDD to VDD/2 (21 points), gate fully on and source at its
       rail, for each device of the extracted netlist with its own
       parameters
   * - node capacitance
     - the extracted wiring capacitance of the node, the load on the
       output, and each device terminal's junction, overlap and intrinsic
       capacitance from the PSP operating point (cjd, cgdol and cdd, or
       the source's), the mean of the two operating points
   * - node swing
     - node voltages of the two DC operating points

The estimate counts a coupling capacitance between two switching nodes
as grounded, and it takes every on-resistance with the source at its
rail. An NMOS that charges a stack node upwards has neither, because its
source rises with the node.

3. Results
==========

The tables come from ``make studies`` on the working tree of commit
532797f (2026-12-20). Delays are in ps. A positive difference means the
rule's order (late input at the output) is the faster one. The ratio is
the Elmore difference over the measured one.

The results at typ_3p30V_25C (tt, 3.3 V, 25 C) are listed below.

.. list-table::
   :header-rows: 1

   * - cell
     - late input
     - output edge
     - late at output (ps)
     - late at rail (ps)
     - measured difference (ps)
     - Elmore difference (ps)
     - Elmore over measured
   * - hv_nand2_1
     - A
     - fall
     - 92.5
     - 91.4
     - -1.1
     - 4.5
     - -3.96
   * - hv_nand2_1
     - A
     - rise
     - 94.7
     - 103.8
     - 9.1
     - 6.0
     - 0.66
   * - hv_nor2_1
     - A
     - fall
     - 116.1
     - 153.4
     - 37.3
     - 19.4
     - 0.52
   * - hv_nor2_1
     - A
     - rise
     - 89.4
     - 97.8
     - 8.4
     - 7.4
     - 0.89
   * - hv_a21o1oi_1
     - A
     - fall
     - 148.9
     - 182.1
     - 33.2
     - 42.1
     - 1.27
   * - hv_a21o1oi_1
     - A
     - rise
     - 98.7
     - 146.6
     - 47.9
     - 17.1
     - 0.36
   * - hv_nand3_1
     - A
     - fall
     - 107.4
     - 113.2
     - 5.8
     - 10.6
     - 1.82
   * - hv_nand3_1
     - A
     - rise
     - 102.0
     - 120.0
     - 18.0
     - 12.5
     - 0.70
   * - hv_nor3_1
     - A
     - fall
     - 125.5
     - 191.7
     - 66.2
     - 38.2
     - 0.58
   * - hv_nor3_1
     - A
     - rise
     - 109.7
     - 151.7
     - 42.0
     - 20.0
     - 0.48
   * - hv_nand4_1
     - A
     - fall
     - 126.4
     - 152.2
     - 25.8
     - 26.5
     - 1.02
   * - hv_nand4_1
     - A
     - rise
     - 104.3
     - 130.8
     - 26.5
     - 20.9
     - 0.79
   * - hv_a31oi_1
     - A1
     - fall
     - 140.9
     - 176.5
     - 35.6
     - 34.6
     - 0.97
   * - hv_a31oi_1
     - A1
     - rise
     - 113.6
     - 140.1
     - 26.4
     - 11.0
     - 0.42
   * - hv_o211ai_1
     - B1
     - fall
     - 154.2
     - 193.1
     - 38.9
     - 47.8
     - 1.23
   * - hv_o211ai_1
     - B1
     - rise
     - 106.5
     - 142.4
     - 35.9
     - 42.4
     - 1.18

The results at slow_3p00V_125C (ss, 3.0 V, 125 C) are listed below.

.. list-table::
   :header-rows: 1

   * - cell
     - late input
     - output edge
     - late at output (ps)
     - late at rail (ps)
     - measured difference (ps)
     - Elmore difference (ps)
     - Elmore over measured
   * - hv_nand2_1
     - A
     - fall
     - 132.4
     - 136.2
     - 3.8
     - 6.3
     - 1.66
   * - hv_nand2_1
     - A
     - rise
     - 129.0
     - 142.7
     - 13.7
     - 9.3
     - 0.68
   * - hv_nor2_1
     - A
     - fall
     - 160.5
     - 213.9
     - 53.4
     - 28.1
     - 0.53
   * - hv_nor2_1
     - A
     - rise
     - 123.6
     - 142.0
     - 18.3
     - 11.6
     - 0.63
   * - hv_a21o1oi_1
     - A
     - fall
     - 220.4
     - 278.0
     - 57.6
     - 59.5
     - 1.03
   * - hv_a21o1oi_1
     - A
     - rise
     - 136.5
     - 213.7
     - 77.2
     - 26.0
     - 0.34
   * - hv_nand3_1
     - A
     - fall
     - 161.6
     - 180.1
     - 18.5
     - 14.7
     - 0.80
   * - hv_nand3_1
     - A
     - rise
     - 140.9
     - 168.1
     - 27.2
     - 19.3
     - 0.71
   * - hv_nor3_1
     - A
     - fall
     - 173.7
     - 269.5
     - 95.8
     - 54.9
     - 0.57
   * - hv_nor3_1
     - A
     - rise
     - 156.0
     - 225.7
     - 69.8
     - 30.9
     - 0.44
   * - hv_nand4_1
     - A
     - fall
     - 196.5
     - 248.9
     - 52.4
     - 37.0
     - 0.71
   * - hv_nand4_1
     - A
     - rise
     - 144.3
     - 185.0
     - 40.6
     - 32.2
     - 0.79
   * - hv_a31oi_1
     - A1
     - fall
     - 217.3
     - 283.5
     - 66.3
     - 46.4
     - 0.70
   * - hv_a31oi_1
     - A1
     - rise
     - 162.0
     - 204.5
     - 42.5
     - 15.1
     - 0.36
   * - hv_o211ai_1
     - B1
     - fall
     - 237.8
     - 307.0
     - 69.2
     - 67.7
     - 0.98
   * - hv_o211ai_1
     - B1
     - rise
     - 147.3
     - 202.6
     - 55.3
     - 66.0
     - 1.19

4. Findings
===========

In 31 of the 32 rows the rule's order is the faster one, by 3 to 57 %
of its delay. The wrong order costs most where the late input's device
sits at the top of a PMOS stack. In hv_nor3_1 the output's fall from A
takes 66 ps (53 %) longer at typ_3p30V_25C and 96 ps (55 %) at
slow_3p00V_125C with A nearest VDD, because the two stack nodes below
A's PMOS stay joined to Y through B's and C's PMOS and are discharged
with it. Both output edges gain from the rule, since the stack nodes
that an early input leaves charged in the wrong order lie on the path of
either edge. In the generator the rule therefore pays wherever a recipe
knows its arrival times, most in the NOR-type cells with PMOS in
series.

The one row where the rule's order is slower is hv_nand2_1's fall at
typ_3p30V_25C, by 1.1 ps against an estimate of 4.5 ps in the other
sense. In the rail order the stack node holds 0.93 fF, charged to 83 %
of the output's swing, against 7.2 fF on Y and the load. With A
nearest the output, its NMOS gate also overlaps Y and couples A's edge
into it, which the estimate leaves out. That is the likely cause, and it
was not separated further.

The Elmore estimate gives the sign of every other row, and its ratio to
the measured difference lies between 0.34 and 1.82, with a median of
0.71. It falls short most on the rising output of the cells whose late
input is in an NMOS stack (hv_a21o1oi_1 and hv_a31oi_1, 0.34 to 0.42).
There the stack node is charged upwards through an NMOS whose source
rises with it, and the estimate takes that device's R_eq with its
source at the rail. The estimate is a first figure for an order, good to
a factor of three, and the measured table is the one to design with.

5. Checks of the study's figures
================================

signoff does not simulate the study, so its figures are checked in
tests/test_ordering_study.py against a second simulation and a hand
calculation. hv_nand2_1 is written ``A & B``, so in the library's own
cell B is the late input of the rail order, and its stack node n1 counts
in the estimate.

.. list-table::
   :header-rows: 1

   * - figure
     - compared with
     - tolerance
   * - delay from B, both output edges, typ_3p30V_25C, 0.1 ns and 5 fF
     - the typical Liberty's cell_rise and cell_fall of hv_nand2_1 from B
       at the same grid point, a run of the characteriser on the same
       extracted netlist (the two edges differ by 12 %, so a swapped edge
       fails)
     - 1 %
   * - Elmore estimate of the fall edge from B
     - ln 2 ((R_A + R_B) C_Y w_Y + R_B C_n1 w_n1) from the study's own
       resistances, capacitances and swings, with the devices picked from
       the extracted netlist by their gates
     - 1e-6
   * - on-resistance of the NMOS gated by B
     - (VDD / I(VDD) + VDD/2 / I(VDD/2)) / 2 from two operating points
     - 10 %

The fault study_edges_swapped of signoff/irstack_hv.toml files each
measured delay under the other output edge, and the first check must
fail on it. The fault stable_order_kept keeps the written series order
where arrivals tie, and tests/test_order.py must then find hv_a221oi_1
wider in one written order than in the other.

The study has no check of its node capacitances against a hand figure,
and it is run at one grid point only.

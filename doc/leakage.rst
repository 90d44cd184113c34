==========================
irstack leakage study
==========================

1. Standby leakage
==================

A cell of the library stands by for most of its life, so its figure of
merit is the leakage of the input vector it is parked in. The
characteriser finds every vector's leakage from a DC operating point of
the extracted netlist, with a .nodeset on each output at its logic level
(and on every stage net of the flip-flop for each stored state), and
sums V I over the supply and every input driver. The Liberty's
cell_leakage_power is the worst vector. This study runs the same bench
at typ_3p30V_25C and at a hot corner (tt, 3.3 V, 125 C, named
hot_3p30V_125C), which is a leakage corner only and has no Liberty.

2. Every cell and vector
========================

The tables of sections 2, 3 and 5 come from ``make studies`` on commit
3baf63a (2026-12-21). The worst, mean and least vector of each cell are
listed below. The least vector is the state to park the inputs in during standby, and the
worst over the least is the stack effect that parking gains. The ties
have no path between the rails, so their leakage is the bound of
0.001 pW that the characteriser writes.

.. list-table::
   :header-rows: 1

   * - cell
     - corner
     - worst (pW)
     - worst vector
     - mean (pW)
     - least (pW), vector to park in
     - worst over least
   * - hv_a21o1oi_1
     - typ_3p30V_25C
     - 0.795
     - !A&B&!C&D
     - 0.609
     - 0.215 (!A&!B&!C&!D)
     - 3.7
   * - hv_a21o1oi_1
     - hot_3p30V_125C
     - 714
     - A&!B&C&!D
     - 314
     - 127 (!A&!B&!C&!D)
     - 5.6
   * - hv_buf_2
     - typ_3p30V_25C
     - 0.916
     - !A
     - 0.792
     - 0.668 (A)
     - 1.4
   * - hv_buf_2
     - hot_3p30V_125C
     - 399
     - !A
     - 337
     - 275 (A)
     - 1.4
   * - hv_dfrbp_1
     - typ_3p30V_25C
     - 4.13
     - CLK&!D&RESET_B&Q&!Q_N
     - 3.12
     - 2.48 (CLK&!D&!RESET_B&!Q&Q_N)
     - 1.7
   * - hv_dfrbp_1
     - hot_3p30V_125C
     - 1.79e+03
     - CLK&!D&RESET_B&Q&!Q_N
     - 1.35e+03
     - 1.04e+03 (CLK&!D&!RESET_B&!Q&Q_N)
     - 1.7
   * - hv_fa_1
     - typ_3p30V_25C
     - 3.02
     - A&B&CI
     - 2.31
     - 1.51 (!A&!B&!CI)
     - 2.0
   * - hv_fa_1
     - hot_3p30V_125C
     - 1.57e+03
     - A&B&CI
     - 1.13e+03
     - 654 (!A&!B&!CI)
     - 2.4
   * - hv_inv_1
     - typ_3p30V_25C
     - 0.428
     - A
     - 0.29
     - 0.152 (!A)
     - 2.8
   * - hv_inv_1
     - hot_3p30V_125C
     - 177
     - A
     - 134
     - 90.6 (!A)
     - 2.0
   * - hv_inv_4
     - typ_3p30V_25C
     - 1.52
     - A
     - 0.998
     - 0.472 (!A)
     - 3.2
   * - hv_inv_4
     - hot_3p30V_125C
     - 615
     - A
     - 405
     - 195 (!A)
     - 3.1
   * - hv_nand2_1
     - typ_3p30V_25C
     - 0.855
     - A&B
     - 0.33
     - 0.0426 (!A&!B)
     - 20.1
   * - hv_nand2_1
     - hot_3p30V_125C
     - 354
     - A&B
     - 138
     - 22.2 (!A&!B)
     - 15.9
   * - hv_nor2_1
     - typ_3p30V_25C
     - 0.763
     - A&!B
     - 0.491
     - 0.299 (!A&!B)
     - 2.6
   * - hv_nor2_1
     - hot_3p30V_125C
     - 355
     - !A&B
     - 252
     - 164 (A&B)
     - 2.2
   * - hv_tiehi
     - typ_3p30V_25C
     - bound 0.001
     -
     -
     -
     -
   * - hv_tiehi
     - hot_3p30V_125C
     - bound 0.001
     -
     -
     -
     -
   * - hv_tielo
     - typ_3p30V_25C
     - bound 0.001
     -
     -
     -
     -
   * - hv_tielo
     - hot_3p30V_125C
     - bound 0.001
     -
     -
     -
     -

From 25 C to 125 C the worst vector grows 400 to 900 times and the mean
400 to 520 times. The stack effect is largest in hv_nand2_1, whose worst
vector (both inputs high, the two PMOS off in parallel) leaks 20 times
its least (both inputs low, two NMOS off in series) at 25 C and 16 times
at 125 C. In hv_nor2_1 the least vector moves with temperature, from
both inputs low at 25 C to both inputs high at 125 C, so a parking state
chosen at one temperature can be the wrong one at the other. The
flip-flop leaks least in reset with CLK high, and its worst state is
only 1.7 times its least.

3. The kit's 1.2 V cells
========================

sg13g2_inv_1, sg13g2_nand2_1 and sg13g2_nor2_1 are simulated with the
same bench at 1.20 V with the kit's LV models (cornerMOSlv.lib, section
mos_tt), at 25 C and 125 C. Their netlists are read at run time from the
kit's stdcell SPICE netlist under PDK_ROOT
(libs.ref/sg13g2_stdcell/spice), whose devices are subcircuit calls
that ngspice reads as they are. The kit's CDL beside it names the same
devices as M elements, which the kit's models do not define, so it is
not used. The kit's typical Liberty (typ_1p20V_25C) is printed beside,
with its worst leakage_power group and its cell_leakage_power, which is
the mean of its vectors and not the worst. The kit has no Liberty at tt
and 125 C.

.. list-table::
   :header-rows: 1

   * - kit cell
     - supply, temperature
     - worst (pW)
     - mean (pW)
     - kit Liberty worst / cell_leakage_power (pW)
   * - sg13g2_inv_1
     - 1.2 V, 25 C
     - 79.5
     - 60.1
     - 82.5 / 63
   * - sg13g2_inv_1
     - 1.2 V, 125 C
     - 3.51e+03
     - 2.43e+03
     - none
   * - sg13g2_nand2_1
     - 1.2 V, 25 C
     - 159
     - 77.4
     - 165 / 81.2
   * - sg13g2_nand2_1
     - 1.2 V, 125 C
     - 7.03e+03
     - 2.5e+03
     - none
   * - sg13g2_nor2_1
     - 1.2 V, 25 C
     - 101
     - 79
     - 104 / 82.9
   * - sg13g2_nor2_1
     - 1.2 V, 125 C
     - 3.55e+03
     - 2.71e+03
     - none

The bench gives the kit's worst vector within 4 % and its mean within
5 % of the kit's Liberty at 25 C, inside the factor of 1.35 that signoff
allows (tests/test_hand_checks.py holds every vector). At 25 C the HV
cells leak 130 to 190 times less than the kit's in the worst vector and
160 to 230 times less in the mean. At 125 C the kit's cells grow 35 to
44 times and the HV cells about 410 to 470 times, so the advantage falls
to 10 to 20 times.

4. Stated limits
================

signoff/irstack_hv.toml runs one bench for each logic cell
(``python -m irstack.studies.leakage ratio CELL``) at every corner. It
simulates the cell with signoff's models and extracted netlist, and the
kit's cell of the nearest function at the same process and temperature
with the kit's LV models at the kit's own supply of that process (1.20 V
tt, 1.08 V ss, 1.32 V ff), and prints the ratio of their worst-vector
leakages. It does so at the corner's own temperature, with signoff's
header, and at 125 C, with a copy of the header whose .temp line is
125, and prints the greater of the two ratios as ``ratio``. One spec row
a cell holds that figure at most 0.01, so each row is held at every
corner and at 125 C in one run a corner. A bound taken from the kit at
25 C and held at 125 C would miss by about 100 times on physics alone,
so the kit cell runs at the same temperature (design review R18). The
kit has no full adder, so hv_fa_1 stands against sg13g2_xor2_1, its
sum's nearest cell, and hv_a21o1oi_1 against sg13g2_a21oi_1. The kit's
flip-flop sg13g2_dfrbp_1 has inner nets of its own names, so a transient
first writes each stored state with clear and clock edges, and its final
node levels seed the operating point whose leakage is taken. Its worst
vector lies within the factor of 1.35 of the kit's Liberty at 25 C
(tests/test_leakage_study.py). The ties have no path between the rails
and no row.

The two ratios of each row at each corner, from the benches' logs of the
sign-off run on the working tree of 2026-12-21 that added
fast_3p60V_m40C, committed as 9f404d5, are listed below. At typ_3p30V_25C
and 25 C seven cells are within the limit, with ratios of 0.0047 to
0.0076, and hv_fa_1 misses with 0.016 against the smaller XOR cell. At
fast_3p60V_m40C every cell misses even at -40 C (0.011 to 0.030), and
every cell misses at 125 C at every corner (0.022 to 0.49), because the
HV cells' leakage grows about ten times faster with temperature than the
kit's (section 3). Each row is therefore a row of signoff/pending with
its figures, and the limit stays at 0.01.

.. list-table::
   :header-rows: 1

   * - row
     - kit cell
     - typ_3p30V_25C (25 C)
     - typ_3p30V_25C at 125 C
     - slow_3p00V_125C (125 C)
     - fast_3p60V_m40C (-40 C)
     - fast_3p60V_m40C at 125 C
   * - leakage_hv_inv_1
     - sg13g2_inv_1
     - 0.00538
     - 0.0504
     - 0.13
     - 0.0138
     - 0.0277
   * - leakage_hv_inv_4
     - sg13g2_inv_4
     - 0.00476
     - 0.0437
     - 0.12
     - 0.0135
     - 0.0218
   * - leakage_hv_buf_2
     - sg13g2_buf_2
     - 0.0047
     - 0.0489
     - 0.121
     - 0.0112
     - 0.0316
   * - leakage_hv_nand2_1
     - sg13g2_nand2_1
     - 0.00538
     - 0.0503
     - 0.129
     - 0.0138
     - 0.0269
   * - leakage_hv_nor2_1
     - sg13g2_nor2_1
     - 0.00758
     - 0.1
     - 0.264
     - 0.0167
     - 0.0551
   * - leakage_hv_a21o1oi_1
     - sg13g2_a21oi_1
     - 0.00572
     - 0.114
     - 0.325
     - 0.0117
     - 0.0506
   * - leakage_hv_fa_1
     - sg13g2_xor2_1
     - 0.0162
     - 0.213
     - 0.493
     - 0.0301
     - 0.119
   * - leakage_hv_dfrbp_1
     - sg13g2_dfrbp_1
     - 0.00676
     - 0.0714
     - 0.183
     - 0.0154
     - 0.0478

5. Where the hot leakage goes
=============================

At 125 C the worst vector of hv_inv_1 (A high) and of hv_nand2_1 (A and
B high) has its PMOS off and its NMOS on. The operating point's PSP
quantities split each device's current by mechanism: the channel current
(subthreshold, for an off device), the junction current of its drain and
source (bottom, STI edge and gate edge), gate-induced drain and source
leakage, impact ionisation, and gate tunnelling. Each is given below as
its power over VDD, in pA, so that the devices add up to the sources'
power. They add up to the measured supply current within 0.01 % in both
cells. The study is ``python -m irstack.studies.hot_leakage``.

.. list-table::
   :header-rows: 1

   * - cell
     - vector
     - device
     - state
     - channel (pA)
     - junction (pA)
     - gidl (pA)
     - avalanche (pA)
     - gate (pA)
     - total (pA)
   * - hv_inv_1
     - A
     - X0
     - on NMOS
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.000
   * - hv_inv_1
     - A
     - X1
     - off PMOS
     - 45.381
     - 7.290
     - 0.989
     - 0.066
     - 0.000
     - 53.726
   * - hv_inv_1
     - A
     - all
     -
     - 45.381
     - 7.290
     - 0.989
     - 0.066
     - 0.000
     - 53.726 (sources 53.730)
   * - hv_nand2_1
     - A&B
     - X0
     - on NMOS
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.000
   * - hv_nand2_1
     - A&B
     - X1
     - off PMOS
     - 45.381
     - 7.125
     - 0.989
     - 0.066
     - 0.000
     - 53.561
   * - hv_nand2_1
     - A&B
     - X2
     - on NMOS
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.000
   * - hv_nand2_1
     - A&B
     - X3
     - off PMOS
     - 45.381
     - 7.125
     - 0.989
     - 0.066
     - 0.000
     - 53.561
   * - hv_nand2_1
     - A&B
     - all
     -
     - 90.761
     - 14.250
     - 1.978
     - 0.133
     - 0.000
     - 107.122 (sources 107.129)

The off PMOS's subthreshold channel current is 85 % of the hot leakage
in both cells, its junction current 14 %, and gate-induced drain leakage
2 %. The on NMOS dissipates nothing, and the thick oxide has no gate
current in these models. Almost all of the junction current comes from
the gate edge of the junction (ijdgat, 23.3 of 24.1 pW in hv_inv_1),
which scales with the device's width and not with its drain area.

The levers the generator has were each applied to a copy of the extracted
netlist, to the off devices of the worst vector. They are listed below
with the worst vector's leakage at 125 C, the delay change at
typ_3p30V_25C (slew 0.1 ns, load 5 fF, the characteriser's bench, the
greatest change over the cell's arcs) and the area change. A longer gate
sets L on the off devices. The stack puts two devices of the same width
in series in place of each off device, with an uncontacted middle node
drawn as hv_nand2_1's n1. The least junctions cut each off device's
drain to what the contact rules allow (0.34 um at a row end, 0.19 um of
a shared 0.38 um contacted diffusion), which is also the kit's own
default. The area is an estimate from the template and not a drawn
layout: gates stay on the 0.48 um tracks, a 0.60 um gate needs a whole
track more on each side, and a stacked device adds one 0.96 um column.

.. list-table::
   :header-rows: 1

   * - cell
     - lever
     - leakage (pW)
     - against today
     - worst vector after (pW)
     - rise delay (ps)
     - fall delay (ps)
     - area (um2)
     - area (%)
   * - hv_inv_1
     - today
     - 177.3
     - 1.000
     - A 177.3
     - +0.0
     - +0.0
     - +0.00
     - +0
   * - hv_inv_1
     - L = 0.60 um
     - 112.8
     - 0.636
     - A 112.8
     - +21.6
     - +3.2
     - +4.84
     - +67
   * - hv_inv_1
     - L = 0.80 um
     - 80.9
     - 0.456
     - !A 90.6
     - +50.8
     - +8.4
     - +4.84
     - +67
   * - hv_inv_1
     - stack of two
     - 90.0
     - 0.508
     - !A 90.6
     - +59.0
     - +8.3
     - +4.84
     - +67
   * - hv_inv_1
     - least junctions
     - 177.3
     - 1.000
     - A 177.3
     - +0.0
     - +0.0
     - +0.00
     - +0
   * - hv_nand2_1
     - today
     - 353.5
     - 1.000
     - A&B 353.5
     - +0.0
     - +0.0
     - +0.00
     - +0
   * - hv_nand2_1
     - L = 0.60 um
     - 224.4
     - 0.635
     - A&B 224.4
     - +27.3
     - +3.1
     - +7.26
     - +60
   * - hv_nand2_1
     - L = 0.80 um
     - 160.6
     - 0.454
     - A&B 160.6
     - +64.5
     - +8.0
     - +7.26
     - +60
   * - hv_nand2_1
     - stack of two
     - 179.0
     - 0.506
     - A&B 179.0
     - +74.8
     - +7.9
     - +9.68
     - +80
   * - hv_nand2_1
     - least junctions
     - 353.4
     - 1.000
     - A&B 353.4
     - -0.6
     - -0.8
     - +0.00
     - +0

Only a longer gate or a stack helps, and neither cuts the hot leakage by
more than 2.2 times. The stack of two HV devices gains about as much as
a 0.80 um gate, because the stack effect is weak in these devices, and
the junction and gate-induced leakage of about 8.3 pA a device stays
whatever the gate length. Smaller drains change nothing, because the
junction current is at the gate edge. In hv_inv_1 the worst vector moves
to A low (90.6 pW) once its PMOS is lengthened to 0.80 um or stacked,
so its Liberty figure would stop there unless the NMOS is treated too.
Each lever costs 60 to 80 % of the cell's area and 20 to 75 ps of
rise delay. None is taken into the library by this study.

6. Checks of the study's figures
================================

signoff's arcs check does not simulate the hot corner, and its spec rows
take the ratio bench's figures as printed, so the figures are checked in
the tests. tests/test_leakage_order.py runs an independent ngspice
bench (one operating point a vector, its own deck and sources) on the
schematic netlists of hv_nand2_1, hv_nor2_1 and hv_a21o1oi_1 at
typ_3p30V_25C and hot_3p30V_125C. The vectors must rank in the same
order as the characteriser's, where vectors within 10 % of each other
form one group and the worst vector must fall in the top group, and at
hot_3p30V_125C each vector's figure must lie within 2 % of the second
bench's, with the worst vector more than 10 % above the least so that a
swapped vector fails. tests/test_leakage_study.py holds the ratio bench
of hv_inv_1 at typ_3p30V_25C within 1 % of the characterised worst
vector, its 125 C figure from the header copy within 1 % of the
characteriser's deck at hot_3p30V_125C, and the kit's figure within 1.35
of the kit's Liberty.
tests/test_hot_leakage.py compares hv_inv_1's worst vector at 125 C from
the characteriser's leakage bench (177.3079 pW, vector A) with the
study's own operating point (177.3080 pW), within 1 %. Its two vectors
differ by 1.96 times, so a factor of 2 or the other vector fails.

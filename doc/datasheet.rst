==================================
irstack HV cell library datasheet
==================================

1. Library
==========

irstack holds 3.3 V thick-oxide logic cells for IHP SG13G2, built from
sg13_hv_nmos and sg13_hv_pmos at L = 0.45 um. Each cell is generated
from a pull-down expression in cells/cells.toml. The PMOS network is the
dual of the NMOS network, both are sized by series depth and folded to
their diffusion bands, and the gates are ordered on a common Euler trail
of the two folded networks. The supply is 3.3 V. Standby leakage is the
library's first figure, so the unit NMOS is the kit's least HV width.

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

2. Template
===========

Every cell is drawn on the template below. The values are set in
irstack/layout/template.py, which checks each against the kit's rule
values at run time (tests/test_template.py). signoff's drc check, with
every cell alone in one unflipped row between taps, and its abutment
check, with every pair in every flip, held them in the sign-off run of
section 1.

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
   * - NMOS band
     - Activ between y = 0.42 and 1.12 um
     - Act.b across flipped rows
   * - PMOS band
     - Activ between y = 2.36 and 4.62 um
     - pSD.i1 at the top edge
   * - band gap
     - 1.24 um
     - NW.d1 plus NW.c1
   * - NWell
     - y = 1.74 um to 5.28 um, 0.24 um past the VDD edge
     - NW.d1, NW.c1 with the cell alone in a row
   * - pSD
     - y = 1.74 um to the top edge, except around the NWell tie of hv_tap
     - pSD.i1, pSD.j1
   * - gate pitch
     - 0.96 um, gates on every other x track
     -
   * - side margins
     - Activ 0.105 um, GatPoly 0.09 um, Metal1 0.09 um
     - Act.b, Gat.b, M1.b between abutted cells

The PMOS band is 2.26 um high, so a two-high chain of unit PMOS
(2 x 1.08 um) fits in one finger with 0.10 um to spare. The NMOS band is
0.70 um high, which holds every NMOS of the present cells unfolded. Each
device's Activ is aligned to the rail side of its band, and a row-end
contact is placed as the kit's nmosHV and pmosHV PCells place it
(tests/test_layout_pcell.py compares a one-device stack with both
PCells on Activ, GatPoly and Cont).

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

The ratio is higher than the 2.6 that the plan expected. A device in a
series chain of k is k times the unit width, and a device wider than its
band is folded into equal fingers, the NMOS and PMOS of one input into
the same number (each at least 0.30 um).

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
     - hv_inv_1 (A), hv_nand2_1, hv_nor2_1
   * - Y
     - output
     - hv_inv_1, hv_nand2_1, hv_nor2_1
   * - VDD, VSS
     - supply, Metal1 rails
     - every cell

The schematic netlists in cells/spice were written by hdl21 7.0.0 with
ihp-hdl21 7.0.0. The CDL fallback writer was not used for them.

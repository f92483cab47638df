Uskel datasheet
===============

Uskel cells are MOS current-mode logic gates for IHP SG13G2 on a 0.48 um by 11.34 um site. Each gate steers a constant tail current between two rppd loads, so its outputs swing 400 mV below VDD, and all tails of a block mirror one 50 uA reference through the VBN rail.

1. Cells
--------

The table below is written by ``make views`` from the built cells. The current is the tail current of a logic cell and the reference current of uskel_bias, and R_L is the drawn load at 27 C from the kit's rppd model.

.. include:: cells.rst

2. Sizing of drive 2
--------------------

``uskel::size iss 200e-6 swing 0.4 fanout 4 ltail 1.0`` gives the record below, on the kit's models with every device at the finger count that the layout draws. The voltages are at ss, 1.08 V, with the input high at VDD.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Quantity
     - Value
     - Rule
   * - Tail, W / L
     - 27.7 um / 1.0 um
     - V_DSAT + 100 mV within the tail node at -40 C and 120 C
   * - Reference in uskel_bias, W / L
     - 6.93 um / 1.0 um
     - a quarter of the tail, drawn as two of its eight fingers
   * - Switch pair, W / L
     - 8.34 um / 0.13 um
     - overdrive 0.2 V at tt, 27 C with the whole tail current
   * - gm R_L at the crossing point, tt, 27 C
     - 2.30
     - at least 2
   * - Load, rppd W / L
     - 1.0 um / 7.47 um
     - 2.0 kohm (1989 ohm simulated at tt, 27 C)
   * - V_GS of the conducting switch, -40 C / 120 C
     - 0.767 V / 0.715 V
     -
   * - Tail node, -40 C / 120 C
     - 0.313 V / 0.365 V
     -
   * - Tail V_DSAT, -40 C / 120 C
     - 0.169 V / 0.265 V
     -
   * - Stack margin, -40 C / 120 C
     - 44 mV / 0 mV
     - at least 0
   * - Input capacitance of A, schematic
     - 17.1 fF
     - charge over swing at tt, 27 C
   * - Rated load at fan-out 4
     - 76.6 fF
     - 4 x (17.1 fF + 2 fF of wire)

3. Measured figures
-------------------

The figures below were measured on the extracted cells from ``signoff extract`` in the run of ``make check`` that closed this release. The bias figure comes from ``signoff sim signoff/uskel.toml bias --corner tt`` and ``--corner ss``, the capacitances from ``char/cin.tcl`` at each corner.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - tt, 1.20 V
     - ss, 1.08 V
   * - Mirrored tail current, -40 C / 27 C / 120 C
     - 200.8 / 202.7 / 204.6 uA
     - 186.3 / 189.6 / 193.1 uA
   * - Mirror error, largest over temperature (limit 10%)
     - 2.3%
     - 6.9%
   * - Input capacitance of uskel_buf_2 A / A_N
     - 18.9 / 17.9 fF
     - 18.7 / 17.8 fF
   * - Capacitance of the VBN pin of uskel_buf_2
     - 238 fF
     - 233 fF
   * - Leakage between the rails of the three fillers
     - 0 nA
     - 0 nA

A is 1 fF larger than A_N because its gate bar runs over the A_N device to reach track 0. The filler leakage is zero because a filler holds no device between its rails; the bench is there to catch a short or a stray device.

4. Not yet measured
-------------------

The DC benches (swing, swing error, tail current and headroom margin), the transient benches (delay and toggle rate), the Liberty timing tables and the comparison with the kit's sg13g2_stdcell cells are not built yet. Each stands on ``signoff/pending`` with its reason.

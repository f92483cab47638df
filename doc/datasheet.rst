Uskel datasheet
===============

Uskel cells are MOS current-mode logic gates for IHP SG13G2 on a 0.48 um by 11.34 um site. Each gate steers a constant tail current between two rppd loads, so its outputs swing 350 mV below VDD, and all tails of a block mirror one 50 uA reference through the VBN rail.

1. Cells
--------

The table below is written by ``make views`` from the built cells. The current is the tail current of a logic cell and the reference current of uskel_bias, and R_L is the load that the kit's rppd model gives in ngspice at tt, 27 C during sizing.

.. include:: cells.rst

2. Sizing of drive 2
--------------------

``uskel::size iss 200e-6 swing 0.35 fanout 4 ltail 1.0`` sizes the buffer on the kit's models, with every device at the finger count that the layout draws and every rule checked at tt and ss, at -40 C, 27 C and 120 C. The switch pair is the narrowest drawn width that keeps a DC gain of 1.5 at the crossing point, 50 mV of V_DS - V_DSAT on the conducting switch and the tail, and the off switch within 2% of the tail current. The tail is shared with the two-level record so that one bias serves both kinds of cell. The table below is written from the record ``build/size/uskel_buf_2.dict`` by ``tclsh doc/sizing_table.tcl`` and copied by ``make views``.

.. include:: sizing.rst

The pair is 7.28 um in 8 fingers, bound by the gain at tt, 120 C. One drawn step narrower (7.20 um) gives a gain of 1.498 there (``make study``, section 5), which sweeps the width further down.

3. Layout of uskel_buf_2
------------------------

The switch pair is one row of sixteen fingers in groups of two, A and A_N in turn, so that every drain column belongs to one output and every source column to the tail. The A gates meet a poly bar below the row and the A_N gates one above it. The Y drains run down across the A bar to a Metal2 bus and the Y_N drains up across the A_N bar to another, so each input sees the same bar, crossings and bus. Nothing but an input's own via pad lies under its pin stripe. The load heads sit above the pin tracks, which leaves the height under the pair to the shared tail of 8 fingers of 4.16 um.

The pin capacitances below come from ``make pincap``, which runs ``char/cin.tcl`` on the extracted netlist and on the CDL at tt, 27 C (charge over the swing with the pair driven differentially) and ``char/pincap.py`` on both.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Pin
     - Extracted (fF)
     - Schematic (fF)
     - Ratio
   * - A
     - 16.77
     - 11.40
     - 1.47
   * - A_N
     - 16.71
     - 11.40
     - 1.47

A and A_N agree within 0.4%. The two 0.20 um Metal2 pin stripes that the template places on adjacent tracks from y = 2.40 um to 9.60 um couple 1.18 fF to each other and 0.31 fF each to the substrate (``make stripes``, a Magic extraction of the two stripes alone). Driven in antiphase they add 2.67 fF to each pin, so the 1.25 ratio that the redraw aimed for is not reached on this template. The item stands on ``signoff/pending`` as ``own:pincap:uskel_buf_2``.

The Y output carries 6.41 fF of wiring against 4.49 fF on Y_N in the extracted netlist, and most of the difference is coupling to the tail net, 2.53 fF against 0.99 fF (``make review``, review figures, section 10).

4. Measured figures
-------------------

The figures below were measured on the extracted cells from ``signoff extract`` in the run of ``make check`` on this release, and are the same as ``signoff sim`` gives bench by bench. The DC figures come from bench ``buf_2_dc``, which runs -40 C, 27 C and 120 C at each corner (``signoff sim signoff/uskel.toml buf_2_dc --corner tt`` prints them with the ungated ones). The transient figures come from bench ``buf_2_ac`` at each corner's own temperature. Inputs reach the buffer through an extracted uskel_buf_2, and VBN comes from uskel_bias fed with 50 uA.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure (limit)
     - tt, 1.20 V, -40 / 27 / 120 C
     - ss, 1.08 V, -40 / 27 / 120 C
   * - ``swing_mv`` (315 to 385)
     - 349.8 / 354.7 / 358.4
     - 354.2 / 363.2 / 373.4
   * - ``swing_error_pct`` (at most 10)
     - 0.22 / 0.59 / 2.06
     - 0.07 / 0.23 / 1.00
   * - ``tail_error_pct`` (at most 10)
     - 0.81 / 1.94 / 2.99
     - 6.96 / 5.10 / 3.17
   * - ``margin_mv`` (at least 50)
     - 186.6 / 144.5 / 82.4
     - 153.0 / 137.2 / 106.1
   * - ``off_share_pct``, nominal input
     - 0.11 / 0.30 / 1.03
     - 0.03 / 0.12 / 0.50
   * - ``off_share_low_pct``, input 315 mV
     - 0.36 / 0.87 / 2.43
     - 0.15 / 0.50 / 1.77
   * - ``gain`` at the crossing point
     - 1.82 / 1.71 / 1.53
     - 1.96 / 1.85 / 1.65
   * - ``delay_ps`` at fan-out 4 (at most 50)
     - 107.8 at 27 C
     - 117.8 at 120 C
   * - ``toggle_ghz`` at fan-out 1 (at least 5)
     - 3.31 at 27 C
     - 2.97 at 120 C
   * - ``bias.mirror_error_pct`` (at most 10)
     - 0.82 / 1.97 / 3.10
     - 6.96 / 5.08 / 3.07

``swing_mv`` is the least over the two input vectors of the swing in the expected direction. ``swing_error_pct`` compares it with R_L times the measured tail current, where R_L is recomputed from the extracted rppd's width and length and the kit's sheet and end resistance at the corner and temperature. ``margin_mv`` is the least V_DS - V_DSAT over the tail fingers and the switch that carries at least half of the tail. ``delay_ps`` is the larger of the rise and fall delays between the 50% differential crossings of the input and output, with four buffer inputs and 8 fF of wire on each output. ``toggle_ghz`` is the highest square-wave rate at which half the peak-to-peak differential output stays at 80% of the DC swing, with one buffer input and 2 fF on each output, from a geometric bisection in 10 steps between 0.5 GHz and 20 GHz. Off share, its value at a 315 mV input and gain gate nothing.

The toggle rate was compared with a hand calculation from the measured time constants (``python3 doc/study/toggle_check.py --corner tt``, and ``--corner ss``). The driver's and the buffer's differential outputs have time constants of 58.0 ps and 64.8 ps at tt (63.2 ps and 71.7 ps at ss) from their 10% to 90% times. A single pole of the buffer driven by a full square wave keeps 80% of its swing up to 3.51 GHz at tt and 3.17 GHz at ss, and the two poles in cascade up to 2.14 GHz and 1.95 GHz. The bench's 3.31 GHz and 2.97 GHz lie between the two, at 0.94 times the single-pole figure, because the buffer switches harder than a linear stage. Note that the bench's amplitude, half the peak-to-peak output, includes the spikes that the driver's fast input edges couple to the outputs, so ``toggle_ghz`` reads somewhat high.

The same bench on the schematic netlists (``signoff sim signoff/uskel.toml buf_2_ac --corner tt --schematic``) gives 73.7 ps and 6.00 GHz. The extracted pins, 1.47 times the schematic ones, account for most of the difference.

The mirror error comes from ``signoff sim signoff/uskel.toml bias``, which feeds uskel_bias with 50 uA and measures the supply current of one uskel_buf_2 on its VBN. The filler leakage from bench ``fill_leak`` reads 0 nA because a filler holds no device between its rails. That bench is there to catch a short.

5. Pair width study
-------------------

The table below is written by ``make study`` (``tclsh doc/study/pair_sweep.tcl``), which evaluates the sizing's own rules at forced pair widths with the drawn 33.28 um tail, measures the schematic pin with ``char/cin.tcl`` and runs the five-stage chain of ``doc/study/fo4_chain.sp``. Its delays are those of a schematic chain whose next stage is one of the four loads, so they differ from ``buf_2_ac``.

.. include:: pair_sweep.rst

The gain binds first, at 7.20 um. Below it the stack rule fails from 6.72 um, the off share from 5.28 um and the tail margin from 4.32 um.

6. Not yet measured
-------------------

The Liberty timing tables and the comparison with the kit's sg13g2_stdcell cells are not built yet. Each stands on ``signoff/pending`` with its reason.

Uskel plan changes
==================

The library follows its architecture plan except where the first layouts and simulations showed that a number or a rule had to change. Each change is listed here with its reason and the run that showed it. The Uskel design review records what a fresh review of these changes found.

1. Sizing of the upper pair
---------------------------

The first build sized the upper pair for 0.2 V of overdrive at tt, 27 C with gm R_L of at least 2, at a 400 mV swing. That rule left the conducting switch about 25 mV of V_DS - V_DSAT at tt, 120 C against 50 mV, because the input high is VDD and the output low VDD - swing, so the switch sees V_GD equal to the swing. The specification now states a 350 mV swing, and the rule is gone. The pair is the narrowest drawn width that meets the margin, off-share and DC gain rules at every corner and temperature, 7.28 um in 8 fingers for drive 2, bound by the gain at tt, 120 C (the datasheet, sections 2 and 5).

``uskel::size`` simulates every device with the finger count that the layout draws.

2. Sizing of the tail
---------------------

The tail is the narrowest that leaves 100 mV between its V_DSAT and the tail node at ss, 1.08 V, at both -40 C and 120 C. The plan names -40 C, where the node is lowest, but V_DSAT is largest at 120 C and binds there.

One uskel_bias feeds every cell of a block, so every drive-2 tail is a copy of the same reference, and the tail must leave its margin in the deepest stack that the drive draws. The build sizes the one-level and the two-level stacks and takes the wider tail of the two, which is the two-level tail of 33.28 um today.

The tail is drawn as iss / iref copies of the reference device of uskel_bias, finger for finger: two 4.16 um fingers in uskel_bias and eight in uskel_buf_2. The copies give 186.1 uA to 206.1 uA over tt and ss from -40 C to 120 C, a mirror error of 6.95% at most (``signoff sim signoff/uskel.toml bias --corner tt`` and ``--corner ss``).

3. Cell layouts
---------------

The template of the plan holds: site, rails, bias rail and pin tracks are unchanged and checked by ``tcl/template_check.py``. Within it, the following were chosen.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Choice and reason
   * - Substrate ties
     - A ptap strip the full cell width at y = 0.22 um to 0.62 um under the VSS rail. Its pSD stays 0.19 um inside the outline, because flipped rows otherwise put two pSD edges 0.24 um apart (pSD.b, 0.31 um).
   * - Load well
     - One n-well over both loads, 0.31 um inside the cell outline on every side, so that two cells' wells are either 0.62 um apart or none is near the edge (NW.b).
   * - Well tie
     - Drawn as Magic's nsubdiff (n+ Activ in NWell) inside the load well under the VDD rail's lower edge, which the kit's KLayout LVS deck reads as a well tap. Magic's own ntap type, which it extracts as the ntap1 device, writes an nBuLay under the whole well, which fails NBL.e. No sg13g2:: generator draws ptap1 or ntap1, so both ties are painted.
   * - Loads
     - Vertical rppd, 1.0 um wide. The output is the top head, at the level of the drain buses, and the bottom heads reach VDD through a 0.5 um Metal1 strap right of the loads, so the whole DC path runs on Metal1 and contacts with no via.
   * - Gates
     - Wired by poly bars outside the diffusion, with one contact each. The generator's own gate contacts would sit within 0.08 um of the source straps.
   * - Contacts
     - Every terminal that carries tail current has at least two cuts per 200 uA. A 1.0 um rppd head drawn with ``bar 0`` holds three cuts, so a drive-4 load needs a wider head or a second contact row.
   * - Metal1 for tail current
     - Every Metal1 path that can carry the whole tail current is at least iss / (0.6 mA per um) wide: the drain buses and the tail bus 0.34 um, the VDD strap 0.50 um and the foot bar 0.40 um at 200 uA. The widths follow iss, so a drive-4 cell draws them wider.
   * - Bias cell
     - A diode-connected reference, a 0.5 um by 4 um rppd from the diode node to VBN and an 8 um by 2 um gate capacitor on VBN. The resistor and capacitor filter the bias line; the resistor carries no DC current, so VBN equals the diode voltage.

4. Layout handed to signoff
---------------------------

Magic's GDS writer leaves EXTBlock (111/0) off its rppd cells, and Magic reading that GDS back finds no resistor. ``tcl/extblock.py`` draws EXTBlock 0.18 um around each rppd's poly in the cell that holds it, and the resulting ``build/gds/CELL.gds`` is the layout that signoff checks. ``build/mag`` keeps the same cells as Magic drew them.

5. Faults
---------

The tail contact fault of the plan removes "the only contact" on the tail drain node. A single contact would carry the whole 200 uA, over the project's own rating of 0.18 mA at 120 C, and the design is never weakened so that a fault is caught. The cell has two drain columns of many contacts each, and the fault cuts all of them off the tail node: its patch leaves out the Metal1 straps that join the drain columns to the tail bus.

6. Budgets and rules from the second review
-------------------------------------------

A second reading of the plan raised five cases (issue 7). Each was run as the shortest simulation or calculation that shows it, on schematic netlists because only the buffer and the bias cell are drawn. The decks are in ``tests/cases/review7`` and run as ``tests/cases/review7/run.sh DECK record CORNER``; the ``record`` size set there is the two-level record of 19:20 (8.00 um upper pairs, 12.18 um lower pairs, 29.04 um tail), before the sizing modelled fingers. The plan takes the rules below.

6.1 Decoder delay budget
~~~~~~~~~~~~~~~~~~~~~~~~

The rated load of a drive-2 output is fan-out 4, as ``uskel::size`` is called with, so that a delay row cannot be met by a smaller fan-out. The input capacitance in the Liberty is the charge into the pin over the swing on the extracted cell with the complementary pin moving the other way (18.9 fF for A of uskel_buf_2); the figures of this section are schematic charges of the review record's 8.0 um pairs, taken with a 0.4 V differential step.

At ss each stage costs about 0.69 R_L C, where R_L is 2216 ohm and C is the sum of the driven pins, 2 fF of wire per pin and the driving cell's own output (about 10 fF for a two-level gate and 20 fF for the latch). A stage whose input is a lower-pair pin costs about 30 ps more, because the lower drains and the upper common source must slew first. An upper-pair pin measured 11.8 fF and a lower-pair pin 18.0 fF at ss (``pins.sp``). The table below is the simulated b0 path at ss with b0 and the first-level nets on upper-pair pins (``chain.sp``).

.. list-table::
   :header-rows: 1
   :widths: 30 40 15 15

   * - Stage
     - Load
     - 0.69 R C
     - Simulated
   * - Test mux, A0 to b0
     - 2 upper pins, wire, own output: 40.4 fF
     - 62 ps
     - 57 to 58 ps
   * - First level, b0 to b1 | b0
     - 2 upper pins, wire, own output: 37.9 fF
     - 58 ps
     - 55 to 57 ps
   * - Second level, to t1
     - latch D, wire, own output: 24.1 fF
     - 37 ps
     - 40 to 42 ps
   * - Latch, D to Q
     - buffer pin, wire, own output: 33.6 fF
     - 51 ps
     - 65 to 67 ps

Every two-input gate has one lower-pair pin, so each input reaches at most one of them on its way to a latch: b0 and the first-level nets use upper-pair pins, b1 uses lower-pair pins at the first level, and b2 uses lower-pair pins at the second level through buffers with a fan-out of 2 or less. The budget at ss is then 160 ps from b0 and 190 ps from b1 to the latch outputs, plus 57 ps for the test mux. b2 is slower still: through its buffers to six lower-pair pins, one gate and the latch it comes to about 313 ps to 328 ps by the same stage figures, and the register pins that section 6.2 adds to every mux output raise the mux stage from 62 ps to 83 ps to 114 ps. The ``dec3`` bench prints the delay of each input bit. ``dec3_delay`` (50 ps) cannot be met with three CML stages at these currents, and it stays on ``signoff/pending`` with this budget until the stage count or the device changes. The same arithmetic gives ``buf_2_delay`` about 94 ps at its rated load of fan-out 4 (``fanout.sp``), against 50 ps.

6.2 Test pattern source
~~~~~~~~~~~~~~~~~~~~~~~

The register's shift and XOR inputs are the three mux outputs, not the flip-flop outputs. A test run starts with at least one clock in data mode with nonzero data, which leaves the register in a nonzero state, and the register then runs through the seven nonzero states. Row 000 is covered in data mode. ``tests/cases/review7/lfsr.py`` enumerates the eight states both ways: the flip-flop-fed register stays at 000, the mux-fed one leaves it after one data clock.

6.3 Supply straps
~~~~~~~~~~~~~~~~~

A 1.44 um Metal1 rail carries 0.864 mA into each strap at 120 C (1 mA/um, 60% at 120 C). At the plan's 40 uA per um over both rows, 50 um puts 1.00 mA into each strap, over the rating, while the drop is only 1.6 mV. Straps are therefore at most 43.2 um (90 sites) apart, where the drop is 1.2 mV. The block build computes, for each rail segment between two straps, the share of every tail on it that flows to each end (both rows, each tail split in inverse proportion to its distance from the two straps) and fails when the current into a strap from one side exceeds 0.86 mA. It also checks each strap's total, up to 1.73 mA per shared rail, against the strap's own width and the cut count of its via stack at each rail crossing at 0.18 mA a cut. This is arithmetic only; the block's ``analyze_power_grid`` run comes with the block.

6.4 Divide-by-two toggle rate
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A flip-flop whose master misses every third clock edge still shows 91% of its DC swing, so a swing test alone accepts a clock that is too fast (``tests/cases/review7/divider.py``, a behavioural model). ``toggle_ghz`` of uskel_dff_2 accepts a clock frequency only when, over 16 clock periods after 8 settling periods, the differential output crosses zero exactly once in each clock period, the lag of each crossing after its clock edge is constant to within 10% of a period, and between every two crossings the output reaches 80% of its DC swing. A looser count (crossings 0.5 to 1.5 periods apart) also accepted a divider that runs free of the clock. A schematic dff_2 reaches only 76% of its swing at 5 GHz at ss with an ideal clock, so row ``dff_2_toggle`` is expected to be missed until the latch is resized.

6.5 Contacts on tail current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every source or drain column and every rppd head of a cell that carries tail current has at least two contact cuts per 200 uA, checked by ``submit/contacts.py`` on the built GDS in ``make check``. The fault of section 5 disconnects all of the tail's drain columns, so it is caught by ``lvs`` without a single-contact layout.

6.6 The margin figure
~~~~~~~~~~~~~~~~~~~~~

``margin_mv`` is the least V_DS - V_DSAT, by the model's own V_DSAT, over the tail and the upper devices that carry at least half of the tail current in the vector. Taken over every upper device it fails every two-level cell, because a device that carries 1% of the tail sits 131 mV below saturation at tt, 120 C.

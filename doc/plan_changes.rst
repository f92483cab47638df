Uskel plan changes
==================

The library follows its architecture plan except where the first layouts and simulations showed that a number or a rule had to change. Each change is listed here with its reason and the run that showed it. The Uskel design review records what a fresh review of these changes found.

1. Sizing of the upper pair
---------------------------

The plan sizes the upper pairs for an overdrive near 0.2 V at tt, states that this gives gm R_L of at least 3, and makes them no wider than that. On the kit's models the two cannot both hold. At the crossing point each device carries iss / 2, so gm R_L = (gm / I_D) x swing / 2, and 3 at a 400 mV swing needs gm / I_D of 15 per volt. ``uskel::size`` with that rule gave a 16.3 um pair at 200 uA, 32 fF on each input pin, and an upper device 48 mV into triode at tt, 120 C.

The rule is now the plan's overdrive. The upper pair is the narrowest whose conducting device, carrying the whole tail current, has V_GS - V_TH of at most 0.2 V at tt, 27 C. gm R_L at the crossing point, tt, 27 C, must then be at least 2, or ``uskel::size`` refuses the record. At 200 uA and 400 mV this gives an 8.34 um pair in ten fingers, 17.1 fF per input pin on the schematic (18.9 fF on the extracted cell) and gm R_L = 2.30 (``uskel::size iss 200e-6 swing 0.4 fanout 4``). A gain of 2 still regenerates a degraded level, and a 400 mV input steers the tail fully, because the crossing-point overdrive (0.11 V) is well under swing / sqrt(2).

``uskel::size`` simulates every device with the finger count that the layout draws. Against one wide finger, ten 0.84 um fingers lower gm by about 25% at the same width, and eight tail fingers lower V_DSAT by about 10%.

2. Sizing of the tail
---------------------

The tail is the narrowest that leaves 100 mV between its V_DSAT and the tail node at ss, 1.08 V, at both -40 C and 120 C. The plan names -40 C, where the node is lowest, but V_DSAT is largest at 120 C and binds there: the 200 uA tail is 27.7 um at 1.0 um length, and the stack margin at ss, 120 C is zero by construction (44 mV at -40 C).

The tail is drawn as iss / iref copies of the reference device of uskel_bias, finger for finger: two 3.47 um fingers in uskel_bias and eight in uskel_buf_2. A single wide tail mirrored from a narrow reference gave 245.7 uA for 200 uA at ss, -40 C in the sizing bench; the copies give 186.3 uA to 204.6 uA over tt and ss from -40 C to 120 C, a mirror error of 6.9% at most (``signoff sim signoff/uskel.toml bias --corner tt`` and ``--corner ss``).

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
     - Drawn as Magic's nsubdiff inside the load well under the VDD rail's lower edge. The kit's KLayout decks read it as ntap1. Magic's own ntap type writes an nBuLay under the whole well, which fails NBL.e.
   * - Loads
     - Vertical rppd, 1.0 um wide. The output is the top head, at the level of the drain buses, and the bottom heads reach VDD through a 0.5 um Metal1 strap right of the loads, so the whole DC path runs on Metal1 and contacts with no via.
   * - Gates
     - Wired by poly bars outside the diffusion, with one contact each. The generator's own gate contacts would sit within 0.08 um of the source straps.
   * - Contacts
     - Every terminal that carries tail current has at least two cuts per 200 uA (each rppd head has two, each pair source or drain column at least two).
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

Every two-input gate has one lower-pair pin, so each input reaches at most one of them on its way to a latch: b0 and the first-level nets use upper-pair pins, b1 uses lower-pair pins at the first level, and b2 uses lower-pair pins at the second level through buffers with a fan-out of 2 or less. The budget at ss is then 160 ps from b0 and 190 ps from b1 to the latch outputs, plus 57 ps for the test mux. ``dec3_delay`` (50 ps) cannot be met with three CML stages at these currents, and it stays on ``signoff/pending`` with this budget until the stage count or the device changes. The same arithmetic gives ``buf_2_delay`` about 94 ps at its rated load of fan-out 4 (``fanout.sp``), against 50 ps.

6.2 Test pattern source
~~~~~~~~~~~~~~~~~~~~~~~

The register's shift and XOR inputs are the three mux outputs, not the flip-flop outputs. A test run starts with at least one clock in data mode with nonzero data, which leaves the register in a nonzero state, and the register then runs through the seven nonzero states. Row 000 is covered in data mode. ``tests/cases/review7/lfsr.py`` enumerates the eight states both ways: the flip-flop-fed register stays at 000, the mux-fed one leaves it after one data clock.

6.3 Supply straps
~~~~~~~~~~~~~~~~~

A 1.44 um Metal1 rail carries 0.864 mA into each strap at 120 C (1 mA/um, 60% at 120 C). At the plan's 40 uA per um over both rows, 50 um puts 1.00 mA into each strap, over the rating, while the drop is only 1.6 mV. Straps are therefore at most 43.2 um (90 sites) apart, where the drop is 1.2 mV, and the block build computes each strap's share of every tail between it and its neighbours (both rows, each tail split between the two straps in inverse proportion to its distance from them) and fails when a share exceeds 0.86 mA. This is arithmetic only; the block's ``analyze_power_grid`` run comes with the block.

6.4 Divide-by-two toggle rate
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A flip-flop whose master misses every third clock edge still shows 91% of its DC swing, so a swing test alone accepts a clock that is too fast (``tests/cases/review7/divider.py``, a behavioural model). ``toggle_ghz`` of uskel_dff_2 accepts a clock frequency only when, over 16 clock periods after 8 settling periods, successive crossings of the differential output are between 0.5 and 1.5 clock periods apart, at least 16 crossings occur, and between every two crossings the output reaches 80% of its DC swing.

6.5 Contacts on tail current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every source or drain column and every rppd head of a cell that carries tail current has at least two contact cuts per 200 uA, checked by ``submit/contacts.py`` on the built GDS in ``make check``. The fault of section 5 disconnects all of the tail's drain columns, so it is caught by ``lvs`` without a single-contact layout.

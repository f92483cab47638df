Uskel design review
===================

1. Findings of the plan's review
--------------------------------

Three readers who had no part in the plan read it before any cell was drawn and hunted faults in ordinary operation, limits and budgets. The table below carries each of their findings with the fix in the plan and the test or run that covers it here. A run named "planned" belongs to the issue given with it.

.. list-table::
   :header-rows: 1
   :widths: 4 18 30 7 22 19

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Least-width switch pairs leave no headroom
     - At ss, 1.08 V, -40 C a least-width pair needs V_GS of 1.0 V to 1.1 V and the tail falls into triode.
     - high
     - ``uskel::size`` sizes the upper pair for overdrive, the lower pair for a 50 mV drop and the tail for the stack at ss, 1.08 V, -40 C and 120 C, and refuses a stack that does not close.
     - ``tests/test_size.tcl`` case size-stack-1 (a stack held to 25 um devices is refused) and size-nominal-7; rows ``*_margin`` planned in issue 3
   * - 2
     - The lower device that should be off conducts
     - With least-width pairs the off device of an AND2 takes about 12% of the tail at tt.
     - high
     - ``uskel::size`` holds the off device to 2% of ``iss`` at every corner and temperature.
     - ``uskel::size`` refuses a record over 2% (levels 2); rows ``*_swing`` and ``*_swing_error`` planned in issue 3
   * - 3
     - Gain near 1 lets the swing shrink along a chain
     - gm R_L = 1.15 at tt with least-width pairs, and a chain settles near 343 mV.
     - high
     - The upper pair is sized for 0.2 V of overdrive and gm R_L at the crossing point must be at least 2 (section 3 below gives why not 3).
     - ``tests/test_size.tcl`` case size-nominal-7 and size-limit-5 (swing 0.2 V refused on the gain floor); row ``buf_2_swing`` planned in issue 3
   * - 4
     - Lower-pair pins are too large for the clock and the b2 net
     - Seven latch clocks on one uskel_buf_4 give 2.0 GHz; b2 on six lower pins gives 139 ps.
     - high
     - High fan-out signals go to upper-pair pins, clocks through uskel_buf_4 trees of fan-out 2 or less.
     - planned: ``dec3`` row ``delay_ps`` (issue 4), ``toggle_ghz`` rows (issue 5)
   * - 5
     - The decoder cannot separate 001 from 010
     - The second level lacked b1, so at most 6 of 8 rows could be right.
     - medium
     - The second level takes b1 too.
     - planned: ``dec3`` row ``rows_ok`` = 8 (issue 4)
   * - 6
     - signoff had neither the CML levels nor VBN as a bias port
     - Without ``levels`` every cell fails ``logic``; without ``bias`` VBN is driven as data.
     - high
     - ``legal``, ``levels``, ``bias = {VBN = "open"}`` and the uskel_bias fixture in ``signoff/uskel.toml``.
     - signoff ``logic`` passes on uskel_buf_2 at tt and ss (``make check``)
   * - 7
     - ``rebuilt`` could not fail
     - ``make`` rewrote the committed views before signoff compared them.
     - high
     - Generators write only into ``build/``; ``make views`` copies, and CI never runs it.
     - signoff ``rebuilt`` (18 items) in ``make check``
   * - 8
     - Removing M3 was caught by nothing
     - The tail-node range moves from 0.1 mV to 70 mV without M3, but no row looked at it.
     - high
     - Row ``and2_2_tail_spread`` and a fault that removes M3.
     - planned: fault ``level_matching_removed`` (issue 3), on ``signoff/pending``
   * - 9
     - Flipped rows share a rail, doubling its current
     - A shared VSS rail carries 2.8 mA into each strap against 1.44 mA allowed.
     - medium
     - Both rows counted, 7 drive-2 tails between straps. Case 3 of section 2 moves the strap pitch to 35 um.
     - planned: the block's ``analyze_power_grid`` run and the strap count (issue 4)
   * - 10
     - 10% and 90% slew thresholds may never be crossed
     - At ss, 120 C the high level settles 42 mV below VDD.
     - medium
     - Slew thresholds at 20% and 80% of the swing, for each corner's VDD.
     - ``tests/test_views.tcl`` (thresholds at both corners against a hand calculation); signoff ``liberty``
   * - 11
     - The CI time closes only with small constraint tables
     - 25-point setup and hold tables with 12 bisection steps need about 4,800 runs.
     - medium
     - 3 by 3 constraint tables, 8 bisection steps, 10 toggle steps.
     - the CI time in each closing note; characterisation planned in issue 5

2. Cases of the second review
-----------------------------

A second reading of the plan raised five cases, none of them simulated. Each was run as the shortest simulation or calculation that shows it (Uskel plan changes, section 6, gives the numbers and the decks). The table below gives the verdict, the fix and what covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 18 30 8 22 18

   * - No.
     - Case
     - Result
     - Severity
     - Fix
     - Covered by
   * - 1
     - The decoder path cannot meet 50 ps
     - Holds, with other numbers. A lower-pair pin is 18.0 fF against 11.8 fF for an upper one at ss, not several times larger, but the driving cell's own output adds 10 fF to 20 fF. The b0 path is 160 ps to 166 ps at best and the b1 path 190 ps at ss (schematic chain).
     - high
     - A stage budget in the plan; each input reaches at most one lower-pair pin; ``dec3_delay`` and ``buf_2_delay`` stay on the pending list with the budget.
     - ``tests/cases/review7/chain.sp`` and ``fanout.sp``; planned: bench ``dec3`` (issue 4)
   * - 2
     - The test pattern can start and stay at 000
     - Holds. The suggested mux-fed register leaves 000 after one data clock with nonzero data.
     - medium
     - The register takes its inputs from the mux outputs; a test run starts with one nonzero data clock.
     - ``tests/cases/review7/lfsr.py``; planned: phase 7
   * - 3
     - Straps 50 um apart overload the rails
     - Holds: 1.00 mA into each strap against 0.864 mA. The largest pitch that meets both the current and the 2 mV drop is 43.2 um, not 35 um.
     - medium
     - Straps at most 43.2 um apart, and a block-build check of each strap's share against 0.86 mA.
     - planned: the block build (issue 4)
   * - 4
     - The toggle row does not check division by two
     - Holds: a divider that misses every third edge still shows 91% of its swing.
     - medium
     - ``toggle_ghz`` of dff_2 also counts output crossings per clock period.
     - ``tests/cases/review7/divider.py``; planned: phase 7
   * - 5
     - The tail contact fault needs one overloaded contact
     - The rating holds (0.18 mA per cut at 120 C), the premise does not: the drawn tail node has 48 cuts, and the fault cuts every drain column off the node instead.
     - medium
     - Two cuts per 200 uA on every tail-current terminal; the fault leaves out the drain straps.
     - ``submit/contacts.py`` in ``make check``; signoff fault ``tail_contact_cut``

3. Findings of the first build
------------------------------

Drawing and checking the first cells showed faults that no reading had found. The table below lists them with their fix and the run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 4 22 34 8 32

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix and cover
   * - B1
     - A gain of 3 and 0.2 V of overdrive exclude each other
     - gm R_L = 3 at the crossing point needs a 16.3 um pair with 32 fF pins, in triode by 48 mV at tt, 120 C.
     - high
     - Overdrive rule with a gain floor of 2 (Uskel plan changes, section 1); ``tests/test_size.tcl`` size-nominal-7 and size-limit-5
   * - B2
     - One wide finger misstates the drawn devices
     - At 8 um, ten fingers give 25% less gm than one finger; the record's pin capacitance was 33% high and the tail's V_DSAT 10% high.
     - medium
     - ``uskel::size`` simulates the drawn finger counts; ``tests/test_size.tcl`` hand estimates
   * - B3
     - A wide tail mirrored from a narrow reference is off by 23%
     - 245.7 uA for 200 uA at ss, -40 C.
     - high
     - The tail is iss / iref copies of the reference finger; row ``bias_mirror`` (6.9% at most)
   * - B4
     - Magic's ntap type writes an nBuLay under the load well
     - KLayout NBL.e between the well and the tail's diffusion.
     - high
     - The well tie is drawn as nsubdiff; signoff ``drc``
   * - B5
     - Magic's GDS has no EXTBlock on rppd
     - Magic reading the GDS back finds no resistor, so ``lvs`` sees 0 of 2 loads.
     - high
     - ``tcl/extblock.py`` adds it; signoff ``lvs``
   * - B6
     - Flipped rows bring substrate-tie implants too close
     - pSD edges 0.24 um apart across the shared VSS rail (pSD.b, 0.31 um).
     - medium
     - Tie strip 0.22 um inside the outline; signoff ``abutment``
   * - B7
     - A via1 drawn at its cut size gets no cut in the GDS
     - Magic writes a via1 cut only into an area of 0.20 um or more, so every via was open.
     - high
     - Via areas of 0.20 um; signoff ``lvs``
   * - B8
     - Magic finds an instance by the prefix of its name
     - Placing MA after MAN moved MAN, and the buffer lost half of its pair.
     - high
     - No instance name is a prefix of another (tcl/circuit.tcl); signoff ``lvs``

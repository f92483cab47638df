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

4. Fresh review of the plan changes
-----------------------------------

One reader who had seen only the architecture plan, the locked limits and the Uskel plan changes tried to break the changes with failing cases, on schematic decks of the kit's models. The table below gives each finding, its fix and what covers it. The reader found no fault in the substrate-tie inset, the load well spacing, the EXTBlock step, the tail contact fault, the level-matching fault (78 mV to 92 mV of tail spread without M3 against 1.1 mV with it), the test-pattern logic and the strap arithmetic, and found the other DC rows of an AND2 at these sizes within their limits.

.. list-table::
   :header-rows: 1
   :widths: 4 18 32 8 20 18

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The conducting switch misses the 50 mV margin at tt, 120 C
     - 25.4 mV in buf_2 and 27.6 mV in an AND2's M3 (schematic). A 5.5 um pair gives 52 mV but gm R_L 2.04 and a lower tail node; only a 360 mV swing closed every DC row of an AND2.
     - high
     - Not fixed: the 400 mV swing with inputs high at VDD puts V_GD at the swing, above V_TH at 120 C. The conflict goes to the owner of the specification, with the figures in Uskel plan changes, section 1.
     - open: ``uskel:spec:buf_2_margin`` on the pending list with the figure; bench ``buf_2_dc`` (issue 3)
   * - F2
     - A tail sized on the one-level stack can starve a two-level cell
     - The 27.8 um tail with a 12.2 um lower pair leaves 48 mV in an AND2 at ss, 120 C.
     - high
     - All drive-2 tails copy one reference, so the build sizes both stacks and draws the wider tail (``uskel::circuit::shared_tail``). The two-level record's wider pair (14.7 um, for the 0.72 V budget) gives it a 26.5 um tail, so the one-level tail binds today.
     - ``tests/test_cdl.tcl`` cases tail-1 to tail-4 (both orders, 10 nm apart, garbled); ``and2_2_margin`` planned in issue 3
   * - F3
     - dff_2 cannot reach 5 GHz at ss
     - 320 mV peak against 336 mV (80% of 420 mV) at 5 GHz with an ideal 10 ps clock (schematic).
     - high
     - The latch is to be resized in phase 7; the row carries the figure meanwhile.
     - open: ``uskel:spec:dff_2_toggle`` on the pending list
   * - F4
     - Delay rows can be met by lowering the rated fan-out, and the input capacitance was stated three ways
     - buf_2 takes 36.5 ps at fan-out 1 and 96.6 ps at fan-out 4 at ss; 17.1 fF, 18.9 fF and 11.8 fF were all quoted.
     - medium
     - Rated fan-out fixed at 4; one Liberty definition of pin capacitance (Uskel plan changes, section 6.1).
     - open: ``uskel:spec:buf_2_delay`` with 94 ps; planned: bench ``buf_2_ac`` and signoff ``arcs`` (issue 5)
   * - F5
     - The decoder budget left out b2 and the register pins
     - b2 comes to 313 ps to 328 ps; register pins raise the mux stage to 83 ps to 114 ps.
     - medium
     - Budget extended to all three inputs; ``dec3`` to print each input's delay.
     - open: ``uskel:spec:dec3_delay``; planned: bench ``dec3`` (issue 4)
   * - F6
     - The load strap and heads do not scale to drive 4
     - A 0.5 um strap is rated 0.30 mA at 120 C against 400 uA; a 1.0 um head holds three cuts against four.
     - medium
     - Metal1 widths for tail current now follow iss in ``tcl/cells/buf.tcl``; the drive-4 heads stand on the pending list.
     - ``submit/contacts.py`` (``tests/test_contacts.py`` fails 2 cuts at 400 uA); ``unbuilt:review:drive4_heads``
   * - F7
     - The margin figure fails on idle devices
     - An AND2's M3 at 1.8 uA reads -131 mV at tt, 120 C.
     - medium
     - ``margin_mv`` is taken over devices that carry at least half of the tail (Uskel plan changes, section 6.6).
     - planned: the DC bench tests of issue 3 (``unbuilt:review:margin_conducting``)
   * - F8
     - The strap rule was ambiguous
     - Read as written it fails the plan's own pitch (1.73 mA into a strap); read per side it never checks the strap or its vias.
     - medium
     - Per side against 0.86 mA, plus each strap and its via stacks against their own ratings.
     - planned: block build (``unbuilt:review:strap_share``, issue 4)
   * - F9
     - The divide-by-two rule accepted a free-running output
     - Half periods of 0.80 T and 0.95 T passed the crossing count.
     - low
     - Exactly one crossing per clock period at a constant lag.
     - planned: phase 7 (``unbuilt:review:dff_toggle_count``)
   * - F10
     - The gain floor ignores output conductance
     - The swept differential gain of the sized buffer is 1.98 at tt, 27 C and 1.77 at tt, 120 C against a floor of 2.
     - low
     - The floor is stated as gm R_L and the swept gain is given beside it (Uskel plan changes, section 1).
     - ``tests/test_size.tcl`` size-nominal-7 (gm R_L); the swept gain planned with ``buf_2_dc`` (issue 3)

One claim of the plan changes did not reproduce in the reader's run: ten 0.834 um fingers lowered gm by 6.5% at 100 uA and V_DS = 0.3 V, not by 25%. The 25% came from an operating point at 0.6 V of drain and 0.7 V of gate (``XM1`` against ``XM2`` in a two-device deck); both are bias-dependent, and the sizing simulates the drawn fingers either way.

5. The 350 mV change
--------------------

The plan's review of the swing change (findings 12 to 18 of the architecture's design review, section 3) was built into the sizing, the buffer and its benches. The table below gives what covers each finding now. The measured figures are those of the datasheet, section 4, from ``signoff sim signoff/uskel.toml buf_2_dc`` and ``buf_2_ac``.

.. list-table::
   :header-rows: 1
   :widths: 6 24 35 35

   * - No.
     - Finding
     - Fix here
     - Covered by
   * - 12
     - 400 mV leaves no margin when hot
     - The swing is 350 mV in the sizing, the views and the signoff levels.
     - Row ``buf_2_margin`` met with 84.5 mV at tt, 120 C; ``tests/test_size.tcl`` refuses swing 0.40 on the switch margin (45.4 mV at tt, 120 C with the pair that the gain rule then allows)
   * - 13
     - The two-level record loses its margin to wide upper devices
     - The upper pair and M3 are the narrowest drawn width that meets the rules, and the 0.72 V V_GS budget is gone. The two-level record gives 10.80 um with 66.3 mV on M3 at tt, 120 C.
     - ``tests/test_size.tcl``: the nominal levels 2 record meets every rule at all six points, and the judgement refuses an M3 margin 0.1 mV short
   * - 14
     - The sizing records saturation but never checks it
     - ``uskel::sizing::judge`` checks every device that carries half the tail or more, M3 included, at the final widths, and the record is refused on any miss.
     - ``tests/test_size.tcl`` cases just past each limit of the judgement
   * - 15
     - A gm R_L floor of 2 refuses swings below about 352 mV
     - The rule is a DC differential gain of at least 1.5 from a sweep at the crossing point, at every corner and temperature.
     - ``tests/test_size.tcl`` gain 1.49 refused and 1.51 accepted; ``buf_2_dc`` prints ``gain``, 1.53 at tt, 120 C
   * - 16
     - Margin and lower-pair steering trade one for one
     - The 2% rule holds at the nominal input, and the DC bench prints the share at a 315 mV input.
     - ``buf_2_dc`` ``off_share_low_pct``, 2.42% at tt, 120 C for the buffer's switch
   * - 17
     - The overdrive rule does not give the least input capacitance
     - The pair is 7.28 um in 8 fingers, bound by the gain at tt, 120 C.
     - The pair width study of the datasheet, section 5 (``make study``)
   * - 18
     - The drawn input pin is half again the schematic pin
     - The pair is one interleaved row with mirrored gate bars and buses. A and A_N now agree within 0.4%, but the ratio to the schematic is 1.47, because the template's adjacent pin stripes alone add 2.67 fF to each pin.
     - ``make pincap`` in ``make check``, a listed miss as ``own:pincap:uskel_buf_2``; ``make stripes``

The sizing departs from the plan's wording in three places. The margin and off-share benches of ``uskel::size`` use the drawn rppd loads and a tail mirrored from the 50 uA reference, because an ideal load ignores the res_wcs corner and the real mirror moved the switch margin at tt, 120 C by about 8 mV. Each pair width tried gets its own lower pair and tail, because alternating the three searches flipped between neighbouring drawn widths. The tail is searched over whole copies of the drawn reference finger.

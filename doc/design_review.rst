Uskel design review
===================

1. Findings of the plan's review
--------------------------------

Three readers who had no part in the plan read it before any cell was drawn and hunted faults in ordinary operation, limits and budgets. Their failing cases, with the arithmetic behind each, are in the architecture's design review. The table below carries each finding with the fix in the plan and the test or run that covers it here. A run named "planned" belongs to the issue given with it.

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
     - At ss, 1.08 V, -40 C a least-width pair needs so much V_GS that the tail falls into triode.
     - high
     - ``uskel::size`` sizes the lower pair for a 50 mV drop and the tail for the stack at ss, 1.08 V, -40 C and 120 C, and refuses a stack that does not close.
     - ``tests/test_size.tcl`` cases size-stack-1 (a stack held to 12 um devices is refused) and size-nominal-7; rows ``buf_2_margin``, ``and2_2_margin``, ``or2_2_margin`` and ``dlat_2_margin`` at tt and ss from -40 C to 120 C (benches ``CELL_dc`` on the extracted cells, least 57.8 mV for the AND2 at tt, 120 C)
   * - 2
     - The lower device that should be off conducts
     - With least-width pairs the off lower device of an AND2 takes a large share of the tail at tt, and the swing falls.
     - high
     - ``uskel::size`` holds the off device to 2% of ``iss`` at tt, 1.20 V and ss, 1.08 V, each at -40 C, 27 C and 120 C (Uskel plan changes, section 1).
     - ``tests/test_size.tcl`` case size-judge-off-lower (2.01% refused, 1.99% accepted); rows ``*_swing`` and ``*_swing_error`` of the four logic cells; ``swing_error_pct`` of the extracted AND2 at tt, 27 C, 1.2626%, matched by R_L I_SS with R_L taken as V / I of the rppd in the same ngspice run (``tests/test_dc_two_level.py`` on the committed run folder ``tests/cases/bench/and2_tt27``)
   * - 3
     - Gain near 1 lets the swing shrink along a chain
     - With least-width pairs gm R_L is near 1, so each stage of a chain loses swing.
     - high
     - The DC gain at the crossing point must be at least 1.5 at tt, 1.20 V and ss, 1.08 V, each at -40 C, 27 C and 120 C (Uskel plan changes, section 1) (section 5, finding 15).
     - ``tests/test_size.tcl`` cases size-judge-gain-miss and size-judge-gain-pass; rows ``*_swing`` of the four logic cells; ``gain`` printed ungated by every DC bench (AND2 upper pair 1.62 and lower pair 1.86 at tt, 120 C); fault ``load_length_changed`` caught by ``spec:buf_2_swing``
   * - 4
     - Lower-pair pins are too large for the clock and the b2 net
     - A lower-pair pin of an AND2 is 27.06 fF against 16.19 fF for an upper-pair pin at tt (review figures, section 3), so a clock or b2 net on lower-pair pins is slow.
     - high
     - High fan-out signals go to upper-pair pins, clocks through uskel_buf_4 trees of fan-out 2 or less.
     - ``pins.sp`` (review figures, section 3); the extracted AND2's pins in the Liberty, 23.4 fF on A and 36.2 fF on B at tt (``char/cin.tcl``); planned: ``dec3`` row ``delay_ps`` (issue 4), ``toggle_ghz`` rows (issue 5)
   * - 5
     - The decoder cannot separate 001 from 010
     - The second level lacked b1, so at most 6 of 8 rows could be right.
     - medium
     - The second level takes b1 too.
     - planned: ``dec3`` row ``rows_ok`` = 8 (issue 4)
   * - 6
     - signoff had neither the CML levels nor VBN as a bias port
     - Without ``levels`` every cell fails ``logic``. Without ``bias`` VBN is driven as data.
     - high
     - ``legal``, ``levels``, ``bias = {VBN = "open"}`` and the uskel_bias fixture in ``signoff/uskel.toml``.
     - signoff ``logic`` passes on uskel_buf_2 at tt and ss (``signoff run signoff/uskel.toml``)
   * - 7
     - ``rebuilt`` could not fail
     - ``make`` rewrote the committed views before signoff compared them.
     - high
     - Generators write only into ``build/``. ``make views`` copies, and CI never runs it.
     - signoff ``rebuilt``, 18 of 18 items (``signoff run signoff/uskel.toml``)
   * - 8
     - Removing M3 was caught by nothing
     - Without M3 the tail node moves by 75.2 mV to 87.2 mV over the four vectors, against 1.2 mV at most with it (review figures, section 6), but no row looked at it.
     - high
     - Row ``and2_2_tail_spread`` and a fault that removes M3.
     - row ``and2_2_tail_spread``, 0.42 mV to 1.60 mV with M3 on the RC extraction; fault ``level_matching_removed`` caught by ``spec:and2_2_tail_spread``; a second simulation of the schematic netlist (``python3 doc/study/tail_spread.py --corner tt`` and ``--corner ss``) agrees with the bench within 0.7 uV with M3 and gives 75.2 mV to 87.7 mV without it
   * - 9
     - Flipped rows share a rail, doubling its current
     - A shared VSS rail feeds the tails of two rows into each strap.
     - medium
     - Both rows counted, 7 drive-2 tails between straps, straps at most 43.2 um apart (section 2, case 3).
     - planned: the block's ``analyze_power_grid`` run and the strap count (issue 4)
   * - 10
     - 10% and 90% slew thresholds may never be crossed
     - With poor steering at ss, 120 C the high level settles below the 90% point.
     - medium
     - Slew thresholds at 20% and 80% of the swing, for each corner's VDD.
     - ``tests/test_views.tcl`` (thresholds at both corners against a hand calculation); signoff ``liberty``
   * - 11
     - The CI time closes only with small constraint tables
     - 5 by 5 setup and hold tables with 12 bisection steps need more transient runs than the hour allows.
     - medium
     - 3 by 3 constraint tables, 8 bisection steps, 10 toggle steps.
     - the CI time in each closing note; characterisation planned in issue 5

2. Cases of the second review
-----------------------------

A second reading of the plan raised five cases, none of them simulated. Each was run as the shortest simulation or calculation that shows it. The decks and scripts are in ``doc/study/review`` and run on today's drive-2 sizes with ``make review``, which writes every figure quoted below into ``doc/review_figures.rst`` (the review figures). The table below gives the verdict, the fix and what covers each case.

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
     - Holds. At ss an AND2 lower-pair pin is 25.6 fF against 15.6 fF for an upper one, and the driving cell's own output adds 13.1 fF to 25.2 fF. From the mux output to the latch output the b0 path takes 176.1 ps to 185.4 ps and the b1 path 213.2 ps to 220.8 ps (review figures, sections 3 and 4).
     - high
     - A stage budget (Uskel plan changes, section 6.1). Each input of the decoder will reach at most one lower-pair pin, and ``dec3_delay`` and ``buf_2_delay`` stay on the pending list with the budget.
     - ``chain.sp``, ``pins.sp`` and ``selfcap.sp``; planned: bench ``dec3`` (issue 4)
   * - 2
     - The test pattern can start and stay at 000
     - Holds. The suggested mux-fed register leaves 000 after one data clock with nonzero data.
     - medium
     - The register will take its inputs from the mux outputs, and a test run will start with one nonzero data clock.
     - ``lfsr.py``; planned: phase 5
   * - 3
     - Straps 50 um apart overload the rails
     - Holds. Straps 50 um apart put 1.000 mA into a strap from each side against 0.864 mA. The largest pitch that meets both the current and the 2 mV drop is 43.2 um (review figures, section 10).
     - medium
     - Straps at most 43.2 um (90 sites) apart, and a check of each strap's share against 0.864 mA in the block build to come.
     - ``straps.py``; planned: the block build (issue 4)
   * - 4
     - The toggle row does not check division by two
     - Holds. A divider that misses every third edge still shows 91.3% of its swing (review figures, section 10).
     - medium
     - ``toggle_ghz`` of dff_2 will also count output crossings in each clock period.
     - ``divider.py``; planned: phase 5
   * - 5
     - The tail contact fault needs one overloaded contact
     - The rating holds (0.18 mA a cut at 120 C), the premise does not. The tail node of the built uskel_buf_2 has 66 cuts, 12 on each of the tail's four drain columns and 2 on each of the nine source columns of the switch pair (review figures, section 10). The fault cuts every drain column off the node instead.
     - medium
     - Two cuts per 200 uA on every tail-current terminal, and the fault leaves out the drain straps.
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
     - At the crossing point gm R_L is about swing / V_OV, which is 2 at a 400 mV swing and 0.2 V of overdrive.
     - high
     - The gain rule became a swept DC gain of at least 1.5 (section 5, finding 15); ``tests/test_size.tcl`` size-judge-gain-miss and size-judge-gain-pass
   * - B2
     - One wide finger misstates the drawn devices
     - The buffer's 7.28 um pair in 8 fingers has 4.3% to 5.0% less gm than one finger of the same width, and its A pin is 11.40 fF against 15.08 fF at tt (review figures, sections 3 and 7).
     - medium
     - ``uskel::size`` simulates the drawn finger counts; ``tests/test_size.tcl`` size-nominal-6
   * - B3
     - A tail whose fingers differ from the reference's is off
     - On the reference's VBN a tail drawn as one 33.52 um finger carries 339.8 uA at tt, -40 C, where eight copies of the 4.19 um reference finger carry 192.8 uA (review figures, section 7).
     - high
     - The tail is iss / iref copies of the reference finger; row ``bias_mirror``, met with 7.12% at most (``signoff sim signoff/uskel.toml bias``)
   * - B4
     - Magic's ntap type writes an nBuLay under the load well
     - KLayout NBL.e between the well and the tail's diffusion.
     - high
     - The well tie is drawn as nsubdiff; signoff ``drc``
   * - B5
     - Magic's GDS has no EXTBlock on rppd
     - Magic reading the GDS back finds no resistor, so ``lvs`` sees 0 of 2 loads.
     - high
     - ``scripts/extblock.py`` adds it; signoff ``lvs``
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
     - No instance name is a prefix of another (``tcl/circuit.tcl``); signoff ``lvs``

4. Fresh review of the plan changes
-----------------------------------

One reader who had seen only the architecture plan, the locked limits and the Uskel plan changes tried to break the changes with failing cases. The reader found no fault in the substrate-tie inset, the load well spacing, the EXTBlock step, the tail contact fault, the test-pattern logic and the strap arithmetic. The reader's decks were not kept, so the failing cases below were run again with the review decks on today's sizes, and a figure that could not be run again was dropped. The table below gives each finding, its fix and what covers it.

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
     - At a 400 mV swing, with the load lengthened to 2 kohm, the buffer's switch keeps 27.4 mV and an AND2's M3 9.1 mV at tt, 120 C (review figures, section 6). ``uskel::size`` refuses 400 mV because the narrowest pair that meets the gain rule keeps 43.25 mV (section 9).
     - high
     - The swing is 350 mV, where the same decks give 78.7 mV on the buffer's switch and 57.5 mV on M3.
     - row ``buf_2_margin``; ``tests/test_size.tcl`` size-refuse-swing-040
   * - F2
     - A tail sized on the one-level stack can starve a two-level cell
     - With the one-level record's 29.52 um tail and its own reference, an AND2 keeps 90.6 mV between the tail node and V_DSAT at ss, 120 C, against the 100 mV that the stack rule asks (review figures, section 6).
     - high
     - All drive-2 tails copy one reference, so the build sizes both stacks and draws the wider tail (``uskel::circuit::shared_tail``), which is the two-level tail, 33.52 um since the sizing holds all four input vectors (Uskel plan changes, section 8.2).
     - ``tests/test_cdl.tcl`` cases tail-1 to tail-4; rows ``and2_2_margin`` and ``dlat_2_margin`` (57.8 mV and 63.4 mV at tt, 120 C)
   * - F3
     - dff_2 cannot reach 5 GHz at ss
     - A schematic flip-flop at the two-level record's sizes, connected as a divide-by-two with an ideal 10 ps clock, keeps 37.4% of its DC swing at 5 GHz at ss and 49.0% at tt (review figures, section 8).
     - high
     - The latch is to be resized in phase 5. The row carries the figure meanwhile.
     - open: ``uskel:spec:dff_2_toggle`` on the pending list
   * - F4
     - Delay rows can be met by lowering the rated fan-out, and the input capacitance was stated three ways
     - A schematic uskel_buf_2 takes 32.1 ps at fan-out 1 and 78.9 ps at fan-out 4 at ss (review figures, section 5).
     - medium
     - Rated fan-out fixed at 4, and one Liberty definition of pin capacitance (Uskel plan changes, section 6.1).
     - open: ``uskel:spec:buf_2_delay``; signoff ``arcs`` planned in issue 5
   * - F5
     - The decoder budget left out b2 and the register pins
     - b2 reaches six lower-pair pins through buffers, and the test register loads every mux output, but the budget covered b0 and b1 only.
     - medium
     - The budget is to cover all three inputs, and ``dec3`` is to print each input's delay.
     - open: ``uskel:spec:dec3_delay``; planned: bench ``dec3`` (issue 4)
   * - F6
     - The load strap and heads do not scale to drive 4
     - A 0.5 um strap is rated 0.30 mA at 120 C against 400 uA, and a 1.0 um rppd head holds three cuts (review figures, section 10) against the four that 400 uA needs.
     - medium
     - Metal1 widths for tail current follow iss in ``tcl/cells/buf.tcl``. The drive-4 heads stand on the pending list.
     - ``submit/contacts.py`` (``tests/test_contacts.py`` fails 2 cuts at 400 uA); ``unbuilt:review:drive4_heads``
   * - F7
     - The margin figure fails on idle devices
     - An AND2's idle M3, which carries 1.80% of the tail, reads -90 mV at tt, 120 C (review figures, section 6).
     - medium
     - ``margin_mv`` is taken over devices that carry at least half of the tail (Uskel plan changes, section 6.6).
     - benches ``buf_2_dc``, ``and2_2_dc``, ``or2_2_dc`` and ``dlat_2_dc``
   * - F8
     - The strap rule was ambiguous
     - Read as written it fails the plan's own pitch, with 1.728 mA into a strap from both sides. Read per side it never checks the strap or its vias (review figures, section 10).
     - medium
     - Per side against 0.864 mA, plus each strap and its via stacks against their own ratings.
     - planned: block build (``unbuilt:review:strap_share``, issue 4)
   * - F9
     - The divide-by-two rule accepted a free-running output
     - An output that runs free of the clock with half periods of 0.90 T and 0.95 T passes a count of crossings 0.5 to 1.5 periods apart (review figures, section 10).
     - low
     - Exactly one crossing in each clock period at a constant lag.
     - ``divider.py``; planned: phase 5 (``unbuilt:review:dff_toggle_count``)
   * - F10
     - The gain floor ignored output conductance
     - gm R_L leaves out the conductance of the pair and the load, so the swept gain falls below it.
     - low
     - The floor is the swept DC gain itself (section 5, finding 15).
     - bench ``buf_2_dc`` row ``gain``

The reader's claim that narrow fingers cost 25% of the gm was checked with ``fingers.sp``. The buffer's switch in 8 fingers of 0.91 um loses 4.3% to 5.0% against one finger (review figures, section 7), and the sizing simulates the drawn fingers either way.

Running the AND2 in all four vectors showed one more gap. The sizing's AND2 bench held A at 1, while the vector A = 0, B = 0 is worse, because the off B device draws its leakage from Y through the A_N device. On the sizes of that build M3 kept 57.6 mV at tt, 120 C against the record's 64.4 mV, and the shared tail 99.6 mV against the 100 mV of the stack rule at ss, 120 C. The sizing now judges all four vectors (Uskel plan changes, section 8.2), and the review decks give 57.5 mV on M3, as the record states, and 100.1 mV on the tail (review figures, sections 1 and 6).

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
     - Row ``buf_2_margin`` met with 82.4 mV at tt, 120 C; ``tests/test_size.tcl`` size-refuse-swing-040 (43.25 mV at tt, 120 C with the pair that the gain rule allows at 400 mV, review figures, section 9)
   * - 13
     - The two-level record loses its margin to wide upper devices
     - The upper pair and M3 are the narrowest drawn width that meets the rules, and the 0.72 V V_GS budget is gone. The two-level record gives 10.80 um with 57.5 mV on M3 at tt, 120 C (review figures, section 1).
     - ``tests/test_size.tcl``: the nominal levels 2 record meets every rule at all six points, and the judgement refuses an M3 margin 0.1 mV short
   * - 14
     - The sizing records saturation but never checks it
     - ``uskel::sizing::judge`` checks every device that carries half the tail or more, M3 included, at the final widths, and the record is refused on any miss.
     - ``tests/test_size.tcl`` cases just past each limit of the judgement
   * - 15
     - A gm R_L floor of 2 refuses swings below about 352 mV
     - The rule is a DC differential gain of at least 1.5 from a sweep at the crossing point, at tt, 1.20 V and ss, 1.08 V, each at -40 C, 27 C and 120 C (Uskel plan changes, section 1).
     - ``tests/test_size.tcl`` gain 1.49 refused and 1.51 accepted; ``buf_2_dc`` prints ``gain``, 1.53 at tt, 120 C
   * - 16
     - Margin and lower-pair steering trade one for one
     - The 2% rule holds at the nominal input, and the DC bench prints the share at a 315 mV input.
     - ``buf_2_dc`` ``off_share_low_pct``, 2.43% at tt, 120 C for the buffer's switch
   * - 17
     - The overdrive rule does not give the least input capacitance
     - The pair is 7.28 um in 8 fingers, bound by the gain at tt, 120 C.
     - The pair width study of the datasheet, section 5 (``make study``)
   * - 18
     - The drawn input pin is half again the schematic pin
     - The pair is one interleaved row with mirrored gate bars and buses. A and A_N now agree within 0.4%, but the ratio to the schematic is 1.47, because the template's adjacent pin stripes alone add 2.67 fF to each pin.
     - ``make pincap`` in ``make check``, a listed miss as ``own:pincap:uskel_buf_2:ratio``; ``make stripes``

The sizing departs from the plan's wording in three places. The margin and off-share benches of ``uskel::size`` use the drawn rppd loads and a tail mirrored from the 50 uA reference, because an ideal load ignores the res_wcs corner and the real mirror moves the switch margin. At tt, 120 C the buffer's switch keeps 78.7 mV on the mirrored tail and 87.5 mV on an ideal one (review figures, section 6). Each pair width tried gets its own lower pair and tail, because alternating the three searches flipped between neighbouring drawn widths. The tail is searched over whole copies of the drawn reference finger.

6. Fresh review of the cell table and sizing step
-------------------------------------------------

One reader who had seen only the architecture plan, the locked limits and the change of section 7 of the Uskel plan changes tried to break it with failing cases. The table below gives each case, what was done and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 24 36 36

   * - #
     - Case
     - Action
     - Covered by
   * - 19
     - A 400 uA cell or a cell with two tails cannot share the one uskel_bias, because records merge only stacks of one tail current
     - Open until drive 4 and the flip-flop are drawn
     - ``signoff/pending`` row ``unbuilt:review:shared_bias_drive4``
   * - 20
     - A two-level stack that does not close stops the build of the one-level cells
     - Kept. ``uskel::size`` refuses a stack that does not close and writes nothing, as the plan asks
     - ``tests/test_size.tcl`` size-stack-1
   * - 21
     - The rated load in the records would be stale or circular if it came from the Liberty
     - Kept. No view reads ``cload`` or ``cin_upper`` of a record, and sizing reads nothing from ``build/lib``
     - the Makefile's record rules, which name only Tcl sources
   * - 22
     - Tcl's number test passes ``nan``, ``inf`` and ``0x10`` as widths
     - The record reader requires a positive decimal number for every size it draws from
     - ``tests/test_library.tcl`` record-7
   * - 23
     - Parallel stack runs could share scratch files
     - Kept. Every ngspice session has its own folder, named by process, time and count
     - ``make -j4 sizes`` gives the same records as two serial runs
   * - 24
     - A partial record survives a failed run
     - Records are written to a temporary name and renamed, and the Makefile deletes a target whose recipe fails
     - ``tests/test_library.tcl`` record-2 to record-6 and cell-3
   * - 25
     - The load-length fault cannot be planted in a built record
     - The patch changes ``tcl/record.tcl``, a source, and the fault's build remakes the records
     - ``[[fault]]`` load_length_changed, caught by ``spec:buf_2_swing``
   * - 26
     - The swing lives in the table, the records and the signoff levels
     - The Liberty takes the swing from the records of the sized cells, which must agree, and a test compares the signoff levels with the table
     - ``tests/test_library.tcl`` swing-1 to swing-4 and table-10
   * - 27
     - A test of names only misses stale legal pairs
     - The test compares signoff's legal pairs with the table's input pins as well
     - ``tests/test_library.tcl`` table-9
   * - 28
     - The datasheet's sizing table is not held to the records
     - ``doc/cells.rst`` and ``doc/sizing.rst`` are ``[[rebuilt]]`` pairs of the tables that ``make`` writes
     - signoff ``rebuilt``
   * - 29
     - One procedure for layout and CDL would defeat LVS
     - Kept. The circuit and the drawing are separate procedures, and the drawing makes its own connections
     - signoff ``lvs``
   * - 30
     - Any edit of the table reruns sizing
     - Kept. The two stacks take about 32 s together in ``make sizes``, most of it the two-level stack, because the searches start at the narrowest drawn widths (Uskel plan changes, section 7)
     - none

7. Fresh review of the two-level cells
--------------------------------------

One reader who had seen only the architecture plan, the locked limits and section 8 of the Uskel plan changes tried to break the two-level cells and their sizing with failing cases. The reader's decks were not kept. Cases 31 to 33 were run again with ``doc/study/review/limits.sp`` (``make review``, review figures, section 11), which gives every figure that the reader reported. The table below gives each case, what was done and what covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 36 30

   * - #
     - Case
     - Action
     - Covered by
   * - 31
     - At 1.20 V, 120 C the two-level record leaves M3 26.3 mV at fs and -4.8 mV at ff against 50 mV, and the off lower device takes 2.14% and 2.33% of the tail against 2%
     - Open. The specification holds every sizing rule at ff, sf and fs with the limits of tt and ss (architecture, section 7), and ``uskel::size`` judges tt and ss only. The points stay on the pending list as unmet until ``make corners`` judges them in phase 8. sf was not run
     - ``limits.sp``; ``signoff/pending`` rows ``unmet:corners:two_level_margin_fast_hot`` and ``unmet:corners:two_level_off_fast_hot``
   * - 32
     - The sizing and the DC benches drive an upper pair from VDD or from a buffer, but an AND2's high output sits up to 9.4 mV below VDD at tt, 120 C, and an AND2 driven by an AND2 gives its off lower device 2.20% of the tail against 1.98% on ideal inputs
     - Open. ``dlat_2_dc`` holds the latch with D turned against the held state, but every bench still drives the upper pair from a buffer
     - ``limits.sp``; row ``unbuilt:review:driven_upper_inputs``
   * - 33
     - ``uskel::size`` judges tt at 1.20 V only. At tt, 1.32 V, 120 C the off lower device takes 2.08% of the tail and the conducting lower device drops 50.5 mV, against 2% and 50 mV
     - Open. The specification holds every sizing rule from 1.08 V to 1.32 V with the same limits, and ``uskel::size`` judges tt at 1.20 V only. The points stay on the pending list as unmet until ``make sweep`` judges them in phase 8
     - ``limits.sp``; rows ``unmet:supply:two_level_off_1p32v`` and ``unmet:supply:two_level_drop_1p32v``
   * - 34
     - The cells are extracted with capacitance only, so no bench sees the series resistance of the Metal2 tail and N2 buses and their Via1 cuts, while the record keeps 0.1 mV of stack margin at ss, 120 C
     - Open. The logic cells and uskel_bias are now extracted with wire resistance (parasitics "rc"), so every DC bench sees the buses, and the least ``and2_2_margin`` is 55.67 mV at tt, 120 C on the redrawn cells. Between the shorted device groups the tail bus is 5.73 ohm and the N2 bus 9.97 ohm in uskel_and2_2 (``make busres``), and the tail path agrees with a hand calculation from the drawn bus, 5.63 ohm, within 2%. ``uskel::size`` still sizes without them
     - rows ``and2_2_margin`` and ``dlat_2_margin`` on the RC extraction; ``make busres``; the hand calculation in ``tests/test_net_resistance.py``; row ``unbuilt:review:bus_resistance``
   * - 35
     - The plan changes stated two Via1 cuts per 200 uA on every tail-current path, but the drain-bus turns of every logic cell and the N2 climb had one cut, and ``submit/contacts.py`` counts Cont cuts only
     - Fixed in the layout. Each turn and the N2 climb now has two cuts (``via_cuts`` in ``tcl/draw.tcl``), and the text of Uskel plan changes, sections 3 and 8.3, was corrected. No own check counts Via1 cuts yet
     - signoff ``drc``, ``lvs`` and ``abutment`` on the redrawn cells (``make check``); row ``unbuilt:review:via_cuts``
   * - 36
     - The mirror figures of Uskel plan changes, section 2, were those of the 33.28 um tail
     - The section now gives the run of this release, 185.8 uA to 206.0 uA and 7.12% at most
     - bench ``bias`` (``signoff sim signoff/uskel.toml bias --corner tt`` and ``--corner ss``)

One more case was found while the cells were built rather than by the reader. The extracted lower-pair pins are 1.30 to 1.36 times the schematic ones and the upper-pair pins 1.44 to 1.49 times. ``make pincap`` now holds every signal pin of the five central cells to 1.25 times, and the AND2, OR2 and latch stand on ``signoff/pending`` as ``own:pincap:CELL:ratio``.

8. Fresh review of the pins, output buses and wire resistance
-------------------------------------------------------------

One reader who had seen only the architecture plan, the locked limits and section 9 of the Uskel plan changes tried to break the short pins, the output buses and the RC extraction with failing cases. The reader's probes are kept in ``doc/study/review16`` (``bash doc/study/review16/run.sh /tmp/review16``, about two minutes). The table below gives each case, what was done and what covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 36 30

   * - #
     - Case
     - Action
     - Covered by
   * - 37
     - The left output pin of the AND2, OR2 and latch has no router access point in N or FS rows. Magic's hidden abstract (``lef write -hide``) closed each short pin into a Metal2 obstruction 0.21 um away, and the kit's 0.21 um Via2 pad on a 0.20 um pin then stands 0.205 um from it. ``scripts/pin_rules.py`` passed those LEFs
     - Fixed. The LEF now marks only the port labels as pins (``lef write -pinonly``), keeps the Metal2 obstructions as drawn, and merges every other layer into one box (``uskel::views::merge_obstructions``). A plain ``lef write`` put each whole output net into its pin. ``make pin_access`` runs in ``make check``, and every routed pin of every cell has a Metal3 access point in N, FS, FN and S
     - ``make pin_access`` (``doc/pin_access.txt``); ``tests/test_pin_access.tcl``; ``tests/test_cdl.tcl`` cases lef-1.1 to lef-1.5; signoff ``lef``
   * - 38
     - By the sum of the netlist's capacitors on each output, Y of the AND2 carries 10.16 fF against 9.23 fF on Y_N, 10.08% more, because M3's drain straps add 1.70 fF to N2 that Y_N has no counterpart for. Exchanging the loads gives 15.8%
     - Measure stated. The wiring capacitance of the plan's target is the table's, the charge into the output for a 25 mV step with the other ports held, less the same on the netlist without its capacitors (``char/wirecap.py``). By that measure the AND2's outputs are 9.10 fF and 9.02 fF. By the capacitor sum the AND2 stays 0.08 points over 10%, which is recorded here and not hidden
     - ``make costs`` (``doc/costs.rst``); ``tests/test_wirecap.py`` compares the simulated wiring with the capacitor sum on the buffer
   * - 39
     - The plan said that the tail net has no node of its own name under RC extraction, but every RC netlist keeps a node ``tail``, the piece under the label, joined to the rest by one resistor. The old probe ``v(xdut.tail)`` would have run and read that one point
     - The plan's sentence was corrected (Uskel plan changes, section 9.3). The figure stays the mean drain voltage of the tail fingers, and the reader fails when it finds no tail device. The tail drains sit about 1.0 mV below the label piece in every vector, so either point gives the same spread within 0.02 mV, and the level-matching fault reads 75.2 mV to 87.5 mV against the 20 mV limit on both
     - ``doc/study/review16/tail_probe.py``; fault ``level_matching_removed`` in signoff's ``faults``; ``tests/test_dc_two_level.py``
   * - 40
     - Under ``postsim=1`` the kit's rppd model leaves out part of the body capacitance, 0.522 fF against 0.260 fF at the terminals of a 1 um by 6.54 um load, and Magic puts the body's capacitance on an unlabelled net tied only to ground by 1e15 ohm, so about 0.26 fF at each output end is lost
     - Accepted. It is under 0.5% of the rated load of a fan-out-4 output. The extraction is signoff's, and ``postsim=1`` is what it writes. The readers keep the body nets as nets of their own and say so (Uskel plan changes, section 9.3)
     - ``doc/study/review16/rppd_cap.sp``

The reader found no output bus crossing a tail, N1 or N2 strap in any cell, two Via1 cuts on every load head and no DC current in a pin riser. Delay and toggle on the RC netlists, FN and S placements other than in pin access, and KLayout DRC of routed rows were not checked by the reader.

9. Findings in the project's own figures
----------------------------------------

Some faults were found in the benches' figures after the reviews. The table below gives each case, what was done and what covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 40 30 26

   * - #
     - Case
     - Action
     - Covered by
   * - 41
     - The latch's settling fit ended at the next pin crossing, after that edge's driver had already moved Q, so ``tau_q`` read 12% (rise) and 3.5% (fall) low at tt
     - The fit ends 20 ps before the driver's input crosses
     - ``tests/test_latch_bench.py``
   * - 42
     - Runs at ff, fs and raised VDD showed misses that pending did not name: the buffer's margin when fast and hot, and the swing at ss from 1.20 V up
     - Rows added, in words
     - ``signoff/pending``; README, section 2

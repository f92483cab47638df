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

The switch pair is one row of sixteen fingers in groups of two, A and A_N in turn, so that every drain column belongs to one output and every source column to the tail. The A gates meet a poly bar below the row and the A_N gates one above it. The sources run down to the tail's Metal1 bus, and every drain runs up across the A_N bar to one of two Metal2 output buses 0.40 um apart, Y below and Y_N above, so that no output bus crosses a tail strap. Each bus ends on the top head of its own load through two Via1 cuts, RL2 of Y_N next to the pair and RL1 of Y beyond it, set lower to meet its bus. Every pin is one 0.72 um Metal2 stripe on its track at the via that it serves: A at its bar's contact below the pair, A_N above it, and Y and Y_N below the low bus, each reached from its bus by a Metal1 riser. The tail of 8 fingers of 4.19 um fills the height under the pair.

The pin capacitances below come from ``make pincap``, which runs ``char/cin.tcl`` on the extracted netlist and on the CDL at tt, 27 C (charge over the swing with the pair driven differentially) and ``char/pincap.py`` on both.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Pin
     - Extracted (fF)
     - Schematic (fF)
     - Ratio
   * - A
     - 14.21
     - 11.40
     - 1.246
   * - A_N
     - 14.24
     - 11.40
     - 1.249

A and A_N agree within 0.3%, and both meet the 1.25 ratio. Of the 2.8 fF that the layout adds to a pin, the extracted capacitors on A put 1.1 fF to VSS, most of it the poly bar over the substrate, and 0.45 fF to the tail, whose straps cross the A bar. Two 0.72 um pin stripes side by side on adjacent tracks would couple 0.118 fF (``make stripes``), and in this cell A and A_N do not stand side by side.

The Y output carries 4.25 fF of wiring against 4.60 fF on Y_N at tt, of which 1.98 fF couples the two outputs (``make costs``, section 9).

4. Measured figures
-------------------

The figures below were measured on the extracted cells from ``signoff extract`` in the run of ``make check`` on this release, and are the same as ``signoff sim`` gives bench by bench. The logic cells and uskel_bias are extracted with wire resistance as well as capacitance (library ``parasitics = "rc"`` in ``signoff/uskel.toml``), and the fillers with capacitance only. The DC figures come from bench ``buf_2_dc``, which runs -40 C, 27 C and 120 C at each corner (``signoff sim signoff/uskel.toml buf_2_dc --corner tt`` prints them with the ungated ones). The transient figures come from bench ``buf_2_ac`` at each corner's own temperature. Inputs reach the buffer through an extracted uskel_buf_2, and VBN comes from uskel_bias fed with 50 uA.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure (limit)
     - tt, 1.20 V, -40 / 27 / 120 C
     - ss, 1.08 V, -40 / 27 / 120 C
   * - ``swing_mv`` (315 to 385)
     - 349.3 / 354.4 / 358.4
     - 353.7 / 362.9 / 373.4
   * - ``swing_error_pct`` (at most 10)
     - 0.66 / 0.28 / 1.51
     - 0.73 / 0.56 / 0.49
   * - ``tail_error_pct`` (at most 10)
     - 0.63 / 1.80 / 2.89
     - 7.14 / 5.25 / 3.28
   * - ``margin_mv`` (at least 50)
     - 184.7 / 142.4 / 80.0
     - 152.6 / 136.8 / 105.7
   * - ``off_share_pct``, nominal input
     - 0.11 / 0.30 / 1.04
     - 0.03 / 0.12 / 0.50
   * - ``off_share_low_pct``, input 315 mV
     - 0.36 / 0.87 / 2.44
     - 0.15 / 0.50 / 1.78
   * - ``gain`` at the crossing point
     - 1.82 / 1.71 / 1.53
     - 1.96 / 1.85 / 1.66
   * - ``delay_ps`` at fan-out 4 (at most 50)
     - 95.7 at 27 C
     - 104.3 at 120 C
   * - ``toggle_ghz`` at fan-out 1 (at least 5)
     - 3.72 at 27 C
     - 3.35 at 120 C
   * - ``bias.mirror_error_pct`` (at most 10)
     - 0.66 / 1.84 / 3.01
     - 7.12 / 5.21 / 3.16

``swing_mv`` is the least over the two input vectors of the swing in the expected direction. ``swing_error_pct`` compares it with R_L times the measured tail current, where R_L is recomputed from the extracted rppd's width and length and the kit's sheet and end resistance at the corner and temperature. An extracted rppd carries ``postsim=1``, for which the kit takes rqrc / w off each end (9 ohm off a 1 um load), so R_L is 1741.2 ohm at tt, 27 C. ``margin_mv`` is the least V_DS - V_DSAT over the tail fingers and the switch that carries at least half of the tail. ``delay_ps`` is the larger of the rise and fall delays between the 50% differential crossings of the input and output, with four buffer inputs and 8 fF of wire on each output. ``toggle_ghz`` is the highest square-wave rate at which half the peak-to-peak differential output stays at 80% of the DC swing, with one buffer input and 2 fF on each output, from a geometric bisection in 10 steps between 0.5 GHz and 20 GHz. Off share, its value at a 315 mV input and gain gate nothing.

The toggle rate was compared with a hand calculation from the measured time constants (``python3 doc/study/toggle_check.py --corner tt``, and ``--corner ss``). The driver's and the buffer's differential outputs have time constants of 50.3 ps and 57.8 ps at tt (54.7 ps and 63.9 ps at ss) from their 10% to 90% times. A single pole of the buffer driven by a full square wave keeps 80% of its swing up to 3.94 GHz at tt and 3.56 GHz at ss, and the two poles in cascade up to 2.43 GHz and 2.22 GHz. The bench's 3.72 GHz and 3.35 GHz lie between the two, at 0.94 times the single-pole figure, because the buffer switches harder than a linear stage. Note that the bench's amplitude, half the peak-to-peak output, includes the spikes that the driver's fast input edges couple to the outputs, so ``toggle_ghz`` reads somewhat high.

The same bench on the schematic netlists (``signoff sim signoff/uskel.toml buf_2_ac --corner tt --schematic``) gives 73.7 ps and 6.00 GHz. On the extracted buffer with every capacitor of its netlist removed and its wire resistors kept, the bench gives 76.9 ps and 5.86 GHz (``python3 doc/study/bare_buffer.py``), so the wiring capacitance of the pins and outputs accounts for nearly all of the difference (Uskel plan changes, section 9.4).

The mirror error comes from ``signoff sim signoff/uskel.toml bias``, which feeds uskel_bias with 50 uA and measures the supply current of one uskel_buf_2 on its VBN. The filler leakage from bench ``fill_leak`` reads 0 nA because a filler holds no device between its rails. That bench is there to catch a short.

5. Pair width study
-------------------

The table below is written by ``make study`` (``tclsh doc/study/pair_sweep.tcl``), which evaluates the sizing's own rules at forced pair widths with the drawn 33.52 um tail, measures the schematic pin with ``char/cin.tcl`` and runs the five-stage chain of ``doc/study/fo4_chain.sp``. Its delays are those of a schematic chain whose next stage is one of the four loads, so they differ from ``buf_2_ac``.

.. include:: pair_sweep.rst

The gain binds first, at 7.20 um. Below it the stack rule fails from 6.72 um, the off share from 5.28 um and the tail margin from 4.32 um.

6. Two-level cells
------------------

uskel_and2_2, uskel_or2_2 and uskel_dlat_2 stack an upper pair on a lower pair over the shared tail. The two-level record ``build/size/stack_200u_2.dict`` gives the upper pair 10.80 um in 12 fingers, the lower pair 17.64 um in 18 fingers and the tail 33.52 um in 8 fingers, the same tail as the buffer's. In the AND2 the level-matching device M3 (10.80 um, gate on VDD) joins the lower B_N device to Y, so both lower devices see the same drain level and the tail node stays put over the four input vectors. The OR2 is the same circuit with every pair complemented. In the latch the right device is the cross-coupled hold pair, and CLK on the lower pair selects between the track pair (D) and the hold pair. The floorplan is given in the Uskel plan changes, section 8.1.

The table below gives the input capacitances of the Liberty, from ``char/cin.tcl`` on the extracted cells (charge over the swing with the complement pin moving the other way, the larger figure over both levels of the other pair), and the same measurement on the CDL at tt.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Pin
     - Extracted, tt (fF)
     - Extracted, ss (fF)
     - Schematic, tt (fF)
   * - AND2 A / A_N (upper)
     - 20.87 / 20.94
     - 20.57 / 20.66
     - 16.20 / 16.21
   * - AND2 B / B_N (lower)
     - 32.55 / 33.25
     - 31.51 / 32.24
     - 27.07 / 27.09
   * - OR2 A / A_N (upper)
     - 21.00 / 20.82
     - 20.72 / 20.52
     - 16.21 / 16.20
   * - OR2 B / B_N (lower)
     - 33.31 / 32.49
     - 32.26 / 31.48
     - 27.09 / 27.05
   * - DLAT D / D_N (upper)
     - 20.91 / 20.96
     - 20.66 / 20.70
     - 16.23 / 16.23
   * - DLAT CLK / CLK_N (lower)
     - 31.81 / 32.49
     - 30.67 / 31.46
     - 26.44 / 26.45

An upper-pair pin loads its driver about 1.5 times as much as a buffer input and a lower-pair pin about 2.3 times. ``make pincap`` holds every signal pin of the five central cells to 1.25 times its schematic pin at tt. The lower-pair pins meet it at 1.20 to 1.23, and the upper-pair pins of the AND2, OR2 and latch miss it at 1.29 (rows ``own:pincap:CELL:ratio``), because their bars span 24 fingers over the substrate and the N1 source straps cross one of them. Every pair meets the mismatch and feedthrough rules. The AND2's A pin is the larger figure over both levels of B, because with B = 0 the upper pair carries no current and its gate-source capacitance falls.

The DC figures below come from benches ``and2_2_dc``, ``or2_2_dc`` and ``dlat_2_dc`` on the extracted cells in the run of ``make check`` on this release, with the same drivers, bias and definitions as ``buf_2_dc`` (section 4). The AND2 and OR2 rows take the worst over the four input vectors, and the latch rows the worst over D = 0 and D = 1 while CLK is high (track) and the same two states held with CLK low and D turned against them (hold). ``tail_spread_mv`` is the range of the tail node over the four vectors, read as the mean V_DS of the eight tail fingers, because with wire resistance the tail net is many pieces and no one node stands for it. The OR2 is the AND2 with every pair and every vector complemented. Its wires split into other pieces, so its figures differ from the AND2's by up to 0.20 mV in swing, 0.01 mV in margin, 0.09 points in swing error and 0.06 mV in tail spread, and the table gives the AND2's.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Figure (limit)
     - tt, 1.20 V, -40 / 27 / 120 C
     - ss, 1.08 V, -40 / 27 / 120 C
   * - AND2, OR2 ``swing_mv`` (315 to 385)
     - 347.8 / 351.6 / 349.3
     - 352.4 / 361.2 / 368.3
   * - AND2, OR2 ``swing_error_pct`` (at most 10)
     - 0.87 / 0.86 / 3.69
     - 0.79 / 0.78 / 1.46
   * - AND2, OR2 ``tail_error_pct`` (at most 10)
     - 0.16 / 1.38 / 2.59
     - 7.66 / 5.71 / 3.67
   * - AND2, OR2 ``margin_mv`` (at least 50)
     - 173.6 / 127.3 / 55.7
     - 141.9 / 126.1 / 91.3
   * - AND2, OR2 ``tail_spread_mv`` (at most 20)
     - 0.71 / 0.42 / 1.57
     - 0.74 / 0.53 / 0.89
   * - AND2, OR2 ``off_share_pct``
     - 0.19 / 0.50 / 1.72
     - 0.06 / 0.20 / 0.86
   * - AND2, OR2 ``gain``, upper / lower pair
     - 1.98 / 1.84 / 1.62, 2.35 / 2.18 / 1.86
     - 2.16 / 2.01 / 1.77, 2.56 / 2.39 / 2.05
   * - DLAT ``swing_mv`` (315 to 385)
     - 346.6 / 350.2 / 346.4
     - 351.4 / 360.0 / 366.8
   * - DLAT ``swing_error_pct`` (at most 10)
     - 0.79 / 0.76 / 4.41
     - 0.77 / 0.69 / 1.78
   * - DLAT ``tail_error_pct`` (at most 10)
     - 0.17 / 1.39 / 2.55
     - 7.67 / 5.73 / 3.72
   * - DLAT ``margin_mv`` (at least 50)
     - 173.4 / 128.0 / 60.5
     - 141.4 / 125.4 / 93.9
   * - DLAT ``off_share_pct``
     - 0.19 / 0.52 / 1.82
     - 0.06 / 0.21 / 0.88
   * - DLAT ``gain``, transparent
     - 2.16 / 2.06 / 1.91
     - 2.30 / 2.21 / 2.06

Most of the tail error at ss, -40 C is the mirror's own, 7.12% in ``bias.mirror_error_pct`` (section 4). Off share and gain gate nothing.

Two figures were compared with a second simulation. ``swing_error_pct`` of the AND2 extracted with capacitance only, as the previous release did, at tt, 27 C is 1.2626% from ``bench/dc_figures.py``, which takes R_L from the extracted rppd's w and l through the kit's model (``bench/rppd.py``). The same run also prints each rppd's voltage and current from ngspice, and R_L taken as their ratio on the load of the low output, 1750.24 ohm in every vector, gives 1.2626% in the worst vector, A = 1 and B = 1. The run folder is committed as ``tests/cases/bench/and2_tt27`` (``signoff sim signoff/uskel.toml and2_2_dc --corner tt --at temp=27``), and ``tests/test_dc_two_level.py`` compares the two within 0.005 percentage points, which a doubled R_L (50.6%) or the loads of Y and Y_N swapped on a cell with unequal loads fail. ``tail_spread_mv`` was simulated again outside the bench on the schematic netlist by ``python3 doc/study/tail_spread.py --corner tt`` and ``--corner ss`` after ``signoff sim signoff/uskel.toml and2_2_dc --schematic``, which take the tail node as a node voltage. The two agree within 0.7 uV, the step of the V_DS that ngspice's ``show`` prints. The same study removes M3 and joins the B_N device to Y, and the tail node then moves by 75.2 mV to 87.7 mV over the four vectors, which the fault ``level_matching_removed`` relies on. On the RC extraction the fault reads 78.7 / 81.7 / 87.5 mV at tt and 75.2 / 78.8 / 85.9 mV at ss (``signoff sim signoff/uskel.toml and2_2_dc`` on a copy with ``tests/faults/level_matching_removed.patch`` applied and ``make -B cells``).

The rppd resistance of an extracted instance (``postsim=1``) agrees with the kit's model in ngspice within 0.05% (``tests/test_rppd.py``). ``tests/test_rc_dc.py`` extracts uskel_buf_2 twice, under ``signoff/uskel.toml`` and under a copy without ``parasitics``, and runs ``buf_2_dc`` on both at tt, 27 C and at ss, 120 C. Every figure agrees within 1%, or within 1 point for the swing and tail errors and 0.02 points for the off shares, except ``margin_mv`` at tt, 27 C, which is 142.37 mV with wire resistance against 144.35 mV without, because the conducting switch keeps about 2 mV less V_DS. That case stands on ``signoff/pending`` as ``own:rc_dc:uskel_buf_2:tt:margin_mv``.

7. Transient figures of uskel_dlat_2
------------------------------------

Bench ``dlat_2_ac`` runs ``bench/latch_figures.py`` on three decks at each corner's own temperature, on the extracted uskel_dlat_2, uskel_buf_2 and uskel_bias, with VBN from uskel_bias fed with 50 uA. ``signoff sim signoff/uskel.toml dlat_2_ac --corner tt`` prints every figure of the table below, and ``signoff run`` judges ``delay_ps`` against row ``dlat_2_delay`` and ``toggle_ghz`` against row ``dlat_2_toggle``.

For the delays (``bench/dlat_2_ac.sp``) D and CLK reach the latch through extracted uskel_buf_2 drivers from ideal 20 ps ramps, and each output carries four uskel_buf_2 inputs and 8 fF of wire, the rated load of a drive-2 output. With CLK high, D rises and falls, which gives D to Q. CLK then falls, D turns 0.5 ns later while the latch holds, and CLK rises 1 ns after that, which gives CLK to Q. Every edge that moves Q comes 1.5 ns after the edge before it, six to seven output time constants. A delay runs from the differential crossing of the input at the latch pins to that of Q, and ``delay_ps`` is the largest of the four. The run fails when Q crosses at any other edge, for instance while the latch holds. ``tau_q_ps`` is the time constant of the differential output after each D edge, from the time it takes to go from 20% to 5% of its step left, which an exponential covers in ln 4 time constants. The step ends at the output's value 20 ps before the driver's input of the next edge crosses, because that driver moves Q before the edge crosses at the latch pins.

For the toggle rate two latches form a divide-by-two, the master transparent on CLK high and the slave on CLK low, with the slave's outputs crossed back to the master's D. Each latch output drives one D pair and 2 fF of wire. In ``bench/dlat_2_toggle.sp`` an ideal differential square wave drives an extracted uskel_buf_2 with 2 fF of wire on each output, as the buffer's bench drives its input, and that driver feeds the clock buffer, a second uskel_buf_2. The clock buffer drives the CLK pair of the master and, crossed, that of the slave, a fan-out of 2 with 4 fF of wire on each output. ``bench/dlat_2_toggle_ideal.sp`` puts the ideal square wave on the latch pins instead. Each run lasts 26 clock periods with a time step of at most a fiftieth of a period. A rate passes when, for each latch, over the 16 periods after 8 settling periods:

* its clock at its own pins rises once in each period, every edge within 10% of a period of its place,
* its differential output crosses zero exactly once between every two rising edges of that clock,
* the lag of each crossing after its clock edge is constant to within 10% of a period,
* and the output peaks at 80% of the DC swing or more between every two of those crossings.

The DC swing is that of the latch of the delay deck held transparent with D at 0 and at 1, the lesser of the two, from two operating points before its transient. ``toggle_ghz`` (clock buffer) and ``toggle_ideal_ghz`` (ideal clock) are the highest passing rates of a geometric bisection in 10 steps between 0.5 GHz and 20 GHz. When 0.5 GHz fails or 20 GHz passes, the bench fails and prints no figure.

The table below gives the figures from ``signoff sim signoff/uskel.toml dlat_2_ac --corner tt`` and ``--corner ss`` on this release, with rise and fall named by the edge of Q.

.. list-table::
   :header-rows: 1
   :widths: 44 28 28

   * - Figure (limit)
     - tt, 1.20 V, 27 C
     - ss, 1.08 V, 120 C
   * - ``delay_ps`` at fan-out 4 (at most 50)
     - 204.2
     - 223.2
   * - ``delay_clk_q_rise_ps`` / ``delay_clk_q_fall_ps``
     - 204.2 / 203.2
     - 223.2 / 222.2
   * - ``delay_d_q_rise_ps`` / ``delay_d_q_fall_ps``
     - 150.9 / 148.9
     - 165.3 / 163.1
   * - ``tau_q_rise_ps`` / ``tau_q_fall_ps``
     - 213.3 / 213.4
     - 233.5 / 232.2
   * - ``toggle_ghz``, clock through a clock buffer (at least 5)
     - 1.78
     - 1.49
   * - ``toggle_ideal_ghz``, ideal clock
     - 2.68
     - 2.32
   * - ``toggle_dc_swing_mv``
     - 354.2
     - 373.7

Both rows are missed and stand on ``signoff/pending``. Near each bisection's last step the swing test binds: the outputs cross once a period and their lags spread by less than 1% of a period, while the least half cycle falls through 80%. The clock buffer costs a third of the rate, because it drives two lower-pair pins of about 32 fF each. The same bench on the schematic netlists (``--schematic``) gives 149.6 ps, 2.50 GHz and 4.42 GHz at tt, and 160.3 ps, 2.18 GHz and 3.93 GHz at ss.

Four figures were compared with a second measurement. ``tests/test_latch_checks.py`` runs the delay deck at tt on the extracted cells. ngspice's own ``meas`` on the same run gives every delay within 0.01 ps of the bench's, and the DC swing of 354.16 mV is R_L times the 200 uA tail (348.25 mV) within 1.7%. The time constant is held to 20% of R_L C, where R_L is the extracted rppd through the kit's model (1741.2 ohm) and C sums, for Q, the extracted capacitors on the net (14.85 fF) with its 6.40 fF of coupling to Q_N counted once more, the devices alone (20.98 fF, ``char/wirecap.py`` on the netlist without capacitors), four buffer pins from ``build/char/cin_tt.txt`` (56.84 fF) and the wire (8 fF). That gives 186.9 ps for the mean of Q and Q_N, against 213.3 ps for the rise and 213.4 ps for the fall, which are 14% above it. Two planted bugs, ``tests/faults/latch_settling_halved.patch`` and ``tests/faults/latch_delay_edge_before.patch``, each fail their comparison. The toggle rates were simulated again at the bench's rate and at 1.1 times it, with four times the step count and their own judging code, by ``python3 doc/study/dlat_2_toggle_check.py --corner tt --driven-ghz 1.7770 --ideal-ghz 2.6794`` and ``--corner ss --driven-ghz 1.4948 --ideal-ghz 2.3198``. Every rate of the bench passes all three tests there, its least half cycle at 80.0% to 80.5%, and every rate 1.1 times higher fails the swing test at 73.6% to 78.2% while it still crosses once a period. The DC swing of a latch on ideal inputs in that study is 354.20 mV at tt and 372.96 mV at ss.

The output settles alike on its rise and fall, within 0.6% at both corners.

One delay run takes about 13 s and one toggle run 12 s to 18 s on one thread, so the bench's 25 runs take about 6 minutes per corner (345 s at tt and 366 s at ss, each alone on the machine). ``signoff run signoff/uskel.toml -j 2`` took 11.0 minutes with the bench and 4.0 minutes with its ``[[bench]]`` entry taken out of a copy of the configuration, and its spec check 562 s against 134 s.

8. Pin access
-------------

``make pin_access`` places every cell of the library once in each orientation on four uskel_site rows in OpenROAD 26Q2 and runs the detailed router's pin access analysis (``pin_access``) on one thread. OpenROAD alternates the rows N and FS, and the upper two rows hold every cell mirrored (FN and S). Each signal pin and IREF has a net of its own, and VDD, VSS and VBN are special nets that the router does not see. The track plan is the demonstrator's (architecture, section 9), given in the table below.

.. list-table::
   :header-rows: 1

   * - Layer
     - Vertical tracks, pitch / offset (um)
     - Horizontal tracks, pitch / offset (um)
   * - Metal2
     - 0.48 / 0.24
     - 0.42 / 0
   * - Metal3
     - 0.48 / 0.24
     - 0.42 / 0
   * - Metal1, Metal4, Metal5, TopMetal1, TopMetal2
     - the kit's pitch and offset
     - the kit's pitch and offset

The run fails when a routed pin has no access point or no preferred access point in any orientation, when OpenROAD reports an error, or when a LEF cannot be read. It takes about 1 s and runs in ``make check``, and its report is committed as ``doc/pin_access.txt``. Every routed pin has three or four access points in each of the four orientations, one or two of them on Metal3 tracks, and ``tests/test_pin_access.tcl`` compares each pin's on-track count with the tracks counted from its LEF rectangle.

The LEF marks only the port label of each pin as the pin, keeps the cell's Metal2 as drawn obstructions and covers every other layer with one obstruction box. Magic's hidden abstract (``lef write -hide``) left a Metal2 obstruction 0.21 um from each short output pin of the two-level cells, where the kit's Via2 pad stands 0.205 um off, so those pins had no access point (Uskel design review, case 37).

Only pin access was run. No net between cells was routed, and the access vias are checked by the router's own rules and not by the kit's DRC.

9. Cost of the layout
---------------------

The tables below are written by ``make costs`` (``python3 doc/costs_table.py build/char tt ss``) and copied by ``make views``. They set each extracted cell against its schematic in three ways: the input pins, the wiring on the outputs and, for the buffer, the toggle rate.

.. include:: costs.rst

The IREF and VBN pins cost 1% to 6%, because their gate area dwarfs their wiring. The signal pins gain 2.8 fF (buffer) to 6.2 fF (lower pairs) at tt, and each ratio grows by about 0.03 at ss because the schematic pins shrink there.

The output wiring of the buffer is 4.25 fF on Y and 4.60 fF on Y_N at tt, against 4.8 fF of devices. Y and Y_N differ by 7.7% in the buffer, 0.8% in the AND2, 0.7% in the OR2, and Q is 9.4% below Q_N in the latch. The simulated wiring of the buffer agrees with the sum of the extracted capacitors on each output within 3% (``tests/test_wirecap.py``). The AND2's Y and the latch's outputs read below that sum, because part of their coupling goes to an internal node that is not held in the measured state: Y of the AND2 couples 1.70 fF to n2, which with B_N off is reached only through M3 from Y itself, and the latch's outputs couple to n1 and n2 of its track and hold pairs. The wiring figure is that of the measured state.

The buffer toggles at 0.62 times its schematic rate at tt and 0.61 times at ss. The same bench on the extracted buffer with every capacitor removed gives 0.98 of the schematic rate at tt (``python3 doc/study/bare_buffer.py``), so the wiring capacitance of the pins and outputs holds the rest back (Uskel plan changes, section 9.4). ``make costs`` takes about 2.5 minutes with ``make -j2`` on one thread per ngspice run.

10. Clock pins of the latch
---------------------------

The CLK pins of uskel_dlat_2 are on its lower pair, 17.64 um in 18 fingers, and a clock driver of the block drives the CLK pins of at most two latches. The specification asks the latch for a toggle rate of 5 GHz, the clock rate of the decoder's output latches. ``make clock`` (``python3 doc/study/clock/clock.py``) measures what today's uskel_buf_2 achieves into two CLK pins and runs three options on schematic netlists at tt (1.20 V, 27 C) and ss (1.08 V, 120 C), with the kit's corner libraries included as the signoff benches include them. It takes 4.4 minutes with two ngspice runs at once, each on one thread, and 8.6 minutes on one core (``make clock CLOCK_JOBS=1``).

The drivers and latches of the options are not drawn. They are fixed schematic subcircuits in ``doc/study/clock/cells.sp``, not generated, taken from the CDL of uskel_buf_2 and uskel_dlat_2, and the table below gives each with what it costs.

.. list-table::
   :header-rows: 1
   :widths: 16 44 40

   * - Option
     - Circuit
     - Cost
   * - (a) drive-4 driver
     - ``clock_buf_4``, with two copies of the drive-2 tail (400 uA), the pair 14.56 um in 16 fingers and each load two 1.75 kohm rppd in parallel (875 ohm)
     - A new cell with a second tail, twice the pair fingers and four loads, and 200 uA more per clock driver
   * - (b) lower clock level
     - ``clock_buf_2_low``, a uskel_buf_2 with both loads hung from one resistor of shift / 200 uA, and ``clock_dlat_lower``, a uskel_dlat_2 with the lower pair that the rules allow at that level
     - A new driver and a new latch, and a clock level outside the specification's levels
   * - (c) 100 uA latch
     - ``clock_dlat_1``, with every device at half its drive-2 width (lower pair 8.90 um in 10 fingers), a tail of four reference fingers and each load two 1.75 kohm rppd in series (3.5 kohm)
     - A new latch cell, 100 uA less per latch

The tables below are written by ``make clock`` into ``build/study/clock/figures.rst`` and copied to ``doc/study/clock/figures.rst``.

.. include:: study/clock/figures.rst

Today's driver cannot drive two lower-pair pins at 5 GHz. It reaches 2.19 GHz at tt and 2.07 GHz at ss on the schematic, and 1.58 GHz and 1.46 GHz on the extracted cells. None of the options reaches 5 GHz either. The drive-4 driver gives 3.37 GHz and 3.15 GHz, short of twice today's rate, because its time constant falls only from 108.1 ps to 65.8 ps at tt. Its own output doubles with its pair and loads, and the uskel_buf_2 that feeds its doubled input slows from 28.5 ps to 54.7 ps. The 100 uA latch halves the pin to 12.99 fF at tt and lets today's driver reach 3.84 GHz and 3.55 GHz, and both together reach 4.75 GHz and 4.36 GHz.

A lower clock level does not allow a smaller lower pair. It lowers the off share of a given pair, so the off share alone would allow 5.88 um at 100 mV below VDD. But the conducting lower device's V_DS rises with the shift and the tail node falls with the clock, so the drop and stack rules need a wider pair, 21.56 um at 25 mV and 25.48 um at 50 mV, and no width up to 39.20 um meets them at 100 mV. The shifted driver's switch also loses the shift from its margin, 54.4 mV at 25 mV and 30.3 mV at 50 mV against the 50 mV rule. At 25 mV the wider pin (30.37 fF at tt) leaves the driver slower than today's.

The latch itself limits before any driver does. Two schematic latches as a divide-by-two on an ideal clock pass up to 2.97 GHz at tt and 2.46 GHz at ss, so today's latch misses 5 GHz whatever drives it, as the Uskel plan changes (section 6.4) expect until the latch is resized. The 100 uA latch lowers that rate by about 7% at both corners. The study's divider drives the D pins of a second flip-flop from its outputs, as the review's flip-flop does, and judges the outputs with its own count, so its rate is lower than the ideal-clock figure of bench ``dlat_2_ac`` (section 7), whose slave drives only its master, 4.42 GHz on the schematic at tt. The two have not been run on one setup.

The runs favour option (a). Its driver runs faster than the latch's own divide-by-two at both corners, so the clock no longer sets the limit, and the latch keeps its sizes, its speed and the specification's levels. Option (c) also lifts the driver above the latch's rate at less current, but it slows every latch, which takes the latch further from its 5 GHz row. Options (a) and (c) together give the fastest driver but keep the slower latch of (c). Option (b) leaves the specification's levels and is slower than today. The figures of (a) are schematic, and today's driver keeps 0.72 of its schematic rate when extracted, so a drawn drive-4 driver must be extracted and run against the latch before its margin is relied on. No cell of the options is built and the specification's levels are unchanged, because adopting an option is a plan change with its own review.

The toggle figures were checked against a single pole (last table). Today's driver has a time constant of 108.1 ps at tt and 113.4 ps at ss from its 10% to 90% time, which gives 2.10 GHz and 2.01 GHz against the bisection's 2.19 GHz and 2.07 GHz, and the drive-4 driver's bisection is 0.97 to 0.98 times its single pole. The time constant of today's driver also agrees with R_L C from the figures below, which ``make clock`` does not compute. At tt, 1750 ohm times two CLK pins of 26.435 fF, 2 fF of wire and the buffer's own 6.14 fF output (review figures, section 3) is 106.8 ps, and at ss 1948 ohm times two pins of 24.904 fF, 2 fF and 6.37 fF is 113.3 ps. The study's own ``pins.sp`` gives the CLK pin of uskel_dlat_2 within 0.1% of ``char/cin.tcl`` at both corners.

11. Not yet measured
--------------------

The Liberty timing tables and the comparison with the kit's sg13g2_stdcell cells are not built yet. Each stands on ``signoff/pending`` with its reason.

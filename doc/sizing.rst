.. Written by tclsh doc/sizing_table.tcl uskel_buf_2 build/size/uskel_buf_2.dict from the sizing record of uskel_buf_2.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Quantity
     - Value
     - Rule
   * - Tail, W / L
     - 33.52 um / 1.000 um in 8 fingers
     - the wider of the one-level and two-level tails, each with V_DSAT + 100 mV within the tail node at ss, -40 C and 120 C
   * - Tail of the one-level record
     - 29.52 um
     - the figures below are simulated with it, not with the wider drawn tail
   * - Switch pair, W / L
     - 7.28 um / 0.130 um in 8 fingers
     - narrowest drawn width that meets every rule below; bound by gain at tt/120
   * - DC gain at the crossing point
     - 1.502 at tt, 120 C
     - at least 1.5
   * - Switch V_DS - V_DSAT
     - 80.6 mV at tt, 120 C
     - at least 50 mV
   * - Tail V_DS - V_DSAT
     - 100.0 mV at ss, 120 C
     - at least 50 mV
   * - Off switch share of the tail
     - 1.2% at tt, 120 C
     - at most 2%
   * - Load, rppd W / L
     - 1.000 um / 6.540 um
     - R_L = swing / iss = 1750 ohm (1750.2 ohm simulated at tt, 27 C)

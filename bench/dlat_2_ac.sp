Uskel dlat_2 AC: CLK to Q and D to Q delay at a fan-out of 4
* ------------------------------------------------------------------
*  dlat_2_ac.sp  Fan-out-of-4 delays of uskel_dlat_2
* ------------------------------------------------------------------
* bench/latch_figures.py includes the corner's models and the extracted
* cells ahead of this deck, and expects the input edges in the order
* that its EVENTS table gives.

* ---- bias and supplies
xbias  IREF VBN VDD VSS uskel_bias
iref   VDD IREF 50u
vdd    VDD 0 {vdd}
vss    VSS 0 0

* ---- drivers from ideal ramps
* With CLK high, D rises and falls (D to Q). CLK then falls, D rises
* while the latch holds, and CLK rises (CLK to Q, Q rising). The same
* with D falling gives CLK to Q with Q falling. Every edge that moves Q
* comes 1.5 ns after the edge before it, six to seven output time
* constants at this load, and D moves 0.5 ns after CLK falls and 1 ns
* before it rises.
vdata  DATA  0 dc 0 pwl(0 0 200p 0 220p 1 1700p 1 1720p 0 3700p 0 3720p 1 6700p 1 6720p 0)
vclock CLOCK 0 dc 1 pwl(0 1 3200p 1 3220p 0 4700p 0 4720p 1 6200p 1 6220p 0 7700p 0 7720p 1)
bdd    DD    0 v = {vdd} - 0.35 + 0.35 * v(DATA)
bddn   DDN   0 v = {vdd} - 0.35 * v(DATA)
bdc    DC    0 v = {vdd} - 0.35 + 0.35 * v(CLOCK)
bdcn   DCN   0 v = {vdd} - 0.35 * v(CLOCK)
xdrvd  DD DDN D D_N VBN VDD VSS uskel_buf_2
xdrvc  DC DCN CLK CLK_N VBN VDD VSS uskel_buf_2

* ---- cell under test
xdut   D D_N CLK CLK_N Q Q_N VBN VDD VSS uskel_dlat_2

* ---- fan-out of 4, 2 fF of wire each
xload1 Q Q_N LQ1 LQ1_N VBN VDD VSS uskel_buf_2
xload2 Q Q_N LQ2 LQ2_N VBN VDD VSS uskel_buf_2
xload3 Q Q_N LQ3 LQ3_N VBN VDD VSS uskel_buf_2
xload4 Q Q_N LQ4 LQ4_N VBN VDD VSS uskel_buf_2
cwire  Q   0 8f
cwiren Q_N 0 8f

.control
set wr_vecnames
set wr_singlescale

* ---- DC swing, transparent with D at 0 and at 1
* The DC values hold DATA and CLOCK for the operating points. DATA
* must be 0 again before the transient, whose operating point also
* takes it.
op
wrdata swing_d0.data v(q) v(q_n)
alter vdata dc = 1
op
wrdata swing_d1.data v(q) v(q_n)

* ---- edges
* A 5 ps step limit, as the buffer's delay run takes. The drivers'
* inputs are written too, because the settling fit must stop before
* the next edge reaches Q through its driver.
alter vdata dc = 0
tran 5p 9.2n 0 5p
wrdata delay.data v(d) v(d_n) v(clk) v(clk_n) v(q) v(q_n) v(dd) v(ddn) v(dc) v(dcn)
.endc
.end

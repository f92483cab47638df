Uskel buf_2 AC: differential delay at a fan-out of 4
* ------------------------------------------------------------------
*  buf_2_ac.sp  Fan-out-of-4 delay of uskel_buf_2
* ------------------------------------------------------------------
* bench/ac_figures.py includes the corner's models and the extracted
* cells ahead of this deck.

* ---- bias and supplies
xbias  IREF VBN VDD VSS uskel_bias
iref   VDD IREF 50u
vdd    VDD 0 {vdd}
vss    VSS 0 0

* ---- driver from an ideal ramp
* The fall waits 1.5 ns, about eight output time constants at this
* load, because the last millivolts of the rise settle slowly.
vin    IN  0 pwl(0 0 200p 0 220p 1 1700p 1 1720p 0)
bda    DA  0 v = {vdd} - 0.35 + 0.35 * v(IN)
bdan   DAN 0 v = {vdd} - 0.35 * v(IN)
xdrv   DA DAN A A_N VBN VDD VSS uskel_buf_2

* ---- cell under test
xdut   A A_N Y Y_N VBN VDD VSS uskel_buf_2

* ---- fan-out of 4, 2 fF of wire each
xload1 Y Y_N LY1 LY1_N VBN VDD VSS uskel_buf_2
xload2 Y Y_N LY2 LY2_N VBN VDD VSS uskel_buf_2
xload3 Y Y_N LY3 LY3_N VBN VDD VSS uskel_buf_2
xload4 Y Y_N LY4 LY4_N VBN VDD VSS uskel_buf_2
cwire  Y   0 8f
cwiren Y_N 0 8f

.control
set wr_vecnames
set wr_singlescale
* A 5 ps step limit puts the crossings within 0.1 ps of those of a
* 0.5 ps limit, at a seventh of the run time.
tran 5p 2.2n 0 5p
wrdata delay.data v(a) v(a_n) v(y) v(y_n)
.endc
.end

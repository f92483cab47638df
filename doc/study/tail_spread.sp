AND2 tail-node range on the schematic, with and without M3
* ------------------------------------------------------------------
*  tail_spread.sp  AND2 tail node, one copy per input vector
* ------------------------------------------------------------------
* Every vector has its own copy and the tail nodes are printed, so the
* run shares no control block or post script with the bench and2_2_dc. The runner puts the corner, uskel_bias, uskel_buf_2,
* uskel_and2_2 and uskel_and2_2_bare (M3 removed) in front.

xbias IREF VBN VDD VSS uskel_bias
iref  VDD IREF 50u
vdd   VDD 0 {vdd}
vss   VSS 0 0
vhigh HIGH 0 {vdd}
vlow  LOW  0 {vdd - 0.35}

* ---- drivers, one pair per vector
xa0  LOW  HIGH A0 A0_N VBN VDD VSS uskel_buf_2
xa1  HIGH LOW  A1 A1_N VBN VDD VSS uskel_buf_2
xb0  LOW  HIGH B0 B0_N VBN VDD VSS uskel_buf_2
xb1  HIGH LOW  B1 B1_N VBN VDD VSS uskel_buf_2

* ---- with M3
xm00 A0 A0_N B0 B0_N YM00 YM00_N VBN VDD VSS uskel_and2_2
xm10 A1 A1_N B0 B0_N YM10 YM10_N VBN VDD VSS uskel_and2_2
xm01 A0 A0_N B1 B1_N YM01 YM01_N VBN VDD VSS uskel_and2_2
xm11 A1 A1_N B1 B1_N YM11 YM11_N VBN VDD VSS uskel_and2_2

* ---- without M3
xn00 A0 A0_N B0 B0_N YN00 YN00_N VBN VDD VSS uskel_and2_2_bare
xn10 A1 A1_N B0 B0_N YN10 YN10_N VBN VDD VSS uskel_and2_2_bare
xn01 A0 A0_N B1 B1_N YN01 YN01_N VBN VDD VSS uskel_and2_2_bare
xn11 A1 A1_N B1 B1_N YN11 YN11_N VBN VDD VSS uskel_and2_2_bare

.control
op
set numdgt = 9
print v(xm00.tail) v(xm10.tail) v(xm01.tail) v(xm11.tail)
print v(xn00.tail) v(xn10.tail) v(xn01.tail) v(xn11.tail)
.endc
.end

Fan-out-of-4 chain of uskel_buf_2
* ------------------------------------------------------------------
*  fo4_chain.sp  Fan-out-of-4 chain of schematic uskel_buf_2
* ------------------------------------------------------------------
* pair_sweep.tcl writes corner.sp and cells.sp beside this deck.

.include corner.sp
.include cells.sp

.param swing = 0.35
.param wire  = 2f

* ---- supplies and bias
vdd    VDD  0 {vdd}
vss    VSS  0 0
iref   VDD  IREF 50u
xbias  IREF VBN VDD VSS uskel_bias

* ---- ideal differential step into the first stage
* The fall waits 2 ns so that a slow ss chain settles before it.
vin    IN   0 pwl(0 0 200p 0 220p 1 2200p 1 2220p 0)
bd0    D0   0 v = {vdd} - {swing} + {swing} * v(IN)
bd0n   D0_N 0 v = {vdd} - {swing} * v(IN)

* ---- five stages
x1     D0 D0_N D1 D1_N VBN VDD VSS uskel_buf_2
x2     D1 D1_N D2 D2_N VBN VDD VSS uskel_buf_2
x3     D2 D2_N D3 D3_N VBN VDD VSS uskel_buf_2
x4     D3 D3_N D4 D4_N VBN VDD VSS uskel_buf_2
x5     D4 D4_N D5 D5_N VBN VDD VSS uskel_buf_2

* ---- fan-out of four on every stage
* The next stage is one of the four, so stages 1 to 4 carry three
* more copies and stage 5 carries four.
xf1a   D1 D1_N F1A F1A_N VBN VDD VSS uskel_buf_2
xf1b   D1 D1_N F1B F1B_N VBN VDD VSS uskel_buf_2
xf1c   D1 D1_N F1C F1C_N VBN VDD VSS uskel_buf_2
xf2a   D2 D2_N F2A F2A_N VBN VDD VSS uskel_buf_2
xf2b   D2 D2_N F2B F2B_N VBN VDD VSS uskel_buf_2
xf2c   D2 D2_N F2C F2C_N VBN VDD VSS uskel_buf_2
xf3a   D3 D3_N F3A F3A_N VBN VDD VSS uskel_buf_2
xf3b   D3 D3_N F3B F3B_N VBN VDD VSS uskel_buf_2
xf3c   D3 D3_N F3C F3C_N VBN VDD VSS uskel_buf_2
xf4a   D4 D4_N F4A F4A_N VBN VDD VSS uskel_buf_2
xf4b   D4 D4_N F4B F4B_N VBN VDD VSS uskel_buf_2
xf4c   D4 D4_N F4C F4C_N VBN VDD VSS uskel_buf_2
xf5a   D5 D5_N F5A F5A_N VBN VDD VSS uskel_buf_2
xf5b   D5 D5_N F5B F5B_N VBN VDD VSS uskel_buf_2
xf5c   D5 D5_N F5C F5C_N VBN VDD VSS uskel_buf_2
xf5d   D5 D5_N F5D F5D_N VBN VDD VSS uskel_buf_2

* ---- wire, 2 fF per fan-out on each side
c1     D1   0 {4 * wire}
c1n    D1_N 0 {4 * wire}
c2     D2   0 {4 * wire}
c2n    D2_N 0 {4 * wire}
c3     D3   0 {4 * wire}
c3n    D3_N 0 {4 * wire}
c4     D4   0 {4 * wire}
c4n    D4_N 0 {4 * wire}
c5     D5   0 {4 * wire}
c5n    D5_N 0 {4 * wire}

.control
set wr_vecnames
set wr_singlescale
* A 5 ps step limit puts the crossings within 0.1 ps of those of a
* 0.5 ps limit, at a sixth of the run time.
tran 1p 4.2n 0 5p
wrdata chain.data v(d2) v(d2_n) v(d3) v(d3_n)
quit
.endc
.end

Uskel bias: reference mirror into a replica tail
* ------------------------------------------------------------------
*  bias.sp  Mirrored tail current of uskel_bias
* ------------------------------------------------------------------

* ---- bias cell
xbias IREF VBN VDD VSS uskel_bias
iref  VDD IREF 50u

* ---- replica tail, A high
xrep  A A_N Y Y_N VBN VDDR VSS uskel_buf_2
vddr  VDDR 0 {vdd}
va    A    0 {vdd}
van   A_N  0 {vdd - 0.35}

* ---- supplies
vdd   VDD 0 {vdd}
vss   VSS 0 0

* The drawn mirror ratio is 4, so the tail should carry 200 uA.
.control
op
let tail_ua = -i(vddr) * 1e6
let mirror_error_pct = abs(tail_ua / 200 - 1) * 100
print tail_ua
print mirror_error_pct
.endc
.end

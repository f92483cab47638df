Uskel buf_2 DC: swing, tail current and saturation margin
* ------------------------------------------------------------------
*  buf_2_dc.sp  Operating points of uskel_buf_2
* ------------------------------------------------------------------

* ---- bias and supplies
xbias  IREF VBN VDD VSS uskel_bias
iref   VDD IREF 50u
vdd    VDD 0 {vdd}
vss    VSS 0 0

* ---- driver, SEL 1 for a1 and 0 for a0
vsel   SEL  0 1
bda    DA   0 v = {vdd} - 0.35 + 0.35 * v(SEL)
bdan   DAN  0 v = {vdd} - 0.35 * v(SEL)
xdrv   DA DAN A A_N VBN VDD VSS uskel_buf_2

* ---- cell under test
* Its own supply carries the current of both loads, which is the tail
* current.
xdut   A A_N Y Y_N VBN VDUT VSS uskel_buf_2
vdut   VDUT 0 {vdd}

* ---- copy at 315 mV input swing
blow   LA   0 v = {vdd} - 0.315 + 0.315 * v(SEL)
blown  LA_N 0 v = {vdd} - 0.315 * v(SEL)
xlow   LA LA_N LY LY_N VBN VLOW VSS uskel_buf_2
vlow   VLOW 0 {vdd}

* ---- copy for the gain sweep
vdiff  DIFF 0 0
bgain  GA   0 v = {vdd} - 0.175 + 0.5 * v(DIFF)
bgainn GA_N 0 v = {vdd} - 0.175 - 0.5 * v(DIFF)
xgain  GA GA_N GY GY_N VBN VGAIN VSS uskel_buf_2
vgain  VGAIN 0 {vdd}

.control
set wr_vecnames
set wr_singlescale

* ---- vector a1
alter vsel dc = 1
op
show all : vds vdss ids > op_a1.show
wrdata op_a1.data v(a) v(a_n) v(y) v(y_n) i(vdut) v(la) v(la_n) v(ly) v(ly_n) i(vlow)

* ---- vector a0
alter vsel dc = 0
op
show all : vds vdss ids > op_a0.show
wrdata op_a0.data v(a) v(a_n) v(y) v(y_n) i(vdut) v(la) v(la_n) v(ly) v(ly_n) i(vlow)

* ---- gain at the crossing point
dc vdiff -0.1 0.1 0.002
wrdata gain.data v(gy) v(gy_n)
.endc
.end

Uskel buf_2 AC: output swing under a square wave
* ------------------------------------------------------------------
*  buf_2_toggle.sp  Toggle run of uskel_buf_2 at one frequency
* ------------------------------------------------------------------
* bench/ac_figures.py sets freq and periods for each bisection step.

* Fifty steps a period keep the amplitude within 0.3% of a run with
* two hundred.
.param freq    = 5g
.param periods = 8
.csparam tstop = {periods / freq}
.csparam tstep = {0.02 / freq}

* ---- bias and supplies
xbias  IREF VBN VDD VSS uskel_bias
iref   VDD IREF 50u
vdd    VDD 0 {vdd}
vss    VSS 0 0

* ---- driver from an ideal square wave
* The DC value holds IN for the two operating points. It must be 0
* again before the transient, whose operating point also takes it.
vin    IN  0 dc 0 pulse(0 1 0 2p 2p {0.5 / freq - 2p} {1 / freq})
bda    DA  0 v = {vdd} - 0.35 + 0.35 * v(IN)
bdan   DAN 0 v = {vdd} - 0.35 * v(IN)
xdrv   DA DAN A A_N VBN VDD VSS uskel_buf_2

* ---- cell under test
xdut   A A_N Y Y_N VBN VDD VSS uskel_buf_2

* ---- load of one input pair and 2 fF of wire
xload  Y Y_N LY LY_N VBN VDD VSS uskel_buf_2
cwire  Y   0 2f
cwiren Y_N 0 2f

.control
set wr_vecnames
set wr_singlescale

* ---- DC swing
op
wrdata toggle_dc0.data v(y) v(y_n)
alter vin dc = 1
op
wrdata toggle_dc1.data v(y) v(y_n)

* ---- square wave
alter vin dc = 0
tran $&tstep $&tstop 0 $&tstep
wrdata toggle.data v(y) v(y_n)
.endc
.end

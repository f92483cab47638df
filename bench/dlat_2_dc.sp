Uskel dlat_2 DC: swing, tail current and saturation margin, tracking and holding
* ------------------------------------------------------------------
*  dlat_2_dc.sp  Operating points of uskel_dlat_2
* ------------------------------------------------------------------

* ---- bias and supplies
xbias  IREF VBN VDD VSS uskel_bias
iref   VDD IREF 50u
vdd    VDD 0 {vdd}
vss    VSS 0 0

* ---- drivers
* SELD is the data that CLK = 1 writes. WRITE from 0 to 1 takes CLK
* low, and from 1 to 2 turns D against the held state.
vseld  SELD  0 1
vwrite WRITE 0 0
bclock CLOCK 0 v = 1 - min(max(v(WRITE), 0), 1)
bdata  DATA  0 v = v(SELD) + (1 - 2 * v(SELD)) * min(max(v(WRITE) - 1, 0), 1)
bdd    DD    0 v = {vdd} - 0.35 + 0.35 * v(DATA)
bddn   DDN   0 v = {vdd} - 0.35 * v(DATA)
bdc    DC    0 v = {vdd} - 0.35 + 0.35 * v(CLOCK)
bdcn   DCN   0 v = {vdd} - 0.35 * v(CLOCK)
xdrvd  DD DDN D D_N VBN VDD VSS uskel_buf_2
xdrvc  DC DCN CLK CLK_N VBN VDD VSS uskel_buf_2

* ---- cell under test
* Its own supply carries the current of both loads, which is the tail
* current.
xdut   D D_N CLK CLK_N Q Q_N VBN VDUT VSS uskel_dlat_2
vdut   VDUT 0 {vdd}

* ---- copy at 315 mV input swing
blowd  LD    0 v = {vdd} - 0.315 + 0.315 * v(DATA)
blowdn LD_N  0 v = {vdd} - 0.315 * v(DATA)
blowc  LC    0 v = {vdd} - 0.315 + 0.315 * v(CLOCK)
blowcn LC_N  0 v = {vdd} - 0.315 * v(CLOCK)
xlow   LD LD_N LC LC_N LQ LQ_N VBN VLOW VSS uskel_dlat_2
vlow   VLOW 0 {vdd}

* ---- copy for the gain sweep, transparent
vdiff  DIFF 0 0
bgain  GD   0 v = {vdd} - 0.175 + 0.5 * v(DIFF)
bgainn GD_N 0 v = {vdd} - 0.175 - 0.5 * v(DIFF)
bhigh  HIGH 0 v = {vdd}
blowl  LOW  0 v = {vdd} - 0.35
xgain  GD GD_N HIGH LOW GQ GQ_N VBN VGAIN VSS uskel_dlat_2
vgain  VGAIN 0 {vdd}

.control
set wr_vecnames
set wr_singlescale

* ---- vectors d0 and d1, transparent
alter vseld dc = 0
op
show all : vds vdss ids > op_d0.show
wrdata op_d0.data v(d) v(d_n) v(clk) v(clk_n) v(q) v(q_n) i(vdut) i(vlow)

alter vseld dc = 1
op
show all : vds vdss ids > op_d1.show
wrdata op_d1.data v(d) v(d_n) v(clk) v(clk_n) v(q) v(q_n) i(vdut) i(vlow)

* ---- vectors h0 and h1, held against D
* A hold has two stable states and a metastable one, and an op from
* scratch may settle on any of them, whatever its .nodeset. The state
* is written instead by a DC sweep from the transparent point, each
* step starting from the last, and the sweep's end is the hold point.
alter vseld dc = 0
dc vwrite 0 2 0.05
show all : vds vdss ids > op_h0.show
wrdata op_h0.data v(d) v(d_n) v(clk) v(clk_n) v(q) v(q_n) i(vdut) i(vlow)

alter vseld dc = 1
dc vwrite 0 2 0.05
show all : vds vdss ids > op_h1.show
wrdata op_h1.data v(d) v(d_n) v(clk) v(clk_n) v(q) v(q_n) i(vdut) i(vlow)

* ---- gain at the crossing point
dc vdiff -0.1 0.1 0.002
wrdata gain.data v(gq) v(gq_n)
.endc
.end

* ------------------------------------------------------------------
*  cells.sp  Schematic CML cells of the review decks
* ------------------------------------------------------------------
* Sizes are the parameters of sizes.sp. Every tail copies the shared
* reference, so one bias device sets iss in all of them.

.param vl   = {vh - sw}
.param vl40 = {vh - sw40}

* ---- buffer -------------------------------------------------------
.subckt buf2 A A_N Y Y_N VBN VDD VSS rload={rl} npair={ngb}
XMT   TAIL VBN VSS  VSS sg13_lv_nmos w={wt} l={lt} ng={ngt}
XMSW1 Y_N  A   TAIL VSS sg13_lv_nmos w={wb} l={lp} ng={npair}
XMSW2 Y    A_N TAIL VSS sg13_lv_nmos w={wb} l={lp} ng={npair}
XRL1  VDD  Y   VDD  rppd w={rw} l={rload}
XRL2  VDD  Y_N VDD  rppd w={rw} l={rload}
.ends buf2

* The same buffer on an ideal tail current.
.subckt buf2_ideal A A_N Y Y_N VDD VSS
ITAIL TAIL VSS {iss}
XMSW1 Y_N  A   TAIL VSS sg13_lv_nmos w={wb} l={lp} ng={ngb}
XMSW2 Y    A_N TAIL VSS sg13_lv_nmos w={wb} l={lp} ng={ngb}
XRL1  VDD  Y   VDD  rppd w={rw} l={rl}
XRL2  VDD  Y_N VDD  rppd w={rw} l={rl}
.ends buf2_ideal

* ---- and, B below, A above, M3 in the B_N branch --------------------
.subckt and2 A A_N B B_N Y Y_N VBN VDD VSS rload={rl} wtail={wt} ntail={ngt}
XMT   TAIL VBN VSS  VSS sg13_lv_nmos w={wtail} l={lt} ng={ntail}
XMB   UP   B   TAIL VSS sg13_lv_nmos w={wl} l={lp} ng={ngl}
XMBN  MID  B_N TAIL VSS sg13_lv_nmos w={wl} l={lp} ng={ngl}
XM3   Y    VDD MID  VSS sg13_lv_nmos w={wp} l={lp} ng={ngp}
XMA   Y_N  A   UP   VSS sg13_lv_nmos w={wp} l={lp} ng={ngp}
XMAN  Y    A_N UP   VSS sg13_lv_nmos w={wp} l={lp} ng={ngp}
XRL1  VDD  Y   VDD  rppd w={rw} l={rload}
XRL2  VDD  Y_N VDD  rppd w={rw} l={rload}
.ends and2

* The and without its level-matching device.
.subckt and2_no_m3 A A_N B B_N Y Y_N VBN VDD VSS
XMT   TAIL VBN VSS  VSS sg13_lv_nmos w={wt} l={lt} ng={ngt}
XMB   UP   B   TAIL VSS sg13_lv_nmos w={wl} l={lp} ng={ngl}
XMBN  Y    B_N TAIL VSS sg13_lv_nmos w={wl} l={lp} ng={ngl}
XMA   Y_N  A   UP   VSS sg13_lv_nmos w={wp} l={lp} ng={ngp}
XMAN  Y    A_N UP   VSS sg13_lv_nmos w={wp} l={lp} ng={ngp}
XRL1  VDD  Y   VDD  rppd w={rw} l={rl}
XRL2  VDD  Y_N VDD  rppd w={rw} l={rl}
.ends and2_no_m3

* ---- or, the and with every pair complemented ------------------------
.subckt or2 A A_N B B_N Y Y_N VBN VDD VSS
XAND A_N A B_N B Y_N Y VBN VDD VSS and2
.ends or2

* ---- latch, CLK below, track and hold pairs above -------------------
.subckt dlat D D_N CLK CLK_N Q Q_N VBN VDD VSS
XMT   TAIL  VBN   VSS   VSS sg13_lv_nmos w={wt} l={lt} ng={ngt}
XMC   TRACK CLK   TAIL  VSS sg13_lv_nmos w={wl} l={lp} ng={ngl}
XMCN  HOLD  CLK_N TAIL  VSS sg13_lv_nmos w={wl} l={lp} ng={ngl}
XMD   Q_N   D     TRACK VSS sg13_lv_nmos w={wp} l={lp} ng={ngp}
XMDN  Q     D_N   TRACK VSS sg13_lv_nmos w={wp} l={lp} ng={ngp}
XMH   Q_N   Q     HOLD  VSS sg13_lv_nmos w={wp} l={lp} ng={ngp}
XMHN  Q     Q_N   HOLD  VSS sg13_lv_nmos w={wp} l={lp} ng={ngp}
XRL1  VDD   Q     VDD   rppd w={rw} l={rl}
XRL2  VDD   Q_N   VDD   rppd w={rw} l={rl}
.ends dlat

* ---- flip-flop, master open while CLK is low ------------------------
.subckt dff D D_N CLK CLK_N Q Q_N VBN VDD VSS
XMASTER D D_N CLK_N CLK M M_N VBN VDD VSS dlat
XSLAVE  M M_N CLK CLK_N Q Q_N VBN VDD VSS dlat
.ends dff

* ---- mux, S below, A0 and A1 above ----------------------------------
.subckt mux2 A0 A0_N A1 A1_N S S_N Y Y_N VBN VDD VSS
XMT   TAIL VBN  VSS  VSS sg13_lv_nmos w={wt} l={lt} ng={ngt}
XMS   ONE  S    TAIL VSS sg13_lv_nmos w={wl} l={lp} ng={ngl}
XMSN  ZERO S_N  TAIL VSS sg13_lv_nmos w={wl} l={lp} ng={ngl}
XMA1  Y_N  A1   ONE  VSS sg13_lv_nmos w={wp} l={lp} ng={ngp}
XMA1N Y    A1_N ONE  VSS sg13_lv_nmos w={wp} l={lp} ng={ngp}
XMA0  Y_N  A0   ZERO VSS sg13_lv_nmos w={wp} l={lp} ng={ngp}
XMA0N Y    A0_N ZERO VSS sg13_lv_nmos w={wp} l={lp} ng={ngp}
XRL1  VDD  Y    VDD  rppd w={rw} l={rl}
XRL2  VDD  Y_N  VDD  rppd w={rw} l={rl}
.ends mux2

* ---- bias, reference current into a diode ---------------------------
.subckt bias VBN VSS wref={wr} nref={ngr}
IREF  0   VBN {iref}
XMREF VBN VBN VSS VSS sg13_lv_nmos w={wref} l={lt} ng={nref}
.ends bias

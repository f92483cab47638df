* ------------------------------------------------------------------
*  cells.sp  Schematic CML cells for the issue 7 decks
* ------------------------------------------------------------------
* Sizes come from the parameters of sizes.sp. Every tail has the same
* width, so one reference device sets 200 uA in all of them.

* ---- buffer -------------------------------------------------------
.subckt buf2 A A_N Y Y_N VBN VDD VSS
XMT   TAIL VBN VSS  VSS sg13_lv_nmos w={wt} l=1u    ng={ngt}
XMSW1 Y_N  A   TAIL VSS sg13_lv_nmos w={wp} l=0.13u ng={ngp}
XMSW2 Y    A_N TAIL VSS sg13_lv_nmos w={wp} l=0.13u ng={ngp}
XRL1  VDD  Y   VDD  rppd w=1u l={rl}
XRL2  VDD  Y_N VDD  rppd w=1u l={rl}
.ends buf2

* ---- and, B below, A above, M3 in the B_N branch ----------------------
.subckt and2 A A_N B B_N Y Y_N VBN VDD VSS
XMT   TAIL VBN VSS  VSS sg13_lv_nmos w={wt} l=1u    ng={ngt}
XMB   UP   B   TAIL VSS sg13_lv_nmos w={wl} l=0.13u ng={ngl}
XMBN  MID  B_N TAIL VSS sg13_lv_nmos w={wl} l=0.13u ng={ngl}
XM3   Y    VDD MID  VSS sg13_lv_nmos w={wp} l=0.13u ng={ngp}
XMA   Y_N  A   UP   VSS sg13_lv_nmos w={wp} l=0.13u ng={ngp}
XMAN  Y    A_N UP   VSS sg13_lv_nmos w={wp} l=0.13u ng={ngp}
XRL1  VDD  Y   VDD  rppd w=1u l={rl}
XRL2  VDD  Y_N VDD  rppd w=1u l={rl}
.ends and2

* ---- or, the and circuit with every pair complemented ----------------
.subckt or2 A A_N B B_N Y Y_N VBN VDD VSS
XAND A_N A B_N B Y_N Y VBN VDD VSS and2
.ends or2

* ---- latch, CLK below, track and hold pairs above ------------------
.subckt dlat D D_N CLK CLK_N Q Q_N VBN VDD VSS
XMT   TAIL  VBN   VSS   VSS sg13_lv_nmos w={wt} l=1u    ng={ngt}
XMC   TRACK CLK   TAIL  VSS sg13_lv_nmos w={wl} l=0.13u ng={ngl}
XMCN  HOLD  CLK_N TAIL  VSS sg13_lv_nmos w={wl} l=0.13u ng={ngl}
XMD   Q_N   D     TRACK VSS sg13_lv_nmos w={wp} l=0.13u ng={ngp}
XMDN  Q     D_N   TRACK VSS sg13_lv_nmos w={wp} l=0.13u ng={ngp}
XMH   Q_N   Q     HOLD  VSS sg13_lv_nmos w={wp} l=0.13u ng={ngp}
XMHN  Q     Q_N   HOLD  VSS sg13_lv_nmos w={wp} l=0.13u ng={ngp}
XRL1  VDD   Q     VDD   rppd w=1u l={rl}
XRL2  VDD   Q_N   VDD   rppd w=1u l={rl}
.ends dlat

* ---- mux, S below, A0 and A1 above --------------------------------
.subckt mux2 A0 A0_N A1 A1_N S S_N Y Y_N VBN VDD VSS
XMT   TAIL VBN  VSS  VSS sg13_lv_nmos w={wt} l=1u    ng={ngt}
XMS   ONE  S    TAIL VSS sg13_lv_nmos w={wl} l=0.13u ng={ngl}
XMSN  ZERO S_N  TAIL VSS sg13_lv_nmos w={wl} l=0.13u ng={ngl}
XMA1  Y_N  A1   ONE  VSS sg13_lv_nmos w={wp} l=0.13u ng={ngp}
XMA1N Y    A1_N ONE  VSS sg13_lv_nmos w={wp} l=0.13u ng={ngp}
XMA0  Y_N  A0   ZERO VSS sg13_lv_nmos w={wp} l=0.13u ng={ngp}
XMA0N Y    A0_N ZERO VSS sg13_lv_nmos w={wp} l=0.13u ng={ngp}
XRL1  VDD  Y    VDD  rppd w=1u l={rl}
XRL2  VDD  Y_N  VDD  rppd w=1u l={rl}
.ends mux2

* ---- bias, 50 uA reference -----------------------------------------
.subckt bias VBN VSS
IREF  0   VBN 50u
XMREF VBN VBN VSS VSS sg13_lv_nmos w={wr} l=1u ng={ngr}
.ends bias

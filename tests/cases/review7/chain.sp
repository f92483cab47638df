* ------------------------------------------------------------------
*  chain.sp  Stage delays of the decoder's b0 path
* ------------------------------------------------------------------
* Six copies of the decoder front end, each fed from its own driver
* buffer and test mux (A0 selected). In the copies named lower, b0
* and the first-level nets sit on lower-pair pins and b1 and b2 on
* upper-pair pins; in the copies named upper the pins are swapped at
* both levels; in the copies named mixed b0 is on lower-pair pins at
* the first level and the first-level nets on upper-pair pins at the
* second. The or copies hold b1 = 0 so that b0 passes b1 | b0 to
* t1; the and copies hold b1 = 1 so that b0 passes b1 & b0 to t3. b2
* is 0 and every latch clock is high. Each net carries 2 fF of wire
* per pin it drives, on both sides of the pair, and each path latch
* drives one uskel_buf_2 input.

.include corner.sp
.include sizes.sp
.include cells.sp

.param cw = 2f

* ---- front end, b0 on lower-pair pins -----------------------------------
.subckt front_lower B0 B0_N B1 B1_N B2 B2_N OR OR_N AND AND_N
+ T1 T1_N T3 T3_N Q1 Q1_N Q3 Q3_N VBN VDD VSS HI LO
XOR   B1 B1_N B0  B0_N  OR  OR_N  VBN VDD VSS or2
XAND  B1 B1_N B0  B0_N  AND AND_N VBN VDD VSS and2
XT1   B2 B2_N OR  OR_N  T1  T1_N  VBN VDD VSS or2
XT5   B2 B2_N OR  OR_N  T5  T5_N  VBN VDD VSS and2
XT3   B2 B2_N AND AND_N T3  T3_N  VBN VDD VSS or2
XT7   B2 B2_N AND AND_N T7  T7_N  VBN VDD VSS and2
XL1   T1 T1_N HI  LO    Q1  Q1_N  VBN VDD VSS dlat
XL3   T3 T3_N HI  LO    Q3  Q3_N  VBN VDD VSS dlat
XO1   Q1 Q1_N Y1  Y1_N  VBN VDD VSS buf2
XO3   Q3 Q3_N Y3  Y3_N  VBN VDD VSS buf2
CB0   B0 0 {2*cw}
CB0N  B0_N 0 {2*cw}
COR   OR 0 {2*cw}
CORN  OR_N 0 {2*cw}
CAN   AND 0 {2*cw}
CANN  AND_N 0 {2*cw}
CT1   T1 0 {cw}
CT1N  T1_N 0 {cw}
CT3   T3 0 {cw}
CT3N  T3_N 0 {cw}
CQ1   Q1 0 {cw}
CQ1N  Q1_N 0 {cw}
CQ3   Q3 0 {cw}
CQ3N  Q3_N 0 {cw}
.ends front_lower

* ---- front end, b0 on upper-pair pins -----------------------------------
.subckt front_upper B0 B0_N B1 B1_N B2 B2_N OR OR_N AND AND_N
+ T1 T1_N T3 T3_N Q1 Q1_N Q3 Q3_N VBN VDD VSS HI LO
XOR   B0  B0_N  B1 B1_N OR  OR_N  VBN VDD VSS or2
XAND  B0  B0_N  B1 B1_N AND AND_N VBN VDD VSS and2
XT1   OR  OR_N  B2 B2_N T1  T1_N  VBN VDD VSS or2
XT5   OR  OR_N  B2 B2_N T5  T5_N  VBN VDD VSS and2
XT3   AND AND_N B2 B2_N T3  T3_N  VBN VDD VSS or2
XT7   AND AND_N B2 B2_N T7  T7_N  VBN VDD VSS and2
XL1   T1 T1_N HI  LO    Q1  Q1_N  VBN VDD VSS dlat
XL3   T3 T3_N HI  LO    Q3  Q3_N  VBN VDD VSS dlat
XO1   Q1 Q1_N Y1  Y1_N  VBN VDD VSS buf2
XO3   Q3 Q3_N Y3  Y3_N  VBN VDD VSS buf2
CB0   B0 0 {2*cw}
CB0N  B0_N 0 {2*cw}
COR   OR 0 {2*cw}
CORN  OR_N 0 {2*cw}
CAN   AND 0 {2*cw}
CANN  AND_N 0 {2*cw}
CT1   T1 0 {cw}
CT1N  T1_N 0 {cw}
CT3   T3 0 {cw}
CT3N  T3_N 0 {cw}
CQ1   Q1 0 {cw}
CQ1N  Q1_N 0 {cw}
CQ3   Q3 0 {cw}
CQ3N  Q3_N 0 {cw}
.ends front_upper

* ---- front end, b0 lower at the first level, nets upper at the second ----
.subckt front_mixed B0 B0_N B1 B1_N B2 B2_N OR OR_N AND AND_N
+ T1 T1_N T3 T3_N Q1 Q1_N Q3 Q3_N VBN VDD VSS HI LO
XOR   B1 B1_N B0  B0_N  OR  OR_N  VBN VDD VSS or2
XAND  B1 B1_N B0  B0_N  AND AND_N VBN VDD VSS and2
XT1   OR  OR_N  B2 B2_N T1  T1_N  VBN VDD VSS or2
XT5   OR  OR_N  B2 B2_N T5  T5_N  VBN VDD VSS and2
XT3   AND AND_N B2 B2_N T3  T3_N  VBN VDD VSS or2
XT7   AND AND_N B2 B2_N T7  T7_N  VBN VDD VSS and2
XL1   T1 T1_N HI  LO    Q1  Q1_N  VBN VDD VSS dlat
XL3   T3 T3_N HI  LO    Q3  Q3_N  VBN VDD VSS dlat
XO1   Q1 Q1_N Y1  Y1_N  VBN VDD VSS buf2
XO3   Q3 Q3_N Y3  Y3_N  VBN VDD VSS buf2
CB0   B0 0 {2*cw}
CB0N  B0_N 0 {2*cw}
COR   OR 0 {2*cw}
CORN  OR_N 0 {2*cw}
CAN   AND 0 {2*cw}
CANN  AND_N 0 {2*cw}
CT1   T1 0 {cw}
CT1N  T1_N 0 {cw}
CT3   T3 0 {cw}
CT3N  T3_N 0 {cw}
CQ1   Q1 0 {cw}
CQ1N  Q1_N 0 {cw}
CQ3   Q3 0 {cw}
CQ3N  Q3_N 0 {cw}
.ends front_mixed

* ---- supplies, bias and held inputs -------------------------------------
VDD VDD 0 {vh}
VSS VSS 0 0
XBIAS VBN VSS bias
VHI HI 0 {vh}
VLO LO 0 {vl}

* ---- stimulus: b0 up at 0.2 ns, down at 2.2 ns ---------------------------
VS  S   0 pwl(0 {vl} 0.2n {vl} 0.22n {vh} 2.2n {vh} 2.22n {vl})
VSN S_N 0 pwl(0 {vh} 0.2n {vh} 0.22n {vl} 2.2n {vl} 2.22n {vh})

* ---- six copies: driver, test mux, front end ------------------------------
XDLO  S S_N  DLO DLO_N  VBN VDD VSS buf2
XMLO  DLO DLO_N HI LO LO HI  BLO BLO_N  VBN VDD VSS mux2
XFLO  BLO BLO_N LO HI LO HI  ORLO ORLO_N ANDLO ANDLO_N T1LO T1LO_N T3LO T3LO_N
+     Q1LO Q1LO_N Q3LO Q3LO_N VBN VDD VSS HI LO front_lower

XDLA  S S_N  DLA DLA_N  VBN VDD VSS buf2
XMLA  DLA DLA_N HI LO LO HI  BLA BLA_N  VBN VDD VSS mux2
XFLA  BLA BLA_N HI LO LO HI  ORLA ORLA_N ANDLA ANDLA_N T1LA T1LA_N T3LA T3LA_N
+     Q1LA Q1LA_N Q3LA Q3LA_N VBN VDD VSS HI LO front_lower

XDUO  S S_N  DUO DUO_N  VBN VDD VSS buf2
XMUO  DUO DUO_N HI LO LO HI  BUO BUO_N  VBN VDD VSS mux2
XFUO  BUO BUO_N LO HI LO HI  ORUO ORUO_N ANDUO ANDUO_N T1UO T1UO_N T3UO T3UO_N
+     Q1UO Q1UO_N Q3UO Q3UO_N VBN VDD VSS HI LO front_upper

XDUA  S S_N  DUA DUA_N  VBN VDD VSS buf2
XMUA  DUA DUA_N HI LO LO HI  BUA BUA_N  VBN VDD VSS mux2
XFUA  BUA BUA_N HI LO LO HI  ORUA ORUA_N ANDUA ANDUA_N T1UA T1UA_N T3UA T3UA_N
+     Q1UA Q1UA_N Q3UA Q3UA_N VBN VDD VSS HI LO front_upper

XDMO  S S_N  DMO DMO_N  VBN VDD VSS buf2
XMMO  DMO DMO_N HI LO LO HI  BMO BMO_N  VBN VDD VSS mux2
XFMO  BMO BMO_N LO HI LO HI  ORMO ORMO_N ANDMO ANDMO_N T1MO T1MO_N T3MO T3MO_N
+     Q1MO Q1MO_N Q3MO Q3MO_N VBN VDD VSS HI LO front_mixed

XDMA  S S_N  DMA DMA_N  VBN VDD VSS buf2
XMMA  DMA DMA_N HI LO LO HI  BMA BMA_N  VBN VDD VSS mux2
XFMA  BMA BMA_N HI LO LO HI  ORMA ORMA_N ANDMA ANDMA_N T1MA T1MA_N T3MA T3MA_N
+     Q1MA Q1MA_N Q3MA Q3MA_N VBN VDD VSS HI LO front_mixed

* mux input and b0 carry 2 fF per pin too
CDLO DLO 0 {cw}
CDLON DLO_N 0 {cw}
CDLA DLA 0 {cw}
CDLAN DLA_N 0 {cw}
CDUO DUO 0 {cw}
CDUON DUO_N 0 {cw}
CDUA DUA 0 {cw}
CDUAN DUA_N 0 {cw}
CDMO DMO 0 {cw}
CDMON DMO_N 0 {cw}
CDMA DMA 0 {cw}
CDMAN DMA_N 0 {cw}

.control
set num_threads=1
tran 1p 4.2n
* differential crossings, rise (cross=1) and fall (cross=2)
meas tran in_lo1 when v(dlo)=v(dlo_n) cross=1
meas tran b0_lo1 when v(blo)=v(blo_n) cross=1
meas tran n1_lo1 when v(orlo)=v(orlo_n) cross=1
meas tran n2_lo1 when v(t1lo)=v(t1lo_n) cross=1
meas tran q_lo1 when v(q1lo)=v(q1lo_n) cross=1
meas tran in_lo2 when v(dlo)=v(dlo_n) cross=2
meas tran b0_lo2 when v(blo)=v(blo_n) cross=2
meas tran n1_lo2 when v(orlo)=v(orlo_n) cross=2
meas tran n2_lo2 when v(t1lo)=v(t1lo_n) cross=2
meas tran q_lo2 when v(q1lo)=v(q1lo_n) cross=2
meas tran in_la1 when v(dla)=v(dla_n) cross=1
meas tran b0_la1 when v(bla)=v(bla_n) cross=1
meas tran n1_la1 when v(andla)=v(andla_n) cross=1
meas tran n2_la1 when v(t3la)=v(t3la_n) cross=1
meas tran q_la1 when v(q3la)=v(q3la_n) cross=1
meas tran in_la2 when v(dla)=v(dla_n) cross=2
meas tran b0_la2 when v(bla)=v(bla_n) cross=2
meas tran n1_la2 when v(andla)=v(andla_n) cross=2
meas tran n2_la2 when v(t3la)=v(t3la_n) cross=2
meas tran q_la2 when v(q3la)=v(q3la_n) cross=2
meas tran in_uo1 when v(duo)=v(duo_n) cross=1
meas tran b0_uo1 when v(buo)=v(buo_n) cross=1
meas tran n1_uo1 when v(oruo)=v(oruo_n) cross=1
meas tran n2_uo1 when v(t1uo)=v(t1uo_n) cross=1
meas tran q_uo1 when v(q1uo)=v(q1uo_n) cross=1
meas tran in_uo2 when v(duo)=v(duo_n) cross=2
meas tran b0_uo2 when v(buo)=v(buo_n) cross=2
meas tran n1_uo2 when v(oruo)=v(oruo_n) cross=2
meas tran n2_uo2 when v(t1uo)=v(t1uo_n) cross=2
meas tran q_uo2 when v(q1uo)=v(q1uo_n) cross=2
meas tran in_ua1 when v(dua)=v(dua_n) cross=1
meas tran b0_ua1 when v(bua)=v(bua_n) cross=1
meas tran n1_ua1 when v(andua)=v(andua_n) cross=1
meas tran n2_ua1 when v(t3ua)=v(t3ua_n) cross=1
meas tran q_ua1 when v(q3ua)=v(q3ua_n) cross=1
meas tran in_ua2 when v(dua)=v(dua_n) cross=2
meas tran b0_ua2 when v(bua)=v(bua_n) cross=2
meas tran n1_ua2 when v(andua)=v(andua_n) cross=2
meas tran n2_ua2 when v(t3ua)=v(t3ua_n) cross=2
meas tran q_ua2 when v(q3ua)=v(q3ua_n) cross=2
meas tran in_mo1 when v(dmo)=v(dmo_n) cross=1
meas tran b0_mo1 when v(bmo)=v(bmo_n) cross=1
meas tran n1_mo1 when v(ormo)=v(ormo_n) cross=1
meas tran n2_mo1 when v(t1mo)=v(t1mo_n) cross=1
meas tran q_mo1 when v(q1mo)=v(q1mo_n) cross=1
meas tran in_mo2 when v(dmo)=v(dmo_n) cross=2
meas tran b0_mo2 when v(bmo)=v(bmo_n) cross=2
meas tran n1_mo2 when v(ormo)=v(ormo_n) cross=2
meas tran n2_mo2 when v(t1mo)=v(t1mo_n) cross=2
meas tran q_mo2 when v(q1mo)=v(q1mo_n) cross=2
meas tran in_ma1 when v(dma)=v(dma_n) cross=1
meas tran b0_ma1 when v(bma)=v(bma_n) cross=1
meas tran n1_ma1 when v(andma)=v(andma_n) cross=1
meas tran n2_ma1 when v(t3ma)=v(t3ma_n) cross=1
meas tran q_ma1 when v(q3ma)=v(q3ma_n) cross=1
meas tran in_ma2 when v(dma)=v(dma_n) cross=2
meas tran b0_ma2 when v(bma)=v(bma_n) cross=2
meas tran n1_ma2 when v(andma)=v(andma_n) cross=2
meas tran n2_ma2 when v(t3ma)=v(t3ma_n) cross=2
meas tran q_ma2 when v(q3ma)=v(q3ma_n) cross=2
* stage delays in ps: mux, first level, second level, latch
let mux_lo1 = (b0_lo1 - in_lo1) * 1e12
let first_lo1 = (n1_lo1 - b0_lo1) * 1e12
let second_lo1 = (n2_lo1 - n1_lo1) * 1e12
let latch_lo1 = (q_lo1 - n2_lo1) * 1e12
let path_lo1 = (q_lo1 - b0_lo1) * 1e12
print mux_lo1 first_lo1 second_lo1 latch_lo1 path_lo1
let mux_lo2 = (b0_lo2 - in_lo2) * 1e12
let first_lo2 = (n1_lo2 - b0_lo2) * 1e12
let second_lo2 = (n2_lo2 - n1_lo2) * 1e12
let latch_lo2 = (q_lo2 - n2_lo2) * 1e12
let path_lo2 = (q_lo2 - b0_lo2) * 1e12
print mux_lo2 first_lo2 second_lo2 latch_lo2 path_lo2
let mux_la1 = (b0_la1 - in_la1) * 1e12
let first_la1 = (n1_la1 - b0_la1) * 1e12
let second_la1 = (n2_la1 - n1_la1) * 1e12
let latch_la1 = (q_la1 - n2_la1) * 1e12
let path_la1 = (q_la1 - b0_la1) * 1e12
print mux_la1 first_la1 second_la1 latch_la1 path_la1
let mux_la2 = (b0_la2 - in_la2) * 1e12
let first_la2 = (n1_la2 - b0_la2) * 1e12
let second_la2 = (n2_la2 - n1_la2) * 1e12
let latch_la2 = (q_la2 - n2_la2) * 1e12
let path_la2 = (q_la2 - b0_la2) * 1e12
print mux_la2 first_la2 second_la2 latch_la2 path_la2
let mux_uo1 = (b0_uo1 - in_uo1) * 1e12
let first_uo1 = (n1_uo1 - b0_uo1) * 1e12
let second_uo1 = (n2_uo1 - n1_uo1) * 1e12
let latch_uo1 = (q_uo1 - n2_uo1) * 1e12
let path_uo1 = (q_uo1 - b0_uo1) * 1e12
print mux_uo1 first_uo1 second_uo1 latch_uo1 path_uo1
let mux_uo2 = (b0_uo2 - in_uo2) * 1e12
let first_uo2 = (n1_uo2 - b0_uo2) * 1e12
let second_uo2 = (n2_uo2 - n1_uo2) * 1e12
let latch_uo2 = (q_uo2 - n2_uo2) * 1e12
let path_uo2 = (q_uo2 - b0_uo2) * 1e12
print mux_uo2 first_uo2 second_uo2 latch_uo2 path_uo2
let mux_ua1 = (b0_ua1 - in_ua1) * 1e12
let first_ua1 = (n1_ua1 - b0_ua1) * 1e12
let second_ua1 = (n2_ua1 - n1_ua1) * 1e12
let latch_ua1 = (q_ua1 - n2_ua1) * 1e12
let path_ua1 = (q_ua1 - b0_ua1) * 1e12
print mux_ua1 first_ua1 second_ua1 latch_ua1 path_ua1
let mux_ua2 = (b0_ua2 - in_ua2) * 1e12
let first_ua2 = (n1_ua2 - b0_ua2) * 1e12
let second_ua2 = (n2_ua2 - n1_ua2) * 1e12
let latch_ua2 = (q_ua2 - n2_ua2) * 1e12
let path_ua2 = (q_ua2 - b0_ua2) * 1e12
print mux_ua2 first_ua2 second_ua2 latch_ua2 path_ua2
let mux_mo1 = (b0_mo1 - in_mo1) * 1e12
let first_mo1 = (n1_mo1 - b0_mo1) * 1e12
let second_mo1 = (n2_mo1 - n1_mo1) * 1e12
let latch_mo1 = (q_mo1 - n2_mo1) * 1e12
let path_mo1 = (q_mo1 - b0_mo1) * 1e12
print mux_mo1 first_mo1 second_mo1 latch_mo1 path_mo1
let mux_mo2 = (b0_mo2 - in_mo2) * 1e12
let first_mo2 = (n1_mo2 - b0_mo2) * 1e12
let second_mo2 = (n2_mo2 - n1_mo2) * 1e12
let latch_mo2 = (q_mo2 - n2_mo2) * 1e12
let path_mo2 = (q_mo2 - b0_mo2) * 1e12
print mux_mo2 first_mo2 second_mo2 latch_mo2 path_mo2
let mux_ma1 = (b0_ma1 - in_ma1) * 1e12
let first_ma1 = (n1_ma1 - b0_ma1) * 1e12
let second_ma1 = (n2_ma1 - n1_ma1) * 1e12
let latch_ma1 = (q_ma1 - n2_ma1) * 1e12
let path_ma1 = (q_ma1 - b0_ma1) * 1e12
print mux_ma1 first_ma1 second_ma1 latch_ma1 path_ma1
let mux_ma2 = (b0_ma2 - in_ma2) * 1e12
let first_ma2 = (n1_ma2 - b0_ma2) * 1e12
let second_ma2 = (n2_ma2 - n1_ma2) * 1e12
let latch_ma2 = (q_ma2 - n2_ma2) * 1e12
let path_ma2 = (q_ma2 - b0_ma2) * 1e12
print mux_ma2 first_ma2 second_ma2 latch_ma2 path_ma2
quit
.endc
.end

Stage delays of the decoder's b0 path
* ------------------------------------------------------------------
*  chain.sp  Stage delays of the decoder's b0 path
* ------------------------------------------------------------------
* Copies named lower put b0 and the first-level nets on lower-pair
* pins, copies named upper put them on upper-pair pins, and copies
* named mixed put b0 on lower-pair pins at the first level only. The
* or copies hold b1 = 0 and the and copies b1 = 1, so that b0 passes
* to t1 or t3. Each copy names its measured nets D (driver), B (b0),
* N1, N2 and Q.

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

* ---- six copies: driver, test mux, front end ---------------------------
XD_lo  S S_N D_lo D_lo_n VBN VDD VSS buf2
XM_lo  D_lo D_lo_n HI LO LO HI B_lo B_lo_n VBN VDD VSS mux2
XF_lo  B_lo B_lo_n LO HI LO HI N1_lo N1_lo_n AND_lo AND_lo_n N2_lo N2_lo_n
+      T3_lo T3_lo_n Q_lo Q_lo_n Q3_lo Q3_lo_n VBN VDD VSS HI LO front_lower

XD_la  S S_N D_la D_la_n VBN VDD VSS buf2
XM_la  D_la D_la_n HI LO LO HI B_la B_la_n VBN VDD VSS mux2
XF_la  B_la B_la_n HI LO LO HI OR_la OR_la_n N1_la N1_la_n T1_la T1_la_n
+      N2_la N2_la_n Q1_la Q1_la_n Q_la Q_la_n VBN VDD VSS HI LO front_lower

XD_uo  S S_N D_uo D_uo_n VBN VDD VSS buf2
XM_uo  D_uo D_uo_n HI LO LO HI B_uo B_uo_n VBN VDD VSS mux2
XF_uo  B_uo B_uo_n LO HI LO HI N1_uo N1_uo_n AND_uo AND_uo_n N2_uo N2_uo_n
+      T3_uo T3_uo_n Q_uo Q_uo_n Q3_uo Q3_uo_n VBN VDD VSS HI LO front_upper

XD_ua  S S_N D_ua D_ua_n VBN VDD VSS buf2
XM_ua  D_ua D_ua_n HI LO LO HI B_ua B_ua_n VBN VDD VSS mux2
XF_ua  B_ua B_ua_n HI LO LO HI OR_ua OR_ua_n N1_ua N1_ua_n T1_ua T1_ua_n
+      N2_ua N2_ua_n Q1_ua Q1_ua_n Q_ua Q_ua_n VBN VDD VSS HI LO front_upper

XD_mo  S S_N D_mo D_mo_n VBN VDD VSS buf2
XM_mo  D_mo D_mo_n HI LO LO HI B_mo B_mo_n VBN VDD VSS mux2
XF_mo  B_mo B_mo_n LO HI LO HI N1_mo N1_mo_n AND_mo AND_mo_n N2_mo N2_mo_n
+      T3_mo T3_mo_n Q_mo Q_mo_n Q3_mo Q3_mo_n VBN VDD VSS HI LO front_mixed

XD_ma  S S_N D_ma D_ma_n VBN VDD VSS buf2
XM_ma  D_ma D_ma_n HI LO LO HI B_ma B_ma_n VBN VDD VSS mux2
XF_ma  B_ma B_ma_n HI LO LO HI OR_ma OR_ma_n N1_ma N1_ma_n T1_ma T1_ma_n
+      N2_ma N2_ma_n Q1_ma Q1_ma_n Q_ma Q_ma_n VBN VDD VSS HI LO front_mixed

* ---- wire on each mux input ---------------------------------------------
CD_lo D_lo 0 {cw}
CD_lo_n D_lo_n 0 {cw}
CD_la D_la 0 {cw}
CD_la_n D_la_n 0 {cw}
CD_uo D_uo 0 {cw}
CD_uo_n D_uo_n 0 {cw}
CD_ua D_ua 0 {cw}
CD_ua_n D_ua_n 0 {cw}
CD_mo D_mo 0 {cw}
CD_mo_n D_mo_n 0 {cw}
CD_ma D_ma 0 {cw}
CD_ma_n D_ma_n 0 {cw}

* ---- stage delays ---------------------------------------------------------
* Edge 1 is b0 rising, edge 2 b0 falling. Each stage of the lower,
* upper and mixed copies gives its least and greatest delay in ps over
* both edges and the or and and copy.
.control
set numdgt=10
define least4(x1, x2, x3, x4) min(min(x1, x2), min(x3, x4))
define most4(x1, x2, x3, x4) max(max(x1, x2), max(x3, x4))
* The run stops at 3 ns, after the last crossing at ss (2.62 ns). The step
* is held at 1 ps, so the crossings are those of a longer run.
tran 1p 3n
foreach copy lo la uo ua mo ma
  foreach edge 1 2
    foreach net d b n1 n2 q
      meas tran at_{$net}_{$copy}_$edge when v({$net}_{$copy})=v({$net}_{$copy}_n) cross=$edge
    end
    let mux_{$copy}_$edge = (at_b_{$copy}_$edge - at_d_{$copy}_$edge) * 1e12
    let first_{$copy}_$edge = (at_n1_{$copy}_$edge - at_b_{$copy}_$edge) * 1e12
    let second_{$copy}_$edge = (at_n2_{$copy}_$edge - at_n1_{$copy}_$edge) * 1e12
    let latch_{$copy}_$edge = (at_q_{$copy}_$edge - at_n2_{$copy}_$edge) * 1e12
    let path_{$copy}_$edge = (at_q_{$copy}_$edge - at_b_{$copy}_$edge) * 1e12
  end
end
foreach pins l u m
  foreach stage mux first second latch path
    let {$pins}_{$stage}_least = least4({$stage}_{$pins}o_1, {$stage}_{$pins}o_2, {$stage}_{$pins}a_1, {$stage}_{$pins}a_2)
    let {$pins}_{$stage}_most = most4({$stage}_{$pins}o_1, {$stage}_{$pins}o_2, {$stage}_{$pins}a_1, {$stage}_{$pins}a_2)
    print {$pins}_{$stage}_least
    print {$pins}_{$stage}_most
  end
end
quit
.endc
.end

Input charge over swing of CML pins
* ------------------------------------------------------------------
*  pins.sp  Input charge over swing of CML pins
* ------------------------------------------------------------------
* Each pin pair is driven by ideal ramps between VDD - swing and VDD,
* up at 0.1 ns and down at 2.1 ns, with the other inputs held. The
* charge that the true pin's source delivers over each 2 ns window,
* divided by the swing, is the pin's switching capacitance, Miller
* charge of the unloaded outputs included.

.include corner.sp
.include sizes.sp
.include cells.sp

.csparam swing = {sw}

VDD VDD 0 {vh}
VSS VSS 0 0
XBIAS VBN VSS bias

* ---- held levels ---------------------------------------------------
VHI HI 0 {vh}
VLO LO 0 {vl}

* ---- ramped pairs, one per pin --------------------------------------
.param t1 = 100p t2 = 2.1n tr = 20p
VA    RA   0 pwl(0 {vl} {t1} {vl} {t1+tr} {vh} {t2} {vh} {t2+tr} {vl})
VAN   RAN  0 pwl(0 {vh} {t1} {vh} {t1+tr} {vl} {t2} {vl} {t2+tr} {vh})
VB1   RB1  0 pwl(0 {vl} {t1} {vl} {t1+tr} {vh} {t2} {vh} {t2+tr} {vl})
VB1N  RB1N 0 pwl(0 {vh} {t1} {vh} {t1+tr} {vl} {t2} {vl} {t2+tr} {vh})
VB0   RB0  0 pwl(0 {vl} {t1} {vl} {t1+tr} {vh} {t2} {vh} {t2+tr} {vl})
VB0N  RB0N 0 pwl(0 {vh} {t1} {vh} {t1+tr} {vl} {t2} {vl} {t2+tr} {vh})
VD    RD   0 pwl(0 {vl} {t1} {vl} {t1+tr} {vh} {t2} {vh} {t2+tr} {vl})
VDN   RDN  0 pwl(0 {vh} {t1} {vh} {t1+tr} {vl} {t2} {vl} {t2+tr} {vh})
VM    RM   0 pwl(0 {vl} {t1} {vl} {t1+tr} {vh} {t2} {vh} {t2+tr} {vl})
VMN   RMN  0 pwl(0 {vh} {t1} {vh} {t1+tr} {vl} {t2} {vl} {t2+tr} {vh})
VS    RS   0 pwl(0 {vl} {t1} {vl} {t1+tr} {vh} {t2} {vh} {t2+tr} {vl})
VSN   RSN  0 pwl(0 {vh} {t1} {vh} {t1+tr} {vl} {t2} {vl} {t2+tr} {vh})
VU    RU   0 pwl(0 {vl} {t1} {vl} {t1+tr} {vh} {t2} {vh} {t2+tr} {vl})
VUN   RUN  0 pwl(0 {vh} {t1} {vh} {t1+tr} {vl} {t2} {vl} {t2+tr} {vh})
VO    RO   0 pwl(0 {vl} {t1} {vl} {t1+tr} {vh} {t2} {vh} {t2+tr} {vl})
VON   RON  0 pwl(0 {vh} {t1} {vh} {t1+tr} {vl} {t2} {vl} {t2+tr} {vh})

* ---- cells under test ------------------------------------------------
* and2 A with B = 1, and2 B with A = 1 and with A = 0
XAND_A  RA  RAN  HI  LO   YA1 YA2 VBN VDD VSS and2
XAND_B1 HI  LO   RB1 RB1N YB1 YB2 VBN VDD VSS and2
XAND_B0 LO  HI   RB0 RB0N YC1 YC2 VBN VDD VSS and2
* dlat D with CLK = 1, mux2 A0 with S = 0, mux2 S with A0 = 0, A1 = 1
XLAT_D  RD  RDN  HI  LO   QD1 QD2 VBN VDD VSS dlat
XMUX_A0 RM  RMN  HI  LO   LO  HI  YM1 YM2 VBN VDD VSS mux2
XMUX_S  LO  HI   HI  LO   RS  RSN YS1 YS2 VBN VDD VSS mux2
* buf2 A as drawn, and with each half of the pair as one finger
XBUF_A  RU  RUN  YU1 YU2  VBN VDD VSS buf2
XBUF_1  RO  RON  YO1 YO2  VBN VDD VSS buf2 npair=1

* Each pin's figure is the mean of the rising and falling step, in fF.
.control
set numdgt=10
tran 1p 4n
foreach pin a b1 b0 d m s u o
  meas tran q_{$pin}_up integ i(v{$pin}) from=0 to=2n
  meas tran q_{$pin}_dn integ i(v{$pin}) from=2n to=4n
  let cin_{$pin} = (q_{$pin}_dn - q_{$pin}_up) / 2 / swing * 1e15
  print cin_{$pin}
end
quit
.endc
.end

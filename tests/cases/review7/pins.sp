* ------------------------------------------------------------------
*  pins.sp  Input charge over swing of CML pins
* ------------------------------------------------------------------
* Each pin pair is driven by ideal ramps between VDD - 0.4 V and VDD,
* up at 0.1 ns and down at 2.1 ns, with the other inputs held. The
* charge that the true pin's source delivers over each 2 ns window,
* divided by 0.4 V, is the pin's switching capacitance, Miller charge
* of the unloaded outputs included.

.include corner.sp
.include sizes.sp
.include cells.sp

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

* ---- cells under test ------------------------------------------------
* and2 A with B = 1, and2 B with A = 1 and with A = 0
XAND_A  RA  RAN  HI  LO   YA1 YA2 VBN VDD VSS and2
XAND_B1 HI  LO   RB1 RB1N YB1 YB2 VBN VDD VSS and2
XAND_B0 LO  HI   RB0 RB0N YC1 YC2 VBN VDD VSS and2
* dlat D with CLK = 1, mux2 A0 with S = 0, mux2 S with A0 = 0, A1 = 1
XLAT_D  RD  RDN  HI  LO   QD1 QD2 VBN VDD VSS dlat
XMUX_A0 RM  RMN  HI  LO   LO  HI  YM1 YM2 VBN VDD VSS mux2
XMUX_S  LO  HI   HI  LO   RS  RSN YS1 YS2 VBN VDD VSS mux2
* buf2 A
XBUF_A  RU  RUN  YU1 YU2  VBN VDD VSS buf2

.control
set num_threads=1
tran 1p 4n
meas tran qa_up    integ i(VA)  from=0 to=2n
meas tran qa_dn    integ i(VA)  from=2n to=4n
meas tran qb1_up   integ i(VB1) from=0 to=2n
meas tran qb1_dn   integ i(VB1) from=2n to=4n
meas tran qb0_up   integ i(VB0) from=0 to=2n
meas tran qb0_dn   integ i(VB0) from=2n to=4n
meas tran qd_up    integ i(VD)  from=0 to=2n
meas tran qd_dn    integ i(VD)  from=2n to=4n
meas tran qm_up    integ i(VM)  from=0 to=2n
meas tran qm_dn    integ i(VM)  from=2n to=4n
meas tran qs_up    integ i(VS)  from=0 to=2n
meas tran qs_dn    integ i(VS)  from=2n to=4n
meas tran qu_up    integ i(VU)  from=0 to=2n
meas tran qu_dn    integ i(VU)  from=2n to=4n
let cin_and2_a = -qa_up / 0.4 * 1e15
let cin_and2_b1 = -qb1_up / 0.4 * 1e15
let cin_and2_b0 = -qb0_up / 0.4 * 1e15
let cin_dlat_d = -qd_up / 0.4 * 1e15
let cin_mux2_a0 = -qm_up / 0.4 * 1e15
let cin_mux2_s = -qs_up / 0.4 * 1e15
let cin_buf2_a = -qu_up / 0.4 * 1e15
print cin_and2_a cin_and2_b1 cin_and2_b0 cin_dlat_d cin_mux2_a0 cin_mux2_s cin_buf2_a
let fall_and2_a = qa_dn / 0.4 * 1e15
let fall_and2_b1 = qb1_dn / 0.4 * 1e15
let fall_and2_b0 = qb0_dn / 0.4 * 1e15
let fall_dlat_d = qd_dn / 0.4 * 1e15
let fall_mux2_a0 = qm_dn / 0.4 * 1e15
let fall_mux2_s = qs_dn / 0.4 * 1e15
let fall_buf2_a = qu_dn / 0.4 * 1e15
print fall_and2_a fall_and2_b1 fall_and2_b0 fall_dlat_d fall_mux2_a0 fall_mux2_s fall_buf2_a
quit
.endc
.end

Output node capacitance and load resistance
* ------------------------------------------------------------------
*  selfcap.sp  Output node capacitance and load resistance
* ------------------------------------------------------------------
* A 1 A AC current is pushed into one output of each unloaded cell at
* 1 GHz, and C = Im(1 / Z) / (2 pi f). Each cell sits in one DC state
* (all its inputs at 1, the D pin of the latch with CLK = 1), so the
* high output and the low output are each measured once. VBN is held
* by a large capacitor, so that the AC currents of one cell cannot
* reach another through the shared bias.

.include corner.sp
.include sizes.sp
.include cells.sp

.csparam swing = {sw}

VDD VDD 0 {vh}
VSS VSS 0 0
XBIAS VBN VSS bias
CVBN  VBN 0 1n
VHI HI 0 {vh}
VLO LO 0 {vl}

* ---- cells, one injected output each ---------------------------------
XBUF_H HI LO BH BHN VBN VDD VSS buf2
XBUF_L HI LO BL BLN VBN VDD VSS buf2
XAND_H HI LO HI LO AH AHN VBN VDD VSS and2
XAND_L HI LO HI LO AL ALN VBN VDD VSS and2
XAND_M HI LO LO HI AM AMN VBN VDD VSS and2
XLAT_H HI LO HI LO DH DHN VBN VDD VSS dlat
XLAT_L HI LO HI LO DL DLN VBN VDD VSS dlat
XMUX_H LO HI HI LO HI LO MH MHN VBN VDD VSS mux2
XMUX_L LO HI HI LO HI LO ML MLN VBN VDD VSS mux2

* buf2 Y high, Y_N low; and2 Y high (A = B = 1), Y_N low, Y low
* through M3 (B = 0); dlat Q high, Q_N low; mux2 Y high, Y_N low
IBH  0 BH  dc 0 ac 1
IBL  0 BLN dc 0 ac 1
IAH  0 AH  dc 0 ac 1
IAL  0 ALN dc 0 ac 1
IAM  0 AM  dc 0 ac 1
IDH  0 DH  dc 0 ac 1
IDL  0 DLN dc 0 ac 1
IMH  0 MH  dc 0 ac 1
IML  0 MLN dc 0 ac 1

* ---- load resistor alone at the swing ---------------------------------
VR  RP 0 {sw}
XRC RP 0 VDD rppd w={rw} l={rl}

* Each output's figure is the mean of its high and low state, in fF,
* and the M3 output's its low state alone.
.control
set numdgt=10
op
let r_load = swing / abs(i(vr))
print r_load
ac lin 1 1g 1g
let scale = 1e15 / (2 * pi * 1e9)
let c_buffer = (imag(1 / v(bh)) + imag(1 / v(bln))) / 2 * scale
let c_and2 = (imag(1 / v(ah)) + imag(1 / v(aln))) / 2 * scale
let c_and2_m3 = imag(1 / v(am)) * scale
let c_dlat = (imag(1 / v(dh)) + imag(1 / v(dln))) / 2 * scale
let c_mux2 = (imag(1 / v(mh)) + imag(1 / v(mln))) / 2 * scale
print c_buffer
print c_and2
print c_and2_m3
print c_dlat
print c_mux2
quit
.endc
.end

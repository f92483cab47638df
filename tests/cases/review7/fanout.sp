* ------------------------------------------------------------------
*  fanout.sp  uskel_buf_2 delay at its rated load of four
* ------------------------------------------------------------------
* The rated load of section 4 with fanout 4 is four upper-pair pins of
* uskel_buf_2 and 2 fF of wire per pin. The cell under test is driven
* through another buffer, and the delay is the differential crossing,
* input to output.

.include corner.sp
.include sizes.sp
.include cells.sp

VDD VDD 0 {vh}
VSS VSS 0 0
XBIAS VBN VSS bias
VS  S   0 pwl(0 {vl} 0.2n {vl} 0.22n {vh} 2.2n {vh} 2.22n {vl})
VSN S_N 0 pwl(0 {vh} 0.2n {vh} 0.22n {vl} 2.2n {vl} 2.22n {vh})

XDRV S S_N A A_N VBN VDD VSS buf2
XDUT A A_N Y Y_N VBN VDD VSS buf2
XL1  Y Y_N L1 L1_N VBN VDD VSS buf2
XL2  Y Y_N L2 L2_N VBN VDD VSS buf2
XL3  Y Y_N L3 L3_N VBN VDD VSS buf2
XL4  Y Y_N L4 L4_N VBN VDD VSS buf2
CY   Y   0 8f
CYN  Y_N 0 8f

.control
set num_threads=1
tran 1p 4.2n
meas tran a_up  when v(a)=v(a_n) cross=1
meas tran y_up  when v(y)=v(y_n) cross=1
meas tran a_dn  when v(a)=v(a_n) cross=2
meas tran y_dn  when v(y)=v(y_n) cross=2
let delay_up = (y_up - a_up) * 1e12
let delay_dn = (y_dn - a_dn) * 1e12
print delay_up delay_dn
quit
.endc
.end

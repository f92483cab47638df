uskel_buf_2 delay at fan-out 4 and fan-out 1
* ------------------------------------------------------------------
*  fanout.sp  uskel_buf_2 delay at fan-out 4 and fan-out 1
* ------------------------------------------------------------------
* The rated load of fan-out 4 is four buffer inputs and 2 fF of wire
* per input on each output. The fan-out 1 copy drives one input and
* 2 fF. Each cell under test is driven through its own buffer, and the
* delay is taken between differential crossings, input to output.

.include corner.sp
.include sizes.sp
.include cells.sp

.param cw = 2f

VDD VDD 0 {vh}
VSS VSS 0 0
XBIAS VBN VSS bias
VS  S   0 pwl(0 {vl} 0.2n {vl} 0.22n {vh} 2.2n {vh} 2.22n {vl})
VSN S_N 0 pwl(0 {vh} 0.2n {vh} 0.22n {vl} 2.2n {vl} 2.22n {vh})

* ---- fan-out 4 --------------------------------------------------------
XDRV4 S S_N A4 A4_N VBN VDD VSS buf2
XDUT4 A4 A4_N Y4 Y4_N VBN VDD VSS buf2
XL41  Y4 Y4_N L41 L41_N VBN VDD VSS buf2
XL42  Y4 Y4_N L42 L42_N VBN VDD VSS buf2
XL43  Y4 Y4_N L43 L43_N VBN VDD VSS buf2
XL44  Y4 Y4_N L44 L44_N VBN VDD VSS buf2
CY4   Y4   0 {4*cw}
CY4N  Y4_N 0 {4*cw}

* ---- fan-out 1 --------------------------------------------------------
XDRV1 S S_N A1 A1_N VBN VDD VSS buf2
XDUT1 A1 A1_N Y1 Y1_N VBN VDD VSS buf2
XL11  Y1 Y1_N L11 L11_N VBN VDD VSS buf2
CY1   Y1   0 {cw}
CY1N  Y1_N 0 {cw}

.control
set numdgt=10
* The run stops at 3 ns, after the last crossing at ss (2.31 ns). The step
* is held at 1 ps, so the crossings are those of a longer run.
tran 1p 3n
foreach load 4 1
  foreach edge 1 2
    meas tran in_{$load}_$edge when v(a{$load})=v(a{$load}_n) cross=$edge
    meas tran out_{$load}_$edge when v(y{$load})=v(y{$load}_n) cross=$edge
    let fo{$load}_$edge = (out_{$load}_$edge - in_{$load}_$edge) * 1e12
    print fo{$load}_$edge
  end
end
quit
.endc
.end

* uskel_buf_2
* Written by tcl/build.tcl from the circuit description in tcl/circuit.tcl.

.SUBCKT uskel_buf_2 A A_N Y Y_N VBN VDD VSS
XMT TAIL VBN VSS VSS sg13_lv_nmos w=33.52u l=1u ng=8
XMSW1 Y_N A TAIL VSS sg13_lv_nmos w=7.28u l=0.13u ng=8
XMSW2 Y A_N TAIL VSS sg13_lv_nmos w=7.28u l=0.13u ng=8
XRL1 VDD Y VDD rppd w=1u l=6.54u
XRL2 VDD Y_N VDD rppd w=1u l=6.54u
.ENDS uskel_buf_2

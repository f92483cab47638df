* uskel_bias
* Written by tcl/build.tcl from the circuit description in tcl/circuit.tcl.

.SUBCKT uskel_bias IREF VBN VDD VSS
XMREF IREF IREF VSS VSS sg13_lv_nmos w=8.38u l=1u ng=2
XRF IREF VBN VSS rppd w=0.5u l=4u
XMC VSS VBN VSS VSS sg13_lv_nmos w=8u l=2u ng=2
.ENDS uskel_bias

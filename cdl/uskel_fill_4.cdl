* uskel_fill_4
* Written by tcl/build.tcl from the circuit description in tcl/circuit.tcl.

.SUBCKT uskel_fill_4 VBN VDD VSS
.ENDS uskel_fill_4
